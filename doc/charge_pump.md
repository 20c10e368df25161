# Charge pump

The pump delivers 10 uA into VCTRL, the node of its 10 pF cap_cmim loop filter. IBIAS enters a low-voltage cascode mirror on the NMOS side (MN0 under MNC0), which sets the DN source MN1 and the PMOS bias leg MN2. MN2 feeds the PMOS diode MP0, which sets the UP source MP1. Both sides are cascoded.

The matched sources conduct all the time. Each side's current is steered at the drain of its cascode by a pair of switches, into VCTRL while its pulse is high and into PARK otherwise. A class-AB buffer holds PARK at VCTRL. While both sides are parked, UP's current flows through PARK into DN's, so the buffer carries only their difference. When one side is held on for most of a period, as while the loop pulls in, the buffer sources or sinks the other side's 10 uA.

This is the pump's second design. The first one switched each matched source at its own source and could not pass a 200 ps pulse after extraction (section First design). Both designs are written from the same block description, `blocks/charge_pump.py`, and the key `design.sources` of the sizes file chooses between them ("steered" or "switched"), so both run on the same benches. The layout and the views in `views/` are the steered pump's.

## Ports

| port | direction | notes |
|---|---|---|
| VDD, VSS | supply | 1.2 V core supply |
| UP, DN | input | pulses of at least 200 ps from the frequency detector, active high, each pin driven by a sg13g2_buf_8 or stronger, through three inverter stages each |
| VCTRL | output | loop filter node, 0.4 to 0.8 V in use |
| IBIAS | bias | 2.5 uA sourced into the pump by the reference |

## Devices

Sizes are those of `blocks/charge_pump.sizes.toml`. The mirrors are the first design's, sized by run 2026-12-19-sizing-3. The steering pairs and the cascodes were sized by run 2026-12-20-steered-sizing, and the PARK buffer's sizes were set outside the sizing flow against its own benches (run 2026-12-20-park-buffer). Every element is a kit device.

| devices | role | size |
|---|---|---|
| MN0, MN1, MN2 | NMOS mirror, 2, 8 and 4 units, sources on VSS | units of W/L 6/11 um (66 um2), 2 fingers |
| MNC0, MNC1, MNC2 | NMOS cascodes; MNC1's drain is the steered node DNC | 0.5 um fingers of L 0.4 um, 2, 8 and 4 fingers |
| MP0, MP1 | PMOS mirror, 4 and 8 units, sources on VDD | units of W/L 5/8 um (40 um2), 2 fingers |
| MPC0, MPC1 | PMOS cascodes; MPC1's drain is the steered node UPC | 2.5 um fingers of L 0.5 um, 4 and 8 fingers |
| MNS, MNK | DN steering pair on DNC: MNS to VCTRL while DN is high, MNK to PARK otherwise | 2 fingers of 0.75/0.13 um each |
| MPS, MPK | UP steering pair on UPC: MPS to VCTRL while UP is high, MPK to PARK otherwise | 2 fingers of 2/0.13 um each |
| MN3, MP3, MPC, MNB, MNQ, MPQ | cascode bias NCAS and PCAS from a copy of IBIAS | as in the first design |
| MB* | PARK buffer, 20 transistors (section PARK buffer) | |
| MD*, MDC | drivers, three inverters on each of UP and DN, and the gate capacitor between their rails | NMOS 4/0.13, PMOS 8/0.13 um; 6 fingers of 6/1 um |
| CF | loop filter | 64 cap_cmim units of 10.2 um square, 10.1 pF at typical |
| CIBIAS, CNCAS, CPARK, CPCAS, CPBIAS | decoupling | 6, 2, 4, 2 and 12 units of the same cap_cmim |
| CMB, CXB | Miller capacitors of the buffer, from BY and from BX to PARK | 3 and 2 cap_cmim units of 6 um square |

The UP chain drives MPK from its second stage and MPS from its third, and the DN chain drives MNS from its second and MNK from its third, so each pair sees one gate edge an inverter after the other. On one edge of each pulse both switches conduct for that time, and on the other both are off and the cascode's current discharges its drain node for that time, which the pulse gain's two cases cancel.

