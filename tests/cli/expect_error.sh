#!/usr/bin/env bash
# Runs an ebcml command that must fail: exit code != 0, nothing on stdout, exactly one line on
# stderr, numbered (E<nnnn>, src/util/error.h) and matching the given pattern. Usage: expect_error.sh PATTERN CMD ARGS...
pattern="$1"; shift
out=$(mktemp); err=$(mktemp)
"$@" >"$out" 2>"$err"; rc=$?
fail() { echo "FAIL: $*"; echo "--- stdout"; cat "$out"; echo "--- stderr"; cat "$err"; exit 1; }
[ "$rc" -ne 0 ] || fail "exit code 0"
[ ! -s "$out" ] || fail "printed something on stdout"
[ "$(grep -c . "$err")" -eq 1 ] || fail "stderr is not one line"
grep -Eq -- "^ebcml: E[0-9]{4} " "$err" || fail "stderr is not a numbered message (ebcml: E<nnnn> ...)"
grep -Eq -- "$pattern" "$err" || fail "stderr does not match /$pattern/"
echo "ok: $(cat "$err")"
