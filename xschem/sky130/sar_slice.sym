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
L 4 -120 640 120 640 {}
L 4 -120 -20 -120 640 {}
L 4 120 -20 120 640 {}
L 4 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VINP dir=inout}
T {VINP} -115 -5 0 0 0.12 0.12 {}
L 4 -140 20 -120 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=VINN dir=inout}
T {VINN} -115 15 0 0 0.12 0.12 {}
L 4 -140 40 -120 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=VREF_IN dir=inout}
T {VREF_IN} -115 35 0 0 0.12 0.12 {}
L 4 -140 60 -120 60 {}
B 5 -142.5 57.5 -137.5 62.5 {name=IBIAS dir=inout}
T {IBIAS} -115 55 0 0 0.12 0.12 {}
L 4 -140 80 -120 80 {}
B 5 -142.5 77.5 -137.5 82.5 {name=CLK dir=inout}
T {CLK} -115 75 0 0 0.12 0.12 {}
L 4 -140 100 -120 100 {}
B 5 -142.5 97.5 -137.5 102.5 {name=OUTP dir=inout}
T {OUTP} -115 95 0 0 0.12 0.12 {}
L 4 -140 120 -120 120 {}
B 5 -142.5 117.5 -137.5 122.5 {name=OUTN dir=inout}
T {OUTN} -115 115 0 0 0.12 0.12 {}
L 4 -140 140 -120 140 {}
B 5 -142.5 137.5 -137.5 142.5 {name=P60A_REF dir=inout}
T {P60A_REF} -115 135 0 0 0.12 0.12 {}
L 4 -140 160 -120 160 {}
B 5 -142.5 157.5 -137.5 162.5 {name=P60B_REF dir=inout}
T {P60B_REF} -115 155 0 0 0.12 0.12 {}
L 4 -140 180 -120 180 {}
B 5 -142.5 177.5 -137.5 182.5 {name=P32A_REF dir=inout}
T {P32A_REF} -115 175 0 0 0.12 0.12 {}
L 4 -140 200 -120 200 {}
B 5 -142.5 197.5 -137.5 202.5 {name=P32B_REF dir=inout}
T {P32B_REF} -115 195 0 0 0.12 0.12 {}
L 4 -140 220 -120 220 {}
B 5 -142.5 217.5 -137.5 222.5 {name=P16_REF dir=inout}
T {P16_REF} -115 215 0 0 0.12 0.12 {}
L 4 -140 240 -120 240 {}
B 5 -142.5 237.5 -137.5 242.5 {name=P8_REF dir=inout}
T {P8_REF} -115 235 0 0 0.12 0.12 {}
L 4 -140 260 -120 260 {}
B 5 -142.5 257.5 -137.5 262.5 {name=P5_REF dir=inout}
T {P5_REF} -115 255 0 0 0.12 0.12 {}
L 4 -140 280 -120 280 {}
B 5 -142.5 277.5 -137.5 282.5 {name=P3_REF dir=inout}
T {P3_REF} -115 275 0 0 0.12 0.12 {}
L 4 -140 300 -120 300 {}
B 5 -142.5 297.5 -137.5 302.5 {name=P2_REF dir=inout}
T {P2_REF} -115 295 0 0 0.12 0.12 {}
L 4 -140 320 -120 320 {}
B 5 -142.5 317.5 -137.5 322.5 {name=P1_REF dir=inout}
T {P1_REF} -115 315 0 0 0.12 0.12 {}
L 4 -140 340 -120 340 {}
B 5 -142.5 337.5 -137.5 342.5 {name=N60A_REF dir=inout}
T {N60A_REF} -115 335 0 0 0.12 0.12 {}
L 4 -140 360 -120 360 {}
B 5 -142.5 357.5 -137.5 362.5 {name=N60B_REF dir=inout}
T {N60B_REF} -115 355 0 0 0.12 0.12 {}
L 4 -140 380 -120 380 {}
B 5 -142.5 377.5 -137.5 382.5 {name=N32A_REF dir=inout}
T {N32A_REF} -115 375 0 0 0.12 0.12 {}
L 4 -140 400 -120 400 {}
B 5 -142.5 397.5 -137.5 402.5 {name=N32B_REF dir=inout}
T {N32B_REF} -115 395 0 0 0.12 0.12 {}
L 4 -140 420 -120 420 {}
B 5 -142.5 417.5 -137.5 422.5 {name=N16_REF dir=inout}
T {N16_REF} -115 415 0 0 0.12 0.12 {}
L 4 -140 440 -120 440 {}
B 5 -142.5 437.5 -137.5 442.5 {name=N8_REF dir=inout}
T {N8_REF} -115 435 0 0 0.12 0.12 {}
L 4 -140 460 -120 460 {}
B 5 -142.5 457.5 -137.5 462.5 {name=N5_REF dir=inout}
T {N5_REF} -115 455 0 0 0.12 0.12 {}
L 4 -140 480 -120 480 {}
B 5 -142.5 477.5 -137.5 482.5 {name=N3_REF dir=inout}
T {N3_REF} -115 475 0 0 0.12 0.12 {}
L 4 -140 500 -120 500 {}
B 5 -142.5 497.5 -137.5 502.5 {name=N2_REF dir=inout}
T {N2_REF} -115 495 0 0 0.12 0.12 {}
L 4 -140 520 -120 520 {}
B 5 -142.5 517.5 -137.5 522.5 {name=N1_REF dir=inout}
T {N1_REF} -115 515 0 0 0.12 0.12 {}
L 4 -140 540 -120 540 {}
B 5 -142.5 537.5 -137.5 542.5 {name=TRACK dir=inout}
T {TRACK} -115 535 0 0 0.12 0.12 {}
L 4 -140 560 -120 560 {}
B 5 -142.5 557.5 -137.5 562.5 {name=BOOST dir=inout}
T {BOOST} -115 555 0 0 0.12 0.12 {}
L 4 -140 580 -120 580 {}
B 5 -142.5 577.5 -137.5 582.5 {name=AVDD dir=inout}
T {AVDD} -115 575 0 0 0.12 0.12 {}
L 4 -140 600 -120 600 {}
B 5 -142.5 597.5 -137.5 602.5 {name=DVDD dir=inout}
T {DVDD} -115 595 0 0 0.12 0.12 {}
L 4 -140 620 -120 620 {}
B 5 -142.5 617.5 -137.5 622.5 {name=AVSS dir=inout}
T {AVSS} -115 615 0 0 0.12 0.12 {}
T {@name} 125 -35 0 0 0.2 0.2 {}
