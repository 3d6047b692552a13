# Delay fit: scl_dlatch_p CK->Q at tt_1p20V_25C

Written by `ebcml fit scl_dlatch_p --corner tt_1p20V_25C`. Every number below is an ngspice measurement or a fit to them.
tau is the 50 % differential-crossing delay for a step-like input (book §6.2.2), mean of both edges (CK -> Q). Model: eq. (7.2) of book §7.2, tau = 0.35 Vsw (a/Vsw^2 + b Vsw/Iss^2 + (c+CL)/Iss), fitted by least squares on the relative error (normalised columns) to alternate region-M points; tested on the other M points and on all of L and H. Bound: worst unseen-M error <= 5 %. Between swings: unseen points at the swings halfway between the fitted ones (two Iss in that swing's region M, one in H, loads 10 and 60 fF), where a per-swing form interpolates linearly in Vswing. The calculator (`ebcml predict`) answers from I_LOW to the top of the H grid; its stated bound is its worst over unseen M, H and between swings (2.797 %) plus the spread of that point's error read at the delay decks' steps tau/15 (the fit's), tau/200 (the playback's) and tau/400 (0.063 %; src/defaults.h): 2.86 %.

Grid: Vswing 0.5, 0.6, 0.7 V; CL 0, 5, 15, 40, 120 fF; Iss per swing: 2 in L, 8 in M, 3 in H (195 points, 105 s wall incl. sizing, cache by deck hash).

| Vswing (V) | I_LOW (uA), eq. 7.21 | I_HIGH (uA), eq. 7.16 |
| ---------- | -------------------- | --------------------- |
| 0.5        | 1.86                 | 26.5                  |
| 0.6        | 3.2                  | 29.8                  |
| 0.7        | 7.42                 | 32.5                  |

## Forms and errors (%, |model - ngspice| / ngspice)

| form                  | coefficients                                                                                                                                                                          | fit M (n, worst) | unseen M (n, worst, median) | L (n, worst) | H (n, worst) | between swings (n, worst) | meets 5 % |
| --------------------- | ------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------- | ---------------- | --------------------------- | ------------ | ------------ | ------------------------- | --------- |
| eq7.2                 | a = 412.2 ps*V, b = 0.02206 fF*mA/V, c = -3.025 fF                                                                                                                                    | 60, 17.34        | 50, 13.57, 2.34             | 40, 307.4    | 45, 80.7     | 12, 40.60                 | no        |
| eq7.2-per-swing       | 0.5 V: a = 378.6 ps*V, b = -0.002018 fF*mA/V, c = 1.631 fF; 0.6 V: a = 354.8 ps*V, b = -0.001306 fF*mA/V, c = 0.5609 fF; 0.7 V: a = 333.9 ps*V, b = -0.001589 fF*mA/V, c = 0.04622 fF | 60, 2.57         | 50, 3.84, 0.57              | 40, 96.8     | 45, 46.9     | 12, 20.40                 | yes       |
| eq7.2-wn (calculator) | k = 7.392 fF/um, b = 0.006504 fF*mA/V, c = -0.1471 fF                                                                                                                                 | 60, 2.75         | 50, 2.80, 0.67              | 40, 51.1     | 45, 2.1      | 12, 1.25                  | yes       |
| eq7.2-wn-per-swing    | 0.5 V: k = 7.295 fF/um, b = 0.001999 fF*mA/V, c = 0.6679 fF; 0.6 V: k = 7.229 fF/um, b = 0.003935 fF*mA/V, c = 0.2811 fF; 0.7 V: k = 7.041 fF/um, b = 0.002947 fF*mA/V, c = 0.3975 fF | 60, 1.22         | 50, 1.17, 0.38              | 40, 25.6     | 45, 5.3      | 12, 2.92                  | yes       |

## Derived from eq. (7.2) at Vswing = 0.6 V (per-swing fit), checked by ngspice at CL = 10 fF

tau_min = 0.35 a/Vsw (7.3) = 207 ps; Iss_opt_PDP = sqrt(b/a) Vsw^1.5 (7.5) = n/a uA; Iss_opt_delay (7.10) = 10.64 uA; target 3 tau_min = 620.9 ps -> Iss (7.7) = 5.282 uA, and 5.259 uA as the root of the calculator form (its width sized at each Iss; the plain form's a Iss/Vsw^2 term is what moderate inversion breaks). The target's stated error is the calculator root's.

| check                                       | Iss (uA) | model / target (ps) | ngspice (ps) | error (%) |
| ------------------------------------------- | -------- | ------------------- | ------------ | --------- |
| Iss_opt_delay (7.10): delay 2 tau_min (7.9) | 10.64    | 413.9               | 411          | +0.71     |
| Iss for target 3 tau_min (7.7)              | 5.282    | 620.9               | 625.6        | -0.75     |
| Iss for target 3 tau_min, calculator's root | 5.259    | 620.9               | 627          | -0.97     |

## Error histograms, regions L and H (%)

eq7.2-wn in region L (40 points):
```
[0, 10) %     26 ##########################
[10, 20) %     7 #######
[20, 30) %     2 ##
[30, 40) %     3 ###
[40, 50) %     0 
[50, 60) %     2 ##
```
eq7.2-wn in region H (45 points):
```
[-3, -2) %     5 #####
[-2, -1) %    13 #############
[-1, 0) %     17 #################
[0, 1) %       8 ########
[1, 2) %       2 ##
```
eq7.2 in region L (40 points):
```
[0, 10) %       10 ##########
[10, 20) %       6 ######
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
eq7.2 in region H (45 points):
```
[0, 10) %     10 ##########
[10, 20) %    10 ##########
[20, 30) %     8 ########
[30, 40) %     4 ####
[40, 50) %     2 ##
[50, 60) %     6 ######
[60, 70) %     1 #
[70, 80) %     3 ###
[80, 90) %     1 #
```
