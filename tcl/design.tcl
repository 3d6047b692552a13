# Time a mapped design for `ebcml design` (src/design/sta_design.h) from the library alone: Liberty +
# SPEF + ordinary SDC (create_clock, set_clock_transition / set_input_transition, set_input_delay,
# set_load, set_propagated_clock, set_timing_derate). No per-cell value from outside the Liberty is set
# here. Every SDC value comes from spec/timing.yaml (sdc: design, derates) through the environment
# (sta::TimingSpec::tcl_env):
#   EBCML_LIBS     Liberty file(s), space separated
#   EBCML_NETLIST  structural Verilog; EBCML_TOP its module; EBCML_SPEF its wires
#   EBCML_CLOCK    clock port; EBCML_TCK_PS clock transition (20-80 %)
#   EBCML_TIN_PS   input transition; EBCML_DIN_PS input delay after the rising clock edge
#   EBCML_COUT_FF  load on every output (per side of the pair)
#   EBCML_DERATE_EARLY / EBCML_DERATE_LATE  set_timing_derate
#   EBCML_PERIOD_LO_PS / _HI_PS / _RES_PS   the period bisection: failing, passing, resolution
#   EBCML_REPORT_FACTOR  the report period (when EBCML_TREPORT_PS is 0) in minimum periods
#   EBCML_TREPORT_PS  period of the path and power reports (0: EBCML_REPORT_FACTOR x the minimum period)
#   EBCML_SDC_OUT  where OpenSTA writes the SDC it applied at the report period (write_sdc)
# Prints EBC_TMIN ps=<T> (bisection on the worst setup slack; report_clock_min_period as a
# cross-check, which counts register-to-register paths only), then at EBC_TREPORT: the worst setup
# path, the worst hold path, report_power and (EBC_LIMITS) every pin outside the library's
# max_transition / max_capacitance (a slew or load beyond the characterised index).
# No set_output_delay (spec/timing.yaml: output_delay none).
source [file join [file dirname [info script]] design_load.tcl]

proc constrain {period} {
  global clock
  create_clock -name clk -period $period [get_ports $clock]
  set_clock_transition $::env(EBCML_TCK_PS) [get_clocks clk]
  # Propagated: the clock wires of the SPEF count; the port's own transition drives them.
  set_propagated_clock [get_clocks clk]
  io_constraints [all_inputs -no_clocks]
}

proc setup_slack {period} {
  constrain $period
  return [sta::worst_slack_cmd max]
}

# Smallest period (ps) with worst setup slack >= 0, between lo (failing) and hi (passing).
proc min_period {lo hi} {
  if {[setup_slack $hi] < 0} { error "design.tcl: period $hi ps does not pass" }
  if {[setup_slack $lo] >= 0} { error "design.tcl: period $lo ps already passes" }
  while {$hi - $lo > $::env(EBCML_PERIOD_RES_PS)} {
    set mid [expr {0.5 * ($lo + $hi)}]
    if {[setup_slack $mid] >= 0} { set hi $mid } else { set lo $mid }
  }
  return $hi
}

set tmin [min_period $::env(EBCML_PERIOD_LO_PS) $::env(EBCML_PERIOD_HI_PS)]
puts [format "EBC_TMIN ps=%.3f" $tmin]
report_clock_min_period

set treport $::env(EBCML_TREPORT_PS)
if {$treport <= 0} { set treport [expr {$::env(EBCML_REPORT_FACTOR) * $tmin}] }
constrain $treport
write_sdc $::env(EBCML_SDC_OUT)
puts [format "EBC_TREPORT ps=%.3f" $treport]
puts "EBC_SETUP_PATH"
report_checks -path_delay max -digits 3 -fields {slew cap}
puts "EBC_HOLD_PATH"
report_checks -path_delay min -digits 3 -fields {slew cap}
puts "EBC_POWER"
report_power -digits 6
puts "EBC_LIMITS"
report_check_types -max_slew -max_capacitance -violators
