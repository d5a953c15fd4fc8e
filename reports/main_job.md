# elasticdelay run report

## Run

- command: `elasticdelay run --sample std` (corner tt_055C_1v20)
- date: 2026-12-20 01:14 UTC; commit: bc41dbf+changes; unseen-point seed: 20261217; ngspice workers: 8
- result: elasticdelay run --sample std: every step ran and all 16 gates passed; exit 0
- time by step (wall / CPU, user plus system with every finished child process; this machine, this run): characterise 2387 s / 15178 s; unseen 636 s / 2804 s; eq2 3833 s / 19767 s; liberty 16 s / 16 s; reference 200 s / 1098 s; chain 5 s / 5 s; ring 34 s / 34 s; yosys 35 s / 35 s; correlate 226 s / 224 s

- std: cells INV_X1 (A->Y); INV_X4 (A->Y); NAND2_X1 (A->Y [B=1], B->Y [A=1]); NOR2_X1 (A->Y [B=0], B->Y [A=0]); AOI21_X1 (A1->Y [A2=1 B1=0], A2->Y [A1=1 B1=0], B1->Y [A1=0 A2=0], B1->Y [A1=0 A2=1], B1->Y [A1=1 A2=0]); MUX2_X1 (A0->Y [A1=0 S=0], A0->Y [A1=1 S=0], A1->Y [A0=0 S=1], A1->Y [A0=1 S=1], S->Y [A0=0 A1=1], S->Y [A0=1 A1=0]); 17 arc-states; sample: 7 supplies x 7 temperatures, 9 slews x 7 loads simulated; tables written 21 x 21
  - written std library holds: INV_X1, INV_X4, NAND2_X1, NOR2_X1, AOI21_X1, MUX2_X1
  - points per arc: 3185 (3087 arc points, 49 pin-capacitance points, 49 driver-waveform points shared by every arc at the same (V, T))
- ngspice sessions run this time: 153, points run: 14894 (the rest came from the cache)

## Gates

| gate | verdict | summary |
|---|---|---|
| unseen points, std: every arc-state (17 arc-states of 6 cells; worst <= 5% or 2 ps) | pass | 1632 values, 0 outside; worst AOI21_X1/std B1->Y [A1=0 A2=1] cell_rise at V=0.9093 T=34.34 slew=0.05109 load=0.1248: error 0.0192 (limit 0.05) |
| edge intervals of the sample, std: every arc-state (17 arc-states of 6 cells; worst <= 5% or 2 ps) | pass | 13056 values, 0 outside; worst AOI21_X1/std B1->Y [A1=0 A2=1] (edge intervals) cell_rise at V=0.925 T=-17.5 slew=0.01368 load=0.106: error 0.03993 (limit 0.05) |
| Liberty parse-back (required groups and attributes) | pass | 5 libraries checked; std: INV_X1, INV_X4, NAND2_X1, NOR2_X1, AOI21_X1, MUX2_X1 |
| OpenSTA reads every Liberty with no error or warning | pass | read ['elasticdelay_std_tt_055C_1v20', 'elasticdelay_std_tt_000C_0v96', 'elasticdelay_std_tt_105C_1v65', 'elasticdelay_std_tt_n20C_1v02', 'elasticdelay_std_tt_085C_1v45', 'elasticdelay_std_tt_055C_1v20', 'elasticdelay_lvt_tt_055C_1v20', 'elasticdelay_hvt_tt_055C_1v20', 'elasticdelay_g5v0d10v5_tt_055C_3v30'] |
| Liberty entries vs independent simulation (std) at tt_055C_1v20 | pass | 468 values, 0 outside; worst (std) INV_X4 A->Y input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14: error 0.01347 (limit 0.05) |
| Liberty entries vs independent simulation committed sample (std) at tt_055C_1v20 | pass | 468 values, 0 outside; worst committed sample (std) INV_X4 A->Y input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14: error 0.0167 (limit 0.05) |
| Liberty entries vs independent simulation committed sample (lvt) at tt_055C_1v20 | pass | 468 values, 0 outside; worst committed sample (lvt) INV_X4 A->Y input rise delay cell_fall at V=1.2 T=55 slew=0.6 load=0.026: error 0.02459 (limit 0.05) |
| Liberty entries vs independent simulation committed sample (hvt) at tt_055C_1v20 | pass | 468 values, 0 outside; worst committed sample (hvt) INV_X4 A->Y input fall delay cell_rise at V=1.2 T=55 slew=1.2 load=0.14: error 0.01116 (limit 0.05) |
| Liberty entries vs independent simulation committed sample (g5v0d10v5) at tt_055C_3v30 | pass | 19 values, 0 outside; worst committed sample (g5v0d10v5) INV_X1_5V0 A->Y input rise output transition fall_transition at V=3.3 T=55 slew=0.2 load=0.015: error 0.004104 (limit 0.05) |
| calculator vs OpenSTA stage by stage (|difference| <= 1e-05 ns) | pass | 20 values, 0 outside; worst chain X1/Y fall arrival (input rise): error 4.444e-07 (limit 1e-05) |
| calculator vs ngspice over the whole chain (<= 10%) | pass | 2 values, 0 outside; worst chain5 whole path, input rise: error 0.02136 (limit 0.1) |
| ring period vs ngspice (<= 10%) | pass | 5 values, 0 outside; worst ring of 5 INV_X1 (std) at tt_105C_1v65 period: error 0.03899 (limit 0.1) |
| Yosys maps the 4-bit adder and the 4-bit 4:1 multiplexer onto every 1.8 V library (std, lvt, hvt); a multiplexer mapping onto a library with MUX2_X1 holds one; every cell of each library is among its mappings; OpenSTA times them with no warning | pass | std: rca4 {'AOI21_X1': 4, 'INV_X1': 6, 'INV_X4': 10, 'NAND2_X1': 18, 'NOR2_X1': 7}, mux4 {'MUX2_X1': 12}; lvt: rca4 {'AOI21_X1': 2, 'INV_X1': 8, 'INV_X4': 8, 'NAND2_X1': 14, 'NOR2_X1': 13}, mux4 {'MUX2_X1': 12}; hvt: rca4 {'AOI21_X1': 3, 'INV_X1': 12, 'INV_X4': 4, 'NAND2_X1': 17, 'NOR2_X1': 9}, mux4 {'MUX2_X1': 12} |
| calculator vs OpenSTA along the mapped adder and 4:1 multiplexer on every 1.8 V library, pin by pin, the multiplexer's paths through MUX2 select pins (|difference| <= 1e-05 ns) | pass | 544 values, 0 outside; worst hvt rca4 [from any input to any output, rise start] _71_/Y fall arrival: error 5.729e-07 (limit 1e-05) |
| kit correlation of sky130_fd_sc_hd__inv_2 (plain and extracted medians against the shipped tt tables) | pass | PASS: every table's median /rel. error/ is within its limit |
| kit correlation of sky130_fd_sc_hd__nor2_1 (plain medians; the extracted netlist reported, not gated against the shipped tt tables) | pass | PASS: every table's median /rel. error/ is within its limit |

## Unseen points

std: 24 points drawn with seed 20261217, each run on every arc-state (17); worst AOI21_X1/std B1->Y [A1=0 A2=1] cell_rise at V=0.9093 T=34.34 slew=0.05109 load=0.1248: relative error 0.019204 against 0.05 allowed there, 0.384 of the bound (5% or 2 ps, whichever is larger).

