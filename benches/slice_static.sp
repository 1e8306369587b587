bulrush-wake slice bench, static run: forced offset, null at 27 C, gain and noise at the corner
.include ../circuits/bw_rx.sp
.include levels.sp
.include clock.sp

.param k_couple=0
.param forced_offset=0

vdd vdd 0 {vdd}

* antenna port on its 50 ohm source, no carrier
rrf rf_in 0 50

* coupling of the match inductor to both balun windings
kmatch1 l.xrx.xmatch.lm l.xrx.xbalun.l1 {k_couple}
kmatch2 l.xrx.xmatch.lm l.xrx.xbalun.l2a {k_couple}
kmatch3 l.xrx.xmatch.lm l.xrx.xbalun.l2b {k_couple}

* sample clock through a kit inverter, low in every analysis here
xclock clk vdd 0 sample_clock

* dac lines from the bench's code, half high for the static sweep
vcode code 0 0
vselect select 0 1
xlines code therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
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

* forced offset, a dc current into the detector output sized to forced_offset at 27 C
iforce 0 xrx.detp dc 0

* corner temperature, read back for the control section
btemp temperature 0 v = temper
rtemp temperature 0 1meg
voffset offset_target 0 {forced_offset}

.control
set wr_singlescale
set wr_vecnames
op
let run_temp = v(temperature)
set corner_temp = $&run_temp

* forced offset at 27 C, from the detector's response to a 10 nA test current, refined once
* values cross analyses as variables, since each operating point opens a new plot
option temp=27
let target = v(offset_target)
set target_text = $&target
set current_run = 0
if abs(target) > 0
  op
  let base = v(xrx.detp) - v(xrx.detn)
  set base_text = $&base
  alter iforce dc=10e-9
  op
  let forced_current = 10e-9 * $target_text / (v(xrx.detp) - v(xrx.detn) - $base_text)
  set current_run = $&forced_current
  alter iforce dc=$current_run
  op
  let forced_current = $current_run * $target_text / (v(xrx.detp) - v(xrx.detn) - $base_text)
  set current_run = $&forced_current
  alter iforce dc=$current_run
  op
  let forced_offset_uv = (v(xrx.detp) - v(xrx.detn) - $base_text) * 1e6
  print forced_offset_uv
end
let forced_current = $current_run
print forced_current

* null by a static sweep at 27 C, half step on
dc vcode -16 15 1
let vdiff = v(xrx.amp2p) - v(xrx.amp2n)
wrdata null.txt vdiff
meas dc null_meas when vdiff=0
* the trim search ends on the largest code whose half-lowered threshold lies below the offset
let slice_code = floor(null_meas) + 3
if slice_code > 15
  let slice_code = 15
end
print null_meas
print slice_code
set code_run = $&slice_code

* slicing code at the corner temperature, half low
option temp=$corner_temp
alter vcode dc=$code_run
alter vselect dc=0
op
let vdd_run = v(vdd)
let detector_dc = v(xrx.detp) - v(xrx.detn)
print vdd_run detector_dc
ac lin 1 1k 1k
let gain_ac = real((v(xrx.amp2p) - v(xrx.amp2n)) / (v(xrx.detp) - v(xrx.detn)))
print gain_ac

* latch-input noise, 1 kHz to 1 GHz, with the detector's own devices live
noise v(xrx.amp2p, xrx.amp2n) iprobep dec 10 1k 1g
let noise_out = onoise_total
print noise_out
.endc
.end
