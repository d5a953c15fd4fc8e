# elasticdelay run report

## Run

- command: `elasticdelay run` (corner tt_055C_1v20)
- date: 2026-12-18 09:05 UTC; commit: 96bb6e3; unseen-point seed: 20261217; ngspice workers: 8
- result: elasticdelay run: every step ran and all 24 gates passed; exit 0

- std: cells INV_X1 (A->Y); INV_X4 (A->Y); NAND2_X1 (A->Y [B=1], B->Y [A=1]); NOR2_X1 (A->Y [B=0], B->Y [A=0]); AOI21_X1 (A1->Y [A2=1 B1=0], A2->Y [A1=1 B1=0], B1->Y [A1=0 A2=0], B1->Y [A1=0 A2=1], B1->Y [A1=1 A2=0]); 11 arc-states; sample: 7 supplies x 6 temperatures, 9 slews x 7 loads simulated; tables written 21 x 21
  - written std library holds: INV_X1, INV_X4, NAND2_X1, NOR2_X1, AOI21_X1
  - points per arc: 2730 (2646 arc points, 42 pin-capacitance points, 42 driver-waveform points shared by every arc at the same (V, T))
- lvt: cells INV_X1 (A->Y); INV_X4 (A->Y); NAND2_X1 (A->Y [B=1], B->Y [A=1]); NOR2_X1 (A->Y [B=0], B->Y [A=0]); AOI21_X1 (A1->Y [A2=1 B1=0], A2->Y [A1=1 B1=0], B1->Y [A1=0 A2=0], B1->Y [A1=0 A2=1], B1->Y [A1=1 A2=0]); 11 arc-states; sample: 7 supplies x 6 temperatures, 9 slews x 7 loads simulated; tables written 21 x 21
  - written lvt library holds: INV_X1, INV_X4, NAND2_X1, NOR2_X1, AOI21_X1
  - points per arc: 2730 (2646 arc points, 42 pin-capacitance points, 42 driver-waveform points shared by every arc at the same (V, T))
- hvt: cells INV_X1 (A->Y); INV_X4 (A->Y); NAND2_X1 (A->Y [B=1], B->Y [A=1]); NOR2_X1 (A->Y [B=0], B->Y [A=0]); AOI21_X1 (A1->Y [A2=1 B1=0], A2->Y [A1=1 B1=0], B1->Y [A1=0 A2=0], B1->Y [A1=0 A2=1], B1->Y [A1=1 A2=0]); 11 arc-states; sample: 7 supplies x 6 temperatures, 9 slews x 7 loads simulated; tables written 21 x 21
  - written hvt library holds: INV_X1, INV_X4, NAND2_X1, NOR2_X1, AOI21_X1
  - points per arc: 2730 (2646 arc points, 42 pin-capacitance points, 42 driver-waveform points shared by every arc at the same (V, T))
- g5v0d10v5: cells INV_X1_5V0 (A->Y); 1 arc-states; sample: 7 supplies x 6 temperatures, 9 slews x 7 loads simulated; tables written 21 x 21
  - written g5v0d10v5 library holds: INV_X1_5V0
  - points per arc: 2730 (2646 arc points, 42 pin-capacitance points, 42 driver-waveform points shared by every arc at the same (V, T))
- ngspice sessions run this time: 0, points run: 0 (the rest came from the cache)

## Gates

