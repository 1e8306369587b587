* netlist of bw_detector
