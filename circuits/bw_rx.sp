* bulrush-wake receiver, top level
.include frontend_values.spice

.subckt bw_rx rf_in clk therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21
+ therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 half dout vdd vss

* front end, off the core
xmatch rf_in match_out vss bw_match
xbalun match_out gp gn vb vss bw_balun

* baseband chain
xdetector gp gn vb detp detn ib_det vdd vss bw_detector
xamp1 detp detn amp1p amp1n ib_amp1 vdd vss bw_amp1
xdac therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21
+ therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 half amp1p amp1n ib_dac vdd vss bw_dac
xamp2 amp1p amp1n amp2p amp2n ib_amp2 vdd vss bw_amp2
xlatch amp2p amp2n clk dout vdd vss bw_latch
xbias ib_det ib_amp1 ib_amp2 ib_dac vb vdd vss bw_bias

* wire loads between blocks
cw_ib_det ib_det vss 20f $ 200 um from the bias
cw_ib_amp1 ib_amp1 vss 15f $ 150 um
cw_ib_amp2 ib_amp2 vss 25f $ 250 um
cw_ib_dac ib_dac vss 15f $ 150 um
cw_detp detp vss 3f $ 30 um, detector to stage 1
cw_detn detn vss 3f $ 30 um
cw_amp1p amp1p vss 8f $ 80 um, stage 1 to dac and stage 2
cw_amp1n amp1n vss 8f $ 80 um
cw_amp2p amp2p vss 5f $ 50 um, stage 2 to latch
cw_amp2n amp2n vss 5f $ 50 um
cw_clk clk vss 10f $ 100 um from the clock pin
cw_dout dout vss 10f $ 100 um to the logic
.ends bw_rx
