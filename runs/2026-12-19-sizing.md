# Schematic sizing of charge_pump, run 2026-12-19-sizing

Command: `python blocks/size_pump.py --trials 60 --seed 1 --samples 40 --workers 8`. Optuna TPE with seed 1, 60 trials, the first of them the sizes file as it stood. Every trial ran the benches updn, ripple, supply and charge at the seven corners of the specification and operating at typical, on the schematic netlist with the bench's IBIAS source. Trial 58 had the largest least margin and was written to the sizes file.

| trial | least margin | row | corner | nmos.unit_w | nmos.unit_l | pmos.unit_w | pmos.unit_l | bias.MNB.l | bias.MPQ.l | decap.IBIAS | decap.PBIAS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | -0.682 | random_3sigma | typical | 3 | 4 | 6 | 4 | 10 | 10 | 4 | 4 |
| 1 | -38.194 | charge_up | slow_hot | 3 | 13 | 2 | 5 | 7 | 6 | 4 | 6 |
| 2 | -19.170 | charge_up | slow_hot | 3 | 10 | 5.5 | 9 | 9 | 27 | 2 | 12 |
| 3 | -5.266 | charge_up | slow_hot | 3 | 10 | 3 | 4 | 25 | 30 | 6 | 12 |
| 4 | -0.173 | random_3sigma | typical | 5.5 | 15 | 2.5 | 2 | 8 | 27 | 2 | 8 |
| 5 | 0.182 | area | - | 6 | 10 | 7.5 | 5 | 22 | 26 | 2 | 14 |
| 6 | -5.334 | charge_up | slow_hot | 6 | 13 | 4 | 10 | 6 | 16 | 16 | 6 |
| 7 | refused | nmos unit of 10 um2 | | 2.5 | 4 | 2 | 9 | 9 | 11 | 8 | 2 |
| 8 | -0.212 | random_3sigma | typical | 4 | 5 | 7 | 9 | 6 | 15 | 12 | 8 |
| 9 | refused | nmos unit of 10 um2 | | 1 | 10 | 7.5 | 7 | 29 | 19 | 16 | 4 |
| 10 | -2.176 | charge_up | slow_hot | 5 | 16 | 7 | 6 | 12 | 22 | 6 | 16 |
| 11 | -0.272 | random_3sigma | typical | 5.5 | 11 | 2 | 2 | 14 | 26 | 4 | 6 |
| 12 | -0.814 | random_3sigma | typical | 6 | 3 | 10 | 4 | 26 | 25 | 2 | 14 |
| 13 | -0.137 | random_3sigma | typical | 6 | 10 | 6.5 | 2 | 21 | 23 | 2 | 14 |
| 14 | 0.143 | area | - | 5.5 | 11 | 7 | 6 | 28 | 23 | 4 | 16 |
| 15 | -1.000 | charge_up | slow_hot | 5 | 9 | 8.5 | 5 | 25 | 30 | 4 | 16 |
| 16 | 0.177 | updn_mismatch | fast_hot | 4.5 | 10 | 10 | 5 | 27 | 22 | 2 | 14 |
| 17 | -1.359 | charge_up | slow_hot | 4.5 | 11 | 10 | 8 | 24 | 25 | 2 | 12 |
| 18 | 0.103 | random_3sigma | typical | 5 | 11 | 8 | 3 | 22 | 28 | 4 | 10 |
| 19 | -0.015 | random_3sigma | typical | 4.5 | 7 | 6 | 6 | 22 | 22 | 2 | 12 |
| 20 | -2.168 | charge_up | slow_hot | 3 | 10 | 8 | 4 | 21 | 19 | 2 | 14 |
| 21 | -0.197 | updn_mismatch | fast_hot | 4.5 | 11 | 8 | 3 | 30 | 24 | 4 | 14 |
| 22 | 0.183 | random_3sigma | typical | 6 | 9 | 6 | 6 | 29 | 26 | 4 | 14 |
| 23 | 0.119 | area | - | 5.5 | 10 | 9 | 6 | 26 | 20 | 6 | 12 |
| 24 | -0.020 | charge_up | slow_hot | 5.5 | 11 | 4 | 7 | 24 | 29 | 4 | 14 |
| 25 | 0.080 | random_3sigma | typical | 4.5 | 8 | 5.5 | 6 | 30 | 26 | 4 | 12 |
| 26 | -0.246 | random_3sigma | typical | 5.5 | 6 | 4.5 | 3 | 26 | 20 | 4 | 12 |
| 27 | 0.122 | area | - | 6 | 12 | 9.5 | 4 | 19 | 22 | 2 | 14 |
| 28 | 0.112 | random_3sigma | typical | 6 | 8 | 5 | 6 | 27 | 18 | 8 | 16 |
| 29 | 0.027 | random_3sigma | typical | 4.5 | 8 | 9.5 | 4 | 27 | 23 | 4 | 12 |
| 30 | 0.162 | random_3sigma | typical | 5 | 9 | 5.5 | 6 | 25 | 25 | 2 | 16 |
| 31 | 0.206 | area | - | 5 | 11 | 6 | 6 | 19 | 28 | 2 | 16 |
| 32 | -1.000 | ripple | typical | 5.5 | 11 | 7.5 | 6 | 18 | 29 | 2 | 12 |
| 33 | 0.157 | area | - | 6 | 9 | 6.5 | 7 | 19 | 27 | 4 | 16 |
| 34 | -0.633 | charge_up | slow_hot | 4.5 | 12 | 7 | 6 | 15 | 27 | 2 | 16 |
| 35 | 0.197 | random_3sigma | typical | 5.5 | 10 | 6 | 5 | 17 | 29 | 4 | 14 |
| 36 | 0.092 | random_3sigma | typical | 6 | 8 | 7.5 | 5 | 25 | 22 | 4 | 14 |
| 37 | 0.142 | random_3sigma | typical | 6 | 9 | 4 | 5 | 18 | 29 | 4 | 16 |
| 38 | 0.197 | area | - | 6 | 9 | 6 | 7 | 29 | 27 | 2 | 12 |
| 39 | -0.198 | charge_up | slow_hot | 5.5 | 12 | 7 | 8 | 30 | 28 | 2 | 14 |
| 40 | 0.222 | random_3sigma | typical | 5 | 10 | 6 | 6 | 28 | 27 | 2 | 10 |
| 41 | 0.018 | random_3sigma | typical | 5 | 7 | 7 | 7 | 27 | 26 | 4 | 12 |
| 42 | 0.132 | random_3sigma | typical | 6 | 8 | 6 | 7 | 30 | 27 | 2 | 12 |
| 43 | 0.182 | random_3sigma | typical | 6 | 9 | 6 | 6 | 27 | 26 | 4 | 14 |
| 44 | 0.041 | random_3sigma | typical | 6 | 8 | 6 | 4 | 29 | 27 | 4 | 14 |
| 45 | 0.222 | random_3sigma | typical | 5 | 10 | 6 | 6 | 27 | 30 | 4 | 14 |
| 46 | 0.220 | random_3sigma | typical | 5 | 10 | 6 | 6 | 17 | 30 | 4 | 12 |
| 47 | 0.221 | random_3sigma | typical | 5 | 10 | 6 | 6 | 14 | 26 | 2 | 14 |
| 48 | -1.092 | charge_up | slow_hot | 5 | 12 | 5.5 | 7 | 11 | 28 | 2 | 16 |
| 49 | 0.161 | random_3sigma | typical | 5 | 9 | 5.5 | 6 | 19 | 29 | 6 | 10 |
| 50 | -1.975 | charge_up | slow_hot | 5 | 12 | 6 | 8 | 24 | 27 | 4 | 14 |
| 51 | -0.409 | charge_up | slow_hot | 4.5 | 10 | 6.5 | 7 | 18 | 29 | 6 | 14 |
| 52 | 0.164 | updn_mismatch | fast_hot | 5 | 11 | 7 | 6 | 29 | 29 | 4 | 16 |
| 53 | 0.190 | random_3sigma | typical | 6 | 11 | 5.5 | 4 | 15 | 27 | 4 | 14 |
| 54 | 0.228 | area | - | 5 | 11 | 5.5 | 6 | 21 | 26 | 2 | 14 |
| 55 | 0.182 | random_3sigma | typical | 5 | 9 | 6.5 | 7 | 17 | 25 | 2 | 16 |
| 56 | 0.179 | random_3sigma | typical | 5 | 9 | 5 | 7 | 19 | 28 | 2 | 16 |
| 57 | 0.227 | random_3sigma | typical | 4.5 | 11 | 6 | 5 | 14 | 30 | 2 | 16 |
| 58 | 0.230 | area | - | 5 | 11 | 6.5 | 5 | 24 | 26 | 2 | 14 |
| 59 | 0.222 | area | - | 5 | 11 | 6.5 | 5 | 23 | 27 | 2 | 16 |

