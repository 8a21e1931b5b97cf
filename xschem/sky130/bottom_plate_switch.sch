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
N 20 -120 20 -90 {lab=VREFP}
N -60 -60 -20 -60 {lab=GP}
N 20 -30 20 0 {lab=OUT}
N 20 0 20 30 {lab=OUT}
N 20 -60 60 -60 {lab=VREFP}
N 20 0 100 0 {lab=OUT}
N -60 60 -20 60 {lab=GN}
N 20 90 20 120 {lab=VREFN}
N 20 60 60 60 {lab=VREFN}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M1
W=WP
L=L
nf=1
mult=NFP
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M2
W=WN
L=L
nf=1
mult=NFN
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {iopin.sym} 100 0 0 0 {name=p1 lab=OUT}
C {iopin.sym} -60 -60 0 1 {name=p2 lab=GP}
C {iopin.sym} -60 60 0 1 {name=p3 lab=GN}
C {iopin.sym} 20 -120 0 0 {name=p4 lab=VREFP}
C {iopin.sym} 20 120 0 0 {name=p5 lab=VREFN}
C {lab_pin.sym} 60 -60 0 1 {name=l1 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 60 60 0 1 {name=l2 sig_type=std_logic lab=VREFN}
