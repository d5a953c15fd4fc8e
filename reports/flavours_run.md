# elasticdelay run report

(The committed-sample paths below are written by their place in the repository; the run wrote them under the clone it ran in.)

## Run

- command: `run_main(sample={std: INV_X1, lvt: every cell, hvt: every cell}, skip reference, chain, yosys, correlate)` (corner tt_055C_1v20)
- date: 2026-12-18 06:54 UTC; commit: ab7e011; unseen-point seed: 20261217; ngspice workers: 8
- result: run_main(sample={std: INV_X1, lvt: every cell, hvt: every cell}, skip reference, chain, yosys, correlate): 1 of 8 gates failed or could not run (OpenSTA reads every Liberty with no error or warning); exit 1

- std: cells INV_X1 (A->Y); 1 arc-states; sample: 7 supplies x 6 temperatures, 9 slews x 7 loads simulated; tables written 21 x 21
  - written std library holds: INV_X1
  - points per arc: 2730 (2646 arc points, 42 pin-capacitance points, 42 driver-waveform points shared by every arc at the same (V, T))
- lvt: cells INV_X1 (A->Y); INV_X4 (A->Y); NAND2_X1 (A->Y [B=1], B->Y [A=1]); NOR2_X1 (A->Y [B=0], B->Y [A=0]); AOI21_X1 (A1->Y [A2=1 B1=0], A2->Y [A1=1 B1=0], B1->Y [A1=0 A2=0], B1->Y [A1=0 A2=1], B1->Y [A1=1 A2=0]); 11 arc-states; sample: 7 supplies x 6 temperatures, 9 slews x 7 loads simulated; tables written 21 x 21
  - written lvt library holds: INV_X1, INV_X4, NAND2_X1, NOR2_X1, AOI21_X1
  - points per arc: 2730 (2646 arc points, 42 pin-capacitance points, 42 driver-waveform points shared by every arc at the same (V, T))
- hvt: cells INV_X1 (A->Y); INV_X4 (A->Y); NAND2_X1 (A->Y [B=1], B->Y [A=1]); NOR2_X1 (A->Y [B=0], B->Y [A=0]); AOI21_X1 (A1->Y [A2=1 B1=0], A2->Y [A1=1 B1=0], B1->Y [A1=0 A2=0], B1->Y [A1=0 A2=1], B1->Y [A1=1 A2=0]); 11 arc-states; sample: 7 supplies x 6 temperatures, 9 slews x 7 loads simulated; tables written 21 x 21
  - written hvt library holds: INV_X1, INV_X4, NAND2_X1, NOR2_X1, AOI21_X1
  - points per arc: 2730 (2646 arc points, 42 pin-capacitance points, 42 driver-waveform points shared by every arc at the same (V, T))
- ngspice sessions run this time: 0, points run: 0 (the rest came from the cache)

## Gates

| gate | verdict | summary |
|---|---|---|
| unseen points, std: every arc-state (1 arc-states of 1 cells; worst <= 5% or 2 ps) | pass | 96 values, 0 outside; worst INV_X1/std A->Y rise_transition at V=1.319 T=-22.21 slew=0.01471 load=0.04105: error 0.01357 (limit 0.05) |
| unseen points, lvt: every arc-state (11 arc-states of 5 cells; worst <= 5% or 2 ps) | pass | 1056 values, 0 outside; worst NAND2_X1/lvt B->Y [A=1] fall_transition at V=0.9916 T=33.03 slew=0.9614 load=0.001147: error 0.03586 (limit 0.05) |
| unseen points, hvt: every arc-state (11 arc-states of 5 cells; worst <= 5% or 2 ps) | pass | 1056 values, 0 outside; worst INV_X4/hvt A->Y rise_transition at V=0.9956 T=110.8 slew=0.5844 load=0.01847: error 0.02008 (limit 0.05) |
| Liberty parse-back (required groups and attributes) | pass | 9 libraries checked; std: INV_X1; lvt: INV_X1, INV_X4, NAND2_X1, NOR2_X1, AOI21_X1; hvt: INV_X1, INV_X4, NAND2_X1, NOR2_X1, AOI21_X1 |
| OpenSTA reads every Liberty with no error or warning | **FAIL** | read ['elasticdelay_std_tt_055C_1v20', 'elasticdelay_std_tt_000C_0v96', 'elasticdelay_std_tt_105C_1v65', 'elasticdelay_std_tt_n20C_1v02', 'elasticdelay_std_tt_085C_1v45', 'elasticdelay_lvt_tt_055C_1v20', 'elasticdelay_lvt_tt_095C_1v30', 'elasticdelay_hvt_tt_055C_1v20', 'elasticdelay_hvt_tt_095C_1v30', 'elasticdelay_std_tt_055C_1v20']; committed samples missing: ['samples/elasticdelay_ |
| ring period vs ngspice (<= 10%) | pass | 5 values, 0 outside; worst ring of 5 INV_X1 (std) at tt_105C_1v65 period: error 0.04269 (limit 0.1) |
| ring period vs ngspice (<= 10%) | pass | 2 values, 0 outside; worst ring of 5 INV_X1 (lvt) at tt_095C_1v30 period: error 0.07071 (limit 0.1) |
| ring period vs ngspice (<= 10%) | pass | 2 values, 0 outside; worst ring of 5 INV_X1 (hvt) at tt_095C_1v30 period: error 0.01728 (limit 0.1) |

Misses:

```
[FAIL] OpenSTA reads every Liberty with no error or warning: read ['elasticdelay_std_tt_055C_1v20', 'elasticdelay_std_tt_000C_0v96', 'elasticdelay_std_tt_105C_1v65', 'elasticdelay_std_tt_n20C_1v02', 'elasticdelay_std_tt_085C_1v45', 'elasticdelay_lvt_tt_055C_1v20', 'elasticdelay_lvt_tt_095C_1v30', 'elasticdelay_hvt_tt_055C_1v20', 'elasticdelay_hvt_tt_095C_1v30', 'elasticdelay_std_tt_055C_1v20']; committed samples missing: ['samples/elasticdelay_lvt_tt_055C_1v20.lib', 'samples/elasticdelay_hvt_tt_055C_1v20.lib']
```

## Unseen points

std: 24 points drawn with seed 20261217, each run on every arc-state (1); worst INV_X1/std A->Y rise_transition at V=1.319 T=-22.21 slew=0.01471 load=0.04105: relative error 0.01357 against 0.05 allowed there, 0.271 of the bound (5% or 2 ps, whichever is larger).

| arc-state | worst value | error | allowed there | of the bound | outside |
|---|---|---|---|---|---|
| INV_X1/std A->Y | rise_transition at V=1.319 T=-22.21 slew=0.01471 load=0.04105 | 0.01357 | 0.05 | 0.271 | 0 of 96 |

The specification's form (one quadratic in (Vdd, T) per node, fitted on the same sample; not shipped, not a gate: UNMET.md) at the same points: worst INV_X1/std A->Y (the specification's form) fall_transition at V=0.9093 T=34.34 slew=0.05109 load=0.1248: relative error 0.27893, 5.58 of the bound; 73 of 96 values outside it.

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

## Chain

not run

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

## Mapped design

not run

## Not run

Steps left out with --skip: reference, chain, yosys, correlate. This run is not a full pass, whatever the gates that ran say.

- reference: left out: not asked for in this run (--skip)
- chain: left out: not asked for in this run (--skip)
- yosys: left out: not asked for in this run (--skip)
- correlate: left out: not asked for in this run (--skip)
