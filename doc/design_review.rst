Design review
=============

The review of the tuner plan found the cases below before any design work. Each row gives
the failing case, how serious it is, what the design does about it, and the test or run
that covers it today. "Not built yet" means the block or bench that would show the case
does not exist in this repository yet; those items also stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - R1
     - With a 3-bit bank a 1.8 V target is reachable only within about 0.24 LSB of a code,
       so a first-trip sweep ends far off at tt, lfactor 1.15 and at ss_hot, lfactor 1.0.
     - high
     - The sweep keeps the code of the largest held peak; dC comes from the half-LSB margin
       rule.
     - Not built yet (controller, bank and tuning bench).
   * - R2
     - An I_T law fed from the LA peak against ground sets 5.8 uA at rest and the tank
       oscillates; one fed from the dwell-end sample lags a code.
     - high
     - negres detects LA-LB itself, every half cycle: each side is AC-coupled, clamped at its
       top and followed at its bottom, so the held node moves with the peak-to-peak swing and
       not with the common mode.
     - Row rin at vdiff 0.02 V at every corner after extraction (``signoff run``).
       ``riot size`` fails when the law's smallest |Rin| over 1 mV to 2.2 V is under
       100 kOhm. The row still runs negres on the test tank with no drive at every corner;
       the ring died away to 0.25 to 0.29 of its height in 28 cycles (signoff run of
       2026-12-23). The no-drive tuning bench is not built yet.
   * - R3
     - The additive law I0 + k Vd dips to 171 kOhm near 0.1 V and fails row rin at ff_cold.
     - high
     - Riot fits the detector's own soft knee (its offset Q0 and the V-to-I resistor) for the
       flattest |Rin| from 20 mV to 2.0 V and prints the worst ratio and the margins at corner
       factors 0.89 and 1.11.
     - Row rin at 0.02, 0.1, 0.5 and 2.0 V, every corner and supply, after extraction;
       tests/riot.test checks the describing function, the detector drop and both limits of
       |Rin|. ``make study`` plots |Rin| from 10 mV to 2.2 V at tt, ss_hot and ff_cold beside
       Riot's law (doc/negres.md). ``make crossings`` runs the corner crossings; it first found
       row rin missed at ss, -40 C, res wcs (332.8 kOhm at 0.1 V), and met it at every
       crossing once Riot set Q0 by simulating its netlist (2026-12-22), and again with the
       drawn divider (2026-12-23, the tightest 0.7 kOhm above 200 kOhm at ff, 85 C, res bcs).
   * - R4
     - Row rin on a pair without its own bias and detector prints the deck's law, and the
       prediction check on it is circular.
     - medium
     - negres holds the pair, the tail weights, the detector, the V-to-I and the constant-gm
       bias with rppd; the bench takes |Rin| from the in-phase fundamental.
     - ``make predict`` (in CI and as the command of the fault riot_rin_factor) compares
       Riot's |Rin| at 0.02, 0.1, 0.5 and 2.0 V and the negres supply current with ngspice
       on the written netlist at tt and fails outside 20 %; on 2026-12-23 the errors were
       +2.5 to +7.1 % on |Rin| and -1.4 % on the supply current. The still bench reads |Rin| a second way, from the decay of the
       tank's ring.
   * - R5
     - Halving the pair's W raises |Rin| by about 16 % at 20 mV and not at all above 0.5 V,
       so row rin does not catch it.
     - medium
     - None: the pair is not pushed into strong inversion to catch it. The planted fault
       stays in and is listed as a miss. One signoff run of 2026-12-23 saw it caught, but
       only because that run's operating point had failed and started from the bias's
       near-zero state (V10); with the benches' 1 TOhm shunt it escapes again.
     - ``[[fault]] pair_w_halved`` in signoff/tuner.toml; the shifts it showed are in
       signoff/pending.
   * - R6
     - At the best code the tank sits up to half a step off resonance, so boost reads 17 to
       47 % at the cap corners.
     - high
     - The boost bench trims the tank to 125 kHz with a bench capacitor.
     - Not built yet (boost bench).
   * - R7
     - With two guard rings drawn, deleting either leaves the other, so a check of "a closed
       ring separates them" lets the fault through.
     - medium
     - ``make check-layout`` checks each ring on its own.
     - Not built yet (controller layout and the layout check).

Second reading of the plan
--------------------------

