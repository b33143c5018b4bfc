Design review findings
======================

The plan was read for ordinary operation, for limits and errors, and for budgets. Each finding below
names the failing case, the fix in the design, and the test or run that covers it. Where the covering
part is not built yet, the finding names its row in signoff/pending. The figures in the failing cases
are those of the review's probes on plain netlists, unless a run of doc/results.md is named.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - xnor2_1 pin B with A = 1, and mux2i_2 pin S with A0 = 1 and A1 = 0, do not invert. A threshold
       taken where the output equals the input then lies near 0 V, and a net held low gets a Qcrit near zero.
     - The threshold is the input voltage at which the fan-out's output crosses VDD/2, and the sense is
       read from the sweep. No crossing, several crossings, or a threshold within 10% of a rail is refused.
     - tests/test_threshold.py: xnor2_1 pin B at A = 0 and A = 1, mux2i_2 pin S at (A0, A1) = (1, 0) and
       (0, 1), and flat, doubly crossing and near-rail curves refused.
   * - R2
     - high
     - The load slope rises from 1.05 fC/fF (nor3_1) to 1.34 fC/fF (inv_8), so one least-squares b0 misses
       nor3_1 by 9.2 fC at +50 fF.
     - The document's recipe becomes a study. The shipped form adds S x C, threshold-margin and
       series-depth terms as the held-out error needs, fitted on the worst error scaled by its allowance.
     - The shared model of each view (models/VIEW/qcrit_model.json, form measured_shifts) is what the
       benches judge on every output; its forms and their errors are in doc/results.md (run forms-4),
       beside the recipe study (run recipe-2).
   * - R3
     - high
     - OpenSTA's net capacitance holds pins and wire only, and misses about 1 fF of driver drain on nor3_1.
     - Cout of each cell and polarity is measured, stored in the model and added in one place.
     - cout_ff in models/VIEW/drivers.csv, stored in models/VIEW/qcrit_model.json and added in one place
       (wuqrit/model.py, qcrit; tests/test_model.py), which the per-net report calls for every net
       (tests/test_design_nets.py, test_model_value_is_the_models_own).
   * - R4
     - high
     - A pull-up length fault in the extraction is missed by a width-counted S and by a bench on
       signoff's netlist, and an aging fault is missed if the decks read the locked parameters.
     - S is measured from DC current. The decks use the aging parameters that wuqrit/aging.py computes,
       held equal to the locked ones. Each fault's build regenerates its cell and corner.
     - Faults aging_sign and pullup_length in signoff/wuqrit.toml, caught on the qcrit_nor3_1 rows, and
       tests/test_aging.py.
   * - R5
     - high
     - Fault builds, bench searches and installs were left out of the CI budget, and a full aged rebuild
       for one fault takes about 40 minutes on two cores.
     - Fault builds are scoped to one cell and one corner, and each part of CI is measured on two cores.
     - The measured CI lines in doc/results.md.
   * - R6
     - high
     - In an in-context deck the o22ai_1 driver sits in the state its path needs, not its worst state,
       so the direct value is about 1.3 times the model's.
     - The struck driver's side inputs are forced to its worst state, and the model is taken at the
       deck's own fan-out pin and capacitance. The worst state is the one that the driver's table searched
       (the least Qcrit of every holding state), which the model was fitted on: for o22ai_1 held high,
       drivers.csv marks A1=0 A2=0 B1=0 B2=1 weakest, of the same strength as the table's A1=0 A2=1 B1=0
       B2=0, and on alu's masked[4] it gives 28.35 fC in context against the model's 26.55 fC (6.4%), where
       the table's state gives 26.22 fC (1.3%).
     - tests/test_incontext.py: test_the_driver_takes_its_tables_worst_state, and
       test_o22ai_1_struck_in_context_in_its_tables_state_meets_the_model_where_the_other_state_does_not;
       the bench qcrit_incontext at every corner (doc/results.md, Path replay and strikes in context).
   * - R7
     - high
     - A constant 16.30 fC model of nor3_1 passes the 5% bound at every corner while it shows no aging.
     - aging_shift_error_pct bounds the error of the shift from t = 0 at 20% on the aged corners, and
       searches bisect 12 times.
     - The qcrit_nor3_1_aging and qcrit_inv_8_aging rows, and the aging_sign fault.
   * - R8
     - medium
     - A bench that computes its error ratio from 5% and 0.3 fC in its own code can be eased without
       touching the locked file.
     - Benches print raw figures and the locked specification holds the bounds. The bench refuses a
       direct value under 6 fC, where the absolute arm would bind.
     - tests/test_bench.py (5.999 fC refused, 6.0 fC accepted) and the locked rows.
   * - R9
     - medium
     - Tables with no view key pool plain and extracted results, which lie 2.56 fC apart on nor3_1 held
       high at tt and +0 fF (16.14 fC in run plain-1, 18.70 fC in run tables-1).
     - Every table, model and Liberty file is keyed by view, and the plain view has its own configuration.
     - The view column of the tables, models/plain/qcrit_tables.csv beside models/extracted, and
       signoff/wuqrit_plain.toml with a bench per cell on the kit's SPICE.
   * - R10
     - medium
     - report_net prints two decimals of a pF, so a 4 fF net reads as zero.
     - Loads are read in fF with four or more digits, or through OpenSTA's Tcl accessors.
     - `wuqrit loads` reads every net through OpenSTA's Tcl accessors in farads and writes fF with six
       decimals. tests/test_design_loads.py holds b02's net _06_ to its SPEF total plus the rise
       capacitance of each fan-out pin (the largest total) and plus the fall capacitances (the smallest),
       and three more nets at every age to the larger and the smaller of the two sums. The fault
       spef_capacitance reads the SPEF's capacitance 1000 times too large, and that test and the per-net
       load's hand sum catch it (signoff/wuqrit.toml).
   * - R11
     - medium
     - exp(+dQ/sigma) in place of exp(-dQ/sigma) shows Pgen falling with age and passes every check.
     - One net's Pgen change and a two-net total are computed by hand in a test.
     - tests/test_design_nets.py: one node's 10-year change and a two-node total by hand from their Qcrit
       values and areas, and the same nodes with their polarities' areas swapped give another total.
   * - R12
     - note
     - inv_8 at low polarity stays above 400 fC, beyond the probe's bracket.
     - The search doubles up to 14 times from 1 fC (16.4 pC).
     - The inv_8 low rows of models/extracted/qcrit_tables.csv (558 to 703 fC in run tables-1).
   * - R13
     - high
     - Only the output was a struck node, while the first-stage node of buf_4 held low needs far less
       charge than its output (48.3 against 304.7 fC in the review's probe).
     - Internal nodes of multi-stage cells are struck nodes with their own worst state, Qcrit at the
       same fan-out pin and area term. The output Qcrit stays the fitted model and the ranking key.
     - The rows of the internal nodes int_A (buf_4), int_S (mux2i_2) and int_A_B (xnor2_1) in
       models/VIEW/qcrit_tables.csv, judged by the benches qcrit_internal and qcrit_plain_internal. The
       buf_4 output held low measures 304.66 fC at tt and +0 fF in run library-1. The term in the
       generation probability: every buf_4, mux2i_2 and xnor2_1 instance of a design adds its internal
       nodes' rows and terms (reports/alu/nets.csv and pgen.csv, run nets-2), and
       tests/test_design_report.py holds the term of alu's buf_4 first stage to a hand calculation.
   * - R14
     - high
     - The installed flow scripts remove an instantiated buf_4 and insert clkdlybuf4s50_1 cells, which
       the aging code refuses and the library lacks.
     - DONT_BUFFER_PORTS, dont_touch on every mapped instance, DONT_USE_CELLS on every other hd cell, and
       no antenna repair.
     - tests/test_design_flow.py: the committed routed netlist of b02 and of alu has the mapped
       netlist's ports, instances, masters and connections, and compare() refuses an added
       clkdlybuf4s50_1, a lost instance, a changed master or connection, and takes tap and fill cells;
       the committed flow configuration is what `wuqrit route` writes, with DONT_USE_CELLS on every
       platform cell but the library's, the tap and the fills. `wuqrit route` refuses a routed netlist
       that differs (runs route-1 and designs-1). The aging code's refusal of other device sizes is
       tests/test_aging.py on buf_1.
   * - R15
     - medium
     - Counting off devices only drops the reverse-biased junctions of on devices, so xnor2_1 held high
       with A = B = 0 gets 0.257 um^2 where the n+ area is 0.540 um^2.
     - Every diffusion of the collecting type on the struck node and on nodes joined to it through on
       devices counts once, and the walk stops at the rails.
     - area_um2 in models/VIEW/drivers.csv; tests/test_drivers.py (test_critical_area_against_the_netlist).
   * - R16
     - high
     - A fitted cell that ships a per-cell form would pass its own row, so the bound on unseen drivers
       could never fail.
     - The shared model's error over the whole held-out driver cells has its own bench and locked rows,
       and a held-out driver never gets a per-cell form.
     - The benches qcrit_unseen and qcrit_plain_unseen with the locked rows of
       signoff/wuqrit_model.limits.toml and signoff/wuqrit_plain_model.limits.toml; the model's build and
       the unseen bench both refuse a per-cell form of a held-out cell (tests/test_fit.py,
       tests/test_bench.py); the fault sxc_dropped is caught on qcrit_unseen_error.
   * - R17
     - medium
     - The CI budget lines added up to more than their total.
     - Each part of CI is measured on the machine and on two cores whenever it grows.
     - The measured CI lines in doc/results.md: 1175 s on 8 cores (run signoff-3) and 2841 s on two
       cores (run ci-3) with the benches of all twelve drivers in both views; 2495 s on two cores (run
       ci-22) with the Liberty of both views, the benches' searches at t = 0 run once, and each deck's
       process section read alone, and a budget line per part that sums to 48 minutes with the parts
       still to come.
   * - P5
     - high
     - `wuqrit fit` wrote the extracted model from plain rows with exit 0, `fit --form own` overwrote the
       shipped model with an 82% worst error, and the model gave -1.1e9 fC at 1e6 fF.
     - A table row of another view, or a value that is not a finite number, is refused with its file and
       line; only the shipped form writes models/VIEW/qcrit_model.json; the model file records the range
       of the driver's strength, the external load, the threshold margin and the age over its fit and
       held-out data, and the model refuses a point outside it, naming the range.
     - tests/test_refusals.py: every case of the trial, each failing on commit 1d6691f (run refusals-1),
       with each range just either side of both ends.
   * - P4
     - high
     - mux2i_2 A0 was one arc with no condition, taken at the slowest side state: timed in chains, STA was
       14% to 20% slow for the faster state. Its one energy table gave 20.14 fJ rising and 6.035 fJ falling
       at 0.06 ns and 8 fF, where the states give 21.51 and 6.02 fJ (A1 = 0) and 24.62 and 2.35 fJ (A1 = 1).
       No input pin had internal power, and every max_capacitance lay below its table's last load.
     - Where a pin's side states of one sense differ by more than the arcs bound in delay or slew, each
       state gets its own timing group with `when` and `sdf_cond` beside the slowest one; where their
       energies differ by more than 5%, each gets its own internal_power group. Input pins carry
       internal_power for the edges that leave the output still. Each cell's tables stop at the load where
       its slowest arc's output slew reaches 1.5 ns, which is max_capacitance, and the output's
       max_transition is the slowest slew in its tables.
     - tests/test_liberty_hand.py: mux2i_2 A0's two `when` groups, delay and energy, against second
       simulations at both side states, and mux2i_2 S's output-still energy against a hand calculation
       from its supply charge; tests/test_liberty.py: each split just either side of its bound, the groups
       of every written file against their spread notes at every age, the limits of every written file
       against its tables, and OpenSTA picking the held state's group; signoff's arcs check judges every
       `when` group at its own side state (doc/results.md, Liberty by side state).
   * - P1
     - high
     - With dont_touch set before the flow connected power, every power pin of a 119-cell probe stayed
       unconnected (ODB-0383, 476 times), and constants left by Yosys were tied to the flow's own power
       nets.
     - The pre-floorplan script runs global_connect before it marks every instance dont_touch, and the
       designs hold no constant, since the library has no tie cell.
     - tests/test_design_flow.py: the routed-equals-mapped test, the script's order, and `wuqrit route`'s
       refusal of any flow log that reports ODB-0383 (none in runs route-1 and designs-1);
       tests/test_design_mapping.py: neither mapped netlist holds a constant, and each is proved equal to
       its RTL by Yosys's equivalence check.
   * - P2
     - high
     - write_path_spice failed with error 1605 on the kit's device calls, and it tied xnor2_1's A to 0 on
       every path, so a path timed through the `when : "A"` arc was replayed through the inverting one.
     - Wrapper subcircuits per device size and geometry with a naming comment after each device call;
       each stage's side inputs set from the arc STA reported, and each stage's edge checked before delays
       are compared.
     - tests/test_paths.py: write_path_spice refuses the plain netlist with 1605 and reads the wrapped one;
       the timing group whose delay is the stage's, in either order, sets the side state; on alu's worst
       path, xnor2_1 _073_ with B tied to 0 as write_path_spice writes it switches Y the wrong way, and with
       B = 1 from `when : "B"` it switches as STA timed it; a path with a stage on the wrong edge fails the
       bench. The bench paths at every corner.
   * - P3
     - medium
     - OpenSTA merged the slew of an xnor2_1 arc that it had disabled by a constant, so the next stage came
       out up to 60% slow while the Liberty's own table matched ngspice within 3%.
     - The path bench prints every stage's error beside the path's.
     - The bench paths' printout, each stage's delay and output slew against STA's (doc/results.md, Path
       replay and strikes in context, where a merged slew shows as a stage slew error of about 30%).
   * - P6
     - medium
     - A high-fan-out select net reached 130 fF, beyond the 100 fF grid.
     - A net whose inputs lie outside the model's range gets a direct search on the project's netlists,
       and its row says so.
     - alu's sel_n (inv_8 into 16 mux2i_2 S pins, 130.25 fF at tt) is searched directly in run nets-2, and
       its rows in reports/alu/nets.csv say direct (tests/test_design_report.py).
   * - R18
     - high
     - The per-net load taken as OpenSTA's total holds the Liberty's swing capacitance, while the model
       was fitted with each pin's capacitance at the held rail (inv_1 A held high: 2.419 against 1.9145
       fF).
     - The load is OpenSTA's wire capacitance plus each receiver's pins.csv value at its held level, with
       Cout added in the model's one place.
     - tests/test_design_nets.py: b02's _06_ held high and held low, summed by hand from its SPEF wire and
       the pins.csv values of its two nor2_1 pins at their worst side states.
   * - R19
     - high
     - A model that refuses fan-out pins it has not seen by name refuses most of a design's nets (four
       pins in five of a probe's alu are nor2_1, mux2i_2 or xnor2_1).
     - The model refuses by range and never by pin. mux2i_2 S, xnor2_1 B and nor2_1 A join nand2_1 B as
       held-out fan-out pins, with the held-out cells inv_2 and nor2_1 into each at 35 fF, searched
       directly in run heldout-2 (with inv_1 and inv_4 and 7 fF too, which ci-29 judged).
     - The unseen benches qcrit_unseen and qcrit_plain_unseen on those pins (doc/results.md, The model on
       fan-out pins it never saw); tests/test_refusals.py (test_model_takes_a_fan_out_pin_that_it_never_saw).
   * - R20
     - high
     - An in-context search of about 18 transients on a whole path deck at 1 to 4 minutes a transient takes
       18 to 72 minutes a net; two designs at three ages do not fit CI on two cores.
     - In-context strikes run on a cut of the routed design (driver, the net's RC, the fan-out cells) over a
       few nanoseconds; path decks replay at 1 ps; the counts are set from a two-core measurement.
     - The benches' times on two cores in doc/results.md (Path replay and strikes in context, Time) and CI's (CI with
       path replay, strikes in context and the per-net report's repairs);
       tests/test_paths.py holds the 1 ps step within 0.5% of 0.1 ps on b02's worst path.
   * - R21
     - medium
     - A mux2i_2 int_S node whose aged table is left out adds its term to the fresh total but not to the
       aged ones, enough to turn the lifetime change negative at small 1/sigma.
     - Every age sums the same terms; a node without a value at some age is left out at all of them, and
       the summary prints the area left out.
     - tests/test_design_nets.py (test_node_without_an_aged_value_is_left_out_at_every_age), and
       reports/alu/summary.md, which states the area left out.

Second review
-------------

A second reading of the plan and the specification raised three more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - S1
     - Both locked specifications bound the Qcrit model of nor3_1 and inv_8 only, so a bench of any other
       cell would print figures that no row reads, and SIGNOFF PASS would say nothing about its model.
     - A row per cell and figure must stand in the specification before that cell's model ships.
     - The locked files signoff/wuqrit_drivers.limits.toml and signoff/wuqrit_plain_drivers.limits.toml
       hold the rows of the ten other drivers, and both configurations include them with a bench per cell.
   * - S2
     - A net that drives only an output port has no fan-out pin, so the least Qcrit over its fan-out pins
       is undefined, and the minimum of an empty list could rank it as the safest net.
     - Each output port is taken as a fan-out with a stated receiver threshold and the port's load.
     - tests/test_design_nets.py: b02's u_next, which drives only its port, is received by inv_1 A at
       its SPEF wire plus the 5 fF set_load and inv_1 A's own pin, on the model and the direct path;
       alu's y[0], into its port and an inv_2, counts the set_load once.
   * - S3
     - A fan-out pin whose threshold depends on its side state (xnor2_1 pin B) can be given one threshold
       by the bench and another by the per-net code, and 0.1 V moves nor3_1 at +50 fF by over 7%.
     - A node held high is judged against the highest threshold over the pin's valid side states and a
       node held low against the lowest. The side state is recorded on every table row.
     - wuqrit/threshold.py for_polarity, tests/test_threshold.py on xnor2_1 pin B (0.782 V with A = 0
       and 0.804 V with A = 1, plain netlist at tt, as that test measures them), and the side column of
       the tables.

Third review: the first release fed bad input
---------------------------------------------

The first release was run as a new user would run it, and then given wrong input. The cases below
should have been foreseen by the plan, because each one loses data, leaves a run going after it was
stopped, or blames the wrong file. Each is fixed at its cause and kept as a test, which fails on the
first release's code (commit fd43ff4) and passes now.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - T1
     - ``--loads -5`` deleted the 14 inv_8 grid rows at tt and wrote two rows at -5 fF with the values
       of 0 fF, because the deck clamps the load. ``--loads nan`` ran for a minute and then failed
       inside ngspice.
     - Every load is checked before any run. A negative, NaN or infinite load, or one given twice, is
       refused with a message that names the option.
     - tests/test_cli.py (-0.001 fF, nan, inf and -inf refused, 0 accepted, no run started) and
       tests/test_tables.py and tests/test_runs.py for the library call.
   * - T2
     - A run over part of the load grid replaced every row of its (view, driver, fan-out, pin, corner),
       so the rest of the grid was lost.
     - A merge replaces only the rows whose view, driver, fan-out, pin, side state, corner, polarity,
       kind, state and load it writes again. A merge that would leave one grid with two worst states is
       refused, and the file is left as it was.
     - tests/test_tables.py: a merge of one load keeps the other three, and a grid of two states is
       refused.
   * - T3
     - Two processes merging into one table at once lost rows, left the file unreadable, or failed on
       the shared temporary name.
     - A merge holds an exclusive lock (a .lock file beside the table) from read to rename, and writes a
       temporary file of its own.
     - tests/test_tables.py: two processes write different corners at once, 20 times, and every row of
       both is found each time.
   * - T4
     - Two invocations of one tables command shared a run folder, and one failed with a message that
       blamed the netlist.
     - Each invocation makes its own folder under ``--runs`` and runs every job below it.
     - tests/test_runs.py: two processes get two folders, and every job of one invocation lies in its
       own folder.
   * - T5
     - A netlist cut off in the middle of a line gave "no subcircuit", which sent the user looking for a
       missing cell.
     - A subcircuit without its .ends is refused as cut off, with the line and the command that writes
       it again. Netlists are written to a temporary name and renamed, so a stopped run leaves none cut.
     - tests/test_kit.py: a cut inside a device line and one just before .ends.
   * - T6
     - SIGINT to the tables process left the pool's workers and their ngspice runs going for 50 s, and
       they wrote run logs after the signal.
     - Workers ignore SIGINT and the parent stops them. An interrupt cancels the work not yet started
       and kills every worker, and each ngspice run is killed when its worker dies. Nothing is merged.
     - tests/test_runs.py: SIGINT to the command alone stops it within 5 s, no ngspice run of its folder
       is left, the table is unchanged and no file of the run changes after it ends.
   * - T7
     - ``wuqrit tables`` without ``--into`` ran its searches, exited 0 and neither wrote nor printed a
       row, so the results were silently lost.
     - Without ``--into`` the rows go to standard output as CSV, and progress goes to standard error.
     - tests/test_cli.py.
   * - T8
     - A second ``make`` with nothing changed extracted every cell and ran every search again (2 min
       32 s), against the plan's budget of 3 min for the main job.
     - Each make target depends on its inputs (the Tcl, the decks, the package's sources and the kit's
       files), and the tables step leaves a mark in build/done.
     - Run make-1 in doc/results.md.

Found while building the twelve-cell library
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - U1
     - The hd library names a non-inverting output X (buf_4) and an inverting one Y. The first release
       took Y as every cell's output, so buf_4 was refused as a cell with no output.
     - The cell record takes its output from the one port named Y or X, and refuses a cell with both or
       neither.
     - tests/test_cells.py.
   * - U2
     - Run as six commands of one view and one fan-out pin each, the library's pools idled at the end
       of every command, and the whole took 2321 s on 8 cores (run library-1), over the plan's 30 minutes.
     - `wuqrit library` puts every table of both views into one pool, the largest first.
     - tests/test_runs.py (the pool's job list), and the time of run library-2 in doc/results.md.
   * - U3
     - Output edges charging a pMOS stack were up to 6.9% fast, measured a few ns after the opposite edge
       (run edges-1).
     - Each edge is its own transient from the operating point before it.
     - tests/test_liberty_hand.py (twelve rows).

Found while measuring strength and output capacitance
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - V1
     - The plan expects the nor3_1 pull-up, three pfets in series, to give less than a third of inv_1's
       strength. It measures 0.3369 um against 1 um, because each velocity-saturated device of the stack
       sees a third of the drain voltage.
     - None in the method. The expectation stays a test, listed as a miss.
     - tests/test_drivers.py (test_three_pull_ups_in_series, an expected failure), run drivers-1.
   * - V2
     - The plan takes the driver's own capacitance as its drains (about 1 fF on nor3_1, R3), and its
       hand check as the extracted capacitors on Y plus the drain junctions (1.95 fF). The node held high
       measures 4.26 fF, because the overlap of every device on Y and the channel of the on pull-up stack
       move with it too.
     - Cout is dQ/dV of the held node, from its admittance, and is checked against a capacitor by hand
       and against the charge of a small swing.
     - tests/test_drivers.py, with the sum of capacitors and junctions kept as an expected failure.
   * - V3
     - pytest.approx keeps an absolute tolerance of 1e-12 when only rel is given, so the first release's
       hand tests of charges in coulombs (25 fC, 24 fC) passed whatever value the search gave.
     - Every comparison of charges and capacitances in SI units gives abs=0. The strike hand tests still
       pass with it.
     - tests/test_strike.py and tests/test_drivers.py.

Found while striking internal nodes
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - W1
     - On the output's grid of seven loads, an internal node's Qcrit climbs too steeply above 20 fF for
       linear interpolation: mux2i_2 int_S held high gives 55.4, 90.6 and 407.7 fC at 20, 50 and 100 fF
       (run internal-1). A probe of direct searches at the bench's held-out loads (run probe-1) measured
       64.5 fC at 35 fF and 183.8 fC at 75 fF, where the table gave 73.0 and 249.1 fC (13% and 35% over).
     - An internal node has its own grid, 10 fF apart from 20 to 100 fF (tables.INTERNAL_LOADS_FF), and
       its bench adds a held-out load of 95 fF in the grid's last interval. The spacing was set from the
       curvature of the seven-point grid, not from the probe's points, but the probe is what showed the
       need, so the held-out loads of 35 and 75 fF informed the decision to refine.
     - The qcrit_internal and qcrit_plain_internal benches; tests/test_bench.py (held-out loads between
       each grid's points and in its last interval).
   * - W2
     - Forcing an internal node to the other rail can leave the output driven by neither network:
       mux2i_2 at A0 = A1 = 1, S = 0 with !S forced low leaves Y between the rail margins. A strike there never takes
       the output across, and its search would run to the doubling limit.
     - A state is screened on an internal node only where the node's flip, forced by a source, takes the
       output to the other rail (logic.node_table and sensitised_states); an output left between the
       margins does not count as flipped.
     - tests/test_internal.py (test_mux2i_2_states_that_reach_the_output, test_sensitised_states_by_hand).
   * - W3
     - A search on an internal node given the wrong level of the output found a Qcrit near zero and no
       error: the output already lay beyond the threshold before the strike, so the first charge
       "crossed".
     - The strike deck measures the struck node (start and push) apart from the output (start and
       crossing), and refuses an output that does not start within the rail margin of its own level.
     - tests/test_internal.py (test_output_at_the_other_rail_is_refused and the four hand strikes on an
       internal node behind an inverting and a following stage).
   * - W4
     - On an internal node, aging weakens the node's restoring network, which lowers its Qcrit, and slows
       the output stage, which raises it the more the larger the load, so the shift from t = 0 crosses zero
       at some load. The specification's aging_shift_error_pct divides by that shift, and run signoff-4
       failed on it alone (74.88% extracted, 66.61% plain at tt_10y) where the direct shift was 0.016 to
       0.484 fC and every error_pct stood at 2.24% or less (run breakdown-1).
     - None in the method yet. The eight models (node, polarity, aged corner) over the bound are left out
       of the committed tables and listed with their measured errors in models/left_out.csv and
       signoff/pending; the benches judge every other point, and run signoff-5 passed both
       configurations.
     - tests/test_left_out.py (the list, the rows that ship, the polarities that a bench judges, the
       report's "left out" and the pending rows).

Found while fitting the shared model
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - X1
     - The document's form and the architecture's three extensions leave the worst error at 5.4% to 5.6%
       (run forms-1), because the load's effect bends: inv_1 held high gains 1.53 fC/fF over the first
       2 fF and 1.15 fC/fF from 50 to 100 fF (extracted, tables of run library-1).
     - A curvature term in (C - Cmin)^2, recorded as a form of its own after the architecture's three.
     - scripts/model_forms.py, and the forms table in doc/results.md.
   * - X2
     - Aging the coefficients of the strength terms, as the document does, gives shifts 67% to 272% off
       the tables' on held-out points, far from the benches' 20% (run forms-3).
     - The strength itself ages, S (1 - kappa t^(1/6)), before it enters every term, with kappa searched
       around the linear program. The unseen cells' shifts come within 18.3% (extracted) and 18.7%
       (plain); nor3_1 held high, alone at its series depth, stays at 50.4%.
     - tests/test_fit.py (a fit that recovers a model of known kappa from its own points). The shipped
       form measures kappa instead (X4, X6).
   * - X3
     - A model written to JSON and read back gave a Qcrit one bit off in the last place, because the
       terms came back in another order and the sum ran in that order.
     - The evaluation sums the terms in the order of their names.
     - tests/test_model.py (test_evaluation_path_from_the_written_model).
   * - X4
     - Fitting kappa leaves it free to trade off against the strength slope wherever one cell stands alone
       at its series depth, so nor3_1's shift came out 46% to 50% off whatever kappa's range or rounds.
     - kappa is measured for each driver at tt_10y (aging_kappa in drivers.csv), and the form gains the
       load's charge across the fan-out's threshold change. The worst shift on held-out points falls to
       21.7% (extracted) and 22.8% (plain), still over 20% on inv_8, nand4_2 (plain) and nor2_1 (run
       forms-3).
     - tests/test_drivers.py (kappa by hand, and from a second simulation at one year). The misses closed
       with X5 and X6.
   * - X5
     - The model's capacitance left out the fan-out pin's own: inv_1 into nand4_2 A has 2.83 fC more Qcrit
       at +0 fF than into inv_1 A (extracted, tt, held high, tables of run library-1), though its threshold
       margin is smaller, and
       the fit took that up in the margin term with the wrong sign (-77.2 fC/V held high in the extracted
       model of run forms-3; -3.7 fC/V once the pin's capacitance is in, run forms-4).
       The held-out fan-out pin, nand2_1 B, had no way in but through its threshold.
     - `wuqrit drivers` measures every input pin's capacitance at each rail and side state into
       models/VIEW/pins.csv (nand4_2 A held low takes 4.37 fF against inv_1 A's 2.24 fF, extracted, run
       drivers-5), and the external load is the table's load plus the fan-out pin's.
     - tests/test_pins.py (inv_1 A against a second simulation, a slow ramp off each rail, within 0.1%);
       tests/test_bench.py (the bench adds the pin of the struck side state at the polarity's rail).
   * - X6
     - With the pin capacitance, the forms that fit only the points still left some shifts over 20%
       (measured_aging 43.4% extracted on held-out points, run forms-4), because a small shift is a small
       part of each point's 5% allowance.
     - The shipped form, measured_shifts, holds each aged point's shift to 20% of itself in the same linear
       program, with a constant, its aging and a strength slope per series depth and the aging of the load
       slope. Worst on held-out points 4.33% (extracted) and 4.19% (plain), shifts 17.0% and 15.6% (run
       forms-4).
     - The benches qcrit_CELL, qcrit_unseen and their plain twins, and the fault sxc_dropped.

Found by a bad-input trial of the design commands
-------------------------------------------------

The design commands of commit f2dd319 were run as a new user would run them and given wrong input. Each
test named below fails against that commit's package and passes now (run old-1 in doc/results.md).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - Q1
     - high
     - `wuqrit map cmp4` was refused ("unknown design 'cmp4'"): the design commands knew only b02 and alu, with
       their floorplans fixed in the code, so a design of your own ran only by overwriting b02's folder.
       A flip-flop, a constant and a port wired to a port were all refused as "an assign statement joins two
       nets outside any cell".
     - A design is a folder anywhere with its RTL and design.toml, which `wuqrit new` writes. Every design
       command takes a bundled name or a folder, reads the design's files from the folder and the models,
       Liberty and cell netlists from the checkout, and writes only into the folder. The floorplan comes from
       the cells' area, the utilisation and the aspect ratio. Mapping names every flip-flop, latch, constant
       and wired port. `wuqrit nets --netlist --spef` takes another flow's routed files when every master is
       a library cell. The Fig. 5 paragraph is written for the bundled b02 only.
     - tests/test_design_own.py (cmp4, 29 cells, from `wuqrit new` to its report from a working folder
       outside the checkout, proved equal to its RTL by Yosys, a second working folder, another flow's files
       and their foreign masters); tests/test_design_folders.py (the bundled folders are what `wuqrit new`
       writes, the floorplan by hand and either side of the least core, each refusal of design.toml with
       its line, a missing and a garbled design.toml); tests/test_design_mapping.py (each kind of cell
       the library lacks, every instance named).
   * - Q2
     - high
     - A SPEF with one net's parasitics removed gave that net 0 fF of wire; fF values under a
       `*C_UNIT 1 PF` label made every wire 1000 times larger and pF values under `1 FF` 1000 times
       smaller, each with a whole report written. A negative capacitance was summed. A routed netlist with
       one master changed was reported on. `wuqrit map --out` overwrote the committed routed netlist.
     - The routed SPEF is checked before OpenSTA reads it, in `wuqrit loads`, `nets`, `sdf` and path
       replay: every net of the routed netlist has a \*D_NET, no value is negative, each total is its sum,
       and the median of capacitance over resistance lies within the span of the sky130hd platform's
       routing layers (2.09e-6 to 8.65e-3 pF/ohm; b02 1.98e-5, alu 2.86e-5, run spef-1). `wuqrit nets` compares the
       routed netlist with the mapped one as `wuqrit route` does, and an --out that names another file of
       the design is refused.
     - tests/test_design_spef.py (each case, both thousandfold errors on both designs, the median just
       either side of each end); tests/test_design_refusals.py (the changed master);
       tests/test_design_mapping.py (map and loads refuse the design's other files).
   * - Q3
     - high
     - A kept direct search of 3.6992 fC inside a bracket of 36.6953 to 36.7031 fC was taken and ranked
       first, with a ten-year change of +822%; of two rows for one point, the later won.
       `--inverse-sigma 0.001` crashed with OverflowError after nets.csv was rewritten.
     - A kept search is refused outside its bracket or when a second row gives the point another value;
       1/sigma lies between 0.1 and 1000 fC; every file of the report is written to a temporary file and
       all are renamed once every value exists; each run measures its loads in a folder of its own, with the
       report's lock in the build folder.
     - tests/test_design_refusals.py (each end of the bracket and just past it, two rows that disagree, each
       end of 1/sigma and just past it against exact sums, a run that fails after its values leaves every
       old file byte for byte, two runs at once).
   * - Q4
     - medium
     - An internal node's row named the weakest state of drivers.csv (A0=0 A1=0 S=0) while its value came
       from the table's worst state (A0=1 A1=0 S=0), at which a strike on !S cannot move Y; b02's nor2_1
       rows held low named A=1 B=0 where the search ran A=0 B=1. An output port added inv_1's pin (about
       2 fF) on the direct path and not on the model path.
     - Each row names the state its value was computed in: the table's for a model or internal value, the
       search's for a direct one. The port's receiving inv_1 A is counted on both paths.
     - tests/test_design_nets.py (one internal row, one direct row, one o22ai_1 model row, and u_next
       summed by hand on each path).
   * - Q5
     - medium
     - Each node appeared twice and the report ranked by least Qcrit, while the node's term of equation (12)
       ranked b02's _09_ first where its least Qcrit ranks it eighth. The picture named no node, and alu's
       tick labels overlapped.
     - The summary ranks each node once by its share of the generation probability at tt at a stated
       1/sigma (the option's, or 10 fC, where b02's ten-year change lies nearest the document's Fig. 5),
       with its least Qcrit, its ten-year change and its least-Qcrit rank beside it, and follows the first
       ten over the sweep. nets.csv keeps both polarities, every age and the least-Qcrit rank, and adds the
       share and its rank. The picture plots one point per node and labels the first ten. Each term takes
       the critical area of the state its value was computed in, so _09_ (o22ai_1 held high, 0.185 um^2 in
       the table's state against 0.754 um^2 in the weakest state of drivers.csv) is now third, and u_next,
       ninth by least Qcrit, is second.
     - tests/test_design_ranking.py (a two-node design whose two orders differ, by hand, in both input
       orders; ties; b02's order by share against its order by least Qcrit; 400 nodes and both bundled designs drawn
       with no two tick labels overlapping and the first ten labelled); tests/test_design_nets.py (a direct
       and a model row's area is their named state's); run nets-4.
