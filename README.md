# bulrush-wake

bulrush-wake is a 2.44 GHz on-off-keyed wake-up receiver for a sky130 wearable patch chip. It listens continuously on 15.95 uW at typical, 14.14 uW of it in the receiver and the rest in its logic, slices OOK wake-up bits at 500 kb/s and -38 dBm from a 50 ohm antenna, and hands each decision to the chip's logic, which matches an 8-bit pattern so that the main radio can sleep. A production tester trims the slicing threshold through a test mode.

A passive front end (series match inductor, shunt MIM capacitor and a centre-tapped balun, chosen by the two-port kQ-product method) steps the antenna signal up into a gate-driven subthreshold NMOS envelope detector. An undriven replica of the detector gives the reference, so detector and replica form a differential baseband pair. Two open-loop stages with res_high_po loads amplify it, a 31-unit thermometer DAC with a fixed midscale shift moves the slicing threshold at the stage-1 outputs, and a StrongARM latch clocked at 2 MHz slices it. A weak-inversion beta multiplier with start-up feeds every block, the detector's vb stack included, and its start-up acts again whenever vb falls after a supply dip.

```
 rf_in ─ bw_match ─ bw_balun ═╤═ bw_detector ══ bw_amp1 ══╤══ bw_amp2 ══ bw_latch ─ dout ─ bw_logic ─ wake
 (50 ohm)  Lm, Cm    L1:L2, Cc │  detector and    stage 1   │   stage 2     StrongARM,      matcher, trim
                               │  replica pairs             │               SR latch        sequencer, code
                         vb ───┘                 bw_dac ────┘  therm[30:0], half from bw_logic
                               bw_bias: beta multiplier, start-up, tail references, vb feed, flat DAC reference
```

bw_logic (rtl/bw_logic.sv, SystemVerilog) matches the pattern, runs the trim in test mode and drives the DAC. It goes through the stock OpenROAD flow on sky130_fd_sc_hd (`flow/`), and the receiver benches run it through d_cosim, so the code and half that reach the DAC during a run come from its own decoder. A real-number SystemVerilog model of the receiver (model/bw_rx_model.sv) takes its parameters from block runs of the transistors at each corner and carries the sensitivity curves and the trim statistics. The datasheet is doc/datasheet.rst.

The detector (bw_detector), the first stage (bw_amp1) and the DAC (bw_dac) are drawn by one gdstk script (`make layout`, layout/), and every bench simulates their netlists as Magic extracts them (capacitance only). The other blocks stay schematic, and the front end is lumped inductors of Q 10 outside the drawn core.

## Threshold code

The DAC code c runs from -16 to +15. With half low its threshold, referred to the detector output, is (c + 2) steps, because three fixed units always sink from the raising output. In normal mode bw_logic drives c = null_code + slice_level, saturated at +15, with slice_level 3. In test mode it raises half, which lowers every threshold by half a step, waits 48 clocks (24 us) for the bias lines that the start-up pushed above their level, and then searches the code over 64 clocks: four coarse steps of 8, 4, 2 and 1 codes on three latch samples each, a redundant step of one code on 15 samples, and the final choice between the code and the one below on 19 samples. The search therefore ends on the code whose normal threshold is nearest the offset, unless the noise turns its last two decisions. Offsets from -14 to +14 steps are covered with the slicing level inside the range.

| Figure | Value | Run |
|---|---|---|
| DAC step, nominal die | 173.3 uV largest, 165.2 uV smallest | dac bench at tt, extracted core, no mismatch (`signoff sim signoff/bulrush.toml dac --corner tt --samples 0` on commit b8bc5f9) |
| untrimmed offset at the latch's decision, one sigma | 0.56 mV | trim bench at tt, 0 C and 1.62 V, 16 fixed-seed samples, extracted core, in the sign-off run of commit 2662259 |
| offset range covered | 14 steps of either sign, 2.4 mV at ff_hot | range rows below |

## Results

