v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname WF=@WF WN=@WN WD=@WD L=@L WS=@WS NS=@NS NC=@NC NB=@NB NTN=@NTN NTP=@NTP NP=@NP ND=@ND NI=@NI NIP=@NIP LND=@LND LK=@LK SBW=@SBW SBL=@SBL SDW=@SDW SDL=@SDL SK=@SK SL=@SL SPL=@SPL NFO=@NFO"
template="name=X1 WF=2 WN=0.42 WD=1 L=0.15 WS=1.8 NS=6 NC=1 NB=1 NTN=2 NTP=4 NP=1 ND=2 NI=2 NIP=2 LND=0.15 LK=0.15 SBW=10 SBL=12 SDW=10 SDL=7.2 SK=5 SL=2.5 SPL=2.8 NFO=2"
}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=WS
L=L
nf=1
mult=NS
ad="'WS * 0.29'"
pd="'2 * (WS + 0.29)'"
as="'WS * 0.29'"
ps="'2 * (WS + 0.29)'"
nrd="'0.29 / WS'" nrs="'0.29 / WS'"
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
N 260 -30 300 -30 {lab=CT}
C {lab_pin.sym} 300 -30 0 1 {name=l1S sig_type=std_logic lab=CT}
N 220 0 180 0 {lab=G}
C {lab_pin.sym} 180 0 0 0 {name=l1G sig_type=std_logic lab=G}
N 260 30 300 30 {lab=AVDD}
C {lab_pin.sym} 300 30 0 1 {name=l1D sig_type=std_logic lab=AVDD}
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
N 460 0 420 0 {lab=BB}
C {lab_pin.sym} 420 0 0 0 {name=l2G sig_type=std_logic lab=BB}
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
N 700 0 660 0 {lab=PASS}
C {lab_pin.sym} 660 0 0 0 {name=l3G sig_type=std_logic lab=PASS}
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
N 980 -30 1020 -30 {lab=IN}
C {lab_pin.sym} 1020 -30 0 1 {name=l4S sig_type=std_logic lab=IN}
N 940 0 900 0 {lab=PASS_B}
C {lab_pin.sym} 900 0 0 0 {name=l4G sig_type=std_logic lab=PASS_B}
N 980 30 1020 30 {lab=CB}
C {lab_pin.sym} 1020 30 0 1 {name=l4D sig_type=std_logic lab=CB}
N 980 0 1020 0 {lab=CT}
C {lab_pin.sym} 1020 0 0 1 {name=l4B sig_type=std_logic lab=IN}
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
N 20 170 60 170 {lab=CT}
C {lab_pin.sym} 60 170 0 1 {name=l5S sig_type=std_logic lab=CT}
N -20 200 -60 200 {lab=N}
C {lab_pin.sym} -60 200 0 0 {name=l5G sig_type=std_logic lab=N}
N 20 230 60 230 {lab=G}
C {lab_pin.sym} 60 230 0 1 {name=l5D sig_type=std_logic lab=G}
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
W=WD
L=LND
nf=1
mult=1
ad="'WD * 0.29'"
pd="'2 * (WD + 0.29)'"
as="'WD * 0.29'"
ps="'2 * (WD + 0.29)'"
nrd="'0.29 / WD'" nrs="'0.29 / WD'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 500 170 540 170 {lab=N}
C {lab_pin.sym} 540 170 0 1 {name=l7D sig_type=std_logic lab=N}
N 460 200 420 200 {lab=BB}
C {lab_pin.sym} 420 200 0 0 {name=l7G sig_type=std_logic lab=BB}
N 500 230 540 230 {lab=TB}
C {lab_pin.sym} 540 230 0 1 {name=l7S sig_type=std_logic lab=TB}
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
N 740 170 780 170 {lab=CT}
C {lab_pin.sym} 780 170 0 1 {name=l8S sig_type=std_logic lab=CT}
N 700 200 660 200 {lab=G}
C {lab_pin.sym} 660 200 0 0 {name=l8G sig_type=std_logic lab=G}
N 740 230 780 230 {lab=N}
C {lab_pin.sym} 780 230 0 1 {name=l8D sig_type=std_logic lab=N}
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
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M11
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
model=nfet_01v8
spiceprefix=X
}
N 20 370 60 370 {lab=TB}
C {lab_pin.sym} 60 370 0 1 {name=l10D sig_type=std_logic lab=TB}
N -20 400 -60 400 {lab=TRACK}
C {lab_pin.sym} -60 400 0 0 {name=l10G sig_type=std_logic lab=TRACK}
N 20 430 60 430 {lab=AVSS}
C {lab_pin.sym} 60 430 0 1 {name=l10S sig_type=std_logic lab=AVSS}
N 20 400 60 400 {lab=AVSS}
C {lab_pin.sym} 60 400 0 1 {name=l10B sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 240 400 0 0 {name=M12
W=WF
L=L
nf=1
mult=NIP
ad="'WF * 0.29'"
pd="'2 * (WF + 0.29)'"
as="'WF * 0.29'"
ps="'2 * (WF + 0.29)'"
nrd="'0.29 / WF'" nrs="'0.29 / WF'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 260 370 300 370 {lab=AVDD}
C {lab_pin.sym} 300 370 0 1 {name=l11S sig_type=std_logic lab=AVDD}
N 220 400 180 400 {lab=TRACK}
C {lab_pin.sym} 180 400 0 0 {name=l11G sig_type=std_logic lab=TRACK}
N 260 430 300 430 {lab=TB}
C {lab_pin.sym} 300 430 0 1 {name=l11D sig_type=std_logic lab=TB}
N 260 400 300 400 {lab=AVDD}
C {lab_pin.sym} 300 400 0 1 {name=l11B sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 400 0 0 {name=M13
W=WD
L=L
nf=1
mult=NI
ad="'WD * 0.29'"
pd="'2 * (WD + 0.29)'"
as="'WD * 0.29'"
ps="'2 * (WD + 0.29)'"
nrd="'0.29 / WD'" nrs="'0.29 / WD'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 500 370 540 370 {lab=BB}
C {lab_pin.sym} 540 370 0 1 {name=l12D sig_type=std_logic lab=BB}
N 460 400 420 400 {lab=BOOST}
C {lab_pin.sym} 420 400 0 0 {name=l12G sig_type=std_logic lab=BOOST}
N 500 430 540 430 {lab=AVSS}
C {lab_pin.sym} 540 430 0 1 {name=l12S sig_type=std_logic lab=AVSS}
N 500 400 540 400 {lab=AVSS}
C {lab_pin.sym} 540 400 0 1 {name=l12B sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=M14
W=WF
L=L
nf=1
mult=NIP
ad="'WF * 0.29'"
pd="'2 * (WF + 0.29)'"
as="'WF * 0.29'"
ps="'2 * (WF + 0.29)'"
nrd="'0.29 / WF'" nrs="'0.29 / WF'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 740 370 780 370 {lab=AVDD}
C {lab_pin.sym} 780 370 0 1 {name=l13S sig_type=std_logic lab=AVDD}
N 700 400 660 400 {lab=BOOST}
C {lab_pin.sym} 660 400 0 0 {name=l13G sig_type=std_logic lab=BOOST}
N 740 430 780 430 {lab=BB}
C {lab_pin.sym} 780 430 0 1 {name=l13D sig_type=std_logic lab=BB}
N 740 400 780 400 {lab=AVDD}
C {lab_pin.sym} 780 400 0 1 {name=l13B sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 400 0 0 {name=M15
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
model=nfet_01v8
spiceprefix=X
}
N 980 370 1020 370 {lab=PASS}
C {lab_pin.sym} 1020 370 0 1 {name=l14D sig_type=std_logic lab=PASS}
N 940 400 900 400 {lab=BB}
C {lab_pin.sym} 900 400 0 0 {name=l14G sig_type=std_logic lab=BB}
N 980 430 1020 430 {lab=AVSS}
C {lab_pin.sym} 1020 430 0 1 {name=l14S sig_type=std_logic lab=AVSS}
N 980 400 1020 400 {lab=AVSS}
C {lab_pin.sym} 1020 400 0 1 {name=l14B sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M16
W=WF
L=L
nf=1
mult=1
ad="'WF * 0.29'"
pd="'2 * (WF + 0.29)'"
as="'WF * 0.29'"
ps="'2 * (WF + 0.29)'"
nrd="'0.29 / WF'" nrs="'0.29 / WF'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 20 570 60 570 {lab=AVDD}
C {lab_pin.sym} 60 570 0 1 {name=l15S sig_type=std_logic lab=AVDD}
N -20 600 -60 600 {lab=BB}
C {lab_pin.sym} -60 600 0 0 {name=l15G sig_type=std_logic lab=BB}
N 20 630 60 630 {lab=PASS}
C {lab_pin.sym} 60 630 0 1 {name=l15D sig_type=std_logic lab=PASS}
N 20 600 60 600 {lab=AVDD}
C {lab_pin.sym} 60 600 0 1 {name=l15B sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 600 0 0 {name=M17
W=WF
L=L
nf=1
mult=1
ad="'WF * 0.29'"
pd="'2 * (WF + 0.29)'"
as="'WF * 0.29'"
ps="'2 * (WF + 0.29)'"
nrd="'0.29 / WF'" nrs="'0.29 / WF'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 260 570 300 570 {lab=PASS_B}
C {lab_pin.sym} 300 570 0 1 {name=l16D sig_type=std_logic lab=PASS_B}
N 220 600 180 600 {lab=PASS}
C {lab_pin.sym} 180 600 0 0 {name=l16G sig_type=std_logic lab=PASS}
N 260 630 300 630 {lab=AVSS}
C {lab_pin.sym} 300 630 0 1 {name=l16S sig_type=std_logic lab=AVSS}
N 260 600 300 600 {lab=AVSS}
C {lab_pin.sym} 300 600 0 1 {name=l16B sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 480 600 0 0 {name=M18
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
N 500 570 540 570 {lab=AVDD}
C {lab_pin.sym} 540 570 0 1 {name=l17S sig_type=std_logic lab=AVDD}
N 460 600 420 600 {lab=PASS}
C {lab_pin.sym} 420 600 0 0 {name=l17G sig_type=std_logic lab=PASS}
N 500 630 540 630 {lab=PASS_B}
C {lab_pin.sym} 540 630 0 1 {name=l17D sig_type=std_logic lab=PASS_B}
N 500 600 540 600 {lab=AVDD}
C {lab_pin.sym} 540 600 0 1 {name=l17B sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=M19
W=WF
L=L
nf=1
mult=1
ad="'WF * 0.29'"
pd="'2 * (WF + 0.29)'"
as="'WF * 0.29'"
ps="'2 * (WF + 0.29)'"
nrd="'0.29 / WF'" nrs="'0.29 / WF'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 740 570 780 570 {lab=TB}
C {lab_pin.sym} 780 570 0 1 {name=l18S sig_type=std_logic lab=TB}
N 700 600 660 600 {lab=PASS}
C {lab_pin.sym} 660 600 0 0 {name=l18G sig_type=std_logic lab=CB}
N 740 630 780 630 {lab=N}
C {lab_pin.sym} 780 630 0 1 {name=l18D sig_type=std_logic lab=N}
N 740 600 780 600 {lab=CT}
C {lab_pin.sym} 780 600 0 1 {name=l18B sig_type=std_logic lab=CT}
C {sky130_fd_pr/pfet_01v8.sym} 960 600 0 0 {name=M20
W=WN
L=L
nf=1
mult=NFO
ad="'WN * 0.29'"
pd="'2 * (WN + 0.29)'"
as="'WN * 0.29'"
ps="'2 * (WN + 0.29)'"
nrd="'0.29 / WN'" nrs="'0.29 / WN'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 980 570 1020 570 {lab=CB}
C {lab_pin.sym} 1020 570 0 1 {name=l19S sig_type=std_logic lab=CB}
N 940 600 900 600 {lab=BB}
C {lab_pin.sym} 900 600 0 0 {name=l19G sig_type=std_logic lab=BB}
N 980 630 1020 630 {lab=N}
C {lab_pin.sym} 1020 630 0 1 {name=l19D sig_type=std_logic lab=N}
N 980 600 1020 600 {lab=CT}
C {lab_pin.sym} 1020 600 0 1 {name=l19B sig_type=std_logic lab=CT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=C1 model=cap_mim_m3_1 W=SBW L=SBL MF=1 spiceprefix=X}
N 0 870 0 840 {lab=CT}
C {lab_pin.sym} 0 840 0 0 {name=lc0t sig_type=std_logic lab=CT}
N 0 930 0 960 {lab=CB}
C {lab_pin.sym} 0 960 0 0 {name=lc0b sig_type=std_logic lab=CB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 900 0 0 {name=C2 model=cap_mim_m3_1 W=SDW L=SDL MF=1 spiceprefix=X}
N 160 870 160 840 {lab=AVSS}
C {lab_pin.sym} 160 840 0 0 {name=lc1t sig_type=std_logic lab=AVSS}
N 160 930 160 960 {lab=CB}
C {lab_pin.sym} 160 960 0 0 {name=lc1b sig_type=std_logic lab=CB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 900 0 0 {name=C4 model=cap_mim_m3_1 W=SK L=SK MF=1 spiceprefix=X}
N 480 870 480 840 {lab=N}
C {lab_pin.sym} 480 840 0 0 {name=lc3t sig_type=std_logic lab=N}
N 480 930 480 960 {lab=TB}
C {lab_pin.sym} 480 960 0 0 {name=lc3b sig_type=std_logic lab=TB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 900 0 0 {name=C6 model=cap_mim_m3_1 W=SL L=SL MF=1 spiceprefix=X}
N 800 870 800 840 {lab=BB}
C {lab_pin.sym} 800 840 0 0 {name=lc5t sig_type=std_logic lab=BB}
N 800 930 800 960 {lab=AVSS}
C {lab_pin.sym} 800 960 0 0 {name=lc5b sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 900 0 0 {name=C7 model=cap_mim_m3_1 W=SPL L=SPL MF=1 spiceprefix=X}
N 960 870 960 840 {lab=PASS}
C {lab_pin.sym} 960 840 0 0 {name=lc6t sig_type=std_logic lab=PASS}
N 960 930 960 960 {lab=AVSS}
C {lab_pin.sym} 960 960 0 0 {name=lc6b sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 900 0 0 {name=C8 model=cap_mim_m3_1 W=SL L=SL MF=1 spiceprefix=X}
N 1120 870 1120 840 {lab=PASS_B}
C {lab_pin.sym} 1120 840 0 0 {name=lc7t sig_type=std_logic lab=PASS_B}
N 1120 930 1120 960 {lab=AVSS}
C {lab_pin.sym} 1120 960 0 0 {name=lc7b sig_type=std_logic lab=AVSS}
C {iopin.sym} -200 0 0 1 {name=p1 lab=IN}
C {iopin.sym} -200 40 0 1 {name=p2 lab=OUT}
C {iopin.sym} -200 80 0 1 {name=p3 lab=TRACK}
C {iopin.sym} -200 120 0 1 {name=p4 lab=BOOST}
C {iopin.sym} -200 160 0 1 {name=p5 lab=AVDD}
C {iopin.sym} -200 200 0 1 {name=p6 lab=AVSS}
