# Results

This page gives the measured figures of the first release: the Qcrit tables of nor3_1 and inv_8 in the
extracted view, the signoff benches that hold them against direct strikes, the faults, and the time of
each part. Every figure names the run that made it.

## Runs

| Run | Command | Date and commit | Machine |
|---|---|---|---|
| tables-1 | `make tables` | 2026-12-19 21:03 UTC, commit 32eb943 | 8 cores, one ngspice process per core |
| signoff-1 | `make rebuilt` then `signoff run signoff/wuqrit.toml` | 2026-12-19 21:07 UTC, commit e9d452e | 8 cores |
| timing-1 | `taskset -c 7 python3 -m wuqrit tables --view extracted --drivers nor3_1 --corners tt --jobs 1`, and the same for inv_8 on core 6 | 2026-12-19 21:16 UTC, commit ea0e55b | one core each |
| plain-1 | `python3 -m wuqrit tables --view plain --drivers nor3_1 --corners tt --polarities high --loads 0` | 2026-12-19 21:32 UTC, commit ea0e55b | one core |
| ci-1 | `taskset -c 0,1 bash .ci/run`, with an empty HOME, on a clean clone | 2026-12-19 21:16 to 21:26 UTC, commit ea0e55b | two cores |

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
