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
Vp = 1.0 V and n = 1.36). Both holds then sit at the same voltage when LA's peak equals VTGT,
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

A frame of the benches, and of the controller later, is: RESET and CLEAR high at the start,
RESET low at 0.5 us, TRACK from 0.6 us for one period (8 us), DECIDE 0.5 us after TRACK falls,
TRIP and LOAD read 0.2 us later. The tracking window opens and closes at zero crossings, so it
holds exactly one crest of LA and the followers are off when the gates are switched.

## Sizing

`riot size` sizes the cell from specs/tuner.tcl and the gm/ID tables, and prints what it
predicts. The figures below are from its run of 2026-12-23.

| quantity | rule | value |
| --- | --- | --- |
| slope factor n | the nMOS table's largest gm/ID at L = 4 um, tt, 27 C | 1.360 |
| sampler / replica width | sqrt(2 pi Vp / n UT) over half a period, Vp = VTGT - VDC = 1.0 V | 6.68 um / 1 um, L = 4 um |
| peak-hold followers | chosen for matching (0.96 mV each) | 13.4 um x 4 um |
| latch pair | half the memory path's variance budget (10 mV / 3) after the followers, Pelgrom coefficients from the kit's mismatch library | 10.5 um x 2 um |
| sampler and replica holds | the larger of kT/C for 0.1 mV, a droop of 0.5 mV over a dwell at ss, 85 C, and 1 pF | 1.00 pF (25 x 26.6 um) |
| peak holds | droop of 2 mV over 16 ms at ss, 85 C, from the reset devices' leakage in that corner's table | 1.90 pF (25 x 50.5 um) |
| latch loads | equal pMOS capacitors on OP, ON, X and Y of each latch (see Layout) | 4 um x 4 um |

Riot also predicts the threshold (1.800 V: the width ratio rounds to 0.01 um), the offsets
(sigma at LA: 4.20 mV for the threshold path, 2.32 mV for the memory path), the droops (0.03
mV over a dwell, 2.0 mV over 16 ms at ss, 85 C) and the supply current of one bench decision
(1.03 uA: the three holds charged to about 1.05 V, the latches' common sources lifted through
their pairs' gate capacitance, and some twenty logic nodes). The field floor, the smallest
drive at which the best code's held peak beats the runner-up's by three sigma of the memory
path plus the droop, is 2.16 uA at lfactor 1.15 and tt, taking the weak-field peaks of design
review U1 and scaling them with the drive. Below it the sequence still ends, but the code may be
wrong.

`make predict` compares the threshold and the supply current with ngspice on the schematic at
tt: 1.800 against 1.797 V (+0.2 %) and 1.03 against 1.09 uA (-5.0 %), run of 2026-12-23. A
threshold latch of the wrong sense gives no threshold at all, since the bench checks that TRIP
is low at VTGT - 64 mV and high at VTGT + 64 mV before it searches.

## Benches

Each bench is an ngspice deck with its search in the control block, and
benches/decision_figures.tcl turns what it writes into the figures that signoff judges.

| bench | what it does | figures |
| --- | --- | --- |
| ripple | threshold to 1 mV without ripple, then with a 100 mV peak-to-peak square at 1 MHz on VDD, its rising edge at 16 delays over 1 us and every 0.25 ns from 2 ns before to 2 ns after the hold and the decision instants (50 thresholds), and once with the hold kept a whole dwell (256 us) before the decision | thr_error_mv, thr_shift_mv, droop_shift_mv |
| offset | one mismatch sample a run: the threshold against VTGT, and the peak at which a new peak in B beats a reference of 1.3 V kept in A | offset_mv, mem_offset_mv |
| peakmem | six staircases of eight held peaks after CLEAR: rising, falling, two 10 mV apart in either order, a weak field of 53 and 63 mV above VDC, and the largest kept 16 ms before one 10 mV lower | errors |

The frame is one tank cycle, so a search step costs one transient of 5.35 us. Without ripple
the threshold takes seven steps from a window of +-64 mV; with ripple, two steps from +-2 mV
around it, going on past either end over four times the window when every step falls on one
side. The 16 ms staircase lets ngspice take steps of up to 10 us between its frames, with a
breakpoint every 80 ns inside them, because with coarser steps there the holds read up to
19 mV off.

On the extracted cell (114 MOS devices and 807 capacitors) one search step at tt takes 2.4 s
without ripple and 3.3 s with it, ngspice's start and operating point included (one thread,
measured on 2026-12-23). That is 3.6 to 4.9 s per tank cycle of bench time, because every
cycle of these benches is a frame of RESET, TRACK and DECIDE edges, and each ripple edge adds
about 46 time points. A run of ten further quiet cycles after one frame added 1.9 s, 0.19 s a
cycle or 1.7 ms per MOS device per cycle, which is what a dwell of the tuner will cost while
the cell only holds.

## Results

After extraction with "c", signoff run of 2026-12-23:

