# The design as both OpenSTA design scripts load it (tcl/design.tcl, tcl/design_power.tcl): the libraries, the
# mapped netlist linked at its top, its SPEF (every driver annotated: the caller checks the counts),
# and the clock port's name in `clock`; and the SDC both apply around their clock (`io_constraints`).
#   EBCML_LIBS, EBCML_NETLIST, EBCML_TOP, EBCML_SPEF, EBCML_CLOCK: as tcl/design.tcl
foreach lib $::env(EBCML_LIBS) { read_liberty $lib }
read_verilog $::env(EBCML_NETLIST)
link_design $::env(EBCML_TOP)
read_spef $::env(EBCML_SPEF)
report_parasitic_annotation
set clock $::env(EBCML_CLOCK)

# The spec's SDC around clock clk (spec/timing.yaml): the clock port's input transition, the data
# inputs' delay and transition, the output load, the derates.
proc io_constraints {data_inputs} {
  global clock
  set_input_transition $::env(EBCML_TCK_PS) [get_ports $clock]
  if {[llength $data_inputs] > 0} {
    set_input_delay $::env(EBCML_DIN_PS) -clock clk $data_inputs
    set_input_transition $::env(EBCML_TIN_PS) $data_inputs
  }
  set_load $::env(EBCML_COUT_FF) [all_outputs]
  set_timing_derate -early $::env(EBCML_DERATE_EARLY)
  set_timing_derate -late $::env(EBCML_DERATE_LATE)
}
