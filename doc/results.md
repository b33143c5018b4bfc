# Results

This page gives the measured figures of the first release: the Qcrit tables of nor3_1 and inv_8 in the
extracted view, the signoff benches that hold them against direct strikes, the faults, and the time of
each part. It also gives the runs that show the table writes, the cell record and the incremental make
of the second release. Every figure names the run that made it.

## Runs

| Run | Command | Date and commit | Machine |
|---|---|---|---|
| tables-1 | `make tables` | 2026-12-19 21:03 UTC, commit 32eb943 | 8 cores, one ngspice process per core |
| signoff-1 | `make rebuilt` then `signoff run signoff/wuqrit.toml` | 2026-12-19 21:07 UTC, commit e9d452e | 8 cores |
| timing-1 | `taskset -c 7 python3 -m wuqrit tables --view extracted --drivers nor3_1 --corners tt --jobs 1`, and the same for inv_8 on core 6 | 2026-12-19 21:16 UTC, commit ea0e55b | one core each |
| plain-1 | `python3 -m wuqrit tables --view plain --drivers nor3_1 --corners tt --polarities high --loads 0` | 2026-12-19 21:32 UTC, commit ea0e55b | one core |
| ci-1 | `taskset -c 0,1 bash .ci/run`, with an empty HOME, on a clean clone | 2026-12-19 21:16 to 21:26 UTC, commit ea0e55b | two cores |
| signoff-2 | `make rebuilt` then `make signoff` | 2026-12-20 03:34 to 03:40 UTC, commit 031df00 | six cores (taskset -c 2-7), shared with other runs |
| install-1 | `pip install .` (not editable) into a new virtual environment, then `wuqrit extract --cells inv_1` and `wuqrit tables --view plain --drivers inv_1 --corners tt --polarities high --loads 0` from a folder outside the project | 2026-12-20 03:37 UTC, commit e3025e1 | six cores |
| make-1 | `make` on a clean clone, `git diff --exit-code models/`, then `make` again | 2026-12-20 03:43 to 03:46 UTC, commit 00df6be | 8 cores |
| cases-1 | the tests of tests/test_tables.py, test_cli.py, test_kit.py and test_runs.py run against the first release's package (commit fd43ff4) | 2026-12-20 03:50 UTC, tests of commit 00df6be | four cores |
| ci-2 | `taskset -c 2,3 bash .ci/run`, with an empty HOME, on a clean clone | 2026-12-20 03:46 to 03:59 UTC, commit 00df6be | two cores (taskset -c 2,3) |
| ci-2-base | `taskset -c 0,1 bash .ci/run` of commit 86c015f (the first release with the locked files copied again), at the same time as ci-2 | 2026-12-20 03:46 to 03:58 UTC | two cores (taskset -c 0,1) |

The benches and faults of ci-1 gave the same figures as signoff-1, to every printed digit.

## Critical charge

The table below lists Qcrit in fC at tt, tt_1y and tt_10y (in that order) for the worst state of each
polarity, with inv_1 pin A as the fan-out (threshold 0.7915 V at tt, 0.7891 V at tt_1y and 0.7877 V at
tt_10y). The load is the external load on the struck node. The full grid (0, 2, 5, 10, 20, 50 and
100 fF) is in models/extracted/qcrit_tables.csv. Run: tables-1.

| Driver | Polarity | Worst state | +0 fF | +5 fF | +20 fF | +100 fF |
|---|---|---|---|---|---|---|
| nor3_1 | high | A=0 B=0 C=0 | 18.70 / 17.98 / 17.65 | 25.28 / 24.55 / 24.21 | 43.25 / 42.45 / 42.08 | 130.05 / 129.17 / 128.77 |
| nor3_1 | low | A=0 B=0 C=1 | 77.10 / 75.27 / 74.43 | 83.30 / 81.49 / 80.63 | 101.34 / 99.46 / 98.59 | 185.14 / 182.80 / 181.67 |
| inv_8 | high | A=0 | 261.28 / 247.55 / 241.17 | 268.84 / 255.27 / 248.95 | 292.34 / 279.03 / 272.78 | 410.84 / 397.41 / 391.09 |
| inv_8 | low | A=1 | 578.69 / 564.81 / 558.31 | 584.81 / 570.94 / 564.44 | 603.56 / 589.81 / 583.31 | 703.44 / 689.31 / 682.69 |

At 10 years the nor3_1 output held high loses 1.05 fC (5.6%) with no external load, and the inv_8 output
held high loses 20.1 fC (7.7%). The nor3_1 low states differ little at tt and 5 fF: A=0 B=0 C=1 gives
83.30 fC, A=0 B=1 C=0 and A=1 B=0 C=0 give 83.38 fC, and the states with two or three pull-downs on give
154.0 to 224.7 fC.

The nor3_1 high value of 18.70 fC at tt and +0 fF lies above the 16.14 fC of the same search on the kit's
plain netlist (run plain-1), because the extraction adds the drain junctions and the wiring of the output
node.

## Benches

The benches compare the committed table, interpolated in load, with direct searches on signoff's own
extraction at 1, 7, 35 and 75 fF. The table gives the worst figure over both polarities at each corner.
Run: signoff-1.

| Bench | Corner | error_pct | error_fc | aging_shift_error_pct |
|---|---|---|---|---|
| qcrit_nor3_1 | tt | 0.380 | 0.500 | |
| qcrit_nor3_1 | tt_1y | 0.372 | 0.516 | 0.938 |
| qcrit_nor3_1 | tt_10y | 0.368 | 0.500 | 0.955 |
| qcrit_inv_8 | tt | 0.167 | 0.625 | |
| qcrit_inv_8 | tt_1y | 0.181 | 0.656 | 0.909 |
| qcrit_inv_8 | tt_10y | 0.185 | 0.656 | 0.646 |

