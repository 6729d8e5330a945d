# Datasheet of negres

CACE 2.13 ran negres.yaml on the netlist it extracted from the layout (pex) in RUN_2026-12-22_22-51-40. Each figure is the smallest, median and largest over the row's conditions at that corner. This file was written by riot/riot datasheet from that run.

| row | corner | minimum | median | maximum | limits | unit | CACE |
| --- | --- | --- | --- | --- | --- | --- | --- |
| rin | tt | 231.7 | 247.4 | 277.2 | at least 200, at most 320 | kOhm | pass |
| rin | ss_hot | 252.3 | 271.4 | 303.6 | at least 200, at most 320 | kOhm | pass |
| rin | ff_cold | 216.5 | 231 | 250.2 | at least 200, at most 320 | kOhm | pass |
| still | tt | 0.272 | 0.272 | 0.272 | at most 1 |  | pass |
| still | ss_hot | 0.249 | 0.249 | 0.249 | at most 1 |  | pass |
| still | ff_cold | 0.295 | 0.295 | 0.295 | at most 1 |  | pass |

Not in the datasheet: rin_sigma, rows under mismatch, since CACE computes no sigma/mean. `signoff run` judges them.

At tt, 3.3 V and vdiff 2.0 V CACE read |Rin| 246.80 kOhm and the negres bench 246.76 kOhm on the same netlist.
