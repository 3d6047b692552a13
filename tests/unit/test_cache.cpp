// The cache keeps measured numbers by deck hash; corrupt entries are re-run, and a sweep that was
// killed halfway resumes from the points it had finished.
#include <atomic>
#include <chrono>
#include <csignal>
#include <filesystem>
#include <fstream>
#include <thread>

#include <gtest/gtest.h>

#include "cache/cache.h"
#include "deck/deck_hash.h"
#include "spice/engine.h"
#include "test_support.h"
#include "util/error.h"
#include "util/text.h"

using namespace ebcml;
namespace fs = std::filesystem;

TEST(Cache, RoundTripsNumbersExactly) {
  cache::Cache c(test::fresh_dir("cache-rt"));
  cache::Entry e{true, "", {{"tpd", 6.227372e-12}, {"swing", 0.30000000000000004}}};
  c.put("abcdef0123", e);
  auto back = c.get("abcdef0123");
  ASSERT_TRUE(back);
  EXPECT_EQ(back->values, e.values);
}

TEST(Cache, StoresErrorsWithoutNumbers) {
  cache::Cache c(test::fresh_dir("cache-err"));
  c.put("ff00ff00", {false, "deck.sp:3: singular matrix: check node a", {}});
  auto back = c.get("ff00ff00");
  ASSERT_TRUE(back);
  EXPECT_FALSE(back->ok);
  EXPECT_TRUE(back->values.empty());
  EXPECT_EQ(back->error, "deck.sp:3: singular matrix: check node a");
}

TEST(Cache, TruncatedOrAlteredEntryIsNotTrusted) {
  cache::Cache c(test::fresh_dir("cache-bad"));
  c.put("1234567890", {true, "", {{"tpd", 1e-11}}});
  std::string path = c.path_of("1234567890");
  std::string good = read_file(path);
  // Truncated mid-way (a killed writer without the rename would never leave this, a disk fault can).
  std::ofstream(path, std::ios::trunc) << good.substr(0, good.size() / 2);
  EXPECT_FALSE(c.get("1234567890"));
  EXPECT_FALSE(fs::exists(path));
  // One digit changed.
  std::string altered = good;
  altered[altered.find("1e-11")] = '2';
  std::ofstream(path, std::ios::trunc) << altered;
  EXPECT_FALSE(c.get("1234567890"));
  EXPECT_THROW(cache::Cache::deserialize(altered, path), Error);
}

TEST(DeckHash, ChangesWithDeckAndIncludedFiles) {
  auto kit = kit::find_kit();
  std::string dir = test::fresh_dir("hash");
  std::ofstream(dir + "/cell.sp") << ".subckt c a b\nR1 a b 1k\n.ends\n";
  std::string deck = test::render_case("scl_pair.sp") + "\n.include " + dir + "/cell.sp\n";
  std::string h1 = deck::deck_hash(kit, deck);
  EXPECT_EQ(h1, deck::deck_hash(kit, deck));
  EXPECT_NE(h1, deck::deck_hash(kit, deck + "* comment\n"));
  std::ofstream(dir + "/cell.sp") << ".subckt c a b\nR1 a b 2k\n.ends\n";
  EXPECT_NE(h1, deck::deck_hash(kit, deck));
}

TEST(DeckHash, KeyDoesNotDependOnWhereTheCheckoutOrKitLies) {
  auto kit = kit::find_kit();
  std::string deck = ".include " + deck::project_dir() + "/cells/scl_buf_r.sp\n.lib " + kit.models_dir() +
                     "/cornerMOSlv.lib mos_tt\n";
  EXPECT_EQ(deck::portable(deck, kit), ".include @PROJECT@/cells/scl_buf_r.sp\n.lib @KIT@/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n");
  EXPECT_NE(deck::deck_hash(kit, deck), deck::deck_hash(kit, deck + "* other\n"));
}

namespace {

spice::SweepSpec pair_sweep(int n, int slow_from = -1) {
  spice::SweepSpec s;
  s.name = "test_sweep_pair";
  s.base_deck = test::render_case("sweep_pair.sp");
  s.columns = {{"iss_bias", true, {}}, {"cl", true, {}}, {"tstop", false, {}}};
  for (int i = 0; i < n; ++i) {
    s.columns[0].values.push_back(0.5 + 0.02 * i);
    s.columns[1].values.push_back(2e-15 * (1 + i % 3));
    // A point with a 50 us window runs long (to its timepoint bound): the kill lands there.
    s.columns[2].values.push_back(slow_from >= 0 && i >= slow_from ? 50e-6 : 1.1e-9);
  }
  s.body = deck::render_file(test::case_path("sweep_pair_point.control"), {});
  s.outputs = {"tpd"};
  return s;
}

}  // namespace

