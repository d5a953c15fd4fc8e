# elasticdelay run report

## Run

- command: `elasticdelay run` (corner tt_055C_1v20)
- date: 2026-12-20 08:36 UTC; commit: 60407ee; unseen-point seed: 20261217; ngspice workers: 8
- result: elasticdelay run: 1 of 28 gates failed or could not run (edge intervals of the sample, lvt: every arc-state (17 arc-states of 6 cells; worst <= 5% or 2 ps)); exit 1
- time by step (wall / CPU, user plus system with every finished child process; this machine, this run): characterise 3681 s / 24071 s; unseen 367 s / 2113 s; eq2 1168 s / 7588 s; liberty 31 s / 31 s; reference 120 s / 666 s; chain 3 s / 3 s; ring 46 s / 46 s; yosys 21 s / 21 s; correlate 105 s / 105 s

- std: cells INV_X1 (A->Y); INV_X4 (A->Y); NAND2_X1 (A->Y [B=1], B->Y [A=1]); NOR2_X1 (A->Y [B=0], B->Y [A=0]); AOI21_X1 (A1->Y [A2=1 B1=0], A2->Y [A1=1 B1=0], B1->Y [A1=0 A2=0], B1->Y [A1=0 A2=1], B1->Y [A1=1 A2=0]); MUX2_X1 (A0->Y [A1=0 S=0], A0->Y [A1=1 S=0], A1->Y [A0=0 S=1], A1->Y [A0=1 S=1], S->Y [A0=0 A1=1], S->Y [A0=1 A1=0]); 17 arc-states; sample: 7 supplies x 7 temperatures, 9 slews x 7 loads simulated; tables written 21 x 21
  - written std library holds: INV_X1, INV_X4, NAND2_X1, NOR2_X1, AOI21_X1, MUX2_X1
  - points per arc: 3185 (3087 arc points, 49 pin-capacitance points, 49 driver-waveform points shared by every arc at the same (V, T))
- lvt: cells INV_X1 (A->Y); INV_X4 (A->Y); NAND2_X1 (A->Y [B=1], B->Y [A=1]); NOR2_X1 (A->Y [B=0], B->Y [A=0]); AOI21_X1 (A1->Y [A2=1 B1=0], A2->Y [A1=1 B1=0], B1->Y [A1=0 A2=0], B1->Y [A1=0 A2=1], B1->Y [A1=1 A2=0]); MUX2_X1 (A0->Y [A1=0 S=0], A0->Y [A1=1 S=0], A1->Y [A0=0 S=1], A1->Y [A0=1 S=1], S->Y [A0=0 A1=1], S->Y [A0=1 A1=0]); 17 arc-states; sample: 7 supplies x 7 temperatures, 9 slews x 7 loads simulated; tables written 21 x 21
  - written lvt library holds: INV_X1, INV_X4, NAND2_X1, NOR2_X1, MUX2_X1
  - points per arc: 3185 (3087 arc points, 49 pin-capacitance points, 49 driver-waveform points shared by every arc at the same (V, T))
- hvt: cells INV_X1 (A->Y); INV_X4 (A->Y); NAND2_X1 (A->Y [B=1], B->Y [A=1]); NOR2_X1 (A->Y [B=0], B->Y [A=0]); AOI21_X1 (A1->Y [A2=1 B1=0], A2->Y [A1=1 B1=0], B1->Y [A1=0 A2=0], B1->Y [A1=0 A2=1], B1->Y [A1=1 A2=0]); MUX2_X1 (A0->Y [A1=0 S=0], A0->Y [A1=1 S=0], A1->Y [A0=0 S=1], A1->Y [A0=1 S=1], S->Y [A0=0 A1=1], S->Y [A0=1 A1=0]); 17 arc-states; sample: 9 supplies x 8 temperatures, 9 slews x 7 loads simulated; tables written 21 x 21
  - written hvt library holds: INV_X1, INV_X4, NAND2_X1, NOR2_X1, AOI21_X1, MUX2_X1
  - points per arc: 4680 (4536 arc points, 72 pin-capacitance points, 72 driver-waveform points shared by every arc at the same (V, T))
- g5v0d10v5: cells INV_X1_5V0 (A->Y); 1 arc-states; sample: 7 supplies x 7 temperatures, 9 slews x 7 loads simulated; tables written 21 x 21
  - written g5v0d10v5 library holds: INV_X1_5V0
  - points per arc: 3185 (3087 arc points, 49 pin-capacitance points, 49 driver-waveform points shared by every arc at the same (V, T))
- left out of the written libraries: AOI21_X1/lvt (edge intervals: unseen points: 1 of 3840 values outside the bound; worst AOI21_X1/lvt B1->Y [A1=0 A2=0] (edge intervals) cell_rise at V=0.925 T=107.5 slew=1.097 load=0.005707: error 0.05626 against 0.05 allowed)
- ngspice sessions run this time: 358, points run: 205238 (the rest came from the cache)

## Gates

