# elasticdelay

```sh
bash scripts/main.sh     # set-up, then the main job on the default sample: every cell and flavour -> Liberty + report in results/
bash scripts/test.sh     # set-up, then every test (CI runs this: .ci/run)
```

Both commands do all the set-up a fresh machine needs: the Debian packages the project
uses (`apt-get update` first, when run as root), a virtual environment in `.venv` with
the project and its Python packages from PyPI.  They check that `ngspice`, `sta`
(OpenSTA), `yosys`, `magic` and the sky130A kit under `$PDK_ROOT` are there and stop
with a clear message if one is not.

elasticdelay is a delay calculator for small CMOS cells of the sky130 kit.  It
characterises the project's own cells with ngspice, fits voltage/temperature scaling
models, writes Liberty at any corner inside the fitted range that OpenSTA and Yosys
read, and predicts chain delays and ring-oscillator periods at any supply and
temperature in that range.  The requirements are the specification in
`../shared/references` ("elasticdelay: the specification"); the method is
"A Cross-Layer Power and Timing Evaluation Method for Wide Voltage Scaling",
section IV.A.

**What is built today**: Release 1's six cells -- INV X1, INV X4, NAND2 X1, NOR2 X1,
AOI21 X1 and the transmission-gate MUX2 X1 (Y = S ? A1 : A0; its S -> Y arc is
positive unate with A0 = 0, A1 = 1 and negative unate with A0 = 1, A1 = 0, so its group
with no condition is `non_unate`) -- in three threshold flavours (std:
nfet_01v8/pfet_01v8; lvt: nfet_01v8_lvt/pfet_01v8_lvt, the pfets at L = 0.35 um, the
shortest the kit's lvt pfet models bin; hvt: nfet_01v8/pfet_01v8_hvt), each taken
through every step with every arc and every sensitising state of the side inputs, on a
sparse sample of 3,185 ngspice points per arc-state (hvt, with two more low supplies
and one more cold temperature: 4,680), into one library per flavour and corner; and the inverter on the g5v0d10v5 devices (INV_X1_5V0, the g5v0d10v5 flavour)
at its own supply, 2.5-5.0 V, with its own sample, ranges and corner chosen from
measurement (`family_5v0.py`, docs/g5.md), into a library of its own.  Everything else
the specification asks for (later releases) is on [UNMET.md](UNMET.md), which CI prints
on every run.

## What the main job does

`elasticdelay run` (what `scripts/main.sh` calls):

1. **Kit header.** Reads thresholds (50/50), slew thresholds (20/80),
   `slew_derate_from_library` (1.0) and units (1 ns, 1 pF, 1 V) from the header of the
   kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` (liberty-parser, header only).
2. **Characterise.** Each flavour of `config.LIBRARY_FLAVOURS` and each of its cells
   (`src/elasticdelay/cells/*.spice`, one netlist per cell; the flavour is a parameter
   map, `cells.FLAVOURS`: device names, pfet length and width factor; `--sample std`,
   `lvt`, `hvt` or `g5v0d10v5` runs one flavour's whole library, bringing std INV X1
   along for the chain and the std ring: the whole sample does not fit one working
   session of this machine, "Wall time" below; `--sample ci` characterises CI's fixed
   sample, std INV X1, `config.SAMPLES`; CI characterises the g5v0d10v5
   inverter afresh at a reduced fixed sample, `config.G5_CI_SAMPLE`, and compares it
   with the main job's values, `tests/test_g5_reduced_sample.py`, and the std MUX2 likewise,
   `config.MUX2_CI_SAMPLE`, `tests/test_mux2_reduced_sample.py`),
   each arc and each sensitising state of its side inputs (NAND2, NOR2: one each; AOI21:
   A1, A2 and three states of B1; MUX2: A0 and A1 two states each, S two states of
   opposite sense) over its family's sparse sample (`config.Family`; the 5 V family's numbers are
   `family_5v0.py`, chosen from measurement: docs/g5.md).  The 1.8 V family: 7 supplies
   0.90-1.80 V x the paper's 7 temperatures (its Table I: -30, -5, 20, 45, 70, 95,
   120 C), and at each of those 49 corners 9 input slews x 7 loads (points per arc:
   3,185, counting the pin-capacitance and driver-waveform points; it was 22,815); the
   hvt flavour adds 0.925 and 1.0 V and -17.5 C, where its pull-up is near threshold
   (`config.FLAVOUR_EXTRA_VDD`, `config.FLAVOUR_EXTRA_TEMP`; 72 corners, 4,680 points
   per arc; docs/model.md, "Seven temperatures, and the hvt supplies"), with the deck template
   `decks/comb_arc.spice` (both edges in one transient) and `decks/pin_cap.spice`.
   ngspice sessions load `combined/sky130.lib.spice` once and loop up to 2,000 points
   each (alter, tran, meas, destroy all); a step's benches (every arc-state of the
   flavour's cells, their pin-capacitance points) share one pool of workers, cut into
   sessions of about equal estimated cost and handed out longest first
   (`runner/schedule.py`, `runner/cost.py`).  The time step follows the edges: the
   largest step (between edges, where nothing moves) is est / 5 of the rough edge
   estimate, ngspice's truncation-error control (trtol 0.003) keeps it fine inside an
   edge, the input's vertices are breakpoints, and each output edge must hold 20 time
   points or the point runs again finer (docs/model.md, "Time step": within 0.045 of
   the bound of a step five times finer on 96 points of every cell kind and flavour).
   Every transient stops after a count of time points (ngspice's `stop after`: 5 times
   the count it is expected to take, measured in docs/model.md, "Count limit of every
   deck"), and a point that reaches it is a failed point naming cell, flavour, arc,
   state and point; one thread per ngspice, one run folder per worker;
   a cache keyed by the rendered deck, the netlist, the model files' identity and the
   ngspice version means an unchanged point never runs twice.  Each session's points
   enter the cache as soon as it ends, so a run stopped part-way (Ctrl-C, a crash)
   and started again re-runs no finished point, and writes the same model and Liberty
   byte for byte.  On a terminal, long sweeps show points done of total and the rate
   on stderr.
   Every bench's input is a real gate's edge, not a linear ramp: the edge of the
   flavour's own INV X1 driving an INV X1, measured
   with ngspice at the point's own supply and temperature
   (`decks/driver.spice`) and stretched so that its 20-80% time is the table's input
   transition.  Pin capacitance is the charge the input draws while it crosses its
   slew thresholds, over that voltage step.  `docs/model.md` gives the runs behind
   both choices (a ramp-characterised table missed the ring by up to 14%).
3. **Fit** the shipped model form (`fit/vt_spline.py`): at each simulated slew/load
   node a cubic spline in (u, T), u = -1 / (Vdd - 0.5 V), through the (V, T) sample
   (through the logarithm of each transition table, the values of each delay table);
   then a cubic spline in (ln slew, ln load) through the nodes gives the written 21 x 21
   table.  The model file holds the measured values and a digest of its content,
   checked on reading.  The specification's form, one quadratic in (Vdd, T) per grid
   point (`fit/vt_quadratic.py`), is fitted on the same sample and its unseen-point
   worst reported beside the shipped one's; it misses the bound by far (UNMET.md).
   `docs/model.md` gives the study that chose the form, the sample and the grid, with
   its runs.
4. **Unseen points** (24, fixed seed, off the sample and the grid) on every arc-state
   of every cell, against direct ngspice runs; and a second gate a flavour on the box's
   edge intervals (`unseen.edge_points`: the lowest and highest supply interval crossed
   with both temperature ends, at the centre of every slew and load interval, 192
   points an arc-state), where a random draw seldom lands.  The paper's eq. 2 is then
   fitted on every arc-state (its own 1,000 random operating points; its pin's
   capacitance fitted to the shipped form's pin-capacitance points, none of its own:
   docs/model.md, "Eq. 2's pin capacitance") and its worst and
   median error at the same 24 points reported beside the shipped form's: a figure,
   not a gate (step `eq2`; CI's sample leaves it to the main job and says so).  A miss names cell, arc, state, table
   and point; a cell with any miss is left out of the written library (the report
   names it and UNMET.md must name it; tests/test_pipeline.py checks) and the gate
   fails.
5. **Liberty** at the requested corner (default 1.20 V, 55 C, in neither sample list;
   the requested corner is the 1.8 V flavours'; the g5v0d10v5 library is written at
   its family's corner, 3.3 V, 55 C, with its own operating_conditions and
   voltage_map) and at the ring corners: one library
   per flavour (`elasticdelay_<flavour>_<corner>.lib`) holding every cell that passed, each
   multi-input cell with one `timing()` group per side-input state (`when`,
   `sdf_cond`, and its own `timing_sense`) and one group per related pin with no
   condition holding, entry by entry, the largest value over the states (for the MUX2's
   S, whose states differ in sense, that group is `non_unate`: for each output edge the
   largest over S rising in one state and S falling in the other).  Each library
   declares the input waveform
   its tables were made with, measured at its own corner, as a
   `normalized_driver_waveform` named by every input pin's `driver_waveform_rise` /
   `driver_waveform_fall`; it is parsed back with liberty-parser and checked group by
   group; OpenSTA must read each with no error or warning.
6. **Gates**: each Liberty entry type of every cell and state, of this run's library
   and of the committed sample, against the independent reference (`reference/`: its
   own description of each cell's transistors, its own decks, its own measurement of
   the driver edge, spicelib, waveforms measured in Python; `refcheck.py` compares) at
   four off-grid points, one in the last interval of each axis; the 5-stage INV X1
   chain (calculator vs OpenSTA stage by stage, and vs an ngspice transient of the
   transistor-level chain); the closed 5-stage ring of each flavour's inverter against
   an ngspice transient of the transistor-level ring, at corners outside the fit
   sample: std at five (three of them were looked at while the input waveform and pin
   capacitance were chosen, two were not: `config.RING_CORNERS`), lvt and hvt at 1.20 V
   55 C (looked at, for std) and 1.30 V 100 C (95 C until the sample took it as a level;
   nothing had been run at 100 C when it was set; `config.FLAVOUR_RING_CORNERS`), the g5v0d10v5 inverter at 3.2 V 0 C and 4.7 V
   100 C (neither run before they were set); Yosys maps a 4-bit ripple-carry
   adder (`synthesis/rca4.v`) and a 4-bit 4:1 multiplexer (`synthesis/mux4.v`) onto
   each 1.8 V flavour's library (std, lvt, hvt) with ABC, OpenSTA times each mapping,
   and the calculator (`calc/graph.py`) is compared with OpenSTA at every pin of its
   worst paths (the multiplexer's from each select input, on both edges, so through
   the MUX2s' S pins).  A non-unate arc sends both input edges to each output edge;
   the calculator keeps, as OpenSTA 3.1 does (measured: `calc/graph.py`), the latest
   arrival and the largest slew over every timing group of the pin pair and both
   input edges; the kit correlation of sky130_fd_sc_hd__inv_2 (plain and
   extracted with Magic, with the kit's linear ramp) and of sky130_fd_sc_hd__nor2_1
   (both arcs; the plain netlist gated at 25%, the extracted one measured and reported,
   not gated: its rising-output medians, 19-25%, exceed even a wider bound; UNMET.md).  The correlation's rising-output
   tables of the extracted netlist are held to 20%, not the specification's 10%: a
   wider bound set for that class of arcs alone, with the measured reason in
   `docs/correlation.md` (the kit's pfet_01v8_hvt models drive less than the shipped
   tables imply; a 0.09 V threshold shift brings them to 1-3%).
7. **Report**: `results/report.md` (and `results/figures.json`, the Liberty files, the
   model file, the correlation histograms).

**Exit status.** `elasticdelay` exits 0 when every step asked for ran and every gate
that ran passed; 1 when a gate failed or a step could not run (a crash, a missing tool
or file: the report shows it as "(could not run)"); 2 for a mistake in the input — a
corner that is not `V,T` or lies outside the fitted range, `--jobs` or
`ELASTICDELAY_JOBS` below 1 or not a whole number, `--work`/`--out` pointing at a
file, a model file that is missing, is not one or fails its digest, model files of
two flavours, a model whose tables no circuit gives (a transition at or below zero, a
delay that falls as the load grows), a missing kit or tool — with one line on stderr
naming the input; 3 for `run --skip …`: the gates that ran passed, but steps were
left out, so it is not a full pass (the last printed line and the report's "## Not
run" say which).  A single-gate command (`elasticdelay unseen`, …) runs only that gate
and the steps it needs, says so, and exits 0 when every gate that ran passed.  Every
output (model, Liberty, report, figures, histograms, SDC, mapped netlist) is written
to a temporary name in its folder and renamed into place, so a stopped run leaves no
half-written file.

**Wall time.** The whole library, every flavour and every step, eq. 2 included, from
an empty cache: `ELASTICDELAY_WORK=<work> ELASTICDELAY_JOBS=8 /usr/bin/time -v
elasticdelay run --out <out>` (`<work>`, `<out>`: folders outside the repository;
2026-12-20 08:36-10:08 UTC, commit 60407ee, seed 20261217, 8 workers on this 8-core
machine with nothing else running): 1 h 32 min of wall time and 577 minutes of CPU
(user 32,631 s + system 2,015 s); 205,238 ngspice points in 358 sessions; 27 of its
28 gates passed (lvt AOI21_X1 missed at one edge-interval point and is left out of the
lvt library: UNMET.md); reports/main_job.md is its report.  By step, wall / CPU (user
plus system, children included): characterise 3,681 s / 24,071 s, unseen 367 / 2,113,
eq2 1,168 / 7,588, liberty 31 / 31, reference 120 / 666, chain 3 / 3, ring 46 / 46,
yosys 21 / 21, correlate 105 / 105.  The issue's aim was 60 minutes; where the
characterisation's hour went, flavour by flavour (read from the times its points
entered the cache): before each flavour's first point, the driver waveforms and the
preparation of every point's deck, key and cost in one Python thread (std 2 min 19 s,
lvt 2 min 32 s, hvt 2 min 54 s); the first round of points (std about 8 minutes, lvt
10, hvt 14); the points run again with a finer step (an output edge with fewer than
20 time points; each such point's whole window runs at the finer largest step, a median
5,000 to 12,000 time steps), a round of its own at the end of the flavour's pool (std
08:47-08:49 UTC, 2,781 points, 5.2% of its arc points; lvt 09:04-09:05, 1,181, 2.2%;
hvt 09:25-09:33, 12,961, 16.5%); then each cell's three forms fitted in one Python process
while the workers idle (std 2.0 min, lvt 2.4, hvt 3.6).  Per point, on average over
the run: 1,140 to 1,960 time steps on the 1.8 V cells (MUX2 X1 1,744-1,935), where the
decks before took 6,500 to 10,400 (docs/model.md, "Time step").  Before this run the
whole library had never been run to its end: on the decks before, it was estimated at
about 6 hours without eq. 2 (std alone: 1 h 35 min to characterise and 3 h with the
unseen points and eq. 2, 2026-12-20 01:14-03:17 UTC, commit bc41dbf).  A single wall
time on a shared machine is a rough figure; `benchmarks/` gives the runner's rates as
ratios measured in one run.

The run folders and the cache live outside the repository:
`$ELASTICDELAY_WORK`, else `$XDG_CACHE_HOME/elasticdelay`, else
`~/.cache/elasticdelay`.  `ELASTICDELAY_JOBS` sets the count of ngspice workers
(default: the machine's cores).

Other subcommands: `elasticdelay header`, `elasticdelay characterise [--form
spline|quadratic|eq2|local] [--arc LABEL ...]` (`--arc 'S->Y [A0=0 A1=1]'`: only that
arc-state; `--form eq2`: the paper's eq. 2 fitted to 1,000 random operating points over
the family's box; `--form local`: a quadratic in (Vdd, T) per node over the 3 x 3 sample
levels around the corner; neither is shipped, docs/model.md gives their first figures),
`elasticdelay liberty --model M --corner V,T --out F` (from a model file of any form),
`elasticdelay unmet`.  `benchmarks/runner_bench.py` measures the session runner (not a
test; `benchmarks/report.md` holds its last run).

## CI

`.ci/run` runs `scripts/test.sh` (set-up, then every test, those that run ngspice, sta,
yosys and magic included: CI characterises its fixed sample, std INV X1 over the full
(V, T) sample, and the g5v0d10v5 inverter's and the std MUX2's reduced samples afresh)
and prints UNMET.md.  The tests run in pytest-xdist's worker processes (one a core, at
most four; a test file stays in one worker), each with its own work folder and one
point cache shared by all (`tests/conftest.py`), each running cores / workers ngspice
processes at a time (`ELASTICDELAY_JOBS`, unless set).  pytest-xdist is the one package
the tests use besides pytest.

CI's fixed sample has been std INV X1 since 2026-12-20 (it held NAND2 X1, lvt INV X1
and hvt INV X1 too; with the paper's seven temperatures and hvt's 72 corners, CI's run
of commit bc41dbf took 73 minutes, past the 35 the issue allows).  Their arcs and states
go through the product's steps on small samples in tests/test_cell_states_flow.py and
tests/test_faults.py, each flavour's committed library is checked against the
independent reference by the same run, and the main job judges every cell of every
flavour.  With the time step that follows the edges (docs/model.md, "Time step") a
clean clone of commit b65f2f7 with `shared/` beside it, `HOME=$(mktemp -d) CI=true
/usr/bin/time -v bash .ci/run` on this 8-core machine with nothing else running
(2026-12-20 10:20-10:35 UTC): 1,501 passed and 3 failed (one fault patch,
temperature_in_kelvin, no longer applied to the new decks' code, failing two tests; and
a progress line's new wording: mended in the next commit), 14 min 24 s of wall time, 57.4 minutes of CPU (user 3,262 s + system
181 s); before the new decks, the run of commit 62dff89 took 26 min 0 s and 108.4 CPU
minutes.  The same measure on commit 07f9393 (10:40-10:55 UTC): 1,504 passed, 14 min
60 s of wall time, 59.1 minutes of CPU (user 3,370 s + system 177 s).  The closing note
of each session gives the last run's figures.

## Layout

| room | where |
|---|---|
| cell netlists (one per cell) and what the decks know of each: flavours (`flavours.py`), arcs and states (`arcs.py`), the cell (`cell.py`), the project's cells (`catalog.py`) | `src/elasticdelay/cells/` |
| deck templates (one per arc; pin capacitance; chain; ring) and a point's deck values: template text (`template.py`), the driver shape (`shapes.py`), point and bench (`bench.py`), window, step and count limit (`values.py`) | `src/elasticdelay/decks/` |
| ngspice session runner (`session.py`), its cache (`cache.py`), reading ngspice's output (`reading.py`), progress, netlist writing, bench making, driver measurement | `src/elasticdelay/runner/` |
| fitting: the shipped spline form (`vt_spline.py`, `axes.py`), the specification's per-grid-point V/T quadratic (`vt_quadratic.py`), the same quadratic read locally (`vt_local_quadratic.py`), the paper's eq. 2 (`eq2.py`), the model file (`model_file.py`, which dispatches to each form by name) | `src/elasticdelay/fit/` |
| Liberty (kit header in, library out, parse-back check) | `src/elasticdelay/liberty/` |
| STA: OpenSTA's read check, SDC, report parsing, arrivals (Tcl) | `src/elasticdelay/sta/` |
| synthesis: Yosys mapping (script, ABC's sizing with a buffer made of the library's own INV_X1 look-ups for ABC alone, small designs: `rca4.v`, `mux4.v`) | `src/elasticdelay/synthesis/` |
| running an external tool (shared by STA and synthesis) | `src/elasticdelay/tools.py` |
| calculator (look-up, chains, rings, a mapped netlist as a graph) | `src/elasticdelay/calc/` |
| the calculator along a mapped design vs OpenSTA | `src/elasticdelay/mapped_path.py` |
| independent simulation (its own cell tables, `cells.py` on `cell_model.py`, decks, driver edge; spicelib, RawRead) and the comparison of a library with it | `src/elasticdelay/reference/`, `src/elasticdelay/refcheck.py` |
| kit correlation and Magic extraction | `src/elasticdelay/correlate/` |
| the job and the commands | `src/elasticdelay/pipeline.py` (shared steps), `main_job.py`, `commands.py`, `cli.py` |
| gates and report; atomic output writing | `src/elasticdelay/gates.py`, `unseen.py`, `report.py`; `atomic.py` |
| studies behind the model, benchmark | `studies/`, `benchmarks/` |
| committed Liberty sample | `samples/` |
| test inputs the project writes / takes from elsewhere | `tests/cases/` / `tests/fixtures/` |

## Packages

All the packages the specification names are served by PyPI and used under their own
names: numpy, scipy, pandas, lmfit, liberty-parser, spicelib, matplotlib, pytest.
lmfit fits the paper's eq. 2 (`fit/eq2.py`; it misses the bound: UNMET.md).
