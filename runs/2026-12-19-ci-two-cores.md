# CI job on two cores, commit 917fd73

Command: `taskset -c 0,1 bash .ci/run` under `/usr/bin/time`, in a fresh clone of commit 917fd73 beside the shared folder, with an empty HOME and CI=true, on 2026-12-19. The job included creating .venv and installing its packages from PyPI, pytest (59 passed) and one whole `signoff run signoff/fll_pump.toml` (SIGNOFF OPEN, lock compared).

| figure | value |
|---|---|
| wall time | 42.7 s |
| user + system CPU | 52.3 s, 0.87 core-minutes |
| budget | 45 minutes on two cores, 100 core-minutes |

The kit's DRC deck on the two cells is the largest part (about 16 s of the sign-off). The timing must be taken again when benches, corners or Monte Carlo runs are added.
