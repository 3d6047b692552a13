#include "kit/extract.h"

#include <filesystem>
#include <mutex>
#include <unistd.h>

#include <fmt/format.h>

#include "deck/deck_hash.h"
#include "deck/render.h"
#include "spice/process.h"
#include "util/error.h"
#include "util/text.h"

namespace fs = std::filesystem;

namespace ebcml::kit {

std::string stdcell_gds(const Kit& kit) { return kit.root + "/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"; }
std::string magic_rc(const Kit& kit) { return kit.root + "/libs.tech/magic/ihp-sg13g2.magicrc"; }

namespace {

const std::string& magic_version() {
  static std::string v = [] {
    spice::ProcessSpec p;
    p.argv = {"magic", "--version"};
    auto r = spice::run_process(p);
    if (r.exit_code != 0) throw Error(607, "magic --version: Magic not found on PATH (needed for extracted netlists)");
    return trim(r.output);
  }();
  return v;
}

std::string script_path() { return deck::project_dir() + "/tcl/kit_extract.tcl"; }

std::string extraction_key(const Kit& kit) {
  std::string k = magic_version() + "\n" + read_file(script_path()) + "\n";
  k += deck::text_hash(read_file(stdcell_gds(kit))) + "\n";
  const std::string mdir = kit.root + "/libs.tech/magic";
  for (const char* f : {"ihp-sg13g2.magicrc", "ihp-sg13g2.tech", "ihp-sg13g2-extract.tech", "ihp-sg13g2-cifin.tech",
                        "ihp-sg13g2-GDS.tech"})
    if (fs::exists(mdir + "/" + f)) k += deck::text_hash(read_file(mdir + "/" + f)) + "\n";
  return deck::text_hash(k).substr(0, 16);
}

}  // namespace

std::map<std::string, std::string> extracted_netlists(const Kit& kit, const std::string& cache_dir,
                                                      const std::vector<std::string>& cells) {
  static std::mutex mu;  // one extraction at a time in this process
  std::lock_guard<std::mutex> lock(mu);
  const std::string dir = cache_dir + "/extracted/" + extraction_key(kit);
  fs::create_directories(dir);
  std::map<std::string, std::string> out;
  std::vector<std::string> todo;
  for (auto& c : cells) {
    out[c] = dir + "/" + c + ".spice";
    if (!fs::exists(out[c])) todo.push_back(c);
  }
  if (todo.empty()) return out;
  // Extract in a private folder (Magic writes .ext files beside), then move each netlist in.
  const std::string work = fmt::format("{}/tmp-{}-{}", dir, ::getpid(), todo.size());
  fs::create_directories(work);
  std::string list;
  for (auto& c : todo) list += c + " ";
  write_file_atomic(work + "/extract.tcl", deck::render_file(script_path(), {{"gds", stdcell_gds(kit)}, {"cells", list}}));
  spice::ProcessSpec p;
  p.argv = {"magic", "-dnull", "-noconsole", "-rcfile", magic_rc(kit), "extract.tcl"};
  p.cwd = work;
  p.env = {{"PDK_ROOT", kit.pdk_root}, {"PDK", kPdkName}};
  // No limit in seconds: the script is finite and ends with `quit -noprompt`; should it stop early
  // on an error, Magic reads its prompt from /dev/null (spice::run_process) and exits.
  auto r = spice::run_process(p);
  write_file_atomic(work + "/magic.log", r.output);
  for (auto& c : todo) {
    const std::string f = work + "/" + c + ".spice";
    if (!fs::exists(f) || read_file(f).find(".subckt") == std::string::npos)
      throw Error(608, fmt::format("{}/magic.log: Magic wrote no netlist for {} (exit code {})", work, c, r.exit_code));
    fs::rename(f, out[c]);
  }
  std::error_code ec;
  fs::remove_all(work, ec);
  return out;
}

}  // namespace ebcml::kit
