# The shipped model: form, sample, grid, time step, input waveform, pin capacitance

What was measured to choose each part of the shipped model of INV X1 (std flavour),
with the command that measured it.  The tables below were printed by the study
scripts in `studies/` (the run is named with each table); the experiments in the last
two sections were single decks run from scratch files during an earlier session,
described well enough to run again but not kept.

Errors are given as a fraction of what the specification's unseen-point bound allows
at the value (max(5% of it, 2 ps)): a figure above 1 is a miss.

## What ships

| part | shipped | before |
|---|---|---|
| (V, T) sample | std, lvt: 7 supplies (0.90, 0.95, 1.05, 1.175, 1.40, 1.60, 1.80 V) x the paper's 7 temperatures (-30, -5, 20, 45, 70, 95, 120 C): 49 corners; hvt: the same supplies and 0.925 and 1.0 V x the paper's temperatures and -17.5 C (its pull-up near threshold: "Seven temperatures, and the hvt supplies" below): 72 corners | 15 x 9: 135 corners |
| simulated slew/load nodes per corner | 9 input slews (0.01-1.5 ns) x 7 loads (0.0005-0.1725 pF), log-spaced: 63 | 13 x 13: 169 |
| form at a corner | at each node a cubic spline in (u, T), u = -1 / (Vdd - 0.5 V), through the sample (through the logarithm of each transition table, through the values of each delay table: "Seven temperatures, and the hvt supplies"); then a cubic spline in (ln slew, ln load) through the nodes to the written index (`fit/vt_spline.py`, `fit/axes.py`) | at each node a quadratic in (Vdd, T) on 3 x 3-level patches |
| written table | 21 x 21, log-spaced over the same ranges, looked up bilinearly | 13 x 13 (the nodes) |
| ngspice points per arc | **3,185** for std and lvt (49 x 63 arc points, 49 pin-capacitance points, 49 driver-waveform points shared by every arc at the same corner); **4,680** for hvt (72 corners) | 22,815 arc points (plus 135 + 135) |
| worst error / allowed on the held-out values | measured for the six-temperature sample that shipped until 2026-12-19 (7 supplies x -30, -17.5, 7.5, 45, 82.5, 120 C, 2,730 points per arc): HV 0.478, HG 0.485, HC 0.393; for 7 supplies (0.90, 0.95, 1.05, 1.20, 1.40, 1.60, 1.80 V) x the paper's 7 temperatures with 9 x 9 nodes (4,067 points per arc; "Whole candidates", "The confirmation set"): 0.534 / 0.208 / 0.355; std INV X1 on the shipped sample and form (1.175 V, 9 x 7 nodes, the paper's temperatures, the 41-level driver edge, the logarithm of the transitions): 0.550 / 0.489 / 0.385 ("The local quadratic on the held-out sets") | HV 0.448, HG 0.539 (13 x 13 look-up; no HC then) |

