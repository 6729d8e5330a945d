# negres

negres is the tuner's negative resistance: a cross-coupled pair of sg13_hv_pmos devices
across LA-LB whose tail current follows the differential peak of the tank, so that |Rin|
stays between about 210 and 304 kOhm from 20 mV to 2 V over every corner and supply. The cell
holds everything that sets Rin, so row rin measured on it is the tuner's own Rin.

## How it works

The pair (M1, M2) pushes its tail current I_T into whichever of LA and LB is higher. Its
port current has an in-phase fundamental of a1 I_T / 2, where a1 grows from
Vd / (2 n UT) at small swing to 4/pi once the pair switches fully (appendix B of
"Contributions on the automatic tuning of LC networks using on-chip circuits"). A fixed tail
would give |Rin| = 2/gm at small signal and pi Vd / (2 I_T) at large signal, a factor of
about 30 apart over the swing, so I_T must grow with Vd.

The envelope detector works on each side of the tank in the same way. A 25 x 61.1 um
cap_cmim (C1A) couples LA into node XA, and a 25 x 3.8 um one (C2A) holds XA to VSS, so XA
carries 0.92 of LA's swing. A pMOS clamp (MCA) pulls XA down whenever it rises above a
reference, and a long pMOS (MBLA) bleeds it back up, so XA carries that swing with its top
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
resistance only. A 4 x 4 um pMOS capacitor (MSU1) from VDD to the start-up node SU starts
the bias while VDD rises (Results, Power-up).

| pin | direction | function |
| --- | --- | --- |
| LA, LB | inout | tank terminals |
| IT0, IT1, IT2 | in | tail weights, high turns a third of I_T on |
| VDD, VSS | supply | 3.0 to 3.6 V |

## Schematic

`riot write` draws xschem/negres.sch as a hierarchy. The repeated structures and the pair are
cells of their own, each a .sch and a .sym under xschem/: the tail weight (negres_weight,
three instances XW0 to XW2), the detector half (negres_detector, XDA on LA and XDB on LB) and
the cross-coupled pair (negres_pair, XP). Each is drawn by
a rule of its kind (riot/drawing.tcl): pMOS above nMOS, series devices stacked drain to source,
signals from the left, VDD along the top and VSS along the bottom. The top sheet places those
instances and the remaining devices by function in five groups, each a row between two wiring
channels: a net with two or more pins in a group runs on its own labelled track, and a net
that reaches another group, or a pin of a sub-block's symbol, is joined by its label. Each
resistor string is one vector instance of its segments (XRV[1:46], XRB[1:29]) on bus nets,
showing one segment's resistance. xschem/xschemrc is the kit's set-up with xschem/ added to
the symbol path, so that xschem and CACE find the sub-blocks. `make pictures` drew the views
below from the committed schematics.

![negres schematic](schematics/negres.svg)

The pair: M1 and M2 (twelve fingers each) face each other with their sources on T, each drain
crossed to the other's gate.

![negres_pair](schematics/negres_pair.svg)

The tail weight: IT through the inverter MIP over MIN turns the switch MS on, which passes the
source MW's copy of the mirrored current into T.

![negres_weight](schematics/negres_weight.svg)

The detector half: the tank terminal L couples into X through C1 over the divider C2, the
bleed MBL1 over MBL2 pulls X up, the clamp MC holds X's low side at NR and the follower MF
charges P.

![negres_detector](schematics/negres_detector.svg)

| group | instances | what it does |
| --- | --- | --- |
| bias | MB1 to MB4, XRB (29 segments), MSU1 to MSU3 | constant-gm reference, Ib on NB and PB, with its start-up |
| replica stack and envelope detector | MR1 to MR3, MRS, XDA and XDB (MCA, MFA, MBLA, C1A, C2A and their B side), MPU, CH | clamp reference NR, the two dividers, clamps and followers, the held node P |
| V-to-I and mirror | MPD, MN2, MN1, MV, XRV (46 segments) | Ik = (VDD - Q) / Rv, mirrored to PK |
| tail weights | XW0 to XW2 (MW, MS, MIN and MIP each) | three switched copies of gain times Ik into T |
| pair | XP (M1, M2) | the cross-coupled pair on LA and LB |

