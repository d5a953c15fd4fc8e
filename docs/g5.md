# The g5v0d10v5 inverter at its own supply: cell, sample, ranges, bench figures

What was run to build INV_X1_5V0 (the kit's 5 V gate-oxide devices,
sky130_fd_pr__nfet_g5v0d10v5 / pfet_g5v0d10v5) and to choose each number of its
family (`src/elasticdelay/family_5v0.py`), with what the runs printed.

Runs: `python studies/g5_ranges.py <step>` for the steps `vth`, `size`, `edges`,
`std`, `vsweep`, `levels`, `tail`, `verify`, `summary`, with
`ELASTICDELAY_WORK=/tmp/g5work ELASTICDELAY_JOBS=2`, 2026-12-18 05:05-05:31 UTC,
ngspice-45, the kit's tt models (`combined/sky130.lib.spice`), in the working tree with
these files added (HEAD 78947ac, then b22f8ca; `vsweep`, `levels`, `tail` and `verify`
were run again on b22f8ca's tree and printed the same figures).  `vth`, `size`, `edges` and `std` are plain
decks the study writes (several independent circuits per deck, one deck per supply
and temperature); `vsweep`, `tail` and `verify` run the project's own benches
(`decks/comb_arc.spice`, `pin_cap.spice`, `driver.spice`) through
`runner.SessionRunner`, with a `Cell` object for the netlist built in the study (not
registered in `elasticdelay.cells`) and the characterisation's input waveform, the
cell's own edge measured at each point's supply and temperature.  The decks and the
JSON results are under `/tmp/g5work/g5study/`, not committed.  41 plain decks and
about 970 bench points in all.

Errors are given as a fraction of what the unseen-point bound allows at the value
(max(5% of it, 2 ps)), as in `docs/model.md`.

## What was chosen

| number | value | from |
|---|---|---|
| cell | INV_X1_5V0, `cells/inv_x1_5v0.spice`, ports A Y VPWR VGND VPB VNB | |
| length | L = 0.5 um, both devices | the shortest length of the devices' model bins |
| widths | nfet 0.8 um, pfet 1.8 um | `size`: rising = falling delay into four copies at 5.0 V, 25 C |
| nominal supply | 5.0 V | the kit's device table and model headings (below) |
| range | 2.5-5.0 V, -30..120 C | nominal to half of it; the 1.8 V family's temperatures |
| FIT_VDD | 2.5, 2.75, 3.15, 3.55, 4.0, 4.5, 5.0 V | `vsweep`, `levels` |
| FIT_TEMP | -30, -17.5, 7.5, 45, 82.5, 120 C | config.FIT_TEMP |
| SPLINE_V0 | 0.6 V | `vth` (lowest device threshold), `levels` |
| SIM_SLEWS | 9 log-spaced, 0.019-3.2 ns | `edges` |
| SIM_LOADS | 7 log-spaced, 0.0016-0.069 pF | `edges` |
| SLEW_INDEX / LOAD_INDEX | 21 log-spaced over the same ranges, 4 significant digits | |
| PIN_CAP_SLEW / PIN_CAP_LOAD | 0.19 ns / 0.016 pF | `edges` at the default corner |
| DRIVER_RAMP_SLEW / DRIVER_EST_LOAD | 0.061 ns / 0.005 pF | `edges` at the default corner |
| REFERENCE_SLEW_LOAD | (0.14 ns, 0.0045 pF), (1.0, 0.024), (2.8, 0.063) | off the index and nodes; the last in the last interval of each axis |
| DEFAULT_CORNER | 3.3 V, 55 C | inside the range, off both sample lists |
| RING_CORNERS | (2.95 V, 0 C), (4.25 V, 100 C) | mid-interval supplies; nothing run there |
| r_drive_kohm / c_self_pf | 24.0 / 0.0024 | `edges`; checked by `vsweep` and `verify` (no retry) |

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
probe's charge while A crosses 20-80%, over that step.

| pfet W (um) | 5.0 V: rise / fall (ps) | rise/fall | 2.5 V: rise / fall (ps) | rise/fall | Cin at 5.0 V (fF, A rise / fall) |
|---|---|---|---|---|---|
| 1.2 | 119.46 / 81.58 | 1.464 | 218.61 / 127.38 | 1.716 | 3.16 / 2.97 |
| 1.4 | 110.32 / 87.35 | 1.263 | 207.47 / 133.17 | 1.558 | 3.46 / 3.25 |
| 1.6 | 104.14 / 93.67 | 1.112 | 200.15 / 139.41 | 1.436 | 3.77 / 3.53 |
| **1.8** | 99.02 / 100.42 | **0.986** | 195.01 / 145.95 | 1.336 | 4.08 / 3.82 |
| 2 | 94.50 / 107.65 | 0.878 | 191.30 / 152.75 | 1.252 | 4.39 / 4.11 |
| 2.2 | 90.56 / 115.37 | 0.785 | 188.54 / 159.76 | 1.180 | 4.69 / 4.40 |
| 2.4 | 87.61 / 123.35 | 0.710 | 186.37 / 166.94 | 1.116 | 5.00 / 4.69 |
| 2.6 | 85.94 / 131.21 | 0.655 | 184.69 / 174.21 | 1.060 | 5.31 / 4.98 |
| 2.8 | 86.54 / 138.30 | 0.626 | 183.92 / 181.46 | 1.014 | 5.61 / 5.24 |

The pfet's drive falls faster with the supply than the nfet's: no width keeps the two
delays within 25% at both ends (2.0 um: 0.878 and 1.252).  The cell is sized at its
nominal supply, as the 1.8 V cells are at theirs: pfet 1.8 um, 0.986 at 5.0 V, 1.336
at 2.5 V.

## Thresholds and V0

`vth`: constant-current threshold, |Id| = 0.1 uA x W/L at |Vds| = 0.1 V, gate swept
0-2.5 V in 0.5 mV steps, source and bulk at 0 V.

| device | W/L (um) | -30 C | 25 C | 55 C | 120 C |
|---|---|---|---|---|---|
| nfet_g5v0d10v5 | 0.8/0.5 | 0.852 | 0.775 | 0.732 | 0.639 |
| pfet_g5v0d10v5 | 1.8/0.5 | 1.032 | 0.931 | 0.877 | 0.762 |
| nfet_01v8 | 0.65/0.15 | 0.726 | 0.681 | 0.658 | 0.612 |
| pfet_01v8 | 1.0/0.15 | 0.872 | 0.735 | 0.661 | 0.502 |

The 1.8 V family's V0 = 0.5 V sits at the lowest threshold of its devices over the
temperature range by this measurement (pfet_01v8, 120 C, 0.502 V).  For the g5 cell
the same rule gives 0.639 V (nfet, 120 C), rounded down to 0.05 V: V0 = 0.6 V, 1.9 V
below the lowest supply.  On the chosen supplies (below) the spline's worst error with
V0 = 0, 0.3, 0.6, 0.9, 1.2 V was 0.199, 0.202, 0.205, 0.211, 0.218 of the bound; V0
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
| 2.5 | -30 | 3.61 / 3.32 | 0.0726 / 0.0500 | 0.2238 / 0.1793 | 0.8332 / 0.6733 | 0.0345 / 0.0310 | 1.1525 / 0.9063 |
| 2.5 | 25 | 3.73 / 3.41 | 0.0817 / 0.0597 | 0.2491 / 0.2057 | 0.9252 / 0.7700 | 0.0390 / 0.0353 | 1.2575 / 1.0169 |
| 2.5 | 120 | 3.91 / 3.57 | 0.0957 / 0.0804 | 0.2858 / 0.2586 | 1.0564 / 0.9673 | 0.0464 / 0.0433 | 1.3956 / 1.2446 |
| 3 | -30 | 3.82 / 3.53 | 0.0596 / 0.0458 | 0.1816 / 0.1578 | 0.6771 / 0.5978 | 0.0283 / 0.0260 | 0.9016 / 0.7733 |
| 3 | 25 | 3.93 / 3.60 | 0.0678 / 0.0540 | 0.2050 / 0.1797 | 0.7621 / 0.6778 | 0.0323 / 0.0296 | 1.0007 / 0.8648 |
| 3 | 120 | 4.05 / 3.72 | 0.0810 / 0.0705 | 0.2402 / 0.2249 | 0.8884 / 0.8462 | 0.0392 / 0.0366 | 1.1415 / 1.0603 |
| 3.5 | -30 | 3.97 / 3.68 | 0.0524 / 0.0432 | 0.1584 / 0.1454 | 0.5906 / 0.5529 | 0.0249 / 0.0232 | 0.7640 / 0.6959 |
| 3.5 | 25 | 4.06 / 3.73 | 0.0598 / 0.0500 | 0.1794 / 0.1642 | 0.6671 / 0.6221 | 0.0285 / 0.0263 | 0.8537 / 0.7751 |
| 3.5 | 120 | 4.15 / 3.82 | 0.0718 / 0.0639 | 0.2116 / 0.2038 | 0.7824 / 0.7701 | 0.0347 / 0.0325 | 0.9856 / 0.9483 |
| 4 | -30 | 4.09 / 3.80 | 0.0479 / 0.0412 | 0.1438 / 0.1370 | 0.5360 / 0.5228 | 0.0229 / 0.0214 | 0.6778 / 0.6452 |
| 4 | 25 | 4.16 / 3.83 | 0.0546 / 0.0470 | 0.1626 / 0.1536 | 0.6045 / 0.5842 | 0.0261 / 0.0242 | 0.7588 / 0.7162 |
| 4 | 120 | 4.22 / 3.89 | 0.0653 / 0.0591 | 0.1915 / 0.1891 | 0.7080 / 0.7168 | 0.0316 / 0.0297 | 0.8799 / 0.8734 |
| 4.5 | -30 | 4.18 / 3.88 | 0.0449 / 0.0395 | 0.1336 / 0.1308 | 0.4979 / 0.5003 | 0.0216 / 0.0203 | 0.6189 / 0.6094 |
| 4.5 | 25 | 4.23 / 3.90 | 0.0509 / 0.0447 | 0.1506 / 0.1457 | 0.5594 / 0.5556 | 0.0244 / 0.0228 | 0.6927 / 0.6746 |
| 4.5 | 120 | 4.26 / 3.94 | 0.0605 / 0.0556 | 0.1765 / 0.1781 | 0.6521 / 0.6767 | 0.0294 / 0.0277 | 0.8035 / 0.8198 |
| 5 | -30 | 4.25 / 3.95 | 0.0427 / 0.0382 | 0.1260 / 0.1258 | 0.4690 / 0.4818 | 0.0207 / 0.0195 | 0.5764 / 0.5827 |
| 5 | 25 | 4.27 / 3.96 | 0.0481 / 0.0429 | 0.1413 / 0.1395 | 0.5246 / 0.5328 | 0.0233 / 0.0218 | 0.6441 / 0.6437 |
| 5 | 120 | 4.29 / 3.99 | 0.0568 / 0.0529 | 0.1647 / 0.1695 | 0.6082 / 0.6452 | 0.0279 / 0.0264 | 0.7454 / 0.7797 |
| 3.3 | 55 | 4.05 / 3.72 | 0.0666 / 0.0559 | 0.1994 / 0.1818 | 0.7402 / 0.6870 | 0.0319 / 0.0294 | 0.9504 / 0.8586 |

The rules (`proposals` in the study; `summary` prints its figures):

- loads from half the smallest input capacitance, rounded down to two digits
  (3.316 fF / 2 -> **0.0016 pF**), to 16 times the largest, rounded up (16 x 4.293 fF
  -> **0.069 pF**);
- slews from the fastest edge the cell makes, into 0.0016 pF (0.0195 ns, falling,
  5.0 V, -30 C), rounded down (**0.019 ns**), to three times its slowest edge into 16
  copies (1.056 ns, rising, 2.5 V, 120 C), rounded up (**3.2 ns**).  (The capacitor
  0.0016 pF was added to the sweep after its first run had measured the input
  capacitance.)
- 9 slews and 7 loads log-spaced over those ranges (6 significant digits), and a
  21-point written index of each (4 significant digits): the 1.8 V family's counts.
- pin-capacitance bench: four copies' worth of load at the default corner (4 x
  3.886 fF -> **0.016 pF**) and the cell's own edge into four copies there (mean of
  0.1994 and 0.1818 ns -> **0.19 ns**);
