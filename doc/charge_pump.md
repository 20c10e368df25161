# Charge pump

The pump delivers 10 uA into VCTRL, the node of its 10 pF cap_cmim loop filter. IBIAS enters a low-voltage cascode mirror on the NMOS side (MN0 under MNC0), which sets the DN source MN1 and the PMOS bias leg MN2. MN2 feeds the PMOS diode MP0, which sets the UP source MP1. Both sides are cascoded, so neither current source's channel charge reaches VCTRL directly. Each current source is switched at its source, between the source and its rail, and a park switch on the opposite phase holds the source at VPARK while the side is off. MN0, MN2 and MP0 carry always-on replica switches scaled to their current.

The bias branches hang on MN3, a copy of IBIAS without a cascode. It feeds the NMOS cascode bias (NCAS), the PMOS cascode bias (PCAS) and the park level (VPARK), each with its own cmim decoupling. The mirror gate lines IBIAS and PBIAS carry cmim decoupling too, against the kick of their switched sources through Cgs.

## Ports

| port | direction | notes |
|---|---|---|
| VDD, VSS | supply | 1.2 V core supply |
| UP, DN | input | pulses from the frequency detector, active high, through three inverter stages each |
| VCTRL | output | loop filter node, 0.4 to 0.8 V in use |
| IBIAS | bias | 2.5 uA sourced into the pump by the reference |

## Devices

Sizes are those of `blocks/charge_pump.sizes.toml`, written by sizing run 2026-12-19-sizing-3. Every element is a kit device.

| devices | role | size |
|---|---|---|
| MN0, MN1, MN2 | NMOS mirror, 2, 8 and 4 units | units of W/L 6/11 um (66 um2), 2 fingers |
| MNC0, MNC1, MNC2 | NMOS cascodes | 1.5 um fingers of L 0.4 um, 2, 8 and 4 fingers |
| MP0, MP1 | PMOS mirror, 4 and 8 units | units of W/L 5/8 um (40 um2), 2 fingers |
| MPC0, MPC1 | PMOS cascodes | 2 um fingers of L 0.5 um, 4 and 8 fingers |
| MNS, MNK | DN source switch and its park switch | 64/0.13 and 16/0.13 um |
| MPS, MPK | UP source switch and its park switch | 64/0.13 and 16/0.13 um |
| MNR0, MNR2, MPR0 | replica switches, gates tied on | 16, 32 and 32 um at L 0.13 um |
| MN3, MP3 | copy of IBIAS into PB3 | 1.5/4 and 3/4 um |
| MPC, MNB | NCAS | 3/4 and 0.5/15 um |
| MNQ, MPQ | PCAS | 1/4 and 1/20 um |
| MPB, MNP | VPARK | 3/4 and 0.5/20 um |
| MD* | drivers, three inverters on each of UP and DN | NMOS 4/0.13, PMOS 8/0.13 um |
| MDC | gate capacitor between the drivers' rails | 6 fingers of 6/1 um |
| CF | loop filter | 64 cap_cmim units of 10.2 um square, 10.1 pF at typical |
| CVPARK, CNCAS, CPCAS, CIBIAS, CPBIAS | decoupling | 6, 2, 2, 4 and 12 units of the same cap_cmim |

The UP chain drives MPK from its second stage and MPS from its third, and the DN chain drives MNS from its second and MNK from its third. Each main switch therefore sees its edge one inverter after or before the other side's, as the plan allows. Each source switch overlaps its park switch on one edge, which kicks VPARK (design review V6).

## Benches

The benches are plain ngspice decks under `benches/`. IBIAS comes from a bench current source of 2.5 uA x (B + code) / (B + 7.5) with B = 38, which stands in for the reference's trim DAC. Every bench first searches the 16 codes (`benches/trim_search.inc`), at VCTRL = 0.6 V with UP alone and DN alone, and keeps the code whose mean current is nearest 10 uA. A code that misses by more than half a code step is out of range, and the bench then prints every figure as failed.

