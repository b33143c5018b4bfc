# Results

This page gives the measured figures of the library: the Qcrit tables of the twelve drivers and of the
three internal struck nodes in both views, the signoff benches that hold them against direct strikes, the
faults, each node's strength, capacitance and critical area, the two views side by side, and the time of
each part. The first
sections keep the figures of the first release (nor3_1 and inv_8, extracted view) and the runs that show
the table writes, the cell record and the incremental make. Every figure names the run that made it.

## Current figures

The tables below give the figures that stand for the library now, each from the newest run that measured
it. You can find how each was measured, and the runs before it, in the section named after each table.

| Figure | Extracted | Plain | Run |
|---|---|---|---|
| **Qcrit benches, worst over both polarities and the three ages** | | | |
| twelve drivers at held-out loads, error_pct | 4.392% (qcrit_nor3_1) | 4.243% (qcrit_plain_nor3_1) | signoff-21 |
| twelve drivers at held-out loads, aging_shift_error_pct | 15.037% (qcrit_nor3_1) | 15.610% (qcrit_plain_nand2_1) | signoff-21 |
| unseen cells inv_2 and nor2_1, error_pct | 3.862% | 4.057% (inv_2 into nor3_1 C held high, tt) | signoff-21 |
| unseen cells inv_2 and nor2_1, aging_shift_error_pct | 10.357% | 12.867% | signoff-21 |
| internal nodes, error_pct | 2.236% (tt) | 1.926% (tt) | signoff-6, signoff-7 |
| internal nodes, aging_shift_error_pct | 10.589% (tt_10y) | 5.950% (tt_10y) | signoff-6, signoff-7 |
| shared model, median error on the held-out points | 1.69% | 1.68% | forms-4 |
| shared model, worst and median error on its fit's 924 points | 3.93%, 1.72% | 4.08%, 1.73% | fit-2 |
| **Liberty sign-off, on the files of run liberty-8** | | | |
| liberty, logic and arcs items passed | 120 of 120, 36 of 36, 1345 of 1345 | 120 of 120, 36 of 36, 1345 of 1345 | signoff-23 |
| worst delay item over its allowance | 0.64 (inv_4 A fall, tt) | 0.65 (inv_4 A fall, tt) | signoff-23 |
| worst slew item over its allowance | 0.31 (o22ai_1 B2 fall, tt_1y) | 0.32 (o22ai_1 B2 fall, tt_1y) | signoff-23 |
| kit median error at tt | 5.43% (at most 10%) | 10.91% (at most 25%) | signoff-23 |
| pMOS-stack arcs against one edge from the operating point, worst over the arcs allowance | 0.34 (mux2i_2 A1 rise, between points, tt) | 0.06 (nor3_1 A rise, between points, tt) | edges-2 |
| Qcrit benches and faults | 31 of 31, faults 8 of 8 | 28 of 28, no faults configured | signoff-23 |
| **Path replay and strikes in context** | | | |
| worst path against OpenSTA, paths.error_pct (at most 10%) | 1.82% (b02, tt) | not run | signoff-23 |
| strikes in context, error_pct (at most 5%) | 4.71% | not run | signoff-23 |
| strikes in context, aging_shift_error_pct (at most 20%) | 17.56% | not run | signoff-23 |

The bounds of the Qcrit benches are 5% for error_pct and 20% for aging_shift_error_pct, and the arcs
allowance is 5% or 2 ps, whichever is more. The details are in Benches of the shared model, The model on
fan-out pins it never saw, Liberty by side state and Liberty from a held input.

Eight models (node, polarity and aged corner) stay out of the committed tables, because aging moves
Qcrit there by less than 0.5 fC and the shift's error is a large share of so small a shift. The table
gives each one's aging_shift_error_pct at tt_1y and tt_10y in run signoff-4, before it was left out
(Models left out). Because of them, the per-net report leaves alu's 24 mux2i_2 int_S nodes out at every
age.

| View | Node | Polarity | tt_1y / tt_10y | At |
|---|---|---|---|---|
| extracted | mux2i_2 int_S | low | 50.08% / 74.88% | 75 fF |
| plain | mux2i_2 int_S | high | 44.80% / 42.74% | 35 fF |
| plain | mux2i_2 int_S | low | 22.24% / 23.56% | 75 fF |
| plain | xnor2_1 int_A_B | low | 24.96% / 66.61% | 95 fF |

| Job | Machine | Time | Run |
|---|---|---|---|
| `make` on a clean clone without PDK_ROOT, both per-net reports from the kept searches | two cores | 25 s | make-8 |
| `make liberty`, both views at the three ages | 8 cores | 733 s | liberty-8 |
| Qcrit tables of both views, then the held-out searches | six cores | 1762 s, then 1036 s | make-4 |
| .ci/run, commit ace2e8f | two cores, beside other runs | 2016 s (33.6 minutes), green | ci-65 |
| .ci/run, commit ace2e8f | six cores, beside ci-65 | 810 s (13.5 minutes), green | ci-66 |

The per-net report gives the total change of the normalised generation probability of each bundled
design over its lifetime, from the refitted model, with each node's critical area taken in the state its
value was computed in (run nets-5, The model on every input pin). Only alu's sel_n, whose load lies beyond
the grid, is searched directly.

| 1/sigma | b02, 1 year | b02, 10 years | alu, 1 year | alu, 10 years |
|---|---|---|---|---|
| 1 fC | +130.46% | +240.76% | +130.21% | +240.11% |
| 10 fC | +11.10% | +16.72% | +12.51% | +18.94% |
| 100 fC | +1.37% | +2.03% | +1.82% | +2.69% |

At 1/sigma = 10 fC, b02's first three nodes by share of the generation probability are _13_ (19.7%),
u_next (9.97%) and _09_ (7.79%), and alu's are _004_ (3.93%), _005_ (3.91%) and sum[7] (3.35%) (run
nets-5). A design of your own takes the steps below on two cores (cmp4, 29 cells).

| Step | new | map | route | loads | sdf | nets |
|---|---|---|---|---|---|---|
| Time on two cores | 0.6 s | 0.9 s | 80.1 s | 0.9 s | 1.2 s | 3.1 s with the refitted model (own-2), 278.8 s before it with 18 rows searched directly (own-1) |

## Runs

