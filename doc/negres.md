# negres

negres is the tuner's negative resistance: a cross-coupled pair of sg13_hv_pmos devices
across LA-LB whose tail current follows the differential peak of the tank, so that |Rin|
stays between about 217 and 304 kOhm from 20 mV to 2 V over every corner and supply. The cell
holds everything that sets Rin, so row rin measured on it is the tuner's own Rin.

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
| V-to-I and mirror | MPD, MN2, MN1, MV, RV (25 segments) | Ik = (VDD - Q) / Rv, mirrored to PK |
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

The tables read every device at VSB 0, while MR3 and the clamps sit on wells at VDD. Sized
from the tables alone, the stack set Q0 at 86 mV against the law's 102 mV, and the cell's
|Rin| read 10 % above the law at 20 mV and 4 % below it at 2 V. Riot therefore finishes with
two short ngspice runs of the netlist it wrote, at tt. An operating point with LA and LB at
0.8 V gives Q0, and Riot corrects the stack current (MRS's width) until Q0 is the law's
within 2 mV. The negres bench at the four amplitudes then gives the cell's own |Rin|, and
Riot moves Rv by whole segments until its centre is on the target. `riot size
specs/tuner.tcl` printed at tt on 2026-12-22:

| vdiff (V) | 0.02 | 0.1 | 0.5 | 2.0 |
| --- | --- | --- | --- | --- |
| Riot's law (kOhm) | 246.7 | 261.9 | 282.5 | 250.3 |
| the netlist at tt, 3.3 V (kOhm) | 234.9 | 247.1 | 264.0 | 235.2 |
| extracted layout, tt, 3.3 V (kOhm) | 234.5 | 249.2 | 275.8 | 247.1 |

Q0 is 102 mV (102.2 mV in the netlist), Rv 517 kOhm (25 segments of 40 um), MRS 0.79 um wide,
and I_T at 2 V is 12.8 uA. The law is flat within 1.161 over 20 mV to 2 V, and the netlist
within 1.124. The law now reads 5 to 7 % above the cell at every amplitude, so Riot's own
margins at the corner factors 0.89 and 1.11 are printed on the netlist's |Rin| as well:
+9.1 kOhm to 200 and +7.0 kOhm to 300. The stray capacitance on XA and XB in the
specification (50 fF) is taken from the extracted layout, whose wiring put 39 to 48 fF on
them.

Riot reads its tables through monotone cubics in VGS, with ID/W on a log scale. The tables
step VGS by 20 mV, and a straight line across a step read ID/W up to 1.3 % high in weak
inversion (1.1 % at gm/ID 15, L 1 um, VDS 0.9 V). Against a 1 mV sweep of the same device
(tests/cases/fine, made by tests/cases/make_fine.tcl) the cubic reads 0.006 % high at that
point, and tests/riot.test holds it within 0.1 %.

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
| tt, 3.3 V | 233.6 to 267.1 | 1.143 | 246.1 to 286.3 | 1.050 to 1.072 |
| ss_hot, 3.0 V | 257.4 to 292.4 | 1.136 | 273.7 to 318.7 | 1.062 to 1.095 |
| ff_cold, 3.6 V | 204.2 to 246.9 | 1.209 | 217.3 to 255.2 | 1.013 to 1.064 |

Riot's law reads 5 to 10 % above the circuit and has about the same shape (worst ratio 1.16
against 1.14 at tt). Most of the offset is the tail mirrors' Early effect: an operating point of
spice/negres.spice at tt with LA and LB at 0.8 V (2026-12-22) gave I_T = 4.35 Ik against the
unit ratio of 4, since MN2 sits 1.9 V and the weights 1.1 V above their diodes. Riot sets the
cell's level by simulating it at tt, so this offset does not move the design, and the
prediction check below holds it within 20 %. A trial that gave the law this mirror gain moved
the fitted Q0 to 98 mV and left the cell less flat (227.0 to 257.4 kOhm at tt), so it was not
kept. At ff_cold Riot scales
only Rv, while the circuit's Q0 does not follow n UT exactly, so there its curve is flatter
than the circuit's. On the schematic ff_cold stays at 204.2 kOhm or more up to 2.2 V, and
`signoff sim signoff/tuner.toml negres --schematic` (2026-12-22) met row rin at every corner
and supply (205.5 to 292.6 kOhm). The extracted cell reads higher at large swing, because the
39 to 48 fF of wiring on XA and XB lowers the detector's swing (design review V9).

