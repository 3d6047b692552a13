# Delay fit: scl_xor2_p at tt_1p20V_25C

Written by `ebcml fit scl_xor2_p --corner tt_1p20V_25C`. Every number below is an ngspice measurement or a fit to them.
tau is the 50 % differential-crossing delay for a step-like input (book §6.2.2), mean of both edges. Model: eq. (7.2) of book §7.2, tau = 0.35 Vsw (a/Vsw^2 + b Vsw/Iss^2 + (c+CL)/Iss), fitted by least squares on the relative error (normalised columns) to alternate region-M points; tested on the other M points and on all of L and H. Bound: worst unseen-M error <= 5 %.

Grid: Vswing 0.5, 0.6, 0.7 V; CL 0, 5, 15, 40 fF; Iss per swing: 2 in L, 8 in M, 3 in H (156 points, 0 s wall incl. sizing, cache by deck hash).

| Vswing (V) | I_LOW (uA), eq. 7.21 | I_HIGH (uA), eq. 7.16 |
| ---------- | -------------------- | --------------------- |
| 0.5        | 1.86                 | 26.5                  |
| 0.6        | 3.2                  | 29.8                  |
| 0.7        | 4.81                 | 32.5                  |

## Forms and errors (%, |model - ngspice| / ngspice)

| form                            | coefficients                                                                                                                                                                           | fit M (n, worst) | unseen M (n, worst, median) | L (n, worst) | H (n, worst) | meets 5 % |
| ------------------------------- | -------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------- | ---------------- | --------------------------- | ------------ | ------------ | --------- |
| eq7.2                           | a = 98.94 ps*V, b = 0.008858 fF*mA/V, c = -0.7643 fF                                                                                                                                   | 48, 13.27        | 36, 12.54, 1.16             | 36, 104.4    | 36, 72.6     | no        |
| eq7.2-per-swing                 | 0.5 V: a = 96.98 ps*V, b = 0.005074 fF*mA/V, c = -0.04127 fF; 0.6 V: a = 84.22 ps*V, b = 0.004007 fF*mA/V, c = 0.04011 fF; 0.7 V: a = 81.4 ps*V, b = 0.002486 fF*mA/V, c = 0.03243 fF  | 48, 1.52         | 36, 4.30, 0.44              | 36, 51.7     | 36, 42.6     | yes       |
| eq7.2-wn                        | k = 1.725 fF/um, b = 0.004151 fF*mA/V, c = 0.03341 fF                                                                                                                                  | 48, 1.51         | 36, 1.52, 0.40              | 36, 18.5     | 36, 7.2      | yes       |
| eq7.2-wn-per-swing (calculator) | 0.5 V: k = 1.686 fF/um, b = 0.003675 fF*mA/V, c = 0.1573 fF; 0.6 V: k = 1.705 fF/um, b = 0.003578 fF*mA/V, c = 0.1144 fF; 0.7 V: k = 1.728 fF/um, b = 0.003885 fF*mA/V, c = 0.04307 fF | 48, 1.50         | 36, 1.52, 0.36              | 36, 12.1     | 36, 7.1      | yes       |

## Derived from eq. (7.2) at Vswing = 0.6 V (per-swing fit), checked by ngspice at CL = 10 fF

tau_min = 0.35 a/Vsw (7.3) = 49.13 ps; Iss_opt_PDP = sqrt(b/a) Vsw^1.5 (7.5) = 3.206 uA; Iss_opt_delay (7.10) = 43.16 uA; target 3 tau_min = 147.4 ps -> Iss (7.7) = 21.7 uA.

| check                                       | Iss (uA) | model / target (ps) | ngspice (ps) | error (%) |
| ------------------------------------------- | -------- | ------------------- | ------------ | --------- |
| Iss_opt_delay (7.10): delay 2 tau_min (7.9) | 43.16    | 98.25               | 97.72        | +0.54     |
| Iss_opt_PDP (7.5)                           | 3.206    | 755.9               | 720.8        | +4.87     |
| Iss for target 3 tau_min (7.7)              | 21.7     | 147.4               | 148.5        | -0.74     |

## Error histograms, regions L and H (%)

eq7.2-wn-per-swing in region L (36 points):
```
[-2, 0) %      7 #######
[0, 2) %      23 #######################
[2, 4) %       3 ###
[4, 6) %       1 #
[6, 8) %       1 #
[8, 10) %      0 
[10, 12) %     0 
[12, 14) %     1 #
```
eq7.2-wn-per-swing in region H (36 points):
```
[-8, -7) %     1 #
[-7, -6) %     2 ##
[-6, -5) %     7 #######
[-5, -4) %     5 #####
[-4, -3) %     5 #####
[-3, -2) %     5 #####
[-2, -1) %     6 ######
[-1, 0) %      4 ####
[0, 1) %       1 #
```
eq7.2 in region L (36 points):
```
[0, 10) %       13 #############
[10, 20) %       8 ########
[20, 30) %       3 ###
[30, 40) %       2 ##
[40, 50) %       1 #
[50, 60) %       0 
[60, 70) %       1 #
[70, 80) %       4 ####
[80, 90) %       1 #
[90, 100) %      0 
[100, 110) %     3 ###
```
eq7.2 in region H (36 points):
```
[0, 10) %     10 ##########
[10, 20) %     7 #######
[20, 30) %     6 ######
[30, 40) %     3 ###
[40, 50) %     4 ####
[50, 60) %     3 ###
[60, 70) %     2 ##
[70, 80) %     1 #
```