| Run | Command | Date and commit | Machine |
|---|---|---|---|---|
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
| library-1 | `make library` as six `wuqrit tables` commands of one view and one fan-out pin each | 2026-12-20 04:03 to 04:42 UTC, the tree of commit 00bdad7 before `wuqrit library` | 8 cores, shared with a CI run for its first 8 minutes |
| signoff-3 | `bash .ci/run`, with an empty HOME, on a clean clone | 2026-12-20 04:44 to 05:03 UTC, commit 00bdad7 | 8 cores, two of them shared with another run until 05:02 |
| floor-1 | `taskset -c 7 python3 scripts/table_floor.py nor3_1 extracted tt`, then the same for nand4_2 | 2026-12-20 04:44 to 04:49 UTC, commit 00bdad7 | one core, shared with signoff-3 |
| library-2 | `make library` on a clean clone, then `git diff --exit-code models/` | 2026-12-20 05:05 to 05:35 UTC, commit 37a436c | 8 cores |
| library-3 | `taskset -c 0,1 make library` on a clean clone, then `git diff --exit-code models/` | 2026-12-20 05:35 to 07:25 UTC, commit f48871a | two cores (taskset -c 0,1), beside ci-3 for its first 47 minutes |
| ci-3 | `taskset -c 2,3 bash .ci/run`, with an empty HOME, on a clean clone | 2026-12-20 05:35 to 06:23 UTC, commit f48871a | two cores, at the same time as library-3 |
| drivers-1 | `python3 -m wuqrit drivers` | 2026-12-20 05:59 UTC, commit 716b41c | four cores (taskset -c 4-7), beside library-3 and ci-3 |
| internal-1 | `python3 -m wuqrit tables --view VIEW --drivers buf_4 mux2i_2 xnor2_1 --nodes internal --jobs 4 --into models/VIEW/qcrit_tables.csv` for both views at once, on the output's grid of seven loads | 2026-12-20 13:35 to 13:37 UTC, the uncommitted tree on e5f1751 that the next commit holds | 8 cores, two commands of four workers |
| probe-1 | `python3 -m wuqrit tables --view extracted --drivers mux2i_2 xnor2_1 --nodes internal --corners tt --loads 1 7 35 75`, rows to standard output only | 2026-12-20 13:37 UTC, the same tree | 8 cores |
| internal-2 | the commands of internal-1 on the internal grid of 13 loads | 2026-12-20 13:39 to 13:43 UTC, the same tree | 8 cores, two commands of four workers |
| drivers-2 | `python3 -m wuqrit drivers` | 2026-12-20 13:39 UTC, the same tree | 8 cores, beside internal-2 |
| signoff-4 | `make rebuilt` then `make signoff` | 2026-12-20 13:49 to 14:04 UTC, the same tree | 8 cores |
| breakdown-1 | `python3 -m wuqrit bench --view VIEW --drivers buf_4 mux2i_2 xnor2_1 --nodes internal` with the SIGNOFF_ variables set to signoff-4's netlist and header of each aged corner, both views | 2026-12-20 14:05 to 14:07 UTC, the same tree | 8 cores, two for each of the four runs |
| signoff-5 | `make rebuilt` then `make signoff`, with models/left_out.csv | 2026-12-20 14:08 to 14:21 UTC, the same tree | 8 cores, beside the unit tests for 6 minutes |
| recipe-1 | `python3 scripts/recipe_study.py coefficients`, then `cells` and `corners` | 2026-12-20 14:33 UTC, the tables of commit d573274 | one core |
| heldout-1 | `python3 -m wuqrit tables --view VIEW --drivers` (all twelve) `--nodes output --loads 1 7 35 75 --jobs 3 --into models/VIEW/held_out_tables.csv`, then the same for inv_2 and nor2_1 with `--fanout nand2_1 --pin B`, both views at once | 2026-12-20 14:48 to 15:02 UTC, the tables of commit d573274 | six cores (taskset -c 2-7), beside ci-5 |
| drivers-3 | `taskset -c 2-7 python3 -m wuqrit drivers`, with the series depth | 2026-12-20 14:47 UTC, the uncommitted tree on d573274 that the next commit holds | six cores, beside ci-5 |
| forms-1 | `python3 -m wuqrit fit`, then `python3 scripts/model_forms.py` and `python3 scripts/model_forms.py cells` | 2026-12-20 15:10 to 15:16 UTC, the tree of commit 7d952e7 with the next commit's changes | one core |
| drivers-4 | `taskset -c 0,1 python3 -m wuqrit drivers`, at tt and tt_10y, with aging_kappa | 2026-12-20 15:37 to 15:39 UTC, the uncommitted tree on b52da85 that the next commit holds | two cores |
| forms-3 | `python3 -m wuqrit fit`, then `python3 scripts/model_forms.py` and `python3 scripts/model_forms.py cells` | 2026-12-20 15:49 UTC, the same tree | one core |
| forms-2 | `python3 scripts/two_stage_study.py` | 2026-12-20 15:16 UTC, the tree of commit 3263b31 before it was made | one core |
| ci-4 | `bash .ci/run`, with an empty HOME, on a clean clone | 2026-12-20 14:26 to 14:44 UTC, commit d573274 | 8 cores |
| ci-5 | `taskset -c 0,1 bash .ci/run`, with an empty HOME, on a clean clone | 2026-12-20 14:46 to 15:30 UTC, commit d573274 | two cores, beside heldout-1 |
| ci-8 | `bash .ci/run`, with an empty HOME, on a clean clone | 2026-12-20 15:54 to 16:10 UTC, commit 0ee98b3 | 8 cores |
| make-2 | `make` on a clean clone with an empty HOME, then `git status` | 2026-12-20 16:11 to 16:33 UTC, commit 0ee98b3 | 8 cores |
| probe-2 | a script outside the project (not committed) that searched kappa depth by depth for the least of the worse of the error over its allowance and the shift error over 20% | 2026-12-20 15:12 UTC, the same tree | one core |
| drivers-5 | `python3 -m wuqrit drivers`, with every input pin's capacitance into models/VIEW/pins.csv | 2026-12-20 18:06 to 18:07 UTC, the uncommitted tree on 3c8928f that the next commit holds | 8 cores, 70 s |
| forms-4 | `python3 -m wuqrit fit`, then `python3 scripts/model_forms.py` and `python3 scripts/model_forms.py cells`, with the pin's capacitance in C | 2026-12-20 18:18 to 18:20 UTC, the same tree | one core |
| recipe-2 | `python3 scripts/recipe_study.py coefficients`, then `cells` and `corners` | 2026-12-20 18:21 UTC, the same tree | one core |
| forms-5 | `python3 scripts/two_stage_study.py` | 2026-12-20 18:21 UTC, the same tree | one core |
| signoff-7 | `signoff run signoff/wuqrit_plain.toml` | 2026-12-20 18:22 to 18:29 UTC, the same tree | 8 cores, beside a run of the extracted configuration's faults |
| signoff-6 | `make rebuilt` then `signoff run signoff/wuqrit.toml` | 2026-12-20 18:36 to 18:45 UTC, the same tree | 8 cores |
| ci-12 | `bash .ci/run`, with an empty HOME, on a clean clone | 2026-12-20 18:47 to 19:05 UTC, commit e60d99c | 8 cores |
| ci-13 | `taskset -c 0,1 bash .ci/run`, with an empty HOME, on a clean clone | 2026-12-20 19:09 to 20:04 UTC, commit e60d99c | two cores, beside a clean `make` on the other six until 19:55 and the Liberty runs below, the first of which shared all eight cores for its first five minutes |
| probe-3 | a script outside the project (not committed) that ran inv_1 A, nand2_1 A (B = 1) and nor2_1 A (B = 0) on the kit's own grid at tt, extracted, with the arc deck of wuqrit/arcs.py, and compared the four tables with the kit's | 2026-12-20 19:12 UTC, the uncommitted tree on e60d99c | 8 cores, beside ci-13 |
| liberty-1 | `python3 -m wuqrit liberty --view extracted`, seven slews, longest step 20 ps | 2026-12-20 19:32 to 19:49 UTC, the same tree | six cores (taskset -c 2-7), beside ci-13 and the clean `make` |
| signoff-8 | `signoff run signoff/wuqrit.toml --only logic,liberty,arcs,reference` on liberty-1's files | 2026-12-20 19:50 UTC, the same tree | 8 cores |
| probe-4 | a script outside the project (not committed) that measured buf_4 and xnor2_1 at three points with a longest step of 20, 5 and 1 ps | 2026-12-20 19:52 UTC, the same tree | 8 cores |
| liberty-2 | `python3 -m wuqrit liberty --view extracted`, eight slews, longest step 5 ps | 2026-12-20 19:55 to 20:05 UTC, the tree of the next commit | six cores (taskset -c 2-7), beside ci-13 |
| signoff-9 | `signoff run signoff/wuqrit.toml --only logic,liberty,arcs,reference` on liberty-2's files | 2026-12-20 20:06 UTC, the same tree | 8 cores |
| signoff-10 | `make rebuilt` then `signoff run signoff/wuqrit.toml`, every check | 2026-12-20 20:07 to 20:17 UTC, the same tree | 8 cores, beside the unit tests for 4 minutes |
| ci-14 | `taskset -c 2-7 bash .ci/run`, with an empty HOME, on a clean clone | 2026-12-20 20:19 to 20:52 UTC, commit b896c18 | six cores, beside a Liberty run of the plain view for its first 20 minutes |
| liberty-3 | `python3 -m wuqrit liberty --view plain --jobs 6`, eight slews by seven loads | 2026-12-21 00:12 to 00:27 UTC, the tree of commit 1d6691f with the plain view's configuration | six workers on 8 cores |
| signoff-14 | `signoff run signoff/wuqrit_plain.toml --only logic,liberty,arcs,reference -v` on liberty-3's files | 2026-12-21 00:29 UTC, the same tree | 8 cores |
| grid-1 | `python3 scripts/grid_study.py plain tt,tt_1y,tt_10y inv_1 inv_2 inv_4 nand2_1 nor2_1`, eight slews by seven loads | 2026-12-21 00:32 to 00:36 UTC, the same tree | 8 cores |
| probe-5 | a script outside the project (not committed) that measured the fall delay of inv_1 A and nor2_1 B (plain, tt), nand2_1 A (plain, tt_1y), inv_4 A (extracted, tt_10y) and nor2_1 A (extracted, tt) on 20 slews by 16 loads, and set candidate grids against a spline through those points | 2026-12-21 00:37 to 00:42 UTC, the same tree | 8 cores, its last two minutes beside the start of grid-2 |
| grid-2 | `python3 scripts/grid_study.py plain tt_10y` and `python3 scripts/grid_study.py extracted tt` at once, twelve slews by eleven loads | 2026-12-21 00:40 to 01:06 UTC, the tree of the next commit with the old settling time | 8 cores, the two runs side by side |
| settle-1 | a script outside the project (not committed) that measured inv_1 A and nand4_2 A (plain, tt) with 4 ns and 120 ns/pF of settling after each ramp, with 1 ns and 120 ns/pF, and with 1 ns and 60 ns/pF | 2026-12-21 01:08 UTC, the same tree | 8 cores |
| liberty-4 | `make liberty` with 1 ns and 60 ns/pF of settling | 2026-12-21 01:09 to 01:19 UTC, the same tree | 8 cores, stopped by its own settling check |
| liberty-5 | `make liberty`: both views, twelve slews by eleven loads, 1 ns and 120 ns/pF of settling | 2026-12-21 01:24 to 01:54 UTC, the tree of the next commit | 8 cores, quiet |
| signoff-15 | `make rebuilt` then `signoff run signoff/wuqrit.toml` on liberty-5's files | 2026-12-21 01:54 to 02:09 UTC, the same tree | 8 cores |
| signoff-16 | `signoff run signoff/wuqrit_plain.toml` on liberty-5's files | 2026-12-21 02:10 to 02:18 UTC, the same tree | 8 cores |
| speed-1 | `python3 scripts/speed_study.py plain` | 2026-12-21 02:19 to 02:37 UTC, the same tree | 8 cores, quiet |
| ci-20 | `taskset -c 0,1 bash .ci/run`, with an empty HOME, on a clean clone | 2026-12-21 02:42 to 03:57 UTC, commit 247336a | two cores, beside ci-21 until 03:09, other runs on cores 4 to 7 until 03:10 and ci-22 from 03:40 |
| ci-21 | `taskset -c 2,3 bash .ci/run`, with an empty HOME, on a clean clone, stopped in its extracted arcs and benches | 2026-12-21 02:50 to 03:09 UTC, commit 0041d7a | two cores, beside ci-20 |
| signoff-17 | `taskset -c 2-7 signoff run signoff/wuqrit_plain.toml --only spec`, the benches with the kept searches at t = 0 | 2026-12-21 02:42 to 02:48 UTC, the tree of commit 0041d7a | six cores, beside ci-20 |
| header-1 | `wuqrit tables --view extracted --drivers nor3_1 --corners tt tt_10y` into a copy of the table, `wuqrit liberty --view plain --cells inv_1 nor3_1 xnor2_1 --corners tt_10y`, each on cores 4 to 7, and `taskset -c 4 python3 -m pytest`, with the section's includes in the header; and a deck of one resistor with each header on core 5 | 2026-12-21 03:06 to 03:10 UTC, the tree of commit 382c58d | beside ci-20 and ci-21 |
| ci-22 | `taskset -c 2,3 bash .ci/run`, with an empty HOME, on a clean clone | 2026-12-21 03:40 to 04:22 UTC, commit 4aa737a | two cores, beside ci-20 until 03:57 |
| make-3 | `make` on a clean clone with an empty HOME, then `git status` | 2026-12-21 04:26 to 05:15 UTC, commit 4aa737a | 8 cores, quiet |
| floor-2 | `taskset -c 7 python3 scripts/table_floor.py nor3_1 extracted tt` | 2026-12-21 05:17 UTC, commit 4aa737a | one core, quiet |
| header-2 | a script outside the project (not committed) that timed the floor deck of scripts/table_floor.py (nor3_1 into inv_1, extracted, tt) with no transient and with 100, twice with each header | 2026-12-21 05:18 UTC, commit 4aa737a | one core, quiet |
| speed-2 | `python3 scripts/speed_study.py plain` | 2026-12-21 05:19 to 05:22 UTC, commit 4aa737a | 8 cores, quiet |
| ci-25 | `bash .ci/run`, with an empty HOME, on a clean clone, started from the background of a shell script | 2026-12-21 05:46 to 05:49 UTC, commit 8457ef0 | 8 cores, beside the runs below; stopped in the unit tests (see CI on two cores with both Liberty views) |
| ci-26 | the same for commit 247336a | 2026-12-21 05:49 to 05:57 UTC | 8 cores; stopped in the unit tests as ci-25 |
| heldout-2 | `python3 -m wuqrit tables --view VIEW --drivers inv_1 inv_2 inv_4 nor2_1 --fanout CELL --pin PIN --nodes output --loads 7 35 --jobs 4` for mux2i_2 S, xnor2_1 B and nor2_1 A in both views, into copies of models/VIEW/held_out_tables.csv | 2026-12-21 05:49 to 05:59 UTC, commit 8457ef0 with the new held-out list | four cores (taskset -c 2-5), beside ci-25 and ci-26 |
| ci-27 | `bash .ci/run`, with an empty HOME and SIGINT at its default, on a clean clone | 2026-12-21 05:59 to 06:23 UTC, commit 8457ef0 | 8 cores, beside bench-1 on two cores and unit tests on two others |
| bench-1 | `taskset -c 0,1 signoff sim signoff/wuqrit.toml qcrit_unseen --corner tt`, then `--corner tt_10y` | 2026-12-21 06:01 to 06:24 UTC, the tree of commit 6492b3f | two cores, beside ci-27 |
| refusals-1 | tests/test_refusals.py of commit 6492b3f run against the package of commit 1d6691f | 2026-12-21 06:02 UTC | two cores, beside ci-27 |
| ci-28 | `bash .ci/run`, with an empty HOME and SIGINT at its default, on a clean clone | 2026-12-21 06:23 to 07:02 UTC, commit 247336a | 8 cores, beside unit tests on two cores for five minutes |
| ci-29 | `taskset -c 0,1 bash .ci/run`, with an empty HOME and SIGINT at its default, on a clean clone | 2026-12-21 07:02 to 08:16 UTC, commit cd18ad2 | two cores, beside make-4 on the other six |
| ci-31 | `bash .ci/run`, with an empty HOME and SIGINT at its default, on a clean clone | 2026-12-21 08:19 to 08:42 UTC, commit cd18ad2 | 8 cores, quiet |
| ci-30 | `taskset -c 0,1 bash .ci/run`, with an empty HOME and SIGINT at its default, on a clean clone, stopped in its extracted configuration after 34 minutes | 2026-12-21 08:42 to 09:21 UTC, commit cd18ad2 | two cores, quiet |
| ci-32 | `taskset -c 0,1 bash .ci/run`, with an empty HOME and SIGINT at its default, on a clean clone | 2026-12-21 09:23 UTC onward, commit dac7eb4 | two cores, beside ci-33 until 09:54 and bench-2 and floor-3 on one core each |
| ci-33 | `taskset -c 2-7 bash .ci/run`, with an empty HOME and SIGINT at its default, on a clean clone | 2026-12-21 09:23 to 09:54 UTC, commit dac7eb4 | six cores, beside ci-32 |
| bench-2 | `taskset -c N signoff sim signoff/wuqrit.toml qcrit_inv_2 --corner tt` in a clone of commit 8457ef0 (core 6) and one of dac7eb4 (core 7), at once | 2026-12-21 09:55 UTC | one core each, beside ci-32 |
| floor-3 | `taskset -c 7 python3 scripts/table_floor.py nor3_1 extracted tt` | 2026-12-21 09:58 UTC, commit dac7eb4 | one core, beside ci-32 |
| make-4 | `taskset -c 2-7 make` on a clean clone with an empty HOME, `git status`, then `make` again | 2026-12-21 07:02 to 08:14 UTC, commit cd18ad2 | six cores, beside ci-29 on the other two |
| flow-1 | the flow scripts' `make finish` on b02's mapped netlist by hand, with the settings of designs/b02/config.mk, and OpenSTA on its results | 2026-12-21 11:00 to 11:08 UTC, the tree before commit 08e7249 | 8 cores, quiet |
| route-1 | `wuqrit map DESIGN`, then `wuqrit route DESIGN` for b02 and alu side by side, `wuqrit loads` and `wuqrit sdf` | 2026-12-21 11:07 to 11:12 UTC, the tree of commit 08e7249 | 8 cores, quiet |
| designs-1 | `taskset -c 2,3 make -j2 designs` on a clean clone with an empty HOME, then `git status` | 2026-12-21 11:21 to 11:24 UTC, commit aa0de82 | two cores, beside ci-36 on two others |
| drivers-1 | `taskset -c 4-7 wuqrit drivers`, with the thresholds of every input pin added | 2026-12-21 11:24 to 11:26 UTC (98 s), the tree after commit aa0de82 | four cores, beside ci-36 on two others |
| drivers-2 | `taskset -c 4-7 wuqrit drivers`, with each cell's transistor area added too | 2026-12-21 11:26:38 to 11:28:15 UTC, the same tree | four cores, beside ci-36 |
| nets-1 | `taskset -c 6,7 wuqrit nets b02 --jobs 2`, then `wuqrit nets b02` again | 2026-12-21 11:28:55 to 11:31 UTC, the same tree | two cores, beside ci-36 |
| nets-2 | `taskset -c 6,7 wuqrit nets alu --jobs 2` | 2026-12-21 11:31:52 to 11:46:05 UTC, the same tree | two cores, beside ci-36 |
| main-1 | `taskset -c 2,3 make` on a clean clone with an empty HOME, then `git status` | 2026-12-21 11:48 to 11:49 UTC, commit 8ea4da4 | two cores, beside ci-36 on two others |
| ci-36 | `taskset -c 0,1 bash .ci/run`, with an empty HOME and SIGINT at its default, on a clean clone | 2026-12-21 11:16 to 12:20 UTC, commit 08e7249 | two cores, beside designs-1, drivers-1, drivers-2, nets-1, nets-2 and main-1 on others, and ci-37 from 11:59 |
| ci-37 | `taskset -c 2-7 bash .ci/run`, with an empty HOME and SIGINT at its default, on a clean clone | 2026-12-21 11:59 to 12:24 UTC, commit b023ca1 | six cores, beside ci-36 |
| ci-38 | `taskset -c 0,1 bash .ci/run`, with an empty HOME and SIGINT at its default, on a clean clone | 2026-12-21 12:27 to 13:22 UTC, commit eaedf7b | two cores, quiet |
| designtests-1 | `taskset -c 0,1 python3 -m pytest -q` on the seven test files of the designs | 2026-12-21 13:24 UTC, the tree of commit 1cecd1f | two cores, quiet |
| ci-39 | `bash .ci/run`, with an empty HOME and SIGINT at its default, on a clean clone | 2026-12-21 13:24 to 13:43 UTC, commit 9406113 | 8 cores, quiet |
| liberty-6 | `make liberty`: both views with the side states' groups, the input pins' edges back to back and the grids cut at each cell's largest load | 2026-12-21 16:16 to 16:35 UTC, the tree of the next commit before the input-pin edges ran from their operating points | 8 cores, beside short unit tests |
| signoff-18 | `make signoff` on liberty-6's files, without `make rebuilt` | 2026-12-21 16:38 to 16:49 UTC, the same tree | 8 cores, beside the unit tests on two cores |
| liberty-7 | `make liberty`, each input-pin edge from its own operating point | 2026-12-21 16:49 to 17:09 UTC, the tree of the next commit | 8 cores, beside short unit tests on one core |
| signoff-19 | `make rebuilt` then `make signoff` on liberty-7's files | 2026-12-21 17:10 to 17:15 UTC, the same tree | 8 cores |
| ci-42 | `taskset -c 0,1 bash .ci/run`, with an empty HOME, on a clean clone | 2026-12-21 17:21 to 18:16 UTC, commit e2183fb | two cores, beside ci-43 on six others until 17:41 |
| ci-43 | `taskset -c 2-7 bash .ci/run`, with an empty HOME, on a clean clone | 2026-12-21 17:21 to 17:41 UTC, commit e2183fb | six cores, beside ci-42 |
| hand-1 | `python3 -m pytest -s tests/test_liberty_hand.py`, and `python3 -m pytest -s tests/test_liberty.py -k largest` | 2026-12-21 19:05 to 19:10 UTC, the tree of commit 59dca67 with the next commit's changes, on liberty-7's files | 8 cores, quiet |
| probe-6 | a deck outside the project (not committed) that simulated mux2i_2 A0's rise and fall at 0.06 ns and 8 fF at A1 = 0 and A1 = 1, and its fall at 0.7 ns and 1 fF at A1 = 0 over a window long enough to settle, extracted, tt, as tests/test_liberty_hand.py does at 0.7 ns | 2026-12-21 16:30 UTC, the tree before commit e2183fb, on liberty-6's files, whose output energies liberty-7 wrote again to the digit | 8 cores, beside liberty-6 |
| probe-7 | a script outside the project (not committed) that replayed the worst path of b02 and of alu at tt with `wuqrit.design.replay` on the project's extracted netlists, at a 1 ps and a 0.1 ps step | 2026-12-21 20:05 to 20:08 UTC, the uncommitted tree on d247a5d | 8 cores |
| probe-8 | a script outside the project (not committed) that ran `wuqrit.design.incontext.run_bench` with the SIGNOFF_ variables set to the project's extracted netlists and headers, on 24 nets of both designs at tt and tt_10y, first with the drivers.csv state and then with the table's, and the op1_buf cut again with its wire resistors shorted | 2026-12-21 20:06 to 20:13 UTC, the same tree | 8 cores |
| fault-1 | `signoff run` of a configuration outside the project (not committed) that held only qcrit_incontext and the fault spef_capacitance_incontext with `fails = "spec:qcrit_incontext_error"`, `--only faults` | 2026-12-21 20:27 to 20:30 UTC, the same tree | 8 cores |
| time-2 | `taskset -c 0,1 signoff sim signoff/wuqrit.toml BENCH --corner CORNER` for paths and qcrit_incontext at each corner, one after the other, with an empty folder of kept searches | 2026-12-21 20:37 to 20:45 UTC, the tree of commit 495d03a | two cores, beside the unit tests and signoff-20 on six others |
| hand-2 | `python3 -m pytest -s tests/test_paths.py tests/test_incontext.py` | 2026-12-21 20:38 UTC, the tree of commit 495d03a | six cores |
| signoff-20 | `make signoff` | 2026-12-21 20:42 to 20:56 UTC, commit 495d03a | six cores (taskset -c 2-7), beside time-2 and ci-48 |
| old-1 | the tests of tests/test_design_spef.py, test_design_refusals.py, test_design_mapping.py, test_make.py and test_design_nets.py run against the package of commit f2dd319, one file at a time | 2026-12-21 21:17 to 21:20 UTC, tests of the next commit | six cores |
| nets-3 | `python3 -m wuqrit nets b02`, then `alu`, with every repair of the per-net report, and both again with `--no-search` on the merged tree, which wrote every file byte for byte | 2026-12-21 21:05 to 21:17 UTC, the tree of the next commit | six cores |
| ci-49 | `taskset -c 0,1 bash .ci/run`, with an empty HOME, on a clean clone, stopped in the plain configuration after SIGNOFF PASS of the extracted one | 2026-12-21 21:25 to 22:16 UTC, commit 2dc8a03 | two cores, beside ci-50 until 21:53 and make-5 |
| ci-50 | `taskset -c 2-7 bash .ci/run`, with an empty HOME, on a clean clone | 2026-12-21 21:26 to 21:54 UTC, commit 2dc8a03 | six cores, beside ci-49 |
| make-5 | `taskset -c 2,3 make` on a clean clone with an empty HOME and no PDK_ROOT, then `git status` | 2026-12-21 21:54 to 21:55 UTC, commit 2dc8a03 | two cores, beside ci-49 |
| ci-51 | `taskset -c 0,1 bash .ci/run`, with an empty HOME, on a clean clone, stopped in the extracted faults | 2026-12-21 22:16 to 22:53 UTC, commit 291d784 | two cores, quiet |
| ci-52 | `taskset -c 0,1 bash .ci/run`, with an empty HOME, on a clean clone | 2026-12-21 22:55 to 23:52 UTC, commit 8414de0 | two cores, quiet |
| ci-53 | `bash .ci/run`, with an empty HOME, on a clean clone | 2026-12-21 23:54 UTC onward, the commit that records it | 8 cores, quiet |
| spef-1 | `check_spef` of wuqrit/design/loads.py on each bundled design, printing its median capacitance over resistance | 2026-12-22 00:18 UTC, commit b1b24e3 | one core |
| own-1 | `taskset -c 6,7 python3 -m wuqrit STEP cmp4` for new (from tests/cases/cmp4/cmp4.v), map, route, loads, sdf and nets, one after the other, from the working folder /tmp/cmp2 outside the checkout, timed by /usr/bin/time | 2026-12-22 01:05 to 01:20 UTC, the tree of commit 44c7727 with the merged mapping refusals | two cores, beside byte-1 and for its last five minutes the unit tests on others |
| byte-1 | in a worktree of commit 21cbc6a, `python3 -m wuqrit map b02`, `route b02`, `map alu` and `route alu`, then `git status` | 2026-12-22 01:06 to 01:11 UTC | 8 cores, beside own-1 |
| probe-9 | a script outside the project (not committed) that ranked b02's nodes at 10 fC with _09_'s area held high set to its table state's 0.185 um^2, every other area as before | 2026-12-22 01:21 UTC, the tree of commit eb6ca3f | one core |
| nets-4 | `python3 -m wuqrit nets b02 --no-search`, then `alu`, with the ranking by share and each node's area taken in its named state | 2026-12-22 01:22 UTC, the tree of commit f71f45b | 8 cores |
| ci-55 | `taskset -c 2-7 bash .ci/run`, with an empty HOME, on a clean clone | 2026-12-22 01:23 to 01:45 UTC, commit e6e4fd7 | six cores, beside ci-56, and for its last eight minutes a table run on four of its cores |
| ci-56 | `taskset -c 0,1 bash .ci/run`, with an empty HOME, on a clean clone | 2026-12-22 01:23 to 02:17 UTC, commit e6e4fd7 | two cores, beside ci-55 and then other runs on the other six |
| make-6 | `taskset -c 2,3 make` on a clean clone with an empty HOME and no PDK_ROOT, then `git status` | 2026-12-22 02:17 UTC, commit f25b373 | two cores, beside ci-56 |
| fit-1 | `python3 -m wuqrit fit` on a clean clone of commit e6e4fd7, which wrote both models again byte for byte | 2026-12-22 01:53 UTC | one core |
| tables-2 | `python3 -m wuqrit tables --drivers inv_1 inv_4 nor3_1 nand4_2 --fanout nor3_1 --pin C --nodes output --view VIEW --jobs 4 --into models/VIEW/qcrit_tables.csv` for each view, then `--drivers inv_2 nor2_1 --loads 35` into models/VIEW/held_out_tables.csv | 2026-12-22 01:39 to 01:52 UTC, the tree of commit f25b373 with nor3_1 C in the fit's fan-out pins | four workers on six cores, beside ci-55 and ci-56 |
| fit-2 | `python3 -m wuqrit fit` after tables-2 | 2026-12-22 01:53 UTC, the same tree | one core |
| signoff-21 | `make signoff` with the refitted models, without `make rebuilt` first, so the extracted configuration's rebuilt check found no rebuilt rows and failed while every other check passed | 2026-12-22 01:53 to 02:15 UTC, commit 264e0de | six cores, beside ci-56 |
| nets-5 | `python3 -m wuqrit nets b02 --no-search`, then `alu`, with the refitted model, compared row by row with nets-4's files | 2026-12-22 01:58 UTC, commit 264e0de | six cores, beside signoff-21 |
| own-2 | `taskset -c 2,3 python3 -m wuqrit nets cmp4 --no-search` on a copy of own-1's routed cmp4 with its report and build removed, with the refitted model | 2026-12-22 02:18 UTC, commit 570e266 | two cores |
| make-7 | make-6 on a clean clone of commit 570e266, with the refitted model and reports | 2026-12-22 02:18 UTC | two cores, beside ci-56 |
| ci-57 | `taskset -c 2-7 bash .ci/run`, with an empty HOME, on a clean clone: two unit tests failed on counts that the new fan-out pin changes (the library's pool and the held-out searches), and both configurations ended SIGNOFF PASS | 2026-12-22 02:18 to 02:40 UTC, commit fb42bd9 | six cores, beside ci-58 |
| ci-58 | `taskset -c 0,1 bash .ci/run` on a clean clone of commit fb42bd9, stopped after ci-57's failed tests; its make was stopped but its signoff went on, on the same two cores as ci-59, until 03:21 | 2026-12-22 02:18 to 03:21 UTC | two cores |
| ci-59 | `taskset -c 0,1 bash .ci/run`, with an empty HOME, on a clean clone, stopped in its extracted signoff, whose two cores it shared with ci-58's signoff, so it gives no two-core time | 2026-12-22 02:31 to 03:21 UTC, commit dd72e42 | two cores, shared |
| ci-60 | `taskset -c 2-7 bash .ci/run`, with an empty HOME, on a clean clone | 2026-12-22 02:41 to 03:04 UTC, commit dd72e42 | six cores, beside ci-58 and ci-59 |
| ci-61 | `taskset -c 0,1 bash .ci/run`, with an empty HOME, on a clean clone | 2026-12-22 from 03:22 UTC, commit 489de20 | two cores, beside ci-62 and ci-63 |
| ci-62 | `taskset -c 2-7 bash .ci/run`, with an empty HOME, on a clean clone: green, SIGNOFF PASS in both configurations, 733 tests and 4 listed misses, 1026 s | 2026-12-22 03:22 to 03:39 UTC, commit 489de20 | six cores, beside ci-61 |
| ci-63 | `taskset -c 2-7 bash .ci/run`, with an empty HOME, on a clean clone | 2026-12-22 from about 03:47 UTC, the commit that records this row, whose code is 489de20's | six cores, beside ci-61 |
| area-1 | `wuqrit.design.flow.cell_areas` of the flow scripts' sky130hd LEF summed over each bundled design's mapped instances (b02 21 cells, 83.8304 um^2; alu 121 cells, 774.4928 um^2), from a Python prompt | 2026-12-22 04:11 UTC, commit 5d31113 | one core |
| edges-1 | `python3 -m pytest -s tests/test_liberty_hand.py -k stack` on liberty-7's files, each row a listed miss | 2026-12-22 16:18 UTC, commit a731829 | 8 cores, quiet |
| liberty-8 | `make liberty`, each edge of every point from its operating point | 2026-12-22 16:24 to 16:37 UTC, the tree of the next commit | 8 cores, beside short unit tests on one core |
| probe-10 | a script outside the project (not committed) that compared every table, pin capacitance and group of liberty-7's files with liberty-8's | 2026-12-22 16:38 UTC, the same tree | one core |
| signoff-22 | `make rebuilt` then `make signoff` on liberty-8's files: the plain configuration passed, and the extracted one failed only on the spef_capacitance fault, whose test without the fault took a b02 net whose rise capacitances no longer sum to more than its fall ones | 2026-12-22 16:41 to 16:52 UTC, the same tree | 8 cores, beside the unit tests on one core |
| edges-2 | `python3 -m pytest -s tests/test_liberty_hand.py` on liberty-8's files | 2026-12-22 16:42 UTC, the same tree | 8 cores, beside signoff-22 |
| probe-11 | a script outside the project (not committed) that summed every b02 net's rise and fall pin capacitances of liberty-8's tt file, to choose the net of tests/test_design_loads.py | 2026-12-22 16:53 UTC, the same tree | one core |
| nets-6 | `python3 -m wuqrit nets alu --no-search`, then `b02`, on liberty-8's files | 2026-12-22 16:54 UTC, the same tree | 8 cores, beside signoff-23 |
| signoff-23 | `make signoff` on liberty-8's files with the test's new net, on signoff-22's rebuilt rows: both configurations SIGNOFF PASS | 2026-12-22 16:59 to 17:01 UTC, the same tree | 8 cores, quiet |
| ci-65 | `taskset -c 0,1 bash .ci/run`, with an empty HOME, on a clean clone | 2026-12-22 17:08 to 17:42 UTC, commit ace2e8f | two cores, beside ci-66 until 17:22 and grid-3 from 17:28 on the other six |
| ci-66 | `taskset -c 2-7 bash .ci/run`, with an empty HOME, on a clean clone | 2026-12-22 17:08 to 17:22 UTC, commit ace2e8f | six cores, beside ci-65 |
| grid-3 | `taskset -c 2-7 python3 scripts/grid_study.py VIEW tt,tt_1y,tt_10y nor3_1 o22ai_1 mux2i_2 nor2_1` for each view | 2026-12-22 17:28 to 17:42 UTC, commit ace2e8f | six cores, beside ci-65 |
| make-8 | `taskset -c 0,1 make` on a clean clone with an empty HOME and no PDK_ROOT, then `git status` | 2026-12-22 17:49 UTC, commit ace2e8f | two cores, quiet |

The benches and faults of ci-1 gave the same figures as signoff-1, to every printed digit.

## Critical charge

The table below lists Qcrit in fC at tt, tt_1y and tt_10y (in that order) for the worst state of each
polarity, with inv_1 pin A as the fan-out (threshold 0.7915 V at tt, 0.7891 V at tt_1y and 0.7877 V at
tt_10y). The load is the external load on the struck node. The full grid (0, 2, 5, 10, 20, 50 and
100 fF) is in models/extracted/qcrit_tables.csv. Run: tables-1.

| Driver | Polarity | Worst state | +0 fF | +5 fF | +20 fF | +100 fF |
|---|---|---|---|---|---|---|---|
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
|---|---|---|---|---|---|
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

Since the shared model ships (run signoff-6), each fault's build fits the model again after the tables
that its bug reaches, and a fourth fault drops a term of the shipped form:

| Fault | Build | Caught by |
|---|---|---|
| polarity_swapped | none (command form) | the strike deck refuses, as above |
| aging_sign | nor3_1 tables at tt_10y, nor3_1's drivers and pins (`wuqrit drivers --views extracted --cells nor3_1`), and the extracted model's fit | qcrit_nor3_1_aging at 77.48% (bound 20%) |
| pullup_length | nor3_1 extraction and tables at tt, and the extracted model's fit; `wuqrit drivers` refuses the doubled pull-up length at tt_10y, where the aging parameters hold for the kit's sizes only | qcrit_nor3_1_error at 24.19% (bound 5%) |
| sxc_dropped | the extracted model's fit, with the S x C term (d0) dropped from the shipped form | qcrit_unseen_error at 6.57% (bound 5%) |

With the Liberty (run signoff-10, which caught the four faults above again with the same figures), the
aging-sign and pull-up-length faults each have a second entry whose build writes the nor3_1 slice of the
Liberty that their bug reaches (`wuqrit liberty --cells nor3_1`), and signoff's arcs check catches both:

| Fault | Build | Caught by |
|---|---|---|
| aging_sign_liberty | the nor3_1 slice of wuqrit_extracted_tt_10y.lib | arcs, nor3_1 A to Y fall at tt_10y: 58.57 ps against ngspice's 64.49 ps at 150 ps and 0.5 fF (-9.2%, allowed 3.22 ps) |
| pullup_length_liberty | nor3_1's extraction, then the nor3_1 slice of wuqrit_extracted_tt.lib | arcs, nor3_1 A to Y rise at tt: 612.1 ps against 475.1 ps at 350 ps and 10 fF (+28.8%, allowed 23.8 ps) |

With the per-net loads (run ci-37), a seventh fault reads the SPEF's wire capacitance 1000 times too large
in the conversion of OpenSTA's figures to fF. It is given as a command, the two hand sums of the loads:

| Fault | Build | Caught by |
|---|---|---|
| spef_capacitance | none (command form) | tests/test_design_loads.py and tests/test_design_nets.py fail: "_06_: wire 2199.4307 fF against 2.1994 fF by hand" and "_06_ held high: load 2203.3414 fF against 6.1101 fF by hand" |

## Time

One table of one driver, fan-out and corner on one core (run timing-1) takes four model loads (logic,
threshold, screening and grid) and the transients below.

| Table | Searches | Transients | Wall time |
|---|---|---|---|---|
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
|---|---|---|---|---|
| `--loads -5` into the committed table | exit 0, the 14 inv_8 grid rows at tt deleted, two rows at -5 fF added | refused before any run: "argument --loads: -5 fF is negative" | tests/test_cli.py, tests/test_runs.py |
| `--loads nan` | 62 s of runs, then "no such vector nan" from ngspice | refused before any run | tests/test_cli.py, tests/test_files.py |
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

## The twelve drivers in both views

The tables below list Qcrit in fC at tt, tt_1y and tt_10y (in that order) for the worst state of each
driver and polarity, with inv_1 pin A as the fan-out (threshold 0.7915 V at tt in both views). The full
grids are in models/extracted/qcrit_tables.csv and models/plain/qcrit_tables.csv. The tables were made by
`python3 scripts/results_tables.py qcrit VIEW` from the tables of run library-1.

Extracted view:

| Driver | Polarity | Worst state | +0 fF | +5 fF | +20 fF | +100 fF |
|---|---|---|---|---|---|---|---|
| nor3_1 | high | A=0 B=0 C=0 | 18.70 / 17.98 / 17.65 | 25.28 / 24.55 / 24.21 | 43.25 / 42.45 / 42.08 | 130.05 / 129.17 / 128.77 |
| nor3_1 | low | A=0 B=0 C=1 | 77.10 / 75.27 / 74.43 | 83.30 / 81.49 / 80.63 | 101.34 / 99.46 / 98.59 | 185.14 / 182.80 / 181.67 |
| nand4_2 | high | A=0 B=1 C=1 D=1 | 72.48 / 69.07 / 67.49 | 80.23 / 76.88 / 75.30 | 102.16 / 98.77 / 97.20 | 203.52 / 199.70 / 197.95 |
| nand4_2 | low | A=1 B=1 C=1 D=1 | 57.27 / 55.83 / 55.16 | 63.06 / 61.62 / 60.94 | 79.68 / 78.18 / 77.46 | 158.02 / 156.08 / 155.14 |
| o22ai_1 | high | A1=0 A2=1 B1=0 B2=0 | 22.78 / 21.81 / 21.36 | 29.82 / 28.83 / 28.37 | 48.73 / 47.67 / 47.17 | 137.89 / 136.67 / 136.11 |
| o22ai_1 | low | A1=0 A2=1 B1=0 B2=1 | 48.32 / 47.06 / 46.46 | 54.21 / 52.96 / 52.37 | 71.16 / 69.85 / 69.24 | 149.64 / 147.89 / 147.05 |
| mux2i_2 | high | A0=1 A1=0 S=1 | 46.37 / 44.34 / 43.38 | 53.29 / 51.25 / 50.30 | 72.95 / 70.88 / 69.91 | 166.48 / 164.17 / 163.08 |
| mux2i_2 | low | A0=0 A1=1 S=1 | 94.18 / 91.71 / 90.55 | 100.04 / 97.59 / 96.45 | 117.63 / 115.16 / 113.99 | 202.11 / 199.20 / 197.80 |
| xnor2_1 | high | A=0 B=0 | 24.17 / 22.91 / 22.34 | 30.99 / 29.78 / 29.23 | 49.67 / 48.53 / 47.99 | 138.61 / 137.36 / 136.80 |
| xnor2_1 | low | A=0 B=1 | 48.29 / 47.04 / 46.45 | 54.04 / 52.81 / 52.23 | 70.91 / 69.62 / 68.99 | 149.36 / 147.64 / 146.80 |
| inv_1 | high | A=0 | 36.23 / 34.49 / 33.68 | 43.80 / 42.08 / 41.29 | 64.49 / 62.71 / 61.88 | 159.14 / 157.08 / 156.11 |
| inv_1 | low | A=1 | 75.65 / 73.82 / 72.98 | 81.84 / 80.01 / 79.16 | 99.93 / 98.07 / 97.18 | 183.95 / 181.61 / 180.52 |
| inv_2 | high | A=0 | 67.77 / 64.30 / 62.69 | 75.49 / 72.12 / 70.55 | 97.77 / 94.38 / 92.80 | 199.77 / 195.98 / 194.20 |
| inv_2 | low | A=1 | 147.05 / 143.48 / 141.83 | 153.23 / 149.67 / 148.02 | 171.89 / 168.33 / 166.67 | 262.97 / 258.97 / 257.03 |
| inv_4 | high | A=0 | 132.23 / 125.35 / 122.15 | 139.92 / 133.17 / 130.02 | 163.17 / 156.52 / 153.42 | 273.66 / 266.59 / 263.34 |
| inv_4 | low | A=1 | 290.91 / 283.91 / 280.66 | 297.03 / 290.09 / 286.78 | 315.91 / 308.91 / 305.66 | 412.66 / 405.28 / 401.78 |
| inv_8 | high | A=0 | 261.28 / 247.55 / 241.17 | 268.84 / 255.27 / 248.95 | 292.34 / 279.03 / 272.78 | 410.84 / 397.41 / 391.09 |
| inv_8 | low | A=1 | 578.69 / 564.81 / 558.31 | 584.81 / 570.94 / 564.44 | 603.56 / 589.81 / 583.31 | 703.44 / 689.31 / 682.69 |
| nand2_1 | high | A=0 B=1 | 36.79 / 35.05 / 34.25 | 44.34 / 42.63 / 41.83 | 64.98 / 63.20 / 62.37 | 159.55 / 157.48 / 156.55 |
| nand2_1 | low | A=1 B=1 | 47.72 / 46.46 / 45.86 | 53.57 / 52.32 / 51.74 | 70.54 / 69.24 / 68.62 | 149.08 / 147.36 / 146.52 |
| nor2_1 | high | A=0 B=0 | 22.19 / 21.22 / 20.77 | 29.28 / 28.29 / 27.83 | 48.25 / 47.18 / 46.69 | 137.45 / 136.23 / 135.67 |
| nor2_1 | low | A=0 B=1 | 76.07 / 74.24 / 73.38 | 82.26 / 80.45 / 79.59 | 100.35 / 98.48 / 97.59 | 184.30 / 181.95 / 180.86 |
| buf_4 | high | A=1 | 134.33 / 127.41 / 124.20 | 141.80 / 134.98 / 131.83 | 164.64 / 157.95 / 154.83 | 274.59 / 267.53 / 264.22 |
| buf_4 | low | A=0 | 304.66 / 297.97 / 294.84 | 310.09 / 303.41 / 300.28 | 327.47 / 320.72 / 317.59 | 421.09 / 413.91 / 410.53 |

Plain view:

| Driver | Polarity | Worst state | +0 fF | +5 fF | +20 fF | +100 fF |
|---|---|---|---|---|---|---|---|
| nor3_1 | high | A=0 B=0 C=0 | 16.14 / 15.42 / 15.08 | 22.97 / 22.24 / 21.90 | 41.16 / 40.37 / 40.00 | 128.14 / 127.26 / 126.87 |
| nor3_1 | low | A=0 B=0 C=1 | 75.05 / 73.21 / 72.34 | 81.16 / 79.34 / 78.48 | 99.29 / 97.41 / 96.54 | 183.39 / 181.08 / 179.95 |
| nand4_2 | high | A=0 B=1 C=1 D=1 | 68.43 / 64.98 / 63.36 | 76.21 / 72.82 / 71.26 | 98.46 / 95.07 / 93.49 | 200.36 / 196.58 / 194.83 |
| nand4_2 | low | A=1 B=1 C=1 D=1 | 53.75 / 52.29 / 51.61 | 59.53 / 58.09 / 57.42 | 76.35 / 74.87 / 74.16 | 155.14 / 153.23 / 152.30 |
| o22ai_1 | high | A1=0 A2=1 B1=0 B2=0 | 20.77 / 19.78 / 19.32 | 28.00 / 27.01 / 26.55 | 47.11 / 46.05 / 45.56 | 136.45 / 135.23 / 134.67 |
| o22ai_1 | low | A1=0 A2=1 B1=0 B2=1 | 46.79 / 45.50 / 44.89 | 52.55 / 51.29 / 50.71 | 69.59 / 68.29 / 67.66 | 148.30 / 146.55 / 145.73 |
| mux2i_2 | high | A0=0 A1=1 S=0 | 41.17 / 39.17 / 38.23 | 48.30 / 46.32 / 45.40 | 68.45 / 66.41 / 65.48 | 162.64 / 160.33 / 159.27 |
| mux2i_2 | low | A0=0 A1=1 S=1 | 90.87 / 88.35 / 87.18 | 96.48 / 94.01 / 92.85 | 114.05 / 111.60 / 110.45 | 199.02 / 196.11 / 194.73 |
| xnor2_1 | high | A=0 B=0 | 21.99 / 20.95 / 20.46 | 28.83 / 27.79 / 27.31 | 47.70 / 46.61 / 46.10 | 136.89 / 135.64 / 135.08 |
| xnor2_1 | low | A=0 B=1 | 46.82 / 45.55 / 44.95 | 52.49 / 51.25 / 50.66 | 69.46 / 68.16 / 67.55 | 148.14 / 146.42 / 145.58 |
| inv_1 | high | A=0 | 34.57 / 32.79 / 31.96 | 42.14 / 40.42 / 39.61 | 63.02 / 61.25 / 60.42 | 157.89 / 155.83 / 154.86 |
| inv_1 | low | A=1 | 74.45 / 72.59 / 71.73 | 80.49 / 78.68 / 77.82 | 98.65 / 96.77 / 95.90 | 182.86 / 180.55 / 179.42 |
| inv_2 | high | A=0 | 66.15 / 62.62 / 60.99 | 73.76 / 70.35 / 68.76 | 96.15 / 92.76 / 91.18 | 198.39 / 194.61 / 192.86 |
| inv_2 | low | A=1 | 145.86 / 142.30 / 140.61 | 151.89 / 148.33 / 146.67 | 170.52 / 166.95 / 165.27 | 261.78 / 257.78 / 255.86 |
| inv_4 | high | A=0 | 129.30 / 122.32 / 119.05 | 136.67 / 129.86 / 126.68 | 159.98 / 153.30 / 150.20 | 270.91 / 263.91 / 260.59 |
| inv_4 | low | A=1 | 288.66 / 281.66 / 278.34 | 294.53 / 287.53 / 284.28 | 313.28 / 306.28 / 303.03 | 410.22 / 402.84 / 399.41 |
| inv_8 | high | A=0 | 255.67 / 241.77 / 235.27 | 262.66 / 248.92 / 242.55 | 285.91 / 272.53 / 266.28 | 405.03 / 391.66 / 385.34 |
| inv_8 | low | A=1 | 574.19 / 560.31 / 553.81 | 579.94 / 566.06 / 559.56 | 598.56 / 584.69 / 578.19 | 698.44 / 684.31 / 677.69 |
| nand2_1 | high | A=0 B=1 | 34.96 / 33.18 / 32.36 | 42.54 / 40.82 / 40.01 | 63.38 / 61.61 / 60.77 | 158.20 / 156.14 / 155.17 |
| nand2_1 | low | A=1 B=1 | 46.43 / 45.14 / 44.54 | 52.14 / 50.89 / 50.30 | 69.20 / 67.90 / 67.27 | 147.95 / 146.20 / 145.39 |
| nor2_1 | high | A=0 B=0 | 20.36 / 19.37 / 18.91 | 27.62 / 26.64 / 26.18 | 46.78 / 45.72 / 45.23 | 136.14 / 134.92 / 134.36 |
| nor2_1 | low | A=0 B=1 | 74.74 / 72.90 / 72.02 | 80.82 / 79.01 / 78.15 | 98.96 / 97.10 / 96.21 | 183.14 / 180.83 / 179.70 |
| buf_4 | high | A=1 | 131.27 / 124.27 / 121.01 | 138.55 / 131.70 / 128.52 | 161.52 / 154.80 / 151.67 | 271.97 / 264.91 / 261.66 |
| buf_4 | low | A=0 | 300.78 / 294.09 / 290.97 | 306.03 / 299.34 / 296.22 | 323.53 / 316.78 / 313.59 | 417.59 / 410.41 / 407.03 |

Every device of the plain view lacks the drain junctions and wiring of the extraction, so the plain
Qcrit lies under the extracted one in every row. The gap is largest where the struck node is small: nor3_1
held high at tt and +0 fF measures 16.14 fC plain and 18.70 fC extracted.

The buf_4 output held low needs 304.66 fC (extracted, tt, +0 fF), and the xnor2_1 and mux2i_2 outputs
held low need 48.29 and 94.18 fC. These are the output values that the plan's probe gave (304.7, 48.3
and 94.2 fC). Their internal nodes are not struck yet (brief:internal_struck_nodes).

The model fit also needs other fan-out thresholds. The four drivers below were characterised into nor3_1
pin A (side state B = C = 0, threshold 0.7830 V at tt) and nand4_2 pin A (B = C = D = 1, 0.8097 V). The
table gives Qcrit in fC at tt and +0 fF, extracted view, run library-1.

| Driver | Polarity | inv_1 A | nor3_1 A | nand4_2 A |
|---|---|---|---|---|---|
| inv_1 | high | 36.23 | 36.46 | 39.06 |
| inv_1 | low | 75.65 | 75.27 | 78.79 |
| inv_4 | high | 132.23 | 132.70 | 134.61 |
| inv_4 | low | 290.91 | 289.97 | 294.97 |
| nor3_1 | high | 18.70 | 18.88 | 21.16 |
| nor3_1 | low | 77.10 | 76.73 | 80.30 |
| nand4_2 | high | 72.48 | 72.84 | 75.09 |
| nand4_2 | low | 57.27 | 56.90 | 60.39 |

The nand4_2 pin loads the struck node with two devices per input, so every driver needs 2 to 3 fC more
into it, although its threshold lies 18 mV above that of inv_1.

Each search ran between 17 and 23 transients. The counts per driver in the extracted view, over the
three corners and the inv_1 tables (the grid row at the screening load repeats the screened search
and is not counted), were made by `python3 scripts/results_tables.py transients extracted`:

| Driver | Searches | Transients | Least | Median | Greatest |
|---|---|---|---|---|---|---|
| nor3_1 | 60 | 1194 | 18 | 20 | 21 |
| nand4_2 | 84 | 1714 | 19 | 20.5 | 22 |
| o22ai_1 | 84 | 1610 | 18 | 19 | 21 |
| mux2i_2 | 60 | 1188 | 19 | 20 | 21 |
| xnor2_1 | 48 | 924 | 18 | 19 | 21 |
| inv_1 | 42 | 835 | 19 | 20 | 21 |
| inv_2 | 42 | 869 | 19 | 21 | 22 |
| inv_4 | 42 | 903 | 20 | 22 | 22 |
| inv_8 | 42 | 939 | 21 | 22.5 | 23 |
| nand2_1 | 48 | 937 | 19 | 19 | 21 |
| nor2_1 | 48 | 948 | 18 | 20 | 21 |
| buf_4 | 42 | 903 | 20 | 22 | 22 |

The plain view's counts differ from these by at most 6 per driver.

## Benches of the twelve drivers