The first design's source switches, their replicas and its VPARK branch are gone. Tied on, the source switches would have dropped 0.1 to 0.4 mV (run 2026-12-19-pump-benches), so headroom did not decide it: with the sources always on they would only add devices, and the replicas only matched those drops.

## PARK buffer

The buffer holds PARK at VCTRL, whose only load in it is MB1's gate. It is two stages with a class-AB output. The NMOS pair MB1/MB2 has a tail MBT copied from IBIAS. Its diode loads MBA and MBB are copied into one branch, where MBXB sources MB2's current into BX and MBXA, MBND and MBNY sink MB1's current from BY. The floating pair MBPF/MBNF carries that branch's current from BX to BY, and BX and BY drive the output devices MBPO (sources into PARK) and MBNO (sinks). The replica stacks MBSP, MBSP2, MBPD1, MBPD2, MBSN, MBND1 and MBND2 set the output's quiescent current through the floating pair. CMB (BY to PARK) and CXB (BX to PARK) compensate the loop, and CPARK holds PARK against each edge.

| figure | value | run |
|---|---|---|
| quiescent current, bias branches included | 1.37 to 1.88 uA in the pump at VCTRL 0.6 V; 1.20 to 1.99 uA standalone over 0.4 to 0.8 V | 2026-12-20-steered-schematic (operating.buffer_ua); 2026-12-20-park-buffer |
| loop margins on the schematic, three load states and VCTRL 0.4 to 0.8 V | 59.2 to 67.7 deg, 13.8 to 16.0 dB | 2026-12-20-steered-schematic |
| loop margins after extraction | 48.7 to 56.0 deg, 10.7 to 12.6 dB | 2026-12-20-steered-extracted |
| PARK error at the edges of the acquisition bench | 12.5 to 52.6 mV on the schematic, 28.2 to 70.7 mV extracted | 2026-12-20-steered-schematic, 2026-12-20-steered-extracted |
| PARK error at the operating points | 3.5 to 7.9 mV on the schematic, 3.1 to 7.6 mV extracted | 2026-12-20-steered-schematic, 2026-12-20-steered-extracted |
| offset, 40 samples at typical, standalone | 6.9 mV sigma | 2026-12-20-park-buffer |
| start-up with the pump, VDD ramped in 1 and 100 us, four states, slow_cold, typical and fast_hot, both views | every run ends within 0.001 uA and 0.05 uV of its operating point | 2026-12-20-steered-powerup |

The margins came first. A second Miller capacitor on BX lifted the gain margin with a held side from about 2 dB to 11 dB and more, at the cost of the first stage's recovery after a held side (run 2026-12-20-park-buffer). PARK is then still 70.7 mV (slow_hot, extracted) off VCTRL when the parked side is steered again, against the 20 mV we hold it to. That moves a steered drain node of about 20 fF by that much, about 1 fC of the 9,000 fC that the held side gives in the period. It is a listed miss.

## Benches

The benches are plain ngspice decks under `benches/`. IBIAS comes from a bench current source of 2.5 uA x (B + code) / (B + 7.5) with B = 26, which stands in for the reference's trim DAC; the figures below were measured with B = 38, the reference's earlier base (runs of 2026-12-20). Every bench first searches the 16 codes (`benches/trim_search.inc`), at VCTRL = 0.6 V with UP alone and DN alone, and keeps the code whose mean current is nearest 10 uA. A code that misses by more than half a code step is out of range, and the bench then prints every figure as failed.