## Margins of trial 58

Margins are normalised to each limit: (limit - value) / limit for a maximum, and the distance to the nearer end over half the range for pump_current. The charge rows hold the plan's 9 fC a pulse and side, random_3sigma the 2 % sizing target (a Pelgrom estimate from the kit's coefficients and gm/I at typical), and area an estimate against the 30,000 um2 row.

| row | corner | value | margin |
|---|---|---|---|
| updn_mismatch | typical | 0.5022 | 0.833 |
| pump_current | typical | 10.01 | 0.942 |
| ripple | typical | 0.07755 | 0.961 |
| supply_current | typical | 20.54 | 0.486 |
| charge_up | typical | -1.106 | 0.877 |
| charge_dn | typical | -0.3155 | 0.965 |
| updn_mismatch | slow_cold | 0.3327 | 0.889 |
| pump_current | slow_cold | 9.924 | 0.619 |
| ripple | slow_cold | 0.07801 | 0.961 |
| supply_current | slow_cold | 19.8 | 0.505 |
| charge_up | slow_cold | -1.421 | 0.842 |
| charge_dn | slow_cold | -1.866 | 0.793 |
| updn_mismatch | slow_hot | 0.6275 | 0.791 |
| pump_current | slow_hot | 10.06 | 0.711 |
| ripple | slow_hot | 0.1158 | 0.942 |
| supply_current | slow_hot | 20.37 | 0.491 |
| charge_up | slow_hot | 1.169 | 0.870 |
| charge_dn | slow_hot | -0.4092 | 0.955 |
| updn_mismatch | fast_cold | 0.5632 | 0.812 |
| pump_current | fast_cold | 9.962 | 0.811 |
| ripple | fast_cold | 0.07238 | 0.964 |
| supply_current | fast_cold | 20.78 | 0.480 |
| charge_up | fast_cold | -1.672 | 0.814 |
| charge_dn | fast_cold | -1.083 | 0.880 |
| updn_mismatch | fast_hot | 1.803 | 0.399 |
| pump_current | fast_hot | 9.903 | 0.517 |
| ripple | fast_hot | 0.1091 | 0.945 |
| supply_current | fast_hot | 20.86 | 0.478 |
| charge_up | fast_hot | -0.6155 | 0.932 |
| charge_dn | fast_hot | -0.4575 | 0.949 |
| updn_mismatch | slow_n_fast_p | 0.3977 | 0.867 |
| pump_current | slow_n_fast_p | 9.931 | 0.656 |
| ripple | slow_n_fast_p | 0.07952 | 0.960 |
| supply_current | slow_n_fast_p | 20.05 | 0.499 |
| charge_up | slow_n_fast_p | -1.256 | 0.860 |
| charge_dn | slow_n_fast_p | -1.725 | 0.808 |
| updn_mismatch | fast_n_slow_p | 0.3981 | 0.867 |
| pump_current | fast_n_slow_p | 9.934 | 0.671 |
| ripple | fast_n_slow_p | 0.08082 | 0.960 |
| supply_current | fast_n_slow_p | 20.35 | 0.491 |
| charge_up | fast_n_slow_p | -1.183 | 0.869 |
| charge_dn | fast_n_slow_p | -1.379 | 0.847 |
| random_3sigma | typical | 1.524 | 0.238 |
| area | - | 2.31e+04 | 0.230 |

## Monte Carlo at typical, trial 58

40 samples of local mismatch (the kit's mismatch sections, seeds 1 to 40), each trimmed by the bench's own code search, updn bench on the schematic.

| VCTRL (V) | mean (%) | sigma (%) | larger of abs(mean -/+ 3 sigma) (%) |
|---|---|---|---|
| 0.4 | 0.536 | 0.530 | 2.126 |
| 0.6 | 0.202 | 0.530 | 1.793 |
| 0.8 | -0.181 | 0.532 | 1.776 |
