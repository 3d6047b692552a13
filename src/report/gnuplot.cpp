#include "report/gnuplot.h"

#include <filesystem>

#include <fmt/format.h>

#include "spice/process.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::report {

namespace {

// gnuplot strings are single-quoted: a quote inside is doubled.
std::string quoted(const std::string& s) {
  std::string out = "'";
  for (char c : s) out += c == '\'' ? std::string("''") : std::string(1, c);
  return out + "'";
}

}  // namespace

bool gnuplot_available() {
  static const bool present = [] {
    spice::ProcessSpec ps;
    ps.argv = {"/bin/sh", "-c", "command -v gnuplot"};
    auto r = spice::run_process(ps);
    return r.signal == 0 && r.exit_code == 0;
  }();
  return present;
}

std::string gnuplot_script(const Plot& p, const std::vector<std::string>& data_files) {
  // noenhanced: labels are literal text (V_SWING, not V subscript S).
  std::string s = fmt::format("set terminal pngcairo noenhanced size {},{}\n", p.width_px, p.height_px);
  s += fmt::format("set output {}\n", quoted(p.png_path));
  s += fmt::format("set title {}\nset xlabel {}\nset ylabel {}\n", quoted(p.title), quoted(p.xlabel), quoted(p.ylabel));
  s += "set grid\nset key left top\nplot ";
  for (size_t k = 0; k < p.series.size(); ++k)
    s += fmt::format("{}{} using 1:2 with {} title {}", k ? ", \\\n     " : "", quoted(data_files[k]),
                     p.series[k].style, quoted(p.series[k].title));
  return s + "\n";
}

bool plot_png(const Plot& p) {
  for (auto& s : p.series)
    if (s.x.size() != s.y.size())
      throw Error(2808, fmt::format("{}: series '{}' has {} x and {} y values", p.png_path, s.title, s.x.size(), s.y.size()));
  if (!gnuplot_available()) return false;
  namespace fs = std::filesystem;
  fs::path png = fs::absolute(p.png_path);
  if (png.has_parent_path()) fs::create_directories(png.parent_path());
  const std::string stem = (png.parent_path() / png.stem()).string();
  std::vector<std::string> files;
  for (size_t k = 0; k < p.series.size(); ++k) {
    std::string d;
    for (size_t i = 0; i < p.series[k].x.size(); ++i)
      d += format_double(p.series[k].x[i]) + " " + format_double(p.series[k].y[i]) + "\n";
    files.push_back(fmt::format("{}.s{}.dat", stem, k));
    write_file_atomic(files.back(), d);
  }
  Plot abs = p;
  abs.png_path = png.string();
  const std::string script = stem + ".gp";
  write_file_atomic(script, gnuplot_script(abs, files));
  spice::ProcessSpec ps;
  ps.argv = {"gnuplot", script};  // a finite script, no pause: gnuplot ends at its end
  auto r = spice::run_process(ps);
  if (r.signal != 0 || r.exit_code != 0 || !fs::exists(png)) {
    auto lines = split_lines(r.output);
    throw Error(2809, fmt::format("{}: gnuplot failed: {}", script, lines.empty() ? "no output" : trim(lines.front())));
  }
  return true;
}

}  // namespace ebcml::report
