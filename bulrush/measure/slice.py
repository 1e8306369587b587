"""The slice bench: bit decisions and margins of 0 1011 0 at 500 kb/s through the receiver.

    python3 -m bulrush.measure.slice run              the slice bench, from signoff's environment
    python3 -m bulrush.measure.slice figures FOLDER   figures of a finished run
"""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy

from ..model import decks
from .log import scalars
from .wrdata import MeasureError, read

BITS = (0, 1, 0, 1, 1, 0)
BIT_TIME = 2e-6
SAMPLES_PER_BIT = 4
FIRST_EDGE = 0.45e-6
READ_DELAY = 0.2e-6
DECIDED = (2, 3)

STATIC, CARRIER, BASEBAND, RECEIVER = "slice_static", "slice_carrier", "slice_baseband", "slice_receiver"
CARRIER_STEP = 16e-12
REPLAY_STEP = 1e-9
REPLAY = "replay.txt"
# the detector's level is read as its mean over this window before the carrier starts and before it stops
LEVEL_WINDOW = 50e-9
BURSTS = ((2e-6, 4e-6), (6e-6, 10e-6))
NOTE = ("the baseband run replays the carrier run's detector outputs into stage 1, which only the whole-receiver run of "
        "the slice bench record allows; the noise is an estimate from .noise, since ngspice has no periodic noise analysis")

# row parameters, signoff's names, and the decks that take them
ROW_PARAMETERS = {"k_couple": (STATIC, CARRIER, RECEIVER), "forced_offset": (STATIC, RECEIVER), "rf_dbm": (CARRIER, RECEIVER),
                  "carrier_hz": (CARRIER, RECEIVER), "bit_delay": (CARRIER, RECEIVER), "carrier_step": (CARRIER, RECEIVER)}


def sample_edges(bits=BITS):
    return FIRST_EDGE + numpy.arange(len(bits) * SAMPLES_PER_BIT) * BIT_TIME / SAMPLES_PER_BIT


def null_code(codes, difference):
    """The code that the trim search ends on: the largest whose half-lowered threshold lies below the offset.

    The sweep runs with the half unit on, so that is the whole code just below the zero crossing.
    """
    codes, difference = numpy.asarray(codes, float), numpy.asarray(difference, float)
    if len(codes) < 2 or len(codes) != len(difference):
        raise MeasureError("the code sweep needs two or more points")
    order = numpy.argsort(codes)
    codes, difference = codes[order], difference[order]
    if not (difference.min() < 0 < difference.max()):
        raise MeasureError(f"the offset lies outside the code range: the difference runs from {difference.min():.4g} to {difference.max():.4g} V")
    if numpy.any(numpy.diff(difference) >= 0):
        raise MeasureError("the difference does not fall with the code, so the threshold is not monotonic")
    index = int(numpy.flatnonzero(difference <= 0)[0])
    crossing = codes[index - 1] + difference[index - 1] / (difference[index - 1] - difference[index]) * (codes[index] - codes[index - 1])
    return int(numpy.floor(crossing + 1e-9))


def decisions(time, dout, vdd, bits=BITS):
    """Each sample's latch decision, read after the edge; a level between the rails is no decision."""
    time, dout = numpy.asarray(time, float), numpy.asarray(dout, float)
    reads = sample_edges(bits) + READ_DELAY
    if reads[-1] > time[-1] or reads[0] < time[0]:
        raise MeasureError(f"the run ends at {time[-1] * 1e6:.3g} us, before the last read at {reads[-1] * 1e6:.3g} us")
    levels = numpy.interp(reads, time, dout)
    decided = numpy.where(levels > 0.9 * vdd, 1, numpy.where(levels < 0.1 * vdd, 0, -1))
    return decided


def bit_errors(decided, bits=BITS):
    """A bit is right when its last two samples are."""
    decided = numpy.asarray(decided).reshape(len(bits), SAMPLES_PER_BIT)
    return sum(int(any(decided[index, sample] != bit for sample in DECIDED)) for index, bit in enumerate(bits))


