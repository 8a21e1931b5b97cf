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
T {Capacitor DAC: two arrays of 128 units, one bottom-plate switch per group, one sampler per side} 200 -300 0 0 0.5 0.5 {}
T {Group counts are literal here, apart from the layout's map, so that LVS compares two descriptions.
XCPD and XCND are the array's VREFN units, XCRING the dummy ring around both sides.
The samplers' sizes are those of sampler_2p0 in sizes/sky130/sampler.toml.} 200 -240 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 1 {name=p1 lab=TOPP}
C {iopin.sym} -400 40 0 1 {name=p2 lab=TOPN}
C {iopin.sym} -400 80 0 1 {name=p3 lab=BP60A}
C {iopin.sym} -400 120 0 1 {name=p4 lab=BP60B}
C {iopin.sym} -400 160 0 1 {name=p5 lab=BP32A}
C {iopin.sym} -400 200 0 1 {name=p6 lab=BP32B}
C {iopin.sym} -400 240 0 1 {name=p7 lab=BP16}
C {iopin.sym} -400 280 0 1 {name=p8 lab=BP8}
C {iopin.sym} -400 320 0 1 {name=p9 lab=BP5}
C {iopin.sym} -400 360 0 1 {name=p10 lab=BP3}
C {iopin.sym} -400 400 0 1 {name=p11 lab=BP2}
C {iopin.sym} -400 440 0 1 {name=p12 lab=BP1}
C {iopin.sym} -400 480 0 1 {name=p13 lab=BN60A}
C {iopin.sym} -400 520 0 1 {name=p14 lab=BN60B}
C {iopin.sym} -400 560 0 1 {name=p15 lab=BN32A}
C {iopin.sym} -400 600 0 1 {name=p16 lab=BN32B}
C {iopin.sym} -400 640 0 1 {name=p17 lab=BN16}
C {iopin.sym} -400 680 0 1 {name=p18 lab=BN8}
C {iopin.sym} -400 720 0 1 {name=p19 lab=BN5}
C {iopin.sym} -400 760 0 1 {name=p20 lab=BN3}
C {iopin.sym} -400 800 0 1 {name=p21 lab=BN2}
C {iopin.sym} -400 840 0 1 {name=p22 lab=BN1}
C {iopin.sym} -400 880 0 1 {name=p23 lab=P60A_GP}
C {iopin.sym} -400 920 0 1 {name=p24 lab=P60A_GN}
C {iopin.sym} -400 960 0 1 {name=p25 lab=P60B_GP}
C {iopin.sym} -400 1000 0 1 {name=p26 lab=P60B_GN}
C {iopin.sym} -400 1040 0 1 {name=p27 lab=P32A_GP}
C {iopin.sym} -400 1080 0 1 {name=p28 lab=P32A_GN}
C {iopin.sym} -400 1120 0 1 {name=p29 lab=P32B_GP}
C {iopin.sym} -400 1160 0 1 {name=p30 lab=P32B_GN}
C {iopin.sym} -400 1200 0 1 {name=p31 lab=P16_GP}
C {iopin.sym} -400 1240 0 1 {name=p32 lab=P16_GN}
C {iopin.sym} -200 0 0 1 {name=p33 lab=P8_GP}
C {iopin.sym} -200 40 0 1 {name=p34 lab=P8_GN}
C {iopin.sym} -200 80 0 1 {name=p35 lab=P5_GP}
C {iopin.sym} -200 120 0 1 {name=p36 lab=P5_GN}
C {iopin.sym} -200 160 0 1 {name=p37 lab=P3_GP}
C {iopin.sym} -200 200 0 1 {name=p38 lab=P3_GN}
C {iopin.sym} -200 240 0 1 {name=p39 lab=P2_GP}
C {iopin.sym} -200 280 0 1 {name=p40 lab=P2_GN}
C {iopin.sym} -200 320 0 1 {name=p41 lab=P1_GP}
C {iopin.sym} -200 360 0 1 {name=p42 lab=P1_GN}
C {iopin.sym} -200 400 0 1 {name=p43 lab=N60A_GP}
C {iopin.sym} -200 440 0 1 {name=p44 lab=N60A_GN}
C {iopin.sym} -200 480 0 1 {name=p45 lab=N60B_GP}
C {iopin.sym} -200 520 0 1 {name=p46 lab=N60B_GN}
C {iopin.sym} -200 560 0 1 {name=p47 lab=N32A_GP}
C {iopin.sym} -200 600 0 1 {name=p48 lab=N32A_GN}
C {iopin.sym} -200 640 0 1 {name=p49 lab=N32B_GP}
C {iopin.sym} -200 680 0 1 {name=p50 lab=N32B_GN}
C {iopin.sym} -200 720 0 1 {name=p51 lab=N16_GP}
C {iopin.sym} -200 760 0 1 {name=p52 lab=N16_GN}
C {iopin.sym} -200 800 0 1 {name=p53 lab=N8_GP}
C {iopin.sym} -200 840 0 1 {name=p54 lab=N8_GN}
C {iopin.sym} -200 880 0 1 {name=p55 lab=N5_GP}
C {iopin.sym} -200 920 0 1 {name=p56 lab=N5_GN}
C {iopin.sym} -200 960 0 1 {name=p57 lab=N3_GP}
C {iopin.sym} -200 1000 0 1 {name=p58 lab=N3_GN}
C {iopin.sym} -200 1040 0 1 {name=p59 lab=N2_GP}
C {iopin.sym} -200 1080 0 1 {name=p60 lab=N2_GN}
C {iopin.sym} -200 1120 0 1 {name=p61 lab=N1_GP}
C {iopin.sym} -200 1160 0 1 {name=p62 lab=N1_GN}
C {iopin.sym} 0 0 0 1 {name=p63 lab=VINP}
C {iopin.sym} 0 40 0 1 {name=p64 lab=VINN}
C {iopin.sym} 0 80 0 1 {name=p65 lab=TRACK}
C {iopin.sym} 0 120 0 1 {name=p66 lab=BOOST}
C {iopin.sym} 0 200 0 1 {name=p68 lab=AVDD}
C {iopin.sym} 0 240 0 1 {name=p69 lab=VREFP}
C {iopin.sym} 0 280 0 1 {name=p70 lab=AVSS}
C {./mim_unit.sym} 200 0 0 0 {name=XCP60A W=2.5 L=2.5 m=30}
N 200 -30 200 -60 {lab=TOPP}
C {lab_pin.sym} 200 -60 3 0 {name=l1 sig_type=std_logic lab=TOPP}
N 200 30 200 60 {lab=BP60A}
C {lab_pin.sym} 200 60 1 0 {name=l2 sig_type=std_logic lab=BP60A}
C {./mim_unit.sym} 360 0 0 0 {name=XCP60B W=2.5 L=2.5 m=30}
N 360 -30 360 -60 {lab=TOPP}
C {lab_pin.sym} 360 -60 3 0 {name=l3 sig_type=std_logic lab=TOPP}
N 360 30 360 60 {lab=BP60B}
C {lab_pin.sym} 360 60 1 0 {name=l4 sig_type=std_logic lab=BP60B}
C {./mim_unit.sym} 520 0 0 0 {name=XCP32A W=2.5 L=2.5 m=16}
N 520 -30 520 -60 {lab=TOPP}
C {lab_pin.sym} 520 -60 3 0 {name=l5 sig_type=std_logic lab=TOPP}
N 520 30 520 60 {lab=BP32A}
C {lab_pin.sym} 520 60 1 0 {name=l6 sig_type=std_logic lab=BP32A}
C {./mim_unit.sym} 680 0 0 0 {name=XCP32B W=2.5 L=2.5 m=16}
N 680 -30 680 -60 {lab=TOPP}
C {lab_pin.sym} 680 -60 3 0 {name=l7 sig_type=std_logic lab=TOPP}
N 680 30 680 60 {lab=BP32B}
C {lab_pin.sym} 680 60 1 0 {name=l8 sig_type=std_logic lab=BP32B}
C {./mim_unit.sym} 840 0 0 0 {name=XCP16 W=2.5 L=2.5 m=16}
N 840 -30 840 -60 {lab=TOPP}
C {lab_pin.sym} 840 -60 3 0 {name=l9 sig_type=std_logic lab=TOPP}
N 840 30 840 60 {lab=BP16}
C {lab_pin.sym} 840 60 1 0 {name=l10 sig_type=std_logic lab=BP16}
C {./mim_unit.sym} 1000 0 0 0 {name=XCP8 W=2.5 L=2.5 m=8}
N 1000 -30 1000 -60 {lab=TOPP}
C {lab_pin.sym} 1000 -60 3 0 {name=l11 sig_type=std_logic lab=TOPP}
N 1000 30 1000 60 {lab=BP8}
C {lab_pin.sym} 1000 60 1 0 {name=l12 sig_type=std_logic lab=BP8}
C {./mim_unit.sym} 1160 0 0 0 {name=XCP5 W=2.5 L=2.5 m=5}
N 1160 -30 1160 -60 {lab=TOPP}
C {lab_pin.sym} 1160 -60 3 0 {name=l13 sig_type=std_logic lab=TOPP}
N 1160 30 1160 60 {lab=BP5}
C {lab_pin.sym} 1160 60 1 0 {name=l14 sig_type=std_logic lab=BP5}
C {./mim_unit.sym} 1320 0 0 0 {name=XCP3 W=2.5 L=2.5 m=3}
N 1320 -30 1320 -60 {lab=TOPP}
C {lab_pin.sym} 1320 -60 3 0 {name=l15 sig_type=std_logic lab=TOPP}
N 1320 30 1320 60 {lab=BP3}
C {lab_pin.sym} 1320 60 1 0 {name=l16 sig_type=std_logic lab=BP3}
C {./mim_unit.sym} 1480 0 0 0 {name=XCP2 W=2.5 L=2.5 m=2}
N 1480 -30 1480 -60 {lab=TOPP}
C {lab_pin.sym} 1480 -60 3 0 {name=l17 sig_type=std_logic lab=TOPP}
N 1480 30 1480 60 {lab=BP2}
C {lab_pin.sym} 1480 60 1 0 {name=l18 sig_type=std_logic lab=BP2}
C {./mim_unit.sym} 1640 0 0 0 {name=XCP1 W=2.5 L=2.5 m=1}
N 1640 -30 1640 -60 {lab=TOPP}
C {lab_pin.sym} 1640 -60 3 0 {name=l19 sig_type=std_logic lab=TOPP}
N 1640 30 1640 60 {lab=BP1}
C {lab_pin.sym} 1640 60 1 0 {name=l20 sig_type=std_logic lab=BP1}
C {./mim_unit.sym} 1800 0 0 0 {name=XCPD W=2.5 L=2.5 m=1}
N 1800 -30 1800 -60 {lab=TOPP}
C {lab_pin.sym} 1800 -60 3 0 {name=l21 sig_type=std_logic lab=TOPP}
N 1800 30 1800 60 {lab=AVSS}
C {lab_pin.sym} 1800 60 1 0 {name=l22 sig_type=std_logic lab=AVSS}
C {./mim_unit.sym} 200 200 0 0 {name=XCN60A W=2.5 L=2.5 m=30}
N 200 170 200 140 {lab=TOPN}
C {lab_pin.sym} 200 140 3 0 {name=l23 sig_type=std_logic lab=TOPN}
N 200 230 200 260 {lab=BN60A}
C {lab_pin.sym} 200 260 1 0 {name=l24 sig_type=std_logic lab=BN60A}
C {./mim_unit.sym} 360 200 0 0 {name=XCN60B W=2.5 L=2.5 m=30}
N 360 170 360 140 {lab=TOPN}
C {lab_pin.sym} 360 140 3 0 {name=l25 sig_type=std_logic lab=TOPN}
N 360 230 360 260 {lab=BN60B}
C {lab_pin.sym} 360 260 1 0 {name=l26 sig_type=std_logic lab=BN60B}
C {./mim_unit.sym} 520 200 0 0 {name=XCN32A W=2.5 L=2.5 m=16}
N 520 170 520 140 {lab=TOPN}
C {lab_pin.sym} 520 140 3 0 {name=l27 sig_type=std_logic lab=TOPN}
N 520 230 520 260 {lab=BN32A}
C {lab_pin.sym} 520 260 1 0 {name=l28 sig_type=std_logic lab=BN32A}
C {./mim_unit.sym} 680 200 0 0 {name=XCN32B W=2.5 L=2.5 m=16}
N 680 170 680 140 {lab=TOPN}
C {lab_pin.sym} 680 140 3 0 {name=l29 sig_type=std_logic lab=TOPN}
N 680 230 680 260 {lab=BN32B}
C {lab_pin.sym} 680 260 1 0 {name=l30 sig_type=std_logic lab=BN32B}
C {./mim_unit.sym} 840 200 0 0 {name=XCN16 W=2.5 L=2.5 m=16}
N 840 170 840 140 {lab=TOPN}
C {lab_pin.sym} 840 140 3 0 {name=l31 sig_type=std_logic lab=TOPN}
N 840 230 840 260 {lab=BN16}
C {lab_pin.sym} 840 260 1 0 {name=l32 sig_type=std_logic lab=BN16}
C {./mim_unit.sym} 1000 200 0 0 {name=XCN8 W=2.5 L=2.5 m=8}
N 1000 170 1000 140 {lab=TOPN}
C {lab_pin.sym} 1000 140 3 0 {name=l33 sig_type=std_logic lab=TOPN}
N 1000 230 1000 260 {lab=BN8}
C {lab_pin.sym} 1000 260 1 0 {name=l34 sig_type=std_logic lab=BN8}
C {./mim_unit.sym} 1160 200 0 0 {name=XCN5 W=2.5 L=2.5 m=5}
N 1160 170 1160 140 {lab=TOPN}
C {lab_pin.sym} 1160 140 3 0 {name=l35 sig_type=std_logic lab=TOPN}
N 1160 230 1160 260 {lab=BN5}
C {lab_pin.sym} 1160 260 1 0 {name=l36 sig_type=std_logic lab=BN5}
C {./mim_unit.sym} 1320 200 0 0 {name=XCN3 W=2.5 L=2.5 m=3}
N 1320 170 1320 140 {lab=TOPN}
C {lab_pin.sym} 1320 140 3 0 {name=l37 sig_type=std_logic lab=TOPN}
N 1320 230 1320 260 {lab=BN3}
C {lab_pin.sym} 1320 260 1 0 {name=l38 sig_type=std_logic lab=BN3}
C {./mim_unit.sym} 1480 200 0 0 {name=XCN2 W=2.5 L=2.5 m=2}
N 1480 170 1480 140 {lab=TOPN}
C {lab_pin.sym} 1480 140 3 0 {name=l39 sig_type=std_logic lab=TOPN}
N 1480 230 1480 260 {lab=BN2}
C {lab_pin.sym} 1480 260 1 0 {name=l40 sig_type=std_logic lab=BN2}
C {./mim_unit.sym} 1640 200 0 0 {name=XCN1 W=2.5 L=2.5 m=1}
N 1640 170 1640 140 {lab=TOPN}
C {lab_pin.sym} 1640 140 3 0 {name=l41 sig_type=std_logic lab=TOPN}
N 1640 230 1640 260 {lab=BN1}
C {lab_pin.sym} 1640 260 1 0 {name=l42 sig_type=std_logic lab=BN1}
C {./mim_unit.sym} 1800 200 0 0 {name=XCND W=2.5 L=2.5 m=1}
N 1800 170 1800 140 {lab=TOPN}
C {lab_pin.sym} 1800 140 3 0 {name=l43 sig_type=std_logic lab=TOPN}
N 1800 230 1800 260 {lab=AVSS}
C {lab_pin.sym} 1800 260 1 0 {name=l44 sig_type=std_logic lab=AVSS}
C {./mim_unit.sym} 1960 0 0 0 {name=XCRING W=2.5 L=2.5 m=84}
N 1960 -30 1960 -60 {lab=AVSS}
C {lab_pin.sym} 1960 -60 3 0 {name=l45 sig_type=std_logic lab=AVSS}
N 1960 30 1960 60 {lab=AVSS}
C {lab_pin.sym} 1960 60 1 0 {name=l46 sig_type=std_logic lab=AVSS}
C {./bottom_plate_switch.sym} 300 500 0 0 {name=XSP60A WP=2 NFP=64 WN=2 NFN=6 L=0.15}
N 360 500 400 500 {lab=BP60A}
C {lab_pin.sym} 400 500 2 1 {name=l47 sig_type=std_logic lab=BP60A}
N 240 480 200 480 {lab=P60A_GP}
C {lab_pin.sym} 200 480 0 0 {name=l48 sig_type=std_logic lab=P60A_GP}
N 240 520 200 520 {lab=P60A_GN}
C {lab_pin.sym} 200 520 0 0 {name=l49 sig_type=std_logic lab=P60A_GN}
N 300 440 300 410 {lab=VREFP}
C {lab_pin.sym} 300 410 3 0 {name=l50 sig_type=std_logic lab=VREFP}
N 300 560 300 590 {lab=AVSS}
C {lab_pin.sym} 300 590 1 0 {name=l51 sig_type=std_logic lab=AVSS}
C {./bottom_plate_switch.sym} 560 500 0 0 {name=XSP60B WP=2 NFP=64 WN=2 NFN=6 L=0.15}
N 620 500 660 500 {lab=BP60B}
C {lab_pin.sym} 660 500 2 1 {name=l52 sig_type=std_logic lab=BP60B}
N 500 480 460 480 {lab=P60B_GP}
C {lab_pin.sym} 460 480 0 0 {name=l53 sig_type=std_logic lab=P60B_GP}
N 500 520 460 520 {lab=P60B_GN}
C {lab_pin.sym} 460 520 0 0 {name=l54 sig_type=std_logic lab=P60B_GN}
N 560 440 560 410 {lab=VREFP}
C {lab_pin.sym} 560 410 3 0 {name=l55 sig_type=std_logic lab=VREFP}
N 560 560 560 590 {lab=AVSS}
C {lab_pin.sym} 560 590 1 0 {name=l56 sig_type=std_logic lab=AVSS}
C {./bottom_plate_switch.sym} 820 500 0 0 {name=XSP32A WP=2 NFP=32 WN=1.5 NFN=4 L=0.15}
N 880 500 920 500 {lab=BP32A}
C {lab_pin.sym} 920 500 2 1 {name=l57 sig_type=std_logic lab=BP32A}
N 760 480 720 480 {lab=P32A_GP}
C {lab_pin.sym} 720 480 0 0 {name=l58 sig_type=std_logic lab=P32A_GP}
N 760 520 720 520 {lab=P32A_GN}
C {lab_pin.sym} 720 520 0 0 {name=l59 sig_type=std_logic lab=P32A_GN}
N 820 440 820 410 {lab=VREFP}
C {lab_pin.sym} 820 410 3 0 {name=l60 sig_type=std_logic lab=VREFP}
N 820 560 820 590 {lab=AVSS}
C {lab_pin.sym} 820 590 1 0 {name=l61 sig_type=std_logic lab=AVSS}
C {./bottom_plate_switch.sym} 1080 500 0 0 {name=XSP32B WP=2 NFP=32 WN=1.5 NFN=4 L=0.15}
N 1140 500 1180 500 {lab=BP32B}
C {lab_pin.sym} 1180 500 2 1 {name=l62 sig_type=std_logic lab=BP32B}
N 1020 480 980 480 {lab=P32B_GP}
C {lab_pin.sym} 980 480 0 0 {name=l63 sig_type=std_logic lab=P32B_GP}
N 1020 520 980 520 {lab=P32B_GN}
C {lab_pin.sym} 980 520 0 0 {name=l64 sig_type=std_logic lab=P32B_GN}
N 1080 440 1080 410 {lab=VREFP}
C {lab_pin.sym} 1080 410 3 0 {name=l65 sig_type=std_logic lab=VREFP}
N 1080 560 1080 590 {lab=AVSS}
C {lab_pin.sym} 1080 590 1 0 {name=l66 sig_type=std_logic lab=AVSS}
C {./bottom_plate_switch.sym} 1340 500 0 0 {name=XSP16 WP=2 NFP=32 WN=1.5 NFN=4 L=0.15}
N 1400 500 1440 500 {lab=BP16}
C {lab_pin.sym} 1440 500 2 1 {name=l67 sig_type=std_logic lab=BP16}
N 1280 480 1240 480 {lab=P16_GP}
C {lab_pin.sym} 1240 480 0 0 {name=l68 sig_type=std_logic lab=P16_GP}
N 1280 520 1240 520 {lab=P16_GN}
C {lab_pin.sym} 1240 520 0 0 {name=l69 sig_type=std_logic lab=P16_GN}
N 1340 440 1340 410 {lab=VREFP}
C {lab_pin.sym} 1340 410 3 0 {name=l70 sig_type=std_logic lab=VREFP}
N 1340 560 1340 590 {lab=AVSS}
C {lab_pin.sym} 1340 590 1 0 {name=l71 sig_type=std_logic lab=AVSS}
C {./bottom_plate_switch.sym} 1600 500 0 0 {name=XSP8 WP=2 NFP=14 WN=1.2 NFN=2 L=0.15}
N 1660 500 1700 500 {lab=BP8}
C {lab_pin.sym} 1700 500 2 1 {name=l72 sig_type=std_logic lab=BP8}
N 1540 480 1500 480 {lab=P8_GP}
C {lab_pin.sym} 1500 480 0 0 {name=l73 sig_type=std_logic lab=P8_GP}
N 1540 520 1500 520 {lab=P8_GN}
C {lab_pin.sym} 1500 520 0 0 {name=l74 sig_type=std_logic lab=P8_GN}
N 1600 440 1600 410 {lab=VREFP}
C {lab_pin.sym} 1600 410 3 0 {name=l75 sig_type=std_logic lab=VREFP}
N 1600 560 1600 590 {lab=AVSS}
C {lab_pin.sym} 1600 590 1 0 {name=l76 sig_type=std_logic lab=AVSS}
C {./bottom_plate_switch.sym} 1860 500 0 0 {name=XSP5 WP=2 NFP=8 WN=0.8 NFN=2 L=0.15}
N 1920 500 1960 500 {lab=BP5}
C {lab_pin.sym} 1960 500 2 1 {name=l77 sig_type=std_logic lab=BP5}
N 1800 480 1760 480 {lab=P5_GP}
C {lab_pin.sym} 1760 480 0 0 {name=l78 sig_type=std_logic lab=P5_GP}
N 1800 520 1760 520 {lab=P5_GN}
C {lab_pin.sym} 1760 520 0 0 {name=l79 sig_type=std_logic lab=P5_GN}
N 1860 440 1860 410 {lab=VREFP}
C {lab_pin.sym} 1860 410 3 0 {name=l80 sig_type=std_logic lab=VREFP}
N 1860 560 1860 590 {lab=AVSS}
C {lab_pin.sym} 1860 590 1 0 {name=l81 sig_type=std_logic lab=AVSS}
C {./bottom_plate_switch.sym} 2120 500 0 0 {name=XSP3 WP=1.5 NFP=6 WN=0.5 NFN=2 L=0.15}
N 2180 500 2220 500 {lab=BP3}
C {lab_pin.sym} 2220 500 2 1 {name=l82 sig_type=std_logic lab=BP3}
N 2060 480 2020 480 {lab=P3_GP}
C {lab_pin.sym} 2020 480 0 0 {name=l83 sig_type=std_logic lab=P3_GP}
N 2060 520 2020 520 {lab=P3_GN}
C {lab_pin.sym} 2020 520 0 0 {name=l84 sig_type=std_logic lab=P3_GN}
N 2120 440 2120 410 {lab=VREFP}
C {lab_pin.sym} 2120 410 3 0 {name=l85 sig_type=std_logic lab=VREFP}
N 2120 560 2120 590 {lab=AVSS}
C {lab_pin.sym} 2120 590 1 0 {name=l86 sig_type=std_logic lab=AVSS}
C {./bottom_plate_switch.sym} 2380 500 0 0 {name=XSP2 WP=1 NFP=6 WN=0.42 NFN=2 L=0.15}
N 2440 500 2480 500 {lab=BP2}
C {lab_pin.sym} 2480 500 2 1 {name=l87 sig_type=std_logic lab=BP2}
N 2320 480 2280 480 {lab=P2_GP}
C {lab_pin.sym} 2280 480 0 0 {name=l88 sig_type=std_logic lab=P2_GP}
N 2320 520 2280 520 {lab=P2_GN}
C {lab_pin.sym} 2280 520 0 0 {name=l89 sig_type=std_logic lab=P2_GN}
N 2380 440 2380 410 {lab=VREFP}
C {lab_pin.sym} 2380 410 3 0 {name=l90 sig_type=std_logic lab=VREFP}
N 2380 560 2380 590 {lab=AVSS}
C {lab_pin.sym} 2380 590 1 0 {name=l91 sig_type=std_logic lab=AVSS}
C {./bottom_plate_switch.sym} 2640 500 0 0 {name=XSP1 WP=1 NFP=2 WN=0.42 NFN=2 L=0.15}
N 2700 500 2740 500 {lab=BP1}
C {lab_pin.sym} 2740 500 2 1 {name=l92 sig_type=std_logic lab=BP1}
N 2580 480 2540 480 {lab=P1_GP}
C {lab_pin.sym} 2540 480 0 0 {name=l93 sig_type=std_logic lab=P1_GP}
N 2580 520 2540 520 {lab=P1_GN}
C {lab_pin.sym} 2540 520 0 0 {name=l94 sig_type=std_logic lab=P1_GN}
N 2640 440 2640 410 {lab=VREFP}
C {lab_pin.sym} 2640 410 3 0 {name=l95 sig_type=std_logic lab=VREFP}
N 2640 560 2640 590 {lab=AVSS}
C {lab_pin.sym} 2640 590 1 0 {name=l96 sig_type=std_logic lab=AVSS}
C {./bottom_plate_switch.sym} 300 760 0 0 {name=XSN60A WP=2 NFP=64 WN=2 NFN=6 L=0.15}
N 360 760 400 760 {lab=BN60A}
C {lab_pin.sym} 400 760 2 1 {name=l97 sig_type=std_logic lab=BN60A}
N 240 740 200 740 {lab=N60A_GP}
C {lab_pin.sym} 200 740 0 0 {name=l98 sig_type=std_logic lab=N60A_GP}
N 240 780 200 780 {lab=N60A_GN}
C {lab_pin.sym} 200 780 0 0 {name=l99 sig_type=std_logic lab=N60A_GN}
N 300 700 300 670 {lab=VREFP}
C {lab_pin.sym} 300 670 3 0 {name=l100 sig_type=std_logic lab=VREFP}
N 300 820 300 850 {lab=AVSS}
C {lab_pin.sym} 300 850 1 0 {name=l101 sig_type=std_logic lab=AVSS}
C {./bottom_plate_switch.sym} 560 760 0 0 {name=XSN60B WP=2 NFP=64 WN=2 NFN=6 L=0.15}
N 620 760 660 760 {lab=BN60B}
C {lab_pin.sym} 660 760 2 1 {name=l102 sig_type=std_logic lab=BN60B}
N 500 740 460 740 {lab=N60B_GP}
C {lab_pin.sym} 460 740 0 0 {name=l103 sig_type=std_logic lab=N60B_GP}
N 500 780 460 780 {lab=N60B_GN}
C {lab_pin.sym} 460 780 0 0 {name=l104 sig_type=std_logic lab=N60B_GN}
N 560 700 560 670 {lab=VREFP}
C {lab_pin.sym} 560 670 3 0 {name=l105 sig_type=std_logic lab=VREFP}
N 560 820 560 850 {lab=AVSS}
C {lab_pin.sym} 560 850 1 0 {name=l106 sig_type=std_logic lab=AVSS}
C {./bottom_plate_switch.sym} 820 760 0 0 {name=XSN32A WP=2 NFP=32 WN=1.5 NFN=4 L=0.15}
N 880 760 920 760 {lab=BN32A}
C {lab_pin.sym} 920 760 2 1 {name=l107 sig_type=std_logic lab=BN32A}
N 760 740 720 740 {lab=N32A_GP}
C {lab_pin.sym} 720 740 0 0 {name=l108 sig_type=std_logic lab=N32A_GP}
N 760 780 720 780 {lab=N32A_GN}
C {lab_pin.sym} 720 780 0 0 {name=l109 sig_type=std_logic lab=N32A_GN}
N 820 700 820 670 {lab=VREFP}
C {lab_pin.sym} 820 670 3 0 {name=l110 sig_type=std_logic lab=VREFP}
N 820 820 820 850 {lab=AVSS}
C {lab_pin.sym} 820 850 1 0 {name=l111 sig_type=std_logic lab=AVSS}
C {./bottom_plate_switch.sym} 1080 760 0 0 {name=XSN32B WP=2 NFP=32 WN=1.5 NFN=4 L=0.15}
N 1140 760 1180 760 {lab=BN32B}
C {lab_pin.sym} 1180 760 2 1 {name=l112 sig_type=std_logic lab=BN32B}
N 1020 740 980 740 {lab=N32B_GP}
C {lab_pin.sym} 980 740 0 0 {name=l113 sig_type=std_logic lab=N32B_GP}
N 1020 780 980 780 {lab=N32B_GN}
C {lab_pin.sym} 980 780 0 0 {name=l114 sig_type=std_logic lab=N32B_GN}
N 1080 700 1080 670 {lab=VREFP}
C {lab_pin.sym} 1080 670 3 0 {name=l115 sig_type=std_logic lab=VREFP}
N 1080 820 1080 850 {lab=AVSS}
C {lab_pin.sym} 1080 850 1 0 {name=l116 sig_type=std_logic lab=AVSS}
C {./bottom_plate_switch.sym} 1340 760 0 0 {name=XSN16 WP=2 NFP=32 WN=1.5 NFN=4 L=0.15}
N 1400 760 1440 760 {lab=BN16}
C {lab_pin.sym} 1440 760 2 1 {name=l117 sig_type=std_logic lab=BN16}
N 1280 740 1240 740 {lab=N16_GP}
C {lab_pin.sym} 1240 740 0 0 {name=l118 sig_type=std_logic lab=N16_GP}
N 1280 780 1240 780 {lab=N16_GN}
C {lab_pin.sym} 1240 780 0 0 {name=l119 sig_type=std_logic lab=N16_GN}
N 1340 700 1340 670 {lab=VREFP}
C {lab_pin.sym} 1340 670 3 0 {name=l120 sig_type=std_logic lab=VREFP}
N 1340 820 1340 850 {lab=AVSS}
C {lab_pin.sym} 1340 850 1 0 {name=l121 sig_type=std_logic lab=AVSS}
C {./bottom_plate_switch.sym} 1600 760 0 0 {name=XSN8 WP=2 NFP=14 WN=1.2 NFN=2 L=0.15}
N 1660 760 1700 760 {lab=BN8}
C {lab_pin.sym} 1700 760 2 1 {name=l122 sig_type=std_logic lab=BN8}
N 1540 740 1500 740 {lab=N8_GP}
C {lab_pin.sym} 1500 740 0 0 {name=l123 sig_type=std_logic lab=N8_GP}
N 1540 780 1500 780 {lab=N8_GN}
C {lab_pin.sym} 1500 780 0 0 {name=l124 sig_type=std_logic lab=N8_GN}
N 1600 700 1600 670 {lab=VREFP}
C {lab_pin.sym} 1600 670 3 0 {name=l125 sig_type=std_logic lab=VREFP}
N 1600 820 1600 850 {lab=AVSS}
C {lab_pin.sym} 1600 850 1 0 {name=l126 sig_type=std_logic lab=AVSS}
C {./bottom_plate_switch.sym} 1860 760 0 0 {name=XSN5 WP=2 NFP=8 WN=0.8 NFN=2 L=0.15}
N 1920 760 1960 760 {lab=BN5}
C {lab_pin.sym} 1960 760 2 1 {name=l127 sig_type=std_logic lab=BN5}
N 1800 740 1760 740 {lab=N5_GP}
C {lab_pin.sym} 1760 740 0 0 {name=l128 sig_type=std_logic lab=N5_GP}
N 1800 780 1760 780 {lab=N5_GN}
C {lab_pin.sym} 1760 780 0 0 {name=l129 sig_type=std_logic lab=N5_GN}
N 1860 700 1860 670 {lab=VREFP}
C {lab_pin.sym} 1860 670 3 0 {name=l130 sig_type=std_logic lab=VREFP}
N 1860 820 1860 850 {lab=AVSS}
C {lab_pin.sym} 1860 850 1 0 {name=l131 sig_type=std_logic lab=AVSS}
C {./bottom_plate_switch.sym} 2120 760 0 0 {name=XSN3 WP=1.5 NFP=6 WN=0.5 NFN=2 L=0.15}
N 2180 760 2220 760 {lab=BN3}
C {lab_pin.sym} 2220 760 2 1 {name=l132 sig_type=std_logic lab=BN3}
N 2060 740 2020 740 {lab=N3_GP}
C {lab_pin.sym} 2020 740 0 0 {name=l133 sig_type=std_logic lab=N3_GP}
N 2060 780 2020 780 {lab=N3_GN}
C {lab_pin.sym} 2020 780 0 0 {name=l134 sig_type=std_logic lab=N3_GN}
N 2120 700 2120 670 {lab=VREFP}
C {lab_pin.sym} 2120 670 3 0 {name=l135 sig_type=std_logic lab=VREFP}
N 2120 820 2120 850 {lab=AVSS}
C {lab_pin.sym} 2120 850 1 0 {name=l136 sig_type=std_logic lab=AVSS}
C {./bottom_plate_switch.sym} 2380 760 0 0 {name=XSN2 WP=1 NFP=6 WN=0.42 NFN=2 L=0.15}
N 2440 760 2480 760 {lab=BN2}
C {lab_pin.sym} 2480 760 2 1 {name=l137 sig_type=std_logic lab=BN2}
N 2320 740 2280 740 {lab=N2_GP}
C {lab_pin.sym} 2280 740 0 0 {name=l138 sig_type=std_logic lab=N2_GP}
N 2320 780 2280 780 {lab=N2_GN}
C {lab_pin.sym} 2280 780 0 0 {name=l139 sig_type=std_logic lab=N2_GN}
N 2380 700 2380 670 {lab=VREFP}
C {lab_pin.sym} 2380 670 3 0 {name=l140 sig_type=std_logic lab=VREFP}
N 2380 820 2380 850 {lab=AVSS}
C {lab_pin.sym} 2380 850 1 0 {name=l141 sig_type=std_logic lab=AVSS}
C {./bottom_plate_switch.sym} 2640 760 0 0 {name=XSN1 WP=1 NFP=2 WN=0.42 NFN=2 L=0.15}
N 2700 760 2740 760 {lab=BN1}
C {lab_pin.sym} 2740 760 2 1 {name=l142 sig_type=std_logic lab=BN1}
N 2580 740 2540 740 {lab=N1_GP}
C {lab_pin.sym} 2540 740 0 0 {name=l143 sig_type=std_logic lab=N1_GP}
N 2580 780 2540 780 {lab=N1_GN}
C {lab_pin.sym} 2540 780 0 0 {name=l144 sig_type=std_logic lab=N1_GN}
N 2640 700 2640 670 {lab=VREFP}
C {lab_pin.sym} 2640 670 3 0 {name=l145 sig_type=std_logic lab=VREFP}
N 2640 820 2640 850 {lab=AVSS}
C {lab_pin.sym} 2640 850 1 0 {name=l146 sig_type=std_logic lab=AVSS}
C {./bootstrap_switch.sym} 300 1100 0 0 {name=XSAMPP WF=2 WN=0.42 WD=1 L=0.15 WS=1.8 NS=6 NC=1 NB=1 NTN=2 NTP=4 NP=1 ND=2 NI=2 NIP=2 LND=0.15 LK=0.15 SBW=10 SBL=12 SDW=10 SDL=7.2 SK=5 SL=2.5 SPL=2.8 NFO=2}
N 220 1040 180 1040 {lab=VINP}
C {lab_pin.sym} 180 1040 0 0 {name=l147 sig_type=std_logic lab=VINP}
N 380 1100 420 1100 {lab=TOPP}
C {lab_pin.sym} 420 1100 2 1 {name=l148 sig_type=std_logic lab=TOPP}
N 220 1080 180 1080 {lab=TRACK}
C {lab_pin.sym} 180 1080 0 0 {name=l149 sig_type=std_logic lab=TRACK}
N 220 1120 180 1120 {lab=BOOST}
C {lab_pin.sym} 180 1120 0 0 {name=l150 sig_type=std_logic lab=BOOST}
N 300 1000 300 970 {lab=AVDD}
C {lab_pin.sym} 300 970 3 0 {name=l152 sig_type=std_logic lab=AVDD}
N 300 1200 300 1230 {lab=AVSS}
C {lab_pin.sym} 300 1230 1 0 {name=l153 sig_type=std_logic lab=AVSS}
C {./bootstrap_switch.sym} 700 1100 0 0 {name=XSAMPN WF=2 WN=0.42 WD=1 L=0.15 WS=1.8 NS=6 NC=1 NB=1 NTN=2 NTP=4 NP=1 ND=2 NI=2 NIP=2 LND=0.15 LK=0.15 SBW=10 SBL=12 SDW=10 SDL=7.2 SK=5 SL=2.5 SPL=2.8 NFO=2}
N 620 1040 580 1040 {lab=VINN}
C {lab_pin.sym} 580 1040 0 0 {name=l154 sig_type=std_logic lab=VINN}
N 780 1100 820 1100 {lab=TOPN}
C {lab_pin.sym} 820 1100 2 1 {name=l155 sig_type=std_logic lab=TOPN}
N 620 1080 580 1080 {lab=TRACK}
C {lab_pin.sym} 580 1080 0 0 {name=l156 sig_type=std_logic lab=TRACK}
N 620 1120 580 1120 {lab=BOOST}
C {lab_pin.sym} 580 1120 0 0 {name=l157 sig_type=std_logic lab=BOOST}
N 700 1000 700 970 {lab=AVDD}
C {lab_pin.sym} 700 970 3 0 {name=l159 sig_type=std_logic lab=AVDD}
N 700 1200 700 1230 {lab=AVSS}
C {lab_pin.sym} 700 1230 1 0 {name=l160 sig_type=std_logic lab=AVSS}
