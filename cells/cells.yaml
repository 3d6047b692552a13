# ErrorBoundCML reference cell set. Per cell: kind, netlist, subckt ports, logical pins (a pair
# X_P/X_N is pin X), Liberty function, load variant and the assigned Vswing / Av / NM with a reason.
#
# Vswing is the book's differential logic swing V_OH - V_OL of v(X_P) - v(X_N) = 2 R_D Iss
# (eq. 2.43); each output node moves by Vswing/2. Levels of a pin:
#   upper: high = supply, low = supply - Vswing/2 (what a cell output gives)
#   lower: both shifted down by level_shift_v (series-gated lower pair; driven by the level shifter
#          scl_ls_r, whose loads hang from a common-mode resistor, output_level: lower)
# output_level: the levels an output gives (default upper). A lower-level output may feed only
# lower-level inputs and an upper-level output only upper-level ones (ebcml design checks every net).
# Av is the small-signal differential gain at the logic threshold (eq. 2.44), NM from eq. 2.47
# (MOS) or eq. 2.14 (bipolar).
families:
  scl:
    supply: VDD
    vswing_v: 0.6
    av: 2.0
    nm_v: 0.130
    level_shift_v: 0.30
    iss_a: 200.0e-6
    reason: >-
      Av <= (gm/Id)max*Vswing/4 on sg13_lv_nmos (gm/Id tops out near 28/V only in weak
      inversion at huge W), so the book's Av = 4 is out of reach; Av = 2 at Vswing = 0.6 V (gm/Id
      13.3/V, ~9 uA/um) keeps the pair small and NM = 0.13 V by eq. 2.47; 0.6 V is the largest
      swing whose two-level stack still fits 1.2 V with a 0.3 V level shift.
  cml:
    supply: VCC
    vswing_v: 0.5
    av: 4.8
    nm_v: 0.176
    level_shift_v: 0.0
    iss_a: 1.0e-3
    reason: >-
      R_C*Iss = 0.25 V: NM = 0.176 V by eq. 2.14 with VT = 25.9 mV; the bipolar gain is fixed by
      the swing, Av = Vswing/(4 VT) (eq. 2.10); Iss = 1 mA on Nx = 1 sits below the fT peak (~2.5 mA)
      and inside the model's Ic < 3 mA.

