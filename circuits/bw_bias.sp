* bulrush-wake reference currents

.subckt bw_bias ib_det ib_amp1 ib_amp2 ib_dac ib_vb vdd vss

* beta multiplier core
xm3 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 16, 1.0 mV sigma for the mirror ratio
xm4 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xm3
xm1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 23, weak inversion for a PTAT delta Vgs
xm2a pg ng ns vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eight units of xm1, delta Vgs 70 mV
xm2b pg ng ns vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2c pg ng ns vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2d pg ng ns vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2e pg ng ns vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2f pg ng ns vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2g pg ng ns vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2h pg ng ns vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias resistor, five units
xr1 ns nr1 vss sky130_fd_pr__res_high_po w=0.35 l=139
xr2 nr1 nr2 vss sky130_fd_pr__res_high_po w=0.35 l=139
xr3 nr2 nr3 vss sky130_fd_pr__res_high_po w=0.35 l=139
xr4 nr3 nr4 vss sky130_fd_pr__res_high_po w=0.35 l=139
xr5 nr4 vss vss sky130_fd_pr__res_high_po w=0.35 l=139

* ptat outputs
xo1 ib_det pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of xm3, long for output resistance
xo2a ib_amp1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units, 200 nA for stage 1
xo2b ib_amp1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo3 ib_amp2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo4 ib_vb pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a unit, 50 nA into the detector's vb stack

* vb feed with a shunt
* xo4b adds three times the stack's current to the feed, and the shunt xvs returns it at the replica's level, so vb
* leaves a dip at four times the stack's current, and near its level the shunt, not the stack's 10 us, sets its settling
xo4b ib_vb pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short, to keep pg's gate load small
xvs1 vss vg ib_vb ib_vb sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three units of xvd, with xvq four, take what xo4b adds when vb sits at vr
xvs2 vss vg ib_vb ib_vb sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvs3 vss vg ib_vb ib_vb sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica of the detector's vb stack at its own current, and the shunt's gate a pmos vgs below it
xvf vr pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xo4
xr11 vr vr rcommon vss sky130_fd_pr__nfet_01v8 w=3.5 l=2 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ xm11 of bw_detector
xr12 rcommon rcommon rstack vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ xm12
xr13 rstack rcommon vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ xm13
xvd vg vg vr vr sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ well on its source like the shunt's, so the body effect matches
* xvd's current comes from xvfd and goes back through xvn, a mirror of the matched copy xvfs, so the replica
* stack gets only what the two miss of each other; the sink follows pg and not ng, which the start-up drives far up
xvfd vr pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ W 1.2, because the kit's W 1 bin at L 8 has a negative pclm at ss
xvfs vm pg vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98
xvm vm vm vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvn vg vm vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* flat reference
* xmb carries vgs(xma)/ra plus the ptat sink xmp, and their temperature slopes cancel
xpd fd pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a unit, 50 nA into xma
xma fd fg vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide for a low vgs, headroom for xpf at ss
xmb fp fd_gate fg vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower, 1/gm well below ra
xmp fg ng vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=16 ad=1.508 as=1.508 pd=11.4 ps=11.4 $ a third of xm1, sets the ptat share, large because its ratio moves every DAC step of a die
xcd fd vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ dominant pole of the vgs loop, it rings without
* loop probe, a zero-volt break where the refloop bench injects to read the loop gain
vloop fd_gate fd 0
xpf fp fp vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=2 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ wide for a low vsg, headroom at ss, and WL 384 um^2 so the 3:2 ratio to xpo holds to 1.5% on a die
xpo ib_dac fp vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=2 ad=37.12 as=37.12 pd=256.58 ps=256.58 $ two thirds of xpf, 80 nA, because the DAC unit tracks the stage-1 tail