| gate | verdict | summary |
|---|---|---|
| unseen points, std: every arc-state (17 arc-states of 6 cells; worst <= 5% or 2 ps) | pass | 1632 values, 0 outside; worst AOI21_X1/std B1->Y [A1=0 A2=1] cell_rise at V=0.9093 T=34.34 slew=0.05109 load=0.1248: error 0.01915 (limit 0.05) |
| edge intervals of the sample, std: every arc-state (17 arc-states of 6 cells; worst <= 5% or 2 ps) | pass | 13056 values, 0 outside; worst AOI21_X1/std B1->Y [A1=0 A2=1] (edge intervals) cell_rise at V=0.925 T=-17.5 slew=0.02559 load=0.106: error 0.04003 (limit 0.05) |
| unseen points, lvt: every arc-state (17 arc-states of 6 cells; worst <= 5% or 2 ps) | pass | 1632 values, 0 outside; worst AOI21_X1/lvt B1->Y [A1=0 A2=0] cell_rise at V=0.9916 T=33.03 slew=0.9614 load=0.001147: error 0.05808 (limit 0.122) |
| edge intervals of the sample, lvt: every arc-state (17 arc-states of 6 cells; worst <= 5% or 2 ps) | **FAIL** | 13056 values, 1 outside; worst AOI21_X1/lvt B1->Y [A1=0 A2=0] (edge intervals) cell_rise at V=0.925 T=107.5 slew=1.097 load=0.005707: error 0.05626 (limit 0.05) |
| unseen points, hvt: every arc-state (17 arc-states of 6 cells; worst <= 5% or 2 ps) | pass | 1632 values, 0 outside; worst AOI21_X1/hvt B1->Y [A1=0 A2=0] cell_rise at V=1.319 T=-22.21 slew=0.01471 load=0.04105: error 0.01685 (limit 0.05) |
| edge intervals of the sample, hvt: every arc-state (17 arc-states of 6 cells; worst <= 5% or 2 ps) | pass | 13056 values, 0 outside; worst INV_X4/hvt A->Y (edge intervals) fall_transition at V=0.9125 T=-23.75 slew=0.3134 load=0.0008136: error 0.02621 (limit 0.05) |
| unseen points, g5v0d10v5: every arc-state (1 arc-states of 1 cells; worst <= 5% or 2 ps) | pass | 96 values, 0 outside; worst INV_X1_5V0/g5v0d10v5 A->Y cell_fall at V=2.755 T=33.03 slew=2.124 load=0.002732: error 0.004632 (limit 0.05) |
| edge intervals of the sample, g5v0d10v5: every arc-state (1 arc-states of 1 cells; worst <= 5% or 2 ps) | pass | 768 values, 0 outside; worst INV_X1_5V0/g5v0d10v5 A->Y (edge intervals) cell_fall at V=2.575 T=-17.5 slew=2.419 load=0.00219: error 0.008697 (limit 0.05) |
| Liberty parse-back (required groups and attributes) | pass | 12 libraries checked; std: INV_X1, INV_X4, NAND2_X1, NOR2_X1, AOI21_X1, MUX2_X1; lvt: INV_X1, INV_X4, NAND2_X1, NOR2_X1, MUX2_X1; hvt: INV_X1, INV_X4, NAND2_X1, NOR2_X1, AOI21_X1, MUX2_X1; g5v0d10v5: INV_X1_5V0 |
| OpenSTA reads every Liberty with no error or warning | pass | read ['elasticdelay_std_tt_055C_1v20', 'elasticdelay_std_tt_000C_0v96', 'elasticdelay_std_tt_105C_1v65', 'elasticdelay_std_tt_n20C_1v02', 'elasticdelay_std_tt_085C_1v45', 'elasticdelay_lvt_tt_055C_1v20', 'elasticdelay_lvt_tt_100C_1v30', 'elasticdelay_hvt_tt_055C_1v20', 'elasticdelay_hvt_tt_100C_1v30', 'elasticdelay_g5v0d10v5_tt_055C_3v30', 'elasticdelay_g5v0d10v5_tt_000C_3v20', 'elasticdelay_g5v0d |
| Liberty entries vs independent simulation (std) at tt_055C_1v20 | pass | 468 values, 0 outside; worst (std) INV_X4 A->Y input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14: error 0.01365 (limit 0.05) |
| Liberty entries vs independent simulation committed sample (std) at tt_055C_1v20 | pass | 468 values, 0 outside; worst committed sample (std) INV_X4 A->Y input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14: error 0.01347 (limit 0.05) |
| Liberty entries vs independent simulation (lvt) at tt_055C_1v20 | pass | 331 values, 0 outside; worst (lvt) NOR2_X1 B->Y when !A [A=0] input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14: error 0.013 (limit 0.05) |
| Liberty entries vs independent simulation committed sample (lvt) at tt_055C_1v20 | pass | 468 values, 0 outside; worst committed sample (lvt) INV_X4 A->Y input rise delay cell_fall at V=1.2 T=55 slew=0.6 load=0.026: error 0.02459 (limit 0.05) |
| Liberty entries vs independent simulation (hvt) at tt_055C_1v20 | pass | 468 values, 0 outside; worst (hvt) INV_X1 A->Y input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14: error 0.009992 (limit 0.05) |
| Liberty entries vs independent simulation committed sample (hvt) at tt_055C_1v20 | pass | 468 values, 0 outside; worst committed sample (hvt) INV_X4 A->Y input fall delay cell_rise at V=1.2 T=55 slew=1.2 load=0.14: error 0.01116 (limit 0.05) |
| Liberty entries vs independent simulation (g5v0d10v5) at tt_055C_3v30 | pass | 19 values, 0 outside; worst (g5v0d10v5) INV_X1_5V0 A->Y input rise delay cell_fall at V=3.3 T=55 slew=2.8 load=0.063: error 0.002581 (limit 0.05) |
| Liberty entries vs independent simulation committed sample (g5v0d10v5) at tt_055C_3v30 | pass | 19 values, 0 outside; worst committed sample (g5v0d10v5) INV_X1_5V0 A->Y input rise output transition fall_transition at V=3.3 T=55 slew=0.2 load=0.015: error 0.004104 (limit 0.05) |
| calculator vs OpenSTA stage by stage (|difference| <= 1e-05 ns) | pass | 20 values, 0 outside; worst chain X1/Y rise arrival (input fall): error 4.723e-07 (limit 1e-05) |
| calculator vs ngspice over the whole chain (<= 10%) | pass | 2 values, 0 outside; worst chain5 whole path, input rise: error 0.02147 (limit 0.1) |
| ring period vs ngspice (<= 10%) | pass | 5 values, 0 outside; worst ring of 5 INV_X1 (std) at tt_105C_1v65 period: error 0.03902 (limit 0.1) |
| ring period vs ngspice (<= 10%) | pass | 2 values, 0 outside; worst ring of 5 INV_X1 (lvt) at tt_100C_1v30 period: error 0.06885 (limit 0.1) |
| ring period vs ngspice (<= 10%) | pass | 2 values, 0 outside; worst ring of 5 INV_X1 (hvt) at tt_100C_1v30 period: error 0.0145 (limit 0.1) |
| ring period vs ngspice (<= 10%) | pass | 2 values, 0 outside; worst ring of 5 INV_X1_5V0 (g5v0d10v5) at tt_100C_4v70 period: error 0.07073 (limit 0.1) |
| Yosys maps the 4-bit adder and the 4-bit 4:1 multiplexer onto every 1.8 V library (std, lvt, hvt); a multiplexer mapping onto a library with MUX2_X1 holds one; every cell of each library is among its mappings; OpenSTA times them with no warning | pass | std: rca4 {'AOI21_X1': 4, 'INV_X1': 6, 'INV_X4': 10, 'NAND2_X1': 18, 'NOR2_X1': 7}, mux4 {'MUX2_X1': 12}; lvt: rca4 {'INV_X1': 9, 'INV_X4': 6, 'NAND2_X1': 11, 'NOR2_X1': 18}, mux4 {'MUX2_X1': 12}; hvt: rca4 {'AOI21_X1': 3, 'INV_X1': 12, 'INV_X4': 4, 'NAND2_X1': 17, 'NOR2_X1': 9}, mux4 {'MUX2_X1': 12}; libraries lacking cells of the 1.8 V library (not mapped, not failed here): lvt: AOI21_X1 |
| calculator vs OpenSTA along the mapped adder and 4:1 multiplexer on every 1.8 V library, pin by pin, the multiplexer's paths through MUX2 select pins (|difference| <= 1e-05 ns) | pass | 592 values, 0 outside; worst std rca4 [from any input to any output, rise start] _74_/Y fall arrival: error 5.397e-07 (limit 1e-05) |
| kit correlation of sky130_fd_sc_hd__inv_2 (plain and extracted medians against the shipped tt tables) | pass | PASS: every table's median /rel. error/ is within its limit |
| kit correlation of sky130_fd_sc_hd__nor2_1 (plain medians; the extracted netlist reported, not gated against the shipped tt tables) | pass | PASS: every table's median /rel. error/ is within its limit |

Misses:

```
[FAIL] edge intervals of the sample, lvt: every arc-state (17 arc-states of 6 cells; worst <= 5% or 2 ps): 13056 values, 1 outside; worst AOI21_X1/lvt B1->Y [A1=0 A2=0] (edge intervals) cell_rise at V=0.925 T=107.5 slew=1.097 load=0.005707: error 0.05626 (limit 0.05)
    miss: AOI21_X1/lvt B1->Y [A1=0 A2=0] (edge intervals) cell_rise at V=0.925 T=107.5 slew=1.097 load=0.005707: model 0.0397204, reference 0.0420882, error 0.05626 > limit 0.05 
```

## Unseen points

std: 24 points drawn with seed 20261217, each run on every arc-state (17); worst AOI21_X1/std B1->Y [A1=0 A2=1] cell_rise at V=0.9093 T=34.34 slew=0.05109 load=0.1248: relative error 0.019146 against 0.05 allowed there, 0.383 of the bound (5% or 2 ps, whichever is larger).

| arc-state | worst value | error | allowed there | of the bound | outside |
|---|---|---|---|---|---|
| INV_X1/std A->Y | cell_rise at V=0.9093 T=34.34 slew=0.05109 load=0.1248 | 0.013701 | 0.05 | 0.274 | 0 of 96 |
| INV_X4/std A->Y | cell_rise at V=0.9093 T=34.34 slew=0.05109 load=0.1248 | 0.015002 | 0.05 | 0.3 | 0 of 96 |
| NAND2_X1/std A->Y [B=1] | cell_rise at V=0.9093 T=34.34 slew=0.05109 load=0.1248 | 0.01385 | 0.05 | 0.277 | 0 of 96 |
| NAND2_X1/std B->Y [A=1] | cell_rise at V=0.9093 T=34.34 slew=0.05109 load=0.1248 | 0.013724 | 0.05 | 0.274 | 0 of 96 |
| NOR2_X1/std A->Y [B=0] | cell_rise at V=0.9093 T=34.34 slew=0.05109 load=0.1248 | 0.01851 | 0.05 | 0.37 | 0 of 96 |
| NOR2_X1/std B->Y [A=0] | cell_rise at V=0.9093 T=34.34 slew=0.05109 load=0.1248 | 0.018704 | 0.05 | 0.374 | 0 of 96 |
| AOI21_X1/std A1->Y [A2=1 B1=0] | cell_rise at V=0.9093 T=34.34 slew=0.05109 load=0.1248 | 0.018835 | 0.05 | 0.377 | 0 of 96 |
| AOI21_X1/std A2->Y [A1=1 B1=0] | cell_rise at V=0.9093 T=34.34 slew=0.05109 load=0.1248 | 0.018703 | 0.05 | 0.374 | 0 of 96 |
| AOI21_X1/std B1->Y [A1=0 A2=0] | cell_rise at V=0.9093 T=34.34 slew=0.05109 load=0.1248 | 0.017748 | 0.05 | 0.355 | 0 of 96 |
| AOI21_X1/std B1->Y [A1=0 A2=1] | cell_rise at V=0.9093 T=34.34 slew=0.05109 load=0.1248 | 0.019146 | 0.05 | 0.383 | 0 of 96 |
| AOI21_X1/std B1->Y [A1=1 A2=0] | cell_rise at V=0.9093 T=34.34 slew=0.05109 load=0.1248 | 0.019001 | 0.05 | 0.38 | 0 of 96 |
| MUX2_X1/std A0->Y [A1=0 S=0] | rise_transition at V=1.737 T=77.62 slew=0.3993 load=0.1043 | 0.013077 | 0.05 | 0.262 | 0 of 96 |
| MUX2_X1/std A0->Y [A1=1 S=0] | rise_transition at V=1.737 T=77.62 slew=0.3993 load=0.1043 | 0.013019 | 0.05 | 0.26 | 0 of 96 |
| MUX2_X1/std A1->Y [A0=0 S=1] | rise_transition at V=1.737 T=77.62 slew=0.3993 load=0.1043 | 0.013074 | 0.05 | 0.261 | 0 of 96 |
| MUX2_X1/std A1->Y [A0=1 S=1] | rise_transition at V=1.737 T=77.62 slew=0.3993 load=0.1043 | 0.013088 | 0.05 | 0.262 | 0 of 96 |
| MUX2_X1/std S->Y [A0=0 A1=1] | rise_transition at V=1.737 T=77.62 slew=0.3993 load=0.1043 | 0.0129 | 0.05 | 0.258 | 0 of 96 |
| MUX2_X1/std S->Y [A0=1 A1=0] | rise_transition at V=1.737 T=77.62 slew=0.3993 load=0.1043 | 0.012869 | 0.05 | 0.257 | 0 of 96 |

std, the sample's edge intervals (the lowest and the highest supply interval crossed with the lowest and the highest temperature interval, each at its centre, crossed with the centre of every slew and load interval of the simulated nodes; 192 points an arc-state): worst AOI21_X1/std B1->Y [A1=0 A2=1] (edge intervals) cell_rise at V=0.925 T=-17.5 slew=0.02559 load=0.106: relative error 0.040032 against 0.05 allowed there, 0.801 of the bound; 0 of 13056 values outside it.

| arc-state | worst value at the edge intervals | error | allowed there | of the bound | outside |
|---|---|---|---|---|---|
| INV_X1/std A->Y | rise_transition at V=0.925 T=-17.5 slew=0.3134 load=0.0008136 | 0.030084 | 0.05 | 0.602 | 0 of 768 |
| INV_X4/std A->Y | cell_rise at V=0.925 T=-17.5 slew=0.01368 load=0.106 | 0.029451 | 0.05 | 0.589 | 0 of 768 |
| NAND2_X1/std A->Y [B=1] | rise_transition at V=0.925 T=-17.5 slew=0.3134 load=0.0008136 | 0.025809 | 0.05 | 0.516 | 0 of 768 |
| NAND2_X1/std B->Y [A=1] | fall_transition at V=0.925 T=-17.5 slew=0.08954 load=0.0008136 | 0.023049 | 0.05 | 0.461 | 0 of 768 |
| NOR2_X1/std A->Y [B=0] | cell_rise at V=0.925 T=-17.5 slew=0.01368 load=0.106 | 0.038322 | 0.05 | 0.766 | 0 of 768 |
| NOR2_X1/std B->Y [A=0] | cell_rise at V=0.925 T=-17.5 slew=0.08954 load=0.106 | 0.038549 | 0.05 | 0.771 | 0 of 768 |
| AOI21_X1/std A1->Y [A2=1 B1=0] | cell_rise at V=0.925 T=-17.5 slew=0.01368 load=0.106 | 0.039543 | 0.05 | 0.791 | 0 of 768 |
| AOI21_X1/std A2->Y [A1=1 B1=0] | cell_rise at V=0.925 T=-17.5 slew=0.01368 load=0.106 | 0.039385 | 0.05 | 0.788 | 0 of 768 |
| AOI21_X1/std B1->Y [A1=0 A2=0] | cell_rise at V=0.925 T=-17.5 slew=0.01368 load=0.106 | 0.036117 | 0.05 | 0.722 | 0 of 768 |
| AOI21_X1/std B1->Y [A1=0 A2=1] | cell_rise at V=0.925 T=-17.5 slew=0.02559 load=0.106 | 0.040032 | 0.05 | 0.801 | 0 of 768 |
| AOI21_X1/std B1->Y [A1=1 A2=0] | cell_rise at V=0.925 T=-17.5 slew=0.01368 load=0.106 | 0.0397 | 0.05 | 0.794 | 0 of 768 |
| MUX2_X1/std A0->Y [A1=0 S=0] | cell_rise at V=0.925 T=-17.5 slew=0.01368 load=0.106 | 0.01981 | 0.05 | 0.396 | 0 of 768 |
| MUX2_X1/std A0->Y [A1=1 S=0] | cell_rise at V=0.925 T=-17.5 slew=0.01368 load=0.106 | 0.019834 | 0.05 | 0.397 | 0 of 768 |
| MUX2_X1/std A1->Y [A0=0 S=1] | cell_rise at V=0.925 T=-17.5 slew=0.01368 load=0.106 | 0.019782 | 0.05 | 0.396 | 0 of 768 |
| MUX2_X1/std A1->Y [A0=1 S=1] | cell_rise at V=0.925 T=-17.5 slew=0.01368 load=0.106 | 0.019792 | 0.05 | 0.396 | 0 of 768 |
| MUX2_X1/std S->Y [A0=0 A1=1] | cell_rise at V=0.925 T=-17.5 slew=0.01368 load=0.106 | 0.020051 | 0.05 | 0.401 | 0 of 768 |
| MUX2_X1/std S->Y [A0=1 A1=0] | cell_rise at V=0.925 T=-17.5 slew=0.01368 load=0.106 | 0.020042 | 0.05 | 0.401 | 0 of 768 |

The specification's form (one quadratic in (Vdd, T) per node, fitted on the same sample; not shipped, not a gate: UNMET.md) at the same points: worst AOI21_X1/std A1->Y [A2=1 B1=0] (the specification's form) rise_transition at V=0.9308 T=7.13 slew=0.06321 load=0.01466: relative error 0.57727, 11.5 of the bound; 1183 of 1632 values outside it.

The local quadratic (a quadratic in (Vdd, T) per node over the 3 x 3 sample levels around the corner, fitted on the same sample; not shipped, not a gate: UNMET.md) at the same points: worst AOI21_X1/std B1->Y [A1=0 A2=1] (the local quadratic) rise_transition at V=1.304 T=-25.37 slew=0.02435 load=0.003296: relative error 0.12287, 2.46 of the bound; 119 of 1632 values outside it.

Each form at the same points, arc-state by arc-state: the worst value's share of the bound (values outside it).

| arc-state | shipped spline | the specification's quadratic | local quadratic |
|---|---|---|---|
| INV_X1/std A->Y | 0.274 | 8.13 (70 of 96) | 1.5 (3 of 96) |
| INV_X4/std A->Y | 0.3 | 10.3 (53 of 96) | 1.83 (6 of 96) |
| NAND2_X1/std A->Y [B=1] | 0.277 | 8.59 (75 of 96) | 1.61 (3 of 96) |
| NAND2_X1/std B->Y [A=1] | 0.274 | 8.47 (78 of 96) | 1.47 (3 of 96) |
| NOR2_X1/std A->Y [B=0] | 0.37 | 11.3 (70 of 96) | 2.34 (10 of 96) |
| NOR2_X1/std B->Y [A=0] | 0.374 | 11.3 (68 of 96) | 2.37 (10 of 96) |
| AOI21_X1/std A1->Y [A2=1 B1=0] | 0.377 | 11.5 (71 of 96) | 2.4 (10 of 96) |
| AOI21_X1/std A2->Y [A1=1 B1=0] | 0.374 | 11.4 (74 of 96) | 2.21 (10 of 96) |
| AOI21_X1/std B1->Y [A1=0 A2=0] | 0.355 | 11.1 (70 of 96) | 2.3 (9 of 96) |
| AOI21_X1/std B1->Y [A1=0 A2=1] | 0.383 | 11.5 (71 of 96) | 2.46 (9 of 96) |
| AOI21_X1/std B1->Y [A1=1 A2=0] | 0.38 | 11.4 (67 of 96) | 2.23 (10 of 96) |
| MUX2_X1/std A0->Y [A1=0 S=0] | 0.262 | 8.1 (69 of 96) | 1.44 (6 of 96) |
| MUX2_X1/std A0->Y [A1=1 S=0] | 0.26 | 8.1 (69 of 96) | 1.44 (6 of 96) |
| MUX2_X1/std A1->Y [A0=0 S=1] | 0.261 | 8.11 (69 of 96) | 1.43 (6 of 96) |
| MUX2_X1/std A1->Y [A0=1 S=1] | 0.262 | 8.11 (69 of 96) | 1.43 (6 of 96) |
| MUX2_X1/std S->Y [A0=0 A1=1] | 0.258 | 8.11 (71 of 96) | 1.45 (6 of 96) |
| MUX2_X1/std S->Y [A0=1 A1=0] | 0.257 | 8.11 (69 of 96) | 1.36 (6 of 96) |

lvt: 24 points drawn with seed 20261217, each run on every arc-state (17); worst AOI21_X1/lvt B1->Y [A1=0 A2=0] cell_rise at V=0.9916 T=33.03 slew=0.9614 load=0.001147: relative error 0.058083 against 0.12199 allowed there, 0.476 of the bound (5% or 2 ps, whichever is larger).

