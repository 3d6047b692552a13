#include "kit/npn_params.h"

#include <cmath>
#include <filesystem>
#include <regex>

#include <fmt/format.h>

#include "kit/spice_expr.h"
#include "util/error.h"
#include "util/text.h"

namespace ebcml::kit {

namespace {

constexpr double kKelvin = 273.15;
constexpr double kBoltzmannOverQ = 8.617333262e-5;  // V/K
constexpr const char* kSubckt = "npn13g2";

// A logical line of a SPICE file: '+' continuation lines joined, with the line number of its start.
struct Logical {
  std::string text;
  int line = 0;
};

std::vector<Logical> logical_lines(const std::string& path) {
  std::vector<Logical> out;
  int n = 0;
  for (auto& raw : split_lines(read_file(path))) {
    ++n;
    std::string t = trim(raw);
    if (t.empty() || t[0] == '*') continue;
    if (t[0] == '+') {
      if (!out.empty()) out.back().text += " " + t.substr(1);
      continue;
    }
    out.push_back({t, n});
  }
  return out;
}

// name=value pairs of a logical line ("a = 1", "b='x*y'", "c=2"), names lower-case; other tokens
// (element names, nodes, keywords) are skipped.
std::vector<std::pair<std::string, std::string>> assignments(const std::string& text) {
  static const std::regex eq(R"(\s*=\s*)");
  std::string s = std::regex_replace(text, eq, "=");
  std::vector<std::pair<std::string, std::string>> out;
  std::string tok;
  bool quoted = false;
  auto flush = [&] {
    auto p = tok.find('=');
    if (p != std::string::npos && p > 0) out.push_back({to_lower(tok.substr(0, p)), tok.substr(p + 1)});
    tok.clear();
  };
  for (char c : s) {
    if (c == '\'') quoted = !quoted;
    if (!quoted && std::isspace(static_cast<unsigned char>(c))) {
      flush();
      continue;
    }
    tok += c;
  }
  flush();
  return out;
}

std::string first_token(const std::string& s) {
  auto t = split_ws(s);
  return t.empty() ? std::string() : to_lower(t[0]);
}

// VBIC's mapping of a junction potential to temperature (the built-in potential of eq. 1.3 moves
// with n_i(T)); ea is the activation energy of that junction.
double potential_at(double p_nom, double rt, double vt, double ea) {
  double psiio = 2.0 * (vt / rt) * std::log(std::exp(0.5 * p_nom * rt / vt) - std::exp(-0.5 * p_nom * rt / vt));
  double psiin = psiio * rt - 3.0 * vt * std::log(rt) - ea * (rt - 1.0);
  return psiin + 2.0 * vt * std::log(0.5 * (1.0 + std::sqrt(1.0 + 4.0 * std::exp(-psiin / vt))));
}

}  // namespace

double NpnParams::vt_v() const { return kBoltzmannOverQ * (temp_c + kKelvin); }

double NpnParams::vbe_v(double ic_a) const { return nf * vt_v() * std::log(ic_a / is + 1.0); }

double NpnParams::beta(double ic_a) const {
  const double v = vbe_v(ic_a), vt = vt_v();
  const double ib = ibei * std::expm1(v / (nei * vt)) + iben * std::expm1(v / (nen * vt));
  return ic_a / ib;
}

namespace {

// VBIC's normalised depletion charge of a junction (potential p, grading m, forward limit fc): for a
// smoothing a <= 0, the SPICE-like form, linearised above fc p (the card's aje, ajc are negative).
double depletion_charge(double v, double p, double m, double fc, double a, const std::string& file, const char* which) {
  if (a > 0)
    throw Error(619, fmt::format("{}: npn13G2 {} > 0 (VBIC's smoothed depletion charge) is not read", file, which));
  const double dvh = v - fc * p;
  if (dvh <= 0) return p * (1.0 - std::pow(1.0 - v / p, 1.0 - m)) / (1.0 - m);
  const double pwq = std::pow(1.0 - fc, -1.0 - m);
  return p * (1.0 - pwq * (1.0 - fc) * (1.0 - fc)) / (1.0 - m) + dvh * (1.0 - fc + 0.5 * m * dvh / p) * pwq;
}

}  // namespace

NpnParams::Transport NpnParams::transport(double ic_a, double vbci_v) const {
  const double nvt = nf * vt_v();
  const double iver = ver > 0 ? 1.0 / ver : 0.0, ivef = vef > 0 ? 1.0 / vef : 0.0;
  auto q_de = [&](double v) { return iver > 0 ? depletion_charge(v, pe, me, fc, aje, model_file, "aje") * iver : 0.0; };
  const double q1 = 1.0 + (ivef > 0 ? depletion_charge(vbci_v, pc, mc, fc, ajc, model_file, "ajc") * ivef : 0.0);
  Transport t;
  // v_bei = nf V_T ln(I_C q_b / is + 1) with q_b depending on v_bei: a contraction (q_b moves by well
  // under 1/(nf V_T) per volt), iterated to machine precision.
  t.vbei_v = nvt * std::log(ic_a / is + 1.0);
  for (int k = 0; k < 200; ++k) {
    const double q1e = q1 + q_de(t.vbei_v);
    const double itf = is * std::expm1(t.vbei_v / nvt);
    t.qb = 0.5 * (q1e + std::sqrt(q1e * q1e + 4.0 * itf / ikf));
    const double next = nvt * std::log(ic_a * t.qb / is + 1.0);
    const bool done = std::fabs(next - t.vbei_v) < 1e-15;
    t.vbei_v = next;
    if (done) break;
  }
  const double vt = vt_v();
  t.ib_a = ibei * std::expm1(t.vbei_v / (nei * vt)) + iben * std::expm1(t.vbei_v / (nen * vt));
  t.vbe_v = t.vbei_v + re * (ic_a + t.ib_a) + (rbx + rbi / t.qb) * t.ib_a;
  return t;
}

NpnParams read_npn_params(const Kit& kit, const Corner& corner, double nx) {
  return read_npn_params(kit.models_dir() + "/cornerHBT.lib", corner.hbt, corner.temp_c, nx);
}

NpnParams read_npn_params(const std::string& corner_lib, const std::string& section, double temp_c, double nx) {
  NpnParams p;
  p.nx = nx;
  p.temp_c = temp_c;
  p.corner_section = section;
  ParamTable vars;
  vars["temper"] = temp_c;

  // 1. The corner's section: its multipliers and the model file it includes.
  bool in = false, found = false;
  for (auto& l : logical_lines(corner_lib)) {
    auto toks = split_ws(l.text);
    std::string k = to_lower(toks[0]);
    std::string where = fmt::format("{}:{}", corner_lib, l.line);
    if (k == ".lib" && toks.size() >= 2 && to_lower(toks[1]) == to_lower(section)) {
      in = found = true;
      continue;
    }
    if (!in) continue;
    if (k == ".endl") break;
    if (k == ".param")
      for (auto& [n, v] : assignments(l.text.substr(6))) vars[n] = eval_spice_expr(v, vars, where);
    if (k == ".include" && toks.size() >= 2) {
      std::string f = toks[1];
      if (f.size() >= 2 && (f.front() == '"' || f.front() == '\'')) f = f.substr(1, f.size() - 2);
      p.model_file = (std::filesystem::path(corner_lib).parent_path() / f).string();
    }
  }
  if (!found) throw Error(613, fmt::format("{}: no section '.LIB {}'", corner_lib, section));
  if (p.model_file.empty()) throw Error(614, fmt::format("{}: section {} includes no model file", corner_lib, section));

  // 2. subckt npn13G2 of the model file: its .param defaults (Nx replaced), the .model card and
  // the substrate network.
  std::map<std::string, std::string> card, element;
  std::map<std::string, int> card_line;
  bool sub = false, have_sub = false;
  for (auto& l : logical_lines(p.model_file)) {
    std::string k = first_token(l.text);
    std::string where = fmt::format("{}:{}", p.model_file, l.line);
    auto toks = split_ws(l.text);
    if (k == ".subckt" && toks.size() >= 2 && to_lower(toks[1]) == kSubckt) {
      sub = have_sub = true;
      for (auto& [n, v] : assignments(l.text)) vars[n] = eval_spice_expr(v, vars, where);
      continue;
    }
    if (!sub) continue;
    if (k == ".ends") break;
    if (k == ".param") {
      for (auto& [n, v] : assignments(l.text.substr(6))) vars[n] = n == "nx" ? nx : eval_spice_expr(v, vars, where);
    } else if (k == ".model") {
      for (auto& [n, v] : assignments(l.text)) {
        card[n] = v;
        card_line[n] = l.line;
      }
    } else if (k == "csub" || k == "rsub") {
      auto a = assignments(l.text);
      if (a.size() != 1) throw Error(615, fmt::format("{}: expected one value on {}", where, toks[0]));
      element[k] = a[0].second;
      card_line[k] = l.line;
    }
  }
  if (!have_sub) throw Error(616, fmt::format("{}: no .subckt npn13G2", p.model_file));
  vars["nx"] = nx;

  auto value = [&](const std::map<std::string, std::string>& m, const std::string& name) {
    auto it = m.find(name);
    if (it == m.end()) throw Error(617, fmt::format("{}: subckt npn13G2 gives no '{}'", p.model_file, name));
    return eval_spice_expr(it->second, vars, fmt::format("{}:{}", p.model_file, card_line.at(name)));
  };
  auto get = [&](const char* name) { return value(card, name); };
  auto get_or = [&](const char* name, double dflt) { return card.count(name) ? value(card, name) : dflt; };

  p.tnom_c = get("tnom");
  p.re = get("re");
  p.rbx = get("rbx");
  p.rbi = get("rbi");
  p.rcx = get("rcx");
  p.rci = get("rci");
  p.cje = get("cje");
  p.pe = get("pe");
  p.me = get("me");
  p.cbeo = get("cbeo");
  p.cjc = get("cjc");
  p.cjep = get("cjep");
  p.pc = get("pc");
  p.mc = get("mc");
  p.cbco = get("cbco");
  p.cjcp = get("cjcp");
  p.ps = get("ps");
  p.ms = get("ms");
  p.fc = get("fc");
  p.tf = get("tf");  // the kit's expression already carries temper
  p.is = get("is");
  p.nf = get("nf");
  p.ibei = get("ibei");
  p.nei = get("nei");
  p.iben = get("iben");
  p.nen = get("nen");
  p.ikf = get("ikf");
  p.vef = get("vef");
  p.ver = get("ver");
  p.aje = get("aje");
  p.ajc = get("ajc");
  p.rth = get("rth");
  p.csub = value(element, "csub");
  p.rsub = value(element, "rsub");

  // 3. VBIC's temperature mapping from tnom to temp_c (resistances by power laws, saturation
  // currents by their activation energies, junction potentials with n_i(T), the zero-bias
  // capacitances with them). XRB/XRC stand for both the internal and external parts unless the
  // card splits them.
  const double t_ini = p.tnom_c + kKelvin, t_dev = temp_c + kKelvin;
  const double rt = t_dev / t_ini, dt = t_dev - t_ini, vt = kBoltzmannOverQ * t_dev;
  const double xrb = get("xrb"), xrc = get("xrc");
  p.re *= std::pow(rt, get("xre"));
  p.rbx *= std::pow(rt, get_or("xrbx", xrb));
  p.rbi *= std::pow(rt, get_or("xrbi", xrb));
  p.rcx *= std::pow(rt, get_or("xrcx", xrc));
  p.rci *= std::pow(rt, get_or("xrci", xrc));
  auto sat = [&](double i, double xi, double ea, double n) {
    return i * std::pow(std::pow(rt, xi) * std::exp(-ea * (1.0 - rt) / vt), 1.0 / n);
  };
  p.is = sat(p.is, get("xis"), get("ea"), p.nf);
  p.ibei = sat(p.ibei, get("xii"), get("eaie"), p.nei);
  p.iben = sat(p.iben, get("xin"), get("eane"), p.nen);
  p.nf *= 1.0 + dt * get("tnf");
  const double pe0 = p.pe, pc0 = p.pc, ps0 = p.ps;
  p.pe = potential_at(pe0, rt, vt, get("eaie"));
  p.pc = potential_at(pc0, rt, vt, get("eaic"));
  p.ps = potential_at(ps0, rt, vt, get("eais"));
  p.cje *= std::pow(pe0 / p.pe, p.me);
  p.cjc *= std::pow(pc0 / p.pc, p.mc);
  p.cjep *= std::pow(pc0 / p.pc, p.mc);
  p.cjcp *= std::pow(ps0 / p.ps, p.ms);
  return p;
}

}  // namespace ebcml::kit
