# Delay fit: scl_dff_p CK->Q at tt_1p20V_25C

Written by `ebcml fit scl_dff_p --corner tt_1p20V_25C`. Every number below is an ngspice measurement or a fit to them.
tau is the 50 % differential-crossing delay for a step-like input (book §6.2.2), mean of both edges (CK -> Q). Model: eq. (7.2) of book §7.2, tau = 0.35 Vsw (a/Vsw^2 + b Vsw/Iss^2 + (c+CL)/Iss), fitted by least squares on the relative error (normalised columns) to alternate region-M points; tested on the other M points and on all of L and H. Bound: worst unseen-M error <= 5 %. Between swings: unseen points at the swings halfway between the fitted ones (two Iss in that swing's region M, one in H, loads 10 and 60 fF), where a per-swing form interpolates linearly in Vswing. The calculator (`ebcml predict`) answers from I_LOW to the top of the H grid; its stated bound is its worst over unseen M, H and between swings (2.852 %) plus the spread of that point's error read at the delay decks' steps tau/15 (the fit's), tau/200 (the playback's) and tau/400 (0.079 %; src/defaults.h): 2.93 %.

Grid: Vswing 0.5, 0.6, 0.7 V; CL 0, 5, 15, 40, 120 fF; Iss per swing: 2 in L, 8 in M, 3 in H (195 points, 250 s wall incl. sizing, cache by deck hash).

| Vswing (V) | I_LOW (uA), eq. 7.21 | I_HIGH (uA), eq. 7.16 |
| ---------- | -------------------- | --------------------- |
| 0.5        | 1.86                 | 26.5                  |
| 0.6        | 3.2                  | 29.8                  |
| 0.7        | 7.42                 | 32.5                  |

## Forms and errors (%, |model - ngspice| / ngspice)

| form                  | coefficients                                                                                                                                                                         | fit M (n, worst) | unseen M (n, worst, median) | L (n, worst) | H (n, worst) | between swings (n, worst) | meets 5 % |
| --------------------- | ------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------ | ---------------- | --------------------------- | ------------ | ------------ | ------------------------- | --------- |
| eq7.2                 | a = 417.6 ps*V, b = 0.02248 fF*mA/V, c = -3.088 fF                                                                                                                                   | 60, 17.92        | 50, 14.19, 2.44             | 40, 315.6    | 45, 80.1     | 12, 40.35                 | no        |
| eq7.2-per-swing       | 0.5 V: a = 384.7 ps*V, b = -0.002137 fF*mA/V, c = 1.652 fF; 0.6 V: a = 358.1 ps*V, b = -0.001651 fF*mA/V, c = 0.622 fF; 0.7 V: a = 334.9 ps*V, b = -0.002352 fF*mA/V, c = 0.1583 fF  | 60, 2.94         | 50, 3.44, 0.79              | 40, 98.6     | 45, 45.0     | 12, 19.47                 | yes       |
| eq7.2-wn (calculator) | k = 7.495 fF/um, b = 0.006765 fF*mA/V, c = -0.1819 fF                                                                                                                                | 60, 2.91         | 50, 2.85, 0.67              | 40, 56.3     | 45, 2.7      | 12, 1.42                  | yes       |
| eq7.2-wn-per-swing    | 0.5 V: k = 7.411 fF/um, b = 0.001946 fF*mA/V, c = 0.674 fF; 0.6 V: k = 7.296 fF/um, b = 0.003647 fF*mA/V, c = 0.3382 fF; 0.7 V: k = 7.062 fF/um, b = 0.002196 fF*mA/V, c = 0.5108 fF | 60, 1.26         | 50, 1.22, 0.25              | 40, 26.2     | 45, 6.5      | 12, 3.68                  | yes       |

## Derived from eq. (7.2) at Vswing = 0.6 V (per-swing fit), checked by ngspice at CL = 10 fF

tau_min = 0.35 a/Vsw (7.3) = 208.9 ps; Iss_opt_PDP = sqrt(b/a) Vsw^1.5 (7.5) = n/a uA; Iss_opt_delay (7.10) = 10.59 uA; target 3 tau_min = 626.6 ps -> Iss (7.7) = 5.245 uA, and 5.207 uA as the root of the calculator form (its width sized at each Iss; the plain form's a Iss/Vsw^2 term is what moderate inversion breaks). The target's stated error is the calculator root's.

| check                                       | Iss (uA) | model / target (ps) | ngspice (ps) | error (%) |
| ------------------------------------------- | -------- | ------------------- | ------------ | --------- |
| Iss_opt_delay (7.10): delay 2 tau_min (7.9) | 10.59    | 417.7               | 412.8        | +1.19     |
| Iss for target 3 tau_min (7.7)              | 5.245    | 626.6               | 627.7        | -0.18     |
| Iss for target 3 tau_min, calculator's root | 5.207    | 626.6               | 629.4        | -0.45     |

## Error histograms, regions L and H (%)

eq7.2-wn in region L (40 points):
```
[0, 10) %     26 ##########################
[10, 20) %     7 #######
[20, 30) %     2 ##
[30, 40) %     2 ##
[40, 50) %     1 #
[50, 60) %     2 ##
```
eq7.2-wn in region H (45 points):
```
[-3, -2) %     9 #########
[-2, -1) %     9 #########
[-1, 0) %     12 ############
[0, 1) %      12 ############
[1, 2) %       3 ###
```
eq7.2 in region L (40 points):
```
[0, 10) %       10 ##########
[10, 20) %       6 ######
[20, 30) %       4 ####
[30, 40) %       2 ##
[40, 50) %       3 ###
[50, 60) %       1 #
[60, 70) %       2 ##
[70, 80) %       0 
[80, 90) %       2 ##
[90, 100) %      0 
[100, 110) %     0 
[110, 120) %     0 
[120, 130) %     2 ##
[130, 140) %     0 
[140, 150) %     1 #
[150, 160) %     1 #
[160, 170) %     1 #
[170, 180) %     1 #
[180, 190) %     1 #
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
[300, 310) %     0 
[310, 320) %     1 #
```
eq7.2 in region H (45 points):
```
[0, 10) %     10 ##########
[10, 20) %     9 #########
[20, 30) %     9 #########
[30, 40) %     4 ####
[40, 50) %     2 ##
[50, 60) %     6 ######
[60, 70) %     1 #
[70, 80) %     3 ###
[80, 90) %     1 #
```
