# elasticdelay run report

## Run

- command: `elasticdelay run` (corner tt_055C_1v20)
- date: 2026-12-18 22:26 UTC; commit: 4e02df8; unseen-point seed: 20261217; ngspice workers: 3
- result: elasticdelay run: every step ran and all 24 gates passed; exit 0

- std: cells INV_X1 (A->Y); INV_X4 (A->Y); NAND2_X1 (A->Y [B=1], B->Y [A=1]); NOR2_X1 (A->Y [B=0], B->Y [A=0]); AOI21_X1 (A1->Y [A2=1 B1=0], A2->Y [A1=1 B1=0], B1->Y [A1=0 A2=0], B1->Y [A1=0 A2=1], B1->Y [A1=1 A2=0]); MUX2_X1 (A0->Y [A1=0 S=0], A0->Y [A1=1 S=0], A1->Y [A0=0 S=1], A1->Y [A0=1 S=1], S->Y [A0=0 A1=1], S->Y [A0=1 A1=0]); 17 arc-states; sample: 7 supplies x 6 temperatures, 9 slews x 7 loads simulated; tables written 21 x 21
  - written std library holds: INV_X1, INV_X4, NAND2_X1, NOR2_X1, AOI21_X1, MUX2_X1
  - points per arc: 2730 (2646 arc points, 42 pin-capacitance points, 42 driver-waveform points shared by every arc at the same (V, T))
- lvt: cells INV_X1 (A->Y); INV_X4 (A->Y); NAND2_X1 (A->Y [B=1], B->Y [A=1]); NOR2_X1 (A->Y [B=0], B->Y [A=0]); AOI21_X1 (A1->Y [A2=1 B1=0], A2->Y [A1=1 B1=0], B1->Y [A1=0 A2=0], B1->Y [A1=0 A2=1], B1->Y [A1=1 A2=0]); MUX2_X1 (A0->Y [A1=0 S=0], A0->Y [A1=1 S=0], A1->Y [A0=0 S=1], A1->Y [A0=1 S=1], S->Y [A0=0 A1=1], S->Y [A0=1 A1=0]); 17 arc-states; sample: 7 supplies x 6 temperatures, 9 slews x 7 loads simulated; tables written 21 x 21
  - written lvt library holds: INV_X1, INV_X4, NAND2_X1, NOR2_X1, AOI21_X1, MUX2_X1
  - points per arc: 2730 (2646 arc points, 42 pin-capacitance points, 42 driver-waveform points shared by every arc at the same (V, T))
- hvt: cells INV_X1 (A->Y); INV_X4 (A->Y); NAND2_X1 (A->Y [B=1], B->Y [A=1]); NOR2_X1 (A->Y [B=0], B->Y [A=0]); AOI21_X1 (A1->Y [A2=1 B1=0], A2->Y [A1=1 B1=0], B1->Y [A1=0 A2=0], B1->Y [A1=0 A2=1], B1->Y [A1=1 A2=0]); MUX2_X1 (A0->Y [A1=0 S=0], A0->Y [A1=1 S=0], A1->Y [A0=0 S=1], A1->Y [A0=1 S=1], S->Y [A0=0 A1=1], S->Y [A0=1 A1=0]); 17 arc-states; sample: 7 supplies x 6 temperatures, 9 slews x 7 loads simulated; tables written 21 x 21
  - written hvt library holds: INV_X1, INV_X4, NAND2_X1, NOR2_X1, AOI21_X1, MUX2_X1
  - points per arc: 2730 (2646 arc points, 42 pin-capacitance points, 42 driver-waveform points shared by every arc at the same (V, T))
- g5v0d10v5: cells INV_X1_5V0 (A->Y); 1 arc-states; sample: 7 supplies x 6 temperatures, 9 slews x 7 loads simulated; tables written 21 x 21
  - written g5v0d10v5 library holds: INV_X1_5V0
  - points per arc: 2730 (2646 arc points, 42 pin-capacitance points, 42 driver-waveform points shared by every arc at the same (V, T))
- ngspice sessions run this time: 0, points run: 0 (the rest came from the cache)

## Gates

