"""The model bench: block runs at the corner, the model's parameters, and the model in Icarus with bw_logic.

    python3 -m bulrush.model.bench

It runs in $SIGNOFF_DIR with the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST, as signoff sets them.
"""

import csv
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy

from .. import rtl
from ..measure.log import scalars
from ..measure.wrdata import MeasureError, read
from . import decks, extract

OFFSET_SAMPLES = 16
TRIM_DIES = 1000
TRIM_SEED = 2027
NOISE_SEED = 11
BIT_SEED = 5
BER_BITS = 10000
CURVE_BITS = 1000
SENSITIVITY_DBM = -42.0
CARRIER_HZ = 2.44e9
POWER_CURVE = numpy.arange(-46.0, -35.5, 1.0)
FREQUENCY_CURVE = numpy.arange(2.38e9, 2.5005e9, 0.01e9)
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

    run = decks.run("model_burst", folder, header, netlist)
    log = scalars(run / "run.log", ["det_before", "det_burst", "gate_rms"])
    found["burst_detector_step_uv"] = (log["det_burst"] - log["det_before"]) * 1e6
    found["burst_gate_peak_mv"] = log["gate_rms"] * numpy.sqrt(2) * 1e3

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


def simulate(vvp, folder, *arguments):
    result = subprocess.run(["vvp", "-n", str(vvp), *arguments], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (Path(folder) / f"vvp_{arguments[0].split('=')[1]}.log").write_text(output)
    if result.returncode != 0 or "bench_done = 1" not in output or "FATAL" in output or "ERROR" in output:
        raise MeasureError(f"the model run {' '.join(arguments)} failed: {output.strip().splitlines()[-1:]}")
    return output


def printed(output, name):
    match = re.findall(rf"^{name} = (\S+)$", output, re.MULTILINE)
    if not match:
        raise MeasureError(f"the model run printed no {name}")
    return float(match[-1])


def ber_points(output):
    points = [(float(dbm), float(hz), int(errors), int(bits))
              for dbm, hz, errors, bits in re.findall(r"^ber_point (\S+) (\S+) (\d+) (\d+)$", output, re.MULTILINE)]
    if not points:
        raise MeasureError("the model run printed no bit error counts")
    return points


def model_runs(folder, params, found):
    folder = Path(folder)
    vvp = folder / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, SOURCES)], capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed: {result.stderr.strip()}")
    die = [f"+params={params}", f"+offset_uv={found['nominal_offset_uv']:.4f}", f"+seed={NOISE_SEED}"]
    figures = {}

    output = simulate(vvp, folder, "+mode=step", *die, "+noise_low_uv=0", "+noise_high_uv=0")
    model_latch = printed(output, "model_latch_step_uv") - printed(output, "model_before_uv")
    model_detector = printed(output, "model_detector_step_uv") - printed(output, "model_detector_before_uv")
    transistor_latch = found["burst_detector_step_uv"] * found["chain_step_gain"]
    figures["model_latch_step_mv"] = model_latch / 1e3
    figures["transistor_latch_step_mv"] = transistor_latch / 1e3
    figures["step_error_pct"] = 100 * abs(model_latch - transistor_latch) / transistor_latch
    figures["detector_step_error_pct"] = 100 * abs(model_detector - found["burst_detector_step_uv"]) / found["burst_detector_step_uv"]

    output = simulate(vvp, folder, "+mode=pattern", *die)
    figures["pattern_null_code"] = printed(output, "null_code")
    figures["pattern_wakes"] = printed(output, "pattern_wakes")
    figures["pattern_idle_wakes"] = printed(output, "idle_wakes")
    figures["pattern_flagged"] = int(figures["pattern_wakes"] == 1 and figures["pattern_idle_wakes"] == 0)

    points = [(SENSITIVITY_DBM, CARRIER_HZ, BER_BITS)]
    points += [(dbm, CARRIER_HZ, CURVE_BITS) for dbm in POWER_CURVE]
    points += [(SENSITIVITY_DBM, hz, CURVE_BITS) for hz in FREQUENCY_CURVE]
    (folder / "ber_points.txt").write_text("".join(f"{dbm:.3f} {hz:.6e} {bits}\n" for dbm, hz, bits in points))
    output = simulate(vvp, folder, "+mode=ber", *die, f"+bit_seed={BIT_SEED}", "+points=ber_points.txt")
    measured = ber_points(output)
    if len(measured) != len(points):
        raise MeasureError(f"the model run counted {len(measured)} of {len(points)} bit error points")
    dbm, hz, errors, bits = measured[0]
    figures["ber_42dbm"] = errors / bits
    figures["ber_42dbm_errors"] = errors
    figures["ber_42dbm_bits"] = bits
    curves = measured[1:]

    rng = numpy.random.default_rng(TRIM_SEED)
    offsets = found["nominal_offset_uv"] + found["offset_sigma_uv"] * rng.standard_normal(TRIM_DIES)
    (folder / "trim_offsets.txt").write_text("".join(f"{value:.3f}\n" for value in offsets))
    output = simulate(vvp, folder, "+mode=trim", *die, "+offsets=trim_offsets.txt")
    dies = [(float(offset), int(code)) for _, offset, code in re.findall(r"^trim_die (\d+) (\S+) (-?\d+)$", output, re.MULTILINE)]
    if len(dies) != TRIM_DIES:
        raise MeasureError(f"the model trimmed {len(dies)} of {TRIM_DIES} dies")
    trim = extract.trim_statistics(found["dac_step_uv"], dies)
    figures |= trim["figures"]
    return figures, curves, dies, trim["residuals"]


