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
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
W=WP
L=L
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 20 -60 20 -30 {lab=AVDD}
N -60 0 -20 0 {lab=A}
N 20 30 20 60 {lab=Y}
N 20 0 60 0 {lab=AVDD}
C {lab_pin.sym} 20 -60 0 0 {name=l0a0 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -60 0 0 1 {name=l0b0 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 60 0 0 {name=l0c0 sig_type=std_logic lab=Y}
C {lab_pin.sym} 60 0 0 0 {name=l0d0 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M2
W=WN
L=L
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 240 20 270 {lab=Y}
N -60 300 -20 300 {lab=A}
N 20 330 20 360 {lab=AVSS}
N 20 300 60 300 {lab=AVSS}
C {lab_pin.sym} 20 240 0 0 {name=l0a300 sig_type=std_logic lab=Y}
C {lab_pin.sym} -60 300 0 1 {name=l0b300 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 360 0 0 {name=l0c300 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 60 300 0 0 {name=l0d300 sig_type=std_logic lab=AVSS}
C {iopin.sym} -300 0 0 1 {name=p1 lab=A}
C {iopin.sym} -300 40 0 1 {name=p2 lab=Y}
C {iopin.sym} -300 80 0 1 {name=p3 lab=AVDD}
C {iopin.sym} -300 120 0 1 {name=p4 lab=AVSS}
