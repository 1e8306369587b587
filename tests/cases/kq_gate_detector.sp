.subckt bw_detector gp gn vb outp outn ib vdd vss
cgp gp vss 100f
cgn gn vss 100f
cbridge gp gn 50f
rgp gp vss 20k
rgn gn vss 20k
rbridge gp gn 100k
rvb vb vss 1meg
rib ib vss 1meg
routp outp vss 1meg
routn outn vss 1meg
.ends bw_detector
