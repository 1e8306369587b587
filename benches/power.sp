bulrush-wake power bench: listening, clock running, no carrier
.include ../circuits/bw_rx.sp
.include levels.sp
.include clock.sp

vdd vdd 0 {vdd}

* antenna port terminated
rrf rf_in 0 50

* sample clock through a kit inverter
xclock clk vdd 0 sample_clock

* slicing code three steps above a mid-range null
vcode code 0 3
vselect select 0 0
xlogic code therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21
+ therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 half select vdd code_drive

* receiver on its own supply feed, so the clock driver's current is not counted
vrx vdd vdd_rx 0
xrx rf_in clk therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21
+ therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 half dout vdd_rx 0 bw_rx
cdout dout 0 5f

.tran 10n 6.45u
.meas tran supply_current avg i(vrx) from=1.45u to=6.45u
.meas tran power_uw param='supply_current * vdd * 1e6'
.end