- driver bench: the ramp's slew is the cell's own edge into one copy at the default
  corner (mean of 0.0666 and 0.0559 ns -> **0.061 ns**), so the chain's first stage
  sees an edge of its family; the estimate load is the capacitor that gives the same
  output transition as one copy there (0.00525 pF by log-log interpolation over the
  capacitors, -> **0.005 pF**);
- c_self: intercept / slope of the rising (slower) output transition over 0.0016,
  0.002 and 0.005 pF at 5.0 V, 25 C (**2.4 fF**); r_drive: `decks.estimate_edge_ns`
  places the first time step at estimate / 200 and the window at 12 x estimate; the
  characterisation wants every faster edge >= estimate / 10 and every slower edge
  <= 3 x estimate; over every capacitor and one-copy point of the sweep that allows
  8.0-73 kohm, and **24 kohm** is the geometric middle, rounded.  `estimate_edge_ns`
  keeps its 1.8 V constants (a 0.55 V threshold, 1.8 V reference); the figures are
  fitted through it as it stands.

For comparison, `std` measured INV_X1 (std) the same way.  Its family's slew range
0.01-1.5 ns spans its own edges at 1.8 V: into 0.0005 pF 0.0076-0.0113 ns, into
0.1725 pF 0.67-1.49 ns (at 0.9 V, -30 C into 0.1725 pF its rising edge is 44.0 ns).
Its input capacitance loading one copy is 1.32-2.15 fF; 0.0005 pF is a third of the
smallest.