| bench | what it measures |
|---|---|
| updn | UP and DN currents from VCTRL = 0.4 to 0.8 V in 10 mV steps at the chosen code, mismatch_pct (largest abs(Iup - Idn) / mean), pump_current_ua at 0.6 V, mismatch_signed_pct at the parameter vctrl, gain_error_pct (the current at the nominal 2.5 uA of IBIAS against 10 uA) |
| ripple | ten 1 us periods of 200 ps UP and DN pulses with 50 ps edges on the loop filter from 0.6 V, peak-to-peak VCTRL of the last period (ripple_mv). It prints failed unless the last two periods agree within 10 %. It then widens the weaker side's pulse by two secant steps until VCTRL stops drifting and reads the ripple in lock (ripple_lock_mv, lock_width_ps). |
| supply | largest VDD current of the four UP/DN states, with the bench's IBIAS drawn from VDD |
| charge | charge that one pulse of one side (200 ps unless the parameter width says otherwise) gives a held VCTRL in the ninth period (q), and q less the side's DC current times the pulse width (charge). It prints failed unless the last two periods agree. A last run lets VCTRL float on the loop filter, and its step checks q. |
| operating | bias levels, park margins, headroom and gm/I at VCTRL = 0.6 V, on the schematic only |

`blocks/pump_segments.py` splits each long matched device into segments in series and runs the charge bench on the result, to see where the kit's quasi-static models stop holding.

`tests/test_charge.py` holds q at a 2 ns pulse to the loop filter's capacitance, computed from the kit's cmim coefficients, times the VCTRL step. They agreed within 0.6 % in a `pytest -s` run on the sizes of run 2026-12-19-sizing-3 (22.17 fC held against 22.05 fC from the step). `tests/test_pump_figures.py` holds gain_error_pct to the trimmed current and its code, and the lock widths to a VCTRL that no longer drifts.

## Figures on the schematic

From run 2026-12-19-pump-benches, on the sized schematic with no layout parasitics.

