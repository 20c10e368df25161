# PARK buffer of the steered pump

The buffer holds PARK at VCTRL. It is two stages with a class-AB output: an NMOS pair MB1/MB2 with a tail MBT taken from IBIAS, PMOS diode loads MBA/MBB whose currents are copied into one branch (MBXB sources into BX, MBXA with MBND and MBNY sinks from BY), a floating pair MBPF/MBNF between the output gates BX and BY, and the output devices MBPO (sources into PARK) and MBNO (sinks). Replica stacks MBSP, MBSP2, MBPD1, MBPD2, MBSN, MBND1 and MBND2 set the output's quiescent current. VCTRL drives only the gate of MB1. PARK has 4 cap_cmim units of 10.2 um to VSS.

## Standalone design

The topology and its first two sizings were worked out on the cell alone, with decks that the project does not keep: the cell's IBIAS came from an ideal 2.5 uA into a 12/11 um NMOS diode, and PARK was loaded by an ideal current source of 0, +10 or -10 uA. Figures are the worst over VCTRL 0.4, 0.6 and 0.8 V and the seven corners.

| figure | first sizing | second sizing |
|---|---|---|
| quiescent current, bias branches included | 1.14 to 1.77 uA | 1.20 to 1.99 uA |
| settled error with 10 uA either way | 6.0 mV | 8.4 mV |
| error 100 ns after a held 10 uA is released | -67.7 mV at slow_hot | -19.1 mV at fast_hot |
| phase margin at zero load | 35 deg at slow_cold | 45.05 deg at fast_cold |
| offset, 40 samples at typical | 3.9 mV sigma | 6.9 mV sigma, 14.6 mV the largest |

The second sizing shrank the diode loads and copies from 2/2 to 1.6/0.8 um, moved poles away from crossover and cost offset. It is the sizing in `blocks/charge_pump.sizes.toml`, with the Miller capacitors below.

## Compensation inside the pump

In the pump the second sizing, with its single Miller capacitor CMB from BY to PARK (2 units of 6 um), had 44.4 to 53.6 deg of phase margin but only 1.7 to 3.8 dB of gain margin at the seven corners (`python blocks/pump_loop.py --corners all`, schematic). The smallest gain margin is with UP on and DN parked, where PARK sources 10 uA. A second capacitor CXB from BX to PARK was added. Each variant was built from the sizes file with the named change and run through benches/loop.sp (open netlist from `blocks/pump_loop.py`) and benches/acquisition.sp with the project's runner, at typical, slow_cold, fast_cold and fast_hot, by a script outside the project. Acquisition figures are at VCTRL 0.6 V.

| variant (schematic) | phase margin (deg) | gain margin (dB) | PARK error at the edges (mV) | held side's swing (%) |
|---|---|---|---|---|
| CMB 2 units, no CXB | 44.4 to 53.4 | 1.7 to 3.8 | 11.8 to 17.4 | 0.47 to 0.63 |
| CMB 2, CXB 1 unit | 48.5 to 57.4 | 11.5 to 13.5 | 4.7 to 16.8, 41.4 at slow_hot | 0.09 to 0.18 |
| CMB 2, CXB 1, MBND and MBNY at 2/2 um | 45.4 to 54.7 | 10.4 to 12.6 | 3.3 to 18.4, 42.8 at slow_hot | 0.09 to 0.19 |
| CMB 2, CXB 1, every copy at 2/2 um | 34.2 to 44.3 | 6.7 to 9.2 | 8.0 to 57 | 0.08 to 0.17 |

The extraction lowers the margins. Each of the variants below was laid out, passed signoff's drc and lvs, and was extracted with `signoff extract`; the loop was broken at MB2's gate in a copy of the extracted netlist by a script outside the project, and the acquisition bench ran on the extracted netlist itself, all at typical except where named.

| variant (extracted) | phase margin typical / slow_cold (deg) | gain margin typical / slow_cold (dB) | PARK error at the edges (mV) | held side's swing (%) | PARK peak (mV) |
|---|---|---|---|---|---|
| CMB 2, CXB 1 | 39.9 / 36.5 | 8.9 / 8.4 | 43.8 | 1.46 | 136 |
| CMB 2, CXB 2 | 46.6 / 42.9 | 10.4 / 9.6 | 56.3 | 1.00 | 101 |
| CMB 3, CXB 1 (its layout failed drc on one Via3, see below) | 49.7 / 46.5 | 10.6 / 10.1 | 43.1 | 1.31 | 123 |
| CMB 3, CXB 2 | 53.1 / 49.7 | 11.7 / 10.9 | 52.3 | 0.87 | 95 |

The layout with CMB 3 and CXB 1 failed signoff's drc on one Via3 where two drops of PARK met, and was extracted only for this comparison. CMB 3 and CXB 2 (five units of 6 um in cp_miller, at a position whose drc passes) were kept, since the loop's margin after extraction came first. More Miller capacitance slows the first stage's recovery after a held side, so PARK is still 52 mV off VCTRL at the next edge on the extracted netlist, against the project's own 20 mV. That edge moves a steered drain node of about 20 fF by that much, about 1 fC against the 9,000 fC that the held side gives in the same period.

With CMB 3 and CXB 2, `python blocks/pump_loop.py --corners all` on the schematic gives:

| corner | phase margin (deg) | gain margin (dB) |
|---|---|---|
| typical | 64.3 | 15.0 |
| slow_cold | 59.8 | 13.9 |
| slow_hot | 65.8 | 15.7 |
| fast_cold | 62.0 | 14.0 |
| fast_hot | 67.7 | 16.1 |
| slow_n_fast_p | 60.4 | 13.9 |
| fast_n_slow_p | 60.6 | 13.9 |
