v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {negres} -30 -20 0 0 0.3 0.3 {}
T {@name} -30 165 0 0 0.2 0.2 {}
B 4 -40 -10 40 160 {}
B 5 -62.5 7.5 -57.5 12.5 {name=LA dir=inout}
L 4 -60 10 -40 10 {}
T {LA} -35 4 0 0 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=LB dir=inout}
L 4 -60 30 -40 30 {}
T {LB} -35 24 0 0 0.15 0.15 {}
B 5 -62.5 47.5 -57.5 52.5 {name=IT0 dir=inout}
L 4 -60 50 -40 50 {}
T {IT0} -35 44 0 0 0.15 0.15 {}
B 5 -62.5 67.5 -57.5 72.5 {name=IT1 dir=inout}
L 4 -60 70 -40 70 {}
T {IT1} -35 64 0 0 0.15 0.15 {}
B 5 -62.5 87.5 -57.5 92.5 {name=IT2 dir=inout}
L 4 -60 90 -40 90 {}
T {IT2} -35 84 0 0 0.15 0.15 {}
B 5 -62.5 107.5 -57.5 112.5 {name=VDD dir=inout}
L 4 -60 110 -40 110 {}
T {VDD} -35 104 0 0 0.15 0.15 {}
B 5 -62.5 127.5 -57.5 132.5 {name=VSS dir=inout}
L 4 -60 130 -40 130 {}
T {VSS} -35 124 0 0 0.15 0.15 {}
