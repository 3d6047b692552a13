// src/report: markdown tables, text histograms of relative errors, optional gnuplot PNGs.
#include <gtest/gtest.h>

#include <filesystem>

#include "report/gnuplot.h"
#include "report/histogram.h"
#include "report/markdown.h"
#include "test_support.h"
#include "util/error.h"
#include "util/text.h"

using namespace ebcml;

TEST(MarkdownTable, AlignsColumnsAndEscapesPipes) {
  report::Table t{{"cell", "NM (mV)"}, {report::Align::left, report::Align::right}, {{"a|b", "1.5"}, {"inv", "123.25"}}};
  auto md = report::markdown_table(t);
  auto lines = split_lines(md);
  ASSERT_EQ(lines.size(), 4u);
  EXPECT_EQ(lines[0], "| cell | NM (mV) |");
  EXPECT_EQ(lines[1], "| ---- | ------: |");
  EXPECT_EQ(lines[2], "| a\\|b |     1.5 |");
  EXPECT_EQ(lines[3], "| inv  |  123.25 |");
}

TEST(MarkdownTable, RowWithWrongCellCountIsAnError) {
  report::Table t{{"a", "b"}, {}, {{"1"}}};
  EXPECT_THROW(report::markdown_table(t), Error);
}

TEST(Histogram, BinsCoverEveryValueAndKeepEmptyBins) {
  auto bins = report::histogram_bins({-1.5, -0.2, 0.1, 0.3, 2.7}, 1.0);
  ASSERT_EQ(bins.size(), 5u);  // [-2,-1) [-1,0) [0,1) [1,2) [2,3)
  EXPECT_DOUBLE_EQ(bins.front().lo_pct, -2.0);
  EXPECT_DOUBLE_EQ(bins.back().hi_pct, 3.0);
  std::vector<int> counts;
  for (auto& b : bins) counts.push_back(b.count);
  EXPECT_EQ(counts, (std::vector<int>{1, 1, 2, 0, 1}));
}

TEST(Histogram, BarsAreOneHashPerValueOrScaled) {
  auto text = report::text_histogram({0.5, 0.6, 0.7, 1.2}, 1.0);
  auto lines = split_lines(text);
  ASSERT_EQ(lines.size(), 2u);
  EXPECT_EQ(lines[0], "[0, 1) %     3 ###");
  EXPECT_EQ(lines[1], "[1, 2) %     1 #");
  std::vector<double> many(200, 0.5);
  many.push_back(1.5);
  auto scaled = split_lines(report::text_histogram(many, 1.0, 20));
  EXPECT_NE(scaled[0].find(" 200 " + std::string(20, '#')), std::string::npos) << scaled[0];
  EXPECT_EQ(scaled[0].find(std::string(21, '#')), std::string::npos);
  EXPECT_NE(scaled[1].find("   1 #"), std::string::npos) << "a non-empty bin never looks empty: " << scaled[1];
  EXPECT_EQ(report::text_histogram({}, 1.0), "(no values)\n");
  EXPECT_THROW(report::histogram_bins({1.0}, 0.0), Error);
}

TEST(Gnuplot, ScriptNamesEverySeriesAndTheOutput) {
  report::Plot p;
  p.png_path = "/tmp/x.png";
  p.title = "it's";
  p.series = {{"a", {1}, {2}, "points"}, {"b", {1}, {3}, "lines"}};
  auto s = report::gnuplot_script(p, {"/tmp/x.s0.dat", "/tmp/x.s1.dat"});
  EXPECT_NE(s.find("set output '/tmp/x.png'"), std::string::npos);
  EXPECT_NE(s.find("set title 'it''s'"), std::string::npos);
  EXPECT_NE(s.find("'/tmp/x.s0.dat' using 1:2 with points title 'a'"), std::string::npos);
  EXPECT_NE(s.find("'/tmp/x.s1.dat' using 1:2 with lines title 'b'"), std::string::npos);
}

TEST(Gnuplot, WritesAPngWhenInstalled) {
  // scripts/setup.sh installs gnuplot-nox: its absence is a broken set-up, not a skip.
  ASSERT_TRUE(report::gnuplot_available()) << "gnuplot not on PATH (scripts/setup.sh installs gnuplot-nox)";
  report::Plot p;
  p.png_path = test::fresh_dir("gnuplot") + "/nm.png";
  p.series = {{"nm", {200, 300, 400}, {55, 92, 134}}};
  ASSERT_TRUE(report::plot_png(p));
  auto png = read_file(p.png_path);
  ASSERT_GT(png.size(), 8u);
  EXPECT_EQ(png.substr(1, 3), "PNG");
  p.series[0].y.pop_back();
  EXPECT_THROW(report::plot_png(p), Error);
}
