#include "liberty/bool_expr.h"

#include <cctype>

#include <fmt/format.h>

namespace ebcml::liberty {
namespace {

// Recursive descent, loosest binding first: or := xor (('|'|'+') xor)*; xor := and ('^' and)*;
// and := unary (['&'|'*'] unary)*; unary := '!' unary | primary '\''*; primary := '(' or ')' | name | 0 | 1.
class Parser {
 public:
  Parser(const std::string& s, ExprCheck& r) : s_(s), r_(r) {}

  bool parse() {
    skip();
    if (at_end()) return fail("empty expression");
    if (!expr_or()) return false;
    skip();
    if (!at_end()) return fail(fmt::format("unexpected '{}'", s_[i_]));
    return true;
  }

 private:
  bool at_end() const { return i_ >= s_.size(); }
  void skip() {
    while (!at_end() && std::isspace(static_cast<unsigned char>(s_[i_]))) ++i_;
  }
  bool fail(const std::string& what) {
    if (r_.problem.empty()) r_.problem = fmt::format("{} at column {}", what, i_ + 1);
    return false;
  }
  bool peek(const char* ops) {
    skip();
    return !at_end() && std::string(ops).find(s_[i_]) != std::string::npos;
  }
  // An operand may start here (AND by juxtaposition).
  bool operand_starts() {
    skip();
    if (at_end()) return false;
    char c = s_[i_];
    return c == '(' || c == '!' || std::isalnum(static_cast<unsigned char>(c)) || c == '_';
  }

  bool expr_or() {
    if (!expr_xor()) return false;
    while (peek("|+")) {
      ++i_;
      if (!expr_xor()) return false;
    }
    return true;
  }
  bool expr_xor() {
    if (!expr_and()) return false;
    while (peek("^")) {
      ++i_;
      if (!expr_and()) return false;
    }
    return true;
  }
  bool expr_and() {
    if (!unary()) return false;
    for (;;) {
      if (peek("&*")) {
        ++i_;
        if (!unary()) return false;
      } else if (operand_starts()) {
        if (!unary()) return false;
      } else {
        return true;
      }
    }
  }
  bool unary() {
    if (peek("!")) {
      ++i_;
      return unary();
    }
    if (!primary()) return false;
    while (peek("'")) ++i_;
    return true;
  }
  bool primary() {
    skip();
    if (at_end()) return fail("operand expected, expression ends");
    char c = s_[i_];
    if (c == '(') {
      ++i_;
      if (!expr_or()) return false;
      if (!peek(")")) return fail("')' expected");
      ++i_;
      return true;
    }
    if (c == '0' || c == '1') {
      size_t st = i_++;
      if (!at_end() && (std::isalnum(static_cast<unsigned char>(s_[i_])) || s_[i_] == '_')) {
        i_ = st;
        return fail("a name cannot start with a digit");
      }
      return true;
    }
    if (!(std::isalpha(static_cast<unsigned char>(c)) || c == '_')) return fail(fmt::format("unexpected '{}'", c));
    size_t st = i_;
    while (!at_end() && (std::isalnum(static_cast<unsigned char>(s_[i_])) || s_[i_] == '_')) ++i_;
    if (!at_end() && s_[i_] == '[') {  // bus bit NAME[n]
      size_t b = ++i_;
      while (!at_end() && std::isdigit(static_cast<unsigned char>(s_[i_]))) ++i_;
      if (i_ == b || at_end() || s_[i_] != ']') return fail("bus bit NAME[n] expected");
      ++i_;
    }
    std::string name = s_.substr(st, i_ - st);
    r_.operands.insert(name);
    return true;
  }

  const std::string& s_;
  ExprCheck& r_;
  size_t i_ = 0;
};

}  // namespace

ExprCheck check_bool_expr(const std::string& text, const std::set<std::string>& names) {
  ExprCheck r;
  if (!Parser(text, r).parse()) return r;
  if (!names.empty())
    for (auto& n : r.operands)
      if (!names.count(n)) {
        r.problem = fmt::format("'{}' is not a pin of the cell", n);
        return r;
      }
  r.ok = true;
  return r;
}

}  // namespace ebcml::liberty
