v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname W=@W L=@L m=@m"
template="name=X1 W=2.5 L=2.5 m=1"
}
V {}
S {}
E {}
L 4 0 -30 0 -5 {}
L 4 0 5 0 30 {}
L 4 -15 -5 15 -5 {}
L 4 -15 5 15 5 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=TOP dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=BOT dir=inout}
T {@name} 20 -20 0 0 0.2 0.2 {}
T {mim_unit @W x @L} 20 0 0 0 0.2 0.2 {}