| bench | what it measures |
|---|---|
| updn | UP and DN currents from VCTRL = 0.4 to 0.8 V in 10 mV steps at the chosen code, mismatch_pct (largest abs(Iup - Idn) / mean), pump_current_ua at 0.6 V, mismatch_signed_pct at the parameter vctrl, gain_error_pct (the current at the nominal 2.5 uA of IBIAS against 10 uA) |
| ripple | ten 1 us periods of 200 ps UP and DN pulses with 50 ps edges on the loop filter from 0.6 V, peak-to-peak VCTRL of the last period (ripple_mv), which must agree with the period before within 10 %; then the same in lock, with the weaker side's pulse widened until VCTRL stops drifting (ripple_lock_mv) |
| supply | VDD current of the four UP/DN states at VCTRL 0.4, 0.6 and 0.8 V, the largest as supply_ua, with the bench's IBIAS drawn from VDD; each state is printed for the pin check |
| pulse | periods of 200 ns with VCTRL held, every pulse ending at the same time as a common reset ends them: UP 250 ps with DN 200 ps and UP 200 ps with DN 250 ps, alternating three times, then one pulse of each side alone at 100, 200 and 500 ps and 2 ns. gain_pct is the difference of the two cases' net charges against the DC pump current times 100 ps, equal_width_fc their mean. A case whose last two repeats differ by more than 0.05 fC fails. |
| charge | charge of one pulse of one side in the ninth 1 us period with VCTRL held, and its excess over the DC current times the width |
| acquisition | each side on for 900 ns of each 1 us in turn, four periods, VCTRL held: the PARK error at the edges (park_edge_mv) and at its worst (park_peak_mv), the PARK error at the operating points (park_dc_mv), the IBIAS line's move outside the 20 ns after each edge in percent of the mirror current (ibias_disturbance_pct), the held side's swing (held_swing_pct) and its charge against I x 900 ns (charge_error_pct) |
| loop | loop gain of the PARK buffer broken at MB2's gate, on the open netlist of `blocks/pump_loop.py`, in the three states that load PARK differently at VCTRL 0.4, 0.6 and 0.8 V: the least phase and gain margin |
| operating_steered | bias levels, the buffer's quiescent current, the DN stack at 0.4 V and the UP stack at 0.8 V, steering drops and gm/I, on the schematic only |
| powerup | VDD ramped in 1 or 100 us with IBIAS 10 us late, against the operating point of the same state |

`iseo_trim/supplypins.py` holds the supply bench's states at the pins: with UP on and DN parked the pump must draw the DN current more than with both on, and with DN on and UP parked what both on draws, each within 10 % of the DN current, at every VCTRL level. A buffer that cannot carry a parked side fails it, because the parked side then simply stops; `tests/test_supplypins.py` runs it on a five-transistor follower with a 1.25 uA tail, which reads -86 to -99 %.

The tests hold the pulse bench's equal-width charge to 9 fC, compare it with the charge bench at 225 ps within 0.3 fC and the lone 200 ps pulses with the charge bench within 0.1 fC and with I x 200 ps within 10 %. They check the acquisition bench against a PARK held 15 mV and 100 mV above VCTRL and against 25 nA pulsed into IBIAS (1 % of the line), and hold its figures at typical. `tests/test_pump_loop.py` holds the loop's margins to 45 deg and 10 dB at typical.

## Figures on the schematic

From run 2026-12-20-steered-schematic for the steered pump and, for the first design, runs 2026-12-19-pump-benches (the DC rows and the charge bench) and 2026-12-20-first-design-pulse (the pulse bench). Each cell gives the first design, then the steered one.

