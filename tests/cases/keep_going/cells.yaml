# Test catalog for `ebcml liberty --keep-going` (written for ErrorBoundCML): one good cell (the
# project's scl_buf_r) and two planted bad ones, each left out and named while the run goes on.
#   scl_badinst_r: an instance inside the cell with a node missing (ngspice: "Too few parameters for
#                  subcircuit type ...").
#   scl_badports_r: its .subckt has one port fewer than this catalog lists (caught on load).
families:
  scl:
    supply: VDD
    vswing_v: 0.6
    av: 2.0
    nm_v: 0.130
    level_shift_v: 0.30
    iss_a: 200.0e-6
    reason: the family of cells/cells.yaml
cells:
  scl_buf_r:      {kind: scl_buf, family: scl, load: rppd, netlist: ../../../cells/scl_buf_r.sp,
                   ports: [A_P, A_N, Z_P, Z_N, VDD, VSS, VBN],
                   pins: {A: upper}, outputs: {Z: "A"}, tail: [xt]}
  scl_badinst_r:  {kind: scl_buf, family: scl, load: rppd, netlist: scl_badinst_r.sp,
                   ports: [A_P, A_N, Z_P, Z_N, VDD, VSS, VBN],
                   pins: {A: upper}, outputs: {Z: "A"}, tail: [xt]}
  scl_badports_r: {kind: scl_buf, family: scl, load: rppd, netlist: scl_badports_r.sp,
                   ports: [A_P, A_N, Z_P, Z_N, VDD, VSS, VBN],
                   pins: {A: upper}, outputs: {Z: "A"}, tail: [xt]}
