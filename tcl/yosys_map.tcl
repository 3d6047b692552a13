# Synthesise a design (EBCML_DESIGN, top EBCML_TOP; default tcl/designs/counter4.v, counter4) onto one
# Liberty library and write the mapped netlist. dfflibmap and abc skip the library's dont_use cells.
# Run: EBCML_LIB=file.lib EBCML_NETLIST=out.v TMPDIR=/tmp yosys -e '.*' -c yosys_map.tcl
# (-e '.*' turns every warning into an error.) Fails unless only library cells remain.
yosys -import
set lib $::env(EBCML_LIB)
set here [file dirname [file normalize [info script]]]
read_liberty -lib $lib
set design $here/designs/counter4.v
set top counter4
if {[info exists ::env(EBCML_DESIGN)]} { set design $::env(EBCML_DESIGN); set top $::env(EBCML_TOP) }
read_verilog -icells $design
synth -top $top -flatten
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean -purge
stat -liberty $lib
# No internal gate ($_AND_, $_DFF_P_, ...) or other $-cell may remain: only library cells.
select -assert-none t:$*
write_verilog -noattr -noexpr $::env(EBCML_NETLIST)
