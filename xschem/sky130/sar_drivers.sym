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
L 4 -120 -20 120 -20 {}
L 4 -120 1320 120 1320 {}
L 4 -120 -20 -120 1320 {}
L 4 120 -20 120 1320 {}
L 4 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=P60A_REF dir=inout}
T {P60A_REF} -115 -5 0 0 0.12 0.12 {}
L 4 -140 20 -120 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=P60B_REF dir=inout}
T {P60B_REF} -115 15 0 0 0.12 0.12 {}
L 4 -140 40 -120 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=P32A_REF dir=inout}
T {P32A_REF} -115 35 0 0 0.12 0.12 {}
L 4 -140 60 -120 60 {}
B 5 -142.5 57.5 -137.5 62.5 {name=P32B_REF dir=inout}
T {P32B_REF} -115 55 0 0 0.12 0.12 {}
L 4 -140 80 -120 80 {}
B 5 -142.5 77.5 -137.5 82.5 {name=P16_REF dir=inout}
T {P16_REF} -115 75 0 0 0.12 0.12 {}
L 4 -140 100 -120 100 {}
B 5 -142.5 97.5 -137.5 102.5 {name=P8_REF dir=inout}
T {P8_REF} -115 95 0 0 0.12 0.12 {}
L 4 -140 120 -120 120 {}
B 5 -142.5 117.5 -137.5 122.5 {name=P5_REF dir=inout}
T {P5_REF} -115 115 0 0 0.12 0.12 {}
L 4 -140 140 -120 140 {}
B 5 -142.5 137.5 -137.5 142.5 {name=P3_REF dir=inout}
T {P3_REF} -115 135 0 0 0.12 0.12 {}
L 4 -140 160 -120 160 {}
B 5 -142.5 157.5 -137.5 162.5 {name=P2_REF dir=inout}
T {P2_REF} -115 155 0 0 0.12 0.12 {}
L 4 -140 180 -120 180 {}
B 5 -142.5 177.5 -137.5 182.5 {name=P1_REF dir=inout}
T {P1_REF} -115 175 0 0 0.12 0.12 {}
L 4 -140 200 -120 200 {}
B 5 -142.5 197.5 -137.5 202.5 {name=N60A_REF dir=inout}
T {N60A_REF} -115 195 0 0 0.12 0.12 {}
L 4 -140 220 -120 220 {}
B 5 -142.5 217.5 -137.5 222.5 {name=N60B_REF dir=inout}
T {N60B_REF} -115 215 0 0 0.12 0.12 {}
L 4 -140 240 -120 240 {}
B 5 -142.5 237.5 -137.5 242.5 {name=N32A_REF dir=inout}
T {N32A_REF} -115 235 0 0 0.12 0.12 {}
L 4 -140 260 -120 260 {}
B 5 -142.5 257.5 -137.5 262.5 {name=N32B_REF dir=inout}
T {N32B_REF} -115 255 0 0 0.12 0.12 {}
L 4 -140 280 -120 280 {}
B 5 -142.5 277.5 -137.5 282.5 {name=N16_REF dir=inout}
T {N16_REF} -115 275 0 0 0.12 0.12 {}
L 4 -140 300 -120 300 {}
B 5 -142.5 297.5 -137.5 302.5 {name=N8_REF dir=inout}
T {N8_REF} -115 295 0 0 0.12 0.12 {}
L 4 -140 320 -120 320 {}
B 5 -142.5 317.5 -137.5 322.5 {name=N5_REF dir=inout}
T {N5_REF} -115 315 0 0 0.12 0.12 {}
L 4 -140 340 -120 340 {}
B 5 -142.5 337.5 -137.5 342.5 {name=N3_REF dir=inout}
T {N3_REF} -115 335 0 0 0.12 0.12 {}
L 4 -140 360 -120 360 {}
B 5 -142.5 357.5 -137.5 362.5 {name=N2_REF dir=inout}
T {N2_REF} -115 355 0 0 0.12 0.12 {}
L 4 -140 380 -120 380 {}
B 5 -142.5 377.5 -137.5 382.5 {name=N1_REF dir=inout}
T {N1_REF} -115 375 0 0 0.12 0.12 {}
L 4 -140 400 -120 400 {}
B 5 -142.5 397.5 -137.5 402.5 {name=P60A_GP dir=inout}
T {P60A_GP} -115 395 0 0 0.12 0.12 {}
L 4 -140 420 -120 420 {}
B 5 -142.5 417.5 -137.5 422.5 {name=P60A_GN dir=inout}
T {P60A_GN} -115 415 0 0 0.12 0.12 {}
L 4 -140 440 -120 440 {}
B 5 -142.5 437.5 -137.5 442.5 {name=P60B_GP dir=inout}
T {P60B_GP} -115 435 0 0 0.12 0.12 {}
L 4 -140 460 -120 460 {}
B 5 -142.5 457.5 -137.5 462.5 {name=P60B_GN dir=inout}
T {P60B_GN} -115 455 0 0 0.12 0.12 {}
L 4 -140 480 -120 480 {}
B 5 -142.5 477.5 -137.5 482.5 {name=P32A_GP dir=inout}
T {P32A_GP} -115 475 0 0 0.12 0.12 {}
L 4 -140 500 -120 500 {}
B 5 -142.5 497.5 -137.5 502.5 {name=P32A_GN dir=inout}
T {P32A_GN} -115 495 0 0 0.12 0.12 {}
L 4 -140 520 -120 520 {}
B 5 -142.5 517.5 -137.5 522.5 {name=P32B_GP dir=inout}
T {P32B_GP} -115 515 0 0 0.12 0.12 {}
L 4 -140 540 -120 540 {}
B 5 -142.5 537.5 -137.5 542.5 {name=P32B_GN dir=inout}
T {P32B_GN} -115 535 0 0 0.12 0.12 {}
L 4 -140 560 -120 560 {}
B 5 -142.5 557.5 -137.5 562.5 {name=P16_GP dir=inout}
T {P16_GP} -115 555 0 0 0.12 0.12 {}
L 4 -140 580 -120 580 {}
B 5 -142.5 577.5 -137.5 582.5 {name=P16_GN dir=inout}
T {P16_GN} -115 575 0 0 0.12 0.12 {}
L 4 -140 600 -120 600 {}
B 5 -142.5 597.5 -137.5 602.5 {name=P8_GP dir=inout}
T {P8_GP} -115 595 0 0 0.12 0.12 {}
L 4 -140 620 -120 620 {}
B 5 -142.5 617.5 -137.5 622.5 {name=P8_GN dir=inout}
T {P8_GN} -115 615 0 0 0.12 0.12 {}
L 4 -140 640 -120 640 {}
B 5 -142.5 637.5 -137.5 642.5 {name=P5_GP dir=inout}
T {P5_GP} -115 635 0 0 0.12 0.12 {}
L 4 -140 660 -120 660 {}
B 5 -142.5 657.5 -137.5 662.5 {name=P5_GN dir=inout}
T {P5_GN} -115 655 0 0 0.12 0.12 {}
L 4 -140 680 -120 680 {}
B 5 -142.5 677.5 -137.5 682.5 {name=P3_GP dir=inout}
T {P3_GP} -115 675 0 0 0.12 0.12 {}
L 4 -140 700 -120 700 {}
B 5 -142.5 697.5 -137.5 702.5 {name=P3_GN dir=inout}
T {P3_GN} -115 695 0 0 0.12 0.12 {}
L 4 -140 720 -120 720 {}
B 5 -142.5 717.5 -137.5 722.5 {name=P2_GP dir=inout}
T {P2_GP} -115 715 0 0 0.12 0.12 {}
L 4 -140 740 -120 740 {}
B 5 -142.5 737.5 -137.5 742.5 {name=P2_GN dir=inout}
T {P2_GN} -115 735 0 0 0.12 0.12 {}
L 4 -140 760 -120 760 {}
B 5 -142.5 757.5 -137.5 762.5 {name=P1_GP dir=inout}
T {P1_GP} -115 755 0 0 0.12 0.12 {}
L 4 -140 780 -120 780 {}
B 5 -142.5 777.5 -137.5 782.5 {name=P1_GN dir=inout}
T {P1_GN} -115 775 0 0 0.12 0.12 {}
L 4 -140 800 -120 800 {}
B 5 -142.5 797.5 -137.5 802.5 {name=N60A_GP dir=inout}
T {N60A_GP} -115 795 0 0 0.12 0.12 {}
L 4 -140 820 -120 820 {}
B 5 -142.5 817.5 -137.5 822.5 {name=N60A_GN dir=inout}
T {N60A_GN} -115 815 0 0 0.12 0.12 {}
L 4 -140 840 -120 840 {}
B 5 -142.5 837.5 -137.5 842.5 {name=N60B_GP dir=inout}
T {N60B_GP} -115 835 0 0 0.12 0.12 {}
L 4 -140 860 -120 860 {}
B 5 -142.5 857.5 -137.5 862.5 {name=N60B_GN dir=inout}
T {N60B_GN} -115 855 0 0 0.12 0.12 {}
L 4 -140 880 -120 880 {}
B 5 -142.5 877.5 -137.5 882.5 {name=N32A_GP dir=inout}
T {N32A_GP} -115 875 0 0 0.12 0.12 {}
L 4 -140 900 -120 900 {}
B 5 -142.5 897.5 -137.5 902.5 {name=N32A_GN dir=inout}
T {N32A_GN} -115 895 0 0 0.12 0.12 {}
L 4 -140 920 -120 920 {}
B 5 -142.5 917.5 -137.5 922.5 {name=N32B_GP dir=inout}
T {N32B_GP} -115 915 0 0 0.12 0.12 {}
L 4 -140 940 -120 940 {}
B 5 -142.5 937.5 -137.5 942.5 {name=N32B_GN dir=inout}
T {N32B_GN} -115 935 0 0 0.12 0.12 {}
L 4 -140 960 -120 960 {}
B 5 -142.5 957.5 -137.5 962.5 {name=N16_GP dir=inout}
T {N16_GP} -115 955 0 0 0.12 0.12 {}
L 4 -140 980 -120 980 {}
B 5 -142.5 977.5 -137.5 982.5 {name=N16_GN dir=inout}
T {N16_GN} -115 975 0 0 0.12 0.12 {}
L 4 -140 1000 -120 1000 {}
B 5 -142.5 997.5 -137.5 1002.5 {name=N8_GP dir=inout}
T {N8_GP} -115 995 0 0 0.12 0.12 {}
L 4 -140 1020 -120 1020 {}
B 5 -142.5 1017.5 -137.5 1022.5 {name=N8_GN dir=inout}
T {N8_GN} -115 1015 0 0 0.12 0.12 {}
L 4 -140 1040 -120 1040 {}
B 5 -142.5 1037.5 -137.5 1042.5 {name=N5_GP dir=inout}
T {N5_GP} -115 1035 0 0 0.12 0.12 {}
L 4 -140 1060 -120 1060 {}
B 5 -142.5 1057.5 -137.5 1062.5 {name=N5_GN dir=inout}
T {N5_GN} -115 1055 0 0 0.12 0.12 {}
L 4 -140 1080 -120 1080 {}
B 5 -142.5 1077.5 -137.5 1082.5 {name=N3_GP dir=inout}
T {N3_GP} -115 1075 0 0 0.12 0.12 {}
L 4 -140 1100 -120 1100 {}
B 5 -142.5 1097.5 -137.5 1102.5 {name=N3_GN dir=inout}
T {N3_GN} -115 1095 0 0 0.12 0.12 {}
L 4 -140 1120 -120 1120 {}
B 5 -142.5 1117.5 -137.5 1122.5 {name=N2_GP dir=inout}
T {N2_GP} -115 1115 0 0 0.12 0.12 {}
L 4 -140 1140 -120 1140 {}
B 5 -142.5 1137.5 -137.5 1142.5 {name=N2_GN dir=inout}
T {N2_GN} -115 1135 0 0 0.12 0.12 {}
L 4 -140 1160 -120 1160 {}
B 5 -142.5 1157.5 -137.5 1162.5 {name=N1_GP dir=inout}
T {N1_GP} -115 1155 0 0 0.12 0.12 {}
L 4 -140 1180 -120 1180 {}
B 5 -142.5 1177.5 -137.5 1182.5 {name=N1_GN dir=inout}
T {N1_GN} -115 1175 0 0 0.12 0.12 {}
L 4 -140 1200 -120 1200 {}
B 5 -142.5 1197.5 -137.5 1202.5 {name=TRACK dir=inout}
T {TRACK} -115 1195 0 0 0.12 0.12 {}
L 4 -140 1220 -120 1220 {}
B 5 -142.5 1217.5 -137.5 1222.5 {name=BOOST dir=inout}
T {BOOST} -115 1215 0 0 0.12 0.12 {}
L 4 -140 1240 -120 1240 {}
B 5 -142.5 1237.5 -137.5 1242.5 {name=TRACK_G dir=inout}
T {TRACK_G} -115 1235 0 0 0.12 0.12 {}
L 4 -140 1260 -120 1260 {}
B 5 -142.5 1257.5 -137.5 1262.5 {name=BOOST_G dir=inout}
T {BOOST_G} -115 1255 0 0 0.12 0.12 {}
L 4 -140 1280 -120 1280 {}
B 5 -142.5 1277.5 -137.5 1282.5 {name=DVDD dir=inout}
T {DVDD} -115 1275 0 0 0.12 0.12 {}
L 4 -140 1300 -120 1300 {}
B 5 -142.5 1297.5 -137.5 1302.5 {name=DVSS dir=inout}
T {DVSS} -115 1295 0 0 0.12 0.12 {}
T {@name} 125 -35 0 0 0.2 0.2 {}
