# Pump benches on the sized schematic, all seven corners

Command: `python blocks/pump_benches.py --corners typical,slow_cold,slow_hot,fast_cold,fast_hot,slow_n_fast_p,fast_n_slow_p --workers 4 --out build/benches_all`, on the sizes written by run 2026-12-19-sizing-3 (trial 37), on 2026-12-19. The tables below were written by that script (build/benches_all/table.md) and are copied unchanged. Every run passed. The schematic has no layout parasitics, and IBIAS is the bench's ideal source.

q is the charge that one pulse of one side gives a held VCTRL at 0.6 V, for 200 ps pulses unless the row says 20 ns, and charge is q less the side's DC current times the pulse. ripple_lock_mv is the ripple once the weaker side's pulse is widened to lock_width_ps, so that VCTRL no longer drifts.

| figure | typical | slow_cold | slow_hot | fast_cold | fast_hot | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|---|
| updn.trim_code | 7 | 7 | 7 | 7 | 6 | 7 | 7 |
| updn.pump_current_ua | 9.951 | 9.961 | 9.953 | 9.952 | 9.914 | 9.947 | 9.938 |
| updn.mismatch_pct | 0.4248 | 0.6997 | 0.7429 | 0.5388 | 0.614 | 0.447 | 0.3986 |
| updn.gain_error_pct | 0.609 | 0.698 | 0.634 | 0.622 | 2.525 | 0.568 | 0.48 |
| updn.up_ua | 9.954 | 9.951 | 9.949 | 9.962 | 9.926 | 9.947 | 9.934 |
| updn.dn_ua | 9.948 | 9.972 | 9.958 | 9.942 | 9.902 | 9.948 | 9.942 |
| ripple.ripple_mv | 0.02532 | 0.08291 | 0.1181 | 0.04477 | 0.4423 | 0.07628 | 0.08105 |
| ripple.ripple_lock_mv | 0.02503 | 0.02362 | 0.1156 | 0.02123 | 0.09697 | 0.02646 | 0.02582 |
| ripple.lock_width_ps | 212.5 | 332.3 | 224.4 | 237.3 | 689.5 | 289.7 | 311.3 |
| supply.supply_ua | 19.91 | 19.37 | 19.69 | 20.21 | 20.4 | 19.56 | 19.83 |
| charge.q_up_fc | 1.473 | 0.7101 | 9.653 | 1.05 | 5.377 | 0.8209 | 0.8033 |
| charge.q_dn_fc | 1.696 | 1.664 | 1.588 | 1.595 | 1.498 | 1.679 | 1.628 |
| charge.charge_up_fc | -0.5179 | -1.28 | 7.663 | -0.9425 | 3.392 | -1.169 | -1.184 |
| charge.charge_dn_fc | -0.2931 | -0.33 | -0.4039 | -0.3937 | -0.4819 | -0.3109 | -0.3603 |

| figure | typical | slow_cold | slow_hot | fast_cold | fast_hot | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|---|
| charge_20ns.q_up_fc | 120.7 | 110.2 | 144.9 | 106.2 | 134.6 | 108.8 | 107.7 |
| charge_20ns.q_dn_fc | 114.4 | 109.7 | 119.9 | 107.9 | 117.4 | 108.6 | 108.9 |

| figure | typical | slow_cold | slow_hot | fast_cold | fast_hot | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|---|
| operating.leak_na | -0.001125 | -0.0004323 | 0.2479 | 0.0006957 | 0.2755 | -0.002057 | -0.00152 |
| operating.v_ibias | 0.2961 | 0.3567 | 0.3035 | 0.2907 | 0.2369 | 0.3397 | 0.307 |
| operating.v_pbias | 0.6469 | 0.5304 | 0.5515 | 0.7501 | 0.7767 | 0.6042 | 0.5553 |
| operating.v_park | 0.5952 | 0.5749 | 0.6514 | 0.5384 | 0.6316 | 0.5667 | 0.5406 |
| operating.v_ncas | 0.5456 | 0.5408 | 0.5946 | 0.4965 | 0.5495 | 0.5305 | 0.5015 |
| operating.v_pcas | 0.432 | 0.3947 | 0.3348 | 0.5391 | 0.4936 | 0.4512 | 0.3709 |
| operating.nmos_park_v | 0.2991 | 0.2182 | 0.3479 | 0.2477 | 0.3948 | 0.227 | 0.2336 |
| operating.pmos_park_v | 0.05166 | -0.04447 | -0.09984 | 0.2117 | 0.145 | 0.03758 | 0.01473 |
| operating.mn0_vds | 0.2014 | 0.1182 | 0.2277 | 0.1674 | 0.2197 | 0.1315 | 0.1503 |
| operating.mnc0_vds | 0.09458 | 0.2384 | 0.07564 | 0.1232 | 0.01708 | 0.2081 | 0.1566 |
| operating.mnc0_vdsat | 0.1221 | 0.0951 | 0.1416 | 0.09924 | 0.1664 | 0.09656 | 0.09854 |
| operating.mn1_vds | 0.2184 | 0.1276 | 0.2502 | 0.1806 | 0.303 | 0.142 | 0.1625 |
| operating.mn1_vdsat | 0.1518 | 0.1246 | 0.18 | 0.1218 | 0.1766 | 0.1238 | 0.1226 |
| operating.mp1_vsd | 0.2935 | 0.21 | 0.3106 | 0.2721 | 0.3636 | 0.2223 | 0.2501 |
| operating.mp1_vdsat | 0.208 | 0.1785 | 0.2361 | 0.1759 | 0.2301 | 0.1769 | 0.1776 |
| operating.gm_i_mn1 | 14.07 | 17 | 11.63 | 17.75 | 11.98 | 17.27 | 17.59 |
| operating.gm_i_mp1 | 8.572 | 9.723 | 7.599 | 9.931 | 7.829 | 9.822 | 9.852 |
| operating.switch_n_mv | 0.1027 | 0.1085 | 0.1308 | 0.08617 | 0.108 | 0.105 | 0.09977 |
| operating.switch_p_mv | 0.306 | 0.3506 | 0.4031 | 0.2143 | 0.2451 | 0.2696 | 0.3238 |
