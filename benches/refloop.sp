bulrush-wake reference loop bench: loop gain of the flat DAC reference by Middlebrook's double injection
.include ../circuits/bw_rx.sp
.include levels.sp

vdd vdd 0 {vdd}

* rf input terminated, clock held low
rrf rf_in 0 50
rclock clk 0 10k

* slicing code, half low
vcode code 0 1
vselect select 0 0
xlogic code therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21
+ therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 half select vdd code_drive

xrx rf_in clk therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21
+ therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 half dout vdd 0 bw_rx
cdout dout 0 5f

* current injection into the gate side of the loop probe, off for the voltage run
iinject 0 xrx.xbias.fd_gate dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(xrx.xbias.fd) v(xrx.xbias.fd_gate) v.xrx.xbias.vloop#branch
op

* voltage injection
alter @v.xrx.xbias.vloop[acmag]=1
ac dec 20 10 100meg
let return_re = real(v(xrx.xbias.fd))
let return_im = imag(v(xrx.xbias.fd))
let forward_re = real(v(xrx.xbias.fd_gate))
let forward_im = imag(v(xrx.xbias.fd_gate))
wrdata voltage_run.txt return_re return_im forward_re forward_im

* current injection
alter @v.xrx.xbias.vloop[acmag]=0
alter @iinject[acmag]=1
ac dec 20 10 100meg
let probe_re = real(i(v.xrx.xbias.vloop))
let probe_im = imag(i(v.xrx.xbias.vloop))
wrdata current_run.txt probe_re probe_im
.endc
.end
