"""The model bench: block runs at the corner, the model's parameters, and the model in Icarus with bw_logic.

    python3 -m bulrush.model.bench                        the bench, from signoff's environment
    python3 -m bulrush.model.bench converge RUN_FOLDER    the burst at its carrier step and at half of it

The bench runs in $SIGNOFF_DIR with the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST, as signoff sets them.
converge runs on the header.spice and cells.spice that a model run left in RUN_FOLDER, outside CI.
"""

import csv
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy

from .. import rtl
from ..measure import slice
from ..measure.log import scalars
from ..measure.wrdata import MeasureError, read
from . import decks, extract, levels

OFFSET_SAMPLES = 16
TRIM_DIES = 1000
TRIM_SEED = 2027
NOISE_SEED = 11
BIT_SEED = 5
FIGURE_NOISE_SEED = 13
FIGURE_BIT_SEED = 7
BER_BITS = 10000
CHOICE_BITS = 5000
CURVE_BITS = 1000
SENSITIVITY_DBM = -42.0
CARRIER_HZ = 2.44e9
POWER_CURVE = numpy.arange(-46.0, -35.5, 1.0)
FREQUENCY_CURVE = numpy.arange(2.38e9, 2.5005e9, 0.01e9)
LEVELS = range(1, 7)
RECEIVER_LEVEL = 3
# the transistor burst's reads and the middle of its keying edge, from the start of the run; code -2 puts the
# threshold at the detector's rest
STEP_BEFORE_S = 5e-9
STEP_ON_S = 15e-9
STEP_READ_S = 1.445e-6
STEP_CODE = -2
# the burst's carrier step, and half of it for the record of its convergence
BURST_TRAN = "tran 10n 1.45u 0 %s\n"
CARRIER_STEP = "16p"
HALF_STEP = "8p"
# the baseband deck runs the slice bench's 12.2 us, where the burst needs 1.5 us
BASEBAND_STOP = {"tran 10n 12.2u\n": "tran 10n 1.5u\n", "to=12.2u": "to=1.5u"}
SOURCES = [decks.ROOT / "model" / "bw_rx_model_bench.sv", decks.ROOT / "model" / "bw_rx_model.sv", rtl.LOGIC]
CLOCK_S = 0.5e-6
NOISE_NOTE = ("the noise is an estimate from .noise (latch input, 1 kHz to 1 GHz, over the gain), since ngspice has no periodic"
              " noise analysis and its devices are silent in transient")



def sample_header(header, seed):
    """The corner's header with the kit's mismatch switched on and the seed set, as signoff writes it for a sample."""
    text = Path(header).read_text()
    for pattern in (r"^\.param MC_MM_SWITCH=0\s*$", r"^\.option seed=\d+\s*$"):
        if len(re.findall(pattern, text, re.MULTILINE)) != 1:
            raise MeasureError(f"{header}: no single line matching {pattern}, so mismatch can't be switched on")
    text = re.sub(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.MULTILINE)
    return re.sub(r"^\.option seed=\d+\s*$", f".option seed={seed}", text, flags=re.MULTILINE)


def burst(folder, header, netlist, carrier_step=CARRIER_STEP):
    """Gate peak, detector step and latch-input step of the burst with its carrier at a maximum step of carrier_step.

    The burst's detector outputs, a carrier period averaged, drive the rest of the receiver with STEP_CODE held.
    """
    found = {}
    folder = Path(folder)
    replace = {BURST_TRAN % CARRIER_STEP: BURST_TRAN % carrier_step} if carrier_step != CARRIER_STEP else {}
    run = decks.run("model_burst", folder, header, netlist, replace)
    found["burst_gate_peak_mv"] = scalars(run / "run.log", ["gate_rms"])["gate_rms"] * numpy.sqrt(2) * 1e3
    record = read(run / "burst.txt", needed=["time", "v(detp)", "v(detn)"])
    grid, detp, detn = slice.replay(record["time"], record["v(detp)"], record["v(detn)"], CARRIER_HZ)
    found["burst_detector_step_uv"] = extract.step_between(grid, detp - detn, STEP_BEFORE_S, STEP_READ_S) * 1e6

    (folder / slice.BASEBAND).mkdir(parents=True, exist_ok=True)
    slice.write_replay(folder / slice.BASEBAND / slice.REPLAY, grid, detp, detn)
    run, found["baseband_cpu_s"] = slice.run_deck(slice.BASEBAND, folder, header, netlist,
                                                  {"null_code": 0, "slice_code": STEP_CODE, "use_logic": 0},
                                                  slice.logic_inline() | BASEBAND_STOP)
    log = scalars(run / "run.log", ["vdd_run", "units_low", "units_high", "half_high"])
    slice.check_logic_code(log["units_low"], log["units_high"], log["half_high"], STEP_CODE, log["vdd_run"])
    tran = read(run / "tran.txt", needed=["time", "v(amp2p)", "v(amp2n)"])
    latch = numpy.array(tran["v(amp2p)"]) - numpy.array(tran["v(amp2n)"])
    found["transistor_latch_step_uv"] = extract.step_between(tran["time"], latch, STEP_BEFORE_S, STEP_READ_S) * 1e6
    return found


