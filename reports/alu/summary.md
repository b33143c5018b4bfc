# alu: critical charge of every net, fresh and aged

This summary was written by `wuqrit nets alu` from nets.csv and pgen.csv beside it. It covers 121 nets driven by cells, 29 internal nodes of buf_4, mux2i_2 and xnor2_1 instances and 20 primary inputs, which have no driver in the design and no value.

Each of the 300 node and polarity rows is counted once: 174 with every age from the model, 68 with every age from a direct search where the model's inputs lay outside its range, 34 with every age from an internal node's table, 0 with every table left out, and 24 with ages from different sources (mixed, the row's source naming each age's). An aged table is left out in 24 of them.

## Generation probability

The total area A_TOT is 387.230 um^2. 126 nodes enter the sum at every age; 24 nodes with no value at some age are left out at every age, 10.296 um^2 of critical area.

| 1/sigma (fC) | change at 1 year | change at 10 years |
|---|---|---|
| 1 | +118.27% | +215.14% |
| 2 | +53.49% | +87.79% |
| 5 | +21.85% | +33.72% |
| 10 | +12.75% | +19.33% |
| 20 | +7.67% | +11.49% |
| 50 | +3.59% | +5.32% |
| 100 | +1.91% | +2.82% |

## Ranking by share

Each node is ranked once by its share of the design's generation probability at tt, which is its term of equation (12), both polarities together, over the sum of the terms. The share weighs each polarity's Qcrit by its critical area, so it tells you which node to harden first where the least Qcrit alone does not. The nodes are ranked at 1/sigma = 10 fC, because the reference document gives no sigma, and 10 fC is the value of the sweep at which b02's change at ten years lies nearest the 17% of its Fig. 5.

The 126 nodes with a value at every polarity and age are ranked. The 24 nodes left out of the sum and the 20 primary inputs are not ranked, and their share columns in nets.csv are empty. A node's least Qcrit is the lesser of its two polarities at each age (Held names the polarity at tt), the change is that of the least Qcrit from tt to tt_10y, and the Qcrit rank is the node's rank in nets.csv by least fresh Qcrit.

| Rank | Node | Driver | Share | Held | Least Qcrit tt (fC) | Least Qcrit tt_10y (fC) | Change | Qcrit rank |
|---|---|---|---|---|---|---|---|---|
| 1 | _004_ | nor3_1 | 3.69% | high | 20.1309 | 19.0605 | -5.32% | 1 |
| 2 | _005_ | nor3_1 | 3.67% | high | 20.1855 | 19.1113 | -5.32% | 2 |
| 3 | sum[7] | xnor2_1 | 3.34% | high | 26.1241 | 24.4795 | -6.29% | 23 |
| 4 | _040_ | nor3_1 | 3.25% | high | 21.4084 | 20.2032 | -5.63% | 3 |
| 5 | _036_ | nor3_1 | 3.13% | high | 21.7897 | 20.5846 | -5.53% | 4 |
| 6 | sum[5] | xnor2_1 | 3.12% | high | 26.8035 | 25.1582 | -6.14% | 30 |
| 7 | _048_ | nor3_1 | 3.11% | high | 21.8602 | 20.6552 | -5.51% | 5 |
| 8 | _044_ | nor3_1 | 3.00% | high | 22.2108 | 21.0059 | -5.42% | 6 |
| 9 | _025_ | xnor2_1 | 2.99% | high | 27.2231 | 25.5782 | -6.04% | 35 |
| 10 | _021_ | xnor2_1 | 2.42% | high | 29.3820 | 27.7369 | -5.60% | 43 |
| 11 | _000_ | nor3_1 | 1.97% | high | 26.4238 | 25.2988 | -4.26% | 26 |
| 12 | _010_ | nor2_1 | 1.48% | high | 22.6074 | 21.1660 | -6.38% | 7 |
| 13 | _007_ | nor2_1 | 1.47% | high | 22.6816 | 21.2402 | -6.36% | 8 |
| 14 | _001_ | nor2_1 | 1.45% | high | 22.7715 | 21.3301 | -6.33% | 9 |
| 15 | _006_ | nor2_1 | 1.43% | high | 22.9590 | 21.5137 | -6.29% | 10 |
| 16 | _009_ | nor2_1 | 1.42% | high | 23.0137 | 21.5684 | -6.28% | 11 |
| 17 | _008_ | nor2_1 | 1.41% | high | 23.1035 | 21.6621 | -6.24% | 12 |
| 18 | _042_ | nor2_1 | 1.32% | high | 23.7285 | 22.2676 | -6.16% | 13 |
| 19 | _046_ | nor2_1 | 1.28% | high | 24.0645 | 22.5996 | -6.09% | 14 |
| 20 | masked[4] | o22ai_1 | 1.27% | high | 26.5489 | 24.9038 | -6.20% | 27 |

## Ranking over the sweep

The first 10 nodes at 10 fC take the ranks below over the sweep of 1/sigma. A small 1/sigma favours the nodes of least Qcrit, and a large one the nodes of largest critical area. The last row counts the nodes of these 10 that stay in the first 10.

| Node | 1 fC | 2 fC | 5 fC | 10 fC | 20 fC | 50 fC | 100 fC |
|---|---|---|---|---|---|---|---|
| _004_ | 1 | 1 | 1 | 1 | 5 | 31 | 39 |
| _005_ | 2 | 2 | 2 | 2 | 6 | 32 | 40 |
| sum[7] | 15 | 14 | 7 | 3 | 1 | 24 | 27 |
| _040_ | 3 | 3 | 3 | 4 | 7 | 33 | 41 |
| _036_ | 4 | 4 | 4 | 5 | 8 | 35 | 42 |
| sum[5] | 19 | 16 | 8 | 6 | 2 | 26 | 28 |
| _048_ | 5 | 5 | 5 | 7 | 9 | 37 | 43 |
| _044_ | 6 | 6 | 6 | 8 | 10 | 40 | 44 |
| _025_ | 26 | 17 | 9 | 9 | 3 | 27 | 29 |
| _021_ | 43 | 36 | 18 | 10 | 4 | 28 | 30 |
| In the first 10 | 6 | 6 | 9 | 10 | 10 | 0 | 0 |

![Least fresh Qcrit of every ranked node of alu against its change in ten years, the first 10 by share labelled](qcrit_aging.png)
