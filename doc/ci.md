# CI's cost by bench

`.ci/run` installs what it lacks, runs `make test`, `make`, `make predict`, `make cace` and one
whole `signoff run`. Architecture section 9 gives it 100 minutes on two cores, 200
thread-minutes, allotted by bench. The table is from CI's run on a clean clone of commit
7951a10 (2026-12-23), with PATH=/usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin,
an empty HOME and `taskset -c 0,1`. It took 2,821 s (47.0 minutes, 94.0 thread-minutes) and
ended in SIGNOFF OPEN.

A bench's thread-minutes are the sum over its runs of the time from signoff writing the run's
deck (run.sp) to ngspice's last line (run.log), read from the files' times under
build/signoff/tuner/spec and build/signoff/tuner/faults. Each run is one ngspice thread.

| bench | runs | thread-minutes | section 9's share |
| --- | --- | --- | --- |
| ripple (decision: rows ripple and threshold) | 5 | 30.6 | decision rows 15 |
| offset (decision: rows offset and mem_offset) | 30 | 12.7 | (in decision's 15) |
| peakmem (decision: row peakmem) | 5 | 8.0 | (in decision's 15) |
| negres (row rin, rin_sigma) | 180 | 4.8 | negres rows and faults 8 |
| still | 5 | 0.4 | (in negres's 8) |
| powerup | 10 | 0.8 | (in negres's 8) |
| faults: pair_w_halved, startup_leak (negres) | 70 | 4.3 | (in negres's 8) |
| fault: mem_sense_swapped (decision's peakmem) | 5 | 1.5 | (in decision's 15) |
| everything else: installs, `make test`, `make`, `make predict`, `make cace`, the faults' layouts, DRC, LVS and extraction | | 30.9 | build, tests and CACE 20; DRC, LVS, extraction and layout faults 20 |
| total | | 94.0 | 200 |

The decision benches take 51.3 thread-minutes against their 15, 52.8 with the planted fault's
peakmem runs. Their searches already start at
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
| whole-period frames, searches as now, reltol 3e-4, chgtol 1e-16 (this table) | 51.3 | 0 of 45 |

The setting with reltol 1e-3 and chgtol 1e-16 ran one signoff run without a stop; one run is too
few to trust it in CI, where a stop fails the build, so it is not used yet. The decision benches'
budget stands open in signoff/pending.
