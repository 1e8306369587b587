bulrush-wake trim bench: static null at 27 C, offset at the corner temperature
.include ../circuits/bw_rx.sp
.include levels.sp

vdd vdd 0 {vdd}

* rf input terminated, clock held low
rrf rf_in 0 50
rclock clk 0 10k

* code and half as the logic drives them: half high for the null sweep, as in test mode,
* and low for the offsets after and before trim, as in normal mode
vcode code 0 0
vselect select 0 1
xlogic code therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21
+ therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 half select vdd code_drive

xrx rf_in clk therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21
+ therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 half dout vdd 0 bw_rx
cdout dout 0 5f

* gain probe at the detector outputs, zero at dc
iprobep 0 xrx.detp dc 0 ac 0.5n
iproben 0 xrx.detn dc 0 ac 0.5n 180

* corner temperature, read back before the sweeps
btemp temperature 0 v = temper
rtemp temperature 0 1meg

.control
set wr_singlescale
set wr_vecnames
save v(xrx.amp2p) v(xrx.amp2n) v(xrx.detp) v(xrx.detn) v(temperature)
op
let run_temp = v(temperature)
set tcorner = $&run_temp

* code sweep at 27 C, half high
option temp=27
dc vcode -16 15 1
let vdiff = v(xrx.amp2p) - v(xrx.amp2n)
let temperature = v(temperature)
wrdata sweep_27c.txt vdiff temperature

* the code that the test-mode search ends on: the largest code whose half-lowered threshold lies below
* the offset, or -16 if none does; with half low its threshold is the one nearest the offset
let trim_code = -16
let index = 0
while index < length(vdiff)
  if vdiff[index] > 0
    let trim_code = index - 16
  end
  let index = index + 1
end
print trim_code
set code_run = $&trim_code

* offsets at the corner temperature with half low, trimmed and at code -2, where the threshold is zero
* two operating points in place of a second sweep, because each code flip costs a gmin-stepping solve
option temp=$tcorner
alter vselect dc=0
alter vcode dc=$code_run
op
let vdiff_trim = v(xrx.amp2p) - v(xrx.amp2n)
let temp_trim = v(temperature)
print vdiff_trim temp_trim

* gain from the detector outputs to the latch inputs, at the trimmed code
ac lin 1 1k 1k
let gain_ac = real((v(xrx.amp2p) - v(xrx.amp2n)) / (v(xrx.detp) - v(xrx.detn)))
print gain_ac

alter vcode dc=-2
op
let vdiff_zero = v(xrx.amp2p) - v(xrx.amp2n)
let temp_zero = v(temperature)
print vdiff_zero temp_zero
.endc
.end
