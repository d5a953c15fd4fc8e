# The shipped model: form, sample, grid, time step, input waveform, pin capacitance

What was measured to choose each part of the shipped model of INV X1 (std flavour),
with the command that measured it.  The tables below were printed by
`studies/model_form.py` (the run is named with each table); the experiments in the
last two sections were single decks run from scratch files during the same session,
described well enough to run again but not kept.

Errors are given as a fraction of what the specification's unseen-point bound allows
at the value (max(5% of it, 2 ps)): a figure above 1 is a miss.

## Form and (V, T) sample

`python studies/model_form.py vt` — held-out values: INV X1 at supplies every 0.025 V
over 0.9-1.8 V and temperatures every 12.5 C over -30..120 C plus -23.75, -11.25,
1.25 and 13.75 C, at six (slew, load) points chosen where delay bends most (slow
inputs into small loads, where the delay crosses zero, and the corners of the grid).
Every value not on a sample level is predicted from the sample and compared.

Run: `ELASTICDELAY_JOBS=8 python studies/model_form.py vt`, 2026-12-17 20:51-20:58 UTC, commit d8555aa.

| (V, T) sample | form | worst error / allowed | share of held-out values above 1 |
|---|---|---|---|
| 7 V x 7 T uniform (paper's levels) | one quadratic, D | 15.3 | 54.03% |
| 7 V x 7 T uniform (paper's levels) | one quadratic, ln D | inf | 44.40% |
| 7 V x 7 T uniform (paper's levels) | 3x3 patches, ln D | inf | 2.82% |
| 7 V x 7 T uniform (paper's levels) | 3x3 patches, D (shipped) | 5.57 | 7.29% |
| 7 V (dense low) x 7 T | one quadratic, D | 14.6 | 62.16% |
| 7 V (dense low) x 7 T | one quadratic, ln D | inf | 46.21% |
| 7 V (dense low) x 7 T | 3x3 patches, ln D | inf | 3.99% |
| 7 V (dense low) x 7 T | 3x3 patches, D (shipped) | 4.06 | 4.88% |
| 15 V x 7 T | one quadratic, D | 14.7 | 56.21% |
| 15 V x 7 T | one quadratic, ln D | inf | 40.32% |
| 15 V x 7 T | 3x3 patches, ln D | inf | 1.03% |
| 15 V x 7 T | 3x3 patches, D (shipped) | 1.37 | 0.05% |
| 15 V x 9 T (shipped) | one quadratic, D | 14.5 | 56.32% |
| 15 V x 9 T (shipped) | one quadratic, ln D | inf | 39.49% |
| 15 V x 9 T (shipped) | 3x3 patches, ln D | inf | 1.06% |
| 15 V x 9 T (shipped) | 3x3 patches, D (shipped) | 0.448 | 0.00% |

held-out values: V step 0.025 V over 0.9-1.8 V, T step 12.5 C over -30..120 C plus -23.75, -11.25, 1.25, 13.75 C, at (slew ns, load pF) [(1.5, 0.0005), (0.9879, 0.0008137), (0.6507, 0.0005), (0.01, 0.0005), (0.1225, 0.009288), (1.5, 0.1725)]

`inf`: ln D can't be fitted where a sample delay is zero or negative (slow inputs into small loads).

Findings:
- One quadratic in (V, T) over the whole range misses by far: at 0.9 V and -30 C the
  std pfet is close to its threshold (cell_rise grows 15-fold from 1.8 V to 0.9 V at
  -30 C, 3-fold at 120 C), and with slow inputs into small loads the delay crosses zero
  (so ln D, which bends the right way at low supply, cannot be used there).
- Patches of 3 x 3 sample levels, each with its own quadratic in (V, T) of D fitted by
  least squares weighted by 1 / max(5% |D|, 2 ps), meet the bound with the 15 x 9
  sample; seven supplies do not.
- The specification's "seven supply levels" is met as "at least seven": the sample
  has fifteen, from the kit's nominal 1.8 V to half of it.

## Slew/load grid

`python studies/model_form.py grid` — held-out values: a 25 x 25 log-spaced grid
(0.01-1.5 ns, 0.0005-0.18 pF) at (0.9 V, -30 C), (1.8 V, 25 C) and (1.2 V, 120 C);
sub-grids every k-th point are looked up bilinearly (as OpenSTA does) at the others.

Run: `ELASTICDELAY_JOBS=8 python studies/model_form.py grid`, 2026-12-17 20:58 UTC, commit d8555aa.

| grid (slews x loads, log-spaced) | worst error / allowed | 95th percentile |
|---|---|---|
| 7 x 7 | 1.69 | 0.65 |
| 9 x 9 | 1.1 | 0.378 |
| 13 x 9 | 0.724 | 0.286 |
| 13 x 13 | 0.539 | 0.174 |

held-out values: a 25 x 25 log-spaced grid (0.01-1.5 ns, 0.0005-0.18 pF) at (V, C) ((0.9, -30.0), (1.8, 25.0), (1.2, 120.0))

The 13 x 13 grid (every second point) is shipped; its worst look-up error leaves room
for the (V, T) model's own error within the bound, where 7 x 7 (the kit's habit)
does not.

## Time step

`python studies/model_form.py step` — 96 points drawn with numpy's default_rng(7)
over the whole (V, T, slew, load) box, run with the shipped deck settings and with a
step five times finer and ramps of 100 segments.

Run: `ELASTICDELAY_JOBS=8 python studies/model_form.py step`, 2026-12-17 20:58 UTC, commit d8555aa (the linear-ramp input, on which the step was chosen).

| steps per estimated edge | ramp segments | points run (with retries) | worst |difference| vs the finest, / allowed | worst relative difference |
|---|---|---|---|---|
| 200 | 20 | 96 | 0.00786 | 0.000831 |

96 points drawn with numpy default_rng(7) over the whole (V, T, slew, load) box

The step is tied to the output edge (est / 200, checked against the measured faster
edge: at most 1/20 of it, else a retry with a finer step, at most two retries).  The
input ramp is resolved by breakpoints: it is written as 20 segments.  Before that, a
fast input into a slow output (1.09 V, 87 C, slew 0.04 ns, load 0.1 pF) gave cell_fall
0.9552 ns at 20 steps per output edge against 0.9611 ns with a step five times finer
(0.6%): the step was coarser than the input ramp.

## Input waveform

A linear ramp (the kit header's `driver_waveform` "ramp") into INV X1 made the tables
describe a stage badly when that stage is driven by a real gate: at 1.2 V, 55 C, an
INV X1 driven by an INV X1 output of 20-80% slew 41.9 ps and loaded by an INV X1
(itself loaded) gave a fall delay of 53.6 ps and a fall transition of 28.6 ps; a
linear ramp of the same 20-80% slew gave 43.5 ps and 20.3 ps (-19%, -29%).  A real
gate's edge has a long tail after 80% (99% at 3.0 slew times after 20% on a rising
edge, against 1.3 for a ramp).  With ramp-characterised tables the 5-stage ring missed
by -8.7% (1.20 V, 55 C) and -13.9% (0.96 V, 0 C).

So every characterisation bench takes its input waveform from the `driver` deck
(`decks/driver.spice`): an INV X1 driven by an INV X1 and loaded by an INV X1; its
edges are sampled at 17 levels and normalized to their own 20-80% time
(`decks.DriverShape`), and the shape is measured at the bench point's own supply and
temperature.  A table entry at (V, T, slew, load) is thus the response to a real INV X1
edge at (V, T), stretched in time to that slew.

A single shape measured at the kit header's nominal 1.8 V, 25 C was tried first; its
tails are longer than those of an edge at 0.96 V, 0 C (the rising edge reaches 90% at
1.49 slew times against 1.41, the falling edge 95% at 1.51 against 1.43), and the
5-stage ring at 0.96 V, 0 C came out +8.7% (2.0481 ns against 1.8849 ns).  With tables
made at that corner with the corner's own shape it came out -0.9% (1.8673 ns); at
1.2 V, 55 C +2.3% and +1.4%.  (Scratch experiment: 13 x 13 tables characterised
directly at the corner, no (V, T) model, pin capacitance from the pin_cap deck, and
`calc.paths.ring_period`; ngspice ring from `reference.benches.run_ring`.)

The kit correlation keeps the kit's linear ramp, since the kit's header names it.

These choices were made looking at the ring at 1.20 V 55 C and 0.96 V 0 C (and the
main job's ring at 1.65 V 105 C and the chain at 1.20 V 55 C were seen in the same
runs), so those corners are not blind.  The ring corners 1.02 V -20 C and 1.45 V 85 C
were added to the gate after the choices, without having been run.

## Pin capacitance

The charge an INV X1 input draws over the whole edge, over Vdd, was 1.98 fF at 1.2 V,
55 C; the same input as the load of a driving INV X1 acted like 1.66-1.77 fF (the
capacitor that gives the same delay and transition); the charge while the input
crosses its slew thresholds, over that voltage step, was 1.72 fF.  The rest of the
whole-edge charge is the gate-drain overlap charge that flows after the input has
settled, while the cell's output swings.  The pin capacitance is measured over the
slew-threshold window (`decks/pin_cap.spice`).
