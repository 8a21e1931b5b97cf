v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname W=@W L=@L CW=@CW CL=@CL NIN=@NIN NOUT=@NOUT"
template="name=X1 W=8 L=1 CW=8 CL=0.5 NIN=1 NOUT=1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
L 4 -60 -20 -40 -20 {}
L 4 40 -20 60 -20 {}
L 4 0 40 0 60 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=IN dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=OUT dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@name} 45 -55 0 0 0.2 0.2 {}
T {cascode_mirror} -35 -30 0 0 0.15 0.15 {}
T {@W / @L, @CW / @CL} -35 -10 0 0 0.12 0.12 {}
T {@NIN : @NOUT units} -35 10 0 0 0.12 0.12 {}
