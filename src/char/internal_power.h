#pragma once
// internal_power of an arc from the supply energy measured in its own transients (decks/tran_arc.control,
// decks/clock_to_q_output.control): per output edge, the energy drawn from the supply between the input
// edge and the end of the settle window, minus the static power (the level before the edge until the
// output crosses, the new level after it), i.e. what the edge costs above the static current.
//
// A current-mode output draws almost no net charge per edge: the tail takes Iss all the time, and while
// one side's load charges through its resistor the other side's discharges into the tail, so the supply
// current stays near Iss (book §1.2; measured: |E| of a few fJ against 1/2 C V^2 of tens). OpenSTA adds
// the switching power 1/2 x C_load x V^2 per output transition (the related power pin's voltage) as if
// the load charged from the rail and was dumped to ground. So that report_power sums to what the supply
// gives, the table carries E_measured - 1/2 x CL x Vsup^2 (CL = the table's load index): negative by
// about the switching energy OpenSTA adds. The library header says so.
#include <string>

#include "liberty/model.h"

namespace ebcml::chr {

// rise_power / fall_power from the energy of the output's rising / falling edges (J, on the delay grid:
// index_1 = input transition, index_2 = load per side).
liberty::InternalPower internal_power(const std::string& related_pin, const std::string& when,
                                      const liberty::Table& rise_energy_j, const liberty::Table& fall_energy_j,
                                      double vsup_v);

}  // namespace ebcml::chr