| arc-state | worst value | error | allowed there | of the bound | outside |
|---|---|---|---|---|---|
| INV_X1/std A->Y | cell_rise at V=0.9093 T=34.34 slew=0.05109 load=0.1248 | 0.013697 | 0.05 | 0.274 | 0 of 96 |
| INV_X4/std A->Y | cell_rise at V=0.9093 T=34.34 slew=0.05109 load=0.1248 | 0.015027 | 0.05 | 0.301 | 0 of 96 |
| NAND2_X1/std A->Y [B=1] | cell_rise at V=0.9093 T=34.34 slew=0.05109 load=0.1248 | 0.013826 | 0.05 | 0.277 | 0 of 96 |
| NAND2_X1/std B->Y [A=1] | cell_rise at V=0.9093 T=34.34 slew=0.05109 load=0.1248 | 0.013721 | 0.05 | 0.274 | 0 of 96 |
| NOR2_X1/std A->Y [B=0] | cell_rise at V=0.9093 T=34.34 slew=0.05109 load=0.1248 | 0.018527 | 0.05 | 0.371 | 0 of 96 |
| NOR2_X1/std B->Y [A=0] | cell_rise at V=0.9093 T=34.34 slew=0.05109 load=0.1248 | 0.018713 | 0.05 | 0.374 | 0 of 96 |
| AOI21_X1/std A1->Y [A2=1 B1=0] | cell_rise at V=0.9093 T=34.34 slew=0.05109 load=0.1248 | 0.018843 | 0.05 | 0.377 | 0 of 96 |
| AOI21_X1/std A2->Y [A1=1 B1=0] | cell_rise at V=0.9093 T=34.34 slew=0.05109 load=0.1248 | 0.018688 | 0.05 | 0.374 | 0 of 96 |
| AOI21_X1/std B1->Y [A1=0 A2=0] | cell_rise at V=0.9093 T=34.34 slew=0.05109 load=0.1248 | 0.017699 | 0.05 | 0.354 | 0 of 96 |
| AOI21_X1/std B1->Y [A1=0 A2=1] | cell_rise at V=0.9093 T=34.34 slew=0.05109 load=0.1248 | 0.019204 | 0.05 | 0.384 | 0 of 96 |
| AOI21_X1/std B1->Y [A1=1 A2=0] | cell_rise at V=0.9093 T=34.34 slew=0.05109 load=0.1248 | 0.019013 | 0.05 | 0.38 | 0 of 96 |
| MUX2_X1/std A0->Y [A1=0 S=0] | rise_transition at V=1.737 T=77.62 slew=0.3993 load=0.1043 | 0.012941 | 0.05 | 0.259 | 0 of 96 |
| MUX2_X1/std A0->Y [A1=1 S=0] | rise_transition at V=1.737 T=77.62 slew=0.3993 load=0.1043 | 0.012941 | 0.05 | 0.259 | 0 of 96 |
| MUX2_X1/std A1->Y [A0=0 S=1] | rise_transition at V=1.737 T=77.62 slew=0.3993 load=0.1043 | 0.012947 | 0.05 | 0.259 | 0 of 96 |
| MUX2_X1/std A1->Y [A0=1 S=1] | rise_transition at V=1.737 T=77.62 slew=0.3993 load=0.1043 | 0.012947 | 0.05 | 0.259 | 0 of 96 |
| MUX2_X1/std S->Y [A0=0 A1=1] | rise_transition at V=1.737 T=77.62 slew=0.3993 load=0.1043 | 0.01293 | 0.05 | 0.259 | 0 of 96 |
| MUX2_X1/std S->Y [A0=1 A1=0] | rise_transition at V=1.737 T=77.62 slew=0.3993 load=0.1043 | 0.012882 | 0.05 | 0.258 | 0 of 96 |

std, the sample's edge intervals (the lowest and the highest supply interval crossed with the lowest and the highest temperature interval, each at its centre, crossed with the centre of every slew and load interval of the simulated nodes; 192 points an arc-state): worst AOI21_X1/std B1->Y [A1=0 A2=1] (edge intervals) cell_rise at V=0.925 T=-17.5 slew=0.01368 load=0.106: relative error 0.039934 against 0.05 allowed there, 0.799 of the bound; 0 of 13056 values outside it.

| arc-state | worst value at the edge intervals | error | allowed there | of the bound | outside |
|---|---|---|---|---|---|
| INV_X1/std A->Y | rise_transition at V=0.925 T=-17.5 slew=0.3134 load=0.0008136 | 0.030212 | 0.05 | 0.604 | 0 of 768 |
| INV_X4/std A->Y | cell_rise at V=0.925 T=-17.5 slew=0.01368 load=0.106 | 0.02946 | 0.05 | 0.589 | 0 of 768 |
| NAND2_X1/std A->Y [B=1] | rise_transition at V=0.925 T=-17.5 slew=0.3134 load=0.0008136 | 0.025939 | 0.05 | 0.519 | 0 of 768 |
| NAND2_X1/std B->Y [A=1] | fall_transition at V=0.925 T=-17.5 slew=0.08954 load=0.0008136 | 0.022948 | 0.05 | 0.459 | 0 of 768 |
| NOR2_X1/std A->Y [B=0] | cell_rise at V=0.925 T=-17.5 slew=0.01368 load=0.106 | 0.03842 | 0.05 | 0.768 | 0 of 768 |
| NOR2_X1/std B->Y [A=0] | cell_rise at V=0.925 T=-17.5 slew=0.01368 load=0.106 | 0.038497 | 0.05 | 0.77 | 0 of 768 |
| AOI21_X1/std A1->Y [A2=1 B1=0] | cell_rise at V=0.925 T=-17.5 slew=0.01368 load=0.106 | 0.039563 | 0.05 | 0.791 | 0 of 768 |
| AOI21_X1/std A2->Y [A1=1 B1=0] | cell_rise at V=0.925 T=-17.5 slew=0.01368 load=0.106 | 0.039365 | 0.05 | 0.787 | 0 of 768 |
| AOI21_X1/std B1->Y [A1=0 A2=0] | cell_rise at V=0.925 T=-17.5 slew=0.01368 load=0.106 | 0.036142 | 0.05 | 0.723 | 0 of 768 |
| AOI21_X1/std B1->Y [A1=0 A2=1] | cell_rise at V=0.925 T=-17.5 slew=0.01368 load=0.106 | 0.039934 | 0.05 | 0.799 | 0 of 768 |
| AOI21_X1/std B1->Y [A1=1 A2=0] | cell_rise at V=0.925 T=-17.5 slew=0.01368 load=0.106 | 0.039699 | 0.05 | 0.794 | 0 of 768 |
| MUX2_X1/std A0->Y [A1=0 S=0] | cell_rise at V=0.925 T=-17.5 slew=0.01368 load=0.106 | 0.019803 | 0.05 | 0.396 | 0 of 768 |
| MUX2_X1/std A0->Y [A1=1 S=0] | cell_rise at V=0.925 T=-17.5 slew=0.01368 load=0.106 | 0.019802 | 0.05 | 0.396 | 0 of 768 |
| MUX2_X1/std A1->Y [A0=0 S=1] | cell_rise at V=0.925 T=-17.5 slew=0.01368 load=0.106 | 0.019862 | 0.05 | 0.397 | 0 of 768 |
| MUX2_X1/std A1->Y [A0=1 S=1] | cell_rise at V=0.925 T=-17.5 slew=0.01368 load=0.106 | 0.019862 | 0.05 | 0.397 | 0 of 768 |
| MUX2_X1/std S->Y [A0=0 A1=1] | cell_rise at V=0.925 T=-17.5 slew=0.01368 load=0.106 | 0.020062 | 0.05 | 0.401 | 0 of 768 |
| MUX2_X1/std S->Y [A0=1 A1=0] | cell_rise at V=0.925 T=-17.5 slew=0.02559 load=0.106 | 0.020068 | 0.05 | 0.401 | 0 of 768 |

