# Headroom at the ends of the VCTRL range, slow_cold

`benches/operating.sp` on the schematic of commit cad2498 (`views/charge_pump.spice`), slow_cold (ss, 1.14 V, -40 C), with the parameter vctrl at 0.4 and 0.8 V, one ngspice run each through `iseo_trim.sim.batch`. The saturation voltages are the model's vdss.

| VCTRL (V) | MN1 Vds (V) | MN1 Vdsat (V) | MNC0 Vds (V) | MP1 Vsd (V) | MP1 Vdsat (V) | drop across MNS (mV) | drop across MPS (mV) |
|---|---|---|---|---|---|---|---|
| 0.4 | 0.120 | 0.125 | 0.238 | 0.212 | 0.179 | 0.108 | 0.351 |
| 0.8 | 0.134 | 0.125 | 0.238 | 0.206 | 0.179 | 0.109 | 0.350 |

MN1's drain is held by its low-voltage cascode, so VCTRL moves MNC1's drain rather than MN1's. At 0.4 V MN1 sits 5 mV under the model's saturation voltage. The DN current still holds across the range: the largest UP/DN mismatch from 0.4 to 0.8 V at slow_cold is 0.70 % on both views (run 2026-12-19-pump-extracted).
