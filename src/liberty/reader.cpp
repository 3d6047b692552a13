#include "liberty/reader.h"

#include <cctype>
#include <cmath>

#include <fmt/format.h>

#include "defaults.h"
#include "util/error.h"
#include "util/number_check.h"
#include "util/text.h"

namespace ebcml::liberty {

std::optional<std::string> Group::attr(const std::string& name) const {
  for (auto& [k, v] : simple)
    if (k == name) return v;
  return std::nullopt;
}

std::optional<std::vector<std::string>> Group::complex_attr(const std::string& name) const {
  for (auto& [k, v] : complex)
    if (k == name) return v;
  return std::nullopt;
}

std::vector<const Group*> Group::children(const std::string& t) const {
  std::vector<const Group*> out;
  for (auto& g : groups)
    if (g->type == t) out.push_back(g.get());
  return out;
}

const Group* Group::child(const std::string& t, const std::string& arg) const {
  for (auto& g : groups)
    if (g->type == t && !g->args.empty() && g->args[0] == arg) return g.get();
  return nullptr;
}

namespace {

struct Token {
  enum Kind { Word, String, Punct, End } kind = End;
  std::string text;
  int line = 0;
};

class Lexer {
 public:
  Lexer(const std::string& s, const std::string& path) : s_(s), path_(path) {}

  Token next() {
    skip();
    Token t;
    t.line = line_;
    if (i_ >= s_.size()) return t;
    char c = s_[i_];
    if (c == '"') {
      ++i_;
      size_t st = i_;
      while (i_ < s_.size() && s_[i_] != '"') {
        if (s_[i_] == '\n') ++line_;
        ++i_;
      }
      if (i_ >= s_.size()) throw Error(2404, fmt::format("{}:{}: unterminated string", path_, t.line));
      t.kind = Token::String;
      t.text = s_.substr(st, i_ - st);
      ++i_;
      // A string continued with backslash-newline inside it keeps no backslash.
      std::string clean;
      for (size_t k = 0; k < t.text.size(); ++k) {
        if (t.text[k] == '\\' && k + 1 < t.text.size() && t.text[k + 1] == '\n') {
          ++k;
          continue;
        }
        clean += t.text[k];
      }
      t.text = clean;
      return t;
    }
    if (std::string("(){}:;,").find(c) != std::string::npos) {
      ++i_;
      t.kind = Token::Punct;
      t.text = std::string(1, c);
      return t;
    }
    size_t st = i_;
    while (i_ < s_.size() && !std::isspace(static_cast<unsigned char>(s_[i_])) &&
           std::string("(){}:;,\"").find(s_[i_]) == std::string::npos && s_[i_] != '\\')
      ++i_;
    if (st == i_) throw Error(2405, fmt::format("{}:{}: unexpected character '{}'", path_, line_, c));
    t.kind = Token::Word;
    t.text = s_.substr(st, i_ - st);
    return t;
  }

 private:
  void skip() {
    while (i_ < s_.size()) {
      char c = s_[i_];
      if (c == '\n') {
        ++line_;
        ++i_;
      } else if (std::isspace(static_cast<unsigned char>(c)) || c == '\\') {
        ++i_;  // line continuation
      } else if (c == '/' && i_ + 1 < s_.size() && s_[i_ + 1] == '*') {
        size_t e = s_.find("*/", i_ + 2);
        if (e == std::string::npos) throw Error(2406, fmt::format("{}:{}: unterminated comment", path_, line_));
        for (size_t k = i_; k < e; ++k)
          if (s_[k] == '\n') ++line_;
        i_ = e + 2;
      } else if (c == '/' && i_ + 1 < s_.size() && s_[i_ + 1] == '/') {
        while (i_ < s_.size() && s_[i_] != '\n') ++i_;
      } else {
        break;
      }
    }
  }

  const std::string& s_;
  const std::string& path_;
  size_t i_ = 0;
  int line_ = 1;
};

class LibertyParser {
 public:
  LibertyParser(const std::string& text, const std::string& path) : lex_(text, path), path_(path) { advance(); }

  std::shared_ptr<Group> parse_file() {
    auto root = std::make_shared<Group>();
    root->type = "<file>";
    while (tok_.kind != Token::End) statement(*root);
    if (root->groups.empty()) throw Error(2407, fmt::format("{}: no library group", path_));
    return root->groups.front();
  }

