# Current reference benches on the schematic

Command, from the project's root, on the schematic that `blocks/current_reference.py` writes from `blocks/current_reference.sizes.toml` as committed with this record (views/current_reference.spice):

    .venv/bin/python blocks/current_reference.py --out build
    .venv/bin/python blocks/reference_benches.py --samples 40 --workers 4 --out build/runs/reference-schematic

The runner ran benches/reference.sp, benches/reference_startup.sp, benches/reference_codes.sp and benches/reference_step.sp at the seven corners of the specification, and the start-up bench in 40 samples at slow_cold (seeds 1 to 40, local mismatch of every device). IBIAS runs into 0.3 V. The table is build/runs/reference-schematic/table.md as the script wrote it. No run stopped with "timestep too small". The script exits non-zero, because sample 38 ends below the untrimmed range at code 8.

| figure | typical | slow_cold | slow_hot | fast_cold | fast_hot | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|---|
| code (code) | 8 | 12 | 12 | 3 | 3 | 7 | 7 |
| code8_ua (uA) | 2.527 | 2.312 | 2.303 | 2.803 | 2.798 | 2.535 | 2.533 |
| step_pct (%) | 2.197 | 2.198 | 2.197 | 2.198 | 2.154 | 2.198 | 2.198 |
| worst_step_lsb (LSB) | 0.0007006 | 0.0006839 | 0.0006014 | 0.000533 | 0.001947 | 0.001292 | 0.0006874 |
| tempco_ppm (ppm/C) | 35.47 | 32.87 | 32.87 | 15.81 | 15.81 | 39.57 | 41.09 |
| line_pct_per_v (%/V) | 0.7679 | 2.326 | 0.0197 | 2.434 | 0.3345 | 2.312 | 4.806 |
| ibias_095_ua (uA) | 2.533 | 2.327 | 2.302 | 2.827 | 2.801 | 2.55 | 2.572 |
| ibias_132_ua (uA) | 2.526 | 2.307 | 2.302 | 2.801 | 2.798 | 2.528 | 2.527 |
| dc_ua (uA) | 2.527 | 2.312 | 2.303 | 2.803 | 2.798 | 2.534 | 2.533 |
| supply_ua (uA) | 7.02 | 6.378 | 6.127 | 8.281 | 7.791 | 6.986 | 7.222 |
| final_ua (uA) | 2.527 | 2.312 | 2.303 | 2.803 | 2.798 | 2.535 | 2.533 |
| settle_us (us) | 8.376 | 9.351 | 9.919 | 8.436 | 7.392 | 9.222 | 8.987 |
| peak_ua (uA) | 3.865 | 5.096 | 3.05 | 4.873 | 3.046 | 5.108 | 4.557 |
| overshoot_pct (%) | 0.005897 | 2.297 | 0.00254 | 2.215 | 2.576e-05 | 2.005 | 2.464 |

trim centre: typical on 7 or 8, every corner 2 to 13

IBIAS per code (uA), into 0.3 V, target 2.5 uA

| code | typical | slow_cold | slow_hot | fast_cold | fast_hot | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|---|
| 0 | 2.0880 | 1.9100 | 1.9023 | 2.3159 | 2.3209 | 2.0938 | 2.0925 |
| 1 | 2.1429 | 1.9602 | 1.9523 | 2.3769 | 2.3805 | 2.1489 | 2.1476 |
| 2 | 2.1978 | 2.0105 | 2.0024 | 2.4378 | 2.4402 | 2.2039 | 2.2027 |
| 3 | 2.2528 | 2.0608 | 2.0524 | 2.4988 | 2.4997 | 2.2591 | 2.2578 |
| 4 | 2.3077 | 2.1110 | 2.1024 | 2.5597 | 2.5595 | 2.3141 | 2.3128 |
| 5 | 2.3626 | 2.1613 | 2.1525 | 2.6207 | 2.6190 | 2.3693 | 2.3679 |
| 6 | 2.4175 | 2.2115 | 2.2025 | 2.6816 | 2.6788 | 2.4243 | 2.4229 |
| 7 | 2.4725 | 2.2618 | 2.2525 | 2.7425 | 2.7383 | 2.4794 | 2.4780 |
| 8 | 2.5274 | 2.3120 | 2.3025 | 2.8034 | 2.7980 | 2.5345 | 2.5330 |
| 9 | 2.5824 | 2.3623 | 2.3526 | 2.8644 | 2.8576 | 2.5896 | 2.5881 |
| 10 | 2.6373 | 2.4125 | 2.4026 | 2.9253 | 2.9173 | 2.6447 | 2.6432 |
| 11 | 2.6922 | 2.4628 | 2.4527 | 2.9863 | 2.9768 | 2.6998 | 2.6983 |
| 12 | 2.7471 | 2.5131 | 2.5027 | 3.0472 | 3.0366 | 2.7549 | 2.7533 |
| 13 | 2.8021 | 2.5633 | 2.5527 | 3.1081 | 3.0961 | 2.8100 | 2.8084 |
| 14 | 2.8570 | 2.6136 | 2.6027 | 3.1690 | 3.1558 | 2.8651 | 2.8634 |
| 15 | 2.9119 | 2.6639 | 2.6528 | 3.2300 | 3.2154 | 2.9202 | 2.9185 |

start-up at slow_cold, 39 of 40 samples measured: worst 9.837 us, best 9.196 us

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

The schematic built with tests/faults/startup_disabled.patch (MSI's gate on VSS) ran the start-up bench at the seven corners (build/runs/startup-disabled). IBIAS ended between 3 pA (slow_cold) and 0.125 uA (fast_hot), against DC points of 2.30 to 2.80 uA, and the measure failed at every corner.

## Line figure at 0.95 V

An operating point at VDD 0.95 V with code 8, on the schematic before MCP and MCG (build/scratch/ref/low.sp, not kept), shows why the line figure is worst at the cold corners with a slow PMOS. VG sits low, so the input transistor M1 has little drain-source voltage left and the amplifier's gain drops.

| corner | VG (V) | VA (V) | M1 drain-source (mV) | VB - VA (mV) |
|---|---|---|---|---|
| typical | 0.576 | 0.642 | 135 | 0.10 |
| slow_cold | 0.495 | 0.738 | 52 | 0.17 |
| fast_n_slow_p | 0.517 | 0.734 | 34 | 1.12 |
