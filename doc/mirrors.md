# Pump current-source mirrors

The charge pump's current sources are drawn as two cells. Each holds its matched devices in one common-centroid array of equal units, with a dummy unit at each row end and a diffusion break between every two units. A unit is one kit MOS PCell of two fingers around a shared drain. Its gates are strapped on Metal1 below the active, and its sources and drain rise on Metal1 to Metal2 tracks above the row. Every track ends on a Metal3 spine at the right, which carries the port's pin.

## pump_nmos_mirror

IBIAS enters MNC0's drain, which is also the gate of MN0, MN1 and MN2, so MN0 is the diode of a low-voltage cascode mirror. The sources are separate ports because each is switched, or replica-switched, in the pump.

| device | units or fingers | W/L (um) | role |
|---|---|---|---|
| MN0 | 2 units | 6/11 each | bias input, 2.5 uA |
| MN1 | 8 units | 6/11 each | DN current source, 10 uA |
| MN2 | 4 units | 6/11 each | PMOS bias leg, 5 uA |
| MNC0, MNC1, MNC2 | 2, 8, 4 fingers | 1.5/0.4 a finger | cascodes, in the ratio of their sources |

| port | direction | notes |
|---|---|---|
| IBIAS | bias | input current and mirror gate |
| NCAS | bias | cascode gate |
| SN0, SN1, SN2 | inout | sources of MN0, MN1, MN2, to their switches |
| DNOUT | output | MNC1 drain, DN current |
| PBOUT | output | MNC2 drain, to the PMOS bias leg |
| VSS | supply | ptap ring, bodies and dummies |

## pump_pmos_mirror

MP0 is the bias leg's diode and MP1 the UP current source. Both are cascoded, MP0 through MPC0 as a low-voltage cascode like the NMOS side, so that MP1's channel charge stays off VCTRL (design review S2). The n-well is tied to VDD only through the ntap ring around the array.

| device | units or fingers | W/L (um) | role |
|---|---|---|---|
| MP0 | 4 units | 5/8 each | diode of the bias leg, 5 uA |
| MP1 | 8 units | 5/8 each | UP current source, 10 uA |
| MPC0, MPC1 | 4, 8 fingers | 2/0.5 a finger | cascodes, in the ratio of their sources |

| port | direction | notes |
|---|---|---|
| PBIAS | bias | MPC0 drain and the mirror gate |
| PCAS | bias | cascode gate |
| SP0, SP1 | inout | sources of MP0 and MP1, to their switches |
| UPOUT | output | MPC1 drain, UP current |
| VDD | supply | ntap ring, well, bodies and dummies |

## Figures

The unit sizes are those of sizing run 2026-12-19-sizing-3 (`doc/charge_pump.md`). These figures come from the sign-off run recorded in `runs/2026-12-19-signoff-pump-schematic.md`. Both cells pass DRC, LVS and extraction.

| cell | outline (um) | area (um2) | wiring capacitance (fF) |
|---|---|---|---|
| pump_nmos_mirror | 222.09 x 25.35 | 5679.5 | 789.1 |
| pump_pmos_mirror | 113.31 x 27.25 | 3200.8 | 375.7 |

Every matched device has a zero centroid offset in both arrays, against up to 59.3 um (MN0) in the drawing-order baseline. The quadratic figures and dispersions are in the placement reports under `views/`.

The units are now 11 um (NMOS) and 8 um (PMOS) long, and the patterns of the first cut (2 x 7 and 3 x 4) make long, low arrays: the NMOS one is 222 um by 25 um. The two mirrors take 8880 um2, far over the 3000 um2 that the area budget gives to mirrors. A squarer pattern and the Metal2 channel above each row are where the pump's layout will have to save area. The area row (30,000 um2 for the whole pump) still holds with the loop filter's 7,500 um2.
