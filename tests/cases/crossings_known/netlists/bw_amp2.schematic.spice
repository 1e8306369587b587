* netlist of bw_amp2
