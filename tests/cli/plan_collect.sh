#!/usr/bin/env bash
# Scale-out (issue 14): `ebcml plan` writes the jobs, GNU parallel runs them on this machine,
# `ebcml collect` reads them into the cache, and the command run again on that cache writes a
# Liberty byte-identical to the one the built-in pool writes from an empty cache. A latch on a 2x2
# grid keeps it short and still runs a root-search session (its setup/hold/min_pulse_width) and
# sweeps of several points (each collected by its point number).
# Two stages, two ctest tests, each about half the ngspice time: `pool` writes the pool's Liberty
# (the fixture), `plan` runs plan, parallel and collect and compares with it.
# usage: plan_collect.sh pool|plan <ebcml binary> <scratch dir>
set -euo pipefail
stage=$1
ebcml=$2
dir=$3
args=(kitref sg13g2_dlhq_1 --max-grid 2)
pool_lib="$dir/pool/lib/ebcml_kit_tt_1p20V_25C_plain.lib"
case "$stage" in
  pool)
    rm -rf "$dir/pool" && mkdir -p "$dir/pool"
    EBCML_WORK="$dir/pool/work" EBCML_CACHE="$dir/pool/cache" "$ebcml" -j 2 "${args[@]}" -o "$dir/pool/lib" \
      > "$dir/pool/pool.log"
    [ -s "$pool_lib" ] || { echo "plan_collect: the pool wrote no $pool_lib" >&2; exit 1; }
    echo "plan_collect: pool Liberty $pool_lib"
    exit 0 ;;
  plan) ;;
  *) echo "plan_collect: stage '$stage' is neither pool nor plan" >&2; exit 1 ;;
esac
[ -s "$pool_lib" ] || { echo "plan_collect: no $pool_lib (the pool stage, test plan_collect_pool, did not write it)" >&2; exit 1; }
command -v parallel >/dev/null || { echo "plan_collect: GNU parallel not on PATH (scripts/setup.sh installs it)" >&2; exit 1; }
d="$dir/plan"
rm -rf "$d" && mkdir -p "$d"
export EBCML_WORK="$d/work"
EBCML_CACHE="$d/plan_cache" "$ebcml" -j 2 plan "$d/plan" "${args[@]}" -o "$d/lib_ignored" > "$d/plan.log"
n=$(wc -l < "$d/plan/jobs.txt")
[ "$n" -gt 0 ] || { echo "plan_collect: plan wrote no jobs" >&2; exit 1; }
(cd "$d/plan" && parallel -j 2 < jobs.txt)
EBCML_CACHE="$d/plan_cache" "$ebcml" collect "$d/plan" | tee "$d/collect.log"
grep -q "finished=$n not_run=0" "$d/collect.log" || { echo "plan_collect: not every job finished" >&2; exit 1; }
# Run again on the collected cache: nothing left to plan, and the library written.
EBCML_CACHE="$d/plan_cache" "$ebcml" -j 2 plan "$d/plan2" "${args[@]}" -o "$d/lib_plan" > "$d/plan2.log"
grep -q "^PLAN 0 jobs" "$d/plan2.log" || { echo "plan_collect: the collected cache still misses runs" >&2; cat "$d/plan2.log" >&2; exit 1; }
cmp "$pool_lib" "$d/lib_plan/ebcml_kit_tt_1p20V_25C_plain.lib"
echo "plan_collect: $n jobs, Liberty byte-identical"
