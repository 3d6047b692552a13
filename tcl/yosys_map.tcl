# Synthesise tcl/designs/counter4.v onto one Liberty library and write the mapped netlist.
# Run: EBCML_LIB=file.lib EBCML_NETLIST=out.v TMPDIR=/tmp yosys -e '.*' -c yosys_map.tcl
# (-e '.*' turns every warning into an error.) Fails unless only library cells remain.
yosys -import
set lib $::env(EBCML_LIB)
set here [file dirname [file normalize [info script]]]
read_liberty -lib $lib
read_verilog $here/designs/counter4.v
synth -top counter4 -flatten
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean -purge
stat -liberty $lib
# No internal gate ($_AND_, $_DFF_P_, ...) or other $-cell may remain: only library cells.
select -assert-none t:$*
write_verilog -noattr -noexpr $::env(EBCML_NETLIST)
