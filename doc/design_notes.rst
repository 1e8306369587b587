Design notes
============

Each note records a circuit or bench that did not work the first time, with
its cause and the fix. Figures are from the schematic at tt unless a corner is
named. The run behind each is named in its note: a bench run by
``signoff sim signoff/bulrush.toml BENCH --corner tt``, the kQ tool
(``python3 -m bulrush.kq choose``), or a shortened copy of a bench's deck run
by ngspice alone, which is said where it applies.

Front end
---------

Detector gate load
   The first detector pair (W 32 um, L 4 um, sized for 0.3 mV of offset)
   loaded each gate with 222 fF to ground and 142 fF to the other gate. With
   windings of Q 10 no front end reached more than 20.8 mV at the gates,
   against 40 mV. The pair and replica were cut to W 14 um, L 2 um, which
   gives 72 fF and 23 fF, and the kQ tool then finds 40.8 mV at nominal and
   37.3 mV in the worst case. The load figures are the kQ tool's own .ac runs
   of bw_detector. The offset of the pair rises to about 0.6 mV
   one sigma by the Pelgrom estimate, and the trim absorbs it.

Gate load model
   Two separate gate capacitors to ground gave the wrong load, because both
   gates share the detector's source node, so common-mode and differential
   loads differ by about two. The tool now fits a pi network (to ground and
   between the gates) from a single-ended .ac drive of bw_detector.

Centre-tapped secondary
   The two halves of the secondary coupled at k = 1 give a singular
   inductance matrix, which ngspice refuses. The halves couple at 0.95, and
   the coupling from the primary to each half is scaled so that L2 and k of
   the whole winding are kept.

kQ search time
   The first search took 100 s and left its bounds. It is now vectorised over
   cases and frequencies with a bounded refinement, and takes about 15 s.

Detector, amplifiers and DAC
----------------------------

Detector pole
   The first detector pole was 0.8 to 1.3 MHz (amplifier bench), because the pair's
   weak-inversion source capacitance (about 0.27 pF a device) and the stage-1
   gates (about 0.6 pF) sat on the hold node. Current was moved from the vb
   branch into the tails and the hold capacitor cut to 25 um^2. With the
   smaller pair the pole is 2.78 MHz (amplifier bench).

Stage-1 pole
   With stage 2 a copy of stage 1, its 0.66 pF of gate load put the stage-1
   pole at 0.32 MHz. The stage-2 pair was cut to W 12 um, L 2 um, and the pole
   is 1.41 MHz (amplifier bench).

vb diode at ss
   A single W 0.42 um, L 20 um diode in the vb stack failed its operating
   point at ss_cold (amplifier bench, singular matrix). Two W 0.5 um, L 20 um devices in series
   replace it.

DAC step
   A 1:40 reference mirror gave a 189 uV step. The mirror is 1:44, for
   172 uV (dac bench).

DAC step on a die
   The first release's dac bench on 16 fixed-seed samples gave a largest step
   of 213.5 uV at tt (dac bench, 16 samples). Read die by die, the spread of
   each die's mean step (155 to 202 uV, 7% one sigma) was larger than the
   spread of the steps within a die (about 4%). The mean step is the ratio
   of the unit current to the stage-1 tail current, so it moves with every
   mirror between them: the short flat-reference mirror xpf to xpo (W 48 and
   16 um at L 0.5 um, 6% alone), the PTAT sink xmp and the stage-1 tail
   reference. xpf and xpo went to L 2 um at the same W/L, xmp to four times
   its length, the stage-1 tail units to four times their area, and the DAC
   units to W 2 um, L 16 um. The same bench then gave 161.5 to 179.5 uV at
   tt and 157 to 177.5 uV at ff_hot, with 2.4% die to die and 2.5% within a
   die.

Offset and the stage-1 pair
   With the midscale shift the code range covers 14 steps of offset of
   either sign, so the offset sigma must stay near 0.75 mV. The trim bench on
   16 samples at tt gave 0.86 mV with the stage-1 pair at W 34 um, L 4 um,
   and 0.72 mV with the pair at W 68 um, L 8 um (same draws). The larger pair
   loads the hold node, and the detector pole fell from 5.5 to 1.7 MHz
   (amplifier bench), so the detector tails were raised to 1.33 uA a side,
   which gives 2.8 MHz at tt and 2.6 MHz at ss_cold.