The bounds are 5% for error_pct and 20% for aging_shift_error_pct. The worst points lie at 35 and
75 fF, where the table lies under the direct value: Qcrit rises a little more slowly with load as the
load grows, and linear interpolation cuts the curve's chord.

## Faults

Run: signoff-1, and ci-1 with the same figures.

| Fault | Build | Caught by |
|---|---|---|
| polarity_swapped | none (command form) | the strike deck refuses: "the strike does not push the struck node toward the other rail (start 1.8 V, extreme 1.8 V)" |
| aging_sign | nor3_1 tables at tt_10y | qcrit_nor3_1_aging at 203.7% (bound 20%) |
| pullup_length | nor3_1 extraction and tables at tt | qcrit_nor3_1_error at 8.72% (bound 5%) |

## Time

One table of one driver, fan-out and corner on one core (run timing-1) takes four model loads (logic,
threshold, screening and grid) and the transients below.

| Table | Searches | Transients | Wall time |
|---|---|---|---|
| nor3_1 into inv_1, tt | 20 | 398 | 68.6 s |
| inv_8 into inv_1, tt | 14 | 315 | 83.8 s |

The six tables of tables-1 took 1 min 46 s on 8 cores.

The parts of .ci/run on two cores (run ci-1):

| Part | Time |
|---|---|
| virtual environment and package install | 42 s |
| unit tests (91 tests) | 101 s |
| extraction of the nine cells | 3 s |
| nor3_1 tables at tt and tt_10y rebuilt | 72 s |
| signoff: benches (6 corner runs) | 149 s |
| signoff: faults (3) | 253 s |
| .ci/run in all | 621 s |

## Table writes, run folders and interrupts

The cases below were found by running the first release as a new user and feeding it bad input. Each
is now a test that fails on the first release's package and passes on this one (run cases-1: 23 of the 26
tests in those four files fail on the first release, and the 3 that pass check what it already did
right, the worst state in both orders, a merge of a whole corner, and a load of 0 fF).

| Case | First release | Now | Test |
|---|---|---|---|
| `--loads -5` into the committed table | exit 0, the 14 inv_8 grid rows at tt deleted, two rows at -5 fF added | refused before any run: "argument --loads: -5 fF is negative" | tests/test_cli.py, tests/test_runs.py |
| `--loads nan` | 62 s of runs, then "no such vector nan" from ngspice | refused before any run | tests/test_cli.py, tests/test_tables.py |
| a run over part of the load grid | the rest of the grid lost | only the searches run again are replaced | tests/test_tables.py |
| two merges into one table at once | rows lost, unreadable files, a traceback on the shared .tmp name | 20 trials of two writers, every row of both kept each time | tests/test_tables.py |
| the same tables command twice at once | one run folder shared, one run failed | each invocation has its own run folder | tests/test_runs.py |
| tables without `--into` | 29 s of runs, exit 0, nothing written or printed | rows on standard output as CSV | tests/test_cli.py |
| nor3_1 netlist cut in the middle of a line | "no subcircuit" | "subcircuit ... is cut off at line N, before its .ends", with the command that writes it again | tests/test_kit.py |
| SIGINT to the tables process | workers ran on for 50 s and wrote logs after the signal | stopped within 5 s, no ngspice run left, table unchanged | tests/test_runs.py |
| `make` a second time | every extraction and search again (2 min 32 s) | "Nothing to be done for 'all'" in 0 s, and build/runs holds the one run folder of the first `make` | run make-1 |
| `--help`, `wuqrit aging`, the bench outside signoff | options without help or default, "1 years", no word of `signoff run` | every option has help with its default, "1 year", the refusal names `signoff run signoff/wuqrit.toml` | tests/test_cli.py |

In run make-1, `make` on a clean clone ran every search again and wrote models/extracted/qcrit_tables.csv
back byte for byte (`git diff --exit-code models/` found no change). It took 176 s: 60 s for the
virtual environment, 5 s for the extraction of the nine cells and 111 s for the six tables. The second
`make` printed "Nothing to be done for 'all'" and took under a second.

In run install-1, the package installed without `-e` found its deck templates and its Magic script as
package data, extracted inv_1 and measured the inv_1 row at tt (34.57 fC held high at +0 fF, plain view)
from a folder outside the project.

In run signoff-2, the benches and faults gave the same figures as signoff-1 to every printed digit
(worst error_pct 0.3798% for nor3_1 and 0.1845% for inv_8, aging_sign caught at 203.66%, pullup_length
at 8.72%), and signoff ended with SIGNOFF PASS.

The second release's .ci/run was timed against the first release's on the same machine at the same
time, each on two cores of its own (runs ci-2 and ci-2-base). Both end with SIGNOFF PASS. Both are slower
than ci-1 because they shared the machine with each other and with other runs, so the ratio between them
is the figure to read. The second release takes 4.5% longer, mostly for its 27 new tests.

| Part | ci-2-base | ci-2 |
|---|---|---|
| virtual environment and package install | 56 s | 58 s |
| unit tests | 151 s (93 tests) | 159 s (120 tests) |
| extraction of the nine cells | 5 s | 5 s |
| nor3_1 tables at tt and tt_10y rebuilt | 93 s | 87 s |
| signoff: benches (6 corner runs) | 176 s | 182 s |
| signoff: faults (3) | 257 s | 279 s |
| .ci/run in all | 739 s | 772 s |