| figure | limit | typical | slow_cold | slow_hot | fast_cold | fast_hot | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|---|---|
| pump current (uA) | 9.8 to 10.2 | 9.95 / 9.96 | 9.96 / 10.1 | 9.95 / 9.97 | 9.95 / 9.96 | 9.91 / 10.1 | 9.95 / 10.1 | 9.94 / 9.97 |
| UP/DN mismatch, 0.4 to 0.8 V (%) | 3 | 0.425 / 0.526 | 0.7 / 2.14 | 0.743 / 0.508 | 0.539 / 0.572 | 0.614 / 0.539 | 0.447 / 1.91 | 0.399 / 0.564 |
| gain error (%) | 1.1 (sizing budget) | 0.609 / 0.698 | 0.698 / 1.72 | 0.634 / 0.775 | 0.622 / 0.657 | 2.52 / 1.99 | 0.568 / 1.71 | 0.48 / 0.815 |
| ripple, 200 ps pulses (mV) | 2 | 0.0253 / 0.281 | 0.0829 / 0.218 | 0.118 / 0.214 | 0.0448 / 0.356 | 0.442 / 0.339 | 0.0763 / 0.266 | 0.081 / 0.28 |
| ripple in lock (mV) |  | 0.025 / 0.292 | 0.0236 / 0.241 | 0.116 / 0.212 | 0.0212 / 0.353 | 0.097 / 0.329 | 0.0265 / 0.257 | 0.0258 / 0.286 |
| supply, pump and IBIAS (uA) | 40 with the reference | 19.9 / 30.6 | 19.4 / 30.4 | 19.7 / 30.4 | 20.2 / 30.9 | 20.4 / 31.8 | 19.6 / 30.6 | 19.8 / 30.5 |
| pulse gain (%) | 75 to 125 | failed / 103 | failed / 103 | failed / 103 | failed / 103 | failed / 102 | failed / 102 | failed / 103 |
| net charge at equal widths (fC) | 9 (plan) | failed / -0.227 | failed / 0.0264 | failed / -0.0511 | failed / -0.416 | failed / -0.476 | failed / -0.15 | failed / -0.126 |
| UP charge, 200 ps, charge bench (fC) |  | 1.47 / 1.87 | 0.71 / 1.99 | 9.65 / 1.89 | 1.05 / 1.84 | 5.38 / 1.82 | 0.821 / 1.83 | 0.803 / 1.93 |
| DN charge, 200 ps, charge bench (fC) |  | 1.7 / 2.11 | 1.66 / 1.98 | 1.59 / 1.94 | 1.59 / 2.26 | 1.5 / 2.26 | 1.68 / 1.99 | 1.63 / 2.07 |
| UP charge, 200 ps, pulse bench (fC) |  | failed / 1.89 | failed / 2.01 | failed / 1.9 | failed / 1.85 | failed / 1.82 | failed / 1.85 | failed / 1.95 |
| DN charge, 200 ps, pulse bench (fC) |  | failed / 2.13 | failed / 2 | failed / 1.97 | failed / 2.28 | failed / 2.3 | failed / 2 | failed / 2.08 |

- The steered pump passes a 200 ps pulse of either side with 1.8 to 2.3 fC and has 102 to 103 % of pulse gain at every corner. The first design's parked sources had not settled after three 200 ns repeats, so its pulse bench fails.
- 20 ns pulses pass 196.6 to 200.7 fC of 200 fC on both sides at every corner. The first design passed 106 to 145 fC, up to 19 % apart (design review V2).
- The supply rises by 10 uA, because UP's current now always flows.
- The mismatch reaches 2.14 % at slow_cold and 1.91 % at slow_n_fast_p, against at most 0.74 % before. At VCTRL 0.4 V MN1 keeps only 81 mV against its 128 mV of saturation voltage there, because the sizing run's winning trial narrowed the NMOS cascode fingers to 0.5 um. Once every row passed, that run ranked the trials by their least margin over the other rows, which was the gain error at fast_hot, and the narrow cascode brought it from 2.5 to 1.99 %. The row's 3 % is met.

The PARK buffer on the same runs, at VCTRL 0.6 V for the acquisition bench:

| figure | limit | typical | slow_cold | slow_hot | fast_cold | fast_hot | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|---|---|
| PARK error at the edges (mV) | 20 (own) | 32.6 | 25.7 | 52.5 | 12.5 | 35.6 | 21.9 | 19.4 |
| PARK error, worst (mV) |  | 95.9 | 89.4 | 95.8 | 90.5 | 102 | 92 | 90.7 |
| PARK error at the operating points (mV) | 20 (own) | 5.39 | 3.5 | 6.91 | 4.09 | 7.95 | 3.78 | 3.74 |
| IBIAS line's move (%) | 0.5 (own) | 0.0568 | 0.11 | 0.0541 | 0.0369 | 0.0351 | 0.105 | 0.0651 |
| held side's swing (%) | 0.5 (own) | 0.0775 | 0.0762 | 0.142 | 0.0823 | 0.106 | 0.0791 | 0.0824 |
| charge per period against I x 900 ns (%) |  | 0.00626 | 0.00333 | 0.0112 | 0.0052 | 0.00796 | 0.00329 | 0.00382 |
| buffer's quiescent current (uA) | 2 (plan) | 1.55 | 1.37 | 1.5 | 1.61 | 1.88 | 1.4 | 1.46 |
| loop phase margin (deg) | 45 (own) | 64.4 | 59.2 | 65.8 | 61.9 | 67.7 | 59.8 | 60.3 |
| loop gain margin (dB) | 10 (own) | 15 | 13.8 | 15.7 | 14 | 16 | 13.8 | 13.8 |

