# bulrush-wake

bulrush-wake is a 2.44 GHz on-off-keyed wake-up receiver for a sky130 wearable patch chip. It listens continuously on about 7.1 uW, slices OOK wake-up bits at 500 kb/s and -38 dBm from a 50 ohm antenna, and hands each decision to the chip's logic, which matches an 8-bit pattern so that the main radio can sleep. A production tester trims the slicing threshold through a test mode.

A passive front end (series match inductor, shunt MIM capacitor and a centre-tapped balun, chosen by the two-port kQ-product method) steps the antenna signal up into a gate-driven subthreshold NMOS envelope detector. An undriven replica of the detector gives the reference, so detector and replica form a differential baseband pair. Two open-loop stages with res_high_po loads amplify it, a 31-unit thermometer DAC shifts the slicing threshold at the stage-1 outputs, and a StrongARM latch clocked at 2 MHz slices it. A weak-inversion beta multiplier with start-up feeds every block.

```
 rf_in ─ bw_match ─ bw_balun ═╤═ bw_detector ══ bw_amp1 ══╤══ bw_amp2 ══ bw_latch ─ dout
 (50 ohm)  Lm, Cm    L1:L2, Cc │  detector and    stage 1   │   stage 2     StrongARM,
                               │  replica pairs             │               SR latch
                         vb ───┘                 bw_dac ────┘  therm[30:0], half
                               bw_bias: beta multiplier, start-up, tail references, flat DAC reference
```

## Results

Every figure below is from the schematic: transistors with junction areas and estimated wire loads, and the front end as lumped inductors of Q 10. Nothing is drawn or extracted yet, and the model is not built. The figures come from `make check` (`signoff run signoff/bulrush.toml`) on this tree, at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, high R and C) and ff_hot (1.98 V, 70 C, low R and C). Where a row has conditions or samples, the worst is given.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| slice_tt, slice: bit errors, 0 1011 0 at 500 kb/s and -38 dBm | 0 | 0 | 0 | 0 |
| margin_one: smallest decided '1' over the threshold, k_couple -0.05, 0, 0.05 | at least 3.1 sigma | 8.07 | 9.57 | 6.14 |
| margin_zero: smallest decided '0' under the threshold, k_couple -0.05, 0, 0.05 | at least 3.1 sigma | 4.53 | 4.72 | 4.23 |
| residual_offset: 27 C trim, at 0 and 70 C, 16 samples | at most 250 uV | 90.1 | 110.4 | 99.5 |
| offset_untrimmed (printed) | none | 1537 | 1542 | 1532 |
| dac_lsb: largest step, referred to the detector output | at most 200 uV | 172.0 | 167.1 | 176.7 |
| s11: worst over 2.40 to 2.48 GHz, k_couple -0.05, 0, 0.05 | at most -6 dB | -9.83 | -10.21 | -9.37 |
| bias_startup: 90% of the live bias current after a 1 us ramp | at most 20 us | 4.24 | 5.66 | 3.18 |
| power: listening, clock running | at most 16 uW | 7.08 | | |

Each margin is the decided sample's distance from the threshold, referred to the detector output, in units of the .noise estimate of the noise there. The null is taken at 27 C and the slicing at the corner's temperature, so the margins contain the offset drift. At tt the slice bench found the null at code 0 and sliced at code 3, the gain from the detector output to the latch input is 53.5, and the noise estimate is 133 uV rms over 1 kHz to 1 GHz (the latch left out, since ngspice has no periodic noise analysis and its devices are silent in transient). The kQ tool gives 40.8 mV peak differential at the gates at nominal and 37.3 mV in its worst case, with S11 of -11.2 dB at nominal (`python3 -m bulrush.kq choose`, detector load from the schematic).

Rows not met and parts not built are listed in signoff/pending, which CI prints. The whole run ends SIGNOFF OPEN, with the model and logic rows open.

## Tools

The project needs these on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. |
| ngspice 45 | every bench |
| sky130A under `$PDK_ROOT` | device models (libs.tech/combined) |
| Python 3 with numpy, scipy, scikit-rf, pytest, matplotlib | kQ tool, gm/ID tables, measurements, tests |

## Use

On a fresh machine, from the project's root:

| Job | Command |
|---|---|
| sign-off of the receiver | `python3 -m pip install -r requirements.txt && make signoff` |
| the tests | `python3 -m pip install -r requirements.txt && make test` |

`make check` runs both, and is the test command that CI runs (`bash .ci/run`, which installs the Python packages in a virtual environment of its own first). `make bench BENCH=slice CORNER=ss_cold` runs one bench at one corner while designing.

`make all` builds what the circuits and benches are made from: the gm/ID tables (`build/gmid/`, from ngspice sweeps of nfet_01v8 and pfet_01v8 at tt and 27 C), the front-end values (`circuits/frontend_values.spice`, written by the kQ tool from an ngspice .ac run of the detector's gate load) and the sample clock (`benches/clock.sp`, written by `bulrush.clockwave`). The last two are committed, and CI fails if they differ from what their generators make.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, bw_rx.sp at the top |
| benches/ | ngspice decks, one a bench |
| bulrush/ | the kQ tool, the gm/ID tables and the measurements that the benches' post scripts run |
| signoff/ | bulrush.toml, the locked limits and the pending list |
| tests/ | pytest tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | the design review and the design notes |

## CPU time

User time of one run on one core of this machine, signoff included. The whole of `make check` took 74 min of CPU and 13 min 31 s on 8 cores in its last run, most of it in the slice runs.

| Bench | Runs in CI | CPU time a run |
|---|---|---|
| slice | 3 corners, and 3 couplings at each for the margin rows | 7 min 27 s at tt |
| trim | 3 corners, 2 temperatures, 16 samples | 12 s |
| dac | 3 corners | 11 s |
| s11 | 3 corners, 3 couplings | 3 s for the three couplings |
| startup | 3 corners, and 3 more for the planted fault | 9 s |
| power | tt | 7 s |

## Kit

The sky130A process kit is used as installed under `$PDK_ROOT`. The kit's mismatch models are switched on by the rows' fixed-seed samples.