| gate | verdict | summary |
|---|---|---|
| unseen points, std: every arc-state (17 arc-states of 6 cells; worst <= 5% or 2 ps) | pass | 1632 values, 0 outside; worst AOI21_X1/std B1->Y [A1=1 A2=0] fall_transition at V=0.9916 T=33.03 slew=0.9614 load=0.001147: error 0.02371 (limit 0.05) |
| unseen points, lvt: every arc-state (17 arc-states of 6 cells; worst <= 5% or 2 ps) | pass | 1632 values, 0 outside; worst NAND2_X1/lvt B->Y [A=1] fall_transition at V=0.9916 T=33.03 slew=0.9614 load=0.001147: error 0.03586 (limit 0.05) |
| unseen points, hvt: every arc-state (17 arc-states of 6 cells; worst <= 5% or 2 ps) | pass | 1632 values, 0 outside; worst INV_X4/hvt A->Y rise_transition at V=0.9956 T=110.8 slew=0.5844 load=0.01847: error 0.02008 (limit 0.05) |
| unseen points, g5v0d10v5: every arc-state (1 arc-states of 1 cells; worst <= 5% or 2 ps) | pass | 96 values, 0 outside; worst INV_X1_5V0/g5v0d10v5 A->Y cell_fall at V=2.755 T=33.03 slew=2.124 load=0.002732: error 0.004898 (limit 0.05) |
| Liberty parse-back (required groups and attributes) | pass | 12 libraries checked; std: INV_X1, INV_X4, NAND2_X1, NOR2_X1, AOI21_X1, MUX2_X1; lvt: INV_X1, INV_X4, NAND2_X1, NOR2_X1, AOI21_X1, MUX2_X1; hvt: INV_X1, INV_X4, NAND2_X1, NOR2_X1, AOI21_X1, MUX2_X1; g5v0d10v5: INV_X1_5V0 |
| OpenSTA reads every Liberty with no error or warning | pass | read ['elasticdelay_std_tt_055C_1v20', 'elasticdelay_std_tt_000C_0v96', 'elasticdelay_std_tt_105C_1v65', 'elasticdelay_std_tt_n20C_1v02', 'elasticdelay_std_tt_085C_1v45', 'elasticdelay_lvt_tt_055C_1v20', 'elasticdelay_lvt_tt_095C_1v30', 'elasticdelay_hvt_tt_055C_1v20', 'elasticdelay_hvt_tt_095C_1v30', 'elasticdelay_g5v0d10v5_tt_055C_3v30', 'elasticdelay_g5v0d10v5_tt_000C_3v20', 'elasticdelay_g5v0d |
| Liberty entries vs independent simulation (std) at tt_055C_1v20 | pass | 468 values, 0 outside; worst (std) INV_X4 A->Y input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14: error 0.0132 (limit 0.05) |
| Liberty entries vs independent simulation committed sample (std) at tt_055C_1v20 | pass | 468 values, 0 outside; worst committed sample (std) INV_X4 A->Y input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14: error 0.0132 (limit 0.05) |
| Liberty entries vs independent simulation (lvt) at tt_055C_1v20 | pass | 468 values, 0 outside; worst (lvt) INV_X4 A->Y input rise output transition fall_transition at V=1.2 T=55 slew=1.2 load=0.14: error 0.0198 (limit 0.05) |
| Liberty entries vs independent simulation committed sample (lvt) at tt_055C_1v20 | pass | 468 values, 0 outside; worst committed sample (lvt) INV_X4 A->Y input rise output transition fall_transition at V=1.2 T=55 slew=1.2 load=0.14: error 0.0198 (limit 0.05) |
| Liberty entries vs independent simulation (hvt) at tt_055C_1v20 | pass | 468 values, 0 outside; worst (hvt) INV_X4 A->Y input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14: error 0.01138 (limit 0.05) |
| Liberty entries vs independent simulation committed sample (hvt) at tt_055C_1v20 | pass | 468 values, 0 outside; worst committed sample (hvt) INV_X4 A->Y input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14: error 0.01138 (limit 0.05) |
| Liberty entries vs independent simulation (g5v0d10v5) at tt_055C_3v30 | pass | 19 values, 0 outside; worst (g5v0d10v5) INV_X1_5V0 A->Y input rise output transition fall_transition at V=3.3 T=55 slew=2.8 load=0.063: error 0.002607 (limit 0.05) |
| Liberty entries vs independent simulation committed sample (g5v0d10v5) at tt_055C_3v30 | pass | 19 values, 0 outside; worst committed sample (g5v0d10v5) INV_X1_5V0 A->Y input rise output transition fall_transition at V=3.3 T=55 slew=2.8 load=0.063: error 0.002607 (limit 0.05) |
| calculator vs OpenSTA stage by stage (|difference| <= 1e-05 ns) | pass | 20 values, 0 outside; worst chain X2/Y fall arrival (input fall): error 4.974e-07 (limit 1e-05) |
| calculator vs ngspice over the whole chain (<= 10%) | pass | 2 values, 0 outside; worst chain5 whole path, input rise: error 0.02488 (limit 0.1) |
| ring period vs ngspice (<= 10%) | pass | 5 values, 0 outside; worst ring of 5 INV_X1 (std) at tt_105C_1v65 period: error 0.04269 (limit 0.1) |
| ring period vs ngspice (<= 10%) | pass | 2 values, 0 outside; worst ring of 5 INV_X1 (lvt) at tt_095C_1v30 period: error 0.07071 (limit 0.1) |
| ring period vs ngspice (<= 10%) | pass | 2 values, 0 outside; worst ring of 5 INV_X1 (hvt) at tt_095C_1v30 period: error 0.01728 (limit 0.1) |
| ring period vs ngspice (<= 10%) | pass | 2 values, 0 outside; worst ring of 5 INV_X1_5V0 (g5v0d10v5) at tt_100C_4v70 period: error 0.07386 (limit 0.1) |
| Yosys maps the 4-bit adder and the 4-bit 4:1 multiplexer onto every 1.8 V library (std, lvt, hvt); a multiplexer mapping onto a library with MUX2_X1 holds one; every cell of each library is among its mappings; OpenSTA times them with no warning | pass | std: rca4 {'AOI21_X1': 4, 'INV_X1': 6, 'INV_X4': 10, 'NAND2_X1': 18, 'NOR2_X1': 7}, mux4 {'MUX2_X1': 12}; lvt: rca4 {'AOI21_X1': 2, 'INV_X1': 8, 'INV_X4': 8, 'NAND2_X1': 14, 'NOR2_X1': 13}, mux4 {'MUX2_X1': 12}; hvt: rca4 {'AOI21_X1': 3, 'INV_X1': 12, 'INV_X4': 4, 'NAND2_X1': 17, 'NOR2_X1': 9}, mux4 {'MUX2_X1': 12} |
| calculator vs OpenSTA along the mapped adder and 4:1 multiplexer on every 1.8 V library, pin by pin, the multiplexer's paths through MUX2 select pins (|difference| <= 1e-05 ns) | pass | 544 values, 0 outside; worst hvt rca4 [from any input to any output, rise start] _71_/Y fall arrival: error 5.729e-07 (limit 1e-05) |
| kit correlation of sky130_fd_sc_hd__inv_2 (plain and extracted medians against the shipped tt tables) | pass | PASS: every table's median /rel. error/ is within its limit |
| kit correlation of sky130_fd_sc_hd__nor2_1 (plain medians; the extracted netlist reported, not gated against the shipped tt tables) | pass | PASS: every table's median /rel. error/ is within its limit |

## Unseen points

std: 24 points drawn with seed 20261217, each run on every arc-state (17); worst AOI21_X1/std B1->Y [A1=1 A2=0] fall_transition at V=0.9916 T=33.03 slew=0.9614 load=0.001147: relative error 0.023714 against 0.05 allowed there, 0.474 of the bound (5% or 2 ps, whichever is larger).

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
| MUX2_X1/std A0->Y [A1=0 S=0] | rise_transition at V=1.319 T=-22.21 slew=0.01471 load=0.04105 | 0.013508 | 0.05 | 0.27 | 0 of 96 |
| MUX2_X1/std A0->Y [A1=1 S=0] | rise_transition at V=1.319 T=-22.21 slew=0.01471 load=0.04105 | 0.013508 | 0.05 | 0.27 | 0 of 96 |
| MUX2_X1/std A1->Y [A0=0 S=1] | rise_transition at V=1.319 T=-22.21 slew=0.01471 load=0.04105 | 0.013507 | 0.05 | 0.27 | 0 of 96 |
| MUX2_X1/std A1->Y [A0=1 S=1] | rise_transition at V=1.319 T=-22.21 slew=0.01471 load=0.04105 | 0.013507 | 0.05 | 0.27 | 0 of 96 |
| MUX2_X1/std S->Y [A0=0 A1=1] | rise_transition at V=0.9916 T=33.03 slew=0.9614 load=0.001147 | 0.020974 | 0.05 | 0.419 | 0 of 96 |
| MUX2_X1/std S->Y [A0=1 A1=0] | rise_transition at V=1.319 T=-22.21 slew=0.01471 load=0.04105 | 0.013515 | 0.05 | 0.27 | 0 of 96 |

The specification's form (one quadratic in (Vdd, T) per node, fitted on the same sample; not shipped, not a gate: UNMET.md) at the same points: worst AOI21_X1/std A1->Y [A2=1 B1=0] (the specification's form) rise_transition at V=0.9093 T=34.34 slew=0.05109 load=0.1248: relative error 0.41682, 8.34 of the bound; 1247 of 1632 values outside it.

