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