| arc-state | worst value | error | allowed there | of the bound | outside |
|---|---|---|---|---|---|
| INV_X1/lvt A->Y | cell_rise at V=0.9916 T=33.03 slew=0.9614 load=0.001147 | 0.013796 | 0.05 | 0.276 | 0 of 96 |
| INV_X4/lvt A->Y | cell_rise at V=0.9916 T=33.03 slew=0.9614 load=0.001147 | 0.037085 | 0.10829 | 0.342 | 0 of 96 |
| NAND2_X1/lvt A->Y [B=1] | rise_transition at V=0.9308 T=7.13 slew=0.06321 load=0.01466 | 0.01269 | 0.05 | 0.254 | 0 of 96 |
| NAND2_X1/lvt B->Y [A=1] | fall_transition at V=1.577 T=79.6 slew=1.274 load=0.04753 | 0.013161 | 0.05 | 0.263 | 0 of 96 |
| NOR2_X1/lvt A->Y [B=0] | rise_transition at V=1.266 T=111.1 slew=0.01232 load=0.1088 | 0.012271 | 0.05 | 0.245 | 0 of 96 |
| NOR2_X1/lvt B->Y [A=0] | cell_rise at V=0.9916 T=33.03 slew=0.9614 load=0.001147 | 0.020898 | 0.05 | 0.418 | 0 of 96 |
| AOI21_X1/lvt A1->Y [A2=1 B1=0] | rise_transition at V=1.737 T=77.62 slew=0.3993 load=0.1043 | 0.013735 | 0.05 | 0.275 | 0 of 96 |
| AOI21_X1/lvt A2->Y [A1=1 B1=0] | rise_transition at V=1.737 T=77.62 slew=0.3993 load=0.1043 | 0.013428 | 0.05 | 0.269 | 0 of 96 |
| AOI21_X1/lvt B1->Y [A1=0 A2=0] | cell_rise at V=0.9916 T=33.03 slew=0.9614 load=0.001147 | 0.058083 | 0.12199 | 0.476 | 0 of 96 |
| AOI21_X1/lvt B1->Y [A1=0 A2=1] | cell_rise at V=0.9916 T=33.03 slew=0.9614 load=0.001147 | 0.032009 | 0.067263 | 0.476 | 0 of 96 |
| AOI21_X1/lvt B1->Y [A1=1 A2=0] | rise_transition at V=1.737 T=77.62 slew=0.3993 load=0.1043 | 0.013557 | 0.05 | 0.271 | 0 of 96 |
| MUX2_X1/lvt A0->Y [A1=0 S=0] | rise_transition at V=1.737 T=77.62 slew=0.3993 load=0.1043 | 0.013102 | 0.05 | 0.262 | 0 of 96 |
| MUX2_X1/lvt A0->Y [A1=1 S=0] | rise_transition at V=1.737 T=77.62 slew=0.3993 load=0.1043 | 0.013148 | 0.05 | 0.263 | 0 of 96 |
| MUX2_X1/lvt A1->Y [A0=0 S=1] | rise_transition at V=1.737 T=77.62 slew=0.3993 load=0.1043 | 0.013196 | 0.05 | 0.264 | 0 of 96 |
| MUX2_X1/lvt A1->Y [A0=1 S=1] | rise_transition at V=1.737 T=77.62 slew=0.3993 load=0.1043 | 0.013119 | 0.05 | 0.262 | 0 of 96 |
| MUX2_X1/lvt S->Y [A0=0 A1=1] | rise_transition at V=1.737 T=77.62 slew=0.3993 load=0.1043 | 0.013182 | 0.05 | 0.264 | 0 of 96 |
| MUX2_X1/lvt S->Y [A0=1 A1=0] | rise_transition at V=1.737 T=77.62 slew=0.3993 load=0.1043 | 0.013014 | 0.05 | 0.26 | 0 of 96 |

lvt, the sample's edge intervals (the lowest and the highest supply interval crossed with the lowest and the highest temperature interval, each at its centre, crossed with the centre of every slew and load interval of the simulated nodes; 192 points an arc-state): worst AOI21_X1/lvt B1->Y [A1=0 A2=0] (edge intervals) cell_rise at V=0.925 T=107.5 slew=1.097 load=0.005707: relative error 0.056258 against 0.05 allowed there, 1.13 of the bound; 1 of 13056 values outside it.

| arc-state | worst value at the edge intervals | error | allowed there | of the bound | outside |
|---|---|---|---|---|---|
| INV_X1/lvt A->Y | cell_rise at V=0.925 T=107.5 slew=1.097 load=0.002155 | 0.033801 | 0.065802 | 0.514 | 0 of 768 |
| INV_X4/lvt A->Y | cell_rise at V=0.925 T=107.5 slew=1.097 load=0.005707 | 0.1093 | 0.15199 | 0.719 | 0 of 768 |
| NAND2_X1/lvt A->Y [B=1] | cell_rise at V=0.925 T=107.5 slew=1.097 load=0.002155 | 0.026728 | 0.050404 | 0.53 | 0 of 768 |
| NAND2_X1/lvt B->Y [A=1] | cell_rise at V=0.925 T=107.5 slew=1.097 load=0.0008136 | 0.032591 | 0.059307 | 0.55 | 0 of 768 |
| NOR2_X1/lvt A->Y [B=0] | cell_rise at V=0.925 T=107.5 slew=1.097 load=0.0008136 | 0.58977 | 1.2621 | 0.467 | 0 of 768 |
| NOR2_X1/lvt B->Y [A=0] | cell_rise at V=0.925 T=107.5 slew=1.097 load=0.002155 | 0.041285 | 0.070521 | 0.585 | 0 of 768 |
| AOI21_X1/lvt A1->Y [A2=1 B1=0] | cell_rise at V=0.925 T=107.5 slew=1.097 load=0.002155 | 0.020494 | 0.05 | 0.41 | 0 of 768 |
| AOI21_X1/lvt A2->Y [A1=1 B1=0] | rise_transition at V=0.925 T=-17.5 slew=0.1675 load=0.04003 | 0.015864 | 0.05 | 0.317 | 0 of 768 |
| AOI21_X1/lvt B1->Y [A1=0 A2=0] | cell_rise at V=0.925 T=107.5 slew=1.097 load=0.005707 | 0.056258 | 0.05 | 1.13 | 1 of 768 |
| AOI21_X1/lvt B1->Y [A1=0 A2=1] | cell_rise at V=0.925 T=107.5 slew=1.097 load=0.005707 | 0.035066 | 0.05 | 0.701 | 0 of 768 |
| AOI21_X1/lvt B1->Y [A1=1 A2=0] | cell_rise at V=0.925 T=107.5 slew=1.097 load=0.002155 | 0.079947 | 0.11312 | 0.707 | 0 of 768 |
| MUX2_X1/lvt A0->Y [A1=0 S=0] | rise_transition at V=1.7 T=-17.5 slew=1.097 load=0.0008136 | 0.015044 | 0.052612 | 0.286 | 0 of 768 |
| MUX2_X1/lvt A0->Y [A1=1 S=0] | rise_transition at V=1.7 T=-17.5 slew=1.097 load=0.0008136 | 0.015046 | 0.052613 | 0.286 | 0 of 768 |
| MUX2_X1/lvt A1->Y [A0=0 S=1] | rise_transition at V=1.7 T=-17.5 slew=1.097 load=0.0008136 | 0.014351 | 0.051934 | 0.276 | 0 of 768 |
| MUX2_X1/lvt A1->Y [A0=1 S=1] | rise_transition at V=1.7 T=-17.5 slew=1.097 load=0.0008136 | 0.01435 | 0.051928 | 0.276 | 0 of 768 |
| MUX2_X1/lvt S->Y [A0=0 A1=1] | rise_transition at V=1.7 T=-17.5 slew=1.097 load=0.106 | 0.014019 | 0.05 | 0.28 | 0 of 768 |
| MUX2_X1/lvt S->Y [A0=1 A1=0] | rise_transition at V=1.7 T=-17.5 slew=1.097 load=0.106 | 0.013291 | 0.05 | 0.266 | 0 of 768 |

Left out of the written lvt library (each stands on UNMET.md with this error): AOI21_X1: edge intervals: unseen points: 1 of 3840 values outside the bound; worst AOI21_X1/lvt B1->Y [A1=0 A2=0] (edge intervals) cell_rise at V=0.925 T=107.5 slew=1.097 load=0.005707: error 0.05626 against 0.05 allowed

The specification's form (one quadratic in (Vdd, T) per node, fitted on the same sample; not shipped, not a gate: UNMET.md) at the same points: worst NAND2_X1/lvt B->Y [A=1] (the specification's form) fall_transition at V=0.9093 T=34.34 slew=0.05109 load=0.1248: relative error 0.16502, 3.3 of the bound; 512 of 1632 values outside it.

The local quadratic (a quadratic in (Vdd, T) per node over the 3 x 3 sample levels around the corner, fitted on the same sample; not shipped, not a gate: UNMET.md) at the same points: worst AOI21_X1/lvt B1->Y [A1=0 A2=0] (the local quadratic) cell_rise at V=1.677 T=-1.57 slew=0.9348 load=0.004113: relative error 0.026257, 0.525 of the bound; 0 of 1632 values outside it.

Each form at the same points, arc-state by arc-state: the worst value's share of the bound (values outside it).

| arc-state | shipped spline | the specification's quadratic | local quadratic |
|---|---|---|---|
| INV_X1/lvt A->Y | 0.276 | 2.27 (23 of 96) | 0.321 (0 of 96) |
| INV_X4/lvt A->Y | 0.342 | 2.97 (15 of 96) | 0.281 (0 of 96) |
| NAND2_X1/lvt A->Y [B=1] | 0.254 | 3.3 (32 of 96) | 0.329 (0 of 96) |
| NAND2_X1/lvt B->Y [A=1] | 0.263 | 3.3 (29 of 96) | 0.327 (0 of 96) |
| NOR2_X1/lvt A->Y [B=0] | 0.245 | 2.55 (25 of 96) | 0.371 (0 of 96) |
| NOR2_X1/lvt B->Y [A=0] | 0.418 | 2.29 (23 of 96) | 0.321 (0 of 96) |
| AOI21_X1/lvt A1->Y [A2=1 B1=0] | 0.275 | 3.13 (31 of 96) | 0.356 (0 of 96) |
| AOI21_X1/lvt A2->Y [A1=1 B1=0] | 0.269 | 3.02 (31 of 96) | 0.318 (0 of 96) |
| AOI21_X1/lvt B1->Y [A1=0 A2=0] | 0.476 | 2.28 (23 of 96) | 0.525 (0 of 96) |
| AOI21_X1/lvt B1->Y [A1=0 A2=1] | 0.476 | 2.28 (24 of 96) | 0.437 (0 of 96) |
| AOI21_X1/lvt B1->Y [A1=1 A2=0] | 0.271 | 2.28 (20 of 96) | 0.342 (0 of 96) |
| MUX2_X1/lvt A0->Y [A1=0 S=0] | 0.262 | 2.29 (40 of 96) | 0.304 (0 of 96) |
| MUX2_X1/lvt A0->Y [A1=1 S=0] | 0.263 | 2.27 (40 of 96) | 0.305 (0 of 96) |
| MUX2_X1/lvt A1->Y [A0=0 S=1] | 0.264 | 2.28 (40 of 96) | 0.313 (0 of 96) |
| MUX2_X1/lvt A1->Y [A0=1 S=1] | 0.262 | 2.27 (41 of 96) | 0.312 (0 of 96) |
| MUX2_X1/lvt S->Y [A0=0 A1=1] | 0.264 | 2.27 (37 of 96) | 0.304 (0 of 96) |
| MUX2_X1/lvt S->Y [A0=1 A1=0] | 0.26 | 2.27 (38 of 96) | 0.323 (0 of 96) |

hvt: 24 points drawn with seed 20261217, each run on every arc-state (17); worst AOI21_X1/hvt B1->Y [A1=0 A2=0] cell_rise at V=1.319 T=-22.21 slew=0.01471 load=0.04105: relative error 0.016853 against 0.05 allowed there, 0.337 of the bound (5% or 2 ps, whichever is larger).

| arc-state | worst value | error | allowed there | of the bound | outside |
|---|---|---|---|---|---|
| INV_X1/hvt A->Y | cell_rise at V=1.319 T=-22.21 slew=0.01471 load=0.04105 | 0.014512 | 0.05 | 0.29 | 0 of 96 |
| INV_X4/hvt A->Y | cell_rise at V=1.319 T=-22.21 slew=0.01471 load=0.04105 | 0.014293 | 0.05 | 0.286 | 0 of 96 |
| NAND2_X1/hvt A->Y [B=1] | cell_rise at V=1.319 T=-22.21 slew=0.01471 load=0.04105 | 0.014381 | 0.05 | 0.288 | 0 of 96 |
| NAND2_X1/hvt B->Y [A=1] | cell_rise at V=1.319 T=-22.21 slew=0.01471 load=0.04105 | 0.014102 | 0.05 | 0.282 | 0 of 96 |
| NOR2_X1/hvt A->Y [B=0] | cell_rise at V=1.319 T=-22.21 slew=0.01471 load=0.04105 | 0.015793 | 0.05 | 0.316 | 0 of 96 |
| NOR2_X1/hvt B->Y [A=0] | cell_rise at V=1.319 T=-22.21 slew=0.01471 load=0.04105 | 0.015791 | 0.05 | 0.316 | 0 of 96 |
| AOI21_X1/hvt A1->Y [A2=1 B1=0] | cell_rise at V=1.319 T=-22.21 slew=0.01471 load=0.04105 | 0.015602 | 0.05 | 0.312 | 0 of 96 |
| AOI21_X1/hvt A2->Y [A1=1 B1=0] | cell_rise at V=1.319 T=-22.21 slew=0.01471 load=0.04105 | 0.015475 | 0.05 | 0.309 | 0 of 96 |
| AOI21_X1/hvt B1->Y [A1=0 A2=0] | cell_rise at V=1.319 T=-22.21 slew=0.01471 load=0.04105 | 0.016853 | 0.05 | 0.337 | 0 of 96 |
| AOI21_X1/hvt B1->Y [A1=0 A2=1] | cell_rise at V=1.319 T=-22.21 slew=0.01471 load=0.04105 | 0.016144 | 0.05 | 0.323 | 0 of 96 |
| AOI21_X1/hvt B1->Y [A1=1 A2=0] | cell_rise at V=1.319 T=-22.21 slew=0.01471 load=0.04105 | 0.015583 | 0.05 | 0.312 | 0 of 96 |
| MUX2_X1/hvt A0->Y [A1=0 S=0] | rise_transition at V=1.737 T=77.62 slew=0.3993 load=0.1043 | 0.013007 | 0.05 | 0.26 | 0 of 96 |
| MUX2_X1/hvt A0->Y [A1=1 S=0] | rise_transition at V=1.737 T=77.62 slew=0.3993 load=0.1043 | 0.013004 | 0.05 | 0.26 | 0 of 96 |
| MUX2_X1/hvt A1->Y [A0=0 S=1] | rise_transition at V=1.737 T=77.62 slew=0.3993 load=0.1043 | 0.013034 | 0.05 | 0.261 | 0 of 96 |
| MUX2_X1/hvt A1->Y [A0=1 S=1] | rise_transition at V=1.737 T=77.62 slew=0.3993 load=0.1043 | 0.013042 | 0.05 | 0.261 | 0 of 96 |
| MUX2_X1/hvt S->Y [A0=0 A1=1] | cell_rise at V=1.319 T=-22.21 slew=0.01471 load=0.04105 | 0.013328 | 0.05 | 0.267 | 0 of 96 |
| MUX2_X1/hvt S->Y [A0=1 A1=0] | rise_transition at V=1.737 T=77.62 slew=0.3993 load=0.1043 | 0.012925 | 0.05 | 0.259 | 0 of 96 |

