.subckt bw_bias ib_det ib_amp1 ib_amp2 ib_dac ib_vb vdd vss
rdet vdd ib_det 10meg
ramp1 vdd ib_amp1 10meg
ramp2 vdd ib_amp2 10meg
rdac vdd ib_dac 10meg
rvb vdd ib_vb 10meg
.ends bw_bias
