# Delay fit: scl_mux2_p at tt_1p20V_25C

Written by `ebcml fit scl_mux2_p --corner tt_1p20V_25C`. Every number below is an ngspice measurement or a fit to them.
tau is the 50 % differential-crossing delay for a step-like input (book §6.2.2), mean of both edges. Model: eq. (7.2) of book §7.2, tau = 0.35 Vsw (a/Vsw^2 + b Vsw/Iss^2 + (c+CL)/Iss), fitted by least squares on the relative error (normalised columns) to alternate region-M points; tested on the other M points and on all of L and H. Bound: worst unseen-M error <= 5 %.

Grid: Vswing 0.5, 0.6, 0.7 V; CL 0, 5, 15, 40 fF; Iss per swing: 2 in L, 8 in M, 3 in H (156 points, 0 s wall incl. sizing, cache by deck hash).

| Vswing (V) | I_LOW (uA), eq. 7.21 | I_HIGH (uA), eq. 7.16 |
| ---------- | -------------------- | --------------------- |
| 0.5        | 1.86                 | 26.5                  |
| 0.6        | 3.2                  | 29.8                  |
| 0.7        | 4.81                 | 32.5                  |

## Forms and errors (%, |model - ngspice| / ngspice)

| form                            | coefficients                                                                                                                                                                             | fit M (n, worst) | unseen M (n, worst, median) | L (n, worst) | H (n, worst) | meets 5 % |
| ------------------------------- | ---------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------- | ---------------- | --------------------------- | ------------ | ------------ | --------- |
| eq7.2                           | a = 143.1 ps*V, b = 0.01 fF*mA/V, c = -1.011 fF                                                                                                                                          | 48, 13.68        | 36, 11.61, 1.49             | 36, 124.2    | 36, 75.3     | no        |
| eq7.2-per-swing                 | 0.5 V: a = 138.9 ps*V, b = 0.004362 fF*mA/V, c = 0.07139 fF; 0.6 V: a = 126.9 ps*V, b = 0.003952 fF*mA/V, c = -0.08959 fF; 0.7 V: a = 122.3 ps*V, b = 0.004427 fF*mA/V, c = -0.2222 fF   | 48, 1.28         | 36, 4.55, 0.52              | 36, 72.7     | 36, 50.2     | yes       |
| eq7.2-wn                        | k = 2.526 fF/um, b = 0.004232 fF*mA/V, c = 0.03184 fF                                                                                                                                    | 48, 1.26         | 36, 1.31, 0.37              | 36, 18.9     | 36, 4.5      | yes       |
| eq7.2-wn-per-swing (calculator) | 0.5 V: k = 2.498 fF/um, b = 0.003992 fF*mA/V, c = 0.1009 fF; 0.6 V: k = 2.516 fF/um, b = 0.003857 fF*mA/V, c = 0.07932 fF; 0.7 V: k = 2.571 fF/um, b = 0.004847 fF*mA/V, c = -0.06265 fF | 48, 1.23         | 36, 1.30, 0.36              | 36, 30.1     | 36, 3.3      | yes       |

## Derived from eq. (7.2) at Vswing = 0.6 V (per-swing fit), checked by ngspice at CL = 10 fF

tau_min = 0.35 a/Vsw (7.3) = 74.05 ps; Iss_opt_PDP = sqrt(b/a) Vsw^1.5 (7.5) = 2.593 uA; Iss_opt_delay (7.10) = 28.34 uA; target 3 tau_min = 222.1 ps -> Iss (7.7) = 14.29 uA.

| check                                       | Iss (uA) | model / target (ps) | ngspice (ps) | error (%) |
| ------------------------------------------- | -------- | ------------------- | ------------ | --------- |
| Iss_opt_delay (7.10): delay 2 tau_min (7.9) | 28.34    | 148.1               | 149          | -0.58     |
| Iss_opt_PDP (7.5)                           | 2.593    | 950.6               | 907.3        | +4.78     |
| Iss for target 3 tau_min (7.7)              | 14.29    | 222.1               | 222.2        | -0.03     |

## Error histograms, regions L and H (%)

eq7.2-wn-per-swing in region L (36 points):
```
[0, 2) %      19 ###################
[2, 4) %       8 ########
[4, 6) %       4 ####
[6, 8) %       2 ##
[8, 10) %      0 
[10, 12) %     1 #
[12, 14) %     0 
[14, 16) %     0 
[16, 18) %     0 
[18, 20) %     1 #
[20, 22) %     0 
[22, 24) %     0 
[24, 26) %     0 
[26, 28) %     0 
[28, 30) %     0 
[30, 32) %     1 #
```
eq7.2-wn-per-swing in region H (36 points):
```
[-4, -3) %     4 ####
[-3, -2) %    14 ##############
[-2, -1) %    13 #############
[-1, 0) %      5 #####
```
eq7.2 in region L (36 points):
```
[0, 10) %       12 ############
[10, 20) %       8 ########
[20, 30) %       3 ###
[30, 40) %       2 ##
[40, 50) %       1 #
[50, 60) %       1 #
[60, 70) %       0 
[70, 80) %       2 ##
[80, 90) %       2 ##
[90, 100) %      2 ##
[100, 110) %     0 
[110, 120) %     2 ##
[120, 130) %     1 #
```
eq7.2 in region H (36 points):
```
[0, 10) %      9 #########
[10, 20) %     8 ########
[20, 30) %     7 #######
[30, 40) %     2 ##
[40, 50) %     4 ####
[50, 60) %     3 ###
[60, 70) %     1 #
[70, 80) %     2 ##
```
