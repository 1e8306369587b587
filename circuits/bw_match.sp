.subckt bw_match rf_in out vss

* series match inductor, winding q 10
lm rf_in lm_end {lm_h}
rm lm_end out {rm_ohm}

* shunt capacitor
xcm out vss sky130_fd_pr__cap_mim_m3_1 w={cm_w} l={cm_l}

.ends bw_match
