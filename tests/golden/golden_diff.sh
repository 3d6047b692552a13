#!/usr/bin/env bash
# Golden-log test: run a command, drop the lines that change with the tool's version, the date or the
# machine (version banners, dates, `File <path>` lines), and diff the rest against a .ok file.
# Usage: golden_diff.sh FILE.ok COMMAND [ARG...]   (EBCML_GOLDEN_UPDATE=1 rewrites FILE.ok instead)
set -euo pipefail
ok=$1
shift
log=$(mktemp)
trap 'rm -f "$log" "$log.f"' EXIT
if ! "$@" >"$log" 2>&1; then
  echo "golden: '$*' failed:" >&2
  cat "$log" >&2
  exit 1
fi
grep -vE '^File |[Vv]ersion [0-9]|ebcml [0-9]+\.[0-9]+\.[0-9]+|[0-9]{4}-[0-9]{2}-[0-9]{2}|[0-9]{2}:[0-9]{2}:[0-9]{2}' "$log" >"$log.f" || true
if [ "${EBCML_GOLDEN_UPDATE:-0}" = 1 ]; then
  cp "$log.f" "$ok"
  echo "golden: wrote $ok"
  exit 0
fi
if ! diff -u "$ok" "$log.f"; then
  echo "golden: $(basename "$ok") differs (EBCML_GOLDEN_UPDATE=1 ctest -R golden rewrites it after review)" >&2
  exit 1
fi
