# negres

negres is the tuner's negative resistance: a cross-coupled pair of sg13_hv_pmos devices
across LA-LB whose tail current follows the differential peak of the tank, so that |Rin|
stays between about 230 and 300 kOhm from 20 mV to 2 V. The cell holds everything that sets Rin, so row rin
measured on it is the tuner's own Rin.

## How it works

The pair (M1, M2) pushes its tail current I_T into whichever of LA and LB is higher. Its
port current has an in-phase fundamental of a1 I_T / 2, where a1 grows from
Vd / (2 n UT) at small swing to 4/pi once the pair switches fully (appendix B of
"Contributions on the automatic tuning of LC networks using on-chip circuits"). A fixed tail
would give |Rin| = 2/gm at small signal and pi Vd / (2 I_T) at large signal, a factor of
about 30 apart over the swing, so I_T must grow with Vd.

The envelope detector works on each side of the tank in the same way. A 25 x 25 um cap_cmim
couples LA into node XA, a pMOS clamp (MCA) pulls XA down whenever it rises above a
reference, and a long pMOS (MBLA) bleeds it back up, so XA carries LA's swing with its top
pinned. A pMOS follower (MFA) then holds the bottom of XA on node P. Since the clamp fixes
the top and the follower reads the bottom, P falls by the peak-to-peak swing of LA, which is
Vd, and the tank's common mode does not enter. Both sides feed the same P, so it is
refreshed every half cycle. A 20 x 20 um capacitor holds P against a pull-up of about 9 nA.

The V-to-I (MV, 16 fingers) has its gate on P and its source on Q, with the rppd resistor
Rv from Q to VDD, so its current is (VDD - Q) / Rv. A three-device replica stack (MR1 to
MR3) sets the clamp's reference so that at rest Q sits Q0 below VDD. The V-to-I current is
mirrored four times into three equal tail weights, each switched by its IT input.

The constant-gm bias (MB1 to MB4, rppd Rb) sets every small current in the cell. Its pMOS
pair has its degenerated device in its own well, so there is no body effect, and
Ib = n UT ln 8 / Rb. Q0 is a sum of VGS differences at fixed current ratios, so it goes with
n UT, and I0 = 4 Q0 / Rv goes with n UT / R. The pair's gm then depends on the rppd sheet
resistance only.

| pin | direction | function |
| --- | --- | --- |
| LA, LB | inout | tank terminals |
| IT0, IT1, IT2 | in | tail weights, high turns a third of I_T on |
| VDD, VSS | supply | 3.0 to 3.6 V |

## Schematic

`riot write` draws xschem/negres.sch with one instance a device group, parallel devices as
m, placed by function in five groups. Each group is a row of instances between two wiring
channels. A net with two or more pins in a group runs on its own labelled track, a resistor
string is drawn segment by segment with a wire between neighbours, and a net that reaches
another group is joined by its label. `make pictures` drew the view below from the committed
schematic.

![negres schematic](negres_schematic.svg)

| group | instances | what it does |
| --- | --- | --- |
| bias | MB1 to MB4, RB (15 segments), MSU1 to MSU3 | constant-gm reference, Ib on NB and PB, with its start-up |
| replica stack and envelope detector | MR1 to MR3, MRS, MCA, MCB, MFA, MFB, MBLA, MBLB, MPU, C1A, C1B, CH | clamp reference NR, the two clamps and followers, the held node P |
| V-to-I and mirror | MPD, MN2, MN1, MV, RV (23 segments) | Ik = (VDD - Q) / Rv, mirrored to PK |
| tail weights | MW, MS, MIN and MIP for each of IT0 to IT2 | three switched copies of gain times Ik into T |
| pair | M1, M2 | the cross-coupled pair on LA and LB |

The symbol has VDD on top, VSS below, LA and LB facing each other on the left and right, and
IT0 to IT2 on the left under LA. signoff's LVS reads spice/negres.spice, which lists every
finger and segment as its own device, as the layout draws them. tests/riot.test netlists the
schematic with xschem and compares its devices with that netlist after merging parallel
devices and series segments.