## Figures after extraction

From run 2026-12-20-steered-extracted, on signoff's extracted netlist of the steered layout at commit b357a63 with wire resistance, and for the first design runs 2026-12-19-pump-extracted-rc and 2026-12-20-first-design-pulse. Each cell gives the first design, then the steered one, both with the bench's IBIAS source and code search.

| figure | limit | typical | slow_cold | slow_hot | fast_cold | fast_hot | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|---|---|
| pump current (uA) | 9.8 to 10.2 | 10.08 / 9.96 | 10.07 / 10.06 | 10.1 / 9.968 | 10.06 / 9.955 | 10.06 / 10.09 | 10.06 / 10.06 | 10.05 / 9.972 |
| UP/DN mismatch, 0.4 to 0.8 V (%) | 3 | 0.685 / 0.5484 | 0.7943 / 2.232 | 0.5687 / 0.5316 | 0.9017 / 0.5961 | 0.8145 / 0.5577 | 0.7858 / 1.977 | 0.648 / 0.5988 |
| ripple, 200 ps pulses (mV) | 2 | 0.5487 / 2.567 | 0.5173 / 1.645 | 0.629 / 1.6 | 0.7975 / 3.011 | 0.7433 / 3.332 | 0.5146 / 2.236 | 0.5292 / 2.134 |
| supply, pump and IBIAS (uA) | 40 with the reference | 20.29 / 30.59 | 19.7 / 30.43 | 20.06 / 30.37 | 20.6 / 30.89 | 20.9 / 31.83 | 19.9 / 30.56 | 20.18 / 30.49 |
| pulse gain (%) | 75 to 125 | 5.785 / 79 | 10.13 / 117.9 | 33.05 / 114 | 2.901 / 83.04 | 7.638 / 92.21 | 7.658 / 73.96 | 8.346 / 80.97 |
| net charge at equal widths (fC) | 9 (plan) | 0.007654 / 1.37 | -0.02036 / 1.953 | 0.07228 / 1.623 | -0.02526 / 1 | 0.07592 / 0.8618 | -0.02241 / 1.623 | -0.01963 / 1.584 |
| UP charge, 200 ps, charge bench (fC) |  | 0.1489 / 1.563 | 6.535 / 1.51 | 0.305 / 1.354 | 0.00465 / failed | 0.8305 / 1.704 | 0.002306 / 1.62 | 0.0121 / 1.552 |
| DN charge, 200 ps, charge bench (fC) |  | 0.01529 / 1.146 | -6.533 / 0.9165 | -0.2028 / 0.6981 | 0.007373 / failed | 0.3486 / 1.379 | 0.003271 / 1.249 | 0.00263 / 1.176 |
| UP charge, 200 ps, pulse bench (fC) |  | 0.08138 / 1.647 | -0.007551 / 1.591 | 0.08282 / 1.426 | 0.05806 / 1.737 | 0.1603 / 1.776 | 0.02353 / 1.704 | 0.02522 / 1.634 |
| DN charge, 200 ps, pulse bench (fC) |  | 0.09433 / 1.105 | 0.04759 / 0.8691 | 0.08309 / 0.6561 | 0.1303 / 1.337 | 0.1656 / 1.352 | 0.1003 / 1.207 | 0.09594 / 1.131 |
| ripple in lock (mV) |  | not run / 2.077 | not run / 1.818 | not run / 1.837 | not run / 2.446 | not run / 2.537 | not run / 1.827 | not run / 1.864 |

