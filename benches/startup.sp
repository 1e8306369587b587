bulrush-wake start-up bench: bias current after a supply ramp from 0 V

* the dc value sets the operating point, the ramp drives the transient
vsupply supply 0 dc {vdd} pwl(0 0 1u {vdd})
rsupply supply vdd 2

* stage 2 on its own feed: its inputs sit near vdd whenever stage 1 is off, so its supply current is its tail,
* a copy of the bias free of the start-up injection
xbias ib_det ib_amp1 ib_amp2 ib_dac vdd 0 bw_bias
cw_ib_det ib_det 0 20f $ 200 um to the detector
cw_ib_amp1 ib_amp1 0 15f $ 150 um
cw_ib_amp2 ib_amp2 0 25f $ 250 um
cw_ib_dac ib_dac 0 15f $ 150 um

* loads
rgp gp vb 5
rgn gn vb 5
xdetector gp gn vb detp detn ib_det vdd 0 bw_detector
xamp1 detp detn amp1p amp1n ib_amp1 vdd 0 bw_amp1
xdac on on on on on on on on on on on on on on on on
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 amp1p amp1n ib_dac vdd 0 bw_dac
ron on vdd 1k
vstage2_meter vdd vdd_stage2 0
xamp2 amp1p amp1n amp2p amp2n ib_amp2 vdd_stage2 0 bw_amp2
cload_p amp2p 0 30f $ latch inputs
cload_n amp2n 0 30f

* the live state for the operating point, whose current sets the target
.nodeset v(xbias.ng)=0.5

.control
set wr_singlescale
set wr_vecnames

* live operating point at full supply
op
let bias_current = i(vstage2_meter)
let core_gate = v(xbias.ng)
wrdata startup_op.txt bias_current core_gate

* ramp from 0 V, window three times the limit
save vstage2_meter#branch
tran 20n 60u
let bias_current = i(vstage2_meter)
wrdata startup_tran.txt bias_current
.endc
.end
