bulrush-wake slice bench: 0 1011 0 at 500 kb/s, -38 dBm
.include ../circuits/bw_rx.sp
.include levels.sp
.include clock.sp

.param rf_dbm=-38
.param k_couple=0
.param rf_open={2*sqrt(2*50*1e-3*pwr(10, rf_dbm/10))}

vdd vdd 0 {vdd}

* rf source, 50 ohm, 10 ns keying edges
venv envelope 0 pwl(0 0 2u 0 2.01u 1 4u 1 4.01u 0 6u 0 6.01u 1 10u 1 10.01u 0)
brf rf_open 0 v = {rf_open} * v(envelope) * sin(2 * pi * 2.44e9 * time)
rrf rf_open rf_in 50

* coupling of the match inductor to both balun windings
kmatch1 l.xrx.xmatch.lm l.xrx.xbalun.l1 {k_couple}
kmatch2 l.xrx.xmatch.lm l.xrx.xbalun.l2a {k_couple}
kmatch3 l.xrx.xmatch.lm l.xrx.xbalun.l2b {k_couple}

* sample clock through a kit inverter
xclock clk vdd 0 sample_clock

* code and half from the logic
vcode code 0 0
vselect select 0 1
xlogic code therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21
+ therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 half select vdd code_drive

xrx rf_in clk therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21
+ therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 half dout vdd 0 bw_rx

* logic input load on dout
cdout dout 0 5f

* gain and noise probes at the detector outputs, zero at dc
iprobep 0 xrx.detp dc 0 ac 0.5
iproben 0 xrx.detn dc 0 ac 0.5 180

* corner temperature, read back for the transient
btemp temperature 0 v = temper
rtemp temperature 0 1meg

.control
set wr_singlescale
set wr_vecnames
op
let run_temp = v(temperature)
set corner_temp = $&run_temp

* null by a static sweep at 27 C, half step on
option temp=27
dc vcode -16 15 1
let vdiff = v(xrx.amp2p) - v(xrx.amp2n)
wrdata null.txt vdiff
meas dc null_meas when vdiff=0
let slice_code = floor(null_meas + 0.5) + 3
if slice_code > 15
  let slice_code = 15
end
print null_meas
print slice_code
set code_run = $&slice_code

* slicing code at the corner temperature
option temp=$corner_temp
alter vcode dc=$code_run
alter vselect dc=0
op
let vdd_run = v(vdd)
print vdd_run
ac lin 1 1k 1k
let gain_ac = real((v(xrx.amp2p) - v(xrx.amp2n)) / (v(xrx.detp) - v(xrx.detn)))
print gain_ac

* output noise, 1 kHz to 1 GHz
noise v(xrx.amp2p, xrx.amp2n) iprobep dec 10 1k 1g
let noise_out = onoise_total
print noise_out

save v(dout) v(xrx.amp2p) v(xrx.amp2n)
tran 10n 12.2u
linearize v(dout) v(xrx.amp2p) v(xrx.amp2n)
wrdata tran.txt v(dout) v(xrx.amp2p) v(xrx.amp2n)
.endc
.end