## Supplies: where the delay bends

`vsweep`: the project's comb_arc bench at every 0.05 V over 2.5-5.0 V (51 supplies) at
-30 and 120 C, at six (slew, load) nodes of the chosen grid: its four corners, its
middle (0.2466 ns, 0.0105 pF) and a slow input into the smallest load (0.8883 ns,
0.0016 pF); 612 arc points and 102 driver points, no retry.

`levels`, first table: the second difference of each table over the 0.05 V steps,
over max(|value|, 0.04 ns), summed over the four tables, mean per 0.25 V band (x 1000):

| T | slew | load | 2.50-2.75 | 2.75-3.00 | 3.00-3.25 | 3.25-3.50 | 3.50-3.75 | 3.75-4.00 | 4.00-4.25 | 4.25-4.50 | 4.50-4.75 | 4.75-5.00 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| -30 | 0.019 | 0.0016 | 12.830 | 3.284 | 2.223 | 1.743 | 1.118 | 0.800 | 0.622 | 0.484 | 0.464 | 0.267 |
| -30 | 0.019 | 0.069 | 6.338 | 4.519 | 3.225 | 2.376 | 1.810 | 1.402 | 1.105 | 0.892 | 0.716 | 0.586 |
| -30 | 0.2466 | 0.0105 | 4.863 | 3.715 | 2.746 | 2.113 | 1.810 | 1.538 | 1.230 | 0.979 | 0.775 | 0.625 |
| -30 | 0.8883 | 0.0016 | 15.503 | 8.627 | 5.188 | 3.392 | 2.226 | 1.560 | 1.162 | 0.964 | 0.684 | 0.610 |
| -30 | 3.2 | 0.0016 | 30.984 | 17.053 | 8.691 | 5.184 | 3.516 | 2.581 | 1.819 | 1.180 | 0.909 | 1.070 |
| -30 | 3.2 | 0.069 | 4.831 | 4.451 | 4.000 | 3.056 | 2.181 | 1.559 | 1.082 | 0.787 | 0.601 | 0.496 |
| 120 | 0.019 | 0.0016 | 3.793 | 2.808 | 2.185 | 1.711 | 1.372 | 0.901 | 0.696 | 0.541 | 0.423 | 0.307 |
| 120 | 0.019 | 0.069 | 4.697 | 3.516 | 2.629 | 2.024 | 1.581 | 1.270 | 1.030 | 0.845 | 0.701 | 0.584 |
| 120 | 0.2466 | 0.0105 | 3.740 | 2.982 | 2.330 | 1.871 | 1.535 | 1.266 | 0.933 | 0.792 | 0.639 | 0.521 |
| 120 | 0.8883 | 0.0016 | 4.623 | 2.953 | 2.037 | 1.543 | 1.203 | 0.924 | 0.764 | 0.620 | 0.600 | 0.510 |
| 120 | 3.2 | 0.0016 | 5.907 | 4.658 | 3.778 | 3.082 | 2.492 | 1.872 | 1.407 | 1.108 | 0.966 | 0.814 |
| 120 | 3.2 | 0.069 | 4.410 | 3.547 | 2.609 | 1.917 | 1.407 | 1.032 | 0.806 | 0.642 | 0.523 | 0.421 |

