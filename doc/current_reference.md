# Current reference

The reference is a Banba-type current-mode core. The PMOS gate line VG feeds two equal branches. Branch A ends in Q1, one npn13G2 with base on collector, in parallel with R2A. Branch B ends in R1 and Q2, eight npn13G2 in parallel, with R2B across both. An amplifier holds VA and VB equal, so each branch carries ΔVBE/R1 + VBE/R2. The trim DAC copies the branch current into IBIAS as B + code units, with B = 38 and code 0 to 15 on TRIM0 to TRIM3.

R2/R1 is 58/7 = 8.29, set with the rppd model and its heads. Temperature runs on an earlier schematic with 40 um segments gave a current that fell with temperature at 8.0 and rose at 8.57, and 8.29 lies between them. The segment length (37.5 um) sets the current level, so that code 8 gives about 2.5 uA at typical.

## Ports

| port | direction | notes |
|---|---|---|
| VDD, VSS | supply | 1.2 V core supply |
| IBIAS | bias output | sourced into the pump's MN0, 2.5 uA near code 7.5 |
| TRIM0 to TRIM3 | input | static trim code, TRIM3 is the MSB, active high |

## Devices

Sizes are those of `blocks/current_reference.sizes.toml`. Every element is a kit device.

| devices | role | size |
|---|---|---|
| MPA, MPB | core PMOS, branch A and B | 18 units each |
| MPT | tail bias leg of the amplifier | 8 units |
| MLA, MLB | amplifier load mirror | 4 units each |
| MB | DAC base units, behind the always-on switch MSB | 38 units |
| MT0 to MT3 | switched DAC legs, behind MS0 to MS3 | 1, 2, 4 and 8 units |
| MSB, MS0 to MS3 | source switches, 0.5 um of width for each unit behind them | L 0.13 um |
| M1, M2 | amplifier input pair, gates on VA and VB | 2 units of W/L 8/4 um each |
| MT, MNB | tail and its diode | 1/4 um |
| Q1, Q2 | core transistors | npn13G2 Nx=1, 1 and 8 |
| R1, R2A, R2B | core resistors | 7, 58 and 58 rppd segments of 0.5 x 37.5 um |
| Q3, MSD, MSM, MSR | start-up sensor | npn13G2 Nx=1, 0.3/4, 1.5/1 and 0.3/40 um |
| MIP, MIN, MSI | start-up inverter and injector | 0.3/1, 0.3/1 and 0.3/80 um |
| MCP | gate capacitor on SP | PMOS 4/4 um |
| MCG | compensation, gate capacitor from VG to VDD | PMOS 16/16 um |
| MIN0 to MIN3, MIP0 to MIP3 | trim input inverters | 0.5/0.13 um |

A PMOS unit is W/L 1/4 um in two fingers. Every PMOS current device (core, tail bias, load and DAC) is made of this unit, in one common-centroid array of 7 x 15 units.

- The amplifier has an NMOS input pair, because its common mode is VBE. Its tail is a copy of the core current through MPT and MNB, and its loads carry the same current per unit as the core PMOS. VX then sits at VG when the inputs balance, which removes most of the systematic offset. An earlier schematic with the tail biased from VA showed 1 to 7 mV of offset over the corners.
- The start-up senses Q1's base-emitter voltage with Q3, a copy of Q1. While Q3 carries less than the sink MSR divided by the MSD to MSM ratio (about 20), SD is low, SU is high and MSI pulls VG down. The release therefore sits at a fixed fraction of Q1's operating current, which tracks temperature and the HBT corner. A plain NMOS threshold on VA could not do this. At slow_cold the core's band of no current reaches about VA = 0.56 V while at fast_hot the running core has VA = 0.55 V, and no NMOS threshold falls between both at every corner.
- Each DAC leg has its own source switch with 0.5 um of width for each of its units, so every unit sees the same switch drop. The base units sit behind MSB, whose gate is tied to VSS.
- MCG sets the dominant pole of the loop through the amplifier and the core on VG. Without it a 20 nA step drawn out of VG overshot by 27 to 29 % at the cold corners. MSI is 80 um long, which brought the peak IBIAS of the 10 us start-up at fast_cold from 27.5 uA (design review W4) to 4.9 uA. MCP keeps the kit's npn13G2 model from stopping supply ramps with "timestep too small" while Q3 saturates.

