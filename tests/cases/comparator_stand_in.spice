* comparator_stand_in: the weight bench's comparator as a known input capacitance
.subckt sar_comparator INP INN CLK OUTP OUTN AVDD AVSS
CINP INP AVSS 60f
CINN INN AVSS 60f
ROUTP OUTP AVSS 1e9
ROUTN OUTN AVSS 1e9
.ends
