* design review S2: weak field at lfactor 0.85 and 0.5 uA, negres as an ideal -245 kOhm
* prints the tank's differential peak at code 0 (411 pF), then at code 6 (581.4 pF)
.param cbank=411p
LT la lb {3.3m*0.85}
RP la lb 100k
C0 la lb {cbank}
GNR lb la la lb 4.0816u
VG lb 0 0
ID lb la dc 0 ac 0.5u
.control
ac lin 1 125k 125k
print vm(la,lb)
alterparam cbank=581.4p
reset
ac lin 1 125k 125k
print vm(la,lb)
.endc
.end
