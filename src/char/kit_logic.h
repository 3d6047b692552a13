#pragma once
// The logic of a kit standard cell, read from its Liberty groups (never its numbers): output
// `function` / `state_function`, `three_state`, and its storage: an `ff` (clocked_on, next_state,
// clear, preset, clear_preset_var1/2), a `latch` (enable, data_in, clear, preset) or a `statetable`
// (the clock gates' int_GATE). A zero-delay model of it answers what a stimulus does: which state a
// sequence of input changes leaves, and what each output then shows (0, 1, Z or unknown). The kit
// reference plans every measurement from it: the states that sensitise an arc, the order of two
// edges that passes or fails a check, and the short sequence of edges that gets a cell into a state.
#include <cstdint>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "char/logic_function.h"
#include "liberty/reader.h"

namespace ebcml::chr {

// Value of an output or a stored bit: 0, 1, unknown (power-up) or high impedance.
enum class Logic : int8_t { L0 = 0, L1 = 1, X = 2, Z = 3 };

class KitLogic {
 public:
  // Throws Error naming lib.path():line for a construct the model does not cover.
  KitLogic(const liberty::LibertyFile& lib, const std::string& cell);

  const std::string& cell() const { return cell_; }
  const std::vector<std::string>& inputs() const { return inputs_; }
  const std::vector<std::string>& outputs() const { return outputs_; }
  bool sequential() const { return kind_ != Kind::None; }
  bool has_three_state() const { return !three_state_.empty(); }
  std::string kind_name() const;  // "combinational", "ff", "latch", "statetable"

  // Input values as a bit mask in the order of inputs().
  using Vec = uint32_t;
  int input_index(const std::string& pin) const;  // throws for an unknown pin
  bool bit(Vec v, const std::string& pin) const { return (v >> input_index(pin)) & 1u; }
  Vec with(Vec v, const std::string& pin, bool value) const;
  std::map<std::string, bool> values(Vec v) const;
  std::string label(Vec v) const;  // "CLK=0 D=1"

  // What the cell holds: the stored bit(s) and, per three-state output, the level its load last saw
  // driven (a disabled output keeps that charge).
  struct State {
    Logic q = Logic::X, qn = Logic::X;
    std::vector<Logic> held;  // per output (index in outputs()); X when never driven
    bool operator<(const State& o) const;
    bool operator==(const State& o) const;
  };
  State power_up(Vec v) const;  // unknown storage, then the level-sensitive rules at v
  // The inputs change from a to b (one or more pins at once, a zero-delay event).
  State step(const State& s, Vec a, Vec b) const;
  Logic output(const std::string& out, const State& s, Vec v) const;
  // How many of clear/preset are active at v (a state that needs none is preferred).
  int async_active(Vec v) const;
  // Outputs and inputs by name for a `when` condition (outputs that are X or Z make it false).
  bool condition(const LogicFunction& when, const State& s, Vec v) const;

 private:
  enum class Kind { None, FF, Latch, Table } kind_ = Kind::None;
  std::string cell_, where_;
  std::vector<std::string> inputs_, outputs_;
  std::map<std::string, LogicFunction> function_, three_state_;
  std::string state_var_ = "IQ", state_var_n_ = "IQN";
  std::optional<LogicFunction> clocked_on_, next_state_, enable_, data_in_, clear_, preset_;
  char var1_ = 'X', var2_ = 'X';
  struct Row {
    std::vector<char> in;  // L H - per table input
    char now = '-';        // the state column
    char next = 'N';       // L H N (hold) X -
  };
  std::vector<std::string> table_inputs_;
  std::vector<Row> rows_;

  bool eval(const LogicFunction& f, Vec v) const;
  Logic eval_out(const LogicFunction& f, const State& s, Vec v) const;
  void settle(State& s, Vec v) const;  // level-sensitive rules: clear/preset, transparent latch, table
};

}  // namespace ebcml::chr
