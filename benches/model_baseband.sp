bulrush-wake model parameters: gate voltage over the band, stage gains and poles, dac and noise
.include ../circuits/bw_rx.sp
.include levels.sp

.param seg=1.2u
.param step_current=60n

vdd vdd 0 {vdd}

* 50 ohm source, ac 1 V open circuit, so the matched port sees 0.5 V
vport port 0 dc 0 ac 1
rport port rf_in 50

* clock held low
rclock clk 0 10k

* code and half from the logic, stepped through ten segments of 1.2 us in the transient
* codes -2, -12, -6, 0, 2, 6, 12 with half low, -2 and 0 with half high, then -2 with the current step
vcode code 0 pwl(0 -2 {1*seg-10n} -2 {1*seg} -12 {2*seg-10n} -12 {2*seg} -6 {3*seg-10n} -6 {3*seg} 0 {4*seg-10n} 0 {4*seg} 2 {5*seg-10n} 2 {5*seg} 6 {6*seg-10n} 6 {6*seg} 12 {7*seg-10n} 12 {7*seg} -2 {8*seg-10n} -2 {8*seg} 0 {9*seg-10n} 0 {9*seg} -2)
vselect select 0 pwl(0 0 {7*seg-10n} 0 {7*seg} 1 {9*seg-10n} 1 {9*seg} 0)
xlogic code therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21
+ therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 half select vdd code_drive

xrx rf_in clk therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21
+ therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 half dout vdd 0 bw_rx
cdout dout 0 5f

* differential current probe at the detector outputs, zero at dc
iprobep 0 xrx.detp dc 0 ac 0
iproben 0 xrx.detn dc 0 ac 0 180

* baseband step at the detector outputs for the chain's transient gain
vstep step 0 pwl(0 0 {9*seg-10n} 0 {9*seg} 1)
bstepp 0 xrx.detp i = v(step) * step_current / 2
bstepn xrx.detn 0 i = v(step) * step_current / 2

.control
set wr_singlescale
set wr_vecnames
op
let vdiff_zero = v(xrx.amp2p) - v(xrx.amp2n)
print vdiff_zero

* gate voltage over the band
ac lin 61 2.30g 2.60g
let gate_gain = mag(v(xrx.gp) - v(xrx.gn)) / 0.5
wrdata gate.txt gate_gain

* chain from the detector outputs, rf source off
alter vport acmag=0
alter iprobep acmag=0.5e-9
alter iproben acmag=0.5e-9
ac dec 20 10k 100meg
let det_re = real(v(xrx.detp) - v(xrx.detn))
let det_im = imag(v(xrx.detp) - v(xrx.detn))
let amp1_re = real(v(xrx.amp1p) - v(xrx.amp1n))
let amp1_im = imag(v(xrx.amp1p) - v(xrx.amp1n))
let amp2_re = real(v(xrx.amp2p) - v(xrx.amp2n))
let amp2_im = imag(v(xrx.amp2p) - v(xrx.amp2n))
wrdata chain.txt det_re det_im amp1_re amp1_im amp2_re amp2_im

* output noise at the latch input, 1 kHz to 1 GHz
noise v(xrx.amp2p, xrx.amp2n) iprobep dec 10 1k 1g
let noise_out = onoise_total
print noise_out
* the spectrum's plot is the one before the totals, and its number depends on the analyses above
setplot previous
wrdata noise.txt onoise_spectrum

* code staircase and step, each segment read 10 ns before its end
* a transient in place of a dc sweep, because each code flip in a dc sweep costs a gmin-stepping solve
save v(xrx.amp2p) v(xrx.amp2n) v(xrx.detp) v(xrx.detn)
tran 20n 12u
let vdiff = v(xrx.amp2p) - v(xrx.amp2n)
let vdet = v(xrx.detp) - v(xrx.detn)
linearize vdiff vdet
wrdata staircase.txt vdiff vdet
.endc
.end
