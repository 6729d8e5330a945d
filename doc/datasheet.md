# Datasheets

Written by riot/riot datasheet from CACE's newest run of each cell.

## negres

CACE 2.13 ran negres.yaml in RUN_2026-12-24_05-32-06 on the netlist it extracted from the layout (pex), its MOS devices marked post-layout (pre_layout=0) by layout/cace_netlists.py.
Each figure is the smallest, median and largest over the row's conditions at that corner.

| row | corner | minimum | median | maximum | limits | unit | CACE |
| --- | --- | --- | --- | --- | --- | --- | --- |
| rin | tt | 231.5 | 243.1 | 274.2 | at least 200, at most 320 | kOhm | pass |
| rin | ss_hot | 250.1 | 267.6 | 303.4 | at least 200, at most 320 | kOhm | pass |
| rin | ff_cold | 210.3 | 230.4 | 245 | at least 200, at most 320 | kOhm | pass |
| still | tt | 0.272 | 0.272 | 0.272 | at most 1 |  | pass |
| still | ss_hot | 0.251 | 0.251 | 0.251 | at most 1 |  | pass |
| still | ff_cold | 0.291 | 0.291 | 0.291 | at most 1 |  | pass |

Not in the datasheet: row rin_sigma, under mismatch with the statistic sigma/mean, which riot datasheet does not take from CACE's samples (it takes mean +- 3 sigma). `signoff run` judges it.

Not in the datasheet: row powerup, its bench probes a net inside the cell, which CACE's extraction does not name. `signoff run` judges it.

At tt, 3.3 V and vdiff 2.0 V CACE read |Rin| 240.80 kOhm and the negres bench 240.82 kOhm on the same netlist.

## decision

CACE 2.13 ran decision.yaml in RUN_2026-12-24_05-32-25 on the netlist it extracted from the layout (pex), its MOS devices marked post-layout (pre_layout=0) by layout/cace_netlists.py.
Each figure is the smallest, median and largest over the row's conditions at that corner.

| row | corner | minimum | median | maximum | limits | unit | CACE |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ripple | tt | 1.5 | 1.5 | 1.5 | at most 20 | mV | pass |
| ripple | ss_hot | 1.5 | 1.5 | 1.5 | at most 20 | mV | pass |
| ripple | ff_cold | 2 | 2 | 2 | at most 20 | mV | pass |
| threshold | tt | 3.5 | 3.5 | 3.5 | at most 50 | mV | pass |
| threshold | ss_hot | 1.5 | 1.5 | 1.5 | at most 50 | mV | pass |
| threshold | ff_cold | 4.5 | 4.5 | 4.5 | at most 50 | mV | pass |
| peakmem | tt | 0 | 0 | 0 | at most 0 |  | pass |
| peakmem | ss_hot | 0 | 0 | 0 | at most 0 |  | pass |
| peakmem | ff_cold | 0 | 0 | 0 | at most 0 |  | pass |

Rows under mismatch: one sample an iteration at tt, with the seed of signoff's sample of the same number. Riot takes mean, sigma (n - 1) and mean +- 3 sigma from CACE's per-sample data files and judges the row by them; CACE judges the least and the greatest sample against the same limits.

| row | samples | mean | sigma | mean - 3 sigma | mean + 3 sigma | least | greatest | limits | unit | verdict | CACE on least and greatest |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| offset | 30 | 4.433 | 3.269 | -5.373 | 14.240 | -1.500 | 11.500 | at least -30, at most 30 | mV | met | pass |
| mem_offset | 30 | 0.733 | 2.582 | -7.013 | 8.480 | -4.500 | 5.500 | at least -10, at most 10 | mV | met | pass |

Row offset: CACE's mean 4.433 and sigma 3.269, signoff's 4.433 and 3.269 on the same layout (signoff run of 2026-12-24), allowed 2 % or one search step of 1 mV, whichever is larger: agree.

Row mem_offset: CACE's mean 0.733 and sigma 2.582, signoff's 0.667 and 2.601 on the same layout (signoff run of 2026-12-24), allowed 2 % or one search step of 1 mV, whichever is larger: agree.
