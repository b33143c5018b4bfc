# alu: critical charge of every net, fresh and aged

This summary was written by `wuqrit nets alu` from reports/alu/nets.csv and pgen.csv. It covers 121 nets driven by cells, 29 internal nodes of buf_4, mux2i_2 and xnor2_1 instances and 20 primary inputs, which have no driver in the design and no value.

Each of the 300 node and polarity rows is counted once: 174 with every age from the model, 68 with every age from a direct search where the model's inputs lay outside its range, 34 with every age from an internal node's table, 0 with every table left out, and 24 with ages from different sources (mixed, the row's source naming each age's). An aged table is left out in 24 of them.

## Generation probability

The total area A_TOT is 387.230 um^2. 126 nodes enter the sum at every age; 24 nodes with no value at some age are left out at every age, 10.296 um^2 of critical area.

| 1/sigma (fC) | change at 1 year | change at 10 years |
|---|---|---|
| 1 | +118.61% | +215.92% |
| 2 | +54.91% | +90.39% |
| 5 | +22.60% | +34.94% |
| 10 | +12.79% | +19.38% |
| 20 | +7.55% | +11.30% |
| 50 | +3.51% | +5.21% |
| 100 | +1.86% | +2.75% |

## The 20 nodes of least Qcrit

| Rank | Node | Held | Driver | Worst receiver | Load (fF) | Qcrit tt (fC) | Qcrit tt_10y (fC) | Change | Source |
|---|---|---|---|---|---|---|---|---|---|
| 1 | _004_ | high | nor3_1 | nor2_1 _109_/B | 2.9153 | 20.1309 | 19.0605 | -5.32% | direct |
| 2 | _005_ | high | nor3_1 | nor2_1 _113_/B | 2.9543 | 20.1855 | 19.1113 | -5.32% | direct |
| 3 | _040_ | high | nor3_1 | nor2_1 _120_/A | 4.4020 | 21.4084 | 20.2032 | -5.63% | model |
| 4 | _036_ | high | nor3_1 | nor2_1 _122_/A | 4.7001 | 21.7897 | 20.5846 | -5.53% | model |
| 5 | _048_ | high | nor3_1 | nor2_1 _116_/A | 4.7553 | 21.8602 | 20.6552 | -5.51% | model |
| 6 | _044_ | high | nor3_1 | nor2_1 _118_/A | 5.0296 | 22.2108 | 21.0059 | -5.42% | model |
| 7 | _010_ | high | nor2_1 | nor2_1 _124_/B | 2.1572 | 22.6074 | 21.1660 | -6.38% | direct |
| 8 | _007_ | high | nor2_1 | nor2_1 _118_/B | 2.2064 | 22.6816 | 21.2402 | -6.36% | direct |
| 9 | _001_ | high | nor2_1 | nor2_1 _106_/B | 2.2668 | 22.7715 | 21.3301 | -6.33% | direct |
| 10 | _006_ | high | nor2_1 | nor2_1 _116_/B | 2.3899 | 22.9590 | 21.5137 | -6.29% | direct |
| 11 | _009_ | high | nor2_1 | nor2_1 _122_/B | 2.4271 | 23.0137 | 21.5684 | -6.28% | direct |
| 12 | _008_ | high | nor2_1 | nor2_1 _120_/B | 2.4881 | 23.1035 | 21.6621 | -6.24% | direct |
| 13 | _042_ | high | nor2_1 | nor3_1 _098_/C | 2.8748 | 23.7285 | 22.2676 | -6.16% | direct |
| 14 | _046_ | high | nor2_1 | nor3_1 _102_/C | 3.0990 | 24.0645 | 22.5996 | -6.09% | direct |
| 15 | _038_ | high | nor2_1 | nor3_1 _094_/C | 4.1203 | 25.5684 | 24.0957 | -5.76% | direct |
| 16 | sum[6] | high | nor2_1 | mux2i_2 slice_6__first/A1 | 3.8749 | 25.5696 | 23.9256 | -6.43% | model |
| 17 | sum[1] | high | nor2_1 | mux2i_2 slice_1__first/A1 | 3.9508 | 25.6677 | 24.0235 | -6.41% | model |
| 18 | sum[2] | high | nor2_1 | mux2i_2 slice_2__first/A1 | 4.0113 | 25.7457 | 24.1015 | -6.39% | model |
| 19 | sum[0] | high | nor2_1 | mux2i_2 slice_0__first/A1 | 4.0596 | 25.8082 | 24.1639 | -6.37% | model |
| 20 | _029_ | high | nor2_1 | nor2_1 _082_/B | 4.4219 | 25.9355 | 24.4746 | -5.63% | direct |

![Fresh against 10-year Qcrit of every node of alu](qcrit_aging.png)