| gate | verdict | summary |
|---|---|---|
| unseen points, std: every arc-state (11 arc-states of 5 cells; worst <= 5% or 2 ps) | pass | 1056 values, 0 outside; worst AOI21_X1/std B1->Y [A1=1 A2=0] fall_transition at V=0.9916 T=33.03 slew=0.9614 load=0.001147: error 0.02371 (limit 0.05) |
| unseen points, lvt: every arc-state (11 arc-states of 5 cells; worst <= 5% or 2 ps) | pass | 1056 values, 0 outside; worst NAND2_X1/lvt B->Y [A=1] fall_transition at V=0.9916 T=33.03 slew=0.9614 load=0.001147: error 0.03586 (limit 0.05) |
| unseen points, hvt: every arc-state (11 arc-states of 5 cells; worst <= 5% or 2 ps) | pass | 1056 values, 0 outside; worst INV_X4/hvt A->Y rise_transition at V=0.9956 T=110.8 slew=0.5844 load=0.01847: error 0.02008 (limit 0.05) |
| unseen points, g5v0d10v5: every arc-state (1 arc-states of 1 cells; worst <= 5% or 2 ps) | pass | 96 values, 0 outside; worst INV_X1_5V0/g5v0d10v5 A->Y cell_fall at V=2.755 T=33.03 slew=2.124 load=0.002732: error 0.004898 (limit 0.05) |
| Liberty parse-back (required groups and attributes) | pass | 12 libraries checked; std: INV_X1, INV_X4, NAND2_X1, NOR2_X1, AOI21_X1; lvt: INV_X1, INV_X4, NAND2_X1, NOR2_X1, AOI21_X1; hvt: INV_X1, INV_X4, NAND2_X1, NOR2_X1, AOI21_X1; g5v0d10v5: INV_X1_5V0 |
| OpenSTA reads every Liberty with no error or warning | pass | read ['elasticdelay_std_tt_055C_1v20', 'elasticdelay_std_tt_000C_0v96', 'elasticdelay_std_tt_105C_1v65', 'elasticdelay_std_tt_n20C_1v02', 'elasticdelay_std_tt_085C_1v45', 'elasticdelay_lvt_tt_055C_1v20', 'elasticdelay_lvt_tt_095C_1v30', 'elasticdelay_hvt_tt_055C_1v20', 'elasticdelay_hvt_tt_095C_1v30', 'elasticdelay_g5v0d10v5_tt_055C_3v30', 'elasticdelay_g5v0d10v5_tt_000C_3v20', 'elasticdelay_g5v0d |
| Liberty entries vs independent simulation (std) at tt_055C_1v20 | pass | 315 values, 0 outside; worst (std) INV_X4 A->Y input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14: error 0.0132 (limit 0.05) |
| Liberty entries vs independent simulation committed sample (std) at tt_055C_1v20 | pass | 315 values, 0 outside; worst committed sample (std) INV_X4 A->Y input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14: error 0.0132 (limit 0.05) |
| Liberty entries vs independent simulation (lvt) at tt_055C_1v20 | pass | 315 values, 0 outside; worst (lvt) INV_X4 A->Y input rise output transition fall_transition at V=1.2 T=55 slew=1.2 load=0.14: error 0.0198 (limit 0.05) |
| Liberty entries vs independent simulation committed sample (lvt) at tt_055C_1v20 | pass | 315 values, 0 outside; worst committed sample (lvt) INV_X4 A->Y input rise output transition fall_transition at V=1.2 T=55 slew=1.2 load=0.14: error 0.0198 (limit 0.05) |
| Liberty entries vs independent simulation (hvt) at tt_055C_1v20 | pass | 315 values, 0 outside; worst (hvt) INV_X4 A->Y input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14: error 0.01138 (limit 0.05) |
| Liberty entries vs independent simulation committed sample (hvt) at tt_055C_1v20 | pass | 315 values, 0 outside; worst committed sample (hvt) INV_X4 A->Y input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14: error 0.01138 (limit 0.05) |
| Liberty entries vs independent simulation (g5v0d10v5) at tt_055C_3v30 | pass | 19 values, 0 outside; worst (g5v0d10v5) INV_X1_5V0 A->Y input rise output transition fall_transition at V=3.3 T=55 slew=2.8 load=0.063: error 0.002607 (limit 0.05) |
| Liberty entries vs independent simulation committed sample (g5v0d10v5) at tt_055C_3v30 | pass | 19 values, 0 outside; worst committed sample (g5v0d10v5) INV_X1_5V0 A->Y input rise output transition fall_transition at V=3.3 T=55 slew=2.8 load=0.063: error 0.002607 (limit 0.05) |
| calculator vs OpenSTA stage by stage (|difference| <= 1e-05 ns) | pass | 20 values, 0 outside; worst chain X2/Y fall arrival (input fall): error 4.974e-07 (limit 1e-05) |
| calculator vs ngspice over the whole chain (<= 10%) | pass | 2 values, 0 outside; worst chain5 whole path, input rise: error 0.02488 (limit 0.1) |
| ring period vs ngspice (<= 10%) | pass | 5 values, 0 outside; worst ring of 5 INV_X1 (std) at tt_105C_1v65 period: error 0.04269 (limit 0.1) |
| ring period vs ngspice (<= 10%) | pass | 2 values, 0 outside; worst ring of 5 INV_X1 (lvt) at tt_095C_1v30 period: error 0.07071 (limit 0.1) |
| ring period vs ngspice (<= 10%) | pass | 2 values, 0 outside; worst ring of 5 INV_X1 (hvt) at tt_095C_1v30 period: error 0.01728 (limit 0.1) |
| ring period vs ngspice (<= 10%) | pass | 2 values, 0 outside; worst ring of 5 INV_X1_5V0 (g5v0d10v5) at tt_100C_4v70 period: error 0.07386 (limit 0.1) |
| Yosys maps a 4-bit ripple-carry adder onto the std library with at least three cell kinds; OpenSTA times it with no warning | pass | this run's std library: cells {'AOI21_X1': 4, 'INV_X1': 16, 'NAND2_X1': 18, 'NOR2_X1': 7} via abc; 4 kinds |
| calculator vs OpenSTA along the mapped adder's worst paths, pin by pin (|difference| <= 1e-05 ns) | pass | 116 values, 0 outside; worst rca4 _73_/Y fall arrival: error 5.429e-07 (limit 1e-05) |
| kit correlation of sky130_fd_sc_hd__inv_2 (plain and extracted medians against the shipped tt tables) | pass | PASS: every table's median /rel. error/ is within its limit |
| kit correlation of sky130_fd_sc_hd__nor2_1 (plain medians; the extracted netlist reported, not gated against the shipped tt tables) | pass | PASS: every table's median /rel. error/ is within its limit |

## Unseen points

std: 24 points drawn with seed 20261217, each run on every arc-state (11); worst AOI21_X1/std B1->Y [A1=1 A2=0] fall_transition at V=0.9916 T=33.03 slew=0.9614 load=0.001147: relative error 0.023714 against 0.05 allowed there, 0.474 of the bound (5% or 2 ps, whichever is larger).

| arc-state | worst value | error | allowed there | of the bound | outside |
|---|---|---|---|---|---|
| INV_X1/std A->Y | rise_transition at V=1.319 T=-22.21 slew=0.01471 load=0.04105 | 0.01357 | 0.05 | 0.271 | 0 of 96 |
| INV_X4/std A->Y | fall_transition at V=0.9916 T=33.03 slew=0.9614 load=0.001147 | 0.016777 | 0.05 | 0.336 | 0 of 96 |
| NAND2_X1/std A->Y [B=1] | rise_transition at V=1.319 T=-22.21 slew=0.01471 load=0.04105 | 0.013661 | 0.05 | 0.273 | 0 of 96 |
| NAND2_X1/std B->Y [A=1] | rise_transition at V=1.319 T=-22.21 slew=0.01471 load=0.04105 | 0.013457 | 0.05 | 0.269 | 0 of 96 |
| NOR2_X1/std A->Y [B=0] | rise_transition at V=1.319 T=-22.21 slew=0.01471 load=0.04105 | 0.014777 | 0.05 | 0.296 | 0 of 96 |
| NOR2_X1/std B->Y [A=0] | rise_transition at V=1.319 T=-22.21 slew=0.01471 load=0.04105 | 0.014789 | 0.05 | 0.296 | 0 of 96 |
| AOI21_X1/std A1->Y [A2=1 B1=0] | rise_transition at V=1.319 T=-22.21 slew=0.01471 load=0.04105 | 0.014848 | 0.05 | 0.297 | 0 of 96 |
| AOI21_X1/std A2->Y [A1=1 B1=0] | rise_transition at V=0.9093 T=34.34 slew=0.05109 load=0.1248 | 0.014655 | 0.05 | 0.293 | 0 of 96 |
| AOI21_X1/std B1->Y [A1=0 A2=0] | rise_transition at V=1.737 T=77.62 slew=0.3993 load=0.1043 | 0.01469 | 0.05 | 0.294 | 0 of 96 |
| AOI21_X1/std B1->Y [A1=0 A2=1] | cell_rise at V=0.9093 T=34.34 slew=0.05109 load=0.1248 | 0.015041 | 0.05 | 0.301 | 0 of 96 |
| AOI21_X1/std B1->Y [A1=1 A2=0] | fall_transition at V=0.9916 T=33.03 slew=0.9614 load=0.001147 | 0.023714 | 0.05 | 0.474 | 0 of 96 |

The specification's form (one quadratic in (Vdd, T) per node, fitted on the same sample; not shipped, not a gate: UNMET.md) at the same points: worst AOI21_X1/std A1->Y [A2=1 B1=0] (the specification's form) rise_transition at V=0.9093 T=34.34 slew=0.05109 load=0.1248: relative error 0.41682, 8.34 of the bound; 795 of 1056 values outside it.

