#!/usr/bin/env bash
# Every ebcml subcommand documents itself: a one-line description in `ebcml --help`, its own
# `--help`, and a row in the command table of README.md.
# Usage: subcommand_docs.sh EBCML README.md
set -uo pipefail
ebcml=$1
readme=$2
help=$("$ebcml" --help) || { echo "ebcml --help failed" >&2; exit 1; }
subs=$(printf '%s\n' "$help" | sed -n '/^Subcommands:/,$p' | tail -n +2)
[ -n "$subs" ] || { echo "ebcml --help lists no subcommands" >&2; exit 1; }
fail=0
while read -r name desc; do
  [ -n "$name" ] || continue
  [ -n "$desc" ] || { echo "ebcml $name: no help text in ebcml --help" >&2; fail=1; }
  "$ebcml" "$name" --help >/dev/null 2>&1 || { echo "ebcml $name --help failed" >&2; fail=1; }
  grep -qE "^\| \`ebcml $name( |\`)" "$readme" || { echo "$readme: no row for \`ebcml $name\` in the command table" >&2; fail=1; }
done <<<"$subs"
exit $fail