Every figure below comes from the whole sign-off run of commit 2662259 (`signoff run signoff/bulrush.toml`, part of `make check`, run by `bash .ci/run` on a clean clone with an empty HOME), at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, high R and C) and ff_hot (1.98 V, 70 C, low R and C), unless a row says otherwise. The run ended SIGNOFF PASS on the receiver and on each drawn cell. Transistor rows simulate the drawn core (detector, first stage, DAC) from its Magic extraction and the other blocks from their schematics; the latch rows simulate the latch schematic alone; model rows run the real-number model; logic rows run bw_logic in Icarus or through the flow. Where a row has conditions or samples, the worst is given. doc/datasheet_results.rst has the same figures, generated from the run's values.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| slice_tt, slice: bit errors, 0 1011 0 at 500 kb/s and -38 dBm, k_couple -0.05, 0, 0.05 | 0 | 0 | 0 | 0 | transistors |
| margin_one: smallest decided '1' over the threshold, same runs | at least 3.1 sigma | 15.18 | 17.57 | 12.06 | transistors |
| margin_zero: smallest decided '0' under the threshold, same runs | at least 3.1 sigma | 4.92 | 5.37 | 4.35 | transistors |
| range_slice: bit errors with an offset of -2.2 and +2.2 mV to null | 0 | | | 0 | transistors |
| range_margin_one, range_margin_zero: the same runs | at least 3.1 sigma | | | 11.64, 3.55 | transistors |
| overload_slice: bit errors, 1011 at -10 dBm with the bits 0.4 us late | 0 | | 0 | | transistors |
| overload_margin_zero: the '0' after each strong '1', same run | at least 3.1 sigma | | 5.04 | | transistors |
| band_edge_margin: smaller margin at 2.40 GHz with k_couple -0.05 | at least 3.1 sigma | | | 4.35 | transistors |
| gate_peak: frequency of the largest gate voltage, k_couple -0.05, 0, 0.05 | 2.40 to 2.48 GHz | 2.428 to 2.438 | | | transistors, ac |
| gate_band_min: lowest gate voltage over the band, every coupling | at least 30 mV | 40.40 | 40.10 | 40.40 | transistors, ac |
| gate_load_current: extracted gate load against the committed one | at most 1% | 0.0001 | | | transistors, ac |
| residual_offset: at the latch's decision, code found at 27 C and 1.8 V, read at 0 and 70 C at 1.62 and 1.98 V, 16 samples | at most 250 uV | 110.1 | 100.1 | 106.2 | transistors |
| offset_untrimmed (printed): at the latch's decision, same runs | none | 1308 | 1311 | 1304 | transistors |
| latch_offset: latch offset over the nominal gain of 52.6, one sigma of 16 samples | at most 100 uV | 59.7 | 53.5 | 67.2 | latch schematic alone |
| latch_decision: clock edge to dout for 1 mV beyond the flip, 16 samples | at most 250 ns | 2.78 | 4.26 | 2.11 | latch schematic alone |
| dac_lsb: largest step on 16 samples, referred to the detector output | at most 200 uV | 188.2 | | | transistors |
| s11: worst over 2.40 to 2.48 GHz, k_couple -0.05, 0, 0.05 | at most -6 dB | -9.97 | -10.32 | -9.60 | transistors |
| bias_startup: the last bias current at 90% after a 1 us ramp | at most 20 us | 4.83 | 5.97 | 3.79 | transistors |
| bias_startup_dip: the same after the supply returns from 20 us at 1.0 V or 0.5 V | at most 20 us | 6.11 | 9.24 | 4.67 | transistors |
| bias_settle: every bias current within 10% of its operating point after the ramp | at most 24 us | 16.54 | 17.98 | 15.80 | transistors |
| bias_settle_dip: the same after each dip | at most 24 us | 18.50 | 22.32 | 16.78 | transistors |
| ref_loop: phase margin of the flat DAC reference loop | at least 45 deg | 63.6 | 67.0 | 59.5 | transistors |
| power: listening, clock and bw_logic running | at most 16 uW | 14.14 | | | transistors, logic through d_cosim |
| trim_mode_residual: bw_logic's search on the receiver, read through the latch at 27 C, 2 samples | at most 250 uV | 29.6 | 45.5 | 26.3 | transistors, logic through d_cosim |
| trim_mode_code (printed): shifted-out code less the trim_mode bench's static code | none | 0 | 0 | 0 | transistors, logic through d_cosim |
| model_pattern: bw_logic flags the full 8-bit pattern at -38 dBm around the model | at least 1 | 1 | 1 | 1 | model |
| model_step: model's baseband step against the burst replayed into the rest of the receiver | at most 15 % | 2.67 | 3.16 | 2.12 | model against transistors |
| model_trim_residual: largest residual of bw_logic's search over 1000 model dies at 27 C | at most 200 uV | 165.7 | 172.4 (printed) | 185.3 (printed) | model |
| model_trim_off (printed): share of those dies not on the nearest code | none | 0.177 | 0.155 | 0.206 | model |
| sensitivity_42dbm (stretch): bit error rate at -42 dBm, 10,000 bits, at the level of sensitivity_level | at most 0.001 | 0.0004 | 0.0001 | 0.0021 | model |
| sensitivity_level (printed): slicing level that the model chose for -42 dBm | none | 3 | 3 | 2 | model |
| logic_bench: failures of the self-checking bench | 0 | 0 | | | logic with the model, Icarus |
| logic_reset: outputs unknown after reset | 0 | 0 | | | logic, Icarus |
| logic_setup_slack, logic_hold_slack: slow and fast corners, 5% derate | at least 0 ns | 194.4, 0.19 | | | flow, routed layout |
| logic_route: routing violations | 0 | 0 | | | flow, routed layout |
| logic_power: flow estimate at typical, 1.8 V and 27 C | at most 2 uW | 1.81 | | | flow, routed layout |

