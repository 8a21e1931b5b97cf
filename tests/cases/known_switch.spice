* known_switch and known_switch_b: ideal switches of known on-resistance
* known_switch has 500 ohm to VREFP and 200 ohm to VREFN, known_switch_b the
* other way round, 200 and 500 ohm. Each leg turns at 0.9 V, halfway up a
* 1.8 V gate step, and is open at 1 Tohm. The MIM unit stands in as an
* ideal 30 fF whatever its size.
.param vdd=1.8

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
C1 c0 c1 30f
.ends

.subckt known_switch OUT GP GN VREFP VREFN
SP OUT VREFP 0 GP low_on_500
SN OUT VREFN GN 0 high_on_200
.ends

.subckt known_switch_b OUT GP GN VREFP VREFN
SP OUT VREFP 0 GP low_on_200
SN OUT VREFN GN 0 high_on_500
.ends

.model low_on_500  sw vt=-0.9 vh=0 ron=500 roff=1e12
.model low_on_200  sw vt=-0.9 vh=0 ron=200 roff=1e12
.model high_on_200 sw vt=0.9  vh=0 ron=200 roff=1e12
.model high_on_500 sw vt=0.9  vh=0 ron=500 roff=1e12
