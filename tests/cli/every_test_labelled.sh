#!/usr/bin/env bash
# Every test of this build carries exactly one label of CMakeLists.txt (unit sim tool cli golden repo),
# so that the times of `ctest -L <label>` add up to the suite's. Usage: every_test_labelled.sh BUILD_DIR
set -u
labels="unit sim tool cli golden repo"
# Listed from a copy of the build's test list: ctest, even -N, rewrites Testing/Temporary/LastTest.log
# of the tree it runs in, where the suite running this test records each test's time.
list=$(mktemp -d); trap 'rm -rf "$list"' EXIT
cp "$1/CTestTestfile.cmake" "$list/" || { echo "$1: no CTestTestfile.cmake"; exit 1; }
count() { ctest --test-dir "$list" -N "$@" | sed -nE 's/^Total Tests: ([0-9]+)$/\1/p'; }
total=$(count)
[ -n "$total" ] && [ "$total" -gt 0 ] || { echo "$1: ctest -N lists no test"; exit 1; }
bad=0 sum=0
for l in $labels; do sum=$((sum + $(count -L "^$l\$"))); done
unlabelled=$(ctest --test-dir "$list" -N -LE "^($(tr ' ' '|' <<<"$labels"))\$" | sed -nE 's/^ *Test +#[0-9]+: +//p')
if [ -n "$unlabelled" ]; then
  echo "$1: tests with none of the labels $labels (CMakeLists.txt ebcml_label):"; echo "$unlabelled"; bad=1
fi
[ "$sum" -eq "$total" ] || { echo "$1: the labels count $sum tests of $total: a test carries two labels"; bad=1; }
[ $bad -eq 0 ] && echo "ok: the $total tests carry one label each ($labels)"
exit $bad
