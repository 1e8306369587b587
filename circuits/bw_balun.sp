.subckt bw_balun in gp gn ct vss

* primary
l1 in l1_end {l1_h}
r1 l1_end vss {r1_ohm}

* secondary, centre tapped
l2a gp l2a_end {l2half_h}
r2a l2a_end ct {r2_ohm/2}
l2b ct l2b_end {l2half_h}
r2b l2b_end gn {r2_ohm/2}

* magnetic coupling
* the halves couple by k_half and not by 1, because ngspice flags a singular inductance matrix as not positive definite
k1a l1 l2a {k_primary_half}
k1b l1 l2b {k_primary_half}
kab l2a l2b {k_half}

* interwinding capacitance, half at each end
cc1 in gp {cc_f}
cc2 vss gn {cc_f}

* centre-tap bypass
xcb ct vss sky130_fd_pr__cap_mim_m3_1 w={cb_w} l={cb_l}

.ends bw_balun
