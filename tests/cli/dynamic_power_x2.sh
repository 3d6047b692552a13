#!/usr/bin/env bash
# Issue 21 item 5: a x2 on internal_power fails `ebcml design`'s dynamic power comparison, which the
# total power comparison does not see (an SCL design's power is almost all static).
# The library: the tt sample (samples/, written by `ebcml liberty` from the project's own ngspice runs;
# it holds div4's cells scl_inv_r and scl_dff_r) with the level shifter scl_ls_r, which every design
# library must hold and div4 does not use, characterised here on a 2x2 grid and added (its templates
# and its cell group); and a copy with every value of every internal_power table doubled. div4 (its
# mapped netlist, written here, so no synthesis) runs on both. Characterising div4's cells here as
# well (the flip-flop's setup/hold and their error bounds) took 25 times the ngspice time of the two
# design runs, and the doubling and its checks do not depend on where the library's numbers were
# measured.
# Checked on the doubled library's run:
#   - OpenSTA's internal power is twice the original library's (the doubling reached report_power);
#   - dynamic_power_err_pct lies outside the bound (defaults::kPowerBoundPct, read from src/defaults.h)
#     and moved by more than the bound from the original library's run (the comparison sees the x2
#     whatever the original's own error);
#   - the verdict names design_dynamic_power_err_pct: exit non-zero with E3671, or, while GAPS.md
#     holds the figure's row, the known gap W3672.
# Usage: dynamic_power_x2.sh EBCML SOURCE_DIR OUTDIR
ebcml="$1"; src="$2"; out="$3"
rm -rf "$out"; mkdir -p "$out/lib" "$out/lib_x2"
fail() { echo "FAIL: $*"; for f in "$out"/*.stdout "$out"/*.stderr; do echo "--- $f"; cat "$f"; done; exit 1; }

bound=$(sed -nE 's/^inline constexpr double kPowerBoundPct = ([0-9.]+);.*/\1/p' "$src/src/defaults.h")
[ -n "$bound" ] || fail "no kPowerBoundPct in $src/src/defaults.h"

"$ebcml" -j 2 liberty --corner tt_1p20V_25C --cells scl_ls_r --no-report --no-c2q-model --no-step-check \
  --transitions-ps 20 400 --loads-ff 0 60 -o "$out/ls" >"$out/liberty.stdout" 2>"$out/liberty.stderr" \
  || fail "liberty exit code $?"
ls_lib="$out/ls/ebcml_tt_1p20V_25C.lib" sample="$src/samples/ebcml_tt_1p20V_25C.lib"
lib="$out/lib/ebcml_tt_1p20V_25C.lib"
grep -q "cell (scl_inv_r)" "$sample" && grep -q "cell (scl_dff_r)" "$sample" || fail "$sample lacks scl_inv_r or scl_dff_r"
grep -q "cell (scl_ls_r)" "$sample" && fail "$sample holds scl_ls_r already: use it as it is"
# The level shifter's library-level templates and its cell group (the writer indents both by two
# spaces and closes them with "  }"), put before the sample's first cell.
awk '/^  (lu_table_template|power_lut_template) \(/ { on = 1 } /^  cell \(/ { on = 1 } on { print } on && /^  }$/ { on = 0 }' \
  "$ls_lib" >"$out/ls_groups.txt"
grep -q "^  cell (scl_ls_r) {" "$out/ls_groups.txt" || fail "no cell group scl_ls_r in $ls_lib"
for t in $(sed -nE 's/^  (lu_table_template|power_lut_template) \(([^)]*)\).*/\2/p' "$out/ls_groups.txt"); do
  grep -q "_template ($t)" "$sample" && fail "template $t of $ls_lib is in $sample too"
done
awk -v add="$out/ls_groups.txt" '!done && /^  cell \(/ { while ((getline l < add) > 0) print l; done = 1 } { print }' \
  "$sample" >"$lib"
grep -q "cell (scl_ls_r)" "$lib" || fail "scl_ls_r did not reach $lib"
# Every number inside the values of an internal_power group doubled (brace depth ends the group).
awk '
  !inpow && /internal_power *\(/ { inpow = 1; depth = 0 }
  {
    line = $0
    if (inpow && !invals && line ~ /values *\(/) invals = 1
    if (invals) {
      pre = ""; rest = line; outl = ""
      if (match(rest, /values *\(/)) { pre = substr(rest, 1, RSTART + RLENGTH - 1); rest = substr(rest, RSTART + RLENGTH) }
      while (match(rest, /-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?/)) {
        outl = outl substr(rest, 1, RSTART - 1) sprintf("%.9g", 2 * substr(rest, RSTART, RLENGTH))
        rest = substr(rest, RSTART + RLENGTH)
      }
      line = pre outl rest
      if ($0 ~ /\);/) invals = 0
    }
    if (inpow) {
      opened = gsub(/\{/, "{"); closed = gsub(/\}/, "}")
      depth += opened - closed
      if (closed > 0 && depth <= 0) inpow = 0
    }
    print line
  }' "$lib" >"$out/lib_x2/ebcml_tt_1p20V_25C.lib"
changed=$(diff "$lib" "$out/lib_x2/ebcml_tt_1p20V_25C.lib" | grep -c '^>')
[ "$changed" -gt 0 ] || fail "no internal_power value changed"

cat >"$out/div4_mapped.v" <<'V'
module div4 (clk, q);
  input clk;
  output [1:0] q;
  (* init = 2'b00 *) wire [1:0] q;
  wire n5;
  scl_inv_r u0 (.A(q[1]), .Z(n5));
  scl_dff_r u1 (.CK(clk), .D(n5), .Q(q[0]));
  scl_dff_r u2 (.CK(clk), .D(q[0]), .Q(q[1]));
endmodule
V
run() {  # run TAG LIBDIR
  "$ebcml" -j 2 design "$src/tests/cases/designs/div4.v" --netlist "$out/div4_mapped.v" --corner tt_1p20V_25C \
    --lib-dir "$2" --cycles 16 --no-fmax --no-handoff --no-report --work "$out/work_$1" \
    >"$out/$1.stdout" 2>"$out/$1.stderr"
  echo $?
}
field() { sed -nE "s/^RESULT design=div4 .* $2=([-0-9.]+) .*/\1/p" "$out/$1.stdout"; }
internal() { sed -nE 's/.*OpenSTA with the run.s activities: internal ([-0-9.]+) .*/\1/p' "$out/$1.stdout"; }

run base "$out/lib" >/dev/null
rc=$(run x2 "$out/lib_x2")
e_base=$(field base dynamic_power_err_pct); e_x2=$(field x2 dynamic_power_err_pct)
i_base=$(internal base); i_x2=$(internal x2)
[ -n "$e_base" ] && [ -n "$e_x2" ] && [ -n "$i_base" ] && [ -n "$i_x2" ] || fail "no dynamic power figures"
awk -v a="$i_base" -v b="$i_x2" 'BEGIN { d = b - 2 * a; exit !(a != 0 && (d < 0 ? -d : d) <= 0.02 + 2e-3 * (a < 0 ? -a : a)) }' \
  || fail "OpenSTA's internal power $i_x2 uW on the doubled library is not twice $i_base uW"
awk -v x="$e_x2" -v b="$bound" 'BEGIN { exit !((x < 0 ? -x : x) > b) }' \
  || fail "dynamic_power_err_pct=$e_x2 on the doubled library is within the bound $bound %"
awk -v x="$e_x2" -v y="$e_base" -v b="$bound" 'BEGIN { d = x - y; exit !((d < 0 ? -d : d) > b) }' \
  || fail "the doubling moved dynamic_power_err_pct by no more than the bound ($e_base -> $e_x2, bound $bound %)"
if grep -q "E3671 design: .*design_dynamic_power_err_pct=" "$out/x2.stderr"; then
  [ "$rc" -ne 0 ] || fail "E3671 printed but exit code 0"
elif grep -q "W3672 design: known gap: design_dynamic_power_err_pct=" "$out/x2.stderr"; then
  :
else
  fail "the verdict does not name design_dynamic_power_err_pct (exit code $rc)"
fi
echo "ok: x2 internal_power: OpenSTA internal $i_base -> $i_x2 uW, dynamic_power_err_pct $e_base -> $e_x2 % (bound $bound %), exit $rc"
