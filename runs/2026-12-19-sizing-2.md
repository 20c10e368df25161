# Schematic sizing of charge_pump, run 2026-12-19-sizing-2

Command: `python blocks/size_pump.py --trials 60 --seed 1 --samples 40 --workers 8`. Optuna TPE with seed 1, 60 trials, the first of them the sizes file as it stood. Every trial ran the benches updn, ripple, supply and charge at the seven corners of the specification and operating at typical, on the schematic netlist with the bench's IBIAS source. Trial 56 had the largest least margin and was written to the sizes file.

| trial | least margin | row | corner | nmos.unit_w | nmos.unit_l | pmos.unit_w | pmos.unit_l | nmos.cascode.finger_w | nmos.cascode.l | bias.MNB.l | bias.MPQ.l | decap.IBIAS | decap.PBIAS |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | -3.378 | gain_error | fast_hot | 5 | 11 | 6.5 | 5 | 1 | 0.5 | 24 | 26 | 2 | 14 |
| 1 | -38.037 | charge_up | slow_hot | 3 | 13 | 2 | 5 | 0.5 | 0.3 | 9 | 13 | 8 | 10 |
| 2 | -48.561 | charge_up | slow_hot | 3 | 12 | 3.5 | 11 | 0.5 | 0.8 | 15 | 19 | 4 | 4 |
| 3 | -14.264 | charge_up | slow_hot | 5 | 16 | 4.5 | 9 | 3 | 1 | 6 | 5 | 4 | 16 |
| 4 | -41.854 | charge_up | slow_hot | 1.5 | 8 | 10 | 7 | 2.5 | 0.5 | 22 | 26 | 2 | 14 |
| 5 | -3.786 | charge_up | slow_hot | 6 | 13 | 4 | 10 | 0.5 | 0.6 | 28 | 11 | 6 | 4 |
| 6 | -144.824 | charge_up | slow_hot | 1 | 12 | 3.5 | 4 | 1.5 | 0.3 | 19 | 7 | 10 | 12 |
| 7 | -42.187 | charge_up | slow_hot | 1.5 | 8 | 7.5 | 6 | 0.5 | 0.7 | 21 | 17 | 16 | 10 |
| 8 | -4.626 | gain_error | fast_hot | 5.5 | 4 | 3 | 10 | 1.5 | 0.4 | 29 | 13 | 14 | 12 |
| 9 | -1.478 | gain_error | fast_hot | 5.5 | 11 | 8 | 5 | 1 | 1 | 15 | 30 | 12 | 10 |
| 10 | -3.083 | gain_error | fast_hot | 6 | 14 | 7 | 5 | 1.5 | 0.6 | 23 | 18 | 10 | 12 |
| 11 | -2.064 | gain_error | fast_hot | 5.5 | 15 | 8 | 2 | 1 | 0.7 | 17 | 16 | 14 | 10 |
| 12 | -2.828 | gain_error | fast_hot | 5 | 12 | 9 | 2 | 1 | 0.6 | 21 | 11 | 14 | 12 |
| 13 | -1.642 | gain_error | fast_hot | 5 | 13 | 6.5 | 2 | 0.5 | 0.5 | 15 | 26 | 14 | 14 |
| 14 | -1.073 | gain_error | fast_hot | 4.5 | 12 | 6.5 | 3 | 0.5 | 0.9 | 12 | 29 | 14 | 16 |
| 15 | -4.320 | charge_up | slow_hot | 4.5 | 13 | 7 | 6 | 0.5 | 0.8 | 5 | 24 | 16 | 14 |
| 16 | -1.013 | gain_error | fast_hot | 6 | 10 | 9 | 4 | 1.5 | 1 | 12 | 26 | 16 | 14 |
| 17 | -1.447 | gain_error | fast_hot | 5 | 10 | 7.5 | 3 | 2.5 | 1 | 12 | 20 | 16 | 14 |
| 18 | -3.523 | gain_error | fast_cold | 4 | 10 | 8 | 3 | 0.5 | 0.9 | 4 | 25 | 12 | 12 |
| 19 | -1.139 | gain_error | fast_hot | 4.5 | 13 | 5.5 | 3 | 1.5 | 0.9 | 11 | 28 | 16 | 16 |
| 20 | -1.779 | gain_error | fast_hot | 4 | 8 | 10 | 3 | 1.5 | 1 | 13 | 30 | 16 | 16 |
| 21 | -1.766 | gain_error | fast_hot | 5.5 | 12 | 5 | 6 | 2 | 0.9 | 15 | 26 | 14 | 16 |
| 22 | -1.419 | gain_error | fast_hot | 3.5 | 13 | 4.5 | 2 | 2 | 0.8 | 10 | 29 | 16 | 14 |
| 23 | -2.165 | gain_error | slow_n_fast_p | 6 | 10 | 4 | 5 | 1.5 | 1 | 5 | 27 | 16 | 14 |
| 24 | -1.148 | gain_error | fast_hot | 5 | 13 | 6.5 | 2 | 1 | 1 | 11 | 30 | 16 | 16 |
| 25 | -0.708 | gain_error | fast_hot | 4 | 10 | 3.5 | 3 | 1 | 0.9 | 10 | 29 | 14 | 12 |
| 26 | -1.706 | gain_error | fast_hot | 4 | 12 | 6.5 | 3 | 0.5 | 1 | 15 | 25 | 16 | 12 |
| 27 | -2.294 | gain_error | fast_hot | 5.5 | 10 | 4 | 2 | 0.5 | 1 | 9 | 27 | 12 | 16 |
| 28 | -0.572 | gain_error | fast_hot | 5 | 10 | 2.5 | 3 | 1 | 1 | 10 | 29 | 12 | 8 |
| 29 | -0.526 | gain_error | fast_hot | 4.5 | 9 | 3 | 4 | 2 | 0.9 | 9 | 29 | 14 | 10 |
| 30 | -0.987 | gain_error | fast_hot | 4.5 | 11 | 2.5 | 3 | 1 | 0.9 | 12 | 29 | 8 | 10 |
| 31 | -1.207 | gain_error | slow_cold | 5 | 9 | 4.5 | 4 | 0.5 | 0.9 | 11 | 29 | 12 | 10 |
| 32 | -0.432 | gain_error | fast_hot | 4 | 10 | 2 | 2 | 1 | 0.8 | 8 | 30 | 12 | 12 |
| 33 | -0.728 | gain_error | fast_hot | 5.5 | 9 | 2.5 | 3 | 1.5 | 1 | 11 | 23 | 12 | 10 |
| 34 | -1.353 | gain_error | fast_hot | 4 | 9 | 3 | 3 | 1 | 1 | 5 | 30 | 12 | 8 |
| 35 | -0.581 | gain_error | slow_cold | 3.5 | 9 | 3.5 | 3 | 0.5 | 0.7 | 8 | 29 | 12 | 12 |
| 36 | -1.739 | charge_up | slow_hot | 4 | 12 | 3 | 3 | 1 | 0.7 | 4 | 25 | 10 | 12 |
| 37 | -0.423 | gain_error | fast_hot | 5 | 10 | 2.5 | 5 | 1 | 1 | 10 | 27 | 12 | 8 |
| 38 | -0.513 | gain_error | fast_hot | 4.5 | 7 | 2 | 4 | 1.5 | 0.9 | 7 | 29 | 12 | 8 |
| 39 | -1.249 | gain_error | fast_hot | 4.5 | 7 | 2.5 | 4 | 2 | 0.8 | 12 | 30 | 14 | 10 |
| 40 | -0.935 | gain_error | fast_hot | 5.5 | 7 | 2.5 | 6 | 1.5 | 1 | 8 | 26 | 12 | 10 |
| 41 | -1.016 | gain_error | slow_n_fast_p | 4.5 | 8 | 2 | 2 | 1 | 0.9 | 7 | 28 | 10 | 14 |
| 42 | -1.339 | gain_error | fast_hot | 5.5 | 9 | 2.5 | 4 | 1 | 1 | 15 | 30 | 12 | 6 |
| 43 | -0.454 | gain_error | slow_cold | 4.5 | 10 | 2 | 3 | 1 | 0.9 | 7 | 28 | 8 | 8 |
| 44 | -0.868 | gain_error | fast_hot | 4 | 6 | 2.5 | 5 | 1.5 | 1 | 6 | 29 | 14 | 8 |
| 45 | -1.145 | gain_error | slow_n_fast_p | 5.5 | 11 | 2.5 | 4 | 1 | 1 | 7 | 24 | 10 | 8 |
| 46 | -0.754 | gain_error | fast_hot | 4 | 9 | 3 | 5 | 2 | 0.9 | 10 | 26 | 14 | 8 |
| 47 | -0.731 | gain_error | fast_hot | 4 | 11 | 2 | 2 | 1 | 0.9 | 10 | 26 | 16 | 12 |
| 48 | -1.040 | gain_error | fast_hot | 6 | 11 | 3.5 | 5 | 1.5 | 1 | 13 | 30 | 12 | 8 |
| 49 | -1.269 | gain_error | fast_hot | 3.5 | 7 | 2 | 4 | 1.5 | 1 | 4 | 24 | 12 | 8 |
| 50 | -1.376 | gain_error | fast_hot | 5 | 10 | 3 | 5 | 1.5 | 1 | 14 | 25 | 14 | 8 |
| 51 | -0.840 | gain_error | fast_hot | 5.5 | 9 | 3 | 4 | 1 | 1 | 12 | 28 | 14 | 6 |
| 52 | -0.436 | gain_error | fast_hot | 4.5 | 11 | 2 | 2 | 1.5 | 1 | 8 | 30 | 12 | 8 |
| 53 | -0.517 | gain_error | fast_hot | 5 | 7 | 2 | 5 | 1.5 | 0.8 | 9 | 26 | 12 | 8 |
| 54 | -0.330 | gain_error | fast_hot | 4.5 | 13 | 2 | 2 | 1.5 | 1 | 5 | 28 | 10 | 8 |
| 55 | -1.686 | gain_error | fast_hot | 4.5 | 9 | 2 | 3 | 0.5 | 1 | 8 | 29 | 8 | 10 |
| 56 | -0.307 | random_3sigma | typical | 4.5 | 10 | 2 | 2 | 2 | 1 | 6 | 27 | 12 | 8 |
| 57 | -0.657 | gain_error | slow_cold | 4.5 | 12 | 3 | 2 | 1 | 1 | 6 | 26 | 12 | 10 |
| 58 | -1.497 | gain_error | slow_n_fast_p | 4.5 | 14 | 2.5 | 2 | 1 | 0.9 | 4 | 28 | 8 | 10 |
| 59 | -0.899 | charge_up | slow_hot | 4.5 | 12 | 2 | 4 | 2 | 1 | 10 | 29 | 10 | 8 |

