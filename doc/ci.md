# CI's cost by bench

`.ci/run` installs what it lacks, runs `make test`, `make`, `make predict`, `make cace` and one
whole `signoff run`. Architecture section 9 gives it 100 minutes on two cores, 200
thread-minutes, allotted by bench. The table is from CI's run on a clean clone of commit
43118e1 (2026-12-24), with PATH=/usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin,
an empty HOME and `taskset -c 0,1`. It took 2,449 s (40.8 minutes; 74.7 minutes of user time)
and ended in SIGNOFF OPEN.

A bench's thread-minutes are the sum over its runs of the time from signoff writing the run's
deck (run.sp) to ngspice's last line (run.log), read from the files' times under
build/signoff/tuner/spec and build/signoff/tuner/faults. Each run is one ngspice thread.

| bench | runs | thread-minutes | section 9's share |
| --- | --- | --- | --- |
| ripple (decision: rows ripple and threshold) | 5 | 25.5 | decision rows 15 |
| offset (decision: rows offset and mem_offset) | 30 | 11.8 | (in decision's 15) |
| peakmem (decision: row peakmem) | 5 | 7.9 | (in decision's 15) |
| negres (row rin, rin_sigma) | 180 | 4.3 | negres rows and faults 8 |
| still | 5 | 0.4 | (in negres's 8) |
| powerup | 10 | 0.7 | (in negres's 8) |
| faults: pair_w_halved, startup_leak (negres) | 70 | 3.9 | (in negres's 8) |
| fault: mem_sense_swapped (decision's peakmem) | 5 | 1.5 | (in decision's 15) |
| everything else: installs, `make test`, `make`, `make predict`, `make cace`, the faults' layouts, DRC, LVS and extraction (the user time less the benches) | | 18.7 | build, tests and CACE 20; DRC, LVS, extraction and layout faults 20 |
| total (user time) | | 74.7 | 200 |

CI's run of commit 80c7102 (2026-12-24, the same conditions, with other work on the machine's
other six cores) took 3,102 s (51.7 minutes; 92.9 minutes of user time) and ended in SIGNOFF
OPEN. It added decision's CACE datasheet to `make cace`: CACE ran decision's peakmem at tt,
ss_hot and ff_cold in 116, 114 and 116 s of ngspice a run, 5.8 thread-minutes of the 10 that
architecture section 9 gives decision's CACE rows (each run's time from its deck to ngspice's
last output, read from the files' times under build/cace/runs/decision; the third run waited
for a core, so its own time is taken as the others'). The whole of `make cace`, negres's 39
runs included, took 4 minutes 50 seconds of wall time on the two cores. decision's ripple with
threshold and its Monte Carlo run in `make datasheet` only (signoff/pending, cace:tuner): on six
cores it took 12 minutes and 41 minutes of user time on 2026-12-24.

CI's run of commit bf2e9e3 (2026-12-24, the hierarchical schematics, no new bench) took
2,864 s (47.7 minutes; 86.6 minutes of user time) and ended in SIGNOFF OPEN; its tests now
netlist every schematic with xschem and compare it with netgen. decision's peakmem in CACE took
87, 82 and about 90 s a run (4.3 thread-minutes).

The run of commit 7951a10 (2026-12-23) took 2,821 s with the same benches and settings: ripple
30.6, offset 12.7 and peakmem 8.0 thread-minutes; the two runs differ by the machine's load,
not by the benches.

The decision benches take 45.2 thread-minutes against their 15 in this run, 46.7 with the
planted fault's peakmem runs (51.3 in the run of 2026-12-23). Their searches already start at
Riot's prediction, alter the source in place and take two steps a ripple delay (doc/decision.md,
Benches); what is left is the cost of a step. A one-period frame with the 1 MHz square on VDD
holds 19 ripple edges, after each of which ngspice restarts its step near 10 ps, and
`chgtol=1e-16`, which every looser setting we tried could not replace without runs stopping at
node MTR2 (doc/decision.md, Simulator settings), doubles the time points. The ripple row alone
takes 5 corners x 50 delays x 2 steps, about 3 s a step.

| attempt (2026-12-23) | ripple, offset and peakmem, thread-minutes | runs stopped by ngspice |
| --- | --- | --- |
| half-period frame, 7-step searches restarted with a new parse each step, reltol 3e-4, chgtol 1e-16 (CI on two cores) | 52.7 | 0 |
| whole-period frames, searches as now, reltol 1e-3, chgtol 1e-15 (CI on two cores) | 25.0 | 3 of 45 |
| the same with rshunt=1e15 (signoff run on eight cores) | not kept | 2 of 45 |
| the same with reltol 1e-3 and chgtol 1e-16 (signoff run on six cores) | 34.4 | 0 of 45 |
| whole-period frames, searches as now, reltol 3e-4, chgtol 1e-16 (CI on two cores, 2026-12-23) | 51.3 | 0 of 45 |

The setting with reltol 1e-3 and chgtol 1e-16 ran one signoff run without a stop; one run is too
few to trust it in CI, where signoff fails a run whose log holds a stopped transient.

Attempts of 2026-12-24, each run as one ngspice thread on an eight-core machine with signoff's
own ngspice settings (one thread a run), thread-minutes from each run's user time:

| attempt | decision runs | thread-minutes | runs stopped at MTR2 |
| --- | --- | --- | --- |
| ngspice's defaults (reltol 1e-3, chgtol 1e-14) on the 40 runs of one signoff run | 40 | 21.4 | 2: offset sample 20 at 32.604 us (TRACK's fall, a step at 1.805 V), ripple ff_cold at 9.115 us (the decision) |
| defaults with xmu=0.4 (damped trapezoidal rule), the 40 runs and offset seeds 31 to 60 | 70 | 33.5 | 20, most during the four-period frame's decision |
| defaults with rshunt=1e14 | first 24 of the 70 | not kept | 1, ripple ff_cold at the same instant; stopped there |
| defaults on a cell whose TRIP NAND stacks CLEARB next to VSS and QT next to QTB, so that its inner nodes are held at VSS between decisions | 40 (one signoff run) | not kept | all 5 ripple runs, at the four-period decision (33.125 us); the order was put back |
| reltol 3e-4 and chgtol 1e-16, as committed, on one signoff run | 40 | 45.2 | 0 |

At ngspice's defaults the thresholds moved by at most one search step against the committed
setting: 301 of 325 were equal and 24 moved by 1 mV (23 up); the peak memory's loads were equal.

Why the budget is out of reach with every row, corner and delay kept: a ripple threshold needs
a step below it and one above it at its own delay, so the scan takes at least 5 corners x 50
delays x 2 steps. A one-period frame with the square on VDD takes 499 accepted time points on
ngspice's defaults, 291 more than the same frame without the square, after the ripple's edges,
where ngspice restarts its step at about 2 ps and doubles it back to 80 ns; reltol up to 5e-3
or a larger maximum step leave 460 to 477. That is 1.06 s a step on one thread, 8.8
thread-minutes for the scan alone, and 2.59 s (21.6 thread-minutes) with the committed
setting, before the offset bench's 30 samples of 9 steps each. These figures are ngspice's own
counts and analysis times for one frame at tt, peak 1.80 V, the square's rising edge at 300 ns,
on the cell extracted by the signoff run of 2026-12-24, one thread, nothing else running.

The locked list of open items holds no row for CI's budget, so the decision benches' overrun is
recorded here and in the design review (W4), and not in signoff/pending.
