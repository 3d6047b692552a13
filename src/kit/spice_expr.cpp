#include "kit/spice_expr.h"

#include <cctype>
#include <cmath>

#include <fmt/format.h>

#include "util/error.h"
#include "util/text.h"

namespace ebcml::kit {

namespace {

// Recursive descent: sum := term (('+'|'-') term)*; term := power (('*'|'/') power)*;
// power := unary (('**'|'^') power)?  (right associative); unary := '-' unary | '+' unary | atom.
class Parser {
 public:
  Parser(const std::string& s, const ParamTable& vars, const std::string& where) : s_(s), vars_(vars), where_(where) {}

  double parse() {
    double v = sum();
    skip();
    if (i_ != s_.size()) fail("unexpected '" + s_.substr(i_, 1) + "'");
    return v;
  }

 private:
  [[noreturn]] void fail(const std::string& why) const {
    throw Error(618, fmt::format("{}: cannot evaluate '{}': {}", where_, s_, why));
  }
  void skip() {
    while (i_ < s_.size() && std::isspace(static_cast<unsigned char>(s_[i_]))) ++i_;
  }
  bool eat(const char* tok) {
    skip();
    size_t n = std::char_traits<char>::length(tok);
    if (s_.compare(i_, n, tok) == 0) {
      i_ += n;
      return true;
    }
    return false;
  }
  double sum() {
    double v = term();
    for (;;) {
      if (eat("+")) v += term();
      else if (eat("-")) v -= term();
      else return v;
    }
  }
  double term() {
    double v = power();
    for (;;) {
      skip();
      if (s_.compare(i_, 2, "**") == 0) return v;  // handled by power()
      if (eat("*")) v *= power();
      else if (eat("/")) v /= power();
      else return v;
    }
  }
  double power() {
    double b = unary();
    if (eat("**") || eat("^")) return std::pow(b, power());
    return b;
  }
  double unary() {
    if (eat("-")) return -unary();
    if (eat("+")) return unary();
    return atom();
  }
  double atom() {
    skip();
    if (i_ >= s_.size()) fail("ends early");
    if (eat("(")) {
      double v = sum();
      if (!eat(")")) fail("missing ')'");
      return v;
    }
    char c = s_[i_];
    if (std::isdigit(static_cast<unsigned char>(c)) || c == '.') return number();
    if (std::isalpha(static_cast<unsigned char>(c)) || c == '_') {
      size_t b = i_;
      while (i_ < s_.size() && (std::isalnum(static_cast<unsigned char>(s_[i_])) || s_[i_] == '_')) ++i_;
      std::string name = to_lower(s_.substr(b, i_ - b));
      if (eat("(")) return call(name);
      auto it = vars_.find(name);
      if (it == vars_.end()) fail("unknown name '" + name + "'");
      return it->second;
    }
    fail(std::string("unexpected '") + c + "'");
  }
  double number() {
    // digits, '.', exponent, then an optional scale suffix (letters), read by parse_number.
    size_t b = i_;
    while (i_ < s_.size() && (std::isdigit(static_cast<unsigned char>(s_[i_])) || s_[i_] == '.')) ++i_;
    if (i_ < s_.size() && (s_[i_] == 'e' || s_[i_] == 'E')) {
      size_t j = i_ + 1;
      if (j < s_.size() && (s_[j] == '+' || s_[j] == '-')) ++j;
      if (j < s_.size() && std::isdigit(static_cast<unsigned char>(s_[j]))) {
        i_ = j;
        while (i_ < s_.size() && std::isdigit(static_cast<unsigned char>(s_[i_]))) ++i_;
      }
    }
    while (i_ < s_.size() && std::isalpha(static_cast<unsigned char>(s_[i_]))) ++i_;
    auto v = parse_number(s_.substr(b, i_ - b));
    if (!v) fail("bad number '" + s_.substr(b, i_ - b) + "'");
    return *v;
  }
  double call(const std::string& f) {
    std::vector<double> a;
    if (!eat(")")) {
      do a.push_back(sum());
      while (eat(","));
      if (!eat(")")) fail("missing ')' after arguments of " + f);
    }
    auto want = [&](size_t n) {
      if (a.size() != n) fail(fmt::format("{} takes {} argument(s)", f, n));
    };
    if (f == "sqrt") return want(1), std::sqrt(a[0]);
    if (f == "exp") return want(1), std::exp(a[0]);
    if (f == "log" || f == "ln") return want(1), std::log(a[0]);
    if (f == "abs") return want(1), std::fabs(a[0]);
    if (f == "pow") return want(2), std::pow(a[0], a[1]);
    if (f == "min") return want(2), std::min(a[0], a[1]);
    if (f == "max") return want(2), std::max(a[0], a[1]);
    fail("unknown function '" + f + "'");
  }

  const std::string& s_;
  const ParamTable& vars_;
  const std::string& where_;
  size_t i_ = 0;
};

}  // namespace

double eval_spice_expr(const std::string& expr, const ParamTable& vars, const std::string& where) {
  std::string e = trim(expr);
  if (e.size() >= 2 && (e.front() == '\'' || e.front() == '{') && (e.back() == '\'' || e.back() == '}'))
    e = e.substr(1, e.size() - 2);
  return Parser(e, vars, where).parse();
}

}  // namespace ebcml::kit
