#include "report/kit_report.h"

#include <algorithm>
#include <filesystem>
#include <map>
#include <set>

#include <fmt/format.h>

#include "char/kit_reference.h"
#include "deck/render.h"
#include "defaults.h"
#include "report/markdown.h"
#include "report/provenance.h"
#include "util/median.h"
#include "util/text.h"

namespace ebcml::report {

namespace {

std::string f1(double x) { return fmt::format("{:.1f}", x); }

const char* kMethod = R"(## How each timing_type is measured

Every number is from this project's ngspice runs (`decks/`); the kit's Liberty gives only the cells'
logic, the index grids and the reference values compared against. Inputs ramp linearly; a 20-80 %
transition t is a full ramp of t/0.6. Delays run from the input's 50 % crossing to the output's
crossing of the middle of its own measured levels, transitions between 20 and 80 % of them. The
state of every test comes from a zero-delay model of the cell's Liberty logic (`ff`, `latch`,
`statetable`, `three_state`, `when`): the shortest sequence of fast (20 ps) edges from power-up to
it, each followed by a settle time (`src/char/kit_scenario.*`).

| timing_type | measured as |
|---|---|
| combinational | the related pin ramps up and down in one transient, the other inputs held in each sensitising state (the `when` state, or every state of an arc without `when`, the worst kept); `decks/tran_arc.sp`, the project's engine; where the inputs alone do not set the state at both levels of the related pin (a clock gate's latch holds while CLK is high), as rising_edge below |
| rising_edge, falling_edge | the state set by fast edges, then the clock edge with the table's transition; one test per output direction, both in one transient (`decks/kit_seq.sp`, `decks/kit_delay.control`) |
| clear, preset | as above, the asynchronous pin's edge in the direction its `timing_sense` gives, in a state where it moves the output |
| three_state_enable(_rise) | the output floats at the opposite level (held by its load and 10 kOhm to that level); the enable edge drives it: delay to 50 %, transition 20-80 % |
| three_state_disable(_rise) | the driven output, 10 kOhm to the opposite level; delay until it has left its level by 10 % of VDD; its transition is that same time (a floating node has no slew of its own) |
| setup, hold, recovery, removal, non_seq_setup, non_seq_hold (rising/falling) | related edge (its transition) and constrained edge (its transition) at offset x; the order that passes comes from the logic model; per point a root search on x with both criteria: pushout (the output reaches 50 % of its new level within 1.1 x the reference delay, data far on the passing side, and 90 % by the end), which Liberty carries, and pass-fail (90 % by the end); for a check whose output must hold (removal, a latch's hold, non_seq_hold, a clock gate kept off) pass-fail is <= 10 % at the end and the glitch <= the reference's own + 10 % of VDD |
| min_pulse_width | a pulse of the pin, both ramps the table's transition and whole (width >= its full ramp t/0.6, so a pulse reaches the rail); its 50-50 % width is searched with the same criteria; a clock gate's GCLK must follow the pulse to 90 % |

The root search runs inside one ngspice session per table (`decks/kit_check_point.control`); only
the signs of the two criteria decide pass or fail. Where to probe next comes from F = -ln(1 -
margin / allowance), the pushout margin (delay or glitch) against its 10 % allowance, which is nearly
linear in x: the pushout root from the neighbouring points' roots, a Newton step with the
neighbour's slope of F, then inverse quadratic interpolation, Illinois or secant steps inside the
bracket (bisection where F gives nothing), a step closing on a close estimate by 0.9 x the
resolution; the pass-fail root (a step in x) first at the geometric mean of the neighbours' distance
between the roots and tau / slope (tau, the regeneration constant the neighbour showed), then steps
of the resolution x 2^k and bisection. Each search stops when its bracket is no wider than the
resolution; the passing end is the value. A constraint within 2 ps of the kit's counts as agreeing (its relative error is 0); the
absolute differences are listed beside.
)";

}  // namespace