def converge(run_folder):
    """The burst at its carrier step and at half of it, on the header and cells of a finished model run."""
    run_folder = Path(run_folder)
    header, netlist = run_folder / "header.spice", run_folder / "cells.spice"
    steps = {}
    for name, step in (("carrier_step", CARRIER_STEP), ("half_step", HALF_STEP)):
        steps[name] = burst(run_folder / f"converge_{step}", header, netlist, step)
    for quantity in ("burst_detector_step_uv", "transistor_latch_step_uv"):
        at, half = steps["carrier_step"][quantity], steps["half_step"][quantity]
        print(f"{quantity} = {at:.6g} at {CARRIER_STEP}, {half:.6g} at {HALF_STEP}")
        print(f"{quantity[:-3]}_change_pct = {100 * abs(at - half) / abs(half):.3g}")


def transistor_runs(folder, header, netlist, window_clocks):
    found = {}

    run = decks.run("model_baseband", folder, header, netlist)
    log = scalars(run / "run.log", ["vdiff_zero", "noise_out"])
    gate = read(run / "gate.txt", needed=["frequency", "gate_gain"])
    table = read(run / "chain.txt", needed=["frequency", "det_re", "det_im", "amp1_re", "amp1_im", "amp2_re", "amp2_im"])
    stair = read(run / "staircase.txt", needed=["time", "vdiff", "vdet"])
    spectrum = read(run / "noise.txt", needed=["frequency", "onoise_spectrum"])
    found |= extract.chain(table)
    found |= extract.dac(stair["time"], stair["vdiff"], stair["vdet"], found["chain_gain"])
    found |= extract.noise_bands(spectrum["frequency"], spectrum["onoise_spectrum"], 1 / (window_clocks * CLOCK_S),
                                 log["noise_out"], found["chain_gain"])
    found["low_band_clocks"] = window_clocks
    found["code_zero_offset_uv"] = log["vdiff_zero"] / found["chain_gain"] * 1e6
    gate_points = extract.gate_table(gate["frequency"], gate["gate_gain"])

    run = decks.run("model_detector", folder, header, netlist)
    square = read(run / "square.txt", needed=["v-sweep", "vdet"])
    found |= extract.square_law(square["v-sweep"], square["vdet"])

    found |= burst(folder, header, netlist)

    samples = []
    for seed in range(1, OFFSET_SAMPLES + 1):
        sample = Path(folder) / f"model_offset_seed{seed}"
        sample.mkdir(parents=True, exist_ok=True)
        (sample / "header.spice").write_text(sample_header(header, seed))
        run = decks.run("model_offset", sample, sample / "header.spice", netlist)
        log = scalars(run / "run.log", ["vdiff_zero", "gain_ac"])
        samples.append((log["vdiff_zero"], log["gain_ac"]))
    found |= extract.offset_spread(samples)
    return found, gate_points


