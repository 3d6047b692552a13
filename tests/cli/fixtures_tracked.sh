#!/usr/bin/env bash
# Every file under tests/ that a test names is tracked by git, so that a clone (where CI runs) holds
# it. Names are read from CMakeLists.txt, tests/ and bench/:
#  - paths: tests/..., ${CASES}/... or $cases/... (tests/cases), ${GOLDEN}/... (tests/golden); a
#    variable inside one stands for any text (sta_samples_${corner}.ok), a folder for every file in it;
#  - bare names, as the unit tests pass them to case_path() or append them to a cases folder: a word
#    that is the path of a file below tests/cases, or the name of a file beside the naming file.
# A named path that is absent fails as well (in a clone an untracked fixture is absent), unless an
# error test names it to be missing (below). Usage: fixtures_tracked.sh SOURCE_DIR
set -u
cd "$1" || exit 1
top=$(git rev-parse --show-toplevel 2>/dev/null) && [ "$top" -ef . ] \
  || { echo "FAIL: $PWD is not the top of a git work tree (CI runs in a clone)"; exit 1; }
bad=0
fail() { echo "FAIL: $*"; bad=1; }

# Named by error tests for the error a missing file gives: these must stay absent.
absent_on_purpose=" tests/cases/nofile.sp tests/cases/nofile.lib tests/cases/nofolder tests/cases/no_such_corners.yaml "

# "naming file:word" for every path-like word (this script's own words aside).
words=$( { echo CMakeLists.txt; find tests bench -type f ! -path tests/cli/fixtures_tracked.sh; } |
         xargs grep -IoHE '[A-Za-z0-9_./${}*+-]+' | sort -u )

declare -A named  # file under tests/ -> a file that names it
# Paths: each resolved on disk as a pattern.
while IFS=: read -r src w; do
  w=${w%"${w##*[!./]}"}  # a path ending a sentence keeps no trailing dot or slash
  if [[ $w =~ (^|[/}])(tests/.+)$ ]]; then rel=${BASH_REMATCH[2]}
  elif [[ $w =~ ^\$\{?(CASES|cases)\}?/(.+)$ ]]; then rel=tests/cases/${BASH_REMATCH[2]}
  elif [[ $w =~ ^\$\{?GOLDEN\}?/(.+)$ ]]; then rel=tests/golden/${BASH_REMATCH[1]}
  else continue; fi
  while [[ $rel =~ ^(.*)(\$\{[^}]*\}|\$[A-Za-z_][A-Za-z0-9_]*)(.*)$ ]]; do
    rel="${BASH_REMATCH[1]}*${BASH_REMATCH[3]}"
  done
  matches=()
  for m in $rel; do [ -e "$m" ] && matches+=("$m"); done
  if [ ${#matches[@]} -eq 0 ]; then
    [[ $absent_on_purpose == *" $rel "* ]] || fail "$rel (named by $src) is not in the work tree"
    continue
  fi
  for m in "${matches[@]}"; do
    if [ -d "$m" ]; then  # a folder's mention yields to a file's own
      while IFS= read -r f; do : "${named[$f]:=$src}"; done < <(find "$m" -type f)
    else
      named[$m]=$src
    fi
  done
done <<<"$words"
# Bare names: a file below tests/ named by its path under tests/cases, or by its name beside the
# naming file.
while IFS=: read -r f src; do named[$f]=$src; done < <(
  awk -F: 'NR == FNR { w = $2; sub(/^\//, "", w); by[w] = $1
                       d = $1; if (!sub(/\/[^\/]*$/, "", d)) d = "."; beside[d "/" w] = $1; next }
           { c = $0 }
           sub(/^tests\/cases\//, "", c) && (c in by) { print $0 ":" by[c]; next }
           $0 in beside { print $0 ":" beside[$0] }' <(printf '%s\n' "$words") <(find tests -type f))

ignored=" $(git ls-files --others --ignored --exclude-standard tests/ | tr '\n' ' ') "
for f in "${!named[@]}"; do
  git ls-files --error-unmatch -- "$f" >/dev/null 2>&1 && continue
  if [[ $ignored == *" $f "* ]]; then
    fail "$f (named by ${named[$f]}) is ignored by .gitignore and not tracked: git add -f it"
  else
    fail "$f (named by ${named[$f]}) is not tracked by git: git add it"
  fi
done
[ ${#named[@]} -gt 0 ] || fail "no file under tests/ is named by any test"
[ $bad -eq 0 ] && echo "ok: ${#named[@]} named files under tests/ tracked"
exit $bad
