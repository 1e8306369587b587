bulrush-wake datasheet
======================

bulrush-wake is a 2.44 GHz on-off-keyed wake-up receiver for sky130. It
listens continuously, slices OOK bits at 500 kb/s from a 50 ohm antenna, and
raises wake for one clock when the last eight bits match a programmable
pattern, so that the main radio can sleep. The slicing threshold is trimmed in
production through a built-in test mode, and the trimmed code is stored off
the IP and fed back on null_code.

The IP is two parts. bw_rx is the analog receiver: a lumped front end (series
match inductor, shunt MIM capacitor and a centre-tapped balun), a
gate-driven subthreshold NMOS envelope detector with an undriven replica, two
open-loop baseband stages with res_high_po loads, a 31-unit thermometer DAC
that moves the slicing threshold, a StrongARM latch clocked at 2 MHz and a
weak-inversion beta-multiplier bias with start-up. bw_logic is synthesised on
sky130_fd_sc_hd and holds the pattern matcher, the trim sequencer, the code
adder and the thermometer decoder.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply vdd
     - 1.62 to 1.98 V
   * - Temperature
     - 0 to 70 C
   * - Carrier
     - 2.40 to 2.48 GHz, on-off keyed at 500 kb/s
   * - Source
     - 50 ohm antenna port
   * - Sample clock clk
     - 2 MHz, four samples a bit, rising edge decides
   * - Listening power of bw_rx
     - at most 16 uW at typical process, 1.8 V and 27 C
   * - Time from power-up or a supply dip to a trim
     - none, because bw_logic waits 24 us after test_en before it searches

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Part
     - Direction
     - Function
   * - rf_in
     - bw_rx
     - input
     - antenna, 50 ohm
   * - clk
     - bw_rx, bw_logic
     - input
     - 2 MHz sample clock
   * - therm[30:0]
     - bw_rx
     - input
     - DAC units from bw_logic; unit k sinks from the raising side when therm[k] is 1
   * - half
     - bw_rx
     - input
     - lowers the threshold by half a step, high in test mode only
   * - dout
     - bw_rx
     - output
     - latch decision, 1 when the detector output exceeds the replica by more than the threshold
   * - vdd, vss
     - both
     - supply
     -
   * - rst_n
     - bw_logic
     - input
     - asynchronous reset, active low
   * - test_en
     - bw_logic
     - input
     - test mode, with rf_in terminated in 50 ohm
   * - null_code[4:0]
     - bw_logic
     - input
     - stored null code, two's complement
   * - slice_level[3:0]
     - bw_logic
     - input
     - slicing level above the null, in DAC steps; 3 is the design value
   * - pattern[7:0]
     - bw_logic
     - input
     - wake-up pattern, first bit in bit 7; it must hold at least one 1
   * - wake
     - bw_logic
     - output
     - one clock high for each matched pattern, then blind for 32 clocks
   * - test_out, test_valid
     - bw_logic
     - output
     - null code found in test mode, MSB first, five clocks with test_valid high

Normal operation
----------------

In normal mode bw_logic drives the DAC with c = null_code + slice_level,
saturated at +15, and half low. The DAC code c runs from -16 to +15 and turns
on c + 16 units. Referred to the detector output, the threshold is (c + 2)
steps of about 173 uV (dac bench at tt on the nominal die, drawn core
extracted), because three fixed units always sink from the raising
side. dout is sampled through a two-flop synchroniser, and the matcher compares
the last eight bits with pattern only on the clocks two after the latest rise
of dout, modulo four, which places each bit's sample in its settled half.

The start-up of the bias acts after a power-up and again whenever vb falls
about 50 mV below a replica of its stack, as it does when the main radio's
transmit burst pulls the supply down. After a 20 us dip to 1.0 V or 0.5 V
every bias current is back at 90% of its operating point within 20 us of the
supply's return and within 10% of it within 24 us (rows bias_startup_dip and
bias_settle_dip). No row covers slicing while the bias recovers.

Trim
----

The tester terminates rf_in in 50 ohm and raises test_en. bw_logic raises
half, which lowers every threshold by half a step, and holds its first trial
code for 48 clocks (24 us), so that the bias lines which the start-up pushes
above their level after a power-up or a supply dip have settled. It then
searches the code over 64 clocks in six steps:

.. list-table::
   :header-rows: 1

   * - Step
     - Move
     - Latch samples
   * - 1 to 4
     - 8, 4, 2 and 1 codes up or down
     - 3 each
   * - 5
     - 1 code up or down, which takes back a wrong coarse step
     - 15
   * - 6
     - the code or the one below
     - 19

