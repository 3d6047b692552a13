#!/usr/bin/env bash
# Every test tests/gates.md names (just past, just inside) is a test of this build: listed by
# `ctest -N` and so run with the suite. Usage: gates_tests_exist.sh SOURCE_DIR BUILD_DIR
set -u
table="$1/tests/gates.md"
# Listed from a copy of the build's test list: ctest, even -N, rewrites Testing/Temporary/LastTest.log
# of the tree it runs in, where the suite running this test records each test's time.
list=$(mktemp -d); trap 'rm -rf "$list"' EXIT
cp "$2/CTestTestfile.cmake" "$list/" || { echo "$2: no CTestTestfile.cmake"; exit 1; }
listed=$(ctest --test-dir "$list" -N | sed -nE 's/^ *Test +#[0-9]+: +//p')
[ -n "$listed" ] || { echo "$2: ctest -N lists no test"; exit 1; }
bad=0 n=0
while IFS= read -r name; do
  n=$((n + 1))
  grep -qxF "$name" <<<"$listed" || { echo "$table: test $name is not in ctest -N"; bad=1; }
done < <(grep -E '^\| *[a-z0-9_]+\.[a-z0-9_]+ *\|' "$table" | awk -F'|' '{gsub(/ /, "", $8); gsub(/ /, "", $9); print $8; print $9}')
[ "$n" -gt 80 ] || { echo "$table: only $n test names found: the table or this scan is broken"; bad=1; }
[ $bad -eq 0 ] && echo "ok: the $n tests of tests/gates.md are in ctest -N"
exit $bad
