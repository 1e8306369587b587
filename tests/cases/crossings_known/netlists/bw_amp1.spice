* netlist of bw_amp1
