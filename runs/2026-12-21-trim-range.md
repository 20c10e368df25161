# Trim range of the current reference

With B = 38 the 16 codes spanned 2.2 % each, and at slow_cold one of 40 extracted start-up samples ended below the current that code 15 brings within half a code of 2.5 uA (run 2026-12-20-reference-extracted-rc, listed miss trim_range_mismatch). We widened the range by cutting B and raising the unit current, so that every corner and every sample trims to a code from 1 to 14, with typical on 7 or 8 and the corners on 2 to 13.

| size | before | now |
|---|---|---|
| dac.base (B) | 38 | 26 |
| pmos.MPT | 8 | 6 |
| pmos.cols (grid) | 15 (7 x 15 = 105 units) | 13 (7 x 13 = 91 units) |
| pmos.unit_w | 1.0 um | 1.4 um |
| resistor.length | 37.5 um | 27.1 um |

The grid holds MPA 18, MPB 18, MPT 6, MLA 4, MLB 4, MB 26 and the DAC legs 15, so every count stays even. MPT carries the amplifier's tail, and 6 units at the higher unit current give about the tail current of the 8 units before. The shorter segments raise the core current by 37 %, which puts 2.5 uA at code 7.1 at typical after extraction.

The floorplan in `blocks/current_reference.py` moved with the narrower array. The array is 2.0 um taller (the wider unit and one more track in a row), so the upper channel and every cell above it stand 2.0 um higher. The array stands at the right end of its band, where its spines drop past MSI to the amplifier as before, and the resistor array keeps its right end, where its terminals step out. MSI's upper side now lies under the array but for a 19 um strip at its left end, so it is listed as a side that faces no channel.

## Choice of B and the unit width

Two schematic trials were not kept. With the unit at 1.0 um and 27.0 um segments (build/runs/sch1), typical landed on code 7 and the codes were those of the final sizes, but the line figure rose to 10.2 %/V at fast_n_slow_p and 3.79 %/V at slow_cold, against 4.79 and 2.33 %/V with B = 38 (run 2026-12-20-reference-schematic). We take this to be the PMOS gate voltage at the higher unit current, which leaves less headroom at 0.95 V. With the unit at 1.4 um the current density is back near its old value, and the line figure at fast_n_slow_p is 4.93 %/V on the schematic. The first extraction with 27.25 um segments put typical at code 7.28, and 27.1 um brought it to 7.09.

The figures below take the relative spread of the final extracted run: slow_cold at 0.914 of typical, the slow_cold sample mean at 0.908, fast_cold at 1.107, and a sample sigma of 2.26 %. The edge is the code-8 current below which code 15 becomes the nearest code. The half code is half a unit step over 2.5 uA.

| B | typical at code | slow_cold mean at code | edge under the slow_cold mean | fast_cold at code | half a code, typical | half a code, fast_cold |
|---|---|---|---|---|---|---|
| 38 (before) | 7.77 | 12.4 | 4.0 % (1.8 sigma) | 3.3 | 1.09 % | 1.21 % |
| 30 | 7.1 | 10.9 | 8.2 % (3.6 sigma) | 3.5 | 1.35 % | 1.49 % |
| 28 | 7.1 | 10.7 | 9.1 % (4.0 sigma) | 3.7 | 1.42 % | 1.58 % |
| 26 | 7.1 | 10.5 | 10.0 % (4.4 sigma) | 3.9 | 1.51 % | 1.67 % |
| 26 | 7.5 | 10.9 | 8.9 % (3.9 sigma) | 4.3 | 1.49 % | 1.65 % |
| 24 | 7.1 | 10.3 | 11.0 % (4.9 sigma) | 4.1 | 1.61 % | 1.78 % |

B + MPT must be 32 for the 7 x 13 grid, so B = 28 or 30 would leave MPT at 4 or 2 and cut the amplifier's tail by a third or by two thirds. B = 24 with MPT at 8 fits, but costs another 0.1 % of half a code for margin that no corner needs. We kept B = 26 and put typical at 7.1 rather than 7.5. The slow side has the Monte Carlo samples, and the fast side keeps codes 4 and more, so the lower typical code buys 1.1 % of margin at slow_cold for 0.02 % of half a code.

## Cost in trimmed accuracy

| figure | B = 38 (run 2026-12-20-reference-extracted-rc) | B = 26 (this run) |
|---|---|---|
| step at typical, % of the code-8 current | 2.20 | 2.99 |
| half a code at typical | 1.10 % | 1.49 % |
| half a code at fast_cold, the largest unit | 1.21 % | 1.67 % |
| half a code at slow_hot, the smallest unit | 1.00 % | 1.38 % |