lvt: 24 points drawn with seed 20261217, each run on every arc-state (11); worst NAND2_X1/lvt B->Y [A=1] fall_transition at V=0.9916 T=33.03 slew=0.9614 load=0.001147: relative error 0.035855 against 0.05 allowed there, 0.717 of the bound (5% or 2 ps, whichever is larger).

| arc-state | worst value | error | allowed there | of the bound | outside |
|---|---|---|---|---|---|
| INV_X1/lvt A->Y | fall_transition at V=1.357 T=88.38 slew=0.2498 load=0.0005399 | 0.016685 | 0.060311 | 0.277 | 0 of 96 |
| INV_X4/lvt A->Y | fall_transition at V=0.9916 T=33.03 slew=0.9614 load=0.001147 | 0.022325 | 0.05 | 0.446 | 0 of 96 |
| NAND2_X1/lvt A->Y [B=1] | fall_transition at V=1.357 T=88.38 slew=0.2498 load=0.0005399 | 0.015879 | 0.051215 | 0.31 | 0 of 96 |
| NAND2_X1/lvt B->Y [A=1] | fall_transition at V=0.9916 T=33.03 slew=0.9614 load=0.001147 | 0.035855 | 0.05 | 0.717 | 0 of 96 |
| NOR2_X1/lvt A->Y [B=0] | fall_transition at V=0.9093 T=34.34 slew=0.05109 load=0.1248 | 0.012319 | 0.05 | 0.246 | 0 of 96 |
| NOR2_X1/lvt B->Y [A=0] | cell_rise at V=0.9916 T=33.03 slew=0.9614 load=0.001147 | 0.01778 | 0.05 | 0.356 | 0 of 96 |
| AOI21_X1/lvt A1->Y [A2=1 B1=0] | fall_transition at V=0.9916 T=33.03 slew=0.9614 load=0.001147 | 0.015424 | 0.05 | 0.308 | 0 of 96 |
| AOI21_X1/lvt A2->Y [A1=1 B1=0] | fall_transition at V=1.677 T=-1.57 slew=0.9348 load=0.004113 | 0.013704 | 0.05 | 0.274 | 0 of 96 |
| AOI21_X1/lvt B1->Y [A1=0 A2=0] | fall_transition at V=0.9916 T=33.03 slew=0.9614 load=0.001147 | 0.029105 | 0.05 | 0.582 | 0 of 96 |
| AOI21_X1/lvt B1->Y [A1=0 A2=1] | fall_transition at V=0.9916 T=33.03 slew=0.9614 load=0.001147 | 0.029218 | 0.05 | 0.584 | 0 of 96 |
| AOI21_X1/lvt B1->Y [A1=1 A2=0] | fall_transition at V=0.9916 T=33.03 slew=0.9614 load=0.001147 | 0.021448 | 0.05 | 0.429 | 0 of 96 |

