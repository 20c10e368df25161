# Pump benches on the schematic and on the layout extracted with resistance, commit 4107e91

Commands, from the project's root with the layout of commit 4107e91 (the comments of 9583358 changed no shape):

    signoff extract signoff/fll_pump.toml charge_pump
    taskset -c 1-7 .venv/bin/python blocks/pump_extracted.py --corners all --samples 40 --workers 7 --out build/pump_extracted_rc

The extracted netlist is signoff's, with wire resistance (`parasitics = "rc"` for charge_pump). Both views ran the same benches with the bench's IBIAS source and its 16-code search, at the seven corners of the specification, and the 40-sample Monte Carlo at typical with seeds 1 to 40, each sample trimmed. The netlist is not committed; `signoff extract` at the commit writes it again. The table is build/pump_extracted_rc/table.md as the script wrote it. A move is flagged when it exceeds a quarter of the schematic figure's distance to its limit: the specification's rows for mismatch, pump current, ripple and supply, and the plan's 9 fC a pulse and side for the charge figures.

| figure | corner | schematic | extracted | change | moved by more than a quarter of its margin |
|---|---|---|---|---|---|
| updn.trim_code | typical | 7 | 8 | +1 |  |
| updn.trim_code | slow_cold | 7 | 8 | +1 |  |
| updn.trim_code | slow_hot | 7 | 8 | +1 |  |
| updn.trim_code | fast_cold | 7 | 8 | +1 |  |
| updn.trim_code | fast_hot | 6 | 7 | +1 |  |
| updn.trim_code | slow_n_fast_p | 7 | 8 | +1 |  |
| updn.trim_code | fast_n_slow_p | 7 | 8 | +1 |  |
| updn.pump_current_ua | typical | 9.951 | 10.08 | +0.13 | yes |
| updn.pump_current_ua | slow_cold | 9.961 | 10.07 | +0.108 | yes |
| updn.pump_current_ua | slow_hot | 9.953 | 10.1 | +0.144 | yes |
| updn.pump_current_ua | fast_cold | 9.952 | 10.06 | +0.11 | yes |
| updn.pump_current_ua | fast_hot | 9.914 | 10.06 | +0.148 | yes |
| updn.pump_current_ua | slow_n_fast_p | 9.947 | 10.06 | +0.11 | yes |
| updn.pump_current_ua | fast_n_slow_p | 9.938 | 10.05 | +0.111 | yes |
| updn.mismatch_pct | typical | 0.4248 | 0.685 | +0.26 | no |
| updn.mismatch_pct | slow_cold | 0.6997 | 0.7943 | +0.0947 | no |
| updn.mismatch_pct | slow_hot | 0.7429 | 0.5687 | -0.174 | no |
| updn.mismatch_pct | fast_cold | 0.5388 | 0.9017 | +0.363 | no |
| updn.mismatch_pct | fast_hot | 0.614 | 0.8145 | +0.201 | no |
| updn.mismatch_pct | slow_n_fast_p | 0.447 | 0.7858 | +0.339 | no |
| updn.mismatch_pct | fast_n_slow_p | 0.3986 | 0.648 | +0.249 | no |
| updn.gain_error_pct | typical | 0.609 | -0.2776 | -0.887 |  |
| updn.gain_error_pct | slow_cold | 0.698 | -0.3745 | -1.07 |  |
| updn.gain_error_pct | slow_hot | 0.634 | -0.1194 | -0.753 |  |
| updn.gain_error_pct | fast_cold | 0.622 | -0.4614 | -1.08 |  |
| updn.gain_error_pct | fast_hot | 2.525 | 1.732 | -0.793 |  |
| updn.gain_error_pct | slow_n_fast_p | 0.568 | -0.5014 | -1.07 |  |
| updn.gain_error_pct | fast_n_slow_p | 0.48 | -0.5932 | -1.07 |  |
| updn.up_ua | typical | 9.954 | 10.1 | +0.143 |  |
| updn.up_ua | slow_cold | 9.951 | 10.08 | +0.126 |  |
| updn.up_ua | slow_hot | 9.949 | 10.1 | +0.154 |  |
| updn.up_ua | fast_cold | 9.962 | 10.09 | +0.129 |  |
| updn.up_ua | fast_hot | 9.926 | 10.08 | +0.158 |  |
| updn.up_ua | slow_n_fast_p | 9.947 | 10.08 | +0.128 |  |
| updn.up_ua | fast_n_slow_p | 9.934 | 10.06 | +0.129 |  |
| updn.dn_ua | typical | 9.948 | 10.06 | +0.117 |  |
| updn.dn_ua | slow_cold | 9.972 | 10.06 | +0.0894 |  |
| updn.dn_ua | slow_hot | 9.958 | 10.09 | +0.134 |  |
| updn.dn_ua | fast_cold | 9.942 | 10.03 | +0.0915 |  |
| updn.dn_ua | fast_hot | 9.902 | 10.04 | +0.138 |  |
| updn.dn_ua | slow_n_fast_p | 9.948 | 10.04 | +0.0921 |  |
| updn.dn_ua | fast_n_slow_p | 9.942 | 10.03 | +0.0921 |  |
| ripple.ripple_mv | typical | 0.02532 | 0.5487 | +0.523 | yes |
| ripple.ripple_mv | slow_cold | 0.08291 | 0.5173 | +0.434 | no |
| ripple.ripple_mv | slow_hot | 0.1181 | 0.629 | +0.511 | yes |
| ripple.ripple_mv | fast_cold | 0.04477 | 0.7975 | +0.753 | yes |
| ripple.ripple_mv | fast_hot | 0.4423 | 0.7433 | +0.301 | no |
| ripple.ripple_mv | slow_n_fast_p | 0.07628 | 0.5146 | +0.438 | no |
| ripple.ripple_mv | fast_n_slow_p | 0.08105 | 0.5292 | +0.448 | no |
| supply.supply_ua | typical | 19.93 | 20.29 | +0.358 | no |
| supply.supply_ua | slow_cold | 19.37 | 19.7 | +0.327 | no |
| supply.supply_ua | slow_hot | 19.69 | 20.06 | +0.366 | no |
| supply.supply_ua | fast_cold | 20.26 | 20.6 | +0.347 | no |
| supply.supply_ua | fast_hot | 20.52 | 20.9 | +0.382 | no |
| supply.supply_ua | slow_n_fast_p | 19.57 | 19.9 | +0.335 | no |
| supply.supply_ua | fast_n_slow_p | 19.84 | 20.18 | +0.342 | no |
| charge.q_up_fc | typical | 1.473 | 0.1489 | -1.32 |  |
| charge.q_up_fc | slow_cold | 0.71 | 6.535 | +5.82 |  |
| charge.q_up_fc | slow_hot | 9.652 | 0.305 | -9.35 |  |
| charge.q_up_fc | fast_cold | 1.05 | 0.00465 | -1.05 |  |
| charge.q_up_fc | fast_hot | 5.376 | 0.8305 | -4.55 |  |
| charge.q_up_fc | slow_n_fast_p | 0.821 | 0.002306 | -0.819 |  |
| charge.q_up_fc | fast_n_slow_p | 0.8033 | 0.0121 | -0.791 |  |
| charge.q_dn_fc | typical | 1.696 | 0.01529 | -1.68 |  |
| charge.q_dn_fc | slow_cold | 1.665 | -6.533 | -8.2 |  |
| charge.q_dn_fc | slow_hot | 1.588 | -0.2028 | -1.79 |  |
| charge.q_dn_fc | fast_cold | 1.595 | 0.007373 | -1.59 |  |
| charge.q_dn_fc | fast_hot | 1.498 | 0.3486 | -1.15 |  |
| charge.q_dn_fc | slow_n_fast_p | 1.678 | 0.003271 | -1.68 |  |
| charge.q_dn_fc | fast_n_slow_p | 1.628 | 0.00263 | -1.63 |  |
| charge.charge_up_fc | typical | -0.5177 | -1.871 | -1.35 | no |
| charge.charge_up_fc | slow_cold | -1.28 | 4.52 | +5.8 | yes |
| charge.charge_up_fc | slow_hot | 7.662 | -1.715 | -9.38 | yes |
| charge.charge_up_fc | fast_cold | -0.9425 | -2.014 | -1.07 | no |
| charge.charge_up_fc | fast_hot | 3.391 | -1.186 | -4.58 | yes |
| charge.charge_up_fc | slow_n_fast_p | -1.168 | -2.013 | -0.844 | no |
| charge.charge_up_fc | fast_n_slow_p | -1.184 | -2.001 | -0.817 | no |
| charge.charge_dn_fc | typical | -0.2931 | -1.998 | -1.7 | no |
| charge.charge_dn_fc | slow_cold | -0.3299 | -6.533 | -6.2 | yes |
| charge.charge_dn_fc | slow_hot | -0.404 | -2.221 | -1.82 | no |
| charge.charge_dn_fc | fast_cold | -0.3937 | -1.999 | -1.61 | no |
| charge.charge_dn_fc | fast_hot | -0.4819 | -1.659 | -1.18 | no |
| charge.charge_dn_fc | slow_n_fast_p | -0.311 | -2.005 | -1.69 | no |
| charge.charge_dn_fc | fast_n_slow_p | -0.3603 | 0.002592 | +0.363 | no |

| VCTRL V | schematic mean % | schematic sigma % | schematic 3 sigma % | extracted mean % | extracted sigma % | extracted 3 sigma % |
|---|---|---|---|---|---|---|
| 0.4 | 0.469 | 0.487 | 1.929 | 0.709 | 0.467 | 2.109 |
| 0.6 | 0.109 | 0.486 | 1.567 | 0.353 | 0.467 | 1.753 |
| 0.8 | -0.205 | 0.486 | 1.662 | 0.041 | 0.466 | 1.440 |

The wiring of the source nodes is not scaled to their currents (design review L4), so it takes some of the drop that the replica switches share out. The pump reads about 1 % low at a given code, every corner trims one code higher, and the trimmed current lands 0.11 to 0.15 uA higher. The systematic mismatch at 0.4 V rises to 0.71 %, which takes the 3 sigma there to 2.11 %. The supply rises by about 0.35 uA, the gate current of the capacitor MDC between the drivers' rails. At slow_cold the charge bench reads 6.5 fC on UP and -6.5 fC on DN, which its own settle check passed; every other corner passes under 0.9 fC a pulse.
