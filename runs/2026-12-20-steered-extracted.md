# Steered pump after extraction, seven corners and Monte Carlo

Command: `python blocks/pump_extracted.py --corners all --samples 40 --workers 4 --out build/final/ext`, run on 2026-12-20 under `taskset -c 2,3,4,5` in a copy of the work tree at commit b357a63 (sizes of run 2026-12-20-steered-sizing), on the netlist that `signoff extract signoff/fll_pump.toml charge_pump current_reference` wrote from that copy's layout, with wire resistance. In the same copy `signoff run signoff/fll_pump.toml --only drc,lvs` passed on all four cells (charge_pump 27,739 um2) and the kit's antenna deck (`python -m iseo_trim.antenna`) was clean on all four. The script ran every bench on the schematic and on the extracted netlist, with the bench's IBIAS source and code search, then 40 samples of updn at typical on each view. Its table is copied unchanged below.

The charge bench at fast_cold on the extracted netlist failed: one of its operating points needed ngspice's transient fallback, which the runner refuses. Its log printed q_up_fc = 1.65 and q_dn_fc = 1.38, which are not used.

The PARK buffer's loop was read on a copy of the extracted netlist in which the gates of MB2's two fingers were moved to a new port FB, by a script outside the project, and benches/loop.sp ran on it at the seven corners through the project's runner:

| corner | phase margin (deg) | gain margin (dB) |
|---|---|---|
| typical | 53.3 | 11.7 |
| slow_cold | 48.9 | 10.8 |
| slow_hot | 55.8 | 12.4 |
| fast_cold | 49.5 | 10.8 |
| fast_hot | 56.0 | 12.6 |
| slow_n_fast_p | 48.7 | 10.7 |
| fast_n_slow_p | 49.4 | 10.8 |

Each bench also ran once at typical on the extracted netlist, alone on one core, timed with `/usr/bin/time`:

| bench | wall (s) | CPU (s) |
|---|---|---|
| updn | 30.6 | 19.7 |
| supply | 61.9 | 56.0 |
| ripple | 105.1 | 103.9 |
| pulse | 181.8 | 179.4 |
| acquisition | 186.9 | 185.4 |
| charge (200 ps, filter_step=0) | 313.8 | 310.9 |

The script's table follows. It exited with status 1 because of the failed charge run. The whole script took 45 min 8 s of wall time and 10,467 s of user CPU on four cores.