## The law Riot fits

Riot models the detector's drop as 2 n UT ln I0(a / n UT), with a the swing on XA after the
capacitive division, and solves the V-to-I for Ik Rv = Q0 + drop - n UT ln(Ik / Ik0). This
gives a soft knee of its own, so Riot fits Q0 for the flattest |Rin| and then Rv for the
centre (245 kOhm, which leaves room under 300 kOhm for the boost row at ss_hot).
`riot size specs/tuner.tcl` printed at tt on 2026-12-22:

| vdiff (V) | 0.02 | 0.1 | 0.5 | 2.0 |
| --- | --- | --- | --- | --- |
| predicted \|Rin\| (kOhm) | 227.0 | 240.9 | 259.9 | 230.3 |
| extracted layout, tt, 3.3 V (kOhm) | 251.4 | 264.5 | 269.4 | 231.3 |

The worst predicted ratio over 20 mV to 2 V is 1.161. Q0 is 102 mV, Rv 476 kOhm (23
segments of 40 um) and I_T at 2 V is 13.9 uA. The stray capacitance on XA and XB in the
specification (50 fF) is taken from the extracted layout, whose wiring put 39 to 48 fF on
them. Riot's Q0 is high against the circuit: an ngspice operating point of spice/negres.spice at tt, 3.3 V, with LA and LB at 0.8 V (2026-12-22) gave 86 mV and a rest
tail current of 0.76 uA against Riot's 0.86 uA, which is why the bench reads about 10 % higher
than the prediction at 20 mV.

Riot reads its tables through monotone cubics in VGS, with ID/W on a log scale. The tables
step VGS by 20 mV, and a straight line across a step read ID/W up to 1.3 % high in weak
inversion (1.1 % at gm/ID 15, L 1 um, VDS 0.9 V). Against a 1 mV sweep of the same device
(tests/cases/fine, made by tests/cases/make_fine.tcl) the cubic reads 0.006 % high at that
point, and tests/riot.test holds it within 0.1 %. The change moved no size of negres, so its
views and layout stayed the same.

## The amplitude study

We chose the detector's own soft knee over the two laws that the thesis work suggests. A
fixed tail gives 2/gm at small signal and pi Vd / (2 I_T) at large signal, so |Rin| would move
by a factor of about 30 over the swing. The additive law I0 + k Vd, closest to the tail that
follows the peak in figure 3.8 of "Contributions on the automatic tuning of LC networks using
on-chip circuits", overshoots in the transition and dips to about 171 kOhm near 0.1 V
(design review R3). In our law the detector's drop is close to zero until the swing on XA
passes a few n UT, and then grows as Vd, so I_T stays at I0 while the pair is still linear and
follows Vd once it switches. Then 2/gm at rest and pi Vd / (2 I_T) at large swing both come
out near Rv times a constant, and the log term of the V-to-I rounds the knee.

`make study` ran negres on its schematic (spice/negres.spice, no wiring capacitance) from
10 mV to 2.2 V at tt, ss_hot and ff_cold, each at its own supply, beside Riot's law at each
corner's rppd factor and temperature (`riot curve`). It writes doc/negres_rin.png and the
data in doc/negres_rin.csv. The run of 2026-12-22:

![|Rin| against vdiff, ngspice and Riot](negres_rin.png)

| corner | ngspice \|Rin\| (kOhm) | ngspice worst ratio | Riot \|Rin\| (kOhm) | Riot over ngspice |
| --- | --- | --- | --- | --- |
| tt, 3.3 V | 218.3 to 269.5 | 1.235 | 226.4 to 263.4 | 0.900 to 1.048 |
| ss_hot, 3.0 V | 247.5 to 291.0 | 1.176 | 251.8 to 293.2 | 0.923 to 1.044 |
| ff_cold, 3.6 V | 190.5 to 256.1 | 1.345 | 199.9 to 234.8 | 0.852 to 1.050 |

