# decision: sampler, threshold comparator and peak memory

At the end of each dwell the tuner needs two answers about the tank's peak on LA: has it
reached VTGT (1.8 V), and is it larger than the largest peak of the code sweep so far. The
`decision` cell gives both, from LA and VTGT alone, in about a hundred sg13_hv devices and four
cap_cmim holds. It has no bias current: every follower charges its hold from VDD and every
latch is dynamic, so the cell draws current only while it decides.

## How it works

Each hold is a peak detector: an nMOS source follower whose gate is switched to LA (or VTGT)
while TRACK is high and pulled to VSS otherwise, charging a cap_cmim on its source. Between
peaks the follower is off, so the hold keeps the peak less the follower's VGS. Four holds are
drawn:

| hold | follows | what it is for |
| --- | --- | --- |
| S (sampler) | LA | this dwell's peak, for the threshold |
| R (replica) | VTGT | the same follower drop applied to VTGT |
| A, B (peak holds) | LA | one keeps the largest peak so far, the other takes this dwell's |

A follower in weak inversion charges its hold logarithmically in time. The sampler conducts
only near LA's crest, for sqrt(2 pi n UT / Vp) of a period, while the replica sees VTGT the
whole time, so the sampler is drawn wider than the replica by sqrt(2 pi Vp / n UT) (13.4 at
Vp = 1.0 V and n = 1.36), for a tracking window of whole periods. Both holds then sit at the same voltage when LA's peak equals VTGT,
whatever the process and temperature do to the followers' VT, and the threshold latch
compares them. Because the holds only rise while tracking, RESET must clear the sampler, the
replica and the peak hold about to be used before TRACK rises.

The two peak holds take turns. SEL says which one tracks; the other keeps the best peak. At
the decision the memory latch compares A with B, and SEL follows its answer once DECIDE falls,
so the larger hold is always the one kept. LOAD is high from the decision until DECIDE falls
when the new peak won, which is when the controller loads the stored code. CLEAR (START or the
power-on reset) clears both peak holds, the memory latch and TRIP.

Both latches are pMOS-input StrongARM latches followed by a NAND set-reset latch, since the
held voltages sit between 0.3 and 1.1 V. Each latch output drives one inverter before the
set-reset latch: with the set-reset gates on the outputs directly, the memory latch sided with
its last decision by about 4 mV.

### Pins

| pin | direction | function |
| --- | --- | --- |
| LA | in | tank node whose peak is judged |
| VTGT | in | target peak, 1.8 V |
| TRACK | in | high for whole tank periods, rising and falling at a zero crossing of LA |
| RESET | in | high before TRACK: clears S, R and the peak hold about to track |
| DECIDE | in | rises 0.5 us after TRACK falls; the latches decide on its rising edge |
| CLEAR | in | clears A, B, the memory latch and TRIP |
| TRIP | out | the sampler held more than the replica: LA's peak reached VTGT |
| LOAD | out | the new peak beat the kept one; high until DECIDE falls |
| VDD, VSS | supply | 3.0 to 3.6 V |

A frame of the benches is: RESET and CLEAR high at the start, RESET low at 0.5 us, TRACK from
0.6 us for one period (8 us), DECIDE 0.5 us after TRACK falls, TRIP and LOAD read 0.2 us
later. The controller's frame is the same with TRACK over four periods. The tracking window
opens and closes at rising zero crossings of LA, so it holds one crest a period and the
followers are off when the gates are switched.

The window used to close at a falling zero crossing, half a period after the crest, with the
sampler sized for that half period (6.68 um). A window of N crests then lasts N - 1/2 periods,
so the replica tracks relatively longer as N grows. At tt on the extracted cell the threshold
over four periods read 28.5 mV above the one-period threshold (1.8193 against 1.7908 V, 9-step
searches, ngspice runs of 2026-12-23). With whole periods both followers charge for the same
time a crest, and with the present sizing the shift is 4 mV at tt and 2 to 7 mV over the
corners (Results). It is still
more than the 2 mV that would let one-period frames stand for the controller's, because the
replica's hold rises faster than n UT ln N: at a 1.8 V peak over one to four periods the
sampler's hold rose 19.7, 30.8 and 38.6 mV and the replica's 21.9, 33.9 and 42.0 mV, against
UT ln N of 17.8, 28.2 and 35.6 mV (one transient at tt on the extracted cell, 2026-12-23). The
threshold rows (threshold, offset) are therefore measured with TRACK over four periods, and the
ripple bench prints the difference as frame_shift_mv.

