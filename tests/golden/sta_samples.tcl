# Golden log of OpenSTA on a committed sample library (samples/): every cell as OpenSTA reads it
# (report_lib_cell) and the worst setup and hold paths of a small pipeline of our cells
# (tests/cases/golden_pipeline.v). Diffed against sta_samples_<corner>.ok by golden_diff.sh.
# Run: EBCML_LIB=samples/ebcml_<corner>.lib EBCML_NETLIST=tests/cases/golden_pipeline.v \
#      sta -no_init -no_splash -exit sta_samples.tcl
read_liberty $::env(EBCML_LIB)
foreach cell [get_lib_cells */*] {
  report_lib_cell [get_full_name $cell]
}
read_verilog $::env(EBCML_NETLIST)
link_design golden_pipeline
create_clock -name clk -period 1000 [get_ports clk]
set_input_delay 0 -clock clk [get_ports {a b}]
set_output_delay 0 -clock clk [get_ports z]
set_input_transition 20 [all_inputs]
set_load 10 [all_outputs]
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
