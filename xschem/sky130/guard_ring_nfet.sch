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
N 20 -60 20 -30 {lab=D}
N -60 0 -20 0 {lab=G}
N 20 30 20 60 {lab=S}
N 20 0 60 0 {lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=W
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
C {iopin.sym} 20 -60 0 0 {name=p1 lab=D}
C {iopin.sym} -60 0 0 1 {name=p2 lab=G}
C {iopin.sym} 20 60 0 0 {name=p3 lab=S}
C {iopin.sym} 60 0 0 0 {name=p4 lab=B}
