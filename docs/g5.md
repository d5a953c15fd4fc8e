# The g5v0d10v5 inverter at its own supply: cell, sample, ranges, bench figures

What was run to build INV_X1_5V0 (the kit's 5 V gate-oxide devices,
sky130_fd_pr__nfet_g5v0d10v5 / pfet_g5v0d10v5) and to choose each number of its
family (`src/elasticdelay/family_5v0.py`), with what the runs printed.

Runs: `python studies/g5_ranges.py <step>` for the steps `vth`, `size`, `edges`,
`std`, `vsweep`, `levels`, `tail`, `verify`, `summary`, in that order, with
`ELASTICDELAY_WORK=/tmp/g5work4 ELASTICDELAY_JOBS=3`, 2026-12-18 08:36-08:41 UTC,
ngspice-45, the kit's tt models (`combined/sky130.lib.spice`), at commit 681df84 (the
family's numbers as they stand; later commits changed comments of
`family_5v0.py` only).  That run is on the cell as built now, with drain and source
diffusion (below, "Drain and source diffusion").  The numbers were first chosen on the
cell without diffusion (2026-12-18 05:05-05:31 UTC, HEAD 78947ac and b22f8ca); with
the diffusion the same steps were run again (08:29-08:33 UTC, `/tmp/g5work2`), their
rules gave other slews, pin-capacitance and driver conditions, c_self and supplies,
the family took them, and the run above, on the committed numbers, printed the
figures below.  `vth`, `size`, `edges` and `std` are plain
decks the study writes (several independent circuits per deck, one deck per supply
and temperature); `vsweep`, `tail` and `verify` run the project's own benches
(`decks/comb_arc.spice`, `pin_cap.spice`, `driver.spice`) through
`runner.SessionRunner`, with a `Cell` object for the netlist built in the study (not
registered in `elasticdelay.cells`) and the characterisation's input waveform, the
cell's own edge measured at each point's supply and temperature.  The decks and the
JSON results are under `/tmp/g5work4/g5study/`, not committed.  43 plain decks and
about 1,000 bench points in all.

Errors are given as a fraction of what the unseen-point bound allows at the value
(max(5% of it, 2 ps)), as in `docs/model.md`.

## What was chosen