Riot's law is flatter than the circuit (worst ratio 1.16 over the same span at tt). It reads
low at small swing, where its Q0 is 16 mV high, and at ff_cold it reads 15 % low at 10 mV,
because there only Rv is scaled while the circuit's Q0 does not follow n UT exactly. On the
schematic ff_cold falls under 200 kOhm above 1 V. The extracted cell meets row rin there only
through the 39 to 48 fF of its wiring on XA and XB (design review V9), which is why the row is
judged on the extracted layout.

The smallest |Rin| anywhere in the study is 190.5 kOhm, well above the tank's own 100 kOhm,
so the tank cannot oscillate without drive. The still bench checks this directly: negres on
the test tank with no drive, rung by a 10 uA, 1 us kick to about 19 mV. `signoff sim
signoff/tuner.toml still` on the extracted cell (2026-12-22) saw the ring die away at every
corner, the 30th cycle's peak being 0.237 (ss_hot) to 0.268 (ff_cold) of the 2nd. Without
negres the same bench gives 0.102. The decay also measures |Rin|: at tt the ring implies
250.6 kOhm against the negres bench's 251.4 kOhm at 20 mV, a second simulation of the same
figure by another method. The bench is the project's row still (ring ratio at most 1).

### Prediction check

`make predict` runs the negres bench at tt, 3.3 V on the netlist that Riot wrote and compares
it with Riot's figures. The check fails outside 20 %. Its run of 2026-12-22:

| row | Riot | ngspice | error |
| --- | --- | --- | --- |
| \|Rin\| at vdiff 0.02 V (kOhm) | 227.00 | 251.90 | -9.9 % |
| \|Rin\| at vdiff 0.1 V (kOhm) | 240.91 | 261.90 | -8.0 % |
| \|Rin\| at vdiff 0.5 V (kOhm) | 259.89 | 257.29 | +1.0 % |
| \|Rin\| at vdiff 2.0 V (kOhm) | 230.28 | 220.04 | +4.7 % |
| supply at a 1.8 V LA peak (uA) | 21.71 | 22.43 | -3.2 % |

The supply row is the negres branch alone: tail, V-to-I with its mirror diode, and the bias
and detector currents. The planted fault riot_rin_factor drops the factor 2 from the pair's
port conductance in Riot. Riot then sizes a cell of about twice the |Rin| it predicts, and
`make predict` fails with errors of -47 to -58 % on every |Rin| row.

### Corner crossings

`make crossings` runs negres's benches on the extracted cell at the corners of
signoff/crossing_corners.toml, which cross the ranges that the specification's five corners
do not reach. The run of 2026-12-22:

| corner | process, temperature, res, cap | \|Rin\| (kOhm) | still ring ratio |
| --- | --- | --- | --- |
| ss_cold | ss, -40 C, wcs, wcs | 244.3 to 332.8, missed | 0.210 |
| ff_hot | ff, 85 C, bcs, bcs | 213.2 to 247.8 | 0.293 |
| ss_cold_rbcs | ss, -40 C, bcs, bcs | 205.9 to 283.7 | 0.243 |
| ff_hot_rwcs | ff, 85 C, wcs, wcs | 254.9 to 290.1 | 0.250 |
| tt_rbcs_cwcs | tt, 27 C, bcs, wcs | 208.1 to 245.9 | 0.278 |
| tt_rwcs_cbcs | tt, 27 C, wcs, bcs | 253.0 to 297.0 | 0.236 |

ss at -40 C with res wcs misses row rin at small swing: 332.8 kOhm at 3.0 V and 0.1 V, 326.0
at 3.3 V and 321.4 at 3.6 V. An operating point of the schematic at ss, res wcs and 3.0 V with
LA and LB at 0.8 V (2026-12-22) gave Q0 of 56.3, 84.9 and 110.9 mV at -40, 27 and 85 C, that
is 0.66 and 1.31 times its value at 27 C where absolute temperature gives 0.78 and 1.19. Q0
falls faster than n UT in the cold, so I0 drops against the pair's slope. The case stands in
signoff/pending until the law is reshaped.