The local quadratic (a quadratic in (Vdd, T) per node over the 3 x 3 sample levels around the corner, fitted on the same sample; not shipped, not a gate: UNMET.md) at the same points: worst AOI21_X1/std B1->Y [A1=0 A2=1] (the local quadratic) rise_transition at V=0.9093 T=34.34 slew=0.05109 load=0.1248: relative error 0.12538, 2.51 of the bound; 174 of 1632 values outside it.

Each form at the same points, arc-state by arc-state: the worst value's share of the bound (values outside it).

| arc-state | shipped spline | the specification's quadratic | local quadratic |
|---|---|---|---|
| INV_X1/std A->Y | 0.271 | 5.58 (73 of 96) | 1.52 (4 of 96) |
| INV_X4/std A->Y | 0.336 | 7.58 (59 of 96) | 2.28 (7 of 96) |
| NAND2_X1/std A->Y [B=1] | 0.273 | 6.76 (75 of 96) | 1.63 (5 of 96) |
| NAND2_X1/std B->Y [A=1] | 0.269 | 6.76 (80 of 96) | 1.63 (4 of 96) |
| NOR2_X1/std A->Y [B=0] | 0.296 | 8.13 (72 of 96) | 2.42 (14 of 96) |
| NOR2_X1/std B->Y [A=0] | 0.296 | 8.13 (71 of 96) | 2.42 (14 of 96) |
| AOI21_X1/std A1->Y [A2=1 B1=0] | 0.297 | 8.34 (74 of 96) | 2.51 (14 of 96) |
| AOI21_X1/std A2->Y [A1=1 B1=0] | 0.293 | 8.31 (75 of 96) | 2.5 (14 of 96) |
| AOI21_X1/std B1->Y [A1=0 A2=0] | 0.294 | 7.99 (73 of 96) | 2.38 (13 of 96) |
| AOI21_X1/std B1->Y [A1=0 A2=1] | 0.301 | 8.33 (72 of 96) | 2.51 (13 of 96) |
| AOI21_X1/std B1->Y [A1=1 A2=0] | 0.474 | 8.31 (71 of 96) | 2.5 (14 of 96) |
| MUX2_X1/std A0->Y [A1=0 S=0] | 0.27 | 5.6 (76 of 96) | 1.51 (10 of 96) |
| MUX2_X1/std A0->Y [A1=1 S=0] | 0.27 | 5.6 (76 of 96) | 1.51 (10 of 96) |
| MUX2_X1/std A1->Y [A0=0 S=1] | 0.27 | 5.6 (76 of 96) | 1.51 (10 of 96) |
| MUX2_X1/std A1->Y [A0=1 S=1] | 0.27 | 5.6 (76 of 96) | 1.51 (10 of 96) |
| MUX2_X1/std S->Y [A0=0 A1=1] | 0.419 | 5.6 (74 of 96) | 1.51 (9 of 96) |
| MUX2_X1/std S->Y [A0=1 A1=0] | 0.27 | 5.6 (74 of 96) | 1.51 (9 of 96) |

lvt: 24 points drawn with seed 20261217, each run on every arc-state (17); worst NAND2_X1/lvt B->Y [A=1] fall_transition at V=0.9916 T=33.03 slew=0.9614 load=0.001147: relative error 0.035855 against 0.05 allowed there, 0.717 of the bound (5% or 2 ps, whichever is larger).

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
| MUX2_X1/lvt A0->Y [A1=0 S=0] | rise_transition at V=0.9916 T=33.03 slew=0.9614 load=0.001147 | 0.014406 | 0.05 | 0.288 | 0 of 96 |
| MUX2_X1/lvt A0->Y [A1=1 S=0] | rise_transition at V=0.9916 T=33.03 slew=0.9614 load=0.001147 | 0.014406 | 0.05 | 0.288 | 0 of 96 |
| MUX2_X1/lvt A1->Y [A0=0 S=1] | rise_transition at V=0.9916 T=33.03 slew=0.9614 load=0.001147 | 0.015007 | 0.05 | 0.3 | 0 of 96 |
| MUX2_X1/lvt A1->Y [A0=1 S=1] | rise_transition at V=0.9916 T=33.03 slew=0.9614 load=0.001147 | 0.014997 | 0.05 | 0.3 | 0 of 96 |
| MUX2_X1/lvt S->Y [A0=0 A1=1] | rise_transition at V=1.737 T=77.62 slew=0.3993 load=0.1043 | 0.012927 | 0.05 | 0.259 | 0 of 96 |
| MUX2_X1/lvt S->Y [A0=1 A1=0] | rise_transition at V=1.737 T=77.62 slew=0.3993 load=0.1043 | 0.012864 | 0.05 | 0.257 | 0 of 96 |