| figure | limit | typical | slow_cold | slow_hot | fast_cold | fast_hot | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|---|---|
| trim code | | 7 | 7 | 7 | 7 | 6 | 7 | 7 |
| pump current (uA) | 9.8 to 10.2 | 9.95 | 9.96 | 9.95 | 9.95 | 9.91 | 9.95 | 9.94 |
| UP/DN mismatch, 0.4 to 0.8 V (%) | 3 | 0.42 | 0.70 | 0.74 | 0.54 | 0.61 | 0.45 | 0.40 |
| gain error (%) | 1.1 (sizing budget) | 0.61 | 0.70 | 0.63 | 0.62 | 2.53 | 0.57 | 0.48 |
| ripple, 200 ps pulses (mV) | 2 | 0.025 | 0.083 | 0.118 | 0.045 | 0.442 | 0.076 | 0.081 |
| ripple in lock (mV) | | 0.025 | 0.024 | 0.116 | 0.021 | 0.097 | 0.026 | 0.026 |
| weaker side's pulse in lock (ps) | | 213 | 332 | 224 | 237 | 690 | 290 | 311 |
| supply, pump and IBIAS (uA) | 40 with the reference | 19.9 | 19.4 | 19.7 | 20.2 | 20.4 | 19.6 | 19.8 |
| UP charge, 200 ps (fC) | | 1.47 | 0.71 | 9.65 | 1.05 | 5.38 | 0.82 | 0.80 |
| DN charge, 200 ps (fC) | | 1.70 | 1.66 | 1.59 | 1.60 | 1.50 | 1.68 | 1.63 |
| UP excess (fC) | 9 (plan's budget) | -0.52 | -1.28 | 7.66 | -0.94 | 3.39 | -1.17 | -1.18 |
| DN excess (fC) | 9 (plan's budget) | -0.29 | -0.33 | -0.40 | -0.39 | -0.48 | -0.31 | -0.36 |
| UP charge, 20 ns (fC) | | 121 | 110 | 145 | 106 | 135 | 109 | 108 |
| DN charge, 20 ns (fC) | | 114 | 110 | 120 | 108 | 117 | 109 | 109 |
| current of the parked sources (nA) | | 0.00 | 0.00 | 0.25 | 0.00 | 0.28 | 0.00 | 0.00 |
| VPARK over the NMOS gate line (V) | | 0.30 | 0.22 | 0.35 | 0.25 | 0.39 | 0.23 | 0.23 |
| PBIAS over VPARK (V) | | 0.05 | -0.04 | -0.10 | 0.21 | 0.15 | 0.04 | 0.01 |
| MNC0 drain-source over saturation (V) | | 0.09 / 0.12 | 0.24 / 0.10 | 0.08 / 0.14 | 0.12 / 0.10 | 0.02 / 0.17 | 0.21 / 0.10 | 0.16 / 0.10 |
| MN1 drain-source over saturation (V) | | 0.22 / 0.15 | 0.13 / 0.12 | 0.25 / 0.18 | 0.18 / 0.12 | 0.30 / 0.18 | 0.14 / 0.12 | 0.16 / 0.12 |
| MP1 source-drain over saturation (V) | | 0.29 / 0.21 | 0.21 / 0.18 | 0.31 / 0.24 | 0.27 / 0.18 | 0.36 / 0.23 | 0.22 / 0.18 | 0.25 / 0.18 |
| gm/I of MN1 and MP1 (1/V) | | 14.1, 8.6 | 17.0, 9.7 | 11.6, 7.6 | 17.8, 9.9 | 12.0, 7.8 | 17.3, 9.8 | 17.6, 9.9 |

The ripple rows are at VCTRL = 0.6 V, where the specification measures. At the ends of the range the ripple in lock reaches 1.66 mV at slow_hot and 0.8 V and 1.01 mV at fast_hot and 0.4 V (run 2026-12-19-lock-ripple). At slow_cold and 0.4 V the 200 ps ripple fails the bench's own check, because VCTRL still drifts after ten periods of equal pulses.

The trim code is the pump's own, with an ideal IBIAS. Its gain error, the current at the nominal IBIAS against 10 uA, stays under 0.7 % except at fast_hot. There V(IBIAS) is only 0.24 V, and MN0 and its cascode MNC0 cannot both saturate, so the pump reads 2.5 % high and takes about one code of the trim range (design review V5).

The supply figure holds the pump and its 2.5 uA input. The reference adds its own current, budgeted at 6.5 uA, so fll_pump should draw about 27 uA of its 40 uA.

## Random mismatch

The 40-sample Monte Carlo at typical of run 2026-12-19-sizing-3 used the kit's local mismatch sections with seeds 1 to 40. Each sample was trimmed by the bench's own search.

| VCTRL (V) | mean (%) | sigma (%) | larger of abs(mean - 3 sigma) and abs(mean + 3 sigma) (%) |
|---|---|---|---|
| 0.4 | 0.47 | 0.49 | 1.93 |
| 0.6 | 0.11 | 0.49 | 1.57 |
| 0.8 | -0.21 | 0.49 | 1.66 |

The row allows 4 %, and we size for 2 % on the schematic, because a 40-sample sigma is known only to about 25 % and extraction adds its own offset. The sizing run's Pelgrom estimate from the kit's coefficients and gm/I at typical was 1.36 % against the Monte Carlo's 3 sigma of 1.46 % about the mean. The systematic mean of about 0.5 % at 0.4 V is why the estimate is held to 1.5 %.

## Figures after extraction

From run 2026-12-19-pump-extracted-rc, on signoff's netlist of the layout of commit 4107e91, extracted with wire resistance, with the bench's IBIAS source and code search. Each cell gives the schematic figure, then the extracted one. The hand value of a side is its DC current times the 200 ps pulse, about 2 fC.

| figure | limit | typical | slow_cold | slow_hot | fast_cold | fast_hot | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|---|---|
| trim code |  | 7 / 8 | 7 / 8 | 7 / 8 | 7 / 8 | 6 / 7 | 7 / 8 | 7 / 8 |
| pump current (uA) | 9.8 to 10.2 | 9.95 / 10.08 | 9.96 / 10.07 | 9.95 / 10.10 | 9.95 / 10.06 | 9.91 / 10.06 | 9.95 / 10.06 | 9.94 / 10.05 |
| UP/DN mismatch, 0.4 to 0.8 V (%) | 3 | 0.42 / 0.69 | 0.70 / 0.79 | 0.74 / 0.57 | 0.54 / 0.90 | 0.61 / 0.81 | 0.45 / 0.79 | 0.40 / 0.65 |
| ripple, 200 ps pulses (mV) | 2 | 0.025 / 0.549 | 0.083 / 0.517 | 0.118 / 0.629 | 0.045 / 0.797 | 0.442 / 0.743 | 0.076 / 0.515 | 0.081 / 0.529 |
| UP charge, 200 ps (fC) |  | 1.47 / 0.15 | 0.71 / 6.54 | 9.65 / 0.30 | 1.05 / 0.00 | 5.38 / 0.83 | 0.82 / 0.00 | 0.80 / 0.01 |
| DN charge, 200 ps (fC) |  | 1.70 / 0.02 | 1.67 / -6.53 | 1.59 / -0.20 | 1.59 / 0.01 | 1.50 / 0.35 | 1.68 / 0.00 | 1.63 / 0.00 |
| UP charge less its 2 fC hand value (fC) | 9 (plan's budget) | -0.52 / -1.87 | -1.28 / 4.52 | 7.66 / -1.72 | -0.94 / -2.01 | 3.39 / -1.19 | -1.17 / -2.01 | -1.18 / -2.00 |
| DN charge less its 2 fC hand value (fC) | 9 (plan's budget) | -0.29 / -2.00 | -0.33 / -6.53 | -0.40 / -2.22 | -0.39 / -2.00 | -0.48 / -1.66 | -0.31 / -2.00 | -0.36 / 0.00 |
| supply, pump and IBIAS (uA) | 40 with the reference | 19.9 / 20.3 | 19.4 / 19.7 | 19.7 / 20.1 | 20.3 / 20.6 | 20.5 / 20.9 | 19.6 / 19.9 | 19.8 / 20.2 |

| VCTRL (V) | schematic mean / sigma / 3 sigma (%) | extracted mean / sigma / 3 sigma (%) |
|---|---|---|
| 0.4 | 0.47 / 0.49 / 1.93 | 0.71 / 0.47 / 2.11 |
| 0.6 | 0.11 / 0.49 / 1.57 | 0.35 / 0.47 / 1.75 |
| 0.8 | -0.21 / 0.49 / 1.66 | 0.04 / 0.47 / 1.44 |

The Monte Carlo ran 40 samples at typical on each view, with seeds 1 to 40 and each sample trimmed. The extracted netlist lists every finger as its own device, with its own draws, so the two views do not draw the same numbers.

These figures moved by more than a quarter of their margin:
- Pump current, at every corner (9.91 to 9.96 uA to 10.05 to 10.10 uA), and with it the code, one higher at every corner. The wiring of the source nodes is the same for SN1, SN2 and SN0 although the switches are scaled to their currents (design review L4), so the pump reads about 1 % low at a given code and the trim lands on the next one. The current stays inside 9.8 to 10.2 uA.
- Ripple, at typical, slow_hot and fast_cold (up to 0.80 mV at fast_cold, against 2 mV). The rails' resistance carries most of it (design review L2, run 2026-12-19-pump-rails).
- UP charge less its hand value at slow_cold, slow_hot and fast_hot, and DN at slow_cold. A 200 ps pulse passes almost nothing at five corners, because the wiring loads the nodes between the sources and their cascodes and the source nodes with 107 to 166 fF, which a pulse of 2 fC cannot move (design review L1). At slow_cold the bench reads 6.5 fC on UP and -6.5 fC on DN.

The mismatch rose by up to 0.36 %, to at most 0.90 % at fast_cold, and the 3 sigma at 0.4 V to 2.11 %, over the 2 % we size for on the schematic and inside the 4 % row. Both follow from the same wiring as the pump current, which shifts the mean. The supply rises by 0.35 uA, the gate current of MDC.

An earlier run with capacitance only, on the layout of commit cad2498, is kept as run 2026-12-19-pump-extracted. It found the loaded nodes and the coupling of the first layout (run 2026-12-19-pump-coupling), and saw none of the resistance.

The fault dn_finger_dropped (MN1 loses one of its 16 fingers in both views) passes DRC and LVS and gives a mismatch of 6.95 % at typical on its extracted netlist, against the 3 % row (run 2026-12-19-dn-finger-dropped).

## Sizing runs

| run | ranking | outcome |
|---|---|---|
| 2026-12-19-sizing | least margin over every row | 3 sigma 2.13 %; gain error 4.8 % at fast_hot (trial 0 of the third run, which started from these sizes); superseded |
| 2026-12-19-sizing-2 | least margin, with gain_error added | gain error 1.36 % bought with 4 um2 PMOS units, 3 sigma 3.49 %; not kept |
| 2026-12-19-sizing-3 | least margin over every row but gain_error first, PMOS units of 16 um2 or more | 3 sigma 1.93 %, gain error 2.5 % at fast_hot; kept |

## Pulses

The charge that a pulse passes does not follow its width (design review S4, V2 and V3). A short pulse passes less or more than its current times its width, depending on the corner, because each long current source forms its channel from its own cascode node when its source switch closes. Long pulses pass too little, because the switched source kicks the mirror gate line through Cgs and the diode brings it back only slowly (about 200 ns in the review's runs, design review V2): a 20 ns pulse passes 106 to 145 fC of 200 fC, and UP and DN differ by up to 19 %. The updn row measures at DC and cannot see either.

The kit's MOS models are quasi-static. With the long devices split into four segments, which lets their channel charge travel along them, a 200 ps pulse passes almost nothing:

| segments | 200 ps UP / DN (fC) | 2 ns UP / DN (fC) | 20 ns UP / DN (fC) |
|---|---|---|---|
| 1 (as drawn) | 1.47 / 1.70 | 22.2 / 15.1 | 121 / 114 |
| 2 | 1.05 / 1.45 | 13.7 / 13.6 | 119 / 104 |
| 4 | 0.08 / 0.00 | 15.2 / 12.1 | 120 / 99 |
| 8 | 0.01 / -0.01 | 16.1 / 11.5 | 125 / 96 |

From run 2026-12-19-segments, at typical. The ripple row, the plan's 9 fC budget and the lock ripple all hold on the quasi-static models, but a source-switched pump built from these long devices has a dead zone longer than its 200 ps pulses. Keeping the sources always on and steering their current would change the pump's architecture, so it needs its own review before the layout is drawn. The cases stand as listed misses in `tests/test_pump_pulses.py` and `signoff/pending`.

## Layout

`blocks/charge_pump.py` draws the pump from the library's primitives, from the same description that writes its schematic. The device cells stand in three rows, and the three capacitor arrays are drawn over them.

The device sizes drawn are those of sizing run 2026-12-19-sizing-3, unchanged. Its 40-sample schematic 3 sigma was 1.93 % at VCTRL = 0.4 V, inside the 2 % we size for. At slow_cold MN1 keeps 0.12 V across it at VCTRL = 0.4 V, 5 mV under the model's saturation voltage, and MP1 keeps 0.21 V against 0.18 V at 0.8 V (run 2026-12-19-headroom). The mismatch there stays at 0.70 % over the range. Only the arrays' shapes were chosen for the layout: the loop filter as 4 x 16 units, so that it spans the NMOS mirror's 229 um, and the decoupling arrays as two columns, so that every group reaches the array's side with its terminal.

| cell | contents | ring |
|---|---|---|
| cp_nmos_mirror | MN0, MN1, MN2 in the 2 x 7 common-centroid array, cascodes MNC0 to MNC2 | ptap |
| cp_pmos_mirror | MP0, MP1 in the 3 x 4 array, cascodes MPC0, MPC1 | ntap |
| cp_nmos_switches | MNS and MNK as one interdigitated pair, replicas MNR0 and MNR2 | ptap |
| cp_pmos_switches | MPS and MPK as one interdigitated pair, replica MPR0 | ntap |
| cp_nmos_bias, cp_pmos_bias | MN3, MNB, MNQ, MNP, and MP3, MPC, MPQ, MPB | ptap, ntap |
| cp_nmos_drivers, cp_pmos_drivers | the NMOS and the PMOS of the six driver inverters, and MDC | ptap, ntap, and a ptap guard ring around both |
| cp_filter | CF, 64 units in 4 x 16 with a ring of 44 dummy units whose plates are tied to VSS | none |
| cp_decap_vss, cp_decap_vdd | CVPARK, CNCAS and CIBIAS on VSS, CPCAS and CPBIAS on VDD, two columns each | none |

- A pair is built from units of two fingers. A unit's outer strips are the node that both switches hang on (SN1 or SP1) and its centre strip is the switch's own source (VSS or VPARK). Neighbouring units therefore abut on that node only. MNS and MNK take 16 and 4 units in a point-symmetric row, and a dummy unit stands at each end behind a diffusion break.
- Every device cell has its own tap ring, so each matched group has a guard ring. A ptap guard ring of its own surrounds the two driver cells and separates them from the analog cells.
- Each cell ends its nets on Metal3 spines. The top level gives every net one Metal4 track in one of two channels and drops Metal3 from the spines to it. IBIAS and NCAS cross between the channels on Metal3 bridges at the left edge. Each port's track runs out to the nearer side of the outline, where its pin is.
- VCTRL takes the top track of the lower channel, beside VSS and the rings of the cells above. The pulses, the driver outputs and the switched source nodes take the bottom tracks. In the mirrors' rows the sources' tracks lie below the drains', and the cascode rows stand at the spine end of each array, so the drain and output tracks stay short.
- The rails are 1.5 um Metal4 tracks, and every ring is tapped along its side that faces a channel, at points no more than 30 um apart. The drivers run on rails of their own, joined to the pump's rails only at the pins, with the gate capacitor MDC between them beside the inverters. Their edge currents then stay out of the rails that the mirrors and the loop filter are referred to.
- The capacitor arrays stand over the device cells. Their bottom plates are one Metal5 sheet per array (VSS under the loop filter), which shields the devices from VCTRL's top plate, and the device routing stays on Metal1 to Metal4. Side by side, the device plane (22,368 um2) and the arrays (18,711 um2) would need about 41,000 um2 against the 30,000 um2 row.

The first extractions showed how much the wiring next to VCTRL matters (run 2026-12-19-pump-coupling). With the channel's tracks in name order, UPT ran beside VCTRL (6.5 fF), and in the mirrors' cascode rows DN1 and UP1 ran beside it for the length of the row (34 and 21 fF). The ripple read 0.62 to 0.78 mV at the seven corners against 0.03 to 0.44 mV on the schematic, and with the DN1 and UP1 couplings taken out of the netlist it fell to 0.05 mV at typical. With the present track order they are 1.6 and 1.4 fF. The resistance of the rails mattered as much once it was extracted (run 2026-12-19-pump-rails). On one shared 0.3 um rail the ripple at typical was 1.11 mV, and 0.07 mV with the rails' resistance set to zero. The drivers' own rails, MDC and the 1.5 um rails brought it to 0.55 mV. A separate return of the loop filter's plate to the pin made it 3.6 mV and was dropped.

## Area

signoff measures 26,118 um2 for charge_pump, against the 30,000 um2 row (`runs/2026-12-19-signoff-pump-layout.md`). The split is taken from the placement report (`views/charge_pump.placement.txt`). The two planes overlap, so they add up to more than the outline.

| part | plane | area (um2) | active area (um2) | active fraction |
|---|---|---|---|---|
| loop filter, with its dummy ring | capacitor | 14,976 | 6,659 of MIM | 0.445 |
| decoupling arrays | capacitor | 3,735 | 2,705 of MIM | 0.724 |
| NMOS mirror | device | 5,796 | 924 of matched gate | 0.159 |
| PMOS mirror | device | 3,217 | 480 of matched gate | 0.149 |
| switch pairs and replicas | device | 1,060 | 21 of pair gate | 0.020 |
| drivers and park bias | device | 1,991 | | |
| wiring and space between device cells | device | 10,304 | | |
| device plane | device | 22,368 | | |

The mirrors' areas here are their rings' outlines. signoff measures the stand-alone cells, with their implants and wells, at 5846.9 and 3334.0 um2.

We aimed at 12,000 um2, 1.8 times the cmim area of 10 pF, and the layout misses it by a factor of 2.2. Two things set the outline. The loop filter's ring of dummy units adds 44 units to its 64, and the TopMetal1 spacing between VCTRL's plates and the dummies' tied plates sets a unit pitch of 11.72 um, so the filter alone takes 14,976 um2. The device plane's width is the 229 um of the NMOS mirror's 2 x 7 array of 23 um units, and its height the three rows and two channels, which the drivers' own rails, MDC and the 1.5 um rails made 11 um taller than the first layout. Without the dummy ring the 64 units would take about 8,800 um2, but the devices would then no longer fit under them. The miss is listed in `signoff/pending`.

## Open rows

Every pump row of the specification but the area is about fll_pump, which is not built, so signoff does not judge these figures yet. The rows and the parts they wait for are listed in `signoff/pending`. `make benches` runs the short form of the benches at typical in CI with the project's runner, on the schematic and on signoff's extracted netlist, and fails only when a run fails. The charge bench on the extracted pump runs once a job, in the test of the listed miss dead_zone. The other corners, the schematic benches with their operating points and the Monte Carlo on both views run in `make flow`, out of CI, for CI time; their figures are in the run records named below.