## Results

`signoff run signoff/tuner.toml` on 2026-12-22 extracted the layout with parasitics "c"
and ran the negres bench at the five corners and three supplies:

| corner | smallest \|Rin\| (kOhm) | largest \|Rin\| (kOhm) |
| --- | --- | --- |
| tt | 230.3 (3.6 V, 2.0 V) | 271.2 (3.0 V, 0.5 V) |
| ss_hot | 258.7 (3.6 V, 2.0 V) | 298.4 (3.0 V, 0.5 V) |
| ff_cold | 202.7 (3.6 V, 2.0 V) | 264.0 (3.0 V, 0.1 V) |
| sf | 230.0 (3.6 V, 2.0 V) | 270.4 (3.0 V, 0.5 V) |
| fs | 230.6 (3.6 V, 2.0 V) | 271.8 (3.0 V, 0.5 V) |

Row rin (200 to 320 kOhm) is met at all 60 points, with 2.7 kOhm to spare at ff_cold and
2.0 V. The layout is 14,634 um2. Riot's describing function and the bench agree within
20 % at 20 mV and 2 V (tests/hand.test).

The same run took 30 mismatch samples at tt for each amplitude of row rin. The spread is
largest where the rest current sets Rin, and the stretch row (at most 5 %) is missed below
0.5 V:

| vdiff (V) | 0.02 | 0.1 | 0.5 | 2.0 |
| --- | --- | --- | --- | --- |
| sigma/mean of \|Rin\| | 7.9 % | 7.7 % | 4.2 % | 1.9 % |

Halving the pair's width (the planted fault pair_w_halved) raised |Rin| by 12.8 to 13.9 % at
20 mV, 6.5 to 10.4 % at 0.1 V and at most 1.2 % from 0.5 V up, to at most 310.3 kOhm. Row
rin does not catch it, as the design review expected (R5), and the fault stands in
signoff/pending.

### Mismatch

`make mismatch-study` runs the negres bench at tt and 3.3 V on the schematic with mismatch in
one device group at a time, every other instance given mm_ok=0, over the same 30 seeds (1 to
30) as signoff's stretch row. Its run of 2026-12-22 (doc/negres_mismatch.csv):

| group | devices | 0.02 V | 0.1 V | 0.5 V | 2.0 V |
| --- | --- | --- | --- | --- | --- |
| all | every device | 5.18 % | 4.90 % | 2.54 % | 1.16 % |
| replica | MR1 to MR3, MRS | 4.41 % | 4.15 % | 1.60 % | 0.38 % |
| mirrors | MN1, MN2, MPD, MW0 to MW2 | 4.20 % | 4.23 % | 2.91 % | 1.56 % |
| bias | MB1 to MB4, MSU1 to MSU3 | 2.41 % | 2.18 % | 1.00 % | 0.30 % |
| followers | MFA, MFB | 1.48 % | 1.39 % | 0.54 % | 0.13 % |
| clamps | MCA, MCB | 1.11 % | 1.04 % | 0.40 % | 0.09 % |
| V-to-I | MV | 0.56 % | 0.53 % | 0.20 % | 0.05 % |
| bleed and pull-up | MBLA, MBLB, MPU | 0.43 % | 0.45 % | 0.22 % | 0.06 % |
| pair | M1, M2 | 0.09 % | 0.05 % | 0.00 % | 0.00 % |
| resistors, capacitors, switches | | under 0.1 % | | | |