The specification's form (one quadratic in (Vdd, T) per node, fitted on the same sample; not shipped, not a gate: UNMET.md) at the same points: worst NAND2_X1/lvt B->Y [A=1] (the specification's form) fall_transition at V=0.9093 T=34.34 slew=0.05109 load=0.1248: relative error 0.16364, 3.27 of the bound; 333 of 1056 values outside it.

hvt: 24 points drawn with seed 20261217, each run on every arc-state (11); worst INV_X4/hvt A->Y rise_transition at V=0.9956 T=110.8 slew=0.5844 load=0.01847: relative error 0.020078 against 0.05 allowed there, 0.402 of the bound (5% or 2 ps, whichever is larger).

| arc-state | worst value | error | allowed there | of the bound | outside |
|---|---|---|---|---|---|
| INV_X1/hvt A->Y | rise_transition at V=1.319 T=-22.21 slew=0.01471 load=0.04105 | 0.016689 | 0.05 | 0.334 | 0 of 96 |
| INV_X4/hvt A->Y | rise_transition at V=0.9956 T=110.8 slew=0.5844 load=0.01847 | 0.020078 | 0.05 | 0.402 | 0 of 96 |
| NAND2_X1/hvt A->Y [B=1] | rise_transition at V=1.319 T=-22.21 slew=0.01471 load=0.04105 | 0.016378 | 0.05 | 0.328 | 0 of 96 |
| NAND2_X1/hvt B->Y [A=1] | rise_transition at V=1.319 T=-22.21 slew=0.01471 load=0.04105 | 0.016123 | 0.05 | 0.322 | 0 of 96 |
| NOR2_X1/hvt A->Y [B=0] | rise_transition at V=1.319 T=-22.21 slew=0.01471 load=0.04105 | 0.01747 | 0.05 | 0.349 | 0 of 96 |
| NOR2_X1/hvt B->Y [A=0] | rise_transition at V=1.319 T=-22.21 slew=0.01471 load=0.04105 | 0.017466 | 0.05 | 0.349 | 0 of 96 |
| AOI21_X1/hvt A1->Y [A2=1 B1=0] | rise_transition at V=1.319 T=-22.21 slew=0.01471 load=0.04105 | 0.017429 | 0.05 | 0.349 | 0 of 96 |
| AOI21_X1/hvt A2->Y [A1=1 B1=0] | rise_transition at V=1.319 T=-22.21 slew=0.01471 load=0.04105 | 0.01705 | 0.05 | 0.341 | 0 of 96 |
| AOI21_X1/hvt B1->Y [A1=0 A2=0] | rise_transition at V=1.319 T=-22.21 slew=0.01471 load=0.04105 | 0.017816 | 0.05 | 0.356 | 0 of 96 |
| AOI21_X1/hvt B1->Y [A1=0 A2=1] | rise_transition at V=1.319 T=-22.21 slew=0.01471 load=0.04105 | 0.017442 | 0.05 | 0.349 | 0 of 96 |
| AOI21_X1/hvt B1->Y [A1=1 A2=0] | rise_transition at V=1.319 T=-22.21 slew=0.01471 load=0.04105 | 0.017046 | 0.05 | 0.341 | 0 of 96 |

