v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
T {StrongARM comparator: NMOS input pair, cross-coupled latch, precharge of sn, sp, dn and dp while CLK is low,
inverters to rp and rn, and a NOR SR latch that holds OUTP and OUTN through the reset half-cycle} 0 -400 0 0 0.4 0.4 {}
T {Sizes are literal here, apart from sizes/sky130/comparator.toml, so that LVS compares two descriptions.
mult counts the fingers of a device.} 0 -300 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 1 {name=p1 lab=INP}
C {iopin.sym} -300 40 0 1 {name=p2 lab=INN}
C {iopin.sym} -300 80 0 1 {name=p3 lab=CLK}
C {iopin.sym} -300 120 0 1 {name=p4 lab=OUTP}
C {iopin.sym} -300 160 0 1 {name=p5 lab=OUTN}
C {iopin.sym} -300 200 0 1 {name=p6 lab=AVDD}
C {iopin.sym} -300 240 0 1 {name=p7 lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0
W=8
L=0.15
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 -60 20 -30 {lab=tail}
N -60 0 -20 0 {lab=CLK}
N 20 30 20 60 {lab=AVSS}
N 20 0 60 0 {lab=AVSS}
C {lab_pin.sym} 20 -60 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -60 0 0 1 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 60 0 0 {name=l3 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 60 0 0 0 {name=l4 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1
W=6
L=0.5
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 320 -60 320 -30 {lab=dn}
N 240 0 280 0 {lab=INP}
N 320 30 320 60 {lab=tail}
N 320 0 360 0 {lab=AVSS}
C {lab_pin.sym} 320 -60 0 0 {name=l5 sig_type=std_logic lab=dn}
C {lab_pin.sym} 240 0 0 1 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 320 60 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 360 0 0 0 {name=l8 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2
W=6
L=0.5
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 620 -60 620 -30 {lab=dp}
N 540 0 580 0 {lab=INN}
N 620 30 620 60 {lab=tail}
N 620 0 660 0 {lab=AVSS}
C {lab_pin.sym} 620 -60 0 0 {name=l9 sig_type=std_logic lab=dp}
C {lab_pin.sym} 540 0 0 1 {name=l10 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 60 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 660 0 0 0 {name=l12 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M3
W=2
L=0.25
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 920 -60 920 -30 {lab=sn}
N 840 0 880 0 {lab=sp}
N 920 30 920 60 {lab=dn}
N 920 0 960 0 {lab=AVSS}
C {lab_pin.sym} 920 -60 0 0 {name=l13 sig_type=std_logic lab=sn}
C {lab_pin.sym} 840 0 0 1 {name=l14 sig_type=std_logic lab=sp}
C {lab_pin.sym} 920 60 0 0 {name=l15 sig_type=std_logic lab=dn}
C {lab_pin.sym} 960 0 0 0 {name=l16 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4
W=2
L=0.25
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1220 -60 1220 -30 {lab=sp}
N 1140 0 1180 0 {lab=sn}
N 1220 30 1220 60 {lab=dp}
N 1220 0 1260 0 {lab=AVSS}
C {lab_pin.sym} 1220 -60 0 0 {name=l17 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1140 0 0 1 {name=l18 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1220 60 0 0 {name=l19 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1260 0 0 0 {name=l20 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M5
W=1
L=0.15
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1520 -60 1520 -30 {lab=AVDD}
N 1440 0 1480 0 {lab=sp}
N 1520 30 1520 60 {lab=sn}
N 1520 0 1560 0 {lab=AVDD}
C {lab_pin.sym} 1520 -60 0 0 {name=l21 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1440 0 0 1 {name=l22 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1520 60 0 0 {name=l23 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1560 0 0 0 {name=l24 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=M6
W=1
L=0.15
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 20 190 20 220 {lab=AVDD}
N -60 250 -20 250 {lab=sn}
N 20 280 20 310 {lab=sp}
N 20 250 60 250 {lab=AVDD}
C {lab_pin.sym} 20 190 0 0 {name=l25 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -60 250 0 1 {name=l26 sig_type=std_logic lab=sn}
C {lab_pin.sym} 20 310 0 0 {name=l27 sig_type=std_logic lab=sp}
C {lab_pin.sym} 60 250 0 0 {name=l28 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=M7
W=2
L=0.15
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
N 320 190 320 220 {lab=AVDD}
N 240 250 280 250 {lab=CLK}
N 320 280 320 310 {lab=sn}
N 320 250 360 250 {lab=AVDD}
C {lab_pin.sym} 320 190 0 0 {name=l29 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 240 250 0 1 {name=l30 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 320 310 0 0 {name=l31 sig_type=std_logic lab=sn}
C {lab_pin.sym} 360 250 0 0 {name=l32 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=M8
W=2
L=0.15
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
N 620 190 620 220 {lab=AVDD}
N 540 250 580 250 {lab=CLK}
N 620 280 620 310 {lab=sp}
N 620 250 660 250 {lab=AVDD}
C {lab_pin.sym} 620 190 0 0 {name=l33 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 540 250 0 1 {name=l34 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 620 310 0 0 {name=l35 sig_type=std_logic lab=sp}
C {lab_pin.sym} 660 250 0 0 {name=l36 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 250 0 0 {name=M9
W=2
L=0.15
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
N 920 190 920 220 {lab=AVDD}
N 840 250 880 250 {lab=CLK}
N 920 280 920 310 {lab=dn}
N 920 250 960 250 {lab=AVDD}
C {lab_pin.sym} 920 190 0 0 {name=l37 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 840 250 0 1 {name=l38 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 920 310 0 0 {name=l39 sig_type=std_logic lab=dn}
C {lab_pin.sym} 960 250 0 0 {name=l40 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=M10
W=2
L=0.15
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
N 1220 190 1220 220 {lab=AVDD}
N 1140 250 1180 250 {lab=CLK}
N 1220 280 1220 310 {lab=dp}
N 1220 250 1260 250 {lab=AVDD}
C {lab_pin.sym} 1220 190 0 0 {name=l41 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1140 250 0 1 {name=l42 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1220 310 0 0 {name=l43 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1260 250 0 0 {name=l44 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 250 0 0 {name=M11
W=2
L=0.15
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
N 1520 190 1520 220 {lab=AVDD}
N 1440 250 1480 250 {lab=sn}
N 1520 280 1520 310 {lab=rp}
N 1520 250 1560 250 {lab=AVDD}
C {lab_pin.sym} 1520 190 0 0 {name=l45 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1440 250 0 1 {name=l46 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1520 310 0 0 {name=l47 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1560 250 0 0 {name=l48 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M12
W=1
L=0.15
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
N 20 440 20 470 {lab=rp}
N -60 500 -20 500 {lab=sn}
N 20 530 20 560 {lab=AVSS}
N 20 500 60 500 {lab=AVSS}
C {lab_pin.sym} 20 440 0 0 {name=l49 sig_type=std_logic lab=rp}
C {lab_pin.sym} -60 500 0 1 {name=l50 sig_type=std_logic lab=sn}
C {lab_pin.sym} 20 560 0 0 {name=l51 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 60 500 0 0 {name=l52 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=M13
W=2
L=0.15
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
N 320 440 320 470 {lab=AVDD}
N 240 500 280 500 {lab=sp}
N 320 530 320 560 {lab=rn}
N 320 500 360 500 {lab=AVDD}
C {lab_pin.sym} 320 440 0 0 {name=l53 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 240 500 0 1 {name=l54 sig_type=std_logic lab=sp}
C {lab_pin.sym} 320 560 0 0 {name=l55 sig_type=std_logic lab=rn}
C {lab_pin.sym} 360 500 0 0 {name=l56 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M14
W=1
L=0.15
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
N 620 440 620 470 {lab=rn}
N 540 500 580 500 {lab=sp}
N 620 530 620 560 {lab=AVSS}
N 620 500 660 500 {lab=AVSS}
C {lab_pin.sym} 620 440 0 0 {name=l57 sig_type=std_logic lab=rn}
C {lab_pin.sym} 540 500 0 1 {name=l58 sig_type=std_logic lab=sp}
C {lab_pin.sym} 620 560 0 0 {name=l59 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 660 500 0 0 {name=l60 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=M15
W=2
L=0.15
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
N 920 440 920 470 {lab=AVDD}
N 840 500 880 500 {lab=rp}
N 920 530 920 560 {lab=mn}
N 920 500 960 500 {lab=AVDD}
C {lab_pin.sym} 920 440 0 0 {name=l61 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 840 500 0 1 {name=l62 sig_type=std_logic lab=rp}
C {lab_pin.sym} 920 560 0 0 {name=l63 sig_type=std_logic lab=mn}
C {lab_pin.sym} 960 500 0 0 {name=l64 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=M16
W=2
L=0.15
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
N 1220 440 1220 470 {lab=mn}
N 1140 500 1180 500 {lab=OUTP}
N 1220 530 1220 560 {lab=OUTN}
N 1220 500 1260 500 {lab=AVDD}
C {lab_pin.sym} 1220 440 0 0 {name=l65 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1140 500 0 1 {name=l66 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1220 560 0 0 {name=l67 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1260 500 0 0 {name=l68 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=M17
W=1
L=0.15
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
N 1520 440 1520 470 {lab=OUTN}
N 1440 500 1480 500 {lab=rp}
N 1520 530 1520 560 {lab=AVSS}
N 1520 500 1560 500 {lab=AVSS}
C {lab_pin.sym} 1520 440 0 0 {name=l69 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1440 500 0 1 {name=l70 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1520 560 0 0 {name=l71 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1560 500 0 0 {name=l72 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=M18
W=1
L=0.15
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
N 20 690 20 720 {lab=OUTN}
N -60 750 -20 750 {lab=OUTP}
N 20 780 20 810 {lab=AVSS}
N 20 750 60 750 {lab=AVSS}
C {lab_pin.sym} 20 690 0 0 {name=l73 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -60 750 0 1 {name=l74 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 810 0 0 {name=l75 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 60 750 0 0 {name=l76 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 750 0 0 {name=M19
W=2
L=0.15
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
N 320 690 320 720 {lab=AVDD}
N 240 750 280 750 {lab=rn}
N 320 780 320 810 {lab=mp}
N 320 750 360 750 {lab=AVDD}
C {lab_pin.sym} 320 690 0 0 {name=l77 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 240 750 0 1 {name=l78 sig_type=std_logic lab=rn}
C {lab_pin.sym} 320 810 0 0 {name=l79 sig_type=std_logic lab=mp}
C {lab_pin.sym} 360 750 0 0 {name=l80 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 750 0 0 {name=M20
W=2
L=0.15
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
N 620 690 620 720 {lab=mp}
N 540 750 580 750 {lab=OUTN}
N 620 780 620 810 {lab=OUTP}
N 620 750 660 750 {lab=AVDD}
C {lab_pin.sym} 620 690 0 0 {name=l81 sig_type=std_logic lab=mp}
C {lab_pin.sym} 540 750 0 1 {name=l82 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 620 810 0 0 {name=l83 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 660 750 0 0 {name=l84 sig_type=std_logic lab=AVDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 750 0 0 {name=M21
W=1
L=0.15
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
N 920 690 920 720 {lab=OUTP}
N 840 750 880 750 {lab=rn}
N 920 780 920 810 {lab=AVSS}
N 920 750 960 750 {lab=AVSS}
C {lab_pin.sym} 920 690 0 0 {name=l85 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 840 750 0 1 {name=l86 sig_type=std_logic lab=rn}
C {lab_pin.sym} 920 810 0 0 {name=l87 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 960 750 0 0 {name=l88 sig_type=std_logic lab=AVSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=M22
W=1
L=0.15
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
N 1220 690 1220 720 {lab=OUTP}
N 1140 750 1180 750 {lab=OUTN}
N 1220 780 1220 810 {lab=AVSS}
N 1220 750 1260 750 {lab=AVSS}
C {lab_pin.sym} 1220 690 0 0 {name=l89 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1140 750 0 1 {name=l90 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1220 810 0 0 {name=l91 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1260 750 0 0 {name=l92 sig_type=std_logic lab=AVSS}
