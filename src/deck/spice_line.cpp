#include "deck/spice_line.h"

#include "util/text.h"

namespace ebcml::deck {

std::string brace(const std::string& expr) { return "{" + expr + "}"; }

std::string element(const std::string& name, const std::vector<std::string>& nodes, const std::string& value) {
  std::string s = name;
  for (auto& n : nodes) s += " " + n;
  return s + " " + value;
}

std::string vsource(const std::string& name, const std::string& pos, const std::string& neg, const std::string& value) {
  return element(name, {pos, neg}, value);
}
std::string vsource(const std::string& name, const std::string& pos, const std::string& neg, double volts) {
  return vsource(name, pos, neg, format_double(volts));
}
std::string capacitor(const std::string& name, const std::string& a, const std::string& b, const std::string& value) {
  return element(name, {a, b}, value);
}
std::string capacitor(const std::string& name, const std::string& a, const std::string& b, double farads) {
  return capacitor(name, a, b, format_double(farads));
}
std::string resistor(const std::string& name, const std::string& a, const std::string& b, double ohms) {
  return element(name, {a, b}, format_double(ohms));
}

std::string bsource_v(const std::string& name, const std::string& pos, const std::string& neg, const std::string& expr) {
  return element(name, {pos, neg}, "V = " + expr);
}

std::string instance(const std::string& name, const std::vector<std::string>& nodes, const std::string& subckt,
                     const std::string& params) {
  return element(name, nodes, subckt) + (params.empty() ? "" : " " + params);
}

}  // namespace ebcml::deck