## Figures on the schematic

From run 2026-12-20-reference-schematic. IBIAS runs into 0.3 V, the pump's input level. Each reference figure is the end of a 10 us supply ramp, not a DC operating point.

| figure | typical | slow_cold | slow_hot | fast_cold | fast_hot | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|---|
| code nearest 2.5 uA | 8 | 12 | 12 | 3 | 3 | 7 | 7 |
| IBIAS at code 8 (uA) | 2.527 | 2.312 | 2.303 | 2.803 | 2.798 | 2.535 | 2.533 |
| step (% of the mean) | 2.197 | 2.198 | 2.197 | 2.198 | 2.154 | 2.198 | 2.198 |
| tempco, box method (ppm/C) | 35.5 | 32.9 | 32.9 | 15.8 | 15.8 | 39.6 | 41.1 |
| line, 0.95 to 1.32 V (%/V) | 0.77 | 2.33 | 0.02 | 2.43 | 0.33 | 2.31 | 4.81 |
| supply current at code 8 (uA) | 7.02 | 6.38 | 6.13 | 8.28 | 7.79 | 6.99 | 7.22 |
| start-up settle (us) | 8.4 | 9.4 | 9.9 | 8.4 | 7.4 | 9.2 | 9.0 |
| peak IBIAS during start-up (uA) | 3.87 | 5.10 | 3.05 | 4.87 | 3.05 | 5.11 | 4.56 |
| overshoot after a 20 nA step on VG (%) | 0.0 | 2.3 | 0.0 | 2.2 | 0.0 | 2.0 | 2.5 |

- The tempco row (50 ppm/C) holds at every corner. The temperature sweep at a corner keeps its process, resistor and HBT models, so slow_cold and slow_hot give the same figure, and so do the fast pair.
- The line row (0.5 %/V) is missed at five corners. At VDD 0.95 V and -40 C, VG sits low and M1 keeps only 34 to 52 mV across it, so the amplifier's gain drops (listed miss reference_line).
- The reference draws 6.1 to 8.3 uA against the 6.5 uA of the plan's budget. Q3 and the sink MSR take 1.1 to 2.3 uA of it while the core runs (design review W5). The pump and the reference together stay far inside the 40 uA row.
- In 40 samples at slow_cold every start-up settled within 9.9 us. Sample 38 ends at 2.097 uA, below the 2.150 uA from which code 15 still comes within half a code of 2.5 uA (listed miss trim_range_mismatch). The sigma of IBIAS there is about 3 %. A split run put 1.95 % of it on the MOS devices, most of that on MPA against MPB, and 1.69 % on the npn13G2 pair. The kit draws each npn13G2 instance's saturation current with a 10 % sigma whatever its size, so Q1 alone spreads VBE by about 2 mV.

## Trim

The codes span 2.2 % each, so half a code is 1.1 %. On the schematic the code nearest 2.5 uA is 8 at typical, and the corners reach from 3 (the fast pair) to 12 (the slow pair), inside the 2 to 13 that keeps two codes of margin. The code is chosen here on IBIAS alone. The pump's own code comes from its current, once fll_pump exists.

## Start-up measure

The start-up bench ramps VDD from 0 in 10 us and runs to 40 us. It finds the DC operating point first, from a guess near the running core at -40 C, and checks that this point has VDD at its full value. The measure fails unless IBIAS ends within 1 % of that DC current and inside the untrimmed range at the code, so a parked core and a dead core both fail. The untrimmed range at code c is the current from which some code 0 to 15 comes within half a code of 2.5 uA, from 2.5 uA x (38 + c)/53.5 to 2.5 uA x (38 + c)/37.5.

With the injector's gate on VSS (tests/faults/startup_disabled.patch), IBIAS ended between 3 pA and 0.125 uA at the seven corners, and the measure failed at every one (run 2026-12-20-reference-schematic).

Every reference deck sets `.option rshunt=1e12`. Without it, the kit's npn13G2 with self-heating left some operating points at -40 C unsolved.