Overload recovery
   A 1011 burst at -10 dBm with the bits 0.4 us late (slice bench at ss_cold)
   read the '0' after each '1' as 1 up to 1.05 us into the bit, two bit
   errors and a '0' margin of -7.9 sigma, with the larger stage-1 pair and
   0.96 uA detector tails. A probe deck of one 2 us '1' at -10 dBm (ngspice
   alone at ss_cold) showed where the time went: the hold node came back
   within 3 mV in 0.4 us, but stage 1 left its 0.6 V swing with its own
   1.5 MHz pole, and stage 2 crossed zero only 1.0 us after the burst.
   Stage 1 now runs at 1 uA a side with half the load, so its pole is
   3.9 MHz at ss_cold (amplifier bench) at the same gain, and the DAC unit
   current doubles with it through the flat reference mirror, so the step
   stays where it was. The same probe then crossed zero 0.7 us after the
   burst, and the crossings' phase sweep gives no bit error at any phase and
   a '0' margin of 4.7 sigma at the worst, with the bits 0.4 us late
   (doc/crossings.rst).

Listening power
   The faster detector (1.33 uA a side) and stage 1 (1 uA a side) raised the
   listening power from 7.08 uW to 13.08 uW at tt (power bench), so 2.9 uW
   of the 16 uW row is left for the logic, whose own estimate is at most
   2 uW.

Latch and bias
--------------

Bias resistor
   The bias came out 4.5% low in the bias bench with the kit's combined models, whose resistor
   parameters differ from the older model files. The resistor unit was
   shortened from 146 um to 139 um.

Flat reference loop
   The loop that makes the DAC's flat reference oscillated at about 100 kHz
   with 20 to 70 nA swings in the bias bench, because its high-impedance node had no dominant
   pole. A 200 fF MIM capacitor on that node and 50 nA in its feed fixed it.

Start-up current
   An always-on weak pull-up for the start-up sense node would draw a large
   share of the 1.2 uA bias budget even at L 32 um, because its gate sees the
   whole supply. It was replaced by a node held low by a capacitor through the
   supply ramp and lifted by a copy of the core current, so the start-up
   draws no static current. The node only re-triggers on a ramp from 0 V,
   not on a brown-out.

Start-up of the long lines
   With the balun in place, the receiver waits for vb, which the 50 nA feed
   charges through the 4 pF centre-tap bypass, and for the DAC line, which
   carries 81 unit gates on 40 nA. Line injectors gated by su came first,
   with su released by one core copy into 0.6 pF. They were too weak at
   first (W 0.42 um, L 16 um gave 0.2 uA at ss_cold, so vb still crossed 90%
   at 39 us, startup bench). Wider injectors worked, but su then released at
   13 to 18 us, because the enlarged mirror gate line pg (about 11 pF) took
   8 us to slew down. A pull-down on pg while su was low made the core copy
   so strong that su released within 0.5 us, before vb had charged, and the
   start-up failed at every corner. The mirror units went back to W 4 um,
   L 8 um, the pg pull-down was removed, and only the large flat-reference
   mirror line fp keeps its pull-down. The last current then reaches 90% at
   6.3 us at tt, 7.5 us at ss_cold and 5.3 us at ff_hot (startup bench).
   Note that the lines that the injectors push above their level return
   within 10% of their operating point only after about 30 us (the vb stack
   and the DAC units, startup bench), which the bench prints as t_settle_us.

Start-up bench state
   Before the transient, the bench solves the live operating point that sets
   the targets. A transient started from a dc solution of the unpowered
   circuit then left su, which only capacitors and off devices hold, near
   the level of that operating point, and su released at once. The
   transient now starts with uic, with every node discharged as a supply
   ramp from 0 V leaves it. With the default tolerances the probe currents
   on the 4 pF vb line read tens of nA of numerical noise, so the bench runs
   with reltol 1e-6.

Latch memory
   At ff_hot the NAND latch loaded the two StrongARM nodes unequally
   depending on dout, and the clock kick turned that into about 9 mV of
   offset (latch bench). A pair of minimum inverters now buffers each StrongARM node.

