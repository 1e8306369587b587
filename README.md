# bulrush-wake

bulrush-wake is a 2.44 GHz on-off-keyed wake-up receiver for a sky130 wearable patch chip. It listens continuously on about 13 uW, slices OOK wake-up bits at 500 kb/s and -38 dBm from a 50 ohm antenna, and hands each decision to the chip's logic, which matches an 8-bit pattern so that the main radio can sleep. A production tester trims the slicing threshold through a test mode.

A passive front end (series match inductor, shunt MIM capacitor and a centre-tapped balun, chosen by the two-port kQ-product method) steps the antenna signal up into a gate-driven subthreshold NMOS envelope detector. An undriven replica of the detector gives the reference, so detector and replica form a differential baseband pair. Two open-loop stages with res_high_po loads amplify it, a 31-unit thermometer DAC with a fixed midscale shift moves the slicing threshold at the stage-1 outputs, and a StrongARM latch clocked at 2 MHz slices it. A weak-inversion beta multiplier with start-up feeds every block, the detector's vb stack included.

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
| DAC step, nominal die | 173.3 uV largest, 165.2 uV smallest | dac bench at tt, extracted core, no mismatch (`signoff sim signoff/bulrush.toml dac --corner tt --samples 0`) |
| untrimmed offset, one sigma | 0.61 mV | trim bench at tt and 0 C, 16 fixed-seed samples, extracted core (`signoff sim signoff/bulrush.toml trim --corner tt`) |
| offset range covered | 14 steps of either sign, 2.4 mV at ff_hot | range rows below |

## Results

Every figure below comes from the whole sign-off run of commit e0a761d (`signoff run signoff/bulrush.toml`, part of `make check`, run by `bash .ci/run` on a clean clone with an empty HOME), at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, high R and C) and ff_hot (1.98 V, 70 C, low R and C). The run ended SIGNOFF PASS on the receiver and on each drawn cell. Transistor rows simulate the drawn core (detector, first stage, DAC) from its Magic extraction and the other blocks from their schematics; model rows run the real-number model; logic rows run bw_logic in Icarus or through the flow. Where a row has conditions or samples, the worst is given. doc/datasheet_results.rst has the same figures, generated from the run's values.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| slice_tt, slice: bit errors, 0 1011 0 at 500 kb/s and -38 dBm, k_couple -0.05, 0, 0.05 | 0 | 0 | 0 | 0 | transistors |
| margin_one: smallest decided '1' over the threshold, same runs | at least 3.1 sigma | 4.51 | 5.21 | 3.51 | transistors |
| margin_zero: smallest decided '0' under the threshold, same runs | at least 3.1 sigma | 4.78 | 5.23 | 4.22 | transistors |
| range_slice: bit errors with an offset of -2.2 and +2.2 mV to null | 0 | | | 0 | transistors |
| range_margin_one, range_margin_zero: the same runs | at least 3.1 sigma | | | 3.19, 3.56 | transistors |
| residual_offset: 27 C static trim, at 0 and 70 C, 16 samples | at most 250 uV | 99.6 | 100.5 | 95.3 | transistors |
| offset_untrimmed (printed) | none | 1117 | 1120 | 1114 | transistors |
| dac_lsb: largest step on 16 samples, referred to the detector output | at most 200 uV | 183.8 | | | transistors |
| s11: worst over 2.40 to 2.48 GHz, k_couple -0.05, 0, 0.05 | at most -6 dB | -9.96 | -9.49 | -10.47 | transistors |
| bias_startup: the last bias current at 90% after a 1 us ramp | at most 20 us | 5.75 | 7.18 | 4.53 | transistors |
| ref_loop: phase margin of the flat DAC reference loop | at least 45 deg | 63.6 | 67.0 | 59.5 | transistors |
| power: listening, clock and bw_logic running | at most 16 uW | 13.07 | | | transistors, logic through d_cosim |
| trim_mode_residual: bw_logic's search on the receiver, read through the latch at 27 C, 2 samples | at most 250 uV | 66.6 | 82.2 | 73.5 | transistors, logic through d_cosim |
| trim_mode_code (printed): shifted-out code less the static sweep's code | none | -1 to 3 | 0 to 3 | -1 to 4 | transistors, logic through d_cosim |
| model_pattern: bw_logic flags the full 8-bit pattern at -38 dBm around the model | at least 1 | 1 | 1 | 1 | model |
| model_step: model's baseband step against a transistor burst | at most 15 % | 4.16 | 4.12 | 4.47 | model against transistors |
| sensitivity_42dbm (stretch): bit error rate at -42 dBm, 10,000 bits | at most 0.001 | 0.087 | 0.041 | 0.192 | model, noise estimated from .noise |
| logic_bench: failures of the self-checking bench | 0 | 0 | | | logic with the model, Icarus |
| logic_reset: outputs unknown after reset | 0 | 0 | | | logic, Icarus |
| logic_setup_slack, logic_hold_slack: slow and fast corners, 5% derate | at least 0 ns | 194.56, 0.21 | | | flow, routed layout |
| logic_route: routing violations | 0 | 0 | | | flow, routed layout |
| logic_power: flow estimate at typical, 1.8 V and 27 C | at most 2 uW | 1.87 | | | flow, routed layout |

