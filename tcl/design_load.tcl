# The design as both OpenSTA design scripts load it (tcl/design.tcl, tcl/design_power.tcl): the libraries, the
# mapped netlist linked at its top, its SPEF (every driver annotated: the caller checks the counts),
# and the clock port's name in `clock`.
#   EBCML_LIBS, EBCML_NETLIST, EBCML_TOP, EBCML_SPEF, EBCML_CLOCK: as tcl/design.tcl
foreach lib $::env(EBCML_LIBS) { read_liberty $lib }
read_verilog $::env(EBCML_NETLIST)
link_design $::env(EBCML_TOP)
read_spef $::env(EBCML_SPEF)
report_parasitic_annotation
set clock $::env(EBCML_CLOCK)