## Schematic

`riot write` draws xschem/decision.sch as a hierarchy of cells under xschem/, each drawn by the
rule of its kind in riot/drawing.tcl: pMOS above nMOS, series devices stacked drain to source,
cross-coupled pairs crossed, signals from the left, VDD along the top and VSS along the
bottom. The top sheet places the instances of the holds, the latches and the remaining gates
by function in six groups, each a row whose nets within the row run on labelled tracks; a net
that reaches another group or a sub-block's pin is joined by its label. `make pictures` drew
the views below from the committed schematics.

![decision schematic](schematics/decision.svg)

| cell | instances | drawn |
| --- | --- | --- |
| decision_hold_s | XHS (sampler, LA) | pass switch MP, pull-down MQ, follower MF, hold C, reset stack MR1 over MR2 |
| decision_hold_r | XHR (replica, VTGT) | the same with the replica's narrower follower |
| decision_hold_m | XHA, XHB (peak holds) | the same with a second pull-down MQ2 (the other hold's SEL) and the clear stack MK1 over MK2 |
| decision_strongarm | XLT (threshold), XLM (memory) | tail MT, input pair MI1 and MI2, cross-coupled MP1, MP2 over MN1, MN2, resets MZ1 to MZ4 and capacitors MC1 to MC4 outside, output inverters on the right |
| decision_srlatch | XST (TRIP), XSM (memory) | Q = NAND(S, QB) and QB = NAND(R, Q, CLRB), pMOS in parallel over nMOS in series, Q and QB crossed |

![decision_hold_m](schematics/decision_hold_m.svg)

![decision_strongarm](schematics/decision_strongarm.svg)

![decision_srlatch](schematics/decision_srlatch.svg)

The sampler's and the replica's holds are drawn the same way as decision_hold_m without MQ2
and the clear stack (doc/schematics/decision_hold_s.svg and decision_hold_r.svg).

## Sizing

`riot size` sizes the cell from specs/tuner.tcl and the gm/ID tables, and prints what it
predicts. The figures below are from its run of 2026-12-23.

| quantity | rule | value |
| --- | --- | --- |
| slope factor n | the nMOS table's largest gm/ID at L = 4 um, tt, 27 C | 1.360 |
| sampler / replica width | sqrt(2 pi Vp / n UT) over a whole period, Vp = VTGT - VDC = 1.0 V | 13.37 um / 1 um, L = 4 um |
| peak-hold followers | chosen for matching (0.96 mV each) | 13.4 um x 4 um |
| latch pair | half the memory path's variance budget (10 mV / 3) after the followers and the latch's other devices (see Mismatch), Pelgrom coefficients from the kit's mismatch library | 3 x 8.5 um x 2 um |
| cross-coupled pMOS | the largest of the latch's other terms, drawn larger to shrink it (see Mismatch) | 4 um x 1 um |
| sampler and replica holds | the larger of kT/C for 0.1 mV, a droop of 0.5 mV over a dwell at ss, 85 C, and 1 pF | 1.00 pF (30 x 22.1 um) |
| peak holds | droop of 2 mV over 16 ms at ss, 85 C, from the reset devices' leakage in that corner's table | 1.90 pF (30 x 42.1 um) |
| latch loads | equal pMOS capacitors on OP, ON, X and Y of each latch (see Layout) | 4 um x 4 um |

Riot also predicts the threshold (1.800 V: the width ratio rounds to 0.01 um), the offsets
(sigma at LA: 3.97 mV for the threshold path, 2.10 mV for the memory path), the droops (0.03
mV over a dwell, 2.0 mV over 16 ms at ss, 85 C) and the average supply current of one bench
decision over its 9.3 us frame (0.70 uA: the three holds charged to about 1.05 V, the latches' common sources lifted through
their pairs' gate capacitance, and some twenty logic nodes). The field floor, the smallest
drive at which the best code's held peak beats the runner-up's by three sigma of the memory
path plus the droop, is 2.08 uA at lfactor 1.15 and tt, taking the weak-field peaks of design
review U1 and scaling them with the drive. Below it the sequence still ends, but the code may be
wrong.

`make predict` compares the threshold and the supply current with ngspice on the schematic at
tt over a one-period frame: 1.80 against 1.81 V (-0.4 %) and 0.70 against 0.67 uA (+4.4 %),
run of 2026-12-23 with the sampler sized for whole periods. A
threshold latch of the wrong sense gives no threshold at all, since the bench checks that TRIP
is low at VTGT - 64 mV and high at VTGT + 64 mV before it searches.

## Benches

Each bench is an ngspice deck with its search in the control block, and
benches/decision_figures.tcl turns what it writes into the figures that signoff judges.

| bench | what it does | figures |
| --- | --- | --- |
| ripple | the sense of TRIP at VTGT +- 64 mV; the threshold to 1 mV without ripple over one period; then with a 100 mV peak-to-peak square at 1 MHz on VDD, its rising edge at 16 delays over 1 us and every 0.25 ns from 2 ns before to 2 ns after the hold and the decision instants (50 thresholds); once with the hold kept a whole dwell (256 us) before the decision; and once with TRACK over four periods | thr_error_mv (four periods), thr_shift_mv, droop_shift_mv, frame_shift_mv |
| offset | one mismatch sample a run: the threshold over four periods against VTGT, and the peak at which a new peak in B beats a reference of 1.3 V kept in A, over one-period frames | offset_mv, mem_offset_mv |
| peakmem | six staircases of eight held peaks after CLEAR, frames two periods apart: rising, falling, two 10 mV apart in either order, a weak field of 53 and 63 mV above VDC, and the largest kept 16 ms before one 10 mV lower | errors |

A search step is one transient. The step alters LA's sine source, or the DC source that sets
a frame's peak, in place, so ngspice parses the netlist once a run and again only where a
frame changes (the dwell point, the four-period frame, and the offset bench's change from the
four-period threshold to the memory's frames). The quiet thresholds start at Riot's predicted
threshold over +-3.5 of Riot's threshold-path sigma, rounded up to 1 mV times a power of two
(+-16 mV in 5 steps for 3.97 mV); the memory starts at the reference over +-8 mV in 4 steps
(Riot's sigma 2.10 mV). With ripple each delay takes two steps over +-2 mV around the
threshold found at the delay before it in its scan, the first around the quiet threshold.
When every step of a search falls on one side, it goes on from its last step over four times
the window with two steps more, so the part of the window that no step reached is searched
again. Each threshold is written with a flag that says whether both ends of its final bracket
were simulated, one below and one above, and the figures script fails on any that was not.
The earlier search restarted at the window's end instead, so it never tested the window's
last millivolt: at tt its ripple scan reported 1.797 V at delay 0, the lower end of what its
steps had bracketed, 1.797 to 1.7985 V (first signoff sim of these benches, 2026-12-23).

The 16 ms staircase lets ngspice take steps of up to 10 us between its frames, with a
breakpoint every 80 ns inside them, because with coarser steps there the holds read up to
19 mV off.

Most of a step's time goes into time points that ngspice places after breakpoints. After each
edge of the ripple square it restarts at about 10 ps and doubles the step back to 80 ns, about
20 points an edge, and a one-period frame holds 19 such edges; the frame's own RESET, TRACK and
DECIDE edges and the latch's regeneration take some 200 points more. A search step of the
ripple scan therefore costs about twice a quiet one. CI's cost by bench is in doc/ci.md.

### Simulator settings

The decision benches run with `reltol=3e-4 chgtol=1e-16`. ngspice limits each step by the
truncation error of every stored charge, allowing about trtol x reltol x max(|q|, chgtol).
The inverters and the set-reset latch behind each StrongARM latch are 1 um x 1 um devices
whose nodes hold 1 to 4 fF, so with the default chgtol of 10 fC their allowance does not
shrink with their own charge. When the latch resolves a near tie its outputs rise together for
some 15 ns, the step grows to nearly 1 ns, and the next step lands in the fast flip of the
set-reset latch, where Newton fails and ngspice cuts the step to its floor and stops ("Timestep
too small", at node MTR2 between the two nMOS of the NAND that makes TRIP). With chgtol 1e-16
the small nodes are judged against their own charge and the step stays short as the latch
leaves the tie.

At one such tie (tt, half-period frame, ripple edge at 937.5 ns, peak 31 uV from the tie) the
default run's steps grew to 397, 717 and 835 ps while the latch outputs climbed from 1.20 to
1.34 V, and the next step failed. With chgtol 1e-16 they stayed at 220 to 340 ps while the
outputs parted and fell to 15 to 85 ps while the set-reset latch flipped. We did not find why
Newton never converges at the stop, even at the smallest step, and a nodeset on the two NAND
nodes alone also let that tie finish, so any change to the step sequence can rescue a given
run. What decides the setting is therefore how many runs stop:

| runs (extracted cell, 2026-12-23) | setting | stopped at MTR2 |
| --- | --- | --- |
| 1,492 TRIP searches at tt, half-period frame: 402 without ripple at three corners, 1,090 with ripple | reltol 3e-4, default chgtol | 2, both near ties with ripple |
| those two ties | chgtol 1e-16 or 1e-15, method=gear, trtol=2, or reltol 1e-3 | none |
| signoff run, whole-period frames (45 decision runs) | reltol 1e-3, default chgtol | 2 (ripple ff_cold, offset sample 20) |
| CI's signoff run (45 decision runs) | reltol 1e-3, chgtol 1e-15 | 3 (ripple fs at TRACK's rise, offset sample 20, peakmem sf at DECIDE's fall) |
| signoff run (45 decision runs) | reltol 1e-3, chgtol 1e-15, rshunt=1e15 | 2 (ripple sf, offset sample 23) |
| the decks of the three CI stops | reltol 3e-4, chgtol 1e-16 | none |
| every signoff run of the earlier half-period benches, and 300 seeds of `make mc-long` | reltol 3e-4, chgtol 1e-16 | none |

| signoff run's 40 decision runs (2026-12-24, eight cores) | ngspice's defaults | 2 (offset sample 20 at TRACK's fall, ripple ff_cold at the decision) |
| those 40 runs and 30 more offset seeds | defaults with xmu=0.4 | 20 of 70 |
| the first 24 of those 70 | defaults with rshunt=1e14 | 1 |
| signoff run, TRIP's NAND with CLEARB next to VSS and QT next to QTB | ngspice's defaults | all 5 ripple runs |

The looser settings stopped not only at near ties but also at clock edges, so none of them
replaces chgtol 1e-16 here. Stacking the NAND the other way round, so that its inner nodes sit
at VSS between decisions instead of near VDD - VT, did not help: every ripple run stopped at
the four-period frame's decision, again naming MTR2, now between the nMOS of TONB and QT, so
the cell keeps its order. In offset sample 20 on the defaults, a step at 1.800 V that ran to TRACK's fall
showed QT and MTR1 alternating in sign by 0.3 uV from one 80 ns step to the next all through
the tracking, the trapezoidal rule's ringing on nodes that only leakage holds; the step at 1.805
V stopped 4.4 ns into that edge. We did not find what makes Newton fail there, and the node's
name does not say where: ngspice names the first node, in its own order, that fails the
convergence test, and MTR2 is the first internal node of the extracted netlist (its first
device, X0, is the NAND's middle nMOS). Every stop we saw named MTR2, at TRACK's rise and fall
as well as at the decisions, though TRACK does not reach that NAND; a Newton step that fails at
every node at once, as one with a device evaluation gone wrong would, is reported there too.
Moving X0 to the end of a copy of the netlist let that run finish, which, like every other
change to the step sequence, neither proves nor disproves it.

A stopped transient does not end ngspice's control block: the next lines read no value, and a
search took the stopped step as a low one (offset sample 20 on the defaults printed a bracketed
threshold of 1.8055 V). Signoff fails a run whose log holds a stop, but `make mc-long` and
anything else that reads the CSV files did not. Every transient of the three benches is now
guarded: when it ends before the instant its bench reads, the run writes a stopped row and
quits, and the figures script fails on it; a run that ends by its own control writes an end row
last, and the figures script fails without it. It costs about twice the time points of ngspice's defaults: one
frame at tt took 505 accepted points with these settings, 356 with chgtol 1e-15, 285 with
reltol 1e-3 and chgtol 1e-16, and 156 with ngspice's defaults. On the ff_cold ripple deck,
chgtol 1e-15 gave the same 55 thresholds as 1e-16, while method=gear moved 17 of them by 1 mV
and the full-dwell point by 16 mV.

## Results

After extraction with "c", in the signoff run of CI on commit 7951a10 (2026-12-23, two cores).
The threshold is the one over four periods; thr_shift_mv and droop_shift_mv are against the
one-period threshold, and frame_shift_mv is the four-period threshold less the one-period one.

| corner | threshold (LA peak) | thr_error_mv (max 50) | thr_shift_mv (max 20) | droop_shift_mv | frame_shift_mv | peakmem errors (max 0) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 1.8035 V | 3.5 | 1.5 | -4.5 | 4.0 | 0 |
| ss_hot | 1.8015 V | 1.5 | 1.5 | -4.5 | 7.0 | 0 |
| ff_cold | 1.8045 V | 4.5 | 2.0 | -4.5 | 2.0 | 0 |
| sf | 1.8035 V | 3.5 | 2.0 | -4.5 | 4.0 | 0 |
| fs | 1.8035 V | 3.5 | 1.5 | -4.5 | 4.0 | 0 |

With the sampler sized for whole periods the threshold sits within 4.5 mV of VTGT at every
corner, against 4.5 to 15.5 mV for the half-period frame and its sampler. Every staircase of
row peakmem, the 16 ms one among them, kept its largest peak at every corner. `make crossings`
of 2026-12-24 ran the peak-memory bench on this cell at the six crossings of
signoff/crossing_corners.toml (ss at -40 C, ff at 85 C, and the res and cap corners against
the transistor corner; doc/negres.md, Corner crossings): row peakmem read 0 errors at each. The
ripple and offset benches are not run at the crossings.

The largest shift of the threshold under ripple is 1.5 to 2 mV, at the coarse delays that leave
VDD 50 mV high or low over the decision; no edge near the hold or the decision instant moved it
by more than a search step. Holding a whole dwell before deciding lowers the threshold by
4.5 mV.

At tt the benches agree with the earlier search to within one step on the same cell. The
earlier ripple deck, with its frame set to one whole period and run at tt with the same options
(2026-12-23), read a quiet threshold of 1.7995 V, a largest shift of 2.5 mV and a droop shift of
-4.5 mV, against 1.7995 V, 1.5 mV and -4.5 mV here. Its 2.5 mV was the reading at delay 0 that
the earlier search left at the lower end of its bracket (see Benches). The earlier offset deck,
with its frames two periods apart, read 1.7995 V for the one-period threshold and 1.3005 V for
the memory's decision point, and the present deck 1.3015 V for the latter (signoff sim at tt
without mismatch).

The planted fault mem_sense_swapped, the memory latch's inputs swapped once Riot has weighed
them, fails row peakmem and is caught (same run).

## Mismatch

Row offset takes the four-period threshold's error against VTGT over signoff's 30 fixed-seed
samples at tt as mean +- 3 sigma. The project's own row mem_offset takes the peak at which a
new peak in B beats 1.3 V kept in A, against 1.3 V, the same way. On the extracted cell (CI's
signoff run on commit 7951a10, 2026-12-23):

| figure | mean | sigma | mean - 3 sigma | mean + 3 sigma | limit | Riot's sigma | measured / Riot |
| --- | --- | --- | --- | --- | --- | --- | --- |
| offset_mv | 4.43 mV | 3.27 mV | -5.37 mV | 14.24 mV | +-30 | 3.97 mV | 0.82 |
| mem_offset_mv | 0.67 mV | 2.60 mV | -7.14 mV | 8.47 mV | +-10 | 2.10 mV | 1.24 |

The half-period cell read -8.20 +- 5.11 mV and 0.07 +- 1.89 mV in its signoff run of the same
day. Thirty samples fix a sigma to about 13 % (one sigma), so the memory path's 1.89 and
2.60 mV differ by about what their samples allow.

The CACE datasheet runs the same 30 samples as a Monte Carlo on CACE's own extraction, each
with the seed of signoff's sample of its number (doc/datasheet.md). In `make datasheet` of
2026-12-24 (CACE run RUN_2026-12-24_05-32-25) offset read 4.433 +- 3.269 mV and mem_offset
0.733 +- 2.582 mV; signoff's run of the same day on the same layout read 4.433 +- 3.269 mV and
0.667 +- 2.601 mV: offset's mean and sigma agree to the third decimal, the memory path's
within a tenth of a search step. Before that, CACE's netlist as Magic wrote it left the MOS devices at the kit's
default pre_layout=1, so the models added their own overlap and fringe capacitance to the
extracted: offset then read 8.833 +- 3.262 mV and mem_offset 1.200 +- 2.602 mV (CACE run
RUN_2026-12-24_05-01-33, per-sample figures read from its data files before build/cace was
removed), each offset sample 4 to 5 mV above signoff's. The same template on that netlist with
pre_layout=0 added read sample 1 at 3.50 mV and -1.50 mV, signoff's figures. `make cace` has
marked CACE's extracted devices post-layout since (layout/cace_netlists.py).

### Riot's model

Riot adds the offset of each device group at LA in variance. A device's VT error moves the
decision point at LA by its weight times the error, and its Pelgrom sigma comes from the kit's
mismatch library (7 mV um for the nMOS, 4.5 mV um for the pMOS, over sqrt(W L)). The
followers have weight 1, because their VT error appears whole on the hold. The pair has weight
n, since the follower passes LA to the hold with a gain of 1/n. Both stay analytic.

Every other device of the latch is weighed by simulation during `riot size`, on the netlist
Riot has just written. Each group gets a run of its own, in which a source in series with the
gate of one device of each matched pair (the side of HA) shifts it by 6 of that device's
sigma. The run then bisects the memory's decision point as the offset bench does (A keeps
1.3 V and B's peak is searched until LOAD rises), and the weight is the move of that point
against a run without shift, divided by the shift. The resets of X, Y and the outputs are one
group, and so are the four load capacitors; both pairs of such a group are shifted in one run,
which overstates the group while the two weights have one sign. The threshold latch is drawn
by the same proc with the same sizes, so the threshold path borrows the memory latch's weights;
its own were not measured, and its holds sit near 1.05 V rather than 0.55 V.

The pair is sized in two passes. The first pair comes from the followers alone
(10.5 x 2 um). The weights are measured on that netlist, the pair is sized again from what the
followers and the other groups leave of half the variance budget ((10 mV / 3)^2, pair_share
0.5), and the weights are measured once more on the final netlist, whose set gives the
predicted sigmas. A search step is 1 mV in the first measurement and 0.75 mV in the second,
which with shifts of 7 to 21 mV is 0.04 to 0.15 in weight, so the loads' and the tail's
weights below that read as noise.

| group | devices | gate shift | weight, first pair | weight, final pair | device sigma | share |
| --- | --- | --- | --- | --- | --- | --- |
| peak-hold followers | MFA, MFB | none | 1 | 1 | 0.96 mV | 41.6 % |
| pair | MMI1, MMI2 | 3.78 mV | n = 1.36 | n = 1.36 (measured 1.26) | 0.63 mV | 33.4 % |
| cross-coupled pMOS | MMP1, MMP2 | 13.5 mV | 0.407 | 0.324 | 2.25 mV | 24.3 % |
| cross-coupled nMOS | MMN1, MMN2 | 21.0 mV | 0.071 | 0.018 | 3.50 mV | 0.2 % |
| resets of X, Y, OP, ON | MMZ1 to MMZ4 | 21.0 mV | 0.119 | 0.030 | 3.50 mV | 0.5 % |
| load capacitors | MMC1 to MMC4 | 6.75 mV | 0.074 | 0.019 | 1.12 mV | 0.0 % |
| tail | MMT | 19.1 mV | 0.026 | 0.007 | 3.18 mV | 0.0 % |

The weights are from `riot size` of 2026-12-23 with the frame over a whole period and the
benches' search (steps that alter the source in place), with the cross-coupled pMOS at 4 x
1 um; the first column is the first pair, the second the final pair (3 x 8.5 x 2 um), and the
share is each group's part of the memory path's variance at the final pair. The two
measurements take 6 and 7 runs, 53 and 69 s of ngspice, run side by side on the machine's
cores. The measured pair weight is a check only: 7 % below n, about one search step. With the
looser simulator settings tried for the benches (reltol 1e-3, chgtol 1e-15) the same
measurement gave weights that left the pair at two fingers instead of three, so the pair's
finger count sits near a step of Riot's rounding.

With the cross-coupled pMOS at 2 x 1 um, as the cell had before, their weight was 0.45 and
their term 1.43 mV a device, the largest one Riot left out; the old model's 2.32 mV against
3.43 mV on the schematic (signoff sim of 2026-12-23) was mostly that.

The cross-coupled pMOS are the only latch devices that count, and their weight falls as the
pair grows. When DECB falls the pair charges X and Y up from VSS, and the difference it builds
there is gm/ID times the input difference times the swing. The cross-coupled pMOS begin to
conduct, and regeneration starts, when X and Y reach about 1.5 V, so a VT error of one of them
counts at the pair's gate as 1 / (gm/ID x 1.5 V), and at LA as n times that. A transient of
the final schematic at the memory's decision point (2026-12-23) puts the pair at VSG = 1.64 V
and VDS = 0.9 V there, where Riot's pMOS table (tt, 27 C, L = 2 um) gives gm/ID = 1.9 /V. The
gain before regeneration is then 1.9 x 1.5 = 2.9, and the weight at LA 1.36 / 2.9 = 0.47,
against 0.32 measured at the final pair and 0.41 at the first. The hand figure reads 1.5 times
high but has the right order, and a wider pair, at a lower VSG and a higher gm/ID, lowers the
weight as measured. The model leaves out the latch's output inverters, the set-reset latch and
the current-factor mismatch of every device.

`make mc-long` runs the offset bench over 300 seeds (doc/decision_mc_long.md). On the present
cell (sampler for whole periods, threshold over four periods), run of 2026-12-24, the
threshold's offset read 3.75 mV mean and 3.77 mV sigma (-7.55 to +15.04 mV), 0.95 times Riot's
3.97 mV, and the memory's 0.79 and 2.52 mV (-6.78 to +8.36 mV), 1.20 times Riot's 2.10 mV;
both rows are met over the 300 seeds as over signoff's 30. The run took 120 minutes of user
time, 24 s a seed on one thread, with six seeds at a time. On the previous extracted cell the
threshold's offset read -9.05 mV mean and 4.27 mV sigma and the memory's 0.44 and 2.46 mV (run
of 2026-12-23); on the row generator's layout before it the memory read 15.5 mV mean and 3.9
mV sigma.

## Layout

The cell is drawn by its own generator, layout/decision.tcl, with the bands and the router of
layout/rows.tcl. It is 61.80 x 69.65 um, 4,314 um2 in signoff's figure, and extracts to 126
MOS devices (signoff run of 2026-12-23). The picture below is the GDS drawn by `make
pictures` (doc/decision_layout.png, and doc/decision_devices.png without Via4 and the layers
above it).

![decision layout](decision_layout.png)

![decision under its capacitors](decision_devices.png)

### Floor plan

The four holds take the whole cell. The sampler's and the replica's (30 x 22.1 um) stand in the
lower row, the peak holds' (30 x 42.1 um) in the upper one, each pair 0.6 um apart about the
axis x = 0, on one Metal5 plate that is VSS. Each top plate comes down in the 3.94 um gap
between the rows: a TopMetal1 tab leaves the plate, TopVia1 takes it onto a Metal5 island cut
out of the VSS plate, and Via4 onto the hold's metal4. The islands of a pair are mirrored
about the axis. The gap is what the kit's rules ask for: the hole keeps 0.6 um of plate round
each MIM, TopVia1 keeps 1.17 um from the MIM's contact, and a tab keeps 1.64 um from the other
row's TopMetal1. Across the axis the TopMetal1 of two plates would stand 1.0 um apart, so their
contacts are set 0.52 um further in on that side. The plate reaches VSS through Via4 only in
the gap, where the MIM is at least 0.9 um away.

The devices stand under the capacitors in eight bands of shared diffusion, from the bottom:

| band | kind, pads | devices |
| --- | --- | --- |
| 1 | nMOS, up | threshold latch: cross-coupled nMOS and resets, output inverter; its set-reset latch and TRIP's inverter |
| 2 | pMOS, down | threshold latch: pair, cross-coupled pMOS, loads, output inverter; the tail on the axis |
| 3 | pMOS, up | the threshold latch's set-reset latch and TRIP's inverter |
| 4 | nMOS, down | the followers of all four holds, with their resets and clears, under the islands |
| 5 | nMOS, up | the pass switches and gate pull-downs of S, A and B, A's and B's gate NOR, memory latch: cross-coupled nMOS, resets, output inverter |
| 6 | pMOS, down | memory latch: pair, cross-coupled pMOS, loads, output inverter; the tail on the axis |
| 7 | pMOS, up | A's and B's gate NOR, the clock inverters, SEL, LOAD and the memory's set-reset latch |
| 8 | nMOS, down | the same logic's nMOS |

Facing bands share a gap for their gate pads, and back-to-back bands one tap. Hold A, the
sampler and the latches' halves of HA and HS stand left of the axis, hold B, the replica and
the other halves right of it, each strip the mirror of its partner with the partner's devices;
each latch's cross-coupled pair stands next to the axis, so that its crossing wires are short.
The tails and the logic sit on the axis and are not mirrored. The pair halves sit on either
side of the axis, not interleaved: a process gradient across it is not in the models, and no
run here shows what it would do. The followers of the peak holds are drawn in two fingers, the
tails in two, and each pair half in Riot's three, so 126 devices stand for the netlist's 122.

### Routing

Wires run on a grid of 0.46 um on metal2 (across), metal3 (along) and metal4 (either way); a
node taken by one net keeps the next ones on its layer from every other net, which leaves
room for the line ends and the minimum areas. The holds are routed first, then the clocks
DECB and TRACKB, then the latches' inner nodes X, Y, OP and ON of both latches, each hold and
inner node in a halo of the eight nodes round it that no other net may take. A net and its
partner across the axis are routed as mirror images where their pins allow; a net whose
partner is itself (DECB, TRACKB) has its mirrored pins routed as a mirrored tree and the rest
joined to it; a cross-coupled pair (MOP and MON) has each net's pins on its own side routed as
mirrors and its crossings added one net at a time. The logic's nets, LA and VTGT and the
ports are routed as they come. The router starts again with the nets it could not place just
after the holds, clocks and inner nodes; the build of 2026-12-23 needed three passes.

A femtofarad matters: with 0.66 fF more on X than on Y the memory's decision point moved by
2.3 mV (a run of the extracted cell of an earlier routing, 2026-12-23), which is why the inner
nodes keep other nets off. On the present cell, X and Y carry 11.1 and 10.9 fF of wiring, OP
and ON 14.5 and 14.7 fF (the extraction of `make coupling`, 2026-12-23), and without mismatch
the memory decides 0.4 mV from the kept peak at tt, as the schematic does.

### Coupling into the holds

Wiring capacitance from the extracted netlist into the peak holds, before (the row generator's
cell, `signoff extract` of 2026-12-23 on commit 651fdce) and after (this cell, `make coupling`
of 2026-12-23). The holds' capacitance to each other favours neither and is left out.

| net | A before | B before | A after | B after |
| --- | --- | --- | --- | --- |
| DECB | 0.30 fF | 2.64 fF | 0.35 fF | 0.43 fF |
| SEL | 0.08 fF | 2.11 fF | 0.15 fF | 0.57 fF |
| MOP | 2.10 fF | 0.24 fF | 0.04 fF | 0.14 fF |
| MON | 0.07 fF | 0.09 fF | 0.13 fF | 0.04 fF |
| X (MMX) | 0.13 fF | 0.98 fF | 0.00 fF | 0.96 fF |
| Y (MMY) | 0.89 fF | 0.00 fF | 0.96 fF | 0.00 fF |
| GA | 1.29 fF | 0.72 fF | 0.77 fF | 0.00 fF |
| GB | 0.14 fF | 1.14 fF | 0.00 fF | 0.77 fF |
| LOAD | 0.02 fF | 0.10 fF | 0.96 fF | 0.00 fF |
| DECIDE | 0.23 fF | 0.23 fF | 0.27 fF | 0.01 fF |
| CLEAR | 0.30 fF | 0.57 fF | 0.18 fF | 0.02 fF |
| VSS | 22.45 fF | 26.50 fF | 10.01 fF | 10.11 fF |
| all nets | 52.20 fF | 56.72 fF | 26.04 fF | 25.69 fF |

DECB and MOP, which biased the old memory by about 12 mV, now reach A and B alike within
0.1 fF, and X, Y and the followers' gates are mirror pairs. Three terms are one-sided. LOAD
puts 0.96 fF on A, but it rises after the decision and falls with DECIDE, so its kick is gone
again before the next one. DECIDE puts 0.26 fF more on A, about 0.5 mV at the decision instant.
SEL puts 0.42 fF more on B, about 0.7 mV when SEL falls and B becomes the kept hold. None of
them showed in the staircases or the memory's offset above.

The old cell took 15,327 um2 for 114 devices, each in a guard ring between wiring channels
(doc/design_review.rst and the signoff run of 2026-12-23 on commit 651fdce).

### Area

Architecture section 9 gives decision 4,000 um2, which the cell misses by 314 um2. Its holds
alone are 3,852 um2 of MIM at the capacitance Riot sizes, and even one square MIM of that area
needs 4,006 um2 with the 0.6 um of Metal5 round it, so the figure cannot be met with these
holds. The devices and all their wiring lie under the MIM and add nothing. Of the rest, the gap
where the holds come down takes 244 um2 and the plate's borders and the space between the
columns about 218 um2. With holds 25 um wide the widest band needs 52.2 um of the 51.8 um the
holds span and the generator stops, so the holds are 30 um wide. tuner:spec:area in
signoff/pending keeps the figure.

DRC, LVS and extraction with "c" pass through `signoff run`; the generator's own Magic DRC
reports no error, and the kit's KLayout deck found none on the GDS (run of 2026-12-23).
