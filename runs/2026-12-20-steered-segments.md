# Segmented matched devices, steered pump

Command: `python blocks/pump_segments.py --workers 2 --out build/final/segments`, run on 2026-12-20 under `taskset -c 0,1` at typical, in a copy of the work tree at commit b357a63 (the steered pump at the sizes of run 2026-12-20-steered-sizing). The script writes the pump's schematic with each of MN0, MN1, MN2, MP0 and MP1 split into 1, 2, 4 or 8 devices of length L / N in series and runs the charge bench on each with pulses of 200 ps, 2 ns and 20 ns on one side, VCTRL held at 0.6 V. The table was written by the script and is copied unchanged.

| segments | pulse | UP charge (fC) | DN charge (fC) |
|---|---|---|---|
| 1 | 200p | 1.87 | 2.11 |
| 1 | 2n | 19.7 | 19.9 |
| 1 | 20n | 198 | 198 |
| 2 | 200p | 1.86 | 2.11 |
| 2 | 2n | 19.6 | 19.8 |
| 2 | 20n | 197 | 197 |
| 4 | 200p | 1.85 | 2.1 |
| 4 | 2n | 19.6 | 19.8 |
| 4 | 20n | 197 | 197 |
| 8 | 200p | 1.8 | 2.1 |
| 8 | 2n | 19.6 | 19.8 |
| 8 | 20n | 196 | 197 |

10 uA gives 2, 20 and 200 fC. The sources never switch, so their channels never form again, and splitting them changes a 200 ps pulse by at most 0.07 fC. The first design passed under 0.1 fC with four or eight segments (run 2026-12-19-segments).
