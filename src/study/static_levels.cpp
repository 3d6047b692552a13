#include "study/static_levels.h"

#include <memory>

#include <fmt/format.h>

#include "util/error.h"

namespace ebcml::study {

namespace {

sizing::SizedPoint size_nominal(Context& ctx, const kit::Corner& corner, const cells::Cell& cell) {
  sizing::Sizer sizer(*ctx.engine, corner, cell);
  const auto& f = cell.family;
  return sizer.size({{f.iss_a, f.vswing_v, f.av}}).front();
}

}  // namespace

StaticLevels measure_static_levels(Context& ctx, const cells::Catalog& cat, const std::vector<std::string>& nm_corners) {
  StaticLevels s;
  s.tt = nm_corners.front();
  for (auto& c : ctx.corners) s.corners.push_back(c.name);
  const auto& tt = ctx.corner(s.tt);

  // The cells at tt: sizes, limits (eq. 7.21, 7.16) and the DC noise margin.
  s.at_tt.resize(cat.cells.size());
  std::vector<std::function<void()>> jobs;
  for (size_t i = 0; i < cat.cells.size(); ++i) {
    CellAtTt* slot = &s.at_tt[i];
    slot->cell = &cat.cells[i];
    jobs.push_back([&ctx, &tt, slot] {
      const auto& cell = *slot->cell;
      sizing::Sizer sizer(*ctx.engine, tt, cell);
      const auto& f = cell.family;
      slot->sized = sizer.size({{f.iss_a, f.vswing_v, f.av}}).front();
      // The limits size the cell at currents far from its nominal point (Table 7.1's region edges); a
      // failure there is shown in the report beside the cell, it does not hide the other numbers.
      try {
        slot->limits = sizer.limits(f.vswing_v, f.av);
      } catch (const Error& e) {
        slot->limits_error = e.what();
      }
      slot->nm = nm::measure_cell_dc_nm(*ctx.engine, tt, cell, slot->sized.params, nm::DcMode::differential);
    });
  }
  // Headroom at every corner, one sizing per netlist and corner.
  std::vector<std::pair<const cells::Cell*, const kit::Corner*>> hr;
  for (auto& cell : cat.cells)
    if (!cell.swap_outputs)
      for (auto& c : ctx.corners) hr.push_back({&cell, &c});
  std::vector<sizing::SizedPoint> hr_out(hr.size());
  std::vector<std::string> hr_err(hr.size());
  // A corner where a cell's nominal point does not size is shown beside the cell; it does not hide
  // the other cells' numbers.
  for (size_t i = 0; i < hr.size(); ++i)
    jobs.push_back([&ctx, &hr, &hr_out, &hr_err, i] {
      try {
        hr_out[i] = size_nominal(ctx, *hr[i].second, *hr[i].first);
      } catch (const Error& e) {
        hr_err[i] = e.what();
      }
    });
  // The gain limit: Av = 4 (book §7.3.1), 3, and the assigned 2 at the family's swing.
  const auto& scl = cat.families.at("scl");
  jobs.push_back([&ctx, &tt, &s, &scl] { s.gmid = sizing::measure_gmid_limit(*ctx.engine, tt, scl.vswing_v, {4.0, 3.0, scl.av}); });
  run_jobs(ctx, jobs, "static-levels");
  for (size_t i = 0; i < hr.size(); ++i) {
    if (hr_err[i].empty())
      s.by_corner[hr[i].first->name][hr[i].second->name] = hr_out[i];
    else
      s.by_corner_error[hr[i].first->name][hr[i].second->name] = hr_err[i];
  }

  // Noise margins at the tt corners (the follower's shift comes with the SF buffer's rows).
  s.nm = run_nm_cells(ctx, cat, nm_cell_names(), nm_corners);

  // Lower-level inputs (cells.yaml level_shift_v): the chosen 0.3 V, and the shift a source
  // follower gives (measured on scl_buf_sf_r at tt) at 1.2 V and at 1.5 V (the kit's 1p50V supply).
  double sf_shift = 0;
  for (auto& r : s.nm)
    if (r.cell == "scl_buf_sf_r" && r.m.r.corner == s.tt) sf_shift = r.m.sf_shift_v;
  if (sf_shift <= 0) throw Error(3613, "static-levels: no source-follower shift measured on scl_buf_sf_r at " + s.tt);
  s.shift_cell = "scl_mux2_r";
  const auto& mux = cat.cell(s.shift_cell);
  s.shift = {{"chosen: common-mode resistor", tt.vdd_v, mux.family.level_shift_v},
             {"source follower", tt.vdd_v, sf_shift},
             {"source follower", 1.5, sf_shift}};
  std::vector<std::function<void()>> sj;
  std::vector<cells::Cell> cells_copy(s.shift.size(), mux);
  std::vector<kit::Corner> corners_copy(s.shift.size(), tt);
  for (size_t i = 0; i < s.shift.size(); ++i) {
    cells_copy[i].family.level_shift_v = s.shift[i].vls_v;
    corners_copy[i].vdd_v = s.shift[i].vdd_v;
    corners_copy[i].name = fmt::format("tt_{}V_{}C", s.shift[i].vdd_v, tt.temp_c);
    ShiftTrial* t = &s.shift[i];
    sj.push_back([&ctx, &cells_copy, &corners_copy, t, i] {
      try {
        t->sized = size_nominal(ctx, corners_copy[i], cells_copy[i]);
        t->ok = true;
      } catch (const Error& e) {
        t->error = e.what();  // reported: a stack that cannot be sized is the finding
      }
    });
  }
  run_jobs(ctx, sj, "level-shift");
  return s;
}

}  // namespace ebcml::study
