* bw_detector: gate-driven subthreshold envelope detector with an undriven replica

.subckt bw_detector gp gn vb outp outn ib vdd vss

* detector pair
* weak inversion at 670 nA each, so the hold node's pole clears 2 MHz with the stage-1 gates on it
* WL 28 um^2 for 0.64 mV sigma; short and wide at that area, because the gate's overlap and inversion charge
* fall with L, which the front end needs for 40 mV with the drawn wiring on the gates
xm1 vdd gp outp vss sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
xm2 vdd gn outp vss sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58

* replica pair
xm3 vdd vb outn vss sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
xm4 vdd vb outn vss sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58

* tails, two units each, 1.33 uA a side
* the hold node slews down only on its tail after a strong '1', so the tail current sets the overload recovery
* moderate inversion (gm/ID 17) and WL 440 um^2 a unit, so tail mismatch adds 0.1 mV at the output
xm5a outp ib vss vss sky130_fd_pr__nfet_01v8 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58
xm5b outp ib vss vss sky130_fd_pr__nfet_01v8 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58
xm6a outn ib vss vss sky130_fd_pr__nfet_01v8 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58
xm6b outn ib vss vss sky130_fd_pr__nfet_01v8 w=22 l=20 ad=6.38 as=6.38 pd=44.58 ps=44.58

* reference diode for ib
* each tail unit runs at 6.7 times its current
xm7 ib ib vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=20 ad=0.957 as=0.957 pd=7.18 ps=7.18

* vb stack, fed with 50 nA from the bias through vb
* a quarter of a pair device at a thirteenth of its current, so its vgs tracks the pair's
xm11 vb vb common vss sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
* narrow and 40 um long in two pieces, so its vgs puts both outputs near 0.7 V and tracks the stage-1 vt
xm12 common common stack vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm13 stack common vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* hold capacitors
* about 60 fF, well under the stage-1 gate load, which with the pair's source capacitance already holds the carrier ripple
xc1 outp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2 outn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends bw_detector
