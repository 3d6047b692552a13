# Time the mapped counter (tcl/yosys_map.tcl) on one library, write its SDF and read it back.
# Run: EBCML_LIB=file.lib EBCML_NETLIST=mapped.v EBCML_SDF=out.sdf sta -no_init -no_splash -exit sta_sdf.tcl
# Pass/fail is decided by the caller: exit code 0 and no line matching ^(Warning|Error).
read_liberty $::env(EBCML_LIB)
read_verilog $::env(EBCML_NETLIST)
link_design counter4
# A period far above the counter's path delays: this checks that timing runs, not a speed target.
create_clock -name clk -period 1000 [get_ports clk]
set_input_delay 0 -clock clk [list [get_ports rst] [get_ports en]]
set_output_delay 0 -clock clk [get_ports q*]
set_input_transition 10 [all_inputs]
set_load 2 [all_outputs]
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
write_sdf -digits 4 $::env(EBCML_SDF)
read_sdf $::env(EBCML_SDF)
# Every arc must be annotated from the SDF just written (the caller checks the Not Annotated totals).
report_annotated_delay
report_annotated_check
report_checks -path_delay max -digits 3
