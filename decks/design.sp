* ErrorBoundCML design {{top}} at {{corner}}: the netlist Yosys mapped onto our Liberty, level shifters
* inserted (src/design/levels.h), expanded to transistor level (src/design/spice_netlist.h): every
* cell instance is its netlist from cells/, every net a differential pair with the wires of the SPEF
* OpenSTA reads (CW: per side at the driver; RW: driver to each load pin).
* Bias generators: one VBN source per cell type at the tail bias the Liberty was characterised with
* (Sizer::library_bias at this corner: the bias generator holding Iss).
* Clock {{clock}}: an ideal differential source at the lower (CK) levels {{ck_lo}}..{{ck_hi}} V per side,
* 20-80 % transition {{tck}} s, rising crossings at (k + 1/2) tper.
* Inputs: ideal differential sources at the upper levels {{in_lo}}..{{in_hi}} V per side, 20-80 % transition
* {{tin}} s, each crossing {{din}} s after a rising clock crossing (set_input_delay), one vector per cycle.
* Outputs: {{cout}} F per side (set_load). .ic: the registers' initial values from the RTL.
{{models}}
{{includes}}
.param tper={{tper}} tckf='{{tck}}/0.6'
VSUP sup 0 {{vdd}}
{{biases}}
VCK_P {{ck_p}} 0 PULSE({{ck_lo}} {{ck_hi}} {tper/2-tckf/2} {tckf} {tckf} {tper/2-tckf} {tper})
VCK_N {{ck_n}} 0 PULSE({{ck_hi}} {{ck_lo}} {tper/2-tckf/2} {tckf} {tckf} {tper/2-tckf} {tper})
{{inputs}}
{{instances}}
{{wires}}
{{loads}}
.ic {{ic}}
.control
set ebc_tran = ( "{{tstep}}" "{{tstop}}" )
{{tran_bound}}
tran $ebc_tran
{{measures}}
.endc
.end
