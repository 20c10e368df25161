# First design on the pulse bench

Command: `python blocks/pump_extracted.py --corners all --samples 0 --extracted-benches pulse --workers 2 --out build/first_pulse`, run on 2026-12-20 under `taskset -c 6,7` in a copy of the work tree whose sizes file had `design.sources = "switched"`, so the first, source-switched pump was built from the same description. The extracted netlist was made by `signoff extract signoff/fll_pump.toml charge_pump` from that copy's layout, which matches the first design's committed placement report. The script ran the schematic benches too; their figures are those of run 2026-12-19-pump-benches and are not repeated here.

The table gives the pulse bench on the extracted netlist. On the schematic the bench failed at every corner, because the charge of each width case still moved by more than 0.05 fC from one 200 ns repeat to the next. At typical the six alternating periods passed 0.55, 1.12, 1.92, 0.74, 0.89 and -0.23 fC. The parked source nodes of the first design take several pulses to reach their periodic level, which the charge bench's nine 1 us periods allowed for.

| figure | typical | slow_cold | slow_hot | fast_cold | fast_hot | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|---|
| pulse.gain_pct | 5.785 | 10.13 | 33.05 | 2.901 | 7.638 | 7.658 | 8.346 |
| pulse.equal_width_fc | 0.007654 | -0.02036 | 0.07228 | -0.02526 | 0.07592 | -0.02241 | -0.01963 |
| pulse.q_up_200_fc | 0.08138 | -0.007551 | 0.08282 | 0.05806 | 0.1603 | 0.02353 | 0.02522 |
| pulse.q_dn_200_fc | 0.09433 | 0.04759 | 0.08309 | 0.1303 | 0.1656 | 0.1003 | 0.09594 |

The gain is 3 to 33 % of I x 100 ps against the row's 75 to 125 %, and a lone 200 ps pulse passes under 0.17 fC of the ideal 2 fC.
