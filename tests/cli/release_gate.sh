#!/usr/bin/env bash
# scripts/release.sh refuses while GAPS.md holds a row (printing the rows) and tags once it holds
# none. Runs in a scratch git repository holding a copy of the script.
set -u
src="$1"
tmp=$(mktemp -d); trap 'rm -rf "$tmp"' EXIT
mkdir -p "$tmp/scripts"; cp "$src/scripts/release.sh" "$tmp/scripts/"; cp "$src/GAPS.md" "$tmp/"
cd "$tmp" && git init -q && git -c user.email=t@t -c user.name=t add -A && git -c user.email=t@t -c user.name=t commit -qm x
fail() { echo "FAIL: $*"; exit 1; }
rows=$(grep -cE '^\| *G[0-9]+ *\|' GAPS.md)
if [ "$rows" -gt 0 ]; then
  err=$(bash scripts/release.sh 1.0.0 2>&1 >/dev/null); rc=$?
  [ "$rc" -ne 0 ] || fail "tagged with $rows rows in GAPS.md"
  echo "$err" | grep -q "$rows unmet figure" || fail "refusal does not count the rows: $err"
  [ "$(echo "$err" | grep -cE '^\| *G[0-9]+')" -eq "$rows" ] || fail "refusal does not print every row"
  git tag | grep -q . && fail "a tag was made"
fi
# Emptied list: the release is tagged.
grep -vE '^\| *G[0-9]+ *\|' GAPS.md > G && mv G GAPS.md
git -c user.email=t@t -c user.name=t commit -qam empty
bash scripts/release.sh 1.0.0 >/dev/null 2>&1 || fail "refused with an empty list"
[ "$(git tag)" = "v1.0.0" ] || fail "no tag v1.0.0"
bash scripts/release.sh bad 2>/dev/null && fail "accepted version 'bad'"
echo ok