Start-up after a dip
   The one-shot start-up node su acted only on a ramp from 0 V. A 20 us dip
   of the supply to 1.0 V starves the core, vb runs down into the falling
   supply through its feed, and on the return the 50 nA feed recharges the
   4 pF centre-tap bypass alone, so the vb stack came back to 90% only 48 us
   after the return at tt (startup bench with dip_level 1.0, signoff sim at
   tt). The feed now carries about four times the stack's current, and a
   pmos shunt returns the surplus at the level of a replica of the vb stack
   in bw_bias, so vb leaves a dip fast and settles near the replica instead
   of on the stack's own 10 us. A copy of the shunt senses vb, and while vb
   is more than about 50 mV under the replica an inverter pulls su low, so
   the start-up acts after every dip.

Replica sink
   The shunt's gate first took its current through a sink mirrored from the
   core gate ng. The start-up drives ng far above its level, so the sink
   robbed the replica stack, vr fell to 1.13 V, the shunt clamped vb, and su
   released and re-triggered every 3 to 4 us (a copy of the startup deck
   with dip_level 1.0 probing vr and su, run by ngspice alone, tt). The sink now mirrors a pmos copy matched to
   the one that feeds the shunt's replica diode, so both follow pg. A W 0.5 um
   pmos meant as a quarter unit gave 53 nA instead of 25 nA through its
   narrow-channel effect and lifted vr by 80 mV; the matched pair avoids the
   ratio altogether.

Shunt gate on the ramp
   With the wells of the shunt and its replica diode at vdd, the 1 us ramp
   lifted their gate node vg to 1.7 V, where the 28 nA sink needed about
   10 us to bring it down. Meanwhile the shunt was off and the vb sense read
   vb as low, so su was pulled low a second time and the stage-2 tail reached
   90% only at 18 us (startup bench, tt). A stronger sink on vg while su was
   low robbed the replica as above. The wells now sit on the devices'
   sources, vb and vr, which rise with the lines and not with the supply,
   and the body effect of shunt and replica still matches.

Shunt size
   With eight shunt units the shunt at the replica's level took more than the
   feed's surplus, because the W 1 um pmos that feeds the replica diode gives
   63 nA where a quarter unit was meant. vb then sat 50 mV under vr, the
   stack drew 55 nA instead of 72 nA, and the sense node q rested at its
   threshold (operating point of the startup deck, tt). Three shunt units
   and the sense device, four in all, take the surplus with vb 2 to 4 mV
   above vr, and q rests high at every corner.

Core restart after a deep dip
   After the dip to 0.5 V at ss_cold su is left near 0.84 V, and the start-up
   device xs1 with its threshold near 1 V barely conducted, so the core took
   17 us to restart and the last current came back 23 us after the return
   (startup bench with dip_level 0.5, ss_cold). xs1 is now a low-threshold
   pmos, and the same run gives 9.9 us.

Settling of the injected lines
   Once the start-up acted after every dip, the detector tail line and the
   DAC unit line still came back within 10% of their operating points only
   16.5 us after the ramp at tt, and 22.3 us after the supply returned from
   a dip to 0.5 V at ss_cold (startup bench at each corner). Each is a line
   ended by a diode, with a time constant of 5 to 6 us (1900 um^2 of tail
   gates on 100 nA, and 81 unit gates on 80 nA), and after a deep dip the
   start-up pulse lasts until vb is back. Weaker injectors on both lines and
   a start-up pulse half as long brought the ramp at tt to 16.5 us, and
   injectors four times weaker left the tail line at 90% only 36.7 us after
   the ramp. The trim sequencer therefore waits 48 clocks (24 us) before its
   search, and the rows bias_settle and bias_settle_dip hold the settling to
   that wait.

Kit bin of the replica feed
   The model bench failed at ss_cold, because ngspice's model check found a
   negative pclm in the kit's pfet_01v8 bin at W 1 um and L 8 um at ss,
   which xvfd and xvfs of the vb replica used. signoff's own benches run
   with that check off, so the startup bench had simulated them with the
   bad parameter. Both devices are now W 1.2 um, the next bin, whose current
   at tt is within 1% of the old one (an operating point of one device at
   tt, ss and ff, run by ngspice alone), and the model bench runs at every
   corner.

