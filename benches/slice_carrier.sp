bulrush-wake slice bench, carrier run: 0 1011 0 at 500 kb/s through the front end, detector and stage 1
.include ../circuits/frontend_values.spice

.param rf_dbm=-38
.param carrier_hz=2.44e9
.param k_couple=0
.param bit_delay=0
.param forced_current=0
.param carrier_step=16p

vdd vdd 0 {vdd}

* rf source, 50 ohm, 10 ns keying edges
venv envelope 0 pwl(0 0 {2u+bit_delay} 0 {2.01u+bit_delay} 1 {4u+bit_delay} 1 {4.01u+bit_delay} 0
+ {6u+bit_delay} 0 {6.01u+bit_delay} 1 {10u+bit_delay} 1 {10.01u+bit_delay} 0)
* open-circuit amplitude twice the matched peak, 2*sqrt(2*50 ohm*P)
vlevel level_dbm 0 {rf_dbm}
brf rf_open 0 v = 2 * sqrt(0.1 * pwr(10, v(level_dbm) / 10)) * v(envelope) * sin(2 * pi * {carrier_hz} * time)
rrf rf_open rf_in 50

* coupling of the match inductor to both balun windings
kmatch1 l.xmatch.lm l.xbalun.l1 {k_couple}
kmatch2 l.xmatch.lm l.xbalun.l2a {k_couple}
kmatch3 l.xmatch.lm l.xbalun.l2b {k_couple}

* the blocks that the carrier reaches, wired as in bw_rx, with stage 2 on stage 1
xmatch rf_in match_out 0 bw_match
xbalun match_out gp gn vb 0 bw_balun
xdetector gp gn vb detp detn ib_det vdd 0 bw_detector
xamp1 detp detn amp1p amp1n ib_amp1 vdd 0 bw_amp1
xamp2 amp1p amp1n amp2p amp2n ib_amp2 vdd 0 bw_amp2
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
* the dac's line ends in one unit of its reference diode, which only sets its own mirror's drain
xdac_ref ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* forced offset, the static run's current at 27 C
iforce 0 detp dc {forced_current}

* keying times, carrier and step, read back for the control section and the measurement
vdelay delay 0 {bit_delay}
vfrequency frequency 0 {carrier_hz}
vstep step 0 {carrier_step}

* a breakpoint every 10 ns bounds the step off the carrier, where the maximum step is a fiftieth of the run
vbound bound 0 pwl(0 0 10n 1 r=0)

.control
set wr_singlescale
set wr_vecnames
op
let bit_delay_us = v(delay) * 1e6
let carrier_hz = v(frequency)
print bit_delay_us carrier_hz

* times cross into the transient as variables, since its plot holds no vectors of the operating point
let step = v(step)
let tight1 = 2u - 20n + v(delay)
let loose1 = 4.01u + 20n + v(delay)
let tight2 = 6u - 20n + v(delay)
let loose2 = 10.01u + 20n + v(delay)
set step_text = $&step
set tight1_text = $&tight1
set loose1_text = $&loose1
set tight2_text = $&tight2
set loose2_text = $&loose2

* the step is held to carrier_step from 20 ns before each burst to 20 ns after it, and left to the truncation
* error elsewhere: ngspice reads nostepsizelimit again at each resume, and with it set the maximum step is a
* fiftieth of the run instead of the output step
save v(detp) v(detn)
set nostepsizelimit
stop when time > $tight1_text
tran $step_text 12.2u
delete all
stop when time > $loose1_text
unset nostepsizelimit
resume
delete all
stop when time > $tight2_text
set nostepsizelimit
resume
delete all
stop when time > $loose2_text
unset nostepsizelimit
resume
delete all
set nostepsizelimit
resume
wrdata carrier.txt v(detp) v(detn)
.endc
.end
