# Time a mapped design for `ebcml design` (src/design/sta_design.h) from the library alone: Liberty +
# SPEF + ordinary SDC (create_clock, set_clock_transition / set_input_transition, set_input_delay,
# set_load, set_propagated_clock). No per-cell value from outside the Liberty is set here.
#   EBCML_LIBS     Liberty file(s), space separated
#   EBCML_NETLIST  structural Verilog; EBCML_TOP its module; EBCML_SPEF its wires
#   EBCML_CLOCK    clock port; EBCML_TCK_PS clock transition (20-80 %)
#   EBCML_TIN_PS   input transition; EBCML_DIN_PS input delay after the rising clock edge
#   EBCML_COUT_FF  load on every output (per side of the pair)
#   EBCML_TREPORT_PS  period of the path and power reports (0: 1.1 x the minimum period)
# Prints EBC_TMIN ps=<T> (bisection on the worst setup slack, to 0.05 ps; report_clock_min_period as
# a cross-check, which counts register-to-register paths only), then at EBC_TREPORT: the worst setup
# path, the worst hold path and report_power.
foreach lib $::env(EBCML_LIBS) { read_liberty $lib }
read_verilog $::env(EBCML_NETLIST)
link_design $::env(EBCML_TOP)
read_spef $::env(EBCML_SPEF)
# Every driver must be annotated from the SPEF (the caller checks the counts).
report_parasitic_annotation
set clock $::env(EBCML_CLOCK)

proc constrain {period} {
  global clock
  create_clock -name clk -period $period [get_ports $clock]
  set_clock_transition $::env(EBCML_TCK_PS) [get_clocks clk]
  # Propagated: the clock wires of the SPEF count; the port's own transition drives them.
  set_propagated_clock [get_clocks clk]
  set_input_transition $::env(EBCML_TCK_PS) [get_ports $clock]
  set ins [all_inputs -no_clocks]
  if {[llength $ins] > 0} {
    set_input_delay $::env(EBCML_DIN_PS) -clock clk $ins
    set_input_transition $::env(EBCML_TIN_PS) $ins
  }
  set_load $::env(EBCML_COUT_FF) [all_outputs]
}

proc setup_slack {period} {
  constrain $period
  return [sta::worst_slack_cmd max]
}

# Smallest period (ps) with worst setup slack >= 0, between lo (failing) and hi (passing).
proc min_period {lo hi} {
  if {[setup_slack $hi] < 0} { error "design.tcl: period $hi ps does not pass" }
  if {[setup_slack $lo] >= 0} { error "design.tcl: period $lo ps already passes" }
  while {$hi - $lo > 0.05} {
    set mid [expr {0.5 * ($lo + $hi)}]
    if {[setup_slack $mid] >= 0} { set hi $mid } else { set lo $mid }
  }
  return $hi
}

set tmin [min_period 1 100000]
puts [format "EBC_TMIN ps=%.3f" $tmin]
report_clock_min_period

set treport $::env(EBCML_TREPORT_PS)
if {$treport <= 0} { set treport [expr {1.1 * $tmin}] }
constrain $treport
puts [format "EBC_TREPORT ps=%.3f" $treport]
puts "EBC_SETUP_PATH"
report_checks -path_delay max -digits 3 -fields {slew cap}
puts "EBC_HOLD_PATH"
report_checks -path_delay min -digits 3 -fields {slew cap}
puts "EBC_POWER"
report_power -digits 6
