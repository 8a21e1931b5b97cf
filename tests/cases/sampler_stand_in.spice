* sampler_stand_in: ideal sampling switch of known resistance for the sampler bench
* The switch closes at 150 ohm while BOOST is high and opens at 1 Tohm. OUT
* carries 5 fF of off-state capacitance. The inner nets sit at fixed levels:
* G at 2.5 V and the other inner nets at 0 V, so the largest device voltage
* is 2.5 V.
* The MIM unit stands in as an ideal 30 fF whatever its size.
.param vdd=1.8

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
C1 c0 c1 30f
.ends

.subckt sampler_stand_in IN OUT TRACK BOOST AVDD AVSS
X0 IN OUT TRACK BOOST AVDD AVSS stand_in_core
.ends

.subckt stand_in_core IN OUT TRACK BOOST AVDD AVSS
S1 OUT IN BOOST AVSS boost_on
COFF OUT AVSS 5f
VG G AVSS dc 2.5
RCT CT AVSS 1k
RCB CB AVSS 1k
RN N AVSS 1k
RTB TB AVSS 1k
RBB BB AVSS 1k
RPASS PASS AVSS 1k
RPASSB PASS_B AVSS 1k
.ends

.model boost_on sw vt=0.9 vh=0 ron=150 roff=1e12
