bulrush-wake start-up bench: every bias current of the receiver as wired, after a supply ramp from 0 V or a dip
.include ../circuits/frontend_values.spice
.include levels.sp

* a dip_level of 0 is the ramp from 0 V of an unpowered receiver; a level above it is a dip of the running
* receiver, whose supply falls and returns in ramp_time each way; window is what the run shows after the return
.param ramp_time=1u
.param dip_level=0
.param dip_time=20u
.param dip_start=5u
.param window=60u
.param dip_at={dip_level > 0 ? dip_start : 2 * ramp_time}
.param return_time={dip_at + ramp_time + dip_time}
.param start_level={dip_level > 0 ? vdd : 0}
.param low_level={dip_level > 0 ? dip_level : vdd}
.param run_time={dip_level > 0 ? return_time + window : window}

* the dc value sets the operating point, the pwl drives the transient; a ramp's supply stays flat where a dip would be
vsupply supply 0 dc {vdd} pwl(0 {start_level} {ramp_time} {vdd} {dip_at} {vdd} {dip_at + ramp_time} {low_level}
+ {return_time} {low_level} {return_time + ramp_time} {vdd})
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

* run length and kind, read back for the control section, which sees only probed vectors
vwindow run_length 0 {run_time}
vdip dip_marker 0 {dip_level}
.probe v(run_length) v(dip_marker)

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
let run_end = v(run_length)
set run_text = $&run_end
let dip_run = v(dip_marker)
let detector_tails = xdetector:vdd#branch
let vb_stack = xdetector:vb#branch
let stage1 = xamp1:vdd#branch
let stage2 = xamp2:vdd#branch
let dac_reference = xdac:ib#branch
let dac_units = xdac:outp#branch + xdac:outn#branch
wrdata startup_op.txt detector_tails vb_stack stage1 stage2 dac_reference dac_units

* a dip starts from the live operating point above; a ramp from 0 V starts with uic, every node and capacitor
* discharged as an unpowered receiver leaves them, because a dc start would leave the start-up node where the
* operating point left it
save v(vdd) xdetector:vdd#branch xdetector:vb#branch xamp1:vdd#branch xamp2:vdd#branch xdac:ib#branch xdac:outp#branch xdac:outn#branch
if dip_run > 0
  tran 20n $run_text
else
  tran 20n $run_text uic
end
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
