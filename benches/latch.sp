bulrush-wake latch bench: decisions on small inputs of both signs and the average supply current

* latch on its own supply feed, so the clock driver's current is not counted
vsupply vdd 0 {vdd}
vlatch vdd vdd_latch 0

* clock through an inverter, rising edges of clk at 0.5 us and every 0.5 us after
vclock clock_bar 0 pulse({vdd} 0 0.499u 2n 2n 248n 500n)
xclockp clk clock_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclockn clk clock_bar 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_clk clk 0 10f $ 100 um from the clock pin

* input from a 300 kohm source at the stage-2 common mode
* one period each at +1, -1, +0.1, -0.1, +0.1 and -1 mV, changed 100 ns after each falling edge of clk
.param common = {vdd - 0.25}
vinp sourcep 0 pwl(0 {common + 0.5m} 0.85u {common + 0.5m} 0.851u {common - 0.5m} 1.35u {common - 0.5m} 1.351u {common + 0.05m}
+ 1.85u {common + 0.05m} 1.851u {common - 0.05m} 2.35u {common - 0.05m} 2.351u {common + 0.05m} 2.85u {common + 0.05m} 2.851u {common - 0.5m})
vinn sourcen 0 pwl(0 {common - 0.5m} 0.85u {common - 0.5m} 0.851u {common + 0.5m} 1.35u {common + 0.5m} 1.351u {common - 0.05m}
+ 1.85u {common - 0.05m} 1.851u {common + 0.05m} 2.35u {common + 0.05m} 2.351u {common - 0.05m} 2.85u {common - 0.05m} 2.851u {common + 0.5m})
rsourcep sourcep inp 300k
rsourcen sourcen inn 300k
cw_inp inp 0 5f $ 50 um from stage 2
cw_inn inn 0 5f

* tolerances well below the 0.1 mV input
.options reltol=1e-5 vntol=1e-8

xdut inp inn clk dout vdd_latch 0 bw_latch
cw_dout dout 0 10f $ 100 um to the logic

.control
save dout clk vdd vlatch#branch
tran 1n 3.5u
* read each decision just before the next rising edge
meas tran decision_plus_1mv find v(dout) at=0.99u
meas tran decision_minus_1mv find v(dout) at=1.49u
meas tran decision_plus_100uv find v(dout) at=1.99u
meas tran decision_minus_100uv find v(dout) at=2.49u
meas tran decision_plus_100uv_again find v(dout) at=2.99u
meas tran decision_minus_1mv_again find v(dout) at=3.49u
meas tran supply_level find v(vdd) at=1u
meas tran supply_current avg i(vlatch) from=0.5u to=3.5u
let i_latch_ua = supply_current * 1e6

* regeneration time of the +0.1 mV decision, from the clk edge at 1.5 us
meas tran edge_time when v(clk)=0.9 rise=1 td=1.45u
meas tran set_time when v(dout)=0.9 rise=1 td=1.45u
let t_decide_100uv_ns = (set_time - edge_time) * 1e9
let wrong_decisions = (decision_plus_1mv lt supply_level / 2) + (decision_minus_1mv gt supply_level / 2) + (decision_plus_100uv lt supply_level / 2) + (decision_minus_100uv gt supply_level / 2) + (decision_plus_100uv_again lt supply_level / 2) + (decision_minus_1mv_again gt supply_level / 2)
print i_latch_ua wrong_decisions t_decide_100uv_ns
.endc
.end
