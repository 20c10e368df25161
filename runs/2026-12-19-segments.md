# Segmented matched devices, sized pump

Command: `python blocks/pump_segments.py --workers 4 --out build/segments`, on the sizes written by run 2026-12-19-sizing-3, at typical, on 2026-12-19. The script writes the pump's schematic with each of MN0, MN1, MN2, MP0 and MP1 split into 1, 2, 4 or 8 devices of length L / N in series, and runs the charge bench on each with UP and DN pulses of 200 ps, 2 ns and 20 ns (the charge a pulse gives a held VCTRL at 0.6 V). One segment is the pump as drawn. The table was written by that script (build/segments/table.md) and is copied unchanged.

10 uA gives 2, 20 and 200 fC in the three pulses. The kit's models are quasi-static, so a single long device forms its whole channel at once; more segments let the channel charge travel along the device.

| segments | pulse | UP charge (fC) | DN charge (fC) |
|---|---|---|---|
| 1 | 200p | 1.47 | 1.7 |
| 1 | 2n | 22.2 | 15.1 |
| 1 | 20n | 121 | 114 |
| 2 | 200p | 1.05 | 1.45 |
| 2 | 2n | 13.7 | 13.6 |
| 2 | 20n | 119 | 104 |
| 4 | 200p | 0.0828 | 0.00319 |
| 4 | 2n | 15.2 | 12.1 |
| 4 | 20n | 120 | 99 |
| 8 | 200p | 0.0111 | -0.00868 |
| 8 | 2n | 16.1 | 11.5 |
| 8 | 20n | 125 | 95.7 |
