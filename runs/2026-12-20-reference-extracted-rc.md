# Current reference benches on the layout extracted with resistance

Commands, from the project's root, on the layout that `blocks/current_reference.py` draws from `blocks/current_reference.sizes.toml` as committed with this record:

    .venv/bin/python blocks/current_reference.py --out build
    signoff extract signoff/fll_pump.toml current_reference
    .venv/bin/python blocks/reference_benches.py --netlist build/extracted/current_reference.spice --samples 40 --workers 6 --out build/runs/reference-extracted-rc

The extracted netlist is signoff's, with wire resistance (`parasitics = "rc"` for current_reference). It lists every finger and every npn13G2 unit as its own device, so each draws its own mismatch, where the schematic draws once for a device of m units. The netlist is not committed; `signoff extract` at the commit writes it again. The benches and corners are those of run 2026-12-20-reference-schematic. The table is build/runs/reference-extracted-rc/table.md as the script wrote it. No run stopped with "timestep too small". The script exits non-zero, because sample 4 ends below the untrimmed range at code 8.

| figure | typical | slow_cold | slow_hot | fast_cold | fast_hot | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|---|
| code (code) | 8 | 12 | 12 | 3 | 3 | 8 | 8 |
| code8_ua (uA) | 2.513 | 2.298 | 2.291 | 2.783 | 2.78 | 2.518 | 2.517 |
| step_pct (%) | 2.201 | 2.201 | 2.199 | 2.202 | 2.157 | 2.201 | 2.201 |
| worst_step_lsb (LSB) | 0.003936 | 0.004387 | 0.003265 | 0.004879 | 0.00239 | 0.004646 | 0.004674 |
| tempco_ppm (ppm/C) | 27.51 | 24.59 | 24.59 | 10.02 | 10.02 | 32.28 | 35.29 |
| line_pct_per_v (%/V) | 0.7347 | 2.305 | 0.02351 | 2.412 | 0.3083 | 2.279 | 4.704 |
| ibias_095_ua (uA) | 2.518 | 2.313 | 2.291 | 2.806 | 2.783 | 2.533 | 2.556 |
| ibias_132_ua (uA) | 2.511 | 2.293 | 2.291 | 2.781 | 2.78 | 2.512 | 2.512 |
| dc_ua (uA) | 2.513 | 2.298 | 2.291 | 2.784 | 2.78 | 2.518 | 2.517 |
| supply_ua (uA) | 6.997 | 6.358 | 6.11 | 8.251 | 7.761 | 6.963 | 7.198 |
| final_ua (uA) | 2.513 | 2.298 | 2.291 | 2.784 | 2.78 | 2.518 | 2.517 |
| settle_us (us) | 10.28 | 11.68 | 12.37 | 10.01 | 10.01 | 10.88 | 10.68 |
| peak_ua (uA) | 3.798 | 4.941 | 2.817 | 5.328 | 3.056 | 5.033 | 5.185 |
| overshoot_pct (%) | 0.2435 | 4.541 | 0.0003513 | 4.417 | 0.002881 | 4.217 | 4.454 |

trim centre: typical on 7 or 8, every corner 2 to 13

IBIAS per code (uA), into 0.3 V, target 2.5 uA

| code | typical | slow_cold | slow_hot | fast_cold | fast_hot | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|---|
| 0 | 2.0752 | 1.8981 | 1.8926 | 2.2986 | 2.3057 | 2.0794 | 2.0784 |
| 1 | 2.1299 | 1.9482 | 1.9425 | 2.3593 | 2.3650 | 2.1343 | 2.1333 |
| 2 | 2.1846 | 1.9983 | 1.9924 | 2.4199 | 2.4245 | 2.1892 | 2.1881 |
| 3 | 2.2394 | 2.0484 | 2.0423 | 2.4806 | 2.4838 | 2.2441 | 2.2430 |
| 4 | 2.2940 | 2.0984 | 2.0921 | 2.5412 | 2.5432 | 2.2989 | 2.2977 |
| 5 | 2.3488 | 2.1485 | 2.1420 | 2.6019 | 2.6025 | 2.3538 | 2.3526 |
| 6 | 2.4034 | 2.1985 | 2.1918 | 2.6625 | 2.6619 | 2.4086 | 2.4074 |
| 7 | 2.4582 | 2.2486 | 2.2417 | 2.7232 | 2.7212 | 2.4635 | 2.4623 |
| 8 | 2.5127 | 2.2984 | 2.2914 | 2.7835 | 2.7805 | 2.5181 | 2.5168 |
| 9 | 2.5674 | 2.3485 | 2.3413 | 2.8442 | 2.8397 | 2.5729 | 2.5717 |
| 10 | 2.6221 | 2.3985 | 2.3911 | 2.9048 | 2.8992 | 2.6278 | 2.6265 |
| 11 | 2.6768 | 2.4486 | 2.4410 | 2.9654 | 2.9585 | 2.6826 | 2.6813 |
| 12 | 2.7314 | 2.4986 | 2.4908 | 3.0260 | 3.0179 | 2.7374 | 2.7360 |
| 13 | 2.7861 | 2.5487 | 2.5407 | 3.0866 | 3.0771 | 2.7923 | 2.7909 |
| 14 | 2.8408 | 2.5987 | 2.5905 | 3.1472 | 3.1366 | 2.8471 | 2.8457 |
| 15 | 2.8955 | 2.6488 | 2.6404 | 3.2079 | 3.1958 | 2.9019 | 2.9005 |

start-up at slow_cold, 39 of 40 samples measured: worst 11.824 us, best 11.574 us

Sample 4 ends at 2.109 uA, below 2.150 uA, the lowest code-8 current that code 15 can bring within half a code of 2.5 uA. It started and agrees with its DC point, and the measure failed it (todo:miss:trim_range_mismatch).

## Monte Carlo spread

The DC points of the 40 start-up samples at slow_cold, read from the run logs:

| netlist | mean (uA) | sigma | least (uA) | greatest (uA) |
|---|---|---|---|---|
| schematic (run 2026-12-20-reference-schematic) | 2.312 | 3.60 % | 2.097 | 2.498 |
| extracted with resistance | 2.285 | 2.42 % | 2.109 | 2.439 |

The two runs draw different numbers, so their samples cannot be compared one by one. The extracted sigma is lower because Q2's eight units and every finger draw apart, as the silicon does.

## Against the schematic

- IBIAS is 0.55 % lower at every code, from the drop in the DAC's source wiring and the resistance of the rppd links (design review P2). The code at each corner is unchanged, except at the two skewed corners, which move from 7 to 8.
- The tempco falls from 18 to 42 ppm/C on the schematic to 10 to 35 ppm/C, and the line figure stays within 0.09 %/V of the schematic's at every corner.
- The step on VG overshoots by 4.2 to 4.5 % at the cold corners, against under 0.01 % on the schematic, with MCG at 48/16 um.
