# A corner outside the kit's -40..125 C range: load_corners must refuse it.
corners:
  tt_1p20V_150C: {mos: mos_tt, hbt: hbt_typ, res: res_typ, temp_c: 150, vdd: 1.20, vcc: 2.50}