The transistors draw 14.14 uW and the flow estimates bw_logic at 1.81 uW, so the chip listens on 15.95 uW at tt. The printed row sensitivity_shortfall (the rise of input power that would open the '1' to '0' distance at -42 dBm to twice 3.29 sigma) is 0 dB at every corner.

The slice bench runs the carrier only through the blocks that it reaches (front end, detector, stage 1 with stage 2 as its load, and the bias) at a maximum step of 16 ps while the carrier is on, and drives stage 1, the DAC, stage 2, the latch and bw_logic from that run's detector outputs; the null, the gain and the noise come from a static run of the whole receiver. doc/slice_record.rst (Slice bench record, made by `make slice-record` outside CI on commits b469b60 and 2662259) shows the detector step within 1.2% of a run at 8 ps at every corner, and at tt the same decision on every sample as the whole receiver run at the same step, with each bit's margin within 0.033 sigma of it. Against the old bench, which ran the whole receiver at ngspice's default step, the detector step at tt rose from about 1.08 mV to 2.18 mV, of which about 0.5 mV is the converged step and the rest the retuned front end. The '1' margins therefore rose from 4.62, 5.33 and 3.59 sigma (sign-off run of commit 31a0fec) to 15.18, 17.57 and 12.06 sigma, while the '0' margins, which the threshold sets, stayed within 0.04 sigma (4.88, 5.33 and 4.32 before). The range rows moved from 3.27 and 3.64 to 11.64 and 3.55 sigma.

The residual is read through the latch: each trial is an operating point and one clock edge, the code is the one on which the test-mode search ends, found at 27 C and 1.8 V, and the residual is the offset at which the latch flips with that code held, read at both supply ends and referred to the detector output. The untrimmed offset at the latch's decision is 564 uV one sigma at tt, 0 C and 1.62 V over the 16 samples. Of that, the latch's own share lies between -118 and +96 uV at the detector output (trim bench, tt).

The kQ tool tunes the front end on the gate load of the extracted detector with stage 1 on its outputs, 116.1 fF to ground and 2.75 fF between the gates (gate_load bench at tt, written to circuits/detector_gate_load.txt by `make gateload`). It gives 40.85 mV peak differential at the gates at nominal and 36.86 mV in its worst case over the MIM corners of the kit, gate load at 10% and k_couple of -0.05, 0 and 0.05, with S11 of -11.53 dB at nominal (`python3 -m bulrush.kq choose`). In the sign-off run the frontend bench puts the peak between 2.420 and 2.447 GHz at every corner and coupling on the extracted core.

The stretch row sensitivity_42dbm is missed at ff_hot alone. At each corner the model bench chooses the slicing level with the fewest errors at -42 dBm on 5000 bits, then counts 10,000 more at that level. At ff_hot the '1' to '0' distance at -42 dBm is 6.86 sigma of the noise estimate, more than the 6.58 sigma that two halves of 3.29 sigma need, but the level moves the threshold in steps of 1.44 sigma there, so the best level (2) leaves 3.98 sigma to the '1' and 2.88 sigma to the '0', and 20 of its 21 errors are on '0's. doc/slicing_levels.rst gives the bit error rate against input power at each level and corner. The rows with samples run them at tt unless they name their corners. At tt the slice bench found the null at code -2, sliced at code 1, and measured a gain of 52.8 from the detector output to the latch input and a noise estimate of 105 uV rms there over 1 kHz to 1 GHz (99 uV at ss_cold and 115 uV at ff_hot). The model splits that estimate at 105 kHz, one over the samples of the search's last step: 24.8 uV below, drawn once for 19 clocks, and 102.2 uV above, drawn at every clock, at tt (model bench).