Each step waits three clocks for the DAC, the synchroniser and the latch
before its votes count. The search ends on the code whose normal threshold is
nearest the offset. Five clocks later the code has been shifted out on
test_out with test_valid high. The tester stores it, drops test_en and feeds
it back on null_code, and the matcher stays blank for 32 clocks after test
mode.

The noise at the latch is about two thirds of a step rms, so a die whose
offset lies near the middle between two codes can trim to either of them.
The model draws the noise below one over the last step's samples (105 kHz)
once for that many clocks and the rest at every clock, both estimated from
.noise, because the low band is common to the samples of a step. The trim
statistics below show how often a die ends one code off and how large its
residual is.

Slicing level
-------------

slice_level sets the threshold above the null in DAC steps, about 1.5 sigma
of the noise at the detector output each. The design value of 3 holds the
model's bit error rate at 1e-3 or below from -42 dBm up at tt and ss_cold and
from -41 dBm up at ff_hot. A level of 2 serves inputs about 1 dB weaker at tt
and ss_cold, but at ff_hot it leaves the '0' only 2.9 sigma under the
threshold, so about 2e-3 of the bits there are false '1's at any input.
Levels 4 to 6 need -41 to -39 dBm and put the threshold 1.5 sigma further
from the noise with each step, which suits a link that must not wake on
noise. Level 1 never reaches 1e-3. The tables below come from the model
bench in the sign-off run, each point 1000 bits on the nominal die trimmed in
test mode.

.. include:: slicing_levels.rst

Measurement of the slice figures
--------------------------------

A carrier transient is only as good as its time step, and ngspice's default
step loses a third of the detector step at 2.44 GHz. The slice bench
therefore runs the carrier through the blocks that it reaches (front end,
detector, stage 1 with stage 2 as its load, and the bias) at a maximum step
of 16 ps while the carrier is on, and drives stage 1, the DAC, stage 2, the
latch and bw_logic from that run's detector outputs. The null, the gain and
the noise come from a static run of the whole receiver. The Slice bench
record gives the detector step within 1.2% of a run at 8 ps at every corner,
and at tt the same decision on every sample as a run of the whole receiver
at the same step, with every margin within 0.2 sigma of it. The replay of
the detector outputs is allowed by that record alone.

Results
-------

The table gives the worst figure of each row at each corner from the whole
sign-off run named in its first line. The Source column says whether the
figure comes from the transistors (with the drawn detector, first stage and
DAC extracted, or from schematics), from the real-number model or from the
flow. Rows with samples were run on fixed-seed mismatch samples, and every
sample is counted. The noise in every margin and bit error rate is an
estimate from .noise, since ngspice's devices are silent in transient.

.. include:: datasheet_results.rst

Curves
------

Every plot below is generated by ``python3 -m bulrush.datasheet`` from the
same sign-off run, and says so in its corner.

.. figure:: datasheet_front_end.png

   Peak differential gate voltage at -38 dBm (solid) and S11 (dashed) from
   2.2 to 2.7 GHz, from the frontend bench on the extracted detector at each
   corner with no coupling to the match inductor. The band is shaded, and the
   legend gives each corner's peak frequency.

.. figure:: datasheet_sensitivity.png

   Bit error rate of the model against input power at 2.44 GHz and against
   carrier frequency at -42 dBm, each point 1000 bits, on the nominal die
   trimmed in test mode, at the slicing level of 3.

.. figure:: datasheet_dac.png

   Threshold of the DAC against code with half low, referred to the detector
   output, from the dac bench on the fixed-seed samples of the dac_lsb row at
   tt.

.. figure:: datasheet_startup.png

   The lowest of the six bias currents, each as a share of its operating
   point, after a 1 us supply ramp, from the startup bench.

.. figure:: datasheet_trim.png

   Null codes and residuals of 1000 model dies trimmed by bw_logic in test
   mode, their offsets drawn from the spread that the model bench measures on
   16 fixed-seed samples at the corner.

Layout
------

The detector, the first stage and the DAC are drawn by layout/ and checked by
Magic and KLayout (DRC) and netgen (LVS). The other blocks stay schematic, and
the inductors are lumped outside the core.

.. figure:: layout_detector.png

   bw_detector, detector and replica pairs in common centroid with dummies.

.. figure:: layout_amp1.png

   bw_amp1, the first stage.

.. figure:: layout_dac.png

   bw_dac, the unit array in common centroid with dummies.

Limitations
-----------

The items that are not met or not built stand in signoff/pending, which CI
prints. They include the -42 dBm stretch sensitivity, which the model misses
at ff_hot, margins that the supply can move while it ramps, and a trim-mode
bench whose static code is still read at the stage-2 outputs.
