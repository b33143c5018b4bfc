# b02: critical charge of every net, fresh and aged

This summary was written by `wuqrit nets b02` from nets.csv and pgen.csv beside it. It covers 21 nets driven by cells, 0 internal nodes of buf_4, mux2i_2 and xnor2_1 instances and 4 primary inputs, which have no driver in the design and no value.

Each of the 42 node and polarity rows is counted once: 42 with every age from the model, 0 with every age from a direct search where the model's inputs lay outside its range, 0 with every age from an internal node's table, 0 with every table left out, and 0 with ages from different sources (mixed, the row's source naming each age's). An aged table is left out in 0 of them.

## Generation probability

The total area A_TOT is 35.947 um^2. 21 nodes enter the sum at every age; 0 nodes with no value at some age are left out at every age, 0.000 um^2 of critical area.

| 1/sigma (fC) | change at 1 year | change at 10 years |
|---|---|---|
| 1 | +130.46% | +240.76% |
| 2 | +56.05% | +92.33% |
| 5 | +21.52% | +33.16% |
| 10 | +11.10% | +16.72% |
| 20 | +5.96% | +8.89% |
| 50 | +2.63% | +3.90% |
| 100 | +1.37% | +2.03% |

The reference document gives b02's change as over 11% at one year and over 17% at ten (its Fig. 5), on its own process and at a charge-collection slope sigma that it does not give. Here the change at ten years is nearest 17% at 1/sigma = 10 fC (+11.10% at one year, +16.72% at ten). The document's NOR gates lose 17.8% (two inputs) to 21.3% (four inputs) of their Qcrit in ten years, where nor3_1 held high loses 5.6% here on sky130's 50 mV pMOS shift. The change of equation (13) follows sigma times each node's loss in fC, and the document gives neither sigma nor b02's Qcrit in fC, so the two changes meet only through the choice of 1/sigma.

## Ranking by share

Each node is ranked once by its share of the design's generation probability at tt, which is its term of equation (12), both polarities together, over the sum of the terms. The share weighs each polarity's Qcrit by its critical area, so it tells you which node to harden first where the least Qcrit alone does not. The nodes are ranked at 1/sigma = 10 fC, because the reference document gives no sigma, and 10 fC is the value of the sweep at which b02's change at ten years lies nearest the 17% of its Fig. 5.

The 21 nodes with a value at every polarity and age are ranked. The 0 nodes left out of the sum and the 4 primary inputs are not ranked, and their share columns in nets.csv are empty. A node's least Qcrit is the lesser of its two polarities at each age (Held names the polarity at tt), the change is that of the least Qcrit from tt to tt_10y, and the Qcrit rank is the node's rank in nets.csv by least fresh Qcrit.

| Rank | Node | Driver | Share | Held | Least Qcrit tt (fC) | Least Qcrit tt_10y (fC) | Change | Qcrit rank |
|---|---|---|---|---|---|---|---|---|
| 1 | _13_ | nor3_1 | 19.7% | high | 19.1144 | 17.9035 | -6.33% | 1 |
| 2 | u_next | nor3_1 | 9.97% | high | 25.9385 | 24.7313 | -4.65% | 9 |
| 3 | _09_ | o22ai_1 | 7.79% | high | 24.0451 | 22.4933 | -6.45% | 8 |
| 4 | _15_ | nor2_1 | 6.62% | high | 23.3265 | 21.7777 | -6.64% | 2 |
| 5 | _05_ | nor2_1 | 6.57% | high | 23.4063 | 21.8572 | -6.62% | 3 |
| 6 | _04_ | nor2_1 | 6.45% | high | 23.5881 | 22.0366 | -6.58% | 4 |
| 7 | _03_ | nor2_1 | 6.41% | high | 23.6578 | 22.1078 | -6.55% | 5 |
| 8 | _14_ | nor2_1 | 6.38% | high | 23.7093 | 22.1592 | -6.54% | 6 |
| 9 | _12_ | nor2_1 | 6.30% | high | 23.8365 | 22.2867 | -6.50% | 7 |
| 10 | _06_ | nor2_1 | 3.96% | high | 28.4845 | 26.9301 | -5.46% | 10 |
| 11 | stato_next[2] | nor2_1 | 3.23% | high | 30.5025 | 28.9469 | -5.10% | 11 |
| 12 | _10_ | nand2_1 | 2.28% | high | 38.2348 | 35.9290 | -6.03% | 18 |
| 13 | stato_next[1] | nor2_1 | 2.17% | high | 34.5207 | 32.9626 | -4.51% | 12 |
| 14 | stato_next[0] | nor2_1 | 2.05% | high | 35.0535 | 33.4951 | -4.45% | 13 |
| 15 | _07_ | nand2_1 | 1.72% | high | 41.1341 | 38.8255 | -5.61% | 20 |
| 16 | _00_ | inv_1 | 1.65% | high | 37.0491 | 34.7518 | -6.20% | 14 |
| 17 | _02_ | inv_1 | 1.60% | high | 37.3771 | 35.0730 | -6.16% | 15 |
| 18 | _11_ | inv_1 | 1.59% | high | 37.3986 | 35.0945 | -6.16% | 16 |
| 19 | _08_ | inv_1 | 1.56% | high | 37.5820 | 35.2775 | -6.13% | 17 |
| 20 | _16_ | inv_1 | 1.16% | high | 40.5520 | 38.2413 | -5.70% | 19 |

## Ranking over the sweep

The first 10 nodes at 10 fC take the ranks below over the sweep of 1/sigma. A small 1/sigma favours the nodes of least Qcrit, and a large one the nodes of largest critical area. The last row counts the nodes of these 10 that stay in the first 10.

| Node | 1 fC | 2 fC | 5 fC | 10 fC | 20 fC | 50 fC | 100 fC |
|---|---|---|---|---|---|---|---|
| _13_ | 1 | 1 | 1 | 1 | 1 | 1 | 2 |
| u_next | 9 | 9 | 2 | 2 | 2 | 3 | 3 |
| _09_ | 8 | 8 | 7 | 3 | 3 | 2 | 1 |
| _15_ | 2 | 2 | 3 | 4 | 4 | 6 | 6 |
| _05_ | 3 | 3 | 4 | 5 | 5 | 7 | 7 |
| _04_ | 4 | 4 | 5 | 6 | 6 | 11 | 11 |
| _03_ | 5 | 5 | 6 | 7 | 7 | 9 | 9 |
| _14_ | 6 | 6 | 8 | 8 | 8 | 10 | 10 |
| _12_ | 7 | 7 | 9 | 9 | 9 | 8 | 8 |
| _06_ | 10 | 10 | 10 | 10 | 11 | 12 | 12 |
| In the first 10 | 10 | 10 | 10 | 10 | 9 | 8 | 8 |

![Least fresh Qcrit of every ranked node of b02 against its change in ten years, the first 10 by share labelled](qcrit_aging.png)
