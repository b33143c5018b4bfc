# alu: critical charge of every net, fresh and aged

This summary was written by `wuqrit nets alu` from nets.csv and pgen.csv beside it. It covers 121 nets driven by cells, 29 internal nodes of buf_4, mux2i_2 and xnor2_1 instances and 20 primary inputs, which have no driver in the design and no value.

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

## Ranking by share

Each node is ranked once by its share of the design's generation probability at tt, which is its term of equation (12), both polarities together, over the sum of the terms. The share weighs each polarity's Qcrit by its critical area, so it tells you which node to harden first where the least Qcrit alone does not. The nodes are ranked at 1/sigma = 10 fC, because the reference document gives no sigma, and 10 fC is the value of the sweep at which b02's change at ten years lies nearest the 17% of its Fig. 5.

The 126 nodes with a value at every polarity and age are ranked. The 24 nodes left out of the sum and the 20 primary inputs are not ranked, and their share columns in nets.csv are empty. A node's least Qcrit is the lesser of its two polarities at each age (Held names the polarity at tt), the change is that of the least Qcrit from tt to tt_10y, and the Qcrit rank is the node's rank in nets.csv by least fresh Qcrit.

| Rank | Node | Driver | Share | Held | Least Qcrit tt (fC) | Least Qcrit tt_10y (fC) | Change | Qcrit rank |
|---|---|---|---|---|---|---|---|---|
| 1 | masked[4] | o22ai_1 | 3.61% | high | 26.5489 | 24.9038 | -6.20% | 27 |
| 2 | masked[2] | o22ai_1 | 3.51% | high | 26.8251 | 25.1798 | -6.13% | 31 |
| 3 | masked[1] | o22ai_1 | 3.47% | high | 26.9389 | 25.2934 | -6.11% | 33 |
| 4 | masked[7] | o22ai_1 | 3.41% | high | 27.1101 | 25.4645 | -6.07% | 34 |
| 5 | masked[3] | o22ai_1 | 3.34% | high | 27.3386 | 25.6927 | -6.02% | 37 |
| 6 | masked[0] | o22ai_1 | 3.26% | high | 27.5760 | 25.9299 | -5.97% | 40 |
| 7 | masked[5] | o22ai_1 | 3.16% | high | 27.8840 | 26.2376 | -5.91% | 41 |
| 8 | masked[6] | o22ai_1 | 3.04% | high | 28.2987 | 26.6519 | -5.82% | 42 |
| 9 | _004_ | nor3_1 | 2.86% | high | 20.1309 | 19.0605 | -5.32% | 1 |
| 10 | _005_ | nor3_1 | 2.85% | high | 20.1855 | 19.1113 | -5.32% | 2 |
| 11 | sum[7] | xnor2_1 | 2.66% | high | 26.1241 | 24.4795 | -6.29% | 23 |
| 12 | _040_ | nor3_1 | 2.52% | high | 21.4084 | 20.2032 | -5.63% | 3 |
| 13 | sum[5] | xnor2_1 | 2.49% | high | 26.8035 | 25.1582 | -6.14% | 30 |
| 14 | _036_ | nor3_1 | 2.42% | high | 21.7897 | 20.5846 | -5.53% | 4 |
| 15 | _048_ | nor3_1 | 2.41% | high | 21.8602 | 20.6552 | -5.51% | 5 |
| 16 | _025_ | xnor2_1 | 2.38% | high | 27.2231 | 25.5782 | -6.04% | 35 |
| 17 | _044_ | nor3_1 | 2.33% | high | 22.2108 | 21.0059 | -5.42% | 6 |
| 18 | _021_ | xnor2_1 | 1.93% | high | 29.3820 | 27.7369 | -5.60% | 43 |
| 19 | _000_ | nor3_1 | 1.53% | high | 26.4238 | 25.2988 | -4.26% | 26 |
| 20 | _010_ | nor2_1 | 1.15% | high | 22.6074 | 21.1660 | -6.38% | 7 |

## Ranking over the sweep

The first 10 nodes at 10 fC take the ranks below over the sweep of 1/sigma. A small 1/sigma favours the nodes of least Qcrit, and a large one the nodes of largest critical area. The last row counts the nodes of these 10 that stay in the first 10.

| Node | 1 fC | 2 fC | 5 fC | 10 fC | 20 fC | 50 fC | 100 fC |
|---|---|---|---|---|---|---|---|
| masked[4] | 16 | 13 | 7 | 1 | 1 | 1 | 19 |
| masked[2] | 17 | 16 | 8 | 2 | 2 | 2 | 20 |
| masked[1] | 18 | 17 | 9 | 3 | 3 | 3 | 21 |
| masked[7] | 21 | 19 | 10 | 4 | 4 | 4 | 22 |
| masked[3] | 27 | 20 | 11 | 5 | 5 | 5 | 23 |
| masked[0] | 32 | 22 | 12 | 6 | 6 | 6 | 24 |
| masked[5] | 35 | 23 | 14 | 7 | 7 | 7 | 25 |
| masked[6] | 38 | 26 | 15 | 8 | 8 | 8 | 26 |
| _004_ | 1 | 1 | 1 | 9 | 13 | 39 | 39 |
| _005_ | 2 | 2 | 2 | 10 | 14 | 40 | 40 |
| In the first 10 | 2 | 2 | 6 | 10 | 8 | 8 | 0 |

![Least fresh Qcrit of every ranked node of alu against its change in ten years, the first 10 by share labelled](qcrit_aging.png)