This section holds the benches of the tables, before the shared model shipped; the benches of the model
are in The shared model. Each bench compared its view's committed table, interpolated in load, with direct searches on signoff's
own netlist (its C-only extraction, or the kit's SPICE for the plain view) at 1, 7, 35 and 75 fF. The
tables give the worst figure over both polarities at each corner, in percent, from signoff's
spec/values.csv of run signoff-3, made by `python3 scripts/results_tables.py benches VALUES.csv`. The
bounds are 5% for error_pct and 20% for aging_shift_error_pct, and every bench met both at every corner.

Extracted view (signoff/wuqrit.toml):

| Bench | error_pct tt | error_pct tt_1y | error_pct tt_10y | aging_shift_error_pct tt_1y | aging_shift_error_pct tt_10y |
|---|---|---|---|---|---|---|
| qcrit_nor3_1 | 0.380 | 0.372 | 0.368 | 0.938 | 0.955 |
| qcrit_nand4_2 | 0.379 | 0.384 | 0.396 | 1.317 | 0.673 |
| qcrit_o22ai_1 | 0.445 | 0.452 | 0.444 | 1.299 | 0.474 |
| qcrit_mux2i_2 | 0.359 | 0.367 | 0.362 | 0.616 | 1.050 |
| qcrit_xnor2_1 | 0.404 | 0.435 | 0.445 | 1.353 | 1.146 |
| qcrit_inv_1 | 0.515 | 0.514 | 0.525 | 2.173 | 0.582 |
| qcrit_inv_2 | 0.425 | 0.445 | 0.445 | 0.848 | 0.578 |
| qcrit_inv_4 | 0.269 | 0.290 | 0.281 | 0.705 | 0.888 |
| qcrit_inv_8 | 0.167 | 0.181 | 0.184 | 0.909 | 0.646 |
| qcrit_nand2_1 | 0.512 | 0.511 | 0.498 | 1.135 | 1.155 |
| qcrit_nor2_1 | 0.448 | 0.456 | 0.465 | 1.303 | 0.817 |
| qcrit_buf_4 | 0.262 | 0.276 | 0.273 | 0.459 | 0.318 |

Plain view (signoff/wuqrit_plain.toml):

| Bench | error_pct tt | error_pct tt_1y | error_pct tt_10y | aging_shift_error_pct tt_1y | aging_shift_error_pct tt_10y |
|---|---|---|---|---|---|---|
| qcrit_plain_nor3_1 | 0.426 | 0.412 | 0.408 | 1.398 | 1.526 |
| qcrit_plain_nand4_2 | 0.423 | 0.443 | 0.442 | 0.558 | 0.589 |
| qcrit_plain_o22ai_1 | 0.473 | 0.488 | 0.486 | 1.471 | 0.446 |
| qcrit_plain_mux2i_2 | 0.439 | 0.450 | 0.436 | 0.696 | 1.416 |
| qcrit_plain_xnor2_1 | 0.452 | 0.448 | 0.451 | 0.974 | 0.879 |
| qcrit_plain_inv_1 | 0.554 | 0.552 | 0.558 | 1.281 | 0.962 |
| qcrit_plain_inv_2 | 0.458 | 0.465 | 0.478 | 0.885 | 0.298 |
| qcrit_plain_inv_4 | 0.299 | 0.294 | 0.298 | 0.939 | 0.479 |
| qcrit_plain_inv_8 | 0.169 | 0.176 | 0.197 | 0.455 | 0.482 |
| qcrit_plain_nand2_1 | 0.533 | 0.550 | 0.541 | 0.624 | 0.328 |
| qcrit_plain_nor2_1 | 0.494 | 0.490 | 0.488 | 1.299 | 0.962 |
| qcrit_plain_buf_4 | 0.284 | 0.286 | 0.283 | 0.926 | 0.476 |

The worst error_pct of any bench is 0.558% (qcrit_plain_inv_1 at tt_10y) and the worst
aging_shift_error_pct 2.173% (qcrit_inv_1 at tt_1y). As in the first release, the worst points lie at
35 and 75 fF, where linear interpolation cuts the chord of a curve that rises a little more slowly with
load. The three faults were caught on their rows as before (aging_sign at 203.66% on
qcrit_nor3_1_aging, pullup_length at 8.72% on qcrit_nor3_1_error).

## Time of one table against its floor

A table pays four model loads (the driver's truth table, the fan-out's threshold sweeps, the screening
and the grid), and for a fan-out with side inputs a fifth for its truth table. Its floor is one model load
plus the transients that it ran, each at the time that one strike transient of the same circuit takes
after the load. `python3 scripts/table_floor.py DRIVER VIEW CORNER` times one table on one worker, then a
deck that only loads the models and one that adds 100 strike transients (run floor-1, extracted view, tt,
one core that other runs shared).

| Table | Transients | Table | Model load | One transient | Floor | Table / floor |
|---|---|---|---|---|---|---|---|
| nor3_1 into inv_1 | 398 | 74.6 s | 7.65 s | 85.5 ms | 41.7 s | 1.79 |
| nand4_2 into inv_1 | 572 | 148.8 s | 8.28 s | 217.2 ms | 132.5 s | 1.12 |

The three extra model loads cost about 24 s, which is most of what a small cell's table spends above its
floor. A larger cell spends its time in transients, whose count is set by the 12 bisections and the
doublings from 1 fC.

Most of each model load was ngspice reading every section of the model library that `.lib` names. Since
run header-1 the header lists the includes of the corner's own process section instead, each with its
whole path (wuqrit/kit.py, model_section), which gives the same models: a deck of one resistor took 8.1 s
with the `.lib` line and 0.33 s with the section's includes, and signoff's bench headers, which already
list them, load in the same time. The nor3_1 tables at tt and tt_10y and the Liberty groups of inv_1,
nor3_1 and xnor2_1 (plain, tt_10y) came out the same to the last digit, and the unit tests took 45 s on
one core where they took 294 s.

## Time of the library and of CI

Run library-2 characterised the whole library (120 tables, 2196 searches) on 8 cores in 1743 s: 53 s for
the virtual environment, 5 s for the extraction of the twelve cells and 1685 s (28.1 minutes) for the
tables, against the plan's budget of 30 minutes. It wrote models/extracted/qcrit_tables.csv and
models/plain/qcrit_tables.csv back byte for byte, so a second full run reproduces every search of run
library-1. Run library-1, which ran the same tables as six commands, took 2321 s, because each command's
pool idled while its last tables ran. In library-2 the last tables were those of inv_8 and buf_4, which
the pool's first order (by input count) had put last; the pool now orders tables by their searches times
their devices.

On two cores (run library-3) the library took 6568 s: 48 s for the virtual environment, 4 s for the
extraction and 6516 s (108.6 minutes) for the tables, 3.9 times its time on 8 cores. It too wrote both
tables back byte for byte.

The parts of .ci/run, on 8 cores (run signoff-3) and on two cores (run ci-3):

| Part | 8 cores (signoff-3) | two cores (ci-3) |
|---|---|---|
| virtual environment and package install | 55 s | 46 s |
| unit tests (135 tests) | 178 s | 123 s (136 tests) |
| nor3_1 tables at tt and tt_10y rebuilt | 79 s | 74 s |
| signoff, extracted: 12 benches at 3 corners | 398 s | 1229 s |
| signoff, extracted: faults (3) | 153 s | 317 s |
| signoff, plain: 12 benches at 3 corners | 308 s | 1044 s |
| .ci/run in all | 1175 s | 2841 s (47 minutes) |

Both runs ended with SIGNOFF PASS in both configurations. On two cores .ci/run stays under the limit of
60 minutes, but the benches take 38 of its 47 minutes, and each bench screens every holding state at each
corner and again with the aging set to zero at the aged ones, so every cell or corner that the library
gains adds to them directly. The extra model loads measured in run floor-1 are the next saving.

With the internal benches, on commit d573274 (runs ci-4, on 8 cores, and ci-5, on two cores, each
`bash .ci/run` with an empty HOME on a clean clone; ci-5 ran beside the held-out searches of run heldout-1
on the other six cores):

| Part | 8 cores (ci-4) | two cores (ci-5) |
|---|---|---|
| virtual environment and package install | 38 s | 37 s |
| unit tests (189 tests) | 244 s | 225 s |
| nor3_1 tables at tt and tt_10y rebuilt | 66 s | 69 s |
| signoff, extracted: 13 benches at 3 corners | 328 s | 1101 s |
| signoff, extracted: faults (3) | 121 s | 184 s |
| signoff, plain: 13 benches at 3 corners | 284 s | 979 s |
| .ci/run in all | 1083 s | 2597 s (43 minutes) |

Both ended with SIGNOFF PASS in both configurations. On two cores the run is a minute over the plan's
42 minutes and within the limit of 60.

Run ci-8, on the last commit of this release with the model's fit, took 947 s on 8 cores (218 tests
and 2 listed misses in 206 s) and ended with SIGNOFF PASS in both configurations. Run make-2 ran `make`
on a clean clone in 1317 s on 8 cores: the library's 138 tables in 1231 s, the drivers at tt and tt_10y
in 52 s and the two model fits after them. It left `git status` empty, so it wrote every committed table,
drivers file and model back byte for byte.

With the shared model judged by the benches and the two qcrit_unseen benches, on commit e60d99c (runs
ci-12, on 8 cores, and ci-13, on two cores; ci-13 shared its two cores with the first Liberty run for
its first five minutes, and the other six cores carried a clean `make` and the Liberty runs):

| Part | 8 cores (ci-12) | two cores (ci-13) |
|---|---|---|
| virtual environment and package install | 35 s | 32 s |
| unit tests (235 tests and 2 listed misses) | 220 s | 213 s |
| nor3_1 tables at tt and tt_10y rebuilt | 49 s | 85 s |
| signoff, extracted: 14 benches at 3 corners | 333 s | 1474 s |
| signoff, extracted: faults (4) | 139 s | 417 s |
| signoff, plain: 14 benches at 3 corners | 296 s | 1078 s |
| .ci/run in all | 1074 s | 3301 s (55 minutes) |

Both ended with SIGNOFF PASS in both configurations. On two cores the run is 13 minutes over the plan's
42 and within the limit of 60. It is 704 s over ci-5: the two unseen benches, each with 60 points a
corner (two cells, 15 loads, two polarities), and the runs beside it both add to that, and this run does
not tell them apart.

With the Liberty of the extracted view and its checks, on commit b896c18 (run ci-14, `taskset -c 2-7
bash .ci/run` with an empty HOME on a clean clone, 20:19 to 20:52 UTC; its six cores also carried a
characterisation of the plain view's Liberty for its first 20 minutes, so its parts are slower than an
idle machine gives):

| Part | six cores (ci-14) |
|---|---|
| virtual environment and package install | 41 s |
| unit tests (254 tests and 2 listed misses) | 302 s |
| nor3_1 tables at tt and tt_10y rebuilt | 87 s |
| signoff, extracted: Liberty checks (liberty, reference, logic, arcs) | 741 s |
| signoff, extracted: 14 benches at 3 corners | 730 s |
| signoff, extracted: faults (6) | 252 s |
| signoff, plain: 14 benches at 3 corners | 516 s |
| .ci/run in all | 1933 s (32 minutes) |

It ended with SIGNOFF PASS in both configurations. A two-core run of the same commit (ci-15) was stopped
after 26 minutes, in its extracted configuration, to free its cores, so this commit has no two-core time;
the last is ci-13's 3301 s on commit e60d99c, before the Liberty checks, whose arcs check alone took 166 s
on 8 cores in run signoff-10.

### CI on two cores with both Liberty views

signoff checks run side by side where they can: each configuration's logic, arcs and benches overlap,
so their seconds in report.json add up to more than the configuration's wall time, which the table gives
from the time the report was written.

| Part | before: ci-20, commit 247336a | after: ci-22, commit 4aa737a |
|---|---|---|
| virtual environment and package install | 37 s | 61 s |
| unit tests | 362 s (276 tests, 2 listed misses) | 114 s (296 tests, 2 listed misses) |
| nor3_1 tables at tt and tt_10y rebuilt | 89 s | 48 s |
| signoff, extracted: logic, liberty, reference, arcs and 14 benches | 1695 s (logic 881 s, arcs 1692 s, benches 1694 s) | 961 s (logic 476 s, arcs 952 s, benches 960 s) |
| signoff, extracted: faults (6) | 784 s | 405 s |
| signoff, plain: logic, liberty, reference, arcs and 14 benches | 1529 s (logic 838 s, arcs 1527 s, benches 1525 s) | 905 s (logic 438 s, arcs 904 s, benches 900 s) |
| .ci/run in all | 4497 s (75 minutes) | 2495 s (41.6 minutes) |

Both runs ended with SIGNOFF PASS in both configurations. They ran on cores 0 and 1 and on cores 2 and 3
side by side for 17 minutes, and ci-20 also beside ci-21 and other runs for its first 28 minutes, so
neither ran on a quiet machine. Between them, two changes took out work that CI did twice:

- A bench's searches at t = 0 run once and the bench's other corners take them from fresh_searches/
  (see the README, Benches), where each aged corner searched every point again with its aging set to
  zero. Run signoff-17 ran the plain benches this way on six cores in 330 s, against 471 s on eight cores
  in run signoff-16.
- Every project deck lists the includes of its process section instead of naming the model library with
  `.lib`, which made ngspice read every section of it: about 8 s a process (run header-1). The unit tests,
  the rebuilt tables and the fault builds run project decks; the benches run signoff's header, which
  already lists the includes, and the logic and arcs checks are signoff's own.

Every figure and every point line (driver, node, fan-out, polarity, load, model and direct Qcrit, and
the shifts) that the 84 bench corners printed is the same in ci-22 as in ci-20, as is each configuration's
spec/values.csv.

On this machine's 8 cores the same two commits took 2351 s and 1432 s (runs ci-28 and ci-27, one after
the other, each with SIGINT at its default):

| Part | before: ci-28, commit 247336a | after: ci-27, commit 8457ef0 |
|---|---|---|
| virtual environment and package install | 78 s | 57 s |
| unit tests | 655 s (276 tests, 2 listed misses) | 104 s (300 tests, 2 listed misses) |
| nor3_1 tables at tt and tt_10y rebuilt | 126 s | 57 s |
| signoff, extracted: logic, liberty, reference, arcs and 14 benches | 621 s (logic 256 s, arcs 364 s, benches 619 s) | 461 s (logic 191 s, arcs 281 s, benches 459 s) |
| signoff, extracted: faults (6) | 312 s | 254 s |
| signoff, plain: logic, liberty, reference, arcs and 14 benches | 559 s (logic 228 s, arcs 298 s, benches 556 s) | 498 s (logic 230 s, arcs 326 s, benches 495 s) |
| .ci/run in all | 2351 s (39 minutes) | 1432 s (24 minutes) |

Both ended with SIGNOFF PASS in both configurations. Neither had the machine to itself: ci-27 shared it
with a bench run on two cores and with unit tests and short characterisation runs on two others, and
ci-28 with unit tests and short runs on two cores for its first five minutes. Two earlier runs of the same commits, ci-25 and ci-26, were started from the
background of a shell script, which leaves SIGINT ignored in every process below it, and both stopped in
the unit tests: test_interrupt_stops_the_pool_and_writes_nothing sends SIGINT and waited 30 s for a
command that could not take it. The test now starts its command with SIGINT at its default, as a
terminal's foreground job has it, and with SIGINT ignored the old test fails in 30.8 s where the new one
passes.

### CI with the repairs of the fit, the model and the Liberty

| Part | ci-31, commit cd18ad2, 8 cores, quiet | ci-33, commit dac7eb4, six cores | ci-29, commit cd18ad2, two cores |
|---|---|---|---|---|
| virtual environment and package install | 59 s | 83 s | 75 s |
| unit tests | 117 s (339 tests, 2 listed misses) | 140 s | 131 s |
| nor3_1 tables at tt and tt_10y rebuilt | 62 s | 59 s | 57 s |
| signoff, extracted: logic, liberty, reference, arcs and 14 benches | 451 s | 642 s | 1630 s |
| signoff, extracted: faults (6) | 286 s | 373 s | 1072 s |
| signoff, plain: logic, liberty, reference, arcs and 14 benches | 378 s | 587 s | 1484 s |
| .ci/run in all | 1353 s (23 minutes) | 1885 s (31 minutes) | 4449 s (74 minutes) |

Every run ended with SIGNOFF PASS in both configurations. ci-29 shared the machine with make-4 on the
other six cores and judged the larger set of new fan-out points (48 a corner), ci-33 shared it with ci-32
on the other two cores, and ci-31 had it to itself. No run of the final commit on two cores of a quiet
machine finished in this release: ci-30 (quiet, 48 points a corner) was stopped in its extracted
configuration after 34 minutes, and ci-32 ran beside ci-33.

The machine was slower than when ci-22 ran. One strike transient of nor3_1 into inv_1 (extracted, tt)
took 153.4 ms in run floor-3, against 109.3 ms in floor-2 and 85.5 ms in floor-1, and one bench (qcrit_inv_2
at tt, one core each, run bench-2) took 32.5 s with the code of commit 8457ef0 and 30.7 s with that of
commit dac7eb4, so the package's new structure costs no time and the machine accounts for the rest.

The budget on two cores, with the parts still to come at the plan's estimates:

| Part | Two cores | Basis |
|---|---|---|
| install and unit tests | 3 min | 175 s in ci-22 |
| nor3_1 tables rebuilt | 1 min | 48 s in ci-22 |
| signoff extracted: logic, liberty, reference, arcs, benches | 16 min | 961 s in ci-22 |
| signoff extracted: faults | 7 min | 405 s in ci-22 |
| signoff plain: logic, liberty, reference, arcs, benches | 15 min | 905 s in ci-22 |
| design loads, per-net report, SDF | 2 min | the plan's estimate; committed SPEF, OpenSTA runs in seconds |
| path replay and in-context strikes | 4 min | the plan's estimate; counts to be set from a two-core run |
| CI in all | 48 min | within the limit of 60 |

These lines are ci-22's, on the machine as it was then. Since then the unseen benches judge 12 more
points a corner in each view, and the machine's transients have grown 1.4 times slower (run floor-3);
no quiet two-core run of the final commit has finished to replace them.

### CI with the bundled designs and the per-net report

| Part | ci-36, commit 08e7249, two cores | ci-37, commit b023ca1, six cores | ci-38, commit eaedf7b, two cores, quiet | ci-39, commit 9406113, 8 cores, quiet |
|---|---|---|---|---|
| virtual environment and package install | 55 s | 63 s | 61 s | 61 s |
| unit tests | 115 s | 132 s | 137 s | 143 s |
| nor3_1 tables at tt and tt_10y rebuilt | 48 s | 56 s | 63 s | 59 s |
| signoff, extracted: logic, liberty, reference, arcs and 14 benches | 1360 s | 523 s | 1554 s | 418 s |
| signoff, extracted: faults | 878 s (6) | 292 s (7) | 317 s (7) | 157 s (7) |
| signoff, plain: logic, liberty, reference, arcs and 14 benches | 1402 s | 423 s | 1205 s | 329 s |
| .ci/run in all | 3862 s (64.4 minutes) | 1492 s (24.9 minutes) | 3340 s (55.7 minutes) | 1169 s (19.5 minutes) |

Every run ended with SIGNOFF PASS in both configurations. ci-36 ran the bundled designs' tests of issue
20 (mapping, flow, loads and SDF, 86 tests that took 11.4 s on two cores) and ci-37 the per-net report
and its fault (spef_capacitance) too. ci-36 shared the machine with short runs on two other cores until
11:46 (drivers-1, drivers-2, nets-1 and nets-2) and with ci-37 on the other six from 11:59, and ci-37
shared it with ci-36. ci-36 took 64.4 minutes, past the 60 that CI may take on two cores. Its fault
sxc_dropped, which plants a fault in the fit and is caught on the unseen bench, searched every point of
that bench again at three corners, about 500 s of the 878 s of faults, although the fault changes no
search. Since commit b023ca1 the benches keep every search in build/kept_searches, which `make signoff`
shares between signoff's run and its faults' runs, under a key taken over the bench's own modules. In
ci-37 the key still took in every module that the process had loaded, the fit among them (the command
line lists the fit's forms), so the fault's bench searched again. Commit 7ce16e6 takes the key over the
modules that bench.py imports, read from their sources, which leave the fit out. In ci-38, on two quiet
cores, sxc_dropped took every search of the unseen bench from there and ran in 12 s, the faults took
317 s, and CI ended in 55.7 minutes.

The budget on two cores, from ci-38's measured lines and the plan's estimate for the part still to come:

| Part | Two cores | Basis |
|---|---|---|
| install and unit tests | 3.3 min | 198 s in ci-38; the designs' 126 tests of mapping, flow, loads, SDF, report and layout took 18.8 s alone on two quiet cores (run designtests-1) |
| nor3_1 tables rebuilt | 1.1 min | 63 s in ci-38 |
| signoff extracted: logic, liberty, reference, arcs, benches | 25.9 min | 1554 s in ci-38 |
| signoff extracted: faults | 5.3 min | 317 s in ci-38, the SPEF fault included |
| signoff plain: logic, liberty, reference, arcs, benches | 20.1 min | 1205 s in ci-38 |
| path replay and in-context strikes | 4 min | the plan's estimate; counts to be set from a two-core run |
| CI in all | 59.7 min | within the limit of 60, with 0.3 minutes to spare once the path benches come |

The two path benches leave almost no room, so the counts of paths and struck nets in them must be set
from a two-core run, and the Liberty's side-state arcs, which add arcs to signoff's check, need room of
their own.

## Strength, output capacitance and critical area

`wuqrit drivers` solves every input vector of each cell at tt in one ngspice process per cell and view,
and writes models/VIEW/drivers.csv with a row for each state that holds the output at a level (run
drivers-1, 66 s on four cores). Run drivers-2 (54 s on 8 cores) wrote every output row again unchanged
and added the three internal nodes, one process per node; their figures are under Internal struck nodes.

| Figure | How it is measured |
|---|---|
| strength S | the restoring current into the output held at vdd/2, over the current of one um of the same network in inv_1 (1 um of pfet held high, 0.65 um of nfet held low) |
| Cout | dQ/dV of the output held at its rail, from the imaginary part of its admittance at 10 MHz, far below the cell's own frequencies |
| critical area | the n+ (held high) or p+ (held low) diffusion areas on the output and on every node that on devices join to it, each counted once, walking until the rails, from the extracted netlist |

The table gives the three figures for the worst state of each driver, the state of least Qcrit at tt and
+0 fF in the extracted view. S is the same in both views to every printed digit, because the extraction
adds capacitance only. It was made by `python3 scripts/results_tables.py drivers` from the files of run
drivers-1.

| Driver | Polarity | Worst state | S (um) | Cout extracted (fF) | Cout plain (fF) | Area (um^2) |
|---|---|---|---|---|---|---|---|
| nor3_1 | high | A=0 B=0 C=0 | 0.3369 | 4.2552 | 2.6425 | 0.34450 |
| nor3_1 | low | A=0 B=0 C=1 | 0.6500 | 2.8169 | 1.4783 | 0.26000 |
| nand4_2 | high | A=0 B=1 C=1 D=1 | 2.0000 | 6.9736 | 4.0487 | 0.17550 |
| nand4_2 | low | A=1 B=1 C=1 D=1 | 0.4323 | 8.6745 | 5.5429 | 1.08000 |
| o22ai_1 | high | A1=0 A2=1 B1=0 B2=0 | 0.5056 | 3.2743 | 2.3027 | 0.18524 |
| o22ai_1 | low | A1=0 A2=1 B1=0 B2=1 | 0.3935 | 3.1186 | 1.9564 | 0.46500 |
| mux2i_2 | high | A0=1 A1=0 S=1 | 1.0112 | 7.1634 | 4.2457 | 1.01725 |
| mux2i_2 | low | A0=0 A1=1 S=1 | 0.7871 | 6.4855 | 3.4778 | 1.56500 |
| xnor2_1 | high | A=0 B=0 | 0.5056 | 3.0986 | 1.9889 | 0.53950 |
| xnor2_1 | low | A=0 B=1 | 0.3935 | 2.7009 | 1.3783 | 0.33000 |
| inv_1 | high | A=0 | 1.0000 | 1.6755 | 1.2482 | 0.16900 |
| inv_1 | low | A=1 | 0.6500 | 1.7032 | 0.6395 | 0.26000 |
| inv_2 | high | A=0 | 2.0000 | 3.3692 | 2.0653 | 0.17550 |
| inv_2 | low | A=1 | 1.3000 | 2.3759 | 1.5035 | 0.27000 |
| inv_4 | high | A=0 | 4.0000 | 6.4055 | 4.0489 | 0.35100 |
| inv_4 | low | A=1 | 2.6000 | 4.8499 | 3.0070 | 0.54000 |
| inv_8 | high | A=0 | 8.0000 | 12.5528 | 7.9350 | 0.70200 |
| inv_8 | low | A=1 | 5.2000 | 9.8725 | 6.0140 | 1.08000 |
| nand2_1 | high | A=0 B=1 | 1.0000 | 2.5385 | 1.1547 | 0.16900 |
| nand2_1 | low | A=1 B=1 | 0.3935 | 2.5453 | 1.2970 | 0.27000 |
| nor2_1 | high | A=0 B=0 | 0.5056 | 2.7846 | 1.7959 | 0.17550 |
| nor2_1 | low | A=0 B=1 | 0.6500 | 2.1118 | 0.9647 | 0.26000 |
| buf_4 | high | A=1 | 4.0000 | 5.7317 | 3.5361 | 0.35100 |
| buf_4 | low | A=0 | 2.6000 | 4.6073 | 2.9270 | 0.54000 |

The plain netlists carry no junction areas, so the plain Cout holds only the devices' overlap and channel
capacitance, and both views take their critical areas from the extracted netlist.

Two of the expected figures were not met, and their tests stay in as listed misses:

- The nor3_1 pull-up measures 0.3369 um, just over a third of inv_1's 1 um, not under it. Each of the three
  velocity-saturated pfets of the stack sees about a third of the drain voltage, so the stack gives a
  little more than a third of the current of one device (tests/test_drivers.py,
  test_three_pull_ups_in_series).
- The capacitors and junctions on the nor3_1 output held high add up to 1.95 fF (0.83 fF of extracted
  capacitors and 1.11 fF of drain junctions at 1.8 V), against a Cout of 4.26 fF. The sum leaves out the
  gate overlap of the six devices on Y and the channel of the on pull-up stack, which a strike on the node
  must move too (test_output_capacitance_against_capacitors_and_junctions).

Cout is checked instead against a capacitor of 20 fF held through 10 kohm (within 0.5%), and, on nor3_1
held high, against the charge that a 10 mV swing draws over two ramps of 50 and 100 ps (within 10%; the
ramps cancel the pull-up's current only to first order, and they measured 2.72 fF against 2.64 fF in the
plain view).

## Aging beside the reference document

The table gives the relative change of Qcrit from tt to tt_10y at +0 fF in the extracted view, from the
tables of run library-1 (outputs) and run internal-2 (internal nodes), made by
`python3 scripts/results_tables.py aging extracted`. "left out" marks a model of models/left_out.csv.

| Driver | Node | Held high (pull-up, NBTI) | Held low (pull-down, PBTI) |
|---|---|---|---|---|
| nor3_1 | output | -5.6% | -3.5% |
| nand4_2 | output | -6.9% | -3.7% |
| o22ai_1 | output | -6.2% | -3.8% |
| mux2i_2 | output | -6.5% | -3.8% |
| mux2i_2 | int_S | -5.1% | left out |
| xnor2_1 | output | -7.6% | -3.8% |
| xnor2_1 | int_A_B | -5.7% | -2.9% |
| inv_1 | output | -7.1% | -3.5% |
| inv_2 | output | -7.5% | -3.5% |
| inv_4 | output | -7.6% | -3.5% |
| inv_8 | output | -7.7% | -3.5% |
| nand2_1 | output | -6.9% | -3.9% |
| nor2_1 | output | -6.4% | -3.5% |
| buf_4 | output | -7.5% | -3.2% |
| buf_4 | int_A | -5.1% | -2.6% |

*Impact of Bias Temperature Instability on Soft Error Susceptibility*, Section III.A, Tables I and II,
reports for its minimum-sized symmetric gates at a 1 V supply, over the same ten years and with the same
50 mV and 25 mV shifts:

| Gate of the document | Pull-up (NBTI) | Pull-down (PBTI) |
|---|---|---|
| 2-input NOR | -18.8% | -8.9% |
| 3-input NOR | -19.0% | -8.6% |
| 4-input NOR | -21.3% | -10.3% |
| 2-input NAND | -15.4% | -7.8% |
| 3-input NAND | -14.6% | -6.5% |
| 4-input NAND | -15.0% | -5.0% |

Both show the pull-up, which NBTI ages twice as much, losing about twice the share of the pull-down. The
losses here are two to three times smaller, because the same shifts are a smaller part of the gate
overdrive at 1.8 V than at 1 V, and because part of every Qcrit here is the charge of the node's own
capacitance, which aging leaves unchanged. That share is largest on the weak pull-up stack of nor3_1, so
it loses least, where the document's NOR, whose node is small, loses most. The study gates nothing.

## Internal struck nodes

Three cells of the library have an internal net that drives a gate, and each is found on every netlist
by its connections (tests/test_internal.py, both views): int_A, buf_4's first stage, on every gate of the
output stage; int_S, mux2i_2's inverted select; and int_A_B, xnor2_1's NAND node. The kit, the project's
extraction and signoff's extraction need not name them alike, and the benches find them on signoff's
netlist the same way.

A state is screened on an internal node where it holds the node at the polarity's level and the node's
flip reaches the output: buf_4 has one state of each polarity, mux2i_2 one (A0 = 1, A1 = 0, and S = 0
held high or S = 1 held low), and xnor2_1 two held high (A != B) and one held low (A = B = 1). mux2i_2
with A0 = A1 = 1, S = 0 is held high but left out, because forcing !S low leaves Y between the rail margins,
driven by neither network (design review, W2).

### Qcrit

Qcrit in fC into inv_1 A, tt / tt_1y / tt_10y, from the tables of run internal-2, made by
`python3 scripts/results_tables.py qcrit VIEW`. The polarity is the level at which the node is held;
"left out" marks a model of models/left_out.csv (below).

Extracted view:

| Driver | Node | Polarity | Worst state | +0 fF | +5 fF | +20 fF | +100 fF |
|---|---|---|---|---|---|---|---|---|
| mux2i_2 | int_S | high | A0=1 A1=0 S=0 | 47.04 / 45.40 / 44.63 | 49.04 / 47.38 / 46.61 | 55.43 / 53.85 / 53.11 | 407.72 / 466.78 / 500.28 |
| mux2i_2 | int_S | low | A0=1 A1=0 S=1 | 88.77 / left out / left out | 90.82 / left out / left out | 95.93 / left out / left out | 168.02 / left out / left out |
| xnor2_1 | int_A_B | high | A=1 B=0 | 41.71 / 40.09 / 39.34 | 44.53 / 42.83 / 42.04 | 49.86 / 48.02 / 47.15 | 119.70 / 120.73 / 121.23 |
| xnor2_1 | int_A_B | low | A=1 B=1 | 53.39 / 52.32 / 51.83 | 56.19 / 55.07 / 54.56 | 61.46 / 60.27 / 59.71 | 100.43 / 99.91 / 99.73 |
| buf_4 | int_A | high | A=0 | 48.25 / 46.58 / 45.81 | 49.58 / 47.97 / 47.23 | 52.69 / 51.06 / 50.29 | 61.89 / 60.00 / 59.12 |
| buf_4 | int_A | low | A=1 | 90.27 / 88.66 / 87.93 | 92.04 / 90.51 / 89.79 | 95.84 / 94.30 / 93.59 | 107.05 / 105.35 / 104.55 |

Plain view:

| Driver | Node | Polarity | Worst state | +0 fF | +5 fF | +20 fF | +100 fF |
|---|---|---|---|---|---|---|---|---|
| mux2i_2 | int_S | high | A0=1 A1=0 S=0 | 42.72 / left out / left out | 44.76 / left out / left out | 50.90 / left out / left out | 400.53 / left out / left out |
| mux2i_2 | int_S | low | A0=1 A1=0 S=1 | 84.63 / left out / left out | 86.84 / left out / left out | 91.85 / left out / left out | 170.55 / left out / left out |
| xnor2_1 | int_A_B | high | A=1 B=0 | 38.07 / 36.42 / 35.64 | 40.89 / 39.14 / 38.32 | 45.86 / 43.98 / 43.10 | 128.23 / 130.23 / 131.27 |
| xnor2_1 | int_A_B | low | A=1 B=1 | 50.06 / left out / left out | 52.75 / left out / left out | 57.46 / left out / left out | 111.37 / left out / left out |
| buf_4 | int_A | high | A=0 | 45.00 / 43.27 / 42.47 | 46.32 / 44.68 / 43.92 | 49.39 / 47.72 / 46.94 | 58.11 / 56.20 / 55.31 |
| buf_4 | int_A | low | A=1 | 86.93 / 85.24 / 84.48 | 88.76 / 87.18 / 86.46 | 92.52 / 90.95 / 90.20 | 103.12 / 101.37 / 100.54 |

At tt and +0 fF in the extracted view, buf_4's first stage needs 48.25 fC where its output needs
304.66 fC (held low, run library-1), and mux2i_2's !S and xnor2_1's NAND node need 47.04 and 41.71 fC
against 94.18 and 48.29 fC at the outputs. Held high, a node's Qcrit climbs steeply with the load on the
output above 20 fF: the output stage must swing the load while the node is flipped, so the node must
stay flipped longer. mux2i_2 int_S reaches 407.7 fC at 100 fF.

### The internal grid

On the output's grid of seven loads (run internal-1), mux2i_2 int_S held high gave 55.4, 90.6 and
407.7 fC at 20, 50 and 100 fF. Direct searches at the bench's held-out loads (run probe-1) gave 64.5 fC
at 35 fF and 183.8 fC at 75 fF, where that grid interpolates 73.0 and 249.1 fC, 13% and 35% over; xnor2_1
int_A_B held high gave 81.5 fC at 75 fF against 89.8 fC interpolated, 10% over. An internal node's grid
is therefore 0, 2, 5, 10, 20, 30, 40, 50, 60, 70, 80, 90 and 100 fF, and its bench adds 95 fF, in the
last interval. The probe showed the need, so the held-out loads of 35 and 75 fF informed the decision to
refine, though the new grid points were set 10 fF apart, not from the probe's values (design review,
W1). The 18 internal tables took 256 s (extracted) and 247 s (plain), run side by side with four workers
each (run internal-2).

