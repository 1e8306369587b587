Design review
=============

The plan was reviewed before any circuit existed, against the requirements
alone. Concrete cases were worked through it by hand calculation, and only
faults that a case could show were kept. A second reading of the plan added R1
to R3. The figures in the failing cases of DR1 to DR8 and R1 to R3 come from
those calculations, not from simulation. The first release was then read block
by block and its sign-off run repeated, which added DR9 to DR13. Their failing
cases were simulated on copies of the first release's own benches, except
DR11, which is a hand calculation from the netlists. Each fault below is tied
to the test or run that covers it. The rows named are those of the whole
sign-off run, ``signoff run signoff/bulrush.toml``.

The third release was read in the same way, and copies of its own benches were
run on it, which added DR14 to DR21. DR14, DR15, DR18 and DR21 were simulated
on copies of the project's benches and DR16 on the trim_mode bench with 16
samples at tt. DR17, DR19 and DR20 were found by reading the benches and the
model, with hand estimates. A fault whose fix is not built yet names the item
of signoff/pending that holds it open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With 25 mV at the gates the detector step is 0.74 mV at 27 C and
       0.65 mV at 70 C, below a slicing level of four 190 uV steps, so every
       '1' is lost.
     - blocks a requirement
     - At least 40 mV at the gates at nominal and 30 mV in the worst case, and
       a slicing level of three 170 uV steps.
     - Rows slice_tt and slice, with the slice bench printing each bit's
       margin, and row model_pattern, in which bw_logic flags the full
       pattern around the model at -38 dBm at every corner (model bench).
   * - DR2
     - A binary search with majority decisions ends on the largest code below
       the 50% point, so the shipped residual lies anywhere in one step.
       Binary weighting also gave a major carry with a step sigma of 0.39 LSB.
     - blocks a requirement
     - A trim-mode unit (half) lowers the threshold by half a step during the
       search, and the 31 units are thermometer coded.
     - bw_dac carries the half unit and the thermometer units. The logic
       bench requires the nearest code for offsets of 0.2, 0.5 and 0.8 step
       (row logic_bench), and the trim_mode bench runs the search of
       bw_logic on the transistor receiver, extracted core included, on
       fixed-seed samples at every corner (row trim_mode_residual). In the
       sign-off run of commit e0a761d the logic bench had no failure and
       trim_mode_residual was at most 82 uV at 27 C.
   * - DR3
     - A match chosen for the largest nominal gate voltage falls to -4.0 dB
       with a coupling of 0.05 and the MIM capacitors 5% off, and to -2.4 dB
       at 10%.
     - likely fails s11
     - The kQ tool maximises the worst-case gate voltage over MIM and gate
       capacitance at 10% and a coupling of -0.05, 0 and 0.05, with S11 at
       most -6 dB in every case and -10 dB at nominal.
     - Row s11 at every coupling and corner, and a test of the chosen values
       at every worst case.
   * - DR4
     - The stored equation (3) of the kQ letter lacks the leading 1 of its
       numerator, so at Cc = 0 it gives Z11 = R (7.7 ohm for 5 nH of Q 10)
       instead of R + jwL.
     - likely fails s11
     - Z is built from the inductance matrix and the admittance of Cc.
     - A test that Z11 reduces to R + jwL at Cc = 0, and a test of the tool's
       gate voltage against an ngspice .ac run of bw_match and bw_balun.
   * - DR5
     - A 190 uV step held to 4% over temperature reaches 197.6 uV, and a unit
       current mirrored from the PTAT core makes the step 217 uV at 70 C,
       which moves the correction of a 1.72 mV offset by 246 uV.
     - likely fails dac_lsb and residual_offset
     - A 170 uV step within 8%, units fed from a flat voltage over a
       res_high_po matched to the bias resistor, and an offset sigma of at
       most 0.55 mV.
     - Rows dac_lsb and residual_offset at 0 C and 70 C on every corner.
   * - DR6
     - The matcher compares all four sample phases, so wake stays high for
       three or four clocks of one pattern.
     - likely fails logic_bench
     - wake pulses on the first match and re-arms 32 clocks later.
     - The logic bench requires exactly one wake for each of ten patterns at
       twelve clock-to-bit offsets (row logic_bench), with no failure in the
       sign-off run of commit e0a761d.
   * - DR7
     - After a '1' at -10 dBm the hold capacitor discharges only through the
       tail, so the following '0' stays above the slicing level for a whole
       bit.
     - margin risk
     - The hold capacitor is no larger than the stage-1 gate load, so the
       detector pole is at least 2 MHz.
     - A 1011 burst at -10 dBm among the crossings run outside CI, and
       rows overload_slice and overload_margin_zero at ss_cold in CI.
   * - DR8
     - 6 us of carrier through about 200 devices costs 7 to 20 minutes a
       slice run, and a layout fault caught by residual_offset would rerun 96
       trim runs.
     - margin risk
     - The slice bench runs the carrier only through the blocks that it
       reaches, at 16 ps only while the carrier is on, and drives the rest
       of the chain from their outputs. Its measured single-core time sets
       its minutes, and the layout fault is aimed at LVS.
     - The CPU time of each bench, measured on one core and recorded in the
       README.
   * - R1
     - The pattern is 11110000 and another device sends 10100000 at -30 dBm.
       dout rises about 0.1 us after a '1' starts and falls about 0.7 us
       after it ends, so a sample 0.3 us into each bit reads the OR of that
       bit and the one before, and the eight samples of that phase read
       11110000.
     - false wake
     - The matcher compares only on clocks that lie two, modulo four, after
       the latest rise of dout, which fall late in a bit.
     - The logic bench sends 10100000 at -30 dBm against the pattern
       11110000 at twelve clock-to-bit offsets and requires no wake (row
       logic_bench), with no failure in the sign-off run of commit e0a761d.
   * - R2
     - If the start-up fails at ss_cold, the final current is leakage and is
       reached soon after the ramp, so a bench that times 90% of the final
       current passes a dead bias. A first crossing also passes a current
       that the start-up lifts briefly before it collapses.
     - blocks a requirement
     - The target is 90% of the live operating-point current at that corner,
       the time is that of the last upward crossing, and the run fails if the
       current does not stay above the target to the end of its window.
     - Row bias_startup, its measurement tests, and the planted start-up
       fault.
   * - R3
     - The margin of the smallest '1' leaves out up to 100 uV of drift at
       70 C, so it is 0.145 mV, about 1.4 sigma of the planned noise, and
       about 7% of such samples would be read as '0'. Transient runs have no
       device noise, so the slice row cannot see it.
     - margin risk
     - The slice bench takes the null at 27 C and slices at the corner's
       temperature, so its margins contain the drift, and the rows
       margin_one and margin_zero hold both bit values to a minimum in
       sigma of the .noise estimate.
     - Rows margin_one and margin_zero of the project's configuration at
       every corner and at each coupling of -0.05, 0 and 0.05.
   * - DR9
     - The loop of xma and xmb that makes the flat DAC reference oscillated
       at about 100 kHz before it had a dominant pole, and no row showed its
       phase margin at any corner. A 2 nA step into its high-impedance node
       overshot by 9% at ff_hot.
     - blocks a requirement
     - A zero-volt probe in the loop, and the refloop bench, which reads the
       return ratio by Middlebrook's double injection (voltage and current
       injected at the probe, in two .ac runs).
     - Row ref_loop, phase margin at least 45 degrees at every corner, and
       the measurement's tests on a two-pole loop of known margin.
   * - DR10
     - The start-up row timed the stage-2 tail, the fastest copy of the bias,
       with the detector gates tied to vb through 5 ohm. With the balun and
       its 4 pF centre-tap bypass in place, vb reached 90% 144 us after the
       ramp at tt and 203 us at ss_cold, and detp 153 us and 215 us.
     - blocks a requirement
     - The bias feeds vb itself, and its start-up charges the detector tail
       line, the stage-1 line, the DAC line and vb, and pulls the flat
       reference mirror on, until the core copy xps releases it. The bench
       ramps the receiver as wired and times every bias current at its
       block's pins.
     - Row bias_startup (detector tails, vb stack, stage tails, DAC
       reference and units), the measurement's tests, and the planted
       start-up fault.
   * - DR11
     - The untrimmed offset reached about 0.75 mV one sigma, and the slicing
       code null + 3 clipped at +15 once the null passed +12, an offset of
       2.9 sigma at ff_hot.
     - margin risk
     - Three fixed DAC units on the raising side shift the midscale by half
       the slicing level, so the range covers 14 steps of offset of either
       sign, and a stage-1 pair of four times the area cuts the offset sigma.
     - Rows range_slice, range_margin_one and range_margin_zero: the slice
       bench at ff_hot with a forced offset of plus and minus 3 sigma of the
       trim samples.
   * - DR12
     - At -10 dBm stage 1 left saturation 1.0 to 1.3 us after a '1', and at
       the worst clock-to-bit phase the '0' after each '1' was decided with
       3.2 sigma at 1.05 us into the bit.
     - margin risk
     - The detector tails carry 1.33 uA a side instead of 0.48 uA, so the
       hold node slews down almost three times faster after a strong '1',
       and stage 1 runs at twice the current with half the load, so it
       leaves saturation twice as fast at the same gain.
     - The 1011 burst at -10 dBm with the phase stepped by 0.1 us among the
       crossings (doc/crossings.rst), and its worst phase (bits 0.4 us late)
       at ss_cold as rows overload_slice and overload_margin_zero, now at a
       converged carrier step.
   * - DR13
     - dac_lsb held only the nominal die. On 16 fixed-seed samples the
       largest step reached 213.5 uV at tt and 216.5 uV at ff_hot, mostly
       from the spread of each die's mean step (7% one sigma), which came
       from the short flat-reference mirror xpf to xpo and the small
       stage-1 tail reference.
     - blocks a requirement
     - DAC units of four times the area, a flat-reference mirror of 16 times
       the area, a larger PTAT sink in the flat reference, and stage-1 tail
       units of four times the area.
     - Row dac_lsb on 16 fixed-seed samples at every corner.
   * - DR14
     - The slice deck runs the 2.44 GHz carrier at ngspice's default step. On
       the model bench's burst deck at tt the detector step is 1.067 mV
       there, against 1.599 mV at a maximum step of 16 ps and 1.614 mV at
       8 ps, so every slice figure comes from a '1' a third too small.
     - blocks a requirement
     - The slice bench runs the carrier only through the front end, the
       detector, stage 1 with stage 2 on it, and the bias, at a maximum step
       of 16 ps from 20 ns before each burst to 20 ns after it. Stage 1, the
       DAC, stage 2, the latch and bw_logic are then driven from that run's
       detector outputs, averaged over a carrier period and fed through
       1 kohm. A static run of the whole receiver gives the null, the gain
       and the noise with the detector live.
     - Rows slice_tt, slice, margin_one, margin_zero and the range rows, all
       from the new bench, and the Slice bench record (doc/slice_record.rst):
       the detector step within 1.2% of a run at 8 ps at every corner, and at
       tt the same decision on every sample as the whole receiver run at the
       same step, each margin within 0.2 sigma of it.
   * - DR15
     - The kQ tool tuned the front end on the schematic detector. The drawn
       detector adds about 12.8 fF a gate, so the gate voltage peaks near
       2.35 GHz and falls across the band (37.0 mV at 2.44 GHz at tt).
     - blocks a requirement
     - The kQ tool tunes on the gate load of the extracted detector with
       stage 1 on its outputs (116.1 fF to ground and 2.75 fF between the
       gates, gate_load bench at tt), read from a committed file that
       ``make gateload`` writes. The pair and replica are drawn in two
       fingers of W 28 um, L 1 um instead of four of W 14 um, L 2 um, with
       the same gate area, which shortens the gate buses. The tool then
       gives 40.85 mV at nominal and 36.86 mV in its worst case.
     - Rows gate_peak (the gate voltage's peak inside 2.40 to 2.48 GHz at
       tt and every coupling), gate_band_min (the band's lowest gate voltage
       at least 30 mV at every corner and coupling), gate_load_current (the
       extracted load within 1% of the committed one) and band_edge_margin
       (both margins at ff_hot, 2.40 GHz and a coupling of -0.05, where the
       gate voltage is lowest).
   * - DR16
     - residual_offset read the zero of the stage-2 outputs, so the latch's
       own offset was left out. One trim-mode die tripped 29 mV below zero
       at the latch input (0.55 mV at the detector output), and on 16
       samples at tt the search's code differed from the static sweep's by
       -3 to +4 codes.
     - blocks a requirement
     - The trim bench finds the null through the latch. Each trial is an
       operating point and one clock edge through the sample clock's kit
       inverter, with rf_in terminated, and the static code is the largest
       that decides 1 with half high, where the test-mode search ends. The
       residual is read by a current forced into the detector output until
       the latch flips. The StrongARM has a weak tail, an input pair of
       W 4 um, L 1 um and regeneration pairs of W 2 um, L 0.5 um, so its
       offset at the detector output is 59.7 uV one sigma (336 uV before).
     - Rows residual_offset and offset_untrimmed, read at the latch's
       decision on 16 samples at 0 and 70 C at every corner, and rows
       latch_offset (one sigma of 16 samples at most 100 uV at the detector
       output) and latch_decision (1 mV decided within 250 ns) at every
       corner. In the sign-off run of commit 31a0fec residual_offset was at
       most 124.2 uV and the latch's share of the offset at the decision
       -99 to +127 uV at tt.
   * - DR17
     - The trim deck trimmed and read each corner at its own supply, while
       the code is found at 27 C and 1.8 V and held across supply and
       temperature.
     - margin risk
     - The trim bench finds the code at 27 C and 1.8 V and reads the
       residual at the run's temperature at 1.62 V and at 1.98 V with that
       code held. The row takes the worse supply.
     - Row residual_offset at 0 and 70 C on every corner, at most
       124.2 uV in the sign-off run of commit 31a0fec.
   * - DR18
     - The start-up injected only from 0 V. After a 20 us dip to 1.0 V the
       vb stack reached 90% 62 us after the supply returned at ss_cold, and
       a dip to 0.5 V gave 91 us.
     - blocks a requirement
     - The vb feed carries about four times the stack current, and a pmos
       shunt returns the surplus at the level of a replica of the vb stack
       in bw_bias. A copy of the shunt pulls the start-up node su low
       whenever vb is about 50 mV under the replica, so the start-up acts
       after every dip, and xs1 is a low-threshold device so that the core
       restarts from a partly charged su. The trim sequencer waits 48 clocks
       (24 us) before its search, longer than the injected lines take to
       settle.
     - Rows bias_startup_dip (every bias current at 90% within 20 us of the
       supply's return from a 20 us dip to 1.0 V and to 0.5 V) and
       bias_settle and bias_settle_dip (within 10% of the operating point
       within the sequencer's 24 us) at every corner, and the planted
       start-up fault, which fails the dip rows too. In the sign-off run of
       commit 31a0fec the dips gave 9.15 us at most to 90% and 22.33 us to
       settle, both at ss_cold after the dip to 0.5 V.
   * - DR19
     - model_step compared the model with the burst's detector step times a
       baseband gain from the same block runs that set the model's stage
       gains, so the baseband half agreed by construction.
     - margin risk
     - The model bench's burst (front end, detector, stage 1 and bias at a
       16 ps step) is replayed into stage 1, the DAC, stage 2 and the latch
       through the slice bench's baseband deck at the null code, and the
       model's step is read at the same two times as amp2p - amp2n.
     - Row model_step at every corner (at most 3.16% in the sign-off run of
       commit 2662259), and a convergence run of the burst at 8 ps (0.81% on
       the latch-input step at tt, ``python3 -m bulrush.model.bench
       converge`` on commit 2e0baac, before the front end was retuned).
   * - DR20
     - The model drew independent noise at every clock, while noise below
       about 200 kHz is common to the nine votes of a trim decision, so its
       trim statistics (191 of 1000 dies one code off at tt, 207 uV worst at
       27 C) were optimistic.
     - margin risk
     - The model splits the .noise estimate at one over the final decision's
       votes (105 kHz), holds the band below for that many clocks and draws
       the band above at every clock. The search takes four coarse steps of
       three votes, a redundant step of one code on 15 votes and the final
       choice on 19, in the same 64 clocks.
     - Row model_trim_residual (the largest residual over 1000 model dies at
       27 C at most 200 uV at tt), the printed rows model_trim_residual_corners
       and model_trim_off, and the logic bench (nearest code for offsets of
       0.2, 0.5 and 0.8 step). In the sign-off run of commit 31a0fec the
       largest residual was 182.3 uV at tt with 18.8% of the dies one code
       off.
   * - DR21
     - A supply ramp from 1.62 to 1.72 V over 1 us during the '0' after the
       first '1' at ss_cold left a '0' margin of 1.67 sigma, and a 1.62 to
       1.98 V step in 100 ns gave a bit error.
     - margin risk
     - Not built yet. The path by which the supply reaches the differential
       signal is to be found and mended.
     - Open, as supply_movement in signoff/pending.
