# fll_pump's CI scope on the mended layout

A run of the CI scope's benches on the committed layout (commit 6f23b5c with the search's limit of 200 Newton iterations a sweep point), to see whether they converge at every corner before they stand in the CI job.

    make layouts
    taskset -c 2-7 signoff run signoff/fll_pump.toml --only spec,drc,lvs,pex,rebuilt

At that time the CI scope held the supply and ripple benches and the reference's bench.

| bench | typical | slow_cold | slow_hot | fast_cold | fast_hot | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|---|
| ripple (mV) | 2.51516 | 1.60501 | 1.56683 | 3.11678 | 3.32844 | 2.1682 | 2.08905 |
| ripple, trim code | 7 | 10 | 10 | 4 | 3 | 7 | 7 |
| supply (uA) | 36.2749 | see below | 35.1763 | 37.8092 | 37.4148 | 36.1634 | 36.3292 |

The ripple runs found the codes of run 2026-12-21-fll-flow at every corner. At slow_cold the supply bench's trim search found code 10 as before, but the four state sweeps that follow each start from a fresh operating point. In the first one Newton, gmin stepping and source stepping failed and ngspice took its transient operating point, and the states that followed were not the running reference's. With UP on the pump drew 55.6 uA of supply and passed 16.1 uA into VCTRL, and with both sides parked it drew 16.7 uA at VCTRL 0.6 V against 25.5 uA at 0.4 and 0.8 V. Run 2026-12-21-fll-flow, on the extraction before the mended straps, read 35.42 uA there.

The supply bench therefore moved to the flow scope, and the CI scope holds the ripple bench alone. The run was stopped once these figures were in; the ripple runs took 42 to 416 s each.