def simulate(vvp, folder, name, *arguments):
    result = subprocess.run(["vvp", "-n", str(vvp), *arguments], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (Path(folder) / f"vvp_{name}.log").write_text(output)
    if result.returncode != 0 or "bench_done = 1" not in output or "FATAL" in output or "ERROR" in output:
        raise MeasureError(f"the model run {' '.join(arguments)} failed: {output.strip().splitlines()[-1:]}")
    return output


def printed(output, name):
    match = re.findall(rf"^{name} = (\S+)$", output, re.MULTILINE)
    if not match:
        raise MeasureError(f"the model run printed no {name}")
    return float(match[-1])


def model_runs(folder, params, found):
    folder = Path(folder)
    vvp = folder / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, SOURCES)], capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed: {result.stderr.strip()}")
    die = [f"+params={params}", f"+offset_uv={found['nominal_offset_uv']:.4f}"]
    figures = {}

    timing = [f"+before_ns={STEP_BEFORE_S * 1e9:.3f}", f"+on_ns={STEP_ON_S * 1e9:.3f}", f"+read_ns={STEP_READ_S * 1e9:.3f}"]
    output = simulate(vvp, folder, "step", "+mode=step", *die, *timing, "+noise_low_uv=0", "+noise_high_uv=0")
    model_latch = printed(output, "model_latch_step_uv") - printed(output, "model_before_uv")
    model_detector = printed(output, "model_detector_step_uv") - printed(output, "model_detector_before_uv")
    figures["model_latch_step_mv"] = model_latch / 1e3
    figures["transistor_latch_step_mv"] = found["transistor_latch_step_uv"] / 1e3
    figures["step_error_pct"] = extract.step_error(model_latch, found["transistor_latch_step_uv"])
    figures["detector_step_error_pct"] = extract.step_error(model_detector, found["burst_detector_step_uv"])

    output = simulate(vvp, folder, "pattern", "+mode=pattern", *die, f"+seed={NOISE_SEED}")
    figures["pattern_null_code"] = printed(output, "null_code")
    figures["pattern_wakes"] = printed(output, "pattern_wakes")
    figures["pattern_idle_wakes"] = printed(output, "idle_wakes")
    figures["pattern_flagged"] = int(figures["pattern_wakes"] == 1 and figures["pattern_idle_wakes"] == 0)

    # levels at -42 dBm, every level over the power, and the receiver's level over the band
    noise = math.hypot(found["noise_low_uv"], found["noise_high_uv"])
    choices = [(SENSITIVITY_DBM, CARRIER_HZ, CHOICE_BITS, level) for level in LEVELS]
    table = [(dbm, CARRIER_HZ, CURVE_BITS, level) for level in LEVELS for dbm in POWER_CURVE]
    band = [(SENSITIVITY_DBM, hz, CURVE_BITS, RECEIVER_LEVEL) for hz in FREQUENCY_CURVE]
    output, measured = ber_run(vvp, folder, "ber", die + [f"+seed={NOISE_SEED}"], BIT_SEED, choices + table + band)
    choice, beyond = levels.choose(measured[:len(choices)], noise)
    figures["level_at_end_42dbm"] = int(beyond)
    for point in measured[:len(choices)]:
        figures[f"ber_42dbm_level{point.level}"] = point.rate
    tables = {"levels": measured[len(choices):len(choices) + len(table)], "band": measured[len(choices) + len(table):]}

    # the figure on a fresh draw of bits and noise, so that the choice does not flatter it
    figure_die = die + [f"+seed={FIGURE_NOISE_SEED}", f"+null_code={printed(output, 'null_code'):.0f}"]
    point = ber_run(vvp, folder, "ber_42dbm", figure_die, FIGURE_BIT_SEED,
                    [(SENSITIVITY_DBM, CARRIER_HZ, BER_BITS, choice.level)])[1][0]
    one, zero = levels.margins(point, noise)
    figures |= {"ber_42dbm": point.rate, "ber_42dbm_errors": point.errors, "ber_42dbm_bits": point.bits,
                "ber_42dbm_one_errors": point.one_errors, "slice_level_42dbm": point.level,
                "margin_one_42dbm_sigma": one, "margin_zero_42dbm_sigma": zero,
                "opening_42dbm_sigma": one + zero, "opening_needed_sigma": 2 * levels.TARGET_SIGMA,
                "shortfall_42dbm_sigma": max(0.0, 2 * levels.TARGET_SIGMA - one - zero),
                "shortfall_42dbm_db": levels.power_short_db(one + zero)}

    rng = numpy.random.default_rng(TRIM_SEED)
    offsets = found["nominal_offset_uv"] + found["offset_sigma_uv"] * rng.standard_normal(TRIM_DIES)
    (folder / "trim_offsets.txt").write_text("".join(f"{value:.3f}\n" for value in offsets))
    output = simulate(vvp, folder, "trim", "+mode=trim", *die, f"+seed={NOISE_SEED}", "+offsets=trim_offsets.txt")
    dies = [(float(offset), int(code)) for _, offset, code in re.findall(r"^trim_die (\d+) (\S+) (-?\d+)$", output, re.MULTILINE)]
    if len(dies) != TRIM_DIES:
        raise MeasureError(f"the model trimmed {len(dies)} of {TRIM_DIES} dies")
    trim = extract.trim_statistics(found["dac_step_uv"], dies)
    figures |= trim["figures"]
    tables |= {"dies": dies, "residuals": trim["residuals"], "noise_uv": noise}
    return figures, tables


def ber_run(vvp, folder, name, die, bit_seed, points):
    """The model's output and its counts at (dBm, Hz, bits, level) points, one bit error line a point."""
    lines = [f"{dbm:.3f} {hz:.6e} {bits} {level}" for dbm, hz, bits, level in points]
    (Path(folder) / f"{name}_points.txt").write_text("".join(line + "\n" for line in lines))
    output = simulate(vvp, folder, name, "+mode=ber", *die, f"+bit_seed={bit_seed}", f"+points={name}_points.txt")
    measured = levels.points(output)
    if [f"{point.dbm:.3f} {point.hz:.6e} {point.bits} {point.level}" for point in measured] != lines:
        raise MeasureError(f"the model run {name} counted other points than it was given")
    return output, measured