The specification's form (one quadratic in (Vdd, T) per node, fitted on the same sample; not shipped, not a gate: UNMET.md) at the same points: worst AOI21_X1/hvt A1->Y [A2=1 B1=0] (the specification's form) rise_transition at V=0.9093 T=34.34 slew=0.05109 load=0.1248: relative error 0.72312, 14.5 of the bound; 847 of 1056 values outside it.

g5v0d10v5: 24 points drawn with seed 20261217, each run on every arc-state (1); worst INV_X1_5V0/g5v0d10v5 A->Y cell_fall at V=2.755 T=33.03 slew=2.124 load=0.002732: relative error 0.0048983 against 0.05 allowed there, 0.098 of the bound (5% or 2 ps, whichever is larger).

| arc-state | worst value | error | allowed there | of the bound | outside |
|---|---|---|---|---|---|
| INV_X1_5V0/g5v0d10v5 A->Y | cell_fall at V=2.755 T=33.03 slew=2.124 load=0.002732 | 0.0048983 | 0.05 | 0.098 | 0 of 96 |

The specification's form (one quadratic in (Vdd, T) per node, fitted on the same sample; not shipped, not a gate: UNMET.md) at the same points: worst INV_X1_5V0/g5v0d10v5 A->Y (the specification's form) cell_fall at V=4.657 T=-1.57 slew=2.065 load=0.006218: relative error 0.030869, 0.617 of the bound; 0 of 96 values outside it.

