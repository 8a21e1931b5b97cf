v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname WF=@WF WN=@WN WD=@WD L=@L WS=@WS NS=@NS NC=@NC NB=@NB NTN=@NTN NTP=@NTP NP=@NP ND=@ND NI=@NI NIP=@NIP LND=@LND LK=@LK SBW=@SBW SBL=@SBL SDW=@SDW SDL=@SDL SK=@SK SL=@SL SPL=@SPL NFO=@NFO"
template="name=X1 WF=2 WN=0.42 WD=1 L=0.15 WS=1.8 NS=6 NC=1 NB=1 NTN=2 NTP=4 NP=1 ND=2 NI=2 NIP=2 LND=0.15 LK=0.15 SBW=10 SBL=12 SDW=10 SDL=7.2 SK=5 SL=2.5 SPL=2.8 NFO=2"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=IN dir=inout}
T {IN} -55 -65 0 0 0.15 0.15 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=inout}
T {OUT} 30 -5 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=TRACK dir=inout}
T {TRACK} -55 -25 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=BOOST dir=inout}
T {BOOST} -55 15 0 0 0.15 0.15 {}
L 4 0 -100 0 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=AVDD dir=inout}
T {AVDD} 5 -75 0 0 0.15 0.15 {}
L 4 0 80 0 100 {}
B 5 -2.5 97.5 2.5 102.5 {name=AVSS dir=inout}
T {AVSS} 5 65 0 0 0.15 0.15 {}
T {@name} 65 -95 0 0 0.2 0.2 {}
T {bootstrap switch @NS x @WF / @L} -60 105 0 0 0.12 0.12 {}
