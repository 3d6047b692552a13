#include "sizing/probe.h"

#include <fmt/format.h>

#include "util/error.h"

namespace ebcml::sizing {

Probe probe_for(const cells::Cell& c) {
  const std::string& k = c.kind;
  if (k == "scl_buf" || k == "scl_buf_sf" || k == "scl_ls") return {"A", {}, "z_p", "z_n", "xm1", ""};
  if (k == "scl_inv") return {"A", {}, "z_n", "z_p", "xm1", ""};  // Z = !A: the swing read the other way
  if (k == "scl_mux2") return {"A", {{"S", 0}, {"B", 0}}, "z_p", "z_n", "xma1", "xms2"};  // S = 0 selects A
  if (k == "scl_xor2") return {"A", {{"B", 0}}, "z_p", "z_n", "xma1", "xmb2"};            // B = 0: Z = A
  if (k == "scl_and2") return {"A", {{"B", 1}}, "z_p", "z_n", "xma1", "xmb1"};            // B = 1: Z = A
  if (k == "scl_dlatch") return {"D", {{"CK", 1}}, "q_p", "q_n", "xmd1", "xmc1"};         // transparent
  if (k == "cml_latch") return {"D", {{"CK", 1}}, "q_p", "q_n", "xqd1", "xqc1"};
  // Flip-flop: CK = 0 makes the master transparent; its pair (internal M_P/M_N) is the one sized,
  // the slave is the same latch.
  if (k == "scl_dff") return {"D", {{"CK", 0}}, "xdut.m_p", "xdut.m_n", "xmd1", "xmc1"};
  throw Error(1604, fmt::format("{}: no sizing probe for cell kind '{}'", c.netlist, k));
}

}  // namespace ebcml::sizing
