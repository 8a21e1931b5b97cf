v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname W=@W L=@L NF=@NF"
template="name=X1 W=2 L=0.15 NF=4"
}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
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
model=nfet_01v8
spiceprefix=X
}
N 20 -60 20 -30 {lab=D}
N -60 0 -20 0 {lab=G}
N 20 30 20 60 {lab=S}
N 20 0 60 0 {lab=B}
C {lab_pin.sym} 20 -60 0 0 {name=l0a0 sig_type=std_logic lab=D}
C {lab_pin.sym} -60 0 0 1 {name=l0b0 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 60 0 0 {name=l0c0 sig_type=std_logic lab=S}
C {lab_pin.sym} 60 0 0 0 {name=l0d0 sig_type=std_logic lab=B}
C {iopin.sym} -300 0 0 1 {name=p1 lab=D}
C {iopin.sym} -300 40 0 1 {name=p2 lab=G}
C {iopin.sym} -300 80 0 1 {name=p3 lab=S}
C {iopin.sym} -300 120 0 1 {name=p4 lab=B}
