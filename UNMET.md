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
| lvt AOI21_X1: left out of the lvt library (samples/elasticdelay_lvt_tt_055C_1v20.lib) | not met | the main job's run of the whole library (`ELASTICDELAY_WORK=<work> ELASTICDELAY_JOBS=8 elasticdelay run --out <out>`, 2026-12-20 08:36-10:08 UTC, commit 60407ee, seed 20261217; reports/main_job.md): at the box's edge-interval points (unseen.edge_points, 192 an arc-state) 1 of the cell's 3,840 values outside the bound: B1->Y [A1=0 A2=0] cell_rise at 0.925 V, 107.5 C, slew 1.097 ns, load 5.707 fF, error 5.63% (1.125 of the bound); at the 24 unseen points its worst was 5.81% against the 12.2% the 2 ps floor allows there (B1->Y [A1=0 A2=0] cell_rise, 0.9916 V, 33.03 C, slew 0.961 ns, load 1.15 fF).  Every other lvt arc-state passed both gates, as did every std, hvt and g5v0d10v5 arc-state (worst of the bound at the edge points: std 0.801, hvt 0.524, g5v0d10v5 0.174).  The fix is the model form's or the sample's (issue "Release 2, the model forms"), not the bound's |
| the paper's eq. 2 (D = P·θ + Q·θ², θ = [Vdd (V), T (C), Sin (ns), CL (pF)], 1,000 random operating points, lmfit) | built; misses the bound on every arc-state of every flavour | fit/eq2.py, `elasticdelay characterise --form eq2`, a Liberty from it and the main job's step are built; its pin's capacitance is fitted to the shipped form's pin-capacitance points (docs/model.md, "Eq. 2's pin capacitance").  the main job's run of the whole library (`ELASTICDELAY_WORK=<work> ELASTICDELAY_JOBS=8 elasticdelay run --out <out>`, 2026-12-20 08:36-10:08 UTC, commit 60407ee, seed 20261217; reports/main_job.md), at the 24 unseen points the shipped form is judged on (reports/main_job.md, "Eq. 2"; 2,000 ngspice points an arc-state: 1,000 arc, 1,000 driver points shared by the flavour), eq. 2's worst error and median, against the shipped form's: std (17 arc-states) 147-369% (INV_X4 A->Y 369%), median 32.0-41.2%, 84-91 of 96 values outside the bound, against 1.29-1.91% and 0.25-0.37%; lvt (17) 92-544% (INV_X4 A->Y 544%), median 21.4-32.7%, 80-86 of 96 outside, against 1.23-5.81% (AOI21_X1 B1->Y [A1=0 A2=0], within its 12.2%) and 0.23-0.38%; hvt (17) 171-386% (INV_X4 A->Y), median 29.2-44.1%, 84-91 outside, against 1.29-1.69% and 0.24-0.38%; g5v0d10v5 (1) 89.0%, median 12.1%, 73 of 96 outside, against 0.46% and 0.12%.  No shipped value is outside the bound at these points.  The Vdd² fault is planted in it and caught by value (tests/test_eq2_fault.py) |
| the shipped form is the specification's ("at each slew/load grid point, a quadratic in Vdd and T") | not met | the product ships, at each simulated slew/load node, a cubic spline in (u, T), u = -1/(Vdd - 0.5 V), through the sparse (V, T) sample (through the logarithm of each transition table), then a cubic spline in (ln slew, ln load) to a 21 x 21 written table (docs/model.md, "What ships").  The specification's form, one quadratic in (Vdd, T) per node over the whole sample, stays built (`elasticdelay characterise --form quadratic`; the main job fits it and reports its unseen-point worst, not as a gate): on the study's held-out values HV it missed the bound by 14.6 times on the six-temperature sample and by 14.5-15.3 times on every sample tried, 135 corners included.  The same quadratic read locally (fit/vt_local_quadratic.py, `--form local`: 3 x 3 sample levels around the corner) is reported by the main job beside the shipped form; on the held-out sets (studies/local_quadratic.py, 2026-12-19, docs/model.md "The local quadratic on the held-out sets"), worst of the bound on HV / HG / HC, 3 x 3 levels weighted by 1/(d² + 0.25): std INV_X1 A->Y 4.253 / 1.082 / 4.303, lvt NAND2_X1 B->Y [A=1] 1.617 / 0.699 / 0.703; unweighted 3 x 3 6.696 / 3.129 / 6.719 and 2.317 / 2.192 / 0.697; the 4 x 4 and 3 x 4 windows, weighted or not, 3.436-10.018 on std INV_X1's HV and 1.664-5.477 on lvt NAND2_X1's; the shipped spline on the same sets 0.550 / 0.489 / 0.385 and 0.404 / 0.350 / 0.358.  Not within 0.6 of the bound on any set for std INV_X1, so it is not shipped.  The planted fault "the Vdd² coefficient's sign flipped" is planted in the per-node quadratic and in eq. 2 (the row above), the two forms with a Vdd² coefficient |
| one Liberty per flavour and corner: a list of corners per family, each library declaring the input waveform of its tables | partly built | the main job writes each flavour's library at one requested corner (default 1.20 V, 55 C) and at that flavour's ring corners, each declaring its input waveform (`normalized_driver_waveform`); `elasticdelay liberty --model M --corner V,T` writes any corner inside the fitted range but declares no input waveform, so a reader takes a linear ramp (at hvt 0.9 V 120 C the review's runs, reading it so, missed by 40-63%; with the measured waveform declared, within 1.25%: issue "Release 2, corners").  No list of corners per family, no fastest/slowest-corner check by the reference |
| temperature-inversion supply per flavour, bracketed by direct runs | not built | not started |

## Rings and paths (Release 3)

| item | state | reason |
|---|---|---|
| rings of every cell kind (INV X4, NAND2, NOR2, AOI21, MUX2 besides INV X1) in every flavour, opened into chains for the calculator and OpenSTA and closed in ngspice | not built | only the inverter rings are built and gated (std, lvt, hvt INV X1, the g5v0d10v5 inverter; reports/main_job.md, worst 6.89% lvt and 7.07% g5v0d10v5 at their held-out corners, within the 10%).  The review of commit 812e90f measured the inverter ring's prediction off by up to +8.9% (lvt, 1.7-1.8 V) at corners outside the gate's, a bias growing with supply (issue "Release 3, rings") |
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
