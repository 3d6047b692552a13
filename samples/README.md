# Liberty samples

Small libraries written by ErrorBoundCML from its own ngspice runs (no value from a shipped
library), one per corner, six cells each:

    build/ebcml liberty --corner tt_1p20V_25C --corner ss_1p08V_125C --corner ff_1p32V_m40C \
        --cells scl_buf_r scl_inv_r scl_and2_r scl_dlatch_r scl_dff_r cml_latch_r -o samples --no-report

`build/ebcml libcheck samples` reads each in OpenSTA (no warning), maps a 4-bit counter onto it with
Yosys and times it with SDF written and read back. The `.c2q` files hold the clock-to-Q model error
(book eq. 6.14) that libcheck reports. The whole cell set at five corners: `ebcml liberty` (see
`reports/liberty.md`).
