#!/usr/bin/env bash
# A cache folder ebcml may not write to: `cache: DIR: not writable (cause)` before any run.
# Usage: cache_not_writable.sh EBCML. As root a mode-555 folder is still writable, so a folder of a
# read-only file system (/sys, /proc) stands in for it there.
ebcml="$1"
here=$(dirname "$0")
d=$(mktemp -d); chmod 555 "$d"
for cand in "$d" /sys/kernel /proc/sys; do
  if ! touch "$cand/.ebcml-probe" 2>/dev/null; then dir="$cand"; break; fi
  rm -f "$cand/.ebcml-probe"
done
[ -n "$dir" ] || { echo "FAIL: found no folder that cannot be written"; exit 1; }
"$here/expect_error.sh" "cache: $dir: not writable \(.+\)" "$ebcml" --cache "$dir" corners; rc=$?
chmod 755 "$d"; rmdir "$d"
exit $rc