- The pulse gain is 79 to 118 % at six corners and 73.96 % at slow_n_fast_p, where the row asks for 75 %. After extraction the steering switches' gates rise in about 100 ps, against 30 ps on the schematic, and an NMOS switch steering to VCTRL at 0.6 V conducts only over the top 150 mV of its gate's swing. The switches therefore conduct for less than the pulse, by an amount that still depends a little on the width at 200 and 250 ps. A lone 100 ps pulse passes under 0.2 fC. The pulse gain and the charges of lone pulses were measured with ideal sources whose edges take 50 ps, with widths taken at half supply and with UP and DN ending together. With slower edges less of each pulse gets through, and the fll_pump datasheet (section Rows) gives the case of a sg13g2_buf_8 at each input.
- The ripple fails the 2 mV row at five corners, up to 3.33 mV at fast_hot, and reads 1.8 to 2.5 mV in lock. On an extraction of the same layout before the final sizing, VCTRL at typical stayed within 0.07 mV over the period outside two spikes of under 0.5 ns at the pulse edges, of +0.8 and -1.1 mV (run 2026-12-20-steered-layout-trials). The first design read 0.51 to 0.80 mV. We have not found where the edges reach VCTRL.
- The PARK error at the edges of the acquisition bench is 28 to 71 mV, the held side's swing 0.47 to 1.09 % (0.08 to 0.14 % on the schematic) and the IBIAS line's move 0.28 to 0.45 %. Each edge also kicks the IBIAS line by 4.1 to 6.8 mV for about 1 ns, while the held current stays within its swing.
- The charge bench failed at fast_cold: one of its operating points needed ngspice's transient fallback, which the runner refuses.
- The loop of the PARK buffer keeps 48.7 to 56.0 deg and 10.7 to 12.6 dB at the seven corners, with MB2's gate broken in a copy of the extracted netlist.

## Supply

The state with UP on and DN parked draws the most, about 9.7 uA more than both on, as the buffer supplies the parked DN current from VDD. The other three states are within 0.7 uA of each other. Figures in uA at VCTRL 0.4 to 0.8 V, the largest of the three levels, on the extracted pump (the schematic is within 0.02 uA), with the bench's 2.5 uA IBIAS drawn from VDD:

| corner | both parked | UP on, DN parked | DN on, UP parked | both on | pin check, worst (%) |
|---|---|---|---|---|---|
| typical | 20.90 | 30.59 | 20.46 | 20.91 | -4.51 |
| slow_cold | 20.65 | 30.43 | 20.41 | 20.69 | -3.28 |
| slow_hot | 20.69 | 30.37 | 20.27 | 20.67 | -4.39 |
| fast_cold | 21.20 | 30.89 | 20.74 | 21.21 | -4.70 |
| fast_hot | 21.98 | 31.83 | 21.27 | 22.01 | -7.41 |
| slow_n_fast_p | 20.77 | 30.56 | 20.49 | 20.82 | -3.29 |
| fast_n_slow_p | 20.78 | 30.49 | 20.43 | 20.78 | -3.55 |

In fll_pump the reference's output is the pump's IBIAS, so the two are added once: 31.83 uA at fast_hot less the bench's 2.5 uA, plus the extracted current_reference's 8.3 uA at most (run 2026-12-20-reference-extracted-rc, which includes its output), is about 37.6 uA of the 40 uA row. The reference's start-up branch (design review W5) keeps its current. On fll_pump itself, with the widened trim range, the supply bench read 37.81 uA at fast_cold (run 2026-12-21-fll-flow, doc/fll_pump.md).

## Random mismatch

The 40-sample Monte Carlo at typical of run 2026-12-20-steered-sizing used the kit's local mismatch sections with seeds 1 to 40, each sample trimmed by the bench's own search, on the schematic.

| VCTRL (V) | mean (%) | sigma (%) | larger of abs(mean - 3 sigma) and abs(mean + 3 sigma) (%) |
|---|---|---|---|
| 0.4 | 0.572 | 0.555 | 2.24 |
| 0.6 | 0.220 | 0.552 | 1.88 |
| 0.8 | 0.099 | 0.551 | 1.75 |