def write_tables(folder, corner, curves, dies, residuals):
    folder = Path(folder)
    note = f"# generated by python3 -m bulrush.model.bench, model at corner {corner}; {NOISE_NOTE}"
    power, frequency = curves[:len(POWER_CURVE)], curves[len(POWER_CURVE):]
    for name, rows in (("sensitivity_power.csv", power), ("sensitivity_frequency.csv", frequency)):
        with open(folder / name, "w", newline="") as file:
            file.write(note + "\n")
            writer = csv.writer(file)
            writer.writerow(["power_dbm", "carrier_hz", "bit_errors", "bits", "bit_error_rate"])
            for dbm, hz, errors, bits in rows:
                writer.writerow([f"{dbm:.1f}", f"{hz:.4e}", errors, bits, f"{errors / bits:.4g}"])
    with open(folder / "trim_statistics.csv", "w", newline="") as file:
        file.write(f"# generated by python3 -m bulrush.model.bench, model dies trimmed by bw_logic at corner {corner}; {NOISE_NOTE}\n")
        writer = csv.writer(file)
        writer.writerow(["die", "offset_uv", "null_code", "residual_uv"])
        for index, ((offset, code), residual) in enumerate(zip(dies, residuals)):
            writer.writerow([index, f"{offset:.2f}", code, f"{residual:.2f}"])


def main():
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
        figures, curves, dies, residuals = model_runs(folder, params, found)
        write_tables(folder, corner, curves, dies, residuals)
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"note: {NOISE_NOTE}")
    print(f"note: the noise is split at {found['noise_split_hz'] / 1e3:.0f} kHz, one over the {found['low_band_clocks']} clocks of"
          " the trim search's final votes; the low band is drawn once every that many clocks and the high band at every clock,"
          " both estimates")
    print(f"note: offsets of the model dies drawn from {OFFSET_SAMPLES} fixed-seed mismatch samples of the receiver at code -2")
    print("note: the transistor step is the burst's detector step, front end, detector, stage 1 and bias at a 16 ps step,"
          " times the whole receiver's latch-input over detector-output ratio for a baseband step")
    for name in ("detector_gain", "detector_pole_hz", "stage1_gain", "stage1_pole_hz", "stage2_gain", "stage2_pole_hz",
                 "chain_gain", "chain_step_gain", "dac_step_uv", "half_shift", "dac_fit_error_uv", "nominal_offset_uv",
                 "code_zero_offset_uv", "noise_uv", "noise_split_hz", "noise_low_uv", "noise_high_uv", "offset_mean_uv", "offset_sigma_uv", "offset_largest_uv",
                 "burst_detector_step_uv", "burst_gate_peak_mv"):
        print(f"{name} = {found[name]:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_SELF).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