| number | value | from |
|---|---|---|
| cell | INV_X1_5V0, `cells/inv_x1_5v0.spice`, ports A Y VPWR VGND VPB VNB | |
| length | L = 0.5 um, both devices | the shortest length of the devices' model bins |
| widths | nfet 0.8 um, pfet 1.8 um | `size`: rising = falling delay into four copies at 5.0 V, 25 C |
| drain/source diffusion | 0.265 um beside each gate: ad = as = W x 0.265, pd = ps = 2 (W + 0.265) | the kit's contact rules (below); without it ngspice-45 stalled |
| nominal supply | 5.0 V | the kit's device table and model headings (below) |
| range | 2.5-5.0 V, -30..120 C | nominal to half of it; the 1.8 V family's temperatures |
| FIT_VDD | 2.5, 2.65, 3.0, 3.4, 3.85, 4.4, 5.0 V | `vsweep`, `levels` |
| FIT_TEMP | -30, -5, 20, 45, 70, 95, 120 C (the paper's seven; -30, -17.5, 7.5, 45, 82.5, 120 C until 2026-12-19) | config.FIT_TEMP |
| SPLINE_V0 | 0.6 V | `vth` (lowest device threshold), `levels` |
| SIM_SLEWS | 9 log-spaced, 0.023-3.3 ns | `edges` |
| SIM_LOADS | 7 log-spaced, 0.0016-0.069 pF | `edges` |
| SLEW_INDEX / LOAD_INDEX | 21 log-spaced over the same ranges, 4 significant digits | |
| PIN_CAP_SLEW / PIN_CAP_LOAD | 0.2 ns / 0.015 pF | `edges` at the default corner |
| DRIVER_RAMP_SLEW / DRIVER_EST_LOAD | 0.064 ns / 0.005 pF | `edges` at the default corner |
| REFERENCE_SLEW_LOAD | (0.14 ns, 0.0045 pF), (1.0, 0.024), (2.8, 0.063) | off the index and nodes; the last in the last interval of each axis |
| DEFAULT_CORNER | 3.3 V, 55 C | inside the range, off both sample lists |
| RING_CORNERS | (3.2 V, 0 C), (4.7 V, 100 C) | mid-interval supplies; nothing had been run there when they were set |
| r_drive_kohm / c_self_pf | 24.0 / 0.0032 | `edges`; checked by `vsweep` and `verify` (no retry) |

## Nominal supply: the kit's statement

- `libs.tech/xschem/sky130_fd_pr/README.md`, line 43: `` | `nfet_g5v0d10v5.sym` |10.5V Vds, 5V Vgs N-type Fet| ``;
  line 49: `` | `pfet_g5v0d10v5.sym` |10.5V Vds, 5V Vgs P-type Fet| ``.
- `libs.tech/combined/continuous/models_fet.spice`, line 15379: `*  Nmos HV 5V Model`
  (three lines above `.subckt  sky130_fd_pr__nfet_g5v0d10v5`; its change note, line
  15372: "New scalable sky130_fd_pr__nfet_01v8 5V (HV) model"); line 36914:
  `*  Pmos 5V (HV) Model` (above `.subckt  sky130_fd_pr__pfet_g5v0d10v5`; line 36906
  likewise).

Nothing else found in the kit's `libs.tech/combined`, `libs.tech/ngspice` or the xschem
device files states a supply for these devices.  So the nominal is 5.0 V and the range
2.5-5.0 V.  `tests/test_g5_cell.py` reads these lines from the kit.

## Length and widths

Every model bin of both subcircuits in `models_fet.spice` has lmin >= 5e-07 m (the
library sets `.option scale=1.0u`): L = 0.5 um.  At L 0.5-0.6 um the nfet's bins
start at W 0.42, 0.75, 1, 3, ... um and the pfet's at 0.42, 0.75, 1, 3, 7, ... um.  The
nfet is 0.8 um (inside 0.75-1.0, off the edges); the pfet is the width that balances
the two delays.

`size`: 5.0 V (and 2.5 V), 25 C; a 0.1 ns linear ramp drives a copy of the
candidate, which drives the candidate through a 0 V probe; four copies load it (a load
of four times its own input capacitance); 50%-50% delays; input capacitance is the
probe's charge while A crosses 20-80%, over that step.  Every candidate has the
diffusion below.

| pfet W (um) | 5.0 V: rise / fall (ps) | rise/fall | 2.5 V: rise / fall (ps) | rise/fall | Cin at 5.0 V (fF, A rise / fall) |
|---|---|---|---|---|---|
| 1.2 | 119.58 / 85.67 | 1.396 | 223.33 / 136.14 | 1.640 | 3.17 / 2.97 |
| 1.4 | 112.30 / 91.45 | 1.228 | 213.72 / 142.04 | 1.505 | 3.47 / 3.25 |
| 1.6 | 106.58 / 97.59 | 1.092 | 207.05 / 148.43 | 1.395 | 3.78 / 3.53 |
| **1.8** | 101.63 / 104.39 | **0.974** | 202.34 / 155.15 | 1.304 | 4.08 / 3.82 |
| 2 | 97.31 / 111.59 | 0.872 | 198.96 / 162.14 | 1.227 | 4.39 / 4.12 |
| 2.2 | 93.63 / 119.14 | 0.786 | 196.42 / 169.34 | 1.160 | 4.70 / 4.41 |
| 2.4 | 90.68 / 126.84 | 0.715 | 194.40 / 176.72 | 1.100 | 5.01 / 4.70 |
| 2.6 | 89.03 / 134.32 | 0.663 | 192.75 / 184.21 | 1.046 | 5.31 / 4.99 |
| 2.8 | 89.75 / 140.86 | 0.637 | 191.97 / 191.69 | 1.001 | 5.61 / 5.26 |

The pfet's drive falls faster with the supply than the nfet's: no width keeps the two
delays within 25% at both ends (2.0 um: 0.872 and 1.227).  The cell is sized at its
nominal supply, as the 1.8 V cells are at theirs: pfet 1.8 um, 0.974 at 5.0 V, 1.304
at 2.5 V.  (Without diffusion the same deck gave 0.986 and 1.336 at 1.8 um: the same
choice.)

## Drain and source diffusion

Each device has the drain and source a contacted diffusion beside its gate would
have: 0.265 um, the contact's width (licon.1, 0.17 um) between its spacing to the gate
(licon.11, 0.055 um) and the diffusion's enclosure of it (licon.5, 0.04 um), each read
from the kit's DRC deck `libs.tech/klayout/drc/sky130A.lydrc` (lines 361, 383, 369;
`tests/test_g5_cell.py` reads them): ad = as = W x 0.265 um, pd = ps = 2 (W + 0.265) um
(the models set permod = 1: the perimeter counts the gate edge).  The 1.8 V cells give
none, as the kit's hd cell netlists give none.  Why the g5v0d10v5 inverter has it: see
"The characterisation stalled" at the end of this page.

