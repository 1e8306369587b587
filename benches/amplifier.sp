bulrush-wake amplifier bench: gain and output poles of both stages with their real loads
.include levels.sp

vdd vdd 0 {vdd}

* detector with its gates on vb, as through the balun secondary
xdetector vb vb vb detp detn ib_det vdd 0 bw_detector
xctbypass vb 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

vmeter1 vdd vdd_amp1 0
vmeter2 vdd vdd_amp2 0
xamp1 detp detn amp1p amp1n ib_amp1 vdd_amp1 0 bw_amp1
xamp2 amp1p amp1n amp2p amp2n ib_amp2 vdd_amp2 0 bw_amp2
xbias ib_det ib_amp1 ib_amp2 ib_dac vb vdd 0 bw_bias

* dac at code 0 with half low
vcode code 0 0
vselect select 0 0
xlogic code therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21
+ therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 half select vdd code_drive
xdac therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21
+ therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 half amp1p amp1n ib_dac vdd 0 bw_dac

* latch as the stage-2 load, clock held low
rclock clk 0 10k
xlatch amp2p amp2n clk dout vdd 0 bw_latch
cdout dout 0 5f

* wire loads between the blocks
cw_amp1p amp1p 0 8f
cw_amp1n amp1n 0 8f
cw_amp2p amp2p 0 5f
cw_amp2n amp2n 0 5f

* differential probe current at the detector outputs, zero at dc
iprobep 0 detp dc 0 ac 0.5n
iproben 0 detn dc 0 ac 0.5n 180

.control
save v(detp) v(detn) v(amp1p) v(amp1n) v(amp2p) v(amp2n) i(vmeter1) i(vmeter2)
op
let idd1_ua = i(vmeter1) * 1e6
let idd2_ua = i(vmeter2) * 1e6
let cm_detector = v(detp)
let cm_amp1 = (v(amp1p) + v(amp1n)) / 2
let cm_amp2 = (v(amp2p) + v(amp2n)) / 2
print idd1_ua idd2_ua cm_detector cm_amp1 cm_amp2

ac dec 40 1k 100meg
let ratio1 = mag((v(amp1p) - v(amp1n)) / (v(detp) - v(detn)))
let ratio2 = mag((v(amp2p) - v(amp2n)) / (v(amp1p) - v(amp1n)))
let impedance = mag(v(detp) - v(detn))
let gain1 = ratio1[0]
let gain2 = ratio2[0]
let corner1 = gain1 / sqrt(2)
let corner2 = gain2 / sqrt(2)
meas ac f1 when ratio1=corner1 fall=1
meas ac f2 when ratio2=corner2 fall=1
let corner_detector = impedance[0] / sqrt(2)
meas ac f_detector when impedance=corner_detector fall=1
let pole1_mhz = f1 / 1e6
let pole2_mhz = f2 / 1e6
let pole_detector_mhz = f_detector / 1e6
print gain1 gain2 pole1_mhz pole2_mhz pole_detector_mhz
.endc
.end
