#pragma once
// The IHP SG13G2 open kit as installed under $PDK_ROOT/ihp-sg13g2: where its ngspice models and
// .spiceinit are, and the environment a child ngspice needs (PDK=ihp-sg13g2, PDK_ROOT).
#include <map>
#include <string>

namespace ebcml::kit {

inline constexpr const char* kPdkName = "ihp-sg13g2";

struct Kit {
  std::string pdk_root;  // $PDK_ROOT
  std::string root;      // $PDK_ROOT/ihp-sg13g2
  std::string ngspice_dir() const { return root + "/libs.tech/ngspice"; }
  std::string models_dir() const { return ngspice_dir() + "/models"; }
  std::string osdi_dir() const { return ngspice_dir() + "/osdi"; }
  std::string spiceinit() const { return ngspice_dir() + "/.spiceinit"; }
  std::string stdcell_spice() const { return root + "/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"; }
  std::string stdcell_lib_dir() const { return root + "/libs.ref/sg13g2_stdcell/lib"; }
};

// Finds the kit from $PDK_ROOT (or pdk_root if given); throws Error naming the missing path.
Kit find_kit(const std::string& pdk_root = "");

// Environment for a child ngspice: PDK=ihp-sg13g2 and PDK_ROOT, so the kit's .spiceinit resolves.
std::map<std::string, std::string> child_env(const Kit& kit);

// Copies the kit's .spiceinit beside a deck (the kit's own instruction for ngspice).
void stage_spiceinit(const Kit& kit, const std::string& dir);

}  // namespace ebcml::kit
