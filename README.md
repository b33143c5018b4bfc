# Wuqrit

Wuqrit gives the critical charge (Qcrit) of sky130_fd_sc_hd cells, fresh and after 1 and 10 years of bias
temperature instability (BTI), so that a space electronics team can rank nets for single-event-transient
hardening. It follows *Impact of Bias Temperature Instability on Soft Error Susceptibility* (D. Rossi,
M. Omaña, C. Metra, A. Paccagnella, IEEE Transactions on VLSI Systems, 2015): the strike current of its
Section II.B, and the t^(1/6) threshold shift of its Section II.A, calibrated to 50 mV on the pMOS after
ten years.

Every number comes from the project's own ngspice runs on the kit's device models, on the kit's SPICE
netlists (the plain view) and on the project's own Magic extraction of the kit's layouts (the extracted
view). This release characterises the twelve cells of the library as drivers into sky130_fd_sc_hd__inv_1
pin A in both views, and four of them into nor3_1 pins A and C and nand4_2 pin A as well. Besides each output, it
strikes the three internal nodes that drive gates inside a cell: buf_4's first stage, mux2i_2's inverted
select and xnor2_1's NAND node. What ships for each output is the shared time-dependent model of each view
(models/VIEW/qcrit_model.json), fitted to the tables; for each internal node it is the node's table.

| Cells (sky130_fd_sc_hd) | Why they are in the library |
|---|---|
| nor3_1, nand4_2, o22ai_1, mux2i_2, xnor2_1, inv_8 | the cells of the first release |
| inv_1, inv_2, inv_4 | the minimum-size and scaled drivers of the model fit, and the fan-out |
| nand2_1, nor2_1, buf_4 | Yosys's ABC mapper needs a two-input NAND, a two-input NOR and a buffer |

Every device of these cells is an nfet_01v8 of w = 0.65, l = 0.15 or a pfet_01v8_hvt of w = 1, l = 0.15.
The aging parameters give exactly the intended shift at these two sizes only, so the tables and the
benches refuse an aged corner of a cell with any other device (buf_1, for example, with its nfet of
w = 0.52).

## Installing

You need the machine's EDA tools on PATH (ngspice 45, Magic 8.3, OpenSTA's `sta`, Yosys and `signoff`,
and OpenROAD for the bundled designs' flow), `PDK_ROOT` pointing at the folder that holds sky130A (every
target but the main job reads the kit, and names PDK_ROOT when it is missing),
`FLOW_HOME` pointing at the OpenROAD flow scripts (for `make designs` and its tests), and Python 3.11.
The Makefile makes a virtual environment in `.venv` and installs the package into it the first time you
run it. The deck templates (wuqrit/decks) and the Tcl scripts (wuqrit/tcl and wuqrit/design/tcl) are
package data. The design commands read the models, the Liberty, the cell netlists and the bundled designs
from the checkout that the package runs from, so install it editable (`pip install -e .`, as the Makefile
does).

You then have two commands:

| Command | What it does |
|---|---|
| `make` | writes the per-net report of both bundled designs into reports/DESIGN from the committed models, routed netlists, SPEF and direct searches (`make reports`, see Per-net report), and needs no PDK_ROOT; 56 s on two cores on a clean clone without PDK_ROOT, most of it the virtual environment (run make-7) |
| `make characterise` | extracts the twelve cells into build/netlists/extracted, characterises the Qcrit tables of the library at tt, tt_1y and tt_10y into models/VIEW/qcrit_tables.csv (`make library`), measures each driver's strength, its aging, output capacitance and critical area into models/VIEW/drivers.csv, every input pin's capacitance and threshold into models/VIEW/pins.csv and thresholds.csv and each cell's transistor area into models/VIEW/areas.csv (`make drivers`), searches the held-out points directly into models/VIEW/held_out_tables.csv (`make held-out`), fits the shared model into models/VIEW/qcrit_model.json with the range of its inputs over the fit's and the held-out points (`make model`), and writes the Liberty of both views into liberty/extracted and liberty/plain (`make liberty`) |
| `make test` | rebuilds the nor3_1 rows at tt and tt_10y, then runs the unit tests beside `signoff run signoff/wuqrit.toml` and `signoff run signoff/wuqrit_plain.toml` (the unit tests use one core), fails if any of them fails, and prints signoff/pending; each part's output is printed whole when it ends |

`make library` runs `wuqrit library`, which puts the 162 tables of both views (12 outputs and 3 internal nodes
into inv_1 A, and the outputs of inv_1, inv_4, nor3_1 and nand4_2 into nor3_1 A, nor3_1 C and nand4_2 A, at
three corners) into one pool, the largest first. On a fresh clone with six cores, `make` of commit cd18ad2, which
then ran what `make characterise` runs now, took 4334 s beside a CI run on the other two cores (run make-4 in
doc/results.md): 73 s for the virtual environment and the extraction, 1762 s for the tables, 9 s for `make
drivers`, which solves every state at tt and again at tt_10y, 1036 s for `make held-out`, 3 s for `make
model`, which fits the shared model of each view, and 1445 s for `make liberty`, 760 s for the extracted view
and 685 s for the plain view. It wrote every committed file back byte for byte (`git status` clean). `make
drivers` measures the thresholds and transistor areas as well since then, and with the thresholds it took 98 s
on four cores (run drivers-1). `make liberty`, which writes the arcs and power of each side state, cuts
each cell's tables at its largest load and simulates each edge from its operating point since then, took
733 s on 8 cores, 370 s for the extracted view and 363 s for the plain view (run liberty-8). Each step
depends on its inputs (the Tcl, the decks, the package's sources and the kit's GDS, SPICE and model files),
so a second run with nothing changed starts no ngspice run, as it did in run make-4. A change to a deck or a source file runs the tables again, and a change to the Tcl,
wuqrit/extract.py, wuqrit/kit.py or the kit's layout runs the extraction too. The design half (wuqrit/design)
is no input of any characterisation step.

