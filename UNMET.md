# Unmet figures

Every row, cell, arc, corner and fault of the specification that is not yet built or
not yet met, with its reason or its measured error.  CI prints this file on every
run.  It is empty only when all is built; no release while it holds a row.

Accuracy gates (kit median, unseen points, timed paths) never stand here: they fail
CI when missed.

## Cells and flavours (Release 1)

| item | state | reason |
|---|---|---|
| sky130_fd_sc_hd__nor2_1 kit correlation, extracted netlist (the specification's 10% median for extracted netlists) | not met; reported, not gated | rising-output medians 18.92-24.51% (cell_rise 18.92% / 22.97%, rise_transition 24.51% / 24.38% on A / B), beyond even the 20% a measured wider bound may be; falling-output 0.35-1.62%.  The plain netlist, the Release 1 proof, is gated at 25% and passes (worst 12.92%).  docs/correlation.md gives the figures and the reason measured for inv_2 (the pfet_01v8_hvt pull-up) |

## Scaling model and Liberty (Release 2)

| item | state | reason |
|---|---|---|
| hvt: the shipped model in the lowest supply interval (0.90-0.95 V), every cell | fix built; not yet judged on the whole library | Before the fix, 11 of the 17 hvt arc-states missed the bound at the box's edge-interval points (unseen.edge_points: 192 an arc-state), worst NAND2_X1 B->Y [A=1] fall_transition 7.73% (1.545 of the bound) at 0.925 V, -23.75 C.  The fix (commit c4a4649): hvt's sample adds 0.925 and 1.0 V and -17.5 C (72 corners), and the (u, T) spline runs through the logarithm of each transition table (docs/model.md, "Seven temperatures, and the hvt supplies").  Judged at the main job's own unseen and edge points on single-cell runs of that commit (studies/log_transition.py, 2026-12-19), worst of the bound at the edge points: INV_X1 0.406, NAND2_X1 A 0.344 and B 0.458, NOR2_X1 A 0.435 and B 0.430, AOI21_X1 0.327-0.400 on its five arc-states; at the 24 unseen points 0.282-0.338; the review's points (INV_X1 fall_transition, slew 0.486 ns, 0.90 fF) within 1.57% of direct ngspice (9.24% at review).  Not judged yet: hvt INV_X4 and MUX2_X1, and hvt's whole library (`elasticdelay run --sample hvt`, about 80,000 points and 1.5 times the std flavour's run of 2026-12-20: README, "Wall time"; not run in that session), so the committed hvt sample is still the one written before the fix |
| the paper's eq. 2 (D = P·θ + Q·θ², θ = [Vdd (V), T (C), Sin (ns), CL (pF)], 1,000 random operating points, lmfit) | built; misses the bound on every arc-state measured; run on the std flavour, not yet on lvt, hvt and the g5v0d10v5 inverter | fit/eq2.py, `elasticdelay characterise --form eq2`, a Liberty from it and the main job's step are built.  The std flavour's run (`elasticdelay run --sample std`, 2026-12-20, reports/main_job.md, "Eq. 2"; 3,000 ngspice points an arc-state: 1,000 arc, 1,000 pin-capacitance, 1,000 driver points shared by the flavour), at the 24 unseen points the shipped form is judged on, every one of the 17 std arc-states: eq. 2's worst error 147-369% (INV_X4 A->Y 369%), median 32.1-41.2%, 84-91 of 96 values outside the bound; the shipped form's worst 1.29-1.92%, median 0.26-0.36%, none outside.  Not yet run on lvt, hvt and the g5v0d10v5 inverter (each flavour's own run, README "Wall time").  The Vdd² fault is planted in it and caught by value (tests/test_eq2_fault.py: cell_rise's worst error at the unseen points 55.2 against 2.50 unpatched) |
| the shipped form is the specification's ("at each slew/load grid point, a quadratic in Vdd and T") | not met | the product ships, at each simulated slew/load node, a cubic spline in (u, T), u = -1/(Vdd - 0.5 V), through the sparse (V, T) sample (through the logarithm of each transition table), then a cubic spline in (ln slew, ln load) to a 21 x 21 written table (docs/model.md, "What ships").  The specification's form, one quadratic in (Vdd, T) per node over the whole sample, stays built (`elasticdelay characterise --form quadratic`; the main job fits it and reports its unseen-point worst, not as a gate): on the study's held-out values HV it missed the bound by 14.6 times on the six-temperature sample and by 14.5-15.3 times on every sample tried, 135 corners included.  The same quadratic read locally (fit/vt_local_quadratic.py, `--form local`: 3 x 3 sample levels around the corner) is reported by the main job beside the shipped form; on the held-out sets (studies/local_quadratic.py, 2026-12-19, docs/model.md "The local quadratic on the held-out sets"), worst of the bound on HV / HG / HC, 3 x 3 levels weighted by 1/(d² + 0.25): std INV_X1 A->Y 4.253 / 1.082 / 4.303, lvt NAND2_X1 B->Y [A=1] 1.617 / 0.699 / 0.703; unweighted 3 x 3 6.696 / 3.129 / 6.719 and 2.317 / 2.192 / 0.697; the 4 x 4 and 3 x 4 windows, weighted or not, 3.436-10.018 on std INV_X1's HV and 1.664-5.477 on lvt NAND2_X1's; the shipped spline on the same sets 0.550 / 0.489 / 0.385 and 0.404 / 0.350 / 0.358.  Not within 0.6 of the bound on any set for std INV_X1, so it is not shipped.  The planted fault "the Vdd² coefficient's sign flipped" is planted in the per-node quadratic and in eq. 2 (the row above), the two forms with a Vdd² coefficient |
| fit "over the paper's temperatures": the unseen gates and the reference re-run on every cell and flavour | met on std; not yet judged on lvt, hvt and the g5v0d10v5 inverter's library runs | every family's sample has the paper's seven temperatures since commit 398bfc8 (hvt: and -17.5 C, c4a4649).  std: the flavour's run (`elasticdelay run --sample std`, 2026-12-20, reports/main_job.md) passed all 16 gates: the 24 unseen points on all 17 arc-states, worst 1.92% (0.384 of the bound), and the 192 edge-interval points, worst 3.99% (0.799 of the bound, AOI21_X1 B1->Y [A1=0 A2=1] cell_rise at 0.925 V, -17.5 C), none outside; its library against the independent reference, 468 values, worst 1.35%.  Judged on single-cell runs of commit c4a4649 only (studies/log_transition.py, 2026-12-19): hvt INV_X1, NAND2_X1, NOR2_X1, AOI21_X1 (row above); the g5v0d10v5 inverter 0.093 (edge 0.176).  Not yet: lvt, the rest of hvt, and the reference on their libraries of the new sample |
| the committed Liberty samples of lvt, hvt and the g5v0d10v5 inverter (samples/*.lib) | stale | they were written by the main job's run of 2026-12-18 12:42-15:20 UTC (six temperatures, the 17-level driver edge, the (u, T) spline through the values); every point has changed since (398bfc8: the paper's temperatures; 85dc224: the 41-level driver edge; c4a4649: hvt's sample and the logarithm of the transitions).  CI checks each against the independent reference (it passes: 468 values each, worst 2.46% on lvt) but compares only the std sample with its fresh run.  The std sample was regenerated by the std flavour's run of 2026-12-20 (`elasticdelay run --sample std`); the whole library does not fit one working session of this machine (about 6 hours without eq. 2: README, "Wall time"), so each flavour has its own run, each to come: lvt (estimated from the std run at about 2 hours without eq. 2), hvt (about 3: 1.47 times the points), the g5v0d10v5 inverter (3,087 arc points).  CI's case files of the g5v0d10v5 inverter and the std MUX2 come from single-cell runs of commit c4a4649 |
| temperature-inversion supply per flavour, bracketed by direct runs | not built | not started |

## Rings and paths (Release 3)

| item | state | reason |
|---|---|---|
| measured-frequency CSV (measured-to-predicted ratios) | not built | not started |

## Peers, faults, later phases

| item | state | reason |
|---|---|---|
| CharLib comparison and its histogram | not built | not started |
| planted fault: corner selection fed unequal fastest and slowest corners in both orders | not built | there is no corner-selection step yet (one corner a run) |
| Phase 2: process-variation model (eqs. 3-4, 100-sample fixed-seed Monte Carlo per deck) | not built | later phase |
| Phase 2: Clark's MAX for ring-period sigma | not built | later phase |
| Phase 2: lognormal leakage (eq. 11) | not built | later phase |
| SDF output and its OpenSTA read | not built | nothing writes SDF yet |
| SPEF output and its OpenSTA read; corner-RC pairs | not built | nothing writes SPEF yet; no RC corners are used |