The smallest |Rin| anywhere in the study is 204.2 kOhm, well above the tank's own 100 kOhm,
so the tank cannot oscillate without drive. The still bench checks this directly: negres on
the test tank with no drive, rung by a 10 uA, 1 us kick to about 19 mV. `signoff run` on the
extracted cell (2026-12-22) saw the ring die away at every corner, the 30th cycle's peak being
0.249 (ss_hot) to 0.295 (ff_cold) of the 2nd. Without negres the same bench gives 0.102. The
decay also measures |Rin|: at tt the ring implies 233.7 kOhm against the negres bench's 234.5
kOhm at 20 mV, a second simulation of the same figure by another method. The bench is the
project's row still (ring ratio at most 1).

### Prediction check

`make predict` runs the negres bench at tt, 3.3 V on the netlist that Riot wrote and compares
it with Riot's figures. The check fails outside 20 %. Its run of 2026-12-22:

| row | Riot | ngspice | error |
| --- | --- | --- | --- |
| \|Rin\| at vdiff 0.02 V (kOhm) | 246.74 | 234.94 | +5.0 % |
| \|Rin\| at vdiff 0.1 V (kOhm) | 261.86 | 247.08 | +6.0 % |
| \|Rin\| at vdiff 0.5 V (kOhm) | 282.49 | 263.96 | +7.0 % |
| \|Rin\| at vdiff 2.0 V (kOhm) | 250.31 | 235.22 | +6.4 % |
| supply at a 1.8 V LA peak (uA) | 20.05 | 21.04 | -4.7 % |

The supply row is the negres branch alone: tail, V-to-I with its mirror diode, and the bias
and detector currents. The planted fault riot_rin_factor drops the factor 2 from the pair's
port conductance in Riot. Riot then sizes a cell of about twice the |Rin| it predicts, and
`make predict` fails with errors of -47 to -53 % on every |Rin| row (the fault run of `signoff run` on 2026-12-22).

### Corner crossings

`make crossings` runs negres's benches on the extracted cell at the corners of
signoff/crossing_corners.toml, which cross the ranges that the specification's five corners
do not reach. The run of 2026-12-22 met row rin and the still row at every crossing:

| corner | process, temperature, res, cap | \|Rin\| (kOhm) | still ring ratio |
| --- | --- | --- | --- |
| ss_cold | ss, -40 C, wcs, wcs | 261.6 to 308.9 | 0.227 |
| ff_hot | ff, 85 C, bcs, bcs | 201.6 to 251.9 | 0.312 |
| ss_cold_rbcs | ss, -40 C, bcs, bcs | 220.4 to 262.5 | 0.265 |
| ff_hot_rwcs | ff, 85 C, wcs, wcs | 242.1 to 296.0 | 0.263 |
| tt_rbcs_cwcs | tt, 27 C, bcs, wcs | 211.1 to 251.4 | 0.299 |
| tt_rwcs_cbcs | tt, 27 C, wcs, bcs | 252.5 to 304.2 | 0.251 |

Before Riot set Q0 by simulation, ss at -40 C with res wcs missed row rin at small swing
(332.8 kOhm at 3.0 V and 0.1 V, make crossings on 2026-12-22 on the earlier sizes). An
operating point of that schematic at ss, res wcs and 3.0 V gave Q0 of 56.3, 84.9 and 110.9 mV
at -40, 27 and 85 C, so Q0 fell faster than n UT in the cold and I0 with it. With the stack
current set for the law's Q0 the rest current is larger at every corner, and the crossing now
peaks at 308.9 kOhm. The thinnest margin of the crossings is ff at 85 C and 3.6 V, 1.6 kOhm
over 200 at 20 mV.