The specification's form (one quadratic in (Vdd, T) per node, fitted on the same sample; not shipped, not a gate: UNMET.md) at the same points: worst NAND2_X1/lvt B->Y [A=1] (the specification's form) fall_transition at V=0.9093 T=34.34 slew=0.05109 load=0.1248: relative error 0.16364, 3.27 of the bound; 585 of 1632 values outside it.

The local quadratic (a quadratic in (Vdd, T) per node over the 3 x 3 sample levels around the corner, fitted on the same sample; not shipped, not a gate: UNMET.md) at the same points: worst INV_X1/lvt A->Y (the local quadratic) fall_transition at V=1.216 T=32.78 slew=0.1919 load=0.001148: relative error 0.023122, 0.433 of the bound; 0 of 1632 values outside it.

Each form at the same points, arc-state by arc-state: the worst value's share of the bound (values outside it).

| arc-state | shipped spline | the specification's quadratic | local quadratic |
|---|---|---|---|
| INV_X1/lvt A->Y | 0.277 | 2.22 (27 of 96) | 0.433 (0 of 96) |
| INV_X4/lvt A->Y | 0.446 | 3.01 (21 of 96) | 0.332 (0 of 96) |
| NAND2_X1/lvt A->Y [B=1] | 0.31 | 3.27 (32 of 96) | 0.419 (0 of 96) |
| NAND2_X1/lvt B->Y [A=1] | 0.717 | 3.27 (31 of 96) | 0.392 (0 of 96) |
| NOR2_X1/lvt A->Y [B=0] | 0.246 | 2.26 (31 of 96) | 0.344 (0 of 96) |
| NOR2_X1/lvt B->Y [A=0] | 0.356 | 2.24 (30 of 96) | 0.357 (0 of 96) |
| AOI21_X1/lvt A1->Y [A2=1 B1=0] | 0.308 | 3 (35 of 96) | 0.33 (0 of 96) |
| AOI21_X1/lvt A2->Y [A1=1 B1=0] | 0.274 | 3 (35 of 96) | 0.358 (0 of 96) |
| AOI21_X1/lvt B1->Y [A1=0 A2=0] | 0.582 | 2.23 (32 of 96) | 0.336 (0 of 96) |
| AOI21_X1/lvt B1->Y [A1=0 A2=1] | 0.584 | 2.23 (33 of 96) | 0.335 (0 of 96) |
| AOI21_X1/lvt B1->Y [A1=1 A2=0] | 0.429 | 2.24 (26 of 96) | 0.335 (0 of 96) |
| MUX2_X1/lvt A0->Y [A1=0 S=0] | 0.288 | 2.24 (42 of 96) | 0.341 (0 of 96) |
| MUX2_X1/lvt A0->Y [A1=1 S=0] | 0.288 | 2.22 (41 of 96) | 0.338 (0 of 96) |
| MUX2_X1/lvt A1->Y [A0=0 S=1] | 0.3 | 2.24 (42 of 96) | 0.347 (0 of 96) |
| MUX2_X1/lvt A1->Y [A0=1 S=1] | 0.3 | 2.22 (42 of 96) | 0.343 (0 of 96) |
| MUX2_X1/lvt S->Y [A0=0 A1=1] | 0.259 | 2.22 (40 of 96) | 0.371 (0 of 96) |
| MUX2_X1/lvt S->Y [A0=1 A1=0] | 0.257 | 2.22 (45 of 96) | 0.348 (0 of 96) |

hvt: 24 points drawn with seed 20261217, each run on every arc-state (17); worst INV_X4/hvt A->Y rise_transition at V=0.9956 T=110.8 slew=0.5844 load=0.01847: relative error 0.020078 against 0.05 allowed there, 0.402 of the bound (5% or 2 ps, whichever is larger).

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
| MUX2_X1/hvt A0->Y [A1=0 S=0] | rise_transition at V=1.319 T=-22.21 slew=0.01471 load=0.04105 | 0.016656 | 0.05 | 0.333 | 0 of 96 |
| MUX2_X1/hvt A0->Y [A1=1 S=0] | rise_transition at V=1.319 T=-22.21 slew=0.01471 load=0.04105 | 0.016656 | 0.05 | 0.333 | 0 of 96 |
| MUX2_X1/hvt A1->Y [A0=0 S=1] | rise_transition at V=1.319 T=-22.21 slew=0.01471 load=0.04105 | 0.016656 | 0.05 | 0.333 | 0 of 96 |
| MUX2_X1/hvt A1->Y [A0=1 S=1] | rise_transition at V=1.319 T=-22.21 slew=0.01471 load=0.04105 | 0.016656 | 0.05 | 0.333 | 0 of 96 |
| MUX2_X1/hvt S->Y [A0=0 A1=1] | rise_transition at V=1.319 T=-22.21 slew=0.01471 load=0.04105 | 0.016652 | 0.05 | 0.333 | 0 of 96 |
| MUX2_X1/hvt S->Y [A0=1 A1=0] | rise_transition at V=1.319 T=-22.21 slew=0.01471 load=0.04105 | 0.016652 | 0.05 | 0.333 | 0 of 96 |

