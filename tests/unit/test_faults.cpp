// Planted faults (src/faults/): the netlist copy differs from the cell in exactly the planted
// parameter; a library whose time unit is planted reads back 1000x slower; on ngspice, the buffer
// with one input device twice as long is measurably slower than the clean one, while the clean
// buffer re-measured at half the time step repeats the library's value.
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>

#include "cells/catalog.h"
#include "char/corner_library.h"
#include "char/liberty_run.h"
#include "char_test_support.h"
#include "faults/arc_probe.h"
#include "faults/plant.h"
#include "faults/spot_check.h"
#include "liberty/writer.h"
#include "util/error.h"
#include "util/text.h"

using namespace ebcml;
using test::catalog;

namespace {

size_t count_diff_lines(const std::string& a, const std::string& b) {
  auto split = [](const std::string& s) {
    std::vector<std::string> v;
    size_t at = 0;
    while (at <= s.size()) {
      size_t nl = s.find('\n', at);
      v.push_back(s.substr(at, nl == std::string::npos ? std::string::npos : nl - at));
      if (nl == std::string::npos) break;
      at = nl + 1;
    }
    return v;
  };
  auto x = split(a), y = split(b);
  EXPECT_EQ(x.size(), y.size());
  size_t n = 0;
  for (size_t k = 0; k < std::min(x.size(), y.size()); ++k) n += x[k] != y[k];
  return n;
}

}  // namespace

TEST(Faults, PlantedNetlistChangesOnlyTheNamedParameter) {
  const auto& cell = catalog().cell("scl_buf_r");
  const std::string copy = faults::plant_netlist(cell.netlist, "XM1", "l", 2.0, test::fresh_dir("plant"));
  EXPECT_EQ(count_diff_lines(read_file(cell.netlist), read_file(copy)), 1u);
  EXPECT_NE(read_file(copy).find("l={(l_n)*2}"), std::string::npos);
  auto sub = cells::parse_subckt_file(copy);  // still one well-formed subckt with the same ports
  EXPECT_EQ(sub.ports, cells::parse_subckt_file(cell.netlist).ports);
  try {
    faults::plant_netlist(cell.netlist, "XNOPE", "l", 2.0, test::fresh_dir("plant-bad"));
    FAIL() << "an unknown instance must be an error";
  } catch (const Error& e) {
    EXPECT_NE(std::string(e.what()).find("scl_buf_r.sp"), std::string::npos) << e.what();
  }
}

TEST(Faults, PlantedTimeUnitReadsBackThousandfold) {
  liberty::Library lib;
  lib.name = "unit_probe";
  liberty::Cell c;
  c.name = "buf";
  liberty::Pin a, z;
  a.name = "A";
  a.direction = "input";
  z.name = "Z";
  z.direction = "output";
  z.function = "A";
  liberty::TimingArc arc;
  arc.related_pin = "A";
  arc.timing_type = "combinational";
  arc.timing_sense = "positive_unate";
  liberty::Table t{{10e-12, 50e-12}, {1e-15, 5e-15}, {{40e-12, 60e-12}, {45e-12, 70e-12}}};
  arc.cell_rise = arc.cell_fall = arc.rise_transition = arc.fall_transition = t;
  z.timing.push_back(arc);
  c.pins = {a, z};
  lib.cells.push_back(c);
  const std::string dir = test::fresh_dir("unit");
  const std::string text = liberty::write_library(lib);
  write_file_atomic(dir + "/ps.lib", text);
  write_file_atomic(dir + "/ns.lib", faults::with_time_unit(text, "1ns"));
  const faults::ArcProbe p{"buf", "Z", "A", "combinational", "", "cell_rise", 1, 1};
  const double ps = faults::value_in(liberty::LibertyFile::read(dir + "/ps.lib"), p);
  const double ns = faults::value_in(liberty::LibertyFile::read(dir + "/ns.lib"), p);
  EXPECT_NEAR(ps, 70e-12, 0.01e-12);  // the writer's unit (1ps) round-trips
  EXPECT_NEAR(ns / ps, 1000.0, 1e-6);
}

TEST(Faults, LongerInputDeviceSlowsTheBufferBeyondRepeatability) {
  auto eng = test::fresh_engine("faults-spot");
  auto lo = chr::library_run_options(test::tt_corner(), chr::LibraryGrids{}, 2);
  lo.cells = {"scl_buf_r"};
  lo.c2q_model = false;
  lo.step_check = false;
  auto run = chr::run_corner(*eng, test::tt_corner(), catalog(), lo);
  ASSERT_EQ(run.cells.size(), 1u);
  const std::string lib_path = test::fresh_dir("faults-spot-lib") + "/tt.lib";
  liberty::write_library_file(chr::corner_library(run), lib_path);
  const auto written = liberty::LibertyFile::read(lib_path);
  const faults::GridPos at{2, 2, 1, 1};
  const auto clean = faults::spot_check(*eng, test::tt_corner(), run.cells[0], lo, at, 0.5);
  const std::string copy =
      faults::plant_netlist(run.cells[0].cell->netlist, "XM1", "l", 2.0, test::fresh_dir("faults-spot-net"));
  const auto planted = faults::spot_check(*eng, test::tt_corner(), run.cells[0], lo, at, 0.5, copy);
  for (const char* table : {"cell_rise", "cell_fall"}) {
    const faults::ArcProbe p{"scl_buf_r", "Z", "A", "combinational", "", table, 2, 2};
    const double c_s = faults::value_in(clean, p), f_s = faults::value_in(planted, p);
    // The clean re-measurement at half the step repeats the library (within 0.1 %): the table
    // value is not an artefact of the step.
    const double l_s = faults::value_in(written, p);
    EXPECT_NEAR(c_s / l_s, 1.0, 1e-3) << table;
    // One input device twice as long: its gate capacitance and its lower gm slow the arc by far more.
    EXPECT_GT(std::abs(f_s / c_s - 1), 0.05) << table << ": clean " << c_s << " s, planted " << f_s << " s";
  }
}