hvt, the sample's edge intervals (the lowest and the highest supply interval crossed with the lowest and the highest temperature interval, each at its centre, crossed with the centre of every slew and load interval of the simulated nodes; 192 points an arc-state): worst INV_X4/hvt A->Y (edge intervals) fall_transition at V=0.9125 T=-23.75 slew=0.3134 load=0.0008136: relative error 0.026213 against 0.05 allowed there, 0.524 of the bound; 0 of 13056 values outside it.

| arc-state | worst value at the edge intervals | error | allowed there | of the bound | outside |
|---|---|---|---|---|---|
| INV_X1/hvt A->Y | rise_transition at V=0.9125 T=107.5 slew=0.1675 load=0.0008136 | 0.020437 | 0.05 | 0.409 | 0 of 768 |
| INV_X4/hvt A->Y | fall_transition at V=0.9125 T=-23.75 slew=0.3134 load=0.0008136 | 0.026213 | 0.05 | 0.524 | 0 of 768 |
| NAND2_X1/hvt A->Y [B=1] | fall_transition at V=1.7 T=-23.75 slew=0.1675 load=0.106 | 0.017225 | 0.05 | 0.345 | 0 of 768 |
| NAND2_X1/hvt B->Y [A=1] | fall_transition at V=0.9125 T=-23.75 slew=0.3134 load=0.0008136 | 0.022846 | 0.05 | 0.457 | 0 of 768 |
| NOR2_X1/hvt A->Y [B=0] | fall_transition at V=0.9125 T=-23.75 slew=0.1675 load=0.0008136 | 0.021528 | 0.05 | 0.431 | 0 of 768 |
| NOR2_X1/hvt B->Y [A=0] | fall_transition at V=0.9125 T=107.5 slew=1.097 load=0.04003 | 0.021595 | 0.05 | 0.432 | 0 of 768 |
| AOI21_X1/hvt A1->Y [A2=1 B1=0] | fall_transition at V=0.9125 T=107.5 slew=1.097 load=0.04003 | 0.018714 | 0.05 | 0.374 | 0 of 768 |
| AOI21_X1/hvt A2->Y [A1=1 B1=0] | fall_transition at V=0.9125 T=107.5 slew=1.097 load=0.04003 | 0.016384 | 0.05 | 0.328 | 0 of 768 |
| AOI21_X1/hvt B1->Y [A1=0 A2=0] | fall_transition at V=0.9125 T=107.5 slew=1.097 load=0.106 | 0.020274 | 0.05 | 0.405 | 0 of 768 |
| AOI21_X1/hvt B1->Y [A1=0 A2=1] | fall_transition at V=0.9125 T=107.5 slew=1.097 load=0.106 | 0.020278 | 0.05 | 0.406 | 0 of 768 |
| AOI21_X1/hvt B1->Y [A1=1 A2=0] | fall_transition at V=0.9125 T=107.5 slew=1.097 load=0.106 | 0.019899 | 0.05 | 0.398 | 0 of 768 |
| MUX2_X1/hvt A0->Y [A1=0 S=0] | rise_transition at V=0.9125 T=107.5 slew=1.097 load=0.0008136 | 0.017024 | 0.05 | 0.34 | 0 of 768 |
| MUX2_X1/hvt A0->Y [A1=1 S=0] | rise_transition at V=0.9125 T=107.5 slew=1.097 load=0.0008136 | 0.016896 | 0.05 | 0.338 | 0 of 768 |
| MUX2_X1/hvt A1->Y [A0=0 S=1] | rise_transition at V=0.9125 T=107.5 slew=1.097 load=0.0008136 | 0.016752 | 0.05 | 0.335 | 0 of 768 |
| MUX2_X1/hvt A1->Y [A0=1 S=1] | rise_transition at V=0.9125 T=107.5 slew=1.097 load=0.0008136 | 0.016714 | 0.05 | 0.334 | 0 of 768 |
| MUX2_X1/hvt S->Y [A0=0 A1=1] | cell_rise at V=0.9125 T=-23.75 slew=0.3134 load=0.106 | 0.015177 | 0.05 | 0.304 | 0 of 768 |
| MUX2_X1/hvt S->Y [A0=1 A1=0] | cell_rise at V=0.9125 T=-23.75 slew=0.04787 load=0.106 | 0.014785 | 0.05 | 0.296 | 0 of 768 |

The specification's form (one quadratic in (Vdd, T) per node, fitted on the same sample; not shipped, not a gate: UNMET.md) at the same points: worst AOI21_X1/hvt A1->Y [A2=1 B1=0] (the specification's form) rise_transition at V=0.9093 T=34.34 slew=0.05109 load=0.1248: relative error 0.69479, 13.9 of the bound; 1325 of 1632 values outside it.

The local quadratic (a quadratic in (Vdd, T) per node over the 3 x 3 sample levels around the corner, fitted on the same sample; not shipped, not a gate: UNMET.md) at the same points: worst AOI21_X1/hvt A1->Y [A2=1 B1=0] (the local quadratic) rise_transition at V=1.304 T=-25.37 slew=0.02435 load=0.003296: relative error 0.21396, 4.28 of the bound; 283 of 1632 values outside it.

Each form at the same points, arc-state by arc-state: the worst value's share of the bound (values outside it).

| arc-state | shipped spline | the specification's quadratic | local quadratic |
|---|---|---|---|
| INV_X1/hvt A->Y | 0.29 | 12.1 (80 of 96) | 3.14 (13 of 96) |
| INV_X4/hvt A->Y | 0.286 | 13.8 (67 of 96) | 4.2 (12 of 96) |
| NAND2_X1/hvt A->Y [B=1] | 0.288 | 12.5 (80 of 96) | 3.28 (13 of 96) |
| NAND2_X1/hvt B->Y [A=1] | 0.282 | 12.5 (83 of 96) | 3.11 (13 of 96) |
| NOR2_X1/hvt A->Y [B=0] | 0.316 | 13.7 (76 of 96) | 4.21 (15 of 96) |
| NOR2_X1/hvt B->Y [A=0] | 0.316 | 13.7 (79 of 96) | 4.2 (15 of 96) |
| AOI21_X1/hvt A1->Y [A2=1 B1=0] | 0.312 | 13.9 (77 of 96) | 4.28 (15 of 96) |
| AOI21_X1/hvt A2->Y [A1=1 B1=0] | 0.309 | 13.9 (80 of 96) | 4.07 (16 of 96) |
| AOI21_X1/hvt B1->Y [A1=0 A2=0] | 0.337 | 13.8 (76 of 96) | 4.17 (14 of 96) |
| AOI21_X1/hvt B1->Y [A1=0 A2=1] | 0.323 | 13.9 (78 of 96) | 4.27 (15 of 96) |
| AOI21_X1/hvt B1->Y [A1=1 A2=0] | 0.312 | 13.9 (76 of 96) | 4.05 (15 of 96) |
| MUX2_X1/hvt A0->Y [A1=0 S=0] | 0.26 | 12.1 (79 of 96) | 3.08 (21 of 96) |
| MUX2_X1/hvt A0->Y [A1=1 S=0] | 0.26 | 12.1 (79 of 96) | 3.08 (21 of 96) |
| MUX2_X1/hvt A1->Y [A0=0 S=1] | 0.261 | 12.1 (78 of 96) | 3.09 (21 of 96) |
| MUX2_X1/hvt A1->Y [A0=1 S=1] | 0.261 | 12.1 (78 of 96) | 3.09 (21 of 96) |
| MUX2_X1/hvt S->Y [A0=0 A1=1] | 0.267 | 12.1 (80 of 96) | 3.09 (21 of 96) |
| MUX2_X1/hvt S->Y [A0=1 A1=0] | 0.259 | 12.1 (79 of 96) | 3.08 (22 of 96) |

g5v0d10v5: 24 points drawn with seed 20261217, each run on every arc-state (1); worst INV_X1_5V0/g5v0d10v5 A->Y cell_fall at V=2.755 T=33.03 slew=2.124 load=0.002732: relative error 0.0046322 against 0.05 allowed there, 0.0926 of the bound (5% or 2 ps, whichever is larger).

| arc-state | worst value | error | allowed there | of the bound | outside |
|---|---|---|---|---|---|
| INV_X1_5V0/g5v0d10v5 A->Y | cell_fall at V=2.755 T=33.03 slew=2.124 load=0.002732 | 0.0046322 | 0.05 | 0.0926 | 0 of 96 |

g5v0d10v5, the sample's edge intervals (the lowest and the highest supply interval crossed with the lowest and the highest temperature interval, each at its centre, crossed with the centre of every slew and load interval of the simulated nodes; 192 points an arc-state): worst INV_X1_5V0/g5v0d10v5 A->Y (edge intervals) cell_fall at V=2.575 T=-17.5 slew=2.419 load=0.00219: relative error 0.008697 against 0.05 allowed there, 0.174 of the bound; 0 of 768 values outside it.

| arc-state | worst value at the edge intervals | error | allowed there | of the bound | outside |
|---|---|---|---|---|---|
| INV_X1_5V0/g5v0d10v5 A->Y | cell_fall at V=2.575 T=-17.5 slew=2.419 load=0.00219 | 0.008697 | 0.05 | 0.174 | 0 of 768 |

The specification's form (one quadratic in (Vdd, T) per node, fitted on the same sample; not shipped, not a gate: UNMET.md) at the same points: worst INV_X1_5V0/g5v0d10v5 A->Y (the specification's form) cell_fall at V=4.657 T=-1.57 slew=2.065 load=0.006218: relative error 0.034391, 0.688 of the bound; 0 of 96 values outside it.

The local quadratic (a quadratic in (Vdd, T) per node over the 3 x 3 sample levels around the corner, fitted on the same sample; not shipped, not a gate: UNMET.md) at the same points: worst INV_X1_5V0/g5v0d10v5 A->Y (the local quadratic) cell_fall at V=2.755 T=33.03 slew=2.124 load=0.002732: relative error 0.0064371, 0.129 of the bound; 0 of 96 values outside it.

Each form at the same points, arc-state by arc-state: the worst value's share of the bound (values outside it).

| arc-state | shipped spline | the specification's quadratic | local quadratic |
|---|---|---|---|
| INV_X1_5V0/g5v0d10v5 A->Y | 0.0926 | 0.688 (0 of 96) | 0.129 (0 of 96) |

## Eq. 2

std: the paper's eq. 2 exactly (D = P.theta + Q.theta^2, theta = [Vdd (V), T (C), Sin (ns), CL (pF)], lmfit), fitted to 1000 operating points an arc-state drawn with seed 20261218 uniformly over {'v': (0.9, 1.8), 't': (-30.0, 120.0), 'slew': (0.01, 1.5), 'load': (0.0005, 0.1725)}; ngspice points an arc-state: 1000 arc, 0 pin-capacitance (its pin's capacitance fitted to the shipped form's pin-capacitance points at the (V, T) sample), and 1000 driver points shared by the flavour's arc-states.  Judged at the same 24 unseen points as the shipped form (seed 20261217); relative error over the four tables; a figure, not a gate.

| arc-state | eq. 2 worst | eq. 2 median | eq. 2 outside the bound | shipped worst | shipped median | shipped outside |
|---|---|---|---|---|---|---|
| INV_X1/std A->Y | 2.384 | 0.3977 | 88 of 96 | 0.0137 | 0.003724 | 0 of 96 |
| INV_X4/std A->Y | 3.686 | 0.3743 | 86 of 96 | 0.015 | 0.002818 | 0 of 96 |
| NAND2_X1/std A->Y [B=1] | 2.391 | 0.3829 | 84 of 96 | 0.01385 | 0.00338 | 0 of 96 |
| NAND2_X1/std B->Y [A=1] | 2.043 | 0.4123 | 85 of 96 | 0.01372 | 0.002683 | 0 of 96 |
| NOR2_X1/std A->Y [B=0] | 1.99 | 0.3892 | 89 of 96 | 0.01851 | 0.002934 | 0 of 96 |
| NOR2_X1/std B->Y [A=0] | 2.336 | 0.3499 | 85 of 96 | 0.0187 | 0.003103 | 0 of 96 |
| AOI21_X1/std A1->Y [A2=1 B1=0] | 1.902 | 0.3892 | 89 of 96 | 0.01883 | 0.002783 | 0 of 96 |
| AOI21_X1/std A2->Y [A1=1 B1=0] | 1.664 | 0.3957 | 90 of 96 | 0.0187 | 0.002524 | 0 of 96 |
| AOI21_X1/std B1->Y [A1=0 A2=0] | 2.963 | 0.3532 | 84 of 96 | 0.01775 | 0.003194 | 0 of 96 |
| AOI21_X1/std B1->Y [A1=0 A2=1] | 2.578 | 0.3386 | 85 of 96 | 0.01915 | 0.003077 | 0 of 96 |
| AOI21_X1/std B1->Y [A1=1 A2=0] | 1.998 | 0.3554 | 88 of 96 | 0.019 | 0.003091 | 0 of 96 |
| MUX2_X1/std A0->Y [A1=0 S=0] | 1.467 | 0.3305 | 90 of 96 | 0.01308 | 0.00282 | 0 of 96 |
| MUX2_X1/std A0->Y [A1=1 S=0] | 1.468 | 0.3304 | 90 of 96 | 0.01302 | 0.002821 | 0 of 96 |
| MUX2_X1/std A1->Y [A0=0 S=1] | 1.492 | 0.3304 | 90 of 96 | 0.01307 | 0.002785 | 0 of 96 |
| MUX2_X1/std A1->Y [A0=1 S=1] | 1.492 | 0.3305 | 90 of 96 | 0.01309 | 0.002784 | 0 of 96 |
| MUX2_X1/std S->Y [A0=0 A1=1] | 1.602 | 0.3325 | 91 of 96 | 0.0129 | 0.002634 | 0 of 96 |
| MUX2_X1/std S->Y [A0=1 A1=0] | 1.49 | 0.3204 | 87 of 96 | 0.01287 | 0.002983 | 0 of 96 |