## Thresholds and V0

`vth`: constant-current threshold, |Id| = 0.1 uA x W/L at |Vds| = 0.1 V, gate swept
0-2.5 V in 0.5 mV steps, source and bulk at 0 V (single devices, no diffusion: a DC
threshold at source and bulk 0 V).

| device | W/L (um) | -30 C | 25 C | 55 C | 120 C |
|---|---|---|---|---|---|
| nfet_g5v0d10v5 | 0.8/0.5 | 0.852 | 0.775 | 0.732 | 0.639 |
| pfet_g5v0d10v5 | 1.8/0.5 | 1.032 | 0.931 | 0.877 | 0.762 |
| nfet_01v8 | 0.65/0.15 | 0.726 | 0.681 | 0.658 | 0.612 |
| pfet_01v8 | 1/0.15 | 0.872 | 0.735 | 0.661 | 0.502 |

The 1.8 V family's V0 = 0.5 V sits at the lowest threshold of its devices over the
temperature range by this measurement (pfet_01v8, 120 C, 0.502 V).  For the g5 cell
the same rule gives 0.639 V (nfet, 120 C), rounded down to 0.05 V: V0 = 0.6 V, 1.9 V
below the lowest supply.  On the chosen supplies (below) the spline's worst error with
V0 = 0, 0.3, 0.6, 0.9, 1.2 V was 0.033, 0.032, 0.030, 0.028, 0.035 of the bound; V0
moves it little here, where the lowest supply (2.5 V) is 2.4 times the highest
threshold measured (pfet, -30 C, 1.03 V).

## Slew and load ranges: the cell's own edges

`edges`: the cell driven by a copy of itself (driven by a 0.1 ns ramp), loaded by 1, 2,
4, 8, 16 copies (outputs open) or by 0.0016, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1 pF,
at 2.5-5.0 V (0.5 V steps) x -30, 25, 120 C and at the default corner 3.3 V, 55 C;
largest time step 0.8 ps (>= 4 V) or 1 ps, checked against 1/20 of every edge.
20-80% output transitions (ns, rise / fall), and the input capacitance loading one
copy:

