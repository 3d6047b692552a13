# Keep-alive bias split: cml_latch_r at tt_1p20V_25C

Written by `ebcml keep-alive cml_latch_r --corner tt_1p20V_25C`. The paper's "keep alive" (Kakani-Dai-Jaeger §4-5): the clock pair's tail gives up 20 % of I_SS to a current source on the data pair's emitters, total current unchanged, so the data transistors never turn off. Same sized cell (Vswing 0.5 V), same I_SS, both measured in ngspice. The paper reports 363 -> 313 ps on its divide-by-two (written "about 11 %"; the arithmetic is -13.8 %) and a slightly reduced output swing.

## CK -> Q delay

| Iss (mA) | % of peak f_T | CL (fF) | CK->Q plain (ps) | CK->Q keep-alive (ps) | change % |
| -------- | ------------- | ------- | ---------------- | --------------------- | -------- |
| 0.259    | 10            | 0       | 15.54            | 11.14                 | -28.3    |
| 0.259    | 10            | 20      | 29.23            | 20.37                 | -30.3    |
| 0.517    | 20            | 0       | 8.36             | 6.10                  | -27.1    |
| 0.517    | 20            | 20      | 15.24            | 10.71                 | -29.7    |
| 0.776    | 30            | 0       | 6.10             | 4.56                  | -25.2    |
| 0.776    | 30            | 20      | 10.68            | 7.54                  | -29.4    |

## Output levels (differential) and noise margin

| Iss (mA) | bias       | total I (mA) | level transparent (mV) | level held (mV) | level held, D against (mV) | NM of the next gate (mV) |
| -------- | ---------- | ------------ | ---------------------- | --------------- | -------------------------- | ------------------------ |
| 0.259    | plain      | 1.962        | 250.0                  | 249.5           | 248.2                      | 138.7                    |
| 0.259    | keep-alive | 1.962        | 250.0                  | 248.8           | 147.1                      | 37.6                     |
| 0.517    | plain      | 2.221        | 249.5                  | 249.1           | 248.5                      | 131.9                    |
| 0.517    | keep-alive | 2.220        | 249.6                  | 248.9           | 146.5                      | 29.9                     |
| 0.776    | plain      | 2.479        | 250.1                  | 249.7           | 249.3                      | 125.6                    |
| 0.776    | keep-alive | 2.479        | 250.2                  | 249.7           | 146.0                      | 22.4                     |

Level: v(Q_P) - v(Q_N), half the differential swing (R_C I_SS when fully switched). Total I: the supply current, emitter followers included. Held, D against: CK low with D switched against the stored value, where the keep-alive current flows into the opposite output. NM of the next gate: the plain latch's transfer with the card's transport (high injection, Early), resistances and self-heating (src/nm/bipolar_dc.h) at its transparent swing, less the level the held state lost (eq. 2.11: NM = V_OHmin of the driver - V_IHmin of the receiver).