lvt: the paper's eq. 2 exactly (D = P.theta + Q.theta^2, theta = [Vdd (V), T (C), Sin (ns), CL (pF)], lmfit), fitted to 1000 operating points an arc-state drawn with seed 20261218 uniformly over {'v': (0.9, 1.8), 't': (-30.0, 120.0), 'slew': (0.01, 1.5), 'load': (0.0005, 0.1725)}; ngspice points an arc-state: 1000 arc, 0 pin-capacitance (its pin's capacitance fitted to the shipped form's pin-capacitance points at the (V, T) sample), and 1000 driver points shared by the flavour's arc-states.  Judged at the same 24 unseen points as the shipped form (seed 20261217); relative error over the four tables; a figure, not a gate.

| arc-state | eq. 2 worst | eq. 2 median | eq. 2 outside the bound | shipped worst | shipped median | shipped outside |
|---|---|---|---|---|---|---|
| INV_X1/lvt A->Y | 2.27 | 0.3239 | 85 of 96 | 0.0138 | 0.003829 | 0 of 96 |
| INV_X4/lvt A->Y | 5.44 | 0.3202 | 82 of 96 | 0.03708 | 0.002622 | 0 of 96 |
| NAND2_X1/lvt A->Y [B=1] | 2.091 | 0.3021 | 84 of 96 | 0.01269 | 0.003389 | 0 of 96 |
| NAND2_X1/lvt B->Y [A=1] | 1.605 | 0.3271 | 84 of 96 | 0.01316 | 0.003136 | 0 of 96 |
| NOR2_X1/lvt A->Y [B=0] | 1.635 | 0.2352 | 81 of 96 | 0.01227 | 0.002816 | 0 of 96 |
| NOR2_X1/lvt B->Y [A=0] | 2.141 | 0.2749 | 80 of 96 | 0.0209 | 0.003514 | 0 of 96 |
| AOI21_X1/lvt A1->Y [A2=1 B1=0] | 1.671 | 0.2265 | 84 of 96 | 0.01373 | 0.002459 | 0 of 96 |
| AOI21_X1/lvt A2->Y [A1=1 B1=0] | 1.473 | 0.2139 | 85 of 96 | 0.01343 | 0.002298 | 0 of 96 |
| AOI21_X1/lvt B1->Y [A1=0 A2=0] | 2.725 | 0.2838 | 84 of 96 | 0.05808 | 0.003512 | 0 of 96 |
| AOI21_X1/lvt B1->Y [A1=0 A2=1] | 2.291 | 0.2817 | 81 of 96 | 0.03201 | 0.003202 | 0 of 96 |
| AOI21_X1/lvt B1->Y [A1=1 A2=0] | 2.079 | 0.225 | 82 of 96 | 0.01356 | 0.002836 | 0 of 96 |
| MUX2_X1/lvt A0->Y [A1=0 S=0] | 1.073 | 0.2405 | 86 of 96 | 0.0131 | 0.00249 | 0 of 96 |
| MUX2_X1/lvt A0->Y [A1=1 S=0] | 1.07 | 0.2405 | 86 of 96 | 0.01315 | 0.002487 | 0 of 96 |
| MUX2_X1/lvt A1->Y [A0=0 S=1] | 1.059 | 0.2438 | 86 of 96 | 0.0132 | 0.002612 | 0 of 96 |
| MUX2_X1/lvt A1->Y [A0=1 S=1] | 1.055 | 0.2438 | 86 of 96 | 0.01312 | 0.002619 | 0 of 96 |
| MUX2_X1/lvt S->Y [A0=0 A1=1] | 1.127 | 0.258 | 85 of 96 | 0.01318 | 0.002482 | 0 of 96 |
| MUX2_X1/lvt S->Y [A0=1 A1=0] | 0.9242 | 0.2558 | 86 of 96 | 0.01301 | 0.002475 | 0 of 96 |

hvt: the paper's eq. 2 exactly (D = P.theta + Q.theta^2, theta = [Vdd (V), T (C), Sin (ns), CL (pF)], lmfit), fitted to 1000 operating points an arc-state drawn with seed 20261218 uniformly over {'v': (0.9, 1.8), 't': (-30.0, 120.0), 'slew': (0.01, 1.5), 'load': (0.0005, 0.1725)}; ngspice points an arc-state: 1000 arc, 0 pin-capacitance (its pin's capacitance fitted to the shipped form's pin-capacitance points at the (V, T) sample), and 1000 driver points shared by the flavour's arc-states.  Judged at the same 24 unseen points as the shipped form (seed 20261217); relative error over the four tables; a figure, not a gate.

| arc-state | eq. 2 worst | eq. 2 median | eq. 2 outside the bound | shipped worst | shipped median | shipped outside |
|---|---|---|---|---|---|---|
| INV_X1/hvt A->Y | 2.28 | 0.373 | 87 of 96 | 0.01451 | 0.003802 | 0 of 96 |
| INV_X4/hvt A->Y | 3.859 | 0.4407 | 85 of 96 | 0.01429 | 0.00291 | 0 of 96 |
| NAND2_X1/hvt A->Y [B=1] | 2.262 | 0.3825 | 88 of 96 | 0.01438 | 0.003755 | 0 of 96 |
| NAND2_X1/hvt B->Y [A=1] | 2.208 | 0.3897 | 86 of 96 | 0.0141 | 0.003546 | 0 of 96 |
| NOR2_X1/hvt A->Y [B=0] | 2.024 | 0.3499 | 88 of 96 | 0.01579 | 0.003088 | 0 of 96 |
| NOR2_X1/hvt B->Y [A=0] | 2.145 | 0.3738 | 90 of 96 | 0.01579 | 0.003638 | 0 of 96 |
| AOI21_X1/hvt A1->Y [A2=1 B1=0] | 1.88 | 0.3475 | 88 of 96 | 0.0156 | 0.002816 | 0 of 96 |
| AOI21_X1/hvt A2->Y [A1=1 B1=0] | 1.712 | 0.3419 | 91 of 96 | 0.01547 | 0.00245 | 0 of 96 |
| AOI21_X1/hvt B1->Y [A1=0 A2=0] | 1.914 | 0.3616 | 84 of 96 | 0.01685 | 0.00357 | 0 of 96 |
| AOI21_X1/hvt B1->Y [A1=0 A2=1] | 2.026 | 0.3599 | 85 of 96 | 0.01614 | 0.003821 | 0 of 96 |
| AOI21_X1/hvt B1->Y [A1=1 A2=0] | 1.746 | 0.3744 | 89 of 96 | 0.01558 | 0.003842 | 0 of 96 |
| MUX2_X1/hvt A0->Y [A1=0 S=0] | 2.248 | 0.2921 | 87 of 96 | 0.01301 | 0.002589 | 0 of 96 |
| MUX2_X1/hvt A0->Y [A1=1 S=0] | 2.248 | 0.2921 | 87 of 96 | 0.013 | 0.002591 | 0 of 96 |
| MUX2_X1/hvt A1->Y [A0=0 S=1] | 2.241 | 0.2922 | 87 of 96 | 0.01303 | 0.002714 | 0 of 96 |
| MUX2_X1/hvt A1->Y [A0=1 S=1] | 2.242 | 0.2922 | 87 of 96 | 0.01304 | 0.00271 | 0 of 96 |
| MUX2_X1/hvt S->Y [A0=0 A1=1] | 2.138 | 0.2979 | 89 of 96 | 0.01333 | 0.002824 | 0 of 96 |
| MUX2_X1/hvt S->Y [A0=1 A1=0] | 2.481 | 0.3046 | 87 of 96 | 0.01293 | 0.002594 | 0 of 96 |

g5v0d10v5: the paper's eq. 2 exactly (D = P.theta + Q.theta^2, theta = [Vdd (V), T (C), Sin (ns), CL (pF)], lmfit), fitted to 1000 operating points an arc-state drawn with seed 20261218 uniformly over {'v': (2.5, 5.0), 't': (-30.0, 120.0), 'slew': (0.023, 3.3), 'load': (0.0016, 0.069)}; ngspice points an arc-state: 1000 arc, 0 pin-capacitance (its pin's capacitance fitted to the shipped form's pin-capacitance points at the (V, T) sample), and 1000 driver points shared by the flavour's arc-states.  Judged at the same 24 unseen points as the shipped form (seed 20261217); relative error over the four tables; a figure, not a gate.

| arc-state | eq. 2 worst | eq. 2 median | eq. 2 outside the bound | shipped worst | shipped median | shipped outside |
|---|---|---|---|---|---|---|
| INV_X1_5V0/g5v0d10v5 A->Y | 0.89 | 0.1208 | 73 of 96 | 0.004632 | 0.001239 | 0 of 96 |

## Independent reference

Each written library's entries against the independent reference (its own transistors, decks and driver edge) at the flavour's corner, cell by cell: the worst value by its share of the limit.

| flavour | corner | cell | values | outside | worst value | error | limit | of the limit |
|---|---|---|---|---|---|---|---|---|
| std | tt_055C_1v20 | INV_X1 | 19 | 0 | INV_X1 A->Y input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14 | 0.01007 | 0.05 | 0.201 |
| std | tt_055C_1v20 | INV_X4 | 19 | 0 | INV_X4 A->Y input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14 | 0.01365 | 0.05 | 0.273 |
| std | tt_055C_1v20 | NAND2_X1 | 70 | 0 | NAND2_X1 B->Y when A [A=1] input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14 | 0.009168 | 0.05 | 0.183 |
| std | tt_055C_1v20 | NOR2_X1 | 70 | 0 | NOR2_X1 A->Y when !B [B=0] input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14 | 0.009318 | 0.05 | 0.186 |
| std | tt_055C_1v20 | AOI21_X1 | 137 | 0 | AOI21_X1 B1->Y when !A1 & !A2 [A1=0 A2=0] input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14 | 0.011 | 0.05 | 0.22 |
| std | tt_055C_1v20 | MUX2_X1 | 153 | 0 | MUX2_X1 A1->Y when !A0 & S [A0=0 S=1] input rise output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14 | 0.008915 | 0.05 | 0.178 |
| lvt | tt_055C_1v20 | INV_X1 | 19 | 0 | INV_X1 A->Y input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14 | 0.01176 | 0.05 | 0.235 |
| lvt | tt_055C_1v20 | INV_X4 | 19 | 0 | INV_X4 A->Y input rise output transition fall_transition at V=1.2 T=55 slew=0.6 load=0.026 | 0.007626 | 0.05 | 0.153 |
| lvt | tt_055C_1v20 | NAND2_X1 | 70 | 0 | NAND2_X1 A->Y when B [B=1] input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14 | 0.01287 | 0.05 | 0.257 |
| lvt | tt_055C_1v20 | NOR2_X1 | 70 | 0 | NOR2_X1 B->Y when !A [A=0] input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14 | 0.013 | 0.05 | 0.26 |
| lvt | tt_055C_1v20 | MUX2_X1 | 153 | 0 | MUX2_X1 S->Y when !A0 & A1 [A0=0 A1=1] input rise output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14 | 0.008917 | 0.05 | 0.178 |
| hvt | tt_055C_1v20 | INV_X1 | 19 | 0 | INV_X1 A->Y input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14 | 0.009992 | 0.05 | 0.2 |
| hvt | tt_055C_1v20 | INV_X4 | 19 | 0 | INV_X4 A->Y input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14 | 0.009545 | 0.05 | 0.191 |
| hvt | tt_055C_1v20 | NAND2_X1 | 70 | 0 | NAND2_X1 A->Y when B [B=1] input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14 | 0.009836 | 0.05 | 0.197 |
| hvt | tt_055C_1v20 | NOR2_X1 | 70 | 0 | NOR2_X1 B->Y when !A [A=0] input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14 | 0.009677 | 0.05 | 0.194 |
| hvt | tt_055C_1v20 | AOI21_X1 | 137 | 0 | AOI21_X1 B1->Y when !A1 & !A2 [A1=0 A2=0] input fall output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14 | 0.009726 | 0.05 | 0.195 |
| hvt | tt_055C_1v20 | MUX2_X1 | 153 | 0 | MUX2_X1 S->Y when !A0 & A1 [A0=0 A1=1] input rise output transition rise_transition at V=1.2 T=55 slew=1.2 load=0.14 | 0.008736 | 0.05 | 0.175 |
| g5v0d10v5 | tt_055C_3v30 | INV_X1_5V0 | 19 | 0 | INV_X1_5V0 A->Y input rise delay cell_fall at V=3.3 T=55 slew=2.8 load=0.063 | 0.002581 | 0.05 | 0.0516 |

## Chain

5-stage INV_X1 chain at tt_055C_1v20, input slew 0.1 ns, last load 0.005 pF; arrivals (ns) from the input's 50% crossing

| input | stage | edge | calculator | OpenSTA | ngspice | calc slew | OpenSTA slew | ngspice slew |
|---|---|---|---|---|---|---|---|---|
| rise | 1 | fall | 0.0824936 | 0.082494 | 0.081889 | 0.0395314 | 0.039531 | 0.0399011 |
| rise | 2 | rise | 0.143174 | 0.143174 | 0.140227 | 0.0431452 | 0.043145 | 0.0429844 |
| rise | 3 | fall | 0.197866 | 0.197866 | 0.193877 | 0.0291247 | 0.029125 | 0.0286741 |
| rise | 4 | rise | 0.252921 | 0.252921 | 0.248935 | 0.0416256 | 0.041626 | 0.041248 |
| rise | 5 | fall | 0.335665 | 0.335665 | 0.328611 | 0.0586789 | 0.058679 | 0.0570333 |
| fall | 1 | rise | 0.0898405 | 0.08984 | 0.089839 | 0.0540886 | 0.054089 | 0.0549069 |
| fall | 2 | fall | 0.150415 | 0.150415 | 0.146808 | 0.0311588 | 0.031159 | 0.0296975 |
| fall | 3 | rise | 0.206588 | 0.206588 | 0.201137 | 0.0419123 | 0.041912 | 0.0424 |
| fall | 4 | fall | 0.260578 | 0.260578 | 0.254989 | 0.0288839 | 0.028884 | 0.028605 |
| fall | 5 | rise | 0.356937 | 0.356937 | 0.35096 | 0.097529 | 0.097529 | 0.0984717 |

