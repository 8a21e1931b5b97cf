* clocked_comparator: a stand-in for sar_comparator with a known offset
* The decision follows the input while CLK is high and holds while it is
* low; its delay is the 1 kohm switch into 50 fF.
.subckt sar_comparator INP INN CLK AVDD AVSS OUTP OUTN vos=0
BSIGN sign AVSS V = (V(INP) - V(INN) - vos) > 0 ? V(AVDD) : 0
SHOLD sign hold CLK AVSS hold_switch
CHOLD hold AVSS 50f
RHOLD hold AVSS 1e12
BOUTP OUTP AVSS V = V(hold) > V(AVDD)/2 ? V(AVDD) : 0
BOUTN OUTN AVSS V = V(hold) > V(AVDD)/2 ? 0 : V(AVDD)
CINP INP AVSS 60f
CINN INN AVSS 60f
.model hold_switch sw vt=0.9 vh=0 ron=1k roff=1e12
.ends
