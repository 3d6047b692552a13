#pragma once
// Extracted netlists of the kit's standard cells: Magic reads the kit's GDS with the kit's rc file
// and writes one SPICE subckt per cell with its devices and capacitances (tcl/kit_extract.tcl). The
// netlists live under the cache (<cache>/extracted/<key>/<cell>.spice), never in the repository; the
// key hashes the GDS, the kit's Magic tech files, the script and `magic --version`, so a new kit or
// tool is a new folder.
#include <map>
#include <string>
#include <vector>

#include "kit/kit.h"

namespace ebcml::kit {

// Path of each cell's extracted netlist, extracting (one Magic session) the cells not yet there.
// Throws Error naming the cell and Magic's log when a netlist is missing after the run.
std::map<std::string, std::string> extracted_netlists(const Kit& kit, const std::string& cache_dir,
                                                      const std::vector<std::string>& cells);

std::string stdcell_gds(const Kit& kit);  // libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
std::string magic_rc(const Kit& kit);     // libs.tech/magic/ihp-sg13g2.magicrc

}  // namespace ebcml::kit
