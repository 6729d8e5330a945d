* design review S1: bank switch loading at lfactor 0.85, code 6, negres as an ideal -245 kOhm
* first pair: 448 Ohm in every switch (1 % of the LSB's reactance); second pair: 0.3 % of each bit's own (67 and 34 Ohm)
* each pair prints the tank's differential peak at 16 uA with the negative resistance on, then off
.param lf=0.85 rs0=448 rs1=448 rs2=448 nr=1
LT la lb {3.3m*lf}
RP la lb 100k
C0 la lb 411p
C1 la n1 56.8p
RS1 n1 lb {rs1}
C2 la n2 113.6p
RS2 n2 lb {rs2}
GNR lb la la lb {nr/245k}
VG lb 0 0
ID lb la dc 0 ac 16u
.control
foreach n 1 0
  alterparam nr=$n
  reset
  ac lin 1 125k 125k
  print vm(la,lb)
end
alterparam rs1=67
alterparam rs2=34
foreach n 1 0
  alterparam nr=$n
  reset
  ac lin 1 125k 125k
  print vm(la,lb)
end
.endc
.end