The specification's form (one quadratic in (Vdd, T) per node, fitted on the same sample; not shipped, not a gate: UNMET.md) at the same points: worst AOI21_X1/hvt A1->Y [A2=1 B1=0] (the specification's form) rise_transition at V=0.9093 T=34.34 slew=0.05109 load=0.1248: relative error 0.72312, 14.5 of the bound; 1330 of 1632 values outside it.

The local quadratic (a quadratic in (Vdd, T) per node over the 3 x 3 sample levels around the corner, fitted on the same sample; not shipped, not a gate: UNMET.md) at the same points: worst AOI21_X1/hvt A1->Y [A2=1 B1=0] (the local quadratic) rise_transition at V=1.083 T=52.25 slew=0.4002 load=0.002758: relative error 0.49498, 9.9 of the bound; 506 of 1632 values outside it.

Each form at the same points, arc-state by arc-state: the worst value's share of the bound (values outside it).

| arc-state | shipped spline | the specification's quadratic | local quadratic |
|---|---|---|---|
| INV_X1/hvt A->Y | 0.334 | 12.8 (76 of 96) | 6.39 (21 of 96) |
| INV_X4/hvt A->Y | 0.402 | 14.4 (68 of 96) | 5.9 (20 of 96) |
| NAND2_X1/hvt A->Y [B=1] | 0.328 | 13.2 (79 of 96) | 6.82 (22 of 96) |
| NAND2_X1/hvt B->Y [A=1] | 0.322 | 13.1 (85 of 96) | 7.05 (21 of 96) |
| NOR2_X1/hvt A->Y [B=0] | 0.349 | 14.3 (78 of 96) | 9.64 (26 of 96) |
| NOR2_X1/hvt B->Y [A=0] | 0.349 | 14.3 (74 of 96) | 9.16 (26 of 96) |
| AOI21_X1/hvt A1->Y [A2=1 B1=0] | 0.349 | 14.5 (80 of 96) | 9.9 (26 of 96) |
| AOI21_X1/hvt A2->Y [A1=1 B1=0] | 0.341 | 14.4 (81 of 96) | 9.63 (26 of 96) |
| AOI21_X1/hvt B1->Y [A1=0 A2=0] | 0.356 | 14.4 (75 of 96) | 8.26 (24 of 96) |
| AOI21_X1/hvt B1->Y [A1=0 A2=1] | 0.349 | 14.5 (77 of 96) | 9.19 (26 of 96) |
| AOI21_X1/hvt B1->Y [A1=1 A2=0] | 0.341 | 14.4 (74 of 96) | 9.27 (26 of 96) |
| MUX2_X1/hvt A0->Y [A1=0 S=0] | 0.333 | 12.8 (80 of 96) | 7.36 (40 of 96) |
| MUX2_X1/hvt A0->Y [A1=1 S=0] | 0.333 | 12.8 (80 of 96) | 7.36 (40 of 96) |
| MUX2_X1/hvt A1->Y [A0=0 S=1] | 0.333 | 12.8 (80 of 96) | 7.37 (40 of 96) |
| MUX2_X1/hvt A1->Y [A0=1 S=1] | 0.333 | 12.8 (80 of 96) | 7.37 (40 of 96) |
| MUX2_X1/hvt S->Y [A0=0 A1=1] | 0.333 | 12.8 (80 of 96) | 7.31 (40 of 96) |
| MUX2_X1/hvt S->Y [A0=1 A1=0] | 0.333 | 12.8 (83 of 96) | 7.43 (42 of 96) |

g5v0d10v5: 24 points drawn with seed 20261217, each run on every arc-state (1); worst INV_X1_5V0/g5v0d10v5 A->Y cell_fall at V=2.755 T=33.03 slew=2.124 load=0.002732: relative error 0.0048983 against 0.05 allowed there, 0.098 of the bound (5% or 2 ps, whichever is larger).

| arc-state | worst value | error | allowed there | of the bound | outside |
|---|---|---|---|---|---|
| INV_X1_5V0/g5v0d10v5 A->Y | cell_fall at V=2.755 T=33.03 slew=2.124 load=0.002732 | 0.0048983 | 0.05 | 0.098 | 0 of 96 |

The specification's form (one quadratic in (Vdd, T) per node, fitted on the same sample; not shipped, not a gate: UNMET.md) at the same points: worst INV_X1_5V0/g5v0d10v5 A->Y (the specification's form) cell_fall at V=4.657 T=-1.57 slew=2.065 load=0.006218: relative error 0.030869, 0.617 of the bound; 0 of 96 values outside it.

The local quadratic (a quadratic in (Vdd, T) per node over the 3 x 3 sample levels around the corner, fitted on the same sample; not shipped, not a gate: UNMET.md) at the same points: worst INV_X1_5V0/g5v0d10v5 A->Y (the local quadratic) cell_fall at V=2.755 T=33.03 slew=2.124 load=0.002732: relative error 0.0070523, 0.141 of the bound; 0 of 96 values outside it.

Each form at the same points, arc-state by arc-state: the worst value's share of the bound (values outside it).

| arc-state | shipped spline | the specification's quadratic | local quadratic |
|---|---|---|---|
| INV_X1_5V0/g5v0d10v5 A->Y | 0.098 | 0.617 (0 of 96) | 0.141 (0 of 96) |

## Independent reference

Each written library's entries against the independent reference (its own transistors, decks and driver edge) at the flavour's corner, cell by cell: the worst value by its share of the limit.

