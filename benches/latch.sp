bulrush-wake latch bench: input-referred offset by a search of single decisions, then the decision time 1 mV either side of it
.include clock.sp

* latch on its own supply feed, so the clock driver's current is not counted
vsupply vdd 0 {vdd}
vlatch vdd vdd_latch 0

* sample clock through its kit inverter, rising at 0.45 us and every 0.5 us after
xclock clk vdd 0 sample_clock

* stage-2 outputs: its load resistors to vdd, each drawing half the 1 uA tail,
* so the inputs sit at the stage-2 output level behind its source resistance
.param side_current = 0.5u
xloadp vdd inp 0 sky130_fd_pr__res_high_po w=0.35 l=630
xloadn vdd inn 0 sky130_fd_pr__res_high_po w=0.35 l=630
cw_inp inp 0 5f $ 50 um from stage 2
cw_inn inn 0 5f

* input difference as a difference of the two load currents: a centre for the search,
* and a swing that the pattern turns to plus, minus and plus before the three clock edges
vcentre centre 0 dc 0
vswing swing 0 dc 0
vpattern pattern 0 pwl(0 1 0.7u 1 0.701u -1 1.2u -1 1.201u 1)
bsinkp inp 0 i = {side_current} - (v(centre) + v(swing) * v(pattern)) / 2
bsinkn inn 0 i = {side_current} + (v(centre) + v(swing) * v(pattern)) / 2

xdut inp inn clk dout vdd_latch 0 bw_latch
cw_dout dout 0 10f $ 100 um to the logic
cdout dout 0 5f $ logic input

.control
save v(dout) v(clk) v(inp) v(inn) v(vdd) vlatch#branch
option reltol=1e-5

* offset: each trial is an operating point and the first clock edge, read 20 ns after it, and the bracket
* on the input difference halves until it is 10 uV wide; 100 nA of difference current is about 60 mV
let low = -100e-9
let high = 100e-9
let low_input = 0
let high_input = 0
let low_seen = 0
let high_seen = 0
let trials = 0
let position = 0
let offset = 0
let undecided = 0
while trials lt 30
  alter vcentre dc=$&position
  tran 1n 0.47u 0 50n
  let last = length(v(dout)) - 1
  let input = v(inp)[0] - v(inn)[0]
  let level = v(dout)[last] / v(vdd)[last]
  if level gt 0.1 and level lt 0.9
    let const.undecided = const.undecided + 1
  end
  if level gt 0.5
    let const.high = const.position
    let const.high_input = input
    let const.high_seen = 1
  else
    let const.low = const.position
    let const.low_input = input
    let const.low_seen = 1
  end
  let const.trials = const.trials + 1
  if const.low_seen and const.high_seen and const.high_input - const.low_input lt 10e-6
    break
  end
  let const.position = (const.low + const.high) / 2
end
if const.low_seen eq 0 or const.high_seen eq 0 or const.trials ge 30
  echo the offset search did not bracket the flip
  quit 1
end
let const.offset = (const.low_input + const.high_input) / 2

* decision time: the centre at the flip, 1 mV either side, with the latch's last decision the opposite one
let slope = (const.high_input - const.low_input) / (const.high - const.low)
let centre_value = (const.low + const.high) / 2
let swing_value = 1e-3 / slope
alter vcentre dc=$&centre_value
alter vswing dc=$&swing_value
tran 1n 1.5u 0 50n
let half = v(vdd)[0] / 2
meas tran first_one find v(dout) at=0.94u
meas tran edge_down when v(clk)=half rise=2
meas tran fall_time when v(dout)=half fall=1 td=0.9u
meas tran edge_up when v(clk)=half rise=3
meas tran rise_time when v(dout)=half rise=1 td=1.4u
let difference = v(inp) - v(inn)
meas tran input_minus find difference at=0.94u
meas tran input_plus find difference at=1.44u
meas tran supply_current avg i(vlatch) from=0.45u to=1.45u
let t_decide_1mv_ns = max(fall_time - edge_down, rise_time - edge_up) * 1e9
let first_decision = first_one gt half
let offset_mv = const.offset * 1e3
let swing_minus_mv = (input_minus - const.offset) * 1e3
let swing_plus_mv = (input_plus - const.offset) * 1e3
let i_latch_ua = supply_current * 1e6
let search_trials = const.trials
let undecided_trials = const.undecided
print offset_mv search_trials undecided_trials t_decide_1mv_ns first_decision swing_minus_mv swing_plus_mv i_latch_ua
.endc
.end
