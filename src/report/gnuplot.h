#pragma once
// Optional PNG plots for reports: writes the data and a gnuplot script beside the PNG and runs
// gnuplot through spice::run_process. gnuplot is never required: when it is not installed the
// plot is skipped and plot_png returns false. PNGs are never committed.
#include <string>
#include <vector>

namespace ebcml::report {

struct Series {
  std::string title;
  std::vector<double> x, y;
  std::string style = "linespoints";  // gnuplot "with" style: lines, points, linespoints
};

struct Plot {
  std::string png_path;
  std::string title, xlabel, ylabel;
  std::vector<Series> series;
  int width_px = 800, height_px = 500;
};

bool gnuplot_available();  // `command -v gnuplot` (cached)

// The gnuplot script for a plot whose data files are <stem>.s<k>.dat (exposed for tests).
std::string gnuplot_script(const Plot& p, const std::vector<std::string>& data_files);

// true: PNG written; false: gnuplot absent (skipped). Throws Error naming the script when gnuplot
// is present but fails, or when a series has x and y of different lengths.
bool plot_png(const Plot& p);

}  // namespace ebcml::report