Latch offset
   With minimum regeneration devices (W 0.84 um, L 0.15 um) and the input
   pair at W 2 um, L 0.5 um, the latch's input-referred offset was 17.7 mV
   one sigma (latch bench, 16 samples at tt), 336 uV at the detector output.
   In the receiver the decision's offset lay 564 uV below to 695 uV above the
   stage-2 zero (trim bench at tt, 16 samples at 0 and 70 C). The short tail
   sank about 450 uA at full gate drive by the gm/ID tables, which ran the
   input pair near a gm/ID of 2 /V, so it gained little before the
   regeneration pairs took over. A tail of W 0.42 um, L 1 um sinks about
   55 uA, near 8 /V for the pair, and cut the offset to 9.9 mV, and
   regeneration pairs of W 2 um, L 0.3 um with it to 6.4 mV. The input pair
   is now W 4 um, L 1 um and both regeneration pairs W 4 um, L 0.5 um, which
   gives 2.8 mV (54 uV at the detector output) and a 1 mV decision within
   3.8 ns at tt (latch bench, 16 samples at tt).

Latch bench read
   The first offset search read dout 3.5 ns after the clock edge. With the
   weaker tail a small input was still regenerating then, so trials near the
   flip read 0 and the 1 mV decision after the search came out wrong. The
   search now reads 20 ns after the edge and counts any trial whose dout
   sits between the rails, which fails the run.

Latch power
   The latch of W 4 um regeneration pairs drew 0.40 to 0.47 uA from the
   supply against 0.13 to 0.17 uA before, because the gates of each pair
   load the other's drains and every node is precharged to the supply at
   each clock. The receiver then drew 14.23 uW (power bench, tt), which with
   the flow's 1.81 uW estimate of bw_logic passed the 16 uW that the chip
   listens on. Regeneration pairs of W 2 um, L 0.5 um draw 0.31 to 0.36 uA
   and give 59.7 uV of latch offset at the detector output one sigma against
   53.6 uV (latch bench, 16 samples at tt), and the receiver draws 14.12 uW.

Layout
------

DAC output rails
   The first DAC floorplan placed each steering pair beside its unit, with an
   outp and outn rail pair along every row of the array. It passed DRC and
   LVS, but the extracted netlist carried about 240 and 290 fF on outp and
   outn and 105 fF between them, against the 9 fF that the schematic had
   estimated, which would have pulled the stage-1 pole far down. The 35
   steering slots now sit in one row along two 165 um rails, each unit's
   drain runs down to its slot on its own line, and the extracted outputs
   carry 27 and 31 fF (signoff run of signoff/bw_dac.toml).

Stage-1 pair and loads
   Magic's latch-up rule wants every n diffusion within 15 um of a substrate
   tap, which the pair's row broke until a tap strip was laid under it. The
   first bw_amp1 missed its pole row at ss_cold (1.15 MHz against 1.2 MHz,
   extracted), with the two long output lines across the whole pair,
   and met it once the lines were spaced 3 um apart and the pair's source and
   drain columns stayed on li. When the loads were halved to 315 um, the
   five-segment interleave of 63 um stripes shorted outp to outn in the
   extraction. Two segments of 157.5 um each, wider than the pair, fixed it
   (signoff run of signoff/bw_amp1.toml).

Detector rows
   Runs of the layout script with other finger and tail counts found three
   placement faults that the drawn sizes did not show: xm11 could miss the vb
   bus, an odd tail count gave the wrong row, and the tail buses could miss
   the output columns. The separate tail islands also left n implant gaps
   under the 0.38 um spacing, so one implant now covers the whole tail row.

Wide bands over the detector pair
   With the pair in 14 um fingers the three met2 bands over it grew to
   4.4 um, past met2's wide-metal width of 3 um, and both DRC decks flagged
   their 0.28 um spacing rule against the vb bus (KLayout m2.3ab, Magic
   met2.3b). Each band is now held at 2.9 um and centred in its third of the
   fingers (signoff run of signoff/bw_detector.toml).

Benches
-------

Start-up current watched
   The first start-up bench watched the bias block's own supply current,
   which includes the injected start-up current, so the startup bench read 0.77 us at tt
   while the bias outputs were not yet at their current. The bench now
   watches the supply current of stage 2, whose tail is a copy of a bias
   output and whose inputs sit near vdd whenever stage 1 is off. The figure
   is 4.2 us at tt (startup bench). Note that the DAC reference line takes
   about 20 us and the detector's tail line about 30 us after the ramp at tt
   to charge (a copy of the startup deck run by ngspice alone), because about
   9 pF of long tail and diode gates hang on 100 nA. No row holds this yet,
   and it stands in the pending list.