Each margin is the decided sample's distance from the threshold, referred to the detector output, in units of the .noise estimate of the noise there (the latch left out, since ngspice has no periodic noise analysis and its devices are silent in transient). The null is taken at 27 C and the slicing at the corner's temperature, so the margins contain the offset drift. The range rows force an offset of plus and minus 2.2 mV at the detector output (3.9 sigma of the trim samples read at the decision) on the nominal die. The overload rows send the same pattern at -10 dBm with the bits 0.4 us late at ss_cold, the worst clock-to-bit phase of the crossings' sweep (doc/crossings.rst, made on an earlier receiver at the default step). The carrier step is converged at -10 dBm too: at ss_cold the overload run's detector step was 271.6 mV at 16 ps (CI run of commit 3ff978e) and 267.4 mV at 8 ps, 1.5% apart, with '0' margins of 5.04 and 5.05 sigma (`signoff sim signoff/bulrush.toml slice --corner ss_cold --at rf_dbm=-10 --at bit_delay=4e-7 --at k_couple=0 --at forced_offset=0 --at carrier_hz=2.44e9 --at carrier_step=8e-12` on commit b9d13f5). The crossings were not run again on this receiver.

Each drawn cell is also signed off alone by its own configuration, with zero DRC errors in the kit's KLayout deck and in Magic's full rules and an LVS match in netgen:

| Cell | Size | Wiring (extracted) | Own row | Worst corner |
|---|---|---|---|---|
| bw_detector | 147.9 x 49.9 um | 173 fF | detector pole with the stage-1 gates as load, at least 2 MHz | 2.58 MHz at ff_hot |
| bw_amp1 | 5569 um^2 | 182 fF | stage-1 output pole with the stage-2 and DAC loads, at least 1.2 MHz | 2.68 MHz at ss_cold |
| bw_dac | 204.2 x 56.0 um | 787 fF | largest step of the output current between adjacent codes at 80 nA, 3.20 to 3.76 nA | 3.64 nA at ff_hot |

The planted layout fault (tests/faults/layout_dac_drain_on_neighbour_pair.patch, one unit's drain on the neighbouring switch pair) is caught by LVS, and the planted start-up fault (the injector on the mirror gate) fails bias_startup at every corner, and the dip rows with it. The pictures are doc/layout_detector.png, doc/layout_amp1.png and doc/layout_dac.png.

The planted model fault (tests/faults/bias_dac_reference_width.patch, the output device of the DAC reference drawn four times as wide, so every DAC step is four times too large) fails model_trim_residual at tt, where the model's largest residual becomes 403 uV, and the planted logic fault (tests/faults/logic_matcher_on_every_clock.patch, the matcher's bit register loaded on every clock) fails logic_bench.

Rows not met, open design items and parts not built are listed in signoff/pending, which CI prints.

## Tools