| corner | threshold (LA peak) | thr_error_mv (max 50) | thr_shift_mv (max 20) | droop_shift_mv |
| --- | --- | --- | --- | --- |
| tt | 1.7915 V | 8.5 | 0.5 | -3.5 |
| ss_hot | 1.7845 V | 15.5 | 0.5 | -4.5 |
| ff_cold | 1.7955 V | 4.5 | 0.5 | -2.5 |
| sf | 1.7905 V | 9.5 | 0.5 | -4.5 |
| fs | 1.7915 V | 8.5 | 0.5 | -3.5 |

Row peakmem failed after extraction with errors 2 at every corner: in staircase near_after
a new peak of 1.49 V in A replaced 1.5 V kept in B, and in the weak staircase a new 63 mV in B
did not replace 53 mV kept in A; the other four staircases, the 16 ms one among them, kept
their largest peak. On the schematic every staircase kept its largest at every corner (signoff
sim of 2026-12-23). Both misses are the layout's bias towards A (see Layout). The same bench
at the six crossings of architecture section 10 (signoff sim on signoff/crossing_corners.toml,
the bench that `make crossings` adds for decision; its negres benches were not run again) gave
errors 2 in the same two staircases at each; the 16 ms staircase kept its peak even at ff, 85 C, where
the holds leak most (run of 2026-12-23).

No delay of the square, coarse or near the hold and the decision instants, moved the
threshold by more than 0.5 mV, the search's resolution, at any corner: the followers are off
when their gates are switched, and the latches are symmetric enough that a common kick of VDD
does not decide them. Holding a whole dwell before deciding lowers the threshold by 2.5 to
4.5 mV.

## Mismatch

Row offset takes the threshold's error against VTGT over signoff's 30 fixed-seed samples at tt
as mean +- 3 sigma; the project's own row mem_offset takes the peak at which a new peak in B
beats 1.3 V kept in A, against 1.3 V, the same way. On the extracted cell (signoff run of
2026-12-23):

| figure | mean | sigma | mean - 3 sigma | mean + 3 sigma | limit | Riot's sigma |
| --- | --- | --- | --- | --- | --- | --- |
| offset_mv | -9.43 mV | 4.95 mV | -24.28 mV | 5.41 mV | +-30 | 4.20 mV |
| mem_offset_mv | 14.70 mV | 3.97 mV | 2.79 mV | 26.61 mV | +-10 | 2.32 mV |

Riot's sigma is the Pelgrom sum of the followers (their VT error appears whole at LA) and the
latch pair (its VT error at the holds, times n at LA). For the threshold it reads 1.18 times
low, for the memory 1.7 times low: the memory path's other latch devices and its dynamics
weigh more than Riot's model allows. Runs of the schematic with the latch sized differently
showed it (30 samples each, 2026-12-23): doubling the reset devices of the latch took the
memory's sigma from 5.9 to 4.8 mV, doubling the pair as well to 3.8 mV, while larger
cross-coupled devices or holds of twice the capacitance changed nothing.

The memory's mean is the layout's, not the circuit's: on the schematic without mismatch it
read -0.5 mV at tt, and the threshold's -3.5 mV (signoff sim of 2026-12-23). `make mc-long` runs the same bench over 300 seeds (doc/decision_mc_long.md): on the extracted
cell the threshold's offset read -9.2 mV mean and 5.2 mV sigma (-24.9 to +6.5 mV), the
memory's 15.5 and 3.9 mV (3.9 to 27.2 mV), run of 2026-12-23.

## Layout

layout/decision.tcl hands the cell to the row generator layout/cells.tcl that negres uses.
Three things in it are the decision cell's own, each found on the extracted cell:

- The four holds are quiet nets: each takes the first track of its channel with a free track
  below, and its spine stands three columns apart from every other. With ordinary tracks the
  extraction put 8.4 fF between TRACKB and the sampler's hold, worth about 28 mV at the hold
  instant, and 17.7 fF between the memory latch's common source and B, worth about 22 mV at
  each decision (estimates from the coupling and the swing, not simulated apart).
- Each latch's StrongARM core and its two output inverters are one block in mirror order, so
  that X and Y, and OP and ON, are wired alike (within 1 fF). With every device a block of its
  own, the means over 30 samples were -26.5 mV (threshold) and +44 mV (memory); with the holds
  already apart, the cell read -39.5 and +43.5 mV at tt without mismatch.
- The latches carry 4 x 4 um pMOS capacitors on OP, ON, X and Y, so that a femtofarad of
  wiring is a small share of each node. Without them the threshold's mean offset over 30
  samples was -21.7 mV, with them -9.4 mV.

All of these are runs of the extracted cell of 2026-12-23 (signoff run and signoff sim).

What is left is the peak holds' unequal coupling to the clock nets: DECB couples into B by
2.6 fF, and the memory latch's output MOP into A by 2.1 fF, of their 1.9 pF. That favours A by
about 12 mV at LA, which is the memory's mean offset above and fails row peakmem in two
staircases at every corner (signoff/pending). A hand-drawn, mirrored layout of the two peak
holds and the memory latch is the next step; so is area, since the cell takes 15,327 um2 (signoff run of 2026-12-23),
far over the 4,000 um2 that architecture section 9 gives it.

DRC, LVS and extraction with "c" pass through `signoff run`.
