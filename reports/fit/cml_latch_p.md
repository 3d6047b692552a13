# Delay fit: cml_latch_p at tt_1p20V_25C

Written by `ebcml fit cml_latch_p --corner tt_1p20V_25C`. Every number below is an ngspice measurement or a fit to them.
tau is the 50 % differential-crossing delay for a step-like input (book §6.2.2), mean of both edges (CK -> Q). Model: eq. (7.2) of book §7.2, tau = 0.35 Vsw (a/Vsw^2 + b Vsw/Iss^2 + (c+CL)/Iss), fitted by least squares on the relative error (normalised columns) to alternate region-M points; tested on the other M points and on all of L and H. Bound: worst unseen-M error <= 5 %.

Grid: Vswing 0.4, 0.5, 0.6 V; CL 0, 5, 15, 40 fF; Iss per swing: 2 in L, 8 in M, 3 in H (96 points, 0 s wall incl. sizing, cache by deck hash).

| Vswing (V) | I_LOW (uA), eq. 7.21 | I_HIGH (uA), eq. 7.16 |
| ---------- | -------------------- | --------------------- |
| 0.4        | 0                    | 0                     |
| 0.5        | 0                    | 0                     |
| 0.6        | 0                    | 0                     |

## Forms and errors (%, |model - ngspice| / ngspice)

| form                         | coefficients                                                                                                                                                           | fit M (n, worst) | unseen M (n, worst, median) | L (n, worst) | H (n, worst) | meets 5 % |
| ---------------------------- | ---------------------------------------------------------------------------------------------------------------------------------------------------------------------- | ---------------- | --------------------------- | ------------ | ------------ | --------- |
| eq7.2                        | a = 5.361 ps*V, b = 0.2708 fF*mA/V, c = 18.9 fF                                                                                                                        | 48, 11.17        | 48, 37.25, 2.19             | 0, 0.0       | 0, 0.0       | no        |
| eq7.2-per-swing (calculator) | 0.4 V: a = 5.743 ps*V, b = 1.534 fF*mA/V, c = 14.7 fF; 0.5 V: a = 5.412 ps*V, b = 0.385 fF*mA/V, c = 18.53 fF; 0.6 V: a = 6.116 ps*V, b = 0.2016 fF*mA/V, c = 18.58 fF | 48, 5.94         | 48, 32.02, 1.40             | 0, 0.0       | 0, 0.0       | no        |

## Derived from eq. (7.2) at Vswing = 0.5 V (per-swing fit), checked by ngspice at CL = 10 fF

tau_min = 0.35 a/Vsw (7.3) = 3.789 ps; Iss_opt_PDP = sqrt(b/a) Vsw^1.5 (7.5) = 94.29 uA; Iss_opt_delay (7.10) = 1325 uA; target 3 tau_min = 11.37 ps -> Iss (7.7) = 665.6 uA.

| check                                       | Iss (uA) | model / target (ps) | ngspice (ps) | error (%) |
| ------------------------------------------- | -------- | ------------------- | ------------ | --------- |
| Iss_opt_delay (7.10): delay 2 tau_min (7.9) | 1325     | 7.577               | 7.472        | +1.40     |
| Iss_opt_PDP (7.5)                           | 94.29    | 60.53               | 60.41        | +0.20     |
| Iss for target 3 tau_min (7.7)              | 665.6    | 11.37               | 11.23        | +1.20     |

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