With the 0.5 % allowed for the pump's mirrors and extraction on top, a trimmed pump current can miss 10 uA by up to 2.0 % at typical and 2.2 % at fast_cold, at or past the 9.8 to 10.2 uA of the pump_current row. This holds only if the code is chosen on IBIAS. The pump benches choose it on the pump's own current, which takes the mirror and extraction errors into the trim and leaves half a code of the pump's current. The trim flow aims to hold the pump's own gain spread within half a code, which it gives as 1.1 %. With B = 26 half a code is 1.5 %.

## Commands

From the project's root, in a copy of the project at commit 990315e with these sizes in the work tree, on three cores:

    .venv/bin/python blocks/current_reference.py --out build
    .venv/bin/python blocks/reference_benches.py --samples 40 --workers 3 --out build/runs/reference-schematic-trim
    signoff extract signoff/fll_pump.toml current_reference
    .venv/bin/python blocks/reference_benches.py --netlist build/extracted/current_reference.spice --samples 40 --workers 3 --out build/runs/reference-extracted-trim
    signoff run signoff/fll_pump.toml --only drc,lvs
    .venv/bin/python -m iseo_trim.antenna signoff/fll_pump.toml --out build/antenna

The benches and corners are those of run 2026-12-20-reference-schematic, with the decks at a gmin of 1e-15 S (run 2026-12-20-reference-gmin). Both bench runs exited 0, with all 28 corner runs and all 40 start-up samples measured. `signoff run --only drc,lvs` passed DRC and LVS for all four cells (current_reference: no violation, 165 devices and 7 ports match, 32,585 um2), after `blocks/pump_mirrors.py` and `blocks/charge_pump.py` had built the pump's cells. The antenna check passed every cell, current_reference clean against 31 rules.

## Schematic

build/runs/reference-schematic-trim/table.md as the script wrote it:

| figure | typical | slow_cold | slow_hot | fast_cold | fast_hot | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|---|
| code (code) | 7 | 10 | 10 | 4 | 4 | 7 | 7 |
| code8_ua (uA) | 2.584 | 2.362 | 2.356 | 2.865 | 2.864 | 2.59 | 2.587 |
| step_pct (%) | 2.985 | 2.985 | 2.984 | 2.985 | 2.939 | 2.985 | 2.985 |
| worst_step_lsb (LSB) | 0.0007894 | 0.0008974 | 0.0007109 | 0.0007582 | 0.001184 | 0.0008615 | 0.0009409 |
| tempco_ppm (ppm/C) | 22.3 | 21.09 | 21.09 | 6.13 | 6.13 | 28.12 | 29.43 |
| line_pct_per_v (%/V) | 0.2363 | 1.122 | 0.7366 | 2.048 | 0.2822 | 2.074 | 4.933 |
| ibias_095_ua (uA) | 2.587 | 2.349 | 2.352 | 2.885 | 2.861 | 2.605 | 2.535 |
| ibias_132_ua (uA) | 2.584 | 2.358 | 2.358 | 2.863 | 2.864 | 2.585 | 2.583 |
| dc_ua (uA) | 2.584 | 2.362 | 2.356 | 2.865 | 2.864 | 2.59 | 2.587 |
| supply_ua (uA) | 8.023 | 7.255 | 7.071 | 9.347 | 8.939 | 7.948 | 8.182 |
| final_ua (uA) | 2.584 | 2.362 | 2.356 | 2.865 | 2.864 | 2.59 | 2.587 |
| settle_us (us) | 10.33 | 11.37 | 11.29 | 9.319 | 9.043 | 10.68 | 10.22 |
| peak_ua (uA) | 2.878 | 3.465 | 2.356 | 3.774 | 2.879 | 3.555 | 3.604 |
| overshoot_pct (%) | 0.001129 | 0.0001546 | 0.0004279 | 0.0008325 | 5.335e-05 | 0.0001429 | 0.0001121 |

trim centre: typical on 7 or 8, every corner 2 to 13

IBIAS per code (uA), into 0.3 V, target 2.5 uA

