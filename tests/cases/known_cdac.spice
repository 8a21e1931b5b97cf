* ------------------------------------------------------------------------------
* known_cdac.spice   Capacitor DAC stand-in with known Cs and Cp
* ------------------------------------------------------------------------------
* Unit 15 fF, 128 units a side (127 switched, one dummy on AVSS), top-plate
* parasitic 120 fF on TOPP and 80 fF on TOPN.
.subckt sar_cdac TOPP TOPN BP60A BP60B BP32A BP32B BP16 BP8 BP5 BP3 BP2 BP1 BN60A BN60B BN32A BN32B BN16 BN8 BN5 BN3 BN2 BN1 VREFP AVSS
CBP60A BP60A TOPP 450f
CBP60B BP60B TOPP 450f
CBP32A BP32A TOPP 240f
CBP32B BP32B TOPP 240f
CBP16 BP16 TOPP 240f
CBP8 BP8 TOPP 120f
CBP5 BP5 TOPP 75f
CBP3 BP3 TOPP 45f
CBP2 BP2 TOPP 30f
CBP1 BP1 TOPP 15f
CDP AVSS TOPP 15f
CPP TOPP AVSS 120f
CBN60A BN60A TOPN 450f
CBN60B BN60B TOPN 450f
CBN32A BN32A TOPN 240f
CBN32B BN32B TOPN 240f
CBN16 BN16 TOPN 240f
CBN8 BN8 TOPN 120f
CBN5 BN5 TOPN 75f
CBN3 BN3 TOPN 45f
CBN2 BN2 TOPN 30f
CBN1 BN1 TOPN 15f
CDN AVSS TOPN 15f
CPN TOPN AVSS 80f
.ends
