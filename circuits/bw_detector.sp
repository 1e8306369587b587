* bw_detector: gate-driven subthreshold envelope detector with an undriven replica

.subckt bw_detector gp gn vb outp outn ib vdd vss

* detector pair
* weak inversion at 240 nA each (gm/ID 24)
* WL 28 um^2 holds the gate load near 70 fF a side for 40 mV from the balun, at 0.64 mV sigma
xm1 vdd gp outp vss sky130_fd_pr__nfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
xm2 vdd gn outp vss sky130_fd_pr__nfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58

* replica pair
xm3 vdd vb outn vss sky130_fd_pr__nfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
xm4 vdd vb outn vss sky130_fd_pr__nfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58

* tails, 480 nA each
* moderate inversion (gm/ID 20) and WL 440 um^2, so tail mismatch adds 0.18 mV at the output
xm5 outp ib vss vss sky130_fd_pr__nfet_01v8 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58
xm6 outn ib vss vss sky130_fd_pr__nfet_01v8 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58

* reference diode for ib
* the tails run at 4.4 times its current
xm7 ib ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* vb stack feed, 45 nA
xm8 pdiode ib vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
* gm/ID 18, so the source into vb keeps its current with 0.2 V of headroom at ss
xm9 pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm10 vb pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* vb stack
* a quarter of a pair device at about a fifth of its current, so its vgs tracks the pair's
xm11 vb vb common vss sky130_fd_pr__nfet_01v8 w=3.5 l=2 ad=1.015 as=1.015 pd=7.58 ps=7.58
* narrow and 40 um long in two pieces, so its vgs at 45 nA puts both outputs near 0.7 V and tracks the stage-1 vt
xm12 common common stack vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm13 stack common vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* hold capacitors
* about 60 fF, well under the stage-1 gate load, which with the pair's source capacitance already holds the carrier ripple
xc1 outp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2 outn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* wire loads
* 40 um each from the balun pins
cw_gp gp vss 4f
cw_gn gn vss 4f
* 80 um to the balun centre tap
cw_vb vb vss 8f

.ends bw_detector