## Margins of trial 56

Margins are normalised to each limit: (limit - value) / limit for a maximum, and the distance to the nearer end over half the range for pump_current and gain_error. gain_error holds the pump's current at the nominal IBIAS within half a trim code (1.1 %) of 10 uA, so that the pump spends little of the trim range. The charge rows hold the plan's 9 fC a pulse and side, random_3sigma the 2 % sizing target (a Pelgrom estimate from the kit's coefficients and gm/I at typical), and area an estimate against the 30,000 um2 row.

| row | corner | value | margin |
|---|---|---|---|
| updn_mismatch | typical | 0.6172 | 0.794 |
| pump_current | typical | 9.96 | 0.800 |
| ripple | typical | 0.1204 | 0.940 |
| supply_current | typical | 20.76 | 0.481 |
| gain_error | typical | 0.697 | 0.366 |
| charge_up | typical | -0.7514 | 0.917 |
| charge_dn | typical | 0.04275 | 0.995 |
| updn_mismatch | slow_cold | 0.8796 | 0.707 |
| pump_current | slow_cold | 9.98 | 0.900 |
| ripple | slow_cold | 0.08963 | 0.955 |
| supply_current | slow_cold | 20.23 | 0.494 |
| gain_error | slow_cold | 0.892 | 0.189 |
| charge_up | slow_cold | -0.9101 | 0.899 |
| charge_dn | slow_cold | 0.1054 | 0.988 |
| updn_mismatch | slow_hot | 1.165 | 0.612 |
| pump_current | slow_hot | 9.959 | 0.794 |
| ripple | slow_hot | 0.1468 | 0.927 |
| supply_current | slow_hot | 20.49 | 0.488 |
| gain_error | slow_hot | 0.681 | 0.381 |
| charge_up | slow_hot | 0.5426 | 0.940 |
| charge_dn | slow_hot | -0.008344 | 0.999 |
| updn_mismatch | fast_cold | 0.6844 | 0.772 |
| pump_current | fast_cold | 9.96 | 0.800 |
| ripple | fast_cold | 0.06791 | 0.966 |
| supply_current | fast_cold | 21.1 | 0.472 |
| gain_error | fast_cold | 0.699 | 0.365 |
| charge_up | fast_cold | -0.76 | 0.916 |
| charge_dn | fast_cold | -0.08116 | 0.991 |
| updn_mismatch | fast_hot | 1.167 | 0.611 |
| pump_current | fast_hot | 10.03 | 0.873 |
| ripple | fast_hot | 0.155 | 0.923 |
| supply_current | fast_hot | 21.49 | 0.463 |
| gain_error | fast_hot | 1.361 | -0.237 |
| charge_up | fast_hot | -0.4757 | 0.947 |
| charge_dn | fast_hot | -0.1006 | 0.989 |
| updn_mismatch | slow_n_fast_p | 0.7921 | 0.736 |
| pump_current | slow_n_fast_p | 9.976 | 0.879 |
| ripple | slow_n_fast_p | 0.09782 | 0.951 |
| supply_current | slow_n_fast_p | 20.46 | 0.489 |
| gain_error | slow_n_fast_p | 0.852 | 0.225 |
| charge_up | slow_n_fast_p | -0.8654 | 0.904 |
| charge_dn | slow_n_fast_p | 0.08343 | 0.991 |
| updn_mismatch | fast_n_slow_p | 0.805 | 0.732 |
| pump_current | fast_n_slow_p | 9.959 | 0.796 |
| ripple | fast_n_slow_p | 0.09145 | 0.954 |
| supply_current | fast_n_slow_p | 20.7 | 0.482 |
| gain_error | fast_n_slow_p | 0.688 | 0.375 |
| charge_up | fast_n_slow_p | -0.8168 | 0.909 |
| charge_dn | fast_n_slow_p | 0.005404 | 0.999 |
| random_3sigma | typical | 2.613 | -0.307 |
| area | - | 1.802e+04 | 0.399 |

## Monte Carlo at typical, trial 56

40 samples of local mismatch (the kit's mismatch sections, seeds 1 to 40), each trimmed by the bench's own code search, updn bench on the schematic.

| VCTRL (V) | mean (%) | sigma (%) | larger of abs(mean -/+ 3 sigma) (%) |
|---|---|---|---|
| 0.4 | 0.634 | 0.953 | 3.492 |
| 0.6 | 0.215 | 0.948 | 3.060 |
| 0.8 | -0.447 | 0.955 | 3.310 |

## Outcome

These sizes were not kept. No trial met gain_error, and the least margin let the search trade the random row against it: trial 56 bought 1.36 % of gain error with PMOS units of 2 by 2 um, and its Monte Carlo 3 sigma of 3.49 % at 0.4 V is far over the 2 % that we size for. The sizes file went back to those of run 2026-12-19-sizing, and run 2026-12-19-sizing-3 ranks trials by the other rows first and refuses PMOS units under 16 um2.