The specification's form (one quadratic in (Vdd, T) per node, fitted on the same sample; not shipped, not a gate: UNMET.md) at the same points: worst AOI21_X1/std A1->Y [A2=1 B1=0] (the specification's form) rise_transition at V=0.9308 T=7.13 slew=0.06321 load=0.01466: relative error 0.57739, 11.5 of the bound; 1183 of 1632 values outside it.

The local quadratic (a quadratic in (Vdd, T) per node over the 3 x 3 sample levels around the corner, fitted on the same sample; not shipped, not a gate: UNMET.md) at the same points: worst AOI21_X1/std B1->Y [A1=0 A2=1] (the local quadratic) rise_transition at V=1.304 T=-25.37 slew=0.02435 load=0.003296: relative error 0.12301, 2.46 of the bound; 120 of 1632 values outside it.

Each form at the same points, arc-state by arc-state: the worst value's share of the bound (values outside it).

| arc-state | shipped spline | the specification's quadratic | local quadratic |
|---|---|---|---|
| INV_X1/std A->Y | 0.274 | 8.13 (70 of 96) | 1.5 (3 of 96) |
| INV_X4/std A->Y | 0.301 | 10.3 (53 of 96) | 1.83 (6 of 96) |
| NAND2_X1/std A->Y [B=1] | 0.277 | 8.59 (75 of 96) | 1.61 (3 of 96) |
| NAND2_X1/std B->Y [A=1] | 0.274 | 8.47 (78 of 96) | 1.48 (3 of 96) |
| NOR2_X1/std A->Y [B=0] | 0.371 | 11.3 (70 of 96) | 2.34 (10 of 96) |
| NOR2_X1/std B->Y [A=0] | 0.374 | 11.3 (68 of 96) | 2.37 (10 of 96) |
| AOI21_X1/std A1->Y [A2=1 B1=0] | 0.377 | 11.5 (71 of 96) | 2.4 (10 of 96) |
| AOI21_X1/std A2->Y [A1=1 B1=0] | 0.374 | 11.4 (74 of 96) | 2.21 (10 of 96) |
| AOI21_X1/std B1->Y [A1=0 A2=0] | 0.354 | 11.1 (70 of 96) | 2.31 (9 of 96) |
| AOI21_X1/std B1->Y [A1=0 A2=1] | 0.384 | 11.5 (71 of 96) | 2.46 (10 of 96) |
| AOI21_X1/std B1->Y [A1=1 A2=0] | 0.38 | 11.4 (67 of 96) | 2.22 (10 of 96) |
| MUX2_X1/std A0->Y [A1=0 S=0] | 0.259 | 8.11 (69 of 96) | 1.44 (6 of 96) |
| MUX2_X1/std A0->Y [A1=1 S=0] | 0.259 | 8.11 (69 of 96) | 1.44 (6 of 96) |
| MUX2_X1/std A1->Y [A0=0 S=1] | 0.259 | 8.11 (69 of 96) | 1.43 (6 of 96) |
| MUX2_X1/std A1->Y [A0=1 S=1] | 0.259 | 8.11 (69 of 96) | 1.43 (6 of 96) |
| MUX2_X1/std S->Y [A0=0 A1=1] | 0.259 | 8.11 (71 of 96) | 1.45 (6 of 96) |
| MUX2_X1/std S->Y [A0=1 A1=0] | 0.258 | 8.11 (69 of 96) | 1.36 (6 of 96) |

## Eq. 2

std: the paper's eq. 2 exactly (D = P.theta + Q.theta^2, theta = [Vdd (V), T (C), Sin (ns), CL (pF)], lmfit), fitted to 1000 operating points an arc-state drawn with seed 20261218 uniformly over {'v': (0.9, 1.8), 't': (-30.0, 120.0), 'slew': (0.01, 1.5), 'load': (0.0005, 0.1725)}; ngspice points an arc-state: 1000 arc, 1000 pin-capacitance, and 1000 driver points shared by the flavour's arc-states.  Judged at the same 24 unseen points as the shipped form (seed 20261217); relative error over the four tables; a figure, not a gate.

| arc-state | eq. 2 worst | eq. 2 median | eq. 2 outside the bound | shipped worst | shipped median | shipped outside |
|---|---|---|---|---|---|---|
| INV_X1/std A->Y | 2.385 | 0.3977 | 88 of 96 | 0.0137 | 0.003636 | 0 of 96 |
| INV_X4/std A->Y | 3.686 | 0.3747 | 86 of 96 | 0.01503 | 0.003021 | 0 of 96 |
| NAND2_X1/std A->Y [B=1] | 2.391 | 0.3832 | 84 of 96 | 0.01383 | 0.003382 | 0 of 96 |
| NAND2_X1/std B->Y [A=1] | 2.044 | 0.4122 | 85 of 96 | 0.01372 | 0.002737 | 0 of 96 |
| NOR2_X1/std A->Y [B=0] | 1.991 | 0.3892 | 89 of 96 | 0.01853 | 0.002911 | 0 of 96 |
| NOR2_X1/std B->Y [A=0] | 2.336 | 0.35 | 85 of 96 | 0.01871 | 0.003232 | 0 of 96 |
| AOI21_X1/std A1->Y [A2=1 B1=0] | 1.903 | 0.389 | 89 of 96 | 0.01884 | 0.002794 | 0 of 96 |
| AOI21_X1/std A2->Y [A1=1 B1=0] | 1.665 | 0.3956 | 90 of 96 | 0.01869 | 0.002552 | 0 of 96 |
| AOI21_X1/std B1->Y [A1=0 A2=0] | 2.963 | 0.3532 | 84 of 96 | 0.0177 | 0.003218 | 0 of 96 |
| AOI21_X1/std B1->Y [A1=0 A2=1] | 2.578 | 0.3386 | 85 of 96 | 0.0192 | 0.003062 | 0 of 96 |
| AOI21_X1/std B1->Y [A1=1 A2=0] | 1.998 | 0.3552 | 88 of 96 | 0.01901 | 0.003088 | 0 of 96 |
| MUX2_X1/std A0->Y [A1=0 S=0] | 1.468 | 0.3304 | 90 of 96 | 0.01294 | 0.00281 | 0 of 96 |
| MUX2_X1/std A0->Y [A1=1 S=0] | 1.468 | 0.3304 | 90 of 96 | 0.01294 | 0.002812 | 0 of 96 |
| MUX2_X1/std A1->Y [A0=0 S=1] | 1.492 | 0.3304 | 90 of 96 | 0.01295 | 0.002775 | 0 of 96 |
| MUX2_X1/std A1->Y [A0=1 S=1] | 1.492 | 0.3305 | 90 of 96 | 0.01295 | 0.002776 | 0 of 96 |
| MUX2_X1/std S->Y [A0=0 A1=1] | 1.603 | 0.3325 | 91 of 96 | 0.01293 | 0.002662 | 0 of 96 |
| MUX2_X1/std S->Y [A0=1 A1=0] | 1.49 | 0.3208 | 87 of 96 | 0.01288 | 0.002852 | 0 of 96 |

## Independent reference

Each written library's entries against the independent reference (its own transistors, decks and driver edge) at the flavour's corner, cell by cell: the worst value by its share of the limit.

