#!/usr/bin/env bash
# `ebcml liberty --keep-going` on tests/cases/keep_going/cells.yaml: the two planted bad cells
# (an instance missing a node; a .subckt missing a port the catalog lists) are left out and named
# with their cause, the good one is characterised and written, the run exits 0.
# Usage: keep_going.sh EBCML CASES OUTDIR
ebcml="$1"; cases="$2"; out="$3"
rm -rf "$out"; mkdir -p "$out"
"$ebcml" -j 2 liberty --catalog "$cases/keep_going/cells.yaml" -o "$out" --keep-going --no-report \
  --no-constraints --no-c2q-model --no-step-check --transitions-ps 20 60 --loads-ff 0 30 \
  >"$out/stdout" 2>"$out/stderr"; rc=$?
fail() { echo "FAIL: $*"; echo "--- stdout"; cat "$out/stdout"; echo "--- stderr"; cat "$out/stderr"; exit 1; }
[ "$rc" -eq 0 ] || fail "exit code $rc"
grep -q "RESULT corner=tt_1p20V_25C cells=1 arcs=1 left_out=2 " "$out/stdout" || fail "RESULT line"
grep -Eq "^ebcml: W[0-9]{4} scl_badinst_r left out: E[0-9]{4} .*deck\.sp:[0-9]+: unknown subckt: .*xdut\.xm1" "$out/stderr" \
  || fail "scl_badinst_r not named with its cause"
grep -Eq "^ebcml: W[0-9]{4} scl_badports_r left out: E[0-9]{4} .*scl_badports_r\.sp: \.subckt scl_badports_r ports .* differ" "$out/stderr" \
  || fail "scl_badports_r not named with its cause"
lib="$out/ebcml_tt_1p20V_25C.lib"
grep -q "cell (scl_buf_r)" "$lib" || fail "scl_buf_r not in $lib"
grep -q "cell (scl_bad" "$lib" && fail "a bad cell is in $lib"
grep -q "scl_badinst_r: LEFT OUT" "$lib" || fail "the header does not name scl_badinst_r"
echo "ok: both bad cells left out and named, scl_buf_r written"
