# fll_pump

fll_pump is the charge pump of the FLL with its bias reference. current_reference sources IBIAS, 2.5 uA x (26 + code) / 33.5 at its typical corner, into charge_pump, whose mirrors multiply it by four into the UP and DN currents. The code comes in on TRIM0 to TRIM3 and is chosen for each chip after it is made. The benches choose it at each corner, at that corner's temperature and supply, and in each Monte Carlo sample. They sweep the 16 codes on the extracted fll_pump and keep the one whose mean of UP and DN at VCTRL = 0.6 V is nearest 10 uA.

The two cells are those of `doc/charge_pump.md` and `doc/current_reference.md`. fll_pump adds only wiring, a guard ring and pins, so its schematic (`views/fll_pump.spice`) is two instances.

## Ports

| port | direction | notes |
|---|---|---|
| VDD, VSS | supply | 1.2 V core supply; the pins are the pump's own, and the reference is strapped to them |
| UP, DN | input | pulses of at least 200 ps from the frequency detector, active high, each pin driven by a sg13g2_buf_8 or stronger |
| VCTRL | output | loop filter node, 0.4 to 0.8 V in use |
| TRIM0 to TRIM3 | input | static trim code, TRIM3 is the MSB, CMOS levels |

After extraction the pump passes little of a pulse shorter than 200 ps, so the edges at UP and DN decide how much of a 200 ps pulse gets through. The pulse figures under Rows hold for the benches' 50 ps edges at the pins, and with slower edges less of each pulse gets through. From a sg13g2_buf_2 at slow_cold a pulse 50 ps longer on one side than on the other leaves little net charge, so the loop has a dead zone in lock (design review J1).

## Layout

`blocks/fll_pump.py` draws the block from the two built cells and writes its schematic from the same description. The reference stands on the left, mirrored top to bottom, so that its IBIAS pin faces the pump's across a gap of 14 um and the strap between them is one straight Metal4 wire. The pump's drivers stand in the middle of its device row, about 140 um from the reference, and their UP and DN inputs enter at the far right.

- A ptap guard ring surrounds the whole reference, 2 um off its outline, and is tied to VSS at the pump's VSS pin.
- The pump's VSS pin is the block's VSS pin and its star point. It lies in the gap between the cells, and it must be the block's only VSS connection: a chip ground tied to the guard ring or to the reference's strap would carry the pump's edge currents in the reference's ground, and LVS cannot see that. The reference's ground reaches it on a Metal3 strap of its own, so the drivers' edge currents stay in the pump's rails. In a first layout both grounds met at a bar below the cells, about 6 ohm from the pump, and VCTRL moved by 14 mV against the VSS pin at every pulse edge (run 2026-12-21-fll-flow, section Layout).
- The reference's VDD runs on Metal3 and Metal4 under the pump to the pump's own VDD pin, which is the block's.
- VCTRL leaves the pump's left side and runs up the gap on Metal3 to a pin at the top edge, away from IBIAS and the drivers.
- TRIM0 to TRIM3 run out to the left edge over the guard ring.

| part | area (um2) |
|---|---|
| charge_pump | 27,739 |
| current_reference | 32,585 |
| fll_pump, whole outline (467.67 x 188.88 um) | 88,334 |

signoff's drc, lvs and pex pass on fll_pump, and the kit's antenna deck finds nothing on it (`make antenna`).

## Trim

The reference's trim range was widened for fll_pump (run 2026-12-21-trim-range). B went from 38 to 26 units and the unit current rose to match, so one code is now 2.99 % of the current instead of 2.20 %, and the worst rounding of the trimmed current is half of that, 1.49 % at typical. In exchange every corner and every Monte Carlo sample of the extracted reference lands on codes 1 to 14.

The table below is written by `make flow` from signoff's run of the flow scope. `make trimcodes` checks that the codes that the CI run's ripple bench finds are the same; it is not part of CI, because at slow_cold a ripple run sometimes finds no code (run 2026-12-21-ci-two-cores).

<!-- trim table begin -->
Generated from signoff's run by `python -m iseo_trim.trimtable table`. Do not edit it by hand.

| corner | code | pump current (uA) | UP (uA) | DN (uA) | largest UP/DN mismatch (%) |
|---|---|---|---|---|---|
| typical | 7 | 10.044 | 10.053 | 10.034 | 0.54 |
| slow_cold | 10 | 10.094 | 10.150 | 10.039 | 2.23 |
| slow_hot | 10 | 10.003 | 10.010 | 9.995 | 0.53 |
| fast_cold | 4 | 10.103 | 10.116 | 10.090 | 0.59 |
| fast_hot | 3 | 9.934 | 9.946 | 9.921 | 0.56 |
| slow_n_fast_p | 7 | 10.146 | 10.199 | 10.093 | 1.95 |
| fast_n_slow_p | 7 | 10.057 | 10.063 | 10.050 | 0.59 |