| V | T (C) | Cin, 1 copy (fF, A rise / fall) | FO1 | FO4 | FO16 | 0.0016 pF | 0.1 pF |
|---|---|---|---|---|---|---|---|
| 2.5 | -30 | 3.60 / 3.33 | 0.0719 / 0.0552 | 0.2336 / 0.1853 | 0.8423 / 0.6807 | 0.0426 / 0.0378 | 1.1601 / 0.9122 |
| 2.5 | 25 | 3.72 / 3.42 | 0.0821 / 0.0645 | 0.2601 / 0.2145 | 0.9355 / 0.7786 | 0.0480 / 0.0430 | 1.2659 / 1.0237 |
| 2.5 | 120 | 3.88 / 3.58 | 0.0974 / 0.0835 | 0.2989 / 0.2705 | 1.0685 / 0.9781 | 0.0570 / 0.0528 | 1.4051 / 1.2530 |
| 3 | -30 | 3.81 / 3.53 | 0.0599 / 0.0489 | 0.1888 / 0.1638 | 0.6839 / 0.6034 | 0.0344 / 0.0316 | 0.9074 / 0.7783 |
| 3 | 25 | 3.91 / 3.60 | 0.0694 / 0.0568 | 0.2133 / 0.1869 | 0.7700 / 0.6845 | 0.0394 / 0.0360 | 1.0073 / 0.8704 |
| 3 | 120 | 4.02 / 3.72 | 0.0837 / 0.0731 | 0.2504 / 0.2343 | 0.8981 / 0.8548 | 0.0477 / 0.0444 | 1.1491 / 1.0672 |
| 3.5 | -30 | 3.96 / 3.68 | 0.0531 / 0.0453 | 0.1644 / 0.1505 | 0.5962 / 0.5578 | 0.0301 / 0.0281 | 0.7688 / 0.7002 |
| 3.5 | 25 | 4.04 / 3.73 | 0.0617 / 0.0520 | 0.1864 / 0.1703 | 0.6737 / 0.6278 | 0.0345 / 0.0318 | 0.8591 / 0.7800 |
| 3.5 | 120 | 4.13 / 3.81 | 0.0746 / 0.0663 | 0.2201 / 0.2116 | 0.7906 / 0.7772 | 0.0418 / 0.0392 | 0.9919 / 0.9544 |
| 4 | -30 | 4.07 / 3.79 | 0.0487 / 0.0428 | 0.1490 / 0.1415 | 0.5409 / 0.5271 | 0.0274 / 0.0258 | 0.6819 / 0.6491 |
| 4 | 25 | 4.14 / 3.83 | 0.0566 / 0.0488 | 0.1687 / 0.1589 | 0.6103 / 0.5890 | 0.0313 / 0.0291 | 0.7635 / 0.7207 |
| 4 | 120 | 4.19 / 3.88 | 0.0681 / 0.0615 | 0.1990 / 0.1959 | 0.7153 / 0.7230 | 0.0379 / 0.0357 | 0.8854 / 0.8788 |
| 4.5 | -30 | 4.16 / 3.88 | 0.0457 / 0.0411 | 0.1384 / 0.1349 | 0.5024 / 0.5041 | 0.0256 / 0.0242 | 0.6226 / 0.6130 |
| 4.5 | 25 | 4.20 / 3.90 | 0.0528 / 0.0464 | 0.1561 / 0.1505 | 0.5647 / 0.5600 | 0.0291 / 0.0273 | 0.6969 / 0.6787 |
| 4.5 | 120 | 4.24 / 3.94 | 0.0630 / 0.0581 | 0.1833 / 0.1842 | 0.6587 / 0.6823 | 0.0351 / 0.0333 | 0.8084 / 0.8249 |
| 5 | -30 | 4.22 / 3.94 | 0.0435 / 0.0398 | 0.1304 / 0.1295 | 0.4733 / 0.4853 | 0.0244 / 0.0232 | 0.5797 / 0.5861 |
| 5 | 25 | 4.25 / 3.95 | 0.0499 / 0.0447 | 0.1464 / 0.1439 | 0.5295 / 0.5368 | 0.0276 / 0.0259 | 0.6479 / 0.6475 |
| 5 | 120 | 4.27 / 3.98 | 0.0591 / 0.0555 | 0.1709 / 0.1751 | 0.6142 / 0.6503 | 0.0331 / 0.0315 | 0.7499 / 0.7844 |
| 3.3 | 55 | 4.03 / 3.72 | 0.0689 / 0.0581 | 0.2074 / 0.1889 | 0.7478 / 0.6935 | 0.0386 / 0.0356 | 0.9565 / 0.8641 |

The rules (`proposals` in the study; `summary` prints its figures):

- loads from half the smallest input capacitance, rounded down to two digits
  (3.329 fF / 2 -> **0.0016 pF**), to 16 times the largest, rounded up (16 x 4.270 fF
  -> **0.069 pF**);
- slews from the fastest edge the cell makes, into 0.0016 pF (0.0232 ns, falling,
  5.0 V, -30 C), rounded down (**0.023 ns**), to three times its slowest edge into 16
  copies (1.0685 ns, rising, 2.5 V, 120 C), rounded up (**3.3 ns**);
- 9 slews and 7 loads log-spaced over those ranges (6 significant digits), and a
  21-point written index of each (4 significant digits): the 1.8 V family's counts.
