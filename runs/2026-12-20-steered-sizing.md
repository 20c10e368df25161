# Schematic sizing of charge_pump, run 2026-12-20-steered-sizing

Command: `python blocks/size_pump.py --trials 8 --seed 1 --samples 40 --workers 6`. Optuna TPE with seed 1, 8 trials, the first of them the sizes file as it stood. Units under 12 um2 (NMOS) or 16 um2 (PMOS) were refused unsimulated. Every trial ran the benches acquisition, charge, pulse, ripple, supply, updn at the seven corners of the specification and operating at typical, on the schematic netlist with the bench's IBIAS source. Trials rank by their least margin over every row but gain_error, park_error; once all of those pass, by the least over every row but park_error, which is reported and ranks nothing. Trial 4 ranked first and was written to the sizes file.

| trial | least margin | row | corner | steer.nmos_finger_w | steer.pmos_finger_w | nmos.cascode.finger_w | pmos.cascode.finger_w |
|---|---|---|---|---|---|---|---|
| 0 | -1.707 | park_error | slow_hot | 1 | 1 | 1.5 | 2 |
| 1 | -1.632 | park_error | slow_hot | 1 | 1.75 | 0.5 | 1.5 |
| 2 | -1.684 | park_error | slow_hot | 0.75 | 0.5 | 1 | 1.5 |
| 3 | -1.708 | park_error | slow_hot | 1 | 1.25 | 1.5 | 2.5 |
| 4 | -1.627 | park_error | slow_hot | 0.75 | 2 | 0.5 | 2.5 |
| 5 | -1.631 | park_error | slow_hot | 1 | 1.25 | 0.5 | 1 |
| 6 | -1.699 | park_error | slow_hot | 1.75 | 2 | 1 | 2.5 |
| 7 | -1.647 | park_error | slow_hot | 2 | 2 | 0.5 | 1 |

## Margins of trial 4

Margins are normalised to each limit: (limit - value) / limit for a maximum, and the distance to the nearer end over half the range for pump_current and gain_error. gain_error holds the pump's current at the nominal IBIAS within half a trim code (1.1 %) of 10 uA, so that the pump spends little of the trim range. The charge rows hold the plan's 9 fC a pulse and side and equal_width the net charge at equal widths to the same 9 fC. For the steered pump, supply_pins holds the pin check of the PARK buffer to 10 % of the DN current, park_error and park_dc the acquisition bench's PARK error at the edges and at its operating points to 20 mV, and ibias_disturbance and held_swing its IBIAS-line move and the held side's swing to 0.5 %. random_3sigma is a Pelgrom estimate from the kit's coefficients and gm/I at typical against 1.5 % (the 2 % aim less a systematic mean of about 0.5 %), and area an estimate against the 30,000 um2 row.