TEST(Sweep, OneSessionReturnsEveryPointAndLargerLoadIsSlower) {
  spice::RunOptions opt;
  opt.work_root = test::fresh_dir("sweep-w");
  spice::Engine eng(kit::find_kit(), cache::Cache(test::fresh_dir("sweep-c")), opt);
  auto r = eng.sweep(pair_sweep(6));
  ASSERT_EQ(r.points.size(), 6u);
  for (auto& p : r.points) ASSERT_TRUE(p.ok) << p.error;
  EXPECT_EQ(eng.runs(), 1);
  // Points 0 and 3 share CL=2f with more tail bias at 3: faster. Point 2 (6f) is slower than 0 (2f)
  // whose bias is lower still: CL dominates at these sizes.
  EXPECT_LT(r.points[3].values.at("tpd"), r.points[0].values.at("tpd"));
  EXPECT_GT(r.points[2].values.at("tpd"), r.points[0].values.at("tpd"));
  // Second call: all from the cache, no ngspice.
  auto again = eng.sweep(pair_sweep(6));
  EXPECT_EQ(again.cached, 6);
  EXPECT_EQ(eng.runs(), 1);
  EXPECT_EQ(again.points[4].values, r.points[4].values);
}

TEST(Sweep, FailingPointIsReportedWithItsParametersOthersReturn) {
  spice::RunOptions opt;
  opt.work_root = test::fresh_dir("sweep-f");
  spice::Engine eng(kit::find_kit(), cache::Cache(test::fresh_dir("sweep-fc")), opt);
  auto spec = pair_sweep(4);
  // A 1 ps window at point 1: the input has not moved yet, the delay measurement cannot succeed.
  spec.columns[2].values[1] = 1e-12;
  auto r = eng.sweep(spec);
  EXPECT_TRUE(r.points[0].ok && r.points[2].ok && r.points[3].ok);
  EXPECT_FALSE(r.points[1].ok);
  EXPECT_TRUE(r.points[1].values.empty());
  EXPECT_NE(r.points[1].error.find("point 1 (iss_bias=0.52 cl=4e-15 tstop=1e-12): measurement failed"),
            std::string::npos)
      << r.points[1].error;
}

TEST(Sweep, KilledHalfwayResumesFromCache) {
  std::string cache_dir = test::fresh_dir("sweep-kc");
  spice::RunOptions opt;
  opt.work_root = test::fresh_dir("sweep-k");
  auto entries_in = [](const std::string& dir) {
    std::vector<fs::path> out;
    for (auto& f : fs::recursive_directory_iterator(dir))
      if (f.is_regular_file() && f.path().filename().string().find(".tmp.") == std::string::npos)
        out.push_back(f.path());
    return out;
  };
  {
    spice::Engine eng(kit::find_kit(), cache::Cache(cache_dir), opt);
    // The kill lands by count: once three points are stored, the session (now in the long point 3)
    // is killed as SIGKILL from outside would.
    std::atomic<bool> done{false};
    std::thread killer([&] {
      while (!done) {
        if (entries_in(cache_dir).size() >= 3) {
          auto pids = test::ngspice_children();
          for (int pid : pids) ::kill(pid, SIGKILL);
          if (!pids.empty()) return;
        }
        std::this_thread::sleep_for(std::chrono::milliseconds(20));
      }
    });
    auto r = eng.sweep(pair_sweep(6, 3));
    done = true;
    killer.join();
    for (int i = 0; i < 3; ++i) EXPECT_TRUE(r.points[i].ok) << r.points[i].error;
    EXPECT_FALSE(r.points[3].ok);
    EXPECT_NE(r.points[3].error.find("killed"), std::string::npos) << r.points[3].error;
  }
  // Three finished points were stored as they finished, the killed one was not.
  auto entries = entries_in(cache_dir);
  ASSERT_EQ(entries.size(), 3u);
  // Truncate one of them: it must be re-run, not trusted.
  std::string text = read_file(entries[0].string());
  std::ofstream(entries[0], std::ios::trunc) << text.substr(0, text.size() - 10);
  // The same sweep without the slow windows differs only in points 3..5.
  spice::Engine eng(kit::find_kit(), cache::Cache(cache_dir), opt);
  auto r = eng.sweep(pair_sweep(6));
  EXPECT_EQ(r.cached, 2);
  for (auto& p : r.points) EXPECT_TRUE(p.ok) << p.error;
  EXPECT_EQ(eng.runs(), 1);
}