## Chain

5-stage INV_X1 chain at tt_055C_1v20, input slew 0.1 ns, last load 0.005 pF; arrivals (ns) from the input's 50% crossing

| input | stage | edge | calculator | OpenSTA | ngspice | calc slew | OpenSTA slew | ngspice slew |
|---|---|---|---|---|---|---|---|---|
| rise | 1 | fall | 0.0831096 | 0.08311 | 0.0824855 | 0.0394623 | 0.039462 | 0.0399758 |
| rise | 2 | rise | 0.143857 | 0.143857 | 0.140937 | 0.0431471 | 0.043147 | 0.042996 |
| rise | 3 | fall | 0.19896 | 0.19896 | 0.19461 | 0.0294081 | 0.029408 | 0.0286844 |
| rise | 4 | rise | 0.254238 | 0.254238 | 0.249671 | 0.0416527 | 0.041653 | 0.0412483 |
| rise | 5 | fall | 0.337542 | 0.337542 | 0.329347 | 0.0589051 | 0.058905 | 0.0570334 |
| fall | 1 | rise | 0.0900499 | 0.09005 | 0.0900693 | 0.0542472 | 0.054247 | 0.0551222 |
| fall | 2 | fall | 0.151157 | 0.151157 | 0.147157 | 0.0314225 | 0.031422 | 0.0296883 |
| fall | 3 | rise | 0.207548 | 0.207548 | 0.20148 | 0.0419408 | 0.041941 | 0.0423995 |
| fall | 4 | fall | 0.26196 | 0.26196 | 0.255332 | 0.0291721 | 0.029172 | 0.028605 |
| fall | 5 | rise | 0.35859 | 0.35859 | 0.351302 | 0.0975658 | 0.097566 | 0.0984718 |

## Ring

| flavour | corner | predicted period (ns) | ngspice period (ns) | error |
|---|---|---|---|---|
| std | tt_055C_1v20 | 0.546669 | 0.53765 | +1.68% |
| std | tt_000C_0v96 | 1.86995 | 1.88494 | -0.80% |
| std | tt_105C_1v65 | 0.272076 | 0.260935 | +4.27% |
| std | tt_n20C_1v02 | 1.50739 | 1.53682 | -1.91% |
| std | tt_085C_1v45 | 0.339974 | 0.329304 | +3.24% |
| lvt | tt_055C_1v20 | 0.637585 | 0.603872 | +5.58% |
| lvt | tt_095C_1v30 | 0.584402 | 0.545809 | +7.07% |
| hvt | tt_055C_1v20 | 0.743277 | 0.750956 | -1.02% |
| hvt | tt_095C_1v30 | 0.534299 | 0.525224 | +1.73% |
| g5v0d10v5 | tt_000C_3v20 | 0.663189 | 0.621594 | +6.69% |
| g5v0d10v5 | tt_100C_4v70 | 0.57955 | 0.539689 | +7.39% |

