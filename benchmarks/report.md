# Session runner benchmark

- command: `python benchmarks/runner_bench.py`
- date (UTC): 2026-12-18 00:53 UTC
- commit: a865628 (with uncommitted changes)
- machine: 8 cores (8 usable by this process), AMD EPYC; ngspice-45
- bench: INV_X1 std, arc A->Y, comb_arc deck with the characterisation's input waveform (driver shape at each point's supply and temperature)
- points per arc: 2730 (2646 comb_arc points, measured here, and 42 pin-capacitance and 42 driver-waveform points, one each per (V, T), not measured here)
- points measured: 2646 (all of the sample)
- points per session: at most 160, as many sessions as a whole multiple of the workers (runner.session.split_sessions); every measurement in a fresh work folder (no cache hits); the sessions of (a) end with one extra `rusage time` line

## (a) Session runner

| workers | wall time (s) | points/s | points run (with retries) | sessions |
|---|---|---|---|---|
| 1 | 275.2 | 9.61 | 2646 | 17 |
| 2 | 134.0 | 19.7 | 2646 | 18 |
| 4 | 78.8 | 33.6 | 2646 | 20 |
| 8 | 49.4 | 53.5 | 2646 | 24 |

## (b) One ngspice process per point

2646 points at 8 workers: wall 1385.1 s, 1.91 points/s, 2646 ngspice processes (with retries).
Session runner at 8 workers against one process per point: **28 times** the rate.
Largest relative difference between the two patterns' table values (same decks): 0.

## (c) Floor: ngspice's own analysis time

Summed `Total analysis time` of the points (ngspice's figure) divided by the workers, against the wall time.

| pattern | workers | summed analysis time (s) | floor = sum / workers (s) | wall (s) | floor / wall |
|---|---|---|---|---|---|
| sessions | 1 | 207.2 | 207.2 | 275.2 | 0.753 |
| sessions | 2 | 196.6 | 98.3 | 134.0 | 0.734 |
| sessions | 4 | 216.6 | 54.1 | 78.8 | 0.687 |
| sessions | 8 | 228.6 | 28.6 | 49.4 | 0.578 |
| one process per point | 8 | 221.1 | 27.6 | 1385.1 | 0.02 |

## (d) The whole library (an estimate)

Estimate, not a measurement: 40 arc-states x 2646 points per arc at the session runner's measured 53.5 points/s (8 workers): 1977 s (0.55 h) of comb_arc points (pin-capacitance and driver points not counted).
At the one-process-per-point rate (8 workers): 55404 s (15.39 h).

## Notes on this run (added after it)

- The uncommitted change in the tree at the time was a docstring of
  `fit/vt_quadratic.py` (committed after); the runner and the decks were those of
  commit a865628.
- What the gap between the floor and the wall holds: every session and every process
  loads the kit's model library before its first point (one ngspice process of one
  point spent 4.24 s loading against 0.06 s in its transient, `rusage all` in the quick
  check of benchmarks/README.md); 24 sessions at 8 workers pay that 24 times, one
  process per point 2,646 times.
- The machine is shared and its rates move between runs: an earlier full run of this
  benchmark (commit c25cf57, sessions then cut into chunks of 160 points: 17 at every
  worker count) gave 9.23, 18.5, 28.5 and 47.5 points/s at 1, 2, 4 and 8 workers and
  23.5 times the one-process-per-point rate; a short test run (about 35 s, niced)
  overlapped its 4-worker measurement.  A repeat of its (a) at 4 and 8 workers alone
  (`runner_bench.py --workers 4,8 --no-per-point`, 00:48 UTC) gave 31.5 and 60.9
  points/s.  The ratios within one run are the figures to quote.

## The main job's own points, MUX2_X1 and INV_X1 mixed (2026-12-20)

- command: `python benchmarks/runner_bench.py --mode mixed --workers 8 --work <work> --out <file>`
- date (UTC): 2026-12-20 10:13 UTC
- commit: 60407ee with this report's uncommitted changes (the runner's deck rendering reused, the cache key naming the netlist by its text; no deck's text changed)
- machine: 8 cores (8 usable by this process), AMD EPYC; ngspice-45
- benches: std, the characterisation's input waveform (driver shape at each point's supply and temperature); arcs INV_X1 A->Y, A0->Y [A1=0 S=0], A1->Y [A0=0 S=1], S->Y [A0=0 A1=1] (MUX2_X1 arc-states [0, 2, 4]); each arc's comb_arc bench and its pin_cap bench, 8 benches
- points: 3087 comb_arc points an arc (all of the sample), and a pin_cap point at each of their 49 (V, T); 12544 points in all
- points per session: at most 2000; every measurement in a fresh work folder (no cache hits); the sessions end with one extra `rusage time` line

Floor: the summed `Total analysis time` of the points (ngspice's own figure) over the workers.  Busy: the summed wall time of the ngspice processes over the workers (the floor plus each session's load of the model library and its points' reading); the rest of the wall time is idle workers and this process's own work (rendering the jobs: the jobs column, before any session starts).

| pattern | workers | wall (s) | summed analysis (s) | floor (s) | floor / wall | busy (s) | busy / wall | sessions | points run (with retries) | jobs (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| run_many | 8 | 292.4 | 1856.3 | 232.0 | 0.794 | 267.0 | 0.913 | 37 | 13478 | 6.5 |

Floor / wall **0.794** at 8 workers, against the issue's aim of 0.85 (not met); busy /
wall 0.913.  What the rest of the wall holds, from the same run: each of the 37
sessions loads the kit's model library once (busy minus floor, 35 s of the 8 workers'
wall time together: about 0.12 of the wall), and the workers wait at the end of the pool
for the last sessions, most of them the round of points run again with a finer step
(13,478 points run for 12,544 asked: 934 retries, 7.4%); and the preparation of the
jobs (6.5 s) comes before the first session.  Before (the decks at est / 200, sessions
of 160 points, one bench at a time), the INV_X1-only benchmark above gave 0.578 at 8
workers.  The main job itself ran at 24,071 s of CPU in 3,681 s of wall time in its
characterise step (6.5 of 8 cores busy on average; reports/main_job.md), its fits and
its jobs' preparation in one Python thread while the workers wait (README, "Wall time").