| flavour | corner | cell | values | outside | worst value | error | limit | of the limit |
|---|---|---|---|---|---|---|---|---|
| std | tt_055C_1v20 | INV_X1 | 19 | 0 | INV_X1 A->Y input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14 | 0.009787 | 0.05 | 0.196 |
| std | tt_055C_1v20 | INV_X4 | 19 | 0 | INV_X4 A->Y input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14 | 0.01347 | 0.05 | 0.269 |
| std | tt_055C_1v20 | NAND2_X1 | 70 | 0 | NAND2_X1 B->Y when A [A=1] input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14 | 0.008914 | 0.05 | 0.178 |
| std | tt_055C_1v20 | NOR2_X1 | 70 | 0 | NOR2_X1 A->Y when !B [B=0] input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14 | 0.00918 | 0.05 | 0.184 |
| std | tt_055C_1v20 | AOI21_X1 | 137 | 0 | AOI21_X1 B1->Y when !A1 & !A2 [A1=0 A2=0] input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14 | 0.01085 | 0.05 | 0.217 |
| std | tt_055C_1v20 | MUX2_X1 | 153 | 0 | MUX2_X1 S->Y when !A0 & A1 [A0=0 A1=1] input rise output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14 | 0.008744 | 0.05 | 0.175 |

## Chain

5-stage INV_X1 chain at tt_055C_1v20, input slew 0.1 ns, last load 0.005 pF; arrivals (ns) from the input's 50% crossing

| input | stage | edge | calculator | OpenSTA | ngspice | calc slew | OpenSTA slew | ngspice slew |
|---|---|---|---|---|---|---|---|---|
| rise | 1 | fall | 0.0825124 | 0.082512 | 0.0819035 | 0.0395153 | 0.039515 | 0.0399053 |
| rise | 2 | rise | 0.14318 | 0.14318 | 0.140239 | 0.0431299 | 0.04313 | 0.0429841 |
| rise | 3 | fall | 0.197867 | 0.197867 | 0.193888 | 0.0291162 | 0.029116 | 0.0286741 |
| rise | 4 | rise | 0.252912 | 0.252912 | 0.248946 | 0.0416129 | 0.041613 | 0.041248 |
| rise | 5 | fall | 0.335642 | 0.335642 | 0.328622 | 0.0586783 | 0.058678 | 0.0570333 |
| fall | 1 | rise | 0.0898456 | 0.089846 | 0.0898377 | 0.054079 | 0.054079 | 0.0549026 |
| fall | 2 | fall | 0.150421 | 0.150421 | 0.146805 | 0.0311516 | 0.031152 | 0.0296957 |
| fall | 3 | rise | 0.206585 | 0.206585 | 0.201133 | 0.0418993 | 0.041899 | 0.0424 |
| fall | 4 | fall | 0.260572 | 0.260572 | 0.254984 | 0.0288758 | 0.028876 | 0.0286048 |
| fall | 5 | rise | 0.356911 | 0.356911 | 0.350955 | 0.0975164 | 0.097516 | 0.0984717 |

## Ring

| flavour | corner | predicted period (ns) | ngspice period (ns) | error |
|---|---|---|---|---|
| std | tt_055C_1v20 | 0.543382 | 0.53765 | +1.07% |
| std | tt_000C_0v96 | 1.84894 | 1.88494 | -1.91% |
| std | tt_105C_1v65 | 0.271109 | 0.260935 | +3.90% |
| std | tt_n20C_1v02 | 1.49823 | 1.53682 | -2.51% |
| std | tt_085C_1v45 | 0.33849 | 0.329304 | +2.79% |

## Mapped design

Designs mapped by Yosys and ABC onto each 1.8 V library at tt_055C_1v20 (input transition 0.1 ns, output load 0.005 pF) and timed by OpenSTA and the calculator; compared at every pin of OpenSTA's worst paths with a rising and a falling start (the adder: any input to any output; the multiplexer: from each select input to an output ending rising and falling, through MUX2 select pins).

| flavour | design | cells (route) | holds MUX2 | rows compared | worst abs(calc - OpenSTA) ns |
|---|---|---|---|---|---|
| std | rca4 | AOI21_X1 x4, INV_X1 x6, INV_X4 x10, NAND2_X1 x18, NOR2_X1 x7 (abc+sizing) | no | 58 | 4.93e-07 |
| std | mux4 | MUX2_X1 x12 (abc+sizing) | yes | 40 | 3.79e-07 |
| lvt | rca4 | AOI21_X1 x2, INV_X1 x8, INV_X4 x8, NAND2_X1 x14, NOR2_X1 x13 (abc+sizing) | no | 48 | 4.99e-07 |
| lvt | mux4 | MUX2_X1 x12 (abc+sizing) | yes | 40 | 4.88e-07 |
| hvt | rca4 | AOI21_X1 x3, INV_X1 x12, INV_X4 x4, NAND2_X1 x17, NOR2_X1 x9 (abc+sizing) | no | 46 | 5.73e-07 |
| hvt | mux4 | MUX2_X1 x12 (abc+sizing) | yes | 40 | 4.76e-07 |

- std: this run's std library (<out>/liberty/elasticdelay_std_tt_055C_1v20.lib); it holds INV_X1, INV_X4, NAND2_X1, NOR2_X1, AOI21_X1, MUX2_X1; every one of them is in a mapping
- lvt: the committed lvt sample (this run characterised no cell of lvt) (samples/elasticdelay_lvt_tt_055C_1v20.lib); it holds INV_X1, INV_X4, NAND2_X1, NOR2_X1, AOI21_X1, MUX2_X1; every one of them is in a mapping
- hvt: the committed hvt sample (this run characterised no cell of hvt) (samples/elasticdelay_hvt_tt_055C_1v20.lib); it holds INV_X1, INV_X4, NAND2_X1, NOR2_X1, AOI21_X1, MUX2_X1; every one of them is in a mapping

std rca4 (4-bit ripple-carry adder), calculator against OpenSTA (ns):

