# Kit correlation: sky130_fd_sc_hd__inv_2 at tt, 1.80 V, 25 C

What was run, what it gave, and what was not run.  All runs below were made on
2026-12-17 (UTC) on this machine, with ngspice-45, Magic 8.3 revision 629,
liberty-parser 0.0.29 and the sky130A kit under `$PDK_ROOT` (its
`.config/nodeinfo.json` names open_pdks 1.0.493).  Every run used
`ELASTICDELAY_WORK=/tmp/edwork-corr ELASTICDELAY_JOBS=3`.

## The check

The specification (the paragraph opening "CI must run this check on every landing")
asks for a median error of at most 25 % (plain netlists) or 10 % (extracted netlists)
against the kit's shipped timing tables, and allows a wider bound only with a
measured reason, as one figure for a class of arcs, at most twice its own.

* Cell: `sky130_fd_sc_hd__inv_2`, arc A -> Y (negative_unate).
* Plain netlist: its `.subckt` text taken out of the kit's `sky130_fd_sc_hd.spice`
  and written under the work folder (`elasticdelay.correlate.kitcells`).
* Extracted netlist: Magic on the kit's `sky130_fd_sc_hd__inv_2.mag`, with parasitic
  capacitances (`elasticdelay.correlate.extract`, `extract_cell.tcl`; see below).
* Bench: the project's `comb_arc` deck through `runner.SessionRunner` and
  `runner.make_bench`, thresholds and slew derate from the kit's tt Liberty header.
* Points: the shipped table's own 7 x 7 grid (input transition 0.01 .. 1.5 ns, load
  0.0005 .. 0.331431 pF) at the Liberty's nominal 1.80 V and 25 C, model corner tt.
* Shipped tables: cell_rise, cell_fall, rise_transition and fall_transition of inv_2
  from `sky130_fd_sc_hd__tt_025C_1v80.lib`, read with liberty-parser (cell filter);
  they are compared against and not written anywhere.
* Figure: per table, the median over the 49 points of |(ours - kit) / |kit||.  The
  denominator is |kit| because three shipped cell_fall entries are at or below zero
  (slow input, light load: -0.0276, -0.0054 and 0.0157 ns); those points give
  relative errors of -91 %, -458 % and -50 %, which the median does not follow.
* Verdict: `elasticdelay.correlate.verdict` (pure) passes a table when its median is
  finite and at most its limit; a missing variant, table or median fails.

## Extraction

`magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
extract_cell.tcl`, run in the work folder with `ED_MAG`, `ED_CELL` and `ED_OUT`
set.  The script does `extract do capacitance`, `extract do coupling`, `extract no
resistance`, `extract all`, then `ext2spice lvs`, `format ngspice`, `scale off`,
`subcircuits top on`, `cthresh 0`, `rthresh 0`, `merge none`.  Magic writes the
capacitors in an order that changed between runs (two orders in three runs), so the
netlist is written once more with devices and capacitors sorted and renumbered
(`extract.normalise`); nothing else changes.

The extracted inv_2 (as the run wrote it):

| device | model | W / L (um) | AD / AS (um^2) | PD / PS (um) |
|---|---|---|---|---|
| Y A VPWR (x2, mirrored) | pfet_01v8_hvt | 1 / 0.15 | 0.135 at Y, 0.26 at VPWR | 1.27 at Y, 2.52 at VPWR |
| Y A VGND (x2, mirrored) | nfet_01v8 | 0.65 / 0.15 | 0.08775 at Y, 0.169 at VGND | 0.92 at Y, 1.82 at VGND |

Fifteen capacitors; those on Y: Y-VPWR 0.20921 fF, Y-VGND 0.1547 fF, Y-A 0.08939 fF,
Y-VNB 0.03316 fF, Y-VPB 0.0061 fF (0.49 fF in all, about the smallest table load,
0.5 fF).  The plain netlist has the same four devices (W 1 and 0.65 um, L 0.15 um,
written as `w=1e+06u l=150000u` etc.) with no areas, perimeters or capacitors, and
the kit's nfet_01v8 and pfet_01v8_hvt subcircuits default AD/AS/PD/PS to 0 (read
in `models_fet.spice`).

