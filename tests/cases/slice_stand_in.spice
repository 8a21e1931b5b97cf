* ------------------------------------------------------------------------------
* slice_stand_in.spice   Slice stand-in with known weights and charges
* ------------------------------------------------------------------------------
* The array of known_cdac.spice (15 fF units, 120 fF and 80 fF of top-plate
* parasitic) with 60 fF of comparator input a side. Each select puts its
* bottom plate on VREFP through 1 ohm and otherwise on AVSS, as behavioural
* conductances, because ngspice's switch element keeps no state in AC. The
* buffer is an ideal follower whose output current AVDD supplies, and TRACK
* joins each top plate to its input through 1 ohm.

.subckt sar_slice VINP VINN VREF_IN IBIAS CLK OUTP OUTN P60A_REF P60B_REF P32A_REF P32B_REF P16_REF P8_REF P5_REF P3_REF P2_REF P1_REF N60A_REF N60B_REF N32A_REF N32B_REF N16_REF N8_REF N5_REF N3_REF N2_REF N1_REF TRACK BOOST AVDD DVDD AVSS
EBUF   drive AVSS VREF_IN AVSS 1
VSENSE drive VREFP 0
FSUP   AVDD AVSS VSENSE 1
RBIAS  IBIAS AVSS 10k
BBP60AH BP60A VREFP I = V(BP60A, VREFP) * (1e-12 + u(V(P60A_REF) - 0.9))
BBP60AL BP60A AVSS I = V(BP60A, AVSS) * (1e-12 + u(0.9 - V(P60A_REF)))
CBP60A BP60A TOPP 450f
BBP60BH BP60B VREFP I = V(BP60B, VREFP) * (1e-12 + u(V(P60B_REF) - 0.9))
BBP60BL BP60B AVSS I = V(BP60B, AVSS) * (1e-12 + u(0.9 - V(P60B_REF)))
CBP60B BP60B TOPP 450f
BBP32AH BP32A VREFP I = V(BP32A, VREFP) * (1e-12 + u(V(P32A_REF) - 0.9))
BBP32AL BP32A AVSS I = V(BP32A, AVSS) * (1e-12 + u(0.9 - V(P32A_REF)))
CBP32A BP32A TOPP 240f
BBP32BH BP32B VREFP I = V(BP32B, VREFP) * (1e-12 + u(V(P32B_REF) - 0.9))
BBP32BL BP32B AVSS I = V(BP32B, AVSS) * (1e-12 + u(0.9 - V(P32B_REF)))
CBP32B BP32B TOPP 240f
BBP16H BP16 VREFP I = V(BP16, VREFP) * (1e-12 + u(V(P16_REF) - 0.9))
BBP16L BP16 AVSS I = V(BP16, AVSS) * (1e-12 + u(0.9 - V(P16_REF)))
CBP16 BP16 TOPP 240f
BBP8H BP8 VREFP I = V(BP8, VREFP) * (1e-12 + u(V(P8_REF) - 0.9))
BBP8L BP8 AVSS I = V(BP8, AVSS) * (1e-12 + u(0.9 - V(P8_REF)))
CBP8 BP8 TOPP 120f
BBP5H BP5 VREFP I = V(BP5, VREFP) * (1e-12 + u(V(P5_REF) - 0.9))
BBP5L BP5 AVSS I = V(BP5, AVSS) * (1e-12 + u(0.9 - V(P5_REF)))
CBP5 BP5 TOPP 75f
BBP3H BP3 VREFP I = V(BP3, VREFP) * (1e-12 + u(V(P3_REF) - 0.9))
BBP3L BP3 AVSS I = V(BP3, AVSS) * (1e-12 + u(0.9 - V(P3_REF)))
CBP3 BP3 TOPP 45f
BBP2H BP2 VREFP I = V(BP2, VREFP) * (1e-12 + u(V(P2_REF) - 0.9))
BBP2L BP2 AVSS I = V(BP2, AVSS) * (1e-12 + u(0.9 - V(P2_REF)))
CBP2 BP2 TOPP 30f
BBP1H BP1 VREFP I = V(BP1, VREFP) * (1e-12 + u(V(P1_REF) - 0.9))
BBP1L BP1 AVSS I = V(BP1, AVSS) * (1e-12 + u(0.9 - V(P1_REF)))
CBP1 BP1 TOPP 15f
CDP AVSS TOPP 15f
CPP TOPP AVSS 120f
CINP TOPP AVSS 60f
RDCP TOPP VINP 1e9
BTRACKP TOPP VINP I = V(TOPP, VINP) * (1e-12 + u(V(TRACK) - 0.9))
BBN60AH BN60A VREFP I = V(BN60A, VREFP) * (1e-12 + u(V(N60A_REF) - 0.9))
BBN60AL BN60A AVSS I = V(BN60A, AVSS) * (1e-12 + u(0.9 - V(N60A_REF)))
CBN60A BN60A TOPN 450f
BBN60BH BN60B VREFP I = V(BN60B, VREFP) * (1e-12 + u(V(N60B_REF) - 0.9))
BBN60BL BN60B AVSS I = V(BN60B, AVSS) * (1e-12 + u(0.9 - V(N60B_REF)))
CBN60B BN60B TOPN 450f
BBN32AH BN32A VREFP I = V(BN32A, VREFP) * (1e-12 + u(V(N32A_REF) - 0.9))
BBN32AL BN32A AVSS I = V(BN32A, AVSS) * (1e-12 + u(0.9 - V(N32A_REF)))
CBN32A BN32A TOPN 240f
BBN32BH BN32B VREFP I = V(BN32B, VREFP) * (1e-12 + u(V(N32B_REF) - 0.9))
BBN32BL BN32B AVSS I = V(BN32B, AVSS) * (1e-12 + u(0.9 - V(N32B_REF)))
CBN32B BN32B TOPN 240f
BBN16H BN16 VREFP I = V(BN16, VREFP) * (1e-12 + u(V(N16_REF) - 0.9))
BBN16L BN16 AVSS I = V(BN16, AVSS) * (1e-12 + u(0.9 - V(N16_REF)))
CBN16 BN16 TOPN 240f
BBN8H BN8 VREFP I = V(BN8, VREFP) * (1e-12 + u(V(N8_REF) - 0.9))
BBN8L BN8 AVSS I = V(BN8, AVSS) * (1e-12 + u(0.9 - V(N8_REF)))
CBN8 BN8 TOPN 120f
BBN5H BN5 VREFP I = V(BN5, VREFP) * (1e-12 + u(V(N5_REF) - 0.9))
BBN5L BN5 AVSS I = V(BN5, AVSS) * (1e-12 + u(0.9 - V(N5_REF)))
CBN5 BN5 TOPN 75f
BBN3H BN3 VREFP I = V(BN3, VREFP) * (1e-12 + u(V(N3_REF) - 0.9))
BBN3L BN3 AVSS I = V(BN3, AVSS) * (1e-12 + u(0.9 - V(N3_REF)))
CBN3 BN3 TOPN 45f
BBN2H BN2 VREFP I = V(BN2, VREFP) * (1e-12 + u(V(N2_REF) - 0.9))
BBN2L BN2 AVSS I = V(BN2, AVSS) * (1e-12 + u(0.9 - V(N2_REF)))
CBN2 BN2 TOPN 30f
BBN1H BN1 VREFP I = V(BN1, VREFP) * (1e-12 + u(V(N1_REF) - 0.9))
BBN1L BN1 AVSS I = V(BN1, AVSS) * (1e-12 + u(0.9 - V(N1_REF)))
CBN1 BN1 TOPN 15f
CDN AVSS TOPN 15f
CPN TOPN AVSS 80f
CINN TOPN AVSS 60f
RDCN TOPN VINN 1e9
BTRACKN TOPN VINN I = V(TOPN, VINN) * (1e-12 + u(V(TRACK) - 0.9))
ROUTP  OUTP AVSS 1meg
ROUTN  OUTN AVSS 1meg
RCLK   CLK AVSS 1meg
RBOOST BOOST AVSS 1meg
RDVDD  DVDD AVSS 1meg
.ends
