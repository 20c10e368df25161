# Steered pump on the schematic, seven corners

Command: `python blocks/pump_benches.py --corners typical,slow_cold,slow_hot,fast_cold,fast_hot,slow_n_fast_p,fast_n_slow_p --workers 2 --out build/final/sch`, run on 2026-12-20 under `taskset -c 0,1` in a copy of the work tree at the sizes of run 2026-12-20-steered-sizing (trial 4) with the PARK buffer of run 2026-12-20-park-buffer, as committed in b357a63. It took 7 min 24 s and 801 s of CPU. The benches use the bench's IBIAS source and code search; pulse, supply and acquisition are at VCTRL 0.6 V except that the supply bench takes the largest of its four states at 0.4, 0.6 and 0.8 V. The tables were written by that script and are copied unchanged.

| figure | typical | slow_cold | slow_hot | fast_cold | fast_hot | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|---|
| updn.trim_code | 7 | 7 | 7 | 7 | 7 | 7 | 7 |
| updn.pump_current_ua | 9.961 | 10.06 | 9.969 | 9.956 | 10.09 | 10.06 | 9.973 |
| updn.mismatch_pct | 0.5259 | 2.142 | 0.5077 | 0.5723 | 0.5395 | 1.908 | 0.5642 |
| updn.gain_error_pct | 0.698 | 1.717 | 0.775 | 0.657 | 1.986 | 1.714 | 0.815 |
| updn.up_ua | 9.969 | 10.12 | 9.976 | 9.968 | 10.1 | 10.11 | 9.979 |
| updn.dn_ua | 9.952 | 10.01 | 9.962 | 9.944 | 10.08 | 10.01 | 9.968 |
| ripple.ripple_mv | 0.2814 | 0.2178 | 0.2141 | 0.356 | 0.3389 | 0.2663 | 0.28 |
| ripple.ripple_lock_mv | 0.2925 | 0.2411 | 0.2117 | 0.3527 | 0.3286 | 0.2565 | 0.2863 |
| ripple.lock_width_ps | 214.5 | 204.8 | 200.8 | 238 | 244.2 | 205.1 | 207.9 |
| supply.supply_ua | 30.59 | 30.44 | 30.37 | 30.89 | 31.83 | 30.56 | 30.49 |
| charge.q_up_fc | 1.872 | 1.989 | 1.893 | 1.839 | 1.818 | 1.829 | 1.927 |
| charge.q_dn_fc | 2.11 | 1.981 | 1.942 | 2.26 | 2.261 | 1.988 | 2.067 |
| charge.charge_up_fc | -0.1221 | -0.0345 | -0.1025 | -0.1547 | -0.2013 | -0.1942 | -0.06897 |
| charge.charge_dn_fc | 0.1197 | -0.02101 | -0.05055 | 0.2715 | 0.2461 | -0.01421 | 0.07395 |
| pulse.gain_pct | 102.7 | 102.6 | 103.2 | 102.7 | 102.5 | 102 | 102.8 |
| pulse.equal_width_fc | -0.2267 | 0.02642 | -0.05112 | -0.4162 | -0.4757 | -0.1504 | -0.1261 |
| pulse.q_up_200_fc | 1.891 | 2.009 | 1.903 | 1.855 | 1.819 | 1.847 | 1.946 |
| pulse.q_dn_200_fc | 2.129 | 1.998 | 1.968 | 2.279 | 2.297 | 2.005 | 2.084 |
| acquisition.park_edge_mv | 32.61 | 25.71 | 52.55 | 12.52 | 35.57 | 21.86 | 19.38 |
| acquisition.park_peak_mv | 95.86 | 89.42 | 95.82 | 90.51 | 102 | 91.96 | 90.7 |
| acquisition.park_dc_mv | 5.394 | 3.497 | 6.912 | 4.093 | 7.949 | 3.783 | 3.736 |
| acquisition.ibias_disturbance_pct | 0.05677 | 0.1099 | 0.05405 | 0.03685 | 0.03509 | 0.1046 | 0.06515 |
| acquisition.held_swing_pct | 0.07754 | 0.07621 | 0.1425 | 0.08225 | 0.1061 | 0.0791 | 0.08235 |
| acquisition.charge_error_pct | 0.006257 | 0.003326 | 0.01121 | 0.005196 | 0.007962 | 0.003289 | 0.003816 |

