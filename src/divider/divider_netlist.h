#pragma once
// The divide-by-4 under test, one description for both tools: a 2-bit Johnson (twisted-ring)
// counter of two master-slave flip-flops, i.e. four SCL D latches in a ring,
//   l1 (CK = ckb) -> l2 (CK = ck) -> l3 (ckb) -> l4 (ck) -> swapped pair -> l1.
// l1/l2 and l3/l4 are the two flip-flops (masters transparent while ck = 0); the swap of the q4
// pair is the twist. A Johnson counter of N flip-flops walks 2N states (00 10 11 01 for N = 2), so
// every latch output has period 4 clock periods: divide by 4, and q2 / q4 come out in quadrature.
// Clock inversion (ckb) and the twist are pair swaps: no inverter cell. For OpenSTA a swap is the
// zero-delay, negative-unate cell ebc_pair_swap (divider_library.h); in SPICE it is the crossing of
// the two wires. Wires: lumped capacitance on each side of a pair at the driver plus a series
// resistance to every load pin, the same numbers in the SPEF and in the ngspice netlist, from the
// timing spec (spec/timing.yaml: wires, divider_length_um); the output's load per side likewise.
#include <string>
#include <vector>

#include "sta/spef_writer.h"
#include "sta/timing_spec.h"

namespace ebcml::divider {

inline constexpr const char* kSwapCell = "ebc_pair_swap";

struct Wire {
  std::string net;        // the logical net (a differential pair in SPICE)
  double cap_f = 0;       // on each side of the pair, at the driver
  double res_ohm = 0;     // driver to each load, on each side
};

struct Latch {
  std::string inst;   // l1 .. l4
  std::string d_net;  // logical net on D (q4b: the swapped q4)
  std::string ck_net; // ck or ckb
  std::string q_net;
};

struct DividerNetlist {
  std::string module = "div4";
  std::string latch_cell;                 // scl_dlatch_p / scl_dlatch_r
  std::string clock_port = "ck", out_port = "q4";
  std::vector<Latch> latches;
  std::vector<Wire> wires;                // q1 .. q4
  double out_load_f = 0;                  // on each side of out_port (OpenSTA: set_load)
  // Swapped nets: name -> the net it is the swap of (ckb -> ck, q4b -> q4).
  std::vector<std::pair<std::string, std::string>> swaps;

  const Wire& wire(const std::string& net) const;
  const Latch& latch(const std::string& inst) const;
  // The latch whose D the net q_net feeds.
  const Latch& load_of(const std::string& q_net) const;
  const Latch& driver_of(const std::string& q_net) const;
};

// The Johnson divider on `latch_cell` with the wire capacitance and resistance (per side) of q1..q4.
DividerNetlist johnson_divider(const std::string& latch_cell, const std::vector<double>& wire_cap_f,
                               const std::vector<double>& wire_res_ohm);
// The same with the timing spec's wires at `corner` and its divider output load.
DividerNetlist spec_divider(const std::string& latch_cell, const sta::TimingSpec& spec, const std::string& corner);

// Structural Verilog of library cells (the latches and ebc_pair_swap).
std::string verilog(const DividerNetlist& d);

// SPEF of the wires (every net of the module, the swap and clock nets with no wire).
sta::Spef spef(const DividerNetlist& d);

// SPICE nodes of a logical net: the (P, N) pair at the driver, and at the load pins when the wire
// has a resistance. A swapped net is the pair of the net it swaps, read the other way round.
struct PairNodes {
  std::string p, n;
};
PairNodes driver_nodes(const DividerNetlist& d, const std::string& net);
PairNodes load_nodes(const DividerNetlist& d, const std::string& net);

// ngspice element lines: the four latch instances (ports D_P D_N CK_P CK_N Q_P Q_N VDD VSS VBN on
// the nodes above, supply `sup`, bias `vbn`), each wire's C and R on both sides and the output load.
std::string spice_instances(const DividerNetlist& d);
std::string spice_wires(const DividerNetlist& d);

}  // namespace ebcml::divider