Latch decisions in the slice bench
   With default trapezoidal integration, a step of about 1 ns across the
   latch's regeneration landed it on the wrong side for a 32 mV input, so
   dout alternated (a 3 us copy of the slice deck run by ngspice alone). Gear integration decided every sample correctly but
   damped the 2.44 GHz carrier, which cut the gate voltage from 37 mV to
   29 mV and the detector step from 1.72 mV to 1.02 mV (a 0.6 us copy of the
   slice deck, trapezoidal against Gear). The sample clock's
   driver now has a time point every 50 ps from each rising edge to 3 ns
   after it (generated by bulrush.clockwave), so trapezoidal steps resolve
   the regeneration and the carrier is not damped.

Clock edges after the first period
   The clock's driver was one period of points under a pwl repeat, and
   ngspice kept the fine points of the first period only, so later edges
   started with a step of about 0.6 ns. At trtol 7 that let dout move just
   before an edge in the trim-mode run, which therefore ran at trtol 1.
   bulrush.clockwave now writes every period to 80.2 us with its fine
   points. The trim_mode bench at tt then runs at trtol 7 in 221 s of one
   core against 265 s (signoff sim, schematic of the undrawn blocks), finds
   the same code with the same residual (4.47 uV), and dout changes only
   0.9 to 2.4 ns after a rising edge of clk.

Trim bench state
   The trim bench first took the code nearest zero with half high and read
   the offsets after and before trim with half high too, while the receiver
   ships the code that the test-mode search ends on (the largest whose
   half-lowered threshold lies below the offset) with half low. Both
   residuals lie within half a step, but they differ die by die, and the
   untrimmed offset was read half a step off zero, about 87 uV. The bench
   now ends on the search's code and reads both offsets with half low; at
   tt the largest residual is 114.4 uV over 16 samples at 0 and 70 C (trim
   bench, signoff sim at tt).

Latch decisions in the trim bench
   The first trim deck clocked each trial at the default step of a 40 ns
   transient. The latch then decided 0 for 75 mV at its inputs (a copy of
   the trim deck run by ngspice alone, sample 1 at tt), and at maximum
   steps of 0.1 ns to 20 ps the flip still moved by up to 4.4 nA of forced
   current, about 100 uV at the detector output. Against a run at a 2 ps
   maximum step, reltol 1e-5 with a 1 ns maximum step puts the flip within
   0.03 nA, under 1 uV, at about 1 s a trial, and the bench runs so.

Forced-offset calibration
   The first trim deck calibrated the forced current by dc sweeps of 81
   points at each read. Every point needed gmin stepping, which the detector
   causes (the same sweep with the detector replaced by resistors converged
   directly), and each sweep took 22 to 42 s. The detector output and the
   latch inputs are now read from each trial's operating point, with one
   operating point without forced current a read.

Noise plot
   The slice bench first read the integrated noise from the plot named
   noise2, which at that point in the run held the spectral density. It now
   reads onoise_total from the current plot right after the analysis.

Worst coupling of the margins
   The .ac gate voltage is lowest at a coupling of -0.05 at every corner
   (frontend bench), but in the slice bench the '1' margin is largest there
   and smallest at +0.05 (8.51 and 8.07 sigma at tt, from the whole run). The
   coupling moves the gate voltage by about 1.5%, less than the transient's
   own error on the carrier amplitude, so the margin rows run at all three
   couplings rather than at the one that the .ac run names.

