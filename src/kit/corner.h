#pragma once
// Process/voltage/temperature corners (corners.yaml): a name like the kit's libraries
// (tt_1p20V_25C) maps to one section each of cornerMOSlv, cornerHBT and cornerRES, a temperature
// and the supplies.
#include <string>
#include <vector>

namespace ebcml::kit {

struct Corner {
  std::string name;
  std::string mos;  // cornerMOSlv section: mos_tt mos_ss mos_ff mos_sf mos_fs
  std::string hbt;  // cornerHBT section: hbt_typ hbt_bcs hbt_wcs
  std::string res;  // cornerRES section: res_typ res_bcs res_wcs
  double temp_c = 25.0;
  double vdd_v = 1.2;  // MOS supply (pg_pin VDD)
  double vcc_v = 2.5;  // bipolar supply (pg_pin VCC)
};

inline constexpr double kTempMinC = -40.0;
inline constexpr double kTempMaxC = 125.0;

// The range checks corners.yaml is held to (temperature -40..125 C, positive supplies); throws
// Error prefixed by `where`.
void check_corner(const Corner& c, const std::string& where);

std::vector<Corner> load_corners(const std::string& yaml_path);
const Corner& find_corner(const std::vector<Corner>& corners, const std::string& name, const std::string& yaml_path);

// Deck lines: the three .lib sections and .temp. Model files resolve through the staged .spiceinit's
// sourcepath, so the lines name the corner files without a path.
std::string model_lines(const Corner& c);

}  // namespace ebcml::kit
