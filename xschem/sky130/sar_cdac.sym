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
L 4 -120 760 120 760 {}
L 4 -120 -20 -120 760 {}
L 4 120 -20 120 760 {}
L 4 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=TOPP dir=inout}
T {TOPP} -115 -5 0 0 0.15 0.15 {}
L 4 -140 20 -120 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=TOPN dir=inout}
T {TOPN} -115 15 0 0 0.15 0.15 {}
L 4 -140 40 -120 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=BP60A dir=inout}
T {BP60A} -115 35 0 0 0.15 0.15 {}
L 4 -140 60 -120 60 {}
B 5 -142.5 57.5 -137.5 62.5 {name=BP60B dir=inout}
T {BP60B} -115 55 0 0 0.15 0.15 {}
L 4 -140 80 -120 80 {}
B 5 -142.5 77.5 -137.5 82.5 {name=BP32A dir=inout}
T {BP32A} -115 75 0 0 0.15 0.15 {}
L 4 -140 100 -120 100 {}
B 5 -142.5 97.5 -137.5 102.5 {name=BP32B dir=inout}
T {BP32B} -115 95 0 0 0.15 0.15 {}
L 4 -140 120 -120 120 {}
B 5 -142.5 117.5 -137.5 122.5 {name=BP16 dir=inout}
T {BP16} -115 115 0 0 0.15 0.15 {}
L 4 -140 140 -120 140 {}
B 5 -142.5 137.5 -137.5 142.5 {name=BP8 dir=inout}
T {BP8} -115 135 0 0 0.15 0.15 {}
L 4 -140 160 -120 160 {}
B 5 -142.5 157.5 -137.5 162.5 {name=BP5 dir=inout}
T {BP5} -115 155 0 0 0.15 0.15 {}
L 4 -140 180 -120 180 {}
B 5 -142.5 177.5 -137.5 182.5 {name=BP3 dir=inout}
T {BP3} -115 175 0 0 0.15 0.15 {}
L 4 -140 200 -120 200 {}
B 5 -142.5 197.5 -137.5 202.5 {name=BP2 dir=inout}
T {BP2} -115 195 0 0 0.15 0.15 {}
L 4 -140 220 -120 220 {}
B 5 -142.5 217.5 -137.5 222.5 {name=BP1 dir=inout}
T {BP1} -115 215 0 0 0.15 0.15 {}
L 4 -140 240 -120 240 {}
B 5 -142.5 237.5 -137.5 242.5 {name=BN60A dir=inout}
T {BN60A} -115 235 0 0 0.15 0.15 {}
L 4 -140 260 -120 260 {}
B 5 -142.5 257.5 -137.5 262.5 {name=BN60B dir=inout}
T {BN60B} -115 255 0 0 0.15 0.15 {}
L 4 -140 280 -120 280 {}
B 5 -142.5 277.5 -137.5 282.5 {name=BN32A dir=inout}
T {BN32A} -115 275 0 0 0.15 0.15 {}
L 4 -140 300 -120 300 {}
B 5 -142.5 297.5 -137.5 302.5 {name=BN32B dir=inout}
T {BN32B} -115 295 0 0 0.15 0.15 {}
L 4 -140 320 -120 320 {}
B 5 -142.5 317.5 -137.5 322.5 {name=BN16 dir=inout}
T {BN16} -115 315 0 0 0.15 0.15 {}
L 4 -140 340 -120 340 {}
B 5 -142.5 337.5 -137.5 342.5 {name=BN8 dir=inout}
T {BN8} -115 335 0 0 0.15 0.15 {}
L 4 -140 360 -120 360 {}
B 5 -142.5 357.5 -137.5 362.5 {name=BN5 dir=inout}
T {BN5} -115 355 0 0 0.15 0.15 {}
L 4 -140 380 -120 380 {}
B 5 -142.5 377.5 -137.5 382.5 {name=BN3 dir=inout}
T {BN3} -115 375 0 0 0.15 0.15 {}
L 4 -140 400 -120 400 {}
B 5 -142.5 397.5 -137.5 402.5 {name=BN2 dir=inout}
T {BN2} -115 395 0 0 0.15 0.15 {}
L 4 -140 420 -120 420 {}
B 5 -142.5 417.5 -137.5 422.5 {name=BN1 dir=inout}
T {BN1} -115 415 0 0 0.15 0.15 {}
L 4 -140 440 -120 440 {}
B 5 -142.5 437.5 -137.5 442.5 {name=P60A_GP dir=inout}
T {P60A_GP} -115 435 0 0 0.15 0.15 {}
L 4 -140 460 -120 460 {}
B 5 -142.5 457.5 -137.5 462.5 {name=P60A_GN dir=inout}
T {P60A_GN} -115 455 0 0 0.15 0.15 {}
L 4 -140 480 -120 480 {}
B 5 -142.5 477.5 -137.5 482.5 {name=P60B_GP dir=inout}
T {P60B_GP} -115 475 0 0 0.15 0.15 {}
L 4 -140 500 -120 500 {}
B 5 -142.5 497.5 -137.5 502.5 {name=P60B_GN dir=inout}
T {P60B_GN} -115 495 0 0 0.15 0.15 {}
L 4 -140 520 -120 520 {}
B 5 -142.5 517.5 -137.5 522.5 {name=P32A_GP dir=inout}
T {P32A_GP} -115 515 0 0 0.15 0.15 {}
L 4 -140 540 -120 540 {}
B 5 -142.5 537.5 -137.5 542.5 {name=P32A_GN dir=inout}
T {P32A_GN} -115 535 0 0 0.15 0.15 {}
L 4 -140 560 -120 560 {}
B 5 -142.5 557.5 -137.5 562.5 {name=P32B_GP dir=inout}
T {P32B_GP} -115 555 0 0 0.15 0.15 {}
L 4 -140 580 -120 580 {}
B 5 -142.5 577.5 -137.5 582.5 {name=P32B_GN dir=inout}
T {P32B_GN} -115 575 0 0 0.15 0.15 {}
L 4 -140 600 -120 600 {}
B 5 -142.5 597.5 -137.5 602.5 {name=P16_GP dir=inout}
T {P16_GP} -115 595 0 0 0.15 0.15 {}
L 4 -140 620 -120 620 {}
B 5 -142.5 617.5 -137.5 622.5 {name=P16_GN dir=inout}
T {P16_GN} -115 615 0 0 0.15 0.15 {}
L 4 120 0 140 0 {}
B 5 137.5 -2.5 142.5 2.5 {name=P8_GP dir=inout}
T {P8_GP} 115 -5 0 1 0.15 0.15 {}
L 4 120 20 140 20 {}
B 5 137.5 17.5 142.5 22.5 {name=P8_GN dir=inout}
T {P8_GN} 115 15 0 1 0.15 0.15 {}
L 4 120 40 140 40 {}
B 5 137.5 37.5 142.5 42.5 {name=P5_GP dir=inout}
T {P5_GP} 115 35 0 1 0.15 0.15 {}
L 4 120 60 140 60 {}
B 5 137.5 57.5 142.5 62.5 {name=P5_GN dir=inout}
T {P5_GN} 115 55 0 1 0.15 0.15 {}
L 4 120 80 140 80 {}
B 5 137.5 77.5 142.5 82.5 {name=P3_GP dir=inout}
T {P3_GP} 115 75 0 1 0.15 0.15 {}
L 4 120 100 140 100 {}
B 5 137.5 97.5 142.5 102.5 {name=P3_GN dir=inout}
T {P3_GN} 115 95 0 1 0.15 0.15 {}
L 4 120 120 140 120 {}
B 5 137.5 117.5 142.5 122.5 {name=P2_GP dir=inout}
T {P2_GP} 115 115 0 1 0.15 0.15 {}
L 4 120 140 140 140 {}
B 5 137.5 137.5 142.5 142.5 {name=P2_GN dir=inout}
T {P2_GN} 115 135 0 1 0.15 0.15 {}
L 4 120 160 140 160 {}
B 5 137.5 157.5 142.5 162.5 {name=P1_GP dir=inout}
T {P1_GP} 115 155 0 1 0.15 0.15 {}
L 4 120 180 140 180 {}
B 5 137.5 177.5 142.5 182.5 {name=P1_GN dir=inout}
T {P1_GN} 115 175 0 1 0.15 0.15 {}
L 4 120 200 140 200 {}
B 5 137.5 197.5 142.5 202.5 {name=N60A_GP dir=inout}
T {N60A_GP} 115 195 0 1 0.15 0.15 {}
L 4 120 220 140 220 {}
B 5 137.5 217.5 142.5 222.5 {name=N60A_GN dir=inout}
T {N60A_GN} 115 215 0 1 0.15 0.15 {}
L 4 120 240 140 240 {}
B 5 137.5 237.5 142.5 242.5 {name=N60B_GP dir=inout}
T {N60B_GP} 115 235 0 1 0.15 0.15 {}
L 4 120 260 140 260 {}
B 5 137.5 257.5 142.5 262.5 {name=N60B_GN dir=inout}
T {N60B_GN} 115 255 0 1 0.15 0.15 {}
L 4 120 280 140 280 {}
B 5 137.5 277.5 142.5 282.5 {name=N32A_GP dir=inout}
T {N32A_GP} 115 275 0 1 0.15 0.15 {}
L 4 120 300 140 300 {}
B 5 137.5 297.5 142.5 302.5 {name=N32A_GN dir=inout}
T {N32A_GN} 115 295 0 1 0.15 0.15 {}
L 4 120 320 140 320 {}
B 5 137.5 317.5 142.5 322.5 {name=N32B_GP dir=inout}
T {N32B_GP} 115 315 0 1 0.15 0.15 {}
L 4 120 340 140 340 {}
B 5 137.5 337.5 142.5 342.5 {name=N32B_GN dir=inout}
T {N32B_GN} 115 335 0 1 0.15 0.15 {}
L 4 120 360 140 360 {}
B 5 137.5 357.5 142.5 362.5 {name=N16_GP dir=inout}
T {N16_GP} 115 355 0 1 0.15 0.15 {}
L 4 120 380 140 380 {}
B 5 137.5 377.5 142.5 382.5 {name=N16_GN dir=inout}
T {N16_GN} 115 375 0 1 0.15 0.15 {}
L 4 120 400 140 400 {}
B 5 137.5 397.5 142.5 402.5 {name=N8_GP dir=inout}
T {N8_GP} 115 395 0 1 0.15 0.15 {}
L 4 120 420 140 420 {}
B 5 137.5 417.5 142.5 422.5 {name=N8_GN dir=inout}
T {N8_GN} 115 415 0 1 0.15 0.15 {}
L 4 120 440 140 440 {}
B 5 137.5 437.5 142.5 442.5 {name=N5_GP dir=inout}
T {N5_GP} 115 435 0 1 0.15 0.15 {}
L 4 120 460 140 460 {}
B 5 137.5 457.5 142.5 462.5 {name=N5_GN dir=inout}
T {N5_GN} 115 455 0 1 0.15 0.15 {}
L 4 120 480 140 480 {}
B 5 137.5 477.5 142.5 482.5 {name=N3_GP dir=inout}
T {N3_GP} 115 475 0 1 0.15 0.15 {}
L 4 120 500 140 500 {}
B 5 137.5 497.5 142.5 502.5 {name=N3_GN dir=inout}
T {N3_GN} 115 495 0 1 0.15 0.15 {}
L 4 120 520 140 520 {}
B 5 137.5 517.5 142.5 522.5 {name=N2_GP dir=inout}
T {N2_GP} 115 515 0 1 0.15 0.15 {}
L 4 120 540 140 540 {}
B 5 137.5 537.5 142.5 542.5 {name=N2_GN dir=inout}
T {N2_GN} 115 535 0 1 0.15 0.15 {}
L 4 120 560 140 560 {}
B 5 137.5 557.5 142.5 562.5 {name=N1_GP dir=inout}
T {N1_GP} 115 555 0 1 0.15 0.15 {}
L 4 120 580 140 580 {}
B 5 137.5 577.5 142.5 582.5 {name=N1_GN dir=inout}
T {N1_GN} 115 575 0 1 0.15 0.15 {}
L 4 120 600 140 600 {}
B 5 137.5 597.5 142.5 602.5 {name=VINP dir=inout}
T {VINP} 115 595 0 1 0.15 0.15 {}
L 4 120 620 140 620 {}
B 5 137.5 617.5 142.5 622.5 {name=VINN dir=inout}
T {VINN} 115 615 0 1 0.15 0.15 {}
L 4 120 640 140 640 {}
B 5 137.5 637.5 142.5 642.5 {name=TRACK dir=inout}
T {TRACK} 115 635 0 1 0.15 0.15 {}
L 4 120 660 140 660 {}
B 5 137.5 657.5 142.5 662.5 {name=BOOST dir=inout}
T {BOOST} 115 655 0 1 0.15 0.15 {}
L 4 120 700 140 700 {}
B 5 137.5 697.5 142.5 702.5 {name=AVDD dir=inout}
T {AVDD} 115 695 0 1 0.15 0.15 {}
L 4 120 720 140 720 {}
B 5 137.5 717.5 142.5 722.5 {name=VREFP dir=inout}
T {VREFP} 115 715 0 1 0.15 0.15 {}
L 4 120 740 140 740 {}
B 5 137.5 737.5 142.5 742.5 {name=AVSS dir=inout}
T {AVSS} 115 735 0 1 0.15 0.15 {}
T {@name} -120 -40 0 0 0.2 0.2 {}
T {sar_cdac} -40 -40 0 0 0.2 0.2 {}
