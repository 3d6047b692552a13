# A MOS section the kit's cornerMOSlv.lib does not have.
corners:
  xx_1p20V_25C: {mos: mos_xx, hbt: hbt_typ, res: res_typ, temp_c: 25, vdd: 1.20, vcc: 2.50}
