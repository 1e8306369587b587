bulrush-wake front-end bench: differential gate voltage at -38 dBm from 50 ohm over the band and around it
.include ../circuits/frontend_values.spice
.param k_couple=0
.param rf_dbm=-38
.param rf_open={2*sqrt(2*50*1e-3*pwr(10, rf_dbm/10))}

vdd vdd 0 {vdd}

* 50 ohm source at the available power
vport port 0 dc 0 ac {rf_open}
rport port rf_in 50

* front end and detector
xmatch rf_in match_out 0 bw_match
xbalun match_out gp gn vb 0 bw_balun
xdetector gp gn vb detp detn ib_det vdd 0 bw_detector

* coupling of the match inductor to both windings
kc1 l.xmatch.lm l.xbalun.l1 {k_couple}
kc2 l.xmatch.lm l.xbalun.l2a {k_couple}
kc3 l.xmatch.lm l.xbalun.l2b {k_couple}

* baseband loads and references
xamp1 detp detn amp1p amp1n ib_amp1 vdd 0 bw_amp1
xdac 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0
+ amp1p amp1n ib_dac vdd 0 bw_dac
xamp2 amp1p amp1n amp2p amp2n ib_amp2 vdd 0 bw_amp2
xlatch amp2p amp2n 0 dout vdd 0 bw_latch
xbias ib_det ib_amp1 ib_amp2 ib_dac vb vdd 0 bw_bias
cdout dout 0 5f

.control
set wr_singlescale
set wr_vecnames
save v(rf_in) v(port) v(gp) v(gn)

* wide enough that a peak out of the band still lies inside the sweep, at 1 MHz a point
ac lin 501 2.2g 2.7g
let vgate_mv = 1000 * mag(v(gp) - v(gn))
let s11_db = db(2 * v(rf_in) / v(port) - 1)
meas ac peak_mv max vgate_mv from=2.2g to=2.7g
meas ac peak_hz max_at vgate_mv from=2.2g to=2.7g
meas ac band_min_mv min vgate_mv from=2.40g to=2.48g
meas ac band_min_hz min_at vgate_mv from=2.40g to=2.48g
meas ac vgate_mv_2400 find vgate_mv at=2.40g
meas ac vgate_mv_2440 find vgate_mv at=2.44g
meas ac vgate_mv_2480 find vgate_mv at=2.48g
let peak_ghz = peak_hz / 1e9
let band_min_ghz = band_min_hz / 1e9
print peak_ghz peak_mv band_min_mv band_min_ghz vgate_mv_2400 vgate_mv_2440 vgate_mv_2480
wrdata frontend.txt vgate_mv s11_db
.endc
.end