| figure | corner | schematic | extracted | change | moved by more than a quarter of its margin |
|---|---|---|---|---|---|
| updn.trim_code | typical | 7 | 7 | +0 |  |
| updn.trim_code | slow_cold | 7 | 7 | +0 |  |
| updn.trim_code | slow_hot | 7 | 7 | +0 |  |
| updn.trim_code | fast_cold | 7 | 7 | +0 |  |
| updn.trim_code | fast_hot | 7 | 7 | +0 |  |
| updn.trim_code | slow_n_fast_p | 7 | 7 | +0 |  |
| updn.trim_code | fast_n_slow_p | 7 | 7 | +0 |  |
| updn.pump_current_ua | typical | 9.961 | 9.96 | -0.00084 | no |
| updn.pump_current_ua | slow_cold | 10.06 | 10.06 | -0.0077 | no |
| updn.pump_current_ua | slow_hot | 9.969 | 9.968 | -0.00106 | no |
| updn.pump_current_ua | fast_cold | 9.956 | 9.955 | -0.00078 | no |
| updn.pump_current_ua | fast_hot | 10.09 | 10.09 | -0.0001 | no |
| updn.pump_current_ua | slow_n_fast_p | 10.06 | 10.06 | -0.0048 | no |
| updn.pump_current_ua | fast_n_slow_p | 9.973 | 9.972 | -0.00159 | no |
| updn.mismatch_pct | typical | 0.5259 | 0.5484 | +0.0225 | no |
| updn.mismatch_pct | slow_cold | 2.142 | 2.232 | +0.0903 | no |
| updn.mismatch_pct | slow_hot | 0.5077 | 0.5316 | +0.0238 | no |
| updn.mismatch_pct | fast_cold | 0.5723 | 0.5961 | +0.0238 | no |
| updn.mismatch_pct | fast_hot | 0.5395 | 0.5577 | +0.0181 | no |
| updn.mismatch_pct | slow_n_fast_p | 1.908 | 1.977 | +0.069 | no |
| updn.mismatch_pct | fast_n_slow_p | 0.5642 | 0.5988 | +0.0346 | no |
| updn.gain_error_pct | typical | 0.698 | 0.689 | -0.009 |  |
| updn.gain_error_pct | slow_cold | 1.717 | 1.64 | -0.077 |  |
| updn.gain_error_pct | slow_hot | 0.775 | 0.765 | -0.01 |  |
| updn.gain_error_pct | fast_cold | 0.657 | 0.65 | -0.007 |  |
| updn.gain_error_pct | fast_hot | 1.986 | 1.986 | +0 |  |
| updn.gain_error_pct | slow_n_fast_p | 1.714 | 1.666 | -0.048 |  |
| updn.gain_error_pct | fast_n_slow_p | 0.815 | 0.799 | -0.016 |  |
| updn.up_ua | typical | 9.969 | 9.969 | +4e-05 |  |
| updn.up_ua | slow_cold | 10.12 | 10.11 | -0.0041 |  |
| updn.up_ua | slow_hot | 9.976 | 9.976 | -0.00021 |  |
| updn.up_ua | fast_cold | 9.968 | 9.968 | +0.00025 |  |
| updn.up_ua | fast_hot | 10.1 | 10.1 | +0.0007 |  |
| updn.up_ua | slow_n_fast_p | 10.11 | 10.11 | -0.0021 |  |
| updn.up_ua | fast_n_slow_p | 9.979 | 9.978 | -0.00032 |  |
| updn.dn_ua | typical | 9.952 | 9.951 | -0.00172 |  |
| updn.dn_ua | slow_cold | 10.01 | 10 | -0.0114 |  |
| updn.dn_ua | slow_hot | 9.962 | 9.96 | -0.00189 |  |
| updn.dn_ua | fast_cold | 9.944 | 9.942 | -0.0018 |  |
| updn.dn_ua | fast_hot | 10.08 | 10.07 | -0.0008 |  |
| updn.dn_ua | slow_n_fast_p | 10.01 | 10.01 | -0.0074 |  |
| updn.dn_ua | fast_n_slow_p | 9.968 | 9.965 | -0.00286 |  |
| ripple.ripple_mv | typical | 0.2814 | 2.567 | +2.29 | yes |
| ripple.ripple_mv | slow_cold | 0.2178 | 1.645 | +1.43 | yes |
| ripple.ripple_mv | slow_hot | 0.2141 | 1.6 | +1.39 | yes |
| ripple.ripple_mv | fast_cold | 0.356 | 3.011 | +2.65 | yes |
| ripple.ripple_mv | fast_hot | 0.3389 | 3.332 | +2.99 | yes |
| ripple.ripple_mv | slow_n_fast_p | 0.2663 | 2.236 | +1.97 | yes |
| ripple.ripple_mv | fast_n_slow_p | 0.28 | 2.134 | +1.85 | yes |
| supply.supply_ua | typical | 30.59 | 30.59 | +0.003 | no |
| supply.supply_ua | slow_cold | 30.44 | 30.43 | -0.0117 | no |
| supply.supply_ua | slow_hot | 30.37 | 30.37 | +0.0001 | no |
| supply.supply_ua | fast_cold | 30.89 | 30.89 | +0.0043 | no |
| supply.supply_ua | fast_hot | 31.83 | 31.83 | +0.003 | no |
| supply.supply_ua | slow_n_fast_p | 30.56 | 30.56 | -0.0048 | no |
| supply.supply_ua | fast_n_slow_p | 30.49 | 30.49 | +0.0022 | no |
| charge.q_up_fc | typical | 1.872 | 1.563 | -0.309 |  |
| charge.q_up_fc | slow_cold | 1.989 | 1.51 | -0.479 |  |
| charge.q_up_fc | slow_hot | 1.893 | 1.354 | -0.538 |  |
| charge.q_up_fc | fast_cold | 1.839 | failed |  |  |
| charge.q_up_fc | fast_hot | 1.818 | 1.704 | -0.114 |  |
| charge.q_up_fc | slow_n_fast_p | 1.829 | 1.62 | -0.209 |  |
| charge.q_up_fc | fast_n_slow_p | 1.927 | 1.552 | -0.375 |  |
| charge.q_dn_fc | typical | 2.11 | 1.146 | -0.964 |  |
| charge.q_dn_fc | slow_cold | 1.981 | 0.9165 | -1.06 |  |
| charge.q_dn_fc | slow_hot | 1.942 | 0.6981 | -1.24 |  |
| charge.q_dn_fc | fast_cold | 2.26 | failed |  |  |
| charge.q_dn_fc | fast_hot | 2.261 | 1.379 | -0.882 |  |
| charge.q_dn_fc | slow_n_fast_p | 1.988 | 1.249 | -0.739 |  |
| charge.q_dn_fc | fast_n_slow_p | 2.067 | 1.176 | -0.892 |  |
| charge.charge_up_fc | typical | -0.1221 | -0.4312 | -0.309 | no |
| charge.charge_up_fc | slow_cold | -0.0345 | -0.5123 | -0.478 | no |
| charge.charge_up_fc | slow_hot | -0.1025 | -0.6409 | -0.538 | no |
| charge.charge_up_fc | fast_cold | -0.1547 | failed |  |  |
| charge.charge_up_fc | fast_hot | -0.2013 | -0.3158 | -0.115 | no |
| charge.charge_up_fc | slow_n_fast_p | -0.1942 | -0.4026 | -0.208 | no |
| charge.charge_up_fc | fast_n_slow_p | -0.06897 | -0.4438 | -0.375 | no |
| charge.charge_dn_fc | typical | 0.1197 | -0.8437 | -0.963 | no |
| charge.charge_dn_fc | slow_cold | -0.02101 | -1.084 | -1.06 | no |
| charge.charge_dn_fc | slow_hot | -0.05055 | -1.294 | -1.24 | no |
| charge.charge_dn_fc | fast_cold | 0.2715 | failed |  |  |
| charge.charge_dn_fc | fast_hot | 0.2461 | -0.6357 | -0.882 | no |
| charge.charge_dn_fc | slow_n_fast_p | -0.01421 | -0.7521 | -0.738 | no |
| charge.charge_dn_fc | fast_n_slow_p | 0.07395 | -0.817 | -0.891 | no |
| pulse.gain_pct | typical | 102.7 | 79 | -23.7 | yes |
| pulse.gain_pct | slow_cold | 102.6 | 117.9 | +15.3 | yes |
| pulse.gain_pct | slow_hot | 103.2 | 114 | +10.8 | yes |
| pulse.gain_pct | fast_cold | 102.7 | 83.04 | -19.7 | yes |
| pulse.gain_pct | fast_hot | 102.5 | 92.21 | -10.3 | yes |
| pulse.gain_pct | slow_n_fast_p | 102 | 73.96 | -28.1 | yes |
| pulse.gain_pct | fast_n_slow_p | 102.8 | 80.97 | -21.9 | yes |
| pulse.equal_width_fc | typical | -0.2267 | 1.37 | +1.6 | no |
| pulse.equal_width_fc | slow_cold | 0.02642 | 1.953 | +1.93 | no |
| pulse.equal_width_fc | slow_hot | -0.05112 | 1.623 | +1.67 | no |
| pulse.equal_width_fc | fast_cold | -0.4162 | 1 | +1.42 | no |
| pulse.equal_width_fc | fast_hot | -0.4757 | 0.8618 | +1.34 | no |
| pulse.equal_width_fc | slow_n_fast_p | -0.1504 | 1.623 | +1.77 | no |
| pulse.equal_width_fc | fast_n_slow_p | -0.1261 | 1.584 | +1.71 | no |
| pulse.q_up_200_fc | typical | 1.891 | 1.647 | -0.244 |  |
| pulse.q_up_200_fc | slow_cold | 2.009 | 1.591 | -0.417 |  |
| pulse.q_up_200_fc | slow_hot | 1.903 | 1.426 | -0.477 |  |
| pulse.q_up_200_fc | fast_cold | 1.855 | 1.737 | -0.118 |  |
| pulse.q_up_200_fc | fast_hot | 1.819 | 1.776 | -0.0433 |  |
| pulse.q_up_200_fc | slow_n_fast_p | 1.847 | 1.704 | -0.143 |  |
| pulse.q_up_200_fc | fast_n_slow_p | 1.946 | 1.634 | -0.312 |  |
| pulse.q_dn_200_fc | typical | 2.129 | 1.105 | -1.02 |  |
| pulse.q_dn_200_fc | slow_cold | 1.998 | 0.8691 | -1.13 |  |
| pulse.q_dn_200_fc | slow_hot | 1.968 | 0.6561 | -1.31 |  |
| pulse.q_dn_200_fc | fast_cold | 2.279 | 1.337 | -0.942 |  |
| pulse.q_dn_200_fc | fast_hot | 2.297 | 1.352 | -0.944 |  |
| pulse.q_dn_200_fc | slow_n_fast_p | 2.005 | 1.207 | -0.798 |  |
| pulse.q_dn_200_fc | fast_n_slow_p | 2.084 | 1.131 | -0.953 |  |
| acquisition.park_edge_mv | typical | 32.61 | 51.49 | +18.9 | yes |
| acquisition.park_edge_mv | slow_cold | 25.71 | 42.68 | +17 | yes |
| acquisition.park_edge_mv | slow_hot | 52.55 | 70.68 | +18.1 | yes |
| acquisition.park_edge_mv | fast_cold | 12.52 | 28.21 | +15.7 | yes |
| acquisition.park_edge_mv | fast_hot | 35.57 | 52.95 | +17.4 | yes |
| acquisition.park_edge_mv | slow_n_fast_p | 21.86 | 39.16 | +17.3 | yes |
| acquisition.park_edge_mv | fast_n_slow_p | 19.38 | 35.98 | +16.6 | yes |
| acquisition.park_peak_mv | typical | 95.86 | 95.5 | -0.36 |  |
| acquisition.park_peak_mv | slow_cold | 89.42 | 91.47 | +2.04 |  |
| acquisition.park_peak_mv | slow_hot | 95.82 | 93.72 | -2.1 |  |
| acquisition.park_peak_mv | fast_cold | 90.51 | 96.44 | +5.92 |  |
| acquisition.park_peak_mv | fast_hot | 102 | 101.4 | -0.565 |  |
| acquisition.park_peak_mv | slow_n_fast_p | 91.96 | 94.48 | +2.52 |  |
| acquisition.park_peak_mv | fast_n_slow_p | 90.7 | 94.03 | +3.33 |  |
| acquisition.park_dc_mv | typical | 5.394 | 5.038 | -0.355 | no |
| acquisition.park_dc_mv | slow_cold | 3.497 | 3.136 | -0.36 | no |
| acquisition.park_dc_mv | slow_hot | 6.912 | 6.558 | -0.354 | no |
| acquisition.park_dc_mv | fast_cold | 4.093 | 3.736 | -0.357 | no |
| acquisition.park_dc_mv | fast_hot | 7.949 | 7.589 | -0.359 | no |
| acquisition.park_dc_mv | slow_n_fast_p | 3.783 | 3.424 | -0.36 | no |
| acquisition.park_dc_mv | fast_n_slow_p | 3.736 | 3.377 | -0.359 | no |
| acquisition.ibias_disturbance_pct | typical | 0.05677 | 0.3297 | +0.273 | yes |
| acquisition.ibias_disturbance_pct | slow_cold | 0.1099 | 0.4532 | +0.343 | yes |
| acquisition.ibias_disturbance_pct | slow_hot | 0.05405 | 0.2821 | +0.228 | yes |
| acquisition.ibias_disturbance_pct | fast_cold | 0.03685 | 0.2961 | +0.259 | yes |
| acquisition.ibias_disturbance_pct | fast_hot | 0.03509 | 0.3056 | +0.271 | yes |
| acquisition.ibias_disturbance_pct | slow_n_fast_p | 0.1046 | 0.4156 | +0.311 | yes |
| acquisition.ibias_disturbance_pct | fast_n_slow_p | 0.06515 | 0.3413 | +0.276 | yes |
| acquisition.held_swing_pct | typical | 0.07754 | 0.9613 | +0.884 | yes |
| acquisition.held_swing_pct | slow_cold | 0.07621 | 0.4692 | +0.393 | yes |
| acquisition.held_swing_pct | slow_hot | 0.1425 | 1.091 | +0.949 | yes |
| acquisition.held_swing_pct | fast_cold | 0.08225 | 0.7106 | +0.628 | yes |
| acquisition.held_swing_pct | fast_hot | 0.1061 | 0.9362 | +0.83 | yes |
| acquisition.held_swing_pct | slow_n_fast_p | 0.0791 | 0.4885 | +0.409 | yes |
| acquisition.held_swing_pct | fast_n_slow_p | 0.08235 | 0.5236 | +0.441 | yes |
| acquisition.charge_error_pct | typical | 0.006257 | 0.02864 | +0.0224 |  |
| acquisition.charge_error_pct | slow_cold | 0.003326 | 0.01624 | +0.0129 |  |
| acquisition.charge_error_pct | slow_hot | 0.01121 | 0.04739 | +0.0362 |  |
| acquisition.charge_error_pct | fast_cold | 0.005196 | 0.01533 | +0.0101 |  |
| acquisition.charge_error_pct | fast_hot | 0.007962 | 0.03836 | +0.0304 |  |
| acquisition.charge_error_pct | slow_n_fast_p | 0.003289 | 0.01974 | +0.0165 |  |
| acquisition.charge_error_pct | fast_n_slow_p | 0.003816 | 0.01388 | +0.0101 |  |

