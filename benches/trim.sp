bulrush-wake trim bench: static null through the latch at 27 C and 1.8 V, offsets at the latch's decision at both supply ends
.include ../circuits/bw_rx.sp
.include levels.sp

vdd vdd 0 {vdd}

* rf input terminated
rrf rf_in 0 50

* one rising clock edge: the sample clock's 2 ns ramp into its kit inverter, following the supply
vramp ramp 0 pwl(0 1 0.2n 1 2.2n 0)
bdrive drive 0 v = v(ramp) * v(vdd)
xclockp clk drive vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclockn clk drive 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* code and half as the logic drives them
vcode code 0 0
vselect select 0 1
xlogic code therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21
+ therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 half select vdd code_drive

xrx rf_in clk therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21
+ therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 half dout vdd 0 bw_rx
cdout dout 0 5f

* forced offset into the detector output, and the gain probe, zero at dc
iforce 0 xrx.detp dc 0
iprobep 0 xrx.detp dc 0 ac 0.5n
iproben 0 xrx.detn dc 0 ac 0.5n 180

* run temperature, read back
btemp temperature 0 v = temper
rtemp temperature 0 1meg

.control
set wr_singlescale
set wr_vecnames
save v(dout) v(vdd) v(xrx.amp2p) v(xrx.amp2n) v(xrx.detp) v(xrx.detn) v(temperature)

* at the default reltol the integration error moves the latch's flip by up to 100 uV at the detector output
option reltol=1e-5

* search state and records, kept in the constant plot
let trial_stage = vector(80)
let trial_code = vector(80)
let trial_half = vector(80)
let trial_current = vector(80)
let trial_dout = vector(80)
let trial_supply = vector(80)
let trial_temp = vector(80)
let trial_det = vector(80)
let trial_latch = vector(80)
let trials = 0
let stage_code = vector(5)
let stage_supply = vector(5)
let stage_stride = vector(5)
let stage_det = vector(5)
let stage_latch = vector(5)
let stage = 0
let estimate = 0
let position = 0
let target = 0
let stride = 0
let low = 0
let high = 0
let have_low = 0
let have_high = 0
let last_position = 0
let last_latch = 0
let probe = 0
let done = 0
let trim_code = -16
let run_temp = 0

* stages: 0 the null at 27 C and 1.8 V with half high; then, at the run temperature with half low,
* 1 and 2 at 1.62 V, 3 and 4 at 1.98 V, each at the trimmed code and at code -2, whose threshold is zero
let stage_supply[0] = 1.8
let stage_supply[1] = 1.62
let stage_supply[2] = 1.62
let stage_supply[3] = 1.98
let stage_supply[4] = 1.98

* first strides at the latch inputs: a new temperature or supply moves the latch's flip level,
* another code at the same supply hardly does; 0.2 mV there is about 4 uV at the detector output
let resolution = 0.2e-3
let stage_stride[0] = 1
let stage_stride[1] = 1e-3
let stage_stride[2] = 0.2e-3
let stage_stride[3] = 0.2e-3
let stage_stride[4] = 0.2e-3

* guesses for the first jumps only: 8.5 mV a code step and 1.2 mV a nA at the latch inputs
let step_guess = 8.5e-3
let slope = 1.2e6

op
let const.run_temp = v(temperature)
set tcorner = $&const.run_temp

* null at 27 C and 1.8 V with half high, as a tester trims; the first trial is at code -2
option temp=27
alter vdd dc=1.8
alter vselect dc=1
let const.position = 2
let const.stride = const.stage_stride[0]

