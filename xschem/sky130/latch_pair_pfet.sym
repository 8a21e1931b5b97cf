v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname W=@W L=@L NF=@NF"
template="name=X1 W=1 L=0.15 NF=4"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 -40 140 40 140 {}
L 4 -40 -20 -40 140 {}
L 4 40 -20 40 140 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=D1 dir=inout}
T {D1} -35 -5 0 0 0.12 0.12 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=D2 dir=inout}
T {D2} -35 15 0 0 0.12 0.12 {}
L 4 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=G1 dir=inout}
T {G1} -35 35 0 0 0.12 0.12 {}
L 4 -60 60 -40 60 {}
B 5 -62.5 57.5 -57.5 62.5 {name=G2 dir=inout}
T {G2} -35 55 0 0 0.12 0.12 {}
L 4 -60 80 -40 80 {}
B 5 -62.5 77.5 -57.5 82.5 {name=S1 dir=inout}
T {S1} -35 75 0 0 0.12 0.12 {}
L 4 -60 100 -40 100 {}
B 5 -62.5 97.5 -57.5 102.5 {name=S2 dir=inout}
T {S2} -35 95 0 0 0.12 0.12 {}
L 4 -60 120 -40 120 {}
B 5 -62.5 117.5 -57.5 122.5 {name=B dir=inout}
T {B} -35 115 0 0 0.12 0.12 {}
T {@name} 45 -35 0 0 0.2 0.2 {}
T {latch_pair_pfet @W / @L x @NF} -40 145 0 0 0.12 0.12 {}