A second reading of the plan against the specification found five more cases. S1 and S2
were checked with short ngspice AC runs of the test tank with negres as an ideal -245 kOhm
(benches/review, run on 2026-12-22); S3 to S5 were followed by reasoning, since the blocks
they concern are not built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - S1
     - A switch bound of 1 % of the LSB's reactance allows 448 Ohm in every bank switch. At
       lfactor 0.85 the best code is 6, and its two upper bits load the tank more than
       negres supplies. benches/review/s1_bank_loading.sp gave a boost of 37 % at 16 uA and
       a 1.50 V differential peak, so LA never reaches 1.8 V.
     - high
     - Each switch is held to 0.3 % of its own bit's reactance (134, 67 and 34 Ohm); the
       same run then gave 56 %. The boost row runs at lfactor 0.85 as well as 1.0.
     - Not built yet (bank and boost bench); tuner:spec:boost stands in signoff/pending.
   * - S2
     - The dwell counts only CLKX edges. At lfactor 0.85 and 0.5 uA code 0 leaves the tank
       at 3.8 mV (benches/review/s2_weak_field.sp: 3.81 mV, and 76.8 mV at code 6), under
       any hysteresis, so the sequence hangs at code 0 without DONE or MISS.
     - high
     - A time-out clock steps the dwell counter when CLKX has been silent for about four
       tank periods, so every sequence ends with DONE.
     - Not built yet (controller). Rows idle_done, idle_miss and idle_clkx of
       signoff/tuner.toml stand in signoff/pending; the weak-field run belongs to
       ``make tuning-long``.
   * - S3
     - 1 MHz is exactly eight times 125 kHz, so every hold and decision in the ripple bench
       meets the same phase of the ripple, while a real supply's phase is arbitrary.
     - medium
     - The ripple bench sweeps the ripple's delay in at least 16 steps over 1 us and in
       0.25 ns steps from 2 ns before to 2 ns after the hold and decision instants, and
       prints the largest shift.
     - Row ripple on the extracted decision cell at every corner: benches/ripple.sp finds
       the threshold without ripple and with the square's rising edge at 16 delays over
       1 us and in 0.25 ns steps from 2 ns before to 2 ns after the hold and the decision,
       and prints the largest shift: 0.5 mV, the search's resolution, at every corner
       (signoff run of 2026-12-23; doc/decision.md).
   * - S4
     - With no power-on reset, run, DONE, MISS, code and IT come up at random on silicon,
       while ngspice settles every latch the same way and every bench passes.
     - high
     - An asynchronous power-on reset clears every register and the stored peak and code.
       The power-up bench presets them high before the VDD ramp.
     - Not built yet (controller). Row por (por.bits_set at most 0) of signoff/tuner.toml
       stands in signoff/pending.
   * - S5
     - Counting CLKX edges minus tank cycles lets edges lost to a beat after a code step
       cancel false edges from ground bounce.
     - medium
     - Each edge is assigned to its tank cycle, the edges beyond one a cycle are summed,
       and cycles without an edge are printed apart as missed cycles.
     - Not built yet (tuning bench); tuner:spec:spurious stands in signoff/pending.

Third and fourth readings
-------------------------

Two later readings of the plan, on the budgets and on the changes that moved rows ripple,
threshold and offset onto the decision cell, brought the cases below that the decision cell
answers. The others of those readings (T1 to T3, T5, U2 to U5) belong to the controller, the
bank and the tuner-level benches, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - T4
     - Ripple delays 62.5 ns apart and points 5 ns either side of the hold and decision
       instants miss a kick at the decision: a latch regenerating with 1 ns weights a kick by
       exp(-t / 1 ns), so one worth 30 mV at the clock edge prints 0.2 mV at 5 ns.
     - medium
     - The fine points lie 0.25 ns apart from 2 ns before to 2 ns after each instant, taken
       at the middle of the 10 ns control edge; the square's edges take 0.2 ns.
     - Row ripple at every corner (benches/ripple.sp, cases hold and decide of its
       thresholds.csv); tests/decision.test holds the figures script to the largest |shift|
       in either order and fails a file short of a delay.
   * - U1
     - The peak memory's comparison picks the code, but no row covered it. In a weak field
       the held peaks of the codes lie a few mV apart, so an offset of -12 mV or a droop of
       3 mV a dwell would let every later code replace the best one.
     - high
     - Riot sizes the peak holds for a droop of 2 mV over 16 ms at ss, 85 C and the memory
       latch's pair from the memory's offset target, and prints the field floor. The peak
       holds take turns, so the comparison is between two equal holds and nothing is copied.
     - Rows peakmem and mem_offset of signoff/tuner.toml: six staircases of held peaks,
       among them two 10 mV apart in either order, a weak field 10 mV apart at 53 and
       63 mV, and the largest kept 16 ms before a peak 10 mV lower (benches/peakmem.sp).
       The schematic kept every largest peak; after extraction two staircases fail at every
       corner and mem_offset reads 2.8 to 26.6 mV, so both stand in signoff/pending (signoff
       run of 2026-12-23). ``make tuning-long``, which would check the field floor on the
       tuner, is not built yet.