The spread comes from the rest current. The replica stack and the clamp and follower set Q0,
so a VT error there moves I0 by dQ0 / (Q0 + n UT), about 1 % for every 1.3 mV. The tail mirrors
copy the V-to-I current in weak inversion at rest, where gm/ID is high, and still carry 1.6 %
at 2.0 V. The pair itself hardly counts. Thirty samples are few: the same bench over seeds 101
to 130 gave 8.07, 7.60, 3.71 and 1.78 % with all devices, and the extracted cell gave 7.86,
7.69, 4.18 and 1.93 % over seeds 1 to 30 (signoff's run) and 7.11, 7.04, 3.92 and 1.83 % over
seeds 101 to 130.

`riot size` now predicts the spread from the kit's Pelgrom coefficients, read from the mismatch
parameters of the hv devices (4.5 mV um for pMOS and 7 mV um for nMOS VT). Each group's VT error
passes through the law: the Q0 loop through 1 / (Ik Rv + n UT), the mirrors through the output
device's gm/ID from the tables, and the stack current (MRS against MB1, and Ib) through the
three VSG of the stack. It printed on 2026-12-22:

| vdiff (V) | 0.02 | 0.1 | 0.5 | 2.0 |
| --- | --- | --- | --- | --- |
| Riot's sigma/mean | 8.9 % | 8.2 % | 4.2 % | 1.9 % |
| extracted, seeds 1 to 30 | 7.86 % | 7.69 % | 4.18 % | 1.93 % |
| Riot over the extracted run | 1.13 | 1.07 | 1.00 | 0.98 |

Riot's groups are the study's with MRS counted under the stack current (its "bias") instead of
the replica. tests/mismatch.test holds the prediction within a factor of 2 of the study.

The stretch row (5 %) is not met below 0.5 V. Three sizings were tried on 2026-12-22 and none
is kept:

| sizing | Riot's sigma/mean at 0.02 V | result |
| --- | --- | --- |
| replica 2 x 4 um, tail unit 1 x 10 um, bias unit 4 x 4 um, MRS four in series | 4.4 % | signoff run: rin_sigma 3.2 % at worst, but row rin fell to 188.0 kOhm at ff_cold, 3.6 V, 0.02 V, and the layout grew from 14,634 to 25,939 um2 |
| replica 4 x 2 um, tail unit 1 x 10 um, bias unit 8 x 2 um, MRS four in series | 4.5 % | schematic at tt read 204.6 kOhm at 0.02 V and 169.4 kOhm at ff_cold |
| bias unit 4 x 4 um alone | 8.1 % | spread too large |

A replica unit longer than the detector's own devices no longer cancels their VT over the
corners, and a larger stack current moves the rest current far from Riot's law, whose Q0 already
reads 16 mV high against the circuit. The spread can only be sized down once Riot's Q0 follows
the circuit and the layout is compact enough to take larger devices.

### Extraction with "c" and with "rc"

negres is extracted with parasitics "c". At 125 kHz a wire's resistance is a few ohms in
series with nodes of tens of kOhm, while "rc" splits every net into pieces that ngspice must
solve. `make rc-point` ran one point both ways on 2026-12-22 (tt, 3.0 V, vdiff 1.5 V, one
ngspice thread, the time of a tank cycle taken as a 12-cycle run less a 4-cycle run):

| parasitics | \|Rin\| (kOhm) | elements beside the 113 MOS devices | time of one tank cycle |
| --- | --- | --- | --- |
| c | 238.81 | 628 C, 38 rppd | 0.26 s |
| rc | 239.26 | 1,548 C, 1,395 R | 1.19 s |

The two differ by 0.2 % in |Rin|, and "rc" costs 4.6 times as much a cycle.

## Layout

layout/negres.tcl places one Magic-generated device cell per device group in rows, each
with its own guard ring, so every body is a routed terminal. Each row has a channel below it
with a metal2 track per net, metal3 stubs drop from the terminals to the tracks, and metal3
spines on the left join the channels. The pair is common-centroid: ABBA over BAAB in single
1 um fingers with a shorted dummy at each end of each row. The capacitors and the rppd
segments take rows of their own, which is why the cell is large.
