# b02: critical charge of every net, fresh and aged

This summary was written by `wuqrit nets b02` from reports/b02/nets.csv and pgen.csv. It covers 21 nets driven by cells, 0 internal nodes of buf_4, mux2i_2 and xnor2_1 instances and 4 primary inputs, which have no driver in the design and no value.

Each of the 42 node and polarity rows is counted once: 25 with every age from the model, 16 with every age from a direct search where the model's inputs lay outside its range, 0 with every age from an internal node's table, 0 with every table left out, and 1 with ages from different sources (mixed, the row's source naming each age's). An aged table is left out in 0 of them.

## Generation probability

The total area A_TOT is 35.947 um^2. 21 nodes enter the sum at every age; 0 nodes with no value at some age are left out at every age, 0.000 um^2 of critical area.

| 1/sigma (fC) | change at 1 year | change at 10 years |
|---|---|---|
| 1 | +115.78% | +211.41% |
| 2 | +54.81% | +90.47% |
| 5 | +21.50% | +33.18% |
| 10 | +11.26% | +17.00% |
| 20 | +6.22% | +9.29% |
| 50 | +2.81% | +4.17% |
| 100 | +1.47% | +2.17% |

The reference document gives b02's change as over 11% at one year and over 17% at ten (its Fig. 5), on its own process and at a charge-collection slope sigma that it does not give. Here the change at ten years is nearest 17% at 1/sigma = 10 fC (+11.26% at one year, +17.00% at ten). The document's NOR gates lose 17.8% (two inputs) to 21.3% (four inputs) of their Qcrit in ten years, where nor3_1 held high loses 5.6% here on sky130's 50 mV pMOS shift. The change of equation (13) follows sigma times each node's loss in fC, and the document gives neither sigma nor b02's Qcrit in fC, so the two changes meet only through the choice of 1/sigma.

## The 20 nodes of least Qcrit

| Rank | Node | Held | Driver | Worst receiver | Load (fF) | Qcrit tt (fC) | Qcrit tt_10y (fC) | Change | Source |
|---|---|---|---|---|---|---|---|---|---|
| 1 | _13_ | high | nor3_1 | nor2_1 _34_/B | 2.5847 | 19.6777 | 18.6074 | -5.44% | direct |
| 2 | _15_ | high | nor2_1 | nor2_1 _37_/B | 2.1357 | 22.5723 | 21.1348 | -6.37% | direct |
| 3 | _05_ | high | nor2_1 | nor2_1 _24_/B | 2.1967 | 22.6660 | 21.2246 | -6.36% | direct |
| 4 | _03_ | high | nor2_1 | nor2_1 _22_/B | 2.3889 | 22.9551 | 21.5137 | -6.28% | direct |
| 5 | _14_ | high | nor2_1 | nor2_1 _36_/B | 2.4284 | 23.0137 | 21.5723 | -6.26% | direct |
| 6 | _12_ | high | nor2_1 | nor3_1 _33_/C | 2.5283 | 23.2051 | 21.7520 | -6.26% | direct |
| 7 | _04_ | high | nor2_1 | nor2_1 _25_/A | 2.3328 | 23.5747 | 21.9304 | -6.97% | model |
| 8 | _09_ | high | o22ai_1 | nand2_1 _30_/B | 2.2008 | 24.0440 | 22.3987 | -6.84% | model |
| 9 | u_next | high | nor3_1 | inv_1 u_next | 7.9498 | 25.9007 | 24.6973 | -4.65% | model |
| 10 | _06_ | high | nor2_1 | nor2_1 _25_/B | 6.1101 | 28.3184 | 26.8068 | -5.34% | tt direct; tt_1y direct; tt_10y model |
| 11 | stato_next[2] | high | nor2_1 | inv_1 stato_next[2] | 7.7008 | 30.4747 | 28.8294 | -5.40% | model |
| 12 | stato_next[1] | high | nor2_1 | inv_1 stato_next[1] | 10.8458 | 34.4800 | 32.8341 | -4.77% | model |
| 13 | stato_next[0] | high | nor2_1 | inv_1 stato_next[0] | 11.2642 | 35.0111 | 33.3652 | -4.70% | model |
| 14 | _00_ | high | inv_1 | nor2_1 _23_/B | 2.1543 | 36.6992 | 34.1133 | -7.05% | direct |
| 15 | _02_ | high | inv_1 | nor2_1 _24_/A | 2.3917 | 37.4141 | 35.0596 | -6.29% | model |
| 16 | _11_ | high | inv_1 | nor2_1 _34_/A | 2.4079 | 37.4355 | 35.0810 | -6.29% | model |
| 17 | _08_ | high | inv_1 | nor2_1 _37_/A | 2.5461 | 37.6181 | 35.2633 | -6.26% | model |
| 18 | _10_ | high | nand2_1 | inv_1 _31_/A | 2.1706 | 38.2773 | 35.9216 | -6.15% | model |
| 19 | _16_ | high | inv_1 | nor3_1 _26_/A | 4.7867 | 40.5716 | 38.2125 | -5.82% | model |
| 20 | _07_ | high | nand2_1 | inv_1 _28_/A | 4.3803 | 41.1753 | 38.8150 | -5.73% | model |

![Fresh against 10-year Qcrit of every node of b02](qcrit_aging.png)