## Results

`signoff run signoff/tuner.toml` on 2026-12-22 extracted the layout with parasitics "c"
and ran the negres bench at the five corners and three supplies:

| corner | smallest \|Rin\| (kOhm) | largest \|Rin\| (kOhm) |
| --- | --- | --- |
| tt | 231.9 (3.6 V, 0.02 V) | 277.6 (3.0 V, 0.5 V) |
| ss_hot | 252.5 (3.6 V, 0.02 V) | 304.0 (3.0 V, 0.5 V) |
| ff_cold | 216.8 (3.6 V, 0.02 V) | 250.6 (3.0 V, 0.5 V) |
| sf | 231.6 (3.6 V, 0.02 V) | 277.0 (3.0 V, 0.5 V) |
| fs | 232.0 (3.6 V, 0.02 V) | 278.0 (3.0 V, 0.5 V) |

Row rin (200 to 320 kOhm) is met at all 60 points, with 16.8 kOhm to spare at the low end
(ff_cold, 3.6 V, 0.02 V) and 16.0 kOhm at the high end (ss_hot, 3.0 V, 0.5 V). Before Riot set
Q0 and the centre by simulation the same run gave 202.7 to 298.4 kOhm, 2.7 kOhm over the low
limit. The layout is 14,634 um2. At the boost row's amplitudes ss_hot reads 267.6 kOhm at
0.1 V and 278.3 kOhm at 2.0 V (3.0 V), under the 285 kOhm that the bank's switches allow.

Halving the pair's width (the planted fault pair_w_halved) raised |Rin| by 8.4 to 9.6 % at
20 mV and 1.8 to 6.1 % at 0.1 V, and lowered it by 3.2 to 3.8 % from 0.5 V up, to at most
294.3 kOhm. Riot sizes the faulty cell too, and its simulation of the netlist moves Rv to
re-centre it, so row rin does not catch the fault, as the design review expected (R5). The
fault stands in signoff/pending.

### Mismatch

`make mismatch-study` runs the negres bench at tt and 3.3 V on the schematic with mismatch in
one device group at a time, every other instance given mm_ok=0, over 60 fixed seeds (1 to 60).
Its run of 2026-12-22 (doc/negres_mismatch.csv):

| group | devices | 0.02 V | 0.1 V | 0.5 V | 2.0 V |
| --- | --- | --- | --- | --- | --- |
| all | every device | 5.97 % | 5.91 % | 3.69 % | 1.91 % |
| mirrors | MN1, MN2, MPD, MW0 to MW2 | 4.06 % | 4.12 % | 2.98 % | 1.64 % |
| replica | MR1 to MR3, MRS | 4.04 % | 3.83 % | 1.55 % | 0.38 % |
| bias | MB1 to MB4, MSU1 to MSU3 | 2.09 % | 2.00 % | 1.05 % | 0.33 % |
| followers | MFA, MFB | 1.17 % | 1.12 % | 0.46 % | 0.11 % |
| clamps | MCA, MCB | 0.88 % | 0.84 % | 0.35 % | 0.08 % |
| V-to-I | MV | 0.50 % | 0.48 % | 0.20 % | 0.05 % |
| bleed and pull-up | MBLA, MBLB, MPU | 0.40 % | 0.40 % | 0.20 % | 0.06 % |
| pair | M1, M2 | 0.07 % | 0.04 % | 0.00 % | 0.00 % |
| resistors, capacitors, switches | | 0.08 % or less | | | |

The spread comes from the rest current. The replica stack and the clamp and follower set Q0,
so a VT error there moves I0 by dQ0 / (Q0 + n UT), about 1 % for every 1.3 mV. The tail mirrors
copy the V-to-I current in weak inversion at rest, where gm/ID is high, and still carry 1.6 %
at 2.0 V. The pair itself hardly counts. Thirty samples are few: over seeds 1 to 30 alone the
same study gave 4.63 % at 0.02 V with all devices, and signoff's run of the extracted cell over
the same 30 seeds gave 7.80, 7.68, 4.31 and 1.88 %.