## Ring

| flavour | corner | predicted period (ns) | ngspice period (ns) | error |
|---|---|---|---|---|
| std | tt_055C_1v20 | 0.543448 | 0.53765 | +1.08% |
| std | tt_000C_0v96 | 1.84872 | 1.88494 | -1.92% |
| std | tt_105C_1v65 | 0.271118 | 0.260935 | +3.90% |
| std | tt_n20C_1v02 | 1.4981 | 1.53682 | -2.52% |
| std | tt_085C_1v45 | 0.338595 | 0.329304 | +2.82% |
| lvt | tt_055C_1v20 | 0.63655 | 0.603872 | +5.41% |
| lvt | tt_100C_1v30 | 0.586351 | 0.548579 | +6.89% |
| hvt | tt_055C_1v20 | 0.740687 | 0.750956 | -1.37% |
| hvt | tt_100C_1v30 | 0.528675 | 0.521117 | +1.45% |
| g5v0d10v5 | tt_000C_3v20 | 0.661064 | 0.621594 | +6.35% |
| g5v0d10v5 | tt_100C_4v70 | 0.577862 | 0.539689 | +7.07% |

## Mapped design

Designs mapped by Yosys and ABC onto each 1.8 V library at tt_055C_1v20 (input transition 0.1 ns, output load 0.005 pF) and timed by OpenSTA and the calculator; compared at every pin of OpenSTA's worst paths with a rising and a falling start (the adder: any input to any output; the multiplexer: from each select input to an output ending rising and falling, through MUX2 select pins).

| flavour | design | cells (route) | holds MUX2 | rows compared | worst abs(calc - OpenSTA) ns |
|---|---|---|---|---|---|
| std | rca4 | AOI21_X1 x4, INV_X1 x6, INV_X4 x10, NAND2_X1 x18, NOR2_X1 x7 (abc+sizing) | no | 58 | 5.4e-07 |
| std | mux4 | MUX2_X1 x12 (abc+sizing) | yes | 40 | 4.47e-07 |
| lvt | rca4 | INV_X1 x9, INV_X4 x6, NAND2_X1 x11, NOR2_X1 x18 (abc+sizing) | no | 72 | 5.08e-07 |
| lvt | mux4 | MUX2_X1 x12 (abc+sizing) | yes | 40 | 4.5e-07 |
| hvt | rca4 | AOI21_X1 x3, INV_X1 x12, INV_X4 x4, NAND2_X1 x17, NOR2_X1 x9 (abc+sizing) | no | 46 | 4.66e-07 |
| hvt | mux4 | MUX2_X1 x12 (abc+sizing) | yes | 40 | 4.85e-07 |

- std: this run's std library (<out>/liberty/elasticdelay_std_tt_055C_1v20.lib); it holds INV_X1, INV_X4, NAND2_X1, NOR2_X1, AOI21_X1, MUX2_X1; every one of them is in a mapping
- lvt: this run's lvt library (<out>/liberty/elasticdelay_lvt_tt_055C_1v20.lib); it holds INV_X1, INV_X4, NAND2_X1, NOR2_X1, MUX2_X1; every one of them is in a mapping; the library lacks AOI21_X1 of the 1.8 V library, so its mappings can't hold every cell (not failed here)
- hvt: this run's hvt library (<out>/liberty/elasticdelay_hvt_tt_055C_1v20.lib); it holds INV_X1, INV_X4, NAND2_X1, NOR2_X1, AOI21_X1, MUX2_X1; every one of them is in a mapping

std rca4 (4-bit ripple-carry adder), calculator against OpenSTA (ns):

| path | start | pin | edge | calculator | OpenSTA | calc slew | OpenSTA slew |
|---|---|---|---|---|---|---|---|
| from any input to any output | rise | b[0] | rise | 0 | 0 | 0.1 | 0.1 |
| from any input to any output | rise | _43_/B | rise | 0 | 0 | 0.1 | 0.1 |
| from any input to any output | rise | _43_/Y | fall | 0.15257 | 0.15257 | 0.104559 | 0.104559 |
| from any input to any output | rise | _44_/B | fall | 0.15257 | 0.15257 | 0.104559 | 0.104559 |
| from any input to any output | rise | _44_/Y | rise | 0.265095 | 0.265095 | 0.0607501 | 0.06075 |
| from any input to any output | rise | _45_/A | rise | 0.265095 | 0.265095 | 0.0607501 | 0.06075 |
| from any input to any output | rise | _45_/Y | fall | 0.336215 | 0.336215 | 0.0391769 | 0.039177 |
| from any input to any output | rise | _46_/A | fall | 0.336215 | 0.336215 | 0.0391769 | 0.039177 |
| from any input to any output | rise | _46_/Y | rise | 0.455459 | 0.455459 | 0.134829 | 0.134829 |
| from any input to any output | rise | _47_/A | rise | 0.455459 | 0.455459 | 0.134829 | 0.134829 |
| from any input to any output | rise | _47_/Y | fall | 0.541201 | 0.541201 | 0.0400473 | 0.040047 |
| from any input to any output | rise | _48_/B1 | fall | 0.541201 | 0.541201 | 0.0400473 | 0.040047 |
| from any input to any output | rise | _48_/Y | rise | 0.699412 | 0.699412 | 0.160082 | 0.160082 |
| from any input to any output | rise | _49_/A | rise | 0.699412 | 0.699412 | 0.160082 | 0.160082 |
| from any input to any output | rise | _49_/Y | fall | 0.796525 | 0.796525 | 0.0458607 | 0.045861 |
| from any input to any output | rise | _55_/A1 | fall | 0.796525 | 0.796525 | 0.0458607 | 0.045861 |
| from any input to any output | rise | _55_/Y | rise | 0.968353 | 0.968353 | 0.15982 | 0.15982 |
| from any input to any output | rise | _56_/A | rise | 0.968353 | 0.968353 | 0.15982 | 0.15982 |
| from any input to any output | rise | _56_/Y | fall | 1.06538 | 1.06538 | 0.0458211 | 0.045821 |
| from any input to any output | rise | _62_/A1 | fall | 1.06538 | 1.06538 | 0.0458211 | 0.045821 |
| from any input to any output | rise | _62_/Y | rise | 1.18608 | 1.18608 | 0.0930595 | 0.093059 |
| from any input to any output | rise | _63_/A | rise | 1.18608 | 1.18608 | 0.0930595 | 0.093059 |
| from any input to any output | rise | _63_/Y | fall | 1.29916 | 1.29916 | 0.0697007 | 0.069701 |
| from any input to any output | rise | _73_/A | fall | 1.29916 | 1.29916 | 0.0697007 | 0.069701 |
| from any input to any output | rise | _73_/Y | rise | 1.38427 | 1.38427 | 0.0635496 | 0.06355 |
| from any input to any output | rise | _74_/A | rise | 1.38427 | 1.38427 | 0.0635496 | 0.06355 |
| from any input to any output | rise | _74_/Y | fall | 1.49185 | 1.49185 | 0.0743285 | 0.074328 |
| from any input to any output | rise | cout | fall | 1.49185 | 1.49185 | 0.0743285 | 0.074328 |
| from any input to any output | fall | b[0] | fall | 0 | 0 | 0.1 | 0.1 |
| from any input to any output | fall | _41_/A | fall | 0 | 0 | 0.1 | 0.1 |
| from any input to any output | fall | _41_/Y | rise | 0.0738824 | 0.073882 | 0.0359116 | 0.035912 |
| from any input to any output | fall | _42_/B | rise | 0.0738824 | 0.073882 | 0.0359116 | 0.035912 |
| from any input to any output | fall | _42_/Y | fall | 0.185957 | 0.185957 | 0.0875186 | 0.087519 |
| from any input to any output | fall | _44_/A | fall | 0.185957 | 0.185957 | 0.0875186 | 0.087519 |
| from any input to any output | fall | _44_/Y | rise | 0.272823 | 0.272823 | 0.0607501 | 0.06075 |
| from any input to any output | fall | _45_/A | rise | 0.272823 | 0.272823 | 0.0607501 | 0.06075 |
| from any input to any output | fall | _45_/Y | fall | 0.343943 | 0.343943 | 0.0391769 | 0.039177 |
| from any input to any output | fall | _46_/A | fall | 0.343943 | 0.343943 | 0.0391769 | 0.039177 |
| from any input to any output | fall | _46_/Y | rise | 0.463187 | 0.463187 | 0.134829 | 0.134829 |
| from any input to any output | fall | _47_/A | rise | 0.463187 | 0.463187 | 0.134829 | 0.134829 |
| from any input to any output | fall | _47_/Y | fall | 0.548928 | 0.548928 | 0.0400473 | 0.040047 |
| from any input to any output | fall | _48_/B1 | fall | 0.548928 | 0.548928 | 0.0400473 | 0.040047 |
| from any input to any output | fall | _48_/Y | rise | 0.70714 | 0.70714 | 0.160082 | 0.160082 |
| from any input to any output | fall | _49_/A | rise | 0.70714 | 0.70714 | 0.160082 | 0.160082 |
| from any input to any output | fall | _49_/Y | fall | 0.804253 | 0.804253 | 0.0458607 | 0.045861 |
| from any input to any output | fall | _55_/A1 | fall | 0.804253 | 0.804253 | 0.0458607 | 0.045861 |
| from any input to any output | fall | _55_/Y | rise | 0.97608 | 0.97608 | 0.15982 | 0.15982 |
| from any input to any output | fall | _56_/A | rise | 0.97608 | 0.97608 | 0.15982 | 0.15982 |
| from any input to any output | fall | _56_/Y | fall | 1.07311 | 1.07311 | 0.0458211 | 0.045821 |
| from any input to any output | fall | _62_/A1 | fall | 1.07311 | 1.07311 | 0.0458211 | 0.045821 |
| from any input to any output | fall | _62_/Y | rise | 1.1938 | 1.1938 | 0.0930595 | 0.093059 |
| from any input to any output | fall | _63_/A | rise | 1.1938 | 1.1938 | 0.0930595 | 0.093059 |
| from any input to any output | fall | _63_/Y | fall | 1.30689 | 1.30689 | 0.0697007 | 0.069701 |
| from any input to any output | fall | _73_/A | fall | 1.30689 | 1.30689 | 0.0697007 | 0.069701 |
| from any input to any output | fall | _73_/Y | rise | 1.392 | 1.392 | 0.0635496 | 0.06355 |
| from any input to any output | fall | _74_/A | rise | 1.392 | 1.392 | 0.0635496 | 0.06355 |
| from any input to any output | fall | _74_/Y | fall | 1.49957 | 1.49957 | 0.0743285 | 0.074328 |
| from any input to any output | fall | cout | fall | 1.49957 | 1.49957 | 0.0743285 | 0.074328 |

std mux4 (4-bit 4:1 multiplexer), calculator against OpenSTA (ns):

| path | start | pin | edge | calculator | OpenSTA | calc slew | OpenSTA slew |
|---|---|---|---|---|---|---|---|
| from sel[0] to any output rise | rise | sel[0] | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output rise | rise | _14_/S | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output rise | rise | _14_/Y | rise | 0.232827 | 0.232827 | 0.0586998 | 0.0587 |
| from sel[0] to any output rise | rise | _16_/A0 | rise | 0.232827 | 0.232827 | 0.0586998 | 0.0587 |
| from sel[0] to any output rise | rise | _16_/Y | rise | 0.508167 | 0.508167 | 0.106855 | 0.106855 |
| from sel[0] to any output rise | rise | y[0] | rise | 0.508167 | 0.508167 | 0.106855 | 0.106855 |
| from sel[0] to any output rise | fall | sel[0] | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output rise | fall | _14_/S | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output rise | fall | _14_/Y | rise | 0.232827 | 0.232827 | 0.0586998 | 0.0587 |
| from sel[0] to any output rise | fall | _16_/A0 | rise | 0.232827 | 0.232827 | 0.0586998 | 0.0587 |
| from sel[0] to any output rise | fall | _16_/Y | rise | 0.508167 | 0.508167 | 0.106855 | 0.106855 |
| from sel[0] to any output rise | fall | y[0] | rise | 0.508167 | 0.508167 | 0.106855 | 0.106855 |
| from sel[0] to any output fall | rise | sel[0] | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output fall | rise | _15_/S | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output fall | rise | _15_/Y | fall | 0.247639 | 0.247639 | 0.0420051 | 0.042005 |
| from sel[0] to any output fall | rise | _16_/A1 | fall | 0.247639 | 0.247639 | 0.0420051 | 0.042005 |
| from sel[0] to any output fall | rise | _16_/Y | fall | 0.468863 | 0.468863 | 0.0692773 | 0.069277 |
| from sel[0] to any output fall | rise | y[0] | fall | 0.468863 | 0.468863 | 0.0692773 | 0.069277 |
| from sel[0] to any output fall | fall | sel[0] | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output fall | fall | _15_/S | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output fall | fall | _15_/Y | fall | 0.247639 | 0.247639 | 0.0420051 | 0.042005 |
| from sel[0] to any output fall | fall | _16_/A1 | fall | 0.247639 | 0.247639 | 0.0420051 | 0.042005 |
| from sel[0] to any output fall | fall | _16_/Y | fall | 0.468863 | 0.468863 | 0.0692773 | 0.069277 |
| from sel[0] to any output fall | fall | y[0] | fall | 0.468863 | 0.468863 | 0.0692773 | 0.069277 |
| from sel[1] to any output rise | rise | sel[1] | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output rise | rise | _16_/S | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output rise | rise | _16_/Y | rise | 0.274022 | 0.274022 | 0.106855 | 0.106855 |
| from sel[1] to any output rise | rise | y[0] | rise | 0.274022 | 0.274022 | 0.106855 | 0.106855 |
| from sel[1] to any output rise | fall | sel[1] | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output rise | fall | _16_/S | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output rise | fall | _16_/Y | rise | 0.274022 | 0.274022 | 0.106855 | 0.106855 |
| from sel[1] to any output rise | fall | y[0] | rise | 0.274022 | 0.274022 | 0.106855 | 0.106855 |
| from sel[1] to any output fall | rise | sel[1] | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output fall | rise | _16_/S | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output fall | rise | _16_/Y | fall | 0.278015 | 0.278015 | 0.0692773 | 0.069277 |
| from sel[1] to any output fall | rise | y[0] | fall | 0.278015 | 0.278015 | 0.0692773 | 0.069277 |
| from sel[1] to any output fall | fall | sel[1] | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output fall | fall | _16_/S | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output fall | fall | _16_/Y | fall | 0.278015 | 0.278015 | 0.0692773 | 0.069277 |
| from sel[1] to any output fall | fall | y[0] | fall | 0.278015 | 0.278015 | 0.0692773 | 0.069277 |