### Benches

qcrit_internal and qcrit_plain_internal judge the three nodes at 1, 7, 35, 75 and 95 fF, from signoff's
spec/values.csv of run signoff-5. The bounds are the specification's: 5% for error_pct and 20% for
aging_shift_error_pct.

| Bench | error_pct tt | error_pct tt_1y | error_pct tt_10y | aging_shift_error_pct tt_1y | aging_shift_error_pct tt_10y |
|---|---|---|---|---|---|---|
| qcrit_internal | 2.236 | 2.229 | 2.159 | 7.578 | 10.589 |
| qcrit_plain_internal | 1.926 | 0.869 | 0.927 | 5.181 | 5.950 |

The worst error_pct lies at mux2i_2 int_S held high at 35 fF in both views (2.24% extracted and 1.93%
plain, at tt), where the node's Qcrit bends most between grid points. The worst aging_shift_error_pct,
10.59%, lies at the same point at tt_10y in the extracted view, with the plain view's mux2i_2 left out
there (below). Both configurations ended with SIGNOFF PASS in run signoff-5, which took 793 s for both,
with `make rebuilt`, on 8 cores.

### Models left out

Run signoff-4, before any model was left out, failed on aging_shift_error_pct alone: 74.88% at tt_10y
(extracted) and 66.61% (plain), while every error_pct stood at 2.24% or less. Run breakdown-1 ran the two
benches again at the aged corners on signoff-4's netlists, reproduced its figures to every printed
digit, and printed every point. Each point over the bound lies where aging moves the node's Qcrit by less
than 0.5 fC, because two effects of aging cancel there: the node's own restoring network weakens, which
lowers its Qcrit, and the output stage slows, which raises it, more so the larger the load. Near that
crossing the figure divides by a direct shift of 0.016 to 0.484 fC, at most 0.8% of the Qcrit and in the
extracted view about the 0.016 fC resolution of one search, while the Qcrit itself is met within 1.7% at
those points.

| View | Node | Polarity | Corner | aging_shift_error_pct | At | Direct shift |
|---|---|---|---|---|---|---|---|
| extracted | mux2i_2 int_S | low | tt_1y | 50.08% | 75 fF | -0.016 of 127.711 fC |
| extracted | mux2i_2 int_S | low | tt_10y | 74.88% | 75 fF | +0.031 of 127.758 fC |
| plain | mux2i_2 int_S | high | tt_1y | 44.80% | 35 fF | -0.375 of 60.355 fC |
| plain | mux2i_2 int_S | high | tt_10y | 42.74% | 35 fF | -0.484 of 60.246 fC |
| plain | mux2i_2 int_S | low | tt_1y | 22.24% | 75 fF | +0.070 of 128.047 fC |
| plain | mux2i_2 int_S | low | tt_10y | 23.56% | 75 fF | +0.133 of 128.109 fC |
| plain | xnor2_1 int_A_B | low | tt_1y | 24.96% | 95 fF | -0.062 of 104.633 fC |
| plain | xnor2_1 int_A_B | low | tt_10y | 66.61% | 95 fF | -0.047 of 104.648 fC |

These eight models (node, polarity and aged corner) are left out of the committed tables and listed in
models/left_out.csv and in signoff/pending, each with its measured error. A merge does not write their
rows, and the benches judge every other point (the bench's log names each point that it leaves out).
Each stays out until a model meets the bound there; a finer grid or a smoother interpolation would narrow
the plain view's miss at 35 fF, where the table's shift is 0.17 to 0.21 fC off, but no interpolation of
tables whose searches resolve 0.016 fC can meet 20% of a 0.03 fC shift.

### Strength, capacitance and area

From models/VIEW/drivers.csv of run drivers-2, for the worst state of each node at tt and +0 fF (made by
`python3 scripts/results_tables.py drivers`). Each node is driven by a stage of inv_1's devices, so its
strength is 1 um held high and 0.65 um held low, except the NAND node held low through its two nfets in
series (0.3935 um). The areas are the one diffusion of the collecting type on the node: X9's source
(0.169 um^2) and X8's source (0.26 um^2) on buf_4's first stage, for example, and tests/test_drivers.py
holds buf_4 and mux2i_2 to those sums of the extracted netlist. buf_4 int_A's capacitance of 8.92 fF is
mostly the gates of the output stage's eight devices, and test_capacitance_against_the_charge_of_a_swing
prints 9.26 fF for the charge of a 10 mV swing on it, within the test's 10%.

| Driver | Node | Polarity | Worst state | S (um) | Cout extracted (fF) | Cout plain (fF) | Area (um^2) |
|---|---|---|---|---|---|---|---|---|
| mux2i_2 | int_S | high | A0=1 A1=0 S=0 | 1.0000 | 5.4623 | 4.4166 | 0.16900 |
| mux2i_2 | int_S | low | A0=1 A1=0 S=1 | 0.6500 | 5.8432 | 4.5910 | 0.26000 |
| xnor2_1 | int_A_B | high | A=1 B=0 | 1.0000 | 4.7409 | 3.1817 | 0.16900 |
| xnor2_1 | int_A_B | low | A=1 B=1 | 0.3935 | 4.8231 | 3.4392 | 0.27000 |
| buf_4 | int_A | high | A=0 | 1.0000 | 8.9152 | 7.1989 | 0.16900 |
| buf_4 | int_A | low | A=1 | 0.6500 | 10.0065 | 8.5345 | 0.26000 |

## The document's fitting recipe

*Impact of Bias Temperature Instability on Soft Error Susceptibility*, Section V, fits equations (14) and
(15) on pairs of inverters: Qmin0 from a minimum inverter into a minimum inverter, a0 from a 3X inverter
into a minimum one, b0 from a minimum inverter into a 3X one, and k1 and k2 from the first two pairs at
one year. Here S is the measured strength of the worst state (models/VIEW/drivers.csv), C is the driver's
Cout plus the external load, added in one place (wuqrit/model.py), the external load is the table's load
plus the fan-out pin's capacitance (models/VIEW/pins.csv), and each polarity has its own coefficients. The kit has no 3X inverter, so inv_4 stands in for the 3X driver (inv_2, its other
neighbour, is a driver cell that the model fit holds out), and an external load of 5 fF on inv_1 stands
in for the 3X fan-out. The tables are those of runs library-1 and internal-2 (outputs only), and
`python3 scripts/recipe_study.py coefficients`, `cells` and `corners` made the tables below (run
recipe-2; run recipe-1, before the pin's capacitance was in C, gave the same coefficients but Cmin and a
worst of 32.2%). tests/test_recipe_study.py holds the recipe to the five points it is built on, exactly, and
tests/test_model.py holds the evaluation to a hand calculation. The study gates nothing.

| View | 3X stand-in | Polarity | Qmin0 (fC) | a0 (fC/um) | b0 (fC/fF) | k1 | k2 | Smin (um) | Cmin (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| plain | inv_4 | high | 34.574 | 30.161 | 1.5141 | 0.0517 | 0.0573 | 1.0000 | 2.8437 |
| plain | inv_4 | low | 74.445 | 108.383 | 1.2094 | 0.0250 | 0.0243 | 0.6500 | 2.5571 |
| extracted | inv_4 | high | 36.230 | 29.614 | 1.5141 | 0.0481 | 0.0579 | 1.0000 | 3.5900 |
| extracted | inv_4 | low | 75.648 | 108.392 | 1.2375 | 0.0242 | 0.0245 | 0.6500 | 3.9399 |

Worst and median error of each cell over all its points: three corners, the fan-out pins inv_1 A (every
cell) and nor3_1 A and nand4_2 A (inv_1, inv_4, nor3_1 and nand4_2), and the seven loads. inv_1 and
inv_4 lend their own points to the recipe, and the rest are cells it never reads.

| Driver | plain inv_4 worst / median | extracted inv_4 worst / median |
|---|---|---|
| nor3_1 | 33.3% / 3.7% | 34.3% / 3.5% |
| nand4_2 | 15.7% / 4.1% | 17.8% / 4.5% |
| o22ai_1 | 26.6% / 4.2% | 27.2% / 4.5% |
| mux2i_2 | 18.2% / 2.7% | 18.8% / 3.0% |
| xnor2_1 | 25.8% / 4.5% | 26.4% / 4.0% |
| inv_1 | 19.8% / 0.7% | 20.0% / 0.7% |
| inv_2 | 10.0% / 0.2% | 10.6% / 0.6% |
| inv_4 | 5.0% / 0.3% | 5.0% / 0.4% |
| inv_8 | 0.5% / 0.1% | 1.1% / 0.1% |
| nand2_1 | 18.0% / 2.0% | 19.1% / 2.4% |
| nor2_1 | 26.3% / 2.6% | 27.1% / 3.0% |
| buf_4 | 4.4% / 2.6% | 4.9% / 2.7% |

| View | 3X stand-in | Corner | Points | Worst | Median | Worst error / allowance |
|---|---|---|---|---|---|---|---|
| plain | inv_4 | tt | 280 | 33.3% | 1.8% | 6.66 |
| plain | inv_4 | tt_1y | 280 | 31.5% | 1.4% | 6.30 |
| plain | inv_4 | tt_10y | 280 | 30.6% | 1.7% | 6.13 |
| extracted | inv_4 | tt | 280 | 34.3% | 2.1% | 6.87 |
| extracted | inv_4 | tt_1y | 280 | 32.6% | 1.2% | 6.52 |
| extracted | inv_4 | tt_10y | 280 | 31.8% | 1.5% | 6.36 |

The recipe's one b0, from the first 5 fF, misses the load's effect at 100 fF on every driver weaker than
inv_4: nor3_1, the weakest pull-up, is 34% off at worst, and inv_1 itself 20.0%. The median, about
2%, is near the reference document's own average of under 4%, but its worst of 7.1% is far from the 34%
here, and the worst point misses by 6.9 times its allowance of max(5%, 0.3 fC).

## The shared model

`wuqrit fit` fits one model per view to every point of the output tables that the held-out list does not
hold out, each polarity on its own, by a linear program that minimises the largest error over each
point's allowance, max(5%, 0.3 fC). S, Cout, the series depth and the strength's aging kappa of each
driver are those of its weakest state in models/VIEW/drivers.csv. C is Cout plus the external load, and
the external load is every capacitance outside the driver: the table's load and the fan-out pin's own
capacitance, from models/VIEW/pins.csv. They are added in one place (wuqrit/model.py, qcrit), and the
threshold is the fan-out's own. That same function gives the fit's residuals and is the one that the
benches and the per-net flow call; tests/test_model.py holds it to a written model read back from its
file, to the last bit, and to a held-out point computed from the coefficients term by term.

The held-out list, models/held_out.csv (written by `python3 scripts/held_out_list.py`), holds 70 points:
loads of 1, 7, 35 and 75 fF into inv_1 A for every driver, every grid point of two whole driver cells,
inv_2 and nor2_1, and their points into nand2_1 pin B, a fan-out pin outside the fit's. tests/test_held_out.py
asserts that the fit's data and the list are disjoint in both views and that the fit refuses data that
overlap it. The points at held-out loads were searched directly in run heldout-1 (839 s extracted, 767 s
plain, side by side on six cores), into models/VIEW/held_out_tables.csv, which no fit reads.
`wuqrit held-out` (make held-out) was written after that run: it issues the same two `wuqrit tables`
commands per view, grouped from the list (tests/test_cli.py), and has not been run in full.

### The fan-out pin's capacitance

Until run forms-3 the model's C held the driver's Cout and the table's load but not the fan-out pin's
own capacitance. inv_1 into nand4_2 A has 2.83 fC more Qcrit at +0 fF than into inv_1 A (extracted, tt,
held high, tables of run library-1) though its threshold margin is smaller, and the fit took that up in
the threshold margin's term with the wrong sign. `wuqrit drivers` now measures every input pin of every
cell at each rail and every state of the other inputs, as Cout is measured (dQ/dV from the admittance at
10 MHz), into models/VIEW/pins.csv (run drivers-5, which wrote drivers.csv back byte for byte).
tests/test_pins.py holds inv_1 A to a second simulation, the mean current of a slow 10 mV ramp off each
rail: 1.9145 against 1.9133 fF held high and 2.2367 against 2.2360 fF held low (extracted).

| Fan-out pin (extracted, run drivers-5) | held high | held low |
|---|---|---|
| inv_1 A | 1.915 fF | 2.237 fF |
| nor3_1 A, B = C = 0 | 2.042 fF | 2.372 fF |
| nand4_2 A, B = C = D = 1 | 3.726 fF | 4.370 fF |
| nand2_1 B, A = 1 (held out) | 1.952 fF | 2.235 fF |

### Forms tried

Each form tried, from the document's own to the forms after the architecture's three extensions, with
its error on the fit's points and on every held-out point, from run forms-4, with the fan-out pin's
capacitance in C. A shift is the change of Qcrit from tt to an aged corner at the same point, and its
error is in percent of the tables' shift, as the benches' aging_shift_error_pct. The unseen cells are
inv_2 and nor2_1, which the qcrit_unseen benches judge.

| View | Form | Coefficients | Fit worst | Fit median | Fit worst shift | Held-out worst | Held-out median | Held-out worst shift | Unseen cells worst | Unseen cells worst shift |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| plain | document | 10 | 7.69% | 2.49% | 166.4% | 7.76% | 2.41% | 75.6% | 7.15% | 61.2% |
| plain | s_x_c | 14 | 6.66% | 2.03% | 396.1% | 6.64% | 2.00% | 125.8% | 5.76% | 62.8% |
| plain | margin | 16 | 6.64% | 1.84% | 387.3% | 6.51% | 1.81% | 120.8% | 5.74% | 61.1% |
| plain | depth | 32 | 5.62% | 1.91% | 89.2% | 5.61% | 1.85% | 89.0% | 4.97% | 26.7% |
| plain | depth_load | 36 | 5.19% | 1.65% | 135.4% | 5.14% | 1.52% | 92.6% | 5.04% | 73.7% |
| plain | load_aging | 34 | 5.54% | 1.81% | 211.8% | 5.50% | 1.78% | 125.5% | 4.64% | 123.9% |
| plain | curvature | 34 | 3.99% | 1.50% | 86.1% | 4.00% | 1.45% | 86.0% | 3.70% | 25.9% |
| plain | aged_strength | 22 | 4.04% | 1.53% | 85.0% | 4.00% | 1.50% | 20.2% | 3.85% | 13.3% |
| plain | aged_strength_depth | 26 | 4.02% | 1.45% | 160.8% | 4.00% | 1.48% | 30.5% | 3.83% | 18.0% |
| plain | aged_strength_shifts | 26 | 5.85% | 2.42% | 23.4% | 5.84% | 1.82% | 22.7% | 5.77% | 21.7% |
| plain | measured_aging | 18 | 3.99% | 1.59% | 112.3% | 4.10% | 1.62% | 42.0% | 4.10% | 34.1% |
| plain | measured_shifts | 30 | 4.08% | 1.67% | 16.3% | 4.19% | 1.68% | 15.6% | 3.60% | 14.8% |
| extracted | document | 10 | 7.43% | 2.38% | 219.3% | 8.04% | 2.45% | 109.3% | 8.04% | 52.0% |
| extracted | s_x_c | 14 | 6.57% | 1.94% | 375.4% | 6.56% | 1.86% | 132.8% | 6.50% | 56.5% |
| extracted | margin | 16 | 6.56% | 1.87% | 370.6% | 6.54% | 1.82% | 132.8% | 6.49% | 56.5% |
| extracted | depth | 32 | 5.11% | 2.05% | 83.9% | 5.36% | 1.79% | 83.8% | 5.36% | 26.7% |
| extracted | depth_load | 36 | 4.68% | 1.81% | 139.5% | 4.82% | 1.63% | 120.9% | 4.82% | 26.6% |
| extracted | load_aging | 34 | 5.11% | 1.96% | 207.0% | 5.34% | 1.83% | 131.6% | 5.34% | 60.7% |
| extracted | curvature | 34 | 3.63% | 1.53% | 188.2% | 3.72% | 1.47% | 106.8% | 3.57% | 29.4% |
| extracted | aged_strength | 22 | 3.70% | 1.67% | 76.1% | 3.65% | 1.62% | 19.8% | 3.65% | 13.5% |
| extracted | aged_strength_depth | 26 | 3.68% | 1.56% | 62.8% | 3.63% | 1.53% | 32.3% | 3.63% | 19.1% |
| extracted | aged_strength_shifts | 26 | 6.13% | 2.53% | 24.5% | 6.31% | 1.58% | 24.7% | 3.78% | 18.7% |
| extracted | measured_aging | 18 | 3.98% | 1.83% | 113.8% | 3.97% | 1.83% | 43.4% | 3.87% | 35.3% |
| extracted | measured_shifts | 30 | 3.91% | 1.75% | 15.6% | 4.33% | 1.69% | 17.0% | 3.85% | 17.0% |

- **document, s_x_c, margin, depth**: the document's form, then the architecture's three extensions in
  its order. Each lowers the worst error on held-out points, from 7.8% to 8.0% to 5.4% to 5.6%, and none
  meets 5% there.
- **depth_load, load_aging, curvature**: tried after them, as the held-out error needed. The load's
  effect bends: inv_1 held high, extracted, gains 1.53 fC/fF over the first 2 fF and 1.15 fC/fF from 50
  to 100 fF in the tables of run library-1. Curvature, a term in (C - Cmin)^2, takes the worst error
  to 3.7% to 4.0%, but its shifts miss by up to 107%.
- **aged_strength, aged_strength_depth, aged_strength_shifts**: the document ages the coefficients of
  its strength terms, which gives shifts 76% to 133% off the tables' on held-out points (document,
  s_x_c and margin). Here
  the strength itself ages, as S (1 - kappa t^(1/6)), before it enters every term, with kappa searched
  over 0 to 0.2 in steps of 0.005 around the linear program, once for all depths or depth by depth; the
  last form also holds each aged point's shift to 20% of itself in the linear program. A fitted kappa
  trades off against its strength slope wherever one cell stands alone at its series depth (design
  review, X4).
- **measured_aging**: each driver's kappa is measured, not fitted. `wuqrit drivers` solves every state
  at tt_10y too, and aging_kappa in models/VIEW/drivers.csv is (1 - I(10 years) / I(0)) / 10^(1/6) of the
  restoring current at half supply: 0.0566 for one pfet held high and 0.0606 and 0.0621 for two and three
  in series, 0.0235 for one nfet held low and 0.0276 and 0.0304 for two and four (run drivers-4).
  tests/test_drivers.py holds inv_1's kappa from tt_10y to the one from a second simulation at tt_1y
  (0.05657 and 0.05660), so the strength follows the t^(1/6) law. It adds the load's charge across the
  change of the fan-out's threshold, a term in (C - Cmin) times the change of the threshold margin. Its
  points come within 4.1%, but only the points are fitted, and a shift is a small part of a point's 5%:
  its shifts miss by up to 43%.
- **measured_shifts**, the shipped form: measured_aging with a constant, its aging and a strength slope
  for each series depth, and the aging of the load slope, fitted with each aged point's shift held to
  20% of itself on the same scale as each point to its allowance. Its worst error over allowance on the
  fit's points is 0.782 (extracted) and 0.816 (plain), so it meets both bounds there with a margin, and
  on held-out points it is 4.33% (extracted) and 4.19% (plain) at worst with shifts within 17.0% and
  15.6%. Without the pin's capacitance the same form was 4.61% and 4.53% at worst, with shifts of 17.5%
  and 17.6%, in a probe outside the project (not committed).

Before the pin's capacitance, in run forms-3, measured_aging was the candidate, at 4.47% (extracted) and
4.57% (plain) on held-out points with shifts of 21.7% and 22.8%, over the 20% bound on inv_8, nand4_2
(plain) and nor2_1; it did not ship.

Each driver's worst error and worst shift error at its held-out loads under the shipped form, made by
`python3 scripts/model_forms.py cells` (run forms-4; inv_2 and nor2_1 here at their loads between grid
points only). No fitted cell misses a bound, so none takes a form of its own.

| Driver | plain worst | plain worst shift | extracted worst | extracted worst shift | Misses a bound in |
|---|---|---|---|---|---|---|
| nor3_1 | 4.19% | 14.4% | 4.33% | 14.9% | - |
| nand4_2 | 2.78% | 6.6% | 3.18% | 7.2% | - |
| o22ai_1 | 2.92% | 14.0% | 3.05% | 15.7% | - |
| mux2i_2 | 3.70% | 8.6% | 3.92% | 4.5% | - |
| xnor2_1 | 3.99% | 15.5% | 3.54% | 10.5% | - |
| inv_1 | 3.28% | 15.6% | 2.36% | 14.5% | - |
| inv_2 | 3.51% | 8.2% | 3.20% | 4.7% | - |
| inv_4 | 3.20% | 6.4% | 3.10% | 7.2% | - |
| inv_8 | 2.36% | 12.5% | 2.59% | 12.8% | - |
| nand2_1 | 2.14% | 15.6% | 3.06% | 14.6% | - |
| nor2_1 | 2.78% | 14.0% | 3.21% | 17.0% | - |
| buf_4 | 4.12% | 6.5% | 3.87% | 6.6% | - |

### Benches of the shared model

The benches judge what ships: the shared model on every output, against direct searches on signoff's own
netlist at the held-out loads, with each point's own fan-out threshold and the fan-out pin's capacitance
at the side state that the search struck into. The tables give the worst figure over both polarities at
each corner, in percent, made by `python3 scripts/results_tables.py benches VALUES.csv` from signoff's
spec/values.csv. qcrit_internal and qcrit_plain_internal judge the internal nodes' tables, as before, and
qcrit_unseen and qcrit_plain_unseen judge the shared model alone on every point of the held-out cells
inv_2 and nor2_1: their seven grid loads and four loads between them into inv_1 A, and four loads into
nand2_1 B. The bounds are 5% for error_pct and 20% for aging_shift_error_pct.

Extracted view (signoff/wuqrit.toml, run signoff-6):

| Bench | error_pct tt | error_pct tt_1y | error_pct tt_10y | aging_shift_error_pct tt_1y | aging_shift_error_pct tt_10y |
|---|---|---|---|---|---|---|
| qcrit_nor3_1 | 4.166 | 4.272 | 4.335 | 14.939 | 14.771 |
| qcrit_nand4_2 | 3.095 | 3.142 | 3.175 | 6.386 | 6.628 |
| qcrit_o22ai_1 | 2.944 | 3.004 | 3.047 | 15.645 | 15.665 |
| qcrit_mux2i_2 | 3.494 | 3.788 | 3.924 | 4.322 | 4.682 |
| qcrit_xnor2_1 | 3.542 | 3.468 | 3.413 | 10.461 | 10.739 |
| qcrit_inv_1 | 2.364 | 2.217 | 2.271 | 14.290 | 14.639 |
| qcrit_inv_2 | 3.120 | 3.183 | 3.200 | 4.735 | 4.460 |
| qcrit_inv_4 | 2.680 | 2.967 | 3.098 | 7.076 | 6.886 |
| qcrit_inv_8 | 2.473 | 2.542 | 2.585 | 12.748 | 12.529 |
| qcrit_nand2_1 | 2.427 | 2.849 | 3.062 | 14.226 | 14.808 |
| qcrit_nor2_1 | 2.829 | 2.921 | 2.964 | 15.170 | 15.661 |
| qcrit_buf_4 | 3.453 | 3.745 | 3.873 | 6.496 | 6.135 |
| qcrit_internal | 2.236 | 2.229 | 2.159 | 7.578 | 10.589 |
| qcrit_unseen | 3.853 | 3.336 | 3.211 | 16.611 | 16.983 |

Plain view (signoff/wuqrit_plain.toml, run signoff-7):

| Bench | error_pct tt | error_pct tt_1y | error_pct tt_10y | aging_shift_error_pct tt_1y | aging_shift_error_pct tt_10y |
|---|---|---|---|---|---|---|
| qcrit_plain_nor3_1 | 4.042 | 4.137 | 4.195 | 14.306 | 14.427 |
| qcrit_plain_nand4_2 | 2.778 | 2.775 | 2.767 | 6.548 | 6.272 |
| qcrit_plain_o22ai_1 | 2.737 | 2.818 | 2.922 | 13.040 | 14.340 |
| qcrit_plain_mux2i_2 | 3.704 | 3.526 | 3.450 | 8.390 | 8.599 |
| qcrit_plain_xnor2_1 | 3.984 | 3.995 | 3.995 | 15.282 | 15.850 |
| qcrit_plain_inv_1 | 2.368 | 2.931 | 3.278 | 15.731 | 15.791 |
| qcrit_plain_inv_2 | 3.478 | 3.497 | 3.511 | 8.149 | 7.968 |
| qcrit_plain_inv_4 | 2.803 | 3.074 | 3.204 | 6.279 | 6.236 |
| qcrit_plain_inv_8 | 2.223 | 2.315 | 2.358 | 12.340 | 12.479 |
| qcrit_plain_nand2_1 | 2.139 | 1.907 | 1.770 | 15.087 | 15.806 |
| qcrit_plain_nor2_1 | 2.385 | 2.570 | 2.658 | 14.189 | 14.352 |
| qcrit_plain_buf_4 | 3.939 | 4.001 | 4.124 | 6.526 | 6.317 |
| qcrit_plain_internal | 1.926 | 0.869 | 0.927 | 5.181 | 5.950 |
| qcrit_plain_unseen | 3.565 | 3.589 | 3.598 | 14.389 | 15.286 |

