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
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
W=W
L=L
nf=1
mult=NF
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 20 -60 20 -30 {lab=S1}
N -60 0 -20 0 {lab=G1}
N 20 30 20 60 {lab=D1}
N 20 0 60 0 {lab=B}
C {lab_pin.sym} 20 -60 0 0 {name=l0a0 sig_type=std_logic lab=S1}
C {lab_pin.sym} -60 0 0 1 {name=l0b0 sig_type=std_logic lab=G1}
C {lab_pin.sym} 20 60 0 0 {name=l0c0 sig_type=std_logic lab=D1}
C {lab_pin.sym} 60 0 0 0 {name=l0d0 sig_type=std_logic lab=B}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2
W=W
L=L
nf=1
mult=NF
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 320 -60 320 -30 {lab=S2}
N 240 0 280 0 {lab=G2}
N 320 30 320 60 {lab=D2}
N 320 0 360 0 {lab=B}
C {lab_pin.sym} 320 -60 0 0 {name=l300a0 sig_type=std_logic lab=S2}
C {lab_pin.sym} 240 0 0 1 {name=l300b0 sig_type=std_logic lab=G2}
C {lab_pin.sym} 320 60 0 0 {name=l300c0 sig_type=std_logic lab=D2}
C {lab_pin.sym} 360 0 0 0 {name=l300d0 sig_type=std_logic lab=B}
C {iopin.sym} -300 0 0 1 {name=p1 lab=D1}
C {iopin.sym} -300 40 0 1 {name=p2 lab=D2}
C {iopin.sym} -300 80 0 1 {name=p3 lab=G1}
C {iopin.sym} -300 120 0 1 {name=p4 lab=G2}
C {iopin.sym} -300 160 0 1 {name=p5 lab=S1}
C {iopin.sym} -300 200 0 1 {name=p6 lab=S2}
C {iopin.sym} -300 240 0 1 {name=p7 lab=B}