| row | corner | value | margin |
|---|---|---|---|
| updn_mismatch | typical | 0.5259 | 0.825 |
| pump_current | typical | 9.961 | 0.803 |
| ripple | typical | 0.2814 | 0.859 |
| supply_current | typical | 30.59 | 0.235 |
| pulse_gain | typical | 102.7 | 0.892 |
| gain_error | typical | 0.698 | 0.365 |
| charge_up | typical | -0.1221 | 0.986 |
| charge_dn | typical | 0.1197 | 0.987 |
| equal_width | typical | -0.2267 | 0.975 |
| supply_pins | typical | -4.484 | 0.552 |
| park_error | typical | 32.61 | -0.631 |
| park_dc | typical | 5.394 | 0.730 |
| ibias_disturbance | typical | 0.05677 | 0.886 |
| held_swing | typical | 0.07754 | 0.845 |
| updn_mismatch | slow_cold | 2.142 | 0.286 |
| pump_current | slow_cold | 10.06 | 0.679 |
| ripple | slow_cold | 0.2178 | 0.891 |
| supply_current | slow_cold | 30.44 | 0.239 |
| pulse_gain | slow_cold | 102.6 | 0.896 |
| gain_error | slow_cold | 1.717 | -0.561 |
| charge_up | slow_cold | -0.0345 | 0.996 |
| charge_dn | slow_cold | -0.02101 | 0.998 |
| equal_width | slow_cold | 0.02642 | 0.997 |
| supply_pins | slow_cold | -3.279 | 0.672 |
| park_error | slow_cold | 25.71 | -0.286 |
| park_dc | slow_cold | 3.497 | 0.825 |
| ibias_disturbance | slow_cold | 0.1099 | 0.780 |
| held_swing | slow_cold | 0.07621 | 0.848 |
| updn_mismatch | slow_hot | 0.5077 | 0.831 |
| pump_current | slow_hot | 9.969 | 0.845 |
| ripple | slow_hot | 0.2141 | 0.893 |
| supply_current | slow_hot | 30.37 | 0.241 |
| pulse_gain | slow_hot | 103.2 | 0.870 |
| gain_error | slow_hot | 0.775 | 0.295 |
| charge_up | slow_hot | -0.1025 | 0.989 |
| charge_dn | slow_hot | -0.05055 | 0.994 |
| equal_width | slow_hot | -0.05112 | 0.994 |
| supply_pins | slow_hot | -4.373 | 0.563 |
| park_error | slow_hot | 52.55 | -1.627 |
| park_dc | slow_hot | 6.912 | 0.654 |
| ibias_disturbance | slow_hot | 0.05405 | 0.892 |
| held_swing | slow_hot | 0.1425 | 0.715 |
| updn_mismatch | fast_cold | 0.5723 | 0.809 |
| pump_current | fast_cold | 9.956 | 0.780 |
| ripple | fast_cold | 0.356 | 0.822 |
| supply_current | fast_cold | 30.89 | 0.228 |
| pulse_gain | fast_cold | 102.7 | 0.892 |
| gain_error | fast_cold | 0.657 | 0.403 |
| charge_up | fast_cold | -0.1547 | 0.983 |
| charge_dn | fast_cold | 0.2715 | 0.970 |
| equal_width | fast_cold | -0.4162 | 0.954 |
| supply_pins | fast_cold | -4.671 | 0.533 |
| park_error | fast_cold | 12.52 | 0.374 |
| park_dc | fast_cold | 4.093 | 0.795 |
| ibias_disturbance | fast_cold | 0.03685 | 0.926 |
| held_swing | fast_cold | 0.08225 | 0.835 |
| updn_mismatch | fast_hot | 0.5395 | 0.820 |
| pump_current | fast_hot | 10.09 | 0.566 |
| ripple | fast_hot | 0.3389 | 0.831 |
| supply_current | fast_hot | 31.83 | 0.204 |
| pulse_gain | fast_hot | 102.5 | 0.901 |
| gain_error | fast_hot | 1.986 | -0.805 |
| charge_up | fast_hot | -0.2013 | 0.978 |
| charge_dn | fast_hot | 0.2461 | 0.973 |
| equal_width | fast_hot | -0.4757 | 0.947 |
| supply_pins | fast_hot | -7.391 | 0.261 |
| park_error | fast_hot | 35.57 | -0.779 |
| park_dc | fast_hot | 7.949 | 0.603 |
| ibias_disturbance | fast_hot | 0.03509 | 0.930 |
| held_swing | fast_hot | 0.1061 | 0.788 |
| updn_mismatch | slow_n_fast_p | 1.908 | 0.364 |
| pump_current | slow_n_fast_p | 10.06 | 0.681 |
| ripple | slow_n_fast_p | 0.2663 | 0.867 |
| supply_current | slow_n_fast_p | 30.56 | 0.236 |
| pulse_gain | slow_n_fast_p | 102 | 0.919 |
| gain_error | slow_n_fast_p | 1.714 | -0.558 |
| charge_up | slow_n_fast_p | -0.1942 | 0.978 |
| charge_dn | slow_n_fast_p | -0.01421 | 0.998 |
| equal_width | slow_n_fast_p | -0.1504 | 0.983 |
| supply_pins | slow_n_fast_p | -3.267 | 0.673 |
| park_error | slow_n_fast_p | 21.86 | -0.093 |
| park_dc | slow_n_fast_p | 3.783 | 0.811 |
| ibias_disturbance | slow_n_fast_p | 0.1046 | 0.791 |
| held_swing | slow_n_fast_p | 0.0791 | 0.842 |
| updn_mismatch | fast_n_slow_p | 0.5642 | 0.812 |
| pump_current | fast_n_slow_p | 9.973 | 0.866 |
| ripple | fast_n_slow_p | 0.28 | 0.860 |
| supply_current | fast_n_slow_p | 30.49 | 0.238 |
| pulse_gain | fast_n_slow_p | 102.8 | 0.887 |
| gain_error | fast_n_slow_p | 0.815 | 0.259 |
| charge_up | fast_n_slow_p | -0.06897 | 0.992 |
| charge_dn | fast_n_slow_p | 0.07395 | 0.992 |
| equal_width | fast_n_slow_p | -0.1261 | 0.986 |
| supply_pins | fast_n_slow_p | -3.526 | 0.647 |
| park_error | fast_n_slow_p | 19.38 | 0.031 |
| park_dc | fast_n_slow_p | 3.736 | 0.813 |
| ibias_disturbance | fast_n_slow_p | 0.06515 | 0.870 |
| held_swing | fast_n_slow_p | 0.08235 | 0.835 |
| random_3sigma | typical | 1.354 | 0.097 |
| area | - | 2.576e+04 | 0.141 |

## Monte Carlo at typical, trial 4

40 samples of local mismatch (the kit's mismatch sections, seeds 1 to 40), each trimmed by the bench's own code search, updn bench on the schematic.

| VCTRL (V) | mean (%) | sigma (%) | larger of abs(mean -/+ 3 sigma) (%) |
|---|---|---|---|
| 0.4 | 0.572 | 0.555 | 2.236 |
| 0.6 | 0.220 | 0.552 | 1.877 |
| 0.8 | 0.099 | 0.551 | 1.752 |