- pin-capacitance bench: four copies' worth of load at the default corner (4 x
  3.874 fF -> **0.015 pF**) and the cell's own edge into four copies there (mean of
  0.2074 and 0.1889 ns -> **0.20 ns**);
- driver bench: the ramp's slew is the cell's own edge into one copy at the default
  corner (mean of 0.0689 and 0.0581 ns -> **0.064 ns**), so the chain's first stage
  sees an edge of its family; the estimate load is the capacitor that gives the same
  output transition as one copy there (0.00472 pF by log-log interpolation over the
  capacitors, -> **0.005 pF**);
- c_self: intercept / slope of the rising (slower) output transition over 0.0016,
  0.002 and 0.005 pF at 5.0 V, 25 C (**3.2 fF**); r_drive: `decks.estimate_edge_ns`
  places the first time step at estimate / 200 and the window at 12 x estimate; the
  characterisation wants every faster edge >= estimate / 10 and every slower edge
  <= 3 x estimate; over every capacitor and one-copy point of the sweep that allows
  8.0-72.9 kohm, and **24 kohm** is the geometric middle, rounded.  `estimate_edge_ns`
  keeps its 1.8 V constants (a 0.55 V threshold, 1.8 V reference); the figures are
  fitted through it as it stands.

Without diffusion (the first choice) the same rules gave slews 0.019-3.2 ns, 0.016 pF /
0.19 ns, 0.061 ns and 2.4 fF; the loads and r_drive were the same.

For comparison, `std` measured INV_X1 (std) the same way.  Its family's slew range
0.01-1.5 ns spans its own edges at 1.8 V: into 0.0005 pF 0.0076-0.0113 ns, into
0.1725 pF 0.67-1.49 ns (at 0.9 V, -30 C into 0.1725 pF its rising edge is 44.0 ns).
Its input capacitance loading one copy is 1.32-2.15 fF; 0.0005 pF is a third of the
smallest.

## Supplies: where the delay bends

`vsweep`: the project's comb_arc bench at every 0.05 V over 2.5-5.0 V (51 supplies) at
-30 and 120 C, at six (slew, load) nodes of the chosen grid: its four corners, its
middle (0.2755 ns, 0.0105 pF) and a slow input into the smallest load (0.9535 ns,
0.0016 pF); 612 arc points and 102 driver points, no retry.

`levels`, first table: the second difference of each table over the 0.05 V steps,
over max(|value|, 0.04 ns), summed over the four tables, mean per 0.25 V band (x 1000):

| T | slew | load | 2.50-2.75 | 2.75-3.00 | 3.00-3.25 | 3.25-3.50 | 3.50-3.75 | 3.75-4.00 | 4.00-4.25 | 4.25-4.50 | 4.50-4.75 | 4.75-5.00 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| -30 | 0.023 | 0.0016 | 4.560 | 3.762 | 2.631 | 2.022 | 1.294 | 0.998 | 0.737 | 0.760 | 1.094 | 0.419 |
| -30 | 0.023 | 0.069 | 6.320 | 4.525 | 3.226 | 2.378 | 1.798 | 1.413 | 1.113 | 0.881 | 0.777 | 0.581 |
| -30 | 0.2755 | 0.010507 | 4.724 | 3.664 | 2.632 | 2.277 | 1.830 | 1.536 | 1.258 | 0.969 | 0.755 | 0.642 |
| -30 | 0.9535 | 0.0016 | 14.811 | 8.431 | 4.941 | 3.156 | 2.176 | 1.509 | 1.132 | 0.911 | 0.629 | 0.565 |
| -30 | 3.3 | 0.0016 | 34.727 | 19.158 | 11.078 | 6.924 | 4.404 | 2.905 | 1.964 | 1.354 | 0.988 | 0.928 |
| -30 | 3.3 | 0.069 | 4.760 | 4.432 | 3.993 | 3.118 | 2.164 | 1.506 | 1.068 | 0.777 | 0.596 | 0.472 |
| 120 | 0.023 | 0.0016 | 4.803 | 2.504 | 2.384 | 2.071 | 1.358 | 1.145 | 0.807 | 0.684 | 0.526 | 0.681 |
| 120 | 0.023 | 0.069 | 4.714 | 3.508 | 2.618 | 2.034 | 1.573 | 1.273 | 1.028 | 0.847 | 0.701 | 0.593 |
| 120 | 0.2755 | 0.010507 | 3.839 | 2.977 | 2.297 | 1.914 | 1.564 | 1.171 | 0.976 | 0.801 | 0.628 | 0.517 |
| 120 | 0.9535 | 0.0016 | 4.829 | 2.995 | 2.095 | 1.508 | 1.208 | 0.959 | 0.729 | 0.648 | 0.529 | 0.507 |
| 120 | 3.3 | 0.0016 | 5.451 | 4.045 | 3.203 | 2.571 | 1.987 | 1.616 | 1.221 | 0.973 | 0.792 | 0.709 |
| 120 | 3.3 | 0.069 | 4.497 | 3.502 | 2.572 | 1.902 | 1.398 | 1.026 | 0.793 | 0.641 | 0.511 | 0.387 |

