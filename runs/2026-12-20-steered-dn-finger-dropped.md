# dn_finger_dropped on the steered pump

The deliberate test bug `tests/faults/dn_finger_dropped.patch` was applied with `patch -p1` to a copy of the work tree at commit b357a63 (the steered pump at the sizes of run 2026-12-20-steered-sizing), on 2026-12-20. In that copy `make layouts` rebuilt every cell, `signoff run signoff/fll_pump.toml --only lvs` passed on all four cells, because the schematic and the layout both lose the finger, and `signoff extract signoff/fll_pump.toml charge_pump` extracted the pump. The updn bench then ran at typical on the copy's schematic netlist and on its extracted netlist, one ngspice run each.

| netlist | trim code | UP (uA) | DN (uA) | mismatch_pct | signed at 0.6 V (%) |
|---|---|---|---|---|---|
| schematic | 9 | 10.41 | 9.755 | 6.781 | 6.46 |
| extracted | 9 | 10.41 | 9.753 | 6.804 | 6.479 |

MN1 carries 15 of its 16 fingers, so DN falls by about 1/16 and the trim centres the mean of the two sides. The mismatch of 6.8 % is more than twice the specification's 3 %, so updn_mismatch sees the fault on the steered pump as it did on the first (6.95 %, run 2026-12-19-dn-finger-dropped). An earlier run of the same patch on the steered pump with the first PARK buffer and the first design's cascodes gave 6.78 % on the schematic and 6.80 % extracted. The fault's [[fault]] entry still waits for fll_pump, the cell the row is about.
