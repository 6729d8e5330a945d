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