def margins(time, difference, gain, bits=BITS):
    """Each bit's margin referred to the detector output: the worse of its decided samples, positive when right."""
    if gain <= 0:
        raise MeasureError(f"the gain from the detector output is {gain:.4g}, not positive")
    at_edges = numpy.interp(sample_edges(bits), time, difference).reshape(len(bits), SAMPLES_PER_BIT) / gain
    sign = numpy.where(numpy.asarray(bits) == 1, 1.0, -1.0)
    return numpy.array([min(sign[index] * at_edges[index, sample] for sample in DECIDED) for index in range(len(bits))])


def check_logic_code(low, high, half, slice_code, vdd):
    """Over the whole run the logic must turn on exactly the slicing code's units, c + 16, with half low."""
    if not all(numpy.isfinite(value) for value in (low, high, half)):
        raise MeasureError("the logic's lines are not numbers")
    if half > 0.1 * vdd:
        raise MeasureError(f"the logic raises half to {half:.3g} V in normal mode")
    if high - low > 0.05:
        raise MeasureError(f"the logic's units move from {low:.3g} to {high:.3g} during the run")
    units = high
    if abs(units - round(units)) > 0.05:
        raise MeasureError(f"the logic's lines sum to {units:.3g} units, so a line sits between the rails")
    if int(round(units)) != slice_code + 16:
        raise MeasureError(f"the logic turns on {units:.0f} units, not the {slice_code + 16} of code {slice_code}")


def recorded(time, *signals):
    """The carrier run's record as arrays; time starts at zero and never falls, and ngspice may repeat a time at a resume."""
    time = numpy.asarray(time, float)
    if len(time) < 2 or any(len(signal) != len(time) for signal in signals):
        raise MeasureError("the carrier run's record needs two or more samples of each signal")
    if time[0] != 0 or numpy.any(numpy.diff(time) < 0) or time[-1] <= 0:
        raise MeasureError("the carrier run's time does not run forward from zero")
    return time, [numpy.asarray(signal, float) for signal in signals]


def window_means(time, signal, starts, ends):
    """The mean of a piecewise-linear signal over each window [start, end], which must lie inside the record."""
    starts, ends = numpy.asarray(starts, float), numpy.asarray(ends, float)
    if numpy.any(ends <= starts) or starts.min() < time[0] or ends.max() > time[-1]:
        raise MeasureError(f"a window runs outside the record, {time[0] * 1e6:.4g} to {time[-1] * 1e6:.4g} us")
    area = numpy.concatenate([[0.0], numpy.cumsum(numpy.diff(time) * (signal[1:] + signal[:-1]) / 2)])
    return (numpy.interp(ends, time, area) - numpy.interp(starts, time, area)) / (ends - starts)


def replay(time, detp, detn, carrier_hz, step=REPLAY_STEP):
    """The detector outputs on a grid of step, each point the mean over one carrier period around it.

    The mean takes out the carrier's ripple, which stage 1 filters, so the baseband run's own steps need not
    sample it; at the ends of the record the window is cut to the record.
    """
    if not carrier_hz > 0:
        raise MeasureError(f"the carrier frequency is {carrier_hz:.4g} Hz, not positive")
    time, (detp, detn) = recorded(time, detp, detn)
    grid = numpy.arange(0.0, time[-1] + step / 2, step)
    grid[-1] = min(grid[-1], time[-1])
    starts = numpy.maximum(grid - 0.5 / carrier_hz, time[0])
    ends = numpy.minimum(grid + 0.5 / carrier_hz, time[-1])
    return grid, window_means(time, detp, starts, ends), window_means(time, detn, starts, ends)


def write_replay(path, grid, detp, detn):
    with open(path, "w") as file:
        file.write("# time detp detn, the carrier run's detector outputs averaged over one carrier period\n")
        for row in zip(grid, detp, detn):
            file.write("%.6e %.9e %.9e\n" % row)


def detector_steps(time, vdet, bit_delay):
    """The detector output's rise at the end of each burst over its level before it, in V."""
    time, (vdet,) = recorded(time, vdet)
    steps = []
    for start, end in BURSTS:
        before, during = window_means(time, vdet, [start + bit_delay - LEVEL_WINDOW, end + bit_delay - LEVEL_WINDOW],
                                      [start + bit_delay, end + bit_delay])
        steps.append(during - before)
    return steps


