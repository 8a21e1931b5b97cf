* ------------------------------------------------------------------------------
* tracking_stand_in.spice   Driver strip and array stand-ins with a known RC
* ------------------------------------------------------------------------------
* Each sampler is an ideal switch of 900 ohm, closed while TRACK_G is above
* 0.9 V, into 2 pF of top plate. Its gate G is a behavioural source that
* reads 0.8 TRACK before the boost and 0.8 TRACK + BOOST (0.5 + IN / 1.8)
* with it, so at 1.8 V it sits at 1.44 V until BOOST and 2.34 V over its
* input after. The strip passes TRACK and BOOST straight through.

.subckt sar_drivers P60A_REF P60B_REF P32A_REF P32B_REF P16_REF P8_REF P5_REF P3_REF P2_REF P1_REF N60A_REF N60B_REF N32A_REF N32B_REF N16_REF N8_REF N5_REF N3_REF N2_REF N1_REF P60A_GP P60A_GN P60B_GP P60B_GN P32A_GP P32A_GN P32B_GP P32B_GN P16_GP P16_GN P8_GP P8_GN P5_GP P5_GN P3_GP P3_GN P2_GP P2_GN P1_GP P1_GN N60A_GP N60A_GN N60B_GP N60B_GN N32A_GP N32A_GN N32B_GP N32B_GN N16_GP N16_GN N8_GP N8_GN N5_GP N5_GN N3_GP N3_GN N2_GP N2_GN N1_GP N1_GN TRACK BOOST TRACK_G BOOST_G DVDD DVSS
ETRACK TRACK_G DVSS TRACK DVSS 1
EBOOST BOOST_G DVSS BOOST DVSS 1
RP60A_REF P60A_REF DVSS 1meg
RP60B_REF P60B_REF DVSS 1meg
RP32A_REF P32A_REF DVSS 1meg
RP32B_REF P32B_REF DVSS 1meg
RP16_REF P16_REF DVSS 1meg
RP8_REF P8_REF DVSS 1meg
RP5_REF P5_REF DVSS 1meg
RP3_REF P3_REF DVSS 1meg
RP2_REF P2_REF DVSS 1meg
RP1_REF P1_REF DVSS 1meg
RN60A_REF N60A_REF DVSS 1meg
RN60B_REF N60B_REF DVSS 1meg
RN32A_REF N32A_REF DVSS 1meg
RN32B_REF N32B_REF DVSS 1meg
RN16_REF N16_REF DVSS 1meg
RN8_REF N8_REF DVSS 1meg
RN5_REF N5_REF DVSS 1meg
RN3_REF N3_REF DVSS 1meg
RN2_REF N2_REF DVSS 1meg
RN1_REF N1_REF DVSS 1meg
RP60A_GP P60A_GP DVSS 1meg
RP60A_GN P60A_GN DVSS 1meg
RP60B_GP P60B_GP DVSS 1meg
RP60B_GN P60B_GN DVSS 1meg
RP32A_GP P32A_GP DVSS 1meg
RP32A_GN P32A_GN DVSS 1meg
RP32B_GP P32B_GP DVSS 1meg
RP32B_GN P32B_GN DVSS 1meg
RP16_GP P16_GP DVSS 1meg
RP16_GN P16_GN DVSS 1meg
RP8_GP P8_GP DVSS 1meg
RP8_GN P8_GN DVSS 1meg
RP5_GP P5_GP DVSS 1meg
RP5_GN P5_GN DVSS 1meg
RP3_GP P3_GP DVSS 1meg
RP3_GN P3_GN DVSS 1meg
RP2_GP P2_GP DVSS 1meg
RP2_GN P2_GN DVSS 1meg
RP1_GP P1_GP DVSS 1meg
RP1_GN P1_GN DVSS 1meg
RN60A_GP N60A_GP DVSS 1meg
RN60A_GN N60A_GN DVSS 1meg
RN60B_GP N60B_GP DVSS 1meg
RN60B_GN N60B_GN DVSS 1meg
RN32A_GP N32A_GP DVSS 1meg
RN32A_GN N32A_GN DVSS 1meg
RN32B_GP N32B_GP DVSS 1meg
RN32B_GN N32B_GN DVSS 1meg
RN16_GP N16_GP DVSS 1meg
RN16_GN N16_GN DVSS 1meg
RN8_GP N8_GP DVSS 1meg
RN8_GN N8_GN DVSS 1meg
RN5_GP N5_GP DVSS 1meg
RN5_GN N5_GN DVSS 1meg
RN3_GP N3_GP DVSS 1meg
RN3_GN N3_GN DVSS 1meg
RN2_GP N2_GP DVSS 1meg
RN2_GN N2_GN DVSS 1meg
RN1_GP N1_GP DVSS 1meg
RN1_GN N1_GN DVSS 1meg
.ends

