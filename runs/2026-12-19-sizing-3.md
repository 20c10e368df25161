# Schematic sizing of charge_pump, run 2026-12-19-sizing-3

Command: `python blocks/size_pump.py --trials 60 --seed 1 --samples 40 --workers 8`. Optuna TPE with seed 1, 60 trials, the first of them the sizes file as it stood. Units under 12 um2 (NMOS) or 16 um2 (PMOS) were refused unsimulated. Every trial ran the benches updn, ripple, supply and charge at the seven corners of the specification and operating at typical, on the schematic netlist with the bench's IBIAS source. Trials rank by their least margin over every row but gain_error; once all of those pass, by the least over every row. Trial 37 ranked first and was written to the sizes file.

| trial | least margin | row | corner | nmos.unit_w | nmos.unit_l | pmos.unit_w | pmos.unit_l | nmos.cascode.finger_w | nmos.cascode.l | bias.MNB.l | bias.MPQ.l | decap.IBIAS | decap.PBIAS |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | -3.378 | gain_error | fast_hot | 5 | 11 | 6.5 | 5 | 1 | 0.5 | 24 | 26 | 2 | 14 |
| 1 | refused | pmos unit of 10 um2 | | 3 | 13 | 2 | 5 | 0.5 | 0.3 | 9 | 13 | 8 | 10 |
| 2 | -48.561 | charge_up | slow_hot | 3 | 12 | 3.5 | 11 | 0.5 | 0.8 | 15 | 19 | 4 | 4 |
| 3 | -14.264 | charge_up | slow_hot | 5 | 16 | 4.5 | 9 | 3 | 1 | 6 | 5 | 4 | 16 |
| 4 | -41.854 | charge_up | slow_hot | 1.5 | 8 | 10 | 7 | 2.5 | 0.5 | 22 | 26 | 2 | 14 |
| 5 | -3.786 | charge_up | slow_hot | 6 | 13 | 4 | 10 | 0.5 | 0.6 | 28 | 11 | 6 | 4 |
| 6 | refused | pmos unit of 14 um2 | | 1 | 12 | 3.5 | 4 | 1.5 | 0.3 | 19 | 7 | 10 | 12 |
| 7 | -42.187 | charge_up | slow_hot | 1.5 | 8 | 7.5 | 6 | 0.5 | 0.7 | 21 | 17 | 16 | 10 |
| 8 | -4.626 | gain_error | fast_hot | 5.5 | 4 | 3 | 10 | 1.5 | 0.4 | 29 | 13 | 14 | 12 |
| 9 | -1.478 | gain_error | fast_hot | 5.5 | 11 | 8 | 5 | 1 | 1 | 15 | 30 | 12 | 10 |
| 10 | refused | pmos unit of 9 um2 | | 5 | 11 | 4.5 | 2 | 0.5 | 0.3 | 27 | 13 | 2 | 16 |
| 11 | -3.641 | gain_error | fast_hot | 5 | 15 | 6.5 | 5 | 1 | 0.4 | 27 | 24 | 12 | 10 |
| 12 | -1.815 | gain_error | fast_hot | 5.5 | 9 | 7.5 | 5 | 0.5 | 1 | 18 | 22 | 4 | 14 |
| 13 | -3.115 | gain_error | fast_hot | 4 | 11 | 6.5 | 4 | 1 | 0.8 | 21 | 21 | 2 | 14 |
| 14 | -3.694 | gain_error | fast_hot | 4.5 | 14 | 5.5 | 4 | 1.5 | 0.5 | 24 | 29 | 4 | 16 |
| 15 | refused | pmos unit of 15 um2 | | 6 | 11 | 7.5 | 2 | 0.5 | 0.6 | 26 | 30 | 8 | 12 |
| 16 | -2.610 | gain_error | fast_hot | 5 | 13 | 7 | 4 | 1 | 0.6 | 20 | 20 | 4 | 10 |
| 17 | -3.881 | gain_error | fast_hot | 5 | 11 | 5.5 | 7 | 1 | 0.4 | 28 | 23 | 2 | 10 |
| 18 | -2.020 | gain_error | fast_hot | 5.5 | 14 | 5.5 | 5 | 1 | 0.6 | 18 | 23 | 6 | 12 |
| 19 | -4.605 | gain_error | fast_hot | 4.5 | 8 | 7 | 5 | 1 | 0.7 | 29 | 22 | 4 | 12 |
| 20 | -3.756 | gain_error | fast_hot | 6 | 11 | 7.5 | 9 | 1.5 | 0.4 | 27 | 27 | 4 | 14 |
| 21 | -4.280 | gain_error | fast_hot | 6 | 10 | 7 | 11 | 2 | 0.5 | 28 | 26 | 4 | 14 |
| 22 | -2.117 | gain_error | fast_hot | 6 | 11 | 6 | 8 | 1 | 0.3 | 21 | 28 | 4 | 12 |
| 23 | -1.957 | gain_error | fast_hot | 6 | 9 | 6 | 10 | 1.5 | 0.4 | 18 | 28 | 6 | 14 |
| 24 | -3.800 | gain_error | fast_hot | 5.5 | 12 | 5 | 9 | 2 | 0.3 | 27 | 27 | 6 | 16 |
| 25 | -3.819 | gain_error | fast_hot | 6 | 14 | 7.5 | 9 | 2 | 0.4 | 27 | 27 | 8 | 12 |
| 26 | -2.008 | gain_error | fast_hot | 6 | 9 | 5.5 | 7 | 1.5 | 0.4 | 18 | 28 | 4 | 10 |
| 27 | -5.034 | charge_up | slow_hot | 5 | 10 | 8 | 12 | 1.5 | 0.5 | 26 | 24 | 2 | 16 |
| 28 | -9.659 | charge_up | slow_hot | 5 | 13 | 6 | 11 | 1 | 0.3 | 29 | 26 | 4 | 16 |
| 29 | -8.470 | charge_up | slow_hot | 5.5 | 12 | 5.5 | 12 | 1 | 0.3 | 29 | 27 | 4 | 12 |
| 30 | -3.411 | charge_up | slow_hot | 6 | 12 | 8 | 12 | 1 | 0.3 | 22 | 23 | 6 | 12 |
| 31 | -3.996 | gain_error | fast_hot | 5.5 | 9 | 6.5 | 8 | 1.5 | 0.4 | 27 | 26 | 8 | 14 |
| 32 | -4.310 | gain_error | fast_hot | 6 | 11 | 7.5 | 8 | 1.5 | 0.4 | 30 | 30 | 2 | 14 |
| 33 | -4.595 | gain_error | fast_hot | 6 | 12 | 8 | 7 | 2 | 0.6 | 30 | 27 | 4 | 14 |
| 34 | -3.474 | gain_error | fast_hot | 5.5 | 11 | 8.5 | 7 | 1 | 0.3 | 27 | 28 | 2 | 14 |
| 35 | -2.811 | gain_error | fast_hot | 6 | 12 | 10 | 10 | 0.5 | 0.3 | 27 | 27 | 2 | 16 |
| 36 | -1.874 | gain_error | fast_hot | 5.5 | 13 | 8 | 8 | 1 | 0.4 | 18 | 25 | 2 | 14 |
| 37 | -1.295 | gain_error | fast_hot | 6 | 11 | 5 | 8 | 1.5 | 0.4 | 15 | 20 | 4 | 12 |
| 38 | -3.083 | gain_error | fast_hot | 5.5 | 12 | 8.5 | 10 | 1 | 0.5 | 24 | 26 | 4 | 14 |
| 39 | -2.966 | gain_error | fast_hot | 5.5 | 9 | 9 | 4 | 0.5 | 0.3 | 26 | 27 | 2 | 16 |
| 40 | -1.783 | charge_up | slow_hot | 5 | 11 | 7.5 | 9 | 1 | 0.3 | 16 | 25 | 4 | 14 |
| 41 | -1.995 | gain_error | fast_hot | 5.5 | 9 | 5 | 8 | 1 | 0.3 | 20 | 27 | 6 | 14 |
| 42 | -4.733 | gain_error | fast_hot | 5 | 9 | 7.5 | 8 | 1.5 | 0.4 | 30 | 30 | 4 | 14 |
| 43 | -3.724 | gain_error | fast_hot | 5.5 | 14 | 6 | 8 | 1.5 | 0.3 | 28 | 29 | 4 | 16 |
| 44 | -4.744 | gain_error | fast_hot | 5 | 12 | 9 | 8 | 2 | 0.6 | 30 | 28 | 2 | 14 |
| 45 | -3.973 | gain_error | fast_hot | 6 | 11 | 7 | 6 | 1 | 0.5 | 29 | 30 | 2 | 16 |
| 46 | -2.757 | gain_error | fast_hot | 6 | 11 | 6.5 | 7 | 1 | 0.4 | 23 | 29 | 2 | 16 |
| 47 | -4.411 | gain_error | fast_hot | 5 | 12 | 8 | 6 | 1.5 | 0.4 | 29 | 30 | 2 | 14 |
| 48 | -2.970 | gain_error | fast_hot | 5 | 11 | 5 | 8 | 1 | 0.3 | 24 | 30 | 4 | 14 |
| 49 | -2.977 | gain_error | fast_hot | 6 | 11 | 7.5 | 7 | 0.5 | 0.5 | 26 | 27 | 4 | 14 |
| 50 | -3.400 | gain_error | fast_hot | 5.5 | 11 | 7.5 | 6 | 1 | 0.5 | 25 | 27 | 4 | 14 |
| 51 | -2.112 | gain_error | fast_hot | 6 | 10 | 6 | 8 | 0.5 | 0.4 | 22 | 29 | 2 | 14 |
| 52 | -1.567 | gain_error | slow_cold | 6 | 8 | 5.5 | 9 | 0.5 | 0.4 | 18 | 28 | 2 | 14 |
| 53 | -2.640 | gain_error | fast_hot | 6 | 11 | 5 | 9 | 1 | 0.3 | 24 | 26 | 2 | 14 |
| 54 | -2.854 | gain_error | fast_hot | 6 | 9 | 7 | 7 | 1 | 0.5 | 23 | 27 | 2 | 16 |
| 55 | -3.290 | gain_error | fast_hot | 5.5 | 12 | 9 | 6 | 0.5 | 0.4 | 27 | 28 | 4 | 14 |
| 56 | -1.689 | gain_error | fast_hot | 5.5 | 12 | 5.5 | 8 | 0.5 | 0.4 | 19 | 29 | 4 | 14 |
| 57 | -2.424 | gain_error | fast_hot | 6 | 11 | 6 | 9 | 0.5 | 0.3 | 25 | 30 | 2 | 14 |
| 58 | -2.739 | gain_error | fast_hot | 6 | 11 | 6 | 9 | 0.5 | 0.5 | 25 | 30 | 2 | 12 |
| 59 | -2.140 | gain_error | fast_hot | 6 | 9 | 6 | 7 | 1 | 0.4 | 20 | 29 | 2 | 12 |

