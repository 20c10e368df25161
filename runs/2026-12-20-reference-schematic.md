# Current reference benches on the schematic

Command, from the project's root, on the schematic that `blocks/current_reference.py` writes from `blocks/current_reference.sizes.toml` as committed with this record (views/current_reference.spice):

    .venv/bin/python blocks/current_reference.py --out build
    .venv/bin/python blocks/reference_benches.py --samples 40 --workers 2 --out build/runs/reference-schematic

The runner ran benches/reference.sp, benches/reference_startup.sp, benches/reference_codes.sp and benches/reference_step.sp at the seven corners of the specification, and the start-up bench in 40 samples at slow_cold (seeds 1 to 40, local mismatch of every device). IBIAS runs into 0.3 V. The table is build/runs/reference-schematic/table.md as the script wrote it. No run stopped with "timestep too small". The script exits non-zero, because sample 38 ends below the untrimmed range at code 8.

| figure | typical | slow_cold | slow_hot | fast_cold | fast_hot | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|---|
| code (code) | 8 | 12 | 12 | 3 | 3 | 7 | 7 |
| code8_ua (uA) | 2.527 | 2.312 | 2.302 | 2.803 | 2.796 | 2.534 | 2.533 |
| step_pct (%) | 2.197 | 2.198 | 2.197 | 2.198 | 2.154 | 2.198 | 2.198 |
| worst_step_lsb (LSB) | 0.0006052 | 0.0006504 | 0.0005698 | 0.0005529 | 0.001945 | 0.0006389 | 0.0006884 |
| tempco_ppm (ppm/C) | 36.61 | 33.23 | 33.23 | 18.2 | 18.2 | 41.4 | 41.74 |
| line_pct_per_v (%/V) | 0.7652 | 2.325 | 0.01897 | 2.431 | 0.3306 | 2.306 | 4.79 |
| ibias_095_ua (uA) | 2.532 | 2.326 | 2.302 | 2.826 | 2.8 | 2.549 | 2.572 |
| ibias_132_ua (uA) | 2.525 | 2.307 | 2.302 | 2.801 | 2.796 | 2.528 | 2.527 |
| dc_ua (uA) | 2.527 | 2.312 | 2.302 | 2.803 | 2.796 | 2.534 | 2.533 |
| supply_ua (uA) | 7.018 | 6.377 | 6.126 | 8.279 | 7.787 | 6.985 | 7.221 |
| final_ua (uA) | 2.527 | 2.312 | 2.302 | 2.803 | 2.796 | 2.534 | 2.533 |
| settle_us (us) | 10.38 | 11.21 | 11.59 | 9.056 | 8.372 | 10.53 | 10.07 |
| peak_ua (uA) | 3.113 | 3.878 | 2.446 | 4.163 | 2.815 | 3.943 | 3.984 |
| overshoot_pct (%) | 0.000757 | 6.765e-05 | 0.000246 | 0.0009902 | 0.0007373 | 0.000161 | 7.931e-05 |

trim centre: typical on 7 or 8, every corner 2 to 13

IBIAS per code (uA), into 0.3 V, target 2.5 uA

| code | typical | slow_cold | slow_hot | fast_cold | fast_hot | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|---|
| 0 | 2.0875 | 1.9097 | 1.9020 | 2.3154 | 2.3196 | 2.0933 | 2.0923 |
| 1 | 2.1424 | 1.9600 | 1.9520 | 2.3764 | 2.3791 | 2.1485 | 2.1474 |
| 2 | 2.1973 | 2.0102 | 2.0020 | 2.4373 | 2.4388 | 2.2035 | 2.2024 |
| 3 | 2.2522 | 2.0605 | 2.0521 | 2.4982 | 2.4983 | 2.2586 | 2.2575 |
| 4 | 2.3071 | 2.1108 | 2.1021 | 2.5591 | 2.5580 | 2.3137 | 2.3125 |
| 5 | 2.3621 | 2.1610 | 2.1521 | 2.6201 | 2.6175 | 2.3688 | 2.3676 |
| 6 | 2.4170 | 2.2113 | 2.2021 | 2.6810 | 2.6772 | 2.4238 | 2.4226 |
| 7 | 2.4719 | 2.2615 | 2.2522 | 2.7419 | 2.7367 | 2.4790 | 2.4777 |
| 8 | 2.5268 | 2.3118 | 2.3022 | 2.8028 | 2.7964 | 2.5340 | 2.5327 |
| 9 | 2.5817 | 2.3621 | 2.3522 | 2.8638 | 2.8559 | 2.5891 | 2.5878 |
| 10 | 2.6366 | 2.4123 | 2.4022 | 2.9247 | 2.9157 | 2.6442 | 2.6428 |
| 11 | 2.6916 | 2.4626 | 2.4523 | 2.9856 | 2.9751 | 2.6993 | 2.6979 |
| 12 | 2.7464 | 2.5128 | 2.5023 | 3.0465 | 3.0349 | 2.7543 | 2.7530 |
| 13 | 2.8014 | 2.5631 | 2.5523 | 3.1075 | 3.0944 | 2.8095 | 2.8080 |
| 14 | 2.8563 | 2.6133 | 2.6023 | 3.1683 | 3.1541 | 2.8645 | 2.8631 |
| 15 | 2.9112 | 2.6636 | 2.6524 | 3.2293 | 3.2136 | 2.9196 | 2.9182 |

start-up at slow_cold, 39 of 40 samples measured: worst 11.442 us, best 11.010 us
Sample 38 ends at 2.097 uA, below 2.150 uA, the lowest code-8 current that code 15 can bring within half a code of 2.5 uA. It started, and it agrees with its DC point. The measure failed it, as it should. It is listed in signoff/pending as todo:miss:trim_range_mismatch.

## Mismatch split

The start-up bench at slow_cold, 12 samples each, with local mismatch in one model library only, then with MOS mismatch in one group of devices only (the others given mm_ok=0). These ran on the schematic before MCP and MCG were added and MSI was lengthened, with scratch scripts that are not kept (build/scratch/ref/mcsplit.py and mcsplit2.py).

| mismatch in | sigma of IBIAS |
|---|---|
| every MOS device | 1.95 % |
| every npn13G2 | 1.69 % |
| every rppd segment | 0.10 % |
| MPA and MPB | 1.23 % |
| MB and MT0 to MT3 | 0.62 % |
| M1 and M2 | 0.41 % |
| MLA and MLB | 0.34 % |
| MT, MNB and MPT | 0.06 % |

## Start-up branch cut

The schematic built with tests/faults/startup_disabled.patch (MSI's gate on VSS) ran the start-up bench at the seven corners (build/runs/startup-disabled). IBIAS ended between 3 pA (slow_cold) and 28 nA (fast_hot), against DC points of 2.30 to 2.80 uA, and the measure failed at every corner.

## Line figure at 0.95 V

An operating point at VDD 0.95 V with code 8, on the schematic before MCP and MCG (build/scratch/ref/low.sp, not kept), shows why the line figure is worst at the cold corners with a slow PMOS. VG sits low, so the input transistor M1 has little drain-source voltage left and the amplifier's gain drops.

| corner | VG (V) | VA (V) | M1 drain-source (mV) | VB - VA (mV) |
|---|---|---|---|---|
| typical | 0.576 | 0.642 | 135 | 0.10 |
| slow_cold | 0.495 | 0.738 | 52 | 0.17 |
| fast_n_slow_p | 0.517 | 0.734 | 34 | 1.12 |
