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
T {Written by raptil.blocks.slice from the four blocks' ports} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -600 0 0 1 {name=p1 lab=VINP}
C {iopin.sym} -600 40 0 1 {name=p2 lab=VINN}
C {iopin.sym} -600 80 0 1 {name=p3 lab=VREF_IN}
C {iopin.sym} -600 120 0 1 {name=p4 lab=IBIAS}
C {iopin.sym} -600 160 0 1 {name=p5 lab=CLK}
C {iopin.sym} -600 200 0 1 {name=p6 lab=OUTP}
C {iopin.sym} -600 240 0 1 {name=p7 lab=OUTN}
C {iopin.sym} -600 280 0 1 {name=p8 lab=P60A_REF}
C {iopin.sym} -600 320 0 1 {name=p9 lab=P60B_REF}
C {iopin.sym} -600 360 0 1 {name=p10 lab=P32A_REF}
C {iopin.sym} -600 400 0 1 {name=p11 lab=P32B_REF}
C {iopin.sym} -600 440 0 1 {name=p12 lab=P16_REF}
C {iopin.sym} -600 480 0 1 {name=p13 lab=P8_REF}
C {iopin.sym} -600 520 0 1 {name=p14 lab=P5_REF}
C {iopin.sym} -600 560 0 1 {name=p15 lab=P3_REF}
C {iopin.sym} -600 600 0 1 {name=p16 lab=P2_REF}
C {iopin.sym} -600 640 0 1 {name=p17 lab=P1_REF}
C {iopin.sym} -600 680 0 1 {name=p18 lab=N60A_REF}
C {iopin.sym} -600 720 0 1 {name=p19 lab=N60B_REF}
C {iopin.sym} -600 760 0 1 {name=p20 lab=N32A_REF}
C {iopin.sym} -600 800 0 1 {name=p21 lab=N32B_REF}
C {iopin.sym} -600 840 0 1 {name=p22 lab=N16_REF}
C {iopin.sym} -600 880 0 1 {name=p23 lab=N8_REF}
C {iopin.sym} -600 920 0 1 {name=p24 lab=N5_REF}
C {iopin.sym} -600 960 0 1 {name=p25 lab=N3_REF}
C {iopin.sym} -600 1000 0 1 {name=p26 lab=N2_REF}
C {iopin.sym} -600 1040 0 1 {name=p27 lab=N1_REF}
C {iopin.sym} -600 1080 0 1 {name=p28 lab=TRACK}
C {iopin.sym} -600 1120 0 1 {name=p29 lab=BOOST}
C {iopin.sym} -600 1160 0 1 {name=p30 lab=AVDD}
C {iopin.sym} -600 1200 0 1 {name=p31 lab=DVDD}
C {iopin.sym} -600 1240 0 1 {name=p32 lab=AVSS}
C {sar_cdac.sym} 0 0 0 0 {name=XCDAC}
C {lab_pin.sym} -140 0 0 1 {name=l0_0 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} -140 20 0 1 {name=l0_1 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} -140 40 0 1 {name=l0_2 sig_type=std_logic lab=BP60A}
C {lab_pin.sym} -140 60 0 1 {name=l0_3 sig_type=std_logic lab=BP60B}
C {lab_pin.sym} -140 80 0 1 {name=l0_4 sig_type=std_logic lab=BP32A}
C {lab_pin.sym} -140 100 0 1 {name=l0_5 sig_type=std_logic lab=BP32B}
C {lab_pin.sym} -140 120 0 1 {name=l0_6 sig_type=std_logic lab=BP16}
C {lab_pin.sym} -140 140 0 1 {name=l0_7 sig_type=std_logic lab=BP8}
C {lab_pin.sym} -140 160 0 1 {name=l0_8 sig_type=std_logic lab=BP5}
C {lab_pin.sym} -140 180 0 1 {name=l0_9 sig_type=std_logic lab=BP3}
C {lab_pin.sym} -140 200 0 1 {name=l0_10 sig_type=std_logic lab=BP2}
C {lab_pin.sym} -140 220 0 1 {name=l0_11 sig_type=std_logic lab=BP1}
C {lab_pin.sym} -140 240 0 1 {name=l0_12 sig_type=std_logic lab=BN60A}
C {lab_pin.sym} -140 260 0 1 {name=l0_13 sig_type=std_logic lab=BN60B}
C {lab_pin.sym} -140 280 0 1 {name=l0_14 sig_type=std_logic lab=BN32A}
C {lab_pin.sym} -140 300 0 1 {name=l0_15 sig_type=std_logic lab=BN32B}
C {lab_pin.sym} -140 320 0 1 {name=l0_16 sig_type=std_logic lab=BN16}
C {lab_pin.sym} -140 340 0 1 {name=l0_17 sig_type=std_logic lab=BN8}
C {lab_pin.sym} -140 360 0 1 {name=l0_18 sig_type=std_logic lab=BN5}
C {lab_pin.sym} -140 380 0 1 {name=l0_19 sig_type=std_logic lab=BN3}
C {lab_pin.sym} -140 400 0 1 {name=l0_20 sig_type=std_logic lab=BN2}
C {lab_pin.sym} -140 420 0 1 {name=l0_21 sig_type=std_logic lab=BN1}
C {lab_pin.sym} -140 440 0 1 {name=l0_22 sig_type=std_logic lab=P60A_GP}
C {lab_pin.sym} -140 460 0 1 {name=l0_23 sig_type=std_logic lab=P60A_GN}
C {lab_pin.sym} -140 480 0 1 {name=l0_24 sig_type=std_logic lab=P60B_GP}
C {lab_pin.sym} -140 500 0 1 {name=l0_25 sig_type=std_logic lab=P60B_GN}
C {lab_pin.sym} -140 520 0 1 {name=l0_26 sig_type=std_logic lab=P32A_GP}
C {lab_pin.sym} -140 540 0 1 {name=l0_27 sig_type=std_logic lab=P32A_GN}
C {lab_pin.sym} -140 560 0 1 {name=l0_28 sig_type=std_logic lab=P32B_GP}
C {lab_pin.sym} -140 580 0 1 {name=l0_29 sig_type=std_logic lab=P32B_GN}
C {lab_pin.sym} -140 600 0 1 {name=l0_30 sig_type=std_logic lab=P16_GP}
C {lab_pin.sym} -140 620 0 1 {name=l0_31 sig_type=std_logic lab=P16_GN}
C {lab_pin.sym} 140 0 0 1 {name=l0_32 sig_type=std_logic lab=P8_GP}
C {lab_pin.sym} 140 20 0 1 {name=l0_33 sig_type=std_logic lab=P8_GN}
C {lab_pin.sym} 140 40 0 1 {name=l0_34 sig_type=std_logic lab=P5_GP}
C {lab_pin.sym} 140 60 0 1 {name=l0_35 sig_type=std_logic lab=P5_GN}
C {lab_pin.sym} 140 80 0 1 {name=l0_36 sig_type=std_logic lab=P3_GP}
C {lab_pin.sym} 140 100 0 1 {name=l0_37 sig_type=std_logic lab=P3_GN}
C {lab_pin.sym} 140 120 0 1 {name=l0_38 sig_type=std_logic lab=P2_GP}
C {lab_pin.sym} 140 140 0 1 {name=l0_39 sig_type=std_logic lab=P2_GN}
C {lab_pin.sym} 140 160 0 1 {name=l0_40 sig_type=std_logic lab=P1_GP}
C {lab_pin.sym} 140 180 0 1 {name=l0_41 sig_type=std_logic lab=P1_GN}
C {lab_pin.sym} 140 200 0 1 {name=l0_42 sig_type=std_logic lab=N60A_GP}
C {lab_pin.sym} 140 220 0 1 {name=l0_43 sig_type=std_logic lab=N60A_GN}
C {lab_pin.sym} 140 240 0 1 {name=l0_44 sig_type=std_logic lab=N60B_GP}
C {lab_pin.sym} 140 260 0 1 {name=l0_45 sig_type=std_logic lab=N60B_GN}
C {lab_pin.sym} 140 280 0 1 {name=l0_46 sig_type=std_logic lab=N32A_GP}
C {lab_pin.sym} 140 300 0 1 {name=l0_47 sig_type=std_logic lab=N32A_GN}
C {lab_pin.sym} 140 320 0 1 {name=l0_48 sig_type=std_logic lab=N32B_GP}
C {lab_pin.sym} 140 340 0 1 {name=l0_49 sig_type=std_logic lab=N32B_GN}
C {lab_pin.sym} 140 360 0 1 {name=l0_50 sig_type=std_logic lab=N16_GP}
C {lab_pin.sym} 140 380 0 1 {name=l0_51 sig_type=std_logic lab=N16_GN}
C {lab_pin.sym} 140 400 0 1 {name=l0_52 sig_type=std_logic lab=N8_GP}
C {lab_pin.sym} 140 420 0 1 {name=l0_53 sig_type=std_logic lab=N8_GN}
C {lab_pin.sym} 140 440 0 1 {name=l0_54 sig_type=std_logic lab=N5_GP}
C {lab_pin.sym} 140 460 0 1 {name=l0_55 sig_type=std_logic lab=N5_GN}
C {lab_pin.sym} 140 480 0 1 {name=l0_56 sig_type=std_logic lab=N3_GP}
C {lab_pin.sym} 140 500 0 1 {name=l0_57 sig_type=std_logic lab=N3_GN}
C {lab_pin.sym} 140 520 0 1 {name=l0_58 sig_type=std_logic lab=N2_GP}
C {lab_pin.sym} 140 540 0 1 {name=l0_59 sig_type=std_logic lab=N2_GN}
C {lab_pin.sym} 140 560 0 1 {name=l0_60 sig_type=std_logic lab=N1_GP}
C {lab_pin.sym} 140 580 0 1 {name=l0_61 sig_type=std_logic lab=N1_GN}
C {lab_pin.sym} 140 600 0 1 {name=l0_62 sig_type=std_logic lab=VINP}
C {lab_pin.sym} 140 620 0 1 {name=l0_63 sig_type=std_logic lab=VINN}
C {lab_pin.sym} 140 640 0 1 {name=l0_64 sig_type=std_logic lab=TRACK_G}
C {lab_pin.sym} 140 660 0 1 {name=l0_65 sig_type=std_logic lab=BOOST_G}
C {lab_pin.sym} 140 700 0 1 {name=l0_66 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 140 720 0 1 {name=l0_67 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 140 740 0 1 {name=l0_68 sig_type=std_logic lab=AVSS}
C {sar_comparator.sym} 800 0 0 0 {name=XCMP}
C {lab_pin.sym} 660 0 0 1 {name=l1_0 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 660 30 0 1 {name=l1_1 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 660 60 0 1 {name=l1_2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 940 0 0 1 {name=l1_3 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 940 30 0 1 {name=l1_4 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 660 90 0 1 {name=l1_5 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 660 120 0 1 {name=l1_6 sig_type=std_logic lab=AVSS}
C {ref_buffer.sym} 1600 0 0 0 {name=XBUF}
C {lab_pin.sym} 1460 0 0 1 {name=l2_0 sig_type=std_logic lab=VREF_IN}
C {lab_pin.sym} 1460 30 0 1 {name=l2_1 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1740 0 0 1 {name=l2_2 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 1460 60 0 1 {name=l2_3 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1460 90 0 1 {name=l2_4 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1460 120 0 1 {name=l2_5 sig_type=std_logic lab=AVSS}
C {sar_drivers.sym} 2400 0 0 0 {name=XDRV}
C {lab_pin.sym} 2260 0 0 1 {name=l3_0 sig_type=std_logic lab=P60A_REF}
C {lab_pin.sym} 2260 20 0 1 {name=l3_1 sig_type=std_logic lab=P60B_REF}
C {lab_pin.sym} 2260 40 0 1 {name=l3_2 sig_type=std_logic lab=P32A_REF}
C {lab_pin.sym} 2260 60 0 1 {name=l3_3 sig_type=std_logic lab=P32B_REF}
C {lab_pin.sym} 2260 80 0 1 {name=l3_4 sig_type=std_logic lab=P16_REF}
C {lab_pin.sym} 2260 100 0 1 {name=l3_5 sig_type=std_logic lab=P8_REF}
C {lab_pin.sym} 2260 120 0 1 {name=l3_6 sig_type=std_logic lab=P5_REF}
C {lab_pin.sym} 2260 140 0 1 {name=l3_7 sig_type=std_logic lab=P3_REF}
C {lab_pin.sym} 2260 160 0 1 {name=l3_8 sig_type=std_logic lab=P2_REF}
C {lab_pin.sym} 2260 180 0 1 {name=l3_9 sig_type=std_logic lab=P1_REF}
C {lab_pin.sym} 2260 200 0 1 {name=l3_10 sig_type=std_logic lab=N60A_REF}
C {lab_pin.sym} 2260 220 0 1 {name=l3_11 sig_type=std_logic lab=N60B_REF}
C {lab_pin.sym} 2260 240 0 1 {name=l3_12 sig_type=std_logic lab=N32A_REF}
C {lab_pin.sym} 2260 260 0 1 {name=l3_13 sig_type=std_logic lab=N32B_REF}
C {lab_pin.sym} 2260 280 0 1 {name=l3_14 sig_type=std_logic lab=N16_REF}
C {lab_pin.sym} 2260 300 0 1 {name=l3_15 sig_type=std_logic lab=N8_REF}
C {lab_pin.sym} 2260 320 0 1 {name=l3_16 sig_type=std_logic lab=N5_REF}
C {lab_pin.sym} 2260 340 0 1 {name=l3_17 sig_type=std_logic lab=N3_REF}
C {lab_pin.sym} 2260 360 0 1 {name=l3_18 sig_type=std_logic lab=N2_REF}
C {lab_pin.sym} 2260 380 0 1 {name=l3_19 sig_type=std_logic lab=N1_REF}
C {lab_pin.sym} 2260 400 0 1 {name=l3_20 sig_type=std_logic lab=P60A_GP}
C {lab_pin.sym} 2260 420 0 1 {name=l3_21 sig_type=std_logic lab=P60A_GN}
C {lab_pin.sym} 2260 440 0 1 {name=l3_22 sig_type=std_logic lab=P60B_GP}
C {lab_pin.sym} 2260 460 0 1 {name=l3_23 sig_type=std_logic lab=P60B_GN}
C {lab_pin.sym} 2260 480 0 1 {name=l3_24 sig_type=std_logic lab=P32A_GP}
C {lab_pin.sym} 2260 500 0 1 {name=l3_25 sig_type=std_logic lab=P32A_GN}
C {lab_pin.sym} 2260 520 0 1 {name=l3_26 sig_type=std_logic lab=P32B_GP}
C {lab_pin.sym} 2260 540 0 1 {name=l3_27 sig_type=std_logic lab=P32B_GN}
C {lab_pin.sym} 2260 560 0 1 {name=l3_28 sig_type=std_logic lab=P16_GP}
C {lab_pin.sym} 2260 580 0 1 {name=l3_29 sig_type=std_logic lab=P16_GN}
C {lab_pin.sym} 2260 600 0 1 {name=l3_30 sig_type=std_logic lab=P8_GP}
C {lab_pin.sym} 2260 620 0 1 {name=l3_31 sig_type=std_logic lab=P8_GN}
C {lab_pin.sym} 2260 640 0 1 {name=l3_32 sig_type=std_logic lab=P5_GP}
C {lab_pin.sym} 2260 660 0 1 {name=l3_33 sig_type=std_logic lab=P5_GN}
C {lab_pin.sym} 2260 680 0 1 {name=l3_34 sig_type=std_logic lab=P3_GP}
C {lab_pin.sym} 2260 700 0 1 {name=l3_35 sig_type=std_logic lab=P3_GN}
C {lab_pin.sym} 2260 720 0 1 {name=l3_36 sig_type=std_logic lab=P2_GP}
C {lab_pin.sym} 2260 740 0 1 {name=l3_37 sig_type=std_logic lab=P2_GN}
C {lab_pin.sym} 2260 760 0 1 {name=l3_38 sig_type=std_logic lab=P1_GP}
C {lab_pin.sym} 2260 780 0 1 {name=l3_39 sig_type=std_logic lab=P1_GN}
C {lab_pin.sym} 2260 800 0 1 {name=l3_40 sig_type=std_logic lab=N60A_GP}
C {lab_pin.sym} 2260 820 0 1 {name=l3_41 sig_type=std_logic lab=N60A_GN}
C {lab_pin.sym} 2260 840 0 1 {name=l3_42 sig_type=std_logic lab=N60B_GP}
C {lab_pin.sym} 2260 860 0 1 {name=l3_43 sig_type=std_logic lab=N60B_GN}
C {lab_pin.sym} 2260 880 0 1 {name=l3_44 sig_type=std_logic lab=N32A_GP}
C {lab_pin.sym} 2260 900 0 1 {name=l3_45 sig_type=std_logic lab=N32A_GN}
C {lab_pin.sym} 2260 920 0 1 {name=l3_46 sig_type=std_logic lab=N32B_GP}
C {lab_pin.sym} 2260 940 0 1 {name=l3_47 sig_type=std_logic lab=N32B_GN}
C {lab_pin.sym} 2260 960 0 1 {name=l3_48 sig_type=std_logic lab=N16_GP}
C {lab_pin.sym} 2260 980 0 1 {name=l3_49 sig_type=std_logic lab=N16_GN}
C {lab_pin.sym} 2260 1000 0 1 {name=l3_50 sig_type=std_logic lab=N8_GP}
C {lab_pin.sym} 2260 1020 0 1 {name=l3_51 sig_type=std_logic lab=N8_GN}
C {lab_pin.sym} 2260 1040 0 1 {name=l3_52 sig_type=std_logic lab=N5_GP}
C {lab_pin.sym} 2260 1060 0 1 {name=l3_53 sig_type=std_logic lab=N5_GN}
C {lab_pin.sym} 2260 1080 0 1 {name=l3_54 sig_type=std_logic lab=N3_GP}
C {lab_pin.sym} 2260 1100 0 1 {name=l3_55 sig_type=std_logic lab=N3_GN}
C {lab_pin.sym} 2260 1120 0 1 {name=l3_56 sig_type=std_logic lab=N2_GP}
C {lab_pin.sym} 2260 1140 0 1 {name=l3_57 sig_type=std_logic lab=N2_GN}
C {lab_pin.sym} 2260 1160 0 1 {name=l3_58 sig_type=std_logic lab=N1_GP}
C {lab_pin.sym} 2260 1180 0 1 {name=l3_59 sig_type=std_logic lab=N1_GN}
C {lab_pin.sym} 2260 1200 0 1 {name=l3_60 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 2260 1220 0 1 {name=l3_61 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 2260 1240 0 1 {name=l3_62 sig_type=std_logic lab=TRACK_G}
C {lab_pin.sym} 2260 1260 0 1 {name=l3_63 sig_type=std_logic lab=BOOST_G}
C {lab_pin.sym} 2260 1280 0 1 {name=l3_64 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2260 1300 0 1 {name=l3_65 sig_type=std_logic lab=AVSS}
