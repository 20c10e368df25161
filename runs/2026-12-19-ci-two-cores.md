# CI job on two cores

## Commit 9583358, with the pump laid out and its benches on the extracted netlist

Command: `taskset -c 0,1 bash .ci/run` under `/usr/bin/time -v`, in a fresh clone of commit 9583358 beside the shared folder, with an empty HOME, on 2026-12-20. No other simulation ran on the machine during the job. The job created .venv and installed its packages from PyPI, ran pytest (194 passed, and the 5 listed misses as expected failures; 7 min 19 s, most of it the extraction test of the listed miss L1 and the layout builds), the short form of the pump benches on the schematic, `signoff extract` of charge_pump with resistance, the benches at typical, slow_cold and fast_hot on the schematic and on that netlist (`make benches`, all passed), and one whole `signoff run signoff/fll_pump.toml` (SIGNOFF OPEN, lock compared, drc, lvs, pex, rebuilt and faults passing, the area row met).

| figure | value |
|---|---|
| wall time | 1496 s (24 min 57 s) |
| user + system CPU | 2236.9 s, 37.3 core-minutes |
| budget | 45 minutes on two cores, 100 core-minutes |

The seven corners and the 40-sample Monte Carlo on the extracted netlist took about 20 minutes on seven cores (run 2026-12-19-pump-extracted-rc) and are left to the flow, so that CI keeps within its budget.

## Commit 67500f9, with the first pump layout

The same command on commit 67500f9, whose pump was extracted with capacitance only, took 593.8 s of wall time and 820.6 s of CPU (13.7 core-minutes), exit 0.

## Commit 3ca3c8f, with the sized pump schematic and its pulse studies

Command: `taskset -c 0,1 bash .ci/run` under `/usr/bin/time -v`, in a fresh clone of commit 3ca3c8f beside the shared folder, with an empty HOME and CI=true, on 2026-12-19. Nothing else ran on the machine. The job created .venv and installed its packages from PyPI, ran pytest (128 passed, and the 3 listed misses as expected failures), the short form of the pump benches (`make benches`, 19 ngspice runs at typical, slow_cold and fast_hot, all passed) and one whole `signoff run signoff/fll_pump.toml` (SIGNOFF OPEN, lock compared).

| figure | value |
|---|---|
| wall time | 179.7 s |
| user + system CPU | 213.2 s, 3.6 core-minutes |
| budget | 45 minutes on two cores, 100 core-minutes |

## Commit 193343f, with the pump schematic and its benches

Command: `taskset -c 0,1 bash .ci/run` under `/usr/bin/time -v`, in a fresh clone of commit 193343f beside the shared folder, with an empty HOME and CI=true, on 2026-12-19. The job created .venv and installed its packages from PyPI, ran pytest (119 passed), the short form of the pump benches (`make benches`, 16 ngspice runs at typical, slow_cold and fast_hot, all passed) and one whole `signoff run signoff/fll_pump.toml` (SIGNOFF OPEN, lock compared). The simulations of a design review ran on the same machine at the same time, so the wall time may read high.

| figure | value |
|---|---|
| wall time | 66.4 s |
| user + system CPU | 72.1 s, 1.2 core-minutes |
| budget | 45 minutes on two cores, 100 core-minutes |

## Commit 917fd73, the two mirror cells

Command: `taskset -c 0,1 bash .ci/run` under `/usr/bin/time`, in a fresh clone of commit 917fd73 beside the shared folder, with an empty HOME and CI=true, on 2026-12-19. The job included creating .venv and installing its packages from PyPI, pytest (59 passed) and one whole `signoff run signoff/fll_pump.toml` (SIGNOFF OPEN, lock compared).

| figure | value |
|---|---|
| wall time | 42.7 s |
| user + system CPU | 52.3 s, 0.87 core-minutes |
| budget | 45 minutes on two cores, 100 core-minutes |

The kit's DRC deck on the mirror cells is the largest part of the sign-off. The timing must be taken again when benches, corners or Monte Carlo runs are added.
