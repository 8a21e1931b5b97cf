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
N 20 -60 20 -30 {lab=IN}
N -60 0 -20 0 {lab=IN}
N 20 0 60 0 {lab=VSS}
N 20 30 20 100 {lab=GATE}
N 20 100 20 170 {lab=GATE}
N -60 200 -20 200 {lab=GATE}
N 20 200 60 200 {lab=VSS}
N 20 230 20 260 {lab=VSS}
N 320 -60 320 -30 {lab=OUT}
N 240 0 280 0 {lab=IN}
N 320 0 360 0 {lab=VSS}
N 320 30 320 100 {lab=MID}
N 320 100 320 170 {lab=MID}
N 240 200 280 200 {lab=GATE}
N 320 200 360 200 {lab=VSS}
N 320 230 320 260 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3
W="'CW/2'"
L=CL
nf=1
mult="'2*NIN'"
ad="'CW/2 * 0.29'"
pd="'2 * (CW/2 + 0.29)'"
as="'CW/2 * 0.29'"
ps="'2 * (CW/2 + 0.29)'"
nrd="'0.29 / (CW/2)'" nrs="'0.29 / (CW/2)'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1
W="'W/2'"
L=L
nf=1
mult="'2*NIN'"
ad="'W/2 * 0.29'"
pd="'2 * (W/2 + 0.29)'"
as="'W/2 * 0.29'"
ps="'2 * (W/2 + 0.29)'"
nrd="'0.29 / (W/2)'" nrs="'0.29 / (W/2)'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M4
W="'CW/2'"
L=CL
nf=1
mult="'2*NOUT'"
ad="'CW/2 * 0.29'"
pd="'2 * (CW/2 + 0.29)'"
as="'CW/2 * 0.29'"
ps="'2 * (CW/2 + 0.29)'"
nrd="'0.29 / (CW/2)'" nrs="'0.29 / (CW/2)'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M2
W="'W/2'"
L=L
nf=1
mult="'2*NOUT'"
ad="'W/2 * 0.29'"
pd="'2 * (W/2 + 0.29)'"
as="'W/2 * 0.29'"
ps="'2 * (W/2 + 0.29)'"
nrd="'0.29 / (W/2)'" nrs="'0.29 / (W/2)'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {iopin.sym} 20 -60 0 0 {name=p1 lab=IN}
C {iopin.sym} 320 -60 0 0 {name=p2 lab=OUT}
C {iopin.sym} 20 260 0 0 {name=p3 lab=VSS}
C {lab_pin.sym} -60 0 0 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 240 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 60 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 200 0 0 {name=l5 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 240 200 0 0 {name=l6 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 60 200 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 260 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l10 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 320 100 0 1 {name=l11 sig_type=std_logic lab=MID}