Every bench met both bounds at every corner in both views. On signoff's own netlists the shared model's
worst error is 4.34% (qcrit_nor3_1 at tt_10y, extracted) and 4.20% (qcrit_plain_nor3_1 at tt_10y, plain),
3.85% and 3.60% on the unseen cells, and its worst shift error 16.98% (qcrit_unseen at tt_10y) and 15.85%
(qcrit_plain_xnor2_1 at tt_10y). Against the reference document's model, which reached 7.1% worst and
under 4% on average against its own simulator: this model is under 5% at worst in both views, on the
fitted cells and on the unseen ones, and not under 3%, which 10 of the 13 model benches of the extracted
view and 8 of the 13 of the plain view exceed at some corner. Its median on the held-out points is 1.69%
(extracted) and 1.68% (plain), run forms-4, under 3%.

A two-stage fit (`python3 scripts/two_stage_study.py`, run forms-5, with the pin's capacitance) fits the
fresh terms to the tt points alone, with one strength slope for every depth, then chooses each depth's
kappa by the shifts of its own cells. Each driver's worst error and worst shift error at its held-out
loads:

| Driver | plain worst | plain worst shift | extracted worst | extracted worst shift |
|---|---|---|---|---|---|
| nor3_1 | 3.49% | 18.4% | 3.92% | 11.5% |
| nand4_2 | 4.46% | 12.1% | 2.96% | 11.5% |
| o22ai_1 | 2.89% | 15.8% | 3.17% | 17.3% |
| mux2i_2 | 4.60% | 12.5% | 4.89% | 14.5% |
| xnor2_1 | 3.93% | 16.7% | 3.13% | 18.8% |
| inv_1 | 3.48% | 17.6% | 2.58% | 11.0% |
| inv_2 | 3.42% | 13.7% | 3.15% | 7.1% |
| inv_4 | 3.68% | 11.5% | 3.31% | 10.8% |
| inv_8 | 4.62% | 10.2% | 4.14% | 16.6% |
| nand2_1 | 2.63% | 17.3% | 2.34% | 17.8% |
| nor2_1 | 1.99% | 9.9% | 3.02% | 9.1% |
| buf_4 | 2.57% | 12.0% | 2.84% | 10.7% |

It does no better than the shipped form on the errors, which reach 4.9% on mux2i_2 (extracted), and its
shifts reach 18.8%. A probe that chose kappa by the worse of the two bounds instead of the error alone
(run probe-2, before the pin's capacitance) left the high polarity's shifts 41% to 56% off.

### The model on fan-out pins it never saw

A design's nets feed pins of every cell, while the fit sees inv_1 A, nor3_1 A and nand4_2 A only. The
held-out list therefore also holds points into mux2i_2 S, xnor2_1 B and nor2_1 A, with every side state
that lets the pin decide the output, because the search strikes into the one whose threshold lies
deepest toward the held rail (mux2i_2 S: A0 = 1, A1 = 0 held high and A0 = 0, A1 = 1 held low). The model
takes each pin through its threshold margin and its capacitance at the struck side state, and refuses no
pin by name.

Run heldout-2 searched inv_1, inv_2, inv_4 and nor2_1 into each of the three pins at 7 and 35 fF on the
project's own netlists (10 minutes on four cores for both views), and run ci-29 judged those 48 points a
corner in the unseen benches. Each pin's worst error and worst shift error over the three corners, from
the benches' point lines:

| Fan-out pin | Points | Extracted worst | Extracted worst shift | Plain worst | Plain worst shift |
|---|---|---|---|---|---|---|
| inv_1 A (inv_2 and nor2_1, every load) | 132 | 3.853% | 15.661% | 3.598% | 15.286% |
| nand2_1 B | 48 | 3.211% | 16.983% | 3.354% | 13.619% |
| mux2i_2 S | 48 | 3.183% | 14.086% | 3.455% | 16.004% |
| xnor2_1 B | 48 | 2.945% | 11.198% | 3.177% | 12.271% |
| nor2_1 A | 48 | 3.362% | 13.378% | 3.618% | 13.400% |

The shared model met both bounds on the three new pins in both views, so no pin is listed as a miss and
the per-net report may take the model on them wherever their inputs lie in its ranges. Every other
figure of both configurations was the same in ci-29 as in ci-27, to the last digit.

Those 48 points a corner made the unseen benches the longest part of CI on two cores: in run ci-30, on a
quiet machine, the extracted configuration had run 34 minutes, where ci-22 took 16, and its unseen bench
took 634 s at tt alone, of which the new pins' twelve jobs were about two thirds, so ci-30 was stopped
there. The list now holds the held-out cells inv_2 and nor2_1 into the three pins at 35 fF, the load of
the largest errors above, both polarities: 12 points a corner, a subset of those that ci-29 judged, whose
direct values heldout-2 had already searched. The other points' rows were taken out of the held-out
tables by their key, with no search run again (make-4 had reproduced the tables with them in), and both
models came out of `wuqrit fit` unchanged, ranges included. With this set, run ci-33 gave qcrit_unseen
3.853%, 3.336% and 3.362% at tt, tt_1y and tt_10y with shifts of 16.611% and 16.983%, and
qcrit_plain_unseen 3.580%, 3.603% and 3.618% with shifts of 14.389% and 15.286%. On the new pins alone
the worst error is 3.362% (extracted) and 3.618% (plain), both on nor2_1 A, and the worst shift error
7.698% and 13.639%, both on mux2i_2 S.

## Bad input to the fit, the model and the Liberty

A trial of the newer commands with bad input, on the release of commit 1d6691f, found the cases below;
the column of that commit gives what the trial reported, not a run of this project's table of runs.
Each is now a test of tests/test_refusals.py, and every one of them fails on that release's package
(run refusals-1: 33 of its 34 tests fail there; the one that passes checks that the model takes a fan-out
pin it never saw, which is no refusal).

| Case | Commit 1d6691f | Now |
|---|---|---|
| plain rows copied into models/extracted/qcrit_tables.csv, then `wuqrit fit --views extracted` | the extracted model written from plain rows, exit 0 | refused with the file, the line and its view; the model file unchanged |
| `wuqrit fit --form own` | the shipped model overwritten with a worst error of 82%, exit 0 | only the shipped form writes models/VIEW/qcrit_model.json; other forms go to build/forms/VIEW/qcrit_model_FORM.json |
| the model at 500, 1000 and 1e6 fF and at -5 fF (inv_1 held high, tt) | 361.4, 132.7, -1.1e9 and 28.8 fC | refused with the model's range: 1.9145 to 103.726 fF held high in the extracted model |
| a coefficient given as a string in qcrit_model.json | TypeError at evaluation | refused at load with the file and the key (coefficients.high.terms.b0); so is any other value that is not a finite number, and a file without ranges |
| `nan` as qcrit_fc on one line of a table, then `wuqrit fit` | died inside linprog | refused at read with the file and the line; so is any row of an unknown corner, polarity or kind, a load out of range or a count that is not one |
| a held-out row on a grid point, or at 1e6 fF | the fit dropped 6 points silently, and the big load was kept | refused with the line |
| `wuqrit tables --loads 1e6` | passed the check, failed after 25 s of ngspice | refused before any run: "1e+06 fF is over the largest load allowed, 1000 fF" |
| an existing Liberty file cut short, then `wuqrit liberty --cells inv_1` | ValueError: substring not found | refused before any run, with the file |
| `--runs` under a plain file | NotADirectoryError traceback | refused by the option's check: "argument --runs: README.md is a file" |
| two `wuqrit liberty --cells` slices at once into one file | no lock, so a lost update was possible | both slices stay: the file is locked from the read to the rename, and no corner is written unless every corner's slice could be made |

The largest load is 1000 fF, ten times the grids' last load: inv_8 held low needs 703 fC at 100 fF
(extracted, tt, in models/extracted/qcrit_tables.csv as make-4 wrote it again), so a search at 1000 fF stays well inside the bracket of 16 pC that 14 doublings from
1 fC reach. The model's ranges are taken over the fit's points and the held-out ones, by polarity: the
driver's strength (0.3369 to 8 um held high in models/extracted/qcrit_model.json, which make-4 wrote
again), the external load, the fan-out's threshold margin (0.9903 to 1.0205 V held high) and the age (0 to 10 years). A point outside them gets no value
from the model, and its message names the range, so that the per-net report can search it directly.

## Liberty of the extracted view

The files that this section describes were replaced in the next release by those of run liberty-5, on a
finer grid (Liberty of both views, below). `wuqrit liberty --view extracted` wrote liberty/extracted/wuqrit_extracted_tt.lib, _tt_1y.lib and
_tt_10y.lib (run liberty-2): the twelve cells, 38 arcs a corner, on the project's extraction, with 8 input
slews by 7 loads per table. Run liberty-1, with seven slews and a longest transient step of 20 ps, missed
signoff's arcs check on 10 of 907 items (run signoff-8): three slews at grid points, such as buf_4's rise
into 2 fF at a 350 ps input, 36.84 ps against ngspice's 30.73 ps, and seven points between grid points, up
to 6.9% on inv_4's delay at 575 ps. A 5 ps step gives buf_4 30.88 ps there, against 30.54 ps at 1 ps
(run probe-4), and the eighth slew (0.6 and 1.0 ns in place of 0.8 ns) closed the between-point misses.

signoff's Liberty checks on the three files (run signoff-9, `signoff run signoff/wuqrit.toml --only
logic,liberty,arcs,reference`): liberty 120 of 120 items, logic 36 of 36, arcs 907 of 907 and
reference 1 of 1 passed. The kit median at tt, an accuracy gate at 10%, is 4.35% over 5152 entries,
with nor2_1 furthest at 10%; the aged corners are not compared, since the kit ships no aged tables.

Each delay and slew item of the arcs check, at one grid point and one point between grid points of
every table, with its error against the nearest of ngspice's values over the side states that the arc
allows, made by `python3 scripts/results_tables.py arcs REPORT.json` from run signoff-9's report. The
allowance is signoff's, 5% or 2 ps, whichever is more:

| Corner | Kind | Items | Worst error over its allowance | Error there | Where | Median absolute error |
|---|---|---|---|---|---|---|---|
| tt | delay | 112 | 0.80 | -4.40 ps (-4.00%) | sky130_fd_sc_hd__nor2_1/tt/delay/A-Y/fall/between | 0.11% |
| tt | slew | 112 | 0.75 | +3.22 ps (+3.75%) | sky130_fd_sc_hd__inv_8/tt/slew/A-Y/fall/between | 0.22% |
| tt_1y | delay | 112 | 0.91 | -4.64 ps (-4.55%) | sky130_fd_sc_hd__inv_1/tt_1y/delay/A-Y/fall/between | 0.13% |
| tt_1y | slew | 112 | 0.67 | -2.65 ps (-3.36%) | sky130_fd_sc_hd__inv_1/tt_1y/slew/A-Y/fall/between | 0.22% |
| tt_10y | delay | 112 | 0.92 | -7.45 ps (-4.60%) | sky130_fd_sc_hd__inv_2/tt_10y/delay/A-Y/fall/between | 0.10% |
| tt_10y | slew | 112 | 0.64 | +7.17 ps (+3.22%) | sky130_fd_sc_hd__inv_8/tt_10y/slew/A-Y/fall/between | 0.21% |

The worst delays lie between grid points at the slow inputs, where the delay bends in the slew. The
capacitance, leakage and energy items, which signoff compares within a factor of 1.35 only, are held
tighter by tests/test_liberty_hand.py on inv_1 at tt (the files of run liberty-2): pin A's charge over the
swing, 2.419 fF rising and 2.422 fF falling, against 2.076 fF small-signal at the rails (within the
test's 0.8 to 1.25); its leakage in each state against the supply current of a second deck, 0.003445 nW
at !A and 0.005948 nW at A, equal to four digits; and its rise plus fall internal energy at 0.06 ns and
0.01 pF, 6.354 fJ, against 6.365 fJ from a second deck that integrates the supply current over one rise
and one fall and takes the load's C x VDD^2 (32.40 fJ of the 38.76 fJ supplied) out by hand.

tests/test_mapping.py maps tests/cases/mapping.v with Yosys (synth, then abc onto each file) and fails
on any error or any instance that is not a library cell. Each of the three files gave 2 inv_1, 3
mux2i_2, 3 nand2_1, 2 nor2_1, 1 nor3_1 and 1 xnor2_1.

Before writing the library, a probe outside the project (not committed; run probe-3) set the project's
inv_1 against the kit's tables at tt: on the kit's own grid its rises are 26% (delay) and 30% (slew)
slower at the median and its falls 4.0% and 1.6% faster, so the kit's pull-up is stronger than the one
that this machine's device models give; over all four tables the median was 8.9%, and 9.2% and 8.6% for
nand2_1 A and nor2_1 A.

The characterisation time of each cell and corner, from the run folder of run liberty-2, made by
`python3 scripts/liberty_time.py build/runs/FOLDER`: the arc processes' wall time, each one process on
one of six cores (taskset -c 2-7, beside ci-13 on the other two), and the truth table and leakage
processes. The floor, one model load per arc plus the transients it runs, is the arc processes' own time,
so the excess is the two model loads of the truth table and the leakage, about 10 s a cell and corner.
Since that run the truth table and the leakage share one process, and so one model load; the leakage it
writes is the same to the last printed digit (inv_1, nor3_1 and mux2i_2 at tt, extracted, checked against
run liberty-2's file), and the time has not been measured again.
The whole set took 628 s on the six cores (59 minutes of processor time).

| Cell | Corner | Arcs | Arc processes | Truth table and leakage | Floor | Time / floor |
|---|---|---|---|---|---|---|---|
| nor3_1 | tt | 3 | 52.7 s | 10.4 s | 52.7 s | 1.20 |
| nor3_1 | tt_1y | 3 | 55.9 s | 9.8 s | 55.9 s | 1.17 |
| nor3_1 | tt_10y | 3 | 56.5 s | 10.4 s | 56.5 s | 1.18 |
| nand4_2 | tt | 4 | 135.4 s | 11.0 s | 135.4 s | 1.08 |
| nand4_2 | tt_1y | 4 | 136.9 s | 9.6 s | 136.9 s | 1.07 |
| nand4_2 | tt_10y | 4 | 145.9 s | 11.4 s | 145.9 s | 1.08 |
| o22ai_1 | tt | 12 | 377.2 s | 9.9 s | 377.2 s | 1.03 |
| o22ai_1 | tt_1y | 12 | 303.8 s | 11.7 s | 303.8 s | 1.04 |
| o22ai_1 | tt_10y | 12 | 267.9 s | 11.3 s | 267.9 s | 1.04 |
| mux2i_2 | tt | 6 | 319.8 s | 9.7 s | 319.8 s | 1.03 |
| mux2i_2 | tt_1y | 6 | 276.7 s | 11.0 s | 276.7 s | 1.04 |
| mux2i_2 | tt_10y | 6 | 240.0 s | 9.8 s | 240.0 s | 1.04 |
| xnor2_1 | tt | 4 | 115.0 s | 9.5 s | 115.0 s | 1.08 |
| xnor2_1 | tt_1y | 4 | 118.2 s | 10.5 s | 118.2 s | 1.09 |
| xnor2_1 | tt_10y | 4 | 137.2 s | 11.8 s | 137.2 s | 1.09 |
| inv_1 | tt | 1 | 12.5 s | 9.8 s | 12.5 s | 1.79 |
| inv_1 | tt_1y | 1 | 12.8 s | 10.7 s | 12.8 s | 1.84 |
| inv_1 | tt_10y | 1 | 11.0 s | 11.0 s | 11.0 s | 2.01 |
| inv_2 | tt | 1 | 21.1 s | 9.7 s | 21.1 s | 1.46 |
| inv_2 | tt_1y | 1 | 15.3 s | 8.9 s | 15.3 s | 1.58 |
| inv_2 | tt_10y | 1 | 14.3 s | 11.7 s | 14.3 s | 1.82 |
| inv_4 | tt | 1 | 18.8 s | 10.6 s | 18.8 s | 1.56 |
| inv_4 | tt_1y | 1 | 20.8 s | 10.1 s | 20.8 s | 1.48 |
| inv_4 | tt_10y | 1 | 21.1 s | 12.2 s | 21.1 s | 1.58 |
| inv_8 | tt | 1 | 50.3 s | 9.5 s | 50.3 s | 1.19 |
| inv_8 | tt_1y | 1 | 48.9 s | 10.5 s | 48.9 s | 1.21 |
| inv_8 | tt_10y | 1 | 49.9 s | 11.0 s | 49.9 s | 1.22 |
| nand2_1 | tt | 2 | 29.8 s | 10.9 s | 29.8 s | 1.36 |
| nand2_1 | tt_1y | 2 | 29.4 s | 9.9 s | 29.4 s | 1.34 |
| nand2_1 | tt_10y | 2 | 33.2 s | 12.5 s | 33.2 s | 1.38 |
| nor2_1 | tt | 2 | 27.8 s | 10.3 s | 27.8 s | 1.37 |
| nor2_1 | tt_1y | 2 | 32.0 s | 10.6 s | 32.0 s | 1.33 |
| nor2_1 | tt_10y | 2 | 31.2 s | 13.3 s | 31.2 s | 1.43 |
| buf_4 | tt | 1 | 36.3 s | 9.8 s | 36.3 s | 1.27 |
| buf_4 | tt_1y | 1 | 36.4 s | 9.5 s | 36.4 s | 1.26 |
| buf_4 | tt_10y | 1 | 36.7 s | 11.6 s | 36.7 s | 1.32 |

## Liberty of both views

`make liberty` (run liberty-5) wrote liberty/extracted/wuqrit_extracted_CORNER.lib and
liberty/plain/wuqrit_plain_CORNER.lib at tt, tt_1y and tt_10y: the twelve cells, 38 arcs a corner, each
table on 12 input slews by 11 loads. Both views have the same cells, arcs, power groups and grid; the
plain view runs on the kit's SPICE netlists.

### The grid

The plain view's first files (run liberty-3, on the extracted view's eight slews by seven loads) passed
signoff's liberty, logic and reference checks and missed its arcs check on 4 of 907 items (run
signoff-14), each a fall delay between grid points:

| Item | Table | ngspice | Error |
|---|---|---|---|---|
| inv_1, tt_1y, A fall, 250 ps and 7 fF | 90.55 ps | 95.46 ps | -5.1% |
| inv_2, tt_10y, A fall, 1250 ps and 14 fF | 145.6 ps | 153.4 ps | -5.1% |
| nand2_1, tt_1y, A fall, 1250 ps and 1 fF | 19.85 ps | 22.2 ps | -10.6% (2 ps allowed) |
| nor2_1, tt_10y, B fall, 800 ps and 2.75 fF | 70.47 ps | 74.7 ps | -5.7% |

signoff puts its point between grid points at the centre of one grid cell, in both axes, and a different
cell in each table, so every centre has to lie within the bound. `python3 scripts/grid_study.py` measures
a table's grid points and the centre of every grid cell in one run, interpolates each centre
bilinearly from the grid and gives the worst error over signoff's allowance (5% or 2 ps). On the old grid
(run grid-1: inv_1, inv_2, inv_4, nand2_1 and nor2_1, plain view, three corners) 308 of the 882 centres
of the fall delays lay over 0.8 of the allowance, the worst inv_1's at tt, 1.25 ns and 2.75 fF, 4.63 ps
(12.2%) under ngspice, 2.31 times the allowance. The other tables stayed under 0.83. The fall delay of
an inverting cell bends hard in both axes where a slow input meets a light load, because the weak hvt
pull-up lets the output start falling before the input reaches its midpoint; at 1.25 ns and 0.5 fF inv_1's
fall delay is -42.5 ps, and it is +38.0 ps at 2.75 fF (run probe-5).

Candidate grids were set against a spline through 20 slews by 16 loads (up to 27 fF) of five such tables
(run probe-5). More slews alone left the worst centre at 1.9 to 2.0 times the allowance, since most of
the bend lies in the load axis. The loads 0.85, 2.5, 6.5 and 16 fF brought it to 0.88, and the slews 0.1,
0.25, 0.5, 0.7 and 1.25 ns, with 0.6 ns dropped, to 0.62. Run grid-2 measured every centre of every table of the twelve cells on
that grid, the plain view at tt_10y and the extracted view at tt:

| View, corner | Centres per table kind | Worst centre over its allowance: rise delay | fall delay | rise slew | fall slew |
|---|---|---|---|---|---|---|
| plain, tt_10y | 4180 | 0.42 | 0.69 | 0.50 | 0.63 |
| extracted, tt | 4180 | 0.47 | 0.71 | 0.51 | 0.62 |

No centre lies over 0.8 of the allowance. The worst now lie at slow inputs between the heavy loads
(27 to 70 fF and 70 to 200 fF times the drive strength), where the delay is nearly linear in the load.
grid-2 did not run the other corners; signoff's arcs check below takes one centre of every table at all
three.

### Time

The grid has 132 points where the old one had 56. To keep the time within its budget, each edge now
settles for 1 ns plus 120 ns/pF of load over the drive strength after its ramp, where it settled for 4 ns
plus the same. On inv_1 and nand4_2 (plain, tt, run settle-1) the shorter settling gave every delay and
slew to the last printed digit, energies within 0.1% and input charges within 0.35%, and took inv_1's
arc from 23.9 s to 21.3 s and nand4_2's from 89.5 s to 64.9 s. Halving the load part as well (60 ns/pF)
halved the time again on those two cells, but nor3_1's weak pull-up left its output at 1.76 V after a rise
into 70 fF, and run liberty-4 stopped there on the settled check.

Run liberty-5 took 1743 s on 8 cores for both views at three corners, against the plan's budget of 30
minutes: 897 s for the extracted view and 846 s for the plain view. The arc processes' time of each cell
over its three corners, from the run folders (`python3 scripts/liberty_time.py FOLDER VIEW`), with the
truth table and leakage processes:

| Cell | Arcs a corner | Extracted, 3 corners | Plain, 3 corners |
|---|---|---|---|---|
| nor3_1 | 3 | 412 s | 382 s |
| nand4_2 | 4 | 1035 s | 950 s |
| o22ai_1 | 12 | 1849 s | 1669 s |
| mux2i_2 | 6 | 1700 s | 1593 s |
| xnor2_1 | 4 | 738 s | 668 s |
| inv_1 | 1 | 100 s | 103 s |
| inv_2 | 1 | 124 s | 129 s |
| inv_4 | 1 | 172 s | 163 s |
| inv_8 | 1 | 262 s | 270 s |
| nand2_1 | 2 | 230 s | 228 s |
| nor2_1 | 2 | 216 s | 220 s |
| buf_4 | 1 | 194 s | 202 s |
| all | 38 | 7033 s | 6578 s |

The pool kept the eight cores 98% busy in the extracted view and 97% in the plain view.

With the section's includes in the header (run header-1, under Time of one table against its floor),
`make` on a clean clone (run make-3) wrote both views' Liberty in 1226 s, 625 s for the extracted view and
601 s for the plain view, and wrote every file back byte for byte. The Qcrit tables of both views took
1602 s (26.7 minutes) in the same run, against the plan's 30 minutes for them on 8 cores and 1231 s in run
make-2. The transients, not the model loads, set that time, and they ran slower on the machine that day:
one strike transient of nor3_1 into inv_1 (extracted, tt) took 109.3 ms in run floor-2, against 85.5 ms
in run floor-1, and 100 of them took 10.5 to 11.7 s with either header in run header-2.

Run make-4 (`make` of commit cd18ad2 on a clean clone, on six cores beside ci-29 on the other two) wrote
every committed file back byte for byte again, after the structure of the package had changed and the
model had come to depend on the held-out tables: 1762 s for the tables, 1036 s for the held-out searches,
which `make` now runs because the model's ranges take them in, and 760 s and 685 s for the Liberty of the
extracted and the plain view. A second `make` printed "Nothing to be done for 'all'" and started no
ngspice run.

The project runs every point of an arc's grid in one ngspice process, which loads the device models
once and steps through the points by `alter`. A characteriser that runs one process per point loads the
models at every point. `python3 scripts/speed_study.py plain` (run speed-1) characterised inv_1 and nand4_2
at tt both ways in one run on the same 8 workers, the five arcs' 660 points each way:

| Method | Processes | Wall time | Process time |
|---|---|---|---|---|
| one process per arc | 5 | 63.9 s | 245.8 s |
| one process per point | 660 | 939.6 s | 7484.4 s |

One process per point took 14.7 times the wall time and 30.5 times the process time, and every delay,
slew, energy and charge it gave equalled the batched run's to the last bit. The batched run used only
five of the eight workers, one per arc, so its wall time is set by nand4_2's longest arc.

Run speed-1 ran before the header listed the process section's includes, when a model load took about
8 s. After that change (run speed-2, the same command on a quiet machine):

| Method | Processes | Wall time | Process time |
|---|---|---|---|---|
| one process per arc | 5 | 64.1 s | 260.3 s |
| one process per point | 660 | 73.7 s | 583.4 s |

One process per point now takes 1.15 times the wall time, since it keeps all eight workers busy where the
batched run keeps five, and 2.24 times the process time, about 0.5 s more for each point. Its values again
equalled the batched run's to the last bit.

### Sign-off

Both configurations ended with SIGNOFF PASS on liberty-5's files (runs signoff-15 and signoff-16):

| Check | Extracted (signoff-15) | Plain (signoff-16) |
|---|---|---|
| liberty | 120 of 120 | 120 of 120 |
| logic | 36 of 36, 93 s | 36 of 36, 161 s |
| arcs | 907 of 907, 310 s | 907 of 907, 249 s |
| reference: kit median at tt | 4.20% (at most 10%) | 10.39% (at most 25%) |
| spec (Qcrit benches) | 28 of 28, 592 s | 28 of 28, 471 s |
| faults | 6 of 6, 291 s | none configured |
| whole run | 887 s | 473 s |

Each delay and slew item of the arcs check, with its error against the nearest of ngspice's values over
the side states that the arc allows (`python3 scripts/results_tables.py arcs REPORT.json`):

| View | Corner | Kind | Items | Worst error over its allowance | Error there | Where | Median absolute error |
|---|---|---|---|---|---|---|---|---|
| extracted | tt | delay | 112 | 0.64 | -12.21 ps (-3.21%) | inv_4/tt/delay/A-Y/fall/between | 0.10% |
| extracted | tt | slew | 112 | 0.42 | +0.84 ps (+2.47%) | xnor2_1/tt/slew/B-Y@A/fall/between | 0.27% |
| extracted | tt_1y | delay | 112 | 0.84 | -7.75 ps (-4.21%) | nor3_1/tt_1y/delay/A-Y/rise/between | 0.08% |
| extracted | tt_1y | slew | 112 | 0.54 | +3.12 ps (+2.71%) | nor2_1/tt_1y/slew/A-Y/rise/between | 0.21% |
| extracted | tt_10y | delay | 112 | 0.61 | -12.03 ps (-3.04%) | inv_8/tt_10y/delay/A-Y/fall/between | 0.08% |
| extracted | tt_10y | slew | 112 | 0.46 | +0.91 ps (+2.49%) | xnor2_1/tt_10y/slew/B-Y@A/fall/between | 0.22% |
| plain | tt | delay | 112 | 0.65 | -12.20 ps (-3.23%) | inv_4/tt/delay/A-Y/fall/between | 0.13% |
| plain | tt | slew | 112 | 0.39 | +0.78 ps (+3.33%) | xnor2_1/tt/slew/B-Y@A/fall/between | 0.34% |
| plain | tt_1y | delay | 112 | 0.83 | -5.65 ps (-4.17%) | nor3_1/tt_1y/delay/A-Y/rise/between | 0.09% |
| plain | tt_1y | slew | 112 | 0.57 | +2.75 ps (+2.86%) | nor2_1/tt_1y/slew/A-Y/rise/between | 0.21% |
| plain | tt_10y | delay | 112 | 0.62 | -12.25 ps (-3.12%) | inv_8/tt_10y/delay/A-Y/fall/between | 0.10% |
| plain | tt_10y | slew | 112 | 0.44 | +0.88 ps (+3.41%) | xnor2_1/tt_10y/slew/B-Y@A/fall/between | 0.28% |

The worst item of both views is nor3_1's rise from A at tt_1y, at 17.5 ps and 2 fF, which interpolation
does not explain: grid-2 found no rise delay centre over 0.47. nor3_1's rise delays lie 0.5% to 1.6% under
ngspice at grid points too (613.9 against 621.8 ps at tt, 1 ns and 10 fF, plain view), and at tt_10y
signoff gives A's rise at 25 ps and 0.5 fF as 96.14 to 101.4 ps, where the table has 94.99 ps. A pull-up
of three pMOS in series holds two internal nodes whose charge depends on the inputs before the edge, and
the table takes them as the arc's own transient leaves them. The margin of 0.17 of the allowance held only
at signoff's points and is withdrawn: from an input held before its edge, nor3_1 A's cell_rise at 0.025 ns
and 0.85 fF was 5.2% over liberty-7's table (extracted, tt, run edges-1). The tables now take each edge
from the operating point before it (Liberty from a held input).

tests/test_mapping.py maps tests/cases/mapping.v onto each of the six files with Yosys; every one gave 2
inv_1, 3 mux2i_2, 3 nand2_1, 2 nor2_1, 1 nor3_1 and 1 xnor2_1. tests/test_liberty.py reads each file in
OpenSTA and Yosys with no warning. The hand checks of tests/test_liberty_hand.py on the extracted inv_1
at tt gave the same figures on liberty-5's file as on liberty-2's: 2.419 fF rising, 2.422 fF falling
against 2.076 fF small-signal, leakage equal to four digits, and 6.354 fJ against 6.365 fJ by hand.

## Liberty by side state

`make liberty` (run liberty-7) wrote both views at the three ages with the arcs and power of each side
state, the input pins' power for the edges that leave the output still, and tables that stop at each
cell's largest load. The arcs measured are those of run liberty-5, 38 a corner; what changed is how the
groups are written and where each grid ends.

| Per corner, each view | Before (liberty-5) | Now (liberty-7) |
|---|---|---|
| timing groups | 28 | 44 |
| output internal_power groups | 28 | 38 |
| input-pin internal_power groups | none | 55 extracted, 61 plain |
| loads per table | 11 | 10 or 11, ending at the cell's largest load |

### The spread that decided each pin

A pin whose side states of one sense differ anywhere on its grid by more than the arcs bound (5% of the
faster, or 2 ps) gets a timing group per state beside the slowest, and one whose energies differ by more
than 5% gets a power group per state in place of the one. The figure below is the worst difference over
the grid and the three ages, as a multiple of its bound, read from the notes that each library carries
beside the pin (`python3 scripts/results_tables.py side_states`, on liberty-7's files). A figure over 1
splits the pin; the decision is taken over the three ages at once, so every age has the same groups.

| Cell | Pin | Spread of | Extracted | Plain |
|---|---|---|---|---|
| nor3_1 | A | Energy, output still | 1.65, a group per state | 3.12, a group per state |
| nor3_1 | B | Energy, output still | 22.4, a group per state | 25.9, a group per state |
| nor3_1 | C | Energy, output still | 13.1, a group per state | 13.2, a group per state |
| nand4_2 | A | Energy, output still | 412, a group per state | 103, a group per state |
| nand4_2 | B | Energy, output still | 82.3, a group per state | 29.1, a group per state |
| nand4_2 | C | Energy, output still | 0.261, one group | 3.5, a group per state |
| nand4_2 | D | Energy, output still | 0.0563, one group | 0.00564, one group |
| o22ai_1 | A1 | Energy, output still | 1.85, a group per state | 2.13, a group per state |
| o22ai_1 | A2 | Energy, output still | 24.8, a group per state | 32.2, a group per state |
| o22ai_1 | B1 | Energy, output still | 93.7, a group per state | 14.2, a group per state |
| o22ai_1 | B2 | Energy, output still | 131, a group per state | 39.2, a group per state |
| o22ai_1 | A1 | Delay and slew | 8.15, a group per state | 14.9, a group per state |
| o22ai_1 | A1 | Output energy | 12.7, a group per state | 20.5, a group per state |
| o22ai_1 | A2 | Delay and slew | 16.3, a group per state | 32.1, a group per state |
| o22ai_1 | A2 | Output energy | 29.3, a group per state | 65.9, a group per state |
| o22ai_1 | B1 | Delay and slew | 19, a group per state | 33.7, a group per state |
| o22ai_1 | B1 | Output energy | 17.6, a group per state | 4.87e+04, a group per state |
| o22ai_1 | B2 | Delay and slew | 37.5, a group per state | 40.2, a group per state |
| o22ai_1 | B2 | Output energy | 1.78e+04, a group per state | 1.25e+04, a group per state |
| mux2i_2 | A0 | Energy, output still | 18.4, a group per state | 30.4, a group per state |
| mux2i_2 | A1 | Energy, output still | 18.6, a group per state | 29.5, a group per state |
| mux2i_2 | S | Energy, output still | 198, a group per state | 16.4, a group per state |
| mux2i_2 | A0 | Delay and slew | 24.3, a group per state | 32.6, a group per state |
| mux2i_2 | A0 | Output energy | 6.33, a group per state | 9.95e+03, a group per state |
| mux2i_2 | A1 | Delay and slew | 25.6, a group per state | 32.6, a group per state |
| mux2i_2 | A1 | Output energy | 2.76, a group per state | 6.36e+03, a group per state |

Every other pin has nothing to decide. Each pin of nor3_1, nand4_2, inv_1 to inv_8, nand2_1, nor2_1 and
buf_4 sensitises the output in one side state only, and the pins of xnor2_1 and mux2i_2 S have both
senses, each sense in one state, so they had a group per state before as well. The input-pin energy
splits only where a pin has more than one side state that leaves the output still. nand2_1 and nor2_1
have one such state per pin and one group with its `when`, and inv_1 to inv_8, buf_4 and xnor2_1 have
none. nand4_2 D keeps one group whose `when` is any of its seven states in both views, and nand4_2 C in
the extracted view only (0.261 of its bound there, 3.5 in the plain view).

Every delay-and-slew spread lies far over its bound: mux2i_2 A0's fall delay at 1 ns and 1 fF is
111.8 ps with A1 = 0 and 66.6 ps with A1 = 1 (extracted, tt). The output energies split too, and so do
almost all input-pin energies, since the energy of an edge that leaves the output still is small and its
states differ by the internal nodes that the edge charges. The largest output-energy spreads (o22ai_1 B2,
mux2i_2 A0 in the plain view) come from a fall energy near zero in one state, where 5% of it is a few
attojoules.

### Limits

Each cell's tables stop at the load where its slowest arc, driven by a 1.5 ns ramp, gives a 1.5 ns output
slew (bisected twelve times on a log scale), which is the output's max_capacitance; the output's
max_transition is the slowest slew anywhere in its tables (`python3 scripts/results_tables.py limits`):

| Cell | extracted tt | extracted tt_1y | extracted tt_10y | plain tt | plain tt_1y | plain tt_10y |
|---|---|---|---|---|---|---|
| nor3_1 | 44.39 fF, 1.4985 ns | 41.81 fF, 1.4992 ns | 40.55 fF, 1.4981 ns | 45.91 fF, 1.4991 ns | 43.30 fF, 1.4991 ns | 42.06 fF, 1.4986 ns |
| nand4_2 | 213.25 fF, 1.4987 ns | 207.71 fF, 1.4991 ns | 204.99 fF, 1.4986 ns | 215.76 fF, 1.4990 ns | 210.16 fF, 1.4991 ns | 207.41 fF, 1.4983 ns |
| o22ai_1 | 66.09 fF, 1.4990 ns | 62.24 fF, 1.4979 ns | 60.45 fF, 1.4978 ns | 67.85 fF, 1.4994 ns | 64.00 fF, 1.4985 ns | 62.24 fF, 1.4994 ns |
| mux2i_2 | 134.32 fF, 1.4992 ns | 126.69 fF, 1.4990 ns | 123.04 fF, 1.4985 ns | 137.50 fF, 1.4978 ns | 129.88 fF, 1.4979 ns | 126.32 fF, 1.4984 ns |
| xnor2_1 | 68.15 fF, 1.4992 ns | 64.28 fF, 1.4990 ns | 62.42 fF, 1.4984 ns | 69.46 fF, 1.4995 ns | 65.61 fF, 1.4999 ns | 63.72 fF, 1.4986 ns |
| inv_1 | 140.17 fF, 1.4982 ns | 132.79 fF, 1.4983 ns | 129.34 fF, 1.4988 ns | 140.99 fF, 1.4980 ns | 133.76 fF, 1.4997 ns | 130.29 fF, 1.4999 ns |
| inv_2 | 281.16 fF, 1.4981 ns | 266.35 fF, 1.4981 ns | 259.43 fF, 1.4984 ns | 281.99 fF, 1.4980 ns | 267.52 fF, 1.4997 ns | 260.57 fF, 1.4999 ns |
| inv_4 | 562.33 fF, 1.4984 ns | 532.70 fF, 1.4983 ns | 518.86 fF, 1.4986 ns | 563.98 fF, 1.4980 ns | 535.05 fF, 1.4997 ns | 521.14 fF, 1.4999 ns |
| inv_8 | 1124.66 fF, 1.4986 ns | 1065.41 fF, 1.4986 ns | 1037.72 fF, 1.4989 ns | 1127.95 fF, 1.4980 ns | 1070.09 fF, 1.4997 ns | 1042.28 fF, 1.4999 ns |
| nand2_1 | 139.15 fF, 1.4994 ns | 131.63 fF, 1.4980 ns | 128.21 fF, 1.4987 ns | 140.17 fF, 1.4991 ns | 132.79 fF, 1.4992 ns | 129.34 fF, 1.4996 ns |
| nor2_1 | 69.36 fF, 1.4991 ns | 65.51 fF, 1.4999 ns | 63.62 fF, 1.4987 ns | 70.28 fF, 1.4990 ns | 66.38 fF, 1.4987 ns | 64.56 fF, 1.4991 ns |
| buf_4 | 566.46 fF, 1.4989 ns | 535.83 fF, 1.4994 ns | 521.14 fF, 1.4987 ns | 568.12 fF, 1.4986 ns | 537.40 fF, 1.4987 ns | 522.67 fF, 1.4979 ns |

Before, every max_capacitance lay below its table's last load (nor3_1: 43.6 fF against 200 fF at tt), and
the tables past it reached 6.33 ns. Now no load up to max_capacitance and no slew up to 1.5 ns leaves a
table. An aged cell is slower, so its tables stop 3.9% (nand4_2) to 8.7% (nor3_1) short of the fresh
ones after ten years, extracted view. tests/test_liberty.py holds every written file to this rule, and
holds inv_1's largest load (plain, tt) to a second run: 1.49796 ns of output slew there and 1.51202 ns
1% further (run hand-1).

### Second simulations

signoff compares energy only within 1.35 times, so tests/test_liberty_hand.py holds the new groups to
decks of its own, written apart from wuqrit/arcs.py, on the extracted files at tt (run hand-1):

| What | Point | Written | Second simulation |
|---|---|---|---|
| mux2i_2 A0 cell_fall, `when : "!A1&!S"` | 1 ns, 1 fF | 111.767 ps | 111.883 ps |
| mux2i_2 A0 cell_fall, `when : "A1&!S"` | 1 ns, 1 fF | 66.592 ps | 66.504 ps |
| mux2i_2 A0 cell_fall, no condition | 1 ns, 1 fF | 111.767 ps | the slower of the two |
| mux2i_2 A0 fall_power, `when : "!A1&!S"` | 0.7 ns, 1 fF | 4.928 fJ | 4.935 fJ |
| mux2i_2 A0 fall_power, `when : "A1&!S"` | 0.7 ns, 1 fF | 6.326 fJ | 6.326 fJ |
| mux2i_2 A0 rise_power, `when : "!A1&!S"` | 0.7 ns, 1 fF | 21.674 fJ | 21.670 fJ |
| mux2i_2 A0 rise_power, `when : "A1&!S"` | 0.7 ns, 1 fF | 19.819 fJ | 19.828 fJ |
| mux2i_2 S rise_power, `when : "!A0&!A1"` (input pin) | 0.25 ns | -0.736 fJ | -0.739 fJ by hand |
| mux2i_2 S fall_power, `when : "!A0&!A1"` (input pin) | 0.25 ns | 20.200 fJ | 20.198 fJ by hand |

The delays of the two states differ by 68% and their fall energies by 28%, against test tolerances of 2%
and 5%, so the two groups swapped would fail. The input pin's figure is worked by hand from its deck's
supply charge: 11.2213 fC delivered as S falls, times 1.8 V, less 0.017 nW of leakage over the
1.4767 ns window. At 0.06 ns and 8 fF the issue's probe gave 21.51 and 6.02 fJ (rise and fall) with A1 = 0
and 24.62 and 2.35 fJ with A1 = 1. The tables give 21.43 and 5.87 fJ, and 20.03 and 7.00 fJ, and the
same second deck, run once there and not kept as a test (run probe-6), gave 21.43, 5.88, 20.04 and 7.02 fJ. Both
states' sums agree with the probe's within 1%, so the probe split the energy between the two edges
otherwise.

One weakness was found by that deck and stays as a listed miss
(test_supply_settles_within_each_edge_window). With A1 = 0 and S = 0, mux2i_2 still draws 56 nA at the
end of Y's fall window after A0 rises, where the state leaks 0.017 nA (run hand-1), so about 6% of that
edge's energy (4.94 against 5.26 fJ over a long window, at 0.7 ns and 1 fF, run probe-6) fell in the next
edge's window of liberty-7's transient. Since run liberty-8 each edge is a transient of its own, so that
part is counted in neither edge, and the sum of the two, which signoff checks, is about 0.3 fJ short.

### Sign-off

Both configurations ended with SIGNOFF PASS on liberty-7's files (run signoff-19), and signoff-18 on
liberty-6's files, whose input-pin edges ran back to back, found the one miss that led to liberty-7:

| Check | Extracted (signoff-19) | Plain (signoff-19) |
|---|---|---|
| liberty | 120 of 120 | 120 of 120 |
| logic | 36 of 36 | 36 of 36 |
| arcs | 1345 of 1345 | 1345 of 1345 |
| reference: kit median at tt | 5.31% (at most 10%) | 11.01% (at most 25%) |
| spec (Qcrit benches) | 28 of 28 | 28 of 28 |
| faults | 7 of 7 | none configured |

signoff's arcs check judges each `when` group at its own side state, and the group without a condition
at the slowest state it allows. The check has 176 delay and 176 slew items a corner in each view, where
it had 112 (run signoff-15), besides the energy, capacitance and leakage items. Each delay and slew item
with its error against ngspice (`python3 scripts/results_tables.py arcs REPORT.json`):

| View | Corner | Kind | Items | Worst error over its allowance | Error there | Where | Median absolute error |
|---|---|---|---|---|---|---|---|
| extracted | tt | delay | 176 | 0.64 | -12.21 ps (-3.21%) | inv_4/tt/delay/A-Y/fall/between | 0.11% |
| extracted | tt | slew | 176 | 0.88 | -5.60 ps (-4.39%) | o22ai_1/tt/slew/A1-Y@!A2&B1&!B2/rise | 0.26% |
| extracted | tt_1y | delay | 176 | 0.56 | -7.48 ps (-2.81%) | nor3_1/tt_1y/delay/A-Y/rise/between | 0.10% |
| extracted | tt_1y | slew | 176 | 0.89 | -5.37 ps (-4.47%) | o22ai_1/tt_1y/slew/B2-Y@A1&!A2&!B1/rise | 0.22% |
| extracted | tt_10y | delay | 176 | 0.61 | -12.03 ps (-3.04%) | inv_8/tt_10y/delay/A-Y/fall/between | 0.09% |
| extracted | tt_10y | slew | 176 | 0.90 | -5.88 ps (-4.48%) | o22ai_1/tt_10y/slew/A1-Y@!A2&B1&!B2/rise/between | 0.26% |
| plain | tt | delay | 176 | 0.65 | -12.20 ps (-3.23%) | inv_4/tt/delay/A-Y/fall/between | 0.14% |
| plain | tt | slew | 176 | 0.92 | -4.18 ps (-4.61%) | o22ai_1/tt/slew/A1-Y@!A2&B1&!B2/rise | 0.31% |
| plain | tt_1y | delay | 176 | 0.50 | -5.48 ps (-2.51%) | nor3_1/tt_1y/delay/A-Y/rise/between | 0.12% |
| plain | tt_1y | slew | 176 | 0.82 | -4.05 ps (-4.12%) | o22ai_1/tt_1y/slew/B2-Y@A1&!A2&!B1/rise | 0.24% |
| plain | tt_10y | delay | 176 | 0.62 | -12.25 ps (-3.12%) | inv_8/tt_10y/delay/A-Y/fall/between | 0.11% |
| plain | tt_10y | slew | 176 | 0.95 | -3.81 ps (-4.76%) | mux2i_2/tt_10y/slew/A0-Y@!A1&!S/rise/between | 0.29% |

The worst slew items are rising outputs of single side states, some of them on a grid point, where the
table holds the arc's own transient and should agree with ngspice to the digit. The pull-ups of o22ai_1
and mux2i_2 hold series nodes whose charge depends on what came before the edge: the project's arc deck
runs the pin's rise and fall back to back, and signoff starts each edge from its operating point. The
unconditional groups hid this, since their slowest state is the one signoff takes. The items passed, with
0.05 of the allowance to spare at worst. Since run liberty-8 each output edge is characterised from its
operating point as well, and the worst slew item is 0.31 (Liberty from a held input).

In signoff-18, the input pin A1 of mux2i_2 (`when : "A0&!S"`, tt_1y) gave 0.084 fJ for its rise plus fall,
where signoff's simulation gave 2.532 fJ. With A0 = 1 and S = 0, A1's edges charge a floating node that
holds its charge from one edge to the next, so the two edges run back to back moved almost no charge
between them, where signoff starts each from its operating point. liberty-7 runs each input-pin edge
from its own operating point, and gives 2.59 fJ there.

tests/test_design_mapping.py maps both bundled designs onto each of the six files with Yosys, and ABC
took every table after the templates were given one size per count of loads (ABC refuses a table whose
index differs in size from its template's, which the first cut grids did). The committed mapped netlists
came back the same. tests/test_design_sdf.py reads every file with each design's SPEF in OpenSTA and
writes and reads back the SDF of every age with the conditional arcs, with no warning and no arc left
without annotation. Written once more from the extracted files by `write_sdf` of wuqrit/design/sdf.py, outside
the tests, b02's SDF at tt holds 12 COND entries among 52 IOPATH entries and alu's 256 among 491, and OpenSTA
annotates 96 and 768 delay arcs on reading them back, where it annotated 84 and 576 before.

### Time

`make liberty` took 1217 s on 8 cores for both views at three ages (run liberty-7): 608 s for the
extracted view and 606 s for the plain view, beside short unit tests on one core. Run liberty-5, on the
same arcs with eleven loads each, took 1743 s on 8 cores (897 s and 846 s), and run make-4 took 760 s and
685 s on six. Each view's run now has three parts, read from its run folder:

| Part | Processes a view | Extracted, wall / process time | Plain, wall / process time |
|---|---|---|---|
| truth tables and leakage | 36 | 1 s | 2 s |
| largest loads, one search per cell and corner | 36 | 227 s / 1454 s | 230 s / 1517 s |
| input-pin edges that leave the output still | 54 | 71 s / 350 s | 60 s / 326 s |
| arcs, on the cut grids | 114 | 378 s / 2988 s | 372 s / 2896 s |

The arcs took 7033 s of process time in the extracted view of liberty-5 and 2988 s now, since the heavy
loads past each cell's largest load, whose settling windows were the longest, are gone. The largest-load
searches cost about half of that again: each runs thirteen transients with every arc of the cell as an
instance of its own, each transient long enough for the grid's largest load, and o22ai_1's twelve arcs
set the part's wall time. A search whose window shrank with its brackets would cost less; it is not
built. liberty-6, with the input-pin edges back to back, took 1147 s (641 s and 502 s).

CI ran on clean clones of commit e2183fb with an empty HOME, on two cores (run ci-42) and, at the same
time, on six others (run ci-43). Both ended with SIGNOFF PASS in both configurations:

| Part | ci-38, before, two cores, quiet | ci-42, two cores, beside ci-43 for 19 minutes | ci-43, six cores |
|---|---|---|---|
| virtual environment and package install | 61 s | 65 s | 69 s |
| unit tests | 137 s | 162 s (503 tests, 3 listed misses) | 162 s |
| nor3_1 tables at tt and tt_10y rebuilt | 63 s | 32 s | 32 s |
| signoff, extracted: logic, liberty, reference, arcs and 14 benches | 1554 s | 1230 s | 348 s |
| signoff, extracted: faults | 317 s (7) | 416 s (7) | 146 s (7) |
| signoff, plain: logic, liberty, reference, arcs and 14 benches | 1205 s | 1389 s | 407 s |
| .ci/run in all | 3340 s (55.7 minutes) | 3294 s (54.9 minutes) | 1165 s (19.4 minutes) |

The arcs check has 1345 items a view where it had 907, but its points now stop at each cell's largest
load, where they reached 0.2 pF times the drive strength, and the extracted line came out shorter than
before. The two Liberty faults now search nor3_1's largest load and its input-pin edges too, and each
runs the larger arcs check on its copy, so the faults took 99 s more. The budget on two cores, with the
plan's 4 minutes still to come for path replay and in-context strikes, is 3294 s plus 240 s, 58.9
minutes, which leaves 1.1 minutes. Path replay will need room of its own, which a largest-load search
whose window shrank with its brackets (it runs in both Liberty faults) and the split of the Liberty
sign-off that the plan sets for the flip-flops' release can give.

## Plain and extracted side by side

The table gives Qcrit in fC of each driver's output and internal node in the plain view and the
extracted view, from the tables of runs library-1 and internal-2, and the histograms show the difference
between the views over every grid point that both views ship and the held-out errors of every bench
corner of runs signoff-15 and signoff-16. `wuqrit report --run "signoff-15 and signoff-16"` wrote them,
and the two sections below, from the committed tables and Liberty files and those runs' signoff reports.

<!-- begin side-by-side: written by `wuqrit report`, which replaces what stands here -->
| Driver | Node | Polarity | Corner | +0 fF plain / extracted | +5 fF plain / extracted | +20 fF plain / extracted | +100 fF plain / extracted |
|---|---|---|---|---|---|---|---|
| nor3_1 | output | high | tt | 16.14 / 18.70 | 22.97 / 25.28 | 41.16 / 43.25 | 128.14 / 130.05 |
| nor3_1 | output | high | tt_1y | 15.42 / 17.98 | 22.24 / 24.55 | 40.37 / 42.45 | 127.26 / 129.17 |
| nor3_1 | output | high | tt_10y | 15.08 / 17.65 | 21.90 / 24.21 | 40.00 / 42.08 | 126.87 / 128.77 |
| nor3_1 | output | low | tt | 75.05 / 77.10 | 81.16 / 83.30 | 99.29 / 101.34 | 183.39 / 185.14 |
| nor3_1 | output | low | tt_1y | 73.21 / 75.27 | 79.34 / 81.49 | 97.41 / 99.46 | 181.08 / 182.80 |
| nor3_1 | output | low | tt_10y | 72.34 / 74.43 | 78.48 / 80.63 | 96.54 / 98.59 | 179.95 / 181.67 |
| nand4_2 | output | high | tt | 68.43 / 72.48 | 76.21 / 80.23 | 98.46 / 102.16 | 200.36 / 203.52 |
| nand4_2 | output | high | tt_1y | 64.98 / 69.07 | 72.82 / 76.88 | 95.07 / 98.77 | 196.58 / 199.70 |
| nand4_2 | output | high | tt_10y | 63.36 / 67.49 | 71.26 / 75.30 | 93.49 / 97.20 | 194.83 / 197.95 |
| nand4_2 | output | low | tt | 53.75 / 57.27 | 59.53 / 63.06 | 76.35 / 79.68 | 155.14 / 158.02 |
| nand4_2 | output | low | tt_1y | 52.29 / 55.83 | 58.09 / 61.62 | 74.87 / 78.18 | 153.23 / 156.08 |
| nand4_2 | output | low | tt_10y | 51.61 / 55.16 | 57.42 / 60.94 | 74.16 / 77.46 | 152.30 / 155.14 |
| o22ai_1 | output | high | tt | 20.77 / 22.78 | 28.00 / 29.82 | 47.11 / 48.73 | 136.45 / 137.89 |
| o22ai_1 | output | high | tt_1y | 19.78 / 21.81 | 27.01 / 28.83 | 46.05 / 47.67 | 135.23 / 136.67 |
| o22ai_1 | output | high | tt_10y | 19.32 / 21.36 | 26.55 / 28.37 | 45.56 / 47.17 | 134.67 / 136.11 |
| o22ai_1 | output | low | tt | 46.79 / 48.32 | 52.55 / 54.21 | 69.59 / 71.16 | 148.30 / 149.64 |
| o22ai_1 | output | low | tt_1y | 45.50 / 47.06 | 51.29 / 52.96 | 68.29 / 69.85 | 146.55 / 147.89 |
| o22ai_1 | output | low | tt_10y | 44.89 / 46.46 | 50.71 / 52.37 | 67.66 / 69.24 | 145.73 / 147.05 |
| mux2i_2 | output | high | tt | 41.17 / 46.37 | 48.30 / 53.29 | 68.45 / 72.95 | 162.64 / 166.48 |
| mux2i_2 | output | high | tt_1y | 39.17 / 44.34 | 46.32 / 51.25 | 66.41 / 70.88 | 160.33 / 164.17 |
| mux2i_2 | output | high | tt_10y | 38.23 / 43.38 | 45.40 / 50.30 | 65.48 / 69.91 | 159.27 / 163.08 |
| mux2i_2 | output | low | tt | 90.87 / 94.18 | 96.48 / 100.04 | 114.05 / 117.63 | 199.02 / 202.11 |
| mux2i_2 | output | low | tt_1y | 88.35 / 91.71 | 94.01 / 97.59 | 111.60 / 115.16 | 196.11 / 199.20 |
| mux2i_2 | output | low | tt_10y | 87.18 / 90.55 | 92.85 / 96.45 | 110.45 / 113.99 | 194.73 / 197.80 |
| mux2i_2 | int_S | high | tt | 42.72 / 47.04 | 44.76 / 49.04 | 50.90 / 55.43 | 400.53 / 407.72 |
| mux2i_2 | int_S | high | tt_1y | left out / 45.40 | left out / 47.38 | left out / 53.85 | left out / 466.78 |
| mux2i_2 | int_S | high | tt_10y | left out / 44.63 | left out / 46.61 | left out / 53.11 | left out / 500.28 |
| mux2i_2 | int_S | low | tt | 84.63 / 88.77 | 86.84 / 90.82 | 91.85 / 95.93 | 170.55 / 168.02 |
| mux2i_2 | int_S | low | tt_1y | left out / left out | left out / left out | left out / left out | left out / left out |
| mux2i_2 | int_S | low | tt_10y | left out / left out | left out / left out | left out / left out | left out / left out |
| xnor2_1 | output | high | tt | 21.99 / 24.17 | 28.83 / 30.99 | 47.70 / 49.67 | 136.89 / 138.61 |
| xnor2_1 | output | high | tt_1y | 20.95 / 22.91 | 27.79 / 29.78 | 46.61 / 48.53 | 135.64 / 137.36 |
| xnor2_1 | output | high | tt_10y | 20.46 / 22.34 | 27.31 / 29.23 | 46.10 / 47.99 | 135.08 / 136.80 |
| xnor2_1 | output | low | tt | 46.82 / 48.29 | 52.49 / 54.04 | 69.46 / 70.91 | 148.14 / 149.36 |
| xnor2_1 | output | low | tt_1y | 45.55 / 47.04 | 51.25 / 52.81 | 68.16 / 69.62 | 146.42 / 147.64 |
| xnor2_1 | output | low | tt_10y | 44.95 / 46.45 | 50.66 / 52.23 | 67.55 / 68.99 | 145.58 / 146.80 |
| xnor2_1 | int_A_B | high | tt | 38.07 / 41.71 | 40.89 / 44.53 | 45.86 / 49.86 | 128.23 / 119.70 |
| xnor2_1 | int_A_B | high | tt_1y | 36.42 / 40.09 | 39.14 / 42.83 | 43.98 / 48.02 | 130.23 / 120.73 |
| xnor2_1 | int_A_B | high | tt_10y | 35.64 / 39.34 | 38.32 / 42.04 | 43.10 / 47.15 | 131.27 / 121.23 |
| xnor2_1 | int_A_B | low | tt | 50.06 / 53.39 | 52.75 / 56.19 | 57.46 / 61.46 | 111.37 / 100.43 |
| xnor2_1 | int_A_B | low | tt_1y | left out / 52.32 | left out / 55.07 | left out / 60.27 | left out / 99.91 |
| xnor2_1 | int_A_B | low | tt_10y | left out / 51.83 | left out / 54.56 | left out / 59.71 | left out / 99.73 |
| inv_1 | output | high | tt | 34.57 / 36.23 | 42.14 / 43.80 | 63.02 / 64.49 | 157.89 / 159.14 |
| inv_1 | output | high | tt_1y | 32.79 / 34.49 | 40.42 / 42.08 | 61.25 / 62.71 | 155.83 / 157.08 |
| inv_1 | output | high | tt_10y | 31.96 / 33.68 | 39.61 / 41.29 | 60.42 / 61.88 | 154.86 / 156.11 |
| inv_1 | output | low | tt | 74.45 / 75.65 | 80.49 / 81.84 | 98.65 / 99.93 | 182.86 / 183.95 |
| inv_1 | output | low | tt_1y | 72.59 / 73.82 | 78.68 / 80.01 | 96.77 / 98.07 | 180.55 / 181.61 |
| inv_1 | output | low | tt_10y | 71.73 / 72.98 | 77.82 / 79.16 | 95.90 / 97.18 | 179.42 / 180.52 |
| inv_2 | output | high | tt | 66.15 / 67.77 | 73.76 / 75.49 | 96.15 / 97.77 | 198.39 / 199.77 |
| inv_2 | output | high | tt_1y | 62.62 / 64.30 | 70.35 / 72.12 | 92.76 / 94.38 | 194.61 / 195.98 |
| inv_2 | output | high | tt_10y | 60.99 / 62.69 | 68.76 / 70.55 | 91.18 / 92.80 | 192.86 / 194.20 |
| inv_2 | output | low | tt | 145.86 / 147.05 | 151.89 / 153.23 | 170.52 / 171.89 | 261.78 / 262.97 |
| inv_2 | output | low | tt_1y | 142.30 / 143.48 | 148.33 / 149.67 | 166.95 / 168.33 | 257.78 / 258.97 |
| inv_2 | output | low | tt_10y | 140.61 / 141.83 | 146.67 / 148.02 | 165.27 / 166.67 | 255.86 / 257.03 |
| inv_4 | output | high | tt | 129.30 / 132.23 | 136.67 / 139.92 | 159.98 / 163.17 | 270.91 / 273.66 |
| inv_4 | output | high | tt_1y | 122.32 / 125.35 | 129.86 / 133.17 | 153.30 / 156.52 | 263.91 / 266.59 |
| inv_4 | output | high | tt_10y | 119.05 / 122.15 | 126.68 / 130.02 | 150.20 / 153.42 | 260.59 / 263.34 |
| inv_4 | output | low | tt | 288.66 / 290.91 | 294.53 / 297.03 | 313.28 / 315.91 | 410.22 / 412.66 |
| inv_4 | output | low | tt_1y | 281.66 / 283.91 | 287.53 / 290.09 | 306.28 / 308.91 | 402.84 / 405.28 |
| inv_4 | output | low | tt_10y | 278.34 / 280.66 | 284.28 / 286.78 | 303.03 / 305.66 | 399.41 / 401.78 |
| inv_8 | output | high | tt | 255.67 / 261.28 | 262.66 / 268.84 | 285.91 / 292.34 | 405.03 / 410.84 |
| inv_8 | output | high | tt_1y | 241.77 / 247.55 | 248.92 / 255.27 | 272.53 / 279.03 | 391.66 / 397.41 |
| inv_8 | output | high | tt_10y | 235.27 / 241.17 | 242.55 / 248.95 | 266.28 / 272.78 | 385.34 / 391.09 |
| inv_8 | output | low | tt | 574.19 / 578.69 | 579.94 / 584.81 | 598.56 / 603.56 | 698.44 / 703.44 |
| inv_8 | output | low | tt_1y | 560.31 / 564.81 | 566.06 / 570.94 | 584.69 / 589.81 | 684.31 / 689.31 |
| inv_8 | output | low | tt_10y | 553.81 / 558.31 | 559.56 / 564.44 | 578.19 / 583.31 | 677.69 / 682.69 |
| nand2_1 | output | high | tt | 34.96 / 36.79 | 42.54 / 44.34 | 63.38 / 64.98 | 158.20 / 159.55 |
| nand2_1 | output | high | tt_1y | 33.18 / 35.05 | 40.82 / 42.63 | 61.61 / 63.20 | 156.14 / 157.48 |
| nand2_1 | output | high | tt_10y | 32.36 / 34.25 | 40.01 / 41.83 | 60.77 / 62.37 | 155.17 / 156.55 |
| nand2_1 | output | low | tt | 46.43 / 47.72 | 52.14 / 53.57 | 69.20 / 70.54 | 147.95 / 149.08 |
| nand2_1 | output | low | tt_1y | 45.14 / 46.46 | 50.89 / 52.32 | 67.90 / 69.24 | 146.20 / 147.36 |
| nand2_1 | output | low | tt_10y | 44.54 / 45.86 | 50.30 / 51.74 | 67.27 / 68.62 | 145.39 / 146.52 |
| nor2_1 | output | high | tt | 20.36 / 22.19 | 27.62 / 29.28 | 46.78 / 48.25 | 136.14 / 137.45 |
| nor2_1 | output | high | tt_1y | 19.37 / 21.22 | 26.64 / 28.29 | 45.72 / 47.18 | 134.92 / 136.23 |
| nor2_1 | output | high | tt_10y | 18.91 / 20.77 | 26.18 / 27.83 | 45.23 / 46.69 | 134.36 / 135.67 |
| nor2_1 | output | low | tt | 74.74 / 76.07 | 80.82 / 82.26 | 98.96 / 100.35 | 183.14 / 184.30 |
| nor2_1 | output | low | tt_1y | 72.90 / 74.24 | 79.01 / 80.45 | 97.10 / 98.48 | 180.83 / 181.95 |
| nor2_1 | output | low | tt_10y | 72.02 / 73.38 | 78.15 / 79.59 | 96.21 / 97.59 | 179.70 / 180.86 |
| buf_4 | output | high | tt | 131.27 / 134.33 | 138.55 / 141.80 | 161.52 / 164.64 | 271.97 / 274.59 |
| buf_4 | output | high | tt_1y | 124.27 / 127.41 | 131.70 / 134.98 | 154.80 / 157.95 | 264.91 / 267.53 |
| buf_4 | output | high | tt_10y | 121.01 / 124.20 | 128.52 / 131.83 | 151.67 / 154.83 | 261.66 / 264.22 |
| buf_4 | output | low | tt | 300.78 / 304.66 | 306.03 / 310.09 | 323.53 / 327.47 | 417.59 / 421.09 |
| buf_4 | output | low | tt_1y | 294.09 / 297.97 | 299.34 / 303.41 | 316.78 / 320.72 | 410.41 / 413.91 |
| buf_4 | output | low | tt_10y | 290.97 / 294.84 | 296.22 / 300.28 | 313.59 / 317.59 | 407.03 / 410.53 |
| buf_4 | int_A | high | tt | 45.00 / 48.25 | 46.32 / 49.58 | 49.39 / 52.69 | 58.11 / 61.89 |
| buf_4 | int_A | high | tt_1y | 43.27 / 46.58 | 44.68 / 47.97 | 47.72 / 51.06 | 56.20 / 60.00 |
| buf_4 | int_A | high | tt_10y | 42.47 / 45.81 | 43.92 / 47.23 | 46.94 / 50.29 | 55.31 / 59.12 |
| buf_4 | int_A | low | tt | 86.93 / 90.27 | 88.76 / 92.04 | 92.52 / 95.84 | 103.12 / 107.05 |
| buf_4 | int_A | low | tt_1y | 85.24 / 88.66 | 87.18 / 90.51 | 90.95 / 94.30 | 101.37 / 105.35 |
| buf_4 | int_A | low | tt_10y | 84.48 / 87.93 | 86.46 / 89.79 | 90.20 / 93.59 | 100.54 / 104.55 |
<!-- end side-by-side -->

<!-- begin histograms: written by `wuqrit report`, which replaces what stands here -->
Over the 660 grid points into inv_1 A that both views ship, the extracted Qcrit lies -9.8% to +17.0% from the plain one (median +2.6%).

![Difference of the extracted Qcrit from the plain one](figures/plain_extracted_difference.png)

The held-out errors of the benches come from signoff's spec/values.csv of run signoff-23 (verdicts: extracted PASS, plain PASS).

![Held-out errors of the benches of both views](figures/bench_errors.png)
<!-- end histograms -->

## The Liberty against the kit's tables

signoff's reference check compares the library's delay and slew tables with the kit's tt tables of the
same cells and arcs, at every point of the library's own grid that lies inside the kit's table (the largest
load of some cells lies beyond it), and writes each pair to models/reference.tt.csv. The error
below is (own - kit) / |kit|, so a positive one is slower than the kit. The median absolute error over all
cells of each view equals signoff's own figure, kit_median_error_tt_VIEW_pct. The worst errors lie at
slow inputs into light loads, where the fall delays of the inverting cells pass through zero: at 1.5 ns
and 1.7 fF the kit gives inv_2 -1.60 ps, where the plain table has -45.0 ps and the extracted one
-25.4 ps. tests/test_report.py checks inv_1's row against its rows of the CSV.

Since run liberty-7, each side state of o22ai_1 and of mux2i_2 A0 and A1 has a timing group of its own,
and signoff sets each of them against the kit's one table of that pin. That quadruples o22ai_1's entries
and doubles mux2i_2's, and a state other than the one the kit's table describes lies off it, so the median of the extracted view went from 4.20% (run signoff-15) to 5.31% (run signoff-19) and that of
the plain view from 10.39% (signoff-16) to 11.01% (signoff-19), against bounds of 10% and 25%. With each
edge from its operating point (run liberty-8) they are 5.43% and 10.91% (signoff-23).

<!-- begin kit-comparison: written by `wuqrit report`, which replaces what stands here -->
Plain view, 21072 entries, from signoff's models/reference.tt.csv of run signoff-23 (median absolute error / worst error, %):

| Cell | Entries | rise delay | fall delay | rise slew | fall slew | All |
|---|---|---|---|---|---|---|
| nor3_1 | 1440 | 7.4 / -29.7 | 12.1 / -342.2 | 10.6 / -30.2 | 10.4 / -45.9 | 9.7 / -342.2 |
| nand4_2 | 1920 | 8.9 / -32.3 | 13.6 / -53.7 | 11.0 / -37.8 | 11.2 / -36.7 | 11.0 / -53.7 |
| o22ai_1 | 7680 | 5.0 / -32.5 | 15.8 / -141.0 | 8.0 / -53.3 | 10.5 / -65.2 | 9.2 / -141.0 |
| mux2i_2 | 3456 | 22.9 / -61.6 | 19.1 / -112.6 | 25.2 / -50.5 | 17.8 / -47.8 | 21.4 / -112.6 |
| xnor2_1 | 1920 | 14.6 / -44.7 | 13.8 / -114.6 | 11.3 / -36.8 | 10.0 / -37.2 | 12.6 / -114.6 |
| inv_1 | 528 | 20.1 / +35.3 | 12.7 / -298.0 | 9.6 / +29.6 | 6.4 / -42.1 | 11.4 / -298.0 |
| inv_2 | 528 | 12.8 / +20.5 | 4.2 / -2710.0 | 5.1 / +17.7 | 2.4 / -24.0 | 5.1 / -2710.0 |
| inv_4 | 528 | 2.7 / -23.0 | 6.2 / -970.4 | 4.5 / -26.2 | 7.2 / -32.4 | 5.0 / -970.4 |
| inv_8 | 480 | 7.6 / -30.0 | 8.5 / -286.8 | 10.3 / -33.4 | 7.4 / -36.0 | 8.7 / -286.8 |
| nand2_1 | 1056 | 10.4 / +19.3 | 5.2 / -182.5 | 7.9 / -21.7 | 3.8 / -27.9 | 6.4 / -182.5 |
| nor2_1 | 1056 | 12.1 / +22.8 | 7.6 / -830.9 | 10.7 / +23.4 | 4.8 / -37.3 | 9.0 / -830.9 |
| buf_4 | 480 | 11.7 / -21.6 | 3.5 / -10.9 | 8.0 / -24.1 | 9.1 / -12.9 | 8.0 / -24.1 |
| all cells | 21072 | 9.9 / -61.6 | 13.9 / -2710.0 | 10.6 / -53.3 | 10.1 / -65.2 | 10.9 / -2710.0 |

Extracted view, 21024 entries, from signoff's models/reference.tt.csv of run signoff-23 (median absolute error / worst error, %):

| Cell | Entries | rise delay | fall delay | rise slew | fall slew | All |
|---|---|---|---|---|---|---|
| nor3_1 | 1440 | 16.1 / +26.2 | 2.4 / -36.7 | 17.9 / +26.6 | 1.9 / -6.0 | 9.6 / -36.7 |
| nand4_2 | 1920 | 3.5 / +7.4 | 2.8 / +15.3 | 2.5 / +8.4 | 3.3 / -7.5 | 3.0 / +15.3 |
| o22ai_1 | 7680 | 6.7 / +16.0 | 6.3 / -78.8 | 8.2 / +43.0 | 3.1 / -43.1 | 6.4 / -78.8 |
| mux2i_2 | 3456 | 11.8 / -39.5 | 5.9 / -59.4 | 15.5 / -19.4 | 7.8 / +24.6 | 9.5 / -59.4 |
| xnor2_1 | 1920 | 2.2 / +9.7 | 1.0 / -13.3 | 2.1 / +6.8 | 2.1 / +5.6 | 1.9 / -13.3 |
| inv_1 | 528 | 26.6 / +60.1 | 3.8 / -170.5 | 12.3 / +38.9 | 3.9 / +6.7 | 10.0 / -170.5 |
| inv_2 | 528 | 16.1 / +32.0 | 2.3 / -1486.9 | 9.2 / +27.5 | 3.7 / +11.0 | 6.7 / -1486.9 |
| inv_4 | 528 | 3.4 / +11.5 | 4.6 / -74.8 | 1.4 / -5.7 | 3.4 / -11.9 | 3.0 / -74.8 |
| inv_8 | 480 | 2.0 / -10.0 | 7.2 / +3099.7 | 4.5 / -11.5 | 2.3 / -13.5 | 3.8 / +3099.7 |
| nand2_1 | 1056 | 17.9 / +32.9 | 5.1 / -43.5 | 11.0 / +34.7 | 6.6 / +19.9 | 8.7 / -43.5 |
| nor2_1 | 960 | 20.6 / +29.6 | 1.8 / -281.7 | 18.5 / +30.9 | 2.0 / +7.3 | 9.0 / -281.7 |
| buf_4 | 528 | 1.1 / -3.3 | 6.6 / +10.6 | 1.4 / +6.5 | 4.9 / +14.0 | 2.3 / +14.0 |
| all cells | 21024 | 7.4 / +60.1 | 4.0 / +3099.7 | 8.2 / +43.0 | 3.4 / -43.1 | 5.4 / +3099.7 |

![Delay and slew entries of both views against the kit's tt tables](figures/kit_errors.png)
<!-- end kit-comparison -->

## Aging in the library

Each cell's worst delay change from tt to each aged corner, beside its Qcrit change. The delay change is
taken at the fastest input slew of each table (0.01 ns), where the delay is that of the cell's own network
into its load, over every load and timing group of the cell, and the worst is the greatest slow-down. A
rising output is driven by the pull-up, which NBTI weakens and which holds a node high, so the rise delay
stands beside the Qcrit held high, and the fall delay beside the Qcrit held low; the Qcrit change is that
of the output into inv_1 A at +0 fF. This is a study and gates nothing.

<!-- begin library-aging: written by `wuqrit report`, which replaces what stands here -->
Plain view, from liberty/plain and models/plain/qcrit_tables.csv:

| Cell | rise delay, 1 y | Qcrit held high, 1 y | rise delay, 10 y | Qcrit held high, 10 y | fall delay, 1 y | Qcrit held low, 1 y | fall delay, 10 y | Qcrit held low, 10 y |
|---|---|---|---|---|---|---|---|---|
| nor3_1 | +6.9% | -4.5% | +10.4% | -6.5% | +2.2% | -2.5% | +3.3% | -3.6% |
| nand4_2 | +5.9% | -5.0% | +8.9% | -7.4% | +3.2% | -2.7% | +4.7% | -4.0% |
| o22ai_1 | +6.5% | -4.8% | +9.8% | -7.0% | +2.7% | -2.7% | +4.0% | -4.0% |
| mux2i_2 | +6.5% | -4.9% | +9.8% | -7.1% | +4.3% | -2.8% | +6.4% | -4.1% |
| xnor2_1 | +6.5% | -4.7% | +9.8% | -7.0% | +4.6% | -2.7% | +6.9% | -4.0% |
| inv_1 | +5.9% | -5.2% | +9.0% | -7.6% | +2.3% | -2.5% | +3.4% | -3.7% |
| inv_2 | +5.9% | -5.3% | +9.0% | -7.8% | +2.3% | -2.4% | +3.4% | -3.6% |
| inv_4 | +5.9% | -5.4% | +9.0% | -7.9% | +2.3% | -2.4% | +3.4% | -3.6% |
| inv_8 | +5.9% | -5.4% | +9.0% | -8.0% | +2.3% | -2.4% | +3.4% | -3.5% |
| nand2_1 | +5.9% | -5.1% | +8.9% | -7.4% | +2.8% | -2.8% | +4.1% | -4.1% |
| nor2_1 | +6.5% | -4.9% | +9.8% | -7.1% | +2.2% | -2.5% | +3.3% | -3.6% |
| buf_4 | +5.7% | -5.3% | +8.5% | -7.8% | +5.4% | -2.2% | +8.1% | -3.3% |

Extracted view, from liberty/extracted and models/extracted/qcrit_tables.csv:

| Cell | rise delay, 1 y | Qcrit held high, 1 y | rise delay, 10 y | Qcrit held high, 10 y | fall delay, 1 y | Qcrit held low, 1 y | fall delay, 10 y | Qcrit held low, 10 y |
|---|---|---|---|---|---|---|---|---|
| nor3_1 | +6.8% | -3.8% | +10.3% | -5.6% | +2.2% | -2.4% | +3.3% | -3.5% |
| nand4_2 | +5.9% | -4.7% | +8.9% | -6.9% | +3.2% | -2.5% | +4.7% | -3.7% |
| o22ai_1 | +6.5% | -4.3% | +9.8% | -6.2% | +2.7% | -2.6% | +4.0% | -3.8% |
| mux2i_2 | +6.5% | -4.4% | +9.8% | -6.5% | +4.5% | -2.6% | +6.7% | -3.8% |
| xnor2_1 | +6.5% | -5.2% | +9.8% | -7.6% | +4.9% | -2.6% | +7.3% | -3.8% |
| inv_1 | +5.9% | -4.8% | +9.0% | -7.1% | +2.3% | -2.4% | +3.4% | -3.5% |
| inv_2 | +5.9% | -5.1% | +9.0% | -7.5% | +2.3% | -2.4% | +3.4% | -3.5% |
| inv_4 | +5.9% | -5.2% | +9.0% | -7.6% | +2.3% | -2.4% | +3.4% | -3.5% |
| inv_8 | +5.9% | -5.3% | +9.0% | -7.7% | +2.3% | -2.4% | +3.4% | -3.5% |
| nand2_1 | +5.9% | -4.7% | +8.9% | -6.9% | +2.8% | -2.7% | +4.2% | -3.9% |
| nor2_1 | +6.5% | -4.4% | +9.8% | -6.4% | +2.2% | -2.4% | +3.3% | -3.5% |
| buf_4 | +5.6% | -5.1% | +8.5% | -7.5% | +5.5% | -2.2% | +8.3% | -3.2% |
<!-- end library-aging -->

## Bundled designs

Both designs were mapped onto liberty/extracted/wuqrit_extracted_tt.lib and placed and routed by
`wuqrit map` and `wuqrit route` (run route-1), and written again by `make -j2 designs` on a clean clone
(run designs-1).

| Design | Cells | Nets | Ports | Die | Route, one thread (route-1) |
|---|---|---|---|---|---|---|
| b02 | 21 (inv_1 6, nand2_1 2, nor2_1 10, nor3_1 2, o22ai_1 1) | 25 | 4 in, 4 out | 50 um x 50 um | 68 s |
| alu | 121, every cell of the library (mux2i_2 24, nor2_1 38, inv_1 15, nand2_1 12, o22ai_1 8, inv_2 8, nor3_1 7, xnor2_1 4, nand4_2 2, inv_4, inv_8 and buf_4 1 each) | 141 | 20 in, 10 out | 80 um x 80 um | 92 s |

Yosys's equivalence check proves each committed mapped netlist equal to its RTL with the cells' Liberty
functions, and b02's RTL and mapped netlist both give the state table at all 16 inputs
(tests/test_design_mapping.py). Each routed netlist has the mapped netlist's ports, instances, masters
and connections, no flow log reports ODB-0383, and detailed routing ended with 0 violations in both
designs. In designs-1, `make -j2 designs` took 154 s on two cores (taskset -c 2,3) and wrote the mapped
netlists, the flow configurations and the routed netlists of both designs byte for byte. The SPEF of
each came back equal but for its *DATE line, which OpenRCX stamps with the time of the run.

The loads of the routed designs through OpenSTA (`wuqrit loads`, run route-1's files):

| Net | Driver | Fan-out | Wire | Total at tt | Total at tt_10y |
|---|---|---|---|---|---|---|
| b02 _06_ | inv_1 | nor2_1 B, nor2_1 A | 2.1994 fF | 7.1494 fF | 7.0954 fF |
| b02 _01_ | inv_1 | nor2_1 A, nor3_1 B, nor2_1 B | 1.6212 fF | 9.2852 fF | 9.2032 fF |
| b02 u_next | nor3_1 | output port, set_load 5 fF | 1.0353 fF | 6.0353 fF | 6.0353 fF |
| alu sel_n | inv_8 | 16 mux2i_2 S | 18.9062 fF | 130.2502 fF | 128.8262 fF |
| alu op1_buf | buf_4 | 8 mux2i_2 S | 13.8613 fF | 69.5333 fF | 68.8213 fF |
| alu m_n | inv_4 | 8 o22ai_1 B1 | 17.1306 fF | 38.2026 fF | 37.9786 fF |

The totals are OpenSTA's larger sum, over the rise or over the fall pin capacitances. For _06_ at tt the
SPEF's 2.199431 fF plus the rise capacitances of nor2_1 B (2.508 fF) and nor2_1 A (2.442 fF) is
7.149431 fF, and OpenSTA gives 7.149431 fF; with the fall capacitances it is 7.141431 fF, OpenSTA's
smaller total (tests/test_design_loads.py). The aged totals are lower because the aged Liberty's pin
capacitances are.

Two ways of reading the ages into one OpenSTA run gave wrong totals, both seen on the first hand run of
the flow on b02 (run flow-1). With one SPEF read once and shared by the three scenes, net _05_ at tt_1y
came out at 2.7546 fF against its SPEF's 0.2446 fF plus the 1-year rise capacitance of nor2_1 B,
2.7366 fF, and the delay calculation's pi model was the same in every scene. With the SPEF read under a
name of its own for each scene, every scene's total is the hand sum. The constraints read before the
scenes were defined were lost: u_next came out at 1.0353 fF with no set_load. OpenSTA counts an output
port's set_load in the net's pin capacitance, not in its wire capacitance.

`wuqrit sdf` wrote the SDF of each design at each age and read each back with every arc annotated: 84
delay arcs of b02 and 576 of alu, with no warning, in both views (tests/test_design_sdf.py).

## Per-net report of the bundled designs

`wuqrit nets` wrote reports/b02 and reports/alu from the extracted view's model, tables, thresholds and
transistor areas (runs nets-1 and nets-2). Each receiver's threshold at its worst side state comes from
models/extracted/thresholds.csv, which `wuqrit drivers` measured for every input pin at each side state
and corner (run drivers-1), and each cell's gate and junction area from models/extracted/areas.csv (run
drivers-2).

| Design | Struck nodes | Node and polarity rows | From the model | Direct searches | From a table | Aged table left out | A_TOT |
|---|---|---|---|---|---|---|---|---|
| b02 | 21 nets, 4 primary inputs | 42 | 26 | 17 | 0 | 0 | 35.947 um^2 |
| alu | 121 nets, 29 internal nodes, 20 primary inputs | 300 | 174 | 68 | 58 | 24 | 387.230 um^2 |

A direct search was needed wherever an input lay outside the model's recorded range. In every direct
row but sel_n's, that input was the threshold margin of the deciding receiver, nor2_1 B, nor3_1 B or
nor3_1 C, which lay 0.5 mV to 10.3 mV outside the margins that the fit and the held-out points span
(0.9903 to 1.0205 V held high, 0.7795 to 0.8097 V held low), as each row's note states for its first
direct age. nor2_1 B switches at 0.7790 V at tt, for one. alu's select net sel_n, an inv_8 into 16 mux2i_2 S
pins, loads its driver with 106.32 fF held high and 120.76 fF held low, past the model's 103.73 and
104.37 fF, and was searched directly: 415.72 fC held high and 724.94 fC held low at tt, 395.97 and
703.81 fC at tt_10y. The searches took 2 minutes for b02's 60 points and 14 minutes for alu's 282 on two
cores, and are kept in reports/DESIGN/direct_searches.csv, so that the report is written again in about
3 s a design (tests/test_design_report.py writes both and compares them with the committed files). On
a clean clone, `make` made the virtual environment and wrote both reports in 72 s on two cores, and
`git status` was clean afterwards, the pictures included (run main-1).

The total change of the normalised generation probability, from reports/DESIGN/pgen.csv:

| 1/sigma | b02, 1 year | b02, 10 years | alu, 1 year | alu, 10 years |
|---|---|---|---|---|---|
| 1 fC | +115.99% | +211.81% | +118.62% | +215.94% |
| 2 fC | +54.67% | +90.18% | +54.94% | +90.45% |
| 5 fC | +21.41% | +33.02% | +22.62% | +34.97% |
| 10 fC | +11.22% | +16.93% | +12.82% | +19.43% |
| 20 fC | +6.21% | +9.27% | +7.57% | +11.34% |
| 50 fC | +2.81% | +4.17% | +3.51% | +5.21% |
| 100 fC | +1.47% | +2.17% | +1.86% | +2.75% |

The reference document gives b02's change as over 11% at one year and over 17% at ten (its Fig. 5), on
its own process and at a sigma that it does not give. Here 1/sigma = 10 fC gives +11.22% and +16.93%.
Its NOR gates lose 17.8% to 21.3% of their Qcrit in ten years, where nor3_1 held high into inv_1 A loses
5.6% here, and the b02 nodes lose 5.1% to 7.0% held high and 3.0% to 4.1% held low. The change follows sigma times each node's
loss in fC, and the document gives neither sigma nor b02's Qcrit in fC, so the two meet only through the
choice of 1/sigma. alu's 24 mux2i_2 int_S nodes have no value held low at tt_1y and tt_10y, whose tables
are left out, so they are left out at every age: 10.296 um^2 of critical area.

## Path replay and strikes in context

The bench paths replays the worst path of each bundled design, timed by OpenSTA with the corner's Liberty
and the routed SPEF, from a write_path_spice deck on signoff's netlist at a 1 ps step. The bench
qcrit_incontext strikes the nets of those paths whose every receiver lies in the model's range, held high
and held low, each on a cut of the routed design, and sets the model against them. Run signoff-20 ended
with SIGNOFF PASS in both configurations, with 31 of 31 spec items and 8 of 8 faults in the extracted
one. The bound of paths.error_pct is 10%, and those of qcrit_incontext are 5% for error_pct and 20% for
aging_shift_error_pct. `python3 scripts/results_tables.py validation build/signoff/wuqrit` wrote both
tables from the benches' printout.

| Design | Corner | Paths | Worst path error | Worst stage delay error | Worst stage slew error |
|---|---|---|---|---|---|
| b02 | tt | 1 | -1.82% | -4.25% | -31.94% |
| b02 | tt_1y | 1 | -1.72% | -4.17% | -30.28% |
| b02 | tt_10y | 1 | -1.66% | -4.13% | -29.28% |
| alu | tt | 1 | -1.49% | +7.53% | -31.83% |
| alu | tt_1y | 1 | -1.47% | +7.39% | -32.22% |
| alu | tt_10y | 1 | -1.52% | +7.31% | -32.39% |

| Design | Corner | Strikes | Worst error | Where | Worst aging shift error | Where |
|---|---|---|---|---|---|---|
| b02 | tt | 2 | 0.03% | stato_next[1] high | none at t = 0 | |
| b02 | tt_1y | 2 | 0.39% | stato_next[1] high | 12.19% | stato_next[1] high |
| b02 | tt_10y | 2 | 0.54% | stato_next[1] high | 11.43% | stato_next[1] high |
| alu | tt | 12 | 4.62% | sum[7] high | none at t = 0 | |
| alu | tt_1y | 12 | 4.64% | y[7] high | 12.82% | sum[7] high |
| alu | tt_10y | 12 | 4.70% | y[7] high | 12.47% | sum[7] high |

Every replayed path lies within 2% of OpenSTA, slower in STA at every corner. A stage's own delay lies
within 7.5%, and a stage's output slew can lie 30% off, as b02's worst path at tt shows (signoff-20):

| Stage | Cell | Arc | Side | STA ps | ngspice ps | Error | Slew STA ps | ngspice ps | Error |
|---|---|---|---|---|---|---|---|---|---|
| _18_ | inv_1 | A fall, Y rise | | 82.5 | 79.5 | -3.67% | 48.8 | 49.8 | +2.11% |
| _23_ | nor2_1 | B rise, Y fall | A=0 | 36.5 | 35.1 | -3.85% | 35.0 | 23.8 | -31.94% |
| _24_ | nor2_1 | B fall, Y rise | A=0 | 163.2 | 156.3 | -4.25% | 184.4 | 203.0 | +10.05% |
| _36_ | nor2_1 | A rise, Y fall | B=0 | 70.5 | 72.7 | +3.17% | 49.1 | 53.8 | +9.70% |
| _37_ | nor2_1 | B fall, Y rise | A=0 | 195.7 | 194.8 | -0.42% | 221.3 | 228.3 | +3.16% |

OpenSTA keeps one slew a pin and edge, the slowest over every arc into it, so _23_/Y carries the 35.0 ps
of its A arc while the path's B edge gives 23.8 ps, and the next stage is timed from the slower slew.
The path's errors partly cancel, and that is why the printout gives each stage beside the path.

On alu's worst path, write_path_spice tied xnor2_1 _073_'s B to 0 from the cell's function, where STA
took A falling to Y falling through the group `when : "B"`. With B = 0, Y rose in the replay, and the
bench would fail the path; with B = 1 from the group's condition, Y falls as STA timed it
(tests/test_paths.py, run hand-2).

The strikes in context agree with the model within 0.54% on b02's port and within 4.70% on alu's nets.
The worst points are weak drivers held high into mux2i_2 data pins (xnor2_1 into A1 at sum[7], mux2i_2
into inv_2 A and the port y[7]), where the model lies under the strike, as it does on the unseen bench's
mux2i_2 S points. Three figures come from second simulations and a hand sum in the tests (run hand-2):

| Check | Figure | Against | Difference |
|---|---|---|---|
| b02's worst path at a 1 ps step and at 0.1 ps, tt | 539.16 ps | 539.15 ps | 0.00% |
| alu's worst path at a 1 ps step and at 0.1 ps, tt (run probe-7) | 3060.0 ps | 3060.0 ps | 0.00% |
| _37_ (nor2_1 B fall into stato_next[1]) replayed, against the cell alone with the replay's input slew and a lumped load | 194.84 ps | 197.41 ps | 1.3% |
| b02's _10_ (nand2_1 into inv_1 A) held high in context, against the tables' search at the SPEF's wire | 37.191 fC | 37.184 fC | 0.02% |
| stato_next[1]'s model load, against the SPEF's wire, the set_load and inv_1 A held low from pins.csv | hand sum | | exact |

The driver of a cut sits in the state that its table searched, the least Qcrit of every holding state
into inv_1 A, which the model was fitted on. drivers.csv marks another state weakest for o22ai_1 held
high, of the same strength. On alu's masked[4] (o22ai_1 into mux2i_2 A0), that state gives 28.354 fC in
context and the table's 26.217 fC, against the model's 26.549 fC, 6.36% and 1.27% (run hand-2). The first
probes of the bench used the drivers.csv state and missed on every o22ai_1 held high (probe-8).

Probe-8 also struck alu's op1_buf, a buf_4 into eight mux2i_2 S pins, which lies on no replayed path.
Held high at tt, the model gives 207.87 fC and the strike 220.98 fC, 5.93% (and 5.69% at tt_10y). With
every wire resistor shorted, the same cut gives 219.59 fC, so the miss is the model's, at a load of
57.6 fF of which 43.7 fF are select pins, not the wire's. The case stays in tests/test_incontext.py as a
listed miss (test_a_net_of_eight_select_pins_struck_in_context_meets_the_model): a strike 5% over the
model's Qcrit must cross, and it does not. The per-net report still takes the model for op1_buf.

A SPEF read 1000 times too large (tests/faults/spef_capacitance.patch) stops the in-context bench on its
first net, where OpenSTA's wire no longer equals the SPEF network that the bench strikes. signoff counts a
bench that stops as an error, not as a failed item, and so did not count the fault caught in run fault-1.
The fault's entry spef_capacitance_incontext is therefore the test that runs the bench's check on every
listed net at every age, which fails with "its SPEF network sums to".

### Time

| Part | Two cores (run time-2) |
|---|---|
| paths, one corner, through `signoff sim` | 38 s, 47 s and 35 s at tt, tt_1y and tt_10y |
| qcrit_incontext at tt, through `signoff sim` | 65 s |

A deck of alu's worst path, 19 stages and their receivers over 3.74 ns, takes 18 s at a 1 ps step, and
b02's 1.2 s. The two worst paths of each design doubled the paths bench's time, and the nets of the
second paths added two strikes a net, so the benches take one path of each design. An aged corner
strikes each net once more than tt, since its searches with the aging set to zero are tt's, kept by the
deck as simulated and the cells' subcircuits.

## Per-net report: refusals and labels

The design commands refuse the wrong inputs of a bad-input trial of commit f2dd319, write a report whole
or not at all, and name in each row the state that its value was computed in. Run old-1 ran the new tests
against the package of commit f2dd319, and every case fails there:

| Tests | Cases | Fail on f2dd319 |
|---|---|---|
| tests/test_design_spef.py | a net without its \*D_NET, negative values, a thousandfold *C_UNIT either way on both designs, the median at each end of the span, `wuqrit sdf` with a net missing | 21 of 21 |
| tests/test_design_refusals.py | a changed master, a direct search outside its bracket and two that disagree, 1/sigma past each end, a failed run that leaves every old file, a run folder of each run, each row counted once | 24 of 36 |
| tests/test_design_mapping.py | `wuqrit map --out` and `wuqrit loads --out` on another file of the design | 6 of 6 |
| tests/test_make.py | the main job without PDK_ROOT | 3 of 3 |
| tests/test_design_nets.py | the state of an internal, a direct and a model row, and a port's inv_1 on each path | 9 of 9 (3 of them at setup) |

The 12 tests of tests/test_design_refusals.py that pass on f2dd319 hold what it already did right: it read
the committed direct searches, took the ends of each bracket and a 1/sigma inside the range, and refused
a garbled row. On f2dd319, `wuqrit map --out` overwrote the b02 folder's RTL, constraints, flow
configuration, routed netlist and SPEF in the run's own copy, and the failed-run test left its nets.csv
rewritten. tests/test_make.py's nine targets that read the kit named PDK_ROOT there too.

Run nets-3 wrote both reports again with every repair. The model values of a port net now hold the
receiving inv_1 A's pin capacitance as the direct searches did, and no point needed a new search.

| Design | Rows | State named anew | Load and Qcrit changed | Rows changed in all |
|---|---|---|---|---|
| b02 | 50 | 16 | 8 | 20 |
| alu | 340 | 155 | 36 | 165 |

The state changes are the rows whose table or search ran in another state than the one that drivers.csv
marks weakest: b02's nor2_1 held low (A=1 B=0 before, A=0 B=1 now, ten rows, six of them direct), nor3_1
held low, nand2_1 held high and both o22ai_1 rows, and in alu the 48 mux2i_2 int_S rows (A0=0 A1=0 S=0
before, A0=1 A1=0 S=0 now) and the rows of the same cells. The critical area of each row is still that of
the drivers.csv state. Whether it should follow the named state is open: equation (12) pairs each
state's area with that state's own Qcrit, and in nine cell, node and polarity pairs the two areas differ
(o22ai_1 held high: 0.754 um^2 shown, 0.185 um^2 for the table's state). The load changes are
the four port nets of b02 and the ten of alu, held high and held low, and in alu the 16 int_S rows of
the muxes that drive y[k], whose output load the port's pin now raises. b02's u_next held high moved from
6.0353 fF and 23.4748 fC to 7.9498 fF and 25.9007 fC, and from rank 7 to 9. The change of the generation
probability moved by less than 0.1 point (Current figures). The summary now counts each row once, and a
row whose ages come from different sources as mixed: b02 25 model, 16 direct and 1 mixed of 42 rows, where
it gave 26 and 17 before.

## CI with path replay, strikes in context and the per-net report's repairs

| Part | ci-42, before, two cores | ci-52, two cores, quiet | ci-50, six cores, beside ci-49 |
|---|---|---|---|
| virtual environment and package install | 65 s | 59 s | 56 s |
| unit tests | 162 s (503 tests) | 233 s (637 tests, 4 listed misses), beside the extracted signoff | 272 s |
| nor3_1 tables at tt and tt_10y rebuilt | 32 s | beside the extracted signoff | 57 s |
| signoff, extracted: logic, liberty, reference, arcs and 16 benches | 1230 s | 1636 s, with the unit tests and the rebuilt rows beside it | |
| signoff, extracted: faults | 416 s (7) | 262 s (8) | |
| signoff, plain | 1389 s | 1425 s | |
| .ci/run in all | 3294 s (54.9 minutes) | 3390 s (56.5 minutes) | 1681 s (28.0 minutes) |

ci-52 ran `make test` as unit tests, rebuilt rows and signoff at once on two make jobs, and signoff's
rebuilt check ran before the rebuilt rows existed, so its extracted configuration ended SIGNOFF FAIL on
that check alone (every other check passed, and the plain configuration passed). `make test` now builds
the rebuilt rows first, 32 s on two cores in ci-42, and then runs the unit tests beside signoff, which
puts two-core CI at about 57 minutes, an estimate from ci-52's lines that no run measured whole. Beyond
the unit tests and the rebuilt rows that it now holds, the extracted line grew by 3.5 minutes on two
cores with the two new benches and the new tests, and the two Liberty faults gave back 2.6 minutes now
that signoff judges only their nor3_1 slice (104 arcs items, 5 s on 8 cores, where the whole arcs check
took 91 s). ci-51, the same tree before that, reached the extracted faults 32.6 minutes after it started,
where ci-52 reached them 28.5 minutes in. ci-53 ran the commit that records these figures on 8 cores.

## A design of your own and the ranking by share

A design is now a folder with its RTL and a design.toml, and b02 and alu are two such folders. Their
design.toml files are what `wuqrit new` writes from their RTL (b02 at the default utilisation of 0.3, which
its 83.8 um^2 of cells leave at the least core of 40 um, and alu at 0.16, whose 774.5 um^2 give 70 um, run
area-1). In
run byte-1, `wuqrit map` and `wuqrit route` of both designs wrote the mapped and routed netlists and
config.mk again byte for byte, and each SPEF differed only in its *DATE line. The routes took 74 s (b02)
and 98 s (alu).

tests/cases/cmp4 holds a 4-bit comparator that maps onto 29 cells (7 inv_1, 9 nand2_1, 5 nor2_1, 5 nor3_1
and 3 xnor2_1) with 37 nets. Run own-1 took it from `wuqrit new` to its report from a working folder
outside the checkout on two cores.

| Step | Time, two cores (own-1) | What it wrote into cmp4/ |
|---|---|---|
| `wuqrit new cmp4 --rtl .../cmp4.v --top cmp4` | 0.6 s | cmp4.v, design.toml, constraint.sdc |
| `wuqrit map cmp4` | 0.9 s | cmp4_mapped.v |
| `wuqrit route cmp4` | 80.1 s | config.mk (a core of 40 um), cmp4_routed.v, cmp4_routed.spef |
| `wuqrit loads cmp4` | 0.9 s | build/loads.csv |
| `wuqrit sdf cmp4` | 1.2 s | build/cmp4_extracted_tt.sdf, tt_1y and tt_10y |
| `wuqrit nets cmp4` | 278.8 s | report/, with 18 of its 64 node and polarity rows searched directly (156 search rows) |

Most of the nets step is the direct searches of points whose threshold margin lies outside the model's
range (nor2_1 B and nor3_1 B and C), which the refit of The model on every input pin covers. The same steps on 8 cores
took 1.2, 84.3, 1.0, 1.2 and 96.2 s for map to nets (the first run of the test, 01:04 UTC). Two working
folders gave the same direct searches, pgen.csv and routed netlist byte for byte. tests/test_design_own.py
runs every step with `nets --no-search`, which the refitted model of The model on every input pin lets
pass with no kept search.

The summary now ranks each node once by its share of the generation probability at tt, its term of
equation (12) over the sum. With the critical areas of drivers.csv's weakest state, b02's _09_ came first
at 10 fC (23.0%), eighth by least Qcrit. Its area held high was 0.754 um^2, while the state that its
table searched (A1=0 A2=1 B1=0 B2=0) has 0.185 um^2. With that area alone changed, _09_ fell to third
(probe-9). Each term now takes the area of the state that its value was computed in, the worst
sensitising state, in every node where the two differ (b02 16 rows, alu 107 rows, in nine cell, node and
polarity pairs), which closes the question left open in Per-net report: refusals and labels.

| b02 at 10 fC (nets-4) | Share | Least Qcrit tt | Rank by least Qcrit |
|---|---|---|---|
| _13_ (nor3_1) | 18.4% | 19.6777 fC | 1 |
| u_next (nor3_1) | 9.87% | 25.9007 fC | 9 |
| _09_ (o22ai_1) | 7.65% | 24.0440 fC | 8 |
| _15_ (nor2_1) | 7.05% | 22.5723 fC | 2 |
| _05_ (nor2_1) | 6.98% | 22.6660 fC | 3 |

The lifetime change at 10 fC moved from +11.26% and +17.00% to +10.91% and +16.46% for b02, and from
+12.79% and +19.38% to +12.75% and +19.33% for alu (Current figures). 10 fC stays the sweep value nearest
the document's 17% at ten years. Of the first ten nodes at 10 fC, b02 keeps 10, 10, 10, 10, 9, 8 and 8 in
its first ten at 1, 2, 5, 10, 20, 50 and 100 fC, and alu 6, 6, 9, 10, 10, 0 and 0. At 50 fC and above none
of alu's first ten at 10 fC stays in its first ten, so its ranking depends on 1/sigma, which the summary
states with the sweep beside it.

### CI with design folders and the ranking

| Part | ci-52, before, two cores, quiet | ci-56, two cores | ci-55, six cores |
|---|---|---|---|
| virtual environment and package install | 59 s | 62 s | 56 s |
| nor3_1 tables at tt and tt_10y rebuilt, with the nor3_1 extraction | beside the extracted signoff | 56 s | 55 s |
| unit tests | 233 s (637 tests), beside the extracted signoff | 374 s (729 tests, 4 listed misses), beside the extracted signoff | 440 s |
| signoff, extracted, with faults | 1898 s | 1872 s | 683 s |
| signoff, plain | 1425 s | 1267 s | 489 s |
| .ci/run in all | 3390 s (56.5 minutes) | 3258 s (54.3 minutes) | 1284 s (21.4 minutes) |

Both runs ended SIGNOFF PASS in both configurations, with the rebuilt check passed. The unit tests grew
by 92, and tests/test_design_own.py, which routes cmp4, is the longest at about 100 s. ci-56 shared the
machine with ci-55 and other runs on the other six cores, so its parts are not a quiet machine's. make-6
wrote both reports in 56 s on two cores with no PDK_ROOT, and `git status` was clean after it.

## The model on every input pin

The shared model records the range of its inputs over its fit's and held-out points, and refused a
threshold margin outside 0.9903 to 1.0205 V held high and 0.7795 to 0.8097 V held low. That left out
nor2_1 B and nor3_1 B and C by 0.5 to 10.3 mV, so 83 rows of the bundled reports and 18 of cmp4's took a
direct search for their threshold margin alone. nor3_1 C has the threshold nearest each rail of any pin
of models/VIEW/thresholds.csv, in both views and at every age, so it alone spans the margins. The fit
now reads its four drivers (inv_1, inv_4, nor3_1 and nand4_2) into nor3_1 C at the grid's loads at the
three corners in both views (tables-2, 252 rows a view), and the recorded margin runs from 0.9903 to
1.0308 V held high and from 0.7692 to 0.8097 V held low in both views (fit-2). tests/test_model.py
checks every pin and side state of thresholds.csv at every age against it, and fails on the model before.
The held-out cells inv_2 and nor2_1 gained points into nor3_1 C at 35 fF, which the fit never reads and
the unseen benches judge, and the fit's data and the held-out list stay disjoint (tests/test_held_out.py).

| View | Fit, worst and median (fit-1, 756 points) | Fit (fit-2, 924 points) |
|---|---|---|
| extracted | 3.91%, 1.75% | 3.93%, 1.72% |
| plain | 4.08%, 1.67% | 4.08%, 1.73% |

| Bench figure, worst | Extracted, before (ci-55) | Extracted, after (signoff-21) | Plain, before (ci-55) | Plain, after (signoff-21) |
|---|---|---|---|---|
| twelve drivers at held-out loads, error_pct | 4.335% (nor3_1) | 4.392% (nor3_1) | 4.195% (nor3_1) | 4.243% (nor3_1) |
| twelve drivers at held-out loads, aging_shift_error_pct | 15.665% (o22ai_1) | 15.037% (nor3_1) | 15.850% (xnor2_1) | 15.610% (nand2_1) |
| unseen, error_pct | 3.853% | 3.862% | 3.618% | 4.057% |
| unseen, aging_shift_error_pct | 16.983% | 10.357% | 15.286% | 12.867% |
| internal nodes, error_pct and aging_shift_error_pct | 2.236%, 10.589% | the same | 1.926%, 5.950% | the same |
| strikes in context, error_pct and aging_shift_error_pct | 4.697%, 12.816% | 4.705%, 17.561% | not run | not run |
| path replay, paths.error_pct | 1.821% | 1.821% | not run | not run |

The unseen benches' new points into nor3_1 C lie within 3.67% (extracted) and 4.06% (plain, inv_2 held
high at tt, the plain bench's worst point), and their aging shifts within 6.15% and 9.59%. Every limit of
signoff-21 held, and its faults were caught 8 of 8. The in-context aging shift rose by 4.7 points, still
under its 20% bound.

Run nets-5 wrote both reports again with the refitted model and no new search. b02 has no direct row
left, and alu two, sel_n held high and held low, whose notes name the load beyond the model's range
(106.321 and 120.759 fF at tt, where the model's loads end at 103.726 and 104.370 fF). Each value that
the model now gives in place of a direct search compares with the old search as follows (nets-4 against
nets-5, and own-1 against own-2 for cmp4).

| Design | Rows now from the model | Values | Median of the difference in magnitude | Worst difference |
|---|---|---|---|---|
| b02 | 17 | 50 | 1.51% | -3.78% (_13_ held high, tt_10y, nor3_1 into nor2_1 B) |
| alu | 66 | 198 | 1.17% | -3.83% (_004_ held high, tt_10y, nor3_1 into nor2_1 B) |
| cmp4 | 18 | 48 | 1.39% | -4.67% (_15_ held high, tt, xnor2_1 into nor3_1 C) |

| Receiver pin | Values | Median difference | Least and greatest |
|---|---|---|---|
| nor2_1 B | 177 | +1.26% | -3.83% to +3.34% |
| nor3_1 C | 64 | +0.92% | -4.67% to +3.06% |
| nor3_1 B | 33 | +0.78% | -3.68% to +1.96% |
| nand2_1 B | 11 | +0.68% | +0.07% to +0.95% |
| nor2_1 A | 8 | +0.70% | +0.42% to +1.04% |
| nor3_1 A | 3 | +0.62% | +0.12% to +0.86% |

The nand2_1 B, nor2_1 A and nor3_1 A values are rows whose least receiver was one of these pins once the
direct value on another receiver gave way to the model. The main job took 56 s on two cores before and
after (make-6, make-7), since every search was already kept, and cmp4's nets step went from 278.8 s to
3.1 s (own-1, own-2). The lifetime change of b02 at 10 fC moved from +10.91% and +16.46% to +11.10% and
+16.72%, and at 1 fC from +114.09% and +207.55% to +130.46% and +240.76%, where a small 1/sigma weighs
the lowest Qcrit most (Current figures).

### CI with the model on every input pin

ci-60 ran the commit of the refitted models and rewritten reports on six cores in 1348 s, green with
SIGNOFF PASS in both configurations and every bench figure of signoff-21 to the printed digit. Its parts
were 62 s for the environment, 57 s for the nor3_1 extraction and rebuilt rows, 747 s for the extracted
signoff with the unit tests beside it (527 s, 733 tests and 4 listed misses), and 482 s for the plain
signoff. ci-55 took 1284 s for the same parts before the refit. The refit adds four unseen points a view
and 168 fit points, which no CI part runs again, so the two-core time is expected near ci-56's 54.3
minutes. ci-61 measures it on commit 489de20, whose code this commit keeps, and ci-62 passed that commit on
six cores in 1026 s.

## Liberty from a held input

Every point of the delay, slew and output energy tables is now two transients, one for each edge of the
input pin, and each starts from the operating point of the state before its edge (run liberty-8). Up to
run liberty-7 each point was one transient that ramped the pin up and then down, so the second edge of
every arc began one settling window (1.1 ns or more) after the first. An output edge that charges the
series nodes of a pMOS stack (nor3_1's pull-up, and the pull-ups of o22ai_1 and mux2i_2) then found those
nodes still holding part of what the opposite edge had left, and was faster than the same edge of a cell
whose input had stood still. The search for each cell's largest load also takes each edge from its
operating point, as an instance of its own beside the opposite edge's. The input-pin energies were
already measured this way, and their decks are unchanged.

tests/test_liberty_hand.py holds the arcs below to a second deck of its own, one edge from the operating
point with a 1 ps step, within the arcs allowance. Each row failed on liberty-7's files (run edges-1,
where the rows stood as listed misses) and passes on liberty-8's (run edges-2). mux2i_2 has drive
strength 2, so the second load of its grid is 1.7 fF, where nor3_1's and o22ai_1's is 0.85 fF.

| View, corner | Arc and table | Point | liberty-7 | One edge from the operating point | liberty-8 |
|---|---|---|---|---|---|
| extracted, tt | mux2i_2 A1 fall, Y rise (`!A0&S`), rise_transition | 0.025 ns, 1.7 fF | 99.17 ps (-6.88%) | 106.50 ps | 106.54 ps (+0.04%) |
| plain, tt | mux2i_2 A1 fall, Y rise (`!A0&S`), rise_transition | 0.025 ns, 1.7 fF | 66.28 ps (-5.51%) | 70.14 ps | 70.20 ps (+0.08%) |
| extracted, tt | mux2i_2 A0 fall, Y rise (`!A1&!S`), rise_transition | 0.025 ns, 1.7 fF | 97.16 ps (-6.52%) | 103.93 ps | 103.98 ps (+0.04%) |
| extracted, tt | nor3_1 A fall, Y rise, cell_rise | 0.025 ns, 0.85 fF | 140.26 ps (-5.17%) | 147.90 ps | 147.89 ps (-0.01%) |
| plain, tt | nor3_1 A fall, Y rise, cell_rise | 0.025 ns, 0.85 fF | 96.95 ps (-5.52%) | 102.62 ps | 102.64 ps (+0.02%) |
| extracted, tt_10y | o22ai_1 B1 fall, Y rise (`A1&!A2&!B2`), rise_transition | 0.025 ns, 0.85 fF | 95.58 ps (-5.56%) | 101.21 ps | 101.22 ps (+0.02%) |
| plain, tt_10y | o22ai_1 B1 fall, Y rise (`A1&!A2&!B2`), rise_transition | 0.025 ns, 0.85 fF | 69.59 ps (-5.76%) | 73.84 ps | 73.83 ps (-0.01%) |

Between grid points the same test reads each table as a timer does, at the middle of the second, a
middle and the last interval of each axis (nine points a table), against the same deck:

| View, corner | Arc and table | Worst error over its allowance, liberty-7 (edges-1) | liberty-8 (edges-2) |
|---|---|---|---|
| extracted, tt | mux2i_2 A1 (`!A0&S`), rise_transition | 1.28 (-6.42% at 0.0425 ns, 2.35 fF) | 0.34 (+1.72% at 1.375 ns, 93.965 fF) |
| extracted, tt_10y | mux2i_2 A1 (`!A0&S`), rise_transition | 1.30 (-6.51% at 0.0425 ns, 2.35 fF) | 0.28 (+1.41% at 1.375 ns, 88.338 fF) |
| extracted, tt_10y | mux2i_2 A0 (`!A1&!S`), rise_transition | 1.22 (-6.11% at 0.0425 ns, 2.35 fF) | 0.28 (+1.41% at 1.375 ns, 88.338 fF) |
| extracted, tt_10y | o22ai_1 B1 (`A1&!A2&!B2`), rise_transition | 1.02 (-5.11% at 0.0425 ns, 1.175 fF) | 0.16 (+0.81% at 1.375 ns, 43.68 fF) |
| plain, tt | nor3_1 A, cell_rise | 0.99 (-4.97% at 0.0425 ns, 1.175 fF) | 0.06 (-0.32% at 1.375 ns, 5.25 fF) |

The worst point now lies in the last load interval, where the slew bends as the output approaches
max_transition, and no longer at light loads, where the stack's nodes weigh most.

`python3 scripts/grid_study.py` measured every cell centre of every arc of the four cells with a pMOS
stack (nor3_1, o22ai_1, mux2i_2 and nor2_1) in both views at the three ages, 276 tables a view of 110
centres each on the uncut grid, with each edge from its operating point (run grid-3). No centre lies over
0.8 of the allowance. The worst of a rising output, the edge through the stack, is 0.39 in the extracted
view (o22ai_1 B2 at A1=1 A2=1 B1=0, transition_rise, tt, 1.375 ns and 48.5 fF) and 0.52 in the plain view
(nor3_1 C, transition_rise, tt, 0.2 ns and 0.675 fF), and the worst of all is 0.71, a fall delay at
1.375 ns and 135 fF, beyond each cell's max_capacitance. The other eight cells were not run again.

### What changed in the files

Every arc, group, grid and corner stands as it was: no group was added or dropped, each pin's split is
the same, and every table keeps its count of loads (run probe-10). Each view and corner has 10824 delay
and 10824 slew points (10872 in the plain view at tt), of which 567 to 729 delays and 848 to 946 slews
moved by more than 1%:

| View | Largest delay change | Largest slew change | Largest output energy change |
|---|---|---|---|
| extracted | +5.71% to +5.80% (nor3_1 A cell_rise) | +7.57% to +7.68% (mux2i_2 A1 `!A0&S` rise_transition) | +5.91% to +6.09% (xnor2_1 B `A` fall_power) |
| plain | +6.39% to +6.54% (nor3_1 A cell_rise) | -7.11% to -7.79% (nor3_1 A rise_transition) | +6.50% to +6.67% (xnor2_1 B `A` fall_power) |

The plain nor3_1 A rise_transition that fell lies at slow inputs into the least load (1 ns at tt, 1.25 ns
at tt_10y, 0.5 fF). Between 10 and 15 of the 50 pin capacitances of a file moved, by at most 1.1%
(xnor2_1 B falling, extracted, run probe-10). The largest load, and with it max_capacitance, moved in two
cells only:

| Cell | extracted tt | extracted tt_1y | extracted tt_10y | plain tt | plain tt_1y | plain tt_10y |
|---|---|---|---|---|---|---|
| o22ai_1, liberty-7 | 66.09 fF | 62.24 fF | 60.45 fF | 67.85 fF | 64.00 fF | 62.24 fF |
| o22ai_1, liberty-8 | 65.99 fF | 62.15 fF | 60.36 fF | 67.75 fF | 63.90 fF | 62.15 fF |
| mux2i_2, liberty-7 | 134.32 fF | 126.69 fF | 123.04 fF | 137.50 fF | 129.88 fF | 126.32 fF |
| mux2i_2, liberty-8 | 133.93 fF | 126.32 fF | 122.68 fF | 137.50 fF | 129.69 fF | 126.13 fF |

The second simulations of tests/test_liberty_hand.py now run each edge from its operating point too. On
liberty-8's files (run edges-2) mux2i_2 A0's rise_power at `!A1&!S`, 0.7 ns and 1 fF is 21.837 fJ
written against 21.829 fJ by hand, where liberty-7 wrote 21.674 fJ, and every other figure of the
Second simulations table is unchanged to the printed digit. The pin capacitance sums of one b02 net in
tests/test_design_loads.py needed a new net: _06_'s two nor2_1 pins now sum to 0.005 fF more falling
than rising, so the test of the rise sum takes stato[0], whose five pins sum to 0.023 fF more rising
(run probe-11). The per-net reports were written again (run nets-6): OpenSTA's wire capacitance of a net
moved by about 1e-6 fF with the pin capacitances, which changes nets.csv in one printed digit and
pgen.csv in the fourth decimal of a few changes at 1/sigma of 5 fC and less, and no total.

### Sign-off

Both configurations ended with SIGNOFF PASS on liberty-8's files (run signoff-23):

| Check | Extracted | Plain |
|---|---|---|
| liberty | 120 of 120 | 120 of 120 |
| logic | 36 of 36 | 36 of 36 |
| arcs | 1345 of 1345 | 1345 of 1345 |
| reference: kit median at tt | 5.43% (at most 10%) | 10.91% (at most 25%) |
| spec (Qcrit benches, paths and strikes in context) | 31 of 31 | 28 of 28 |
| faults | 8 of 8 | none configured |

| View | Corner | Kind | Items | Worst error over its allowance | Error there | Where | Median absolute error |
|---|---|---|---|---|---|---|---|
| extracted | tt | delay | 176 | 0.64 | -12.21 ps (-3.21%) | inv_4/tt/delay/A-Y/fall/between | 0.06% |
| extracted | tt | slew | 176 | 0.26 | -1.44 ps (-1.29%) | inv_8/tt/slew/A-Y/rise/between | 0.23% |
| extracted | tt_1y | delay | 176 | 0.40 | -0.81 ps (-2.79%) | inv_2/tt_1y/delay/A-Y/fall/between | 0.06% |
| extracted | tt_1y | slew | 176 | 0.31 | +5.64 ps (+1.57%) | o22ai_1/tt_1y/slew/B2-Y@!A1&A2&!B1/fall/between | 0.19% |
| extracted | tt_10y | delay | 176 | 0.61 | -12.03 ps (-3.04%) | inv_8/tt_10y/delay/A-Y/fall/between | 0.06% |
| extracted | tt_10y | slew | 176 | 0.24 | +0.49 ps (+2.93%) | inv_1/tt_10y/slew/A-Y/fall | 0.21% |
| plain | tt | delay | 176 | 0.65 | -12.20 ps (-3.23%) | inv_4/tt/delay/A-Y/fall/between | 0.08% |
| plain | tt | slew | 176 | 0.29 | -1.53 ps (-1.43%) | inv_8/tt/slew/A-Y/rise/between | 0.29% |
| plain | tt_1y | delay | 176 | 0.40 | -0.80 ps (-2.98%) | inv_2/tt_1y/delay/A-Y/fall/between | 0.07% |
| plain | tt_1y | slew | 176 | 0.32 | +5.80 ps (+1.61%) | o22ai_1/tt_1y/slew/B2-Y@!A1&A2&!B1/fall/between | 0.20% |
| plain | tt_10y | delay | 176 | 0.62 | -12.25 ps (-3.12%) | inv_8/tt_10y/delay/A-Y/fall/between | 0.08% |
| plain | tt_10y | slew | 176 | 0.27 | -3.17 ps (-1.34%) | inv_8/tt_10y/slew/A-Y/rise/between | 0.26% |

The worst slew item fell from 0.88 to 0.95 of the allowance on rising outputs through a stack (run
signoff-19) to 0.24 to 0.32. The worst delay items at tt and tt_10y, on the inverters, are those of
signoff-19 to the printed digit, and at tt_1y nor3_1 A's rise between points (0.56 and 0.50 of the
allowance in signoff-19) gave way to inv_2's fall at 0.40. The Qcrit benches do not read the Liberty and gave the figures of signoff-21, and the
worst path against OpenSTA stays at 1.82% (b02, tt). The first run on these files, signoff-22, passed the
plain configuration and failed one extracted fault: the spef_capacitance fault's test ran without the
fault first and failed on the old net of tests/test_design_loads.py, before the net was changed.

### Time

`make liberty` took 733 s on 8 cores for both views at three ages (run liberty-8): 370 s for the
extracted view and 363 s for the plain view, against 1217 s in run liberty-7. The input-pin edges, whose
decks did not change, took 193 s and 199 s of process time against liberty-7's 350 s and 326 s, so this
machine ran about 1.8 times as fast. On that scale the arcs cost what they did (1714 s and 1731 s of
process time against 2988 s and 2896 s) and the largest-load searches about a fifth more (961 s and
920 s against 1454 s and 1517 s), whose transients now hold two instances of every arc for half as long.

### CI with each edge from its operating point

CI ran on clean clones of commit ace2e8f with an empty HOME, on two cores (run ci-65) and, at the same
time, on the six others (run ci-66). Both were green with SIGNOFF PASS in both configurations, 745 tests
passed and 4 listed misses.

| Part | ci-61, before, two cores | ci-65, two cores | ci-66, six cores |
|---|---|---|---|
| environment | 36 s | 33 s | 37 s |
| nor3_1 extraction and rebuilt rows | 37 s | 32 s | 35 s |
| extracted signoff, with the unit tests beside it | 1569 s (unit tests 329 s) | 1223 s (unit tests 314 s) | 462 s (unit tests 266 s) |
| plain signoff | 1031 s | 728 s | 274 s |
| .ci/run in all | 2674 s (44.6 minutes) | 2016 s (33.6 minutes) | 810 s (13.5 minutes) |

liberty-8 ran the unchanged input-pin decks about 1.8 times as fast as liberty-7 did (Time above), so
most of the drop from ci-61 is the machine's, not the change's. signoff's arcs and logic
checks resimulate the same items as before, and no CI part writes the Liberty except the nor3_1 slices
of two faults. The main job on a clean clone without PDK_ROOT took 25 s on two cores and left `git
status` clean (run make-8).
