* negres after a VDD ramp from 0 V, LA-LB driven at 20 mV: tank cycles until |Rin| settles
* VDD stays at 0 V until the ramp starts, so every ramp ends at 1.024 ms. |Rin| is taken over
* each of the 60 cycles after that; settle_cycles counts those before the first one from which
* all stay within 1 % of the 60th, rin_first_kohm is the first one's and rin_last_kohm the
* 60th's, which shows whether the cell settled where it should. Run by make powerup-settle,
* outside CI.
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/negres.spice
.param vdd=3.3 ramp=1e-3

VDD vdd 0 pwl(0 0 {1.024m - ramp} 0 1.024m {vdd})
VSS vss 0 0
VLA la 0 dc 0.8 sin(0.8 0.01 125k)
VLB lb 0 dc 0.8 sin(0.8 -0.01 125k)
Xdut la lb vdd vdd vdd vdd vss negres
Binphase inphase 0 V = (i(VLB) - i(VLA)) / 2 * sin(2 * pi * 125k * time)

.control
tran 80n 1.504m 0 uic
let rin = vector(60)
let k = 0
while k < 60
  let t1 = 1.024m + k * 8u
  let t2 = t1 + 8u
  meas tran fundamental integ v(inphase) from=$&t1 to=$&t2
  let rin[k] = -1e-3 * 0.02 * 8e-6 / (2 * fundamental)
  let k = k + 1
end
let final = rin[59]
let settle_cycles = 60
let k = 59
while k >= 0
  if abs(rin[k] - final) > 0.01 * final
    break
  end
  let settle_cycles = k
  let k = k - 1
end
let rin_first_kohm = rin[0]
let rin_last_kohm = final
print settle_cycles rin_first_kohm rin_last_kohm
.endc
.end
