#include "design/design_library.h"

#include <filesystem>

#include <fmt/format.h>

#include "char/corner_library.h"
#include "char/liberty_run.h"
#include "design/levels.h"
#include "liberty/writer.h"
#include "sizing/sizer.h"
#include "util/error.h"
#include "util/text.h"

namespace fs = std::filesystem;

namespace ebcml::design {

const std::vector<std::string>& design_cells() {
  static const std::vector<std::string> c{"scl_buf_r",  "scl_inv_r",    "scl_and2_r", "scl_xor2_r",
                                          "scl_mux2_r", "scl_dlatch_r", "scl_dff_r",  kLevelShifter};
  return c;
}

std::string design_library(spice::Engine& eng, const kit::Corner& corner,
                           const cells::Catalog& cat, const std::string& lib_dir, const std::string& out_dir, int jobs) {
  if (!lib_dir.empty()) {
    const std::string lib = fmt::format("{}/ebcml_{}.lib", lib_dir, corner.name);
    if (!fs::exists(lib))
      throw Error(3003, fmt::format("{}: no such library (run `ebcml liberty --corner {} -o {}`)", lib, corner.name, lib_dir));
    if (read_file(lib).find(fmt::format("cell ({})", kLevelShifter)) == std::string::npos)
      throw Error(3004, fmt::format("{}: no cell {} (the level shifter a design needs; `ebcml liberty --cells ... {}`)", lib,
                              kLevelShifter, kLevelShifter));
    return lib;
  }
  auto lo = chr::library_run_options(corner, chr::LibraryGrids{}, jobs);
  lo.cells = design_cells();
  lo.c2q_model = false;   // `ebcml liberty`'s business
  lo.step_check = false;  // likewise
  auto run = chr::run_corner(eng, corner, cat, lo);
  for (auto& c : run.cells)
    if (!c.error.empty()) throw Error::passed(c.error);
  fs::create_directories(out_dir);
  const std::string lib = fmt::format("{}/ebcml_{}.lib", out_dir, corner.name);
  liberty::write_library_file(chr::corner_library(run), lib);
  return lib;
}

std::map<std::string, CellBias> cell_biases(spice::Engine& eng, const kit::Corner& corner, const cells::Catalog& cat,
                                            const std::vector<std::string>& cell_names) {
  std::map<std::string, CellBias> b;
  for (auto& name : cell_names) {
    const auto& cell = cat.cell(name);
    sizing::Sizer sizer(eng, corner, cell);
    auto p = sizer.library_bias();
    b[name] = {p.params.at("vbn"), p.vswing_v};
  }
  return b;
}

}  // namespace ebcml::design