| path | start | pin | edge | calculator | OpenSTA | calc slew | OpenSTA slew |
|---|---|---|---|---|---|---|---|
| from any input to any output | rise | b[0] | rise | 0 | 0 | 0.1 | 0.1 |
| from any input to any output | rise | _43_/B | rise | 0 | 0 | 0.1 | 0.1 |
| from any input to any output | rise | _43_/Y | fall | 0.152575 | 0.152575 | 0.104547 | 0.104547 |
| from any input to any output | rise | _44_/B | fall | 0.152575 | 0.152575 | 0.104547 | 0.104547 |
| from any input to any output | rise | _44_/Y | rise | 0.2651 | 0.2651 | 0.0607317 | 0.060732 |
| from any input to any output | rise | _45_/A | rise | 0.2651 | 0.2651 | 0.0607317 | 0.060732 |
| from any input to any output | rise | _45_/Y | fall | 0.336216 | 0.336216 | 0.0391681 | 0.039168 |
| from any input to any output | rise | _46_/A | fall | 0.336216 | 0.336216 | 0.0391681 | 0.039168 |
| from any input to any output | rise | _46_/Y | rise | 0.455413 | 0.455413 | 0.134768 | 0.134768 |
| from any input to any output | rise | _47_/A | rise | 0.455413 | 0.455413 | 0.134768 | 0.134768 |
| from any input to any output | rise | _47_/Y | fall | 0.541153 | 0.541153 | 0.0400293 | 0.040029 |
| from any input to any output | rise | _48_/B1 | fall | 0.541153 | 0.541153 | 0.0400293 | 0.040029 |
| from any input to any output | rise | _48_/Y | rise | 0.699328 | 0.699328 | 0.160054 | 0.160054 |
| from any input to any output | rise | _49_/A | rise | 0.699328 | 0.699328 | 0.160054 | 0.160054 |
| from any input to any output | rise | _49_/Y | fall | 0.796454 | 0.796454 | 0.0458458 | 0.045846 |
| from any input to any output | rise | _55_/A1 | fall | 0.796454 | 0.796454 | 0.0458458 | 0.045846 |
| from any input to any output | rise | _55_/Y | rise | 0.968243 | 0.968243 | 0.159792 | 0.159792 |
| from any input to any output | rise | _56_/A | rise | 0.968243 | 0.968243 | 0.159792 | 0.159792 |
| from any input to any output | rise | _56_/Y | fall | 1.06528 | 1.06528 | 0.0458064 | 0.045806 |
| from any input to any output | rise | _62_/A1 | fall | 1.06528 | 1.06528 | 0.0458064 | 0.045806 |
| from any input to any output | rise | _62_/Y | rise | 1.18597 | 1.18597 | 0.0930636 | 0.093064 |
| from any input to any output | rise | _63_/A | rise | 1.18597 | 1.18597 | 0.0930636 | 0.093064 |
| from any input to any output | rise | _63_/Y | fall | 1.29907 | 1.29907 | 0.0696934 | 0.069693 |
| from any input to any output | rise | _73_/A | fall | 1.29907 | 1.29907 | 0.0696934 | 0.069693 |
| from any input to any output | rise | _73_/Y | rise | 1.38418 | 1.38418 | 0.0635368 | 0.063537 |
| from any input to any output | rise | _74_/A | rise | 1.38418 | 1.38418 | 0.0635368 | 0.063537 |
| from any input to any output | rise | _74_/Y | fall | 1.49175 | 1.49175 | 0.0743226 | 0.074323 |
| from any input to any output | rise | cout | fall | 1.49175 | 1.49175 | 0.0743226 | 0.074323 |
| from any input to any output | fall | b[0] | fall | 0 | 0 | 0.1 | 0.1 |
| from any input to any output | fall | _41_/A | fall | 0 | 0 | 0.1 | 0.1 |
| from any input to any output | fall | _41_/Y | rise | 0.0738832 | 0.073883 | 0.0359136 | 0.035914 |
| from any input to any output | fall | _42_/B | rise | 0.0738832 | 0.073883 | 0.0359136 | 0.035914 |
| from any input to any output | fall | _42_/Y | fall | 0.185958 | 0.185958 | 0.0875126 | 0.087513 |
| from any input to any output | fall | _44_/A | fall | 0.185958 | 0.185958 | 0.0875126 | 0.087513 |
| from any input to any output | fall | _44_/Y | rise | 0.272822 | 0.272822 | 0.0607317 | 0.060732 |
| from any input to any output | fall | _45_/A | rise | 0.272822 | 0.272822 | 0.0607317 | 0.060732 |
| from any input to any output | fall | _45_/Y | fall | 0.343937 | 0.343937 | 0.0391681 | 0.039168 |
| from any input to any output | fall | _46_/A | fall | 0.343937 | 0.343937 | 0.0391681 | 0.039168 |
| from any input to any output | fall | _46_/Y | rise | 0.463135 | 0.463135 | 0.134768 | 0.134768 |
| from any input to any output | fall | _47_/A | rise | 0.463135 | 0.463135 | 0.134768 | 0.134768 |
| from any input to any output | fall | _47_/Y | fall | 0.548875 | 0.548875 | 0.0400293 | 0.040029 |
| from any input to any output | fall | _48_/B1 | fall | 0.548875 | 0.548875 | 0.0400293 | 0.040029 |
| from any input to any output | fall | _48_/Y | rise | 0.70705 | 0.70705 | 0.160054 | 0.160054 |
| from any input to any output | fall | _49_/A | rise | 0.70705 | 0.70705 | 0.160054 | 0.160054 |
| from any input to any output | fall | _49_/Y | fall | 0.804175 | 0.804175 | 0.0458458 | 0.045846 |
| from any input to any output | fall | _55_/A1 | fall | 0.804175 | 0.804175 | 0.0458458 | 0.045846 |
| from any input to any output | fall | _55_/Y | rise | 0.975965 | 0.975965 | 0.159792 | 0.159792 |
| from any input to any output | fall | _56_/A | rise | 0.975965 | 0.975965 | 0.159792 | 0.159792 |
| from any input to any output | fall | _56_/Y | fall | 1.073 | 1.073 | 0.0458064 | 0.045806 |
| from any input to any output | fall | _62_/A1 | fall | 1.073 | 1.073 | 0.0458064 | 0.045806 |
| from any input to any output | fall | _62_/Y | rise | 1.19369 | 1.19369 | 0.0930636 | 0.093064 |
| from any input to any output | fall | _63_/A | rise | 1.19369 | 1.19369 | 0.0930636 | 0.093064 |
| from any input to any output | fall | _63_/Y | fall | 1.30679 | 1.30679 | 0.0696934 | 0.069693 |
| from any input to any output | fall | _73_/A | fall | 1.30679 | 1.30679 | 0.0696934 | 0.069693 |
| from any input to any output | fall | _73_/Y | rise | 1.3919 | 1.3919 | 0.0635368 | 0.063537 |
| from any input to any output | fall | _74_/A | rise | 1.3919 | 1.3919 | 0.0635368 | 0.063537 |
| from any input to any output | fall | _74_/Y | fall | 1.49947 | 1.49947 | 0.0743226 | 0.074323 |
| from any input to any output | fall | cout | fall | 1.49947 | 1.49947 | 0.0743226 | 0.074323 |

std mux4 (4-bit 4:1 multiplexer), calculator against OpenSTA (ns):