`riot size` predicts the spread from the kit's Pelgrom coefficients, read from the mismatch
parameters of the hv devices (4.5 mV um for pMOS and 7 mV um for nMOS VT). Each group's VT error
passes through the law: the Q0 loop through 1 / (Ik Rv + n UT), the mirrors through the output
device's gm/ID from the tables, and the stack current (MRS against MB1, and Ib) through the
three VSG of the stack. It printed on 2026-12-22:

| vdiff (V) | 0.02 | 0.1 | 0.5 | 2.0 |
| --- | --- | --- | --- | --- |
| Riot's sigma/mean | 9.0 % | 8.2 % | 4.3 % | 2.0 % |
| schematic, 60 seeds | 5.97 % | 5.91 % | 3.69 % | 1.91 % |
| extracted, seeds 1 to 30 (signoff run) | 7.80 % | 7.68 % | 4.31 % | 1.88 % |

Riot reads high at small swing, by 1.5 times the 60-seed study and 1.15 times signoff's run,
and within 5 % at 2.0 V. Riot's groups are the study's with MRS counted under the stack current
(its "bias") instead of the replica. tests/mismatch.test holds the prediction within a factor
of 2 of the study.

The stretch row (5 %) is not met below 0.5 V. Three sizings were tried on 2026-12-22, before
Riot set Q0 and the centre by simulation, and none is kept:

| sizing | Riot's sigma/mean at 0.02 V | result |
| --- | --- | --- |
| replica 2 x 4 um, tail unit 1 x 10 um, bias unit 4 x 4 um, MRS four in series | 4.4 % | signoff run: rin_sigma 3.2 % at worst, but row rin fell to 188.0 kOhm at ff_cold, 3.6 V, 0.02 V, and the layout grew from 14,634 to 25,939 um2 |
| replica 4 x 2 um, tail unit 1 x 10 um, bias unit 8 x 2 um, MRS four in series | 4.5 % | schematic at tt read 204.6 kOhm at 0.02 V and 169.4 kOhm at ff_cold |
| bias unit 4 x 4 um alone | 8.1 % | spread too large |

A replica unit longer than the detector's own devices no longer cancels their VT over the
corners, and a larger stack current moved the rest current away from Riot's law, whose Q0 then
read 16 mV high against the circuit. Riot now sets Q0 by simulation, so the next attempt keeps
the replica at the detector's length and grows the mirrors and the stack current's devices,
once the layout is compact enough to take larger devices.

### Extraction with "c" and with "rc"

negres is extracted with parasitics "c". At 125 kHz a wire's resistance is a few ohms in
series with nodes of tens of kOhm, while "rc" splits every net into pieces that ngspice must
solve. `make rc-point` ran one point both ways on 2026-12-22 (tt, 3.0 V, vdiff 1.5 V, one
ngspice thread, the time of a tank cycle taken as a 12-cycle run less a 4-cycle run):

| parasitics | \|Rin\| (kOhm) | elements beside the 113 MOS devices | time of one tank cycle |
| --- | --- | --- | --- |
| c | 253.87 | 650 C, 40 rppd | 0.30 s |
| rc | 254.34 | 1,591 C, 1,403 R | 0.98 s |

The two differ by 0.2 % in |Rin|, and "rc" costs 3.3 times as much a cycle.

## Layout

layout/negres.tcl places one Magic-generated device cell per device group in rows, each
with its own guard ring, so every body is a routed terminal. Each row has a channel below it
with a metal2 track per net, metal3 stubs drop from the terminals to the tracks, and metal3
spines on the left join the channels. The pair is common-centroid: ABBA over BAAB in single
1 um fingers with a shorted dummy at each end of each row. The capacitors and the rppd
segments take rows of their own, which is why the cell is large.
