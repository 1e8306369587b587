bulrush-wake gate-load bench: detector gates at 2.44 GHz as a pi network, for the kQ tool

vdd vdd 0 {vdd}

* both gates fed from 25 ohm about vb, gp driven and gn held
vdrivep sourcep vb dc 0 ac 1
vdriven sourcen vb dc 0 ac 0
rsourcep sourcep gp 25
rsourcen sourcen gn 25

* centre-tap bypass, as in the balun
xctbypass vb 0 sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

xdut gp gn vb outp outn ib_det vdd 0 bw_detector

* stage 1 as the load, stage 2 after it, all fed by the bias
xamp1 outp outn amp1p amp1n ib_amp1 vdd 0 bw_amp1
xamp2 amp1p amp1n amp2p amp2n ib_amp2 vdd 0 bw_amp2
xbias ib_det ib_amp1 ib_amp2 ib_dac vb vdd 0 bw_bias

* dac reference diode in place of the array
xdacdiode ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=44 l=8 ad=12.76 as=12.76 pd=88.58 ps=88.58

.control
save v(gp) v(gn) i(vdrivep) i(vdriven)
ac lin 1 2.44g 2.44g
let omega = 2 * pi * real(frequency)

* currents into the gates, then the shunt and bridge admittances from both gate voltages
* the drive returns through the bypass, so vb moves by about 3% of gp, which only the gates' 1 fF of wiring to vb sees
let into_p = -i(vdrivep)
let into_n = -i(vdriven)
let shunt = (into_p + into_n) / (v(gp) + v(gn))
let bridge = ((into_p - into_n) / (v(gp) - v(gn)) - shunt) / 2
let shunt_ff = imag(shunt) / omega * 1e15
let shunt_us = real(shunt) * 1e6
let bridge_ff = imag(bridge) / omega * 1e15
let bridge_us = real(bridge) * 1e6
print shunt_ff shunt_us bridge_ff bridge_us
.endc
.end
