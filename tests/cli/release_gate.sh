#!/usr/bin/env bash
# scripts/release.sh refuses while GAPS.md holds a row (printing the rows) and tags once it holds
# none. Runs in a scratch git repository holding a copy of the script, as a new user would: with an
# empty HOME, no XDG_* folders, no system or global git config, no identity in the environment, and
# git not allowed to guess one from the host name.
set -u
src="$1"
tmp=$(mktemp -d); trap 'rm -rf "$tmp"' EXIT
mkdir -p "$tmp/home" "$tmp/repo/scripts"
release() {
  env -i PATH="$PATH" HOME="$tmp/home" GIT_CONFIG_NOSYSTEM=1 \
    GIT_CONFIG_COUNT=1 GIT_CONFIG_KEY_0=user.useConfigOnly GIT_CONFIG_VALUE_0=true \
    bash scripts/release.sh "$@"
}
cp "$src/scripts/release.sh" "$tmp/repo/scripts/"; cp "$src/GAPS.md" "$tmp/repo/"
cd "$tmp/repo" && git init -q && git -c user.email=t@t -c user.name=t add -A && git -c user.email=t@t -c user.name=t commit -qm x
fail() { echo "FAIL: $*"; exit 1; }
rows=$(grep -cE '^\| *G[0-9]+ *\|' GAPS.md)
if [ "$rows" -gt 0 ]; then
  err=$(release 1.0.0 2>&1 >/dev/null); rc=$?
  [ "$rc" -ne 0 ] || fail "tagged with $rows rows in GAPS.md"
  echo "$err" | grep -q "$rows unmet figure" || fail "refusal does not count the rows: $err"
  [ "$(echo "$err" | grep -cE '^\| *G[0-9]+')" -eq "$rows" ] || fail "refusal does not print every row"
  git tag | grep -q . && fail "a tag was made"
fi
# Emptied list: the release is tagged.
grep -vE '^\| *G[0-9]+ *\|' GAPS.md > G && mv G GAPS.md
git -c user.email=t@t -c user.name=t commit -qam empty
out=$(release 1.0.0 2>&1) || fail "refused with an empty list: $(echo "$out" | tail -n 1)"
[ "$(git tag)" = "v1.0.0" ] || fail "no tag v1.0.0"
release bad 2>/dev/null && fail "accepted version 'bad'"
echo ok
