# CI on two cores

## Commit 5c7012f, the steered pump

Command: `HOME=$(mktemp -d) taskset -c 0,1 /usr/bin/time -v bash .ci/run` on a clean clone of commit 5c7012f beside the shared folder, while other runs used the machine's other cores: exit 0 in 19 min 34 s (1174 s) and 1740 s of user and system time (29.0 core-minutes). pytest passed 487 tests with 3 listed misses as expected failures in 450 s, the antenna deck was clean on all four cells, `make benches` passed, and the sign-off ended SIGNOFF OPEN with lock, rebuilt, lvs, pex, drc and faults passing. The stages started at 0, 52, 57, 68, 518, 537 and 982 s (venv, layouts, extraction, pytest, antenna, benches, signoff). The commit after b2843c8 changed the placement report's group names and the pending list.

## Commit b2843c8, the steered pump

Command: `HOME=$(mktemp -d) taskset -c 0,1 /usr/bin/time -v bash .ci/run` on a clean clone of commit b2843c8 beside the shared folder, while other runs used the machine's other cores.

| figure | value |
|---|---|
| wall time | 20 min 58 s (1258 s) |
| user and system time | 1850 s (30.8 core-minutes) |
| exit | 0 |

pytest passed 487 tests with 3 listed misses as expected failures, in 512 s. The antenna deck was clean on all four cells. `make benches` passed, and the sign-off ended SIGNOFF OPEN with lock, rebuilt, lvs, pex, drc and faults passing. From the time stamps of make's trace lines:

| stage | time (s) |
|---|---|
| venv | 65 |
| layouts | 5 |
| one extraction of each cell | 12 |
| pytest on two workers | 513 |
| antenna | 23 |
| benches at typical | 428 |
| signoff | 212 |

The steered pump adds the pulse, acquisition and loop tests on the schematic, the pin check's weak-buffer run, and the pulse and acquisition benches on the extracted pump at typical to `make benches`. The charge run of the extracted pump in pytest now takes about 5 minutes, against 11 on the first design.

## Commit 1913c9b, within the budget

The same command on a clean clone of commit 1913c9b, which differs from 3113b3f below only in documents, ended with exit 0 and the same results (414 passed, 5 listed misses, the antenna deck clean on the four cells, `make benches` passed, SIGNOFF OPEN with lock, rebuilt, lvs, pex, drc and faults passing).

| figure | value |
|---|---|
| wall time | 942 s (15 min 42 s) |
| user + system CPU | 1208.3 s, 20.1 core-minutes |

| stage | start (s) | wall time (s) |
|---|---|---|
| .venv from PyPI | 0 | 51 |
| `make layouts` | 51 | 5 |
| `make extracted` | 56 | 11 |
| `make pytest` (two workers) | 67 | 466 |
| `make antenna` | 533 | 15 |
| `make benches` (typical) | 548 | 213 |
| `make signoff` | 761 | 181 |

The two runs differ mostly in pytest (466 against 637 s) and the benches (213 against 306 s). Both ran on the same two cores with nothing else simulating, so the spread is the machine's; the budget is held by the slower of them.

## Commit 3113b3f, within the budget

Command: `HOME=$(mktemp -d) taskset -c 6,7 /usr/bin/time -v bash .ci/run` on a clean clone of commit 3113b3f beside the shared folder, on 2026-12-20. No other simulation ran on the machine during the job. The job created .venv and installed its packages from PyPI, and ended with exit 0: pytest 414 passed and the 5 listed misses failed as expected, the antenna deck found nothing on the four cells, `make benches` passed, and the sign-off ended SIGNOFF OPEN with lock, rebuilt, lvs, pex, drc and faults passing and every open row on the pending list.

| figure | value |
|---|---|
| wall time | 1244 s (20 min 44 s) |
| user + system CPU | 1555.8 s, 25.9 core-minutes |
| budget | 45 minutes on two cores, 100 core-minutes |

The stages start at the times that make's trace lines carry in the job's output.

| stage | start (s) | wall time (s) |
|---|---|---|
| .venv from PyPI | 0 | 58 |
| `make layouts` | 58 | 5 |
| `make extracted` (charge_pump and current_reference, once) | 63 | 12 |
| `make pytest` (two workers) | 75 | 637 |
| `make antenna` | 712 | 20 |
| `make benches` (typical) | 732 | 306 |
| `make signoff` | 1038 | 206 |

