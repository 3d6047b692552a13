#!/usr/bin/env bash
# Installs what ErrorBoundCML builds with (Debian packages, by name) and builds it into build/.
# The machine image brings ngspice, OpenSTA (sta), Yosys and the IHP SG13G2 kit in $PDK_ROOT.
set -euo pipefail
cd "$(dirname "$0")/.."

pkgs=(build-essential cmake pkg-config libeigen3-dev libgtest-dev libcli11-dev libyaml-cpp-dev
      libfmt-dev libxxhash-dev gnuplot-nox parallel)
missing=()
for p in "${pkgs[@]}"; do dpkg -s "$p" >/dev/null 2>&1 || missing+=("$p"); done
if [ ${#missing[@]} -gt 0 ]; then
  SUDO=""; [ "$(id -u)" -ne 0 ] && SUDO="sudo"
  $SUDO apt-get update -qq
  DEBIAN_FRONTEND=noninteractive $SUDO apt-get install -y -qq "${missing[@]}"
fi
command -v ngspice >/dev/null || { SUDO=""; [ "$(id -u)" -ne 0 ] && SUDO="sudo"; $SUDO apt-get install -y -qq ngspice; }
for tool in ngspice sta yosys; do
  command -v "$tool" >/dev/null || { echo "setup: $tool not found on PATH" >&2; exit 1; }
done
: "${PDK_ROOT:=/opt/pdk}"
[ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "setup: $PDK_ROOT/ihp-sg13g2: kit not found (set PDK_ROOT)" >&2; exit 1; }

# Never -march=native: gcc 12 miscompiles under it on some hosts.
cmake -S . -B build -DCMAKE_BUILD_TYPE=Release >/dev/null
cmake --build build -j"$(nproc)"
