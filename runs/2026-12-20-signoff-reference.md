# Sign-off with the current reference laid out, commit 735421f

Command: `signoff run signoff/fll_pump.toml` in the working tree of commit 735421f, after `make layouts`. Verdict: SIGNOFF OPEN, with every failing item on the pending list. The lock was compared and passed.

| check | result |
|---|---|
| drc | pass, pump_nmos_mirror, pump_pmos_mirror, charge_pump and current_reference (density not run, antennas not run) |
| lvs | pass, all four cells |
| pex | pass; charge_pump and current_reference with wire resistance, the mirrors with capacitance only; no resistance in the wires to an npn13G2 |
| rebuilt | pass, the eight committed views equal the built ones |
| faults | guard_ring_removed caught by lvs of pump_pmos_mirror |
| spec | open: the area row passes and the two stretch rows are measured; every other row is about fll_pump, and no bench of those rows is configured yet |

| cell | area (um2) | wiring capacitance (fF) |
|---|---|---|
| pump_nmos_mirror | 5846.9 | 585.7 |
| pump_pmos_mirror | 3334.0 | 313.7 |
| charge_pump | 26118.4 | 2377.5 |
| current_reference | 32279.5 | 3367.1 |

The stretch rows, from `benches/reference.sp` on signoff's extracted current_reference and the project's measure (`python3 -m iseo_trim.refmeasure reference`), as the post step of each corner printed them:

| corner | tempco (ppm/C, at most 50) | line (%/V, at most 0.5) |
|---|---|---|
| typical | 27.5 | 0.73 |
| slow_cold | 27.6 | 2.19 |
| slow_hot | 24.6 | 0.02 |
| fast_cold | 10.0 | 2.41 |
| fast_hot | 10.0 | 0.31 |
| slow_n_fast_p | 32.3 | 2.28 |
| fast_n_slow_p | 35.3 | 4.70 |

The tempco row is met at every corner. The line row is missed at five (listed miss reference_line). slow_cold and slow_hot sweep temperature on the same models, yet give 27.6 and 24.6 ppm/C. Their operating points at -40 C differ by 0.035 %, the first reached after the line sweep at -40 C and the second after it at 85 C, and a run with reltol at 1e-6 gave the same two figures. The cause is not found. The project's own run 2026-12-20-reference-extracted-rc gave 24.6 ppm/C at both.

The figures are from that run's report.json and from the post logs under build/signoff/fll_pump/spec/reference.