| flavour | corner | cell | values | outside | worst value | error | limit | of the limit |
|---|---|---|---|---|---|---|---|---|
| std | tt_055C_1v20 | INV_X1 | 19 | 0 | INV_X1 A->Y input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14 | 0.01022 | 0.05 | 0.204 |
| std | tt_055C_1v20 | INV_X4 | 19 | 0 | INV_X4 A->Y input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14 | 0.0132 | 0.05 | 0.264 |
| std | tt_055C_1v20 | NAND2_X1 | 70 | 0 | NAND2_X1 B->Y when A [A=1] input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14 | 0.009521 | 0.05 | 0.19 |
| std | tt_055C_1v20 | NOR2_X1 | 70 | 0 | NOR2_X1 B->Y when !A [A=0] input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14 | 0.009412 | 0.05 | 0.188 |
| std | tt_055C_1v20 | AOI21_X1 | 137 | 0 | AOI21_X1 B1->Y when !A1 & !A2 [A1=0 A2=0] input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14 | 0.01081 | 0.05 | 0.216 |
| std | tt_055C_1v20 | MUX2_X1 | 153 | 0 | MUX2_X1 S->Y when A0 & !A1 [A0=1 A1=0] input rise delay cell_fall at V=1.2 T=55 slew=1.2 load=0.14 | 0.009111 | 0.05 | 0.182 |
| lvt | tt_055C_1v20 | INV_X1 | 19 | 0 | INV_X1 A->Y input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14 | 0.01189 | 0.05 | 0.238 |
| lvt | tt_055C_1v20 | INV_X4 | 19 | 0 | INV_X4 A->Y input rise output transition fall_transition at V=1.2 T=55 slew=1.2 load=0.14 | 0.0198 | 0.05 | 0.396 |
| lvt | tt_055C_1v20 | NAND2_X1 | 70 | 0 | NAND2_X1 A->Y when B [B=1] input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14 | 0.01291 | 0.05 | 0.258 |
| lvt | tt_055C_1v20 | NOR2_X1 | 70 | 0 | NOR2_X1 B->Y when !A [A=0] input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14 | 0.01295 | 0.05 | 0.259 |
| lvt | tt_055C_1v20 | AOI21_X1 | 137 | 0 | AOI21_X1 B1->Y when !A1 & !A2 [A1=0 A2=0] input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14 | 0.01453 | 0.05 | 0.291 |
| lvt | tt_055C_1v20 | MUX2_X1 | 153 | 0 | MUX2_X1 S->Y when A0 & !A1 [A0=1 A1=0] input rise delay cell_fall at V=1.2 T=55 slew=1.2 load=0.14 | 0.01485 | 0.05 | 0.297 |
| hvt | tt_055C_1v20 | INV_X1 | 19 | 0 | INV_X1 A->Y input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14 | 0.009775 | 0.05 | 0.196 |
| hvt | tt_055C_1v20 | INV_X4 | 19 | 0 | INV_X4 A->Y input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14 | 0.01138 | 0.05 | 0.228 |
| hvt | tt_055C_1v20 | NAND2_X1 | 70 | 0 | NAND2_X1 A->Y when B [B=1] input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14 | 0.009709 | 0.05 | 0.194 |
| hvt | tt_055C_1v20 | NOR2_X1 | 70 | 0 | NOR2_X1 B->Y when !A [A=0] input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14 | 0.009191 | 0.05 | 0.184 |
| hvt | tt_055C_1v20 | AOI21_X1 | 137 | 0 | AOI21_X1 B1->Y when !A1 & A2 [A1=0 A2=1] input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14 | 0.009283 | 0.05 | 0.186 |
| hvt | tt_055C_1v20 | MUX2_X1 | 153 | 0 | MUX2_X1 S->Y when A0 & !A1 [A0=1 A1=0] input rise output transition fall_transition at V=1.2 T=55 slew=1.2 load=0.14 | 0.008417 | 0.05 | 0.168 |
| g5v0d10v5 | tt_055C_3v30 | INV_X1_5V0 | 19 | 0 | INV_X1_5V0 A->Y input rise output transition fall_transition at V=3.3 T=55 slew=2.8 load=0.063 | 0.002607 | 0.05 | 0.0521 |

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

Designs mapped by Yosys and ABC onto each 1.8 V library at tt_055C_1v20 (input transition 0.1 ns, output load 0.005 pF) and timed by OpenSTA and the calculator; compared at every pin of OpenSTA's worst paths with a rising and a falling start (the adder: any input to any output; the multiplexer: from each select input to an output ending rising and falling, through MUX2 select pins).

| flavour | design | cells (route) | holds MUX2 | rows compared | worst abs(calc - OpenSTA) ns |
|---|---|---|---|---|---|
| std | rca4 | AOI21_X1 x4, INV_X1 x6, INV_X4 x10, NAND2_X1 x18, NOR2_X1 x7 (abc+sizing) | no | 58 | 5.68e-07 |
| std | mux4 | MUX2_X1 x12 (abc+sizing) | yes | 40 | 4.7e-07 |
| lvt | rca4 | AOI21_X1 x2, INV_X1 x8, INV_X4 x8, NAND2_X1 x14, NOR2_X1 x13 (abc+sizing) | no | 48 | 4.99e-07 |
| lvt | mux4 | MUX2_X1 x12 (abc+sizing) | yes | 40 | 4.88e-07 |
| hvt | rca4 | AOI21_X1 x3, INV_X1 x12, INV_X4 x4, NAND2_X1 x17, NOR2_X1 x9 (abc+sizing) | no | 46 | 5.73e-07 |
| hvt | mux4 | MUX2_X1 x12 (abc+sizing) | yes | 40 | 4.76e-07 |

- std: this run's std library (<out4>/liberty/elasticdelay_std_tt_055C_1v20.lib); it holds INV_X1, INV_X4, NAND2_X1, NOR2_X1, AOI21_X1, MUX2_X1; every one of them is in a mapping
- lvt: this run's lvt library (<out4>/liberty/elasticdelay_lvt_tt_055C_1v20.lib); it holds INV_X1, INV_X4, NAND2_X1, NOR2_X1, AOI21_X1, MUX2_X1; every one of them is in a mapping
- hvt: this run's hvt library (<out4>/liberty/elasticdelay_hvt_tt_055C_1v20.lib); it holds INV_X1, INV_X4, NAND2_X1, NOR2_X1, AOI21_X1, MUX2_X1; every one of them is in a mapping

