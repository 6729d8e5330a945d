# Datasheet of negres

CACE 2.13 ran negres.yaml on the netlist it extracted from the layout (pex) in RUN_2026-12-23_02-29-02. Each figure is the smallest, median and largest over the row's conditions at that corner. This file was written by riot/riot datasheet from that run.

| row | corner | minimum | median | maximum | limits | unit | CACE |
| --- | --- | --- | --- | --- | --- | --- | --- |
| rin | tt | 231.5 | 243.1 | 274.3 | at least 200, at most 320 | kOhm | pass |
| rin | ss_hot | 250.1 | 267.8 | 303.5 | at least 200, at most 320 | kOhm | pass |
| rin | ff_cold | 210.3 | 230.5 | 245.1 | at least 200, at most 320 | kOhm | pass |
| still | tt | 0.272 | 0.272 | 0.272 | at most 1 |  | pass |
| still | ss_hot | 0.251 | 0.251 | 0.251 | at most 1 |  | pass |
| still | ff_cold | 0.291 | 0.291 | 0.291 | at most 1 |  | pass |

Not in the datasheet: row rin_sigma, under mismatch, since CACE computes no sigma/mean. `signoff run` judges it.

Not in the datasheet: row powerup, its bench probes a net inside the cell, which CACE's extraction does not name. `signoff run` judges it.

At tt, 3.3 V and vdiff 2.0 V CACE read |Rin| 240.90 kOhm and the negres bench 240.90 kOhm on the same netlist.
