bulrush-wake detector block bench: output pole and supply current with stage 1 as the load

vdd vdd 0 {vdd}

* tail reference from the bias mirror
iib vdd ib dc 100n
rib vdd ib 100meg

* vb stack feed and the balun's centre-tap bypass, 4 pF
ivb vdd vb dc 50n
rvb vdd vb 100meg
xctbypass vb 0 sky130_fd_pr__cap_mim_m3_1 w=44.72 l=44.72

* balun secondary at baseband
rsecp vb gp 25
rsecn vb gn 25

vmeter vdd vdd_det 0
xdut gp gn vb outp outn ib vdd_det 0 bw_detector

* stage 1 input pair with its loads and tail
xs1p drainn outp tail 0 sky130_fd_pr__nfet_01v8 w=68 l=8 ad=19.72 as=19.72 pd=136.58 ps=136.58
xs1n drainp outn tail 0 sky130_fd_pr__nfet_01v8 w=68 l=8 ad=19.72 as=19.72 pd=136.58 ps=136.58
xr1p vdd drainp 0 sky130_fd_pr__res_high_po w=0.35 l=315
xr1n vdd drainn 0 sky130_fd_pr__res_high_po w=0.35 l=315
xs1tail tail ibs1 0 0 sky130_fd_pr__nfet_01v8 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xs1diode ibs1 ibs1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
iibs1 vdd ibs1 dc 200n
ribs1 vdd ibs1 100meg

* differential probe current at the outputs, zero at dc
iprobep 0 outp dc 0 ac 0.5n
iproben 0 outn dc 0 ac 0.5n 180

.control
save v(outp) v(outn) i(vmeter)
op
let idd_ua = i(vmeter) * 1e6
let outp_v = v(outp)
let outn_v = v(outn)
print idd_ua outp_v outn_v

ac dec 50 1k 10g
let zdiff = mag(v(outp) - v(outn)) / 0.5n
meas ac zlow find zdiff at=1k
let zcorner = zlow / sqrt(2)
meas ac f_pole when zdiff=zcorner fall=1
let pole_mhz = f_pole / 1e6
let zdiff_kohm = zlow / 1e3
print pole_mhz zdiff_kohm
.endc
.end
