v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname W=@W L=@L NF=@NF"
template="name=X1 W=1 L=0.15 NF=1"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 -40 80 40 80 {}
L 4 -40 -20 -40 80 {}
L 4 40 -20 40 80 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=D dir=inout}
T {D} -35 -5 0 0 0.12 0.12 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=G dir=inout}
T {G} -35 15 0 0 0.12 0.12 {}
L 4 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=S dir=inout}
T {S} -35 35 0 0 0.12 0.12 {}
L 4 -60 60 -40 60 {}
B 5 -62.5 57.5 -57.5 62.5 {name=B dir=inout}
T {B} -35 55 0 0 0.12 0.12 {}
T {@name} 45 -35 0 0 0.2 0.2 {}
T {clocked_switch_pfet @W / @L x @NF} -40 85 0 0 0.12 0.12 {}
