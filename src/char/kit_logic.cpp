#include "char/kit_logic.h"

#include <algorithm>

#include <fmt/format.h>

#include "util/error.h"
#include "util/text.h"

namespace ebcml::chr {

namespace {

Logic of_bool(bool b) { return b ? Logic::L1 : Logic::L0; }

// clear_preset_var1/2 and statetable entries: L H (levels), N (no change), X, T (toggle).
Logic of_char(char c, Logic keep) {
  switch (c) {
    case 'L': return Logic::L0;
    case 'H': return Logic::L1;
    case 'N': return keep;
    default: return Logic::X;
  }
}

std::vector<std::string> split(const std::string& s, char sep) {
  std::vector<std::string> out(1);
  for (char c : s)
    if (c == sep) out.emplace_back();
    else out.back() += c;
  return out;
}

Logic invert(Logic l) { return l == Logic::L0 ? Logic::L1 : l == Logic::L1 ? Logic::L0 : l; }

}  // namespace

bool KitLogic::State::operator<(const State& o) const {
  if (q != o.q) return q < o.q;
  if (qn != o.qn) return qn < o.qn;
  return held < o.held;
}
bool KitLogic::State::operator==(const State& o) const { return q == o.q && qn == o.qn && held == o.held; }

KitLogic::KitLogic(const liberty::LibertyFile& lib, const std::string& cell) : cell_(cell) {
  const liberty::Group& g = lib.cell(cell);
  where_ = fmt::format("{}:{}: cell {}", lib.path(), g.line, cell);
  for (auto* p : g.children("pin")) {
    if (p->args.empty()) continue;
    const std::string name = p->args[0];
    const std::string dir = p->attr("direction").value_or("");
    const std::string at = fmt::format("{}:{}: cell {} pin {}", lib.path(), p->line, cell, name);
    if (dir == "input") {
      inputs_.push_back(name);
    } else if (dir == "output") {
      outputs_.push_back(name);
      auto f = p->attr("function");
      if (!f) f = p->attr("state_function");
      if (!f) throw Error(2237, fmt::format("{}: output without function or state_function", at));
      function_.emplace(name, LogicFunction(*f, at));
      if (auto ts = p->attr("three_state")) three_state_.emplace(name, LogicFunction(*ts, at + " three_state"));
    } else if (dir == "internal") {
      continue;  // the statetable's node, read from the statetable group
    } else {
      throw Error(2238, fmt::format("{}: direction '{}' not handled", at, dir));
    }
  }
  if (inputs_.size() > 16) throw Error(2239, fmt::format("{}: {} inputs: more than the model's 16", where_, inputs_.size()));
  auto fn = [&](const liberty::Group& s, const char* attr) -> std::optional<LogicFunction> {
    if (auto v = s.attr(attr)) return LogicFunction(*v, fmt::format("{}:{}: cell {} {}", lib.path(), s.line, cell, attr));
    return std::nullopt;
  };
  if (auto ffs = g.children("ff"); !ffs.empty()) {
    kind_ = Kind::FF;
    const auto& s = *ffs[0];
    if (s.args.size() == 2) state_var_ = s.args[0], state_var_n_ = s.args[1];
    clocked_on_ = fn(s, "clocked_on");
    next_state_ = fn(s, "next_state");
    if (!clocked_on_ || !next_state_)
      throw Error(2240, fmt::format("{}:{}: cell {}: ff without clocked_on or next_state", lib.path(), s.line, cell));
    clear_ = fn(s, "clear");
    preset_ = fn(s, "preset");
    var1_ = s.attr("clear_preset_var1").value_or("X").at(0);
    var2_ = s.attr("clear_preset_var2").value_or("X").at(0);
  } else if (auto ls = g.children("latch"); !ls.empty()) {
    kind_ = Kind::Latch;
    const auto& s = *ls[0];
    if (s.args.size() == 2) state_var_ = s.args[0], state_var_n_ = s.args[1];
    enable_ = fn(s, "enable");
    data_in_ = fn(s, "data_in");
    if (!enable_ || !data_in_)
      throw Error(2241, fmt::format("{}:{}: cell {}: latch without enable or data_in", lib.path(), s.line, cell));
    clear_ = fn(s, "clear");
    preset_ = fn(s, "preset");
    var1_ = s.attr("clear_preset_var1").value_or("X").at(0);
    var2_ = s.attr("clear_preset_var2").value_or("X").at(0);
  } else if (auto ts = g.children("statetable"); !ts.empty()) {
    kind_ = Kind::Table;
    const auto& s = *ts[0];
    const std::string at = fmt::format("{}:{}: cell {} statetable", lib.path(), s.line, cell);
    if (s.args.size() != 2) throw Error(2242, fmt::format("{}: expected (\"inputs\", \"node\")", at));
    table_inputs_ = split_ws(s.args[0]);
    auto nodes = split_ws(s.args[1]);
    if (nodes.size() != 1) throw Error(2243, fmt::format("{}: {} internal nodes; the model holds one", at, nodes.size()));
    state_var_ = nodes[0];
    state_var_n_.clear();
    for (auto& n : table_inputs_) input_index(n);  // each must be an input
    std::string text = s.attr("table").value_or("");
    text.erase(std::remove(text.begin(), text.end(), '\\'), text.end());
    for (auto& row : split(text, ',')) {
      auto parts = split(row, ':');
      if (trim(row).empty()) continue;
      if (parts.size() != 3) throw Error(2244, fmt::format("{}: row \"{}\": expected inputs : state : next", at, trim(row)));
      Row r;
      for (auto& t : split_ws(parts[0])) r.in.push_back(t.at(0));
      if (r.in.size() != table_inputs_.size())
        throw Error(2245, fmt::format("{}: row \"{}\": {} input columns for {} inputs", at, trim(row), r.in.size(),
                                table_inputs_.size()));
      r.now = trim(parts[1]).empty() ? '-' : trim(parts[1]).at(0);
      r.next = trim(parts[2]).empty() ? 'X' : trim(parts[2]).at(0);
      rows_.push_back(r);
    }
    if (rows_.empty()) throw Error(2246, fmt::format("{}: no rows", at));
  }
  // Every variable of a function must be an input or the state.
  for (auto& [out, f] : function_)
    for (auto& v : f.variables())
      if (v != state_var_ && v != state_var_n_ && std::find(inputs_.begin(), inputs_.end(), v) == inputs_.end())
        throw Error(2247, fmt::format("{}: function of {} reads '{}', neither an input nor the state", where_, out, v));
}

std::string KitLogic::kind_name() const {
  switch (kind_) {
    case Kind::FF: return "ff";
    case Kind::Latch: return "latch";
    case Kind::Table: return "statetable";
    default: return "combinational";
  }
}

int KitLogic::input_index(const std::string& pin) const {
  auto it = std::find(inputs_.begin(), inputs_.end(), pin);
  if (it == inputs_.end()) throw Error(2248, fmt::format("{}: '{}' is not an input", where_, pin));
  return static_cast<int>(it - inputs_.begin());
}

KitLogic::Vec KitLogic::with(Vec v, const std::string& pin, bool value) const {
  const Vec m = Vec{1} << input_index(pin);
  return value ? (v | m) : (v & ~m);
}

std::map<std::string, bool> KitLogic::values(Vec v) const {
  std::map<std::string, bool> m;
  for (size_t i = 0; i < inputs_.size(); ++i) m[inputs_[i]] = (v >> i) & 1u;
  return m;
}

std::string KitLogic::label(Vec v) const {
  std::string s;
  for (size_t i = 0; i < inputs_.size(); ++i) s += fmt::format("{}{}={}", s.empty() ? "" : " ", inputs_[i], (v >> i) & 1u);
  return s;
}

bool KitLogic::eval(const LogicFunction& f, Vec v) const { return f.eval(values(v)); }

Logic KitLogic::eval_out(const LogicFunction& f, const State& s, Vec v) const {
  auto m = values(v);
  auto with_state = [&](Logic q, Logic qn) -> std::optional<bool> {
    m[state_var_] = q == Logic::L1;
    if (!state_var_n_.empty()) m[state_var_n_] = qn == Logic::L1;
    return f.eval(m);
  };
  const bool uses_q = std::find(f.variables().begin(), f.variables().end(), state_var_) != f.variables().end();
  const bool uses_qn = !state_var_n_.empty() &&
                       std::find(f.variables().begin(), f.variables().end(), state_var_n_) != f.variables().end();
  const bool q_known = !uses_q || s.q == Logic::L0 || s.q == Logic::L1;
  const bool qn_known = !uses_qn || s.qn == Logic::L0 || s.qn == Logic::L1;
  if (q_known && qn_known) return of_bool(*with_state(s.q, s.qn));
  // Unknown storage: the output is known only when it is the same for both stored values.
  bool a = *with_state(Logic::L0, Logic::L1), b = *with_state(Logic::L1, Logic::L0);
  return a == b ? of_bool(a) : Logic::X;
}

void KitLogic::settle(State& s, Vec v) const {
  if (kind_ == Kind::FF || kind_ == Kind::Latch) {
    const bool cl = clear_ && eval(*clear_, v), pr = preset_ && eval(*preset_, v);
    if (cl && pr) {
      s.q = of_char(var1_, s.q);
      s.qn = of_char(var2_, s.qn);
      return;
    }
    if (cl) {
      s.q = Logic::L0, s.qn = Logic::L1;
      return;
    }
    if (pr) {
      s.q = Logic::L1, s.qn = Logic::L0;
      return;
    }
    if (kind_ == Kind::Latch && eval(*enable_, v)) {
      s.q = of_bool(eval(*data_in_, v));
      s.qn = invert(s.q);
    }
    return;
  }
  if (kind_ == Kind::Table) {
    for (auto& r : rows_) {
      bool match = true;
      for (size_t i = 0; i < r.in.size() && match; ++i) {
        const char c = r.in[i];
        if (c == '-') continue;
        match = (c == 'H') == bit(v, table_inputs_[i]);
      }
      if (match && r.now != '-') match = (r.now == 'H' && s.q == Logic::L1) || (r.now == 'L' && s.q == Logic::L0);
      if (!match) continue;
      s.q = of_char(r.next, s.q);
      return;
    }
    s.q = Logic::X;  // no row: the table leaves it undefined
  }
}

KitLogic::State KitLogic::power_up(Vec v) const {
  State s;
  s.held.assign(outputs_.size(), Logic::X);
  settle(s, v);
  for (size_t i = 0; i < outputs_.size(); ++i) {
    auto ts = three_state_.find(outputs_[i]);
    if (ts != three_state_.end() && !eval(ts->second, v)) s.held[i] = eval_out(function_.at(outputs_[i]), s, v);
  }
  return s;
}

KitLogic::State KitLogic::step(const State& s0, Vec a, Vec b) const {
  State s = s0;
  if (kind_ == Kind::FF && !eval(*clocked_on_, a) && eval(*clocked_on_, b)) {
    // The capture edge stores next_state as it was just before the edge.
    s.q = of_bool(eval(*next_state_, a));
    s.qn = invert(s.q);
  }
  settle(s, b);
  for (size_t i = 0; i < outputs_.size(); ++i) {
    auto ts = three_state_.find(outputs_[i]);
    if (ts != three_state_.end() && !eval(ts->second, b)) s.held[i] = eval_out(function_.at(outputs_[i]), s, b);
  }
  return s;
}

Logic KitLogic::output(const std::string& out, const State& s, Vec v) const {
  auto it = function_.find(out);
  if (it == function_.end()) throw Error(2249, fmt::format("{}: '{}' is not an output", where_, out));
  auto ts = three_state_.find(out);
  if (ts != three_state_.end() && eval(ts->second, v)) return Logic::Z;
  return eval_out(it->second, s, v);
}

int KitLogic::async_active(Vec v) const {
  return (clear_ && eval(*clear_, v) ? 1 : 0) + (preset_ && eval(*preset_, v) ? 1 : 0);
}

bool KitLogic::condition(const LogicFunction& when, const State& s, Vec v) const {
  auto m = values(v);
  for (auto& var : when.variables()) {
    if (m.count(var)) continue;
    if (!function_.count(var)) throw Error(2250, fmt::format("{}: when \"{}\" reads '{}', no pin", where_, when.text(), var));
    Logic l = output(var, s, v);
    if (l != Logic::L0 && l != Logic::L1) return false;
    m[var] = l == Logic::L1;
  }
  return when.eval(m);
}

}  // namespace ebcml::chr
