# Pump current-source mirrors

The charge pump's current sources are drawn as two cells. Each holds its matched devices in one common-centroid array of equal units, with a dummy unit at each row end and a diffusion break between every two units. A unit is one kit MOS PCell of two fingers around a shared drain. Its gates are strapped on Metal1 below the active, and its sources and drain rise on Metal1 to Metal2 tracks above the row. Every track ends on a Metal3 spine at the right, which carries the port's pin.

In each row the source tracks lie below the drain tracks, the cascode row stands at the spine end of the array, and the spines of the cascodes' drains come last. The pump's output (DNOUT or UPOUT) then runs beside a bias line rather than beside the switched cascode node under it (DN1 or UP1), and the tracks of the cascode row to the spines stay short. The guard ring is centred on the matched array in the row direction, so the array sees the same margin to the ring on both sides. The spines make up the difference with an empty margin of the same width on the left.

## pump_nmos_mirror

IBIAS enters MNC0's drain, which is also the gate of MN0, MN1 and MN2, so MN0 is the diode of a low-voltage cascode mirror. The sources are separate ports, because the first design switched or replica-switched each of them in the pump; the steered pump ties them to VSS.

| device | units or fingers | W/L (um) | role |
|---|---|---|---|
| MN0 | 2 units | 6/11 each | bias input, 2.5 uA |
| MN1 | 8 units | 6/11 each | DN current source, 10 uA |
| MN2 | 4 units | 6/11 each | PMOS bias leg, 5 uA |
| MNC0, MNC1, MNC2 | 2, 8, 4 fingers | 0.5/0.4 a finger | cascodes, in the ratio of their sources |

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
| MPC0, MPC1 | 4, 8 fingers | 2.5/0.5 a finger | cascodes, in the ratio of their sources |

| port | direction | notes |
|---|---|---|
| PBIAS | bias | MPC0 drain and the mirror gate |
| PCAS | bias | cascode gate |
| SP0, SP1 | inout | sources of MP0 and MP1, to their switches |
| UPOUT | output | MPC1 drain, UP current |
| VDD | supply | ntap ring, well, bodies and dummies |

## Figures

The unit sizes are those of sizing run 2026-12-19-sizing-3 and the cascodes' fingers those of run 2026-12-20-steered-sizing (`doc/charge_pump.md`). The table is from the sign-off run recorded in `runs/2026-12-19-signoff-pump-layout.md`, on the earlier cascodes (1.5 and 2 um fingers). With the present cascodes signoff measures 5618 and 3393.5 um2 (run 2026-12-20-steered-extracted), and both cells pass DRC and LVS in every CI run.

| cell | outline (um) | area (um2) | wiring capacitance (fF) |
|---|---|---|---|
| pump_nmos_mirror | 228.64 x 25.35 | 5846.9 | 585.7 |
| pump_pmos_mirror | 118.06 x 27.25 | 3334.0 | 313.7 |

Every matched device has a zero centroid offset in both arrays, against up to 59.3 um (MN0) in the drawing-order baseline. The quadratic figures and dispersions are in the placement reports under `views/`.

The units are 11 um (NMOS) and 8 um (PMOS) long, and the patterns (2 x 7 and 3 x 4) make long, low arrays: the NMOS one is 229 um by 25 um. In the pump both mirrors sit under the capacitor arrays (`doc/charge_pump.md`), so their length sets the pump's width rather than adding to its area.

## Layout checks

Two layout faults pass DRC, LVS and the comparison of committed views, so `iseo_trim/layoutcheck.py` reads the built GDS for each:

| check | fault it catches | planted as |
|---|---|---|
| array_centring | the matched array shifted one unit pitch inside its ring (the placement report's centroids are taken about the matched units, so a rigid shift leaves them unchanged) | `tests/faults/array_off_centre.patch` |
| strip_roles | one unit drawn with its drain and source strips swapped; LVS does not tell them apart | `tests/faults/mp1_strips_swapped.patch` |

`tests/test_layoutcheck.py` applies each patch to a copy of the project, builds it and holds the check to the fault. strip_roles compares the roles of each net over the whole array. It cannot see a swap in a device of one unit, where no other unit shows the usual roles. Neither pump mirror has such a device, and the case stands as a listed miss.
