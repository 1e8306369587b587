* netlist of bw_bias
