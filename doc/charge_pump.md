# Charge pump

The pump delivers 10 uA into VCTRL, the node of its 10 pF cap_cmim loop filter. IBIAS enters a low-voltage cascode mirror on the NMOS side (MN0 under MNC0), which sets the DN source MN1 and the PMOS bias leg MN2. MN2 feeds the PMOS diode MP0, which sets the UP source MP1. Both sides are cascoded, so neither current source's channel charge reaches VCTRL directly. Each current source is switched at its source, between the source and its rail, and a park switch on the opposite phase holds the source at VPARK while the side is off. MN0, MN2 and MP0 carry always-on replica switches scaled to their current.

The bias branches hang on MN3, a copy of IBIAS without a cascode. It feeds the NMOS cascode bias (NCAS), the PMOS cascode bias (PCAS) and the park level (VPARK), each with its own cmim decoupling. The mirror gate lines IBIAS and PBIAS carry cmim decoupling too, against the kick of their switched sources through Cgs.

This page covers the schematic only. The layout of the switch pairs, drivers, park bias and loop filter, and every figure after extraction, come with the pump's layout.

## Ports

| port | direction | notes |
|---|---|---|
| VDD, VSS | supply | 1.2 V core supply |
| UP, DN | input | pulses from the frequency detector, active high, through three inverter stages each |
| VCTRL | output | loop filter node, 0.4 to 0.8 V in use |
| IBIAS | bias | 2.5 uA sourced into the pump by the reference |

## Devices

Sizes are those of `blocks/charge_pump.sizes.toml`, written by sizing run 2026-12-19-sizing. Every element is a kit device.

| devices | role | size |
|---|---|---|
| MN0, MN1, MN2 | NMOS mirror, 2, 8 and 4 units | units of W/L 5/11 um (55 um2), 2 fingers |
| MNC0, MNC1, MNC2 | NMOS cascodes | 1 um fingers of L 0.5 um, 2, 8 and 4 fingers |
| MP0, MP1 | PMOS mirror, 4 and 8 units | units of W/L 6.5/5 um (32.5 um2), 2 fingers |
| MPC0, MPC1 | PMOS cascodes | 2 um fingers of L 0.5 um, 4 and 8 fingers |
| MNS, MNK | DN source switch and its park switch | 64/0.13 and 16/0.13 um |
| MPS, MPK | UP source switch and its park switch | 64/0.13 and 16/0.13 um |
| MNR0, MNR2, MPR0 | replica switches, gates tied on | 16, 32 and 32 um at L 0.13 um |
| MN3, MP3 | copy of IBIAS into PB3 | 1.5/4 and 3/4 um |
| MPC, MNB | NCAS | 3/4 and 0.5/24 um |
| MNQ, MPQ | PCAS | 1/4 and 1/26 um |
| MPB, MNP | VPARK | 3/4 and 0.5/20 um |
| MD* | drivers, three inverters on each of UP and DN | NMOS 4/0.13, PMOS 8/0.13 um |
| CF | loop filter | 64 cap_cmim units of 10.2 um square, 10.1 pF at typical |
| CVPARK, CNCAS, CPCAS, CIBIAS, CPBIAS | decoupling | 6, 2, 2, 2 and 14 units of the same cap_cmim |

The UP chain drives MPK from its second stage and MPS from its third, and the DN chain drives MNS from its second and MNK from its third. Each main switch therefore sees its edge one inverter after or before the other side's, as the plan allows.

## Benches

The benches are plain ngspice decks under `benches/`. IBIAS comes from a bench current source of 2.5 uA x (B + code) / (B + 7.5) with B = 38, which stands in for the reference's trim DAC. Every bench first searches the 16 codes (`benches/trim_search.inc`), at VCTRL = 0.6 V with UP alone and DN alone, and keeps the code whose mean current is nearest 10 uA. A code that misses by more than half a code step is out of range, and the bench then prints every figure as failed.

| bench | what it measures |
|---|---|
| updn | UP and DN currents from VCTRL = 0.4 to 0.8 V in 10 mV steps at the chosen code, mismatch_pct (largest abs(Iup - Idn) / mean), pump_current_ua at 0.6 V, mismatch_signed_pct at the parameter vctrl |
| ripple | ten 1 us periods of 200 ps UP and DN pulses with 50 ps edges on the loop filter from 0.6 V, peak-to-peak VCTRL of the last period. It prints failed unless the last two periods agree within 10 %. |
| supply | largest VDD current of the four UP/DN states, with the bench's IBIAS drawn from VDD |
| charge | charge that one 200 ps pulse of one side gives a held VCTRL (q), and q less the side's DC current times the pulse width (charge). A last run lets VCTRL float on the loop filter, and its step checks q. |
| operating | bias levels, park margins, headroom and gm/I at VCTRL = 0.6 V, on the schematic only |

`tests/test_charge.py` holds q at a 2 ns pulse to the loop filter's capacitance, computed from the kit's cmim coefficients, times the VCTRL step. The two agreed within 0.1 % on the sized schematic in the test run of this commit (12.72 fC held against 12.72 fC from the step).

## Figures on the schematic

From run 2026-12-19-pump-benches, on the sized schematic with no layout parasitics.

