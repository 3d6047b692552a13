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

// Environment for a child ngspice: PDK=ihp-sg13g2 and PDK_ROOT, so the kit's .spiceinit resolves, and
// OMP_NUM_THREADS=1 (one thread per run; see staged_spiceinit).
std::map<std::string, std::string> child_env(const Kit& kit);

// What we append to the kit's .spiceinit: `set num_threads=1`.
extern const char* const kSpiceinitAddition;

// The .spiceinit every ngspice run reads: the kit's file (its own instruction for ngspice) plus
// kSpiceinitAddition. Both are part of the deck hash (deck/deck_hash.h).
std::string staged_spiceinit(const Kit& kit);

// Writes staged_spiceinit beside a deck: the one place every run (the pool, plan jobs) gets it from.
void stage_spiceinit(const Kit& kit, const std::string& dir);

}  // namespace ebcml::kit