| path | start | pin | edge | calculator | OpenSTA | calc slew | OpenSTA slew |
|---|---|---|---|---|---|---|---|
| from sel[0] to any output rise | rise | sel[0] | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output rise | rise | _14_/S | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output rise | rise | _14_/Y | rise | 0.232824 | 0.232824 | 0.0586718 | 0.058672 |
| from sel[0] to any output rise | rise | _16_/A0 | rise | 0.232824 | 0.232824 | 0.0586718 | 0.058672 |
| from sel[0] to any output rise | rise | _16_/Y | rise | 0.508139 | 0.508139 | 0.106841 | 0.106841 |
| from sel[0] to any output rise | rise | y[0] | rise | 0.508139 | 0.508139 | 0.106841 | 0.106841 |
| from sel[0] to any output rise | fall | sel[0] | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output rise | fall | _14_/S | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output rise | fall | _14_/Y | rise | 0.232824 | 0.232824 | 0.0586718 | 0.058672 |
| from sel[0] to any output rise | fall | _16_/A0 | rise | 0.232824 | 0.232824 | 0.0586718 | 0.058672 |
| from sel[0] to any output rise | fall | _16_/Y | rise | 0.508139 | 0.508139 | 0.106841 | 0.106841 |
| from sel[0] to any output rise | fall | y[0] | rise | 0.508139 | 0.508139 | 0.106841 | 0.106841 |
| from sel[0] to any output fall | rise | sel[0] | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output fall | rise | _15_/S | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output fall | rise | _15_/Y | fall | 0.247647 | 0.247647 | 0.0419901 | 0.04199 |
| from sel[0] to any output fall | rise | _16_/A1 | fall | 0.247647 | 0.247647 | 0.0419901 | 0.04199 |
| from sel[0] to any output fall | rise | _16_/Y | fall | 0.468856 | 0.468856 | 0.069271 | 0.069271 |
| from sel[0] to any output fall | rise | y[0] | fall | 0.468856 | 0.468856 | 0.069271 | 0.069271 |
| from sel[0] to any output fall | fall | sel[0] | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output fall | fall | _15_/S | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output fall | fall | _15_/Y | fall | 0.247647 | 0.247647 | 0.0419901 | 0.04199 |
| from sel[0] to any output fall | fall | _16_/A1 | fall | 0.247647 | 0.247647 | 0.0419901 | 0.04199 |
| from sel[0] to any output fall | fall | _16_/Y | fall | 0.468856 | 0.468856 | 0.069271 | 0.069271 |
| from sel[0] to any output fall | fall | y[0] | fall | 0.468856 | 0.468856 | 0.069271 | 0.069271 |
| from sel[1] to any output rise | rise | sel[1] | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output rise | rise | _16_/S | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output rise | rise | _16_/Y | rise | 0.274016 | 0.274016 | 0.106841 | 0.106841 |
| from sel[1] to any output rise | rise | y[0] | rise | 0.274016 | 0.274016 | 0.106841 | 0.106841 |
| from sel[1] to any output rise | fall | sel[1] | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output rise | fall | _16_/S | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output rise | fall | _16_/Y | rise | 0.274016 | 0.274016 | 0.106841 | 0.106841 |
| from sel[1] to any output rise | fall | y[0] | rise | 0.274016 | 0.274016 | 0.106841 | 0.106841 |
| from sel[1] to any output fall | rise | sel[1] | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output fall | rise | _16_/S | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output fall | rise | _16_/Y | fall | 0.278023 | 0.278023 | 0.069271 | 0.069271 |
| from sel[1] to any output fall | rise | y[0] | fall | 0.278023 | 0.278023 | 0.069271 | 0.069271 |
| from sel[1] to any output fall | fall | sel[1] | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output fall | fall | _16_/S | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output fall | fall | _16_/Y | fall | 0.278023 | 0.278023 | 0.069271 | 0.069271 |
| from sel[1] to any output fall | fall | y[0] | fall | 0.278023 | 0.278023 | 0.069271 | 0.069271 |

lvt rca4 (4-bit ripple-carry adder), calculator against OpenSTA (ns):

| path | start | pin | edge | calculator | OpenSTA | calc slew | OpenSTA slew |
|---|---|---|---|---|---|---|---|
| from any input to any output | rise | a[0] | rise | 0 | 0 | 0.1 | 0.1 |
| from any input to any output | rise | _47_/A | rise | 0 | 0 | 0.1 | 0.1 |
| from any input to any output | rise | _47_/Y | fall | 0.0564156 | 0.056416 | 0.0272656 | 0.027266 |
| from any input to any output | rise | _49_/A | fall | 0.0564156 | 0.056416 | 0.0272656 | 0.027266 |
| from any input to any output | rise | _49_/Y | rise | 0.257776 | 0.257776 | 0.236567 | 0.236567 |
| from any input to any output | rise | _50_/B | rise | 0.257776 | 0.257776 | 0.236567 | 0.236567 |
| from any input to any output | rise | _50_/Y | fall | 0.46745 | 0.46745 | 0.118949 | 0.118949 |
| from any input to any output | rise | _51_/A1 | fall | 0.46745 | 0.46745 | 0.118949 | 0.118949 |
| from any input to any output | rise | _51_/Y | rise | 0.692903 | 0.692903 | 0.235607 | 0.235607 |
| from any input to any output | rise | _52_/A | rise | 0.692903 | 0.692903 | 0.235607 | 0.235607 |
| from any input to any output | rise | _52_/Y | fall | 0.798395 | 0.798395 | 0.0624517 | 0.062452 |
| from any input to any output | rise | _58_/A1 | fall | 0.798395 | 0.798395 | 0.0624517 | 0.062452 |
| from any input to any output | rise | _58_/Y | rise | 0.957394 | 0.957394 | 0.166488 | 0.166488 |
| from any input to any output | rise | _59_/B | rise | 0.957394 | 0.957394 | 0.166488 | 0.166488 |
| from any input to any output | rise | _59_/Y | fall | 1.11483 | 1.11483 | 0.0975675 | 0.097568 |
| from any input to any output | rise | _60_/B | fall | 1.11483 | 1.11483 | 0.0975675 | 0.097568 |
| from any input to any output | rise | _60_/Y | rise | 1.23889 | 1.23889 | 0.144995 | 0.144995 |
| from any input to any output | rise | _61_/A | rise | 1.23889 | 1.23889 | 0.144995 | 0.144995 |
| from any input to any output | rise | _61_/Y | fall | 1.37187 | 1.37187 | 0.0756052 | 0.075605 |
| from any input to any output | rise | _71_/A | fall | 1.37187 | 1.37187 | 0.0756052 | 0.075605 |
| from any input to any output | rise | _71_/Y | rise | 1.46157 | 1.46157 | 0.0830184 | 0.083018 |
| from any input to any output | rise | _72_/A | rise | 1.46157 | 1.46157 | 0.0830184 | 0.083018 |
| from any input to any output | rise | _72_/Y | fall | 1.55538 | 1.55538 | 0.0576225 | 0.057623 |
| from any input to any output | rise | cout | fall | 1.55538 | 1.55538 | 0.0576225 | 0.057623 |
| from any input to any output | fall | a[0] | fall | 0 | 0 | 0.1 | 0.1 |
| from any input to any output | fall | _47_/A | fall | 0 | 0 | 0.1 | 0.1 |
| from any input to any output | fall | _47_/Y | rise | 0.0690688 | 0.069069 | 0.0563466 | 0.056347 |
| from any input to any output | fall | _49_/A | rise | 0.0690688 | 0.069069 | 0.0563466 | 0.056347 |
| from any input to any output | fall | _49_/Y | fall | 0.191305 | 0.191305 | 0.0810456 | 0.081046 |
| from any input to any output | fall | _50_/B | fall | 0.191305 | 0.191305 | 0.0810456 | 0.081046 |
| from any input to any output | fall | _50_/Y | rise | 0.397312 | 0.397312 | 0.264438 | 0.264438 |
| from any input to any output | fall | _51_/A1 | rise | 0.397312 | 0.397312 | 0.264438 | 0.264438 |
| from any input to any output | fall | _51_/Y | fall | 0.652351 | 0.652351 | 0.151034 | 0.151034 |
| from any input to any output | fall | _52_/A | fall | 0.652351 | 0.652351 | 0.151034 | 0.151034 |
| from any input to any output | fall | _52_/Y | rise | 0.757364 | 0.757364 | 0.091444 | 0.091444 |
| from any input to any output | fall | _58_/A1 | rise | 0.757364 | 0.757364 | 0.091444 | 0.091444 |
| from any input to any output | fall | _58_/Y | fall | 0.896671 | 0.896671 | 0.105851 | 0.105851 |
| from any input to any output | fall | _59_/B | fall | 0.896671 | 0.896671 | 0.105851 | 0.105851 |
| from any input to any output | fall | _59_/Y | rise | 1.08773 | 1.08773 | 0.233933 | 0.233933 |
| from any input to any output | fall | _60_/B | rise | 1.08773 | 1.08773 | 0.233933 | 0.233933 |
| from any input to any output | fall | _60_/Y | fall | 1.2425 | 1.2425 | 0.0953035 | 0.095304 |
| from any input to any output | fall | _61_/A | fall | 1.2425 | 1.2425 | 0.0953035 | 0.095304 |
| from any input to any output | fall | _61_/Y | rise | 1.38655 | 1.38655 | 0.143342 | 0.143342 |
| from any input to any output | fall | _71_/A | rise | 1.38655 | 1.38655 | 0.143342 | 0.143342 |
| from any input to any output | fall | _71_/Y | fall | 1.49238 | 1.49238 | 0.0562709 | 0.056271 |
| from any input to any output | fall | _72_/A | fall | 1.49238 | 1.49238 | 0.0562709 | 0.056271 |
| from any input to any output | fall | _72_/Y | rise | 1.58302 | 1.58302 | 0.0939894 | 0.093989 |
| from any input to any output | fall | cout | rise | 1.58302 | 1.58302 | 0.0939894 | 0.093989 |