| code | typical | slow_cold | slow_hot | fast_cold | fast_hot | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|---|
| 0 | 1.9765 | 1.8062 | 1.8017 | 2.1907 | 2.1999 | 1.9804 | 1.9783 |
| 1 | 2.0525 | 1.8758 | 1.8710 | 2.2750 | 2.2828 | 2.0567 | 2.0544 |
| 2 | 2.1285 | 1.9452 | 1.9402 | 2.3592 | 2.3658 | 2.1328 | 2.1304 |
| 3 | 2.2045 | 2.0147 | 2.0095 | 2.4435 | 2.4487 | 2.2090 | 2.2066 |
| 4 | 2.2804 | 2.0841 | 2.0787 | 2.5277 | 2.5318 | 2.2851 | 2.2826 |
| 5 | 2.3565 | 2.1536 | 2.1480 | 2.6120 | 2.6146 | 2.3613 | 2.3588 |
| 6 | 2.4324 | 2.2230 | 2.2172 | 2.6961 | 2.6977 | 2.4374 | 2.4348 |
| 7 | 2.5085 | 2.2926 | 2.2865 | 2.7804 | 2.7805 | 2.5137 | 2.5109 |
| 8 | 2.5844 | 2.3620 | 2.3558 | 2.8646 | 2.8636 | 2.5898 | 2.5869 |
| 9 | 2.6605 | 2.4315 | 2.4251 | 2.9489 | 2.9464 | 2.6660 | 2.6631 |
| 10 | 2.7364 | 2.5009 | 2.4943 | 3.0331 | 3.0295 | 2.7421 | 2.7391 |
| 11 | 2.8125 | 2.5704 | 2.5636 | 3.1174 | 3.1124 | 2.8183 | 2.8153 |
| 12 | 2.8884 | 2.6399 | 2.6328 | 3.2016 | 3.1954 | 2.8944 | 2.8913 |
| 13 | 2.9645 | 2.7094 | 2.7021 | 3.2859 | 3.2783 | 2.9706 | 2.9674 |
| 14 | 3.0404 | 2.7788 | 2.7713 | 3.3701 | 3.3613 | 3.0468 | 3.0434 |
| 15 | 3.1164 | 2.8483 | 2.8406 | 3.4544 | 3.4442 | 3.1230 | 3.1196 |

start-up at slow_cold, 40 of 40 samples measured: worst 11.755 us, best 11.176 us

## Extracted with resistance

build/runs/reference-extracted-trim/table.md as the script wrote it. The netlist is signoff's, with wire resistance, and is not committed.

| figure | typical | slow_cold | slow_hot | fast_cold | fast_hot | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|---|
| code (code) | 7 | 10 | 10 | 4 | 4 | 7 | 7 |
| code8_ua (uA) | 2.568 | 2.347 | 2.343 | 2.843 | 2.845 | 2.572 | 2.569 |
| step_pct (%) | 2.987 | 2.988 | 2.986 | 2.988 | 2.942 | 2.988 | 2.988 |
| worst_step_lsb (LSB) | 0.004826 | 0.005348 | 0.003984 | 0.005968 | 0.002803 | 0.005663 | 0.005709 |
| tempco_ppm (ppm/C) | 16.5 | 15.65 | 15.65 | 4.659 | 4.659 | 20.75 | 22.13 |
| line_pct_per_v (%/V) | 0.2147 | 1.157 | 0.7665 | 2.032 | 0.2932 | 2.056 | 4.978 |
| ibias_095_ua (uA) | 2.57 | 2.334 | 2.339 | 2.863 | 2.842 | 2.587 | 2.518 |
| ibias_132_ua (uA) | 2.568 | 2.344 | 2.346 | 2.842 | 2.845 | 2.567 | 2.565 |
| dc_ua (uA) | 2.568 | 2.347 | 2.343 | 2.843 | 2.845 | 2.572 | 2.569 |
| supply_ua (uA) | 7.993 | 7.229 | 7.047 | 9.308 | 8.901 | 7.917 | 8.151 |
| final_ua (uA) | 2.568 | 2.347 | 2.343 | 2.843 | 2.845 | 2.572 | 2.569 |
| settle_us (us) | 10.42 | 11.2 | 12.35 | 10.33 | 10.33 | 10.47 | 10.38 |
| peak_ua (uA) | 3.303 | 4.094 | 2.546 | 4.476 | 2.868 | 4.238 | 4.325 |
| overshoot_pct (%) | 0.0002828 | 0.8648 | 0.0004425 | 0.6641 | 0.002733 | 0.634 | 0.7881 |

trim centre: typical on 7 or 8, every corner 2 to 13

IBIAS per code (uA), into 0.3 V, target 2.5 uA

