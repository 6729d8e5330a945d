# Datasheet of negres

CACE 2.13 ran negres.yaml on the netlist it extracted from the layout (pex) in RUN_2026-12-22_22-12-52. Each figure is the smallest, median and largest over the row's conditions at that corner. This file was written by riot/riot datasheet from that run.

| row | corner | minimum | median | maximum | limits | unit | CACE |
| --- | --- | --- | --- | --- | --- | --- | --- |
| rin | tt | 230 | 257.9 | 270.7 | at least 200, at most 320 | kOhm | pass |
| rin | ss_hot | 258.4 | 274.1 | 297.9 | at least 200, at most 320 | kOhm | pass |
| rin | ff_cold | 202.5 | 240.9 | 263.6 | at least 200, at most 320 | kOhm | pass |
| still | tt | 0.254 | 0.254 | 0.254 | at most 1 |  | pass |
| still | ss_hot | 0.237 | 0.237 | 0.237 | at most 1 |  | pass |
| still | ff_cold | 0.269 | 0.269 | 0.269 | at most 1 |  | pass |

Not in the datasheet: rin_sigma, rows under mismatch, since CACE computes no sigma/mean. `signoff run` judges them.

At tt, 3.3 V and vdiff 2.0 V CACE read |Rin| 231.00 kOhm and the negres bench 230.99 kOhm on the same netlist.