## Mapped design

4-bit ripple-carry adder mapped by Yosys (abc) onto this run's std library: AOI21_X1 x4, INV_X1 x16, NAND2_X1 x18, NOR2_X1 x7.  Calculator against OpenSTA at every pin of OpenSTA's worst paths (ns):

| pin | edge | calculator | OpenSTA | calc slew | OpenSTA slew |
|---|---|---|---|---|---|
| b[0] | rise | 0 | 0 | 0.1 | 0.1 |
| _41_/A | rise | 0 | 0 | 0.1 | 0.1 |
| _41_/Y | fall | 0.0913715 | 0.091371 | 0.0464526 | 0.046453 |
| _42_/B | fall | 0.0913715 | 0.091371 | 0.0464526 | 0.046453 |
| _42_/Y | rise | 0.229875 | 0.229875 | 0.128715 | 0.128715 |
| _44_/A | rise | 0.229875 | 0.229875 | 0.128715 | 0.128715 |
| _44_/Y | fall | 0.332466 | 0.332466 | 0.0506949 | 0.050695 |
| _45_/A | fall | 0.332466 | 0.332466 | 0.0506949 | 0.050695 |
| _45_/Y | rise | 0.406552 | 0.406552 | 0.0540405 | 0.05404 |
| _46_/A | rise | 0.406552 | 0.406552 | 0.0540405 | 0.05404 |
| _46_/Y | fall | 0.476083 | 0.476083 | 0.0387132 | 0.038713 |
| _47_/A | fall | 0.476083 | 0.476083 | 0.0387132 | 0.038713 |
| _47_/Y | rise | 0.603482 | 0.603482 | 0.133149 | 0.133149 |
| _48_/B1 | rise | 0.603482 | 0.603482 | 0.133149 | 0.133149 |
| _48_/Y | fall | 0.740383 | 0.740383 | 0.0917253 | 0.091725 |
| _49_/A | fall | 0.740383 | 0.740383 | 0.0917253 | 0.091725 |
| _49_/Y | rise | 0.89972 | 0.89972 | 0.140455 | 0.140455 |
| _55_/A1 | rise | 0.89972 | 0.89972 | 0.140455 | 0.140455 |
| _55_/Y | fall | 1.05094 | 1.05094 | 0.0936226 | 0.093623 |
| _56_/A | fall | 1.05094 | 1.05094 | 0.0936226 | 0.093623 |
| _56_/Y | rise | 1.21137 | 1.21137 | 0.140776 | 0.140776 |
| _62_/A1 | rise | 1.21137 | 1.21137 | 0.140776 | 0.140776 |
| _62_/Y | fall | 1.36275 | 1.36275 | 0.0936226 | 0.093623 |
| _63_/A | fall | 1.36275 | 1.36275 | 0.0936226 | 0.093623 |
| _63_/Y | rise | 1.49022 | 1.49022 | 0.0986567 | 0.098657 |
| _73_/A | rise | 1.49022 | 1.49022 | 0.0986567 | 0.098657 |
| _73_/Y | fall | 1.58884 | 1.58884 | 0.0532864 | 0.053286 |
| _74_/A | fall | 1.58884 | 1.58884 | 0.0532864 | 0.053286 |
| _74_/Y | rise | 1.69674 | 1.69674 | 0.10466 | 0.10466 |
| cout | rise | 1.69674 | 1.69674 | 0.10466 | 0.10466 |
| b[0] | fall | 0 | 0 | 0.1 | 0.1 |
| _43_/B | fall | 0 | 0 | 0.1 | 0.1 |
| _43_/Y | rise | 0.176956 | 0.176956 | 0.144215 | 0.144215 |
| _44_/B | rise | 0.176956 | 0.176956 | 0.144215 | 0.144215 |
| _44_/Y | fall | 0.298433 | 0.298433 | 0.0506949 | 0.050695 |
| _45_/A | fall | 0.298433 | 0.298433 | 0.0506949 | 0.050695 |
| _45_/Y | rise | 0.37252 | 0.37252 | 0.0540405 | 0.05404 |
| _46_/A | rise | 0.37252 | 0.37252 | 0.0540405 | 0.05404 |
| _46_/Y | fall | 0.442051 | 0.442051 | 0.0387132 | 0.038713 |
| _47_/A | fall | 0.442051 | 0.442051 | 0.0387132 | 0.038713 |
| _47_/Y | rise | 0.56945 | 0.56945 | 0.133149 | 0.133149 |
| _48_/B1 | rise | 0.56945 | 0.56945 | 0.133149 | 0.133149 |
| _48_/Y | fall | 0.706351 | 0.706351 | 0.0917253 | 0.091725 |
| _49_/A | fall | 0.706351 | 0.706351 | 0.0917253 | 0.091725 |
| _49_/Y | rise | 0.865687 | 0.865687 | 0.140455 | 0.140455 |
| _55_/A1 | rise | 0.865687 | 0.865687 | 0.140455 | 0.140455 |
| _55_/Y | fall | 1.01691 | 1.01691 | 0.0936226 | 0.093623 |
| _56_/A | fall | 1.01691 | 1.01691 | 0.0936226 | 0.093623 |
| _56_/Y | rise | 1.17734 | 1.17734 | 0.140776 | 0.140776 |
| _62_/A1 | rise | 1.17734 | 1.17734 | 0.140776 | 0.140776 |
| _62_/Y | fall | 1.32872 | 1.32872 | 0.0936226 | 0.093623 |
| _63_/A | fall | 1.32872 | 1.32872 | 0.0936226 | 0.093623 |
| _63_/Y | rise | 1.45618 | 1.45619 | 0.0986567 | 0.098657 |
| _73_/A | rise | 1.45618 | 1.45619 | 0.0986567 | 0.098657 |
| _73_/Y | fall | 1.5548 | 1.5548 | 0.0532864 | 0.053286 |
| _74_/A | fall | 1.5548 | 1.5548 | 0.0532864 | 0.053286 |
| _74_/Y | rise | 1.66271 | 1.66271 | 0.10466 | 0.10466 |
| cout | rise | 1.66271 | 1.66271 | 0.10466 | 0.10466 |

