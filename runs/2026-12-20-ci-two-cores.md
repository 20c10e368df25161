# CI on two cores, commit 4c7fcb1

Command: `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone of commit 4c7fcb1 beside the shared folder.

| figure | value |
|---|---|
| wall time | 43 min 26 s |
| user time | 63.8 core-minutes |
| exit | 2, failed in `make benches` |

pytest passed. `make benches` failed: on the extracted charge_pump the ripple bench at slow_cold found no operating point ("Transient op failed, timestep too small"), and the supply bench at slow_cold reported 45.4 uA. Run with the project's runner on an extraction of commit b489169, the supply bench gave 19.7 uA. Two more extractions in the CI's tree named the same piece of VDD VDD__label0xt21 and xt23, where the CI's own had xt17, so the operating point of the pump benches depends on the order in which Magic names net pieces. The sign-off stage did not run. The pump benches now set `rshunt=1e12` (design review P5, listed miss pump_second_state).

The job ran past the plan's 45 minutes before its sign-off stage. The reference adds its schematic benches at three corners, its extracted benches at typical, and signoff's reference bench at seven corners.