Points per arc: 3,185 (hvt 4,680), 7.2 (4.9) times fewer than before.  std and lvt are
under the earlier issue's target of one fifth (4,563); hvt is 117 points (2.6%) over it:
its lowest supplies need two more supplies and one more temperature, and no sample of
seven supplies held that region (next to last section).  Until 2026-12-19 the sample had six temperatures
(-30, -17.5, 7.5, 45, 82.5, 120 C, closer together where it is cold), the cheapest
candidate of the study below; it now has the paper's seven, as the specification asks
("over the paper's temperatures"), at 17% more points.  The specification's own form,
one quadratic in (Vdd, T) per grid point fitted on a sparse (V, T) sample, stays built
(`elasticdelay characterise --form quadratic`; the main job fits it on the shipped
sample and reports its unseen-point worst beside the shipped form's, not as a gate).
On the held-out values HV it misses the bound by 14.6 to 15.3 times on every sample of
the study, seven-supply samples included; the best seven-supply form is the spline
that ships.  UNMET.md names the difference.

## Cost per arc: the sparse sample

`studies/sparse_model.py` (its docstring defines the sets).  Held-out values, none a
sample level of a candidate judged on them:

- **HV**: the dense (V, T) grid, supplies every 0.025 V over 0.9-1.8 V and
  temperatures every 12.5 C over -30..120 C plus -23.75, -11.25, 1.25 and 13.75 C
  (629 corners), at six (slew, load) nodes where delay bends most (those of the
  previous study: slow inputs into small loads, where the delay crosses zero, and the
  corners of the grid);
- **HG**: a 25 x 25 log-spaced (slew, load) grid, 0.01-1.5 ns x 0.0005-0.18 pF, at
  (0.9 V, -30 C), (1.8 V, 25 C) and (1.2 V, 120 C), loads above 0.1725 pF left out
  (the written table is not extrapolated);
- **HC**: six further (slew, load) points drawn with numpy's default_rng(5) away from
  the old 13 x 13 index, at every corner of HV.

Every value goes through what the product does: the table at the held-out corner
(V, T model at each simulated node, then the slew/load spline to the written index)
and the written table's bilinear look-up at the held-out (slew, load).  Runs:
`ELASTICDELAY_WORK=<work> ELASTICDELAY_JOBS=6 python studies/sparse_model.py
run` (then `vt`, `sl`, `levels`, `combined`, `confirm`), 2026-12-17 23:03-23:53 UTC,
on commit 7831591 with this issue's changes in the working tree; `vt`, `combined` and
`confirm` were run again from the cache with the script of commit 4b91453
(2026-12-18 00:06-00:12 UTC) and printed the same tables, and `sl` was run again there
with its written-table column.  The input waveform is the characterisation's (the
INV X1 edge measured at each point's own supply and temperature).  About 80,000
ngspice points in all, in the run cache, not committed.

### The (V, T) side alone

`python studies/sparse_model.py vt`: each sample's values at the six HV nodes, the
form's prediction at every other HV corner.  "(B)", "(D)", "(E)" are level sets placed
after the first rows showed where the delay bends (low supply; and 1.6-1.8 V, where
slow inputs into small loads bend the fall delay), and kept off the supplies of the
default and ring corners.

| (V, T) sample | (V, T) corners | form | worst error / allowed | 95th percentile |
|---|---|---|---|---|
| 7 V uniform x 7 T (paper's) | 49 | one quadratic in (Vdd, T) (the specification's form) | 15.3 | 3.36 |
| 7 V uniform x 7 T (paper's) | 49 | 3 x 3-level patches of quadratics in (Vdd, T) | 5.57 | 1.33 |
| 7 V uniform x 7 T (paper's) | 49 | cubic spline in (Vdd, T) | 3.39 | 0.57 |
| 7 V uniform x 7 T (paper's) | 49 | quadratic spline in (u, T) | 1.96 | 0.273 |
| 7 V uniform x 7 T (paper's) | 49 | cubic spline in (u, T) | 0.898 | 0.187 |
| 7 V low-bunched x 7 T (paper's) | 49 | one quadratic in (Vdd, T) (the specification's form) | 14.7 | 3.88 |
| 7 V low-bunched x 7 T (paper's) | 49 | 3 x 3-level patches of quadratics in (Vdd, T) | 2.87 | 0.802 |
| 7 V low-bunched x 7 T (paper's) | 49 | cubic spline in (Vdd, T) | 0.83 | 0.241 |
| 7 V low-bunched x 7 T (paper's) | 49 | quadratic spline in (u, T) | 0.908 | 0.186 |
| 7 V low-bunched x 7 T (paper's) | 49 | cubic spline in (u, T) | 0.552 | 0.169 |
| 7 V low-bunched x 7 T cold-bunched | 49 | one quadratic in (Vdd, T) (the specification's form) | 14.6 | 3.94 |
| 7 V low-bunched x 7 T cold-bunched | 49 | 3 x 3-level patches of quadratics in (Vdd, T) | 3.65 | 0.775 |
| 7 V low-bunched x 7 T cold-bunched | 49 | cubic spline in (Vdd, T) | 0.83 | 0.239 |
| 7 V low-bunched x 7 T cold-bunched | 49 | quadratic spline in (u, T) | 0.908 | 0.178 |
| 7 V low-bunched x 7 T cold-bunched | 49 | cubic spline in (u, T) | 0.552 | 0.167 |
| 7 V low-bunched x 6 T | 42 | one quadratic in (Vdd, T) (the specification's form) | 14.6 | 3.95 |
| 7 V low-bunched x 6 T | 42 | 3 x 3-level patches of quadratics in (Vdd, T) | 3.65 | 0.837 |
| 7 V low-bunched x 6 T | 42 | cubic spline in (Vdd, T) | 0.83 | 0.237 |
| 7 V low-bunched x 6 T | 42 | quadratic spline in (u, T) | 0.908 | 0.178 |
| 7 V low-bunched x 6 T | 42 | cubic spline in (u, T) | 0.552 | 0.166 |
| 7 V low-bunched x 5 T | 35 | one quadratic in (Vdd, T) (the specification's form) | 14.6 | 3.95 |
| 7 V low-bunched x 5 T | 35 | 3 x 3-level patches of quadratics in (Vdd, T) | 2.79 | 0.945 |
| 7 V low-bunched x 5 T | 35 | cubic spline in (Vdd, T) | 0.83 | 0.252 |
| 7 V low-bunched x 5 T | 35 | quadratic spline in (u, T) | 0.908 | 0.2 |
| 7 V low-bunched x 5 T | 35 | cubic spline in (u, T) | 0.565 | 0.182 |
| 8 V x 6 T | 48 | one quadratic in (Vdd, T) (the specification's form) | 14.7 | 3.69 |
| 8 V x 6 T | 48 | 3 x 3-level patches of quadratics in (Vdd, T) | 3.65 | 0.666 |
| 8 V x 6 T | 48 | cubic spline in (Vdd, T) | 0.828 | 0.152 |
| 8 V x 6 T | 48 | quadratic spline in (u, T) | 0.548 | 0.0992 |
| 8 V x 6 T | 48 | cubic spline in (u, T) | 0.569 | 0.0943 |
| 8 V x 5 T | 40 | one quadratic in (Vdd, T) (the specification's form) | 14.8 | 3.68 |
| 8 V x 5 T | 40 | 3 x 3-level patches of quadratics in (Vdd, T) | 2.79 | 0.764 |
| 8 V x 5 T | 40 | cubic spline in (Vdd, T) | 0.828 | 0.173 |
| 8 V x 5 T | 40 | quadratic spline in (u, T) | 0.857 | 0.132 |
| 8 V x 5 T | 40 | cubic spline in (u, T) | 0.576 | 0.118 |
| 9 V x 6 T | 54 | one quadratic in (Vdd, T) (the specification's form) | 14.2 | 4.37 |
| 9 V x 6 T | 54 | 3 x 3-level patches of quadratics in (Vdd, T) | 2.24 | 0.596 |
| 9 V x 6 T | 54 | cubic spline in (Vdd, T) | 0.668 | 0.189 |
| 9 V x 6 T | 54 | quadratic spline in (u, T) | 0.907 | 0.153 |
| 9 V x 6 T | 54 | cubic spline in (u, T) | 0.579 | 0.143 |
| 7 V (B) x 6 T | 42 | one quadratic in (Vdd, T) (the specification's form) | 14.5 | 4.01 |
| 7 V (B) x 6 T | 42 | 3 x 3-level patches of quadratics in (Vdd, T) | 3.68 | 0.861 |
| 7 V (B) x 6 T | 42 | cubic spline in (Vdd, T) | 0.924 | 0.258 |
| 7 V (B) x 6 T | 42 | quadratic spline in (u, T) | 0.906 | 0.187 |
| 7 V (B) x 6 T | 42 | cubic spline in (u, T) | 0.55 | 0.175 |
| 7 V (B) x 5 T | 35 | one quadratic in (Vdd, T) (the specification's form) | 14.6 | 4 |
| 7 V (B) x 5 T | 35 | 3 x 3-level patches of quadratics in (Vdd, T) | 3.33 | 0.98 |
| 7 V (B) x 5 T | 35 | cubic spline in (Vdd, T) | 0.924 | 0.269 |
| 7 V (B) x 5 T | 35 | quadratic spline in (u, T) | 0.906 | 0.21 |
| 7 V (B) x 5 T | 35 | cubic spline in (u, T) | 0.565 | 0.189 |
| 8 V (D) x 6 T | 48 | one quadratic in (Vdd, T) (the specification's form) | 14.6 | 3.88 |
| 8 V (D) x 6 T | 48 | 3 x 3-level patches of quadratics in (Vdd, T) | 2.32 | 0.586 |
| 8 V (D) x 6 T | 48 | cubic spline in (Vdd, T) | 0.72 | 0.145 |
| 8 V (D) x 6 T | 48 | quadratic spline in (u, T) | 0.459 | 0.118 |
| 8 V (D) x 6 T | 48 | cubic spline in (u, T) | 0.453 | 0.111 |
| 8 V (D) x 5 T | 40 | one quadratic in (Vdd, T) (the specification's form) | 14.6 | 3.86 |
| 8 V (D) x 5 T | 40 | 3 x 3-level patches of quadratics in (Vdd, T) | 2.44 | 0.685 |
| 8 V (D) x 5 T | 40 | cubic spline in (Vdd, T) | 0.67 | 0.16 |
| 8 V (D) x 5 T | 40 | quadratic spline in (u, T) | 0.857 | 0.148 |
| 8 V (D) x 5 T | 40 | cubic spline in (u, T) | 0.565 | 0.131 |
| 9 V (E) x 6 T | 54 | one quadratic in (Vdd, T) (the specification's form) | 14.7 | 3.69 |
| 9 V (E) x 6 T | 54 | 3 x 3-level patches of quadratics in (Vdd, T) | 2.21 | 0.462 |
| 9 V (E) x 6 T | 54 | cubic spline in (Vdd, T) | 0.52 | 0.103 |
| 9 V (E) x 6 T | 54 | quadratic spline in (u, T) | 0.379 | 0.0781 |
| 9 V (E) x 6 T | 54 | cubic spline in (u, T) | 0.383 | 0.0739 |
| 15 V x 9 T (shipped before) | 135 | one quadratic in (Vdd, T) (the specification's form) | 14.5 | 3.64 |
| 15 V x 9 T (shipped before) | 135 | 3 x 3-level patches of quadratics in (Vdd, T) | 0.448 | 0.118 |
| 15 V x 9 T (shipped before) | 135 | cubic spline in (Vdd, T) | 0.125 | 0.0219 |
| 15 V x 9 T (shipped before) | 135 | quadratic spline in (u, T) | 0.107 | 0.0213 |
| 15 V x 9 T (shipped before) | 135 | cubic spline in (u, T) | 0.141 | 0.0194 |

Findings: one quadratic in (Vdd, T), the specification's form, misses by 14.5-15.3
times on every sample, the 135-corner one included; patches of quadratics need the
dense sample; a cubic spline in u = -1 / (Vdd - 0.5 V) bends the way the delay does
near the threshold and meets the bound with seven supplies.  A spline in Vdd needs
more supplies than one in u.  Temperature resolution matters little above five
levels (the worst values sit at 1.6-1.8 V and at 0.9 V).  A separate look
(`python studies/sparse_model.py levels`) at supplies spaced evenly in u gave worst
2.1-4.8: such levels leave 1.5-1.8 V too sparse.

### The slew/load side alone

`python studies/sparse_model.py sl` (run again at 2026-12-18 00:05 UTC, commit
4b91453, with the written-table column): the nodes simulated at each HG corner, the
written table made from them, bilinear look-up at the HG values.  (The 13 x 13 nodes
into a 13 x 13 table are the look-up error of the table itself.)

| simulated slew/load nodes | points per (V, T) corner | surface | written table | worst error / allowed | 95th percentile |
|---|---|---|---|---|---|
| 13 x 13 (every node) | 169 | cubic spline in (ln slew, ln load) | 13 x 13 | 0.537 | 0.158 |
| 13 x 13 (every node) | 169 | cubic spline in (slew, load) | 13 x 13 | 0.537 | 0.158 |
| 9 x 9 | 81 | cubic spline in (ln slew, ln load) | 13 x 13 | 0.578 | 0.161 |
| 9 x 9 | 81 | cubic spline in (slew, load) | 13 x 13 | 0.709 | 0.165 |
| 7 x 7 (every second node) | 49 | cubic spline in (ln slew, ln load) | 13 x 13 | 0.834 | 0.245 |
| 7 x 7 (every second node) | 49 | cubic spline in (slew, load) | 13 x 13 | 1.97 | 0.28 |
| 7 x 9 | 63 | cubic spline in (ln slew, ln load) | 13 x 13 | 0.684 | 0.171 |
| 7 x 9 | 63 | cubic spline in (slew, load) | 13 x 13 | 1.52 | 0.23 |
| 9 x 7 | 63 | cubic spline in (ln slew, ln load) | 13 x 13 | 0.596 | 0.241 |
| 9 x 7 | 63 | cubic spline in (slew, load) | 13 x 13 | 0.995 | 0.2 |
| 5 x 5 (every third node) | 25 | cubic spline in (ln slew, ln load) | 13 x 13 | 2.95 | 1.36 |
| 5 x 5 (every third node) | 25 | cubic spline in (slew, load) | 13 x 13 | 24.2 | 2.23 |
| 13 x 13 (every node) | 169 | cubic spline in (ln slew, ln load) | 21 x 21 | 0.14 | 0.0635 |
| 13 x 13 (every node) | 169 | cubic spline in (slew, load) | 21 x 21 | 0.177 | 0.0626 |
| 9 x 9 | 81 | cubic spline in (ln slew, ln load) | 21 x 21 | 0.208 | 0.079 |
| 9 x 9 | 81 | cubic spline in (slew, load) | 21 x 21 | 0.631 | 0.0856 |
| 7 x 7 (every second node) | 49 | cubic spline in (ln slew, ln load) | 21 x 21 | 0.832 | 0.242 |
| 7 x 7 (every second node) | 49 | cubic spline in (slew, load) | 21 x 21 | 2.31 | 0.287 |
| 7 x 9 | 63 | cubic spline in (ln slew, ln load) | 21 x 21 | 0.573 | 0.0967 |
| 7 x 9 | 63 | cubic spline in (slew, load) | 21 x 21 | 2.31 | 0.21 |
| 9 x 7 | 63 | cubic spline in (ln slew, ln load) | 21 x 21 | 0.485 | 0.241 |
| 9 x 7 | 63 | cubic spline in (slew, load) | 21 x 21 | 1.08 | 0.153 |
| 5 x 5 (every third node) | 25 | cubic spline in (ln slew, ln load) | 21 x 21 | 2.78 | 1.42 |
| 5 x 5 (every third node) | 25 | cubic spline in (slew, load) | 21 x 21 | 23.8 | 2.51 |

The written table's own bilinear look-up costs 0.54 of the bound at 13 x 13 whatever
the nodes; a 21 x 21 written table, its entries from the spline at no simulation
cost, brings that to 0.14, so the written table grew to 21 x 21 (a column of the
whole-candidate table below).  A spline in ln slew and ln load beats one in slew and
load; seven slew nodes miss at small slews (0.9 V, -30 C), where nine slews with seven
loads do not.

### Whole candidates

`python studies/sparse_model.py combined`: each candidate's sample simulated, the
product's form, judged at every HV and HG value not in its sample.

| (V, T) sample | simulated slew/load nodes | written table | ngspice points per arc | worst on HV | 95th on HV | worst on HG | 95th on HG | worst of both |
|---|---|---|---|---|---|---|---|---|
| 7 V low-bunched x 7 T (paper's): [0.9, 0.95, 1.05, 1.2, 1.4, 1.6, 1.8] V, [-30.0, -5.0, 20.0, 45.0, 70.0, 95.0, 120.0] C | 13 x 13 (every node) | 13 x 13 | 8379 | 0.552 | 0.169 | 0.537 | 0.16 | 0.552 |
| 7 V low-bunched x 7 T (paper's): [0.9, 0.95, 1.05, 1.2, 1.4, 1.6, 1.8] V, [-30.0, -5.0, 20.0, 45.0, 70.0, 95.0, 120.0] C | 9 x 9 | 13 x 13 | 4067 | 0.534 | 0.175 | 0.578 | 0.162 | 0.578 |
| 7 V low-bunched x 7 T (paper's): [0.9, 0.95, 1.05, 1.2, 1.4, 1.6, 1.8] V, [-30.0, -5.0, 20.0, 45.0, 70.0, 95.0, 120.0] C | 9 x 9 | 21 x 21 | 4067 | 0.534 | 0.18 | 0.208 | 0.0803 | 0.534 |
| 7 V (B) x 6 T: [0.9, 0.95, 1.05, 1.175, 1.4, 1.6, 1.8] V, [-30.0, -17.5, 7.5, 45.0, 82.5, 120.0] C | 9 x 9 | 21 x 21 | 3486 | 0.478 | 0.186 | 0.252 | 0.099 | 0.478 |
| 7 V (B) x 5 T: [0.9, 0.95, 1.05, 1.175, 1.4, 1.6, 1.8] V, [-30.0, -5.0, 32.5, 70.0, 120.0] C | 9 x 9 | 21 x 21 | 2905 | 0.565 | 0.199 | 0.207 | 0.0845 | 0.565 |
| 8 V (D) x 6 T: [0.9, 0.95, 1.025, 1.125, 1.275, 1.475, 1.625, 1.8] V, [-30.0, -17.5, 7.5, 45.0, 82.5, 120.0] C | 7 x 9 | 21 x 21 | 3120 | 0.453 | 0.146 | 0.573 | 0.122 | 0.573 |
| 8 V (D) x 6 T: [0.9, 0.95, 1.025, 1.125, 1.275, 1.475, 1.625, 1.8] V, [-30.0, -17.5, 7.5, 45.0, 82.5, 120.0] C | 9 x 9 | 13 x 13 | 3984 | 0.453 | 0.122 | 0.6 | 0.174 | 0.6 |
| 8 V (D) x 6 T: [0.9, 0.95, 1.025, 1.125, 1.275, 1.475, 1.625, 1.8] V, [-30.0, -17.5, 7.5, 45.0, 82.5, 120.0] C | 9 x 9 | 21 x 21 | 3984 | 0.453 | 0.129 | 0.252 | 0.103 | 0.453 |
| 8 V (D) x 5 T: [0.9, 0.95, 1.025, 1.125, 1.275, 1.475, 1.625, 1.8] V, [-30.0, -5.0, 32.5, 70.0, 120.0] C | 9 x 9 | 21 x 21 | 3320 | 0.565 | 0.143 | 0.229 | 0.0881 | 0.565 |
| 9 V (E) x 6 T: [0.9, 0.95, 1.025, 1.1, 1.225, 1.375, 1.525, 1.675, 1.8] V, [-30.0, -17.5, 7.5, 45.0, 82.5, 120.0] C | 9 x 9 | 21 x 21 | 4482 | 0.383 | 0.098 | 0.252 | 0.0963 | 0.383 |
| 8 V x 6 T: [0.9, 0.95, 1.05, 1.2, 1.35, 1.5, 1.65, 1.8] V, [-30.0, -17.5, 7.5, 45.0, 82.5, 120.0] C | 9 x 9 | 21 x 21 | 3984 | 0.573 | 0.119 | 0.252 | 0.0956 | 0.573 |
| 7 V (B) x 6 T: [0.9, 0.95, 1.05, 1.175, 1.4, 1.6, 1.8] V, [-30.0, -17.5, 7.5, 45.0, 82.5, 120.0] C | 7 x 9 | 21 x 21 | 2730 | 0.482 | 0.198 | 0.573 | 0.119 | 0.573 |
| 7 V (B) x 6 T: [0.9, 0.95, 1.05, 1.175, 1.4, 1.6, 1.8] V, [-30.0, -17.5, 7.5, 45.0, 82.5, 120.0] C | 9 x 7 | 21 x 21 | 2730 | 0.478 | 0.189 | 0.485 | 0.243 | 0.485 |

### The confirmation set, and how the choice was made

`python studies/sparse_model.py confirm`, on HC:

| (V, T) sample | simulated nodes | written table | worst on HC | 95th on HC |
|---|---|---|---|---|
| 7 V (B) x 5 T | 9 x 9 | 21 x 21 | 0.627 | 0.112 |
| 7 V (B) x 6 T | 9 x 9 | 21 x 21 | 0.324 | 0.095 |
| 7 V low-bunched x 7 T (paper's) | 9 x 9 | 21 x 21 | 0.355 | 0.093 |
| 8 V (D) x 6 T | 9 x 9 | 21 x 21 | 0.316 | 0.0888 |
| 9 V (E) x 6 T | 9 x 9 | 21 x 21 | 0.316 | 0.0841 |
| 7 V (B) x 5 T | 9 x 9 | 13 x 13 | 0.609 | 0.168 |
| 8 V (D) x 6 T | 7 x 9 | 21 x 21 | 0.343 | 0.111 |
| 8 V (D) x 5 T | 9 x 9 | 21 x 21 | 0.627 | 0.109 |
| 7 V (B) x 6 T | 7 x 9 | 21 x 21 | 0.315 | 0.115 |
| 7 V (B) x 6 T | 9 x 7 | 21 x 21 | 0.393 | 0.127 |

The order of events, as it happened:

1. On HV and HG the cheapest candidate within 0.6 was 7 V (B) x 5 T, 9 x 9 nodes,
   21 x 21 written (2,905 points, worst 0.565).  HC was then run on it and four
   others: 0.627, above 0.6.  The issue asks for 0.6 over every held-out value, so HC
   joined HV and HG as a deciding set from then on; it is no longer a set that chose
   nothing.
2. Two cheaper variants of the next candidate were added (7 V (B) x 6 T with 7 x 9 and
   with 9 x 7 nodes) and run on all three sets.  The cheapest candidate within 0.6 on
   all three is **7 V (B) x 6 T, 9 slews x 7 loads, 21 x 21 written: 2,730 points per
   arc, worst 0.478 (HV), 0.485 (HG), 0.393 (HC)**.  It ships.
3. One run of the `confirm` command was made while the study's sets still followed
   `config.SLEW_INDEX` (changed to 21 x 21 by then), so its HC points and its
   "13 x 13" grids were other ones; its output was discarded and the study now keeps
   its own copy of the old index.

The values that chose nothing are the unseen-point gate's: 24 points drawn with a fixed
seed over the whole box, run by the main job (README, reports/main_job.md).

## Before the sparse sample

The studies that chose the form shipped before this issue (15 x 9 (V, T) sample,
3 x 3-level patches of quadratics, 13 x 13 simulated nodes), kept for the record;
`studies/model_form.py` printed them.

### Form and (V, T) sample (before)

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
- The sample then had fifteen supplies, from the kit's nominal 1.8 V to half of it.

### Slew/load grid (before)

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

The 13 x 13 grid (every second point) was shipped then, simulated at every node.

## Time step

Between the edges of a point nothing moves; inside them the output's slope sets the
accuracy of every crossing `.meas` reads.  Since 2026-12-20 each deck's largest step
is the step between edges, est / 5 (`decks.values.STEPS_PER_EST`, est the rough
output-edge estimate, `decks.estimate_edge_ns`), and inside an edge the step is
ngspice's own, held fine by its truncation-error control at `trtol` 0.003
(`config.TRTOL`, set per point; ngspice's default is 7).  The input edge is resolved
by breakpoints (ngspice lands on every vertex of the input waveform: the driver shape's
41 levels and its two rail ends, or a linear ramp's 20 segments).  Each point is
checked afterwards against its measured output edges: each must hold at least 20
time points between its slew thresholds (`config.MIN_POINTS_PER_EDGE`; the deck
prints the counts, `n_first`, `n_second`), else the point runs again with a largest
step of half its faster edge over 20 (`runner.reading`).  The driver bench, whose
41 crossing times are every table's input waveform, keeps the largest step of the
decks before, est / 200 (`DRIVER_STEPS_PER_EST`): with est / 5 there, the lvt driver
at 0.94 V, 13 C moved an lvt AOI21 X1 A1->Y cell_rise at a 1.43 ns input into 1 fF by
0.8% (0.190891 ns against 0.189388-0.189527 ns with the driver measured at est / 200
or est / 1000; the cell's own deck at every step from est / 5 to est / 1000 and trtol
from 0.0001 to 7 gave 0.190891-0.190961 ns on one driver).  Before, every deck ran at
est / 200 throughout (the step tied to the faster output edge, checked at 1/20 of it),
so a point took about tstop / tmax time steps, most of them between edges.

The study: `studies/time_step.py`, 96 points of every cell kind in every flavour
(INV X1, INV X4, NAND2 X1, NOR2 X1, AOI21 X1 and MUX2 X1 in std, lvt and hvt; the
g5v0d10v5 inverter), drawn with numpy's default_rng(20261220) over each family's box
(`unseen.draw_box`: supply and temperature uniform, slew and load log-uniform over the
simulated range), the k-th point on the cell's arc-state k mod n, and the first 16 of
them on the pin-capacitance deck; each through the product's decks and reading,
retries included, with ngspice's `rusage trantime` after each point.  "Fine" is the
same with every step five times finer: the largest step (and the driver bench's) five
times smaller, trtol five times smaller (0.0006), and each output edge holding five
times the points (100), which the reading's retries enforce; the driver waveforms
measured afresh with it.  (Fine with trtol 125 times smaller, 2.4e-5, was tried first:
five lvt points crept to the count limit, and one AOI21 value moved by 0.8% from every
other setting.)  "Before" is the same points on the decks of commit 812e90f.

Run (the working tree later committed as 60407ee; 2026-12-20 08:14-08:35 UTC, the
three runs at once beside a main-job run on CI's sample, 14 to 16 ngspice processes
on this 8-core machine, so the analysis times below are inflated alike and their
ratios are the figures to quote):

```sh
ELASTICDELAY_WORK=<w1> python studies/time_step.py run --mode new  --out new.json  --jobs 3
ELASTICDELAY_WORK=<w2> python studies/time_step.py run --mode fine --out fine.json --jobs 5
ELASTICDELAY_WORK=<w3> PYTHONPATH=<checkout of 812e90f>/src python studies/time_step.py run --mode new --out before.json --jobs 3
python studies/time_step.py table new.json fine.json before.json
```

| cell | flavour | values | worst difference / bound | comb_arc points retried | fewest time points in an output edge (first try) | time steps a point, before / after | analysis ms a point, before / after |
|---|---|---|---|---|---|---|---|
| INV_X1 | std | 416 | 0.039 | 0 | 21.0 | 6,743 / 970 (7.0x) | 146 / 29 (5.0x) |
| INV_X1 | lvt | 416 | 0.028 | 0 | 24.0 | 8,233 / 1,122 (7.3x) | 225 / 40 (5.7x) |
| INV_X1 | hvt | 416 | 0.045 | 4 | 12.0 | 6,484 / 1,170 (5.5x) | 146 / 39 (3.8x) |
| INV_X4 | std | 416 | 0.031 | 0 | 25.0 | 7,664 / 1,211 (6.3x) | 217 / 37 (5.9x) |
| INV_X4 | lvt | 416 | 0.042 | 0 | 29.0 | 10,053 / 1,424 (7.1x) | 280 / 47 (6.0x) |
| INV_X4 | hvt | 416 | 0.031 | 2 | 18.0 | 7,371 / 1,399 (5.3x) | 171 / 54 (3.2x) |
| NAND2_X1 | std | 416 | 0.026 | 0 | 23.0 | 6,745 / 1,026 (6.6x) | 230 / 58 (4.0x) |
| NAND2_X1 | lvt | 416 | 0.031 | 0 | 25.0 | 8,225 / 1,183 (7.0x) | 379 / 71 (5.4x) |
| NAND2_X1 | hvt | 416 | 0.031 | 1 | 14.0 | 6,473 / 1,060 (6.1x) | 220 / 53 (4.1x) |
| NOR2_X1 | std | 416 | 0.023 | 0 | 22.0 | 6,752 / 1,106 (6.1x) | 236 / 72 (3.3x) |
| NOR2_X1 | lvt | 416 | 0.020 | 0 | 25.0 | 8,286 / 1,318 (6.3x) | 401 / 72 (5.5x) |
| NOR2_X1 | hvt | 416 | 0.026 | 5 | 16.0 | 6,538 / 1,304 (5.0x) | 246 / 67 (3.7x) |
| AOI21_X1 | std | 416 | 0.020 | 0 | 23.0 | 6,739 / 1,163 (5.8x) | 328 / 76 (4.3x) |
| AOI21_X1 | lvt | 416 | 0.014 | 0 | 28.0 | 8,215 / 1,374 (6.0x) | 430 / 90 (4.8x) |
| AOI21_X1 | hvt | 416 | 0.023 | 4 | 17.0 | 6,530 / 1,275 (5.1x) | 269 / 79 (3.4x) |
| MUX2_X1 | std | 416 | 0.042 | 4 | 16.0 | 8,792 / 1,701 (5.2x) | 898 / 192 (4.7x) |
| MUX2_X1 | lvt | 416 | 0.037 | 2 | 19.0 | 10,406 / 1,860 (5.6x) | 996 / 223 (4.5x) |
| MUX2_X1 | hvt | 416 | 0.035 | 8 | 14.0 | 8,653 / 1,644 (5.3x) | 886 / 189 (4.7x) |
| INV_X1_5V0 | g5v0d10v5 | 416 | 0.012 | 0 | 46.0 | 8,638 / 1,398 (6.2x) | 288 / 57 (5.1x) |

Worst over every cell kind and flavour: 0.045 of the bound (hvt INV X1 A->Y
rise_transition at 1.3203 V, -22.14 C, slew 0.764 ns, load 0.9 fF: 0.139964 ns against
0.139654 ns), against the issue's limit of 0.1; every value compared is a table value
(cell_rise, cell_fall, rise_transition, fall_transition) or a pin capacitance, 7,904 in
all; no point failed in either run.  30 of the 1,824 comb_arc points ran a second time
(an output edge with fewer than 20 time points: hvt's and the MUX2's fast edges beside
slow inputs).  Time steps a point fell 5.0 to 7.3 times, ngspice's analysis time a
point 3.2 to 6.0 times.

CI repeats this on a handful (`tests/test_time_step.py`, `tests/step_handful.py`: the
first two of these points of each cell kind, std and g5v0d10v5), each value within 0.1
of the bound of the five-times-finer run; a patched copy with every step ten times
coarser (the largest step ten times larger, trtol a thousand times larger) must miss
on its arc when its decks' values are read as they come, and the product's reading
must find it (an output edge with fewer than 20 time points) and bring the values back
within 0.1 of the bound by running finer.

Before 2026-12-20 (the decks at est / 200 everywhere): `python studies/model_form.py
step`, 96 points drawn with numpy's default_rng(7) over the whole (V, T, slew, load)
box, INV X1 std with a linear ramp, against a step five times finer and ramps of 100
segments (2026-12-17 20:58 UTC, commit d8555aa): worst 0.00786 of the bound.  Before
that, a fast input into a slow output (1.09 V, 87 C, slew 0.04 ns, load 0.1 pF) gave
cell_fall 0.9552 ns at 20 steps per output edge against 0.9611 ns with a step five
times finer (0.6%): the step was coarser than the input ramp, which is since written
as vertices.

## Count limit of every deck

Every transient the project runs stops after a count of time points (ngspice's
`stop after N`): N = 5 x the count the point is expected to take, and at least 2,000
(`decks.count_limit`, `config.COUNT_FACTOR`, `config.COUNT_MIN`).  The expected count
(`decks.expected_steps`) is tstop / tmax at the largest step between edges and 12 for
each vertex of the input waveform (`config.STEPS_PER_VERTEX`: each vertex is a
breakpoint, and the output edges follow the input's).  A point that reaches it has
crept (its step collapsed, as the g5v0d10v5 inverter's did before its devices had
diffusion: docs/g5.md) and is a failed point naming cell, flavour, arc, state and
point (`runner.reading.judge_point`); the reference's decks carry the same rule
(with no vertex term).  Each point's block prints the count it took (`npts`).

On the decks of 2026-12-20 ("Time step" above; the same study's "new" run, 2,128
points of every cell kind and flavour, 2,157 transients with the retries) a point
took 0.58 to 1.50 times its expected count (median 0.95), so the limit leaves 3.3
times the largest measured ratio; the most points, 19,566, were a retried point's.
Until then the rule was 5 x tstop / tmax and at least 10,000, measured as follows on
the decks at est / 200.

Run: `ELASTICDELAY_WORK=<work> ELASTICDELAY_JOBS=7 python studies/count_limit.py`,
2026-12-18 12:20-12:41 UTC, from the working tree at commit 7b2f8c2 with the MUX2 and
the count limit added (then at 10 x tstop / tmax: no point came near it).  The product's
runner, decks and retries, at the slowest and fastest corners of each flavour: each 1.8 V
flavour's INV X1 and every MUX2 X1 arc-state at 0.90 V, -30 C and 1.80 V, 120 C, every
slew and load node; the g5v0d10v5 inverter at 2.5 V, -30 C and 5.0 V, 120 C; with their
driver and pin-capacitance points (3,141 points, 316 of them re-run by a retry).

| deck | flavour | points | retried | most time points | largest npts / (tstop / tmax) |
|---|---|---|---|---|---|
| comb_arc | std | 897 | 15 | 76,483 | 1.041 |
| comb_arc | lvt | 897 | 15 | 73,545 | 1.040 |
| comb_arc | hvt | 1,168 | 286 | 82,302 | 1.042 |
| comb_arc | g5v0d10v5 | 126 | 0 | 12,633 | 1.034 |
| pin_cap | std / lvt / hvt / g5v0d10v5 | 14 / 14 / 15 / 2 | 0 / 0 / 1 / 0 | 8,876 / 9,226 / 9,817 / 7,125 | 1.029 / 1.027 / 1.034 / 1.021 |
| driver | std / lvt / hvt / g5v0d10v5 | 2 each | 0 | 5,239 / 5,239 / 5,239 / 5,776 | 1.035 / 1.032 / 1.038 / 1.038 |

The largest ratio, 1.042, was hvt INV X1 at 0.9 V, -30 C (slew 0.01 ns, load 0.1725 pF);
the most points, 82,302, hvt MUX2 X1 S->Y [A0=1 A1=0] at 1.8 V, 120 C (slew 1.5 ns,
load 0.5 fF: a long input ramp at a step set by a fast output).  So a transient takes
about as many points as its end over its largest step, and the limit, 5 times that,
leaves 4.8 times the largest measured ratio.  A deck made to creep (an INV X1 with a
1 mV pulse train of 4 fs period on its output, tests/cases/inv_x1_creeping.spice)
reaches it and fails, named (tests/test_runner.py).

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
edges are sampled at 41 levels (below) and normalized to their own 20-80% time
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

**The levels.**  A bench applies the measured edge as straight segments between the
levels it was sampled at.  Until 2026-12-19 there were 17 (0.01, 0.02, 0.05, 0.1, 0.15,
0.2, 0.3, 0.4, ..., 0.8, 0.85, 0.9, 0.95, 0.98, 0.99: 0.1 apart in the middle).  A gate
driven by a slow edge switches while the edge crosses a narrow band around its
switching point, so its output follows the slope of the segment that band falls in; as
the supply moves the switching point along the edge, the slope it sees jumps at each
level, and the table rises and falls along the supply with the levels, not with the
circuit.  The held-out set HV found it (studies/local_quadratic.py, the shipped form on
lvt NAND2 X1 B->Y [A=1]: 1.96 of the bound, 132 of 13,920 values outside, every one a
fall_transition at a slow input into the smallest loads, between 1.10 and 1.325 V; the
24 unseen points and the edge points never landed there).  Now the edge is sampled
every 0.025 from 0.1 to 0.9 and at 0.01, 0.02, 0.05, 0.075, 0.925, 0.95, 0.98 and 0.99
(41 levels, `decks.DRIVER_LEVELS`); the independent reference samples its own edge at
43 (`reference.driver.LEVELS`, every 0.025 from 0.075 to 0.925).

Run: `ELASTICDELAY_WORK=<work> ELASTICDELAY_JOBS=3 python studies/driver_levels.py
<json>`, 2026-12-19 05:50 UTC, from the working tree of commit 7660a37 with the 41
levels (committed with this text); 132 points.  lvt NAND2 X1 B->Y [A=1], slew 1.5 ns,
0.5 fF, 32.5 C, every 0.025 V from 1.0 to 1.8 V; the 17-level input is the same
measured edge with the other levels left out:

| input | fall_transition at 1.125 / 1.275 / 1.475 / 1.70 V (ps) | turns along the supply | largest distance from a cubic in the supply |
|---|---|---|---|
| 41 levels (shipped) | 123.7 / 118.7 / 118.9 / 122.6 | 1 | 1.28% |
| 17 levels (until 2026-12-19) | 134.8 / 117.5 / 128.4 / 120.9 | 5 | 5.71% |
| linear ramp | 124.3 / 128.8 / 133.9 / 141.4 | 0 | 0.49% |

The 41-level table has one turn (its minimum near 1.36 V, a smooth bottom); the
17-level one swings by up to 6% between levels.  cell_fall at the same points differs by
up to 13.1 ps between the two (405.5 against 392.4 ps at 1.075 V): the levels also set
when the edge reaches the gate's switching point.  Every point of the product changed with the
levels, so the main job's figures below are from runs with the 41 levels.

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

## Flavours (lvt, hvt)

The form, the (V, T) sample and the slew/load grid were chosen on std INV X1 (above)
and carried to the lvt and hvt flavours without a study of their own; each flavour's
unseen-point gate (24 points, seed 20261217, every arc-state) is what shows whether
they hold.  Run (`run_main` with std INV_X1, lvt and hvt every cell, reference, chain,
Yosys and correlation left out; `ELASTICDELAY_JOBS=8`, clone of commit ab7e011,
2026-12-18 06:54 UTC; report reports/flavours_run.md):

| flavour | arc-states | values outside | worst of the bound | worst value |
|---|---|---|---|---|
| lvt | 11 | 0 of 1,056 | 0.717 | NAND2_X1 B->Y [A=1] fall_transition at 0.9916 V, 33.03 C, slew 0.961 ns, 1.15 fF: 3.59% |
| hvt | 11 | 0 of 1,056 | 0.402 | INV_X4 A->Y rise_transition at 0.9956 V, 110.8 C, slew 0.584 ns, 18.5 fF: 2.01% |

(std, for comparison, reports/main_job.md: 0.474.)  The lvt figure uses more of the
bound than std's; its worst values sit at the same unseen point as std's worst (a slow
input into a small load at 0.99 V), on the falling output.  hvt's pull-up at 0.9 V,
-30 C is slow (INV X1 into 10 fF rises in 18.5 ns against std's 1.6 ns; a transition
of the largest load reaches several hundred ns), and its points there needed two
window doublings and a finer step (config.POINT_RETRIES).  Rings in the same run: lvt
1.20 V 55 C and 1.30 V 95 C within 7.07% (the latter), hvt within 1.73%.

(In the runs below, `<work>` stands for the one work folder they shared and `<out1>`, `<out3>`, `<out4>`, `<eq2-out>`, `<local-out>` for output folders, all outside the repository.)

The MUX2 X1 (six arc-states, the first pass-transistor cell) was carried to the same
form, sample and grid with no study of its own either.  Its unseen-point figures in the
main job that ran its points (`ELASTICDELAY_WORK=<work> ELASTICDELAY_JOBS=6
elasticdelay run --out <out1> --skip reference,chain,ring,yosys,correlate`,
2026-12-18 12:42-15:20 UTC, the working tree later committed as d14e0a7, seed
20261217; the same figures in reports/main_job.md, run from its cache at commit
4e02df8), 96 values an arc-state, none outside:

| flavour | worst of the bound | worst value |
|---|---|---|
| std | 0.419 | S->Y [A0=0 A1=1] rise_transition at 0.9916 V, 33.03 C, slew 0.961 ns, 1.15 fF: 2.10% |
| lvt | 0.300 | A1->Y [A0=0 S=1] rise_transition at 0.9916 V, 33.03 C, slew 0.961 ns, 1.15 fF: 1.50% |
| hvt | 0.333 | A0->Y and A1->Y (all four states) rise_transition at 1.319 V, -22.21 C, slew 0.0147 ns, 41.1 fF: 1.67% |

Against the independent reference at 1.20 V, 55 C (153 values a flavour, none outside;
reports/main_job.md, "Independent reference"): std worst 0.91% (S->Y [A0=1 A1=0]
cell_fall, slew 1.2 ns, 0.14 pF), lvt 1.49% (the same entry), hvt 0.84% (its
fall_transition).

The g5v0d10v5 inverter has a family of its own (supply 2.5-5.0 V, its own slews, loads,
supplies and V0), chosen by its own study with the same form: docs/g5.md.

## The box's edge intervals

The unseen gate's 24 fixed-seed points are drawn over the whole box; none landed in the
lowest supply interval at a slow input into a small load, where a review of commit
7b2f8c2 found hvt INV X1's fall_transition 6-9% off.  `unseen.edge_points` adds
points there without a random draw: in each of the four edge cells of the (V, T) sample
(the lowest and the highest supply interval, each crossed with the lowest and the
highest temperature interval), the cell's centre, crossed with the centre of every
slew and load interval of the simulated nodes (the geometric mean of its ends): 192
points an arc-state for the 1.8 V family.

**All arc-states at the edge points.** Run: `ELASTICDELAY_WORK=<work>
ELASTICDELAY_JOBS=3 python studies/edge_intervals.py <out3>`, 2026-12-18
21:40-22:08 UTC, from the working tree of commit 87121b3 with the study added (committed
with this text), against the model files of the main job at commit 0ba461e
(reports/main_job.md); 10,496 points in 200 sessions.  Bound: 5% or 2 ps.

| flavour | arc-states that miss | worst |
|---|---|---|
| std | 0 of 17 | 0.635 of the bound (INV_X4 A->Y rise_transition at 0.925 V, 101.25 C) |
| lvt | 0 of 17 | 0.867 (AOI21_X1 B1->Y [A1=0 A2=0] cell_rise at 0.925 V, 101.25 C) |
| hvt | 11 of 17 (all but the MUX2's six) | 1.545: NAND2_X1 B->Y [A=1] fall_transition at 0.925 V, -23.75 C, slew 1.10 ns, 2.16 fF: 7.73% |
| g5v0d10v5 | 0 of 1 | 0.184 |

Every hvt miss is in the lowest supply interval (0.90-0.95 V): falling outputs at the
cold end (-23.75 C, up to 7.73%), rising outputs at the hot end (101.25 C, up to
5.50%).  UNMET.md lists each arc-state with its figure.

**Where the error comes from** (hvt INV X1 fall_transition, the review's point: slew
0.486 ns, load 0.90 fF).  Run: `ELASTICDELAY_WORK=<work> ELASTICDELAY_JOBS=2
python studies/hvt_edge_region.py <out3>/models/INV_X1_hvt.model.json.gz`,
2026-12-18 21:40 UTC, same tree and models; 160 points.  On a 6 x 5 grid over
0.90-0.95 V and -30..-17.5 C:

- the Liberty value (the corner's tables and the bilinear look-up) against direct
  ngspice: up to +9.21% (0.92 V, -28 C: 155.3 ps against 142.2 ps), and 0.38% or less
  at 0.95 V, 1.74% at 0.90 V, -30 C;
- the model's own (ln slew, ln load) spline at the point gives the same errors to 0.3%:
  the look-up is not the cause;
- at the four simulated slew/load nodes around the point, where no slew/load
  interpolation happens at all, the V/T interpolant is off by up to 8.53% (0.92 V,
  -28 C, slew 0.4286 ns, 0.5 fF: 125.4 ps against 115.5 ps), and exact on the sample
  levels.

So the V/T interpolant between the sample's levels is the cause.  The circuit itself is
steep and not monotonic there: at slew 0.4286 ns, 0.5 fF and -30 C the fall_transition
is 107.2 ps at 0.90 V, 122.9 ps at 0.95 V and 91.1 ps at 1.05 V (the hvt pull-up, near
its threshold, still fights the nfet while a slow input rises), and along temperature
it grows by 21% from -30 C to -17.5 C at 0.90 V.  A cubic through such levels strays
between them.  Other interpolants through the same node values, tried on the study's
120 node values (no new simulation): monotone piecewise-cubic (PCHIP) in u worst 5.96%,
modified Akima 6.54%, Akima 8.37%, linear in u 4.76% (cubic or PCHIP in T beside each).
None is clearly within the bound with margin, so the fix is not in the interpolant
alone.

**One more supply level, 0.925 V** (hvt INV X1 only).  Run: `ELASTICDELAY_WORK=<work>
ELASTICDELAY_JOBS=3 python studies/supply_level.py <out3> INV_X1 hvt 0.925`,
2026-12-18 22:20 UTC, from the working tree of commit 650dec2 with the study added
(committed with this text); 582 points.  It measures every node at 0.925 V and every
temperature level, fits the shipped form through the sample with that level added, and
runs the new sample's lowest-supply edge points (0.9125 V, at -23.75 C and 101.25 C,
96 points) directly.  Without the level: 7 of 384 values outside, worst 6.41%
(fall_transition, -23.75 C); with it: 4 of 384 outside, worst 6.88% (rise_transition,
101.25 C, slew 0.313 ns, 0.81 fF).  The cold falling-output misses shrink, the hot
rising-output one grows: a level inside the lowest supply interval does not fix the
region by itself, and the temperature axis at the low supplies (the hot end's
37.5 C interval, 82.5-120 C, with the hvt devices near threshold) is the next thing to
measure, together with the paper's seven temperatures, whose
intervals are 25 C at both ends.  The next section measures that and gives the fix
that ships.

## Seven temperatures, and the hvt supplies

Since 2026-12-19 every family's sample has the paper's seven temperatures (its Table I:
-30, -5, 20, 45, 70, 95, 120 C), as the specification asks ("over the paper's
temperatures"), in place of the six of the study above (-30, -17.5, 7.5, 45, 82.5,
120 C).  The hvt flavour's lowest supplies then need more: its pull-up is near its
threshold there, and with a slow input its transitions rise and fall along the supply
and grow fast with temperature in the cold (previous section).  Three changes ship
together: the hvt sample adds 0.925 and 1.0 V (`config.FLAVOUR_EXTRA_VDD`) and -17.5 C
(`config.FLAVOUR_EXTRA_TEMP`), and the (u, T) spline of every flavour runs through the
logarithm of each transition table (`fit/vt_spline.py`, `LOG_TABLES`; model form
`spline-uT-lnSlnL-2`; a file of the earlier form, `-1`, is still read as that form).

**The study.**  `studies/low_supply_sample.py` measures, through the product's runner
and driver edge (41 levels), hvt's worst arc-states of the edge points (INV X1 A->Y,
NAND2 X1 B->Y [A=1], NOR2 X1 B->Y [A=0], AOI21 X1 A2->Y [A1=1 B1=0]) at 30 simulated
slew/load nodes (slews 0.01, 0.0655, 0.2291, 0.4286, 0.8018, 1.5 ns x loads 0.5, 1.32,
3.51, 24.7, 172.5 fF) on a superset of levels (0.90, 0.925, 0.95, 0.975, 1.0, 1.05,
1.175, 1.40, 1.60, 1.80 V x -30, -17.5, -5, 20, 45, 70, 95, 107.5, 120 C) and at 49
test corners between them (0.9125, 0.9375, 0.9625, 0.9875, 1.025, 1.1125, 1.70 V x
-26.875, -23.75, -11.25, 7.5, 57.5, 101.25, 113.75 C), none a level of any candidate.
Each candidate sample, a subset of the levels, is interpolated at the test corners at
the nodes themselves (no slew/load look-up), and judged as the unseen gate judges:
5,880 values an arc-state and candidate.  Interpolants: the cubic spline in (u, T)
through the values ("values"), through the logarithm of every table whose sampled values
are all positive ("ln, all"), through the logarithm of the transition tables only ("ln,
transitions": what ships), and PCHIP through the logarithm ("PCHIP ln, all").  Runs:
`ELASTICDELAY_WORK=<work> ELASTICDELAY_JOBS=8 python studies/low_supply_sample.py
<json>`, 2026-12-19 18:22-19:11 UTC, the study of commit e48984a (stopped after the
four hvt arc-states, before it printed its count of points), then `... studies/low_supply_sample.py
<json2> hvt` from the same cache with the study of commit c4a4649 (the "ln,
transitions" interpolant added; no point run), 19:12-19:15 UTC, which printed the same
figures for the interpolants both runs had.

Worst of the bound (values outside, of 5,880):

| sample | corners | interpolant | INV X1 | NAND2 B [A=1] | NOR2 B [A=0] | AOI21 A2 [A1=1 B1=0] |
|---|---|---|---|---|---|---|
| 7 supplies x 7 temperatures (std's, lvt's) | 49 | values | 2.018 (36) | 2.644 (54) | 2.074 (31) | 2.413 (42) |
| same | 49 | ln, transitions | 1.859 (29) | 2.653 (51) | 2.026 (26) | 2.362 (42) |
| + 0.925, 1.0 V | 63 | values | 1.087 (2) | 1.707 (10) | 1.019 (1) | 1.380 (3) |
| same | 63 | ln, transitions | 0.956 (0) | 1.327 (2) | 0.863 (0) | 1.100 (2) |
| + 0.925, 0.975, 1.0 V (hvt's sample until this change) | 70 | values | 1.129 (2) | 1.790 (7) | 1.018 (1) | 1.454 (4) |
| + -17.5 C | 56 | ln, transitions | 1.663 (21) | 2.500 (50) | 2.008 (17) | 2.351 (41) |
| **+ 0.925, 1.0 V, -17.5 C (ships)** | 72 | values | 1.004 (1) | 1.098 (2) | 0.924 (0) | 0.929 (0) |
| **same** | 72 | ln, all | 0.570 (0) | 0.756 (0) | 0.579 (0) | 1.286 (4) |
| **same** | 72 | **ln, transitions** | **0.570** (0) | **0.756** (0) | **0.579** (0) | **0.618** (0) |
| same | 72 | PCHIP ln, all | 0.928 (0) | 1.003 (1) | 0.914 (0) | 1.503 (8) |
| + 0.925, 0.975, 1.0 V, -17.5 C | 80 | ln, transitions | 0.570 (0) | 0.697 (0) | 0.559 (0) | 0.602 (0) |
| + 0.925, 1.0 V, -17.5, 107.5 C | 81 | ln, transitions | 0.570 (0) | 0.756 (0) | 0.579 (0) | 0.618 (0) |

Seven supplies placed closer at the low end instead (0.90, 0.925, 0.95, 1.0 or 1.05,
1.175, 1.40 or 1.60, 1.80 V; with the paper's temperatures, with or without -17.5 C),
through the logarithm of the transitions: 1.22-2.67 of the bound on every one of the
four.  Neither the two supplies nor the temperature alone is enough; together, through
the values, the worst are 0.93-1.10; through the logarithm of the transitions
0.57-0.76, where a transition that changes by a factor along the supply and the
temperature is close to a cubic in its logarithm.  A third supply (0.975 V) or a
temperature at the hot end (107.5 C) changes little, and is not taken.

**Why the transitions only.**  A delay can come close to zero while staying positive
over the whole sample (a slow input into a small load: the output starts to move
before the input reaches its midpoint), and its logarithm then swings between the
levels.  Through the logarithm of every all-positive table, AOI21 A2's cell_fall at
1.70 V, -11.25 C, slew 1.5 ns, 0.5 fF came out 100.0 ps against 106.9 ps (1.286 of the
bound, the table above), and std INV X1's cell_rise on the held-out set HV 26.3 ps
against 36.0 ps at 1.275 V, 107.5 C, slew 1.5 ns, 0.5 fF (4.84 of the bound; run below).
A transition is never near zero.  So the delays keep the spline through their values.

**On the held-out sets** (`studies/local_quadratic.py`, its spline rows; the run is in
the next section), worst of the bound on HV / HG / HC:

| arc-state | through the logarithm of the transitions (ships) | through the values | through the logarithm of every all-positive table |
|---|---|---|---|
| std INV X1 A->Y | 0.550 / 0.489 / 0.385 | 0.550 / 0.489 / 0.429 | 4.843 / 2.181 / 0.385 |
| lvt NAND2 X1 B->Y [A=1] | 0.404 / 0.350 / 0.358 | 0.404 / 0.350 / 0.376 | 0.404 / 0.350 / 0.358 |

**Like for like, every arc-state at the main job's points.**  `studies/log_transition.py`
reads each model file of the main job and judges it twice at the main job's own points,
as written and with the spline through the values in every table (the same measured
values; the two differ by the interpolant alone).  The main job of commit c4a4649 did not
finish in its session (README, "Wall time"), so the models are those of its std cells
(`elasticdelay run --out <out3> --skip eq2`, stopped after them), of single-cell runs
of the same commit for hvt (`elasticdelay characterise --cell C --flavour hvt --out
<pre>`) and the g5v0d10v5 inverter; lvt, hvt INV X4 and MUX2 were not run.  Runs:
`ELASTICDELAY_WORK=<work> ELASTICDELAY_JOBS=2 python studies/log_transition.py <out>
FLAVOUR CELL ...`, 2026-12-19 20:40-22:25 UTC.  Worst of the bound over each cell's
arc-states, through the logarithm of the transitions (ships) / through the values:

| flavour | cell | 24 unseen points | edge points (192) |
|---|---|---|---|
| std | INV X1 | 0.274 / 0.296 | 0.604 / 0.739 |
| std | INV X4 | 0.301 / 0.357 | 0.589 / 0.884 |
| std | NAND2 X1 | 0.277 / 0.304 | 0.519 / 0.754 |
| std | NOR2 X1 | 0.374 / 0.375 | 0.770 / 0.875 |
| std | AOI21 X1 | 0.384 / 0.384 | 0.799 / **1.020** (A2->Y [A1=1 B1=0]) |
| std | MUX2 X1 | 0.259 / 0.296 | 0.401 / 0.676 |
| hvt | INV X1 | 0.292 / 0.297 | 0.406 / 0.505 |
| hvt | NAND2 X1 | 0.290 / 0.298 | 0.458 / 0.498 |
| hvt | NOR2 X1 | 0.317 / 0.344 | 0.435 / 0.453 |
| hvt | AOI21 X1 | 0.338 / 0.356 | 0.400 / 0.403 |
| g5v0d10v5 | INV X1_5V0 | 0.093 / 0.093 | 0.176 / 0.176 |

The logarithm of the transitions is never worse on these points, and it keeps std
AOI21's edge points within the bound, which the spline through the values misses with
the paper's temperatures and the 41-level edge.  Before this change (six temperatures,
17 levels, through the values) 11 of the 17 hvt arc-states missed the edge points, up
to 1.545 of the bound (previous section).

**The review's region** (hvt INV X1 fall_transition, slew 0.486 ns, 0.90 fF; previous
section), on the shipped sample and form.  Run: `ELASTICDELAY_WORK=<work>
ELASTICDELAY_JOBS=2 python studies/hvt_edge_region.py <pre>/models/INV_X1_hvt.model.json.gz`,
2026-12-19 20:35-20:40 UTC, commit c4a4649, on the model file of `elasticdelay
characterise --cell INV_X1 --flavour hvt --out <pre>` (the same commit and points as
the main job's); 180 points.  The Liberty value (the corner's tables, then the bilinear
look-up) against direct ngspice, at the review's corners:

| corner | Liberty | direct ngspice | error | at review (commit 7b2f8c2) |
|---|---|---|---|---|
| 0.90 V -30 C (a sample corner) | 138.05 ps | 136.13 ps | +1.41% | 1.78% |
| 0.905 V -28 C | 141.44 ps | 139.42 ps | +1.45% | 6.15% |
| 0.91 V -28 C | 142.41 ps | 140.35 ps | +1.47% | 8.24% |
| 0.92 V -28 C | 146.35 ps | 144.09 ps | +1.57% | 9.24% |
| 0.935 V -28 C | 154.47 ps | 152.45 ps | +1.32% | 5.65% |
| 0.91 V -22 C | 156.72 ps | 154.71 ps | +1.30% | 6.77% |

Over the whole 6 x 5 grid (0.90-0.95 V x -30..-17.5 C) the worst is +2.06% (0.90 V,
-25 C: 0.41 of the bound), and the V/T interpolant at the four nodes around the point
is within 1.96% of direct ngspice (it was off by up to 8.53%).  (The direct values
differ from the review's by up to 2%: the driver edge has 41 levels now.)

## Eq. 2 and the local quadratic (first measures)

Both forms are built beside the shipped one (`elasticdelay characterise --form eq2`,
`--form local`; fit/eq2.py, fit/vt_local_quadratic.py).  First measures, std INV X1
only, against direct ngspice at the main job's 24 unseen points (seed 20261217, the
points its gate judges), from the working tree of commit 114f74f with the two forms
added (committed with this text), 2026-12-18 22:17-22:22 UTC:

    ELASTICDELAY_WORK=<work> ELASTICDELAY_JOBS=2 elasticdelay characterise --cell INV_X1 --flavour std --form eq2 --out <eq2-out>
    ELASTICDELAY_WORK=<work> ELASTICDELAY_JOBS=2 elasticdelay characterise --cell INV_X1 --flavour std --form local --out <local-out>
    ELASTICDELAY_WORK=<work> python studies/form_unseen.py <out3> <eq2-out> eq2 INV_X1 std
    ELASTICDELAY_WORK=<work> python studies/form_unseen.py <out3> <local-out> local INV_X1 std

| form | ngspice points per arc | worst | median | values outside the bound |
|---|---|---|---|---|
| shipped spline (main job, commit 0ba461e) | 2,730 | 1.36% | 0.46% | 0 of 96 |
| eq. 2, exactly (1,000 random points, seed 20261218, uniform over 0.9-1.8 V, -30..120 C, 0.01-1.5 ns, 0.5-172.5 fF) | 3,000 (1,000 arc, 1,000 pin capacitance, 1,000 driver) | 250% (cell_rise, 1.638 V, 100.5 C, 0.063 ns, 1.7 fF) | 37.3% | 88 of 96 |
| local quadratic (3 x 3 levels around the corner, unweighted), on the shipped sample | 2,730 (the same points) | 7.58% (rise_transition, 0.909 V, 34.3 C, 0.051 ns, 125 fF) | 1.03% | 4 of 96 |

Eq. 2 has eight coefficients a table for a surface that spans three orders of magnitude
over the box (a delay of a few ps at a fast edge into a small load, of tens of ns at
0.9 V into the largest); no variant is reported yet.  The main job then reported the local quadratic on every arc-state, fitted from the same
cached points (`ELASTICDELAY_WORK=<work> ELASTICDELAY_JOBS=3 elasticdelay run
--out <out4>`, commit 4e02df8, 2026-12-18 22:26 UTC; reports/main_job.md,
"Unseen points", one table a flavour):

| flavour | local quadratic: worst | of the bound | values outside | shipped spline, of the bound |
|---|---|---|---|---|
| std | 12.5% (AOI21_X1 B1->Y [A1=0 A2=1] rise_transition, 0.909 V, 34.3 C) | 2.51 | 174 of 1,632 (every arc-state) | 0.474 |
| lvt | 2.31% (INV_X1 fall_transition, 1.216 V, 32.8 C) | 0.433 | 0 of 1,632 | 0.717 |
| hvt | 49.5% (AOI21_X1 A1->Y [A2=1 B1=0] rise_transition, 1.083 V, 52.3 C) | 9.90 | 506 of 1,632 (every arc-state) | 0.402 |
| g5v0d10v5 | 0.71% | 0.141 | 0 of 96 | 0.098 |

A quadratic in Vdd itself over three levels can't follow the std and hvt delay's growth
towards the threshold (the shipped form runs in u = -1/(Vdd - V0) for that reason);
lvt, whose threshold is lowest, and the 5 V inverter, far above its threshold, it
follows.  The held-out sets, with the window and weighting choices and the steepest
arc-state, are in "The local quadratic on the held-out sets" below; eq. 2 on every std
arc-state is in "Eq. 2 on every std arc-state" below.  Both forms stay on UNMET.md.

### Eq. 2 on every arc-state of every flavour

The whole library's run of the main job (`ELASTICDELAY_WORK=<work> ELASTICDELAY_JOBS=8
elasticdelay run --out <out>`, 2026-12-20 08:36-10:08 UTC, commit 60407ee; seeds
20261217 for the unseen points, 20261218 for eq. 2's operating points;
reports/main_job.md, "Eq. 2"), on the decks whose time step follows the edges ("Time
step").  Eq. 2 exactly, fitted to its own 1,000 random operating points an arc-state
over its family's box, judged at the 24 unseen points the shipped form is judged on,
the four tables together (96 values an arc-state); cost 2,000 ngspice points an
arc-state (1,000 arc, 1,000 driver points shared by the flavour's arc-states; its
pin's capacitance fitted to the shipped form's pin-capacitance points), against the
shipped form's 3,185 (hvt 4,680).  Relative errors; "outside" counts values outside
the bound, max(5%, 2 ps).


std:

| arc-state | eq. 2 worst | eq. 2 median | outside the bound | shipped worst | shipped median | shipped outside |
|---|---|---|---|---|---|---|
| INV_X1 A->Y | 238.4% | 39.8% | 88 of 96 | 1.37% | 0.37% | 0 of 96 |
| INV_X4 A->Y | 368.6% | 37.4% | 86 of 96 | 1.50% | 0.28% | 0 of 96 |
| NAND2_X1 A->Y [B=1] | 239.1% | 38.3% | 84 of 96 | 1.39% | 0.34% | 0 of 96 |
| NAND2_X1 B->Y [A=1] | 204.3% | 41.2% | 85 of 96 | 1.37% | 0.27% | 0 of 96 |
| NOR2_X1 A->Y [B=0] | 199.0% | 38.9% | 89 of 96 | 1.85% | 0.29% | 0 of 96 |
| NOR2_X1 B->Y [A=0] | 233.6% | 35.0% | 85 of 96 | 1.87% | 0.31% | 0 of 96 |
| AOI21_X1 A1->Y [A2=1 B1=0] | 190.2% | 38.9% | 89 of 96 | 1.88% | 0.28% | 0 of 96 |
| AOI21_X1 A2->Y [A1=1 B1=0] | 166.4% | 39.6% | 90 of 96 | 1.87% | 0.25% | 0 of 96 |
| AOI21_X1 B1->Y [A1=0 A2=0] | 296.3% | 35.3% | 84 of 96 | 1.77% | 0.32% | 0 of 96 |
| AOI21_X1 B1->Y [A1=0 A2=1] | 257.8% | 33.9% | 85 of 96 | 1.91% | 0.31% | 0 of 96 |
| AOI21_X1 B1->Y [A1=1 A2=0] | 199.8% | 35.5% | 88 of 96 | 1.90% | 0.31% | 0 of 96 |
| MUX2_X1 A0->Y [A1=0 S=0] | 146.7% | 33.0% | 90 of 96 | 1.31% | 0.28% | 0 of 96 |
| MUX2_X1 A0->Y [A1=1 S=0] | 146.8% | 33.0% | 90 of 96 | 1.30% | 0.28% | 0 of 96 |
| MUX2_X1 A1->Y [A0=0 S=1] | 149.2% | 33.0% | 90 of 96 | 1.31% | 0.28% | 0 of 96 |
| MUX2_X1 A1->Y [A0=1 S=1] | 149.2% | 33.1% | 90 of 96 | 1.31% | 0.28% | 0 of 96 |
| MUX2_X1 S->Y [A0=0 A1=1] | 160.2% | 33.3% | 91 of 96 | 1.29% | 0.26% | 0 of 96 |
| MUX2_X1 S->Y [A0=1 A1=0] | 149.0% | 32.0% | 87 of 96 | 1.29% | 0.30% | 0 of 96 |

lvt:

| arc-state | eq. 2 worst | eq. 2 median | outside the bound | shipped worst | shipped median | shipped outside |
|---|---|---|---|---|---|---|
| INV_X1 A->Y | 227.0% | 32.4% | 85 of 96 | 1.38% | 0.38% | 0 of 96 |
| INV_X4 A->Y | 544.0% | 32.0% | 82 of 96 | 3.71% | 0.26% | 0 of 96 |
| NAND2_X1 A->Y [B=1] | 209.1% | 30.2% | 84 of 96 | 1.27% | 0.34% | 0 of 96 |
| NAND2_X1 B->Y [A=1] | 160.5% | 32.7% | 84 of 96 | 1.32% | 0.31% | 0 of 96 |
| NOR2_X1 A->Y [B=0] | 163.5% | 23.5% | 81 of 96 | 1.23% | 0.28% | 0 of 96 |
| NOR2_X1 B->Y [A=0] | 214.1% | 27.5% | 80 of 96 | 2.09% | 0.35% | 0 of 96 |
| AOI21_X1 A1->Y [A2=1 B1=0] | 167.1% | 22.7% | 84 of 96 | 1.37% | 0.25% | 0 of 96 |
| AOI21_X1 A2->Y [A1=1 B1=0] | 147.3% | 21.4% | 85 of 96 | 1.34% | 0.23% | 0 of 96 |
| AOI21_X1 B1->Y [A1=0 A2=0] | 272.5% | 28.4% | 84 of 96 | 5.81% | 0.35% | 0 of 96 |
| AOI21_X1 B1->Y [A1=0 A2=1] | 229.1% | 28.2% | 81 of 96 | 3.20% | 0.32% | 0 of 96 |
| AOI21_X1 B1->Y [A1=1 A2=0] | 207.9% | 22.5% | 82 of 96 | 1.36% | 0.28% | 0 of 96 |
| MUX2_X1 A0->Y [A1=0 S=0] | 107.3% | 24.0% | 86 of 96 | 1.31% | 0.25% | 0 of 96 |
| MUX2_X1 A0->Y [A1=1 S=0] | 107.0% | 24.1% | 86 of 96 | 1.31% | 0.25% | 0 of 96 |
| MUX2_X1 A1->Y [A0=0 S=1] | 105.9% | 24.4% | 86 of 96 | 1.32% | 0.26% | 0 of 96 |
| MUX2_X1 A1->Y [A0=1 S=1] | 105.5% | 24.4% | 86 of 96 | 1.31% | 0.26% | 0 of 96 |
| MUX2_X1 S->Y [A0=0 A1=1] | 112.7% | 25.8% | 85 of 96 | 1.32% | 0.25% | 0 of 96 |
| MUX2_X1 S->Y [A0=1 A1=0] | 92.4% | 25.6% | 86 of 96 | 1.30% | 0.25% | 0 of 96 |

hvt:

| arc-state | eq. 2 worst | eq. 2 median | outside the bound | shipped worst | shipped median | shipped outside |
|---|---|---|---|---|---|---|
| INV_X1 A->Y | 228.0% | 37.3% | 87 of 96 | 1.45% | 0.38% | 0 of 96 |
| INV_X4 A->Y | 385.9% | 44.1% | 85 of 96 | 1.43% | 0.29% | 0 of 96 |
| NAND2_X1 A->Y [B=1] | 226.2% | 38.3% | 88 of 96 | 1.44% | 0.38% | 0 of 96 |
| NAND2_X1 B->Y [A=1] | 220.8% | 39.0% | 86 of 96 | 1.41% | 0.35% | 0 of 96 |
| NOR2_X1 A->Y [B=0] | 202.4% | 35.0% | 88 of 96 | 1.58% | 0.31% | 0 of 96 |
| NOR2_X1 B->Y [A=0] | 214.5% | 37.4% | 90 of 96 | 1.58% | 0.36% | 0 of 96 |
| AOI21_X1 A1->Y [A2=1 B1=0] | 188.0% | 34.7% | 88 of 96 | 1.56% | 0.28% | 0 of 96 |
| AOI21_X1 A2->Y [A1=1 B1=0] | 171.2% | 34.2% | 91 of 96 | 1.55% | 0.24% | 0 of 96 |
| AOI21_X1 B1->Y [A1=0 A2=0] | 191.4% | 36.2% | 84 of 96 | 1.69% | 0.36% | 0 of 96 |
| AOI21_X1 B1->Y [A1=0 A2=1] | 202.6% | 36.0% | 85 of 96 | 1.61% | 0.38% | 0 of 96 |
| AOI21_X1 B1->Y [A1=1 A2=0] | 174.6% | 37.4% | 89 of 96 | 1.56% | 0.38% | 0 of 96 |
| MUX2_X1 A0->Y [A1=0 S=0] | 224.8% | 29.2% | 87 of 96 | 1.30% | 0.26% | 0 of 96 |
| MUX2_X1 A0->Y [A1=1 S=0] | 224.8% | 29.2% | 87 of 96 | 1.30% | 0.26% | 0 of 96 |
| MUX2_X1 A1->Y [A0=0 S=1] | 224.1% | 29.2% | 87 of 96 | 1.30% | 0.27% | 0 of 96 |
| MUX2_X1 A1->Y [A0=1 S=1] | 224.2% | 29.2% | 87 of 96 | 1.30% | 0.27% | 0 of 96 |
| MUX2_X1 S->Y [A0=0 A1=1] | 213.8% | 29.8% | 89 of 96 | 1.33% | 0.28% | 0 of 96 |
| MUX2_X1 S->Y [A0=1 A1=0] | 248.1% | 30.5% | 87 of 96 | 1.29% | 0.26% | 0 of 96 |

g5v0d10v5:

| arc-state | eq. 2 worst | eq. 2 median | outside the bound | shipped worst | shipped median | shipped outside |
|---|---|---|---|---|---|---|
| INV_X1_5V0 A->Y | 89.0% | 12.1% | 73 of 96 | 0.46% | 0.12% | 0 of 96 |

Eq. 2 misses the bound on every arc-state of every flavour; the shipped form has no
value outside it at these points (lvt AOI21_X1 B1->Y [A1=0 A2=0]'s 5.81% is within the
12.2% the 2 ps floor allows at that value).  No variant of eq. 2 was run.  The std
figures agree with the std flavour's run of 2026-12-20 01:14 UTC below (the decks
before; 146.8-368.6%, median 32.1-41.2%) to within 0.1 of a percentage point in every
cell of the table.


### Eq. 2 on every std arc-state (the decks before the time step that follows the edges)

The std flavour's run of the main job, every step (`ELASTICDELAY_WORK=<work>
ELASTICDELAY_JOBS=8 elasticdelay run --sample std --out <out>`, 2026-12-20 01:14-03:17
UTC, commit bc41dbf with this change's step timings and per-flavour samples, not yet
committed then; seeds 20261217 for the unseen points, 20261218 for eq. 2's operating
points; reports/main_job.md, "Eq. 2").  Eq. 2 exactly, fitted to its own 1,000 random
operating points an arc-state over the family's box (0.9-1.8 V, -30..120 C, 0.01-1.5
ns, 0.5-172.5 fF), judged at the 24 unseen points the shipped form is judged on, the
four tables together (96 values an arc-state); cost 3,000 ngspice points an arc-state
(1,000 arc, 1,000 pin capacitance, 1,000 driver points shared by the flavour's
arc-states), against the shipped form's 3,185:

| arc-state | eq. 2 worst | eq. 2 median | outside the bound | shipped worst | shipped median |
|---|---|---|---|---|---|
| INV_X1 A->Y | 238.5% | 39.8% | 88 of 96 | 1.37% | 0.36% |
| INV_X4 A->Y | 368.6% | 37.5% | 86 of 96 | 1.50% | 0.30% |
| NAND2_X1 A->Y [B=1] | 239.1% | 38.3% | 84 of 96 | 1.38% | 0.34% |
| NAND2_X1 B->Y [A=1] | 204.4% | 41.2% | 85 of 96 | 1.37% | 0.27% |
| NOR2_X1 A->Y [B=0] | 199.1% | 38.9% | 89 of 96 | 1.85% | 0.29% |
| NOR2_X1 B->Y [A=0] | 233.6% | 35.0% | 85 of 96 | 1.87% | 0.32% |
| AOI21_X1 A1->Y [A2=1 B1=0] | 190.3% | 38.9% | 89 of 96 | 1.88% | 0.28% |
| AOI21_X1 A2->Y [A1=1 B1=0] | 166.5% | 39.6% | 90 of 96 | 1.87% | 0.26% |
| AOI21_X1 B1->Y [A1=0 A2=0] | 296.3% | 35.3% | 84 of 96 | 1.77% | 0.32% |
| AOI21_X1 B1->Y [A1=0 A2=1] | 257.8% | 33.9% | 85 of 96 | 1.92% | 0.31% |
| AOI21_X1 B1->Y [A1=1 A2=0] | 199.8% | 35.5% | 88 of 96 | 1.90% | 0.31% |
| MUX2_X1 A0->Y [A1=0 S=0] | 146.8% | 33.0% | 90 of 96 | 1.29% | 0.28% |
| MUX2_X1 A0->Y [A1=1 S=0] | 146.8% | 33.0% | 90 of 96 | 1.29% | 0.28% |
| MUX2_X1 A1->Y [A0=0 S=1] | 149.2% | 33.0% | 90 of 96 | 1.29% | 0.28% |
| MUX2_X1 A1->Y [A0=1 S=1] | 149.2% | 33.1% | 90 of 96 | 1.29% | 0.28% |
| MUX2_X1 S->Y [A0=0 A1=1] | 160.3% | 33.2% | 91 of 96 | 1.29% | 0.27% |
| MUX2_X1 S->Y [A0=1 A1=0] | 149.0% | 32.1% | 87 of 96 | 1.29% | 0.29% |

Eq. 2 misses the bound on every std arc-state, by 29 to 74 times at its worst; the shipped
form's worst is 0.384 of it.  No variant of eq. 2 was run.  lvt, hvt and the g5v0d10v5
inverter were run in the whole library's run above.

### Eq. 2's pin capacitance

The shipped form measures an input pin's capacitance on each arc-state's own
pin-capacitance bench (`characterise_arc`, `arc_work`; `decks/pin_cap.spice` holds the
arc-state's side inputs at their rails) at each (V, T) of the family's sample
(`fit_vdd` x `fit_temp`: 7 x 7, hvt's 9 x 8), at the family's pin-capacitance slew
and load, driven by the driver edges measured at the sample's (V, T).  Its Liberty
writes, for a pin with several arc-states, the larger of each edge over them at the
corner (`characterise.cell_tables`); the reference check judges a pin against the
largest over its states, within 5% of the value with no absolute floor (`refcheck.py`).
Two arc-states of one pin render different pin-capacitance decks, so the larger over a
pin's arc-states needs each arc-state's points (`tests/test_eq2_pin_cap.py`: the two
arc-states of each MUX2 X1 pin, and the three of AOI21 X1 B1, share no deck).

Eq. 2 takes a pin's capacitance by the same convention, from the same points
(`characterise.eq2_pin_caps`): the shipped form's pin-capacitance points of every
arc-state of the pin at the family's (V, T) sample, for each edge the larger over
those arc-states at each (V, T); eq. 2's (Vdd, T) form is fitted to those values (49
an edge, hvt's 72), and every arc-state of the pin holds the same fit.  The decks are
the shipped form's (the same bench, points and driver edges), so in a run that
characterises the cell the run cache serves them: eq. 2 runs no pin-capacitance point
of its own, and a `build_eq2_models` call asks for each pin's arc-states once, not
once per arc-state.  `tests/test_eq2_pin_cap.py` checks this without ngspice on MUX2 X1
and AOI21 X1 (the same cache keys as the shipped form's; after `build_models`,
`build_eq2_models` runs 0 new pin-capacitance points; the fit is of the point-by-point
larger, with the larger planted on a pin's first arc-state, on its last, and changing
inside the box), and with ngspice on AOI21 X1 B1 at two (V, T).  Before, eq. 2 ran
pin-capacitance points of its own, at the (V, T) of each of its 1,000 operating
points: 1,000 an arc-state.

Eq. 2 could instead take the shipped form's pin-capacitance model (its spline in
(u, T) through the same sample points) if that model were within 0.1 of the bound at
eq. 2's operating points' (V, T).  Measured against direct ngspice at the (V, T) of
eq. 2's operating points (seed 20261218), std flavour: the points were run 2026-12-20
07:35-07:58 UTC (3,200 and 3,486 ngspice points) by an earlier version of the same
script on the same benches and points; the figures below were printed by these
commands at 08:03 UTC from that run cache (no point run), on the tree of commit
812e90f with the design before's `characterise.py` and `fit/eq2.py` (eq. 2's own
pin-capacitance points) and the script, then in `tests/test_eq2_pin_cap.py`, now
`studies/eq2_pin_cap.py`; the points are those of commit 812e90f's decks (a tree with
other decks renders other points).  The commands, with the script where it is now:

    ELASTICDELAY_WORK=<work> ELASTICDELAY_JOBS=2 python studies/eq2_pin_cap.py --flavour std --cells INV_X1,NAND2_X1 --points 1000
    ELASTICDELAY_WORK=<work> ELASTICDELAY_JOBS=2 python studies/eq2_pin_cap.py --flavour std --cells INV_X4,NOR2_X1,AOI21_X1,MUX2_X1 --points 200

Error / bound (5% of the measured value), rise / fall capacitance; the last column is
eq. 2's own form fitted to the same direct points (the design before: each arc-state's
own points at eq. 2's operating points), judged on them:

| arc-state (eq. 2's points) | shipped model: worst | at (V, C), rise | median | eq. 2's own form: worst |
|---|---|---|---|---|
| INV_X1 A->Y (1,000) | 0.0369 / 0.0085 | 1.232, 114.8 | 0.0023 / 0.0008 | 0.927 / 1.070 |
| NAND2_X1 A->Y [B=1] (1,000) | 0.0507 / 0.0141 | 1.301, 112.4 | 0.0021 / 0.0007 | 1.098 / 1.015 |
| NAND2_X1 B->Y [A=1] (1,000) | 0.0940 / 0.0134 | 1.298, -26.88 | 0.0142 / 0.0008 | 0.906 / 1.074 |
| INV_X4 A->Y (200) | 0.0412 / 0.0096 | 1.265, 107.7 | 0.0085 / 0.0012 | 0.653 / 0.639 |
| NOR2_X1 A->Y [B=0] (200) | 0.0232 / 0.0091 | 1.312, 112.5 | 0.0018 / 0.0021 | 0.708 / 0.904 |
| NOR2_X1 B->Y [A=0] (200) | 0.0351 / 0.0082 | 1.335, 102.5 | 0.0022 / 0.0009 | 0.582 / 1.006 |
| AOI21_X1 A1->Y [A2=1 B1=0] (200) | 0.0201 / 0.0133 | 1.495, 84.21 | 0.0018 / 0.0023 | 0.800 / 0.882 |
| AOI21_X1 A2->Y [A1=1 B1=0] (200) | **0.1109** / 0.0087 | 1.276, -19.94 | 0.0132 / 0.0013 | 0.560 / 0.888 |
| AOI21_X1 B1->Y [A1=0 A2=0] (200) | 0.0332 / 0.0038 | 1.428, 115 | 0.0022 / 0.0007 | 0.559 / 0.956 |
| AOI21_X1 B1->Y [A1=0 A2=1] (200) | 0.0324 / 0.0047 | 1.449, 84.58 | 0.0026 / 0.0007 | 0.572 / 1.022 |
| AOI21_X1 B1->Y [A1=1 A2=0] (200) | 0.0323 / 0.0057 | 1.449, 84.58 | 0.0026 / 0.0007 | 0.572 / 1.060 |
| MUX2_X1 A0->Y [A1=0 S=0] (200) | 0.0361 / 0.0037 | 1.229, 116 | 0.0033 / 0.0007 | 0.592 / 0.901 |
| MUX2_X1 A0->Y [A1=1 S=0] (200) | 0.0369 / 0.0037 | 1.229, 116 | 0.0032 / 0.0007 | 0.595 / 0.902 |
| MUX2_X1 A1->Y [A0=0 S=1] (200) | 0.0351 / 0.0036 | 1.229, 116 | 0.0039 / 0.0007 | 0.592 / 0.896 |
| MUX2_X1 A1->Y [A0=1 S=1] (200) | 0.0308 / 0.0036 | 1.229, 116 | 0.0038 / 0.0007 | 0.596 / 0.897 |
| MUX2_X1 S->Y [A0=0 A1=1] (200) | 0.0462 / 0.0119 | 1.312, 112.5 | 0.0048 / 0.0011 | 0.475 / 0.815 |
| MUX2_X1 S->Y [A0=1 A1=0] (200) | 0.0408 / 0.0045 | 1.344, 71.56 | 0.0056 / 0.0009 | 0.653 / 0.954 |

Taken as the Liberty takes a pin (the larger over its arc-states, model against
measurement), the worst pin is AOI21_X1 A2's rise capacitance, at the same 0.1109.
The shipped model misses by 0.111 of the bound there (0.55% of the value at 1.276 V,
-19.9 C), past the 0.1 allowed, so eq. 2 does not take it; it fits its own form to the
points that model is built from.  The model's two largest misses (AOI21 A2 at 1.276 V,
NAND2 B at 1.298 V) are inside the sample's widest supply interval, 1.175-1.40 V.
Eq. 2's form fitted to an arc-state's own direct points (the design before) missed
them by up to 1.098 of the bound (NAND2_X1 A->Y rise; 7 of the 34 worsts above, an
arc-state's edge each, past 1).  lvt, hvt and g5v0d10v5 were not measured.

The error of eq. 2's pin-capacitance form as now built (fitted to a pin's values at
the sample's (V, T), judged away from them) is the main job's eq. 2 step's to report:
not yet measured on this design.

### The local quadratic on the held-out sets

`studies/local_quadratic.py` (its docstring defines the windows and the weighting):
each arc-state fitted on its flavour's shipped sample (the paper's seven temperatures,
the 41-level driver edge) and judged, as the product computes a value, on HV, HG and
HC (section "Cost per arc").  Runs: `ELASTICDELAY_WORK=<work> ELASTICDELAY_JOBS=4
STUDY_RUNS=lq python studies/local_quadratic.py <json>`, 2026-12-19 18:31-19:44 UTC
with the study of commit e48984a (21,981 points in 156 sessions), then again from its
cache with the study of commit c4a4649 (the shipped spline through the logarithm of the
transitions, and the two other spline rows; no point run), 19:45-19:53 UTC, which
printed the same local-quadratic figures.  Worst of the bound (values outside: HV and
HC of 13,920 each, HG of 7,200):

| form | std INV X1 A->Y: HV / HG / HC | lvt NAND2 X1 B->Y [A=1]: HV / HG / HC |
|---|---|---|
| shipped spline in (u, T) | 0.550 (0) / 0.489 (0) / 0.385 (0) | 0.404 (0) / 0.350 (0) / 0.358 (0) |
| local quadratic 3 x 3 | 6.696 (616) / 3.129 (638) / 6.719 (950) | 2.317 (61) / 2.192 (19) / 0.697 (0) |
| local quadratic 3 x 3, weighted | 4.253 (346) / 1.082 (2) / 4.303 (596) | 1.617 (27) / 0.699 (0) / 0.703 (0) |
| local quadratic 4 x 4 | 10.018 (1,898) / 5.552 (3,105) / 10.210 (2,627) | 5.477 (560) / 5.653 (188) / 1.480 (90) |
| local quadratic 4 x 4, weighted | 3.436 (682) / 1.686 (6) / 3.547 (635) | 1.674 (98) / 1.184 (6) / 0.824 (0) |
| local quadratic 3 x 4 | 7.902 (870) / 3.731 (1,170) / 7.945 (1,211) | 3.401 (105) / 3.398 (29) / 0.667 (0) |
| local quadratic 3 x 4, weighted | 3.836 (367) / 1.147 (2) / 3.905 (604) | 1.664 (34) / 0.775 (0) / 0.691 (0) |

No window or weighting is within 0.6 of the bound on every set, nor within the bound
on HV for either arc-state: on HV the least miss is 3.44 times on std INV X1 (4 x 4,
weighted: rise_transition at 1.2 V, 7.5 C, slew 1.5 ns, 172.5 fF, 3.157 ns against
3.811 ns) and 1.62 times on lvt NAND2 B (3 x 3, weighted: cell_rise at 1.275 V, 57.5 C,
slew 1.5 ns, 0.5 fF).  A quadratic in Vdd over three or four levels can't follow the delay's growth
towards the threshold, which the spline in u = -1/(Vdd - 0.5 V) follows; so the spline
ships, the local quadratic stays built (`--form local`) and reported by the main job,
and UNMET.md keeps the row with these figures.  (An earlier run of the same study with
the 17-level driver edge found the shipped form itself at 1.962 of the bound on lvt
NAND2 B's HV: "Input waveform", "The levels".)