## Kit correlation

# Kit correlation: sky130_fd_sc_hd__inv_2, tt
Corner 1.80 V, 25 C; grid: the shipped table's 7 x 7 (input transition, load) points; relative error = (ours - kit) / |kit|.

| netlist | table | median \|rel. error\| | limit | max \|rel. error\| | mean rel. error | result |
|---|---|---|---|---|---|---|
| plain | cell_rise | 11.31% | 25% | 18.98% | +8.91% | pass |
| plain | cell_fall | 6.47% | 25% | 835.09% | -35.32% | pass |
| plain | rise_transition | 11.77% | 25% | 17.90% | +4.96% | pass |
| plain | fall_transition | 2.43% | 25% | 27.16% | -5.02% | pass |
| extracted | cell_rise | 14.99% | 20% | 33.24% | +15.72% | pass |
| extracted | cell_fall | 1.97% | 10% | 458.29% | -15.71% | pass |
| extracted | rise_transition | 16.98% | 20% | 29.58% | +13.56% | pass |
| extracted | fall_transition | 1.03% | 10% | 7.53% | +1.85% | pass |

Verdict: PASS: every table's median |rel. error| is within its limit

# Kit correlation: sky130_fd_sc_hd__nor2_1, tt
Corner 1.80 V, 25 C; grid: the shipped table's 7 x 7 (input transition, load) points; relative error = (ours - kit) / |kit|.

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

Verdict: PASS: every table's median |rel. error| is within its limit


## Not run

- every step ran
