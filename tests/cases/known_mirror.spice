* known_mirror: ideal stand-in for a mirror cell, no kit models
* Copies 4.04 times the current into IN, with 10 Mohm across its output.
.subckt known_mirror IN OUT VSS
VSENSE IN VSS dc 0
FCOPY OUT VSS VSENSE 4.04
ROUT OUT VSS 10meg
.ends
