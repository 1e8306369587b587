bulrush-wake start-up bench: every bias current of the receiver as wired, after a supply ramp from 0 V
.include ../circuits/frontend_values.spice
.include levels.sp

.param ramp_time=1u
.param window=60u

* the dc value sets the operating point, the ramp drives the transient
vsupply supply 0 dc {vdd} pwl(0 0 {ramp_time} {vdd})
rsupply supply vdd 2

* antenna port terminated, clock held low, code from the logic
rrf rf_in 0 50
rclock clk 0 10k
vcode code 0 1
vselect select 0 0
xlogic code therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21
+ therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 half select vdd code_drive
cdout dout 0 5f

* the body of bw_rx, block by block, so that each block's pin currents can be probed
xmatch rf_in match_out 0 bw_match
xbalun match_out gp gn vb 0 bw_balun
xdetector gp gn vb detp detn ib_det vdd 0 bw_detector
xamp1 detp detn amp1p amp1n ib_amp1 vdd 0 bw_amp1
xdac therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21
+ therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 half amp1p amp1n ib_dac vdd 0 bw_dac
xamp2 amp1p amp1n amp2p amp2n ib_amp2 vdd 0 bw_amp2
xlatch amp2p amp2n clk dout vdd 0 bw_latch
xbias ib_det ib_amp1 ib_amp2 ib_dac vb vdd 0 bw_bias
cw_ib_det ib_det 0 20f
cw_ib_amp1 ib_amp1 0 15f
cw_ib_amp2 ib_amp2 0 25f
cw_ib_dac ib_dac 0 15f
cw_detp detp 0 3f
cw_detn detn 0 3f
cw_amp1p amp1p 0 8f
cw_amp1n amp1n 0 8f
cw_amp2p amp2p 0 5f
cw_amp2n amp2n 0 5f
cw_clk clk 0 10f
cw_dout dout 0 10f

* window length, read back for the control section, which sees only probed vectors
vwindow window_length 0 {window}
.probe v(window_length)

* bias currents as the blocks draw them
* detector tails from its supply pin, vb stack from its vb pin, stage tails from their supply pins,
* dac reference from its ib pin and the dac units from its two output pins
.probe i(xdetector,7) i(xdetector,3) i(xamp1,6) i(xamp2,6) i(xdac,35) i(xdac,33) i(xdac,34)

* the live state for the operating point, whose currents set the targets
.nodeset v(xbias.ng)=0.5

* tight tolerances, because a millivolt of error on the 4 pF vb line reads as tens of nA of current
.options reltol=1e-6

.control
set wr_singlescale
set wr_vecnames

* live operating point at full supply
op
let window_run = v(window_length)
set window_text = $&window_run
let detector_tails = xdetector:vdd#branch
let vb_stack = xdetector:vb#branch
let stage1 = xamp1:vdd#branch
let stage2 = xamp2:vdd#branch
let dac_reference = xdac:ib#branch
let dac_units = xdac:outp#branch + xdac:outn#branch
wrdata startup_op.txt detector_tails vb_stack stage1 stage2 dac_reference dac_units

* ramp from 0 V, window by default three times the limit
* uic starts every node and capacitor discharged, as a supply from 0 V leaves them; a dc start from the
* unpowered circuit leaves the start-up node su wherever the operating point above left it
save v(vdd) xdetector:vdd#branch xdetector:vb#branch xamp1:vdd#branch xamp2:vdd#branch xdac:ib#branch xdac:outp#branch xdac:outn#branch
tran 20n $window_text uic
let detector_tails = xdetector:vdd#branch
let vb_stack = xdetector:vb#branch
let stage1 = xamp1:vdd#branch
let stage2 = xamp2:vdd#branch
let dac_reference = xdac:ib#branch
let dac_units = xdac:outp#branch + xdac:outn#branch
let supply = v(vdd)
wrdata startup_tran.txt supply detector_tails vb_stack stage1 stage2 dac_reference dac_units
.endc
.end