def write_tables(folder, corner, tables):
    folder = Path(folder)
    note = f"generated by python3 -m bulrush.model.bench, model at corner {corner}; {NOISE_NOTE}"
    power = [point for point in tables["levels"] if point.level == RECEIVER_LEVEL]
    for name, rows in (("sensitivity_power.csv", power), ("sensitivity_frequency.csv", tables["band"])):
        with open(folder / name, "w", newline="") as file:
            file.write(f"# {note}, slicing level {RECEIVER_LEVEL}\n")
            writer = csv.writer(file)
            writer.writerow(["power_dbm", "carrier_hz", "bit_errors", "bits", "bit_error_rate"])
            for point in rows:
                writer.writerow([f"{point.dbm:.1f}", f"{point.hz:.4e}", point.errors, point.bits, f"{point.rate:.4g}"])
    levels.write(folder / "slicing_levels.csv", tables["levels"], tables["noise_uv"], note)
    dies, residuals = tables["dies"], tables["residuals"]
    with open(folder / "trim_statistics.csv", "w", newline="") as file:
        file.write(f"# generated by python3 -m bulrush.model.bench, model dies trimmed by bw_logic at corner {corner}; {NOISE_NOTE}\n")
        writer = csv.writer(file)
        writer.writerow(["die", "offset_uv", "null_code", "residual_uv"])
        for index, ((offset, code), residual) in enumerate(zip(dies, residuals)):
            writer.writerow([index, f"{offset:.2f}", code, f"{residual:.2f}"])


def main():
    if sys.argv[1:2] == ["converge"] and len(sys.argv) == 3:
        try:
            converge(sys.argv[2])
        except MeasureError as error:
            print(f"model: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    except KeyError as missing:
        print(f"model: {missing} is not set; run this bench through signoff", file=sys.stderr)
        return 2
    try:
        window = rtl.localparam("FINAL_VOTES")
        found, gate = transistor_runs(folder, header, netlist, window)
        params = folder / "model_params.txt"
        extract.write_params(params, found, gate,
                             f"generated by python3 -m bulrush.model.bench from block runs at corner {corner}, extracted core")
        figures, tables = model_runs(folder, params, found)
        write_tables(folder, corner, tables)
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"note: {NOISE_NOTE}")
    print(f"note: the noise is split at {found['noise_split_hz'] / 1e3:.0f} kHz, one over the {found['low_band_clocks']} clocks of"
          " the trim search's final votes; the low band is drawn once every that many clocks and the high band at every clock,"
          " both estimates")
    print(f"note: offsets of the model dies drawn from {OFFSET_SAMPLES} fixed-seed mismatch samples of the receiver at code -2")
    print(f"note: the transistor step is amp2p - amp2n from {STEP_BEFORE_S * 1e9:g} ns to {STEP_READ_S * 1e6:g} us of the"
          f" burst, its carrier through the front end, detector, stage 1 and bias at a maximum step of {CARRIER_STEP}s and its"
          f" detector outputs replayed into stage 1, the DAC at code {STEP_CODE}, stage 2 and the latch by the slice bench's"
          " baseband run, whose replay that bench validates against the whole receiver; the model's step is read at the same times")
    for name in ("detector_gain", "detector_pole_hz", "stage1_gain", "stage1_pole_hz", "stage2_gain", "stage2_pole_hz",
                 "chain_gain", "chain_step_gain", "dac_step_uv", "half_shift", "dac_fit_error_uv", "nominal_offset_uv",
                 "code_zero_offset_uv", "noise_uv", "noise_split_hz", "noise_low_uv", "noise_high_uv", "offset_mean_uv", "offset_sigma_uv", "offset_largest_uv",
                 "burst_detector_step_uv", "burst_gate_peak_mv", "baseband_cpu_s"):
        print(f"{name} = {found[name]:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"note: slicing level {figures['slice_level_42dbm']:.0f} is chosen for {SENSITIVITY_DBM:g} dBm among {LEVELS.start} to"
          f" {LEVELS.stop - 1} on {CHOICE_BITS} bits each, and ber_42dbm is counted on {BER_BITS} more")
    if figures["level_at_end_42dbm"]:
        print("note: that level is the end of those tried and its margins lean beyond it, so a level outside them"
              " could do better than ber_42dbm")
    for level in LEVELS:
        held = levels.lowest_held([(point.dbm, point.rate) for point in tables["levels"] if point.level == level])
        reach = "at no power of the table" if held is None else f"from {held:g} dBm up"
        print(f"note: slicing level {level} holds a bit error rate of {levels.TARGET_BER:g} {reach}, {CURVE_BITS} bits a point")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_SELF).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