The row allows 4 %, and we size for 2 % on the schematic. The first design's mirrors read 1.93 % at 0.4 V on the same seeds (run 2026-12-19-sizing-3). The steered pump's systematic mean at 0.4 V is larger: MN1 keeps 160 mV against its 153 mV of saturation voltage there at typical, and less at the slow corners.

On both views of run 2026-12-20-steered-extracted, 40 samples each (the extracted netlist lists every finger as its own device, with its own draws, so the two views do not draw the same numbers):

| VCTRL (V) | schematic mean / sigma / 3 sigma (%) | extracted mean / sigma / 3 sigma (%) |
|---|---|---|
| 0.4 | 0.572 / 0.555 / 2.24 | 0.393 / 0.463 / 1.78 |
| 0.6 | 0.220 / 0.552 / 1.88 | 0.027 / 0.453 / 1.39 |
| 0.8 | 0.099 / 0.551 / 1.75 | -0.101 / 0.452 / 1.46 |

## Bench times

Each bench ran once at typical on the extracted steered pump, alone on one core, in run 2026-12-20-steered-extracted:

| bench | wall (s) | CPU (s) |
|---|---|---|
| updn | 30.6 | 19.7 |
| supply | 61.9 | 56.0 |
| ripple | 105.1 | 103.9 |
| pulse | 181.8 | 179.4 |
| acquisition | 186.9 | 185.4 |
| charge (200 ps, no filter step) | 313.8 | 310.9 |

## Layout

`blocks/charge_pump.py` draws the pump from the library's primitives, from the same description that writes its schematic. The device cells stand in three rows with two routing channels between them, and the capacitor arrays are drawn over them.

| cell | contents | ring |
|---|---|---|
| cp_nmos_mirror | MN0, MN1, MN2 in the 2 x 7 common-centroid array, cascodes MNC0 to MNC2; drawn mirrored | ptap |
| cp_pmos_mirror | MP0, MP1 in the 3 x 4 array, cascodes MPC0, MPC1 | ntap |
| cp_nmos_drivers | the NMOS of the six driver inverters, MDC, and the pair MNS/MNK | ptap |
| cp_pmos_drivers | the PMOS of the six driver inverters and the pair MPS/MPK | ntap; a ptap guard ring around both driver cells |
| cp_nmos_buffer, cp_pmos_buffer | the buffer's NMOS and PMOS, two rows each; the PMOS cell drawn mirrored | ptap, ntap |
| cp_nmos_bias, cp_pmos_bias | MN3, MNB, MNQ and MP3, MPC, MPQ | ptap, ntap |
| cp_filter | CF, 64 units in 4 x 16 with a ring of dummy units tied to VSS | none |
| cp_decap_vss, cp_decap_vdd | CIBIAS, CNCAS, CPARK on VSS, CPCAS, CPBIAS on VDD | none |
| cp_miller | CMB and CXB, bottom plates on PARK | none |

- The matched sources now sit on their rails. In the mirrors each row's source track runs across to the ring's Metal1 on both sides.
- Each steering pair stands in its driver cell, on top of the inverters that drive its gates, and the steered drain nodes run across the pump instead. Their own capacitance matters little, because the node moves only by the difference between PARK and VCTRL, but coupling into them does: with the pairs first put in the driver cells, 6 fF from DNB to DNC added about 8 fC to each DN pulse and the pulse gain read 145 % after extraction (run 2026-12-20-steered-layout-trials). The spine of each drain node now stands between PARK's and VCTRL's, away from the gate spines. On the first steered layout, with the pairs beside the mirrors' cascode spines and the first buffer, the extracted pump read 134 % of pulse gain and passed 1.42 and 1.02 fC for 200 ps UP and DN pulses at typical (same run). After extraction the switches' gates still rise in about 100 ps, against 30 ps on the schematic (same run), and an NMOS switch steering to VCTRL at 0.6 V conducts only over the top 150 mV of its gate's swing, so a 100 ps pulse passes almost nothing. The frequency detector's pulses are 200 ps or longer.
- The buffer's IBIAS spine stands at the near end of its cells and BX, BY and PARK at the far end. In the channels the bias lines run between the VDD and VSS tracks, and PARK, DNC and UPC just below them.
- In the channels, nets other than ports, rails, bias lines and the steered nodes share a Metal4 track where their spans do not overlap (`route.channel`), which keeps the lower channel within its 20 um.
- The rails, the drivers' own rails and the rings' taps are as in the first design (section First design).

