bulrush-wake trim-mode bench: bw_logic searches the null on the receiver, then the residual is read through the latch
.include $ROOT/circuits/bw_rx.sp
.include $ROOT/benches/clock.sp
.include $ROOT/benches/trim_mode_rig.sp

* the run starts from the operating point and not from a supply ramp, because after a ramp
* the vb stack and the dac units return to their operating points only after about 50 us

* bw_logic inside the tester, in Icarus; it serves one analysis, so this deck runs one tran
* the bridges switch at half the supply, with 1 ns delays and edges
abridge_in [clk dout] [clk_d dout_d] logic_in
.model logic_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-9 fall_delay=1e-9)
atester [clk_d dout_d] [therm_d30 therm_d29 therm_d28 therm_d27 therm_d26 therm_d25 therm_d24
+ therm_d23 therm_d22 therm_d21 therm_d20 therm_d19 therm_d18 therm_d17 therm_d16 therm_d15
+ therm_d14 therm_d13 therm_d12 therm_d11 therm_d10 therm_d9 therm_d8 therm_d7 therm_d6 therm_d5
+ therm_d4 therm_d3 therm_d2 therm_d1 therm_d0 half_d test_out_d test_valid_d test_en_d force_d7
+ force_d6 force_d5 force_d4 force_d3 force_d2 force_d1 force_d0] tester
.model tester d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_mode.vvp"])
abridge_dac [therm_d0 therm_d1 therm_d2 therm_d3 therm_d4 therm_d5 therm_d6 therm_d7 therm_d8
+ therm_d9 therm_d10 therm_d11 therm_d12 therm_d13 therm_d14 therm_d15 therm_d16 therm_d17 therm_d18
+ therm_d19 therm_d20 therm_d21 therm_d22 therm_d23 therm_d24 therm_d25 therm_d26 therm_d27
+ therm_d28 therm_d29 therm_d30 half_d] [therm_in0 therm_in1 therm_in2 therm_in3 therm_in4 therm_in5
+ therm_in6 therm_in7 therm_in8 therm_in9 therm_in10 therm_in11 therm_in12 therm_in13 therm_in14
+ therm_in15 therm_in16 therm_in17 therm_in18 therm_in19 therm_in20 therm_in21 therm_in22 therm_in23
+ therm_in24 therm_in25 therm_in26 therm_in27 therm_in28 therm_in29 therm_in30 half_in] logic_out
abridge_monitor [test_out_d test_valid_d test_en_d force_d7 force_d6 force_d5 force_d4 force_d3
+ force_d2 force_d1 force_d0] [test_out test_valid test_en force7 force6 force5 force4 force3 force2
+ force1 force0] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=1e-9 t_fall=1e-9)

* forced offset into the detector output, set by the tester in normal mode, 0.4 nA a code
.param force_lsb=0.4e-9
bcode force_code 0 v = (-128 * v(force7) + 64 * v(force6) + 32 * v(force5) + 16 * v(force4) + 8 * v(force3) + 4 * v(force2) + 2 * v(force1) + 1 * v(force0)) / {vdd}
gforce 0 xrx.detp force_code 0 {force_lsb}

.control
* trtol back at 7, which the bridges would cut to 1; the clock carries its fine points at every edge,
* so no step crosses the start of an edge and dout moves only after it
set wr_singlescale
set wr_vecnames
save v(clk) v(dout) v(half) v(test_out) v(test_valid) v(test_en) v(force_code) v(xrx.detp)
+ v(xrx.detn) v(xrx.amp1p) v(xrx.amp1n) v(xrx.amp2p) v(xrx.amp2n) v(vdd) v(therm0) v(therm1)
+ v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(therm8) v(therm9) v(therm10)
+ v(therm11) v(therm12) v(therm13) v(therm14) v(therm15) v(therm16) v(therm17) v(therm18) v(therm19)
+ v(therm20) v(therm21) v(therm22) v(therm23) v(therm24) v(therm25) v(therm26) v(therm27) v(therm28)
+ v(therm29) v(therm30)
set xtrtol=7
tran 100n 78.7u

* first point, the operating point with every dac line low, for the comparison with the static deck
let die_det = v(xrx.detp)[0] - v(xrx.detn)[0]
let die_amp1 = v(xrx.amp1p)[0] - v(xrx.amp1n)[0]
let die_amp2 = v(xrx.amp2p)[0] - v(xrx.amp2n)[0]
let force_gain = @gforce[gain]
let vdd_run = v(vdd)[0]
print die_det die_amp1 die_amp2 force_gain vdd_run

let units = (v(therm0) + v(therm1) + v(therm2) + v(therm3) + v(therm4) + v(therm5) + v(therm6) + v(therm7) +
+ v(therm8) + v(therm9) + v(therm10) + v(therm11) + v(therm12) + v(therm13) + v(therm14) + v(therm15) +
+ v(therm16) + v(therm17) + v(therm18) + v(therm19) + v(therm20) + v(therm21) + v(therm22) + v(therm23) +
+ v(therm24) + v(therm25) + v(therm26) + v(therm27) + v(therm28) + v(therm29) + v(therm30)) / v(vdd)
wrdata tran.txt v(clk) v(dout) v(half) units v(test_out) v(test_valid) v(test_en) v(force_code)
.endc
.end
