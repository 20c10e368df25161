# Wiring coupling to VCTRL in the first pump layouts

The first extractions of the pump layout showed a ripple that the schematic does not have. This run traces it to the wiring beside VCTRL.

## Builds

| build | track order | VCTRL coupling in the extracted netlist |
|---|---|---|
| first build, not committed | channel tracks in name order | UPT 6.5 fF, DN1 34.2 fF, UP1 20.5 fF |
| commit 247e06d | VCTRL on the channel's top track, pulses and switched nodes at the bottom | DN1 34.2 fF, UP1 20.5 fF |
| commit c5c61f7 | as 247e06d, and in the mirrors' rows the sources' tracks below the drains', output spines last | DN1 1.6 fF, UP1 1.4 fF |

Each netlist was written by `signoff extract signoff/fll_pump.toml charge_pump` (capacitance only). The couplings are the Cw elements between VCTRL and each net. In the mirrors' cascode rows the tracks of MNC1 and MPC1 lay in the order of their strips, so DN1 ran beside VCTRL (DNOUT) for the whole length of the row to the spines.

## Ripple

The first build gave 1.144 mV at typical (`blocks/pump_extracted.py --corners typical --samples 0`). Commit 247e06d, all seven corners (`blocks/pump_extracted.py --corners all --samples 0 --workers 7`):

| corner | schematic (mV) | extracted (mV) |
|---|---|---|
| typical | 0.025 | 0.691 |
| slow_cold | 0.083 | 0.624 |
| slow_hot | 0.118 | 0.737 |
| fast_cold | 0.045 | 0.777 |
| fast_hot | 0.442 | 0.775 |
| slow_n_fast_p | 0.076 | 0.647 |
| fast_n_slow_p | 0.081 | 0.699 |

On the extracted netlist of 247e06d at typical, with Cw elements taken out of the netlist file before the run:

| removed | ripple (mV) |
|---|---|
| nothing | 0.691 |
| VCTRL to DN1 | 0.906 |
| VCTRL to DN1 and VCTRL to UP1 | 0.047 |

The two couplings inject charge of opposite sign, so taking out one alone makes the ripple larger. On commit c5c61f7 the ripple read 0.234 mV at typical, 0.265 mV at fast_cold and 0.117 mV at slow_hot. The seven corners after the change are in `runs/2026-12-19-pump-extracted.md`.
