#!/usr/bin/env bash
# Benchmark, not a test: the CPU seconds and ngspice sessions of `ebcml check` (CI's sample, from an
# empty cache and an empty HOME), and the wall time they project onto CI's 2 cores against the
# mission's 60 minutes. Usage: bench/ci_budget.sh [EBCML] [-j N]   (default build/ebcml, N = cores)
#
# Sessions are counted by an `ngspice` on PATH ahead of the real one that logs each batch run
# (`ngspice -b`) and execs the real binary, so the decks and their cache keys are unchanged.
# The projection splits the measured run into a serial part S and a parallel part, from
# wall_N = S + (cpu - S) / N on N cores, and gives S + (cpu - S) / 2 for 2 cores; cpu / 2 is the
# bound no scheduling beats. S is an estimate (a stage that runs on fewer than N cores counts as
# partly serial), so the figure that decides is the CI run's own "CI elapsed" line.
set -euo pipefail
cd "$(dirname "$0")/.."
ebcml=build/ebcml
if [ $# -gt 0 ] && [ "${1#-}" = "$1" ]; then ebcml=$1; shift; fi
jobs=$(nproc)
[ "${1:-}" = "-j" ] && jobs=$2
[ -x "$ebcml" ] || { echo "ci_budget: $ebcml: not built (scripts/setup.sh)" >&2; exit 2; }
real_ngspice=$(command -v ngspice) || { echo "ci_budget: ngspice not on PATH" >&2; exit 2; }

work=$(mktemp -d /tmp/ebcml-ci-budget.XXXXXX)
mkdir -p "$work/shim" "$work/home" "$work/cache"
cat > "$work/shim/ngspice" <<EOF
#!/bin/sh
for a in "\$@"; do [ "\$a" = -b ] && { echo x >> "$work/sessions"; break; }; done
exec "$real_ngspice" "\$@"
EOF
chmod +x "$work/shim/ngspice"
: > "$work/sessions"

echo "ci_budget: ebcml check -j $jobs from an empty cache ($work)"
set +e
env -u XDG_CONFIG_HOME -u XDG_CACHE_HOME -u XDG_DATA_HOME -u XDG_STATE_HOME -u XDG_RUNTIME_DIR \
  HOME="$work/home" PATH="$work/shim:$PATH" EBCML_CACHE="$work/cache" \
  /usr/bin/time -f '%e %U %S' -o "$work/time" \
  "$ebcml" -j "$jobs" check -o "$work/out" > "$work/check.log" 2>&1
rc=$?
set -e
grep -E '^(RESULT|== )' "$work/check.log" || true
[ $rc -eq 0 ] || echo "ci_budget: ebcml check exited $rc (log: $work/check.log); the figures below still count its work"
read -r wall user sys < "$work/time"
sessions=$(wc -l < "$work/sessions")
awk -v wall="$wall" -v user="$user" -v sys="$sys" -v n="$jobs" -v sessions="$sessions" 'BEGIN {
  cpu = user + sys
  s = (n > 1) ? (n * wall - cpu) / (n - 1) : wall; if (s < 0) s = 0; if (s > wall) s = wall
  proj = s + (cpu - s) / 2
  printf "ci_budget: wall %.0f s on %d cores, CPU %.0f s, %d ngspice sessions, serial part ~%.0f s\n", wall, n, cpu, sessions, s
  printf "ci_budget: on 2 cores: %.1f min projected (cpu/2 = %.1f min), bound 60 min: %s\n", proj / 60, cpu / 120, (proj <= 3600 ? "within" : "OVER")
  printf "RESULT bench=ci_budget cores=%d wall_s=%.0f cpu_s=%.0f ngspice_sessions=%d projected_2core_min=%.1f ideal_2core_min=%.1f bound_min=60\n", n, wall, cpu, sessions, proj / 60, cpu / 120
}'
