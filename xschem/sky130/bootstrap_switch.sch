v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname WF=@WF WN=@WN L=@L NS=@NS NC=@NC NB=@NB NTN=@NTN NTP=@NTP NP=@NP ND=@ND LND=@LND LK=@LK SB=@SB SD=@SD SN=@SN SK=@SK SI=@SI"
template="name=X1 WF=2 WN=0.42 L=0.15 NS=6 NC=1 NB=1 NTN=1 NTP=2 NP=1 ND=2 LND=1 LK=0.3 SB=10 SD=12 SN=4 SK=6 SI=3"
}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=WF
L=L
nf=1
mult=NS
ad="'WF * 0.29'"
pd="'2 * (WF + 0.29)'"
as="'WF * 0.29'"
ps="'2 * (WF + 0.29)'"
nrd="'0.29 / WF'" nrs="'0.29 / WF'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 -30 60 -30 {lab=OUT}
C {lab_pin.sym} 60 -30 0 1 {name=l0D sig_type=std_logic lab=OUT}
N -20 0 -60 0 {lab=G}
C {lab_pin.sym} -60 0 0 0 {name=l0G sig_type=std_logic lab=G}
N 20 30 60 30 {lab=IN}
C {lab_pin.sym} 60 30 0 1 {name=l0S sig_type=std_logic lab=IN}
N 20 0 60 0 {lab=AVSS}
C {lab_pin.sym} 60 0 0 1 {name=l0B sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=M2
W=WF
L=L
nf=1
mult=NC
ad="'WF * 0.29'"
pd="'2 * (WF + 0.29)'"
as="'WF * 0.29'"
ps="'2 * (WF + 0.29)'"
nrd="'0.29 / WF'" nrs="'0.29 / WF'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 260 30 300 30 {lab=AVDD}
C {lab_pin.sym} 300 30 0 1 {name=l1D sig_type=std_logic lab=AVDD}
N 220 0 180 0 {lab=G}
C {lab_pin.sym} 180 0 0 0 {name=l1G sig_type=std_logic lab=G}
N 260 -30 300 -30 {lab=CT}
C {lab_pin.sym} 300 -30 0 1 {name=l1S sig_type=std_logic lab=CT}
N 260 0 300 0 {lab=CT}
C {lab_pin.sym} 300 0 0 1 {name=l1B sig_type=std_logic lab=CT}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M3
W=WF
L=L
nf=1
mult=NB
ad="'WF * 0.29'"
pd="'2 * (WF + 0.29)'"
as="'WF * 0.29'"
ps="'2 * (WF + 0.29)'"
nrd="'0.29 / WF'" nrs="'0.29 / WF'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 500 -30 540 -30 {lab=CB}
C {lab_pin.sym} 540 -30 0 1 {name=l2D sig_type=std_logic lab=CB}
N 460 0 420 0 {lab=BOOST_B}
C {lab_pin.sym} 420 0 0 0 {name=l2G sig_type=std_logic lab=BOOST_B}
N 500 30 540 30 {lab=AVSS}
C {lab_pin.sym} 540 30 0 1 {name=l2S sig_type=std_logic lab=AVSS}
N 500 0 540 0 {lab=AVSS}
C {lab_pin.sym} 540 0 0 1 {name=l2B sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M4
W=WF
L=L
nf=1
mult=NTN
ad="'WF * 0.29'"
pd="'2 * (WF + 0.29)'"
as="'WF * 0.29'"
ps="'2 * (WF + 0.29)'"
nrd="'0.29 / WF'" nrs="'0.29 / WF'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 740 -30 780 -30 {lab=CB}
C {lab_pin.sym} 780 -30 0 1 {name=l3D sig_type=std_logic lab=CB}
N 700 0 660 0 {lab=BOOST}
C {lab_pin.sym} 660 0 0 0 {name=l3G sig_type=std_logic lab=BOOST}
N 740 30 780 30 {lab=IN}
C {lab_pin.sym} 780 30 0 1 {name=l3S sig_type=std_logic lab=IN}
N 740 0 780 0 {lab=AVSS}
C {lab_pin.sym} 780 0 0 1 {name=l3B sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M5
W=WF
L=L
nf=1
mult=NTP
ad="'WF * 0.29'"
pd="'2 * (WF + 0.29)'"
as="'WF * 0.29'"
ps="'2 * (WF + 0.29)'"
nrd="'0.29 / WF'" nrs="'0.29 / WF'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 980 30 1020 30 {lab=CB}
C {lab_pin.sym} 1020 30 0 1 {name=l4D sig_type=std_logic lab=CB}
N 940 0 900 0 {lab=BOOST_B}
C {lab_pin.sym} 900 0 0 0 {name=l4G sig_type=std_logic lab=BOOST_B}
N 980 -30 1020 -30 {lab=IN}
C {lab_pin.sym} 1020 -30 0 1 {name=l4S sig_type=std_logic lab=IN}
N 980 0 1020 0 {lab=CT}
C {lab_pin.sym} 1020 0 0 1 {name=l4B sig_type=std_logic lab=CT}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M6
W=WF
L=L
nf=1
mult=NP
ad="'WF * 0.29'"
pd="'2 * (WF + 0.29)'"
as="'WF * 0.29'"
ps="'2 * (WF + 0.29)'"
nrd="'0.29 / WF'" nrs="'0.29 / WF'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 20 230 60 230 {lab=G}
C {lab_pin.sym} 60 230 0 1 {name=l5D sig_type=std_logic lab=G}
N -20 200 -60 200 {lab=N}
C {lab_pin.sym} -60 200 0 0 {name=l5G sig_type=std_logic lab=N}
N 20 170 60 170 {lab=CT}
C {lab_pin.sym} 60 170 0 1 {name=l5S sig_type=std_logic lab=CT}
N 20 200 60 200 {lab=CT}
C {lab_pin.sym} 60 200 0 1 {name=l5B sig_type=std_logic lab=CT}
C {sky130_fd_pr/nfet_01v8.sym} 240 200 0 0 {name=M7
W=WF
L=L
nf=1
mult=ND
ad="'WF * 0.29'"
pd="'2 * (WF + 0.29)'"
as="'WF * 0.29'"
ps="'2 * (WF + 0.29)'"
nrd="'0.29 / WF'" nrs="'0.29 / WF'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 260 170 300 170 {lab=G}
C {lab_pin.sym} 300 170 0 1 {name=l6D sig_type=std_logic lab=G}
N 220 200 180 200 {lab=N}
C {lab_pin.sym} 180 200 0 0 {name=l6G sig_type=std_logic lab=N}
N 260 230 300 230 {lab=CB}
C {lab_pin.sym} 300 230 0 1 {name=l6S sig_type=std_logic lab=CB}
N 260 200 300 200 {lab=AVSS}
C {lab_pin.sym} 300 200 0 1 {name=l6B sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=M8
W=WN
L=LND
nf=1
mult=1
ad="'WN * 0.29'"
pd="'2 * (WN + 0.29)'"
as="'WN * 0.29'"
ps="'2 * (WN + 0.29)'"
nrd="'0.29 / WN'" nrs="'0.29 / WN'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 500 170 540 170 {lab=N}
C {lab_pin.sym} 540 170 0 1 {name=l7D sig_type=std_logic lab=N}
N 460 200 420 200 {lab=BOOST_B}
C {lab_pin.sym} 420 200 0 0 {name=l7G sig_type=std_logic lab=BOOST_B}
N 500 230 540 230 {lab=TRACK_B}
C {lab_pin.sym} 540 230 0 1 {name=l7S sig_type=std_logic lab=TRACK_B}
N 500 200 540 200 {lab=AVSS}
C {lab_pin.sym} 540 200 0 1 {name=l7B sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=M9
W=WN
L=L
nf=1
mult=1
ad="'WN * 0.29'"
pd="'2 * (WN + 0.29)'"
as="'WN * 0.29'"
ps="'2 * (WN + 0.29)'"
nrd="'0.29 / WN'" nrs="'0.29 / WN'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 740 230 780 230 {lab=N}
C {lab_pin.sym} 780 230 0 1 {name=l8D sig_type=std_logic lab=N}
N 700 200 660 200 {lab=G}
C {lab_pin.sym} 660 200 0 0 {name=l8G sig_type=std_logic lab=G}
N 740 170 780 170 {lab=CT}
C {lab_pin.sym} 780 170 0 1 {name=l8S sig_type=std_logic lab=CT}
N 740 200 780 200 {lab=CT}
C {lab_pin.sym} 780 200 0 1 {name=l8B sig_type=std_logic lab=CT}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=M10
W=WN
L=LK
nf=1
mult=1
ad="'WN * 0.29'"
pd="'2 * (WN + 0.29)'"
as="'WN * 0.29'"
ps="'2 * (WN + 0.29)'"
nrd="'0.29 / WN'" nrs="'0.29 / WN'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 980 170 1020 170 {lab=N}
C {lab_pin.sym} 1020 170 0 1 {name=l9D sig_type=std_logic lab=N}
N 940 200 900 200 {lab=G}
C {lab_pin.sym} 900 200 0 0 {name=l9G sig_type=std_logic lab=G}
N 980 230 1020 230 {lab=CB}
C {lab_pin.sym} 1020 230 0 1 {name=l9S sig_type=std_logic lab=CB}
N 980 200 1020 200 {lab=AVSS}
C {lab_pin.sym} 1020 200 0 1 {name=l9B sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=C1 model=cap_mim_m3_1 W=SB L=SB MF=1 spiceprefix=X}
N 0 470 0 440 {lab=CT}
C {lab_pin.sym} 0 440 0 0 {name=lc0t sig_type=std_logic lab=CT}
N 0 530 0 560 {lab=CB}
C {lab_pin.sym} 0 560 0 0 {name=lc0b sig_type=std_logic lab=CB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 500 0 0 {name=C2 model=cap_mim_m3_1 W=SD L=SD MF=1 spiceprefix=X}
N 160 470 160 440 {lab=AVSS}
C {lab_pin.sym} 160 440 0 0 {name=lc1t sig_type=std_logic lab=AVSS}
N 160 530 160 560 {lab=CB}
C {lab_pin.sym} 160 560 0 0 {name=lc1b sig_type=std_logic lab=CB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 500 0 0 {name=C3 model=cap_mim_m3_1 W=SN L=SN MF=1 spiceprefix=X}
N 320 470 320 440 {lab=N}
C {lab_pin.sym} 320 440 0 0 {name=lc2t sig_type=std_logic lab=N}
N 320 530 320 560 {lab=CB}
C {lab_pin.sym} 320 560 0 0 {name=lc2b sig_type=std_logic lab=CB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 500 0 0 {name=C4 model=cap_mim_m3_1 W=SK L=SK MF=1 spiceprefix=X}
N 480 470 480 440 {lab=N}
C {lab_pin.sym} 480 440 0 0 {name=lc3t sig_type=std_logic lab=N}
N 480 530 480 560 {lab=TRACK_B}
C {lab_pin.sym} 480 560 0 0 {name=lc3b sig_type=std_logic lab=TRACK_B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 500 0 0 {name=C5 model=cap_mim_m3_1 W=SI L=SI MF=1 spiceprefix=X}
N 640 470 640 440 {lab=G}
C {lab_pin.sym} 640 440 0 0 {name=lc4t sig_type=std_logic lab=G}
N 640 530 640 560 {lab=IN}
C {lab_pin.sym} 640 560 0 0 {name=lc4b sig_type=std_logic lab=IN}
C {iopin.sym} -200 0 0 1 {name=p1 lab=IN}
C {iopin.sym} -200 40 0 1 {name=p2 lab=OUT}
C {iopin.sym} -200 80 0 1 {name=p3 lab=BOOST}
C {iopin.sym} -200 120 0 1 {name=p4 lab=BOOST_B}
C {iopin.sym} -200 160 0 1 {name=p5 lab=TRACK_B}
C {iopin.sym} -200 200 0 1 {name=p6 lab=AVDD}
C {iopin.sym} -200 240 0 1 {name=p7 lab=AVSS}
