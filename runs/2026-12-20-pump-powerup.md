# Power-up of the charge pump

The power-up bench (benches/powerup.sp) ramps VDD from 0 V, holds IBIAS off until 10 us after the ramp and then steps it in 100 ns to the current that the pump benches' trim search chooses, and reads the supply current and the pump's bias nodes 40 us later. UP and DN follow VDD to a fixed state. The same deck then solves the operating point of the same sources, and the script also runs the supply bench, so the end of each transient is compared with the supply bench's operating point for that UP/DN state. The bench integrates with Gear. With the trapezoidal rule the supply current alternated by 0.34 uA between every two time steps, because VC sits straight across the loop filter. A first run in that form was discarded.

Commands, from the project's root at commit 566c9e5 with this record's bench, script and runner:

    .venv/bin/python blocks/charge_pump.py --out build
    signoff extract signoff/fll_pump.toml charge_pump
    .venv/bin/python blocks/pump_powerup.py --states 00,10,01,11 --out build/powerup

The schematic netlist is the same as the committed views/charge_pump.spice. The extracted netlist is signoff's, with wire resistance, written in a copy of commit 566c9e5, and is not committed. This record's run pointed `--schematic`, `--extracted` and `--out` at scratch folders in place of build/, and the table is its table.md as the script wrote it. Every run passed the runner's checks: no transient fallback, and no current above 10 nA in VUP or VDN at an operating point.

## Results

| netlist | corner | VDD ramp | UP DN | code | end of run (uA) | DC, same deck (uA) | DC, supply bench (uA) | change over the last 5 us (uA) | bias node furthest from DC (uV) |
|---|---|---|---|---|---|---|---|---|---|
| schematic | slow_cold | 1us | 00 | 7 | 9.421 | 9.421 | 9.421 | -0.000 | pcas -2.0 |
| schematic | slow_cold | 1us | 10 | 7 | 19.373 | 19.372 | 19.373 | -0.000 | ncas +1.0 |
| schematic | slow_cold | 1us | 01 | 7 | 9.421 | 9.421 | 9.421 | -0.000 | pcas -1.0 |
| schematic | slow_cold | 1us | 11 | 7 | 19.372 | 19.372 | 19.373 | +0.000 | ibias +0.0 |
| schematic | slow_cold | 100us | 00 | 7 | 9.421 | 9.421 | 9.421 | -0.000 | pcas -2.0 |
| schematic | slow_cold | 100us | 10 | 7 | 19.373 | 19.372 | 19.373 | -0.000 | ncas +1.0 |
| schematic | slow_cold | 100us | 01 | 7 | 9.421 | 9.421 | 9.421 | -0.000 | pcas -1.0 |
| schematic | slow_cold | 100us | 11 | 7 | 19.372 | 19.372 | 19.373 | -0.000 | ibias +0.0 |
| schematic | typical | 1us | 00 | 7 | 9.972 | 9.972 | 9.972 | -0.000 | ncas +2.0 |
| schematic | typical | 1us | 10 | 7 | 19.926 | 19.925 | 19.925 | -0.000 | ncas +2.0 |
| schematic | typical | 1us | 01 | 7 | 9.973 | 9.973 | 9.973 | +0.000 | ibias +0.0 |
| schematic | typical | 1us | 11 | 7 | 19.927 | 19.927 | 19.927 | +0.000 | ibias +0.0 |
| schematic | typical | 100us | 00 | 7 | 9.972 | 9.972 | 9.972 | -0.000 | ncas +2.0 |
| schematic | typical | 100us | 10 | 7 | 19.926 | 19.925 | 19.925 | -0.000 | ncas +2.0 |
| schematic | typical | 100us | 01 | 7 | 9.973 | 9.973 | 9.973 | +0.000 | ibias +0.0 |
| schematic | typical | 100us | 11 | 7 | 19.927 | 19.927 | 19.927 | +0.000 | ibias +0.0 |
| schematic | fast_hot | 1us | 00 | 6 | 10.654 | 10.654 | 10.654 | +0.000 | ibias +0.0 |
| schematic | fast_hot | 1us | 10 | 6 | 20.496 | 20.496 | 20.496 | +0.000 | ibias +0.0 |
| schematic | fast_hot | 1us | 01 | 6 | 10.681 | 10.681 | 10.681 | -0.000 | ibias +0.0 |
| schematic | fast_hot | 1us | 11 | 6 | 20.522 | 20.522 | 20.522 | -0.000 | ibias +0.0 |
| schematic | fast_hot | 100us | 00 | 6 | 10.654 | 10.654 | 10.654 | -0.000 | ibias +0.0 |
| schematic | fast_hot | 100us | 10 | 6 | 20.496 | 20.496 | 20.496 | -0.000 | ibias +0.0 |
| schematic | fast_hot | 100us | 01 | 6 | 10.681 | 10.681 | 10.681 | -0.000 | ibias +0.0 |
| schematic | fast_hot | 100us | 11 | 6 | 20.522 | 20.522 | 20.522 | -0.000 | ibias +0.0 |
| extracted | slow_cold | 1us | 00 | 8 | 9.621 | 9.621 | 9.621 | -0.000 | pcas -4.0 |
| extracted | slow_cold | 1us | 10 | 8 | 19.699 | 19.698 | 19.698 | -0.000 | ncas +3.0 |
| extracted | slow_cold | 1us | 01 | 8 | 9.622 | 9.622 | 9.622 | -0.000 | pcas -2.0 |
| extracted | slow_cold | 1us | 11 | 8 | 19.700 | 19.700 | 19.700 | +0.000 | ibias +0.0 |
| extracted | slow_cold | 100us | 00 | 8 | 9.621 | 9.621 | 9.621 | -0.000 | pcas -4.0 |
| extracted | slow_cold | 100us | 10 | 8 | 19.699 | 19.698 | 19.698 | -0.000 | ncas +3.0 |
| extracted | slow_cold | 100us | 01 | 8 | 9.622 | 9.622 | 9.622 | -0.000 | pcas -2.0 |
| extracted | slow_cold | 100us | 11 | 8 | 19.700 | 19.700 | 19.700 | +0.000 | ibias +0.0 |
| extracted | typical | 1us | 00 | 8 | 10.186 | 10.186 | 10.186 | -0.000 | ncas +5.0 |
| extracted | typical | 1us | 10 | 8 | 20.284 | 20.283 | 20.283 | -0.000 | ncas +5.0 |
| extracted | typical | 1us | 01 | 8 | 10.189 | 10.189 | 10.189 | -0.000 | ibias +0.0 |
| extracted | typical | 1us | 11 | 8 | 20.286 | 20.286 | 20.286 | +0.000 | ibias +0.0 |
| extracted | typical | 100us | 00 | 8 | 10.186 | 10.186 | 10.186 | -0.000 | ncas +5.0 |
| extracted | typical | 100us | 10 | 8 | 20.284 | 20.283 | 20.283 | -0.000 | ncas +5.0 |
| extracted | typical | 100us | 01 | 8 | 10.189 | 10.189 | 10.189 | -0.000 | ibias +0.0 |
| extracted | typical | 100us | 11 | 8 | 20.286 | 20.286 | 20.286 | -0.000 | ibias +0.0 |
| extracted | fast_hot | 1us | 00 | 7 | 10.878 | 10.878 | 10.878 | -0.000 | ibias +0.0 |
| extracted | fast_hot | 1us | 10 | 7 | 20.878 | 20.878 | 20.878 | -0.000 | ibias +0.0 |
| extracted | fast_hot | 1us | 01 | 7 | 10.905 | 10.905 | 10.905 | -0.000 | ibias +0.0 |
| extracted | fast_hot | 1us | 11 | 7 | 20.904 | 20.904 | 20.904 | -0.000 | ibias +0.0 |
| extracted | fast_hot | 100us | 00 | 7 | 10.878 | 10.878 | 10.878 | -0.000 | ibias +0.0 |
| extracted | fast_hot | 100us | 10 | 7 | 20.878 | 20.878 | 20.878 | -0.000 | ibias +0.0 |
| extracted | fast_hot | 100us | 01 | 7 | 10.905 | 10.905 | 10.905 | -0.000 | ibias +0.0 |
| extracted | fast_hot | 100us | 11 | 7 | 20.904 | 20.904 | 20.904 | -0.000 | ibias +0.0 |

