#include "char/kit_study.h"

#include <algorithm>
#include <chrono>
#include <cstdio>
#include <filesystem>
#include <memory>
#include <mutex>
#include <set>
#include <sys/resource.h>

#include <fmt/format.h>

#include "char/kit_cell_spec.h"
#include "char/kit_pin_cap.h"
#include "kit/extract.h"
#include "liberty/writer.h"
#include "spice/plan.h"
#include "spice/pool.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::chr {

namespace {

double children_cpu_s() {
  rusage u{};
  ::getrusage(RUSAGE_CHILDREN, &u);
  return u.ru_utime.tv_sec + u.ru_stime.tv_sec + 1e-6 * (u.ru_utime.tv_usec + u.ru_stime.tv_usec);
}

std::string dump_tables(const std::string& tag, const KitCellResult& r) {
  std::string s;
  for (auto& g : r.groups)
    for (auto* set : {&g.tables, &g.passfail})
      for (auto& [tn, t] : *set)
        for (size_t i = 0; i < t.values.size(); ++i)
          for (size_t j = 0; j < t.values[i].size(); ++j)
            s += fmt::format("{} {} {} {} {} {} {}{} {} {} {}\n", tag, r.cell, g.arc.pin, g.arc.related, g.arc.timing_type,
                             g.arc.when.empty() ? "-" : g.arc.when, tn, set == &g.passfail ? ":passfail" : "", i, j,
                             format_double(t.values[i][j]));
  return s;
}

}  // namespace

std::string kit_lib_path(const kit::Kit& kit, const std::string& corner) {
  static const std::map<std::string, std::string> proc = {{"tt", "typ"}, {"ss", "slow"}, {"ff", "fast"}};
  auto us = corner.find('_');
  auto it = proc.find(corner.substr(0, us));
  if (us == std::string::npos || it == proc.end())
    throw Error(2260, fmt::format("corner {}: the kit ships Liberty only for tt/ss/ff corners", corner));
  return fmt::format("{}/sg13g2_stdcell_{}{}.lib", kit.stdcell_lib_dir(), it->second, corner.substr(us));
}

