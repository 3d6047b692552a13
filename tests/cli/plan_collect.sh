#!/usr/bin/env bash
# Scale-out (issue 14): `ebcml plan` writes the jobs, GNU parallel runs them on this machine,
# `ebcml collect` reads them into the cache, and the command run again on that cache writes a
# Liberty byte-identical to the one the built-in pool writes from an empty cache. A latch on a 2x2
# grid keeps it short and still runs a root-search session (its setup/hold/min_pulse_width).
# usage: plan_collect.sh <ebcml binary> <scratch dir>
set -euo pipefail
ebcml=$1
dir=$2
rm -rf "$dir" && mkdir -p "$dir"
command -v parallel >/dev/null || { echo "plan_collect: GNU parallel not on PATH (scripts/setup.sh installs it)" >&2; exit 1; }
export EBCML_WORK="$dir/work"
args=(kitref sg13g2_dlhq_1 --max-grid 2)
EBCML_CACHE="$dir/pool" "$ebcml" -j 2 "${args[@]}" -o "$dir/lib_pool" > "$dir/pool.log"
EBCML_CACHE="$dir/plan_cache" "$ebcml" -j 2 plan "$dir/plan" "${args[@]}" -o "$dir/lib_ignored" > "$dir/plan.log"
n=$(wc -l < "$dir/plan/jobs.txt")
[ "$n" -gt 0 ] || { echo "plan_collect: plan wrote no jobs" >&2; exit 1; }
(cd "$dir/plan" && parallel -j 2 < jobs.txt)
EBCML_CACHE="$dir/plan_cache" "$ebcml" collect "$dir/plan" | tee "$dir/collect.log"
grep -q "finished=$n not_run=0" "$dir/collect.log" || { echo "plan_collect: not every job finished" >&2; exit 1; }
# Run again on the collected cache: nothing left to plan, and the library written.
EBCML_CACHE="$dir/plan_cache" "$ebcml" -j 2 plan "$dir/plan2" "${args[@]}" -o "$dir/lib_plan" > "$dir/plan2.log"
grep -q "^PLAN 0 jobs" "$dir/plan2.log" || { echo "plan_collect: the collected cache still misses runs" >&2; cat "$dir/plan2.log" >&2; exit 1; }
cmp "$dir/lib_pool/ebcml_kit_tt_1p20V_25C_plain.lib" "$dir/lib_plan/ebcml_kit_tt_1p20V_25C_plain.lib"
echo "plan_collect: $n jobs, Liberty byte-identical"
