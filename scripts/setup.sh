#!/usr/bin/env bash
# Installs what ErrorBoundCML builds and runs with (Debian packages, by name), checks every tool CI
# calls and prints its version, then builds into build/.
# The machine image brings ngspice (with OSDI), OpenSTA (sta), Yosys, Icarus Verilog, Magic and the
# IHP SG13G2 kit in $PDK_ROOT; a missing ngspice or Icarus is installed from Debian. Magic (only for
# `ebcml kitref --netlist extracted`, which CI does not run: GAPS.md G27) has no Debian package on
# Debian 13, so it is checked where present and otherwise named, not installed.
set -euo pipefail
cd "$(dirname "$0")/.."
: "${PDK_ROOT:=/opt/pdk}"
die() { echo "setup: $*" >&2; exit 1; }

# Libraries and tools by Debian package; ngspice and Icarus by the commands they bring.
pkgs=(build-essential cmake pkg-config libeigen3-dev libgtest-dev libcli11-dev libyaml-cpp-dev
      libfmt-dev libxxhash-dev gnuplot-nox parallel)
missing=()
for p in "${pkgs[@]}"; do dpkg -s "$p" >/dev/null 2>&1 || missing+=("$p"); done
command -v ngspice >/dev/null || missing+=(ngspice)
{ command -v iverilog && command -v vvp; } >/dev/null || missing+=(iverilog)
if [ ${#missing[@]} -gt 0 ]; then
  SUDO=""; [ "$(id -u)" -ne 0 ] && SUDO="sudo"
  $SUDO apt-get update -qq  # once, before any install: a stale package list may lack a package
  $SUDO env DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}" \
    || die "apt-get install ${missing[*]} failed"
fi

for tool in ngspice sta yosys iverilog vvp gnuplot parallel git; do
  command -v "$tool" >/dev/null || die "$tool not found on PATH"
done
[ -d "$PDK_ROOT/ihp-sg13g2" ] || die "$PDK_ROOT/ihp-sg13g2: kit not found (set PDK_ROOT)"
say() { echo "setup: $1 $2 ($(command -v "$1"))"; }

# ngspice must load the kit's OSDI models (PSP103 for every MOSFET): load one in a batch run and look
# for its device.
osdi="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi"
probe=$(mktemp -d); trap 'rm -rf "$probe"' EXIT
printf '* setup: OSDI probe\n.control\nosdi %s\ndevhelp\nquit\n.endc\n.end\n' "$osdi" > "$probe/osdi.sp"
out=$(cd "$probe" && ngspice -b -n osdi.sp 2>&1 || true)
grep -qi '^psp103va ' <<<"$out" \
  || die "ngspice at $(command -v ngspice) has no OSDI: $(grep -m1 -iE 'error|no such' <<<"$out" || echo "no PSP103 device after 'osdi $osdi'")"
say ngspice "$(ngspice --version 2>&1 | grep -o -m1 'ngspice-[0-9][^ ]*' || true), OSDI loads psp103.osdi"

# Icarus: ebcml design compiles its testbench (tcl/design_tb.v) with -g2012, which Icarus has from
# 10.0 on (0.9 stops at -g2005); the rest ($readmemb, always @*, $display) is older.
icarus_min=10.0
for tool in iverilog vvp; do
  v=$("$tool" -V 2>&1 | sed -n 's/^Icarus Verilog .*version \([0-9][0-9.]*\).*/\1/p' | sed -n 1p || true)
  [ -n "$v" ] || die "$tool at $(command -v "$tool"): '$tool -V' names no Icarus Verilog version"
  printf '%s\n%s\n' "$icarus_min" "$v" | sort -V -C \
    || die "$tool $v at $(command -v "$tool") is older than $icarus_min (tcl/design_tb.v needs -g2012)"
  say "$tool" "$v"
done
# Magic extracts the kit's cells for the kit reference on extracted netlists (src/kit/extract.cpp).
if command -v magic >/dev/null; then
  v=$(magic --version 2>/dev/null || true)
  [ -n "$v" ] || die "magic at $(command -v magic): 'magic --version' printed no version"
  say magic "$v"
else
  echo "setup: magic not on PATH: \`ebcml kitref --netlist extracted\` will refuse to run (CI does not use it)"
fi
say sta "$(sta -version 2>&1 || true)"
say yosys "$(yosys -V 2>&1 || true)"
say gnuplot "$(gnuplot --version 2>&1 || true)"
say parallel "$(parallel --version 2>&1 | sed -n 1p || true)"
say git "$(git --version 2>&1 || true)"

# Never -march=native: gcc 12 miscompiles under it on some hosts. CI builds from clean on two cores:
# a unity build (CMakeLists.txt says why, and what a name collision in it asks for) at -O2, which
# took a tenth less CPU than Release's -O3; ngspice, not this code, takes the run time.
cmake -S . -B build -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_FLAGS_RELEASE="-O2 -DNDEBUG" -DCMAKE_UNITY_BUILD=ON >/dev/null
cmake --build build -j"$(nproc)"
