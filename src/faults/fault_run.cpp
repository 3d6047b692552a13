#include "faults/fault_run.h"

#include <chrono>
#include <cmath>
#include <filesystem>
#include <functional>
#include <map>

#include <fmt/format.h>

#include "char/corner_library.h"
#include "faults/plant.h"
#include "fit/fit_run.h"
#include "fit/playback.h"
#include "liberty/writer.h"
#include "util/error.h"
#include "util/text.h"

namespace fs = std::filesystem;

namespace ebcml::faults {

namespace {

const std::vector<std::string> kCells = {"scl_buf_r", "scl_inv_r", "scl_and2_r", "scl_dlatch_r", "scl_dlatch_p", "scl_dff_r"};

bool is_constraint(const std::string& table) { return table == "rise_constraint" || table == "fall_constraint"; }

// Every table value of `c` at grid position `at`.
std::vector<ArcProbe> probes_of(const liberty::Cell& c, const GridPos& at) {
  std::vector<ArcProbe> out;
  for (auto& pin : c.pins)
    for (auto& a : pin.timing) {
      const std::pair<const char*, const std::optional<liberty::Table>*> tables[] = {
          {"cell_rise", &a.cell_rise},         {"cell_fall", &a.cell_fall},
          {"rise_transition", &a.rise_transition}, {"fall_transition", &a.fall_transition},
          {"rise_constraint", &a.rise_constraint}, {"fall_constraint", &a.fall_constraint}};
      for (auto& [name, t] : tables) {
        if (!*t) continue;
        const bool cons = is_constraint(name);
        out.push_back({c.name, pin.name, a.related_pin, a.timing_type, a.when, name,
                       cons ? at.constraint_clock : at.transition, cons ? at.constraint_data : at.load});
      }
    }
  return out;
}

const liberty::Cell& cell_of(const liberty::Library& lib, const std::string& name) {
  for (auto& c : lib.cells)
    if (c.name == name) return c;
  throw Error(3408, fmt::format("library {}: no cell {}", lib.name, name));
}

ArcProbe probe(const std::string& cell, const std::string& pin, const std::string& related, const std::string& type,
               const std::string& table, const GridPos& at, const std::string& when = "") {
  const bool cons = is_constraint(table);
  return {cell, pin, related, type, when, table, cons ? at.constraint_clock : at.transition,
          cons ? at.constraint_data : at.load};
}

double ratio(const FaultRow& r) { return r.tolerance > 0 ? r.deviation() / r.tolerance : r.deviation() > 0 ? 1e300 : 0; }

FaultRow worst_of(const std::vector<FaultRow>& rows) {
  FaultRow w = rows.at(0);
  for (auto& r : rows)
    if (ratio(r) > ratio(w)) w = r;
  return w;
}

}  // namespace

FaultReport run_faults(spice::Engine& eng, const kit::Corner& corner, const cells::Catalog& cat,
                       chr::LibertyRunOptions lo, const std::string& work_dir) {
  auto t0 = std::chrono::steady_clock::now();
  FaultReport r;
  r.corner = corner.name;
  lo.cells = kCells;
  lo.c2q_model = false;
  lo.step_check = false;
  lo.keep_going = false;
  const auto& g = lo.char_opt;
  r.rep_at = {{1, 1, 0, 0}, {3, 3, 2, 2}};
  r.check_at = {2, 2, 1, 1};
  if (g.transitions_s.size() < 4 || g.loads_f.size() < 4 || g.constraint_clock_s.size() < 3 ||
      g.constraint_data_s.size() < 3)
    throw Error(3409, "faults: the library grids need at least 4 transitions, 4 loads and 3 constraint transitions");

  auto run = chr::run_corner(eng, corner, cat, lo);
  const liberty::Library lib = chr::corner_library(run);
  fs::create_directories(work_dir);
  auto write_read = [&](const std::string& text, const std::string& name) {
    const std::string path = (fs::path(work_dir) / (name + ".lib")).string();
    write_file_atomic(path, text);
    return liberty::LibertyFile::read(path);
  };
  const auto base = write_read(liberty::write_library(lib), "baseline");
  std::map<std::string, const chr::CellRun*> runs;
  for (auto& cr : run.cells) runs[cr.cell->name] = &cr;

  // Clean re-measurements at half the step: R sets the tolerances, C is where everything is judged.
  std::map<std::string, liberty::Cell> at_c;
  for (auto& name : kCells) {
    at_c[name] = spot_check(eng, corner, *runs.at(name), lo, r.check_at, 0.5);
    for (auto& at : r.rep_at) {
      const auto spot = spot_check(eng, corner, *runs.at(name), lo, at, 0.5);
      for (auto& p : probes_of(cell_of(lib, name), at)) {
        const double e = value_in(base, p), m = value_in(spot, p);
        if (is_constraint(p.table)) {
          r.rep_constraint_s = std::max(r.rep_constraint_s, std::abs(e - m));
          ++r.rep_constraint_n;
        } else {
          r.rep_delay_rel = std::max(r.rep_delay_rel, std::abs(e - m) / std::abs(m));
          ++r.rep_delay_n;
        }
      }
    }
  }
  r.bracket_s = run.resolution_measured_s;
  r.tol_delay_rel = kTolFactor * r.rep_delay_rel;
  r.tol_constraint_s = kTolFactor * std::max(r.rep_constraint_s, r.bracket_s);

  auto compare = [&](const std::string& fault, const ArcProbe& p, const liberty::LibertyFile& model,
                     const liberty::Cell& circuit) {
    FaultRow row;
    row.fault = fault;
    row.arc = p.label();
    row.quantity = is_constraint(p.table) ? Quantity::Constraint : Quantity::Delay;
    row.expected = value_in(model, p);
    row.measured = value_in(circuit, p);
    row.tolerance = row.quantity == Quantity::Constraint ? r.tol_constraint_s : r.tol_delay_rel;
    return row;
  };
  auto direction = [&](const std::string& fault, const ArcProbe& p, const liberty::LibertyFile& model,
                       const liberty::Cell& circuit) {
    FaultRow row;
    row.fault = fault;
    row.arc = fmt::format("{} {} {}/{} timing_sense", p.cell, p.pin, p.timing_type, p.related_pin);
    row.quantity = Quantity::Direction;
    row.expected = direction_in(model, p);
    row.measured = direction_in(circuit, p);
    return row;
  };
  // One fault: its probes on the named arc, compared unplanted (baseline row) and planted.
  auto judge = [&](const std::string& fault, const std::vector<ArcProbe>& probes,
                   const std::function<FaultRow(const ArcProbe&)>& planted,
                   const std::function<FaultRow(const ArcProbe&)>& clean) {
    std::vector<FaultRow> b, f;
    for (auto& p : probes) {
      b.push_back(clean(p));
      b.back().fault = "- (" + fault + ")";
      f.push_back(planted(p));
    }
    r.baseline.push_back(worst_of(b));
    r.faults.push_back(worst_of(f));
  };
  const auto& C = r.check_at;
  auto clean_value = [&](const ArcProbe& p) { return compare("-", p, base, at_c.at(p.cell)); };

  // A netlist fault: `param` of `instance` doubled in a copy of the cell (its bias voltages
  // unchanged), the cell measured again at C, judged on both tables of the named arc.
  auto netlist_fault = [&](const std::string& name, const std::string& instance, const std::string& fault,
                           const std::string& pin, const std::string& related, const std::string& type) {
    const std::string net = plant_netlist(runs.at(name)->cell->netlist, instance, "l", 2.0,
                                          work_dir + "/" + instance + "_l_x2");
    auto spot = spot_check(eng, corner, *runs.at(name), lo, C, 0.5, net);
    judge(fault, {probe(name, pin, related, type, "cell_rise", C), probe(name, pin, related, type, "cell_fall", C)},
          [&](const ArcProbe& p) { return compare(fault, p, base, spot); }, clean_value);
  };
  // 1. The tail source's length doubled in the SCL latch: clock-to-Q.
  netlist_fault("scl_dlatch_p", "XT", "scl_dlatch_p tail XT length x2", "Q", "CK", "rising_edge");
  // 2. One transistor's length doubled: the buffer's input device XM1.
  netlist_fault("scl_buf_r", "XM1", "scl_buf_r pair XM1 length x2", "Z", "A", "combinational");
  // 3. Setup and hold of the flip-flop written with the opposite sign.
  {
    const std::string fault = "scl_dff_r setup/hold sign swapped";
    auto planted = lib;
    negate_constraints(arc_in(planted, "scl_dff_r", "D", "CK", "setup_rising"));
    negate_constraints(arc_in(planted, "scl_dff_r", "D", "CK", "hold_rising"));
    const auto flib = write_read(liberty::write_library(planted), "setup_hold_sign");
    judge(fault,
          {probe("scl_dff_r", "D", "CK", "setup_rising", "rise_constraint", C),
           probe("scl_dff_r", "D", "CK", "setup_rising", "fall_constraint", C)},
          [&](const ArcProbe& p) { return compare(fault, p, flib, at_c.at(p.cell)); }, clean_value);
  }
  // 4. Rise and fall swapped, on the combinational arc whose two differ most at C (it must differ
  //    by more than twice the tolerance, else the fault could not be told from noise).
  {
    const liberty::TimingArc* best = nullptr;
    std::string best_cell, best_pin;
    double best_rel = 0;
    for (auto& name : kCells)
      for (auto& pin : cell_of(lib, name).pins)
        for (auto& a : pin.timing) {
          if (a.timing_type != "combinational" || !a.cell_rise || !a.cell_fall) continue;
          const double rise = a.cell_rise->values.at(C.transition).at(C.load);
          const double fall = a.cell_fall->values.at(C.transition).at(C.load);
          const double rel = std::abs(rise - fall) / std::min(rise, fall);
          if (rel > best_rel) best = &a, best_rel = rel, best_cell = name, best_pin = pin.name;
        }
    if (!best || best_rel <= 2 * r.tol_delay_rel)
      throw Error(3410, fmt::format("faults: no combinational arc of {} has rise and fall apart by more than twice the "
                              "tolerance ({:.3g} %)",
                              fmt::join(kCells, ", "), 200 * r.tol_delay_rel));
    const std::string fault = fmt::format("{} {}->{} rise/fall swapped", best_cell, best->related_pin, best_pin);
    auto planted = lib;
    swap_rise_fall(arc_in(planted, best_cell, best_pin, best->related_pin, "combinational", best->when));
    const auto flib = write_read(liberty::write_library(planted), "rise_fall_swap");
    judge(fault,
          {probe(best_cell, best_pin, best->related_pin, "combinational", "cell_rise", C, best->when),
           probe(best_cell, best_pin, best->related_pin, "combinational", "cell_fall", C, best->when)},
          [&](const ArcProbe& p) { return compare(fault, p, flib, at_c.at(p.cell)); }, clean_value);
  }
  // 5. The time unit off by 1000 (values in ps, unit stated as 1ns).
  {
    const std::string fault = "time_unit 1ps -> 1ns";
    const auto flib = write_read(with_time_unit(liberty::write_library(lib), "1ns"), "time_unit_ns");
    judge(fault, {probe("scl_buf_r", "Z", "A", "combinational", "cell_rise", C)},
          [&](const ArcProbe& p) { return compare(fault, p, flib, at_c.at(p.cell)); }, clean_value);
  }
  // 6. A wrong timing sense: the inverter's arc stated positive_unate.
  {
    const std::string fault = "scl_inv_r A->Z timing_sense positive_unate";
    auto planted = lib;
    arc_in(planted, "scl_inv_r", "Z", "A", "combinational").timing_sense = "positive_unate";
    const auto flib = write_read(liberty::write_library(planted), "timing_sense");
    const auto p = probe("scl_inv_r", "Z", "A", "combinational", "cell_rise", C);
    judge(fault, {p}, [&](const ArcProbe& q) { return direction(fault, q, flib, at_c.at(q.cell)); },
          [&](const ArcProbe& q) { return direction("-", q, base, at_c.at(q.cell)); });
  }
  // 7. The fitted delay model's CL term scaled by 1000, against the buffer in ngspice on the points
  //    of its playback (fit/playback.h: points the fit never saw); the bound is the fit's own
  //    acceptance, which the unplanted model's playback meets.
  {
    const std::string name = "scl_buf_r", fault = "scl_buf_r fit: CL term x1000";
    const auto& cell = cat.cell(name);
    const auto fitr = fit::fit_cell(eng, corner, cell);
    const auto pb = fit::playback(eng, corner, cell, fitr);
    auto planted = fitr.forms.at(static_cast<size_t>(fitr.calculator)).model;
    planted.cl_gain = 1000;
    auto row_of = [&](const std::string& label, const std::function<double(const fit::PlaybackPoint&)>& model_s) {
      FaultRow row;
      row.fault = label;
      row.quantity = Quantity::FitDelay;
      row.tolerance = r.fit_bound_rel;
      double worst = -1;
      for (auto& p : pb.points) {
        const double dev = std::abs(model_s(p) - p.cell_tau_s) / p.cell_tau_s;
        if (dev <= worst) continue;
        worst = dev;
        row.arc = fmt::format("{} A->Z tau ({}) at Iss {:.3g} uA, Vswing {:.2f} V, CL {:.3g} fF", name, pb.form,
                              p.at.iss_a * 1e6, p.at.vswing_v, p.at.cl_f * 1e15);
        row.expected = model_s(p);
        row.measured = p.cell_tau_s;
      }
      return row;
    };
    // Unplanted: the delay the model's element carried through ngspice; planted: the calculator's number.
    r.baseline.push_back(row_of("- (" + fault + ")", [](const fit::PlaybackPoint& p) { return p.model_tau_s; }));
    r.faults.push_back(row_of(fault, [&](const fit::PlaybackPoint& p) {
      return planted.tau({p.at.iss_a, p.at.vswing_v, p.at.cl_f, p.w_n_m, 0});
    }));
  }
  r.wall_s = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  return r;
}

}  // namespace ebcml::faults
