# Delay fit: cml_latch_r at tt_1p20V_25C

Written by `ebcml fit cml_latch_r --corner tt_1p20V_25C`. Every number below is an ngspice measurement or a fit to them.
tau is the 50 % differential-crossing delay for a step-like input (book §6.2.2), mean of both edges (CK -> Q). Model: eq. (7.2) of book §7.2, tau = 0.35 Vsw (a/Vsw^2 + b Vsw/Iss^2 + (c+CL)/Iss), fitted by least squares on the relative error (normalised columns) to alternate region-M points; tested on the other M points and on all of L and H. Bound: worst unseen-M error <= 5 %.

Grid: Vswing 0.4, 0.5, 0.6 V; CL 0, 5, 15, 40 fF; Iss per swing: 2 in L, 8 in M, 3 in H (96 points, 0 s wall incl. sizing, cache by deck hash).

| Vswing (V) | I_LOW (uA), eq. 7.21 | I_HIGH (uA), eq. 7.16 |
| ---------- | -------------------- | --------------------- |
| 0.4        | 0                    | 0                     |
| 0.5        | 0                    | 0                     |
| 0.6        | 0                    | 0                     |

## Forms and errors (%, |model - ngspice| / ngspice)

| form                         | coefficients                                                                                                                                                              | fit M (n, worst) | unseen M (n, worst, median) | L (n, worst) | H (n, worst) | meets 5 % |
| ---------------------------- | ------------------------------------------------------------------------------------------------------------------------------------------------------------------------- | ---------------- | --------------------------- | ------------ | ------------ | --------- |
| eq7.2                        | a = 2.511 ps*V, b = 0.2515 fF*mA/V, c = 19.84 fF                                                                                                                          | 48, 4.59         | 48, 14.81, 1.64             | 0, 0.0       | 0, 0.0       | no        |
| eq7.2-per-swing (calculator) | 0.4 V: a = 2.484 ps*V, b = 0.7767 fF*mA/V, c = 19.07 fF; 0.5 V: a = 2.778 ps*V, b = 0.4621 fF*mA/V, c = 18.89 fF; 0.6 V: a = 2.973 ps*V, b = 0.2997 fF*mA/V, c = 18.83 fF | 48, 2.47         | 48, 9.75, 1.47              | 0, 0.0       | 0, 0.0       | no        |

## Derived from eq. (7.2) at Vswing = 0.5 V (per-swing fit), checked by ngspice at CL = 10 fF

tau_min = 0.35 a/Vsw (7.3) = 1.945 ps; Iss_opt_PDP = sqrt(b/a) Vsw^1.5 (7.5) = 144.2 uA; Iss_opt_delay (7.10) = 2607 uA; target 3 tau_min = 5.834 ps -> Iss (7.7) = 1308 uA.

| check                                       | Iss (uA) | model / target (ps) | ngspice (ps) | error (%) |
| ------------------------------------------- | -------- | ------------------- | ------------ | --------- |
| Iss_opt_delay (7.10): delay 2 tau_min (7.9) | 2607     | 3.89                | 4.224        | -7.91     |
| Iss_opt_PDP (7.5)                           | 144.2    | 38.95               | 39.45        | -1.26     |
| Iss for target 3 tau_min (7.7)              | 1308     | 5.834               | 5.735        | +1.74     |

## Error histograms, regions L and H (%)

eq7.2-per-swing in region L (0 points):
```
(no values)
```
eq7.2-per-swing in region H (0 points):
```
(no values)
```
eq7.2 in region L (0 points):
```
(no values)
```
eq7.2 in region H (0 points):
```
(no values)
```
