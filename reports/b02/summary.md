# b02: critical charge of every net, fresh and aged

This summary was written by `wuqrit nets b02` from nets.csv and pgen.csv beside it. It covers 21 nets driven by cells, 0 internal nodes of buf_4, mux2i_2 and xnor2_1 instances and 4 primary inputs, which have no driver in the design and no value.

Each of the 42 node and polarity rows is counted once: 25 with every age from the model, 16 with every age from a direct search where the model's inputs lay outside its range, 0 with every age from an internal node's table, 0 with every table left out, and 1 with ages from different sources (mixed, the row's source naming each age's). An aged table is left out in 0 of them.

## Generation probability

The total area A_TOT is 35.947 um^2. 21 nodes enter the sum at every age; 0 nodes with no value at some age are left out at every age, 0.000 um^2 of critical area.

| 1/sigma (fC) | change at 1 year | change at 10 years |
|---|---|---|
| 1 | +114.09% | +207.55% |
| 2 | +52.59% | +86.40% |
| 5 | +20.66% | +31.83% |
| 10 | +10.91% | +16.46% |
| 20 | +6.02% | +8.98% |
| 50 | +2.71% | +4.02% |
| 100 | +1.42% | +2.10% |

The reference document gives b02's change as over 11% at one year and over 17% at ten (its Fig. 5), on its own process and at a charge-collection slope sigma that it does not give. Here the change at ten years is nearest 17% at 1/sigma = 10 fC (+10.91% at one year, +16.46% at ten). The document's NOR gates lose 17.8% (two inputs) to 21.3% (four inputs) of their Qcrit in ten years, where nor3_1 held high loses 5.6% here on sky130's 50 mV pMOS shift. The change of equation (13) follows sigma times each node's loss in fC, and the document gives neither sigma nor b02's Qcrit in fC, so the two changes meet only through the choice of 1/sigma.

## Ranking by share

Each node is ranked once by its share of the design's generation probability at tt, which is its term of equation (12), both polarities together, over the sum of the terms. The share weighs each polarity's Qcrit by its critical area, so it tells you which node to harden first where the least Qcrit alone does not. The nodes are ranked at 1/sigma = 10 fC, because the reference document gives no sigma, and 10 fC is the value of the sweep at which b02's change at ten years lies nearest the 17% of its Fig. 5.

The 21 nodes with a value at every polarity and age are ranked. The 0 nodes left out of the sum and the 4 primary inputs are not ranked, and their share columns in nets.csv are empty. A node's least Qcrit is the lesser of its two polarities at each age (Held names the polarity at tt), the change is that of the least Qcrit from tt to tt_10y, and the Qcrit rank is the node's rank in nets.csv by least fresh Qcrit.

| Rank | Node | Driver | Share | Held | Least Qcrit tt (fC) | Least Qcrit tt_10y (fC) | Change | Qcrit rank |
|---|---|---|---|---|---|---|---|---|
| 1 | _13_ | nor3_1 | 18.4% | high | 19.6777 | 18.6074 | -5.44% | 1 |
| 2 | u_next | nor3_1 | 9.87% | high | 25.9007 | 24.6973 | -4.65% | 9 |
| 3 | _09_ | o22ai_1 | 7.65% | high | 24.0440 | 22.3987 | -6.84% | 8 |
| 4 | _15_ | nor2_1 | 7.05% | high | 22.5723 | 21.1348 | -6.37% | 2 |
| 5 | _05_ | nor2_1 | 6.98% | high | 22.6660 | 21.2246 | -6.36% | 3 |
| 6 | _03_ | nor2_1 | 6.78% | high | 22.9551 | 21.5137 | -6.28% | 4 |
| 7 | _14_ | nor2_1 | 6.74% | high | 23.0137 | 21.5723 | -6.26% | 5 |
| 8 | _12_ | nor2_1 | 6.62% | high | 23.2051 | 21.7520 | -6.26% | 6 |
| 9 | _04_ | nor2_1 | 6.37% | high | 23.5747 | 21.9304 | -6.97% | 7 |
| 10 | _06_ | nor2_1 | 3.97% | high | 28.3184 | 26.8068 | -5.34% | 10 |
| 11 | stato_next[2] | nor2_1 | 3.20% | high | 30.4747 | 28.8294 | -5.40% | 11 |
| 12 | _10_ | nand2_1 | 2.22% | high | 38.2773 | 35.9216 | -6.15% | 18 |
| 13 | stato_next[1] | nor2_1 | 2.14% | high | 34.4800 | 32.8341 | -4.77% | 12 |
| 14 | stato_next[0] | nor2_1 | 2.03% | high | 35.0111 | 33.3652 | -4.70% | 13 |
| 15 | _00_ | inv_1 | 1.69% | high | 36.6992 | 34.1133 | -7.05% | 14 |
| 16 | _07_ | nand2_1 | 1.68% | high | 41.1753 | 38.8150 | -5.73% | 20 |
| 17 | _02_ | inv_1 | 1.57% | high | 37.4141 | 35.0596 | -6.29% | 15 |
| 18 | _11_ | inv_1 | 1.57% | high | 37.4355 | 35.0810 | -6.29% | 16 |
| 19 | _08_ | inv_1 | 1.54% | high | 37.6181 | 35.2633 | -6.26% | 17 |
| 20 | _16_ | inv_1 | 1.15% | high | 40.5716 | 38.2125 | -5.82% | 19 |

## Ranking over the sweep

The first 10 nodes at 10 fC take the ranks below over the sweep of 1/sigma. A small 1/sigma favours the nodes of least Qcrit, and a large one the nodes of largest critical area. The last row counts the nodes of these 10 that stay in the first 10.

| Node | 1 fC | 2 fC | 5 fC | 10 fC | 20 fC | 50 fC | 100 fC |
|---|---|---|---|---|---|---|---|
| _13_ | 1 | 1 | 1 | 1 | 1 | 2 | 2 |
| u_next | 9 | 9 | 2 | 2 | 2 | 3 | 3 |
| _09_ | 8 | 8 | 9 | 3 | 3 | 1 | 1 |
| _15_ | 2 | 2 | 3 | 4 | 4 | 6 | 6 |
| _05_ | 3 | 3 | 4 | 5 | 5 | 7 | 7 |
| _03_ | 4 | 4 | 5 | 6 | 6 | 8 | 8 |
| _14_ | 5 | 5 | 6 | 7 | 7 | 9 | 10 |
| _12_ | 6 | 6 | 7 | 8 | 8 | 10 | 9 |
| _04_ | 7 | 7 | 8 | 9 | 9 | 11 | 11 |
| _06_ | 10 | 10 | 10 | 10 | 11 | 12 | 12 |
| In the first 10 | 10 | 10 | 10 | 10 | 9 | 8 | 8 |

![Least fresh Qcrit of every ranked node of b02 against its change in ten years, the first 10 by share labelled](qcrit_aging.png)