std rca4 (4-bit ripple-carry adder), calculator against OpenSTA (ns):

| path | start | pin | edge | calculator | OpenSTA | calc slew | OpenSTA slew |
|---|---|---|---|---|---|---|---|
| from any input to any output | rise | b[0] | rise | 0 | 0 | 0.1 | 0.1 |
| from any input to any output | rise | _43_/B | rise | 0 | 0 | 0.1 | 0.1 |
| from any input to any output | rise | _43_/Y | fall | 0.153609 | 0.153609 | 0.1051 | 0.1051 |
| from any input to any output | rise | _44_/B | fall | 0.153609 | 0.153609 | 0.1051 | 0.1051 |
| from any input to any output | rise | _44_/Y | rise | 0.26676 | 0.26676 | 0.0609639 | 0.060964 |
| from any input to any output | rise | _45_/A | rise | 0.26676 | 0.26676 | 0.0609639 | 0.060964 |
| from any input to any output | rise | _45_/Y | fall | 0.338506 | 0.338506 | 0.0395812 | 0.039581 |
| from any input to any output | rise | _46_/A | fall | 0.338506 | 0.338506 | 0.0395812 | 0.039581 |
| from any input to any output | rise | _46_/Y | rise | 0.457971 | 0.457971 | 0.134662 | 0.134662 |
| from any input to any output | rise | _47_/A | rise | 0.457971 | 0.457971 | 0.134662 | 0.134662 |
| from any input to any output | rise | _47_/Y | fall | 0.544549 | 0.544549 | 0.0400186 | 0.040019 |
| from any input to any output | rise | _48_/B1 | fall | 0.544549 | 0.544549 | 0.0400186 | 0.040019 |
| from any input to any output | rise | _48_/Y | rise | 0.702682 | 0.702682 | 0.15989 | 0.15989 |
| from any input to any output | rise | _49_/A | rise | 0.702682 | 0.702682 | 0.15989 | 0.15989 |
| from any input to any output | rise | _49_/Y | fall | 0.800812 | 0.800812 | 0.0459077 | 0.045908 |
| from any input to any output | rise | _55_/A1 | fall | 0.800812 | 0.800812 | 0.0459077 | 0.045908 |
| from any input to any output | rise | _55_/Y | rise | 0.972659 | 0.972659 | 0.15968 | 0.15968 |
| from any input to any output | rise | _56_/A | rise | 0.972659 | 0.972659 | 0.15968 | 0.15968 |
| from any input to any output | rise | _56_/Y | fall | 1.07072 | 1.07072 | 0.0458746 | 0.045875 |
| from any input to any output | rise | _62_/A1 | fall | 1.07072 | 1.07072 | 0.0458746 | 0.045875 |
| from any input to any output | rise | _62_/Y | rise | 1.19157 | 1.19157 | 0.0930613 | 0.093061 |
| from any input to any output | rise | _63_/A | rise | 1.19157 | 1.19157 | 0.0930613 | 0.093061 |
| from any input to any output | rise | _63_/Y | fall | 1.30558 | 1.30558 | 0.0702096 | 0.07021 |
| from any input to any output | rise | _73_/A | fall | 1.30558 | 1.30558 | 0.0702096 | 0.07021 |
| from any input to any output | rise | _73_/Y | rise | 1.39114 | 1.39114 | 0.0635938 | 0.063594 |
| from any input to any output | rise | _74_/A | rise | 1.39114 | 1.39114 | 0.0635938 | 0.063594 |
| from any input to any output | rise | _74_/Y | fall | 1.49951 | 1.49951 | 0.0746666 | 0.074667 |
| from any input to any output | rise | cout | fall | 1.49951 | 1.49951 | 0.0746666 | 0.074667 |
| from any input to any output | fall | b[0] | fall | 0 | 0 | 0.1 | 0.1 |
| from any input to any output | fall | _41_/A | fall | 0 | 0 | 0.1 | 0.1 |
| from any input to any output | fall | _41_/Y | rise | 0.0739917 | 0.073992 | 0.0360419 | 0.036042 |
| from any input to any output | fall | _42_/B | rise | 0.0739917 | 0.073992 | 0.0360419 | 0.036042 |
| from any input to any output | fall | _42_/Y | fall | 0.186528 | 0.186528 | 0.0874961 | 0.087496 |
| from any input to any output | fall | _44_/A | fall | 0.186528 | 0.186528 | 0.0874961 | 0.087496 |
| from any input to any output | fall | _44_/Y | rise | 0.273606 | 0.273606 | 0.0609639 | 0.060964 |
| from any input to any output | fall | _45_/A | rise | 0.273606 | 0.273606 | 0.0609639 | 0.060964 |
| from any input to any output | fall | _45_/Y | fall | 0.345352 | 0.345352 | 0.0395812 | 0.039581 |
| from any input to any output | fall | _46_/A | fall | 0.345352 | 0.345352 | 0.0395812 | 0.039581 |
| from any input to any output | fall | _46_/Y | rise | 0.464817 | 0.464817 | 0.134662 | 0.134662 |
| from any input to any output | fall | _47_/A | rise | 0.464817 | 0.464817 | 0.134662 | 0.134662 |
| from any input to any output | fall | _47_/Y | fall | 0.551396 | 0.551395 | 0.0400186 | 0.040019 |
| from any input to any output | fall | _48_/B1 | fall | 0.551396 | 0.551395 | 0.0400186 | 0.040019 |
| from any input to any output | fall | _48_/Y | rise | 0.709528 | 0.709528 | 0.15989 | 0.15989 |
| from any input to any output | fall | _49_/A | rise | 0.709528 | 0.709528 | 0.15989 | 0.15989 |
| from any input to any output | fall | _49_/Y | fall | 0.807658 | 0.807658 | 0.0459077 | 0.045908 |
| from any input to any output | fall | _55_/A1 | fall | 0.807658 | 0.807658 | 0.0459077 | 0.045908 |
| from any input to any output | fall | _55_/Y | rise | 0.979505 | 0.979505 | 0.15968 | 0.15968 |
| from any input to any output | fall | _56_/A | rise | 0.979505 | 0.979505 | 0.15968 | 0.15968 |
| from any input to any output | fall | _56_/Y | fall | 1.07756 | 1.07756 | 0.0458746 | 0.045875 |
| from any input to any output | fall | _62_/A1 | fall | 1.07756 | 1.07756 | 0.0458746 | 0.045875 |
| from any input to any output | fall | _62_/Y | rise | 1.19841 | 1.19841 | 0.0930613 | 0.093061 |
| from any input to any output | fall | _63_/A | rise | 1.19841 | 1.19841 | 0.0930613 | 0.093061 |
| from any input to any output | fall | _63_/Y | fall | 1.31242 | 1.31242 | 0.0702096 | 0.07021 |
| from any input to any output | fall | _73_/A | fall | 1.31242 | 1.31242 | 0.0702096 | 0.07021 |
| from any input to any output | fall | _73_/Y | rise | 1.39798 | 1.39798 | 0.0635938 | 0.063594 |
| from any input to any output | fall | _74_/A | rise | 1.39798 | 1.39798 | 0.0635938 | 0.063594 |
| from any input to any output | fall | _74_/Y | fall | 1.50635 | 1.50635 | 0.0746666 | 0.074667 |
| from any input to any output | fall | cout | fall | 1.50635 | 1.50635 | 0.0746666 | 0.074667 |