The module tests/test_pump_pulses.py holds the longest test, the extracted charge run of the listed miss dead_zone (666 s at commit c83a119, when it still ran the filter step and extracted the pump again). make names that module first, so that one worker starts on it while the other takes the rest of the suite.

## What left CI

The stage measurements of commit c83a119 below led to these cuts. Every figure that left CI is made by `make flow`, whose runs are kept in runs/.

| left CI | where its figures come from now |
|---|---|
| pump benches on the schematic at slow_cold and fast_hot, with the operating points and 20 ns pulses at three corners (`blocks/pump_benches.py`) | `make flow`, at every corner; runs 2026-12-19-pump-benches and 2026-12-19-pump-extracted-rc |
| pump benches on the extracted pump at slow_cold and fast_hot (`blocks/pump_extracted.py`) | `make flow`, at every corner with the Monte Carlo; run 2026-12-19-pump-extracted-rc |
| the charge bench on the extracted pump at typical in `make benches` | the same deck on the same extraction at typical, once, in `tests/test_pump_pulses.py::test_short_pulse_passes_charge_after_extraction`, which now leaves out the third transient (the filter step) that it does not read |
| reference benches on the schematic at three corners | `make flow`, at every corner; runs 2026-12-20-reference-schematic and 2026-12-20-reference-gmin |
| a second extraction of charge_pump inside pytest | `make extracted` once a job, read by pytest and the benches |

The extracted reference at typical and the pump on both views at typical stay in CI. signoff runs the reference bench at every corner on its own extraction in the same job.

## Stages of commit c83a119

Command: the stages of `make test` run one by one under `taskset -c 6,7` on a clean clone of commit c83a119 with an empty HOME, each under `/usr/bin/time`. The sign-off stage failed on the lock only, because the shared limits had gained the pulse_gain row since that commit.

| stage | wall time (s) | user CPU (s) |
|---|---|---|
| .venv from PyPI | 45 | 41 |
| `make layouts` | 5 | 4 |
| pytest, one process | 823 | 807 |
| pump benches on the schematic, three corners | 129 | 207 |
| `signoff extract` charge_pump | 7 | 7 |
| pump benches on both views, three corners | 1668 | 2600 |
| reference benches on the schematic, three corners | 19 | 36 |
| `signoff extract` current_reference | 8 | 8 |
| reference benches on the extracted netlist, typical | 118 | 149 |
| `signoff run` | 198 | 326 |
| total | 3020 | 4185 |

The slowest tests (`pytest --durations`): the extracted charge run of the listed miss dead_zone 666 s, which extracted charge_pump again; the segmented-source charge run 40 s; the 20 ns charge run 32 s; the filter-step charge run 28 s; everything else under 10 s each. The bench runs on the extracted pump each took, from their logs, 604 to 704 s for the charge bench, 130 to 146 s for ripple, 23 to 26 s for supply and 19 to 22 s for updn; on the schematic the charge bench took 26 to 31 s and every other bench under 9 s.

## Commit 4c7fcb1, which failed

Command: `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone of commit 4c7fcb1 beside the shared folder.

| figure | value |
|---|---|
| wall time | 43 min 26 s |
| user time | 63.8 core-minutes |
| exit | 2, failed in `make benches` |

pytest passed. `make benches` failed: on the extracted charge_pump the ripple bench at slow_cold found no operating point ("Transient op failed, timestep too small"), and the supply bench at slow_cold reported 45.4 uA. Run with the project's runner on an extraction of commit b489169, the supply bench gave 19.7 uA. Two more extractions in the CI's tree named the same piece of VDD VDD__label0xt21 and xt23, where the CI's own had xt17, so the operating point of the pump benches depends on the order in which Magic names net pieces. The sign-off stage did not run. The pump benches now set `rshunt=1e12` (design review P5, listed miss pump_second_state).

The job ran past the plan's 45 minutes before its sign-off stage. The reference adds its schematic benches at three corners, its extracted benches at typical, and signoff's reference bench at seven corners.