## Area

signoff measures 27,739 um2 for charge_pump, against the 30,000 um2 row (run 2026-12-20-steered-extracted). The split is taken from the placement report (`views/charge_pump.placement.txt`). The two planes overlap, so they add up to more than the outline.

| part | plane | area (um2) | active area (um2) | active fraction |
|---|---|---|---|---|
| loop filter, with its dummy ring | capacitor | 14,976 | 6,659 of MIM | 0.445 |
| decoupling arrays | capacitor | 3,735 | 2,705 of MIM | 0.724 |
| Miller capacitors | capacitor | 311 | 180 of MIM | 0.579 |
| mirrors | device | 7,941 | 1,404 of matched gate | 0.177 |
| drivers and steering pairs | device | 1,144 | 1 of pair gate | |
| PARK buffer | device | 1,836 | | |
| cascode bias | device | 770 | | |
| wiring and space between device cells | device | 11,828 | | |
| device plane | device | 23,519 | | |

The steered pump is 1,621 um2 larger than the first design's 26,118 um2. The buffer cells took the middle row's free space, and the upper channel had to grow by 6 um for the buffer's nets and the Miller array's landings. We aimed at 12,000 um2, 1.8 times the cmim area of 10 pF. The loop filter's ring of dummy units and the TopMetal1 spacing to their tied plates set a unit pitch of 11.72 um, so the filter alone takes 14,976 um2, and the device plane's width is the 225 um of the NMOS mirror's 2 x 7 array. The miss is listed in `signoff/pending`.

## First design

The first pump switched each matched source at its own source, between the source and its rail, and a park switch on the opposite phase held the source at VPARK while the side was off. MN0, MN2 and MP0 carried always-on replica switches scaled to their current. It is still built by `design.sources = "switched"`, with the same mirrors, drivers and filter, switch pairs of 64/0.13 and 16/0.13 um, the VPARK branch (MPB, MNP, CVPARK), and a layout whose placement report is that of commit 52db6c1, line for line.

It was laid out and passed drc, lvs and pex, and its DC rows held after extraction, but it cannot pass short pulses. Each long source forms its channel from its own cascode node when its switch closes, which the kit's quasi-static models show only when the device is split into segments (run 2026-12-19-segments):

| segments | 200 ps UP / DN (fC) | 2 ns UP / DN (fC) | 20 ns UP / DN (fC) |
|---|---|---|---|
| 1 (as drawn) | 1.47 / 1.70 | 22.2 / 15.1 | 121 / 114 |
| 4 | 0.08 / 0.00 | 15.2 / 12.1 | 120 / 99 |
| 8 | 0.01 / -0.01 | 16.1 / 11.5 | 125 / 96 |

On its extracted netlist a 200 ps pulse passed under 0.17 fC at every corner, and the pulse gain read 3 to 33 % (run 2026-12-20-first-design-pulse). On the schematic its pulse bench failed at every corner, because its parked source nodes took longer than the bench's 200 ns periods to reach their periodic level. Its other figures, schematic and extracted, are in the tables above.

## Open rows

Every pump row of the specification but the area is about fll_pump, and signoff holds them on that block (doc/fll_pump.md), the ripple row in CI and the others in the flow scope of `make flow`. The figures here are the pump's own, with the bench's IBIAS source. `make benches` runs the short form of the benches at typical with the project's runner, on the schematic and on signoff's extracted netlist (updn, ripple, supply, pulse and acquisition), out of CI since signoff runs the same decks on fll_pump. The charge bench on the extracted pump runs once a job, in `tests/test_pump_pulses.py`. The other corners, the schematic benches with their operating points, the loop margins, the power-up runs and the Monte Carlo on both views run in `make flow`. Their figures are in the run records named above.
