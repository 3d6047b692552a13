# Keep-alive bias split: cml_latch_p at tt_1p20V_25C

Written by `ebcml keep-alive cml_latch_p --corner tt_1p20V_25C`. The paper's "keep alive" (Kakani-Dai-Jaeger §4-5): the clock pair's tail gives up 20 % of I_SS to a current source on the data pair's emitters, total current unchanged, so the data transistors never turn off. Same sized cell (Vswing 0.5 V), same I_SS, both measured in ngspice. The paper reports 363 -> 313 ps on its divide-by-two (written "about 11 %"; the arithmetic is -13.8 %) and a slightly reduced output swing.

## CK -> Q delay

| Iss (mA) | % of peak f_T | CL (fF) | CK->Q plain (ps) | CK->Q keep-alive (ps) | change % |
| -------- | ------------- | ------- | ---------------- | --------------------- | -------- |
| 0.259    | 10            | 0       | 16.98            | 12.09                 | -28.8    |
| 0.259    | 10            | 20      | 30.72            | 21.14                 | -31.2    |
| 0.517    | 20            | 0       | 10.05            | 7.16                  | -28.7    |
| 0.517    | 20            | 20      | 16.92            | 11.70                 | -30.8    |
| 0.776    | 30            | 0       | 7.80             | 5.60                  | -28.2    |
| 0.776    | 30            | 20      | 12.41            | 8.60                  | -30.7    |

## Output levels (differential) and noise margin

| Iss (mA) | bias       | total I (mA) | level transparent (mV) | level held (mV) | level held, D against (mV) | NM of the next gate (mV) |
| -------- | ---------- | ------------ | ---------------------- | --------------- | -------------------------- | ------------------------ |
| 0.259    | plain      | 1.962        | 250.5                  | 250.1           | 248.6                      | 139.0                    |
| 0.259    | keep-alive | 1.962        | 250.6                  | 249.1           | 143.3                      | 33.7                     |
| 0.517    | plain      | 2.221        | 249.6                  | 249.3           | 248.5                      | 132.0                    |
| 0.517    | keep-alive | 2.220        | 249.7                  | 248.9           | 142.6                      | 26.0                     |
| 0.776    | plain      | 2.479        | 249.4                  | 249.1           | 248.5                      | 125.0                    |
| 0.776    | keep-alive | 2.479        | 249.5                  | 249.0           | 141.5                      | 18.0                     |

Level: v(Q_P) - v(Q_N), half the differential swing (R_C I_SS when fully switched). Total I: the supply current, emitter followers included. Held, D against: CK low with D switched against the stored value, where the keep-alive current flows into the opposite output. NM of the next gate: the plain latch's transfer with the card's transport (high injection, Early), resistances and self-heating (src/nm/bipolar_dc.h) at its transparent swing, less the level the held state lost (eq. 2.11: NM = V_OHmin of the driver - V_IHmin of the receiver).
