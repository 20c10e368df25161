# Sign-off with the sized pump schematic, commit 3ca3c8f

Command: `signoff run signoff/fll_pump.toml`, inside the CI job of commit 3ca3c8f recorded in `runs/2026-12-19-ci-two-cores.md`, on 2026-12-19. Verdict: SIGNOFF OPEN, with every failing item on the pending list. The lock was compared and passed.

| check | result |
|---|---|
| drc | pass, pump_nmos_mirror and pump_pmos_mirror (density not run, antennas not run); charge_pump has no layout and was not checked |
| lvs | pass, both mirror cells; the PMOS mirror now holds its cascodes MPC0 and MPC1 |
| pex | pass, capacitance only |
| rebuilt | pass, the five committed views equal the built ones, charge_pump.spice among them |
| faults | guard_ring_removed caught by lvs of pump_pmos_mirror |
| spec | open: every pump row is about fll_pump, and no [[bench]] is configured yet |

| cell | area (um2) | wiring capacitance (fF) |
|---|---|---|
| pump_nmos_mirror | 5679.5 | 789.1 |
| pump_pmos_mirror | 3200.8 | 375.7 |

The figures are from that run's report.json.