* flat reference resistor, 41 units of the bias resistor
xra1 fg fr1 vss sky130_fd_pr__res_high_po w=0.35 l=139
xra2 fr1 fr2 vss sky130_fd_pr__res_high_po w=0.35 l=139
xra3 fr2 fr3 vss sky130_fd_pr__res_high_po w=0.35 l=139
xra4 fr3 fr4 vss sky130_fd_pr__res_high_po w=0.35 l=139
xra5 fr4 fr5 vss sky130_fd_pr__res_high_po w=0.35 l=139
xra6 fr5 fr6 vss sky130_fd_pr__res_high_po w=0.35 l=139
xra7 fr6 fr7 vss sky130_fd_pr__res_high_po w=0.35 l=139
xra8 fr7 fr8 vss sky130_fd_pr__res_high_po w=0.35 l=139
xra9 fr8 fr9 vss sky130_fd_pr__res_high_po w=0.35 l=139
xra10 fr9 fr10 vss sky130_fd_pr__res_high_po w=0.35 l=139
xra11 fr10 fr11 vss sky130_fd_pr__res_high_po w=0.35 l=139
xra12 fr11 fr12 vss sky130_fd_pr__res_high_po w=0.35 l=139
xra13 fr12 fr13 vss sky130_fd_pr__res_high_po w=0.35 l=139
xra14 fr13 fr14 vss sky130_fd_pr__res_high_po w=0.35 l=139
xra15 fr14 fr15 vss sky130_fd_pr__res_high_po w=0.35 l=139
xra16 fr15 fr16 vss sky130_fd_pr__res_high_po w=0.35 l=139
xra17 fr16 fr17 vss sky130_fd_pr__res_high_po w=0.35 l=139
xra18 fr17 fr18 vss sky130_fd_pr__res_high_po w=0.35 l=139
xra19 fr18 fr19 vss sky130_fd_pr__res_high_po w=0.35 l=139
xra20 fr19 fr20 vss sky130_fd_pr__res_high_po w=0.35 l=139
xra21 fr20 fr21 vss sky130_fd_pr__res_high_po w=0.35 l=139
xra22 fr21 fr22 vss sky130_fd_pr__res_high_po w=0.35 l=139
xra23 fr22 fr23 vss sky130_fd_pr__res_high_po w=0.35 l=139
xra24 fr23 fr24 vss sky130_fd_pr__res_high_po w=0.35 l=139
xra25 fr24 fr25 vss sky130_fd_pr__res_high_po w=0.35 l=139
xra26 fr25 fr26 vss sky130_fd_pr__res_high_po w=0.35 l=139
xra27 fr26 fr27 vss sky130_fd_pr__res_high_po w=0.35 l=139
xra28 fr27 fr28 vss sky130_fd_pr__res_high_po w=0.35 l=139
xra29 fr28 fr29 vss sky130_fd_pr__res_high_po w=0.35 l=139
xra30 fr29 fr30 vss sky130_fd_pr__res_high_po w=0.35 l=139
xra31 fr30 fr31 vss sky130_fd_pr__res_high_po w=0.35 l=139
xra32 fr31 fr32 vss sky130_fd_pr__res_high_po w=0.35 l=139
xra33 fr32 fr33 vss sky130_fd_pr__res_high_po w=0.35 l=139
xra34 fr33 fr34 vss sky130_fd_pr__res_high_po w=0.35 l=139
xra35 fr34 fr35 vss sky130_fd_pr__res_high_po w=0.35 l=139
xra36 fr35 fr36 vss sky130_fd_pr__res_high_po w=0.35 l=139
xra37 fr36 fr37 vss sky130_fd_pr__res_high_po w=0.35 l=139
xra38 fr37 fr38 vss sky130_fd_pr__res_high_po w=0.35 l=139
xra39 fr38 fr39 vss sky130_fd_pr__res_high_po w=0.35 l=139
xra40 fr39 fr40 vss sky130_fd_pr__res_high_po w=0.35 l=139
xra41 fr40 vss vss sky130_fd_pr__res_high_po w=0.35 l=139

* vb low sense
* xvq copies xvd and meets a sink of a quarter of its current, so q falls once vb is 50 mV under the replica,
* and xsl then holds su low until vb is back
xvq q vg ib_vb ib_vb sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn q vm vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ five times xvm's length, so about a fifth of its current
xqp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, q reaches only about vb
xqi qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsl su qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ far stronger than xps

* start-up
* su starts low with the supply, or is pulled low by xsl while vb is low after a dip, so xs1 injects into ng and the
* line injectors charge the long gate lines and vb until the core copy xps lifts su to vdd
xs1 ng su vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ low threshold, so that su left near 0.8 V by a dip still restarts the core at ss
xps su pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of xm3, so su rises a few us after the core conducts
xmk su vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ off-state leak only, holds su low while the core is dead
xcs su vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF, holds su low through the ramp and then for the lines' charge, and no longer, since every injected line overshoots
* line injectors, sized to the gate load of each line, while su is low
* every line ends in a diode, so a line pushed above its level settles back within a few of its C/gm
xsd ib_det su vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ into the tail line, 1900 um^2 of gates
xsa1 ib_amp1 su vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ a few 100 nA, 350 um^2 of gates on 200 nA
xsc ib_dac su vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 81 unit gates on 80 nA
xsv ib_vb su vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few uA into vb and the 4 pF centre-tap bypass, which the whole chain waits for

* flat reference mirror start
* st is high while su is low, and pulls the xpf gate line down, which xmb alone would slew at 120 nA
xsip st su vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsin st su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsf fp st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads
cw_pg pg vss 12f $ mirror gate line, about 120 um
cw_ng ng vss 5f $ about 50 um
cw_vg vg vss 4f $ about 40 um across the shunt
cw_vr vr vss 3f
cw_q q vss 2f
cw_qb qb vss 2f

.ends bw_bias
