#pragma once
// Liberty boolean functions ("!(A*B)", "(A^B)", "(!S*A0)+(S*A1)", "IQ"): parse once, evaluate for an
// assignment of pin values. Operators as in the Liberty reference: ! and postfix ' (not), * & and
// juxtaposition (and), + | (or), ^ (xor), parentheses, constants 0/1.
#include <map>
#include <memory>
#include <string>
#include <vector>

namespace ebcml::chr {

class LogicFunction {
 public:
  // Throws Error naming `where` (cell/pin) on a syntax error.
  LogicFunction(const std::string& text, const std::string& where);
  // Every variable must be assigned; throws Error otherwise.
  bool eval(const std::map<std::string, bool>& values) const;
  const std::vector<std::string>& variables() const { return vars_; }  // in order of appearance
  const std::string& text() const { return text_; }

  struct Node;

 private:
  std::string text_, where_;
  std::shared_ptr<Node> root_;
  std::vector<std::string> vars_;
};

// Unateness of `f` in `pin` for one assignment of the other variables: +1 (output follows the pin),
// -1 (output inverts it), 0 (pin does not affect the output in this state).
int sense_in_state(const LogicFunction& f, const std::string& pin, std::map<std::string, bool> state);

// A state of the other inputs in which `pin` moves f, with its sense there (+1 or -1).
struct SensitisingState {
  std::map<std::string, bool> state;
  int sense = 0;
};
// Every such state of `others`, in the order of a binary count (others[0] the lowest bit).
std::vector<SensitisingState> sensitising_states(const LogicFunction& f, const std::string& pin,
                                                 const std::vector<std::string>& others);

}  // namespace ebcml::chr
