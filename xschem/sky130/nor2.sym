v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname WP=@WP WN=@WN L=@L"
template="name=X1 WP=2 WN=1 L=0.15"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 -40 100 40 100 {}
L 4 -40 -20 -40 100 {}
L 4 40 -20 40 100 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=inout}
T {A} -35 -5 0 0 0.12 0.12 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=B dir=inout}
T {B} -35 15 0 0 0.12 0.12 {}
L 4 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=Y dir=inout}
T {Y} -35 35 0 0 0.12 0.12 {}
L 4 -60 60 -40 60 {}
B 5 -62.5 57.5 -57.5 62.5 {name=AVDD dir=inout}
T {AVDD} -35 55 0 0 0.12 0.12 {}
L 4 -60 80 -40 80 {}
B 5 -62.5 77.5 -57.5 82.5 {name=AVSS dir=inout}
T {AVSS} -35 75 0 0 0.12 0.12 {}
T {@name} 45 -35 0 0 0.2 0.2 {}
T {nor2 @WP / @WN / @L} -40 105 0 0 0.12 0.12 {}