lvt mux4 (4-bit 4:1 multiplexer), calculator against OpenSTA (ns):

| path | start | pin | edge | calculator | OpenSTA | calc slew | OpenSTA slew |
|---|---|---|---|---|---|---|---|
| from sel[0] to any output rise | rise | sel[0] | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output rise | rise | _14_/S | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output rise | rise | _14_/Y | rise | 0.241422 | 0.241422 | 0.0910231 | 0.091023 |
| from sel[0] to any output rise | rise | _16_/A0 | rise | 0.241422 | 0.241422 | 0.0910231 | 0.091023 |
| from sel[0] to any output rise | rise | _16_/Y | rise | 0.510072 | 0.510072 | 0.0991794 | 0.099179 |
| from sel[0] to any output rise | rise | y[0] | rise | 0.510072 | 0.510072 | 0.0991794 | 0.099179 |
| from sel[0] to any output rise | fall | sel[0] | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output rise | fall | _14_/S | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output rise | fall | _14_/Y | rise | 0.241422 | 0.241422 | 0.0910231 | 0.091023 |
| from sel[0] to any output rise | fall | _16_/A0 | rise | 0.241422 | 0.241422 | 0.0910231 | 0.091023 |
| from sel[0] to any output rise | fall | _16_/Y | rise | 0.510072 | 0.510072 | 0.0991794 | 0.099179 |
| from sel[0] to any output rise | fall | y[0] | rise | 0.510072 | 0.510072 | 0.0991794 | 0.099179 |
| from sel[0] to any output fall | rise | sel[0] | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output fall | rise | _15_/S | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output fall | rise | _15_/Y | fall | 0.256817 | 0.256817 | 0.0485045 | 0.048505 |
| from sel[0] to any output fall | rise | _16_/A1 | fall | 0.256817 | 0.256817 | 0.0485045 | 0.048505 |
| from sel[0] to any output fall | rise | _16_/Y | fall | 0.484117 | 0.484117 | 0.0586928 | 0.058693 |
| from sel[0] to any output fall | rise | y[0] | fall | 0.484117 | 0.484117 | 0.0586928 | 0.058693 |
| from sel[0] to any output fall | fall | sel[0] | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output fall | fall | _15_/S | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output fall | fall | _15_/Y | fall | 0.256817 | 0.256817 | 0.0485045 | 0.048505 |
| from sel[0] to any output fall | fall | _16_/A1 | fall | 0.256817 | 0.256817 | 0.0485045 | 0.048505 |
| from sel[0] to any output fall | fall | _16_/Y | fall | 0.484117 | 0.484117 | 0.0586928 | 0.058693 |
| from sel[0] to any output fall | fall | y[0] | fall | 0.484117 | 0.484117 | 0.0586928 | 0.058693 |
| from sel[1] to any output rise | rise | sel[1] | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output rise | rise | _16_/S | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output rise | rise | _16_/Y | rise | 0.248423 | 0.248423 | 0.0991794 | 0.099179 |
| from sel[1] to any output rise | rise | y[0] | rise | 0.248423 | 0.248423 | 0.0991794 | 0.099179 |
| from sel[1] to any output rise | fall | sel[1] | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output rise | fall | _16_/S | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output rise | fall | _16_/Y | rise | 0.248423 | 0.248423 | 0.0991794 | 0.099179 |
| from sel[1] to any output rise | fall | y[0] | rise | 0.248423 | 0.248423 | 0.0991794 | 0.099179 |
| from sel[1] to any output fall | rise | sel[1] | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output fall | rise | _16_/S | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output fall | rise | _16_/Y | fall | 0.26938 | 0.26938 | 0.0586928 | 0.058693 |
| from sel[1] to any output fall | rise | y[0] | fall | 0.26938 | 0.26938 | 0.0586928 | 0.058693 |
| from sel[1] to any output fall | fall | sel[1] | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output fall | fall | _16_/S | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output fall | fall | _16_/Y | fall | 0.26938 | 0.26938 | 0.0586928 | 0.058693 |
| from sel[1] to any output fall | fall | y[0] | fall | 0.26938 | 0.26938 | 0.0586928 | 0.058693 |

hvt rca4 (4-bit ripple-carry adder), calculator against OpenSTA (ns):