std mux4 (4-bit 4:1 multiplexer), calculator against OpenSTA (ns):

| path | start | pin | edge | calculator | OpenSTA | calc slew | OpenSTA slew |
|---|---|---|---|---|---|---|---|
| from sel[0] to any output rise | rise | sel[0] | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output rise | rise | _14_/S | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output rise | rise | _14_/Y | rise | 0.233105 | 0.233105 | 0.0587192 | 0.058719 |
| from sel[0] to any output rise | rise | _16_/A0 | rise | 0.233105 | 0.233105 | 0.0587192 | 0.058719 |
| from sel[0] to any output rise | rise | _16_/Y | rise | 0.509206 | 0.509206 | 0.106855 | 0.106855 |
| from sel[0] to any output rise | rise | y[0] | rise | 0.509206 | 0.509206 | 0.106855 | 0.106855 |
| from sel[0] to any output rise | fall | sel[0] | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output rise | fall | _14_/S | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output rise | fall | _14_/Y | rise | 0.233105 | 0.233105 | 0.0587192 | 0.058719 |
| from sel[0] to any output rise | fall | _16_/A0 | rise | 0.233105 | 0.233105 | 0.0587192 | 0.058719 |
| from sel[0] to any output rise | fall | _16_/Y | rise | 0.509206 | 0.509206 | 0.106855 | 0.106855 |
| from sel[0] to any output rise | fall | y[0] | rise | 0.509206 | 0.509206 | 0.106855 | 0.106855 |
| from sel[0] to any output fall | rise | sel[0] | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output fall | rise | _15_/S | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output fall | rise | _15_/Y | fall | 0.248502 | 0.248502 | 0.041992 | 0.041992 |
| from sel[0] to any output fall | rise | _16_/A1 | fall | 0.248502 | 0.248502 | 0.041992 | 0.041992 |
| from sel[0] to any output fall | rise | _16_/Y | fall | 0.469833 | 0.469833 | 0.0692753 | 0.069275 |
| from sel[0] to any output fall | rise | y[0] | fall | 0.469833 | 0.469833 | 0.0692753 | 0.069275 |
| from sel[0] to any output fall | fall | sel[0] | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output fall | fall | _15_/S | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output fall | fall | _15_/Y | fall | 0.248502 | 0.248502 | 0.041992 | 0.041992 |
| from sel[0] to any output fall | fall | _16_/A1 | fall | 0.248502 | 0.248502 | 0.041992 | 0.041992 |
| from sel[0] to any output fall | fall | _16_/Y | fall | 0.469833 | 0.469833 | 0.0692753 | 0.069275 |
| from sel[0] to any output fall | fall | y[0] | fall | 0.469833 | 0.469833 | 0.0692753 | 0.069275 |
| from sel[1] to any output rise | rise | sel[1] | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output rise | rise | _16_/S | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output rise | rise | _16_/Y | rise | 0.274317 | 0.274317 | 0.106855 | 0.106855 |
| from sel[1] to any output rise | rise | y[0] | rise | 0.274317 | 0.274317 | 0.106855 | 0.106855 |
| from sel[1] to any output rise | fall | sel[1] | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output rise | fall | _16_/S | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output rise | fall | _16_/Y | rise | 0.274317 | 0.274317 | 0.106855 | 0.106855 |
| from sel[1] to any output rise | fall | y[0] | rise | 0.274317 | 0.274317 | 0.106855 | 0.106855 |
| from sel[1] to any output fall | rise | sel[1] | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output fall | rise | _16_/S | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output fall | rise | _16_/Y | fall | 0.278884 | 0.278884 | 0.0692753 | 0.069275 |
| from sel[1] to any output fall | rise | y[0] | fall | 0.278884 | 0.278884 | 0.0692753 | 0.069275 |
| from sel[1] to any output fall | fall | sel[1] | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output fall | fall | _16_/S | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output fall | fall | _16_/Y | fall | 0.278884 | 0.278884 | 0.0692753 | 0.069275 |
| from sel[1] to any output fall | fall | y[0] | fall | 0.278884 | 0.278884 | 0.0692753 | 0.069275 |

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