Carrier step of the slice bench
   A 16 ps maximum step over the whole 12.2 us window of the carrier run
   (front end, detector, stage 1 and bias) would cost about 6.5 minutes, 2.8
   of them off the carrier (from 1.45 us runs with and without the carrier at
   16 ps, the model bench's burst deck at tt, ngspice alone). A bench
   capacitor driven with a keyed sine, whose truncation error was to hold the
   step near 16 ps while the carrier is on, gave steps between 9 and 22 ps
   with a quarter of the time points rejected, and a detector step of 1.578 mV
   in 71 s where a plain 16 ps maximum gave 1.597 mV in 60 s (1.45 us burst of
   the model bench's burst deck at tt, ngspice alone). ngspice reads the
   variable nostepsizelimit again whenever a stopped transient resumes, so the
   carrier deck now stops 20 ns before and after each burst and switches the
   maximum step between the output step (16 ps) and a fiftieth of the run. A
   stop condition stays true once met, so each one is deleted before the next
   is set, and the stop times cross into the transient as variables, since
   its plot holds no vectors of the operating point.

Steps off the carrier
   With the maximum step at a fiftieth of the run (244 ns) off the carrier,
   the whole-receiver deck decided samples of the first and last bits
   wrongly while their margins were right, two bit errors at tt (ngspice
   alone), because the latch's regeneration fell between wide steps. A
   bench source with a breakpoint every 10 ns now bounds the step off the
   carrier in the carrier deck and the whole-receiver deck. Its breakpoints
   on the carrier cost about 1% more time points and move the detector step
   by under 0.01%.

Stage 1's load in the carrier run
   The carrier run first loaded stage 1 with its wire capacitance only. Its
   detector step at the end of the first '1' was 1509.8 uV against 1588.7 uV
   with stage 2 on stage 1, and 1571.0 uV against 1588.7 uV at the end of the
   '11' (carrier runs at tt, ngspice alone), so the hold node settles more
   slowly when stage 1's outputs are unloaded. The outputs reach the hold node
   through the stage-1 pair's gate-drain capacitance. Stage 2 is now stage 1's
   load in the carrier run. The DAC at the slicing code would raise both
   figures to 1597.4 uV (0.55%, 0.08 sigma of the noise estimate) at about
   four times the CPU time of the run, so the carrier run leaves it out, and
   the whole-receiver record holds the difference to its 0.2 sigma.

Forced current of the static run
   The static deck first set the forced current as a vector before its
   sizing, and each operating point of the sizing opened a plot without it,
   so the runs with a forced offset printed no current for the carrier run
   and failed (range cases at ff_hot, slice bench). The current now crosses
   the operating points as a variable, as the offset target does.

Supply dips in the start-up deck
   The first deck chose the ramp or the dip waveform with ngspice's .if,
   which broke the substitution of the kit's own parameters, so every run
   failed. The supply is now one pwl whose points come from conditional
   parameters, and a ramp's supply stays flat where a dip would be. A dip
   starts from the live operating point and a ramp from 0 V with every node
   discharged. Every time is counted from the start of the supply's last
   rise, and a run whose supply never returns fails.

CI time of the fifth release
   The first whole CI run of the converged slice bench (commit 2662259)
   took 35.7 min and 201 CPU-minutes, with two record runs beside it. The
   runs start in the order of their rows, and the rows of the four extra
   slice runs and of trim_mode sat after 96 trim runs, so the last trim_mode
   runs started 22 minutes in, and the DAC reference fault ran the model
   bench at all three corners after the spec had ended. The rows of the long
   runs now come first in signoff/bulrush.toml, and the fault is judged by
   model_trim_residual at tt alone. The next run (commit 3ff978e) took
   27.8 min and 176.6 CPU-minutes with the same figures.

Logic and the model
-------------------

Listening power of the logic
   The first bw_logic held about 100 flip-flops, every one clocked on each
   2 MHz edge, with the 31 DAC lines in registers of their own. The flow
   estimated it at 19.6 uW at its slow corner and 23.5 uW at its fast corner,
   against the 2 uW that the power budget leaves. The DAC lines are now
   decoded without registers, the matcher keeps its bits in a register
   clocked once a bit, and the trim sequencer and the re-arm count sit behind
   a clock gate (sky130_fd_sc_hd__dlclkp_1) that runs only in test mode or
   after a match. Seven of the 40 flip-flops are clocked on every edge, and
   the flow's estimate at typical is 1.87 uW (flow bench).

Clock tree power
   The stock clock tree of clkbuf_16 cells and latency-balancing buffers drew
   6.6 uW on its own (flow bench). The tree is built from clkbuf_1 cells with
   no insertion delay.

Hold buffers
   A hold uncertainty of 0.2 ns on top of the 0.2 ns hold margin put a delay
   cell on every flip-flop to flip-flop path (35 hold buffers). The hold
   uncertainty is 0.05 ns, which leaves 13, and setup keeps 0.2 ns.

Trim decisions under noise
   The noise at the latch is about two thirds of a step rms. With a majority
   of five samples a decision, 244 of 1000 model dies at tt trimmed one code
   off the nearest and the largest residual was 246 uV (292 uV at ff_hot),
   all at 27 C (model bench). Each decision now takes nine votes within the
   same 64 clocks, after a wait of three clocks (seven for the first), which
   gives 191 dies off the nearest and 207 uV at tt (model bench). The rest
   stands in signoff/pending.

Trim noise shared by the votes
   The model drew its whole noise afresh at every clock, while the flicker
   of the detector and stage-1 pairs and the rest of the spectrum below the
   decision window are shared by the votes of one window, so the voting
   averaged more noise away than silicon does. The model now splits the
   .noise spectrum at one over the final decision's votes (105 kHz for 19
   votes) and holds the low band for that many clocks, 25.4 uV against
   105.8 uV above it at tt (model bench). The search of nine votes for each
   of its five decisions, which suited the white noise, then trims 256 of
   1000 dies off the nearest with 213.2 uV at most, its split at 222 kHz
   (model bench on a copy with that search). The search now takes four coarse
   steps of three votes, a redundant step of one code on 15 votes and the
   final choice on 19, in the same 64 clocks, which gives 183 dies off the
   nearest and 201.4 uV at most with a ready wait of 32 clocks. With the
   wait of 48 clocks that the bias lines need, the same search meets the
   dies with another stretch of the noise draw and gives 192 off the nearest
   and 182.2 uV at most at tt (model bench). A Monte Carlo of this search in
   Python, outside the project, over 100 sets of 1000 dies put about a fifth
   of the sets above 200 uV, so the row's margin lies within the scatter of
   one fixed draw.

Wake after test mode
   Once the search waited 32 clocks before its first step, the logic bench
   saw two wakes for the pattern 11110000 on its die of +610 uV. The die had
   decided '1' through the wait, the search and the shift, so the matcher's
   bit register held ones when test_en fell, and the zeros of normal mode
   completed the pattern. Test mode now loads the re-arm count, so the
   matcher stays blank for 32 clocks after it, by which time its register
   holds normal-mode bits only.

Noise spectrum in the baseband deck
   The baseband deck's first wrdata of the noise spectrum asked for the plot
   noise1, which does not exist there, because ngspice numbers the noise
   plots after the analyses before them (noise2 and noise3 in this deck).
   The deck now steps to the plot before the totals.

Logic in dc analyses
   d_cosim gives no outputs in an operating point or a dc sweep, and an
   Icarus cosimulation serves only the first analysis of an ngspice run. The
   receiver benches therefore build bw_logic with Verilator, and the bench's
   own code drives the DAC lines through the static sweep and until the
   logic's first clock edge has set them, at 0.6 us.

Handover by time
   The first handover chose the bench's code or the logic's lines by the
   time variable of a B-source. ngspice does not hold time at zero in a dc
   sweep, so the sweep jumped to the logic's empty lines at code 2 and the
   null could not be found (a copy of the slice deck run by ngspice alone).
   A PWL source now makes the choice.

Upper bits through the cosimulation
   The first wrapper put wake, test_out and test_valid above bit 31 of its
   output vector. ngspice's Verilator shim tests output bits with a 32-bit
   shift, so those nodes carried therm[0] to therm[2] and the matcher's wake
   pulses, and the first '0' of the slice bench lost 85 uV of margin to a
   pulse on half (a 2 us copy of the slice deck with the lines probed). The
   receiver benches' wrapper now carries only the DAC lines and half, 32
   bits, and the slice measurement fails if the logic's lines move during the
   run or half rises.

Carrier step in a burst
   At ngspice's default step the trapezoidal rule shaves the 2.44 GHz carrier,
   and a burst at -38 dBm gives a detector step of 1.08 mV at tt where a
   16 ps step gives 1.60 mV (model bench's burst deck). The model's step row
   first compared against a 16 ps burst on the front end, the detector and
   stage 1 as its load, multiplied by the whole chain's baseband gain,
   because a 16 ps burst on the whole receiver takes about 11 minutes a
   corner. That gain came from the same block runs as the model's, so the
   comparison is now made with the burst replayed into the rest of the
   receiver (Model step against the whole receiver). The slice bench kept
   the default step at first, and now runs the carrier at 16 ps in a run of
   its own (Carrier step of the slice bench).

Front end on the drawn detector
   The front end was tuned on the schematic detector's gate load. The drawn
   detector adds about 12.8 fF a gate (Magic's extraction), which moves the
   gate peak to about 2.35 GHz, so the model reads 37.0 mV at 2.44 GHz at tt
   and its bit error rate at -42 dBm rises from 0.03 at 2.38 GHz to 0.20 at
   2.48 GHz (model bench). Tuned with that wiring, the kQ tool's best choice
   reaches 38.3 mV nominal against the plan's 40 mV, so it refuses every
   choice, and the front end stays as it was, with the case in
   signoff/pending.

Gate load with stage 1
   The kQ tool's own .ac run of bw_detector left stage 1 off the hold nodes,
   so outp followed a common-mode drive of the gates, and the drawn detector
   read 86 fF to ground and 18 fF between the gates. With stage 1 on the
   outputs they stay nearly still at 2.44 GHz, and the same detector reads
   116 fF to ground and 2.8 fF between the gates, with the same 122 fF for a
   differential drive (gate_load bench, extracted detector and stage 1, tt).
   The tool now tunes on the bench's figures, which ``make gateload`` writes
   into circuits/detector_gate_load.txt.

Gate wiring and detector pair
   Tuned on the detector as it was drawn (gate_load bench: 133.5 fF to ground
   and 4.3 fF between the gates), the kQ tool's best choice gave 38.0 mV at
   nominal and 34.4 mV in its worst case, against the plan's 40 mV. Three
   changes were tried, each with the extracted load of the gate_load bench at
   tt and the tool's search:

   .. list-table::
      :header-rows: 1

      * - Change
        - Gate load
        - Nominal
        - Worst
      * - pair drawn in two fingers a device in place of four, which halves
          the gate buses, and the substrate taps 0.8 um off them
        - 126.6 fF, 3.9 fF
        - 39.0 mV
        - 35.3 mV
      * - on that load, the search widened to a turns ratio of 10 and Lm of
          0.3 nH, with the nominal shortfall weighted as S11 is
        - 126.6 fF, 3.9 fF
        - 39.4 mV
        - 35.8 mV
      * - pair and replica at W 28 um, L 1 um (the same 28 um^2) in two
          fingers of 14 um, and xm11 at W 7 um, L 1 um
        - 116.1 fF, 2.8 fF
        - 40.9 mV
        - 36.9 mV

   The wider search was not kept. The short pair carries less overlap and
   inversion charge for its area, and its offset did not grow: the trim bench
   at tt on 16 samples gives 110.1 uV of residual at most and 1308 uV of
   untrimmed offset at most (564 uV one sigma at 0 C and 1.62 V), against
   124.2 uV and 1410 uV in the sign-off run of commit 31a0fec. Its step for
   40 mV at the gates is 2.16 mV where the long pair gave 1.98 mV (detector
   bench, tt, extracted).

Model speed
   Function calls and automatic tasks cost microseconds each in Icarus, and
   the first model took minutes for the bit error rate. The model now steps
   with static tasks, decay factors computed once and $countones.

Model step against the whole receiver
   The model's step was compared with the burst's detector step times a
   baseband gain from the same block runs that set the model's stage gains,
   so the baseband half agreed by construction. The burst now records detp
   and detn, and the slice bench's baseband deck replays them, a carrier
   period averaged, into stage 1, the DAC at code -2, stage 2 and the latch.
   The first replay ran that deck's whole 12.2 us and took 37.7 s of CPU, a
   sixth of the model bench, for a step that is read at 1.445 us. The model
   bench now stops the baseband run at 1.5 us, which takes 5.4 s and gives
   the same amp2p - amp2n step of 83.61 mV at tt against the model's
   87.36 mV (4.5%). The burst at a maximum step of 8 ps gives 84.29 mV, 0.8%
   above the 16 ps figure (``python3 -m bulrush.model.bench converge`` on
   that run's folder). All figures are from the model bench at tt on commit
   2bb3689 with the extracted core.

Margin needed at -42 dBm
   The first shortfall of sensitivity_42dbm was read against 3.09 sigma a
   side, the margin at which one sample errs once in 1000. A bit errs when
   either of its two decided samples does, and '1' and '0' bits each carry
   half the rate, so a level in the middle of the opening needs 3.29 sigma a
   side. At -42 dBm the model's best level, 2, leaves 2.98 sigma to the
   smallest '1' and 3.22 sigma to the largest '0', an opening of 6.20 sigma
   where 6.58 are needed, and counts 25 errors in 10,000 bits. The opening
   grows with the input power, so about 0.26 dB more would close it. The
   receiver's level of 3 slices 1.6 sigma higher and gives 0.080 at
   -42 dBm. Figures are from the model bench at tt on commit 2bb3689.
