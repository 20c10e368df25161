# Rail resistance and the pump's ripple

From commit 4107e91 on, charge_pump is extracted with resistance (`parasitics = "rc"` in `signoff/fll_pump.toml`). This run records how the ripple moved with the rails while the layout was changed. Every build below was extracted with `signoff extract signoff/fll_pump.toml charge_pump` and run with `benches/ripple.sp` at typical through `iseo_trim.sim.batch`, one ngspice thread a run. Builds A to C were working states that were not committed; the change each made is described. Where resistors were set to zero, every resistor whose two nodes both belong to the named net was set to 1 mOhm in a copy of the extracted netlist.

| build | layout | ripple at typical (mV) |
|---|---|---|
| A | commit cad2498 with the mirrors' cascode rows moved to the spine end, 0.3 um rails shared by every cell, one tap a ring | 1.112 |
| A | the same, resistance of VDD and VSS set to zero | 0.067 |
| A | the same, every other resistance set to zero | 0.721 |
| B | A with the drivers and the loop filter's plate on rails of their own to the pins, 0.6 um rails, rings tapped every 30 um at most, the drivers' guard ring, pins on the outline | 3.644 |
| B | the same, resistance of VSS set to zero | 0.250 |
| B | the same, resistance of VDD set to zero | 5.452 |
| B | without the loop filter's own rail | 0.764 |
| B | without the drivers' own rails | 1.715 |
| B | with neither | 0.736 |
| C | B without the loop filter's own rail, with the gate capacitor MDC (6 fingers of 6/1 um) between the drivers' rails | 0.751 |
| C | the same, resistance of VSS set to zero | 0.191 |
| C | the same, resistance of VDD set to zero | 0.484 |
| C | the same, resistance of VCTRL set to zero | 0.510 |
| D | C with 1.5 um rails | 0.549 |

Build A at fast_cold and slow_hot gave 1.231 and 1.072 mV, and its largest UP/DN mismatch from 0.4 to 0.8 V was 0.677, 0.892 and 0.580 % at typical, fast_cold and slow_hot, each at code 8 (`blocks/pump_extracted.py --corners typical,fast_cold,slow_hot --samples 0`). Build B read 4.842 mV at fast_cold.

The loop filter's own rail made the ripple three times larger, and it was dropped. Commit 4107e91 is build D with the upper channel and the bias row placed 2 um lower than in the trial of D. Its figures at the seven corners are in `runs/2026-12-19-pump-extracted-rc.md`.
