# Pump benches on the schematic and on the extracted layout, commit cad2498

Commands, from the project's root at commit cad2498:

    signoff extract signoff/fll_pump.toml charge_pump
    .venv/bin/python blocks/pump_extracted.py --corners all --samples 40 --workers 6 --out build/pump_extracted

The extracted netlist is signoff's, capacitance only (Magic, `parasitics = "c"`). Both views ran the same benches with the bench's IBIAS source and its 16-code search, at the seven corners of the specification. The Monte Carlo used the kit's local mismatch sections with seeds 1 to 40 at typical, each sample trimmed by the bench's own search. The table below is build/pump_extracted/table.md as the script wrote it. A move is flagged when it exceeds a quarter of the schematic figure's distance to its limit: the specification's rows for mismatch, pump current, ripple and supply, and the plan's 9 fC a pulse and side for the charge figures.

| figure | corner | schematic | extracted | change | moved by more than a quarter of its margin |
|---|---|---|---|---|---|
| updn.trim_code | typical | 7 | 7 | +0 |  |
| updn.trim_code | slow_cold | 7 | 7 | +0 |  |
| updn.trim_code | slow_hot | 7 | 7 | +0 |  |
| updn.trim_code | fast_cold | 7 | 7 | +0 |  |
| updn.trim_code | fast_hot | 6 | 6 | +0 |  |
| updn.trim_code | slow_n_fast_p | 7 | 7 | +0 |  |
| updn.trim_code | fast_n_slow_p | 7 | 7 | +0 |  |
| updn.pump_current_ua | typical | 9.951 | 9.951 | +1e-05 | no |
| updn.pump_current_ua | slow_cold | 9.961 | 9.961 | +0 | no |
| updn.pump_current_ua | slow_hot | 9.953 | 9.953 | +0 | no |
| updn.pump_current_ua | fast_cold | 9.952 | 9.952 | +1e-05 | no |
| updn.pump_current_ua | fast_hot | 9.914 | 9.914 | +2e-05 | no |
| updn.pump_current_ua | slow_n_fast_p | 9.947 | 9.947 | +1e-05 | no |
| updn.pump_current_ua | fast_n_slow_p | 9.938 | 9.938 | +0 | no |
| updn.mismatch_pct | typical | 0.4248 | 0.4249 | +3.5e-05 | no |
| updn.mismatch_pct | slow_cold | 0.6997 | 0.6997 | +1.8e-05 | no |
| updn.mismatch_pct | slow_hot | 0.7429 | 0.7429 | -1.9e-05 | no |
| updn.mismatch_pct | fast_cold | 0.5388 | 0.5389 | +0.00015 | no |
| updn.mismatch_pct | fast_hot | 0.614 | 0.6141 | +0.000169 | no |
| updn.mismatch_pct | slow_n_fast_p | 0.447 | 0.4471 | +9.4e-05 | no |
| updn.mismatch_pct | fast_n_slow_p | 0.3986 | 0.3986 | +3.5e-05 | no |
| updn.gain_error_pct | typical | 0.609 | 0.609 | +0 |  |
| updn.gain_error_pct | slow_cold | 0.698 | 0.698 | +0 |  |
| updn.gain_error_pct | slow_hot | 0.634 | 0.634 | +0 |  |
| updn.gain_error_pct | fast_cold | 0.622 | 0.622 | +0 |  |
| updn.gain_error_pct | fast_hot | 2.525 | 2.525 | +0 |  |
| updn.gain_error_pct | slow_n_fast_p | 0.568 | 0.568 | +0 |  |
| updn.gain_error_pct | fast_n_slow_p | 0.48 | 0.48 | +0 |  |
| updn.up_ua | typical | 9.954 | 9.954 | +1e-05 |  |
| updn.up_ua | slow_cold | 9.951 | 9.951 | +0 |  |
| updn.up_ua | slow_hot | 9.949 | 9.949 | +1e-05 |  |
| updn.up_ua | fast_cold | 9.962 | 9.962 | +2e-05 |  |
| updn.up_ua | fast_hot | 9.926 | 9.926 | +3e-05 |  |
| updn.up_ua | slow_n_fast_p | 9.947 | 9.947 | +1e-05 |  |
| updn.up_ua | fast_n_slow_p | 9.934 | 9.934 | +0 |  |
| updn.dn_ua | typical | 9.948 | 9.948 | +0 |  |
| updn.dn_ua | slow_cold | 9.972 | 9.972 | +0 |  |
| updn.dn_ua | slow_hot | 9.958 | 9.958 | +0 |  |
| updn.dn_ua | fast_cold | 9.942 | 9.942 | +1e-05 |  |
| updn.dn_ua | fast_hot | 9.902 | 9.902 | +2e-05 |  |
| updn.dn_ua | slow_n_fast_p | 9.948 | 9.948 | +0 |  |
| updn.dn_ua | fast_n_slow_p | 9.942 | 9.942 | +1e-05 |  |
| ripple.ripple_mv | typical | 0.02532 | 0.2338 | +0.208 | no |
| ripple.ripple_mv | slow_cold | 0.08291 | 0.1141 | +0.0312 | no |
| ripple.ripple_mv | slow_hot | 0.1181 | 0.1165 | -0.00157 | no |
| ripple.ripple_mv | fast_cold | 0.04477 | 0.2652 | +0.22 | no |
| ripple.ripple_mv | fast_hot | 0.4423 | 0.3113 | -0.131 | no |
| ripple.ripple_mv | slow_n_fast_p | 0.07628 | 0.1919 | +0.116 | no |
| ripple.ripple_mv | fast_n_slow_p | 0.08105 | 0.192 | +0.111 | no |
| supply.supply_ua | typical | 19.91 | 19.91 | -0.0003 | no |
| supply.supply_ua | slow_cold | 19.37 | 19.37 | -0.0001 | no |
| supply.supply_ua | slow_hot | 19.69 | 19.69 | -0.0001 | no |
| supply.supply_ua | fast_cold | 20.21 | 20.21 | -0.0008 | no |
| supply.supply_ua | fast_hot | 20.4 | 20.4 | -0.0022 | no |
| supply.supply_ua | slow_n_fast_p | 19.56 | 19.56 | -0.0002 | no |
| supply.supply_ua | fast_n_slow_p | 19.83 | 19.83 | -0.0001 | no |
| charge.q_up_fc | typical | 1.473 | 0.4807 | -0.992 |  |
| charge.q_up_fc | slow_cold | 0.7101 | 0.01077 | -0.699 |  |
| charge.q_up_fc | slow_hot | 9.653 | 3.094 | -6.56 |  |
| charge.q_up_fc | fast_cold | 1.05 | 0.0172 | -1.03 |  |
| charge.q_up_fc | fast_hot | 5.377 | 1.462 | -3.92 |  |
| charge.q_up_fc | slow_n_fast_p | 0.8209 | 0.03416 | -0.787 |  |
| charge.q_up_fc | fast_n_slow_p | 0.8033 | 0.1037 | -0.7 |  |
| charge.q_dn_fc | typical | 1.696 | 0.08779 | -1.61 |  |
| charge.q_dn_fc | slow_cold | 1.664 | 0.00319 | -1.66 |  |
| charge.q_dn_fc | slow_hot | 1.588 | -0.06678 | -1.65 |  |
| charge.q_dn_fc | fast_cold | 1.595 | 0.01483 | -1.58 |  |
| charge.q_dn_fc | fast_hot | 1.498 | 1.332 | -0.167 |  |
| charge.q_dn_fc | slow_n_fast_p | 1.679 | 0.009874 | -1.67 |  |
| charge.q_dn_fc | fast_n_slow_p | 1.628 | 0.01063 | -1.62 |  |
| charge.charge_up_fc | typical | -0.5179 | -1.51 | -0.992 | no |
| charge.charge_up_fc | slow_cold | -1.28 | -1.979 | -0.699 | no |
| charge.charge_up_fc | slow_hot | 7.663 | 1.104 | -6.56 | yes |
| charge.charge_up_fc | fast_cold | -0.9425 | -1.975 | -1.03 | no |
| charge.charge_up_fc | fast_hot | 3.392 | -0.5236 | -3.92 | yes |
| charge.charge_up_fc | slow_n_fast_p | -1.169 | -1.955 | -0.787 | no |
| charge.charge_up_fc | fast_n_slow_p | -1.184 | -1.883 | -0.7 | no |
| charge.charge_dn_fc | typical | -0.2931 | -1.902 | -1.61 | no |
| charge.charge_dn_fc | slow_cold | -0.33 | -1.991 | -1.66 | no |
| charge.charge_dn_fc | slow_hot | -0.4039 | -2.058 | -1.65 | no |
| charge.charge_dn_fc | fast_cold | -0.3937 | -1.974 | -1.58 | no |
| charge.charge_dn_fc | fast_hot | -0.4819 | -0.6487 | -0.167 | no |
| charge.charge_dn_fc | slow_n_fast_p | -0.3109 | -1.98 | -1.67 | no |
| charge.charge_dn_fc | fast_n_slow_p | -0.3603 | -1.978 | -1.62 | no |

| VCTRL V | schematic mean % | schematic sigma % | schematic 3 sigma % | extracted mean % | extracted sigma % | extracted 3 sigma % |
|---|---|---|---|---|---|---|
| 0.4 | 0.469 | 0.487 | 1.929 | 0.395 | 0.391 | 1.567 |
| 0.6 | 0.109 | 0.486 | 1.567 | 0.035 | 0.390 | 1.205 |
| 0.8 | -0.205 | 0.486 | 1.662 | -0.279 | 0.390 | 1.448 |

The DC figures do not move, because the extraction adds only capacitance. The charge that a 200 ps pulse passes falls to almost nothing. The wiring adds 204 fF to DN1, 136 fF to UP1, 167 fF to SN1 and 123 fF to SP1 (sums of the Cw elements on each net), and a pulse of 2 fC cannot move nodes of that size. With every Cw element on those four nets taken out of the extracted netlist, the charge bench at typical read 1.21 fC on UP and 1.97 fC on DN, against 0.48 and 0.09 fC with them and 1.47 and 1.70 fC on the schematic (`benches/charge.sp`, one run each, same commit).