KitStudyResult kit_study(const kit::Kit& kit, spice::Engine& eng, const std::vector<KitStudyCorner>& corners,
                         const KitStudyOptions& o) {
  KitStudyResult res;
  std::string dump;
  std::set<std::string> failed_cells, ok_cells, types;
  for (const auto& sc : corners) {
    const auto lib = liberty::LibertyFile::read(kit_lib_path(kit, sc.corner.name));
    std::vector<std::string> cells = o.cells;
    const bool subset = &sc != &corners.front() && !o.subset_cells.empty();
    if (subset) cells = o.subset_cells;
    if (o.all && !subset) {
      cells.clear();
      for (auto* g : lib.library().children("cell"))
        if (!g->args.empty()) cells.push_back(g->args[0]);
    }
    std::vector<std::string> timed;
    for (auto& c : cells) {
      std::string why = kit_no_timing_reason(lib, c);
      if (why.empty()) {
        timed.push_back(c);
      } else if (&sc == &corners.front()) {
        res.no_timing.push_back({c, why});
      }
    }
    for (const std::string& kind : o.netlists) {
      std::map<std::string, std::string> netlists;
      if (kind == "extracted") netlists = kit::extracted_netlists(kit, o.cache_dir, timed);
      else if (kind != "plain") throw Error(2261, fmt::format("netlist kind '{}': expected plain or extracted", kind));
      KitOptions ko = o.ko;
      ko.base.corner = sc.corner;
      std::vector<std::unique_ptr<KitCellWork>> works;
      std::vector<std::string> work_cells;
      std::vector<std::function<void()>> checks, others;
      for (auto& c : timed) {
        const std::string tag = fmt::format("{} {} {}", sc.corner.name, kind, c);
        try {
          cells::CellSpec spec = kit_cell_spec(kind == "plain" ? kit.stdcell_spice() : netlists.at(c), lib, c, sc.corner.vdd_v);
          auto w = std::make_unique<KitCellWork>(eng, spec, lib, c, ko);
          for (size_t k = 0; k < w->jobs().size(); ++k) {
            const bool check = w->job_names()[k].find("constraint") != std::string::npos ||
                               w->job_names()[k].find("min_pulse_width") != std::string::npos;
            if (check && !o.constraints) continue;
            (check ? checks : others).push_back(w->jobs()[k]);
          }
          works.push_back(std::move(w));
          work_cells.push_back(c);
        } catch (const std::exception& e) {
          res.failed.push_back({tag, e.what()});
          failed_cells.insert(c);
          fmt::print("FAILED {}: {}\n", tag, e.what());
        }
      }
      // The long constraint sessions first, so that the pool's tail is short.
      std::vector<std::function<void()>> jobs = checks;
      jobs.insert(jobs.end(), others.begin(), others.end());
      KitCornerRun run;
      run.corner = sc.corner.name;
      run.netlist = kind;
      const double cpu0 = children_cpu_s();
      const auto t0 = std::chrono::steady_clock::now();
      spice::run_pool(jobs, o.jobs, fmt::format("kitref {} {}", sc.corner.name, kind));
      run.wall_s = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
      run.cpu_s = children_cpu_s() - cpu0;
      std::vector<liberty::Cell> lib_cells;
      for (size_t wi = 0; wi < works.size(); ++wi) {
        KitCellResult r = works[wi]->finish();
        const std::string tag = fmt::format("{} {} {}", sc.corner.name, kind, r.cell);
        KitLogic m(lib, r.cell);
        res.kinds[r.cell] = r.kind;
        for (auto& g : r.groups)
          res.states[r.cell][fmt::format("{} {} {} {}", g.arc.pin, g.arc.related, g.arc.timing_type, g.arc.when)] =
              g.state + (g.outcome.empty() ? "" : " (" + g.outcome + ")");
        // Left to a plan (spice/plan.h): the tables already in the cache are still compared; the
        // cell counts as not measured and writes no Liberty.
        const bool planned = !r.error.empty() && r.error.find(spice::kPlannedMark) != std::string::npos;
        if (planned) {
          ++res.planned;
          res.planned_runs.push_back(fmt::format("{} ({} session(s) not in the cache)", tag, r.failed_jobs));
          fmt::print("PLANNED {}: {} job(s) not in the cache\n", tag, r.failed_jobs);
        } else if (!r.error.empty()) {
          res.failed.push_back({tag, fmt::format("{} ({} failing job{})", r.error, r.failed_jobs, r.failed_jobs > 1 ? "s" : "")});
          failed_cells.insert(r.cell);
          ++run.cells_failed;
          fmt::print("FAILED {}: {}\n", tag, r.error);
          continue;
        }
        if (!planned) {
          ++run.cells_ok;
          ok_cells.insert(r.cell);
          lib_cells.push_back(r.liberty);
          if (!o.dump.empty()) dump += dump_tables(sc.corner.name + " " + kind, r);
        }
        // Compare every group with the kit's.
        double worst_med = 0;
        std::string worst_tab;
        int ntab = 0;
        for (auto& g : r.groups) {
          if (g.check) {
            run.constraint_points += g.points;
            run.constraint_transients += g.transients;
            run.limited_points += g.limited;
          }
          liberty::RefTiming ref;
          for (auto& t : lib.timings(r.cell, g.arc.pin))
            if (t.related_pin == g.arc.related && t.timing_type == g.arc.timing_type && t.when == g.arc.when) ref = t;
          for (auto& [tn, t] : g.tables) {
            if (!ref.tables.count(tn)) continue;
            const std::string where =
                fmt::format("{}: cell {} pin {} {} {}", lib.path(), r.cell, g.arc.pin, g.arc.timing_type, tn);
            TableComparison c;
            try {
              c = compare_table(t, ref.tables.at(tn), g.check, where);
            } catch (const std::exception& e) {
              res.failed.push_back({tag, e.what()});
              failed_cells.insert(r.cell);
              fmt::print("FAILED {}: {}\n", tag, e.what());
              continue;
            }
            c.pin = g.arc.pin;
            c.related_pin = g.arc.related;
            c.timing_type = g.arc.timing_type;
            c.when = g.arc.when;
            c.table = tn;
            res.rows.push_back({sc.corner.name, kind, r.cell, r.kind, c});
            types.insert(c.timing_type);
            ++ntab;
            if (c.median_pct >= worst_med) {
              worst_med = c.median_pct;
              worst_tab = fmt::format("{} {}->{} {} {}", c.timing_type, c.related_pin, c.pin,
                                      c.when.empty() ? "" : "when " + c.when, tn);
            }
            if (o.verbose)
              fmt::print("  {:<8} {:<8} {:<26} {:<12} {:<16} {:>3} {:>7.1f} {:>7.1f}  {:.2f}/{:.2f} ps{}\n", c.pin,
                         c.related_pin, c.timing_type, c.when.empty() ? "-" : c.when, tn, c.n, c.median_pct,
                         c.worst_pct, c.worst_ours * 1e12, c.worst_kit * 1e12,
                         c.constraint ? fmt::format("  |d| median {:.2f} ps worst {:.2f} ps", c.median_abs_s * 1e12,
                                                    c.worst_abs_s * 1e12)
                                      : "");
          }
        }
        for (auto& [pin, cap] : r.caps) {
          KitPinCapRow row{sc.corner.name, kind, r.cell, pin};
          const auto& pg = lib.pin(r.cell, pin);
          row.clock = pg.attr("clock").value_or("") == "true";
          row.rise_f = cap.rise_f;
          row.fall_f = cap.fall_f;
          row.rise_settled_f = cap.rise_settled_f;
          row.fall_settled_f = cap.fall_settled_f;
          if (auto h = r.caps_half.find(pin); h != r.caps_half.end())
            row.rise_half_f = h->second.rise_half_f, row.fall_half_f = h->second.fall_half_f;
          auto num = [&](const char* a) {
            auto v = pg.attr(a);
            return v ? parse_number(*v).value_or(0.0) * lib.cap_unit_f() : 0.0;
          };
          row.kit_rise_f = num("rise_capacitance");
          row.kit_fall_f = num("fall_capacitance");
          row.kit_f = num("capacitance");
          res.caps.push_back(row);
        }
        fmt::print("{:<34} {:<24} {:>3} tables, worst table median {:5.1f} % ({})\n", tag, r.kind, ntab, worst_med,
                   worst_tab);
      }
      if (o.cap_states) {
        // Clock, reset, set and gate pins: their capacitance in every state (one pool).
        std::vector<std::function<void()>> cjobs;
        std::mutex mu;
        for (auto& c : work_cells) {
          KitLogic m(lib, c);
          cells::CellSpec spec = kit_cell_spec(kind == "plain" ? kit.stdcell_spice() : netlists.at(c), lib, c, sc.corner.vdd_v);
          std::vector<double> tin, loads;
          for (auto& t : lib.timings(c, m.outputs().front()))
            for (auto& [n, tab] : t.tables)
              if (tin.empty() && tab.variable_2 == "total_output_net_capacitance") tin = tab.table.index_1, loads = tab.table.index_2;
          for (auto& pin : m.inputs()) {
            const auto& pg = lib.pin(c, pin);
            const bool want = pg.attr("clock").value_or("") == "true" || pin.find("RESET") != std::string::npos ||
                              pin.find("SET") != std::string::npos || pin.find("GATE") != std::string::npos;
            if (!want || tin.empty()) continue;
            KitPinCapStates row{sc.corner.name, kind, c, pin};
            auto num = [&](const char* a) {
              auto v = pg.attr(a);
              return v ? parse_number(*v).value_or(0.0) * lib.cap_unit_f() : 0.0;
            };
            auto range = [&](const char* a, double& lo, double& hi) {
              if (auto r = pg.complex_attr(a); r && r->size() == 2)
                lo = parse_number((*r)[0]).value_or(0) * lib.cap_unit_f(), hi = parse_number((*r)[1]).value_or(0) * lib.cap_unit_f();
            };
            row.kit_rise_f = num("rise_capacitance");
            row.kit_fall_f = num("fall_capacitance");
            range("rise_capacitance_range", row.kit_rise_min_f, row.kit_rise_max_f);
            range("fall_capacitance_range", row.kit_fall_min_f, row.kit_fall_max_f);
            cjobs.push_back([&, row, spec, m, pin, tin, loads, ko]() mutable {
              try {
                row.states = measure_kit_pin_cap_states(eng, spec, m, pin, tin, loads, ko);
              } catch (const std::exception& e) {
                std::lock_guard<std::mutex> l(mu);
                const std::string tag = fmt::format("{} {} {} pin capacitance states of {}", row.corner, row.netlist, row.cell, pin);
                if (std::string(e.what()).find(spice::kPlannedMark) != std::string::npos) res.planned_runs.push_back(tag);
                else res.failed.push_back({tag, e.what()});
                return;
              }
              std::lock_guard<std::mutex> l(mu);
              res.cap_states.push_back(row);
            });
          }
        }
        spice::run_pool(cjobs, o.jobs, fmt::format("pin capacitance states {} {}", sc.corner.name, kind));
        for (auto& r : res.cap_states) {
          if (r.corner != sc.corner.name || r.netlist != kind) continue;
          fmt::print("{} pin {}: kit rise {:.3f} fF [{:.3f}, {:.3f}], fall {:.3f} fF [{:.3f}, {:.3f}]\n", r.cell, r.pin,
                     r.kit_rise_f * 1e15, r.kit_rise_min_f * 1e15, r.kit_rise_max_f * 1e15, r.kit_fall_f * 1e15,
                     r.kit_fall_min_f * 1e15, r.kit_fall_max_f * 1e15);
          for (auto& st : r.states)
            fmt::print("    ours rise {:.3f} fall {:.3f} fF (to 50 %: {:.3f} / {:.3f})  in {}\n", st.rise_f * 1e15,
                       st.fall_f * 1e15, st.rise_half_f * 1e15, st.fall_half_f * 1e15, st.state);
        }
      }
      if (!o.liberty_dir.empty()) {
        liberty::Library L;
        L.name = fmt::format("ebcml_kit_{}_{}", sc.corner.name, kind);
        L.corner = sc.corner.name;
        L.nom_voltage_v = sc.corner.vdd_v;
        L.nom_temperature_c = sc.corner.temp_c;
        L.voltage_map = {{"VDD", sc.corner.vdd_v}, {"VSS", 0.0}};
        L.header_comments = {
            fmt::format("ErrorBoundCML kit reference: IHP SG13G2 standard cells, {} netlists, corner {}", kind,
                        sc.corner.name),
            "The cells' logic and grids are the kit's; every number is from this project's ngspice runs.",
            fmt::format("Constraints: 10 % pushout criterion, root search to a bracket of {} ps",
                        format_double(o.ko.base.resolution_s * 1e12))};
        L.cells = lib_cells;
        std::filesystem::create_directories(o.liberty_dir);
        liberty::write_library_file(L, fmt::format("{}/{}.lib", o.liberty_dir, L.name));
      }
      fmt::print("corner {} {}: {} cells, {} failed, wall {:.1f} s, cpu {:.1f} s, {} constraint points, {:.2f} "
                 "transients per point\n",
                 run.corner, run.netlist, run.cells_ok, run.cells_failed, run.wall_s, run.cpu_s, run.constraint_points,
                 run.constraint_points ? double(run.constraint_transients) / run.constraint_points : 0.0);
      std::fflush(stdout);
      res.runs.push_back(run);
    }
  }
  if (!o.dump.empty()) write_file_atomic(o.dump, dump);
  for (auto& c : ok_cells)
    if (!failed_cells.count(c)) ++res.cells_ok;
  res.timing_types = static_cast<int>(types.size());
  res.tables = static_cast<int>(res.rows.size());
  long pts = 0, tr = 0;
  for (auto& r : res.runs) pts += r.constraint_points, tr += r.constraint_transients;
  res.transients_per_point = pts ? double(tr) / pts : 0.0;
  for (auto& r : res.rows) {
    double& m = r.netlist == "plain" ? res.plain_median_pct : res.extracted_median_pct;
    m = std::max(m, r.cmp.median_pct);
    res.worst_pct = std::max(res.worst_pct, r.cmp.worst_pct);
  }
  return res;
}

}  // namespace ebcml::chr
