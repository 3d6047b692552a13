# Delay fits at tt_1p20V_25C

Written by `ebcml fit` (16 cells, 1046 s wall with 1 parallel ngspice jobs, 617 ngspice sessions run; points already in the cache are not re-run). Unseen-M worst is the acceptance (<= 5 %); L and H are extrapolations, reported.

| cell                            | calculator form           | unseen M worst % | n   | L worst % | H worst % | between swings worst % | eq7.2 unseen M worst % | target error % | meets 5 % |
| ------------------------------- | ------------------------- | ---------------- | --- | --------- | --------- | ---------------------- | ---------------------- | -------------- | --------- |
| [scl_buf_p](scl_buf_p.md)       | eq7.2-wn-per-swing        | 1.97             | 45  | 15.6      | 4.7       | 3.42                   | 7.8                    | -1.29          | yes       |
| [scl_buf_r](scl_buf_r.md)       | eq7.2-wn                  | 2.41             | 45  | 3.6       | 2.4       | 2.20                   | 24.0                   | -1.80          | yes       |
| [scl_inv_p](scl_inv_p.md)       | eq7.2-wn-per-swing        | 1.97             | 45  | 15.6      | 4.7       | 3.42                   | 7.8                    | -1.29          | yes       |
| [scl_inv_r](scl_inv_r.md)       | eq7.2-wn                  | 2.41             | 45  | 3.6       | 2.4       | 2.20                   | 24.0                   | -1.80          | yes       |
| [scl_buf_sf_p](scl_buf_sf_p.md) | eq7.42-2pole-wn-per-swing | 4.36             | 45  | 28.5      | 8.5       | 6.17                   | 293.2                  | -0.55          | yes       |
| [scl_buf_sf_r](scl_buf_sf_r.md) | eq7.42-2pole-wn-per-swing | 1.91             | 45  | 21.8      | 2.7       | 1.20                   | 198.4                  | -0.05          | yes       |
| [scl_mux2_p](scl_mux2_p.md)     | eq7.2-wn-per-swing        | 1.70             | 45  | 30.3      | 3.3       | 2.32                   | 11.6                   | -0.29          | yes       |
| [scl_mux2_r](scl_mux2_r.md)     | eq7.2-wn                  | 1.20             | 45  | 3.5       | 1.1       | 0.96                   | 26.2                   | -0.73          | yes       |
| [scl_xor2_p](scl_xor2_p.md)     | eq7.2-wn-per-swing        | 1.71             | 45  | 12.2      | 7.1       | 3.55                   | 12.6                   | +0.19          | yes       |
| [scl_xor2_r](scl_xor2_r.md)     | eq7.2-wn-per-swing        | 0.66             | 45  | 5.0       | 0.8       | 0.71                   | 26.8                   | -0.01          | yes       |
| [scl_and2_p](scl_and2_p.md)     | eq7.2-wn-per-swing        | 2.21             | 45  | 20.6      | 5.2       | 3.45                   | 11.4                   | -1.72          | yes       |
| [scl_and2_r](scl_and2_r.md)     | eq7.2-wn                  | 2.91             | 45  | 3.6       | 2.8       | 2.63                   | 25.3                   | -2.00          | yes       |
| [scl_dlatch_p](scl_dlatch_p.md) | eq7.2-wn                  | 2.80             | 50  | 51.1      | 2.1       | 1.25                   | 13.6                   | -0.97          | yes       |
| [scl_dlatch_r](scl_dlatch_r.md) | eq7.2-wn-per-swing        | 0.72             | 45  | 24.5      | 0.7       | 0.50                   | 27.8                   | -0.71          | yes       |
| [scl_dff_p](scl_dff_p.md)       | eq7.2-wn                  | 2.85             | 50  | 56.3      | 2.7       | 1.42                   | 14.2                   | -0.45          | yes       |
| [scl_dff_r](scl_dff_r.md)       | eq7.2-wn-per-swing        | 1.13             | 45  | 28.6      | 0.9       | 0.54                   | 27.9                   | -0.57          | yes       |
