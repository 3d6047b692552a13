#include "char/logic_function.h"

#include <algorithm>
#include <cctype>

#include <fmt/format.h>

#include "util/error.h"

namespace ebcml::chr {

struct LogicFunction::Node {
  char op = 'v';  // v: variable, c: constant, !, &, |, ^
  std::string name;
  bool value = false;
  std::shared_ptr<Node> a, b;
};

namespace {

using NodeP = std::shared_ptr<LogicFunction::Node>;

class Parser {
 public:
  Parser(const std::string& s, const std::string& where, std::vector<std::string>& vars)
      : s_(s), where_(where), vars_(vars) {}

  NodeP parse() {
    NodeP n = parse_or();
    skip();
    if (i_ != s_.size()) fail("unexpected '" + std::string(1, s_[i_]) + "'");
    return n;
  }

 private:
  void skip() {
    while (i_ < s_.size() && std::isspace(static_cast<unsigned char>(s_[i_]))) ++i_;
  }
  [[noreturn]] void fail(const std::string& what) {
    throw Error(2272, fmt::format("{}: function \"{}\": {} at column {}", where_, s_, what, i_ + 1));
  }
  static NodeP bin(char op, NodeP a, NodeP b) {
    auto n = std::make_shared<LogicFunction::Node>();
    n->op = op;
    n->a = std::move(a);
    n->b = std::move(b);
    return n;
  }
  NodeP parse_or() {
    NodeP n = parse_xor();
    for (skip(); i_ < s_.size() && (s_[i_] == '+' || s_[i_] == '|'); skip()) {
      ++i_;
      n = bin('|', n, parse_xor());
    }
    return n;
  }
  NodeP parse_xor() {
    NodeP n = parse_and();
    for (skip(); i_ < s_.size() && s_[i_] == '^'; skip()) {
      ++i_;
      n = bin('^', n, parse_and());
    }
    return n;
  }
  bool starts_factor() {
    skip();
    if (i_ >= s_.size()) return false;
    char c = s_[i_];
    return c == '!' || c == '(' || std::isalnum(static_cast<unsigned char>(c)) || c == '_';
  }
  NodeP parse_and() {
    NodeP n = parse_not();
    while (true) {
      skip();
      if (i_ < s_.size() && (s_[i_] == '*' || s_[i_] == '&')) {
        ++i_;
        n = bin('&', n, parse_not());
      } else if (starts_factor()) {  // juxtaposition "A B" is an AND in Liberty
        n = bin('&', n, parse_not());
      } else {
        return n;
      }
    }
  }
  NodeP parse_not() {
    skip();
    if (i_ < s_.size() && s_[i_] == '!') {
      ++i_;
      return bin('!', parse_not(), nullptr);
    }
    NodeP n = parse_atom();
    for (skip(); i_ < s_.size() && s_[i_] == '\''; skip()) {
      ++i_;
      n = bin('!', n, nullptr);
    }
    return n;
  }
  NodeP parse_atom() {
    skip();
    if (i_ >= s_.size()) fail("unexpected end");
    if (s_[i_] == '(') {
      ++i_;
      NodeP n = parse_or();
      skip();
      if (i_ >= s_.size() || s_[i_] != ')') fail("missing ')'");
      ++i_;
      return n;
    }
    size_t st = i_;
    while (i_ < s_.size() && (std::isalnum(static_cast<unsigned char>(s_[i_])) || s_[i_] == '_')) ++i_;
    if (st == i_) fail("expected a pin name");
    std::string tok = s_.substr(st, i_ - st);
    auto n = std::make_shared<LogicFunction::Node>();
    if (tok == "0" || tok == "1") {
      n->op = 'c';
      n->value = tok == "1";
    } else {
      n->name = tok;
      if (std::find(vars_.begin(), vars_.end(), tok) == vars_.end()) vars_.push_back(tok);
    }
    return n;
  }

  const std::string& s_;
  const std::string& where_;
  std::vector<std::string>& vars_;
  size_t i_ = 0;
};

bool eval_node(const LogicFunction::Node& n, const std::map<std::string, bool>& v, const std::string& where,
               const std::string& text) {
  switch (n.op) {
    case 'c':
      return n.value;
    case 'v': {
      auto it = v.find(n.name);
      if (it == v.end()) throw Error(2273, fmt::format("{}: function \"{}\": no value for pin {}", where, text, n.name));
      return it->second;
    }
    case '!':
      return !eval_node(*n.a, v, where, text);
    case '&':
      return eval_node(*n.a, v, where, text) && eval_node(*n.b, v, where, text);
    case '|':
      return eval_node(*n.a, v, where, text) || eval_node(*n.b, v, where, text);
    default:
      return eval_node(*n.a, v, where, text) != eval_node(*n.b, v, where, text);
  }
}

}  // namespace

LogicFunction::LogicFunction(const std::string& text, const std::string& where) : text_(text), where_(where) {
  std::string t = text;
  // Liberty quotes the whole expression; the quotes are not part of it.
  t.erase(std::remove(t.begin(), t.end(), '"'), t.end());
  root_ = Parser(t, where, vars_).parse();
}

bool LogicFunction::eval(const std::map<std::string, bool>& values) const {
  return eval_node(*root_, values, where_, text_);
}

int sense_in_state(const LogicFunction& f, const std::string& pin, std::map<std::string, bool> state) {
  state[pin] = false;
  bool f0 = f.eval(state);
  state[pin] = true;
  bool f1 = f.eval(state);
  if (f0 == f1) return 0;
  return f1 ? +1 : -1;
}

std::vector<SensitisingState> sensitising_states(const LogicFunction& f, const std::string& pin,
                                                 const std::vector<std::string>& others) {
  std::vector<SensitisingState> out;
  for (unsigned m = 0; m < (1u << others.size()); ++m) {
    std::map<std::string, bool> side;
    for (size_t i = 0; i < others.size(); ++i) side[others[i]] = (m >> i) & 1u;
    if (int s = sense_in_state(f, pin, side)) out.push_back({side, s});
  }
  return out;
}

}  // namespace ebcml::chr
