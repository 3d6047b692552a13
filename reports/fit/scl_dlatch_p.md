# Delay fit: scl_dlatch_p at tt_1p20V_25C

Written by `ebcml fit scl_dlatch_p --corner tt_1p20V_25C`. Every number below is an ngspice measurement or a fit to them.
tau is the 50 % differential-crossing delay for a step-like input (book §6.2.2), mean of both edges (CK -> Q). Model: eq. (7.2) of book §7.2, tau = 0.35 Vsw (a/Vsw^2 + b Vsw/Iss^2 + (c+CL)/Iss), fitted by least squares on the relative error (normalised columns) to alternate region-M points; tested on the other M points and on all of L and H. Bound: worst unseen-M error <= 5 %.

Grid: Vswing 0.5, 0.6, 0.7 V; CL 0, 5, 15, 40 fF; Iss per swing: 2 in L, 8 in M, 3 in H (156 points, 0 s wall incl. sizing, cache by deck hash).

| Vswing (V) | I_LOW (uA), eq. 7.21 | I_HIGH (uA), eq. 7.16 |
| ---------- | -------------------- | --------------------- |
| 0.5        | 1.86                 | 26.5                  |
| 0.6        | 3.2                  | 29.8                  |
| 0.7        | 7.42                 | 32.5                  |

## Forms and errors (%, |model - ngspice| / ngspice)

| form                  | coefficients                                                                                                                                                                          | fit M (n, worst) | unseen M (n, worst, median) | L (n, worst) | H (n, worst) | meets 5 % |
| --------------------- | ------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------- | ---------------- | --------------------------- | ------------ | ------------ | --------- |
| eq7.2                 | a = 412.2 ps*V, b = 0.02204 fF*mA/V, c = -3.022 fF                                                                                                                                    | 48, 17.32        | 40, 13.55, 3.22             | 32, 307.2    | 36, 80.7     | no        |
| eq7.2-per-swing       | 0.5 V: a = 378.7 ps*V, b = -0.001994 fF*mA/V, c = 1.627 fF; 0.6 V: a = 354.7 ps*V, b = -0.001356 fF*mA/V, c = 0.5702 fF; 0.7 V: a = 333.8 ps*V, b = -0.001644 fF*mA/V, c = 0.05445 fF | 48, 2.55         | 40, 3.85, 0.58              | 32, 96.3     | 36, 46.9     | yes       |
| eq7.2-wn (calculator) | k = 7.39 fF/um, b = 0.006482 fF*mA/V, c = -0.1418 fF                                                                                                                                  | 48, 2.76         | 40, 2.80, 0.68              | 32, 50.7     | 36, 2.1      | yes       |
| eq7.2-wn-per-swing    | 0.5 V: k = 7.296 fF/um, b = 0.002032 fF*mA/V, c = 0.6627 fF; 0.6 V: k = 7.225 fF/um, b = 0.003851 fF*mA/V, c = 0.2956 fF; 0.7 V: k = 7.04 fF/um, b = 0.002895 fF*mA/V, c = 0.4053 fF  | 48, 0.71         | 40, 1.10, 0.37              | 32, 25.1     | 36, 5.3      | yes       |

## Derived from eq. (7.2) at Vswing = 0.6 V (per-swing fit), checked by ngspice at CL = 10 fF

tau_min = 0.35 a/Vsw (7.3) = 206.9 ps; Iss_opt_PDP = sqrt(b/a) Vsw^1.5 (7.5) = n/a uA; Iss_opt_delay (7.10) = 10.65 uA; target 3 tau_min = 620.7 ps -> Iss (7.7) = 5.286 uA.

| check                                       | Iss (uA) | model / target (ps) | ngspice (ps) | error (%) |
| ------------------------------------------- | -------- | ------------------- | ------------ | --------- |
| Iss_opt_delay (7.10): delay 2 tau_min (7.9) | 10.65    | 413.8               | 410.8        | +0.72     |
| Iss for target 3 tau_min (7.7)              | 5.286    | 620.7               | 624.9        | -0.67     |

## Error histograms, regions L and H (%)

eq7.2-wn in region L (32 points):
```
[0, 10) %     18 ##################
[10, 20) %     7 #######
[20, 30) %     2 ##
[30, 40) %     3 ###
[40, 50) %     0 
[50, 60) %     2 ##
```
eq7.2-wn in region H (36 points):
```
[-3, -2) %     4 ####
[-2, -1) %    12 ############
[-1, 0) %     11 ###########
[0, 1) %       7 #######
[1, 2) %       2 ##
```
eq7.2 in region L (32 points):
```
[0, 10) %        3 ###
[10, 20) %       5 #####
[20, 30) %       4 ####
[30, 40) %       3 ###
[40, 50) %       2 ##
[50, 60) %       3 ###
[60, 70) %       0 
[70, 80) %       0 
[80, 90) %       2 ##
[90, 100) %      0 
[100, 110) %     0 
[110, 120) %     1 #
[120, 130) %     1 #
[130, 140) %     0 
[140, 150) %     1 #
[150, 160) %     2 ##
[160, 170) %     0 
[170, 180) %     2 ##
[180, 190) %     0 
[190, 200) %     0 
[200, 210) %     0 
[210, 220) %     1 #
[220, 230) %     0 
[230, 240) %     0 
[240, 250) %     0 
[250, 260) %     0 
[260, 270) %     0 
[270, 280) %     1 #
[280, 290) %     0 
[290, 300) %     0 
[300, 310) %     1 #
```
eq7.2 in region H (36 points):
```
[0, 10) %      6 ######
[10, 20) %     9 #########
[20, 30) %     6 ######
[30, 40) %     4 ####
[40, 50) %     1 #
[50, 60) %     6 ######
[60, 70) %     0 
[70, 80) %     3 ###
[80, 90) %     1 #
```