| code | typical | slow_cold | slow_hot | fast_cold | fast_hot | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|---|
| 0 | 1.9635 | 1.7944 | 1.7916 | 2.1735 | 2.1849 | 1.9663 | 1.9642 |
| 1 | 2.0392 | 1.8636 | 1.8606 | 2.2574 | 2.2674 | 2.0421 | 2.0400 |
| 2 | 2.1148 | 1.9327 | 1.9295 | 2.3411 | 2.3500 | 2.1179 | 2.1156 |
| 3 | 2.1905 | 2.0019 | 1.9986 | 2.4249 | 2.4325 | 2.1937 | 2.1914 |
| 4 | 2.2661 | 2.0710 | 2.0675 | 2.5086 | 2.5151 | 2.2694 | 2.2669 |
| 5 | 2.3418 | 2.1402 | 2.1365 | 2.5924 | 2.5975 | 2.3452 | 2.3427 |
| 6 | 2.4173 | 2.2093 | 2.2054 | 2.6761 | 2.6801 | 2.4209 | 2.4183 |
| 7 | 2.4930 | 2.2785 | 2.2744 | 2.7600 | 2.7626 | 2.4968 | 2.4941 |
| 8 | 2.5682 | 2.3472 | 2.3431 | 2.8432 | 2.8448 | 2.5721 | 2.5693 |
| 9 | 2.6439 | 2.4164 | 2.4121 | 2.9270 | 2.9273 | 2.6479 | 2.6451 |
| 10 | 2.7195 | 2.4855 | 2.4810 | 3.0107 | 3.0099 | 2.7236 | 2.7207 |
| 11 | 2.7952 | 2.5547 | 2.5500 | 3.0945 | 3.0923 | 2.7994 | 2.7964 |
| 12 | 2.8706 | 2.6236 | 2.6189 | 3.1781 | 3.1748 | 2.8750 | 2.8719 |
| 13 | 2.9463 | 2.6928 | 2.6879 | 3.2619 | 3.2572 | 2.9508 | 2.9477 |
| 14 | 3.0218 | 2.7619 | 2.7568 | 3.3455 | 3.3398 | 3.0265 | 3.0232 |
| 15 | 3.0975 | 2.8310 | 2.8258 | 3.4293 | 3.4222 | 3.1023 | 3.0990 |

start-up at slow_cold, 40 of 40 samples measured: worst 11.409 us, best 11.042 us

IBIAS after extraction is 0.55 to 0.77 % lower than on the schematic at code 8, against 0.55 % with B = 38. Typical moves from code 6.9 on the schematic to 7.1.

## Monte Carlo spread

The DC points at code 8 of the 40 start-up samples at slow_cold (seeds 1 to 40), read from the run logs. A sample's code is the one whose current, scaled from its code-8 current by (26 + code)/34, lies nearest 2.5 uA. Code 15 would be the nearest below 2.099 uA at code 8, and code 0 above 3.208 uA.

| netlist | mean (uA) | sigma | least (uA), code | greatest (uA), code | codes taken |
|---|---|---|---|---|---|
| schematic | 2.361 | 3.35 % | 2.153 (seed 38), 13 | 2.526 (seed 21), 8 | 8 to 13 |
| extracted with resistance | 2.332 | 2.26 % | 2.225 (seed 31), 12 | 2.463 (seed 11), 9 | 9 to 12 |

The least extracted sample lies 6.0 % (2.4 sigma) above 2.099 uA, and 2.099 uA lies 10.0 % (4.4 sigma) under the mean. With B = 38 the least extracted sample was 7.7 % under the mean. The same shortfall from the present mean gives 2.153 uA, still 2.6 % above 2.099 uA. The sigma falls from 2.42 % to 2.26 % after extraction and from 3.60 % to 3.35 % on the schematic. The wider PMOS unit and the higher unit current are the likely cause, but no split run was made. The runs draw different numbers than those with B = 38, so the samples cannot be compared one by one.

## Other figures against B = 38

Both against run 2026-12-20-reference-extracted-rc, on the extracted netlists:

- The tempco falls from 10 to 35 ppm/C to 4.7 to 22 ppm/C.
- The line figure is 0.21 to 4.98 %/V, against 0.02 to 4.70 %/V. It now passes at typical (0.21, was 0.73) and misses at slow_hot (0.77, was 0.02), so five corners still miss the 0.5 %/V of the stretch row.
- The supply current rises by about 1 uA, to 7.05 to 9.31 uA.
- The start-up settles in 10.3 to 12.4 us at the corners and in 11.0 to 11.4 us in the 40 samples, with a peak IBIAS of at most 4.48 uA (was 5.33).
- The step on VG overshoots by at most 0.86 % at the cold corners, against 4.5 %.
- The outline is 179.45 x 181.58 um (32,585 um2), against 179.75 x 179.58 um (32,280 um2).

Not run here: signoff's spec check (`benches/reference.sp` for the stretch rows), the pump benches with the new B in `benches/trim_search.inc`, and a split of the Monte Carlo sigma between the MOS and the npn13G2 devices.