def parameters(environment=None):
    """The row's parameters that signoff sets, SIGNOFF_K_COUPLE and so on, as numbers."""
    environment = os.environ if environment is None else environment
    found = {}
    for name in ROW_PARAMETERS:
        text = environment.get(f"SIGNOFF_{name.upper()}", environment.get(f"SIGNOFF_{name}"))
        if text is None:
            continue
        try:
            found[name] = float(text)
        except ValueError:
            raise MeasureError(f"the row parameter {name} = {text!r} is not a number") from None
    return found


def assignments(deck, values):
    """Replacements that set each named .param line of a bench deck; a name that the deck does not set raises."""
    text = (decks.BENCHES / f"{deck}.sp").read_text()
    replace = {}
    for name, value in values.items():
        lines = re.findall(rf"^\.param {name}=\S+\n", text, re.MULTILINE)
        if len(lines) != 1:
            raise MeasureError(f"{deck}.sp has no single .param line for {name}")
        replace[lines[0]] = f".param {name}={value:.9g}\n"
    return replace


def run_deck(deck, folder, header, netlist, values, replace=None):
    """Runs a bench deck with its parameters set; the run's folder and its CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = decks.run(deck, folder, header, netlist, replace=assignments(deck, values) | (replace or {}))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return run, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def logic_inline():
    """The logic's include, inlined with the project's root, since ngspice expands no $ROOT in an included file."""
    source = decks.BENCHES / "normal_logic.sp"
    return {f'.include "{source.resolve()}"\n': source.read_text().replace("$ROOT", str(decks.ROOT)) + "\n"}


def baseband_run(folder, header, netlist, grid, detp, detn, code, null=0, logic=False):
    """The baseband deck on a replay of the detector outputs, with bw_logic in normal mode or with code held."""
    run = Path(folder) / BASEBAND
    run.mkdir(parents=True, exist_ok=True)
    write_replay(run / REPLAY, grid, detp, detn)
    return run_deck(BASEBAND, folder, header, netlist, {"null_code": null, "slice_code": code, "use_logic": int(logic)},
                    logic_inline())


def judge(log, sweep, tran, record, probe=""):
    """Figures of a slice run from its printed scalars, the null sweep, the transient at the latch and the detector
    record; probe names the receiver instance where the deck holds the blocks inside bw_rx."""
    if not 0 <= log["bit_delay_us"] <= FIRST_EDGE * 1e6:
        raise MeasureError(f"the bits start {log['bit_delay_us']:g} us late, outside 0 to {FIRST_EDGE * 1e6:g} us, so the samples fall in other bits")
    null = null_code(sweep["v-sweep"], sweep["vdiff"])
    slice_code = int(round(log["slice_code"]))
    if slice_code != min(null + 3, 15):
        raise MeasureError(f"the deck sliced at code {log['slice_code']:g}, not the null {null} plus three")
    check_logic_code(log["units_low"], log["units_high"], log["half_high"], slice_code, log["vdd_run"])

    steps = detector_steps(record["time"], numpy.array(record[f"v({probe}detp)"]) - numpy.array(record[f"v({probe}detn)"]),
                           log["bit_delay_us"] * 1e-6)
    time = numpy.array(tran["time"])
    difference = numpy.array(tran[f"v({probe}amp2p)"]) - numpy.array(tran[f"v({probe}amp2n)"])
    decided = decisions(time, tran["v(dout)"], log["vdd_run"])
    bit_margin = margins(time, difference, log["gain_ac"])
    sigma = log["noise_out"] / log["gain_ac"]
    if sigma <= 0:
        raise MeasureError("the noise estimate is not positive")
    ones = [value for value, bit in zip(bit_margin, BITS) if bit == 1]
    zeros = [value for value, bit in zip(bit_margin, BITS) if bit == 0]
    found = {"bit_errors": bit_errors(decided), "null_code": null, "slice_code": slice_code,
             "gain": log["gain_ac"], "sigma_uv": sigma * 1e6,
             "margin_one_sigma": min(ones) / sigma, "margin_zero_sigma": min(zeros) / sigma,
             "margin_sigma": min(bit_margin) / sigma, "detector_step_uv": steps[0] * 1e6, "detector_step_long_uv": steps[1] * 1e6}
    found |= {f"bit{index}_margin_uv": value * 1e6 for index, value in enumerate(bit_margin)}
    found |= {f"bit{index}_samples": "".join("x" if value < 0 else str(value) for value in row)
              for index, row in enumerate(decided.reshape(len(BITS), SAMPLES_PER_BIT))}
    return found


def figures(folder):
    """Figures of the bench's three runs in folder."""
    folder = Path(folder)
    log = scalars(folder / STATIC / "run.log", ["gain_ac", "noise_out", "slice_code", "vdd_run"])
    log |= scalars(folder / CARRIER / "run.log", ["bit_delay_us"])
    baseband = scalars(folder / BASEBAND / "run.log", ["vdd_run", "units_low", "units_high", "half_high"])
    if abs(log["vdd_run"] - baseband["vdd_run"]) > 1e-6:
        raise MeasureError(f"the static run is at {log['vdd_run']:g} V and the baseband run at {baseband['vdd_run']:g} V")
    return judge(log | baseband, read(folder / STATIC / "null.txt", needed=["v-sweep", "vdiff"]),
                 read(folder / BASEBAND / "tran.txt", needed=["time", "v(dout)", "v(amp2p)", "v(amp2n)"]),
                 read(folder / CARRIER / "carrier.txt", needed=["time", "v(detp)", "v(detn)"]))


