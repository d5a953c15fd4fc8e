# Benchmarks

Not tests: nothing here is timed by CI, and no limit depends on a clock.

## `runner_bench.py`: the ngspice session runner

INV_X1 std, its one arc (A->Y): the `comb_arc` deck with the characterisation's input
waveform (the driver shape measured at each point's own supply and temperature, as
`characterise.drivers_at` gives it), over the points of the shipped sample.
`shipped_points()` takes that sample from `elasticdelay.config` in one place:
`FIT_VDD` x `FIT_TEMP` x `SIM_SLEWS` x `SIM_LOADS` (or `SLEW_INDEX` x `LOAD_INDEX`
where the simulated nodes have no names of their own).  The report states its size as
"points per arc: N".

What it measures, in one run:

- **(a)** the session runner (`elasticdelay.runner.SessionRunner`, the product's
  sessions of `config.POINTS_PER_SESSION` points each) at 1, 2, 4 and 8 workers:
  wall time and points per second.  Each worker count runs in a fresh work folder, so
  nothing comes from the cache; the benchmark asserts that sessions ran.
- **(b)** the same points with one ngspice process per point, each loading the kit's
  model library itself (the pattern of CharLib and libretto), at the largest worker
  count: its rate against (a)'s at that count.  The decks are the product's
  (`decks.render_point` / `render_session`, one point each) and are read with the
  product's reading (`runner.reading.judge_point`), retries included; the report
  gives the largest relative difference between the two patterns' values.
- **(c)** the floor: ngspice's own analysis time of the points, summed, divided by
  the workers, against the wall time.  Every session of (a) and every process of (b)
  ends with `rusage time`, whose `Total analysis time (seconds)` line is ngspice's
  sum over the analyses of that process.  (In ngspice-45 batch mode
  `rusage totanalysistime` printed nothing; `rusage time` printed the total.)
- **(d)** the whole specification's library, about 40 arc-states, at the measured
  rates: an estimate, labelled as one (comb_arc points only).

The driver shapes are measured first, untimed, in `<work root>/benchmark/setup`
(cached there between runs).  The timed work folders go under
`<work root>/benchmark/run-*` and are removed afterwards (`--keep` keeps them).

### `--mode mixed`: the main job's own points, MUX2_X1 and INV_X1 mixed

The points a characterisation step runs, several arcs sharing the workers: INV_X1's
arc (A->Y) and the MUX2_X1 arc-states of `--mux-arcs` (by index; default `0,2,4`,
one of each input pin: A0->Y [A1=0 S=0], A1->Y [A0=0 S=1], S->Y [A0=0 A1=1]), each
with its `comb_arc` bench over the shipped sample's points (or the `--points`
subset, the same shuffle as above) and its `pin_cap` bench at each (V, T) of them
(the family's pin-capacitance slew and load), in the main job's order (INV_X1, then
MUX2_X1; each arc's comb_arc, then its pin_cap).  All of them go through one
`SessionRunner.run_many` at each worker count of `--workers` (default 8), each in a
fresh work folder.  With `--one-at-a-time` the same benches also run one `run()`
call each, in turn (the pattern of `characterise_arc` before `run_many`), and the
report says whether the two patterns' values are the same.

For each measurement the report gives the wall time; the summed `Total analysis
time` (ngspice's own figure) and the floor (that sum over the workers) with floor /
wall; "busy", the summed wall time of the ngspice processes over the workers (the
floor plus each session's load of the model library and its points' reading) with
busy / wall (the rest of the wall is idle workers and the runner's own work); the
sessions and points run; and "jobs", the time spent rendering the points' jobs (deck
text, cache key, estimated cost) before the first session starts.  Busy / wall tells
the scheduling apart from the sessions' loads: a worker idle at the end of a step
lowers busy / wall, a session's load lowers floor / busy.

```sh
.venv/bin/python benchmarks/runner_bench.py --mode mixed --workers 8      # writes benchmarks/report_mixed.md (the run of 2026-12-20 is in benchmarks/report.md)
.venv/bin/python benchmarks/runner_bench.py --mode mixed --workers 2 --points 64 --one-at-a-time --out <file>
```

`--pps N` sets the points per session as in the default mode, `--work`, `--keep` and
`--out` too (default `benchmarks/report_mixed.md`).

### Running it

From the repository root, when the machine's cores are free:

```sh
.venv/bin/python benchmarks/runner_bench.py            # writes benchmarks/report.md
```

Options: `--mode inv|mixed` (default `inv`: (a)-(d) above), `--workers 1,2,4,8`,
`--per-point-workers N` (default: the largest of `--workers`), `--no-per-point`,
`--pps N` (points per session of (a); default the product's), `--points N` (a
subset: the first N points of a shuffle with a fixed seed, for a quick check),
`--work DIR`, `--out FILE`; for `--mode mixed`, `--mux-arcs` and `--one-at-a-time`
(above).

### What it cost in the quick check

`ELASTICDELAY_JOBS=2 .venv/bin/python benchmarks/runner_bench.py --points 64
--workers 1,2 --pps 32 --out <file>` (2026-12-17, 8-core
machine, ngspice-45), a check that the code runs, not a result: 2 min 41 s in all,
of which (b) took 138 s.  One ngspice process of one point spent 4.24 s loading the
netlist and 0.06 s in its transient (`rusage all` on one point, 1.2 V, 55 C), so (b)
over the whole sample costs about points x 4.3 s / workers.

The mixed mode's check: `ELASTICDELAY_JOBS=2 .venv/bin/python benchmarks/runner_bench.py
--mode mixed --workers 2 --points 64 --one-at-a-time --work <work> --out <file>`
(2026-12-20, the same machine with its other
cores busy: a load average of about 10 on 8 cores; the decks of that date, a largest
step of est / 5 with ngspice's truncation-error control inside the edges): 3 min 14 s
in all.  8 benches, 396 points (419 run with the retries); run_many: wall 83.4 s,
floor / wall 0.276, busy / wall 0.922, 16 sessions; one run() a bench at a time: wall
99.7 s, floor / wall 0.198, busy / wall 0.684, 17 sessions; the same values.  With 64
points an arc every bench is one session, and each session's load of the model
library (5.0-5.3 s of ngspice's "Netlist loading time") outweighs its points'
analyses: the floor / wall of so small a check says little of a whole step's.

At 400 points an arc (`--points 400`, 1,796 points, 1,954 run with the retries; the
same day, the machine as busy): run_many at 2 workers and 160 points a session, wall
184.5 s, floor / wall 0.538, busy / wall 0.968, 24 sessions; one run() a bench at a
time, wall 234.6 s, floor / wall 0.45, busy / wall 0.852, 28 sessions; run_many with
`--pps 1000`, wall 201.1 s, floor / wall 0.689, busy / wall 0.981, 17 sessions.  The
summed analysis time of the same points moved between these runs (198.6, 211.2 and
277.2 s) with the machine's other work, so floor / wall moves with it; busy / wall
and the count of sessions are the steadier figures.
