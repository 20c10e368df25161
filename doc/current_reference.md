# Current reference

The reference is a Banba-type current-mode core. The PMOS gate line VG feeds two equal branches. Branch A ends in Q1, one npn13G2 with base on collector, in parallel with R2A. Branch B ends in R1 and Q2, eight npn13G2 in parallel, with R2B across both. An amplifier holds VA and VB equal, so each branch carries ΔVBE/R1 + VBE/R2. The trim DAC copies the branch current into IBIAS as B + code units, with B = 26 and code 0 to 15 on TRIM0 to TRIM3.

R2/R1 is 58/7 = 8.29, set with the rppd model and its heads. Temperature runs on an earlier schematic with 40 um segments gave a current that fell with temperature at 8.0 and rose at 8.57, and 8.29 lies between them. The segment length (27.1 um) sets the current level, so that 2.5 uA lies near code 7 at typical.

## Ports

| port | direction | notes |
|---|---|---|
| VDD, VSS | supply | 1.2 V core supply |
| IBIAS | bias output | sourced into the pump's MN0, 2.5 uA near code 7 |
| TRIM0 to TRIM3 | input | static trim code, TRIM3 is the MSB, active high |

## Devices

Sizes are those of `blocks/current_reference.sizes.toml`. Every element is a kit device.

| devices | role | size |
|---|---|---|
| MPA, MPB | core PMOS, branch A and B | 18 units each |
| MPT | tail bias leg of the amplifier | 6 units |
| MLA, MLB | amplifier load mirror | 4 units each |
| MB | DAC base units, behind the always-on switch MSB | 26 units |
| MT0 to MT3 | switched DAC legs, behind MS0 to MS3 | 1, 2, 4 and 8 units |
| MSB, MS0 to MS3 | source switches, 0.5 um of width for each unit behind them | L 0.13 um |
| M1, M2 | amplifier input pair, gates on VA and VB | 2 units of W/L 8/4 um each |
| MT, MNB | tail and its diode | 1/4 um |
| Q1, Q2 | core transistors | npn13G2 Nx=1, 1 and 8 |
| R1, R2A, R2B | core resistors | 7, 58 and 58 rppd segments of 0.5 x 27.1 um |
| Q3, MSD, MSM, MSR | start-up sensor | npn13G2 Nx=1, 0.3/4, 1.5/1 and 0.3/40 um |
| MIP, MIN, MSI | start-up inverter and injector | 0.3/1, 0.3/1 and 0.3/80 um |
| MCP | gate capacitor on SP | PMOS 4/4 um |
| MCG | compensation, gate capacitor from VG to VDD | PMOS 48/16 um |
| MIN0 to MIN3, MIP0 to MIP3 | trim input inverters | 0.5/0.13 um |
| DT0 to DT3 | antenna diodes, TRIM0 to TRIM3 to VDD | dpantenna 0.78 x 0.78 um |

A PMOS unit is W/L 1.4/4 um in two fingers. Every PMOS current device (core, tail bias, load and DAC) is made of this unit, in one common-centroid array of 7 x 13 units.

- The amplifier has an NMOS input pair, because its common mode is VBE. Its tail is a copy of the core current through MPT and MNB, and its loads carry the same current per unit as the core PMOS. VX then sits at VG when the inputs balance, which removes most of the systematic offset. An earlier schematic with the tail biased from VA showed 1 to 7 mV of offset over the corners.
- The start-up senses Q1's base-emitter voltage with Q3, a copy of Q1. While Q3 carries less than the sink MSR divided by the MSD to MSM ratio (about 20), SD is low, SU is high and MSI pulls VG down. The release therefore sits at a fixed fraction of Q1's operating current, which tracks temperature and the HBT corner. A plain NMOS threshold on VA would have to release above the core's band of no current, which reaches about VA = 0.56 V at slow_cold, and below the running VA of 0.55 V at fast_hot. In schematic trials that were not kept, NMOS sensors of three sizes released at 0.37 to 0.58 V at -40 C.
- Each DAC leg has its own source switch with 0.5 um of width for each of its units, so on the schematic every unit sees the same switch drop. The base units sit behind MSB, whose gate is tied to VSS.
- MCG sets the dominant pole of the loop through the amplifier and the core on VG. Without it a 20 nA step drawn out of VG overshot by 27 to 29 % at the cold corners. At 16/16 um it held the schematic, but the extracted layout overshot by about 30 %, so it is 48/16 um. MSI is 80 um long, which brought the peak IBIAS of the 10 us start-up at fast_cold from 27.5 uA (design review W4) to 4.2 uA. MCP keeps the kit's npn13G2 model from stopping supply ramps with "timestep too small" while Q3 saturates.
- DT0 to DT3 are the kit's dpantenna diodes, because inside the cell a TRIM net holds several times the metal that the kit's antenna rule allows for the small gates of its inverters, and a diode protects it however the level above wires the pin. Larger gates would not fit the logic rows without a new floorplan, a jump to a higher metal does not help because the kit's antenna deck adds up every metal level, and the n+ dantenna stalled the start-up transient at fast_hot (run 2026-12-20-antenna).

