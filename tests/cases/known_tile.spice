* known_tile: a 2 x 2 tile of ideal capacitors with known values
* Units 10, 10, 10 and 10.2 fF, 2 fF from the top plate to AVSS and 1 fF to
* ground, and bottom-plate parasitics that must not count.
.subckt known_tile TOP B0 B1 B2 B3 AVSS
C0  TOP B0   10f
C1  TOP B1   10f
C2  TOP B2   10f
C3  TOP B3   10.2f
CP  TOP AVSS 2f
CS  TOP 0    1f
CB0 B0  AVSS 5f
CB1 B1  0    3f
.ends