| VCTRL V | schematic mean % | schematic sigma % | schematic 3 sigma % | extracted mean % | extracted sigma % | extracted 3 sigma % |
|---|---|---|---|---|---|---|
| 0.4 | 0.572 | 0.555 | 2.236 | 0.393 | 0.463 | 1.783 |
| 0.6 | 0.220 | 0.552 | 1.877 | 0.027 | 0.453 | 1.385 |
| 0.8 | 0.099 | 0.551 | 1.752 | -0.101 | 0.452 | 1.458 |

The pulse bench's lone pulses at the other widths, read from the same run's extracted logs:

| figure | typical | slow_cold | slow_hot | fast_cold | fast_hot | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|---|
| pulse.q_up_100_fc | -0.02234 | -0.02301 | -0.02026 | 0.191 | 0.1139 | -0.02308 | -0.02266 |
| pulse.q_dn_100_fc | 0.01808 | 0.01818 | 0.01582 | 0.1455 | 0.1456 | 0.018 | 0.01819 |
| pulse.q_up_500_fc | 5.274 | 5.275 | 5.254 | 5.267 | 5.308 | 5.386 | 5.234 |
| pulse.q_dn_500_fc | 4.441 | 4.593 | 4.315 | 4.513 | 4.539 | 4.536 | 4.487 |
| pulse.q_up_2000_fc | 20.06 | 20.36 | 20.25 | 19.86 | 20.14 | 20.36 | 20.07 |
| pulse.q_dn_2000_fc | 19.39 | 19.78 | 19.45 | 19.28 | 19.46 | 19.68 | 19.55 |