lvt rca4 (4-bit ripple-carry adder), calculator against OpenSTA (ns):

| path | start | pin | edge | calculator | OpenSTA | calc slew | OpenSTA slew |
|---|---|---|---|---|---|---|---|
| from any input to any output | rise | a[0] | rise | 0 | 0 | 0.1 | 0.1 |
| from any input to any output | rise | _45_/A | rise | 0 | 0 | 0.1 | 0.1 |
| from any input to any output | rise | _45_/Y | fall | 0.0562062 | 0.056206 | 0.0280173 | 0.028017 |
| from any input to any output | rise | _47_/A | fall | 0.0562062 | 0.056206 | 0.0280173 | 0.028017 |
| from any input to any output | rise | _47_/Y | rise | 0.252312 | 0.252312 | 0.228693 | 0.228693 |
| from any input to any output | rise | _49_/B | rise | 0.252312 | 0.252312 | 0.228693 | 0.228693 |
| from any input to any output | rise | _49_/Y | fall | 0.42027 | 0.42027 | 0.0890276 | 0.089028 |
| from any input to any output | rise | _50_/A | fall | 0.42027 | 0.42027 | 0.0890276 | 0.089028 |
| from any input to any output | rise | _50_/Y | rise | 0.505908 | 0.505908 | 0.0793317 | 0.079332 |
| from any input to any output | rise | _51_/A | rise | 0.505908 | 0.505908 | 0.0793317 | 0.079332 |
| from any input to any output | rise | _51_/Y | fall | 0.620289 | 0.620289 | 0.0758019 | 0.075802 |
| from any input to any output | rise | _52_/B | fall | 0.620289 | 0.620289 | 0.0758019 | 0.075802 |
| from any input to any output | rise | _52_/Y | rise | 0.700301 | 0.700301 | 0.0965415 | 0.096542 |
| from any input to any output | rise | _53_/A | rise | 0.700301 | 0.700301 | 0.0965415 | 0.096542 |
| from any input to any output | rise | _53_/Y | fall | 0.817343 | 0.817343 | 0.072385 | 0.072385 |
| from any input to any output | rise | _56_/A | fall | 0.817343 | 0.817343 | 0.072385 | 0.072385 |
| from any input to any output | rise | _56_/Y | rise | 0.992394 | 0.992394 | 0.207054 | 0.207054 |
| from any input to any output | rise | _57_/A | rise | 0.992394 | 0.992394 | 0.207054 | 0.207054 |
| from any input to any output | rise | _57_/Y | fall | 1.08231 | 1.08231 | 0.0541494 | 0.054149 |
| from any input to any output | rise | _58_/B | fall | 1.08231 | 1.08231 | 0.0541494 | 0.054149 |
| from any input to any output | rise | _58_/Y | rise | 1.25045 | 1.25045 | 0.223484 | 0.223484 |
| from any input to any output | rise | _59_/A | rise | 1.25045 | 1.25045 | 0.223484 | 0.223484 |
| from any input to any output | rise | _59_/Y | fall | 1.33883 | 1.33883 | 0.0534144 | 0.053414 |
| from any input to any output | rise | _62_/A | fall | 1.33883 | 1.33883 | 0.0534144 | 0.053414 |
| from any input to any output | rise | _62_/Y | rise | 1.50582 | 1.50582 | 0.207054 | 0.207054 |
| from any input to any output | rise | _63_/A | rise | 1.50582 | 1.50582 | 0.207054 | 0.207054 |
| from any input to any output | rise | _63_/Y | fall | 1.59574 | 1.59574 | 0.0541494 | 0.054149 |
| from any input to any output | rise | _64_/B | fall | 1.59574 | 1.59574 | 0.0541494 | 0.054149 |
| from any input to any output | rise | _64_/Y | rise | 1.79927 | 1.79927 | 0.273651 | 0.273651 |
| from any input to any output | rise | _65_/A | rise | 1.79927 | 1.79927 | 0.273651 | 0.273651 |
| from any input to any output | rise | _65_/Y | fall | 1.891 | 1.891 | 0.0563575 | 0.056358 |
| from any input to any output | rise | _75_/A | fall | 1.891 | 1.891 | 0.0563575 | 0.056358 |
| from any input to any output | rise | _75_/Y | rise | 1.97342 | 1.97342 | 0.0828837 | 0.082884 |
| from any input to any output | rise | _76_/A | rise | 1.97342 | 1.97342 | 0.0828837 | 0.082884 |
| from any input to any output | rise | _76_/Y | fall | 2.06697 | 2.06697 | 0.0575383 | 0.057538 |
| from any input to any output | rise | cout | fall | 2.06697 | 2.06697 | 0.0575383 | 0.057538 |
| from any input to any output | fall | a[0] | fall | 0 | 0 | 0.1 | 0.1 |
| from any input to any output | fall | _45_/A | fall | 0 | 0 | 0.1 | 0.1 |
| from any input to any output | fall | _45_/Y | rise | 0.0689563 | 0.068956 | 0.0561866 | 0.056187 |
| from any input to any output | fall | _47_/A | rise | 0.0689563 | 0.068956 | 0.0561866 | 0.056187 |
| from any input to any output | fall | _47_/Y | fall | 0.192043 | 0.192043 | 0.0823132 | 0.082313 |
| from any input to any output | fall | _49_/B | fall | 0.192043 | 0.192043 | 0.0823132 | 0.082313 |
| from any input to any output | fall | _49_/Y | rise | 0.348405 | 0.348405 | 0.193178 | 0.193178 |
| from any input to any output | fall | _50_/A | rise | 0.348405 | 0.348405 | 0.193178 | 0.193178 |
| from any input to any output | fall | _50_/Y | fall | 0.458848 | 0.458848 | 0.0602533 | 0.060253 |
| from any input to any output | fall | _51_/A | fall | 0.458848 | 0.458848 | 0.0602533 | 0.060253 |
| from any input to any output | fall | _51_/Y | rise | 0.656283 | 0.656283 | 0.239161 | 0.239161 |
| from any input to any output | fall | _52_/B | rise | 0.656283 | 0.656283 | 0.239161 | 0.239161 |
| from any input to any output | fall | _52_/Y | fall | 0.779355 | 0.779355 | 0.0752851 | 0.075285 |
| from any input to any output | fall | _53_/A | fall | 0.779355 | 0.779355 | 0.0752851 | 0.075285 |
| from any input to any output | fall | _53_/Y | rise | 0.949337 | 0.949337 | 0.1905 | 0.1905 |
| from any input to any output | fall | _56_/A | rise | 0.949337 | 0.949337 | 0.1905 | 0.1905 |
| from any input to any output | fall | _56_/Y | fall | 1.13404 | 1.13404 | 0.117823 | 0.117823 |
| from any input to any output | fall | _57_/A | fall | 1.13404 | 1.13404 | 0.117823 | 0.117823 |
| from any input to any output | fall | _57_/Y | rise | 1.23329 | 1.23329 | 0.0844038 | 0.084404 |
| from any input to any output | fall | _58_/B | rise | 1.23329 | 1.23329 | 0.0844038 | 0.084404 |
| from any input to any output | fall | _58_/Y | fall | 1.35063 | 1.35063 | 0.119056 | 0.119056 |
| from any input to any output | fall | _59_/A | fall | 1.35063 | 1.35063 | 0.119056 | 0.119056 |
| from any input to any output | fall | _59_/Y | rise | 1.43934 | 1.43934 | 0.0746473 | 0.074647 |
| from any input to any output | fall | _62_/A | rise | 1.43934 | 1.43934 | 0.0746473 | 0.074647 |
| from any input to any output | fall | _62_/Y | fall | 1.56691 | 1.56691 | 0.106176 | 0.106176 |
| from any input to any output | fall | _63_/A | fall | 1.56691 | 1.56691 | 0.106176 | 0.106176 |
| from any input to any output | fall | _63_/Y | rise | 1.66268 | 1.66268 | 0.0812627 | 0.081263 |
| from any input to any output | fall | _64_/B | rise | 1.66268 | 1.66268 | 0.0812627 | 0.081263 |
| from any input to any output | fall | _64_/Y | fall | 1.7934 | 1.7934 | 0.136605 | 0.136605 |
| from any input to any output | fall | _65_/A | fall | 1.7934 | 1.7934 | 0.136605 | 0.136605 |
| from any input to any output | fall | _65_/Y | rise | 1.87297 | 1.87297 | 0.0690778 | 0.069078 |
| from any input to any output | fall | _75_/A | rise | 1.87297 | 1.87297 | 0.0690778 | 0.069078 |
| from any input to any output | fall | _75_/Y | fall | 1.95029 | 1.95029 | 0.0487799 | 0.04878 |
| from any input to any output | fall | _76_/A | fall | 1.95029 | 1.95029 | 0.0487799 | 0.04878 |
| from any input to any output | fall | _76_/Y | rise | 2.03779 | 2.03779 | 0.0938652 | 0.093865 |
| from any input to any output | fall | cout | rise | 2.03779 | 2.03779 | 0.0938652 | 0.093865 |

lvt mux4 (4-bit 4:1 multiplexer), calculator against OpenSTA (ns):

| path | start | pin | edge | calculator | OpenSTA | calc slew | OpenSTA slew |
|---|---|---|---|---|---|---|---|
| from sel[0] to any output rise | rise | sel[0] | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output rise | rise | _14_/S | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output rise | rise | _14_/Y | rise | 0.241206 | 0.241206 | 0.0909824 | 0.090982 |
| from sel[0] to any output rise | rise | _16_/A0 | rise | 0.241206 | 0.241206 | 0.0909824 | 0.090982 |
| from sel[0] to any output rise | rise | _16_/Y | rise | 0.509616 | 0.509616 | 0.0991606 | 0.099161 |
| from sel[0] to any output rise | rise | y[0] | rise | 0.509616 | 0.509616 | 0.0991606 | 0.099161 |
| from sel[0] to any output rise | fall | sel[0] | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output rise | fall | _14_/S | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output rise | fall | _14_/Y | rise | 0.241206 | 0.241206 | 0.0909824 | 0.090982 |
| from sel[0] to any output rise | fall | _16_/A0 | rise | 0.241206 | 0.241206 | 0.0909824 | 0.090982 |
| from sel[0] to any output rise | fall | _16_/Y | rise | 0.509616 | 0.509616 | 0.0991606 | 0.099161 |
| from sel[0] to any output rise | fall | y[0] | rise | 0.509616 | 0.509616 | 0.0991606 | 0.099161 |
| from sel[0] to any output fall | rise | sel[0] | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output fall | rise | _15_/S | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output fall | rise | _15_/Y | fall | 0.256676 | 0.256676 | 0.048528 | 0.048528 |
| from sel[0] to any output fall | rise | _16_/A1 | fall | 0.256676 | 0.256676 | 0.048528 | 0.048528 |
| from sel[0] to any output fall | rise | _16_/Y | fall | 0.483853 | 0.483853 | 0.0586873 | 0.058687 |
| from sel[0] to any output fall | rise | y[0] | fall | 0.483853 | 0.483853 | 0.0586873 | 0.058687 |
| from sel[0] to any output fall | fall | sel[0] | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output fall | fall | _15_/S | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output fall | fall | _15_/Y | fall | 0.256676 | 0.256676 | 0.048528 | 0.048528 |
| from sel[0] to any output fall | fall | _16_/A1 | fall | 0.256676 | 0.256676 | 0.048528 | 0.048528 |
| from sel[0] to any output fall | fall | _16_/Y | fall | 0.483853 | 0.483853 | 0.0586873 | 0.058687 |
| from sel[0] to any output fall | fall | y[0] | fall | 0.483853 | 0.483853 | 0.0586873 | 0.058687 |
| from sel[1] to any output rise | rise | sel[1] | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output rise | rise | _16_/S | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output rise | rise | _16_/Y | rise | 0.248226 | 0.248226 | 0.0991606 | 0.099161 |
| from sel[1] to any output rise | rise | y[0] | rise | 0.248226 | 0.248226 | 0.0991606 | 0.099161 |
| from sel[1] to any output rise | fall | sel[1] | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output rise | fall | _16_/S | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output rise | fall | _16_/Y | rise | 0.248226 | 0.248226 | 0.0991606 | 0.099161 |
| from sel[1] to any output rise | fall | y[0] | rise | 0.248226 | 0.248226 | 0.0991606 | 0.099161 |
| from sel[1] to any output fall | rise | sel[1] | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output fall | rise | _16_/S | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output fall | rise | _16_/Y | fall | 0.269221 | 0.269221 | 0.0586873 | 0.058687 |
| from sel[1] to any output fall | rise | y[0] | fall | 0.269221 | 0.269221 | 0.0586873 | 0.058687 |
| from sel[1] to any output fall | fall | sel[1] | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output fall | fall | _16_/S | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output fall | fall | _16_/Y | fall | 0.269221 | 0.269221 | 0.0586873 | 0.058687 |
| from sel[1] to any output fall | fall | y[0] | fall | 0.269221 | 0.269221 | 0.0586873 | 0.058687 |

