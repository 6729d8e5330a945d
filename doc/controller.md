# Controller, step 1: the sequence logic

The controller steps the bank's code and negres's weight through one tuning sequence. A rising
START (or POR) clears every register and raises CLEAR. The code then counts 0 to 7, one dwell
a code, and at the end of each dwell the frame RESET, TRACK, DECIDE asks the decision cell
whether this code's peak beats the kept one. The decision cell answers with LOAD, which copies
the code into three latches. After code 7 the bank returns to the stored code and the weight
steps up, one dwell a step, until the decision cell raises TRIP. DONE then stops the dwell's
clock. If the highest weight does not trip, DONE rises with MISS. Code, weight, DONE and MISS
hold until START rises again.

In this step CLKX and POR are pins. Step 2 draws the clock extractor, the time-out clock and
the power-on reset inside the same cell.

`make controller` sizes the cell from the tables and writes its netlist and the sequence
decks under build/controller. `make sequence` runs the decks at tt on that netlist. Neither
is in CI yet, and the cell has no schematic, symbol or layout yet (see Status).

## Pins

| Pin | Dir | Function |
|---|---|---|
| CLKX | in | tank clock, one rising edge a cycle (a pin until step 2) |
| START | in | sampled at CLKX's rising edges; a sequence starts when START, low at one edge, is high at the next, so a pulse must last at least one tank period |
| POR | in | power-on reset, high while VDD rises (a pin until step 2) |
| TRIP | in | decision cell: the held peak is at or above VTGT |
| LOAD | in | decision cell: this code's peak beat the kept one, high until DECIDE falls |
| FC, FCODE0..2 | in | test: force the code to FCODE |
| FON | in | test: every I_T switch on |
| NROFF | in | test: negative resistance off (every I_T switch off, over FON) |
| SHORT | in | test: dwell of 8 counts, the shortest that holds a frame |
| CODE0..2 | out | bank code |
| IT0..2 | out | negres's tail switches |
| RESET, TRACK, DECIDE | out | the decision cell's frame |
| CLEAR | out | clears the decision cell's peak memory |
| DONE, MISS | out | sequence ended, and ended without TRIP |
| VDD, VSS | supply | |

## Logic

Every register is a static master-slave flip-flop of transmission gates with weak keepers
(W/L 0.3/10 um) and an asynchronous clear, in sg13_hv devices of W/L 1/1 um. The clears go
through the NAND or NOR of each stage, so a clear never fights a transmission gate's driver.

| Block | Registers | Clock |
|---|---|---|
| START edge | S1, SX, preset by POR to "START low" | CLKX, always |
| dwell count | DW0..DW4, ripple | CLKX while enabled |
| code and weight count | C0..C3, ripple; C3 ends the sweep, C1 C0 then count weights | carry of DW4, or of DW2 with SHORT |
| frame | RESET and DECIDE on the falling edge, TRACK on the rising edge | CLKX while enabled |
| DONE | DN | falling DECIDE |
| stored code | three latches, open while LOAD is high during the sweep | |

The frame sits in the last eight counts of a dwell. With L the count within those eight, RESET
runs from the middle of L0 to the middle of L1, TRACK from L2 to L5 (four tank periods), and
DECIDE from the middle of L6 to the middle of L7. RESET, TRACK and DECIDE come straight from
flip-flops, each fed by a decode of the count that has settled for half a period. The decision
cell also raises LOAD at weight steps, when the higher weight's peak beats the kept one, so
the latches only open on LOAD while C3 is low.

After POR the dwell's clock runs until C3, eight dwells (256 counts, or 64 with SHORT high),
with every I_T switch off. START is not taken before that. A START pulse inside the hold is
lost, while START held high through it starts a sequence when the hold ends. The bank shows
the stored code (zero) through the hold, so it stays still.

## Sizing

`make controller` prints the figures below (run of 2026-12-24).

| Figure | Value |
|---|---|
| MOS devices | 479 |
| unit device | W/L 1/1 um, 13.7 ns edge into 200 fF at ss, 85 C, 3.0 V |
| keeper | W/L 0.3/10 um, at least 0.59 uA, 126,510 times a stored node's leakage at ff, 85 C |
| write ratio | 4.1 times the keeper at worst (fs, -40 C, pMOS writing) |
| dwell D | 32 counts, from tau 14.2 cycles at the sweep's weight, leaving 16 % of a step |
| worst sequence | 11 dwells, 354 tank cycles on CLKX, 1,416 on the time-out clock, 90 at the short dwell |

## Simulation cost

We measured the netlist of 467 devices (before the two gates that keep the latches shut at
weight steps and the bank still at power-up) while it clocks, at tt, on one thread, with
reltol 3e-4, chgtol 1e-16 and a largest step of 400 ns, CLKX a 125 kHz pulse of 50 ns edges,
SHORT high (run of 2026-12-24). Over 44 us it took 2,220 time points and 30.5 s of
analysis, and over 84 us 4,423 points and 58.1 s. That is about 400 time points and 5.5 s a
tank cycle, or 11.8 ms a device and cycle, 4.7 times the 2.5 ms of architecture section 9. Of the
time points, about 60 % fall within 100 ns after a rising CLKX edge and 30 % after a falling
one, where the clock ripples through the buffers and the flip-flops that it clocks every
cycle. With reltol 1e-3, with trtol 20, or with Gear integration and trtol 20, ngspice stopped
with "timestep too small" within the first 5 us. Gear alone ran, with 3,332 points for 44 us.
With CLKX as a sine, ngspice stopped at 11.5 us on node CKB0. We have not measured the cost
while the controller holds.

At 5.5 s a cycle for the controller and 2.5 ms a device and cycle for the other 253 devices,
one tuning run of 354 cycles takes about 37 minutes, against the 7.5 of architecture section 9. The four
sequence decks hold 1,230 tank cycles (348, 354, 380 and 148), about 113 thread-minutes at one
corner, against 15 for all the controller's rows at every corner.

## Status

| Deliverable | State |
|---|---|
| sizing, netlist, sequence decks, figures script and its tests | built, outside CI |
| device budget, 200 for this step | missed: 479 |
| projected tuning run, 7.5 minutes | missed: about 37 |
| schematic and symbol with gate and flip-flop sub-blocks | not built |
| sequence decks run to their end | not yet: the first runs stopped where behavioural sources read the controller's outputs, so LOAD and TRIP are now sources placed by the plan of each deck |
| layout, DRC, LVS and extraction through signoff | not built |
| supply current in make predict | not built |

The device count has a floor well above 200. The sequence needs 15 flip-flops (five for the
dwell, four for code and weight, three for the frame, DONE, and two for START's edge) and
three latches. A static hv flip-flop with clear and keepers takes 16 devices here, 18 as a
toggle, and a latch 8, so the registers alone take 282 devices.