## Figures on the schematic

From run 2026-12-21-trim-range. IBIAS runs into 0.3 V, the pump's input level. The tempco, line and code figures are operating points, found from a guess near the running core at -40 C. The start-up figures come from a 10 us supply ramp, and the step from a transient that starts at the operating point.

| figure | typical | slow_cold | slow_hot | fast_cold | fast_hot | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|---|
| code nearest 2.5 uA | 7 | 10 | 10 | 4 | 4 | 7 | 7 |
| IBIAS at code 8 (uA) | 2.584 | 2.362 | 2.356 | 2.865 | 2.864 | 2.590 | 2.587 |
| step (% of the mean) | 2.985 | 2.985 | 2.984 | 2.985 | 2.939 | 2.985 | 2.985 |
| tempco, box method (ppm/C) | 22.3 | 21.1 | 21.1 | 6.1 | 6.1 | 28.1 | 29.4 |
| line, 0.95 to 1.32 V (%/V) | 0.24 | 1.12 | 0.74 | 2.05 | 0.28 | 2.07 | 4.93 |
| supply current at code 8 (uA) | 8.02 | 7.26 | 7.07 | 9.35 | 8.94 | 7.95 | 8.18 |
| start-up settle (us) | 10.3 | 11.4 | 11.3 | 9.3 | 9.0 | 10.7 | 10.2 |
| peak IBIAS during start-up (uA) | 2.88 | 3.47 | 2.36 | 3.77 | 2.88 | 3.56 | 3.60 |
| overshoot after a 20 nA step on VG (%) | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |

- The tempco row (50 ppm/C) holds at every corner. The temperature sweep at a corner keeps its process, resistor and HBT models, so slow_cold and slow_hot give the same figure, and so do the fast pair.
- The line row (0.5 %/V) is missed at five corners, worst at fast_n_slow_p. With B = 38, at VDD 0.95 V and -40 C, VG sat low and M1 kept only 34 to 52 mV across it, so the amplifier's gain dropped (run 2026-12-20-reference-schematic, listed miss reference_line). A schematic trial with the unit at 1 um and the unit current of B = 26 raised the figure at fast_n_slow_p to 10.2 %/V, so the unit is 1.4 um wide (run 2026-12-21-trim-range).
- The reference draws 7.1 to 9.3 uA against the 6.5 uA of the plan's budget, about 1 uA more than with B = 38, because every PMOS unit carries 37 % more current. With B = 38, Q3 and the sink MSR took 1.1 to 2.3 uA of 6.1 to 8.3 uA while the core ran (design review W5). On fll_pump the two draw at most 37.81 uA of the 40 uA row, at fast_cold with UP on and DN parked (run 2026-12-21-fll-flow).
- In 40 samples at slow_cold every start-up settled within 11.8 us, and the samples trim to codes 8 to 13. The least, seed 38 at 2.153 uA at code 8, lies 2.6 % above 2.099 uA, the code-8 current below which code 15 would be nearest. The sigma of IBIAS there is 3.35 %. With B = 38 a split run put 1.95 % of a sigma of about 3 % on the MOS devices, most of that on MPA against MPB, and 1.69 % on the npn13G2 pair. The kit draws each npn13G2 instance's saturation current with a 10 % sigma whatever its size, so Q1 alone spreads VBE by about 2 mV.

## Figures after extraction

From run 2026-12-21-trim-range, on signoff's extracted netlist with wire resistance, with the same benches.

| figure | typical | slow_cold | slow_hot | fast_cold | fast_hot | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|---|
| code nearest 2.5 uA | 7 | 10 | 10 | 4 | 4 | 7 | 7 |
| IBIAS at code 8 (uA) | 2.568 | 2.347 | 2.343 | 2.843 | 2.845 | 2.572 | 2.569 |
| step (% of the mean) | 2.987 | 2.988 | 2.986 | 2.988 | 2.942 | 2.988 | 2.988 |
| tempco, box method (ppm/C) | 16.5 | 15.7 | 15.7 | 4.7 | 4.7 | 20.8 | 22.1 |
| line, 0.95 to 1.32 V (%/V) | 0.21 | 1.16 | 0.77 | 2.03 | 0.29 | 2.06 | 4.98 |
| supply current at code 8 (uA) | 7.99 | 7.23 | 7.05 | 9.31 | 8.90 | 7.92 | 8.15 |
| start-up settle (us) | 10.4 | 11.2 | 12.4 | 10.3 | 10.3 | 10.5 | 10.4 |
| peak IBIAS during start-up (uA) | 3.30 | 4.09 | 2.55 | 4.48 | 2.87 | 4.24 | 4.33 |
| overshoot after a 20 nA step on VG (%) | 0.00 | 0.86 | 0.00 | 0.66 | 0.00 | 0.63 | 0.79 |

