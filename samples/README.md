# Liberty samples

Small libraries written by ErrorBoundCML from its own ngspice runs (no value from a shipped
library), one per corner, six cells each:

    build/ebcml liberty --corner tt_1p20V_25C --corner ss_1p08V_125C --corner ff_1p32V_m40C \
        --cells scl_buf_r scl_inv_r scl_and2_r scl_dlatch_r scl_dff_r cml_latch_r -o samples --no-report

Each carries what issue 11 asks of a sign-off library: max_transition / max_capacitance and the
library defaults from the characterised range, rise/fall_capacitance, leakage_power per input state,
internal_power per arc, min_pulse_width on every clock pin, the npn13G2 latch as dont_use, and on every
timing group its measured interpolation error at every off-grid midpoint (`ebcml_interp_error_*`) with
the repeatability; `reports/liberty.md` holds the tables of that run.

`build/ebcml libcheck samples` (content_errors=0) reads each in OpenSTA (no warning), maps a 4-bit counter onto it with
Yosys and times it with SDF written and read back. The `.c2q` files hold the clock-to-Q model error
(book eq. 6.14) that libcheck reports. The whole cell set at five corners: `ebcml liberty` (see
`reports/liberty.md`).