| bench | corner | Monte Carlo runs | runs without a code | lowest code | highest code |
|---|---|---|---|---|---|
| updn | typical | 120 | 3 | 6 | 8 |
| startup | slow_cold | 40 | 2 | 8 | 15 |
<!-- trim table end -->

The table is that of run 2026-12-21-fll-flow. Sample 26 of the updn Monte Carlo row found no code there, because the search of that run held every code to half the mean step; run again with the present search it found code 6. Of the start-up samples at slow_cold, two found no code and sample 29 took code 15 on currents that did not rise with the code (section Rows). The present search fails such a sample instead.

## Rows

The figures are signoff's, on its extraction of fll_pump with wire resistance, from run 2026-12-21-fll-flow. That run held every bench of both scopes. Three runs of it were made again after fixes to the decks, and the table gives those (run 2026-12-21-fll-flow, section Runs made again). The CI job holds the ripple row; the others are held by `make flow`, because their benches take too long for two cores or, for supply, do not converge reliably at slow_cold (section Bench times).

| row | limit | worst | at | scope |
|---|---|---|---|---|
| updn_mismatch | at most 3 % | 2.23 % | slow_cold | flow |
| pump_current | 9.8 to 10.2 uA | 9.934 and 10.146 uA, with the code of each corner | fast_hot and slow_n_fast_p | flow |
| mismatch_3sigma | at most 4 % | 1.92 % at VCTRL 0.4 V | typical, 40 samples | flow |
| ripple | at most 2 mV | 3.33 mV, **not met** at five corners | fast_hot | CI |
| pulse_gain | 75 to 125 % | 75.1 and 120.9 % | slow_n_fast_p and slow_cold | flow |
| supply_current | at most 40 uA | 37.81 uA | fast_cold | flow |
| area (charge_pump) | at most 30,000 um2 | 27,739 um2 | | CI |
| reference_startup | at most 20 us | 12.81 us | slow_hot | flow |
| reference_startup_mc | at most 20 us | 11.87 us in 31 of 40 samples, **not met** (9 runs gave no value) | slow_cold | flow |
| reference_tempco (stretch) | at most 50 ppm/C | 22.1 ppm/C | fast_n_slow_p | CI |
| reference_line (stretch) | at most 0.5 %/V | 4.98 %/V, **not met** at five corners | fast_n_slow_p | CI |

| figure | typical | slow_cold | slow_hot | fast_cold | fast_hot | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|---|
| trim code | 7 | 10 | 10 | 4 | 3 | 7 | 7 |
| pump current (uA) | 10.044 | 10.094 | 10.003 | 10.103 | 9.934 | 10.146 | 10.057 |
| UP/DN mismatch, 0.4 to 0.8 V (%) | 0.54 | 2.23 | 0.53 | 0.59 | 0.56 | 1.95 | 0.59 |
| pump current at codes 7 and 8 against 10 uA (%) | 1.93 | -5.79 | -6.77 | 12.74 | 14.47 | 2.93 | 2.05 |
| ripple (mV) | 2.50 | 1.60 | 1.56 | 3.12 | 3.33 | 2.17 | 2.09 |
| pulse gain (%) | 80.9 | 120.9 | 117.0 | 85.3 | 93.8 | 75.1 | 81.9 |
| UP / DN charge of a lone 200 ps pulse (fC) | 1.66 / 1.11 | 1.58 / 0.86 | 1.41 / 0.66 | 1.78 / 1.36 | 1.75 / 1.33 | 1.72 / 1.19 | 1.65 / 1.13 |
| supply (uA) | 36.27 | 35.42 | 35.18 | 37.81 | 37.41 | 36.16 | 36.33 |
| start-up settling (us) | 10.88 | 11.73 | 12.81 | 10.08 | 10.13 | 10.79 | 10.38 |

