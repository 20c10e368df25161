# Sign-off of the two pump mirrors, commit dd5c599

Command: `signoff run signoff/fll_pump.toml` from the work tree of commit dd5c599, on 2026-12-19. Verdict: SIGNOFF OPEN, with every failing item on the pending list. The lock was compared and passed.

| check | result |
|---|---|
| drc | pass, both cells, no violation of the kit's KLayout deck (density not run, antennas not run) |
| lvs | pass, pump_nmos_mirror 6 devices and 8 ports, pump_pmos_mirror 2 devices and 5 ports |
| pex | pass, capacitance only |
| rebuilt | pass, the four committed views equal the built ones |
| faults | guard_ring_removed caught by lvs of pump_pmos_mirror |
| spec | open, no bench and no charge_pump layout yet |

| cell | area (um2) | wiring capacitance (fF) |
|---|---|---|
| pump_nmos_mirror | 2123.2 | 322.1 |
| pump_pmos_mirror | 1546.7 | 162.4 |

Centroid offsets from the drawn fingers, from the placement reports built in the same run:

| device | common centroid (um) | drawing-order baseline (um) |
|---|---|---|
| MN0 | 0.000 | 24.348 |
| MN1 | 0.000 | 1.435 |
| MN2 | 0.000 | 14.818 |
| MP0 | 0.000 | 6.500 |
| MP1 | 0.000 | 3.250 |