.subckt tracking_sampler IN OUT TRACK BOOST AVSS
SSWITCH IN OUT TRACK AVSS closed_above_half
BG G AVSS V = 0.8 * V(TRACK, AVSS) + V(BOOST, AVSS) * (0.5 + V(IN, AVSS) / 1.8)
.model closed_above_half sw vt=0.9 vh=0.01 ron=900 roff=1e12
.ends

.subckt sar_cdac TOPP TOPN BP60A BP60B BP32A BP32B BP16 BP8 BP5 BP3 BP2 BP1 BN60A BN60B BN32A BN32B BN16 BN8 BN5 BN3 BN2 BN1 P60A_GP P60A_GN P60B_GP P60B_GN P32A_GP P32A_GN P32B_GP P32B_GN P16_GP P16_GN P8_GP P8_GN P5_GP P5_GN P3_GP P3_GN P2_GP P2_GN P1_GP P1_GN N60A_GP N60A_GN N60B_GP N60B_GN N32A_GP N32A_GN N32B_GP N32B_GN N16_GP N16_GN N8_GP N8_GN N5_GP N5_GN N3_GP N3_GN N2_GP N2_GN N1_GP N1_GN VINP VINN TRACK BOOST AVDD VREFP AVSS
XSAMPP VINP TOPP TRACK BOOST AVSS tracking_sampler
XSAMPN VINN TOPN TRACK BOOST AVSS tracking_sampler
CTOPP TOPP AVSS 2p
CTOPN TOPN AVSS 2p
RBP60A BP60A AVSS 1meg
RBP60B BP60B AVSS 1meg
RBP32A BP32A AVSS 1meg
RBP32B BP32B AVSS 1meg
RBP16 BP16 AVSS 1meg
RBP8 BP8 AVSS 1meg
RBP5 BP5 AVSS 1meg
RBP3 BP3 AVSS 1meg
RBP2 BP2 AVSS 1meg
RBP1 BP1 AVSS 1meg
RBN60A BN60A AVSS 1meg
RBN60B BN60B AVSS 1meg
RBN32A BN32A AVSS 1meg
RBN32B BN32B AVSS 1meg
RBN16 BN16 AVSS 1meg
RBN8 BN8 AVSS 1meg
RBN5 BN5 AVSS 1meg
RBN3 BN3 AVSS 1meg
RBN2 BN2 AVSS 1meg
RBN1 BN1 AVSS 1meg
RP60A_GP P60A_GP AVSS 1meg
RP60A_GN P60A_GN AVSS 1meg
RP60B_GP P60B_GP AVSS 1meg
RP60B_GN P60B_GN AVSS 1meg
RP32A_GP P32A_GP AVSS 1meg
RP32A_GN P32A_GN AVSS 1meg
RP32B_GP P32B_GP AVSS 1meg
RP32B_GN P32B_GN AVSS 1meg
RP16_GP P16_GP AVSS 1meg
RP16_GN P16_GN AVSS 1meg
RP8_GP P8_GP AVSS 1meg
RP8_GN P8_GN AVSS 1meg
RP5_GP P5_GP AVSS 1meg
RP5_GN P5_GN AVSS 1meg
RP3_GP P3_GP AVSS 1meg
RP3_GN P3_GN AVSS 1meg
RP2_GP P2_GP AVSS 1meg
RP2_GN P2_GN AVSS 1meg
RP1_GP P1_GP AVSS 1meg
RP1_GN P1_GN AVSS 1meg
RN60A_GP N60A_GP AVSS 1meg
RN60A_GN N60A_GN AVSS 1meg
RN60B_GP N60B_GP AVSS 1meg
RN60B_GN N60B_GN AVSS 1meg
RN32A_GP N32A_GP AVSS 1meg
RN32A_GN N32A_GN AVSS 1meg
RN32B_GP N32B_GP AVSS 1meg
RN32B_GN N32B_GN AVSS 1meg
RN16_GP N16_GP AVSS 1meg
RN16_GN N16_GN AVSS 1meg
RN8_GP N8_GP AVSS 1meg
RN8_GN N8_GN AVSS 1meg
RN5_GP N5_GP AVSS 1meg
RN5_GN N5_GN AVSS 1meg
RN3_GP N3_GP AVSS 1meg
RN3_GN N3_GN AVSS 1meg
RN2_GP N2_GP AVSS 1meg
RN2_GN N2_GN AVSS 1meg
RN1_GP N1_GP AVSS 1meg
RN1_GN N1_GN AVSS 1meg
RAVDD AVDD AVSS 1meg
RVREFP VREFP AVSS 1meg
.ends
