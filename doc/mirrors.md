# Pump current-source mirrors

The charge pump's current sources are drawn as two cells. Each holds its matched devices in one common-centroid array of equal units, with a dummy unit at each row end and a diffusion break between every two units. A unit is one kit MOS PCell of two fingers around a shared drain. Its gates are strapped on Metal1 below the active, and its sources and drain rise on Metal1 to Metal2 tracks above the row. Every track ends on a Metal3 spine at the right, which carries the port's pin.

## pump_nmos_mirror

IBIAS enters MNC0's drain, which is also the gate of MN0, MN1 and MN2, so MN0 is the diode of a low-voltage cascode mirror. The sources are separate ports because each is switched, or replica-switched, in the pump.

| device | units or fingers | W/L (um) | role |
|---|---|---|---|
| MN0 | 2 units | 3/4 each | bias input, 2.5 uA |
| MN1 | 8 units | 3/4 each | DN current source, 10 uA |
| MN2 | 4 units | 3/4 each | PMOS bias leg, 5 uA |
| MNC0, MNC1, MNC2 | 2, 8, 4 fingers | 1/0.5 a finger | cascodes, in the ratio of their sources |

| port | direction | notes |
|---|---|---|
| IBIAS | bias | input current and mirror gate |
| NCAS | bias | cascode gate |
| SN0, SN1, SN2 | inout | sources of MN0, MN1, MN2, to their switches |
| DNOUT | output | MNC1 drain, DN current |
| PBOUT | output | MNC2 drain, to the PMOS bias leg |
| VSS | supply | ptap ring, bodies and dummies |

## pump_pmos_mirror

MP0 is the diode of the bias leg and MP1 the UP current source. The n-well is tied to VDD only through the ntap ring around the array.

| device | units | W/L (um) | role |
|---|---|---|---|
| MP0 | 4 | 6/4 each | diode of the bias leg, 5 uA |
| MP1 | 8 | 6/4 each | UP current source, 10 uA |

| port | direction | notes |
|---|---|---|
| PBIAS | bias | MP0 drain and the mirror gate |
| SP0, SP1 | inout | sources of MP0 and MP1, to their switches |
| UPOUT | output | MP1 drain, UP current |
| VDD | supply | ntap ring, well, bodies and dummies |

## Figures

These come from the sign-off run recorded in `runs/2026-12-19-signoff-mirrors.md`. Both cells pass DRC, LVS and extraction.

| cell | outline (um) | area (um2) | wiring capacitance (fF) |
|---|---|---|---|
| pump_nmos_mirror | 96.09 x 21.85 | 2123.2 | 322.1 |
| pump_pmos_mirror | 63.51 x 23.25 | 1546.7 | 162.4 |

Every matched device has a zero centroid offset in both arrays, against up to 24.3 um (MN0) in the drawing-order baseline. The quadratic figures and dispersions are in the placement reports under `views/`.

The two mirrors take 3670 um2 against the 3000 um2 that the area budget gives to mirrors. Most of the excess is the Metal2 channel above each row and the spine column. The area row (30,000 um2 for the whole pump) keeps a wide margin, so the layout is kept simple for now.

The unit sizes are a first cut from the device table. The sizing flow will replace them, and no current, mismatch or headroom figure has been simulated for these cells yet.