To call the command line yourself without running any characterisation, run `make install`, which only
makes the environment, then activate it (`. .venv/bin/activate`) and run `wuqrit --help`. Every option's
help gives its default. A wrong input is refused before any simulation starts, with the file and line
or the option at fault, and no committed file is written unless every run of the command succeeded.

## Sign-off

`signoff` is a tool that the project needs but does not contain. It reads signoff/wuqrit.toml, which
includes the locked specification of the extracted view (signoff/wuqrit.limits.toml,
signoff/wuqrit_drivers.limits.toml, signoff/wuqrit_internal.limits.toml and
signoff/wuqrit_model.limits.toml), checks the extracted view's Liberty at each corner (its logic, its
arcs against fresh ngspice runs and its median error against the kit's tables at tt, at most 10%), runs
the project's Qcrit benches at every corner on its own extraction of the cells, and plants the project's
faults in a copy of the project. The plain view has its own configuration, signoff/wuqrit_plain.toml, with
its own locked files, which checks the plain Liberty in the same way on the kit's SPICE (its kit median at
most 25%) and runs the plain benches. signoff/wuqrit.toml also includes signoff/wuqrit_design.limits.toml,
the locked rows of the bundled designs: whole timed paths within 10% of OpenSTA, and strikes on routed nets
in context within the model's bounds (see Path replay and strikes in context).
The last line it prints decides, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending. That file is the one list of what is not built or not met yet, and
no release is cut while it holds a row.

## How Qcrit is found

Each driver's output drives the fan-out's input pin and an external load capacitor. The strike is the
double exponential of equation (4), with tau_alpha = 164 ps and tau_beta = 50 ps, injected at the
driver's output. It draws charge out of a node held high and adds charge to a node held low. Qcrit is
the least charge whose glitch at the fan-out pin crosses that pin's switching threshold.

| Step | Deck | Method |
|---|---|---|
| Logic | wuqrit/decks/cell.sp | DC operating point of every input vector of the driver's own netlist |
| Threshold | wuqrit/decks/threshold.sp | DC sweep of the fan-out pin with its side inputs held; the input voltage at which the output crosses VDD/2, with the sense read from the sweep |
| States | wuqrit/decks/strike.sp | every input vector that holds the output at a level is searched at 5 fF, and the least Qcrit is the worst state |
| Search | wuqrit/decks/strike.sp | from 1 fC, doubled up to 14 times until the glitch crosses, then bisected 12 times |
| Grid | wuqrit/decks/strike.sp | the worst state at 0, 2, 5, 10, 20, 50 and 100 fF |

The strike deck refuses a run whose struck node does not start within 10% of its rail, or whose strike
does not push it toward the other rail. A threshold sweep with no crossing or several crossings, or a
threshold within 10% of a rail, is refused too. A search that never crosses fails and names the cell,
corner, polarity and state, and no table is written.

A node held high is judged against the highest threshold over the fan-out pin's valid side states, and
a node held low against the lowest.

### Internal struck nodes

