# alu: critical charge of every net, fresh and aged

This summary was written by `wuqrit nets alu` from nets.csv and pgen.csv beside it. It covers 121 nets driven by cells, 29 internal nodes of buf_4, mux2i_2 and xnor2_1 instances and 20 primary inputs, which have no driver in the design and no value.

Each of the 300 node and polarity rows is counted once: 240 with every age from the model, 2 with every age from a direct search where the model's inputs lay outside its range, 34 with every age from an internal node's table, 0 with every table left out, and 24 with ages from different sources (mixed, the row's source naming each age's). An aged table is left out in 24 of them.

## Generation probability

The total area A_TOT is 387.230 um^2. 126 nodes enter the sum at every age; 24 nodes with no value at some age are left out at every age, 10.296 um^2 of critical area.

| 1/sigma (fC) | change at 1 year | change at 10 years |
|---|---|---|
| 1 | +130.21% | +240.11% |
| 2 | +55.47% | +91.24% |
| 5 | +21.94% | +33.86% |
| 10 | +12.51% | +18.94% |
| 20 | +7.40% | +11.07% |
| 50 | +3.43% | +5.08% |
| 100 | +1.82% | +2.69% |

## Ranking by share

Each node is ranked once by its share of the design's generation probability at tt, which is its term of equation (12), both polarities together, over the sum of the terms. The share weighs each polarity's Qcrit by its critical area, so it tells you which node to harden first where the least Qcrit alone does not. The nodes are ranked at 1/sigma = 10 fC, because the reference document gives no sigma, and 10 fC is the value of the sweep at which b02's change at ten years lies nearest the 17% of its Fig. 5.

The 126 nodes with a value at every polarity and age are ranked. The 24 nodes left out of the sum and the 20 primary inputs are not ranked, and their share columns in nets.csv are empty. A node's least Qcrit is the lesser of its two polarities at each age (Held names the polarity at tt), the change is that of the least Qcrit from tt to tt_10y, and the Qcrit rank is the node's rank in nets.csv by least fresh Qcrit.

| Rank | Node | Driver | Share | Held | Least Qcrit tt (fC) | Least Qcrit tt_10y (fC) | Change | Qcrit rank |
|---|---|---|---|---|---|---|---|---|
| 1 | _004_ | nor3_1 | 3.93% | high | 19.5426 | 18.3306 | -6.20% | 1 |
| 2 | _005_ | nor3_1 | 3.91% | high | 19.5931 | 18.3810 | -6.19% | 2 |
| 3 | sum[7] | xnor2_1 | 3.35% | high | 26.1478 | 24.5930 | -5.95% | 23 |
| 4 | _040_ | nor3_1 | 3.25% | high | 21.4433 | 20.2364 | -5.63% | 3 |
| 5 | sum[5] | xnor2_1 | 3.13% | high | 26.8298 | 25.2739 | -5.80% | 30 |
| 6 | _036_ | nor3_1 | 3.13% | high | 21.8259 | 20.6190 | -5.53% | 4 |
| 7 | _048_ | nor3_1 | 3.11% | high | 21.8968 | 20.6898 | -5.51% | 5 |
| 8 | _025_ | xnor2_1 | 3.01% | high | 27.2399 | 25.6863 | -5.70% | 35 |
| 9 | _044_ | nor3_1 | 3.00% | high | 22.2487 | 21.0417 | -5.42% | 6 |
| 10 | _021_ | xnor2_1 | 2.43% | high | 29.4063 | 27.8513 | -5.29% | 43 |
| 11 | _000_ | nor3_1 | 2.12% | high | 25.7110 | 24.4824 | -4.78% | 17 |
| 12 | _010_ | nor2_1 | 1.37% | high | 23.3547 | 21.8057 | -6.63% | 7 |
| 13 | _007_ | nor2_1 | 1.36% | high | 23.4190 | 21.8699 | -6.62% | 8 |
| 14 | _001_ | nor2_1 | 1.35% | high | 23.4980 | 21.9486 | -6.59% | 9 |
| 15 | _006_ | nor2_1 | 1.33% | high | 23.6590 | 22.1091 | -6.55% | 10 |
| 16 | _009_ | nor2_1 | 1.33% | high | 23.7076 | 22.1575 | -6.54% | 11 |
| 17 | _008_ | nor2_1 | 1.32% | high | 23.7874 | 22.2370 | -6.52% | 12 |
| 18 | masked[4] | o22ai_1 | 1.27% | high | 26.5742 | 25.0187 | -5.85% | 26 |
| 19 | _042_ | nor2_1 | 1.25% | high | 24.2931 | 22.7410 | -6.39% | 13 |
| 20 | masked[2] | o22ai_1 | 1.24% | high | 26.8515 | 25.2956 | -5.79% | 31 |

## Ranking over the sweep

The first 10 nodes at 10 fC take the ranks below over the sweep of 1/sigma. A small 1/sigma favours the nodes of least Qcrit, and a large one the nodes of largest critical area. The last row counts the nodes of these 10 that stay in the first 10.

| Node | 1 fC | 2 fC | 5 fC | 10 fC | 20 fC | 50 fC | 100 fC |
|---|---|---|---|---|---|---|---|
| _004_ | 1 | 1 | 1 | 1 | 5 | 31 | 39 |
| _005_ | 2 | 2 | 2 | 2 | 6 | 32 | 40 |
| sum[7] | 15 | 13 | 7 | 3 | 1 | 24 | 27 |
| _040_ | 3 | 3 | 3 | 4 | 7 | 34 | 41 |
| sum[5] | 19 | 16 | 8 | 5 | 2 | 26 | 28 |
| _036_ | 4 | 4 | 4 | 6 | 8 | 38 | 42 |
| _048_ | 5 | 5 | 5 | 7 | 9 | 39 | 43 |
| _025_ | 25 | 18 | 9 | 8 | 3 | 27 | 29 |
| _044_ | 6 | 6 | 6 | 9 | 10 | 41 | 44 |
| _021_ | 43 | 35 | 16 | 10 | 4 | 28 | 30 |
| In the first 10 | 6 | 6 | 9 | 10 | 10 | 0 | 0 |

![Least fresh Qcrit of every ranked node of alu against its change in ten years, the first 10 by share labelled](qcrit_aging.png)