std::string kit_result_line(const chr::KitStudyResult& r, int corners, bool extracted) {
  return fmt::format("RESULT kitref_cells={} timing_types={} tables={} corners={} plain_median_pct={:.1f} "
                     "extracted_median_pct={} worst_pct={:.1f} transients_per_constraint_point={:.2f}",
                     r.cells_ok, r.timing_types, r.tables, corners, r.plain_median_pct,
                     extracted ? fmt::format("{:.1f}", r.extracted_median_pct) : std::string("na"), r.worst_pct,
                     r.transients_per_point);
}

std::string kit_report(const chr::KitStudyResult& r, const chr::KitStudyOptions& o, const std::string& result_line) {
  std::string s = "# Kit reference: IHP SG13G2 standard cells against the kit's Liberty\n\n";
  s += provenance_line() + "\n\n";
  std::set<std::string> corners, kinds;
  for (auto& run : r.runs) corners.insert(run.corner), kinds.insert(run.netlist);
  s += fmt::format("Cells: {} characterised without failure; {} without timing (listed below); {} failed runs. "
                   "Corners: {}. Netlists: {}. Constraint resolution {} ps.\n\n",
                   r.cells_ok, r.no_timing.size(), r.failed.size(), fmt::join(corners, ", "), fmt::join(kinds, ", "),
                   format_double(o.ko.base.resolution_s * 1e12));
  s += kMethod;

  s += "\n## Run time per corner library\n\n";
  Table rt{{"corner", "netlist", "cells", "failed", "wall s", "CPU s", "constraint points", "transients / point",
            "pulse points at the ramp bound"},
           {Align::left, Align::left, Align::right, Align::right, Align::right, Align::right, Align::right,
            Align::right, Align::right},
           {}};
  for (auto& run : r.runs)
    rt.rows.push_back({run.corner, run.netlist, std::to_string(run.cells_ok), std::to_string(run.cells_failed),
                       f1(run.wall_s), f1(run.cpu_s), std::to_string(run.constraint_points),
                       run.constraint_points ? fmt::format("{:.2f}", double(run.constraint_transients) / run.constraint_points) : "-",
                       std::to_string(run.limited_points)});
  s += markdown_table(rt) + "\n";
  if (r.planned > 0)
    s += "Written under `ebcml plan` (results read from the cache): the times above are those of reading it, "
         "not of the runs that measured them.\n";
  else
    s += fmt::format("Processes: {} ngspice sessions at a time.\n", o.jobs);

  // Corner x netlist: the figures of the acceptance (every table's median within
  // defaults::kKitrefMedianBoundPct plain, kKitrefExtractedMedianBoundPct extracted) and the median over
  // all tables.
  {
    struct Sum {
      std::vector<double> medians;
      std::set<std::string> cells;
      int over = 0;
      double worst_median = 0;
      std::string worst_table;
    };
    std::map<std::pair<std::string, std::string>, Sum> sums;
    for (auto& row : r.rows) {
      auto& x = sums[{row.corner, row.netlist}];
      x.medians.push_back(row.cmp.median_pct);
      x.cells.insert(row.cell);
      if (!chr::kit_median_within(row.cmp.median_pct, row.netlist)) ++x.over;
      if (row.cmp.median_pct >= x.worst_median) {
        x.worst_median = row.cmp.median_pct;
        x.worst_table = fmt::format("{} {} {}->{}{} {}", row.cell, row.cmp.timing_type, row.cmp.related_pin,
                                    row.cmp.pin, row.cmp.when.empty() ? "" : " when " + row.cmp.when, row.cmp.table);
      }
    }
    s += fmt::format("\n## Summary per corner and netlist\n\n`median %`: the median over all compared tables of each "
                     "table's median relative error; `over bound`: tables whose median exceeds {} % (plain) or {} % "
                     "(extracted).\n\n",
                     defaults::kKitrefMedianBoundPct, defaults::kKitrefExtractedMedianBoundPct);
    Table sm{{"corner", "netlist", "cells", "tables", "median %", "over bound", "worst table median %", "worst table"},
             {Align::left, Align::left, Align::right, Align::right, Align::right, Align::right, Align::right, Align::left},
             {}};
    for (auto& [k, x] : sums)
      sm.rows.push_back({k.first, k.second, std::to_string(x.cells.size()), std::to_string(x.medians.size()),
                         f1(median(x.medians)), std::to_string(x.over), f1(x.worst_median), x.worst_table});
    s += markdown_table(sm) + "\n";
  }

  // Kind x timing_type x corner x netlist.
  struct Agg {
    std::vector<double> medians, abs_medians;
    double worst_median = 0, worst = 0;
    std::string worst_point;
    bool constraint = false;
  };
  std::map<std::tuple<std::string, std::string, std::string, std::string>, Agg> agg;
  for (auto& row : r.rows) {
    auto& a = agg[{row.kind, row.cmp.timing_type, row.corner, row.netlist}];
    a.medians.push_back(row.cmp.median_pct);
    a.constraint = row.cmp.constraint;
    if (row.cmp.constraint) a.abs_medians.push_back(row.cmp.median_abs_s * 1e12);
    a.worst_median = std::max(a.worst_median, row.cmp.median_pct);
    if (a.worst_point.empty() || row.cmp.worst_pct > a.worst) {
      a.worst = row.cmp.worst_pct;
      a.worst_point = fmt::format("{} {}->{}{} {} [{},{}] {:.1f}/{:.1f} ps", row.cell, row.cmp.related_pin, row.cmp.pin,
                                  row.cmp.when.empty() ? "" : " when " + row.cmp.when, row.cmp.table, row.cmp.worst_i,
                                  row.cmp.worst_j, row.cmp.worst_ours * 1e12, row.cmp.worst_kit * 1e12);
    }
  }
  s += fmt::format(
      "\n## Agreement per cell kind, timing_type, corner and netlist\n\n"
      "`median %`: median over the tables of each table's median relative error; `worst median %`: the largest "
      "table median (the acceptance figure: <= {} % plain, <= {} % extracted); `worst %`: the largest point error, "
      "named as cell related->pin table [index_1,index_2] ours/kit. Constraints: {} ps rule, and the median absolute "
      "difference.\n\n",
      defaults::kKitrefMedianBoundPct, defaults::kKitrefExtractedMedianBoundPct, defaults::kConstraintAccuracy_ps);
  Table t{{"kind", "timing_type", "corner", "netlist", "tables", "median %", "worst median %", "median abs ps",
           "worst %", "worst point"},
          {Align::left, Align::left, Align::left, Align::left, Align::right, Align::right, Align::right, Align::right,
           Align::right, Align::left},
          {}};
  for (auto& [k, a] : agg)
    t.rows.push_back({std::get<0>(k), std::get<1>(k), std::get<2>(k), std::get<3>(k), std::to_string(a.medians.size()),
                      f1(median(a.medians)), f1(a.worst_median),
                      a.constraint ? fmt::format("{:.2f}", median(a.abs_medians)) : "-", f1(a.worst), a.worst_point});
  s += markdown_table(t) + "\n";

  // Pin capacitance of clock and reset/set pins.
  s += "\n## Pin capacitance of clock, reset, set and gate pins\n\n"
       "Two readings of the same ramps (rise and fall apart), in a state where the pin's edge is sensitised: "
       "`ramp`: the charge the ideal source delivers over the whole input ramp / VDD (the engine's "
       "`pin_cap`), `to 50 %`: the charge up to the input's 50 % point / (VDD / 2), what a driver has "
       "delivered when its delay is read. Medians over the grid's transitions at the smallest, middle and "
       "largest load. Kit: `rise_capacitance` / `fall_capacitance`.\n\n";
  Table ct{{"cell", "pin", "corner", "netlist", "rise ramp fF", "rise to 50 % fF", "kit rise fF", "fall ramp fF",
            "fall to 50 % fF", "kit fall fF"},
           {Align::left, Align::left, Align::left, Align::left, Align::right, Align::right, Align::right,
            Align::right, Align::right, Align::right},
           {}};
  auto ff = [](double f) { return fmt::format("{:.3f}", f * 1e15); };
  auto pct = [](double a, double b) { return b > 0 ? fmt::format(" ({:+.0f} %)", 100 * (a - b) / b) : std::string(); };
  for (auto& c : r.caps) {
    const bool interesting = c.clock || c.pin.find("RESET") != std::string::npos || c.pin.find("SET") != std::string::npos ||
                             c.pin.find("GATE") != std::string::npos;
    if (!interesting) continue;
    ct.rows.push_back({c.cell, c.pin, c.corner, c.netlist, ff(c.rise_f) + pct(c.rise_f, c.kit_rise_f),
                       ff(c.rise_half_f) + pct(c.rise_half_f, c.kit_rise_f), ff(c.kit_rise_f),
                       ff(c.fall_f) + pct(c.fall_f, c.kit_fall_f), ff(c.fall_half_f) + pct(c.fall_half_f, c.kit_fall_f),
                       ff(c.kit_fall_f)});
  }
  s += markdown_table(ct) + "\n";
  if (!r.cap_states.empty()) {
    s += "\nThe same pins in every state the cell can reach (other inputs, stored bit): our lowest and highest "
         "value against the kit's `rise_capacitance_range` / `fall_capacitance_range`.\n\n";
    Table st{{"cell", "pin", "netlist", "states", "rise ramp fF", "rise to 50 % fF", "kit rise range fF",
              "fall ramp fF", "fall to 50 % fF", "kit fall range fF"},
             {Align::left, Align::left, Align::left, Align::right, Align::right, Align::right, Align::right,
              Align::right, Align::right, Align::right},
             {}};
    for (auto& c : r.cap_states) {
      if (c.states.empty()) continue;
      auto span = [&](auto get) {
        double lo = 1e9, hi = -1e9;
        for (auto& x : c.states) lo = std::min(lo, get(x)), hi = std::max(hi, get(x));
        return fmt::format("{:.3f}-{:.3f}", lo * 1e15, hi * 1e15);
      };
      st.rows.push_back({c.cell, c.pin, c.netlist, std::to_string(c.states.size()),
                         span([](const chr::KitPinCapState& x) { return x.rise_f; }),
                         span([](const chr::KitPinCapState& x) { return x.rise_half_f; }),
                         fmt::format("{:.3f}-{:.3f}", c.kit_rise_min_f * 1e15, c.kit_rise_max_f * 1e15),
                         span([](const chr::KitPinCapState& x) { return x.fall_f; }),
                         span([](const chr::KitPinCapState& x) { return x.fall_half_f; }),
                         fmt::format("{:.3f}-{:.3f}", c.kit_fall_min_f * 1e15, c.kit_fall_max_f * 1e15)});
    }
    s += markdown_table(st) + "\n";
  }

  s += "\n## Cells without timing\n\n";
  for (auto& [c, why] : r.no_timing) s += fmt::format("- `{}`: {}\n", c, why);
  if (!r.planned_runs.empty()) {
    s += "\n## Not measured\n\nRuns whose ngspice sessions were not in the cache when this report was written "
         "(left as jobs by `ebcml plan`): the tables of theirs that were in the cache are compared above, the rest is not measured, and the cell is not counted as characterised:\n\n";
    for (auto& c : r.planned_runs) s += fmt::format("- `{}`\n", c);
  }
  if (!r.failed.empty()) {
    s += "\n## Failed\n\n";
    for (auto& [c, e] : r.failed) s += fmt::format("- `{}`: {}\n", c, e);
  }
  // Findings written by hand beside the generated tables (reports/kitref_notes.md), kept across runs.
  const std::string notes = deck::project_dir() + "/reports/kitref_notes.md";
  if (std::filesystem::exists(notes)) s += "\n" + read_file(notes);
  s += "\n" + result_line + "\n";
  return s;
}

void write_kit_report(const std::string& path, const chr::KitStudyResult& r, const chr::KitStudyOptions& o) {
  std::set<std::string> corners;
  bool extracted = false;
  for (auto& run : r.runs) corners.insert(run.corner), extracted = extracted || run.netlist == "extracted";
  write_file_atomic(path, kit_report(r, o, kit_result_line(r, static_cast<int>(corners.size()), extracted)));
}

}  // namespace ebcml::report