After that run the trim bench was changed to do what the receiver does: it ends on the code that the test-mode search ends on, the largest whose half-lowered threshold lies below the offset, and reads the offsets after and before trim with half low, where the run of e0a761d took the code nearest zero with half high and read both with half high. At tt alone (`signoff sim signoff/bulrush.toml trim --corner tt`, 16 samples at 0 and 70 C) residual_offset is then at most 114.4 uV and offset_untrimmed 18 to 1027 uV; the other corners of the changed bench run in the next whole sign-off run.

The stretch row sensitivity_42dbm is missed: about 1e-3 is reached near -41 dBm at tt (doc/datasheet_sensitivity.png). The rows with samples (dac_lsb) run them at tt, as the locked limits set. At tt the slice bench found the null at code -2, sliced at code 1, and measured a gain of 52.6 from the detector output to the latch input and a noise estimate of 109 uV rms there over 1 kHz to 1 GHz (102 uV at ss_cold and 119 uV at ff_hot). The kQ tool gives 40.0 mV peak differential at the gates at nominal and 36.4 mV in its worst case over the MIM corners of the kit, gate load at 10% and k_couple of -0.05, 0 and 0.05, with S11 of -11.3 dB at nominal (`python3 -m bulrush.kq choose`); with the drawn detector's wiring the model bench's transistor burst reads 37.0 mV at tt, which signoff/pending records. The start-up injection leaves the vb stack and the DAC units above their level for a while, and they return within 10% of their operating points 29 to 35 us after the ramp (t_settle_us of the startup bench), which signoff/pending records.

Each margin is the decided sample's distance from the threshold, referred to the detector output, in units of the .noise estimate of the noise there (the latch left out, since ngspice has no periodic noise analysis and its devices are silent in transient). The null is taken at 27 C and the slicing at the corner's temperature, so the margins contain the offset drift. The range rows force an offset of plus and minus 2.2 mV at the detector output (3.6 sigma of the trim samples) on the nominal die. The same pattern at -10 dBm, with the clock-to-bit phase stepped by 0.1 us at ss_cold, is run among the crossings (doc/crossings.rst) and not in CI, because one such run takes about 45 minutes of a core: it gives no bit error at any phase and a '0' margin of 4.7 sigma at the worst phase, with the bits 0.4 us late.

Each drawn cell is also signed off alone by its own configuration, with zero DRC errors in the kit's KLayout deck and in Magic's full rules and an LVS match in netgen:

