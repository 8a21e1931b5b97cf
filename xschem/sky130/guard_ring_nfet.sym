v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname W=@W L=@L"
template="name=X1 W=1 L=0.15"
}
V {}
S {}
E {}
L 4 -20 0 2.5 0 {}
L 4 2.5 -15 2.5 15 {}
L 4 7.5 -22.5 7.5 22.5 {}
L 4 7.5 -17.5 20 -17.5 {}
L 4 7.5 17.5 20 17.5 {}
L 4 20 -30 20 -17.5 {}
L 4 20 17.5 20 30 {}
L 4 7.5 0 20 0 {}
B 5 17.5 -32.5 22.5 -27.5 {name=D dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=G dir=inout}
B 5 17.5 27.5 22.5 32.5 {name=S dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=B dir=inout}
T {@name} 25 -30 0 0 0.2 0.2 {}
T {guard_ring_nfet @W / @L} 25 -10 0 0 0.2 0.2 {}