| figure | limit | typical | slow_cold | slow_hot | fast_cold | fast_hot | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|---|---|
| trim code | | 7 | 7 | 7 | 7 | 5 | 7 | 7 |
| pump current (uA) | 9.8 to 10.2 | 10.01 | 9.92 | 10.06 | 9.96 | 9.90 | 9.93 | 9.93 |
| UP/DN mismatch, 0.4 to 0.8 V (%) | 3 | 0.50 | 0.33 | 0.63 | 0.56 | 1.80 | 0.40 | 0.40 |
| ripple (mV) | 2 | 0.078 | 0.078 | 0.116 | 0.072 | 0.109 | 0.080 | 0.081 |
| supply, pump and IBIAS (uA) | 40 with the reference | 20.5 | 19.8 | 20.4 | 20.8 | 20.9 | 20.1 | 20.4 |
| UP charge a pulse (fC) | | 0.90 | 0.56 | 3.18 | 0.32 | 1.37 | 0.73 | 0.80 |
| DN charge a pulse (fC) | | 1.69 | 0.12 | 1.60 | 0.91 | 1.52 | 0.26 | 0.61 |
| UP excess (fC) | 9 (plan's budget) | -1.11 | -1.42 | 1.17 | -1.67 | -0.62 | -1.26 | -1.18 |
| DN excess (fC) | 9 (plan's budget) | -0.32 | -1.87 | -0.41 | -1.08 | -0.46 | -1.73 | -1.38 |
| current of the parked sources (nA) | | 0.00 | 0.00 | 0.30 | 0.00 | 0.33 | 0.00 | 0.00 |
| VPARK over the NMOS gate line (V) | | 0.33 | 0.24 | 0.38 | 0.27 | 0.42 | 0.25 | 0.26 |
| PBIAS over VPARK (V) | | 0.08 | -0.02 | -0.07 | 0.24 | 0.18 | 0.06 | 0.04 |
| MN1 drain-source over saturation (V) | | 0.32 / 0.16 | 0.20 / 0.13 | 0.36 / 0.19 | 0.26 / 0.13 | 0.42 / 0.18 | 0.22 / 0.13 | 0.24 / 0.13 |
| MP1 source-drain over saturation (V) | | 0.39 / 0.17 | 0.28 / 0.14 | 0.41 / 0.19 | 0.36 / 0.14 | 0.47 / 0.19 | 0.30 / 0.14 | 0.33 / 0.14 |
| gm/I of MN1 and MP1 (1/V) | | 13.2, 11.6 | 16.1, 13.5 | 10.9, 10.2 | 16.6, 13.6 | 11.3, 10.6 | 16.3, 13.6 | 16.5, 13.5 |

The trim code is the pump's own, with an ideal IBIAS. It shows how far the mirror ratio moves over the corners (about 4 % at fast_hot), not the code that the reference will need.

The supply figure holds the pump and its 2.5 uA input. The reference adds its own current, budgeted at 6.5 uA, so fll_pump should draw about 27 uA of its 40 uA.

## Random mismatch

The 40-sample Monte Carlo at typical of run 2026-12-19-sizing used the kit's local mismatch sections with seeds 1 to 40. Each sample was trimmed by the bench's own search.

| VCTRL (V) | mean (%) | sigma (%) | larger of abs(mean - 3 sigma) and abs(mean + 3 sigma) (%) |
|---|---|---|---|
| 0.4 | 0.54 | 0.53 | 2.13 |
| 0.6 | 0.20 | 0.53 | 1.79 |
| 0.8 | -0.18 | 0.53 | 1.78 |

The row allows 4 %, and we size for 2 % on the schematic, because a 40-sample sigma is known only to about 25 % and extraction adds its own offset. At 0.4 V the schematic is 0.13 % over that target, mostly from the systematic 0.54 % of the mean. The sizing run's Pelgrom estimate from the kit's coefficients and gm/I at typical was 1.52 %, against the Monte Carlo's 3 sigma of 1.59 % about the mean.

## Charge per pulse

A 200 ps pulse passes less than the 2 fC that 10 uA gives (design review S4). When a source switch closes, the long current source forms its channel partly from its cascode node, which then recovers only through that source's own current. The two sides pass different charges, so in lock the loop settles with one pulse wider than the other, by up to about 200 ps at the cold corners. The ripple row and the plan's budget of 9 fC a pulse and side both hold. No row measures the pump's gain for short pulses, so the figures above are kept for the FLL's loop study.

## Area

The two mirror cells of these sizes take 5346 and 2367 um2 in the sign-off run of this commit, and the loop filter needs about 7,500 um2 of cmim units on their pitch. The sizing run's estimate for the whole pump was 23,100 um2, inside the 30,000 um2 row but well above the 12,000 um2 that the pump's layout aims at. The 55 um2 NMOS units are set by matching, and the mirrors' Metal2 channels are where the layout can save area.

## Open rows

Every pump row of the specification is about fll_pump, which is not built, so signoff does not judge these figures yet. The rows and the parts they wait for are listed in `signoff/pending`. `make benches` runs the short form of the benches (typical, slow_cold and fast_hot) in CI with the project's runner, and fails only when a run fails.
