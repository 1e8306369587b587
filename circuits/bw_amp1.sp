* bw_amp1: first baseband stage

.subckt bw_amp1 inp inn outp outn ib vdd vss

* input pair
* weak inversion at 1 uA each (gm/ID 23), WL 544 um^2 for 0.2 mV sigma, so the code range covers 3 sigma of the offset
xm1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=68 l=8 ad=19.72 as=19.72 pd=136.58 ps=136.58
xm2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=68 l=8 ad=19.72 as=19.72 pd=136.58 ps=136.58

* loads
* 900 squares for a gain near 7 at 1 uA a side, so the output pole, and with it the recovery from a strong '1', is twice as fast as at 500 nA
xr1 vdd outp vss sky130_fd_pr__res_high_po w=0.35 l=315
xr2 vdd outn vss sky130_fd_pr__res_high_po w=0.35 l=315

* tail, ten units of the reference diode
* weak inversion (gm/ID 22), saturated with 0.18 V across it at ss
* WL 32 um^2 a unit, because the tail sets gm1 and so the DAC step of each die
xm3 tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5 tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6 tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm7 tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm8 tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm9 tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm10 tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm11 tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm12 tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference diode, 200 nA
xm13 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends bw_amp1
