bulrush-wake model check: 1.44 us of carrier at -38 dBm into the front end and detector, whose outputs drive the baseband run
.include ../circuits/frontend_values.spice

.param rf_dbm=-38
.param burst_start=10n

vdd vdd 0 {vdd}

* rf source, 50 ohm, 10 ns keying edge
venv envelope 0 pwl(0 0 {burst_start} 0 {burst_start+10n} 1)
* open-circuit amplitude twice the matched peak, 2*sqrt(2*50 ohm*P)
vlevel level_dbm 0 {rf_dbm}
brf rf_open 0 v = 2 * sqrt(0.1 * pwr(10, v(level_dbm) / 10)) * v(envelope) * sin(2 * pi * 2.44e9 * time)
rrf rf_open rf_in 50

* front end and detector as wired in the receiver, stage 1 as the detector's load
xmatch rf_in match_out 0 bw_match
xbalun match_out gp gn vb 0 bw_balun
xdetector gp gn vb detp detn ib_det vdd 0 bw_detector
xamp1 detp detn amp1p amp1n ib_amp1 vdd 0 bw_amp1
xbias ib_det ib_amp1 ib_amp2 ib_dac vb vdd 0 bw_bias
cw_ib_det ib_det 0 20f
cw_ib_amp1 ib_amp1 0 15f
cw_detp detp 0 3f
cw_detn detn 0 3f
cw_amp1p amp1p 0 8f
cw_amp1n amp1n 0 8f
* the unused bias lines end in one unit of their block's reference diode, which only sets their own mirror's drain
xamp2_ref ib_amp2 ib_amp2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdac_ref ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set wr_singlescale
set wr_vecnames
save v(gp) v(gn) v(detp) v(detn)
* a step of 16 ps, a 25th of the carrier period, because the trapezoidal rule at the default step
* warps the carrier up the front end's slope and loses about a third of the detector step
tran 10n 1.45u 0 16p
let vgate = v(gp) - v(gn)
* the rms of whole carrier periods, 122 of them in 50 ns
meas tran gate_rms rms vgate from=1.395u to=1.445u
print gate_rms
* the detector outputs at every time point, for the baseband run of the rest of the receiver
wrdata burst.txt v(detp) v(detn)
.endc
.end
