# Delay fit: scl_and2_p at tt_1p20V_25C

Written by `ebcml fit scl_and2_p --corner tt_1p20V_25C`. Every number below is an ngspice measurement or a fit to them.
tau is the 50 % differential-crossing delay for a step-like input (book §6.2.2), mean of both edges. Model: eq. (7.2) of book §7.2, tau = 0.35 Vsw (a/Vsw^2 + b Vsw/Iss^2 + (c+CL)/Iss), fitted by least squares on the relative error (normalised columns) to alternate region-M points; tested on the other M points and on all of L and H. Bound: worst unseen-M error <= 5 %.

Grid: Vswing 0.5, 0.6, 0.7 V; CL 0, 5, 15, 40 fF; Iss per swing: 2 in L, 8 in M, 3 in H (156 points, 0 s wall incl. sizing, cache by deck hash).

| Vswing (V) | I_LOW (uA), eq. 7.21 | I_HIGH (uA), eq. 7.16 |
| ---------- | -------------------- | --------------------- |
| 0.5        | 1.86                 | 26.5                  |
| 0.6        | 3.2                  | 29.8                  |
| 0.7        | 4.81                 | 32.5                  |

## Forms and errors (%, |model - ngspice| / ngspice)

| form                            | coefficients                                                                                                                                                                            | fit M (n, worst) | unseen M (n, worst, median) | L (n, worst) | H (n, worst) | meets 5 % |
| ------------------------------- | --------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------- | ---------------- | --------------------------- | ------------ | ------------ | --------- |
| eq7.2                           | a = 111.9 ps*V, b = 0.008989 fF*mA/V, c = -0.8232 fF                                                                                                                                    | 48, 12.62        | 36, 11.37, 1.58             | 36, 106.4    | 36, 73.7     | no        |
| eq7.2-per-swing                 | 0.5 V: a = 109.6 ps*V, b = 0.004874 fF*mA/V, c = -0.02623 fF; 0.6 V: a = 95.88 ps*V, b = 0.003397 fF*mA/V, c = 0.06724 fF; 0.7 V: a = 93.83 ps*V, b = 0.002862 fF*mA/V, c = -0.03409 fF | 48, 1.98         | 36, 3.87, 0.88              | 36, 52.1     | 36, 46.1     | yes       |
| eq7.2-wn                        | k = 1.976 fF/um, b = 0.004412 fF*mA/V, c = 0.01326 fF                                                                                                                                   | 48, 2.66         | 36, 2.24, 0.86              | 36, 23.1     | 36, 5.7      | yes       |
| eq7.2-wn-per-swing (calculator) | 0.5 V: k = 1.941 fF/um, b = 0.004019 fF*mA/V, c = 0.1157 fF; 0.6 V: k = 1.962 fF/um, b = 0.004037 fF*mA/V, c = 0.06583 fF; 0.7 V: k = 1.99 fF/um, b = 0.004327 fF*mA/V, c = 0.00071 fF  | 48, 1.98         | 36, 2.20, 0.94              | 36, 20.5     | 36, 5.2      | yes       |

## Derived from eq. (7.2) at Vswing = 0.6 V (per-swing fit), checked by ngspice at CL = 10 fF

tau_min = 0.35 a/Vsw (7.3) = 55.93 ps; Iss_opt_PDP = sqrt(b/a) Vsw^1.5 (7.5) = 2.767 uA; Iss_opt_delay (7.10) = 38 uA; target 3 tau_min = 167.8 ps -> Iss (7.7) = 19.1 uA.

| check                                       | Iss (uA) | model / target (ps) | ngspice (ps) | error (%) |
| ------------------------------------------- | -------- | ------------------- | ------------ | --------- |
| Iss_opt_delay (7.10): delay 2 tau_min (7.9) | 38       | 111.9               | 110.3        | +1.41     |
| Iss_opt_PDP (7.5)                           | 2.767    | 876                 | 840.3        | +4.26     |
| Iss for target 3 tau_min (7.7)              | 19.1     | 167.8               | 173.1        | -3.07     |

## Error histograms, regions L and H (%)

eq7.2-wn-per-swing in region L (36 points):
```
[-2, 0) %      1 #
[0, 2) %      17 #################
[2, 4) %       9 #########
[4, 6) %       3 ###
[6, 8) %       3 ###
[8, 10) %      0 
[10, 12) %     1 #
[12, 14) %     1 #
[14, 16) %     0 
[16, 18) %     0 
[18, 20) %     0 
[20, 22) %     1 #
```
eq7.2-wn-per-swing in region H (36 points):
```
[-6, -5) %     1 #
[-5, -4) %     4 ####
[-4, -3) %     9 #########
[-3, -2) %    14 ##############
[-2, -1) %     3 ###
[-1, 0) %      5 #####
```
eq7.2 in region L (36 points):
```
[0, 10) %       13 #############
[10, 20) %       8 ########
[20, 30) %       3 ###
[30, 40) %       2 ##
[40, 50) %       0 
[50, 60) %       1 #
[60, 70) %       2 ##
[70, 80) %       2 ##
[80, 90) %       2 ##
[90, 100) %      0 
[100, 110) %     3 ###
```
eq7.2 in region H (36 points):
```
[-10, 0) %     2 ##
[0, 10) %      9 #########
[10, 20) %     7 #######
[20, 30) %     4 ####
[30, 40) %     5 #####
[40, 50) %     3 ###
[50, 60) %     3 ###
[60, 70) %     1 #
[70, 80) %     2 ##
```
