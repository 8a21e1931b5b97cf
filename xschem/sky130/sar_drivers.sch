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
T {Written by raptil.blocks.drivers from sizes/sky130/drivers.toml} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 1 {name=p1 lab=P60A_REF}
C {iopin.sym} -400 40 0 1 {name=p2 lab=P60B_REF}
C {iopin.sym} -400 80 0 1 {name=p3 lab=P32A_REF}
C {iopin.sym} -400 120 0 1 {name=p4 lab=P32B_REF}
C {iopin.sym} -400 160 0 1 {name=p5 lab=P16_REF}
C {iopin.sym} -400 200 0 1 {name=p6 lab=P8_REF}
C {iopin.sym} -400 240 0 1 {name=p7 lab=P5_REF}
C {iopin.sym} -400 280 0 1 {name=p8 lab=P3_REF}
C {iopin.sym} -400 320 0 1 {name=p9 lab=P2_REF}
C {iopin.sym} -400 360 0 1 {name=p10 lab=P1_REF}
C {iopin.sym} -400 400 0 1 {name=p11 lab=N60A_REF}
C {iopin.sym} -400 440 0 1 {name=p12 lab=N60B_REF}
C {iopin.sym} -400 480 0 1 {name=p13 lab=N32A_REF}
C {iopin.sym} -400 520 0 1 {name=p14 lab=N32B_REF}
C {iopin.sym} -400 560 0 1 {name=p15 lab=N16_REF}
C {iopin.sym} -400 600 0 1 {name=p16 lab=N8_REF}
C {iopin.sym} -400 640 0 1 {name=p17 lab=N5_REF}
C {iopin.sym} -400 680 0 1 {name=p18 lab=N3_REF}
C {iopin.sym} -400 720 0 1 {name=p19 lab=N2_REF}
C {iopin.sym} -400 760 0 1 {name=p20 lab=N1_REF}
C {iopin.sym} -400 800 0 1 {name=p21 lab=P60A_GP}
C {iopin.sym} -400 840 0 1 {name=p22 lab=P60A_GN}
C {iopin.sym} -400 880 0 1 {name=p23 lab=P60B_GP}
C {iopin.sym} -400 920 0 1 {name=p24 lab=P60B_GN}
C {iopin.sym} -400 960 0 1 {name=p25 lab=P32A_GP}
C {iopin.sym} -400 1000 0 1 {name=p26 lab=P32A_GN}
C {iopin.sym} -400 1040 0 1 {name=p27 lab=P32B_GP}
C {iopin.sym} -400 1080 0 1 {name=p28 lab=P32B_GN}
C {iopin.sym} -400 1120 0 1 {name=p29 lab=P16_GP}
C {iopin.sym} -400 1160 0 1 {name=p30 lab=P16_GN}
C {iopin.sym} -400 1200 0 1 {name=p31 lab=P8_GP}
C {iopin.sym} -400 1240 0 1 {name=p32 lab=P8_GN}
C {iopin.sym} -400 1280 0 1 {name=p33 lab=P5_GP}
C {iopin.sym} -400 1320 0 1 {name=p34 lab=P5_GN}
C {iopin.sym} -400 1360 0 1 {name=p35 lab=P3_GP}
C {iopin.sym} -400 1400 0 1 {name=p36 lab=P3_GN}
C {iopin.sym} -400 1440 0 1 {name=p37 lab=P2_GP}
C {iopin.sym} -400 1480 0 1 {name=p38 lab=P2_GN}
C {iopin.sym} -400 1520 0 1 {name=p39 lab=P1_GP}
C {iopin.sym} -400 1560 0 1 {name=p40 lab=P1_GN}
C {iopin.sym} -400 1600 0 1 {name=p41 lab=N60A_GP}
C {iopin.sym} -400 1640 0 1 {name=p42 lab=N60A_GN}
C {iopin.sym} -400 1680 0 1 {name=p43 lab=N60B_GP}
C {iopin.sym} -400 1720 0 1 {name=p44 lab=N60B_GN}
C {iopin.sym} -400 1760 0 1 {name=p45 lab=N32A_GP}
C {iopin.sym} -400 1800 0 1 {name=p46 lab=N32A_GN}
C {iopin.sym} -400 1840 0 1 {name=p47 lab=N32B_GP}
C {iopin.sym} -400 1880 0 1 {name=p48 lab=N32B_GN}
C {iopin.sym} -400 1920 0 1 {name=p49 lab=N16_GP}
C {iopin.sym} -400 1960 0 1 {name=p50 lab=N16_GN}
C {iopin.sym} -400 2000 0 1 {name=p51 lab=N8_GP}
C {iopin.sym} -400 2040 0 1 {name=p52 lab=N8_GN}
C {iopin.sym} -400 2080 0 1 {name=p53 lab=N5_GP}
C {iopin.sym} -400 2120 0 1 {name=p54 lab=N5_GN}
C {iopin.sym} -400 2160 0 1 {name=p55 lab=N3_GP}
C {iopin.sym} -400 2200 0 1 {name=p56 lab=N3_GN}
C {iopin.sym} -400 2240 0 1 {name=p57 lab=N2_GP}
C {iopin.sym} -400 2280 0 1 {name=p58 lab=N2_GN}
C {iopin.sym} -400 2320 0 1 {name=p59 lab=N1_GP}
C {iopin.sym} -400 2360 0 1 {name=p60 lab=N1_GN}
C {iopin.sym} -400 2400 0 1 {name=p61 lab=TRACK}
C {iopin.sym} -400 2440 0 1 {name=p62 lab=BOOST}
C {iopin.sym} -400 2480 0 1 {name=p63 lab=TRACK_G}
C {iopin.sym} -400 2520 0 1 {name=p64 lab=BOOST_G}
C {iopin.sym} -400 2560 0 1 {name=p65 lab=DVDD}
C {iopin.sym} -400 2600 0 1 {name=p66 lab=DVSS}
C {inverter.sym} 0 0 0 0 {name=X0 WP=3 WN=1.5 L=0.15}
C {lab_pin.sym} -60 0 0 1 {name=l0_0 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} -60 20 0 1 {name=l0_20 sig_type=std_logic lab=track_b}
C {lab_pin.sym} -60 40 0 1 {name=l0_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} -60 60 0 1 {name=l0_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 400 0 0 0 {name=X1 WP=9 WN=4.5 L=0.15}
C {lab_pin.sym} 340 0 0 1 {name=l1_0 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 340 20 0 1 {name=l1_20 sig_type=std_logic lab=TRACK_G}
C {lab_pin.sym} 340 40 0 1 {name=l1_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 340 60 0 1 {name=l1_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 800 0 0 0 {name=X2 WP=3 WN=1.5 L=0.15}
C {lab_pin.sym} 740 0 0 1 {name=l2_0 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 740 20 0 1 {name=l2_20 sig_type=std_logic lab=boost_b}
C {lab_pin.sym} 740 40 0 1 {name=l2_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 740 60 0 1 {name=l2_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 1200 0 0 0 {name=X3 WP=9 WN=4.5 L=0.15}
C {lab_pin.sym} 1140 0 0 1 {name=l3_0 sig_type=std_logic lab=boost_b}
C {lab_pin.sym} 1140 20 0 1 {name=l3_20 sig_type=std_logic lab=BOOST_G}
C {lab_pin.sym} 1140 40 0 1 {name=l3_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1140 60 0 1 {name=l3_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 1600 0 0 0 {name=X4 WP=30 WN=6 L=0.15}
C {lab_pin.sym} 1540 0 0 1 {name=l4_0 sig_type=std_logic lab=P60A_REF}
C {lab_pin.sym} 1540 20 0 1 {name=l4_20 sig_type=std_logic lab=P60A_GP}
C {lab_pin.sym} 1540 40 0 1 {name=l4_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1540 60 0 1 {name=l4_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 2000 0 0 0 {name=X5 WP=1.5 WN=3 L=0.15}
C {lab_pin.sym} 1940 0 0 1 {name=l5_0 sig_type=std_logic lab=P60A_REF}
C {lab_pin.sym} 1940 20 0 1 {name=l5_20 sig_type=std_logic lab=P60A_GN}
C {lab_pin.sym} 1940 40 0 1 {name=l5_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1940 60 0 1 {name=l5_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 2400 0 0 0 {name=X6 WP=30 WN=6 L=0.15}
C {lab_pin.sym} 2340 0 0 1 {name=l6_0 sig_type=std_logic lab=P60B_REF}
C {lab_pin.sym} 2340 20 0 1 {name=l6_20 sig_type=std_logic lab=P60B_GP}
C {lab_pin.sym} 2340 40 0 1 {name=l6_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2340 60 0 1 {name=l6_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 2800 0 0 0 {name=X7 WP=1.5 WN=3 L=0.15}
C {lab_pin.sym} 2740 0 0 1 {name=l7_0 sig_type=std_logic lab=P60B_REF}
C {lab_pin.sym} 2740 20 0 1 {name=l7_20 sig_type=std_logic lab=P60B_GN}
C {lab_pin.sym} 2740 40 0 1 {name=l7_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2740 60 0 1 {name=l7_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 0 300 0 0 {name=X8 WP=30 WN=6 L=0.15}
C {lab_pin.sym} -60 300 0 1 {name=l8_0 sig_type=std_logic lab=P32A_REF}
C {lab_pin.sym} -60 320 0 1 {name=l8_20 sig_type=std_logic lab=P32A_GP}
C {lab_pin.sym} -60 340 0 1 {name=l8_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} -60 360 0 1 {name=l8_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 400 300 0 0 {name=X9 WP=1.15 WN=3 L=0.15}
C {lab_pin.sym} 340 300 0 1 {name=l9_0 sig_type=std_logic lab=P32A_REF}
C {lab_pin.sym} 340 320 0 1 {name=l9_20 sig_type=std_logic lab=P32A_GN}
C {lab_pin.sym} 340 340 0 1 {name=l9_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 340 360 0 1 {name=l9_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 800 300 0 0 {name=X10 WP=30 WN=6 L=0.15}
C {lab_pin.sym} 740 300 0 1 {name=l10_0 sig_type=std_logic lab=P32B_REF}
C {lab_pin.sym} 740 320 0 1 {name=l10_20 sig_type=std_logic lab=P32B_GP}
C {lab_pin.sym} 740 340 0 1 {name=l10_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 740 360 0 1 {name=l10_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 1200 300 0 0 {name=X11 WP=1.15 WN=3 L=0.15}
C {lab_pin.sym} 1140 300 0 1 {name=l11_0 sig_type=std_logic lab=P32B_REF}
C {lab_pin.sym} 1140 320 0 1 {name=l11_20 sig_type=std_logic lab=P32B_GN}
C {lab_pin.sym} 1140 340 0 1 {name=l11_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1140 360 0 1 {name=l11_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 1600 300 0 0 {name=X12 WP=30 WN=6 L=0.15}
C {lab_pin.sym} 1540 300 0 1 {name=l12_0 sig_type=std_logic lab=P16_REF}
C {lab_pin.sym} 1540 320 0 1 {name=l12_20 sig_type=std_logic lab=P16_GP}
C {lab_pin.sym} 1540 340 0 1 {name=l12_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1540 360 0 1 {name=l12_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 2000 300 0 0 {name=X13 WP=1.15 WN=3 L=0.15}
C {lab_pin.sym} 1940 300 0 1 {name=l13_0 sig_type=std_logic lab=P16_REF}
C {lab_pin.sym} 1940 320 0 1 {name=l13_20 sig_type=std_logic lab=P16_GN}
C {lab_pin.sym} 1940 340 0 1 {name=l13_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1940 360 0 1 {name=l13_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 2400 300 0 0 {name=X14 WP=12 WN=1.5 L=0.15}
C {lab_pin.sym} 2340 300 0 1 {name=l14_0 sig_type=std_logic lab=P8_REF}
C {lab_pin.sym} 2340 320 0 1 {name=l14_20 sig_type=std_logic lab=P8_GP}
C {lab_pin.sym} 2340 340 0 1 {name=l14_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2340 360 0 1 {name=l14_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 2800 300 0 0 {name=X15 WP=0.7 WN=2 L=0.15}
C {lab_pin.sym} 2740 300 0 1 {name=l15_0 sig_type=std_logic lab=P8_REF}
C {lab_pin.sym} 2740 320 0 1 {name=l15_20 sig_type=std_logic lab=P8_GN}
C {lab_pin.sym} 2740 340 0 1 {name=l15_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2740 360 0 1 {name=l15_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 0 600 0 0 {name=X16 WP=12 WN=1.5 L=0.15}
C {lab_pin.sym} -60 600 0 1 {name=l16_0 sig_type=std_logic lab=P5_REF}
C {lab_pin.sym} -60 620 0 1 {name=l16_20 sig_type=std_logic lab=P5_GP}
C {lab_pin.sym} -60 640 0 1 {name=l16_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} -60 660 0 1 {name=l16_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 400 600 0 0 {name=X17 WP=0.7 WN=2 L=0.15}
C {lab_pin.sym} 340 600 0 1 {name=l17_0 sig_type=std_logic lab=P5_REF}
C {lab_pin.sym} 340 620 0 1 {name=l17_20 sig_type=std_logic lab=P5_GN}
C {lab_pin.sym} 340 640 0 1 {name=l17_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 340 660 0 1 {name=l17_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 800 600 0 0 {name=X18 WP=6 WN=0.6 L=0.15}
C {lab_pin.sym} 740 600 0 1 {name=l18_0 sig_type=std_logic lab=P3_REF}
C {lab_pin.sym} 740 620 0 1 {name=l18_20 sig_type=std_logic lab=P3_GP}
C {lab_pin.sym} 740 640 0 1 {name=l18_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 740 660 0 1 {name=l18_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 1200 600 0 0 {name=X19 WP=0.7 WN=2 L=0.15}
C {lab_pin.sym} 1140 600 0 1 {name=l19_0 sig_type=std_logic lab=P3_REF}
C {lab_pin.sym} 1140 620 0 1 {name=l19_20 sig_type=std_logic lab=P3_GN}
C {lab_pin.sym} 1140 640 0 1 {name=l19_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1140 660 0 1 {name=l19_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 1600 600 0 0 {name=X20 WP=6 WN=0.6 L=0.15}
C {lab_pin.sym} 1540 600 0 1 {name=l20_0 sig_type=std_logic lab=P2_REF}
C {lab_pin.sym} 1540 620 0 1 {name=l20_20 sig_type=std_logic lab=P2_GP}
C {lab_pin.sym} 1540 640 0 1 {name=l20_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1540 660 0 1 {name=l20_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 2000 600 0 0 {name=X21 WP=0.7 WN=2 L=0.15}
C {lab_pin.sym} 1940 600 0 1 {name=l21_0 sig_type=std_logic lab=P2_REF}
C {lab_pin.sym} 1940 620 0 1 {name=l21_20 sig_type=std_logic lab=P2_GN}
C {lab_pin.sym} 1940 640 0 1 {name=l21_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1940 660 0 1 {name=l21_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 2400 600 0 0 {name=X22 WP=6 WN=0.6 L=0.15}
C {lab_pin.sym} 2340 600 0 1 {name=l22_0 sig_type=std_logic lab=P1_REF}
C {lab_pin.sym} 2340 620 0 1 {name=l22_20 sig_type=std_logic lab=P1_GP}
C {lab_pin.sym} 2340 640 0 1 {name=l22_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2340 660 0 1 {name=l22_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 2800 600 0 0 {name=X23 WP=0.7 WN=2 L=0.15}
C {lab_pin.sym} 2740 600 0 1 {name=l23_0 sig_type=std_logic lab=P1_REF}
C {lab_pin.sym} 2740 620 0 1 {name=l23_20 sig_type=std_logic lab=P1_GN}
C {lab_pin.sym} 2740 640 0 1 {name=l23_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2740 660 0 1 {name=l23_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 0 900 0 0 {name=X24 WP=30 WN=6 L=0.15}
C {lab_pin.sym} -60 900 0 1 {name=l24_0 sig_type=std_logic lab=N60A_REF}
C {lab_pin.sym} -60 920 0 1 {name=l24_20 sig_type=std_logic lab=N60A_GP}
C {lab_pin.sym} -60 940 0 1 {name=l24_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} -60 960 0 1 {name=l24_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 400 900 0 0 {name=X25 WP=1.5 WN=3 L=0.15}
C {lab_pin.sym} 340 900 0 1 {name=l25_0 sig_type=std_logic lab=N60A_REF}
C {lab_pin.sym} 340 920 0 1 {name=l25_20 sig_type=std_logic lab=N60A_GN}
C {lab_pin.sym} 340 940 0 1 {name=l25_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 340 960 0 1 {name=l25_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 800 900 0 0 {name=X26 WP=30 WN=6 L=0.15}
C {lab_pin.sym} 740 900 0 1 {name=l26_0 sig_type=std_logic lab=N60B_REF}
C {lab_pin.sym} 740 920 0 1 {name=l26_20 sig_type=std_logic lab=N60B_GP}
C {lab_pin.sym} 740 940 0 1 {name=l26_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 740 960 0 1 {name=l26_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 1200 900 0 0 {name=X27 WP=1.5 WN=3 L=0.15}
C {lab_pin.sym} 1140 900 0 1 {name=l27_0 sig_type=std_logic lab=N60B_REF}
C {lab_pin.sym} 1140 920 0 1 {name=l27_20 sig_type=std_logic lab=N60B_GN}
C {lab_pin.sym} 1140 940 0 1 {name=l27_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1140 960 0 1 {name=l27_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 1600 900 0 0 {name=X28 WP=30 WN=6 L=0.15}
C {lab_pin.sym} 1540 900 0 1 {name=l28_0 sig_type=std_logic lab=N32A_REF}
C {lab_pin.sym} 1540 920 0 1 {name=l28_20 sig_type=std_logic lab=N32A_GP}
C {lab_pin.sym} 1540 940 0 1 {name=l28_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1540 960 0 1 {name=l28_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 2000 900 0 0 {name=X29 WP=1.15 WN=3 L=0.15}
C {lab_pin.sym} 1940 900 0 1 {name=l29_0 sig_type=std_logic lab=N32A_REF}
C {lab_pin.sym} 1940 920 0 1 {name=l29_20 sig_type=std_logic lab=N32A_GN}
C {lab_pin.sym} 1940 940 0 1 {name=l29_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1940 960 0 1 {name=l29_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 2400 900 0 0 {name=X30 WP=30 WN=6 L=0.15}
C {lab_pin.sym} 2340 900 0 1 {name=l30_0 sig_type=std_logic lab=N32B_REF}
C {lab_pin.sym} 2340 920 0 1 {name=l30_20 sig_type=std_logic lab=N32B_GP}
C {lab_pin.sym} 2340 940 0 1 {name=l30_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2340 960 0 1 {name=l30_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 2800 900 0 0 {name=X31 WP=1.15 WN=3 L=0.15}
C {lab_pin.sym} 2740 900 0 1 {name=l31_0 sig_type=std_logic lab=N32B_REF}
C {lab_pin.sym} 2740 920 0 1 {name=l31_20 sig_type=std_logic lab=N32B_GN}
C {lab_pin.sym} 2740 940 0 1 {name=l31_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2740 960 0 1 {name=l31_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 0 1200 0 0 {name=X32 WP=30 WN=6 L=0.15}
C {lab_pin.sym} -60 1200 0 1 {name=l32_0 sig_type=std_logic lab=N16_REF}
C {lab_pin.sym} -60 1220 0 1 {name=l32_20 sig_type=std_logic lab=N16_GP}
C {lab_pin.sym} -60 1240 0 1 {name=l32_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} -60 1260 0 1 {name=l32_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 400 1200 0 0 {name=X33 WP=1.15 WN=3 L=0.15}
C {lab_pin.sym} 340 1200 0 1 {name=l33_0 sig_type=std_logic lab=N16_REF}
C {lab_pin.sym} 340 1220 0 1 {name=l33_20 sig_type=std_logic lab=N16_GN}
C {lab_pin.sym} 340 1240 0 1 {name=l33_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 340 1260 0 1 {name=l33_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 800 1200 0 0 {name=X34 WP=12 WN=1.5 L=0.15}
C {lab_pin.sym} 740 1200 0 1 {name=l34_0 sig_type=std_logic lab=N8_REF}
C {lab_pin.sym} 740 1220 0 1 {name=l34_20 sig_type=std_logic lab=N8_GP}
C {lab_pin.sym} 740 1240 0 1 {name=l34_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 740 1260 0 1 {name=l34_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 1200 1200 0 0 {name=X35 WP=0.7 WN=2 L=0.15}
C {lab_pin.sym} 1140 1200 0 1 {name=l35_0 sig_type=std_logic lab=N8_REF}
C {lab_pin.sym} 1140 1220 0 1 {name=l35_20 sig_type=std_logic lab=N8_GN}
C {lab_pin.sym} 1140 1240 0 1 {name=l35_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1140 1260 0 1 {name=l35_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 1600 1200 0 0 {name=X36 WP=12 WN=1.5 L=0.15}
C {lab_pin.sym} 1540 1200 0 1 {name=l36_0 sig_type=std_logic lab=N5_REF}
C {lab_pin.sym} 1540 1220 0 1 {name=l36_20 sig_type=std_logic lab=N5_GP}
C {lab_pin.sym} 1540 1240 0 1 {name=l36_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1540 1260 0 1 {name=l36_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 2000 1200 0 0 {name=X37 WP=0.7 WN=2 L=0.15}
C {lab_pin.sym} 1940 1200 0 1 {name=l37_0 sig_type=std_logic lab=N5_REF}
C {lab_pin.sym} 1940 1220 0 1 {name=l37_20 sig_type=std_logic lab=N5_GN}
C {lab_pin.sym} 1940 1240 0 1 {name=l37_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1940 1260 0 1 {name=l37_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 2400 1200 0 0 {name=X38 WP=6 WN=0.6 L=0.15}
C {lab_pin.sym} 2340 1200 0 1 {name=l38_0 sig_type=std_logic lab=N3_REF}
C {lab_pin.sym} 2340 1220 0 1 {name=l38_20 sig_type=std_logic lab=N3_GP}
C {lab_pin.sym} 2340 1240 0 1 {name=l38_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2340 1260 0 1 {name=l38_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 2800 1200 0 0 {name=X39 WP=0.7 WN=2 L=0.15}
C {lab_pin.sym} 2740 1200 0 1 {name=l39_0 sig_type=std_logic lab=N3_REF}
C {lab_pin.sym} 2740 1220 0 1 {name=l39_20 sig_type=std_logic lab=N3_GN}
C {lab_pin.sym} 2740 1240 0 1 {name=l39_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 2740 1260 0 1 {name=l39_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 0 1500 0 0 {name=X40 WP=6 WN=0.6 L=0.15}
C {lab_pin.sym} -60 1500 0 1 {name=l40_0 sig_type=std_logic lab=N2_REF}
C {lab_pin.sym} -60 1520 0 1 {name=l40_20 sig_type=std_logic lab=N2_GP}
C {lab_pin.sym} -60 1540 0 1 {name=l40_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} -60 1560 0 1 {name=l40_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 400 1500 0 0 {name=X41 WP=0.7 WN=2 L=0.15}
C {lab_pin.sym} 340 1500 0 1 {name=l41_0 sig_type=std_logic lab=N2_REF}
C {lab_pin.sym} 340 1520 0 1 {name=l41_20 sig_type=std_logic lab=N2_GN}
C {lab_pin.sym} 340 1540 0 1 {name=l41_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 340 1560 0 1 {name=l41_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 800 1500 0 0 {name=X42 WP=6 WN=0.6 L=0.15}
C {lab_pin.sym} 740 1500 0 1 {name=l42_0 sig_type=std_logic lab=N1_REF}
C {lab_pin.sym} 740 1520 0 1 {name=l42_20 sig_type=std_logic lab=N1_GP}
C {lab_pin.sym} 740 1540 0 1 {name=l42_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 740 1560 0 1 {name=l42_60 sig_type=std_logic lab=DVSS}
C {inverter.sym} 1200 1500 0 0 {name=X43 WP=0.7 WN=2 L=0.15}
C {lab_pin.sym} 1140 1500 0 1 {name=l43_0 sig_type=std_logic lab=N1_REF}
C {lab_pin.sym} 1140 1520 0 1 {name=l43_20 sig_type=std_logic lab=N1_GN}
C {lab_pin.sym} 1140 1540 0 1 {name=l43_40 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1140 1560 0 1 {name=l43_60 sig_type=std_logic lab=DVSS}
