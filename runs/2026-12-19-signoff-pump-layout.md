# Sign-off with the pump laid out, commit 69cc8f4

Command: `signoff run signoff/fll_pump.toml`, inside `bash .ci/run` on a clean clone of commit 69cc8f4 beside the shared folder, with an empty HOME. Verdict: SIGNOFF OPEN, with every failing item on the pending list. The lock was compared and passed.

| check | result |
|---|---|
| drc | pass, pump_nmos_mirror, pump_pmos_mirror and charge_pump (density not run, antennas not run) |
| lvs | pass, all three cells |
| pex | pass; charge_pump with wire resistance, the mirrors with capacitance only |
| rebuilt | pass, the six committed views equal the built ones |
| faults | guard_ring_removed caught by lvs of pump_pmos_mirror |
| spec | open: the area row passes; every other row is about fll_pump, and no [[bench]] is configured yet |

| cell | area (um2) | wiring capacitance (fF) |
|---|---|---|
| pump_nmos_mirror | 5846.9 | 585.7 |
| pump_pmos_mirror | 3334.0 | 313.7 |
| charge_pump | 26118.4 | 2377.5 |

The figures are from that run's report.json.