An internal node is a net inside the cell that drives a gate. Kit, extraction and signoff name these nets
differently (a_27_47# and the like), so each is found by its connections and labelled by the input pins
that gate the devices on it: int_A (buf_4's first stage, the net on every gate of the output stage),
int_S (mux2i_2's !S) and int_A_B (xnor2_1's NAND node). A cell whose internal nodes can't be told apart
this way is refused.

The testbench reaches the node through a copy of the cell's subcircuit with the node as one more port,
and the strike goes there. Its Qcrit is still the least charge whose glitch crosses the threshold at the
same fan-out pin on the output. The polarity of a row is the level at which the struck node is held: it
sets the strike's sign and the diffusions that collect, while the output's own level in that state sets
the threshold and the direction of the crossing. The deck refuses a node or an output that does not start
at its rail.

Every state that holds the node at a level is screened where the node's flip reaches the output: a DC
solution with the node forced to the other rail must take the output to its other rail. An output left
between the rail margins (driven by neither network, as in mux2i_2 at A0 = A1 = 1) does not count. An
internal node's grid is 0, 2, 5, 10 and then every 10 fF to 100 fF, because its Qcrit climbs steeply
with the load on the output (design review, W1).

One ngspice process loads the models once and runs every search of a (driver, fan-out, corner, view) by
`alter`. Each process runs on one thread in its own folder, and a pool runs one process per core.

## Running tables by hand

`wuqrit tables` checks every input before the first run. A negative, NaN or infinite load, a load given
twice, an unknown cell, corner, polarity or fan-out pin, and an `--into` table that can't be read are
refused with a message that names the option or the file and line.

With `--into`, the rows are merged into the table when every run has succeeded. A merge replaces only
the searches that it writes again (the same view, driver, struck node, fan-out, pin, side state, corner,
polarity, kind, state and load) and keeps every other row, so you can run part of the load grid. It refuses to
leave one grid with two worst states, which happens when a new run finds another worst state; run that
corner's whole grid again in that case. A merge holds a lock on the table (TABLE.lock beside it) and
writes through a temporary file of its own, so two commands can merge into one table at once. Without
`--into`, the rows go to standard output as CSV. Progress always goes to standard error.

Each invocation makes its own run folder under `--runs` (build/runs by default), named by the time it
started, and every ngspice run of it works below that folder. Ctrl-C, or SIGINT to the command alone,
stops the pool and its ngspice runs within a few seconds, and nothing is merged.

## Strength, output capacitance and critical area

`wuqrit drivers` measures what the model fit and the generation probability need from each holding state
of each cell, at tt, in both views.

| Column of drivers.csv | Meaning |
|---|---|
| current_ua | the current that the restoring network drives into the output held at vdd/2 |
| strength_um | that current over the current of one um of the same network in inv_1 |
| weakest | 1 for the state of least strength of each polarity, whose network is the worst sensitised one |
| depth | the least number of on devices in series from the node to its rail through the restoring network |
| aging_kappa | kappa of S (1 - kappa t^(1/6)): (1 - I(10 years) / I(0)) / 10^(1/6) of the restoring current, from a second solution of every state at tt_10y |
| cout_ff | dQ/dV of the output held at its rail, from the imaginary part of its admittance at 10 MHz |
| node | the struck node: the output (Y or X) or an internal node's label |
| area_um2 | the area of the diffusions that collect a strike's charge: n+ for a node held high, p+ for one held low, on the struck node and on every node that on devices join to it, from the extracted netlist |

It also writes models/VIEW/pins.csv: the capacitance of every input pin of every cell (cap_ff), held at
each rail (polarity: the level of the node that drives the pin) at every state of the other inputs
(side), as dQ/dV from the imaginary part of its admittance at 10 MHz, the load that the pin adds to its
driver's node. `wuqrit drivers --views VIEW --cells CELL ...` measures some cells again and keeps the
other cells' rows.

## The shared model

`wuqrit fit` fits the time-dependent model of equations (14) and (15), with its extensions, to the
output tables of each view, and writes models/VIEW/qcrit_model.json. It never reads a point of
models/held_out.csv, the fixed list of held-out points (written by `python3 scripts/held_out_list.py`):
loads between grid points for every driver, the whole cells inv_2 and nor2_1, their points into nand2_1
pin B, their points into three more fan-out pins that the fit never sees, mux2i_2 S, xnor2_1 B and
nor2_1 A, and their points into nor3_1 C, at 35 fF. Only the shipped form writes
models/VIEW/qcrit_model.json; `wuqrit fit --form FORM` with any other form is a study and writes
build/forms/VIEW/qcrit_model_FORM.json. A table row of the other view, or a value that is not a finite
number, is refused with its file and line.

The model file records, for each polarity, the least and greatest of each input over the fit's points
and the held-out ones: the driver's strength, the external load, the fan-out's threshold margin and the
age. The model refuses to evaluate a point outside those ranges and names the range. It refuses no
fan-out pin by name, so a pin that the fit never saw is taken wherever its threshold and load lie in the
ranges. The fit reads its drivers into nor3_1 C, whose threshold lies nearest each rail of any pin in
models/VIEW/thresholds.csv, so the recorded margin (0.9903 to 1.0308 V held high, 0.7692 to 0.8097 V held
low, in both views, run fit-2) covers every input pin and side state of the library at every age. A net of the
bundled designs then needs a direct search only where its load lies beyond the grid (alu's sel_n). The model takes each driver's weakest strength S, its series depth, its measured strength
aging kappa and its Cout from drivers.csv; C is Cout plus the external load, which is every capacitance
outside the driver: the wires and each fan-out pin's capacitance from pins.csv (wuqrit/model.py, qcrit,
the one place where they are added). The shipped form, measured_shifts, ages each driver's strength as
S (1 - kappa t^(1/6)) and has a constant, its aging and a strength slope for each series depth, a load
slope and its aging, the S x C term, the fan-out's threshold margin and its product with C, and a term in
C^2. The fit is a linear program that minimises the largest error over each point's allowance,
max(5%, 0.3 fC), and holds each aged point's shift from t = 0 to 20% of itself on the same scale.

`python3 scripts/model_forms.py` gives each form's error on the fit's points and on the held-out points,
whose direct values are in models/VIEW/held_out_tables.csv (`make held-out`), and
`python3 scripts/recipe_study.py` the reference document's own recipe. A fitted cell that the shared form
misses would take a form of its own (`fit.build(own=...)`), and a held-out cell never does; no cell
takes one in this release (doc/results.md, The shared model).

## Liberty

`wuqrit liberty --view VIEW` writes the timing and power Liberty of the twelve cells at tt, tt_1y and
tt_10y, one library per corner, each with its own name (wuqrit_extracted_tt, wuqrit_plain_tt and so on,
since OpenSTA refuses a second library of one name): liberty/VIEW/wuqrit_VIEW_CORNER.lib. The extracted
view runs on the project's own extraction and the plain view on the kit's SPICE netlists, with the same
arcs, grid and method. `make liberty` writes both. Each file says in its header that it is generated and
by which command.

| Part | How it is measured |
|---|---|
| Arcs | every input pin and every state of the other inputs in which it decides the output, from the cell's simulated truth table; a pin of one sense has an arc without a condition, at each point the slowest of its side states; a pin of both senses (xnor2_1 A and B, mux2i_2 S) has an arc per side state with its `when` |
| Side states | where a pin's side states of one sense differ anywhere on the grid by more than the arcs bound (5% of the faster, or 2 ps where that is larger) in delay or slew, each state also gets its own timing group with `when` and `sdf_cond`, and the arc without a condition stays the slowest; where their energies differ by more than 5%, each state gets its own internal_power group with `when` in place of the one |
| Grid | twelve input slews, 0.01 to 1.5 ns, by up to eleven loads, 0.0005 to 0.2 pF times the cell's drive strength (wuqrit/arcs.py), cut at the cell's largest load; the slow slews and light loads are close together because the fall delay of the inverting cells bends there |
| Largest load | the load at which the slowest of the cell's arcs, driven at the largest input slew from the operating point before each edge, gives an output slew of 1.5 ns, bisected twelve times between the grid's least and largest load, or the grid's largest load where no arc reaches 1.5 ns there |
| Tables | cell_rise, cell_fall (50% to 50%) and rise_transition, fall_transition (20% to 80%), each edge of each point a transient of its own: a straight ramp between the rails from the operating point of the state before it |
| Input capacitance | the charge that the pin's source moves over each edge's window, over the supply, at 0.06 ns and the least load, the most over the pin's side states |
| Leakage | the supply's power at the operating point of every input vector, with its `when`, and their mean as cell_leakage_power |
| Internal power | the supply's energy over each edge's window, less the leakage of the state after it and, where the output rises, the load's C x VDD^2 |
| Input-pin power | for every side state in which the pin's edges leave the output still, the supply's energy over each edge's window at the least load, less the leakage of the state after it, over the input slews; with its `when`, one group per state where the states differ by more than 5%, otherwise one group whose `when` is any of them, at their mean |
| max_capacitance, max_transition | max_capacitance is the largest load, where every table stops; the output's max_transition is the slowest slew in its tables, never over the library's default_max_transition of 1.5 ns, which is also the largest input slew of every table |
| Function | written per cell in wuqrit/liberty.py and checked against the simulated truth table |
| Area | the cell's boundary in the kit's LEF |

The limits follow one rule: a load up to max_capacitance and a slew up to max_transition never leave a
table, so OpenSTA interpolates and never extrapolates within them. Because the aged cells are slower, each
corner has its own largest load, and the tables of an aged corner stop a little short of the fresh ones.

Every edge of the tables and energies, output and input pin alike, is simulated from the operating point
of the state before it. The tables therefore describe a cell whose inputs have stood still long enough for
leakage to settle its internal nodes, which is the usual case in a design. The series nodes of a pMOS stack
(nor3_1, and the pull-ups of o22ai_1 and mux2i_2) then start where leakage leaves them, and an output edge
that charges them is slower for it. For example, nor3_1 A's cell_rise at 0.025 ns and 0.85 fF (extracted,
tt) is 147.89 ps in the table (run liberty-8), and was 140.26 ps when it was measured 1.14 ns after A rose
(run liberty-7). An edge that follows the opposite one within a few ns can therefore differ from the
tables, by up to about 8% either way on the arcs through a stack (run probe-10).

A split is decided over every corner that one run writes, so that the three ages of a view have the same
groups and OpenSTA can read them as scenes of one run. A run of fewer corners (`--corners`) also takes
every split that the view's libraries of the other ages carry, and is refused where it would split a group
that one of them holds as one. Beside each pin, a comment in the library gives the
pin's spread at that corner as a share of its bound (for example `side-state spread A0 timing: 24.3 of its
bound here; a group per state`), so you can see what decided it. OpenSTA times with every group of a pin,
so a path through a split pin takes its slowest state unless you hold the side inputs with
`set_case_analysis`, which disables the groups whose `when` is false.

One ngspice process per (cell, arc, corner) loads the models once and runs every point of its grid by
`alter`, on one thread in its own folder, with a pool of one worker per core and a progress line per
arc. A point that fails (an output that does not settle at its rail, a measure that does not resolve)
stops the run with the cell, arc, slew and load, and no library is written. `--cells` writes a slice:
the named cells' groups replace theirs in each existing library, and the others are kept. The library's
header stays the one of the command that wrote it whole, with a line that names the slice's command. A
slice is written under a lock on the file, from the read of the existing library to the rename of the new
one, so two slices written at once both stay. `--out FOLDER` writes the libraries under FOLDER/VIEW
instead of liberty/VIEW, so that a slice never touches the committed files; where FOLDER holds no library,
the slice's cells are written alone. For the plain view, run `wuqrit liberty --view plain`.

## The two views side by side

`wuqrit report --run NAME` replaces four marked sections of doc/results.md:

| Section | What it holds |
|---|---|
| side-by-side | the plain and extracted Qcrit of every driver, struck node, polarity and corner at +0, +5, +20 and +100 fF |
| histograms | the difference between the views over every grid point, and every bench's held-out error |
| kit-comparison | for each view, the median absolute error and the worst error of its delays and slews against the kit's tt tables, by cell and by table (rise delay, fall delay, rise slew, fall slew), and a histogram of both views' errors |
| library-aging | for each view, each cell's worst rise and fall delay change from tt to tt_1y and tt_10y, beside its Qcrit change held high and held low at +0 fF |

The figures go to doc/figures. The report reads the committed tables and Liberty files and the latest
reports of both signoff configurations in build/signoff (report.json, spec/values.csv and
models/reference.tt.csv), and NAME is the signoff run that the text names. A kit comparison error is
(own - kit) / |kit|, so a positive one is slower than the kit's table. The delay change is taken at the
fastest input slew of each table, where the delay is the cell's own and never near zero, over every load
and timing group, and the worst is the greatest slow-down. It is a study and gates nothing.

## Bundled designs

Two designs are bundled in designs/. Each is a design folder like one of your own (see Your own design),
with its RTL and design.toml, and with the constraints, flow configuration, mapped and routed netlists and
SPEF that the steps wrote.

| Design | What it is | Cells |
|---|---|---|
| b02 | the next-state and output logic of the ITC'99 b02 state machine, with the state register cut, so that the present state stato[2:0] and linea come in and stato_next[2:0] and u_next go out | 21 |
| alu | an 8-bit unit (a + b + cin, a & b, a ^ b and a masked NOR, chosen by op) that uses every cell of the library; its select net sel_n, driven by an inv_8, goes to 16 mux2i_2 S pins | 121 |

The states A to G of b02 are codes 0 to 6, u_next is 1 exactly in state E, and the unused code 7 goes
to A. Neither design holds a constant, because the library has no tie cell and the flow would tie a
constant to its own power nets. Both are timed against a 5 ns virtual clock with 0.1 ns input
transitions and 5 fF on every output (designs/DESIGN/constraint.sdc). b02's 21 cells (83.8 um^2) sit in
the least core, 40 um square, and alu's 774.5 um^2 at a utilisation of 0.16 give a core of 70 um (run
area-1).

| Command | What it does |
|---|---|
| `wuqrit map DESIGN` | maps the RTL onto liberty/extracted/wuqrit_extracted_tt.lib with Yosys and ABC into designs/DESIGN/DESIGN_mapped.v, and refuses any cell outside the library (`--liberty` maps onto another file, `--out` writes elsewhere) |
| `wuqrit route DESIGN` | writes designs/DESIGN/config.mk and constraint.sdc, runs the flow scripts' sky130hd platform to `make finish` in build/designs/DESIGN/flow, and writes designs/DESIGN/DESIGN_routed.v and DESIGN_routed.spef |
| `wuqrit loads DESIGN` | reads the routed netlist and SPEF into OpenSTA with the Liberty of tt, tt_1y and tt_10y as three scenes, and writes every net's driver, fan-out pins and cells, ports, wire capacitance and total capacitance in fF at each age into build/designs/DESIGN/loads.csv |
| `wuqrit sdf DESIGN` | writes the SDF of each age into build/designs/DESIGN and reads each back, refused on any warning or any arc left without annotation |
| `make designs` | runs `wuqrit map` and `wuqrit route` for both designs (`make -j2 designs` runs them side by side) |

The flow must keep the mapped netlist whole, so the configuration copies it in place of the flow's own
synthesis, leaves the ports unbuffered, turns off timing-driven placement, tie, antenna and timing
repair and power recovery, and keeps every platform cell outside the library out of use. The
pre-floorplan script (wuqrit/design/tcl/pre_floorplan.tcl) connects power and then marks every instance
dont_touch; in the other order every power pin stays unconnected (ODB-0383), and `wuqrit route` refuses a
flow whose logs report it. It also refuses a routed netlist whose instances, masters or connections differ
from the mapped one. Taps and fills are placed, and the flow's 6_final.v leaves them out. Set
`FLOW_HOME` to the flow scripts' folder; OpenROAD runs on one thread unless `--jobs` says otherwise.

`wuqrit loads` reads each capacitance through OpenSTA's Tcl accessors in farads, so no report's
rounding to a pF decimal is involved. The wire capacitance is the SPEF's total for the net. OpenSTA's
total adds the Liberty's pin capacitances and an output port's set_load, and gives the smaller and the
larger of the sums over the rise and the fall capacitances (total_min_ff and total_max_ff). Each age
reads the SPEF under its own name, because scenes that share one parasitic set are reduced with the
first scene's pin capacitances, and the aged totals then come out wrong. The constraints are read after
the scenes are defined, since constraints read before are lost with the set_load.

`wuqrit loads`, `wuqrit nets` and `wuqrit sdf` check the routed SPEF before OpenSTA reads it, and refuse
it before anything is written. Every net of the routed netlist must have a *D_NET, because OpenSTA reads
a net without one as a net without wire. No capacitance, resistance or *D_NET total may be negative, the
capacitances of each net must sum to its total, and a line that can't be read is refused with its file
and line. The units are judged against the routing layers. The median over the nets with a resistance
above 0 of each net's total capacitance over its total resistance must lie within the span of capacitance
over resistance per micron of the routing layers that the OpenROAD flow scripts' sky130hd platform gives
in its set_layer_rc values. The span runs from 2.09e-6 pF/ohm (li1) to 8.65e-3 pF/ohm (met5). The medians
of b02 and alu are 1.98e-5 and 2.86e-5 pF/ohm (run spef-1), so a *C_UNIT that is wrong by a factor of 1000 either way
(pF values under `*C_UNIT 1 FF`, or fF values under `*C_UNIT 1 PF`) is refused on both designs.

## Per-net report

`wuqrit nets DESIGN` (or `make`, for both bundled designs) writes nets.csv, pgen.csv, summary.md and
qcrit_aging.png into the design's report folder, reports/DESIGN for a bundled design and report/ inside
the folder of your own. nets.csv holds every struck node of the design, held high and held low,
with its Qcrit at tt, tt_1y and tt_10y in the extracted view, ranked by the fresh value (column rank):

| Node | Where its Qcrit comes from |
|---|---|
| a net driven by a cell's output | the shared model for each receiver at its worst side state, and the least over the receivers; a direct search where the model's inputs lie outside its recorded range |
| an internal node of a buf_4, mux2i_2 or xnor2_1 instance | the node's table (models/extracted/qcrit_tables.csv) at the instance's output load, less the table's own inv_1 A, with the output's receivers held at the output's level in the node's worst state, read between grid points; an aged table that is left out says so in the row's note |
| a primary input | none, since the design holds no driver of it; the row says so |

A net's load is the one the model was fitted with: the SPEF's wire capacitance from `wuqrit loads`, each
receiver pin's capacitance at the held level from models/extracted/pins.csv, and an output port's
set_load. The driver's Cout is added inside the model. An output port counts as a receiver with the
threshold of inv_1 A, and its inv_1 A pin capacitance at the held level is added to the port's set_load
on both the model and the direct path (the direct search's deck holds that inv_1 itself). A receiver's
side state is the one with the highest threshold for a net held high and the lowest for one held low
(models/extracted/thresholds.csv), and a table's receiver decides the same way. Direct searches run on
the project's extracted netlists with the receiver cell in the deck, and are kept in the report folder's
direct_searches.csv, so a second run searches only what is new. `--no-search` refuses a
point that needs one. Each row names the driver instance and cell, the state that its value was computed
in, the receiver that decided the value and its source (model, direct or table). The state is the grid's
own: the output table's into inv_1 A for a model value, since the model was fitted on it, the direct
search's for a direct value and the node's table's for an internal node. Where the ages differ, each
age's state is named. The critical area is that of the named state, the fresh age's where the ages
differ, from models/extracted/drivers.csv, which gives every holding state's. It is the worst sensitising
state, and equation (12) pairs its area with its Qcrit. The model's Cout is still the weakest state's.

pgen.csv gives the normalised generation probability of equation (12) of *Impact of Bias Temperature
Instability on Soft Error Susceptibility*, summed over the nodes, and its change from tt to tt_1y and
tt_10y, in total and for each node. A node's term pairs the critical area of each holding state with the
Qcrit of that state, and A_TOT is the gate and junction area of every transistor of the design's
instances (models/extracted/areas.csv). Every age sums the same nodes: a node without a value at some age
is left out at all of them, and the summary prints its critical area. The document gives no value of
sigma, so `--inverse-sigma FC` sets 1/sigma, and without it the report tabulates a sweep of 1, 2, 5, 10,
20, 50 and 100 fC.

The summary ranks each node once by its share of the generation probability at tt, which is its term of
equation (12) over the sum of every node's term, and that ranking is the one to harden by. The least
Qcrit alone can mislead, because a node's term weighs each polarity by its critical area (b02's u_next is
second by share and ninth by least Qcrit, run nets-5). The ranking is taken at the 1/sigma of `--inverse-sigma`, or
else at 10 fC, the sweep value at which b02's change at ten years lies nearest the 17% of the document's
Fig. 5. Only the nodes that enter the sum are ranked. For each ranked node the summary gives its share,
its least Qcrit over both polarities at tt and tt_10y with the change between them, and its rank by least
Qcrit. A second table follows the first ten nodes over the whole sweep, which is ranked even when
`--inverse-sigma` is given. nets.csv holds the share in % and the share rank on both rows of each
ranked node (share_pct and share_rank), and leaves them empty for the rest. qcrit_aging.png plots each
ranked node's least fresh Qcrit against its change in ten years and labels the first ten by share.

`wuqrit nets` compares the routed netlist with the mapped one as `wuqrit route` does, and refuses an
instance whose master, connections or presence differ. A kept direct search whose qcrit_fc lies outside its
own low_fc to high_fc is refused with its file and line, and so are two rows of one point that give two
values, with both lines. Two rows of one point that give exactly one value are read as one.
`--inverse-sigma` refuses a value more than a decade past either end of the sweep (its help gives the
range). The generation probability is summed in logarithms, so no sum in that range overflows or underflows,
and a change in % too large for a double (a node losing over 70 fC at the lowest 1/sigma) is refused. Every
value of the report is computed before any file is written, and then nets.csv, pgen.csv, summary.md, the
picture and direct_searches.csv (where new searches were run) are replaced together, so a run that fails
leaves the old report whole. Each run measures its loads in a run folder of its own under
build/designs/DESIGN/loads (build/loads in a folder of your own), and two runs of one design take turns
over the report through the build folder's report.lock. The summary counts each node and polarity row once, and a row whose ages
take values from different sources counts as mixed.

## Your own design

A design is a folder anywhere on disk that holds its Verilog and a design.toml. `wuqrit new` writes one
from your Verilog files and the top module's name, and the other steps take it from there:

```
wuqrit new cmp4 --rtl ~/rtl/cmp4.v --top cmp4
wuqrit map cmp4
wuqrit route cmp4
wuqrit nets cmp4
```

The report is then in cmp4/report/summary.md, with nets.csv, pgen.csv and the picture beside it (see
Per-net report). `wuqrit route` needs `FLOW_HOME`, and `wuqrit nets` needs `PDK_ROOT` where a point needs a
direct search. tests/cases/cmp4 holds a 4-bit comparator of 29 cells (run own-1) that the tests take through every
step from a working folder outside the checkout.

| Setting of design.toml | What it is | Option of `wuqrit new` | Default |
|---|---|---|---|
| top | the top module | `--top` | none |
| rtl | the Verilog files, named relative to the folder | `--rtl` (each file is copied in) | none |
| clock | the clock port, if there is one; without it the design is timed against a 5 ns virtual clock | `--clock` | none |
| utilisation | the cells' share of the core's area, 0.01 to 0.5 | `--utilisation` | 0.3 |
| aspect_ratio | the core's height over its width, 0.25 to 4 | `--aspect-ratio` | 1 |
| output_load_ff | the set_load of every output port in fF, 0 to 1000 | `--output-load` | 5 |

Every path is relative to the design's folder, so you can move the folder. Each design command (`map`,
`route`, `loads`, `sdf` and `nets`) takes a bundled name or the path of a folder. It reads the design's
files from its folder, and the models, the Liberty and the cell netlists from the checkout that Wuqrit
runs from, never from your working folder, so two working folders give the same files. It writes only
into the design's folder: the steps' files at its top, scratch under build/ and the report under
report/. A bare name such as b02 means the bundled design, and is refused when your working folder also
holds a design folder of that name (write ./b02 for yours).

| Step | Reads | Writes |
|---|---|---|
| `wuqrit new FOLDER` | your Verilog files | FOLDER with the Verilog copied in, design.toml and constraint.sdc |
| `wuqrit map` | the Verilog and the fresh extracted Liberty | TOP_mapped.v |
| `wuqrit route` | TOP_mapped.v and design.toml | config.mk, constraint.sdc, TOP_routed.v and TOP_routed.spef, with the flow's own files in build/flow |
| `wuqrit loads` | TOP_routed.v, TOP_routed.spef, constraint.sdc and the Liberty of every age | build/loads.csv, which is for you to read, since no later step reads it |
| `wuqrit sdf` | the same files | build/TOP_extracted_AGE.sdf for each age, read back by OpenSTA to check it and read by no other step |
| `wuqrit nets` | TOP_routed.v, TOP_mapped.v (to compare), TOP_routed.spef, constraint.sdc, the models and report/direct_searches.csv | everything in report/, with the direct searches kept for the next run |

`wuqrit nets` measures the loads itself through OpenSTA, as `wuqrit loads` does, and does not read
loads.csv. constraint.sdc is written from design.toml by `wuqrit new` and again by any step that reads it
when the two differ, so change design.toml and not the SDC. The floorplan is written into config.mk at
each route. The core holds the mapped cells' area (from the platform's LEF) at the utilisation, in whole
microns, inside a margin of 5 um. No side is under 40 um, because the platform's met4 straps need about 30
um of core width.

The library holds combinational cells only. `wuqrit map` therefore refuses a design that needs a
flip-flop, a latch, a tie cell for a constant, or a buffer between an output and an input or another
output, and writes nothing. The message lists every such instance or port bit with what it is, and for a
flip-flop or latch gives its cell type, output net and the RTL line that Yosys recorded. You must change
the design to do without them until the library grows.

Where you route the design with your own flow, `wuqrit nets FOLDER --netlist ROUTED.v --spef ROUTED.spef`
takes its routed netlist and SPEF in place of the folder's own. Every master must be a library cell (taps
and fills are let through), and the refusal lists each master that is not, with its count. The mapped
netlist is then not compared, and the SPEF is checked as it always is. The SDC is still the folder's.

On a two-core machine, the 29 cells of cmp4 took 0.6 s to write, 0.9 s to map, 80 s to route, 0.9 s for
the loads, 1.2 s for the SDF and 3.1 s for the report (runs own-1 and own-2).

## Path replay and strikes in context

Two benches of signoff/wuqrit.toml judge the library on the bundled designs, on signoff's own netlist of
the cells and with the corner's header, at tt, tt_1y and tt_10y.

`wuqrit paths --count N` (the bench paths) runs OpenSTA on each routed design with the corner's written
Liberty, its SPEF and its constraints, takes the N worst paths, each to its own endpoint, and has
write_path_spice write a deck of each (wuqrit/design/tcl/paths.tcl). write_path_spice reads the last word
of the line after each X line of the subcircuit file as the name of a subcircuit that the file must
define, and the kit's device calls end in parameters (error 1605). The bench therefore writes the cells'
netlist view that it reads, cells_wrapped.spice in its run folder (wuqrit/design/wrappers.py): each
device call goes through a wrapper of its model, size and diffusion geometry, defined before the cells,
with a comment line after every X line that names the subcircuit it calls. write_path_spice ties each
side input from the cell's function alone, which holds xnor2_1 _073_'s B at 0 on alu's worst path,
where STA timed A falling to Y falling through the group `when : "B"`. At each stage the bench takes the
timing group whose delay is the stage's (to 1.5e-6 ns, OpenSTA's printed digits), sets the side inputs
from its condition, and, where only the group without a condition gives that delay, from the first side
state that sensitises the pin with the stage's sense, since the pin's states then agree within the arcs
bound. It adds each output port's set_load, which the deck leaves out, and replays the deck at a 1 ps
step. Every point of the path must start at one rail and end at the other as STA times it before any
delay is compared; a path with a stage on the wrong edge fails the bench. The bench prints each path's
delay against OpenSTA's, and under it each stage's delay and output slew with their errors, so a stage
whose slew STA merged from another arc is seen; the figures are error_pct (the worst path), and
stage_delay_error_pct, stage_slew_error_pct and paths, which are printed and bound nothing. Outside
signoff, `wuqrit paths --count N --corner CORNER` replays the same paths on the project's extracted
netlists with the corner's own header, in a run folder under build/runs.

`wuqrit incontext --nets DESIGN:NET ...` (the bench qcrit_incontext) strikes each listed net, held high
and held low, on a cut of the routed design: the driving cell in the state of its table's search (the
least Qcrit of every holding state into inv_1 A, which the model was fitted on), the net's RC network
from the SPEF (wuqrit/design/spef.py; a coupling capacitance is grounded at the net's own node), every
receiving cell with its other inputs at the side state whose threshold a strike must reach, and at an
output port an inv_1 and the port's set_load. The current of equation (4) goes into the driver's output
pin, and a strike is critical when the glitch at any receiving pin crosses that pin's threshold, measured
on signoff's netlist. The search is the tables' own: doublings from 1 fC, then 12 bisections. The model
is evaluated for the same circuit: OpenSTA's wire capacitance of the net, the port's set_load and each
receiving pin's capacitance from models/extracted/pins.csv, at each receiver's threshold, the least over
the receivers. The bench prints error_pct and error_fc, and at the aged corners aging_shift_error_pct
against the same cuts with the aging set to zero, whose searches are kept with the other benches'.

signoff/wuqrit.toml replays the worst path of each design (`--count 1`), and strikes the nets of those
paths whose every receiver lies inside the model's range at both polarities and every age: b02's
stato_next[1], and alu's _003_, sum[7], first_n[7], y[7], y_n[7] and zero. Three of them drive an output
port, and the others drive xnor2_1 A, mux2i_2 A1, mux2i_2 A0, inv_2 A and nand4_2 D. Most nets of those
paths drive a nor2_1 B or nor3_1 B or C pin, whose threshold lies outside the model's recorded range,
and take a direct search in the per-net report instead. The counts are set from the benches' time on two
cores (doc/results.md, Path replay and strikes in context).

## Corners and aging

| Corner | Process | VDD | Temperature | Age | pMOS shift | nMOS shift |
|---|---|---|---|---|---|---|
| tt | tt | 1.8 V | 25 C | 0 | 0 | 0 |
| tt_1y | tt | 1.8 V | 25 C | 1 year | 34.06 mV | 17.03 mV |
| tt_10y | tt | 1.8 V | 25 C | 10 years | 50 mV | 25 mV |

The shift enters through the kit's sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc and
sw_vth0_sky130_fd_pr__nfet_01v8_mc parameters, divided by the geometry factor that the kit's device
subcircuit applies (3.0373 and 2.9953 at the cells' sizes). `wuqrit aging` prints the values.

## Outputs

| File | Holds |
|---|---|
| models/VIEW/drivers.csv | the strength, series depth, aging, Cout and critical area of every holding state |
| models/VIEW/pins.csv | the capacitance of every input pin at each rail and side state |
| models/VIEW/thresholds.csv | the switching threshold of every input pin at each side state in which it decides the output, at each corner |
| models/VIEW/areas.csv | the summed gate and junction area of each cell's transistors, from the extracted netlist |
| reports/DESIGN/ | the per-net report of each bundled design, its summary and picture, and its direct searches |
| models/VIEW/qcrit_model.json | the shared model of the outputs that `wuqrit fit` writes, with the drivers' and pins' values it takes |
| liberty/VIEW/wuqrit_VIEW_CORNER.lib | the Liberty of the twelve cells in each view at each corner, that `wuqrit liberty` writes |
| models/held_out.csv, models/VIEW/held_out_tables.csv | the held-out points, and their direct Qcrit |
| models/left_out.csv | the internal nodes' models left out of the tables, with their measured errors |
| models/extracted/qcrit_tables.csv, models/plain/qcrit_tables.csv | for each struck node (column node), every screened state at 5 fF (kind screen) and the worst state over the load grid (kind grid), with the fan-out pin and its side state, the threshold, the bracket and the transient count of each search |
| build/netlists/extracted/CELL.spice | the project's flat C-only extraction of each cell (wuqrit/tcl/extract.tcl) |
| build/runs/STARTED-XXXX/VIEW/DRIVER/FANOUT_PIN/CORNER | each ngspice run's deck and log, one folder per invocation |
| build/done/library | the mark that `make` leaves when the tables are up to date |
| designs/DESIGN/ | each bundled design's RTL (DESIGN.v), constraints, flow configuration (config.mk), mapped and routed netlists and SPEF |
| build/designs/DESIGN/ | the flow's work folder, the loads and the SDF of each age |
| doc/results.md | the measured figures, each with the run that made it |
| doc/design_review.rst | the design review's findings and what covers each |

## Benches

`wuqrit bench` is the command of the signoff benches, one per cell and view: qcrit_CELL in
signoff/wuqrit.toml on signoff's own C-only extraction, and qcrit_plain_CELL in signoff/wuqrit_plain.toml
on the kit's SPICE. At each corner it compares the shared model of its view with direct searches on
signoff's netlist at 1, 7, 35 and 75 fF, and prints error_pct, error_fc and, at the aged corners,
aging_shift_error_pct. The model takes each direct point's own fan-out threshold and the capacitance of
the fan-out pin at the side state that the search struck into. For the aging figure it also runs the corner
with the aging parameters set to zero. It refuses a direct value under 6 fC, where the 0.3 fC arm of the
bound would bind. The bounds are the specification's.

A search at t = 0 is the same at every corner of a bench: signoff's header at tt and an aged corner's
header with its aging set to zero differ only in comments and in parameters of 0. The bench therefore
keeps every search under a key made from the subcircuits of the driver and the fan-out, the header as
simulated (less comments and aging parameters of 0), the supply, the job, and the sources of
wuqrit/bench.py, of every package module that it imports, directly or through others, and of the deck
templates. Whichever corner asks first runs the search, and a corner that asks while it runs waits for
it, so each point is searched at t = 0 once in a bench, where it was searched at three corners before.
`make signoff` sets WUQRIT_KEPT to build/kept_searches, which signoff's own run and the runs of its
faults share: a fault that changes the fit (sxc_dropped) finds every search of the unseen bench there,
while a fault that changes a netlist, the aging or the search itself makes other keys and searches again.
wuqrit/fit.py lies outside those modules, so a change to the fit alone keeps the searches.
Without WUQRIT_KEPT, the searches are kept in kept_searches/ beside the corners' folders that signoff
gives the bench.

To run one bench at one corner while you work, give signoff its name: `signoff sim signoff/wuqrit.toml
qcrit_nor3_1 --corner tt_10y` prints every point line and figure that the bench prints.

The benches qcrit_internal and qcrit_plain_internal (`wuqrit bench --drivers buf_4 mux2i_2 xnor2_1
--nodes internal`) do the same for the three internal nodes, found on signoff's netlist by their
connections, at 1, 7, 35, 75 and 95 fF (95 fF lies in the last interval of the internal grid), against
the nodes' committed tables, interpolated in load, and print the worst figure over the three nodes.

The benches qcrit_unseen and qcrit_plain_unseen (`wuqrit bench --unseen`) judge the shared model alone on
every point that models/held_out.csv gives the held-out driver cells, inv_2 and nor2_1 (the seven grid
loads and the four between them into inv_1 A, four loads into nand2_1 B, and 35 fF into mux2i_2 S,
xnor2_1 B and nor2_1 A, fan-out pins that no fit reads), both polarities. They refuse a model that gives
a held-out cell a form of its own.
