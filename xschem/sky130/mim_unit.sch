v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname W=@W L=@L"
template="name=X1 W=2.5 L=2.5"
}
V {}
S {}
E {}
N 0 -60 0 -30 {lab=TOP}
N 0 30 0 60 {lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=W L=L MF=1 spiceprefix=X}
C {iopin.sym} 0 -60 0 0 {name=p1 lab=TOP}
C {iopin.sym} 0 60 0 0 {name=p2 lab=BOT}
