# OpenSTA read check of one Liberty file: read it and report every cell (pins, timing arcs).
# Run: EBCML_LIB=file.lib sta -no_init -no_splash -exit read_check.tcl
# Pass/fail is decided by the caller (ebcml libcheck): exit code 0 and no line matching ^(Warning|Error).
read_liberty $::env(EBCML_LIB)
foreach cell [get_lib_cells */*] {
  report_lib_cell [get_full_name $cell]
}