The delay bends most at low supply in every series, most of all at -30 C for slow
inputs into small loads (where cell_fall crosses zero, near 2.55 V at 3.2 ns,
0.0016 pF), and less at each step up but for the last band of that series.

`levels`, second table: nine seven-level sets (uniform; bunched towards low supply as
2.5 + 2.5 x^p, p = 1.25, 1.5, 1.75, 2; towards both ends (cosine); equally spaced in
u for V0 = 0.5, 1, 1.5 V), rounded to 0.05 V and kept off 3.3 V, each with V0 = 0,
0.3, 0.6, 0.9, 1.2 V; the cubic spline in u through the levels (`fit.axes`, as the
model ships) against ngspice at the 44 dense supplies off the levels, every table and
series.  With V0 = 0.6 V:

| set | levels (V) | worst | worst off the (-30 C, 0.019 ns, 0.0016 pF) series | 95th percentile |
|---|---|---|---|---|
| uniform | 2.50 2.90 3.35 3.75 4.15 4.60 5.00 | 0.177 | 0.097 | 0.010 |
| **low-bunched p=1.25** | **2.50 2.75 3.15 3.55 4.00 4.50 5.00** | **0.205** | **0.039** | **0.008** |
| low-bunched p=2 | 2.50 2.55 2.80 3.10 3.60 4.25 5.00 | 0.210 | 0.064 | 0.022 |
| equal in u, V0=0.5 | 2.50 2.70 2.95 3.25 3.70 4.20 5.00 | 0.236 | 0.059 | 0.019 |
| both ends (cosine) | 2.50 2.65 3.10 3.75 4.40 4.85 5.00 | 0.262 | 0.032 | 0.009 |
| low-bunched p=1.5 | 2.50 2.65 3.00 3.40 3.85 4.40 5.00 | 0.265 | 0.030 | 0.011 |
| low-bunched p=1.75 | 2.50 2.60 2.85 3.25 3.75 4.30 5.00 | 0.268 | 0.046 | 0.015 |
| equal in u, V0=1 | 2.50 2.65 2.90 3.20 3.55 4.15 5.00 | 0.272 | 0.081 | 0.026 |
| equal in u, V0=1.5 | 2.50 2.65 2.80 3.05 3.40 3.95 5.00 | 0.284 | 0.144 | 0.047 |

