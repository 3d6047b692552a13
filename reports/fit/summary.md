# Delay fits at tt_1p20V_25C

Written by `ebcml fit` (18 cells, 375 s wall with 2 parallel ngspice jobs, 332 ngspice sessions run; points already in the cache are not re-run). Unseen-M worst is the acceptance (<= 5 %); L and H are extrapolations, reported.

| cell                            | calculator form           | unseen M worst % | n   | L worst % | H worst % | eq7.2 unseen M worst % | target error % | meets 5 % |
| ------------------------------- | ------------------------- | ---------------- | --- | --------- | --------- | ---------------------- | -------------- | --------- |
| [scl_buf_p](scl_buf_p.md)       | eq7.2-wn-per-swing        | 1.76             | 36  | 15.5      | 4.7       | 7.8                    | -0.16          | yes       |
| [scl_buf_r](scl_buf_r.md)       | eq7.2-wn-per-swing        | 2.30             | 36  | 4.0       | 1.5       | 24.3                   | -2.07          | yes       |
| [scl_buf_sf_p](scl_buf_sf_p.md) | eq7.42-2pole-wn-per-swing | 3.00             | 36  | 15.8      | 7.7       | 215.6                  | -5.03          | yes       |
| [scl_buf_sf_r](scl_buf_sf_r.md) | eq7.42-2pole-wn-per-swing | 1.75             | 36  | 23.2      | 2.0       | 106.6                  | +1.57          | yes       |
| [scl_mux2_p](scl_mux2_p.md)     | eq7.2-wn-per-swing        | 1.30             | 36  | 30.1      | 3.3       | 11.6                   | -0.03          | yes       |
| [scl_mux2_r](scl_mux2_r.md)     | eq7.2-wn-per-swing        | 1.10             | 36  | 3.6       | 0.7       | 26.3                   | +0.67          | yes       |
| [scl_xor2_p](scl_xor2_p.md)     | eq7.2-wn-per-swing        | 1.52             | 36  | 12.1      | 7.1       | 12.5                   | -0.74          | yes       |
| [scl_xor2_r](scl_xor2_r.md)     | eq7.2-wn-per-swing        | 0.62             | 36  | 5.0       | 0.8       | 26.9                   | -0.14          | yes       |
| [scl_dlatch_p](scl_dlatch_p.md) | eq7.2-wn                  | 2.80             | 40  | 50.7      | 2.1       | 13.6                   | -0.67          | yes       |
| [scl_dlatch_r](scl_dlatch_r.md) | eq7.2-wn-per-swing        | 0.71             | 36  | 24.1      | 0.7       | 27.8                   | +5.52          | yes       |
| [scl_dff_p](scl_dff_p.md)       | eq7.2-wn                  | 2.83             | 40  | 56.0      | 2.7       | 14.2                   | -0.09          | yes       |
| [scl_dff_r](scl_dff_r.md)       | eq7.2-wn-per-swing        | 1.11             | 36  | 28.7      | 0.9       | 27.9                   | +5.68          | yes       |
| [scl_and2_p](scl_and2_p.md)     | eq7.2-wn-per-swing        | 2.20             | 36  | 20.5      | 5.2       | 11.4                   | -3.07          | yes       |
| [scl_and2_r](scl_and2_r.md)     | eq7.2-wn-per-swing        | 2.55             | 36  | 3.3       | 1.8       | 25.7                   | -1.83          | yes       |
| [scl_inv_p](scl_inv_p.md)       | eq7.2-wn-per-swing        | 1.76             | 36  | 15.5      | 4.7       | 7.8                    | -0.16          | yes       |
| [scl_inv_r](scl_inv_r.md)       | eq7.2-wn-per-swing        | 2.30             | 36  | 4.0       | 1.5       | 24.3                   | -2.07          | yes       |
| [cml_latch_p](cml_latch_p.md)   | eq7.2-per-swing           | 32.02            | 48  | -         | -         | 37.3                   | +1.20          | NO        |
| [cml_latch_r](cml_latch_r.md)   | eq7.2-per-swing           | 9.75             | 48  | -         | -         | 14.8                   | +1.74          | NO        |

No form meets the bound for: cml_latch_p, cml_latch_r. The acceptance applies to the SCL cells; the npn13G2 latch is fitted with the same (MOS) form and reported. Each cell's report shows every form's errors.