 private:
  void advance() { tok_ = lex_.next(); }
  [[noreturn]] void fail(const std::string& what) {
    throw Error(2408, fmt::format("{}:{}: {} (at '{}')", path_, tok_.line, what, tok_.text));
  }
  bool punct(const char* p) const { return tok_.kind == Token::Punct && tok_.text == p; }
  void expect(const char* p) {
    if (!punct(p)) fail(fmt::format("expected '{}'", p));
    advance();
  }

  void statement(Group& parent) {
    if (tok_.kind != Token::Word) fail("expected an attribute or group name");
    std::string name = tok_.text;
    int line = tok_.line;
    advance();
    if (punct(":")) {
      advance();
      std::string value;
      while (!punct(";") && !punct("}") && tok_.kind != Token::End) {
        value += (value.empty() ? "" : " ") + tok_.text;
        advance();
      }
      if (punct(";")) advance();
      parent.simple.emplace_back(name, value);
      return;
    }
    expect("(");
    std::vector<std::string> args;
    while (!punct(")")) {
      if (tok_.kind == Token::End) fail("unterminated argument list");
      if (punct(",")) {
        advance();
        continue;
      }
      args.push_back(tok_.text);
      advance();
    }
    advance();
    if (punct("{")) {
      advance();
      auto g = std::make_shared<Group>();
      g->type = name;
      g->args = args;
      g->line = line;
      while (!punct("}")) {
        if (tok_.kind == Token::End) fail(fmt::format("group {} opened on line {} is not closed", name, line));
        statement(*g);
      }
      advance();
      parent.groups.push_back(g);
    } else {
      if (punct(";")) advance();
      parent.complex.emplace_back(name, args);
    }
  }

