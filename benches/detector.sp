bulrush-wake detector bench: baseband step for 40 and 30 mV at the gates
.param amplitude=40m
* drive 3% high to make up for the drop across the source resistors
.param source_peak={amplitude/2*1.03}

vdd vdd 0 {vdd}

* differential carrier from 25 ohm a side, centred on vb, on at 100 ns
vcarrierp sourcep vb dc 0 sin(0 {source_peak} 2.44g 100n)
vcarriern sourcen vb dc 0 sin(0 {-source_peak} 2.44g 100n)
rsourcep sourcep gp 25
rsourcen sourcen gn 25

* centre-tap bypass, as in the balun
xctbypass vb 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

vmeter vdd vdd_det 0
xdut gp gn vb outp outn ib_det vdd_det 0 bw_detector

* stage 1 as the load, stage 2 after it, all fed by the bias
xamp1 outp outn amp1p amp1n ib_amp1 vdd 0 bw_amp1
xamp2 amp1p amp1n amp2p amp2n ib_amp2 vdd 0 bw_amp2
xbias ib_det ib_amp1 ib_amp2 ib_dac vb vdd 0 bw_bias

* dac reference diode in place of the array
xdacdiode ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=44 l=8 ad=12.76 as=12.76 pd=88.58 ps=88.58

.control
save v(outp) v(outn) v(gp) v(gn) i(vmeter)
op
let idd_ua = i(vmeter) * 1e6
print idd_ua

tran 25p 1.2u 0 25p
let vout = v(outp) - v(outn)
let vgate = v(gp) - v(gn)
meas tran before avg vout from=50n to=100n
meas tran after avg vout from=1.1u to=1.2u
meas tran gate_max max vgate from=1.15u to=1.2u
meas tran gate_min min vgate from=1.15u to=1.2u
let step_mv = (after - before) * 1e3
let gate_mv = (gate_max - gate_min) / 2 * 1e3
let rise_level = before + 0.632 * (after - before)
meas tran t_rise when vout=rise_level cross=1
let rise_ns = (t_rise - 100n) * 1e9
print step_mv gate_mv rise_ns

alterparam amplitude=30m
reset
tran 25p 1.2u 0 25p
let vout = v(outp) - v(outn)
let vgate = v(gp) - v(gn)
meas tran before avg vout from=50n to=100n
meas tran after avg vout from=1.1u to=1.2u
meas tran gate_max max vgate from=1.15u to=1.2u
meas tran gate_min min vgate from=1.15u to=1.2u
let step_30_mv = (after - before) * 1e3
let gate_30_mv = (gate_max - gate_min) / 2 * 1e3
print step_30_mv gate_30_mv
.endc
.end