The symbol has VDD on top, VSS below, LA and LB facing each other on the left and right, and
IT0 to IT2 on the left under LA. signoff's LVS reads spice/negres.spice, which lists every
finger and segment as its own device, as the layout draws them. tests/riot.test netlists the
schematic with xschem and compares its devices with that netlist after merging parallel
devices and series segments.

## The law Riot fits

Riot models the detector's drop as 2 n UT ln I0(a / n UT), with a the swing on XA after the
capacitive division, and solves the V-to-I for Ik Rv = Q0 + drop - n UT ln(Ik / Ik0). This
gives a soft knee of its own, so Riot fits Q0 for the flattest |Rin| and then Rv for the
centre (250 kOhm, which leaves room under 300 kOhm for the boost row at ss_hot).

The tables read every device at VSB 0, while MR3 and the clamps sit on wells at VDD, and the
law leaves out the droop of XA and P between refreshes and the tail mirrors' Early effect. So
Riot finishes with short ngspice runs of the netlist it wrote, at tt:

1. An operating point with LA and LB at 0.8 V gives Q0, and Riot corrects the stack current
   (MRS's width) until Q0 is the target within 2 mV.
2. The negres bench at the four amplitudes of row rin gives the netlist's |Rin|. At a fixed Rv,
   Riot walks Q0 in 5 mV steps from the law's flattest, fits a parabola to the ratio of the
   largest to the smallest |Rin| through the best step and its neighbours, and keeps Q0 at
   its vertex, within 10 mV of the law's.
3. Riot moves Rv by whole segments until the netlist's |Rin| is centred on the target, and
   sets the stack current again.

`riot size specs/tuner.tcl` printed at tt on 2026-12-23:

| vdiff (V) | 0.02 | 0.1 | 0.5 | 2.0 |
| --- | --- | --- | --- | --- |
| Riot's law (kOhm) | 246.9 | 262.3 | 277.2 | 240.5 |
| the netlist at tt, 3.3 V (kOhm) | 234.5 | 245.2 | 265.5 | 234.7 |
| extracted layout, tt, 3.3 V (kOhm) | 234.1 | 246.6 | 271.7 | 240.4 |

The law's flattest Q0 is 94.7 mV. On the netlist the ratio was 1.145 at 89.7 mV, 1.136 at
94.7 mV and 1.153 at 99.7 mV, so Riot kept 93.9 mV (95.2 mV in the netlist at rest). Rv is
479 kOhm (46 segments of 20 um), MRS 0.75 um wide, and I_T at 2 V is 13.3 uA. The netlist is
flat within 1.132 from 20 mV to 2 V. The law reads 2 to 7 % above the cell, so Riot's own
margins at the corner factors 0.89 and 1.11 are printed on the netlist's |Rin| as well:
+8.7 kOhm to 200 and +5.3 kOhm to 300.

### The divider on XA and XB

The swing on XA is LA's times a = C1 / (C1 + C2 + Cdev + Cw), with Cdev the follower's gate
and Cw the wiring. On the first layout Cw (39 to 48 fF) was about 5 % of the node and no
capacitor below C1 was drawn, so the cell met row rin at ff_cold, 3.6 V, 2.0 V only through
its layout's stray (design review V9). Riot now sizes the node so that the wiring the
specification allows (stray_ff, 50 fF) is a given share of it (2 %), which makes the node
2.5 pF, and splits it between C1 and C2 for the attenuation (0.92), both 25 um wide:

    node = Cw / share = 2.5 pF,  C1 = a node = 2.30 pF (61.1 um),  C2 = node - C1 - Cw - Cdev = 0.14 pF (3.8 um)

Both capacitors are cap_cmim, so a is set by a ratio of like capacitors and does not move with
the capacitor corners. We tried attenuations of 0.8, 0.85, 0.88, 0.9, 0.92, 0.93, 0.94 and
0.95 with `riot size` on 2026-12-23: below 0.9 the knee moves to larger swing and the netlist's
|Rin| is less flat (1.165 to 1.176 at tt), and from 0.92 to 0.94 it was flattest (1.132 to
1.136). tests/hand.test compares Riot's attenuation of the drawn C1A and C2A with an AC run of
the two capacitors on the kit's model; they agree within 1 %. After extraction the wiring put
48.8 fF on XA and 68.8 fF on XB (signoff run of 2026-12-23), 2.0 and 2.7 % of the node.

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
data in doc/negres_rin.csv. The run of 2026-12-23:

![|Rin| against vdiff, ngspice and Riot](negres_rin.png)

| corner | ngspice \|Rin\| (kOhm) | ngspice worst ratio | Riot \|Rin\| (kOhm) | Riot over ngspice |
| --- | --- | --- | --- | --- |
| tt, 3.3 V | 232.9 to 268.1 | 1.151 | 238.8 to 283.4 | 1.024 to 1.075 |
| ss_hot, 3.0 V | 254.8 to 296.7 | 1.165 | 270.2 to 316.1 | 1.020 to 1.095 |
| ff_cold, 3.6 V | 202.8 to 244.4 | 1.205 | 208.3 to 252.8 | 1.005 to 1.035 |

Riot's law reads up to 9 % above the circuit and has about the same shape (worst ratio 1.18
against 1.15 at tt). Much of the offset is the tail mirrors' Early effect: an operating point
of the earlier netlist at tt with LA and LB at 0.8 V (2026-12-22) gave I_T = 4.35 Ik against
the unit ratio of 4, since MN2 sits 1.9 V and the weights 1.1 V above their diodes. Riot sets
the cell's level and Q0 by simulating it at tt, so this offset does not move the design, and
the prediction check below holds it within 20 %. A trial that gave the law this mirror gain
moved the fitted Q0 to 98 mV and left the cell less flat (227.0 to 257.4 kOhm at tt, 2026-12-22),
so it was not kept. At ff_cold Riot scales only Rv, while the circuit's Q0 does not follow
n UT exactly, so there its curve is flatter than the circuit's. `signoff sim
signoff/tuner.toml negres --schematic` (2026-12-23) met row rin at every corner and supply
on the schematic (204.2 to 297.0 kOhm); after extraction the range is 210.2 to 303.3 kOhm
(Results below).

The smallest |Rin| anywhere in the study is 202.8 kOhm, well above the tank's own 100 kOhm,
so the tank cannot oscillate without drive. The still bench checks this directly: negres on
the test tank with no drive, rung by a 10 uA, 1 us kick to about 19 mV. `signoff run` on the
extracted cell (2026-12-23) saw the ring die away at every corner, the 30th cycle's peak being
0.251 (ss_hot) to 0.291 (ff_cold) of the 2nd. Without negres the same bench gave 0.102
(2026-12-22). The decay also measures |Rin|: with R_tank 100 kOhm, |Rin| = R_tank / (1 -
ln(1/0.272) / ln(1/0.102)) = 233.1 kOhm at tt, against the negres bench's 234.1 kOhm at 20 mV
and 3.3 V, a second simulation of the same figure by another method. The bench is the
project's row still (ring ratio at most 1).

The negres bench measures over the fourth tank cycle of a 32 us run. Rerun for 160 us at four
points of that signoff run (2026-12-23), the in-phase fundamental over the twentieth cycle
differed from the fourth's by 0.0 % (fs, 3.0 V, 0.02 V; ff_cold, 3.6 V, 0.02 V), 0.1 %
(ff_cold, 3.6 V, 2.0 V) and 1.7 % (ss_hot, 3.0 V, 0.5 V, where the settled |Rin| is the lower),
so the cell has settled when the bench reads it.

### Prediction check

`make predict` runs the negres bench at tt, 3.3 V on the netlist that Riot wrote and compares
it with Riot's figures. The check fails outside 20 %. Its run of 2026-12-23:

| row | Riot | ngspice | error |
| --- | --- | --- | --- |
| \|Rin\| at vdiff 0.02 V (kOhm) | 247.07 | 234.29 | +5.5 % |
| \|Rin\| at vdiff 0.1 V (kOhm) | 262.45 | 244.99 | +7.1 % |
| \|Rin\| at vdiff 0.5 V (kOhm) | 277.20 | 265.40 | +4.4 % |
| \|Rin\| at vdiff 2.0 V (kOhm) | 240.50 | 234.69 | +2.5 % |
| supply at a 1.8 V LA peak (uA) | 20.83 | 21.13 | -1.4 % |

The supply row is the negres branch alone: tail, V-to-I with its mirror diode, and the bias
and detector currents. The planted fault riot_rin_factor drops the factor 2 from the pair's
port conductance in Riot. Riot then sizes a cell of about twice the |Rin| it predicts, and
`make predict` fails on its |Rin| rows (the fault run of `signoff run` on 2026-12-23).

### Corner crossings

`make crossings` runs negres's benches on the extracted cell at the corners of
signoff/crossing_corners.toml, which cross the ranges that the specification's five corners
do not reach. The run of 2026-12-23 met rows rin, still and powerup at every crossing, and the
run of 2026-12-24 printed the same figures to the digits below:

| corner | process, temperature, res, cap | \|Rin\| (kOhm) | still ring ratio | powerup bias ratio |
| --- | --- | --- | --- | --- |
| ss_cold | ss, -40 C, wcs, wcs | 256.0 to 310.7 | 0.225 | 1.0000 to 1.0003 |
| ff_hot | ff, 85 C, bcs, bcs | 200.5 to 244.9 | 0.313 | 1.0000 to 1.0001 |
| ss_cold_rbcs | ss, -40 C, bcs, bcs | 213.6 to 259.4 | 0.262 | 1.0000 to 1.0004 |
| ff_hot_rwcs | ff, 85 C, wcs, wcs | 239.6 to 295.2 | 0.266 | 1.0000 |
| tt_rbcs_cwcs | tt, 27 C, bcs, wcs | 210.9 to 249.0 | 0.299 | 1.0000 |
| tt_rwcs_cbcs | tt, 27 C, wcs, bcs | 251.8 to 299.3 | 0.251 | 1.0000 to 1.0001 |

The thinnest margin is ff at 85 C and 3.6 V: 0.5 kOhm over 200 at 20 mV. Before Riot set Q0
by simulation, ss at -40 C with res wcs missed row rin at small swing (332.8 kOhm at 3.0 V and
0.1 V, make crossings on 2026-12-22 on the earliest sizes): an operating point of that
schematic at ss, res wcs and 3.0 V gave Q0 of 56.3, 84.9 and 110.9 mV at -40, 27 and 85 C, so
Q0 fell faster than n UT in the cold and I0 with it. With the drawn divider at an
attenuation of 0.90 and Q0 at the law's flattest (94.7 mV), ff_hot missed at 198.1 kOhm (3.6 V,
0.02 V, make crossings on 2026-12-23); with 0.92 and Q0 set for the flattest netlist (93.9 mV)
it meets the row.

## Results

`signoff run signoff/tuner.toml` on 2026-12-23 extracted the layout with parasitics "c"
and ran the negres bench at the five corners and three supplies:

| corner | smallest \|Rin\| (kOhm) | largest \|Rin\| (kOhm) |
| --- | --- | --- |
| tt | 231.5 (3.6 V, 0.02 V) | 274.1 (3.0 V, 0.5 V) |
| ss_hot | 250.1 (3.6 V, 0.02 V) | 303.3 (3.0 V, 0.5 V) |
| ff_cold | 210.2 (3.6 V, 2.0 V) | 244.9 (3.0 V, 0.5 V) |
| sf | 231.1 (3.6 V, 0.02 V) | 273.6 (3.0 V, 0.5 V) |
| fs | 231.6 (3.6 V, 0.02 V) | 274.5 (3.0 V, 0.5 V) |

Row rin (200 to 320 kOhm) is met at all 60 points, with 10.2 kOhm to spare at the low end
(ff_cold, 3.6 V, 2.0 V) and 16.7 kOhm at the high end (ss_hot, 3.0 V, 0.5 V). The margins at
each corner are those of the table against 200 and 320 kOhm. signoff printed the layout's
area as 7,958.5 um2. At the boost row's amplitudes ss_hot reads 264.7 kOhm at 0.1 V and
273.2 kOhm at 2.0 V (3.0 V), under the 285 kOhm that the bank's switches allow. On the
schematic the same corners gave 204.2 to 297.0 kOhm (`signoff sim signoff/tuner.toml negres
--schematic`, 2026-12-23), so the wiring raises the range's ends by 2.9 and 2.1 %. Earlier runs of
the same check: 216.8 to 304.0 kOhm on the first layout once Riot set Q0 and the centre by
simulation, 202.7 to 298.4 kOhm before (both 2026-12-22).

Halving the pair's width (the planted fault pair_w_halved) escapes row rin, as design review
R5 expects. Riot sizes the faulty cell too, and after extraction its |Rin| rose by 4.9 to
8.0 % at 20 mV and by -0.2 to +5.0 % at 0.1 V, moved by -0.6 to -0.3 % at 0.5 V and rose by
1.6 to 1.8 % at 2.0 V, within 213.7 to 301.2 kOhm (signoff run of 2026-12-23). An earlier run
of that day saw the fault caught, with |Rin| at 46.1 kOhm over the fourth cycle at fs, 3.0 V
and 0.02 V; that run's operating point had failed to converge (ngspice's gmin and source
stepping both failed) and the transient started from the bias's near-zero state. The benches
now carry a 1 TOhm shunt from every node to ground (`.option rshunt`), as the CACE decks did
already, and the faulty cell settles like the others.

### Power-up

A constant-gm bias also holds with no current, and negres comes up in that state: while VDD
rises, PB follows VDD through the gates of its pMOS devices and NB stays at VSS. With the
first start-up, a pMOS pull-up on SU with its gate on VDD, only leakage lifted SU.
benches/powerup_settle.sp (below), run with ngspice on the schematic with MSU1 put back as
that pull-up and a 1 us ramp (2026-12-23), found the bias still off at ff_cold after 60 tank
cycles, with |Rin| at 18.8 kOhm throughout, because the V-to-I then sees its largest swing; at
tt, sf and fs |Rin| had come up only to 161, 203 and 112 kOhm by the 60th cycle, and ss_hot,
where leakage is largest, settled after 49. MSU1 is now a 4 x 4 um pMOS
capacitor from VDD to SU: the ramp lifts SU, MSU3 pushes current from PB into NB, and once the
bias runs MSU2, on NB, pulls SU to VSS, where it stays, so the start-up draws no current.

The project's row powerup checks it: VDD ramps from 0 V in 1 us and in 1 ms with no drive,
and NB one tank cycle after the ramp must lie within 2 % of NB in a second negres that starts
from its operating point on a steady VDD. `signoff run` of 2026-12-23 read 0.99993 to 1.00001
at all five corners and both ramps. The planted fault startup_leak puts the leaking pull-up
back, and it escapes: on the extracted cell the wiring couples SU to VDD and to IT2 by about
2.7 fF against 5.5 fF to VSS, which kicks SU high enough, and the row read 0.99998 to 1.00022.
On the schematic the same bench at ff_cold gave 0.630 with the 1 us ramp (1.000 with the 1 ms
ramp), so the old start-up worked only through the layout's stray.

The envelope detector needs longer. XA starts near LA's level and only the 9 nA bleed lifts
it to the clamp, so after a fast ramp the cell holds a large swing on P and |Rin| starts low.
`make powerup-settle` runs benches/powerup_settle.sp on the extracted cell, LA-LB driven at
20 mV, and counts the tank cycles after the ramp until |Rin| stays within 1 % of its value 60
cycles on. Its run of 2026-12-23:

| corner | 1 us ramp: cycles | \|Rin\| in the first cycle (kOhm) | 1 ms ramp: cycles | \|Rin\| in the first cycle (kOhm) | \|Rin\| in the 60th cycle (kOhm) |
| --- | --- | --- | --- | --- | --- |
| tt | 48 | 26.1 | 3 | 194.3 | 234.1 |
| ss_hot | 45 | 34.8 | 4 | 213.3 | 254.9 |
| ff_cold | 50 | 19.2 | 4 | 131.2 | 219.1 |
| sf | 50 | 25.8 | 4 | 192.3 | 233.6 |
| fs | 45 | 26.6 | 3 | 196.0 | 234.3 |

The 60th cycle agrees with the negres bench at 20 mV and the corner's supply to 0.1 %
(234.0 kOhm at tt and 3.3 V in the signoff run of the same day), so the count ends where the
cell belongs. For up to 50 tank cycles (400 us) after a fast power-up, then, negres with every
I_T switch on reads well under the test tank's own 100 kOhm, which would make the tank
oscillate (reasoned, not simulated with the tank). The power-on reset of architecture
section 2 clears IT, so the cell draws no tail until START; the controller must hold START
off, or keep the weights off, for that long after power-up. That requirement stands with the
controller and its power-up bench in signoff/pending.

### Mismatch

`make mismatch-study` runs the negres bench at tt and 3.3 V on the schematic with mismatch in
one device group at a time, every other instance given mm_ok=0, over 60 fixed seeds (1 to 60).
A sample whose operating point did not converge fails the study. Its run of 2026-12-23
(doc/negres_mismatch.csv):

| group | devices | 0.02 V | 0.1 V | 0.5 V | 2.0 V |
| --- | --- | --- | --- | --- | --- |
| all | every device | 6.10 % | 6.00 % | 3.67 % | 1.90 % |
| replica | MR1 to MR3, MRS | 4.28 % | 4.05 % | 1.68 % | 0.41 % |
| mirrors | MN1, MN2, MPD, MW0 to MW2 | 4.06 % | 4.11 % | 2.99 % | 1.64 % |
| bias | MB1 to MB4, MSU1 to MSU3 | 2.16 % | 2.04 % | 0.88 % | 0.24 % |
| followers | MFA, MFB | 1.23 % | 1.17 % | 0.50 % | 0.12 % |
| clamps | MCA, MCB | 0.92 % | 0.88 % | 0.37 % | 0.09 % |
| V-to-I | MV | 0.52 % | 0.50 % | 0.21 % | 0.05 % |
| bleed and pull-up | MBLA, MBLB, MPU | 0.42 % | 0.41 % | 0.19 % | 0.05 % |
| pair | M1, M2 | 0.07 % | 0.04 % | 0.00 % | 0.00 % |
| resistors, capacitors, switches | | 0.10 % or less | | | |

An earlier run of the same day, before the benches had the 1 TOhm shunt, gave the V-to-I
group 11.7 % at 20 mV: with seed 23 every stepping method failed, ngspice started the
transient from the bias's near-zero state, and that one sample read 25.6 kOhm. The study now
fails on such a sample (tests/scripts.test, study-stuck).

The spread comes from the rest current. The replica stack and the clamp and follower set Q0,
so a VT error there moves I0 by dQ0 / (Q0 + n UT), about 1 % for every 1.3 mV. The tail mirrors
copy the V-to-I current in weak inversion at rest, where gm/ID is high, and still carry 1.6 %
at 2.0 V. The pair itself hardly counts.

`riot size` predicts the spread from the kit's Pelgrom coefficients, read from the mismatch
parameters of the hv devices (4.5 mV um for pMOS and 7 mV um for nMOS VT). Each group's VT error
passes through the law: the Q0 loop through 1 / (Ik Rv + n UT), the mirrors through the output
device's gm/ID from the tables, and the stack current (MRS against MB1, and Ib) through the
three VSG of the stack. The 30-sample runs below are signoff's, at tt and 3.3 V with seeds 1
to 30, all on 2026-12-23:

| vdiff (V) | 0.02 | 0.1 | 0.5 | 2.0 |
| --- | --- | --- | --- | --- |
| Riot's sigma/mean (riot size) | 9.4 % | 8.6 % | 4.4 % | 2.0 % |
| schematic, 60 seeds (make mismatch-study) | 6.10 % | 6.00 % | 3.67 % | 1.90 % |
| schematic, 30 samples (signoff sim --schematic) | 4.74 % | 4.57 % | 2.50 % | 1.18 % |
| extracted, 30 samples (signoff run) | 5.44 % | 5.49 % | 3.83 % | 2.15 % |
| extracted, 30 samples, before the start-up capacitor (signoff run) | 8.25 % | | | |

Riot reads high at small swing, by 1.5 times the 60-seed study and 1.7 times signoff's last
run, and within 10 % of both at 2.0 V; tests/mismatch.test holds the prediction within a factor
of 2 of the study. Riot's groups are the study's with MRS counted under the stack current (its
"bias") instead of the replica. Thirty samples are few here: the two extracted runs of the
day differ by 1.5 times at 20 mV although only MSU1 changed between them, and the layout's
change reorders the devices, so that each seed's draws fall on other devices. Both extracted
runs read above the schematic's; the cause was not found.

The stretch row (5 %) is met on the schematic and missed after extraction by 0.5 % at 20 mV
and 0.1 V, so it stays in signoff/pending. Three larger sizings were tried on 2026-12-22,
before Riot set Q0 and the centre by simulation, and none is kept:

| sizing | Riot's sigma/mean at 0.02 V | result |
| --- | --- | --- |
| replica 2 x 4 um, tail unit 1 x 10 um, bias unit 4 x 4 um, MRS four in series | 4.4 % | signoff run: rin_sigma 3.2 % at worst, but row rin fell to 188.0 kOhm at ff_cold, 3.6 V, 0.02 V, and the layout grew from 14,634 to 25,939 um2 |
| replica 4 x 2 um, tail unit 1 x 10 um, bias unit 8 x 2 um, MRS four in series | 4.5 % | schematic at tt read 204.6 kOhm at 0.02 V and 169.4 kOhm at ff_cold |
| bias unit 4 x 4 um alone | 8.1 % | spread too large |

A replica unit longer than the detector's own devices no longer cancels their VT over the
corners, and a larger stack current moved the rest current away from Riot's law, whose Q0 then
read 16 mV high against the circuit. Riot now sets Q0 by simulation, so a next attempt would
keep the replica at the detector's length and grow the mirrors and the stack current's
devices. No such attempt was made on the compact layout: it leaves 41 um2 under its 8,000 um2,
and the mirrors (4.1 % at 20 mV) would need about four times their area to halve their share.

### Extraction with "c" and with "rc"

negres is extracted with parasitics "c". At 125 kHz a wire's resistance is a few ohms in
series with nodes of tens of kOhm, while "rc" splits every net into pieces that ngspice must
solve. `make rc-point` ran one point both ways on 2026-12-23 (tt, 3.0 V, vdiff 1.5 V, one
ngspice thread on a core of its own while `make crossings` used five others, the time of a
tank cycle taken as a 12-cycle run less a 4-cycle run):

| parasitics | \|Rin\| (kOhm) | elements beside the 117 MOS devices | time of one tank cycle |
| --- | --- | --- | --- |
| c | 248.29 | 1,161 C, 75 R | 0.20 s |
| rc | 248.94 | 2,600 C, 1,541 R | 0.92 s |

The two differ by 0.3 % in |Rin|, and "rc" costs 4.7 times as much a cycle. With "c" a cycle
costs 1.7 ms per MOS device, within the 2.5 ms of architecture section 9. A run of the same
point earlier that day, before the benches had the 1 TOhm shunt and while a mismatch study
used five cores, took 0.48 s a cycle with "c" and 2.19 s with "rc".

## Layout

layout/negres.tcl places one Magic-generated device cell per device group in rows, each
with its own guard ring, so every body is a routed terminal. Each row has a channel below it
with a metal2 track per net, metal3 stubs drop from the terminals to the tracks, and metal3
spines on the left join the channels; spines whose runs lie at least 0.6 um apart share a
column. The pair is common-centroid: four rows of single 1 um fingers, ABBA... over BAAB...
twice, with a shorted dummy at each end of each row. The rppd segments take the bottom row,
75 segments at 0.8 um pitch, and its width sets every row's: the other device blocks are
packed into rows of that width, widest first, each into the first row it fits. The five
cap_cmim capacitors (C1A, C1B, C2A, C2B and the hold capacitor) stand in columns above the
rows; each has two tabs below its plate, taken down to metal4, and a metal4 wire from each
tab runs left to its net's spine. The script fails when two nets' metal4 would come closer
than 0.21 um.

NB carries a label on its spine that is not a port, so that the power-up bench can probe the
bias on the extracted cell under a layout fault too.

`make layout` on 2026-12-23 gave a cell of 71.00 x 111.78 um as Magic's bounding box, and
`signoff run` (2026-12-23) printed negres.area_um2 7,958.5, under the 8,000 um2 that the cell
may take to leave room for the decision cell and the controller in tuner_core's 22,500 um2.
The 4 x 4 um start-up capacitor cost 86 um2 of it (Magic's box was 7,851 um2 with the pull-up
before).
The first layout, with the capacitors and resistors in rows of their own, took 14,634 um2.
Magic's DRC found no error; signoff's drc, lvs and pex passed on the same run.