The project needs these on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. |
| ngspice 45 | every bench |
| Magic, netgen, KLayout | run by `signoff` for DRC, LVS and extraction of the drawn cells |
| sky130A under `$PDK_ROOT` | device models (libs.tech/combined) and the DRC and LVS rules |
| Python 3 with numpy, scipy, scikit-rf, pytest, matplotlib and gdstk | kQ tool, gm/ID tables, layout script, measurements, model parameters, datasheet plots, tests |
| Icarus Verilog | the model, the logic bench and reset test, and bw_logic in the trim-mode run |
| Verilator with g++ | bw_logic for d_cosim in the slice and power benches (`make cosim`, through ngspice's vlnggen) |
| Yosys, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` | bw_logic through the stock flow on sky130_fd_sc_hd |

## Use

On a fresh machine, from the project's root:

| Job | Command |
|---|---|
| sign-off of the receiver and of each drawn cell | `python3 -m pip install -r requirements.txt && make signoff` |
| the tests | `python3 -m pip install -r requirements.txt && make test` |
| the crossings, outside CI | `make crossings` (about an hour on 4 cores) |
| the slice bench record, outside CI | `make slice-record` (about 40 minutes of 7 cores) |
| the detector's gate load for the kQ tool, after a layout change | `make gateload` |
| the logic bench and reset test alone | `make logic` |
| the datasheet's plots and results table, after a sign-off run | `make datasheet` |

`make check` runs the tests and the sign-off, and is the test command that CI runs (`bash .ci/run`, which installs the Python packages in a virtual environment of its own first). `make bench BENCH=slice CORNER=ss_cold` runs one bench at one corner while designing.

`make all` builds what the circuits and benches are made from: the gm/ID tables (`build/gmid/`, from ngspice sweeps of nfet_01v8 and pfet_01v8 at tt and 27 C), the front-end values (`circuits/frontend_values.spice`, written by the kQ tool from the committed gate load of the extracted detector, circuits/detector_gate_load.txt, and the kit's MIM corners), the sample clock (`benches/clock.sp`, written by `bulrush.clockwave`) and the layout (`build/layout/`, never committed). The front-end values and the clock are committed, and CI fails if they differ from what their generators make. The pictures doc/layout_*.png are made by `$PYTHON_EXE -m layout.plot build/layout/CELL.gds doc/layout_CELL.png`.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, bw_rx.sp at the top |
| benches/ | ngspice decks, one a bench |
| bulrush/ | the kQ tool, the gm/ID tables, the crossings script, the measurements that the benches' post scripts run, the model's parameter extraction and bench, and the datasheet plots |
| layout/ | the gdstk script of the drawn core: device functions and one module a cell |
| rtl/ | bw_logic, its wrapper for d_cosim, the trim-mode tester, the logic bench and the reset test |
| model/ | the real-number model of bw_rx and its bench with bw_logic |
| flow/ | the OpenROAD flow configuration, constraints, power script and figures of bw_logic |
| crossings/ | the configuration of the crossings, run outside CI |
| signoff/ | bulrush.toml and one configuration a drawn cell, the locked limits and the pending list |
| tests/ | pytest tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | the datasheet and its plots, the design review, the design notes, the crossings and the layout pictures |

## CPU time

`time bash .ci/run` on a clean clone of commit 3ff978e with an empty HOME, on an otherwise idle machine of 8 cores, took 27.8 min of wall time and 176.6 CPU-minutes (174.3 min user and 2.3 min system), within the 30 minutes and 200 CPU-minutes that CI aims at, and ended SIGNOFF PASS on the receiver and on each drawn cell with the figures of the run of commit 2662259 (the commits between change the order of the rows in signoff/bulrush.toml, the row that judges the DAC reference fault, and documents). The table gives each bench as its runs in CI times the CPU time of one run on one core. The slice and model figures are the CPU time that each run printed in that CI run; the others come from one run of the bench at tt alone (`signoff sim signoff/bulrush.toml BENCH --corner tt -j 1`, user and system time), trim_mode after the clock of commit 6108167.

| Bench | Runs in CI | CPU time a run | CPU time in all |
|---|---|---|---|
| slice (static, carrier and baseband runs) | 3 corners and 3 couplings, 2 forced offsets, overload, band edge: 13 | 5.0 to 6.0 min | 72.0 min |
| trim | 3 corners, 2 temperatures, 16 samples: 96 | 0.42 min | 40.3 min |
| trim_mode | 3 corners, 2 samples: 6 | 3.7 min | 22.2 min |
| model | 3 corners, and 1 for the planted fault | 2.6 to 2.9 min | 10.9 min |
| dac | tt, 16 samples | 0.40 min | 6.4 min |
| flow | once | 3.2 min | 3.2 min |
| latch | 3 corners, 16 samples: 48 | 0.06 min | 3.0 min |
| startup | 3 corners, a ramp and two dips each, and 3 ramps for the planted fault: 12 | 0.24 min | 2.9 min |
| power, s11, frontend, refloop, gate_load, logic | 1, 9, 9, 3, 1 and 2 | under 0.33 min | 1.5 min |
| each drawn cell alone | DRC, LVS, extraction and one row at 3 corners, 3 cells | 0.16 to 0.42 min | 0.8 min |
| sum of the benches | | | 163.2 min |

The other 13.4 CPU-minutes of the run are the Python packages, `make all` (gm/ID tables, the kQ tool, the layout and the Verilator build of bw_logic), the tests and signoff's own netlisting and extraction. On a machine of 2 cores the same work would take about 90 minutes, within CI's two hours. The slice runs take the most, because the carrier needs a maximum step of 16 ps while it is on (signoff/pending, slice_time).

## Kit

The sky130A process kit is used as installed under `$PDK_ROOT`. The kit's mismatch models are switched on by the rows' fixed-seed samples.
