# Synthesise one RTL design onto an ebcml Liberty library for `ebcml design` (src/design/synth.h).
#   EBCML_LIB      the library (one corner); EBCML_RTL the Verilog file; EBCML_TOP the top module
#   EBCML_MAPPED   mapped structural Verilog out; EBCML_JSON the same netlist as Yosys JSON
# Run: yosys -e '.*' -c design_synth.tcl (-e '.*' turns every warning into an error).
# Cells kept out of the mapping (dont_use, for dfflibmap and abc alike):
#   cml_*      the npn13G2 CML latches: VCC (2.5 V) family, not the SCL VDD family of the rest
#   scl_ls_*   the level shifter: inserted after mapping by the level pass, never chosen by ABC
#   *_p        the PMOS-load variants: the design runs on the rppd-load family (scl_ls_r's family)
#   scl_buf_sf_* the source-follower buffer: its output sits a V_GS lower, neither level
yosys -import
set lib $::env(EBCML_LIB)
set dont_use {-dont_use cml_* -dont_use scl_ls_* -dont_use *_p -dont_use scl_buf_sf_*}
read_liberty -lib $lib
read_verilog $::env(EBCML_RTL)
synth -top $::env(EBCML_TOP) -flatten
dfflibmap -liberty $lib {*}$dont_use
abc -liberty $lib {*}$dont_use
opt_clean -purge
stat -liberty $lib
# Only library cells may remain.
select -assert-none t:$*
write_verilog -noattr -noexpr $::env(EBCML_MAPPED)
write_json $::env(EBCML_JSON)