The mismatch is worst at slow_cold and slow_n_fast_p, where MN1 leaves saturation at VCTRL = 0.4 V, as on the pump alone. The pulse gain is lowest at slow_n_fast_p, 0.1 % inside its limit. The steering switches' gates rise in about 100 ps after extraction and conduct only near the top of their swing, so the pump passes less than I x 200 ps in a lone 200 ps pulse, most of all on the DN side at the slow corners. The pulse gain, the lone-pulse charges and the ripple were measured with ideal sources whose edges take 50 ps, with widths taken at half supply and with UP and DN ending together. With a sg13g2_buf_8 at each input the charge grows faster than I x width from 200 to 250 ps, and the gain at slow_cold and slow_hot is above 125 % (design review J1).

The ripple misses at five corners, as it did on the extracted pump alone. The peaks are spikes of under 0.5 ns at the pulse edges. At typical with code 0 (run 2026-12-21-fll-flow, section Layout), the voltage across a filter unit moved by only 0.24 mV while its bottom plate moved by 1.2 mV against the VSS pin and VCTRL at its pin by 2.5 mV. The edges reach VCTRL through the filter's ground and the resistance of VCTRL's own wiring, not through charge on the filter.

The pump_current row holds with the code chosen at each corner's own temperature and supply. A chip keeps one code, and its current then moves with temperature and supply (+0.59 % from 27 to -40 C at tt, design review H2). A chip trimmed once at 27 C and 1.2 V can therefore leave the row at either end of the range, as a ff chip does at 85 C and 1.26 V.

## Supply

The supply bench reads every UP/DN state at VCTRL = 0.4, 0.6 and 0.8 V after trim. The figures are the largest over the three levels, in uA (run 2026-12-21-fll-flow).

| state (UP, DN) | typical | slow_cold | slow_hot | fast_cold | fast_hot | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|---|
| both parked (00) | 26.50 | 25.61 | 25.47 | 27.98 | 27.72 | 26.29 | 26.54 |
| DN on (01) | 26.05 | 25.37 | 25.05 | 27.51 | 27.01 | 26.00 | 26.18 |
| UP on, DN parked (10) | 36.27 | 35.42 | 35.18 | 37.81 | 37.41 | 36.16 | 36.33 |
| both on (11) | 26.51 | 25.65 | 25.45 | 27.98 | 27.75 | 26.34 | 26.54 |

With UP on and DN parked the PARK buffer sources DN's 10 uA, which is why that state draws 10 uA more than the others.

## UP and DN against VCTRL

![UP and DN current of fll_pump against VCTRL at the seven corners](fll_pump_updn.png)

`blocks/fll_plot.py` draws the plot from runs of `benches/fll/updn.sp` at the seven corners on `signoff extract`'s netlist of fll_pump, each trimmed by its own search (run 2026-12-21-fll-plot).

## Bench times

The times are those of single runs in run 2026-12-21-fll-flow, six at a time on six cores, from each run's deck to its log.

| bench | typical (s) | slowest corner (s) | seven corners (core-minutes) | Monte Carlo runs (core-minutes) |
|---|---|---|---|---|
| supply | 41 | 409, slow_cold | 21 | |
| ripple | 28 | 399, slow_cold | 19 | |
| pulse | 159 | 505, slow_cold | 33 | |
| updn | 35 | 377, slow_cold | 19 | 120 at typical, 26 to 279 s each, 94 |
| startup | 47 | 354, slow_cold | 18 | 40 at slow_cold, up to 441 s each, 209 |

At the cold corners the trim search's sweeps fall back to gmin stepping at almost every code, which makes those runs five to fourteen times slower than at typical (design review H1). The CI job therefore holds only ripple (19 core-minutes of runs), and `make flow` runs the rest with `signoff run signoff/fll_pump.toml -D scope=flow`. The supply bench left the CI scope for another reason. At slow_cold its four state sweeps each start from a fresh operating point, and on the mended layout's extraction those points fell back to ngspice's transient operating point and landed on other states of the reference: UP on drew 55.6 uA with 16.1 uA into VCTRL, where run 2026-12-21-fll-flow read 35.42 uA on the first extraction (run 2026-12-21-fll-ci-scope).

## Open rows

`signoff/pending` holds the rows of the flow scope for the CI run with the figures above. Two rows are not met: ripple at five corners, and reference_startup_mc, where 9 of 40 samples at slow_cold gave no value. The reference's stretch row reference_line misses at five corners. The faults dn_finger_dropped and startup_disabled are planted only in the flow scope (listed miss faults_in_ci). There dn_finger_dropped fails updn_mismatch at every corner, 6.73 to 7.67 %. startup_disabled was not caught in run 2026-12-21-fll-flow, because its dead runs gave no value; the start-up measure now gives such a run its length, 40 us, which fails the row at four corners, while at the three others the search or ngspice fails first.