## Margins of trial 37

Margins are normalised to each limit: (limit - value) / limit for a maximum, and the distance to the nearer end over half the range for pump_current and gain_error. gain_error holds the pump's current at the nominal IBIAS within half a trim code (1.1 %) of 10 uA, so that the pump spends little of the trim range. The charge rows hold the plan's 9 fC a pulse and side, random_3sigma a Pelgrom estimate from the kit's coefficients and gm/I at typical against 1.5 % (the 2 % aim less a systematic mean of about 0.5 %), and area an estimate against the 30,000 um2 row.

| row | corner | value | margin |
|---|---|---|---|
| updn_mismatch | typical | 0.4248 | 0.858 |
| pump_current | typical | 9.951 | 0.754 |
| ripple | typical | 0.02532 | 0.987 |
| supply_current | typical | 19.91 | 0.502 |
| gain_error | typical | 0.609 | 0.446 |
| charge_up | typical | -0.5179 | 0.942 |
| charge_dn | typical | -0.2931 | 0.967 |
| updn_mismatch | slow_cold | 0.6997 | 0.767 |
| pump_current | slow_cold | 9.961 | 0.807 |
| ripple | slow_cold | 0.08291 | 0.959 |
| supply_current | slow_cold | 19.37 | 0.516 |
| gain_error | slow_cold | 0.698 | 0.365 |
| charge_up | slow_cold | -1.28 | 0.858 |
| charge_dn | slow_cold | -0.33 | 0.963 |
| updn_mismatch | slow_hot | 0.7429 | 0.752 |
| pump_current | slow_hot | 9.953 | 0.766 |
| ripple | slow_hot | 0.1181 | 0.941 |
| supply_current | slow_hot | 19.69 | 0.508 |
| gain_error | slow_hot | 0.634 | 0.424 |
| charge_up | slow_hot | 7.663 | 0.149 |
| charge_dn | slow_hot | -0.4039 | 0.955 |
| updn_mismatch | fast_cold | 0.5388 | 0.820 |
| pump_current | fast_cold | 9.952 | 0.760 |
| ripple | fast_cold | 0.04477 | 0.978 |
| supply_current | fast_cold | 20.21 | 0.495 |
| gain_error | fast_cold | 0.622 | 0.435 |
| charge_up | fast_cold | -0.9425 | 0.895 |
| charge_dn | fast_cold | -0.3937 | 0.956 |
| updn_mismatch | fast_hot | 0.614 | 0.795 |
| pump_current | fast_hot | 9.914 | 0.570 |
| ripple | fast_hot | 0.4423 | 0.779 |
| supply_current | fast_hot | 20.4 | 0.490 |
| gain_error | fast_hot | 2.525 | -1.295 |
| charge_up | fast_hot | 3.392 | 0.623 |
| charge_dn | fast_hot | -0.4819 | 0.946 |
| updn_mismatch | slow_n_fast_p | 0.447 | 0.851 |
| pump_current | slow_n_fast_p | 9.947 | 0.737 |
| ripple | slow_n_fast_p | 0.07628 | 0.962 |
| supply_current | slow_n_fast_p | 19.56 | 0.511 |
| gain_error | slow_n_fast_p | 0.568 | 0.484 |
| charge_up | slow_n_fast_p | -1.169 | 0.870 |
| charge_dn | slow_n_fast_p | -0.3109 | 0.965 |
| updn_mismatch | fast_n_slow_p | 0.3986 | 0.867 |
| pump_current | fast_n_slow_p | 9.938 | 0.690 |
| ripple | fast_n_slow_p | 0.08105 | 0.959 |
| supply_current | fast_n_slow_p | 19.83 | 0.504 |
| gain_error | fast_n_slow_p | 0.48 | 0.564 |
| charge_up | fast_n_slow_p | -1.184 | 0.868 |
| charge_dn | fast_n_slow_p | -0.3603 | 0.960 |
| random_3sigma | typical | 1.364 | 0.091 |
| area | - | 2.576e+04 | 0.141 |

## Monte Carlo at typical, trial 37

40 samples of local mismatch (the kit's mismatch sections, seeds 1 to 40), each trimmed by the bench's own code search, updn bench on the schematic.

| VCTRL (V) | mean (%) | sigma (%) | larger of abs(mean -/+ 3 sigma) (%) |
|---|---|---|---|
| 0.4 | 0.469 | 0.487 | 1.929 |
| 0.6 | 0.109 | 0.486 | 1.567 |
| 0.8 | -0.205 | 0.486 | 1.662 |
