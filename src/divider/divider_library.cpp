#include "divider/divider_library.h"

#include <filesystem>

#include <fmt/format.h>

#include "char/catalog_spec.h"
#include "char/corner_library.h"
#include "char/liberty_run.h"
#include "char/pin_cap.h"
#include "divider/divider_netlist.h"
#include "liberty/model.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "util/error.h"
#include "util/text.h"

namespace fs = std::filesystem;

namespace ebcml::divider {

namespace {

// The options of `ebcml liberty` for one latch: the library a user of the whole cell set gets,
// restricted to the cell timed here.
chr::LibertyRunOptions latch_run_options(const kit::Corner& corner, const cells::Cell& latch, int jobs) {
  auto lo = chr::library_run_options(corner, chr::LibraryGrids{}, jobs);
  lo.cells = {latch.name};
  lo.c2q_model = false;   // the eq. 6.14 comparison is `ebcml liberty`'s business
  lo.step_check = false;  // likewise the half-step re-run
  return lo;
}

}  // namespace

std::string swap_library_text(const std::string& corner, double a_cap_f, double vdd_v) {
  liberty::Library lib;
  lib.name = "ebcml_pair_swap_" + corner;
  lib.corner = corner;
  lib.nom_voltage_v = vdd_v;
  lib.header_comments = {
      "ebc_pair_swap: the crossing of the two wires of a differential pair (written by ebcml divider).",
      "Z = !A with no delay; the output transition equals the input transition (identity table). Its input",
      "capacitance is that of the pin behind the crossing, so the driving net carries it; the net behind the",
      "swap carries no wire of its own. Its internal_power is -1/2 CL V^2: a wire crossing draws nothing from the",
      "supply, and OpenSTA adds 1/2 CL V^2 of switching power per output transition (as our cells state)."};
  liberty::Cell c;
  c.name = kSwapCell;
  liberty::Pin a, z;
  a.name = "A";
  a.direction = "input";
  a.capacitance_f = a_cap_f;
  z.name = "Z";
  z.direction = "output";
  z.function = "!A";
  liberty::TimingArc t;
  t.related_pin = "A";
  t.timing_type = "combinational";
  t.timing_sense = "negative_unate";
  const std::vector<double> idx = {1e-12, 1e-9};  // linear: the identity holds beyond the ends too
  t.cell_rise = t.cell_fall = liberty::Table{idx, {}, {{0.0, 0.0}}};
  t.rise_transition = t.fall_transition = liberty::Table{idx, {}, {idx}};
  z.timing.push_back(t);
  liberty::Table e{idx, {0.0, 1e-12}, {}};
  for (size_t i = 0; i < idx.size(); ++i) e.values.push_back({0.0, -0.5 * 1e-12 * vdd_v * vdd_v});
  z.internal_power.push_back({"A", "", e, e});
  c.pins = {a, z};
  lib.cells.push_back(c);
  return liberty::write_library(lib);
}

DividerLibs divider_libraries(spice::Engine& eng, const kit::Corner& corner,
                              const cells::Catalog& cat, const cells::Cell& latch, const std::string& lib_dir,
                              const std::string& out_dir, int jobs) {
  DividerLibs r;
  fs::create_directories(out_dir);
  if (!lib_dir.empty()) {
    r.latch_lib = fmt::format("{}/ebcml_{}.lib", lib_dir, corner.name);
    if (!fs::exists(r.latch_lib))
      throw Error(3201, fmt::format("{}: no such library (run `ebcml liberty --corner {} -o {}`)", r.latch_lib, corner.name,
                              lib_dir));
    r.source = "ebcml liberty " + lib_dir;
    sizing::Sizer sizer(eng, corner, latch);
    r.bias = sizer.library_bias();
  } else {
    auto run = chr::run_corner(eng, corner, cat, latch_run_options(corner, latch, jobs));
    if (run.cells.size() != 1 || !run.cells.front().error.empty())
      throw Error(3202, fmt::format("{}: cell {} at {}: characterisation failed", latch.netlist, latch.name, corner.name));
    r.bias = run.cells.front().bias;
    liberty::Library lib = chr::corner_library(run);
    r.latch_lib_engine = fmt::format("{}/ebcml_{}_{}_engine.lib", out_dir, corner.name, latch.name);
    liberty::write_library_file(lib, r.latch_lib_engine);
    // D of the closed latch: in a two-phase chain without borrowing, D switches only while its latch
    // holds (the driver is transparent in the other phase). Closed, the D pair carries no current
    // and no Miller charge: tt scl_dlatch_p 22.7 fF per side against 29.0 fF transparent; with the
    // transparent value OpenSTA's CK->Q into the next latch was 6-7 % above ngspice (reports/divider.md).
    const auto lo = latch_run_options(corner, latch, jobs);
    auto spec = chr::catalog_cell_spec(latch, corner, r.bias);
    auto closed = chr::measure_pin_cap(eng, spec, latch.data, {{latch.clock, false}}, lo.char_opt);
    for (auto& c : lib.cells)
      for (auto& p : c.pins)
        if (c.name == latch.name && p.name == latch.data) {
          r.d_cap_transparent_f = p.capacitance_f;
          p.capacitance_f = closed.capacitance_f();
          c.notes["D capacitance"] = fmt::format(
              "closed latch (CK = 0): {:.3f} fF (rise {:.3f}, fall {:.3f}); transparent {:.3f} fF (ebcml divider)",
              closed.capacitance_f() * 1e15, closed.rise_f * 1e15, closed.fall_f * 1e15, p.capacitance_f * 1e15);
        }
    r.latch_lib = fmt::format("{}/ebcml_{}_{}.lib", out_dir, corner.name, latch.name);
    liberty::write_library_file(lib, r.latch_lib);
    r.source = "characterised for the divider (ebcml liberty grids; D capacitance of the closed latch)";
  }
  auto lib = liberty::LibertyFile::read(r.latch_lib);
  auto d = lib.capacitance_f(latch.name, "D"), ck = lib.capacitance_f(latch.name, "CK");
  if (!d || !ck) throw Error(3203, fmt::format("{}: cell {} has no D/CK capacitance", r.latch_lib, latch.name));
  r.d_cap_f = *d;
  r.ck_cap_f = *ck;
  r.swap_lib = fmt::format("{}/ebcml_pair_swap_{}.lib", out_dir, corner.name);
  write_file_atomic(r.swap_lib, swap_library_text(corner.name, r.d_cap_f, corner.vdd_v));
  if (!r.latch_lib_engine.empty()) {
    r.swap_lib_engine = fmt::format("{}/ebcml_pair_swap_{}_engine.lib", out_dir, corner.name);
    write_file_atomic(r.swap_lib_engine, swap_library_text(corner.name, r.d_cap_transparent_f, corner.vdd_v));
  }
  return r;
}

}  // namespace ebcml::divider