- IBIAS at code 8 is 0.55 to 0.77 % lower than on the schematic. The DAC's source wiring drops more than its switches, so after layout the units no longer see one drop, and the rppd links add 51 to 86 ohm each (design review P2). The shift is trimmed out at the cost of about a quarter code.
- In 40 samples at slow_cold every start-up settled within 11.5 us. The sigma of IBIAS is 2.26 %, against 3.35 % on the schematic, because the extracted netlist draws every finger and every npn13G2 unit apart. The samples trim to codes 9 to 12. The least, seed 31 at 2.225 uA at code 8, lies 6.0 % above 2.099 uA.
- The step response overshoots by 0.6 to 0.9 % at the cold corners, which MCG at 48/16 um holds. With the 1 um unit and B = 38 it overshot by 4.2 to 4.5 % (run 2026-12-20-reference-extracted-rc), and at 16/16 um the extracted layout rang at about 30 % (design review P1).

signoff runs `benches/reference.sp` on the same netlist for the stretch rows. Its figures for the sizes with B = 38 are in the run record 2026-12-20-signoff-reference. It has not been run on the present sizes.

## Layout

`blocks/current_reference.py` draws the cell from the same description as its schematic. The outline is 179.45 x 181.58 um (32,585 um2, run 2026-12-21-trim-range). No row of the specification limits the reference's area.

| cell | contents | area (um2) |
|---|---|---|
| ref_pmos_array | MPA, MPB, MPT, MLA, MLB, MB and MT0 to MT3 in one 7 x 13 common-centroid array, the source switches in a row below, dummies at every row end, a well tie across the middle | 11,578 |
| ref_resistors | R1, R2A and R2B interdigitated in three rows of rppd segments, two dummies at each row end, turned a quarter | 3,708 |
| ref_nmos_logic, ref_pmos_logic | MSR, MIN and the trim inverters; MSD, MSM, MIP, MCP and the trim inverters | 2,165 |
| ref_nmos_array | M1 and M2 in a 2 x 2 common-centroid array, MT and MNB in a row above | 1,171 |
| ref_nmos_inject | MSI | 1,201 |
| ref_pmos_comp | MCG | 1,108 |
| ref_hbt_array | Q1 at the centre of Q2's eight units, in one ptap guard ring | 570 |
| ref_hbt_startup | Q3 in its own ptap guard ring | 140 |

- The arrays are drawn by the row generator in the common-centroid pattern of the placement module. Every matched device of the PMOS and NMOS arrays has its centroid within 0.6 um of the array's centre, and Q1 against Q2 and M1 against M2 have none at all (placement report, views/current_reference.placement.txt).
- The PMOS array stands at the right end of its band, where its spines drop past the end of MSI to the amplifier, and the resistor array keeps its right end, where its terminals step out to the channel. About 19 um beside the array and 31 um beside the resistors are left empty at the left edge. MSI's upper side lies under the array but for that strip, so it taps only into the channel below.
- The trim inputs run in a channel of their own under the logic rows. In the extracted netlist they couple at most 1 fF into VG, VA or VB.
- Magic extracts no resistance in the wires to an npn13G2. From its sheet resistance, Q1's Metal2 emitter bus (1.555 um wide, about 23 um long, 0.103 ohm a square) drops under 1 uV at 0.55 uA, against 55 mV of ΔVBE.

## Trim

The codes span 3.0 % each, so half a code is 1.5 %. After extraction 2.5 uA lies at code 7.1 at typical, and the corners reach from code 4 (the fast pair) to code 10 (the slow pair), inside the 2 to 13 that keeps two codes of margin. The per-code table after extraction is in run 2026-12-21-trim-range. Every step lies within 0.006 of a mean step there, so the code map is in order at every corner. The code is chosen here on IBIAS alone. The pump's own code comes from its current, once fll_pump exists.

B is 26 so that every Monte Carlo sample at slow_cold keeps a code of 14 or less. Code 15 would be nearest below 2.099 uA at code 8, which lies 10.0 % (4.4 sigma) under the mean of the 40 extracted samples. With B = 38 the edge lay 4 % under the mean, and one sample of 40 ended below the whole trim range (run 2026-12-20-reference-extracted-rc). Typical sits at code 7.1 rather than 7.5, because the fast corners keep codes of 4 and more while the slow side carries the samples. The cost is the step. Half a code is 1.49 % at typical and 1.67 % at fast_cold, where the unit is largest, against 1.10 % and 1.21 % with B = 38. The run record compares B from 24 to 38.

## Start-up measure

The start-up bench ramps VDD from 0 in 10 us and runs to 40 us. It finds the DC operating point first, from a guess near the running core at -40 C, and checks that this point has VDD at its full value. The measure fails unless IBIAS ends within 1 % of that DC current and inside the untrimmed range at the code, so a parked core and a dead core both fail. The untrimmed range at code c is the current from which some code 0 to 15 comes within half a code of 2.5 uA, from 2.5 uA x (26 + c)/41.5 to 2.5 uA x (26 + c)/25.5.

With the injector's gate on VSS (tests/faults/startup_disabled.patch), IBIAS ended between 3 pA and 28 nA at the seven corners, and the measure failed at every one (run 2026-12-20-reference-schematic).

Every reference deck sets `.option rshunt=1e12`. Without it, the kit's npn13G2 with self-heating left some operating points at -40 C unsolved.