Review of the first landing
---------------------------

negres was run again from a clean clone at amplitudes and seeds that its rows did not use,
and its schematic and layout were opened. These are the cases that came back.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - V1
     - sigma/mean of |Rin| was judged only at 2.0 V, where I_T alone sets Rin. At 20 mV
       and 0.1 V the rest current's spread shows, and one sample came within 0.2 kOhm of
       320 kOhm.
     - high
     - The stretch row rin_sigma now runs at every amplitude of row rin. ``riot size``
       predicts the spread by device group from the kit's Pelgrom coefficients; sizing it
       down is not done yet, because the three larger sizings tried broke row rin or grew
       the layout (doc/negres.md).
     - ``signoff run`` prints rin_sigma at 0.02, 0.1, 0.5 and 2.0 V. On 2026-12-23 it read
       8.3, 8.0, 4.4 and 2.0 %, so the row stands in signoff/pending. ``make
       mismatch-study`` splits the spread by device group; tests/mismatch.test holds Riot's
       prediction within a factor of 2 of it.
   * - V2
     - Four pending keys named no check of signoff, and the project blamed the tool.
     - medium
     - The keys are layout:tuner, check-layout:tuner, lvs-klayout:tuner and cace:tuner,
       each with its plain reason and no 'tool:' prefix.
     - ``signoff lock`` in every ``signoff run``.
   * - V3
     - The pending list did not name three planted faults that are not built, the long
       Monte Carlo or the unmet stretch row.
     - medium
     - Rows fault:riot-rin-factor, fault:tank-short, fault:metal-spacing, riot:mc-long and
       stretch:rin_sigma.
     - .ci/run prints signoff/pending.
   * - V4
     - Scratch folders of the tests had been committed at the repository's root.
     - low
     - The folders are gone. Tests write under TMPDIR only.
     - .ci/run fails when ``make test`` or ``make`` changes the work tree.
   * - V5
     - .ci/run compared the rebuilt views with ``git diff``, repeating what signoff does.
     - low
     - ``make`` writes the views under build/views, and four [[rebuilt]] entries compare
       them with the committed netlist, schematic, symbol and bench. ``make update-views``
       copies them over after a change. Riot's own emitter test stays.
     - signoff's rebuilt check; tests/riot.test (views-current).
   * - V6
     - Extraction "rc" made a negres tank cycle several times slower while moving |Rin| by
       0.2 %.
     - high
     - negres is extracted with "c".
     - ``make rc-point`` (doc/negres.md has its figures); the time of .ci/run.
   * - V7
     - negres takes 14,634 um2, so tuner_core cannot fit 150 x 150 um with the decision
       cell and the controller.
     - high
     - negres is redrawn with the pair in four common-centroid rows, all rows filled to the
       resistor row's width and the capacitors in columns above the rows: 7,959 um2.
     - ``signoff run`` of 2026-12-23 printed negres.area_um2 7958.5; tuner:spec:area stays
       pending until tuner_core is laid out.
   * - V8
     - The written schematic is 109 single devices joined by labels and cannot be read.
     - medium
     - ``riot write`` draws both cells as hierarchies: the tail weight, the detector half,
       the cross-coupled pair, the follower holds, the StrongARM latch with its output
       inverters and the set-reset latch are cells of their own (.sch and .sym), each drawn by a rule of its kind, pMOS
       above nMOS, stacks drain to source, cross-coupled pairs crossed, supplies on rails.
       The top sheets place those instances and the other devices in groups by function,
       and each resistor string is one vector instance. The symbols have their supplies on
       top and bottom and their inputs on the left.
     - tests/riot.test: netgen finds xschem's netlist of each hierarchical schematic and the
       SPICE netlist equal (flattened, parallel devices and series segments merged, no
       property error), and a changed width, a short and a missing device each fail; every
       sub-block with no two instances overlapping, every wire ending on its own net and no
       pin on another net's wire, drawn with its fewest and its most devices; each
       sub-block symbol's pins in the order of its subcircuit line; the placement tests of
       the top sheets. doc/schematics/ (``make pictures``).
   * - V9
     - The cell meets row rin at ff_cold, 3.6 V, 2.0 V only through the 39 to 48 fF that its
       wiring puts on XA and XB; the schematic reads 191.9 kOhm.
     - medium
     - Riot sizes a divider capacitor from XA and XB to VSS so that the wiring's estimated
       stray is 2 % of the node, and the coupling capacitor for an attenuation of 0.92
       (specs/tuner.tcl). Riot sets Rv by simulating its own netlist, so the division is
       taken up by Rv, which scales with it; the larger coupling capacitor costs no
       resistor area.
     - ``signoff sim signoff/tuner.toml negres --schematic`` met row rin at every corner
       (204.2 to 297.0 kOhm), and ``signoff run`` after extraction (210.2 to 303.3 kOhm),
       both on 2026-12-23; the wiring now moves the range's ends by 2.9 and 2.1 %.
   * - V10
     - negres comes up with its constant-gm bias in the near-zero state, and the first
       start-up only leaked: on the schematic the bias was still off 60 tank cycles after a
       1 us VDD ramp at ff_cold, with |Rin| at 18.8 kOhm, which would make the 100 kOhm tank
       oscillate. Some operating points (mismatch samples, the pair_w_halved cell) also
       converged into that state and gave false figures.
     - high
     - MSU1 is a 4 x 4 um pMOS capacitor from VDD to SU, which lifts SU during the ramp so
       that MSU3 starts the bias; the benches carry ``.option rshunt=1e12``, and the
       mismatch study fails on a sample whose stepping failed. The detector still needs up
       to 50 tank cycles after a fast ramp, which the controller's power-on reset and START
       must allow for.
     - Row powerup (the project's own, 1 us and 1 ms ramps at every corner) in ``signoff
       run``; the fault startup_leak escapes on the extracted cell and is listed in
       signoff/pending; ``make powerup-settle`` (doc/negres.md, Power-up); tests/scripts.test
       study-stuck.
   * - W1
     - ``make cace`` made its venv with the first python3 on PATH. With the plain system PATH
       that is Debian's python3.13 without tkinter, and CACE stopped at start-up importing
       matplotlib's TkAgg backend, so CI failed on a fresh machine.
     - high
     - The Makefile makes CACE's venv on ``CACE_PYTHON`` (/usr/bin/python3) and checks that it
       has tkinter and venv; .ci/run installs python3-tk and python3-venv when they are
       missing.
     - .ci/run with PATH=/usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin and an
       empty HOME under ``taskset -c 0,1`` (doc/ci.md).
   * - W2
     - The row generator drew every device of decision as an island between wiring channels:
       15,327 um2 against the 4,000 of architecture section 9.
     - high
     - decision is drawn in shared-diffusion bands under its four holds, mirrored about one
       axis (doc/decision.md, Layout). It takes 4,314 um2; its MIM alone needs 4,006 as one
       square, so the row stays open with its attempts.
     - decision.area_um2 in ``signoff run``; tuner:spec:area in signoff/pending.
   * - W3
     - DECB and MOP coupled 2.6 and 2.1 fF into holds B and A, so peakmem and mem_offset
       failed only after extraction.
     - high
     - Holds A and B, their switches and the memory latch are drawn as a mirror pair; every
       clock and output net passes both holds alike (doc/decision.md, Coupling into the
       holds).
     - Rows peakmem and mem_offset after extraction at every corner; ``make crossings``;
       ``make coupling``; the fault mem_sense_swapped is caught.
   * - W4
     - The decision benches spent 44 of CI's 62 thread-minutes, every search step a whole
       frame.
     - high
     - Steps alter LA's source in place instead of parsing the netlist again, windows start
       at Riot's threshold and offset with a width from Riot's sigma, and each ripple delay
       starts at its neighbour's threshold. Every row, corner, ripple delay, staircase and the
       full-dwell point stay. The frame grew to a whole period (X2), and looser simulator
       settings stopped ngspice in some runs, so the benches still take 45 to 51
       thread-minutes against the 15 of section 9 (CI runs of 2026-12-23 and 2026-12-24,
       doc/ci.md). Not met: even on ngspice's defaults the ripple scan alone, 5 corners x 50
       delays x 2 steps of at least 1.06 s, takes 8.8 thread-minutes, and those defaults stop
       ngspice in some runs. The locked list of open items has no row for CI's budget, so it
       is recorded in doc/ci.md, not in signoff/pending.
     - Thread-minutes by bench and the attempts in doc/ci.md, from one ``signoff run`` under
       ``taskset -c 0,1``.
   * - W5
     - With another fixed seed sigma/mean of \|Rin\| reads 7.2 % at tt and 0.1 V.
     - medium
     - None now: the stretch row stays unmet with its three recorded attempts.
     - stretch:rin_sigma in signoff/pending.
   * - W6
     - The controller issue was days of work in one step.
     - medium
     - Split into three-hour steps in the order the tuner needs them.
     - Not built yet (controller).
   * - W7
     - No row watches the detector's release: faults of the bleed devices (W of MBLA1 halved;
       L of MBLA2 or MBLB1 halved) stay inside row rin.
     - medium
     - The tuning bench will show it at the tuner level; until then the survivors of both
       random draws stand in draw:negres.
     - draw:negres in signoff/pending; tuning.code_err_lsb is not built yet.
   * - X1
     - The allotments of section 9 were never multiplied out; tuning, boost and the sequence
       would each run over their share.
     - high
     - Section 9 restated by bench (200 thread-minutes in all); the tuner's own CACE rows run
       in ``make datasheet`` outside CI.
     - doc/ci.md gives each bench's thread-minutes against its share; the tuner's benches are
       not built yet.
   * - X2
     - A frame clocked by the time-out holds about four crests where a CLKX frame held one,
       so the follower's hold rises by n UT ln N and a time-out-framed code can tie a better
       CLKX-framed one.
     - high
     - TRACK spans whole tank periods, from a rising zero crossing of LA to one, as the
       controller frames it, and Riot sizes the sampler for a window of whole periods, so
       that sampler and replica charge for the same time a crest. Over four periods the
       threshold still moves by about 4 mV against one period at tt (the replica's hold
       rises faster than n UT ln N), so rows threshold and offset are measured with TRACK
       over four periods.
     - The ripple bench's four-period threshold (thr_error_mv, frame_shift_mv) and the offset
       bench's threshold search, at every corner and sample in ``signoff run``.
   * - X3
     - With the two-count dwell, RESET fell where the previous frame's DECIDE fell and
       cleared the hold that had just tracked.
     - high
     - RESET starts only after the previous DECIDE has fallen.
     - Not built yet (controller's sequence bench).
   * - X4
     - A ripple dwell counter passes through other states as it wraps, so a decoded RESET
       glitches on the hold that has just tracked.
     - high
     - RESET, TRACK and DECIDE come from flip-flops clocked by the dwell's clock.
     - Not built yet (controller's sequence bench).
   * - X5
     - The power-on reset releases on a voltage level alone, while negres needs up to 50
       tank cycles after a 1 us ramp before \|Rin\| settles.
     - medium
     - After the release the controller keeps every I_T switch off and ignores START for at
       least 64 counts.
     - Not built yet (row por on the controller); ``make powerup-settle`` measures the 50
       cycles.
   * - X6
     - The hierarchical-schematic issue would have drawn the controller's logic before the
       controller step chose it.
     - low
     - The schematic issue draws the sub-blocks of negres and decision only.
     - Not built yet.
   * - Y1
     - CACE's extracted netlist left every MOS device at the kit's default pre_layout=1, so the
       models added their own overlap and fringe capacitance to Magic's: decision's offset
       read 8.83 mV mean on it (CACE run RUN_2026-12-24_05-01-33) against 4.43 mV in
       signoff's run of 2026-12-24 on the same layout and seeds.
     - medium
     - ``make cace`` has CACE make its netlists first and marks their MOS devices
       pre_layout=0 (layout/cace_netlists.py); CACE's Monte Carlo then reads every offset
       sample as signoff does (doc/decision.md, Mismatch).
     - ``make datasheet`` compares CACE's mean and sigma of offset and mem_offset with
       ``signoff run``'s on the same layout (2 % or one search step); tests/cace.test
       same-statistic covers a factor of 2 and a swapped sign in either figure.
