# Layout trials of the steered pump

Intermediate layouts of the steered pump, each built by `blocks/charge_pump.py` in a copy of the work tree, passed through `signoff run signoff/fll_pump.toml --only drc,lvs` and extracted by `signoff extract signoff/fll_pump.toml charge_pump`, on 2026-12-20. The benches ran on each extracted netlist at typical through the project's runner, one ngspice run each. None of these layouts is kept; the code that drew them is in the history before commit 849670f and between 849670f and b357a63. The waveform readings came from copies of the bench decks with `wrdata` added, which are not kept.

| layout | pulse gain (%) | 200 ps UP / DN, pulse bench (fC) | 2 ns UP / DN (fC) | ripple (mV) |
|---|---|---|---|---|
| pairs beside the mirrors' cascode spines, first PARK buffer | 133.6 | 1.42 / 1.02 | 20.47 / 20.28 | 2.00 (1.48 in lock) |
| pairs in the driver cells, spines in name order (DNB beside DNC), first buffer | 144.9 | -0.25 / 5.15 | 12.40 / 28.97 | not run |
| pairs in the driver cells, DNC between PARK and VCTRL, first buffer | 84.7 | 1.70 / 1.15 | 20.15 / 19.79 | not run |
| as above, second buffer with CMB 3 and CXB 2, before the final sizing | 83.7 | 1.71 / 1.12 | 20.12 / 19.37 | 1.94 (1.88 in lock) |

- On the second layout the extracted coupling from DNB to DNC was 6.2 fF and from UPB to UPC 5.1 fF. DNB's falling edge pulled DNC down by about 0.17 V at the start of each DN pulse, and VCTRL supplied that charge through MNS.
- On the first and the fourth layouts a single 200 ps DN pulse at typical showed MNS's gate (DNT) rising from 0.17 to 1.1 V in about 120 ps, against about 30 ps on the schematic of the same sizes, and MNS conducting only above about 1.05 V, VCTRL plus its threshold.
- On the fourth layout VCTRL in the ripple bench's last period at typical stayed within 600.94 to 600.99 mV up to the pulses and within 601.04 to 601.11 mV from 1 ns after them, with spikes to +0.8 mV 15 ps after the input edge and to -1.1 mV 200 ps after it. That is the ripple bench's 1.94 mV.
