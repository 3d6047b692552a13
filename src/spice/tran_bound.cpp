#include "spice/tran_bound.h"

#include <cctype>
#include <optional>
#include <vector>

#include <fmt/format.h>

#include "deck/render.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::spice {

namespace {

// The last line {{tran_bound}} renders to: the one that arms the breakpoint.
constexpr const char* kArmLine = "stop after $&ebc_tb_n";

std::string first_word(const std::string& line) {
  auto toks = split_ws(to_lower(line));
  return toks.empty() ? "" : toks[0];
}

bool is_code(const std::string& line) {
  std::string t = trim(line);
  return !t.empty() && t[0] != '*';
}

// A control block's transients: each right after the arming lines, a tran on their arguments.
void check_armed(const std::vector<std::string>& lines, const std::string& deck_path) {
  bool in_control = false;
  std::string prev;
  for (size_t i = 0; i < lines.size(); ++i) {
    if (!is_code(lines[i])) continue;
    const std::string word = first_word(lines[i]);
    if (word == ".control") in_control = true;
    if (word == ".endc") in_control = false;
    const bool tran = word == "tran", run = word == "run";
    if (in_control && (tran || run)) {
      const bool armed = trim(prev) == kArmLine;
      const bool own_args = !tran || split_ws(lines[i]) == std::vector<std::string>{"tran", "$ebc_tran"};
      if (!armed || !own_args)
        throw Error(1020, fmt::format("{}:{}: '{}' without the timepoint bound: put {{{{{}}}}} right before it "
                                      "and run `tran $ebc_tran` (decks/tran_bound.control)",
                                      deck_path, i + 1, trim(lines[i]), deck::kTranBound));
    }
    prev = lines[i];
  }
}

// A number as ngspice reads it on a .tran line: a scale suffix, then letters it ignores ("1ns").
std::optional<double> spice_time(std::string tok) {
  auto x = parse_number(tok);
  while (!x && tok.size() > 1 && std::isalpha(static_cast<unsigned char>(tok.back()))) {
    tok.pop_back();
    x = parse_number(tok);
  }
  return x;
}

// "tstep tstop [0 tmax]" of a .tran line, quoted for ngspice's `set ebc_tran = ( ... )`.
std::string tran_args(const std::string& line, const std::string& where) {
  auto toks = split_ws(line);
  std::vector<double> v;
  for (size_t i = 1; i < toks.size() && to_lower(toks[i]) != "uic"; ++i) {
    auto x = spice_time(toks[i]);
    if (!x) throw Error(1021, fmt::format("{}: '{}' is not a number: the timepoint bound of a .tran line is "
                                          "counted from its own numbers", where, toks[i]));
    v.push_back(*x);
  }
  if (v.size() < 2) throw Error(1022, fmt::format("{}: a .tran line needs tstep and tstop", where));
  std::string args = fmt::format("\"{:.15g}\" \"{:.15g}\"", v[0], v[1]);
  if (v.size() >= 4) args += fmt::format(" 0 \"{:.15g}\"", v[3]);
  return args;
}

const std::string& netlist_block_template() {
  static const std::string text = read_file(deck::decks_dir() + "/netlist_tran.control");
  return text;
}

}  // namespace

const std::string& tran_bound_text() {
  static const std::string text = deck::render("{{tran_bound}}", {}, "tran_bound") + "\n" + netlist_block_template();
  return text;
}

std::string bound_transients(const std::string& deck_text, const std::string& deck_path) {
  const auto lines = split_lines(deck_text);
  size_t tran_line = lines.size(), end_line = lines.size();
  bool control = false;
  for (size_t i = 0; i < lines.size(); ++i) {
    if (!is_code(lines[i])) continue;
    const std::string word = first_word(lines[i]);
    control = control || word == ".control";
    if (word == ".tran") {
      if (tran_line < lines.size())
        throw Error(1023, fmt::format("{}:{}: a second .tran line (the timepoint bound counts from one)", deck_path,
                                      i + 1));
      tran_line = i;
    }
    if (word == ".end" && end_line == lines.size()) end_line = i;
  }
  if (control) {
    // ngspice -b runs a .tran line after a control block that does not quit: unbounded.
    if (tran_line < lines.size())
      throw Error(1024, fmt::format("{}:{}: a .tran line in a deck with a control block: run the transient in the "
                                    "block, `tran $ebc_tran` after {{{{{}}}}}",
                                    deck_path, tran_line + 1, deck::kTranBound));
    check_armed(lines, deck_path);
    return deck_text;
  }
  if (tran_line == lines.size()) return deck_text;
  const std::string block = deck::render(
      netlist_block_template(),
      {{"tran_args", tran_args(lines[tran_line], fmt::format("{}:{}", deck_path, tran_line + 1))}},
      deck::decks_dir() + "/netlist_tran.control");
  std::string out;
  for (size_t i = 0; i < end_line; ++i) out += lines[i] + "\n";
  out += block;
  if (!block.empty() && block.back() != '\n') out += "\n";
  for (size_t i = end_line; i < lines.size(); ++i) out += lines[i] + "\n";
  if (end_line == lines.size()) out += ".end\n";
  return out;
}

}  // namespace ebcml::spice