The delay bends most at low supply in every series, most of all at -30 C for slow
inputs into small loads (where cell_fall crosses zero), and less at each step up but
for one band in each of two series (-30 C and 120 C, the fastest slew into the smallest
load).

`levels`, second table: nine seven-level sets (uniform; bunched towards low supply as
2.5 + 2.5 x^p, p = 1.25, 1.5, 1.75, 2; towards both ends (cosine); equally spaced in
u for V0 = 0.5, 1, 1.5 V), rounded to 0.05 V and kept off 3.3 V, each with V0 = 0,
0.3, 0.6, 0.9, 1.2 V; the cubic spline in u through the levels (`fit.axes`, as the
model ships) against ngspice at the 44 dense supplies off the levels, every table and
series.  With V0 = 0.6 V ("second series": the worst error in any other series than
the one that holds the set's worst):

| set | levels (V) | worst | worst off the worst set's series | 95th percentile |
|---|---|---|---|---|
| **low-bunched p=1.5** | **2.50 2.65 3.00 3.40 3.85 4.40 5.00** | **0.030** | **0.025** | **0.010** |
| low-bunched p=1.75 | 2.50 2.60 2.85 3.25 3.75 4.30 5.00 | 0.035 | 0.031 | 0.014 |
| equal in u, V0=0.5 | 2.50 2.70 2.95 3.25 3.70 4.20 5.00 | 0.047 | 0.037 | 0.018 |
| low-bunched p=2 | 2.50 2.55 2.80 3.10 3.60 4.25 5.00 | 0.050 | 0.038 | 0.021 |
| both ends (cosine) | 2.50 2.65 3.10 3.75 4.40 4.85 5.00 | 0.053 | 0.042 | 0.009 |
| low-bunched p=1.25 | 2.50 2.75 3.15 3.55 4.00 4.50 5.00 | 0.063 | 0.040 | 0.009 |
| equal in u, V0=1 | 2.50 2.65 2.90 3.20 3.55 4.15 5.00 | 0.071 | 0.052 | 0.024 |
| equal in u, V0=1.5 | 2.50 2.65 2.80 3.05 3.40 3.95 5.00 | 0.131 | 0.097 | 0.043 |
| uniform | 2.50 2.90 3.35 3.75 4.15 4.60 5.00 | 0.138 | 0.095 | 0.010 |

The chosen set, "low-bunched p=1.5", has the lowest worst error of all nine (0.030, in
the rise transition at 120 C, 0.023 ns, 0.0016 pF, at 2.80 V) and a 95th percentile
of 0.010.  Every set is well within the bound on this axis.  (On the cell without
diffusion the rule, "the set bunched towards low supply with the lowest worst error",
had chosen p=1.25, 2.50 2.75 3.15 3.55 4.00 4.50 5.00; with the diffusion that set's
worst is 0.063.)

`tail`: the input shape of the benches (the driver bench's edge) read at its 98% level,
in slew times, every 0.1 V from 2.5 V: at -30 C the falling edge's moves smoothly from
2.56 to 2.47 up to 4.5 V and steps to 2.71 at 4.6 V (2.73 from 4.7 V up); the rising
edge's stays at 2.74-2.78, and at 120 C both move smoothly (falling 2.75-3.00, rising
2.76-2.78).  On the cell without diffusion the falling edge's step was at 2.7 V (a bump
in its tail crossing 2% of the supply three times at 2.65 V, -30 C); with the diffusion
the edge crosses 2% once at 2.60 and at 2.65 V (2.4564 and 2.3733 ns), and the rise
transition at 2.60 / 2.65 / 2.70 V, -30 C is 0.03726 / 0.03636 / 0.03551 ns with each
supply's own shape and 0.03726 / 0.03635 / 0.03551 ns with the 2.60 V shape at 2.65 V.

