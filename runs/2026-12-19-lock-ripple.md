# Ripple at the ends of the VCTRL range, sized schematic

The ripple bench at VCTRL = 0.4, 0.6 and 0.8 V at every corner, on the schematic written from the sizes of run 2026-12-19-sizing-3, on 2026-12-19, with the project's runner. The row's own figure is the one at 0.6 V with 200 ps pulses; the others show the pump where the loop may lock. Command, from the project's root after `python blocks/charge_pump.py --out build`:

```
import sys
from iseo_trim import sim
corners = [corner.name for corner in sim.corners()]
runs = [sim.Run(f"ripple_{name}_{round(v * 10)}", sim.BENCHES / "ripple.sp", sim.corner(name), params={"vctrl": v})
        for name in corners for v in (0.4, 0.6, 0.8)]
sim.batch(runs, ["build/views/charge_pump.spice"], "build/lock", workers=6)
print("| corner | VCTRL (V) | ripple, 200 ps (mV) | ripple in lock (mV) | weaker pulse (ps) | drift in lock (uV a period) |")
print("|---|---|---|---|---|---|")
for run in runs:
    v = run.values or {}
    cells = [f"{v[k]:.3g}" if k in v else "failed" for k in ("ripple_mv", "ripple_lock_mv", "lock_width_ps", "lock_drift_uv")]
    print(f"| {run.corner.name} | {run.params['vctrl']:g} | " + " | ".join(cells) + " |")
```

At slow_cold and 0.4 V the bench printed ripple_mv as failed, because VCTRL was still drifting and its last two periods with 200 ps pulses differed by 11.5 %. Its log gives a lock ripple of 0.019 mV with the weaker pulse at 325 ps, and the runner counts the whole run as failed, as the table shows.

| corner | VCTRL (V) | ripple, 200 ps (mV) | ripple in lock (mV) | weaker pulse (ps) | drift in lock (uV a period) |
|---|---|---|---|---|---|
| typical | 0.4 | 0.113 | 0.108 | 208 | -2.4 |
| typical | 0.6 | 0.0253 | 0.025 | 213 | -2.5 |
| typical | 0.8 | 0.163 | 0.245 | 245 | 0.2 |
| slow_cold | 0.4 | failed | failed | failed | failed |
| slow_cold | 0.6 | 0.0829 | 0.0236 | 332 | 0.6 |
| slow_cold | 0.8 | 0.0953 | 0.168 | 345 | 1.2 |
| slow_hot | 0.4 | 0.138 | 0.226 | 302 | -0.2 |
| slow_hot | 0.6 | 0.118 | 0.116 | 224 | 4.7 |
| slow_hot | 0.8 | 0.636 | 1.66 | 662 | -12.1 |
| fast_cold | 0.4 | 0.0441 | 0.0167 | 238 | 4.1 |
| fast_cold | 0.6 | 0.0448 | 0.0212 | 237 | -3.9 |
| fast_cold | 0.8 | 0.0707 | 0.112 | 242 | 1.5 |
| fast_hot | 0.4 | 0.475 | 1.01 | 803 | -0.1 |
| fast_hot | 0.6 | 0.442 | 0.097 | 690 | 0 |
| fast_hot | 0.8 | 0.531 | 0.508 | 458 | 0.2 |
| slow_n_fast_p | 0.4 | 0.0758 | 0.0239 | 289 | 1.7 |
| slow_n_fast_p | 0.6 | 0.0763 | 0.0265 | 290 | 1.9 |
| slow_n_fast_p | 0.8 | 0.11 | 0.206 | 316 | 1.5 |
| fast_n_slow_p | 0.4 | 0.0853 | 0.0217 | 311 | 0.9 |
| fast_n_slow_p | 0.6 | 0.0811 | 0.0258 | 311 | -1.1 |
| fast_n_slow_p | 0.8 | 0.114 | 0.255 | 339 | 0.6 |
