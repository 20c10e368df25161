# CI job on two cores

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