## The default and ring corners

Default corner 3.3 V, 55 C: between the levels 3.0 and 3.4 V and 45 and 70 C.
Ring corners (3.2 V, 0 C) and (4.7 V, 100 C): in the middle of the supply intervals
3.0-3.4 and 4.4-5.0 V, at temperatures inside the intervals of FIT_TEMP; one low and
cold, one high and hot.  They were set after the sample, and nothing had been run at
them then.  (The corners set on the first choice, (2.95 V, 0 C) and (4.25 V, 100 C),
were run once, by a main-job run on the first numbers with the diffusion, before the
numbers were re-chosen: predicted 0.7181 / 0.6202 ns, ngspice 0.6796 / 0.5806 ns.)

## The chosen family through the project's benches

`verify`: the driver bench at the 42 sample corners and the default corner, the
pin-capacitance bench at (0.2 ns, 0.015 pF) at the 42 sample corners, and the arc at
the four corners of the simulated grid at the 42 sample corners (168 points):

- retries: driver 0, pin_cap 0, comb_arc 0;
- measured edge / estimate_edge_ns: arcs, faster edge 0.268-1.265, slower
  0.304-1.272; driver bench, faster 0.292-0.790, slower 0.324-0.827 (the
  characterisation's checks need faster >= 0.1 and slower <= 3);
- driver slews 0.0369-0.0870 ns;
- pin capacitance 3.439-4.401 fF;
- cell_rise 0.0252-1.9439 ns, cell_fall -0.0306-1.5601 ns, rise_transition
  0.0216-1.6121 ns, fall_transition 0.0205-1.5185 ns; the slowest edge into the
  largest load with the slowest input, 1.612 ns at 2.5 V, 120 C: the largest slew
  (3.3 ns) is twice it.

## The main job on this family

`ELASTICDELAY_WORK=/tmp/edfinal_work ELASTICDELAY_JOBS=5 elasticdelay run --out
/tmp/edg5full1`, 2026-12-18 08:42 UTC, commit 3af98d8, seed 20261217 (every flavour;
the 1.8 V flavours' points from the cache, the g5v0d10v5 inverter's 2,730 points run
afresh; none stalled):

- unseen points (24 off the sample and the grid, 96 values): 0 outside, worst 0.098
  of the bound (cell_fall at 2.755 V, 33.03 C, slew 2.124 ns, 0.002732 pF: 0.49%);
- the library at 3.3 V, 55 C (`samples/elasticdelay_g5v0d10v5_tt_055C_3v30.lib`,
  written by this run) against the independent reference at the three
  REFERENCE_SLEW_LOAD points and the pin-capacitance condition: 19 values, worst
  0.26% (fall_transition at slew 2.8 ns, 0.063 pF);
- the 5-stage ring against an ngspice transient of the closed transistor-level ring:
  3.2 V, 0 C predicted 0.6632 ns, ngspice 0.6216 ns (+6.69%); 4.7 V, 100 C predicted
  0.5795 ns, ngspice 0.5397 ns (+7.39%); within the specification's 10%.  Both
  over-predict, as the lvt ring does (+5.6%, +7.1%); not investigated here.

The run's only misses were the committed g5v0d10v5 sample, which did not yet exist
(the run wrote it), and OpenSTA's read of it for the same reason.  CI characterises
this cell at a reduced fixed sample (config.G5_CI_SAMPLE, 81 arc points and 9
pin-capacitance points, tests/test_g5_reduced_sample.py) and compares each value with
this run's (tests/cases/g5_reduced_sample.json); its first run on this machine gave
every value exactly.

## The characterisation stalled (2026-12-18), and what made it run

The main job's first run of INV_X1_5V0, on the cell without drain/source diffusion and
the first numbers (`elasticdelay run` with the g5v0d10v5 flavour in its sample,
`ELASTICDELAY_JOBS=8`, working tree at commit e428612), did not finish: two ngspice
sessions of its comb_arc bench ran for over ten minutes.  Run alone, one point of them
(3.15 V, 7.5 C, input slew 0.47 ns, 5.6 fF) crept at about 1e-14 s a step, with no
error, from t = 2.6664 ns, the vertex where the input starts to fall from the supply.
Solver options tried then on that point, each given 40-45 s of wall time: method=trap,
maxord=2, abstol 1e-12, vntol 1e-6, reltol 1e-3, trtol/chgtol, minbreak 1e-13 and
1e-15, rshunt 1e12, xmu 0.49, itl4 40, no tmax, the temperature moved by 0.5 C: each
crept the same way.  The input vertices rounded to 1 ps, 0.1 ps or 10 fs let that point
run; with them on a 10 fs grid (config.Family.pwl_time_grid) the driver bench crept
the same way at 2.5 V, 120 C (t = 3.0397 ns, again where the input starts to fall
from the supply).  The flavour was then left out of the library.

`studies/g5_stall.py` (`ELASTICDELAY_WORK=/tmp/g5stall2 ELASTICDELAY_JOBS=3`,
2026-12-18 08:59 UTC, working tree at 3af98d8 with the script's copy-renaming fixed)
runs those two points (`studies/g5_stall/`, each taken out of its session deck) with
the inverter built several ways.  No run is limited by wall time: each deck sets
ngspice's `stop after 100000` before its `tran`, so a run that creeps stops after
100,000 time points (a run that ends needs about 10,000).  What it printed:

| inverter | comb_arc, 3.15 V, 7.5 C | driver bench, 2.5 V, 120 C |
|---|---|---|
| as built then: g5v0d10v5 nfet and pfet, no diffusion | stopped at 2.666407 ns | stopped at 3.039731 ns |
| nfet_01v8 and pfet_01v8 (L 0.15) | reached its end | reached its end |
| g5v0d10v5 nfet, pfet_01v8 | stopped at 2.666409 ns | stopped at 3.039738 ns |
| nfet_01v8, g5v0d10v5 pfet | reached its end | reached its end |
| as built then, maxord=1 | stopped at 2.666396 ns | stopped at 3.039721 ns |
| a renamed copy of the kit's nfet_g5v0d10v5 with rbodymod = 0 | reached its end; first delay 104.1011 ps (104.1006 ps before the stop as built) | reached its end |
| the copy with agidl = 0 / ijthsfwd = ijthsrev = 1 / gbmin = 1e-9 | stopped, each at 2.666407 ns | stopped, each at 3.03973 ns |
| **as built now: both devices with the diffusion above** | **reached its end; first delay 111.4955 ps** | **reached its end** |

The stall follows the g5v0d10v5 nfet and goes away without its body resistors.  Every
fet subcircuit of the kit used here sets rbodymod = 1 with rbdb = rbsb = rbpb = rbpd =
rbps = 50 ohm and gbmin = 1e-12 (read in `models_fet.spice`); with ad = as = pd = ps = 0,
the subcircuits' defaults, the body nodes are loaded by the gate-edge junction
capacitance alone, whose coefficient cjswgs is 5.48e-11 F/m x sw_func_nsd_pw_cj in the
nfet_g5v0d10v5 models against 1.80e-10 to 2.47e-10 in the 1.8 V devices' and 1.47e-10
in the pfet_g5v0d10v5's.  That this makes the body nodes too fast for the time step is
a reading, not shown here.  The project does not change the kit's models; it gives the
cell the drain and source diffusion a layout would have (above), with which both decks
run and the whole sample ran (the main job above).  The diffusion's junction
capacitance makes the cell slower: the first delay of the stalled comb_arc point is
111.50 ps with it, 104.10 ps without it (+7.1%).  The 10 fs vertex grid stays; it
moves no vertex by more than 5 fs.
