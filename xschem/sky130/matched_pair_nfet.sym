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
L 4 -40 20 40 20 {}
L 4 -40 -20 -40 20 {}
L 4 40 -20 40 20 {}
L 4 -30 -40 -30 -20 {}
L 4 30 -40 30 -20 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 20 0 40 {}
L 4 20 20 20 40 {}
B 5 -32.5 -42.5 -27.5 -37.5 {name=D1 dir=inout}
B 5 27.5 -42.5 32.5 -37.5 {name=D2 dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=G1 dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=G2 dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=S dir=inout}
B 5 17.5 37.5 22.5 42.5 {name=B dir=inout}
T {@name} 45 -35 0 0 0.2 0.2 {}
T {matched_pair_nfet @W / @L x @NF} -40 -10 0 0 0.15 0.15 {}
