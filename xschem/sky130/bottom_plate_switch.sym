v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname WP=@WP NFP=@NFP WN=@WN NFN=@NFN L=@L"
template="name=X1 WP=2 NFP=2 WN=1 NFN=2 L=0.15"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
L 4 40 0 60 0 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 57.5 -2.5 62.5 2.5 {name=OUT dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=GP dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=GN dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VREFP dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VREFN dir=inout}
T {@name} 45 -35 0 0 0.2 0.2 {}
T {GP} -35 -25 0 0 0.15 0.15 {}
T {GN} -35 15 0 0 0.15 0.15 {}
T {OUT} 10 -5 0 0 0.15 0.15 {}
T {switch P @WP x @NFP} -40 -70 0 0 0.12 0.12 {}
T {N @WN x @NFN / @L} -40 62 0 0 0.12 0.12 {}