hvt rca4 (4-bit ripple-carry adder), calculator against OpenSTA (ns):

| path | start | pin | edge | calculator | OpenSTA | calc slew | OpenSTA slew |
|---|---|---|---|---|---|---|---|
| from any input to any output | rise | a[0] | rise | 0 | 0 | 0.1 | 0.1 |
| from any input to any output | rise | _41_/A | rise | 0 | 0 | 0.1 | 0.1 |
| from any input to any output | rise | _41_/Y | fall | 0.06131 | 0.06131 | 0.023994 | 0.023994 |
| from any input to any output | rise | _43_/A | fall | 0.06131 | 0.06131 | 0.023994 | 0.023994 |
| from any input to any output | rise | _43_/Y | rise | 0.305579 | 0.305579 | 0.225104 | 0.225104 |
| from any input to any output | rise | _44_/B | rise | 0.305579 | 0.305579 | 0.225104 | 0.225104 |
| from any input to any output | rise | _44_/Y | fall | 0.502616 | 0.502616 | 0.104847 | 0.104847 |
| from any input to any output | rise | _45_/A1 | fall | 0.502616 | 0.502616 | 0.104847 | 0.104847 |
| from any input to any output | rise | _45_/Y | rise | 0.825892 | 0.825892 | 0.261815 | 0.261815 |
| from any input to any output | rise | _46_/A | rise | 0.825892 | 0.825892 | 0.261815 | 0.261815 |
| from any input to any output | rise | _46_/Y | fall | 0.953486 | 0.953486 | 0.0562024 | 0.056202 |
| from any input to any output | rise | _52_/A1 | fall | 0.953486 | 0.953486 | 0.0562024 | 0.056202 |
| from any input to any output | rise | _52_/Y | rise | 1.24224 | 1.24224 | 0.261995 | 0.261995 |
| from any input to any output | rise | _53_/A | rise | 1.24224 | 1.24224 | 0.261995 | 0.261995 |
| from any input to any output | rise | _53_/Y | fall | 1.36989 | 1.36989 | 0.0562267 | 0.056227 |
| from any input to any output | rise | _59_/A1 | fall | 1.36989 | 1.36989 | 0.0562267 | 0.056227 |
| from any input to any output | rise | _59_/Y | rise | 1.57165 | 1.57165 | 0.15266 | 0.15266 |
| from any input to any output | rise | _60_/A | rise | 1.57165 | 1.57165 | 0.15266 | 0.15266 |
| from any input to any output | rise | _60_/Y | fall | 1.7094 | 1.7094 | 0.0759624 | 0.075962 |
| from any input to any output | rise | _70_/A | fall | 1.7094 | 1.7094 | 0.0759624 | 0.075962 |
| from any input to any output | rise | _70_/Y | rise | 1.8436 | 1.8436 | 0.0995185 | 0.099518 |
| from any input to any output | rise | _71_/A | rise | 1.8436 | 1.8436 | 0.0995185 | 0.099518 |
| from any input to any output | rise | _71_/Y | fall | 1.97157 | 1.97157 | 0.0817244 | 0.081724 |
| from any input to any output | rise | cout | fall | 1.97157 | 1.97157 | 0.0817244 | 0.081724 |
| from any input to any output | fall | a[0] | fall | 0 | 0 | 0.1 | 0.1 |
| from any input to any output | fall | _40_/A | fall | 0 | 0 | 0.1 | 0.1 |
| from any input to any output | fall | _40_/Y | rise | 0.228045 | 0.228045 | 0.138448 | 0.138448 |
| from any input to any output | fall | _44_/A | rise | 0.228045 | 0.228045 | 0.138448 | 0.138448 |
| from any input to any output | fall | _44_/Y | fall | 0.396454 | 0.396454 | 0.104847 | 0.104847 |
| from any input to any output | fall | _45_/A1 | fall | 0.396454 | 0.396454 | 0.104847 | 0.104847 |
| from any input to any output | fall | _45_/Y | rise | 0.71973 | 0.71973 | 0.261815 | 0.261815 |
| from any input to any output | fall | _46_/A | rise | 0.71973 | 0.71973 | 0.261815 | 0.261815 |
| from any input to any output | fall | _46_/Y | fall | 0.847324 | 0.847324 | 0.0562024 | 0.056202 |
| from any input to any output | fall | _52_/A1 | fall | 0.847324 | 0.847324 | 0.0562024 | 0.056202 |
| from any input to any output | fall | _52_/Y | rise | 1.13608 | 1.13608 | 0.261995 | 0.261995 |
| from any input to any output | fall | _53_/A | rise | 1.13608 | 1.13608 | 0.261995 | 0.261995 |
| from any input to any output | fall | _53_/Y | fall | 1.26372 | 1.26372 | 0.0562267 | 0.056227 |
| from any input to any output | fall | _59_/A1 | fall | 1.26372 | 1.26372 | 0.0562267 | 0.056227 |
| from any input to any output | fall | _59_/Y | rise | 1.46549 | 1.46549 | 0.15266 | 0.15266 |
| from any input to any output | fall | _60_/A | rise | 1.46549 | 1.46549 | 0.15266 | 0.15266 |
| from any input to any output | fall | _60_/Y | fall | 1.60324 | 1.60324 | 0.0759624 | 0.075962 |
| from any input to any output | fall | _70_/A | fall | 1.60324 | 1.60324 | 0.0759624 | 0.075962 |
| from any input to any output | fall | _70_/Y | rise | 1.73744 | 1.73744 | 0.0995185 | 0.099518 |
| from any input to any output | fall | _71_/A | rise | 1.73744 | 1.73744 | 0.0995185 | 0.099518 |
| from any input to any output | fall | _71_/Y | fall | 1.86541 | 1.86541 | 0.0817244 | 0.081724 |
| from any input to any output | fall | cout | fall | 1.86541 | 1.86541 | 0.0817244 | 0.081724 |

hvt mux4 (4-bit 4:1 multiplexer), calculator against OpenSTA (ns):

| path | start | pin | edge | calculator | OpenSTA | calc slew | OpenSTA slew |
|---|---|---|---|---|---|---|---|
| from sel[0] to any output rise | rise | sel[0] | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output rise | rise | _14_/S | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output rise | rise | _14_/Y | rise | 0.316803 | 0.316803 | 0.0802233 | 0.080223 |
| from sel[0] to any output rise | rise | _16_/A0 | rise | 0.316803 | 0.316803 | 0.0802233 | 0.080223 |
| from sel[0] to any output rise | rise | _16_/Y | rise | 0.677205 | 0.677205 | 0.17219 | 0.17219 |
| from sel[0] to any output rise | rise | y[0] | rise | 0.677205 | 0.677205 | 0.17219 | 0.17219 |
| from sel[0] to any output rise | fall | sel[0] | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output rise | fall | _14_/S | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output rise | fall | _14_/Y | rise | 0.316803 | 0.316803 | 0.0802233 | 0.080223 |
| from sel[0] to any output rise | fall | _16_/A0 | rise | 0.316803 | 0.316803 | 0.0802233 | 0.080223 |
| from sel[0] to any output rise | fall | _16_/Y | rise | 0.677205 | 0.677205 | 0.17219 | 0.17219 |
| from sel[0] to any output rise | fall | y[0] | rise | 0.677205 | 0.677205 | 0.17219 | 0.17219 |
| from sel[0] to any output fall | rise | sel[0] | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output fall | rise | _15_/S | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output fall | rise | _15_/Y | fall | 0.298819 | 0.298819 | 0.0470494 | 0.047049 |
| from sel[0] to any output fall | rise | _16_/A1 | fall | 0.298819 | 0.298819 | 0.0470494 | 0.047049 |
| from sel[0] to any output fall | rise | _16_/Y | fall | 0.610672 | 0.610672 | 0.0789046 | 0.078905 |
| from sel[0] to any output fall | rise | y[0] | fall | 0.610672 | 0.610672 | 0.0789046 | 0.078905 |
| from sel[0] to any output fall | fall | sel[0] | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output fall | fall | _15_/S | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[0] to any output fall | fall | _15_/Y | fall | 0.298819 | 0.298819 | 0.0470494 | 0.047049 |
| from sel[0] to any output fall | fall | _16_/A1 | fall | 0.298819 | 0.298819 | 0.0470494 | 0.047049 |
| from sel[0] to any output fall | fall | _16_/Y | fall | 0.610672 | 0.610672 | 0.0789046 | 0.078905 |
| from sel[0] to any output fall | fall | y[0] | fall | 0.610672 | 0.610672 | 0.0789046 | 0.078905 |
| from sel[1] to any output rise | rise | sel[1] | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output rise | rise | _16_/S | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output rise | rise | _16_/Y | rise | 0.389475 | 0.389475 | 0.17219 | 0.17219 |
| from sel[1] to any output rise | rise | y[0] | rise | 0.389475 | 0.389475 | 0.17219 | 0.17219 |
| from sel[1] to any output rise | fall | sel[1] | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output rise | fall | _16_/S | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output rise | fall | _16_/Y | rise | 0.389475 | 0.389475 | 0.17219 | 0.17219 |
| from sel[1] to any output rise | fall | y[0] | rise | 0.389475 | 0.389475 | 0.17219 | 0.17219 |
| from sel[1] to any output fall | rise | sel[1] | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output fall | rise | _16_/S | rise | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output fall | rise | _16_/Y | fall | 0.336934 | 0.336934 | 0.0789046 | 0.078905 |
| from sel[1] to any output fall | rise | y[0] | fall | 0.336934 | 0.336934 | 0.0789046 | 0.078905 |
| from sel[1] to any output fall | fall | sel[1] | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output fall | fall | _16_/S | fall | 0 | 0 | 0.1 | 0.1 |
| from sel[1] to any output fall | fall | _16_/Y | fall | 0.336934 | 0.336934 | 0.0789046 | 0.078905 |
| from sel[1] to any output fall | fall | y[0] | fall | 0.336934 | 0.336934 | 0.0789046 | 0.078905 |

## Kit correlation

# Kit correlation: sky130_fd_sc_hd__inv_2, tt
Corner 1.80 V, 25 C; grid: the shipped table's 7 x 7 (input transition, load) points; relative error = (ours - kit) / |kit|.

| netlist | table | median \|rel. error\| | limit | max \|rel. error\| | mean rel. error | result |
|---|---|---|---|---|---|---|
| plain | cell_rise | 11.32% | 25% | 18.98% | +8.91% | pass |
| plain | cell_fall | 6.46% | 25% | 834.91% | -35.31% | pass |
| plain | rise_transition | 11.68% | 25% | 17.91% | +4.99% | pass |
| plain | fall_transition | 2.45% | 25% | 27.14% | -5.01% | pass |
| extracted | cell_rise | 14.99% | 20% | 33.25% | +15.73% | pass |
| extracted | cell_fall | 1.96% | 10% | 458.09% | -15.70% | pass |
| extracted | rise_transition | 17.01% | 20% | 29.61% | +13.59% | pass |
| extracted | fall_transition | 1.05% | 10% | 7.57% | +1.87% | pass |

Verdict: PASS: every table's median |rel. error| is within its limit

# Kit correlation: sky130_fd_sc_hd__nor2_1, tt
Corner 1.80 V, 25 C; grid: the shipped table's 7 x 7 (input transition, load) points; relative error = (ours - kit) / |kit|.

| netlist | arc | table | median \|rel. error\| | limit | max \|rel. error\| | mean rel. error | result |
|---|---|---|---|---|---|---|---|
| plain | A->Y (B=0) | cell_rise | 11.54% | 25% | 23.25% | +7.85% | pass |
| plain | A->Y (B=0) | cell_fall | 9.76% | 25% | 90.45% | -13.86% | pass |
| plain | A->Y (B=0) | rise_transition | 12.24% | 25% | 23.76% | +6.92% | pass |
| plain | A->Y (B=0) | fall_transition | 6.14% | 25% | 34.27% | -9.25% | pass |
| plain | B->Y (A=0) | cell_rise | 11.26% | 25% | 23.24% | +9.25% | pass |
| plain | B->Y (A=0) | cell_fall | 9.06% | 25% | 831.01% | -34.12% | pass |
| plain | B->Y (A=0) | rise_transition | 12.88% | 25% | 23.49% | +6.16% | pass |
| plain | B->Y (A=0) | fall_transition | 5.70% | 25% | 37.44% | -8.50% | pass |
| extracted | A->Y (B=0) | cell_rise | 18.93% | - | 28.06% | +18.76% | reported, not gated |
| extracted | A->Y (B=0) | cell_fall | 1.60% | - | 37.39% | -3.58% | reported, not gated |
| extracted | A->Y (B=0) | rise_transition | 24.53% | - | 30.27% | +21.43% | reported, not gated |
| extracted | A->Y (B=0) | fall_transition | 0.35% | - | 1.86% | +0.08% | reported, not gated |
| extracted | B->Y (A=0) | cell_rise | 22.98% | - | 29.14% | +21.66% | reported, not gated |
| extracted | B->Y (A=0) | cell_fall | 0.50% | - | 281.93% | -8.70% | reported, not gated |
| extracted | B->Y (A=0) | rise_transition | 24.41% | - | 30.99% | +20.70% | reported, not gated |
| extracted | B->Y (A=0) | fall_transition | 1.04% | - | 6.60% | +1.42% | reported, not gated |

Verdict: PASS: every table's median |rel. error| is within its limit


## Not run

- every step ran
