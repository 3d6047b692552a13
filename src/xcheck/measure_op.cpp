// The DC operating point of a cell with its inputs held (decks/xcheck/op.sp): supply power, tail
// current per tail and output swing; a latch's or flip-flop's stored value reached by steering
// (continuation from a steered, single-solution cell) and verified in the result.
#include <cmath>
#include <vector>

#include <fmt/format.h>
#include <fmt/ranges.h>

#include "util/error.h"
#include "util/text.h"
#include "xcheck/measure.h"
#include "xcheck/stimulus.h"

namespace ebcml::xcheck {

namespace {

// The tail devices' drain current vectors (npn13G2: collector current) as ngspice names them inside
// the instance XDUT: the device model's own current, not the supply's.
std::vector<std::string> tail_vectors(const Bench& b) {
  if (b.cell->tails.empty())
    throw Error(4052, fmt::format("{}: cell {} lists no tail in cells.yaml", b.lib_path, b.cell->name));
  std::vector<std::string> v;
  for (auto& t : b.cell->tails)
    v.push_back(b.cell->bipolar() ? fmt::format("@q.xdut.{}.qnpn13g2[ic]", to_lower(t))
                                  : fmt::format("@n.xdut.{}.nsg13_lv_nmos[ids]", to_lower(t)));
  return v;
}

// Controlled sources (gain Iss per volt of VXSTEER) that pull the low side of each storing pair down:
// the output at stored value q; a flip-flop's master (netlist nodes M_P/M_N of cells/*dff*.sp) at q
// while it holds (CK = 1), at D while it is transparent (CK = 0).
std::string steering_lines(const Bench& b, const std::map<std::string, int>& state, const std::string& out, int q) {
  auto pull = [&](const std::string& name, const std::string& p, const std::string& n, int x) {
    return fmt::format("GXS_{} {} 0 xsteer 0 {:.6g}\n", name, x ? n : p, b.iss_a);
  };
  std::string s = pull("Q", out + "_p", out + "_n", q);
  if (b.cell->sequential == "ff") {
    require_master_pair(b);
    s += pull("M", "xdut.m_p", "xdut.m_n", state.at(b.cell->clock) ? q : state.at(b.cell->data));
  }
  return s;
}

}  // namespace

OpPoint measure_op(spice::Engine& eng, const Bench& b, const std::map<std::string, int>& state) {
  const std::string out = to_lower(first_output(b));
  const bool seq = !b.cell->sequential.empty();
  auto iq = state.find("IQ");
  if (seq && (iq == state.end() || (iq->second != 0 && iq->second != 1)))
    throw Error(4057, fmt::format("{}: cell {} stores a value: the state needs IQ = 0 or 1", b.lib_path, b.cell->name));
  if (!seq && iq != state.end())
    throw Error(4058, fmt::format("{}: cell {} is combinational: the state has no IQ", b.lib_path, b.cell->name));

  deck::Vars v = b.vars();
  std::string text;
  v["held"] = held_lines(b, state, "", text);
  if (seq) text += fmt::format(" IQ={}", iq->second);
  v["state"] = text;
  v["cell"] = b.cell->name;
  v["steering"] = seq ? steering_lines(b, state, out, iq->second) : "* combinational: nothing stored, no steering";
  const auto tails = tail_vectors(b);
  v["tail_saves"] = fmt::format("{}", fmt::join(tails, " "));
  v["tail_current"] = fmt::format("{}", fmt::join(tails, " + "));
  v["out_p"] = out + "_p";
  v["out_n"] = out + "_n";

  const std::string tpl = deck::decks_dir() + "/xcheck/op.sp";
  const auto m = eng.measure(deck::render_file(tpl, v), fmt::format("xcheck_op[{}]", b.cell->name));
  const std::string where = fmt::format("{} [{} {}]", tpl, b.cell->name, text);
  const double vout = value(m, "xo_vout", where);
  if (std::abs(value(m, "xo_steer", where)) > 1e-9)
    throw Error(4060, fmt::format("{}: the steering sweep did not end at zero", where));
  // The stored value shows on the output in every state (a flip-flop's slave follows its holding
  // master at CK = 1 and holds at CK = 0), as a full logic level: beyond half of one side's step
  // (Vswing/4), of the right sign.
  if (seq && vout * (iq->second ? 1.0 : -1.0) < b.vswing_v / 4)
    throw Error(4059, fmt::format("{}: the operating point has the output at {} V, not at stored value {} (a "
                                  "transparent latch follows D)",
                                  where, format_double(vout), iq->second));
  OpPoint r;
  r.power_w = value(m, "xo_psup", where);
  r.iss_a = value(m, "xo_itail", where) / static_cast<double>(b.cell->tails.size());
  return r;
}

}  // namespace ebcml::xcheck