def receiver_figures(folder):
    """Figures of the whole-receiver deck in folder, laid out as the bench's."""
    folder = Path(folder)
    log = scalars(folder / "run.log", ["gain_ac", "noise_out", "slice_code", "vdd_run", "bit_delay_us", "units_low",
                                       "units_high", "half_high"])
    return judge(log, read(folder / "null.txt", needed=["v-sweep", "vdiff"]),
                 read(folder / "tran.txt", needed=["time", "v(dout)", "v(xrx.amp2p)", "v(xrx.amp2n)"]),
                 read(folder / "carrier.txt", needed=["time", "v(xrx.detp)", "v(xrx.detn)"]), probe="xrx.")


def environment():
    """The run folder, header and netlist that signoff gives a command bench."""
    try:
        return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise MeasureError(f"{missing.args[0]} is not set; signoff runs this bench") from None


def taken(deck):
    """The row's parameters that a deck takes, the carrier step at its default unless the row sets it."""
    row = {"carrier_step": CARRIER_STEP} | parameters()
    return {name: value for name, value in row.items() if deck in ROW_PARAMETERS[name]}


def run():
    """The bench at signoff's corner and row: the static run, the carrier run, then the baseband run."""
    folder, header, netlist = environment()
    cpu = {}

    static, cpu["static"] = run_deck(STATIC, folder, header, netlist, taken(STATIC))
    found = scalars(static / "run.log", ["forced_current", "slice_code", "null_meas"])
    carrier, cpu["carrier"] = run_deck(CARRIER, folder, header, netlist,
                                       taken(CARRIER) | {"forced_current": found["forced_current"]})
    frequency = scalars(carrier / "run.log", ["carrier_hz"])["carrier_hz"]
    record = read(carrier / "carrier.txt", needed=["time", "v(detp)", "v(detn)"])
    grid, detp, detn = replay(record["time"], record["v(detp)"], record["v(detn)"], frequency)
    _, cpu["baseband"] = baseband_run(folder, header, netlist, grid, detp, detn, int(round(found["slice_code"])),
                                      int(numpy.floor(found["null_meas"])), logic=True)
    return figures(folder) | {f"{name}_cpu_s": seconds for name, seconds in cpu.items()}


def receiver():
    """The whole receiver with the carrier through every block, which the record compares with the bench."""
    folder, header, netlist = environment()
    run, seconds = run_deck(RECEIVER, folder, header, netlist, taken(RECEIVER), logic_inline())
    return receiver_figures(run) | {"receiver_cpu_s": seconds}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bulrush.measure.slice")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("run")
    commands.add_parser("receiver")
    finished = commands.add_parser("figures")
    finished.add_argument("folder")
    args = parser.parse_args(argv)
    try:
        found = {"run": run, "receiver": receiver}.get(args.command, lambda: figures(args.folder))()
    except MeasureError as error:
        print(f"slice: {error}", file=sys.stderr)
        return 1
    if args.command != "receiver":
        print(f"note: {NOTE}")
    for name, value in found.items():
        if isinstance(value, str):
            print(f"samples of {name[:-8]}: {value}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
