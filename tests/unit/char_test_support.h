#pragma once
// Shared by the characterisation tests: an engine on a fresh cache (every test runs ngspice), the
// tt corner's deck variables, and kit cells as CellSpecs.
#include <gtest/gtest.h>

#include <cmath>
#include <memory>
#include <string>

#include "cells/cell_spec.h"
#include "char/constraint.h"
#include "char/char_options.h"
#include "char/kit_cell_spec.h"
#include "spice/engine.h"
#include "test_support.h"

namespace ebcml::test {

inline const liberty::LibertyFile& kit_lib() {
  static auto f = liberty::LibertyFile::read(kit::find_kit().stdcell_lib_dir() + "/sg13g2_stdcell_typ_1p20V_25C.lib");
  return f;
}

inline cells::CellSpec kit_cell(const std::string& name) {
  return chr::kit_cell_spec(kit::find_kit().stdcell_spice(), kit_lib(), name, tt_corner().vdd_v);
}

inline std::unique_ptr<spice::Engine> fresh_engine(const std::string& tag) {
  spice::RunOptions opt;
  opt.work_root = fresh_dir(tag + "-work");
  return std::make_unique<spice::Engine>(kit::find_kit(), cache::Cache(fresh_dir(tag + "-cache")), opt);
}

inline chr::CharOptions tt_options() {
  chr::CharOptions o;
  o.corner = tt_corner();
  o.jobs = 2;
  return o;
}

// Q (differential) at the end of a constraint window for data offsets `toff_s` (data centre minus
// clock centre): tests/cases/constraint_probe.control on the cell's constraint deck.
inline std::vector<double> probe(spice::Engine& eng, const cells::CellSpec& c, const chr::ConstraintJob& job,
                                 const chr::CharOptions& o, const std::vector<double>& toff_s) {
  auto spec = chr::constraint_spec(c, job, o, case_path("constraint_probe.control"));
  spec.name += "_probe";
  spec.outputs = {"ebc_qe"};
  for (auto& col : spec.columns) col.values.assign(toff_s.size(), col.values.at(0));
  spice::SweepColumn p{"probe_ps", false, {}};
  for (double t : toff_s) p.values.push_back(t * 1e12);
  spec.columns.push_back(p);
  auto res = eng.sweep(spec);
  std::vector<double> q;
  for (auto& pt : res.points) {
    EXPECT_TRUE(pt.ok) << pt.error;
    q.push_back(pt.ok ? pt.values.at("ebc_qe") : NAN);
  }
  return q;
}

}  // namespace ebcml::test