| path | start | pin | edge | calculator | OpenSTA | calc slew | OpenSTA slew |
|---|---|---|---|---|---|---|---|
| from any input to any output | rise | a[0] | rise | 0 | 0 | 0.1 | 0.1 |
| from any input to any output | rise | _41_/A | rise | 0 | 0 | 0.1 | 0.1 |
| from any input to any output | rise | _41_/Y | fall | 0.0617328 | 0.061733 | 0.0239953 | 0.023995 |
| from any input to any output | rise | _43_/A | fall | 0.0617328 | 0.061733 | 0.0239953 | 0.023995 |
| from any input to any output | rise | _43_/Y | rise | 0.305996 | 0.305996 | 0.224981 | 0.224981 |
| from any input to any output | rise | _44_/B | rise | 0.305996 | 0.305996 | 0.224981 | 0.224981 |
| from any input to any output | rise | _44_/Y | fall | 0.504483 | 0.504483 | 0.105238 | 0.105238 |
| from any input to any output | rise | _45_/A1 | fall | 0.504483 | 0.504483 | 0.105238 | 0.105238 |
| from any input to any output | rise | _45_/Y | rise | 0.828118 | 0.828118 | 0.261457 | 0.261457 |
| from any input to any output | rise | _46_/A | rise | 0.828118 | 0.828118 | 0.261457 | 0.261457 |
| from any input to any output | rise | _46_/Y | fall | 0.956788 | 0.956788 | 0.056667 | 0.056667 |
| from any input to any output | rise | _52_/A1 | fall | 0.956788 | 0.956788 | 0.056667 | 0.056667 |
| from any input to any output | rise | _52_/Y | rise | 1.24596 | 1.24596 | 0.261637 | 0.261637 |
| from any input to any output | rise | _53_/A | rise | 1.24596 | 1.24596 | 0.261637 | 0.261637 |
| from any input to any output | rise | _53_/Y | fall | 1.37468 | 1.37468 | 0.0566922 | 0.056692 |
| from any input to any output | rise | _59_/A1 | fall | 1.37468 | 1.37468 | 0.0566922 | 0.056692 |
| from any input to any output | rise | _59_/Y | rise | 1.57686 | 1.57686 | 0.152426 | 0.152426 |
| from any input to any output | rise | _60_/A | rise | 1.57686 | 1.57686 | 0.152426 | 0.152426 |
| from any input to any output | rise | _60_/Y | fall | 1.71546 | 1.71546 | 0.0761215 | 0.076121 |
| from any input to any output | rise | _70_/A | fall | 1.71546 | 1.71546 | 0.0761215 | 0.076121 |
| from any input to any output | rise | _70_/Y | rise | 1.85003 | 1.85004 | 0.0993236 | 0.099324 |
| from any input to any output | rise | _71_/A | rise | 1.85003 | 1.85004 | 0.0993236 | 0.099324 |
| from any input to any output | rise | _71_/Y | fall | 1.9785 | 1.9785 | 0.0816168 | 0.081617 |
| from any input to any output | rise | cout | fall | 1.9785 | 1.9785 | 0.0816168 | 0.081617 |
| from any input to any output | fall | a[0] | fall | 0 | 0 | 0.1 | 0.1 |
| from any input to any output | fall | _40_/A | fall | 0 | 0 | 0.1 | 0.1 |
| from any input to any output | fall | _40_/Y | rise | 0.228432 | 0.228432 | 0.138158 | 0.138158 |
| from any input to any output | fall | _44_/A | rise | 0.228432 | 0.228432 | 0.138158 | 0.138158 |
| from any input to any output | fall | _44_/Y | fall | 0.397555 | 0.397555 | 0.105238 | 0.105238 |
| from any input to any output | fall | _45_/A1 | fall | 0.397555 | 0.397555 | 0.105238 | 0.105238 |
| from any input to any output | fall | _45_/Y | rise | 0.721191 | 0.721191 | 0.261457 | 0.261457 |
| from any input to any output | fall | _46_/A | rise | 0.721191 | 0.721191 | 0.261457 | 0.261457 |
| from any input to any output | fall | _46_/Y | fall | 0.84986 | 0.84986 | 0.056667 | 0.056667 |
| from any input to any output | fall | _52_/A1 | fall | 0.84986 | 0.84986 | 0.056667 | 0.056667 |
| from any input to any output | fall | _52_/Y | rise | 1.13903 | 1.13904 | 0.261637 | 0.261637 |
| from any input to any output | fall | _53_/A | rise | 1.13903 | 1.13904 | 0.261637 | 0.261637 |
| from any input to any output | fall | _53_/Y | fall | 1.26776 | 1.26775 | 0.0566922 | 0.056692 |
| from any input to any output | fall | _59_/A1 | fall | 1.26776 | 1.26775 | 0.0566922 | 0.056692 |
| from any input to any output | fall | _59_/Y | rise | 1.46993 | 1.46993 | 0.152426 | 0.152426 |
| from any input to any output | fall | _60_/A | rise | 1.46993 | 1.46993 | 0.152426 | 0.152426 |
| from any input to any output | fall | _60_/Y | fall | 1.60854 | 1.60854 | 0.0761215 | 0.076121 |
| from any input to any output | fall | _70_/A | fall | 1.60854 | 1.60854 | 0.0761215 | 0.076121 |
| from any input to any output | fall | _70_/Y | rise | 1.74311 | 1.74311 | 0.0993236 | 0.099324 |
| from any input to any output | fall | _71_/A | rise | 1.74311 | 1.74311 | 0.0993236 | 0.099324 |
| from any input to any output | fall | _71_/Y | fall | 1.87158 | 1.87158 | 0.0816168 | 0.081617 |
| from any input to any output | fall | cout | fall | 1.87158 | 1.87158 | 0.0816168 | 0.081617 |

hvt mux4 (4-bit 4:1 multiplexer), calculator against OpenSTA (ns):

| path | start | pin | edge | calculator | OpenSTA | calc slew | OpenSTA slew |
|---|---|---|---|---|---|---|---|
| from sel[0] to any output rise | rise | sel[0] | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output rise | rise | _14_/S | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output rise | rise | _14_/Y | rise | 0.317176 | 0.317176 | 0.0801501 | 0.08015 |
| from sel[0] to any output rise | rise | _16_/A0 | rise | 0.317176 | 0.317176 | 0.0801501 | 0.08015 |
| from sel[0] to any output rise | rise | _16_/Y | rise | 0.677858 | 0.677858 | 0.17211 | 0.17211 |
| from sel[0] to any output rise | rise | y[0] | rise | 0.677858 | 0.677858 | 0.17211 | 0.17211 |
| from sel[0] to any output rise | fall | sel[0] | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output rise | fall | _14_/S | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output rise | fall | _14_/Y | rise | 0.317176 | 0.317176 | 0.0801501 | 0.08015 |
| from sel[0] to any output rise | fall | _16_/A0 | rise | 0.317176 | 0.317176 | 0.0801501 | 0.08015 |
| from sel[0] to any output rise | fall | _16_/Y | rise | 0.677858 | 0.677858 | 0.17211 | 0.17211 |
| from sel[0] to any output rise | fall | y[0] | rise | 0.677858 | 0.677858 | 0.17211 | 0.17211 |
| from sel[0] to any output fall | rise | sel[0] | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output fall | rise | _15_/S | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output fall | rise | _15_/Y | fall | 0.299421 | 0.299421 | 0.0469585 | 0.046958 |
| from sel[0] to any output fall | rise | _16_/A1 | fall | 0.299421 | 0.299421 | 0.0469585 | 0.046958 |
| from sel[0] to any output fall | rise | _16_/Y | fall | 0.611383 | 0.611383 | 0.0789023 | 0.078902 |
| from sel[0] to any output fall | rise | y[0] | fall | 0.611383 | 0.611383 | 0.0789023 | 0.078902 |
| from sel[0] to any output fall | fall | sel[0] | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output fall | fall | _15_/S | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output fall | fall | _15_/Y | fall | 0.299421 | 0.299421 | 0.0469585 | 0.046958 |
| from sel[0] to any output fall | fall | _16_/A1 | fall | 0.299421 | 0.299421 | 0.0469585 | 0.046958 |
| from sel[0] to any output fall | fall | _16_/Y | fall | 0.611383 | 0.611383 | 0.0789023 | 0.078902 |
| from sel[0] to any output fall | fall | y[0] | fall | 0.611383 | 0.611383 | 0.0789023 | 0.078902 |
| from sel[1] to any output rise | rise | sel[1] | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output rise | rise | _16_/S | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output rise | rise | _16_/Y | rise | 0.389872 | 0.389872 | 0.17211 | 0.17211 |
| from sel[1] to any output rise | rise | y[0] | rise | 0.389872 | 0.389872 | 0.17211 | 0.17211 |
| from sel[1] to any output rise | fall | sel[1] | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output rise | fall | _16_/S | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output rise | fall | _16_/Y | rise | 0.389872 | 0.389872 | 0.17211 | 0.17211 |
| from sel[1] to any output rise | fall | y[0] | rise | 0.389872 | 0.389872 | 0.17211 | 0.17211 |
| from sel[1] to any output fall | rise | sel[1] | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output fall | rise | _16_/S | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output fall | rise | _16_/Y | fall | 0.337542 | 0.337542 | 0.0789023 | 0.078902 |
| from sel[1] to any output fall | rise | y[0] | fall | 0.337542 | 0.337542 | 0.0789023 | 0.078902 |
| from sel[1] to any output fall | fall | sel[1] | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output fall | fall | _16_/S | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output fall | fall | _16_/Y | fall | 0.337542 | 0.337542 | 0.0789023 | 0.078902 |
| from sel[1] to any output fall | fall | y[0] | fall | 0.337542 | 0.337542 | 0.0789023 | 0.078902 |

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