Every set's worst lies in one series, the rise transition at -30 C, 0.019 ns, 0.0016 pF,
at 2.60-2.65 V, where the measured value steps: 0.02964, 0.02957, 0.02888 ns at 2.60,
2.65, 2.70 V.  `tail` shows why: the input shape of the benches (the driver bench's
falling edge at -30 C) reaches its 98% level at 2.59 slew times at 2.5 and 2.6 V and at
3.36 at 2.7 V (3.35 at 2.65 V); from there up it moves smoothly (down to 2.93 at
5.0 V), and at 120 C from 3.34 down to 3.01.  At 2.65 V, -30 C the falling edge crosses
2% of the supply three times (a bump in its tail; once at 2.60 V), and the driver
reading takes the last crossing.  With the 2.60 V
shape given at 2.65 V the arc's rise transition there is 0.02894 ns, on the trend.

The chosen set is the one bunched towards low supply with the lowest worst error; its
95th percentile is the lowest of all sets.  Uniform levels have a lower worst (0.177),
in that one series, and more than twice the error off it.  Every set is well within
the bound on this axis.

## The default and ring corners

Default corner 3.3 V, 55 C: between the levels 3.15 and 3.55 V and 45 and 82.5 C.
Ring corners (2.95 V, 0 C) and (4.25 V, 100 C): in the middle of the supply intervals
2.75-3.15 and 4.0-4.5 V, where the spline is farthest from its levels, at temperatures
inside the intervals of FIT_TEMP; one low and cold, one high and hot.  They were
chosen after the sample and nothing has been run at them.

