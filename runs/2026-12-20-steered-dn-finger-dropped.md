# dn_finger_dropped on the steered pump

The deliberate test bug `tests/faults/dn_finger_dropped.patch` was applied with `patch -p1` to a copy of the work tree holding the steered pump (design.sources = "steered", steering pairs of 2 x 1 um, the first PARK buffer), on 2026-12-20. In that copy `make layouts` rebuilt every cell, `signoff run signoff/fll_pump.toml --only lvs` passed on all four cells, because the schematic and the layout both lose the finger, and `signoff extract signoff/fll_pump.toml charge_pump` extracted the pump. The updn bench then ran at typical on the schematic netlist and on the extracted netlist of the copy, one ngspice run each under `taskset -c 4`.

| netlist | UP (uA) | DN (uA) | mismatch_pct | signed at 0.6 V (%) |
|---|---|---|---|---|
| schematic | 10.39 | 9.741 | 6.783 | 6.482 |
| extracted | 10.39 | 9.74 | 6.802 | 6.5 |

MN1 carries 15 of its 16 fingers, so DN falls by about 1/16 and the trim centres the mean of the two sides. The mismatch of 6.8 % is more than twice the specification's 3 %, so the fault is seen by updn_mismatch as it was on the first design (6.95 %, run 2026-12-19-dn-finger-dropped). Its [[fault]] entry still waits for fll_pump, the cell the row is about.