| Cell | Size | Wiring (extracted) | Own row | Worst corner |
|---|---|---|---|---|
| bw_detector | 148.1 x 39.0 um | 178 fF | detector pole with the stage-1 gates as load, at least 2 MHz | 2.40 MHz at ff_hot |
| bw_amp1 | 5569 um^2 | 182 fF | stage-1 output pole with the stage-2 and DAC loads, at least 1.2 MHz | 2.68 MHz at ss_cold |
| bw_dac | 204.2 x 56.0 um | 787 fF | largest step of the output current between adjacent codes at 80 nA, 3.20 to 3.76 nA | 3.64 nA at ff_hot |

The planted layout fault (tests/faults/layout_dac_drain_on_neighbour_pair.patch, one unit's drain on the neighbouring switch pair) is caught by LVS, and the planted start-up fault (the injector on the mirror gate) fails bias_startup at every corner. The pictures are doc/layout_detector.png, doc/layout_amp1.png and doc/layout_dac.png.

The planted model fault (tests/faults/bias_dac_reference_width.patch, the output device of the DAC reference drawn four times as wide, so every DAC step is four times too large) fails model_pattern at every corner, and the planted logic fault (tests/faults/logic_matcher_on_every_clock.patch, the matcher's bit register loaded on every clock) fails logic_bench.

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
| the logic bench and reset test alone | `make logic` |
| the datasheet's plots and results table, after a sign-off run | `make datasheet` |

`make check` runs the tests and the sign-off, and is the test command that CI runs (`bash .ci/run`, which installs the Python packages in a virtual environment of its own first). `make bench BENCH=slice CORNER=ss_cold` runs one bench at one corner while designing.

`make all` builds what the circuits and benches are made from: the gm/ID tables (`build/gmid/`, from ngspice sweeps of nfet_01v8 and pfet_01v8 at tt and 27 C), the front-end values (`circuits/frontend_values.spice`, written by the kQ tool from an ngspice .ac run of the detector's gate load and the kit's MIM corners), the sample clock (`benches/clock.sp`, written by `bulrush.clockwave`) and the layout (`build/layout/`, never committed). The front-end values and the clock are committed, and CI fails if they differ from what their generators make. The pictures doc/layout_*.png are made by `$PYTHON_EXE -m layout.plot build/layout/CELL.gds doc/layout_CELL.png`.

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

Wall time of each run in the whole run of `bash .ci/run` on a clean clone of commit e0a761d, on 8 cores with every core busy, read from the times of each run folder's files. A busy machine slows each ngspice run about twice against a run alone. The whole CI run took 76 min of wall time, of which the sign-off's rows took 66 min, so it misses the 30 minutes that CI aims at (signoff/pending, ci_time).

| Bench | Runs in CI | Wall time a run | Wall time in all |
|---|---|---|---|
| slice | 3 corners and 3 couplings, and 2 forced offsets at ff_hot | 22 to 30 min | 309 min |
| trim | 3 corners, 2 temperatures, 16 samples | up to 1.1 min | 76 min |
| trim_mode | 3 corners, 2 samples | 8.4 to 9.4 min | 54 min |
| model | 3 corners, and 3 more for the planted fault | 3.6 to 3.7 min | 22 min |
| dac | tt, 16 samples | up to 0.7 min | 9 min |
| flow | once | 4.8 min | 4.8 min |
| startup, refloop | 3 corners each, and 3 more startup runs for the planted fault | up to 0.6 min | 3 min |
| s11 | 3 corners, 3 couplings | a few seconds | 0.4 min |
| power | tt | 0.7 min | 0.7 min |
| logic | once, and once more for the planted fault | 3 s | 0.1 min |
| each drawn cell alone | DRC, LVS, extraction and one row at 3 corners | under 1 min | |

The slice bench at -10 dBm takes about 45 minutes a run under the same load, which is why the overload case runs with the crossings and not in CI.

## Kit

The sky130A process kit is used as installed under `$PDK_ROOT`. The kit's mismatch models are switched on by the rows' fixed-seed samples.
