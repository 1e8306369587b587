bulrush-wake slice bench on the whole receiver: 0 1011 0 at 500 kb/s, the carrier through every block
.include ../circuits/bw_rx.sp
.include levels.sp
.include clock.sp
.include normal_logic.sp

.param rf_dbm=-38
.param k_couple=0
.param bit_delay=0
.param forced_offset=0
.param carrier_hz=2.44e9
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
kmatch1 l.xrx.xmatch.lm l.xrx.xbalun.l1 {k_couple}
kmatch2 l.xrx.xmatch.lm l.xrx.xbalun.l2a {k_couple}
kmatch3 l.xrx.xmatch.lm l.xrx.xbalun.l2b {k_couple}

* sample clock through a kit inverter
xclock clk vdd 0 sample_clock

* bw_logic in normal mode, its null code set from the static sweep and its slicing level three steps
vnull4 null4 0 0
vnull3 null3 0 0
vnull2 null2 0 0
vnull1 null1 0 0
vnull0 null0 0 0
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

* dac lines: the bench's code for the static sweep and the first clock, then the logic's registers
vcode code 0 0
vselect select 0 1
xlines code select logic_therm0 logic_therm1 logic_therm2 logic_therm3 logic_therm4 logic_therm5
+ logic_therm6 logic_therm7 logic_therm8 logic_therm9 logic_therm10 logic_therm11 logic_therm12
+ logic_therm13 logic_therm14 logic_therm15 logic_therm16 logic_therm17 logic_therm18 logic_therm19
+ logic_therm20 logic_therm21 logic_therm22 logic_therm23 logic_therm24 logic_therm25 logic_therm26
+ logic_therm27 logic_therm28 logic_therm29 logic_therm30 logic_half therm0 therm1 therm2 therm3
+ therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16
+ therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28
+ therm29 therm30 half vdd logic_drive handover=0.6u

* units that the logic turns on, for the measurement's check of its code
bunits logic_units 0 v = (
+ v(logic_therm0) + v(logic_therm1) + v(logic_therm2) + v(logic_therm3) + v(logic_therm4) +
+ v(logic_therm5) + v(logic_therm6) + v(logic_therm7) + v(logic_therm8) + v(logic_therm9) +
+ v(logic_therm10) + v(logic_therm11) + v(logic_therm12) + v(logic_therm13) + v(logic_therm14) +
+ v(logic_therm15) + v(logic_therm16) + v(logic_therm17) + v(logic_therm18) + v(logic_therm19) +
+ v(logic_therm20) + v(logic_therm21) + v(logic_therm22) + v(logic_therm23) + v(logic_therm24) +
+ v(logic_therm25) + v(logic_therm26) + v(logic_therm27) + v(logic_therm28) + v(logic_therm29) +
+ v(logic_therm30)) / v(vdd)
xrx rf_in clk therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21
+ therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 half dout vdd 0 bw_rx

* logic input load on dout
cdout dout 0 5f

* gain and noise probes at the detector outputs, zero at dc
iprobep 0 xrx.detp dc 0 ac 0.5
iproben 0 xrx.detn dc 0 ac 0.5 180

* forced offset, a dc current into the detector output that the bench sizes to forced_offset at 27 C
iforce 0 xrx.detp dc 0

* corner temperature, keying times, carrier and step, read back for the control section and the measurement
btemp temperature 0 v = temper
rtemp temperature 0 1meg
vdelay delay 0 {bit_delay}
vfrequency frequency 0 {carrier_hz}
vstep step 0 {carrier_step}
voffset offset_target 0 {forced_offset}

* a breakpoint every 10 ns bounds the step off the carrier, where the maximum step is a fiftieth of the run
vbound bound 0 pwl(0 0 10n 1 r=0)

.control
* the logic's bridges would otherwise cut trtol from 7 to 1 for the whole circuit and slow the carrier
set xtrtol=7
set wr_singlescale
set wr_vecnames
op
let run_temp = v(temperature)
set corner_temp = $&run_temp
let supply = v(vdd)
set supply_text = $&supply
let bit_delay_us = v(delay) * 1e6
let carrier_hz = v(frequency)
print bit_delay_us carrier_hz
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

* forced offset at 27 C, from the detector's response to a 10 nA test current, refined once
* values cross analyses as variables, since each operating point opens a new plot
option temp=27
let target = v(offset_target)
set target_text = $&target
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

* null code into the logic's pins, two's complement
let null_word = floor(null_meas)
if null_word < 0
  let null_word = null_word + 32
end
let drive = floor(null_word / 16) * $supply_text
alter vnull4 dc=$&drive
let drive = (floor(null_word / 8) - 2 * floor(null_word / 16)) * $supply_text
alter vnull3 dc=$&drive
let drive = (floor(null_word / 4) - 2 * floor(null_word / 8)) * $supply_text
alter vnull2 dc=$&drive
let drive = (floor(null_word / 2) - 2 * floor(null_word / 4)) * $supply_text
alter vnull1 dc=$&drive
let drive = (null_word - 2 * floor(null_word / 2)) * $supply_text
alter vnull0 dc=$&drive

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

* the carrier run's steps: carrier_step from 20 ns before each burst to 20 ns after it, elsewhere the truncation
* error under a fiftieth of the run
save v(dout) v(xrx.amp2p) v(xrx.amp2n) v(xrx.detp) v(xrx.detn) v(logic_units) v(logic_half)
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
* the logic's lines over the whole run, from the handover on
meas tran units_low min v(logic_units) from=0.61u to=12.2u
meas tran units_high max v(logic_units) from=0.61u to=12.2u
meas tran half_high max v(logic_half) from=0.61u to=12.2u
print units_low units_high half_high
wrdata carrier.txt v(xrx.detp) v(xrx.detn)
linearize v(dout) v(xrx.amp2p) v(xrx.amp2n)
wrdata tran.txt v(dout) v(xrx.amp2p) v(xrx.amp2n)
.endc
.end