| figure | typical | slow_cold | slow_hot | fast_cold | fast_hot | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|---|
| charge_20ns.q_up_fc | 197.6 | 200.7 | 197.9 | 197.6 | 200.1 | 200.4 | 197.9 |
| charge_20ns.q_dn_fc | 197.5 | 198.5 | 197.5 | 197.5 | 200.1 | 198.6 | 197.8 |

| figure | typical | slow_cold | slow_hot | fast_cold | fast_hot | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|---|
| operating.leak_na | -0.0009632 | -0.001556 | 0.009322 | 0.0003416 | 0.01987 | -0.001003 | -0.001907 |
| operating.buffer_ua | 1.548 | 1.37 | 1.505 | 1.611 | 1.877 | 1.404 | 1.458 |
| operating.v_ibias | 0.2974 | 0.3628 | 0.3055 | 0.2915 | 0.2392 | 0.3433 | 0.3083 |
| operating.v_pbias | 0.6472 | 0.5296 | 0.5518 | 0.7504 | 0.7749 | 0.6031 | 0.5553 |
| operating.v_ncas | 0.5489 | 0.5563 | 0.5996 | 0.4986 | 0.5557 | 0.5397 | 0.505 |
| operating.v_pcas | 0.4278 | 0.3748 | 0.3291 | 0.5361 | 0.4861 | 0.439 | 0.3662 |
| operating.park_mv | 0.6242 | 0.4556 | 0.1555 | 1.118 | 0.7285 | 0.7407 | 0.5593 |
| operating.mn1_vds | 0.1603 | 0.0807 | 0.178 | 0.1374 | 0.2455 | 0.09321 | 0.1164 |
| operating.mn1_vdsat | 0.1525 | 0.1277 | 0.181 | 0.1223 | 0.1778 | 0.1257 | 0.1233 |
| operating.mnc1_vds | 0.2253 | 0.2897 | 0.1977 | 0.253 | 0.1445 | 0.2816 | 0.2654 |
| operating.mnc1_vdsat | 0.1371 | 0.1116 | 0.1581 | 0.1135 | 0.1611 | 0.1124 | 0.1133 |
| operating.steer_n_mv | -14.46 | -29.6 | -24.28 | -9.587 | -9.992 | -25.15 | -18.17 |
| operating.park_dn_on_mv | 5.734 | 3.729 | 7.356 | 4.317 | 8.42 | 4.012 | 3.965 |
| operating.mn0_vds | 0.1555 | 0.08045 | 0.1728 | 0.1332 | 0.1975 | 0.09208 | 0.1134 |
| operating.mnc0_vds | 0.1419 | 0.2823 | 0.1326 | 0.1583 | 0.04177 | 0.2512 | 0.1949 |
| operating.mnc0_vdsat | 0.1392 | 0.1117 | 0.1603 | 0.1155 | 0.1842 | 0.1129 | 0.1147 |
| operating.mp1_vsd | 0.2997 | 0.2298 | 0.2846 | 0.2799 | 0.3688 | 0.2353 | 0.2547 |
| operating.mp1_vdsat | 0.2081 | 0.1792 | 0.2362 | 0.1759 | 0.2313 | 0.1778 | 0.1778 |
| operating.mpc1_vsd | 0.08852 | 0.09444 | 0.04078 | 0.171 | 0.08213 | 0.09474 | 0.07208 |
| operating.mpc1_vdsat | 0.1334 | 0.1086 | 0.1703 | 0.108 | 0.1556 | 0.1094 | 0.1102 |
| operating.steer_p_mv | 11.75 | 15.77 | 14.66 | 9.151 | 9.123 | 9.991 | 13.24 |
| operating.park_up_on_mv | -0.6794 | -0.7568 | -1.652 | 0.225 | -1.656 | -0.4004 | -0.4378 |
| operating.gm_i_mn1 | 13.94 | 14.87 | 11.43 | 17.67 | 11.91 | 15.9 | 17.2 |
| operating.gm_i_mp1 | 8.574 | 9.723 | 7.561 | 9.935 | 7.773 | 9.782 | 9.84 |

`python blocks/pump_loop.py --corners all` on the same sizes gives the PARK buffer's loop margins, the least over the three load states and VCTRL 0.4, 0.6 and 0.8 V:

| corner | phase margin (deg) | gain margin (dB) |
|---|---|---|
| typical | 64.4 | 15.0 |
| slow_cold | 59.2 | 13.8 |
| slow_hot | 65.8 | 15.7 |
| fast_cold | 61.9 | 14.0 |
| fast_hot | 67.7 | 16.0 |
| slow_n_fast_p | 59.8 | 13.8 |
| fast_n_slow_p | 60.3 | 13.8 |