* stage 0 searches minus the code, along which the decision rises, in strides that double and then by halves;
* later stages search the flip level at the latch inputs in the same way, each trial placed by the slope
while const.stage lt 5
  * a trial is an operating point and one clock edge
  if const.stage eq 0
    let value = -const.position
    alter vcode dc=$&value
    let const.trial_code[const.trials] = -const.position
    let const.trial_current[const.trials] = 0
    let const.trial_half[const.trials] = 1
  else
    if abs(const.position) gt 300e-9
      echo the flip lies beyond 300 nA of forced current at stage $&const.stage
      quit 1
    end
    alter iforce dc=$&const.position
    let const.trial_code[const.trials] = const.stage_code[const.stage]
    let const.trial_current[const.trials] = const.position
    let const.trial_half[const.trials] = 0
  end
  tran 0.1n 15n 0 1n
  let last = length(v(dout)) - 1
  let decision = v(dout)[last] gt v(vdd)[last] / 2
  let latch_start = v(xrx.amp2p)[0] - v(xrx.amp2n)[0]
  let const.trial_stage[const.trials] = const.stage
  let const.trial_dout[const.trials] = v(dout)[last]
  let const.trial_supply[const.trials] = v(vdd)[last]
  let const.trial_temp[const.trials] = v(temperature)[last]
  let const.trial_det[const.trials] = v(xrx.detp)[0] - v(xrx.detn)[0]
  let const.trial_latch[const.trials] = latch_start
  let const.trials = const.trials + 1
  if const.trials ge 80
    echo the search took 80 trials
    quit 1
  end

  * the bracket: positions in stage 0, flip levels after it
  if const.stage eq 0
    let level = const.position
  else
    let level = latch_start
    let const.last_position = const.position
    let const.last_latch = latch_start
  end
  if decision
    let const.high = level
    let const.have_high = 1
  else
    let const.low = level
    let const.have_low = 1
  end

  * the next trial, or the end of the stage
  let const.done = 0
  if const.stage eq 0
    if const.have_low and const.have_high
      if const.high - const.low le 1
        let const.done = 1
      else
        let const.position = floor((const.low + const.high) / 2)
      end
    else
      * the first trial jumps to the code that its stage-2 difference points at
      if const.trials eq 1
        let const.stride = max(abs(floor(latch_start / const.step_guess)), 1)
      end
      if const.have_high
        let const.done = const.high le -15
        let const.position = max(const.high - const.stride, -15)
      else
        let const.done = const.low ge 16
        let const.position = min(const.low + const.stride, 16)
      end
      let const.stride = 2 * const.stride
    end
  else
    if const.have_low and const.have_high
      if const.high - const.low le const.resolution
        let const.done = 1
      else
        let const.target = (const.low + const.high) / 2
      end
    else
      if const.have_high
        let const.target = const.high - const.stride
      else
        let const.target = const.low + const.stride
      end
      let const.stride = 2 * const.stride
    end
    let const.position = const.last_position + (const.target - const.last_latch) / const.slope
  end

  if const.done
    if const.stage eq 0
      * the largest code whose decision is 1, or -16 where every decision is 0
      if const.have_high
        let const.trim_code = -const.high
      end
      let trim_code = const.trim_code
      print trim_code
      set trim_code = $&const.trim_code
      let const.stage_code[1] = const.trim_code
      let const.stage_code[2] = -2
      let const.stage_code[3] = const.trim_code
      let const.stage_code[4] = -2

      * the flip level at 27 C lies between the stage-2 differences of the two codes around the null
      let const.estimate = 0
      if const.have_low and const.have_high
        let index = 0
        while index lt const.trials
          if const.trial_code[index] eq const.trim_code or const.trial_code[index] eq const.trim_code + 1
            let const.estimate = const.estimate + const.trial_latch[index] / 2
          end
          let index = index + 1
        end
      end

      * gain from the detector outputs to the latch inputs at the trimmed code with half low
      alter vselect dc=0
      alter vcode dc=$trim_code
      ac lin 1 1k 1k
      let gain_ac = real((v(xrx.amp2p) - v(xrx.amp2n)) / (v(xrx.detp) - v(xrx.detn)))
      print gain_ac
      option temp=$tcorner
    else
      let const.estimate = (const.low + const.high) / 2
    end

    let const.stage = const.stage + 1
    if const.stage lt 5
      * operating point with no forced offset at the stage's supply and code, then two more that aim the first trial
      let value = const.stage_supply[const.stage]
      set stage_supply = $&value
      let value = const.stage_code[const.stage]
      set stage_code = $&value
      alter vdd dc=$stage_supply
      alter vcode dc=$stage_code
      alter iforce dc=0
      op
      let const.stage_det[const.stage] = v(xrx.detp) - v(xrx.detn)
      let const.stage_latch[const.stage] = v(xrx.amp2p) - v(xrx.amp2n)
      let const.probe = (const.estimate - const.stage_latch[const.stage]) / const.slope
      if abs(const.probe) lt 5e-9
        let const.probe = 5e-9
      end
      alter iforce dc=$&const.probe
      op
      let const.slope = (v(xrx.amp2p) - v(xrx.amp2n) - const.stage_latch[const.stage]) / const.probe
      let const.last_position = const.probe
      let const.last_latch = v(xrx.amp2p) - v(xrx.amp2n)
      let const.position = const.probe + (const.estimate - const.last_latch) / const.slope
      let const.stride = const.stage_stride[const.stage]
      let const.have_low = 0
      let const.have_high = 0
    end
  end
end

* every trial and every stage's operating point, for the measurement
setplot new
let trial = vector(const.trials)
let stage_run = const.trial_stage[0,const.trials - 1]
let code_run = const.trial_code[0,const.trials - 1]
let half_run = const.trial_half[0,const.trials - 1]
let current_run = const.trial_current[0,const.trials - 1]
let dout_run = const.trial_dout[0,const.trials - 1]
let supply_run = const.trial_supply[0,const.trials - 1]
let temp_run = const.trial_temp[0,const.trials - 1]
let det_run = const.trial_det[0,const.trials - 1]
let latch_run = const.trial_latch[0,const.trials - 1]
setscale trial
wrdata trials.txt stage_run code_run half_run current_run dout_run supply_run temp_run det_run latch_run
setplot new
let stage_index = vector(5)
let det_zero = const.stage_det
let latch_zero = const.stage_latch
setscale stage_index
wrdata stages.txt det_zero latch_zero
.endc
.end
