# Reference benches with gmin at 1e-15 S

A two-core CI trial on a clean clone of commit e4e660a stalled in signoff's reference bench: on the extracted current_reference at fast_n_slow_p, the operating point at 60 C failed dynamic gmin, true gmin and source stepping, and ngspice's transient operating point then ran for more than 10 minutes until the trial was stopped. That commit is the first with the dpantenna diodes on the TRIM inputs (run 2026-12-20-antenna).

## Single deck

We copied signoff's deck and cells of that run (fast_n_slow_p, 1.14 V) and ran ngspice on one core with the project's start-up file.

| case | change to the deck | result |
|---|---|---|
| A | none | source stepping failed at 60 C, transient operating point, stopped after 300 s |
| B | the four dpantenna lines taken out of the cells | all 11 points, source stepping rescued two |
| C | gminsteps=20 srcsteps=20 | transient operating point at the first point, stopped after 420 s |
| D | gmin=1e-15 | all 11 points, no transient operating point |
| E | itl1=500 itl6=500 | source stepping failed at 60 C, stopped after 420 s |

IBIAS of D against B (no diodes, default gmin) differs by at most 0.04 % (2.51680 against 2.51762 uA at -40 C), so neither the diodes nor the smaller gmin move the figures by a measurable amount.

## Every corner

With gmin=1e-15 in the four reference decks, at commit fe97955 with that change in the work tree, in a copy of the project:

    make layouts
    signoff extract signoff/fll_pump.toml current_reference
    .venv/bin/python blocks/reference_benches.py --netlist build/extracted/current_reference.spice --workers 6
    .venv/bin/python blocks/reference_benches.py --workers 2

All 28 runs on the extracted netlist and all 28 on the schematic passed the runner's checks, with no transient operating point. The extracted figures:

| figure | typical | slow_cold | slow_hot | fast_cold | fast_hot | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|---|
| code | 8 | 12 | 12 | 3 | 3 | 8 | 8 |
| code8_ua (uA) | 2.513 | 2.298 | 2.291 | 2.783 | 2.78 | 2.518 | 2.517 |
| tempco_ppm (ppm/C) | 27.49 | 24.58 | 24.58 | 10.01 | 10.01 | 32.26 | 32.7 |
| line_pct_per_v (%/V) | 0.7347 | 2.305 | 0.02332 | 2.412 | 0.3084 | 2.279 | 4.807 |
| supply_ua (uA) | 6.997 | 6.358 | 6.11 | 8.251 | 7.761 | 6.963 | 7.198 |
| settle_us (us) | 10.28 | 11.68 | 12.37 | 10.01 | 10.01 | 10.88 | 10.68 |
| overshoot_pct (%) | 0.243 | 4.539 | 0.0003154 | 4.416 | 0.002823 | 4.216 | 4.452 |

Against run 2026-12-20-reference-extracted-rc, made before the diodes with the default gmin, the figures agree within a unit of the fourth digit but at fast_n_slow_p, where the tempco is 32.7 against 35.29 ppm/C and the line 4.81 against 4.70 %/V. The start-up Monte Carlo was not run here.