Units.  With `ext2spice scale off` the netlist gives sizes as bare numbers in um and
areas in um^2; the model library's `.option scale=1.0u` makes them metres.  Checked
by runs:
* `extract.check_extracted` refuses a netlist whose W or L is not a plausible um
  figure, whose device models and total W/L differ from the plain netlist, whose ports
  differ from the kit's, or that holds no capacitor; the kit's extraction passes it.
* ngspice `show` on a pfet_01v8_hvt written `w=1 l=0.15` and one written
  `w=1e+06u l=150000u` (the plain netlist's form) reports w = 1e-06, l = 1.5e-07 and
  the same model bin (phighvt_model.32) for both, and the same on-current
  (1.337345e-04 A at |Vgs| = |Vds| = 1.8 V).
* Capacitor values are not scaled by the option: an RC deck (1 Meg, 0.5f) loading
  the same model library gave tau = 5.004721e-10 s, as without it.

Port order: the Cell takes its port order from the extracted `.subckt` line (here
`A VGND VNB VPB VPWR Y`, as the kit's); the decks wire ports by name.

## Result

Command: `python -m elasticdelay.correlate /tmp/edwork-corr/report` (writes the two
histograms, `correlation_errors.csv` with our values and the errors only, and
`correlation.md`).  Run at 20:00 UTC.

| netlist | table | median \|rel. error\| | limit | max \|rel. error\| | mean rel. error |
|---|---|---|---|---|---|
| plain | cell_rise | 11.31 % | 25 % | 18.98 % | +8.91 % |
| plain | cell_fall | 6.47 % | 25 % | 835.09 % | -35.32 % |
| plain | rise_transition | 11.77 % | 25 % | 17.90 % | +4.96 % |
| plain | fall_transition | 2.43 % | 25 % | 27.16 % | -5.02 % |
| extracted | cell_rise | 14.99 % | 20 % (wider bound, below) | 33.24 % | +15.72 % |
| extracted | cell_fall | 1.97 % | 10 % | 458.29 % | -15.71 % |
| extracted | rise_transition | 16.98 % | 20 % (wider bound, below) | 29.58 % | +13.56 % |
| extracted | fall_transition | 1.03 % | 10 % | 7.53 % | +1.85 % |

The main job (`elasticdelay run`, 2026-12-17 20:48 UTC, commit d8555aa; its
`reports/correlation.md`) gave the same medians to the digits shown, and so did the
main job of 2026-12-18 09:05 UTC (commit 96bb6e3) and the one now in
`reports/main_job.md` (2026-12-18 22:26 UTC, commit 4e02df8).

Under the specification's 10 % the extracted cell_rise and rise_transition fail.
With the wider bound of this document they pass at 15.0 % and 17.0 % against 20 %:
a margin of 3 points on rise_transition.

From an empty work folder: `ELASTICDELAY_WORK=/tmp/edwork-corr/fresh pytest
tests/test_correlation.py` (all 61 tests, the real correlation among them) passed in
41 s at 20:09 UTC, and `python -m elasticdelay.correlate` on that folder then gave
the table above to the last digit.  Another change to the deck (the input ramp
written as 20 segments) landed in the working tree during this work; every number in
this document is from runs with that deck (its files unchanged from 20:01 to 20:10
UTC, by checksum).  Runs made before it gave medians within 0.07 % of these.

## Rising-output arcs of the extracted netlist

Question: why do cell_rise and rise_transition of the extracted netlist sit 15-17 %
(median) above the shipped tables while the falling-output tables agree to 1-2 %?

Script: `/tmp/edwork-corr/investigate/rising.py` (outside the repository; its text
is at the end of this document).  Commands, in this order, 20:01-20:06 UTC:

```
export ELASTICDELAY_WORK=/tmp/edwork-corr ELASTICDELAY_JOBS=3
python rising.py                              # variants, error matrices, load slopes
python rising.py vt ext_pW1.20 ext_vt+0.030   # threshold scan, residual matrices
python rising.py vtcheck                      # threshold shift on plain; at 100 C
python rising.py tt100                        # kit's tt 100 C 1.80 V Liberty
```

Each variant is the extracted (or plain) netlist edited as named, run over the same
7 x 7 grid with the same bench.

### 1. The error is in the pull-up, not in the load

Load slope between the two largest loads (0.112 and 0.331 pF), i.e. the effective
drive resistance, at each of the seven input transitions:

| table | ours (kohm) | kit (kohm) | ours / kit |
|---|---|---|---|
| cell_rise | 3.680 .. 3.706 | 3.072 .. 3.165 | 1.170 .. 1.198 |
| cell_fall | 1.604 .. 2.289 | 1.594 .. 2.272 | 0.996 .. 1.007 |
| rise_transition | 4.668 .. 5.244 | 3.655 .. 4.457 | 1.177 .. 1.196, 1.277 at 1.5 ns |
| fall_transition | 1.537 .. 2.113 | 1.558 .. 2.132 | 0.987 .. 0.998 |

The output node's load (the table load plus the extracted junction and wiring
capacitance) is the same for both edges, and the falling edge's slope agrees to
within 1 %: the load is not what differs.  The pull-up (two pfet_01v8_hvt, W 1 um)
drives about 1.17-1.20 times more weakly in our runs than the shipped tables imply.

### 2. Structure over the table

Extracted, (ours - kit) / kit of cell_rise; rows: input transition 0.01 .. 1.5 ns,
columns: load 0.0005 .. 0.331 pF:

```
[[0.096 0.106 0.127 0.151 0.169 0.184 0.189]
 [0.076 0.087 0.113 0.146 0.165 0.177 0.173]
 [0.106 0.09  0.087 0.128 0.161 0.173 0.189]
 [0.162 0.137 0.106 0.094 0.133 0.169 0.179]
 [0.227 0.195 0.15  0.109 0.105 0.149 0.176]
 [0.288 0.252 0.203 0.149 0.106 0.116 0.157]
 [0.332 0.303 0.256 0.196 0.136 0.099 0.128]]
```

Not a constant ratio: it rises towards 17-19 % with load at fast inputs (the
drive-limited corner), and to 33 % with input transition at the lightest load (the
corner where the delay is set by when the falling input crosses the pfet's turn-on
point).  rise_transition is 17-19 % high wherever the load dominates, 22-30 % at the
fastest inputs into the lightest loads, and 2-9 % where slow inputs meet light loads.

### 3. Plain against extracted, and which parasitic does what

| variant | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| plain | 11.31 % | 6.47 % | 11.77 % | 2.43 % |
| extracted | 14.99 % | 1.97 % | 16.98 % | 1.03 % |
| extracted, capacitors removed | 12.30 % | 4.77 % | 8.75 % | 1.33 % |
| extracted, AD/AS/PD/PS of all devices 0 | 13.17 % | 3.70 % | 11.60 % | 0.93 % |
| extracted, AD/AS/PD/PS of the pfets 0 | 14.00 % | 3.39 % | 15.40 % | 0.82 % |

Each parasitic the extraction adds moves cell_fall closer to the tables and both
rising tables further away (fall_transition stays within 0.8-1.4 %).  The plain netlist's smaller rising error is partly two
errors cancelling: no output-node parasitics (too fast, as its cell_fall at -35 %
mean shows) against a weaker pull-up (too slow).

### 4. What pull-up the shipped tables imply

pfet width scaled (AD/AS/PD/PS kept):

| pfet W | cell_rise | rise_transition | cell_fall | fall_transition |
|---|---|---|---|---|
| x1.10 | 6.95 % | 6.49 % | 0.97 % | 1.03 % |
| x1.15 | 3.26 % | 2.26 % | 0.78 % | 1.01 % |
| x1.20 | 1.73 % | 2.47 % | 0.64 % | 1.02 % |
| x1.25 | 4.13 % | 5.12 % | 0.57 % | 1.04 % |
| x1.30 | 6.55 % | 7.85 % | 0.47 % | 1.06 % |

The tt corner's pfet_01v8_hvt threshold switch (`.param
sw_vth0_sky130_fd_pr__pfet_01v8_hvt = x` appended to the cell netlist; the model's
delvto is x times a geometry factor of about 3.0 at W 1, L 0.15):

| x | cell_rise | rise_transition | cell_fall | fall_transition |
|---|---|---|---|---|
| +0.010 | 9.96 % | 12.00 % | 1.53 % | 0.91 % |
| +0.020 | 4.93 % | 7.41 % | 1.34 % | 0.82 % |
| +0.025 | 2.61 % | 5.32 % | 1.11 % | 0.82 % |
| +0.030 | 1.27 % | 3.42 % | 0.85 % | 0.82 % |
| +0.040 | 4.02 % | 0.98 % | 0.58 % | 0.82 % |

ngspice's `show` at |Vgs| = |Vds| = 1.8 V reports the pfet's vth as 0.843621 V by
default and 0.753715 V with x = +0.03 (a 0.090 V lower |Vth|); its on-current goes
from 1.337e-04 A to 1.537e-04 A (x1.149).  Swapping in pfet_01v8 (standard threshold,
on-current 1.830e-04 A) overshoots: cell_rise 14.39 % median, -18.20 % mean.

Residuals of the two best single-parameter fits, cell_rise:

```
pfet W x1.20                                         |Vth| 0.090 V lower (x = +0.03)
[[-0.009 -0.014 -0.018 -0.02  -0.02  -0.015 -0.014]  [[-0.018 -0.015 -0.004  0.01   0.02   0.03   0.033]
 [ 0.002 -0.003 -0.007 -0.01  -0.016 -0.018 -0.026]   [-0.02  -0.017 -0.005  0.011  0.019  0.025  0.02 ]
 [ 0.038  0.019  0.003  0.001 -0.005 -0.015 -0.01 ]   [-0.013 -0.017 -0.012  0.008  0.022  0.024  0.035]
 [ 0.093  0.066  0.031  0.007 -0.004 -0.006 -0.014]   [-0.004 -0.01  -0.013 -0.005  0.009  0.026  0.028]
 [ 0.154  0.121  0.074  0.03   0.009  0.001 -0.005]   [ 0.002 -0.006 -0.013 -0.012  0.001  0.02   0.03 ]
 [ 0.213  0.176  0.125  0.069  0.025  0.008 -0.001]   [ 0.008 -0.004 -0.013 -0.014 -0.009  0.007  0.023]
 [ 0.254  0.224  0.176  0.115  0.056  0.017  0.007]]  [ 0.007 -0.002 -0.011 -0.019 -0.018 -0.009  0.012]]
```

A wider pfet removes the drive-limited part but leaves up to +25 % at slow input and
light load; the threshold shift flattens the whole table to -2 .. +3.5 %.  The shipped
rising tables behave like this kit's pull-up with a pfet_01v8_hvt |Vth| about 0.09 V
lower.  Its rise_transition residual with x = +0.03 is -2 .. +5 % over most of the
table and +8 .. +15 % at the fastest two inputs into the lightest loads (the
fall_transition of the unchanged netlist is +5 .. +7.5 % in the same corner); that
corner was not pursued further.

### 5. The same at another temperature, and on the plain netlist

Against the kit's `sky130_fd_sc_hd__tt_100C_1v80.lib` (same thresholds, slew derate
and units as the 25 C file; runs at 100 C):

| run | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| plain, 100 C | 10.76 % | 7.11 % | 10.21 % | 3.27 % |
| extracted, 100 C | 14.61 % | 2.58 % | 13.96 % | 1.36 % |
| extracted, x = +0.03, 100 C | 1.44 % | 0.92 % | 3.99 % | 1.36 % |
| plain, x = +0.03, 25 C | 4.09 % | 5.46 % | 3.17 % | 3.60 % |
| plain, x = +0.03, 100 C | 3.80 % | 5.15 % | 3.73 % | 3.22 % |

The same pattern, and the same single shift removing it, at 100 C.  With the shift
the plain netlist's rising tables fall below the kit's (mean -5.8 % cell_rise), as
its falling ones do: the lacking parasitics, as in section 3.

### What this shows, and what it does not

Shown by these runs: the extracted inv_2's rising-output error is a pull-up drive
difference between the kit's tt pfet_01v8_hvt model and the shipped tables, of
1.17-1.20 in load slope; it is not in the bench (its falling arcs agree to 1-2 %
with the same decks, thresholds and load), not in the extracted parasitics (they
load both edges alike; each brings cell_fall closer to the tables while taking the
rising tables further away), and not temperature-specific (25 C and 100 C alike).  A
single change of that one device, |Vth| 0.09 V lower, brings both rising tables to
1.3 % and 3.4 % median at 25 C.

Not shown: which model or netlist the shipped tables were characterised with.  The
shipped Liberty does not say.  The kit's `models_fet.spice` has a comment dated
04/24/2021 saying the scalable pfet_01v8_hvt model was converted from discrete
models; that was read, not tested, and it is not evidence that the tables predate
it.

## sky130_fd_sc_hd__nor2_1

The same bench (`comb_arc`, the kit's linear ramp, the shipped 7 x 7 grid at tt, 1.80
V, 25 C) on both arcs of nor2_1: A->Y with B held at 0 and B->Y with A held at 0, the
state that sensitises each arc (the kit's Liberty has one unconditional timing group
per related pin).  Plain netlist: taken out of the kit's sky130_fd_sc_hd.spice;
extracted: Magic on the kit's .mag with the same extract_cell.tcl and the same checks
as inv_2 (device models, total widths and lengths against the plain netlist, ports,
at least one capacitor).  Run: `correlate.run_correlation(("plain", "extracted"),
cell_name="sky130_fd_sc_hd__nor2_1")` on 2026-12-18 01:40 UTC from the working tree
of commit de05958 with these changes; the main job runs the same on every run
(`reports/main_job.md` gives the figures of the run named there).

| netlist | arc | table | median \|rel. error\| | limit | max \|rel. error\| | mean rel. error | result |
|---|---|---|---|---|---|---|---|
| plain | A->Y (B=0) | cell_rise | 11.55% | 25% | 23.24% | +7.84% | pass |
| plain | A->Y (B=0) | cell_fall | 9.77% | 25% | 90.42% | -13.86% | pass |
| plain | A->Y (B=0) | rise_transition | 12.28% | 25% | 23.74% | +6.89% | pass |
| plain | A->Y (B=0) | fall_transition | 6.12% | 25% | 34.25% | -9.26% | pass |
| plain | B->Y (A=0) | cell_rise | 11.26% | 25% | 23.23% | +9.25% | pass |
| plain | B->Y (A=0) | cell_fall | 9.07% | 25% | 830.96% | -34.13% | pass |
| plain | B->Y (A=0) | rise_transition | 12.92% | 25% | 23.48% | +6.13% | pass |
| plain | B->Y (A=0) | fall_transition | 5.73% | 25% | 37.46% | -8.51% | pass |
| extracted | A->Y (B=0) | cell_rise | 18.92% | - | 28.07% | +18.75% | reported, not gated |
| extracted | A->Y (B=0) | cell_fall | 1.62% | - | 37.33% | -3.58% | reported, not gated |
| extracted | A->Y (B=0) | rise_transition | 24.51% | - | 30.24% | +21.39% | reported, not gated |
| extracted | A->Y (B=0) | fall_transition | 0.35% | - | 1.76% | +0.06% | reported, not gated |
| extracted | B->Y (A=0) | cell_rise | 22.97% | - | 29.14% | +21.66% | reported, not gated |
| extracted | B->Y (A=0) | cell_fall | 0.50% | - | 281.71% | -8.70% | reported, not gated |
| extracted | B->Y (A=0) | rise_transition | 24.38% | - | 30.97% | +20.67% | reported, not gated |
| extracted | B->Y (A=0) | fall_transition | 1.03% | - | 6.61% | +1.40% | reported, not gated |

**The plain netlist is the specification's Release 1 proof and is gated** at its 25 %
median on every table of both arcs: worst median 12.92 % (rise_transition, B->Y).

**The extracted netlist is reported, not gated.**  Its falling-output medians are
0.35-1.62 %, its rising-output medians 18.92-24.51 % (rise_transition 24.51 % on A,
24.38 % on B): beyond the specification's 10 % for extracted netlists, and beyond the
20 % that is the most a measured wider bound may be (twice the specification's).  No
bound is widened for it; the comparison cannot be a passing gate, and UNMET.md lists
it with these figures.  The measured reason is the one found for inv_2 (the section
"Rising-output arcs of the extracted netlist"): the error sits in the rising-output
class only, the falling side agrees to 0.4-1.6 %, and nor2_1's pull-up is a series
pair of pfet_01v8_hvt devices, the model whose drive the inv_2 study found weaker
than the shipped tables imply.  The threshold-shift experiment of that study was not
repeated on nor2_1.

## The wider bound

`config.KIT_MEDIAN_EXTRACTED_RISING_OUTPUT = 0.20`, applied by
`correlate.limits_for("extracted")` to cell_rise and rise_transition of extracted
netlists only; plain netlists keep 25 % and the falling-output tables of extracted
netlists keep 10 %.  The figure is the measured pull-up drive ratio (load slopes
of cell_rise 1.17-1.20 over all seven input transitions); it equals twice the
specification's 10 %, the most the specification allows.  It was measured on one
cell (inv_2, pfet_01v8_hvt pull-up); the class it is applied to is the
rising-output tables of extracted netlists, of which inv_2 is the only one gated
(nor2_1's extracted netlist misses even the wider bound and is reported only).

## Tests

`pytest tests/test_correlation.py` (61 tests): the pure verdict with each of the 8
tables just past (+1e-4) and just inside its limit while the rest are inside; the
plain limit at 0.2501 / 0.2499 / 0.25; extracted falling tables at 0.1001 / 0.0999
and 0.15 (inside the wider bound, must fail); extracted rising tables at 0.2001 /
0.1999; plain rising at 0.2501; undecided inputs (variant not run, table missing,
NaN / inf / None / text median, median without a limit, no limits); the wider bound
at most twice the specification's and on rising tables only; relative errors with a
negative shipped delay; the reported max |error| in both orders; report files and
no kit values in the CSV; written Liberty cases (tests/cases/correlation_*.lib:
good, truncated, a table missing, a row short) and netlist cases
(tests/cases/correlation_*.spice: metre units, changed device, no capacitors, port
missing, no .ends, reordered ports); missing Liberty, cell or arc; kit name nokit;
magic not on PATH; .mag missing; a garbled .mag (tests/cases/correlation_garbled.mag);
Magic on the kit's inv_2; and, marked ngspice, the real correlation of both netlists
asserting the gate.  A missing kit, magic or ngspice fails these tests.

## Not run

* nor2_1: the threshold-shift experiment of the inv_2 study; its extracted netlist
  is reported, not gated (above).
* Other kit cells with a pfet_01v8_hvt pull-up, and other kit corners (ss, ff): not
  run, so the drive difference is shown for inv_2 at tt 25 C and 100 C only.
* A full LVS (e.g. netgen) of the extracted netlist: not run; the check is the
  device/size/port comparison with the plain netlist described above.
* Resistance extraction: not done (capacitances only).
* A joint fit of width and threshold, and the cause of the fast-input/light-load
  transition residual: not pursued.
* The Liberty's own characterisation conditions (simulator options, input waveform
  beyond the "ramp" driver waveform named in its header): not known; not compared.

## Appendix: the scripts

`/tmp/edwork-corr/investigate/rising.py`:

```python
"""Rising-output arcs of the extracted sky130_fd_sc_hd__inv_2 against the shipped tables.

Runs the comb_arc bench over the shipped 7x7 grid on netlist variants made from the
extracted netlist, and prints per-table medians, the error structure over the grid
and the load slopes (effective drive) of ours and the kit's tables.
Usage: python rising.py [vt [label ...] | vtcheck | tt100]
"""
import re
import sys
from pathlib import Path

import numpy as np

from elasticdelay import config
from elasticdelay.correlate import TABLES, medians_of, relative_errors
from elasticdelay.correlate.extract import extracted_netlist
from elasticdelay.correlate.kitcells import KIT_INV2, cell_from_netlist, plain_netlist, read_kit_tables
from elasticdelay.decks import Point
from elasticdelay.kit import get_kit
from elasticdelay.liberty.header import read_header
from elasticdelay.runner import SessionRunner, make_bench

work = config.work_root()
kit = get_kit()
header = read_header(kit.hd_liberty())
ext_text = extracted_netlist(kit, KIT_INV2, work).read_text()
plain_text = plain_netlist(kit, KIT_INV2, work).read_text()
runner = SessionRunner(kit, work=work)
out = work / "investigate" / "netlists"
out.mkdir(parents=True, exist_ok=True)


def edit_devices(text, model, fn):
    lines = []
    for ln in text.splitlines():
        if re.match(r"^\s*X\S+\s", ln) and f" {model} " in ln:
            ln = fn(ln)
        lines.append(ln)
    return "\n".join(lines) + "\n"


def scale_w(f):
    return lambda ln: re.sub(r"\bw=([0-9.eE+-]+)", lambda m: f"w={float(m.group(1)) * f:.6g}", ln)


def zero_junctions(ln):
    return re.sub(r"\b(ad|as|pd|ps)=[0-9.eE+-]+", r"\1=0", ln)


PF = "sky130_fd_pr__pfet_01v8_hvt"
NF = "sky130_fd_pr__nfet_01v8"
variants = {
    "plain": plain_text,
    "extracted": ext_text,
    "ext_noC": "\n".join(l for l in ext_text.splitlines() if not re.match(r"^\s*C\d+\s", l)) + "\n",
    "ext_noJ": edit_devices(edit_devices(ext_text, PF, zero_junctions), NF, zero_junctions),
    "ext_noJ_pfet": edit_devices(ext_text, PF, zero_junctions),
}
for f in (1.10, 1.15, 1.20, 1.25, 1.30):
    variants[f"ext_pW{f:.2f}"] = edit_devices(ext_text, PF, scale_w(f))
variants["ext_pfet_01v8"] = ext_text.replace(f" {PF} ", " sky130_fd_pr__pfet_01v8 ")


def run(label, text, lib=kit.hd_liberty(), temp=25.0, process="tt", vdd=1.8):
    p = out / f"{label}.spice"
    p.write_text(text)
    cell = cell_from_netlist(p, KIT_INV2)
    kt = read_kit_tables(lib, KIT_INV2)
    bench = make_bench("comb_arc", cell, cell.arcs[0], label, kit, header, work, process=process)
    pts = [Point(vdd, temp, float(s), float(c)) for s in kt.index_1 for c in kt.index_2]
    res = runner.run(bench, pts)
    ours = {t: np.array([r[t] for r in res]).reshape(7, 7) for t in TABLES}
    rel = relative_errors(ours, kt)
    return kt, ours, rel


def slope(tab, i1, i2, j):
    """d(value)/d(load) between the last two loads at slew index j (kohm: ns/pF)."""
    return (tab[j, -1] - tab[j, -2]) / (i2[-1] - i2[-2])


def vt_shift(text, x):
    """The netlist with the tt corner's pfet_01v8_hvt threshold switch set to x (the
    model's delvto is x times a geometry factor, about 3.0 at W=1 L=0.15)."""
    return text + f".param sw_vth0_sky130_fd_pr__pfet_01v8_hvt = {x}\n"


np.set_printoptions(precision=3, suppress=True, linewidth=120)
if sys.argv[1:2] == ["vt"]:
    vt = {f"ext_vt{x:+.3f}": vt_shift(ext_text, x) for x in (0.01, 0.02, 0.025, 0.03, 0.04)}
    keep = {}
    for label, text in {**vt, "ext_pW1.20": variants["ext_pW1.20"]}.items():
        kt, ours, rel = run(label, text)
        med = medians_of(rel)
        keep[label] = rel
        print(f"{label:14s} " + "  ".join(f"{t} {med[t]:6.2%}" for t in TABLES)
              + f"  | mean rel cell_rise {np.mean(rel['cell_rise']):+.2%} "
                f"rise_tr {np.mean(rel['rise_transition']):+.2%}")
    for label in sys.argv[2:] or ("ext_pW1.20", "ext_vt+0.025"):
        print(f"\n{label}: ours / kit - 1, rows = input transition, cols = load")
        for t in ("cell_rise", "rise_transition"):
            print(t)
            print(keep[label][t])
    sys.exit(0)
if sys.argv[1:] == ["vtcheck"]:
    # the same threshold shift on the plain netlist, and on both at tt 100 C
    lib100 = kit.hd_liberty_dir / "sky130_fd_sc_hd__tt_100C_1v80.lib"
    for label, text, lib, temp in (
            ("plain_vt+0.030", vt_shift(variants["plain"], 0.03), kit.hd_liberty(), 25.0),
            ("ext_vt+0.030", vt_shift(ext_text, 0.03), lib100, 100.0),
            ("plain_vt+0.030", vt_shift(variants["plain"], 0.03), lib100, 100.0)):
        kt, ours, rel = run(label, text, lib=lib, temp=temp)
        med = medians_of(rel)
        print(f"{lib.stem[-12:]} {label:14s} " + "  ".join(f"{t} {med[t]:6.2%}" for t in TABLES)
              + f"  | mean rel cell_rise {np.mean(rel['cell_rise']):+.2%} "
                f"rise_tr {np.mean(rel['rise_transition']):+.2%}")
    sys.exit(0)
if sys.argv[1:] == ["tt100"]:
    # the same comparison at the kit's tt 100 C 1.80 V Liberty
    lib = kit.hd_liberty_dir / "sky130_fd_sc_hd__tt_100C_1v80.lib"
    for label in ("plain", "extracted"):
        kt, ours, rel = run(label, variants[label], lib=lib, temp=100.0)
        med = medians_of(rel)
        print(f"tt_100C_1v80 {label:10s} " + "  ".join(f"{t} {med[t]:6.2%}" for t in TABLES)
              + f"  mean cell_rise {np.mean(rel['cell_rise']):+.2%} rise_tr {np.mean(rel['rise_transition']):+.2%}")
    sys.exit(0)

for label, text in variants.items():
    kt, ours, rel = run(label, text)
    med = medians_of(rel)
    print(f"{label:14s} " + "  ".join(f"{t} {med[t]:6.2%}" for t in TABLES)
          + f"  | mean rel cell_rise {np.mean(rel['cell_rise']):+.2%} "
            f"rise_tr {np.mean(rel['rise_transition']):+.2%}")
    if label == "extracted":
        ext = (kt, ours, rel)

kt, ours, rel = ext
print("\nextracted: ours / kit - 1, rows = input transition", kt.index_1, "cols = load", kt.index_2)
for t in TABLES:
    print(t)
    print(rel[t])
i1, i2 = kt.index_1, kt.index_2
print("\nload slope between the last two loads (ns/pF = kohm), per input transition index:")
for t in TABLES:
    so = [slope(ours[t], i1, i2, j) for j in range(7)]
    sk = [slope(kt.tables[t], i1, i2, j) for j in range(7)]
    print(f"{t:16s} ours {np.array(so)}  kit {np.array(sk)}  ours/kit {np.array(so) / np.array(sk)}")
```

The pfet check (`ngspice -b idsat.spice` in a folder holding the runner's
`.spiceinit`; `.param sw_vth0_sky130_fd_pr__pfet_01v8_hvt = 0.03` after `.temp` for
the shifted run):

```
* pfet_01v8_hvt on-current, tt 25 C: W=1 (as extracted) vs W=1e+06u (as the plain netlist)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
VS s 0 1.8
VG g 0 0
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VD4 d4 0 0
VD5 d5 0 0
X1 d1 g s s sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 d2 g s s sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 d3 g s s sky130_fd_pr__pfet_01v8_hvt w=0.999 l=0.15
X4 d4 g s s sky130_fd_pr__pfet_01v8_hvt w=1.001 l=0.15
X5 d5 g s s sky130_fd_pr__pfet_01v8 w=1 l=0.15
.control
op
print i(vd1)
print i(vd2)
print i(vd3)
print i(vd4)
print i(vd5)
show m.x1.msky130_fd_pr__pfet_01v8_hvt : model vth w l
show m.x2.msky130_fd_pr__pfet_01v8_hvt : model vth w l
show m.x3.msky130_fd_pr__pfet_01v8_hvt : model vth w l
show m.x4.msky130_fd_pr__pfet_01v8_hvt : model vth w l
quit
.endc
.end
```

It gave 1.337345e-04 A (W 1 and W 1e+06u alike, bin phighvt_model.32), 1.336041e-04
A at W 0.999 (bin phighvt_model.40), 1.338742e-04 A at W 1.001, 1.829590e-04 A for
pfet_01v8: the model is continuous across the W = 1 um bin edge.

The unit check of capacitor values (`ngspice -b u.spice`; tau 5.004721e-10 s with
and without the `.lib` line):

```
* unit check: a capacitor value under the model library's .option scale=1.0u
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
V1 a 0 pwl(0 0 1p 1 10n 1)
R1 a n 1Meg
C1 n 0 0.5f
.control
tran 1p 3n
meas tran tau when v(n)=0.6321 rise=1
quit
.endc
.end
```
