# Before Icarus runs the RTL of `ebcml design` (src/design/rtl_sim.cpp): Yosys elaborates it and
# asserts that it holds no combinational loop. Such a loop is the one way vvp could run without end:
# it keeps vvp at one instant, so the testbench's clock and its $finish after --cycles cycles never
# come (an always block without delay, the other way, is refused by iverilog itself).
#   EBCML_RTL the Verilog file; EBCML_TOP the top module
# Run: yosys -e '.*' -c design_rtl_check.tcl (-e '.*' turns every warning into an error).
# Each command through `yosys ...`: a bare `proc` would be Tcl's own.
yosys read_verilog $::env(EBCML_RTL)
yosys hierarchy -check -top $::env(EBCML_TOP)
yosys proc
yosys flatten
yosys check -assert
