#include "char/corner_library.h"

#include "char/negative_delay.h"

#include <algorithm>

#include <fmt/format.h>

#include "defaults.h"
#include "liberty/limits.h"
#include "sta/timing_spec.h"
#include "util/error.h"

namespace ebcml::chr {

namespace {

std::string ps(double s) { return fmt::format("{:.4g}", s * 1e12); }
std::string ff(double f) { return fmt::format("{:.4g}", f * 1e15); }
std::string list(const std::vector<double>& v, double scale) {
  std::string s;
  for (double x : v) s += (s.empty() ? "" : ", ") + fmt::format("{:.4g}", x * scale);
  return s;
}

}  // namespace

liberty::Library corner_library(const CornerRun& r) {
  const auto& k = r.corner;
  const auto& o = r.opt;
  liberty::Library lib;
  lib.name = "ebcml_" + k.name;
  lib.corner = k.name;
  lib.nom_voltage_v = k.vdd_v;
  lib.nom_temperature_c = k.temp_c;
  lib.voltage_map = {{"VDD", k.vdd_v}, {"VCC", k.vcc_v}, {"VSS", 0.0}};
  lib.slew_lower_pct = 100 * o.slew_lower;
  lib.slew_upper_pct = 100 * o.slew_upper;
  double step_delta = 0;
  for (auto& sc : r.steps) step_delta = std::max(step_delta, sc.worst_delta_s);
  // gate: char.constraint_accuracy
  if (o.constraints && r.resolution_measured_s + step_delta > kConstraintAbsBound_s)
    throw Error(2217, fmt::format("library {}: measured constraint resolution {} ps + step check {} ps exceeds the stated "
                            "absolute bound {} ps",
                            lib.name, ps(r.resolution_measured_s), ps(step_delta), ps(kConstraintAbsBound_s)));
  auto& h = lib.header_comments;
  h.push_back(fmt::format("ebcml {} (ErrorBoundCML characterizer), corner {}: {} / {} / {}, {} C, VDD = {} V, VCC = {} V.",
                          EBCML_VERSION, k.name, k.mos, k.hbt, k.res, k.temp_c, k.vdd_v, k.vcc_v));
  h.push_back("Every table value is an ngspice measurement (cached by deck hash); nothing comes from a formula or a "
              "shipped library.");
  h.push_back("Differential pins: the netlist pair X_P/X_N is the Liberty pin X; its logic value is the sign of "
              "v(X_P) - v(X_N). An inverter is the buffer netlist with Z_P/Z_N read the other way round.");
  h.push_back("Bias ports VBN (tail), VBS (follower tails), VBP (cml_latch_p loads, VCC - 1.2 V) are set by a bias "
              "generator holding Iss (rppd-load SCL and npn13G2 cells) or the swing (PMOS-load SCL cells, whose triode "
              "loads move with the corner) and are not Liberty pins. SCL cells sit on VDD, npn13G2 CML cells on VCC.");
  h.push_back("Input levels: an upper-level pin swings each side between the supply and supply - Vswing/2; "
              "lower-level pins (S of scl_mux2, B of scl_xor2/scl_and2, CK of scl_dlatch/scl_dff) sit 0.3 V lower "
              "(cells/cells.yaml level_shift_v); Vswing = the cell's swing measured at this corner. Every output is "
              "upper-level except that of the level shifter scl_ls_r (loads under a common-mode resistor, Z = A, "
              "lower-level output): a net feeds lower-level pins only through scl_ls_r, which `ebcml design` inserts "
              "after mapping (keep it out of synthesis: dont_use scl_ls_*); a netlist joining an upper-level output "
              "to a lower-level pin is rejected.");
  h.push_back("Thresholds: delays between the differential zero crossings of input and output (50 %); transitions "
              "between 20 % and 80 % of the output's measured differential swing.");
  std::string negative;
  for (auto& cr : r.cells)
    for (auto& [key, note] : cr.result.cell.notes)
      if (cr.error.empty() && key.rfind(kNegativeDelayPrefix, 0) == 0)
        negative += fmt::format("{}{} {}", negative.empty() ? "" : ", ", cr.cell->name, key.substr(kNegativeDelayPrefix.size()));
  h.push_back("Delay edges: each output edge of a delay arc is measured from the DC operating point of the level "
              "before it (npn13G2's self-heating, kit rth x cth ~ 5 ns, would otherwise give an edge the thermal "
              "memory of the one before). A delay below zero is written only with its measured reason as a comment "
              "in its cell: " + (negative.empty() ? std::string("none in this library.") : negative + "."));
  h.push_back("Units: time 1ps, capacitance 1fF, voltage 1V, current 1uA, resistance 1kohm, power 1nW, internal_power "
              "tables 1fJ (1 fF x 1 V^2). Capacitance and load are per side of a pair (a load index C means C on each of "
              "X_P and X_N); rise_capacitance / fall_capacitance from the rising and the falling input ramp, "
              "capacitance their mean. area = sum of drawn device areas in um^2 (not a layout).");
  h.push_back("Power: a current-mode cell draws its tail currents whatever it does, so its power is static. "
              "leakage_power per state of the input pins (`when`): the supply power measured with the inputs held "
              "there (a latch's or flip-flop's stored value both ways, the mean written); cell_leakage_power = the "
              "mean over the states. internal_power per timing arc: rise_power / fall_power = the supply energy of "
              "that output edge in the arc's own transient (from the input edge to the end of the settle window) "
              "MINUS the static power (the old level's until the output crosses, the new level's after) MINUS "
              "1/2 x CL x Vsup^2 (CL = the load index): the dynamic energy above the static current, less the "
              "switching energy OpenSTA adds per output transition as if the load were charged from the rail. An SCL "
              "or CML edge takes almost no net charge from the supply (one side's load charges while the other's "
              "discharges into the tail), so these values are near -1/2 CL Vsup^2 and report_power's internal + "
              "switching is the small dynamic part it really is.");
  h.push_back("Supply families: the npn13G2 CML cells sit on VCC and carry dont_use: synthesis of VDD logic (Yosys "
              "dfflibmap/abc) never picks them, while OpenSTA still times them where a netlist instantiates them. They "
              "stay in the corner's one library (one library per corner, with the VCC voltage_map) rather than a "
              "library of their own, so that a mixed netlist links against one file per corner.");
  h.push_back(fmt::format("Delay grid{}: index_1 = input transition (20-80 %) {{{}}} ps, index_2 = load per output "
                          "side {{{}}} fF.",
                          r.family_grids.empty() ? "" : " (SCL cells)", list(o.transitions_s, 1e12), list(o.loads_f, 1e15)));
  if (o.constraints)
    h.push_back(fmt::format("Constraint grid{}: index_1 = related (clock) transition {{{}}} ps, index_2 = constrained "
                            "(data) transition {{{}}} ps, load {} fF per output side.",
                            r.family_grids.empty() ? "" : " (SCL cells)", list(o.constraint_clock_s, 1e12),
                            list(o.constraint_data_s, 1e12), ff(o.constraint_load_f)));
  for (auto& [fam, g] : r.family_grids)
    h.push_back(fmt::format("Grids of the {} family: delay transitions {{{}}} ps x loads {{{}}} fF; constraint "
                            "transitions {{{}}} ps (its edges and inputs are an order of magnitude faster and smaller).",
                            fam, list(g.transitions_s, 1e12), list(g.loads_f, 1e15), list(g.constraint_s, 1e12)));
  h.push_back("Limits (from the characterised range, liberty/limits.h): max_transition on an input = the top of the "
              "transition index of its arcs (delay or constraint); on an output = the top of its delay tables' "
              "transition index; max_capacitance = the top of the load index, lowered to where the output's "
              "transition reaches its max_transition; default_max_* = the smallest of these. Outside them OpenSTA "
              "reports a violation (report_check_types -max_slew -max_capacitance) instead of extrapolating.");
  h.push_back("Combinational arcs: an input with one sense in every state of the others is one unate arc (each "
              "sensitising state simulated, the worst kept). MUX select S and both XOR2 inputs change sense with "
              "the other inputs: one unate arc per state with a `when` condition; no arc is non_unate.");
  h.push_back("Sequential: latches (transparent at CK = 1): CK->Q rising_edge (the opening edge), D->Q combinational "
              "(transparent), setup_falling/hold_falling on D; flip-flops: rising_edge CK->Q, setup_rising/hold_rising.");
  if (o.constraints) {
    h.push_back("Constraints: bisection on the data offset inside one ngspice session, two criteria: pass-fail (the "
                "output reaches 90 % of its new level by the end of the window) and 10 % pushout (the output also "
                "crosses 50 % within 1.1 x the reference clock-to-Q; a latch's setup counts from the data edge, "
                "i.e. D->Q). A latch's hold has no output transition: pass-fail = the held level survives (within "
                "10 % at the end), 10 % criterion = the data edge adds at most 10 % of the swing to the disturbance of the held output (over what the closing edge alone leaves). "
                "This library carries the 10 % values; reports/liberty.md shows both side by side.");
    std::string step;
    for (auto& sc : r.steps)
      step += fmt::format("; halving the time step on {} ({} values at the grid's middle) moved them by at most {} ps",
                          sc.cell, sc.values, ps(sc.worst_delta_s));
    h.push_back(fmt::format("Bisection resolution: requested {} ps; measured widest final bracket {} ps{}. Constraint "
                            "values are accurate to +-{} ps absolute (> bracket + step change); values within {} ps "
                            "of zero are zero within that bound.",
                            ps(o.resolution_s), ps(r.resolution_measured_s), step, ps(kConstraintAbsBound_s),
                            ps(kConstraintAbsBound_s)));
  }
  h.push_back("Measured truth of every timing group (liberty/arc_records.h): ebcml_interp_error_ps / "
              "ebcml_interp_error_pct = the worst |bilinear interpolation of its tables - direct ngspice| at the "
              "midpoints between index values (% relative to the ngspice value, or to the table's intrinsic value "
              "where the value is smaller; setup/hold/pulse width in ps only), ebcml_repeatability_ps = how much "
              "those direct values move at half the time step, ebcml_error_points = how many midpoints; "
              "ebcml_remeasured = the points of non-monotonic steps in input transition (and of constraints off "
              "their smooth surface) that were re-run at half the time step and reproduced; a step that did not "
              "reproduce was numerical and carries the finer values. ebcml_negative_delay_reason on a group with "
              "a delay below zero: its measured reason.");
  h.push_back(fmt::format(
      "min_pulse_width (clock pins of latches and flip-flops, 1-D over the clock transition; rise_constraint = "
      "high pulse, fall_constraint = low pulse), between the pulse's 50 % points, with the 10 % criterion of the "
      "constraints; the narrowest considered is the one whose ramps just meet (tck/0.6). Flip-flop: the narrowest "
      "pulse that still moves the output to new data and leaves it there. Latch (high pulse, its transparent "
      "phase): the phase width of a two-phase chain of the latch itself, {} like latches on complementary clock "
      "phases, each loaded by the next one's data pin: the narrowest half period at which every stage's "
      "clock-to-output stays within 1.1 x its own at a wide phase and the data gets through (a latch opening as "
      "its driver closes gets its data from an output still on its way, so a latch in any two-phase design needs "
      "this phase, not the pulse that moves a latch whose data has long settled); where the chain has no phase "
      "to search, the single latch's pulse is written: the clock's edges so slow that it races (a stage passes "
      "data while both phases are partly open), or 10 % of the latch's clock-to-output below the stated constraint "
      "accuracy (the npn13G2 latches, a few ps). A latch's closed (low) phase has no failure of its own and "
      "is not written.",
      defaults::kLatchChainStages));
  h.push_back(fmt::format("Time step: largest step {} ps (npn13G2 cells {} ps); setup/hold runs {} of the faster "
                          "transition within 1 ps and {} ps (npn13G2 cells {} ps). Settle time after each event: {} ns + {} kOhm x load, scaled by "
                          "R_D / 2 kOhm for a cell whose measured R_D = Vswing/(2 Iss) exceeds 2 kOhm; a point whose "
                          "output still moves by 1 % of its swing is an error.",
                          ps(o.max_step_s), ps(r.bipolar_max_step_s), o.constraint_step_fraction,
                          ps(o.constraint_max_step_s), ps(std::min(o.constraint_max_step_s, r.bipolar_max_step_s)),
                          o.settle_s * 1e9, o.settle_ohm * 1e-3) +
              (r.step_retries ? fmt::format(" {} points that hit \"timestep too small\" (a run ending a whole number of steps after its last breakpoint) ran again at 1/sqrt(2) x "
                                            "the step.",
                                            r.step_retries)
                              : ""));
  h.push_back(fmt::format("Pin capacitance: charge into the pin's P side over the input ramp / its voltage step, "
                          "median over the grid. Book eq. (6.13) predicts 2/3 W_n L_n C_OX per gate with C_OX = {:.4g} "
                          "fF/um^2 measured (Cgg/(W L) of a 10x10 um sg13_lv_nmos in strong inversion, "
                          "decks/gate_cox.sp).",
                          r.cox_f_per_m2 * 1e3));
  h.push_back("Cells (Iss, Vswing measured by Sizer::library_bias at this corner; pin capacitance measured / eq. 6.13):");
  for (auto& cr : r.cells) {
    if (!cr.error.empty()) {
      h.push_back(fmt::format("  {}: LEFT OUT: {}", cr.cell->name, cr.error));
      continue;
    }
    std::string caps;
    for (auto& in : cr.cell->inputs) {
      const auto& g = cr.gate.at(in);
      double m = pin_cap(cr.result.cell, in);
      caps += fmt::format(" {}={} fF", in, ff(m));
      if (g) caps += fmt::format(" (6.13: {} fF)", ff(eq613_input_cap_f(*g, r.cox_f_per_m2)));
    }
    h.push_back(fmt::format("  {}: Iss = {:.4g} uA, Vswing = {:.4g} V;{}", cr.cell->name, cr.bias.iss_a * 1e6,
                            cr.bias.vswing_v, caps));
  }
  if (r.c2q_worst_pct)
    h.push_back(fmt::format("Clock-to-Q vs the book's latch extension (eq. 6.11 with 6.14 on our scl_mux2 S->Z fit): "
                            "worst |error| {:.3g} % (reports/liberty.md).",
                            *r.c2q_worst_pct));
  for (auto& cr : r.cells)
    if (cr.error.empty()) lib.cells.push_back(cr.result.cell);
  if (lib.cells.empty()) throw Error(2218, fmt::format("library {}: no cell was characterised", lib.name));
  liberty::set_limits(lib, sta::project_timing_spec().lower_capacitance_to_max_transition);
  return lib;
}

std::string c2q_sidecar_text(const CornerRun& r) {
  std::string s = fmt::format("# ebcml {}: clock-to-Q vs book eq. (6.11) with (6.14) on the scl_mux2 S->Z fit "
                              "(D->Q: eq. 6.12 with 6.14 on A->Z), corner {}\n",
                              EBCML_VERSION, r.corner.name);
  for (auto& t : r.c2q) s += fmt::format("# {} {} worst_pct {:.4g}\n", t.cell, t.arc, t.worst_pct);
  if (r.c2q_worst_pct) s += fmt::format("c2q_model_worst_pct {:.6g}\n", *r.c2q_worst_pct);
  else s += "c2q_model_worst_pct na\n";
  return s;
}

}  // namespace ebcml::chr