The supply current at the end of every run is within 0.3 nA of the operating point and moved by less than 0.06 nA over the last 5 us. The bias nodes (IBIAS, PBIAS, NCAS, PCAS and VPARK) are within 5 uV of it, which is the resolution of the printed values. Both ramps end in the same state at every corner, state and netlist. The same 48 runs on extraction A (below) gave the same values to the printed digits. We found no second state of the pump's bias.

## Operating points without rshunt

We also ran the pump benches with `.option rshunt=1e12` removed, at slow_cold, on two extractions of the same layout. They differ only in the names that Magic gives to the pieces of VDD and VSS. Extraction A was made from a copy of the work tree on commit 65cb18f while other changes were in progress, and extraction B at commit 566c9e5. Stripped of those names and of the instance names, the two netlists have the same lines.

| extraction | bench | what ngspice did | printed |
|---|---|---|---|
| A | supply | state 00: dynamic gmin, true gmin and source stepping failed, then the transient operating point; VDD delivered 20.9 uA, VUP carried 0.804 uA and VDN 0.600 uA. State 01: source stepping. | supply_ua = 19.70, from state 11, so the broken point did not show |
| A | charge | DN on and the operating points of all three transients fell back to the transient operating point; gate currents stayed at 22 pA | q_up_fc = 6.534 and q_dn_fc = -6.534, where the bench with rshunt gives -0.097 and 0.097 |
| A | updn, ripple | converged; the ripple bench's transient operating points by source stepping | as with rshunt |
| B | supply | states 00 and 01 by source stepping; state 00 draws 9.620 uA | supply_ua = 19.70 |

The runner now fails the supply and charge runs of extraction A. The charge case shows why both checks are kept: its fallback points carried ordinary gate currents, and only the fallback lines mark them. With rshunt (`blocks/pump_extracted.py --corners typical,slow_cold,fast_hot --samples 0` on extraction A), no stepping method failed at any operating point of the pump benches and every run passed the runner's checks, and the state 00 point is the one that the power-up runs end in (9.621 uA at slow_cold). The shunt does not hide a state, so the pump benches keep it.

## Gate leakage

A source that drives only gates still carries the kit's gate leakage. The supply bench, run through the runner on the schematic at the seven corners, reads these largest currents in VUP or VDN:

| corner | typical | slow_cold | slow_hot | fast_cold | fast_hot | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|---|
| VUP, VDN (nA) | 0.150 | 0.024 | 0.047 | 0.501 | 1.093 | 0.138 | 0.135 |

On extraction A the fast_hot figure is 1.062 nA. The TRIM sources of the reference benches carry at most 0.082 nA (fast_hot, schematic). The runner's limit is therefore 10 nA, a decade above the leakage and about 60 times under the 0.6 to 0.8 uA of the broken point.
