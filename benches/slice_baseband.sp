bulrush-wake slice bench, baseband run: the carrier run's detector outputs into stage 1 and the rest of the receiver
.include ../circuits/frontend_values.spice
.include levels.sp
.include clock.sp
.include normal_logic.sp

* slice_code drives the dac until bw_logic's registers hold the code, or for the whole run when use_logic is 0
.param null_code=0
.param slice_code=3
.param use_logic=1
.param null_word={null_code < 0 ? null_code + 32 : null_code}
.param handover={use_logic > 0.5 ? 0.6u : 1}

vdd vdd 0 {vdd}

* detector outputs of the carrier run, one carrier period averaged, through a source impedance far under the
* detector's own, so that stage 1 sees them as recorded; replay.txt holds time, detp and detn
* the replay stands in for the detector only because the slice bench record, which runs the carrier through the
* whole receiver once, finds the same decisions and margins
areplay %vd([replay_p 0 replay_n 0]) replay
.model replay filesource(file="replay.txt" amploffset=[0 0] amplscale=[1 1] timeoffset=0 timescale=1
+ timerelative=false amplstep=false)
rreplayp replay_p detp 1k
rreplayn replay_n detn 1k

* front end and detector at rest, as the load of vb and of the detector's tail line
rrf rf_in 0 50
xmatch rf_in match_out 0 bw_match
xbalun match_out gp gn vb 0 bw_balun
xdetector gp gn vb rest_p rest_n ib_det vdd 0 bw_detector
cw_rest_p rest_p 0 3f
cw_rest_n rest_n 0 3f

* the rest of the receiver, wired as in bw_rx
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

* logic input load on dout
cdout dout 0 5f

* sample clock through a kit inverter
xclock clk vdd 0 sample_clock

* bw_logic in normal mode, its null code in two's complement and its slicing level three steps
vnull4 null4 0 {vdd * floor(null_word / 16)}
vnull3 null3 0 {vdd * (floor(null_word / 8) - 2 * floor(null_word / 16))}
vnull2 null2 0 {vdd * (floor(null_word / 4) - 2 * floor(null_word / 8))}
vnull1 null1 0 {vdd * (floor(null_word / 2) - 2 * floor(null_word / 4))}
vnull0 null0 0 {vdd * (null_word - 2 * floor(null_word / 2))}
vlevel3 level3 0 0
vlevel2 level2 0 0
vlevel1 level1 0 {vdd}
vlevel0 level0 0 {vdd}
xnormal clk dout null4 null3 null2 null1 null0 level3 level2 level1 level0 logic_therm0 logic_therm1
+ logic_therm2 logic_therm3 logic_therm4 logic_therm5 logic_therm6 logic_therm7 logic_therm8
+ logic_therm9 logic_therm10 logic_therm11 logic_therm12 logic_therm13 logic_therm14 logic_therm15
+ logic_therm16 logic_therm17 logic_therm18 logic_therm19 logic_therm20 logic_therm21 logic_therm22
+ logic_therm23 logic_therm24 logic_therm25 logic_therm26 logic_therm27 logic_therm28 logic_therm29
+ logic_therm30 logic_half vdd normal_logic

* dac lines: the bench's code in the operating point and the first clock, then the logic's registers
vcode code 0 {slice_code}
vselect select 0 0
xlines code select logic_therm0 logic_therm1 logic_therm2 logic_therm3 logic_therm4 logic_therm5
+ logic_therm6 logic_therm7 logic_therm8 logic_therm9 logic_therm10 logic_therm11 logic_therm12
+ logic_therm13 logic_therm14 logic_therm15 logic_therm16 logic_therm17 logic_therm18 logic_therm19
+ logic_therm20 logic_therm21 logic_therm22 logic_therm23 logic_therm24 logic_therm25 logic_therm26
+ logic_therm27 logic_therm28 logic_therm29 logic_therm30 logic_half therm0 therm1 therm2 therm3
+ therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16
+ therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28
+ therm29 therm30 half vdd logic_drive handover={handover}

* units that drive the dac, for the measurement's check of the code
bunits units 0 v = (
+ v(therm0) + v(therm1) + v(therm2) + v(therm3) + v(therm4) + v(therm5) + v(therm6) + v(therm7) +
+ v(therm8) + v(therm9) + v(therm10) + v(therm11) + v(therm12) + v(therm13) + v(therm14) + v(therm15) +
+ v(therm16) + v(therm17) + v(therm18) + v(therm19) + v(therm20) + v(therm21) + v(therm22) + v(therm23) +
+ v(therm24) + v(therm25) + v(therm26) + v(therm27) + v(therm28) + v(therm29) + v(therm30)) / v(vdd)

.control
* the logic's bridges would otherwise cut trtol from 7 to 1 for the whole circuit
set xtrtol=7
set wr_singlescale
set wr_vecnames
op
let vdd_run = v(vdd)
print vdd_run

save v(dout) v(amp2p) v(amp2n) v(units) v(half)
tran 10n 12.2u
* the dac's lines over the whole run, from the handover on
meas tran units_low min v(units) from=0.61u to=12.2u
meas tran units_high max v(units) from=0.61u to=12.2u
meas tran half_high max v(half) from=0.61u to=12.2u
print units_low units_high half_high
linearize v(dout) v(amp2p) v(amp2n)
wrdata tran.txt v(dout) v(amp2p) v(amp2n)
.endc
.end
