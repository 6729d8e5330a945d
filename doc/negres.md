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
than the prediction at 20 mV. The prediction check of the plan (within 20 %) is not built yet.

Riot reads its tables through monotone cubics in VGS, with ID/W on a log scale. The tables
step VGS by 20 mV, and a straight line across a step read ID/W up to 1.3 % high in weak
inversion (1.1 % at gm/ID 15, L 1 um, VDS 0.9 V). Against a 1 mV sweep of the same device
(tests/cases/fine, made by tests/cases/make_fine.tcl) the cubic reads 0.006 % high at that
point, and tests/riot.test holds it within 0.1 %. The change moved no size of negres, so its
views and layout stayed the same.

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
