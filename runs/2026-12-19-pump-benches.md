# Pump benches on the sized schematic, all seven corners

Command: `python blocks/pump_benches.py --corners typical,slow_cold,slow_hot,fast_cold,fast_hot,slow_n_fast_p,fast_n_slow_p --workers 4 --out build/benches_all`, on the sizes written by run 2026-12-19-sizing (trial 58), on 2026-12-19. The tables below were written by that script (build/benches_all/table.md) and copied here unchanged. Every run passed. The schematic has no layout parasitics, and IBIAS is the bench's ideal source.

Charge per pulse is for 200 ps pulses. q is the charge that one pulse of one side gives a held VCTRL, and charge is q less the side's DC current times 200 ps.

| figure | typical | slow_cold | slow_hot | fast_cold | fast_hot | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|---|
| updn.trim_code | 7 | 7 | 7 | 7 | 5 | 7 | 7 |
| updn.pump_current_ua | 10.01 | 9.924 | 10.06 | 9.962 | 9.903 | 9.931 | 9.934 |
| updn.mismatch_pct | 0.5022 | 0.3327 | 0.6275 | 0.5632 | 1.803 | 0.3977 | 0.3981 |
| updn.up_ua | 10.02 | 9.923 | 10.06 | 9.976 | 9.934 | 9.935 | 9.936 |
| updn.dn_ua | 10 | 9.924 | 10.05 | 9.949 | 9.873 | 9.927 | 9.933 |
| ripple.ripple_mv | 0.07755 | 0.07801 | 0.1158 | 0.07238 | 0.1091 | 0.07952 | 0.08082 |
| supply.supply_ua | 20.54 | 19.8 | 20.37 | 20.78 | 20.86 | 20.05 | 20.35 |
| charge.q_up_fc | 0.8978 | 0.5641 | 3.181 | 0.3235 | 1.371 | 0.7309 | 0.8045 |
| charge.q_dn_fc | 1.685 | 0.1189 | 1.602 | 0.9064 | 1.517 | 0.2606 | 0.6076 |
| charge.charge_up_fc | -1.106 | -1.421 | 1.169 | -1.672 | -0.6155 | -1.256 | -1.183 |
| charge.charge_dn_fc | -0.3155 | -1.866 | -0.4092 | -1.083 | -0.4575 | -1.725 | -1.379 |

| figure | typical | slow_cold | slow_hot | fast_cold | fast_hot | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|---|
| operating.leak_na | -0.0006943 | -0.0006559 | 0.3021 | 0.002333 | 0.3285 | -0.001969 | -0.001953 |
| operating.v_ibias | 0.3102 | 0.3684 | 0.3209 | 0.3015 | 0.2517 | 0.3514 | 0.3181 |
| operating.v_pbias | 0.7178 | 0.5932 | 0.6318 | 0.8109 | 0.8549 | 0.6659 | 0.6172 |
| operating.v_park | 0.6371 | 0.6092 | 0.7025 | 0.5712 | 0.673 | 0.6011 | 0.5735 |
| operating.v_ncas | 0.6766 | 0.6368 | 0.7479 | 0.6043 | 0.7096 | 0.6303 | 0.6046 |
| operating.v_pcas | 0.3226 | 0.3075 | 0.2178 | 0.4373 | 0.3691 | 0.359 | 0.2767 |
| operating.nmos_park_v | 0.327 | 0.2407 | 0.3816 | 0.2698 | 0.4213 | 0.2498 | 0.2555 |
| operating.pmos_park_v | 0.08067 | -0.01593 | -0.07078 | 0.2396 | 0.1819 | 0.06476 | 0.04369 |
| operating.mn0_vds | 0.2753 | 0.1906 | 0.2925 | 0.2469 | 0.2413 | 0.2076 | 0.2296 |
| operating.mn1_vds | 0.3159 | 0.1999 | 0.3604 | 0.2647 | 0.4214 | 0.2179 | 0.2422 |
| operating.mn1_vdsat | 0.1575 | 0.1291 | 0.187 | 0.1264 | 0.1828 | 0.1284 | 0.1271 |
| operating.mp1_vsd | 0.386 | 0.2845 | 0.4067 | 0.3592 | 0.4689 | 0.3009 | 0.3303 |
| operating.mp1_vdsat | 0.1665 | 0.1402 | 0.1909 | 0.1386 | 0.1864 | 0.1391 | 0.1398 |
| operating.gm_i_mn1 | 13.16 | 16.12 | 10.86 | 16.64 | 11.25 | 16.25 | 16.51 |
| operating.gm_i_mp1 | 11.61 | 13.46 | 10.22 | 13.62 | 10.55 | 13.57 | 13.5 |
| operating.switch_n_mv | 0.1033 | 0.108 | 0.1321 | 0.08623 | 0.1077 | 0.1048 | 0.09968 |
| operating.switch_p_mv | 0.308 | 0.3496 | 0.4076 | 0.2146 | 0.2453 | 0.2693 | 0.3238 |
