#!/usr/bin/env bash
# Tags a release VERSION only when GAPS.md (the one list of unmet figures) holds no row; otherwise
# refuses and prints the rows. Usage: scripts/release.sh VERSION
set -euo pipefail
cd "$(dirname "$0")/.."
[ $# -eq 1 ] || { echo "release: usage: scripts/release.sh VERSION" >&2; exit 2; }
version="$1"
[[ "$version" =~ ^[0-9]+\.[0-9]+\.[0-9]+$ ]] || { echo "release: '$version' is not MAJOR.MINOR.PATCH" >&2; exit 2; }
gaps="${GAPS_FILE:-GAPS.md}"
[ -f "$gaps" ] || { echo "release: $gaps: not found" >&2; exit 2; }
rows=$(grep -E '^\| *G[0-9]+ *\|' "$gaps" || true)
if [ -n "$rows" ]; then
  echo "release: $gaps: $(printf '%s\n' "$rows" | grep -c .) unmet figure(s); no release while the list holds a row:" >&2
  printf '%s\n' "$rows" >&2
  exit 1
fi
[ -z "$(git status --porcelain)" ] || { echo "release: the work tree has uncommitted changes" >&2; exit 1; }
# The tagger is the project itself, so the tag needs no git identity from the caller's HOME.
git -c user.name="ErrorBoundCML release" -c user.email=release@errorboundcml.invalid \
  tag -a "v$version" -m "ErrorBoundCML $version"
echo "release: tagged v$version"
