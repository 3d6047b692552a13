# Read a hand-written netlist of ebcml library cells and write it as Yosys JSON, unchanged (no
# synthesis, no level shifters), for `ebcml design --netlist` (src/design/synth.h). No library is
# read: the cells stay instances of their names, checked against cells/cells.yaml by the caller.
#   EBCML_NETLIST the structural Verilog; EBCML_TOP; EBCML_JSON out
yosys -import
read_verilog $::env(EBCML_NETLIST)
hierarchy -top $::env(EBCML_TOP)
select -assert-none t:$*
write_json $::env(EBCML_JSON)