  Lexer lex_;
  const std::string& path_;
  Token tok_;
};

}  // namespace

std::vector<double> number_list(const std::string& s, const std::string& where) {
  std::vector<double> out;
  std::string cur;
  auto flush = [&] {
    std::string t = trim(cur);
    cur.clear();
    if (t.empty()) return;
    char* end = nullptr;
    double v = std::strtod(t.c_str(), &end);
    if (end == t.c_str() || *end != '\0') throw Error(2409, fmt::format("{}: '{}' is not a number", where, t));
    check_number(v, t, defaults::kLibertyValue, where);  // strtod reads inf and nan too
    out.push_back(v);
  };
  for (char c : s) {
    if (c == ',') {
      flush();
    } else {
      cur += c;
    }
  }
  flush();
  return out;
}

namespace {

bool is_time_variable(const std::string& v) {
  return v.find("transition") != std::string::npos || v.find("time") != std::string::npos;
}
bool is_cap_variable(const std::string& v) { return v.find("capacitance") != std::string::npos; }

}  // namespace

double time_unit_seconds(const std::string& text, const std::string& where) {
  std::string t = to_lower(trim(text));
  static const std::vector<std::pair<std::string, double>> units = {{"ps", 1e-12}, {"ns", 1e-9}, {"us", 1e-6}, {"fs", 1e-15}};
  for (auto& [u, s] : units)
    if (t.size() > u.size() && t.compare(t.size() - u.size(), u.size(), u) == 0) {
      auto v = parse_number(t.substr(0, t.size() - u.size()));
      if (v) return *v * s;
    }
  throw Error(2410, fmt::format("{}: time_unit '{}' is not understood", where, text));
}

double cap_unit_farads(const std::vector<std::string>& args, const std::string& where) {
  if (args.size() == 2) {
    auto v = parse_number(trim(args[0]));
    std::string u = to_lower(trim(args[1]));
    double s = u == "ff" ? 1e-15 : u == "pf" ? 1e-12 : u == "nf" ? 1e-9 : 0.0;
    if (v && s > 0) return *v * s;
  }
  throw Error(2411, fmt::format("{}: capacitive_load_unit is not (number, ff|pf|nf)", where));
}

LibertyFile LibertyFile::read(const std::string& path) {
  LibertyFile f;
  f.path_ = path;
  std::string text = ebcml::read_file(path);
  f.root_ = LibertyParser(text, path).parse_file();
  if (f.root_->type != "library") throw Error(2412, fmt::format("{}: first group is '{}', not library", path, f.root_->type));
  if (auto t = f.root_->attr("time_unit")) f.time_s_ = time_unit_seconds(*t, path);
  if (auto c = f.root_->complex_attr("capacitive_load_unit")) f.cap_f_ = cap_unit_farads(*c, path);
  for (const char* kind : {"lu_table_template", "power_lut_template"})
    for (auto* g : f.root_->children(kind)) {
      if (g->args.empty()) continue;
      f.templates_[g->args[0]] = {g->attr("variable_1").value_or(""), g->attr("variable_2").value_or("")};
    }
  return f;
}

const Group& LibertyFile::cell(const std::string& name) const {
  if (auto* g = root_->child("cell", name)) return *g;
  throw Error(2413, fmt::format("{}: no cell {}", path_, name));
}

const Group& LibertyFile::pin(const std::string& c, const std::string& p) const {
  if (auto* g = cell(c).child("pin", p)) return *g;
  throw Error(2414, fmt::format("{}: cell {} has no pin {}", path_, c, p));
}

std::optional<double> LibertyFile::capacitance_f(const std::string& c, const std::string& p) const {
  auto v = pin(c, p).attr("capacitance");
  if (!v) return std::nullopt;
  auto x = parse_number(*v);
  if (!x) throw Error(2415, fmt::format("{}:{}: capacitance '{}' is not a number", path_, pin(c, p).line, *v));
  check_number(*x, *v, defaults::kLibertyValue, fmt::format("{}:{}: capacitance", path_, pin(c, p).line));
  return *x * cap_f_;
}

RefTable LibertyFile::table_of(const Group& g, const std::string& where) const {
  RefTable r;
  const std::string tname = g.args.empty() ? "" : g.args[0];
  auto it = templates_.find(tname);
  if (it == templates_.end()) throw Error(2416, fmt::format("{}: unknown table template '{}'", where, tname));
  r.variable_1 = it->second.first;
  r.variable_2 = it->second.second;
  auto scale = [&](const std::string& var) {
    if (is_time_variable(var)) return time_s_;
    if (is_cap_variable(var)) return cap_f_;
    throw Error(2417, fmt::format("{}: template variable '{}' has no known unit", where, var));
  };
  auto i1 = g.complex_attr("index_1");
  auto i2 = g.complex_attr("index_2");
  auto vals = g.complex_attr("values");
  if (!i1 || !vals) throw Error(2418, fmt::format("{}: table without index_1 or values", where));
  for (double x : number_list(i1->at(0), where)) r.table.index_1.push_back(x * scale(r.variable_1));
  if (i2 && !r.variable_2.empty())
    for (double x : number_list(i2->at(0), where)) r.table.index_2.push_back(x * scale(r.variable_2));
  for (auto& row : *vals) {
    std::vector<double> v;
    for (double x : number_list(row, where)) v.push_back(x * time_s_);  // timing values are times
    r.table.values.push_back(v);
  }
  const size_t cols = r.table.index_2.empty() ? r.table.index_1.size() : r.table.index_2.size();
  const size_t rows = r.table.index_2.empty() ? 1 : r.table.index_1.size();
  if (r.table.values.size() != rows)
    throw Error(2419, fmt::format("{}: {} rows of values for {} index_1 entries", where, r.table.values.size(), rows));
  for (auto& row : r.table.values)
    if (row.size() != cols) throw Error(2420, fmt::format("{}: a row of {} values for {} columns", where, row.size(), cols));
  return r;
}

std::vector<RefTiming> LibertyFile::timings(const std::string& c, const std::string& p) const {
  std::vector<RefTiming> out;
  for (auto* t : pin(c, p).children("timing")) {
    RefTiming r;
    r.related_pin = t->attr("related_pin").value_or("");
    r.timing_type = t->attr("timing_type").value_or("combinational");
    r.timing_sense = t->attr("timing_sense").value_or("");
    r.when = t->attr("when").value_or("");
    for (auto& g : t->groups) {
      std::string where = fmt::format("{}:{}", path_, g->line);
      r.tables[g->type] = table_of(*g, where);
    }
    out.push_back(r);
  }
  return out;
}

}  // namespace ebcml::liberty
