bulrush-wake bias bench: reference currents into the blocks that take them

* each block has its own supply and ground ammeters, so a reference current is the ground current less the supply current
vbias vdd_bias 0 {vdd}
vdd_det vdd_det 0 {vdd}
vdd_amp1 vdd_amp1 0 {vdd}
vdd_amp2 vdd_amp2 0 {vdd}
vdd_dac vdd_dac 0 {vdd}
vss_det vss_det 0 0
vss_amp1 vss_amp1 0 0
vss_amp2 vss_amp2 0 0
vss_dac vss_dac 0 0

xbias ib_det ib_amp1 ib_amp2 ib_dac vb vdd_bias 0 bw_bias
cw_ib_det ib_det 0 20f $ 200 um to the detector
cw_ib_amp1 ib_amp1 0 15f $ 150 um
cw_ib_amp2 ib_amp2 0 25f $ 250 um
cw_ib_dac ib_dac 0 15f $ 150 um

* detector gates on the balun secondary, a few ohms to the centre tap
rgp gp vb 5
rgn gn vb 5
xdetector gp gn vb detp detn ib_det vdd_det vss_det bw_detector
xamp1 detp detn amp1p amp1n ib_amp1 vdd_amp1 vss_amp1 bw_amp1
xamp2 amp1p amp1n amp2p amp2n ib_amp2 vdd_amp2 vss_amp2 bw_amp2
cload_p amp2p 0 30f $ latch inputs
cload_n amp2n 0 30f

* dac at code 0, sixteen units on
* its outputs pull up through copies of the stage-1 loads on its own supply, so its ground current holds no stage-1 current
xdac on on on on on on on on on on on on on on on on
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dacp dacn ib_dac vdd_dac vss_dac bw_dac
ron on vdd_dac 1k
xrp vdd_dac dacp 0 sky130_fd_pr__res_high_po w=0.35 l=315
xrn vdd_dac dacn 0 sky130_fd_pr__res_high_po w=0.35 l=315

.control
tran 50n 60u
meas tran i_det avg i(vss_det) from=40u to=60u
meas tran i_det_supply avg i(vdd_det) from=40u to=60u
meas tran i_amp1 avg i(vss_amp1) from=40u to=60u
meas tran i_amp1_supply avg i(vdd_amp1) from=40u to=60u
meas tran i_amp2 avg i(vss_amp2) from=40u to=60u
meas tran i_amp2_supply avg i(vdd_amp2) from=40u to=60u
meas tran i_dac avg i(vss_dac) from=40u to=60u
meas tran i_dac_supply avg i(vdd_dac) from=40u to=60u
meas tran i_bias avg i(vbias) from=40u to=60u
meas tran v_det find v(ib_det) at=60u
meas tran v_amp1 find v(ib_amp1) at=60u
meas tran v_amp2 find v(ib_amp2) at=60u
meas tran v_dac find v(ib_dac) at=60u
let i_det_na = (i_det + i_det_supply) * 1e9
let i_amp1_na = (i_amp1 + i_amp1_supply) * 1e9
let i_amp2_na = (i_amp2 + i_amp2_supply) * 1e9
let i_dac_na = (i_dac + i_dac_supply) * 1e9
let i_bias_ua = -i_bias * 1e6
print i_det_na i_amp1_na i_amp2_na i_dac_na i_bias_ua v_det v_amp1 v_amp2 v_dac
.endc
.end
