#!/usr/bin/env bash
# Every message site in src/ and bench/ carries its own number (src/util/error.h): a new Error is
# Error(<n>, ...), a passed-on one Error::passed(...), a warning warn(<n>, ...), a stored message
# numbered(<n>, ...). Fails on an unnumbered site, a repeated number, or a number outside its folder's
# block. Usage: message_numbers.sh SOURCE_DIR
set -u
cd "$1" || exit 1
declare -A block=([cli]=200 [util]=400 [kit]=600 [deck]=800 [spice]=1000 [cache]=1200 [cells]=1400
                  [sizing]=1600 [fit]=1800 [nm]=2000 [char]=2200 [liberty]=2400 [sta]=2600 [report]=2800
                  [design]=3000 [divider]=3200 [faults]=3400 [study]=3600 [bench]=3800 [xcheck]=4000)
bad=0
# 1. Unnumbered constructions: "Error(" or a subclass "NotSettled(" followed by anything but a number;
#    type uses (const Error&, catch, class/struct declarations, using) are not constructions.
while IFS= read -r hit; do
  echo "unnumbered message site: $hit"; bad=1
done < <(grep -rnP '\b(throw|return) +(ebcml::)?(Error|NotSettled)\((?![0-9])' src bench | grep -v '^src/util/error.h:' |
         grep -vE '\b(Error|NotSettled)\([0-9]{3,4},')
# 2. Numbers: unique, and inside the block of their folder.
declare -A seen=()
while IFS=: read -r file line code; do
  n=$((10#$code))
  folder=${file#src/}; folder=${folder%%/*}
  [ "${file%%/*}" = bench ] && folder=bench
  b=${block[$folder]:-}
  if [ -z "$b" ]; then echo "$file:$line: folder '$folder' has no message block (src/util/error.h)"; bad=1; continue; fi
  if [ "$n" -le "$b" ] || [ "$n" -ge $((b + 200)) ]; then
    echo "$file:$line: message $n outside the block of $folder ($((b + 1))-$((b + 199)))"; bad=1
  fi
  if [ -n "${seen[$n]:-}" ]; then echo "$file:$line: message $n repeats ${seen[$n]}"; bad=1; fi
  seen[$n]="$file:$line"
done < <(grep -rnoE '\b(Error|NotSettled|numbered|warn)\([0-9]{3,4},' src bench |
         sed -E 's/^([^:]+):([0-9]+):[A-Za-z]+\(([0-9]+),$/\1:\2:\3/')
[ ${#seen[@]} -gt 300 ] || { echo "only ${#seen[@]} numbered sites found: the scan is broken"; bad=1; }
[ $bad -eq 0 ] && echo "ok: ${#seen[@]} numbered message sites, each number once"
exit $bad