## The chosen family through the project's benches

`verify`: the driver bench at the 42 sample corners and the default corner, the
pin-capacitance bench at (0.19 ns, 0.016 pF) at the 42 sample corners, and the arc at
the four corners of the simulated grid at the 42 sample corners (168 points):

- retries: driver 0, pin_cap 0, comb_arc 0;
- measured edge / estimate_edge_ns: arcs, faster edge 0.255-1.278, slower
  0.283-1.287; driver bench, faster 0.283-0.788, slower 0.319-0.833 (the
  characterisation's checks need faster >= 0.1 and slower <= 3);
- driver slews 0.0332-0.0774 ns;
- pin capacitance 3.434-4.377 fF;
- cell_rise 0.0215-1.9193 ns, cell_fall -0.0479-1.5408 ns, rise_transition
  0.0177-1.5937 ns, fall_transition 0.0166-1.4998 ns; the slowest edge into the
  largest load with the slowest input, 1.594 ns at 2.5 V, 120 C: the largest slew
  (3.2 ns) is twice it.

## Not done here

The characterisation of this cell over its sample, its Liberty (operating_conditions
and voltage_map at its own supply), the unseen points, the independent-reference check
and the 5-stage g5v0d10v5 ring against ngspice need the product's own rooms
(config, cells, characterise, the reference's driver) to know the family; nothing of
that was run.

## The characterisation stalls (2026-12-18)

The main job's first run of INV_X1_5V0 over the sample above (`elasticdelay run` with
the g5v0d10v5 flavour in its sample, `ELASTICDELAY_JOBS=8`, working tree at commit
e428612) did not finish: two ngspice sessions of its comb_arc bench ran for over ten
minutes.  Run alone (its deck taken out of the session), one point of them (3.15 V, 7.5 C, input slew 0.47 ns, 5.6 fF)
stalled at t = 2.6664 ns, the vertex where the input starts to fall from the supply:
ngspice printed its time creeping by about 1e-14 s a step, with no error.  Solver
options tried on that point, each given 40-45 s: method=trap, maxord=2, abstol 1e-12,
vntol 1e-6, reltol 1e-3, trtol/chgtol, minbreak 1e-13 and 1e-15, rshunt 1e12, xmu 0.49,
itl4 40, no tmax, the temperature moved by 0.5 C: all stalled.  The same deck with its
input vertices rounded to 1 ps, 0.1 ps or 10 fs ran in about a second; rounded to 1 fs
it stalled.  With the vertices on a 10 fs grid (config.Family.pwl_time_grid), the run
went on until the driver bench stalled the same way at 2.5 V, 120 C (t = 3.0397 ns,
again where the input starts to fall from the supply); gmin 1e-10, looser tolerances,
trap and a 1e-18 F input capacitor did not help there either.  The project stops no
run by a time-out, so the flavour is left out of the main job's flavours
(config.LIBRARY_FLAVOURS) and stands on UNMET.md; its cell, numbers and tests stay.