cells:
  scl_buf_p:     {kind: scl_buf, family: scl, load: pmos, netlist: scl_buf_p.sp,
                  ports: [A_P, A_N, Z_P, Z_N, VDD, VSS, VBN],
                  pins: {A: upper}, outputs: {Z: "A"}, tail: [xt]}
  scl_buf_r:     {kind: scl_buf, family: scl, load: rppd, netlist: scl_buf_r.sp,
                  ports: [A_P, A_N, Z_P, Z_N, VDD, VSS, VBN],
                  pins: {A: upper}, outputs: {Z: "A"}, tail: [xt]}
  scl_ls_r:      {kind: scl_ls, family: scl, load: rppd, netlist: scl_ls_r.sp,
                  ports: [A_P, A_N, Z_P, Z_N, VDD, VSS, VBN],
                  pins: {A: upper}, outputs: {Z: "A"}, output_level: lower, tail: [xt],
                  av: 1.6,
                  av_reason: "Its pair's drains sit the 0.3 V shift below those of a buffer: at the
                    threshold the conducting device's drain is V_SWING/4 + 0.3 V = 0.45 V below its
                    gate, in triode where the threshold falls (hot). Measured with `ebcml size scl_ls_r
                    --corner tt_1p20V_125C --av A` (shift 0.3 V, swing 0.6 V): Av = 1.6 sizes, 1.7 and
                    1.8 do not (the gain peaks and the loop runs the pair wide until the tail leaves its
                    range); ss_1p08V_125C sizes at 2.0. The gates it drives restore the level."}
  # The inverter is the buffer with its outputs swapped: no netlist of its own.
  scl_inv_p:     {kind: scl_inv, family: scl, load: pmos, same_as: scl_buf_p, swap_outputs: true,
                  ports: [A_P, A_N, Z_P, Z_N, VDD, VSS, VBN],
                  pins: {A: upper}, outputs: {Z: "!A"}, tail: [xt]}
  scl_inv_r:     {kind: scl_inv, family: scl, load: rppd, same_as: scl_buf_r, swap_outputs: true,
                  ports: [A_P, A_N, Z_P, Z_N, VDD, VSS, VBN],
                  pins: {A: upper}, outputs: {Z: "!A"}, tail: [xt]}
  scl_buf_sf_p:  {kind: scl_buf_sf, family: scl, load: pmos, netlist: scl_buf_sf_p.sp,
                  ports: [A_P, A_N, Z_P, Z_N, VDD, VSS, VBN, VBS],
                  pins: {A: upper}, outputs: {Z: "A"}, tail: [xt], follower_tails: [xtf1, xtf2]}
  scl_buf_sf_r:  {kind: scl_buf_sf, family: scl, load: rppd, netlist: scl_buf_sf_r.sp,
                  ports: [A_P, A_N, Z_P, Z_N, VDD, VSS, VBN, VBS],
                  pins: {A: upper}, outputs: {Z: "A"}, tail: [xt], follower_tails: [xtf1, xtf2]}
  scl_mux2_p:    {kind: scl_mux2, family: scl, load: pmos, netlist: scl_mux2_p.sp,
                  ports: [A_P, A_N, B_P, B_N, S_P, S_N, Z_P, Z_N, VDD, VSS, VBN],
                  pins: {A: upper, B: upper, S: lower}, outputs: {Z: "(A&!S)|(B&S)"}, tail: [xt]}
  scl_mux2_r:    {kind: scl_mux2, family: scl, load: rppd, netlist: scl_mux2_r.sp,
                  ports: [A_P, A_N, B_P, B_N, S_P, S_N, Z_P, Z_N, VDD, VSS, VBN],
                  pins: {A: upper, B: upper, S: lower}, outputs: {Z: "(A&!S)|(B&S)"}, tail: [xt]}
  scl_xor2_p:    {kind: scl_xor2, family: scl, load: pmos, netlist: scl_xor2_p.sp,
                  ports: [A_P, A_N, B_P, B_N, Z_P, Z_N, VDD, VSS, VBN],
                  pins: {A: upper, B: lower}, outputs: {Z: "A^B"}, tail: [xt]}
  scl_xor2_r:    {kind: scl_xor2, family: scl, load: rppd, netlist: scl_xor2_r.sp,
                  ports: [A_P, A_N, B_P, B_N, Z_P, Z_N, VDD, VSS, VBN],
                  pins: {A: upper, B: lower}, outputs: {Z: "A^B"}, tail: [xt]}
  scl_and2_p:    {kind: scl_and2, family: scl, load: pmos, netlist: scl_and2_p.sp,
                  ports: [A_P, A_N, B_P, B_N, Z_P, Z_N, VDD, VSS, VBN],
                  pins: {A: upper, B: lower}, outputs: {Z: "A&B"}, tail: [xt]}
  scl_and2_r:    {kind: scl_and2, family: scl, load: rppd, netlist: scl_and2_r.sp,
                  ports: [A_P, A_N, B_P, B_N, Z_P, Z_N, VDD, VSS, VBN],
                  pins: {A: upper, B: lower}, outputs: {Z: "A&B"}, tail: [xt]}
  scl_dlatch_p:  {kind: scl_dlatch, family: scl, load: pmos, netlist: scl_dlatch_p.sp,
                  ports: [D_P, D_N, CK_P, CK_N, Q_P, Q_N, VDD, VSS, VBN],
                  pins: {D: upper, CK: lower}, outputs: {Q: "IQ"}, tail: [xt],
                  sequential: latch, clock: CK, data: D}
  scl_dlatch_r:  {kind: scl_dlatch, family: scl, load: rppd, netlist: scl_dlatch_r.sp,
                  ports: [D_P, D_N, CK_P, CK_N, Q_P, Q_N, VDD, VSS, VBN],
                  pins: {D: upper, CK: lower}, outputs: {Q: "IQ"}, tail: [xt],
                  sequential: latch, clock: CK, data: D}
  scl_dff_p:     {kind: scl_dff, family: scl, load: pmos, netlist: scl_dff_p.sp,
                  ports: [D_P, D_N, CK_P, CK_N, Q_P, Q_N, VDD, VSS, VBN],
                  pins: {D: upper, CK: lower}, outputs: {Q: "IQ"}, tail: [xtm, xts],
                  sequential: ff, clock: CK, data: D}
  scl_dff_r:     {kind: scl_dff, family: scl, load: rppd, netlist: scl_dff_r.sp,
                  ports: [D_P, D_N, CK_P, CK_N, Q_P, Q_N, VDD, VSS, VBN],
                  pins: {D: upper, CK: lower}, outputs: {Q: "IQ"}, tail: [xtm, xts],
                  sequential: ff, clock: CK, data: D}
  cml_latch_p:   {kind: cml_latch, family: cml, load: pmos, netlist: cml_latch_p.sp,
                  ports: [D_P, D_N, CK_P, CK_N, Q_P, Q_N, VCC, VSS, VBN, VBP],
                  pins: {D: upper, CK: upper}, outputs: {Q: "IQ"}, tail: [xqt],
                  sequential: latch, clock: CK, data: D}
  cml_latch_r:   {kind: cml_latch, family: cml, load: rppd, netlist: cml_latch_r.sp,
                  ports: [D_P, D_N, CK_P, CK_N, Q_P, Q_N, VCC, VSS, VBN],
                  pins: {D: upper, CK: upper}, outputs: {Q: "IQ"}, tail: [xqt],
                  sequential: latch, clock: CK, data: D}
