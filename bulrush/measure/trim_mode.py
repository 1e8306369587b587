"""Trim mode on transistors: the code that bw_logic shifts out against the static sweep of the same die,
and the residual offset through the latch once that code is stored.

    python3 -m bulrush.measure.trim_mode run              the trim_mode bench, from signoff's environment
    python3 -m bulrush.measure.trim_mode figures FOLDER   figures of a finished run
"""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

from .. import rtl
from .log import report, scalars
from .slice import null_code
from .wrdata import MeasureError, read

TRIM_TEMP = 27.0
CODE_BITS = 5
CODE_RANGE = (-16, 15)
# the tester sets the forced offset on a falling edge and reads it after three rising edges
SETTLED = 1.0e-6
READ_DELAY = 0.2e-6
# bw_logic drives the written-back code three clocks after test_en falls, and one more clock is allowed
NORMAL_DELAY_CLOCKS = 4
# the two decks must agree on the operating point with every DAC line low
SAME_DIE = {"die_det": 2e-6, "die_amp1": 0.2e-3, "die_amp2": 0.2e-3}

STATIC_DECK = "benches/trim_mode_static.sp"
TRANSIENT_DECK = "benches/trim_mode.sp"
TESTER = "build/rtl/trim_mode.vvp"
TESTER_SOURCES = ("rtl/trim_mode_tester.sv", "rtl/bw_logic.sv")
TRANSIENT_COLUMNS = ["time", "v(clk)", "v(dout)", "v(half)", "units", "v(test_out)", "v(test_valid)", "v(test_en)",
                     "v(force_code)"]
# ngspice goes on after these, so its exit status alone does not show them
LOG_FAULTS = ("error", "mismatched xspice", "has already run", "transient op started", "timestep too small",
              "gmin stepping failed", "source stepping failed")


def check_time(time):
    """Time may stand still where ngspice writes an event of the logic, but it must never fall."""
    if numpy.any(numpy.diff(time) < 0):
        raise MeasureError("the transient's time falls")


def rising_edges(time, clock, vdd):
    """Times at which the clock rises through half the supply."""
    time, clock = numpy.asarray(time, float), numpy.asarray(clock, float)
    if len(time) < 2 or len(time) != len(clock):
        raise MeasureError("the clock record needs two or more samples of time and level")
    check_time(time)
    level = clock - vdd / 2
    index = numpy.flatnonzero((level[:-1] < 0) & (level[1:] >= 0))
    return time[index] - level[index] * (time[index + 1] - time[index]) / (level[index + 1] - level[index])


def falling_crossings(time, signal, vdd):
    time, signal = numpy.asarray(time, float), numpy.asarray(signal, float)
    level = signal - vdd / 2
    index = numpy.flatnonzero((level[:-1] >= 0) & (level[1:] < 0))
    return time[index + 1]


def logic_levels(time, signal, instants, vdd, name):
    """0 or 1 at each instant; a level between the rails is an error."""
    values = numpy.interp(instants, time, signal)
    middle = (values > 0.1 * vdd) & (values < 0.9 * vdd)
    if numpy.any(middle):
        where = numpy.asarray(instants)[middle][0]
        raise MeasureError(f"{name} sits between the rails at {where * 1e6:.4g} us")
    return (values >= 0.9 * vdd).astype(int)


def check_held(time, clock, dout, vdd):
    """dout must still hold the last decision when the clock crosses half the supply, where bw_logic samples it."""
    edges = rising_edges(time, clock, vdd)
    if len(edges) < 2:
        raise MeasureError("the run holds fewer than two clock edges")
    decided = logic_levels(time, dout, edges[:-1] + READ_DELAY, vdd, "dout")
    values = numpy.interp(edges[1:], time, dout)
    held = numpy.where(decided == 1, values >= 0.9 * vdd, values <= 0.1 * vdd)
    if not numpy.all(held):
        where = edges[1:][~held][0]
        raise MeasureError(f"dout leaves its decision before the clock edge at {where * 1e6:.4g} us, where bw_logic samples it")


def shifted_code(time, clock, test_out, test_valid, vdd):
    """The two's complement code on test_out, msb first, over the periods in which test_valid is high."""
    edges = rising_edges(time, clock, vdd)
    middle = edges[:-1] + numpy.diff(edges) / 2
    valid = logic_levels(time, test_valid, middle, vdd, "test_valid")
    periods = numpy.flatnonzero(valid)
    if len(periods) != CODE_BITS or numpy.any(numpy.diff(periods) != 1):
        raise MeasureError(f"test_valid is high in {len(periods)} periods, not in {CODE_BITS} running periods")
    bits = logic_levels(time, test_out, middle[periods], vdd, "test_out")
    value = int("".join(str(bit) for bit in bits), 2)
    return value - (1 << CODE_BITS) if bits[0] else value


def normal_mode_start(time, test_en, half, edges, vdd):
    """Time from which the stored code drives the DAC with half low: some clocks after test_en falls."""
    time = numpy.asarray(time, float)
    entries = rising_edges(time, test_en, vdd)
    exits = falling_crossings(time, test_en, vdd)
    if len(entries) != 1 or len(exits) != 1 or exits[0] < entries[0]:
        raise MeasureError(f"test_en rises {len(entries)} and falls {len(exits)} times, not once each in that order")
    later = edges[edges > exits[0]]
    if len(later) <= NORMAL_DELAY_CLOCKS:
        raise MeasureError("the run ends before the logic leaves test mode")
    start = later[NORMAL_DELAY_CLOCKS - 1]
    if logic_levels(time, half, [start], vdd, "half")[0] != 0:
        raise MeasureError(f"half is still high {NORMAL_DELAY_CLOCKS} clocks after test_en falls")
    return start


def first_move(time, half, units, edges, vdd):
    """Rising clock edges from half's rise in test mode to the first move of the DAC units, which ends the ready wait."""
    time, units = numpy.asarray(time, float), numpy.asarray(units, float)
    rises = rising_edges(time, half, vdd)
    if len(rises) != 1:
        raise MeasureError(f"half rises {len(rises)} times, not once")
    after = time >= rises[0]
    moved = numpy.flatnonzero(after & (numpy.abs(units - numpy.interp(rises[0], time, units)) > 0.5))
    if len(moved) == 0:
        raise MeasureError("the DAC units never move in test mode")
    return int(numpy.count_nonzero((edges > rises[0]) & (edges < time[moved[0]])))


def dac_code(time, units, start):
    """The DAC code from start to the end of the run, from the units switched on; it must hold still."""
    time, units = numpy.asarray(time, float), numpy.asarray(units, float)
    held = units[time >= start]
    if len(held) == 0:
        raise MeasureError("the run ends before normal mode")
    if numpy.ptp(held) > 0.05 or abs(held[0] - round(held[0])) > 0.05:
        raise MeasureError(f"the DAC units move between {held.min():.3g} and {held.max():.3g} in normal mode")
    return int(round(held[0])) - 16


def settled_decisions(time, clock, dout, force_code, vdd, start):
    """(forced code, decision) at each rising edge after start whose forced code held for SETTLED before it."""
    time, force_code = numpy.asarray(time, float), numpy.asarray(force_code, float)
    pairs = []
    for edge in rising_edges(time, clock, vdd):
        if edge - SETTLED < start:
            continue
        window = (time >= edge - SETTLED) & (time <= edge)
        held = numpy.concatenate([force_code[window], numpy.interp([edge - SETTLED, edge], time, force_code)])
        if numpy.ptp(held) > 0.01:
            continue
        if edge + READ_DELAY > time[-1]:
            break
        decision = logic_levels(time, dout, [edge + READ_DELAY], vdd, "dout")[0]
        pairs.append((int(round(held[0])), int(decision)))
    return pairs


def threshold_code(pairs):
    """Forced code at which the decisions change: halfway between the highest 0 and the lowest 1, or the one code
    that gives both, where the input sits so near the threshold that the latch's memory of its last decision tips it."""
    zeros = [code for code, decision in pairs if decision == 0]
    ones = [code for code, decision in pairs if decision == 1]
    if not zeros or not ones:
        side = "above" if not ones else "below"
        raise MeasureError(f"the decisions never change: the threshold lies {side} the forced range")
    low, high = max(zeros), min(ones)
    if low > high:
        raise MeasureError(f"a 0 at code {low} lies above a 1 at code {high}, so the decisions are not monotonic")
    if high - low > 1:
        raise MeasureError(f"the search left codes {low} to {high} apart, so the threshold is not resolved")
    return (low + high) / 2


def calibration(current, detector):
    """The forced current's offset at the detector output, as a function interpolated over the calibration sweep."""
    current, detector = numpy.asarray(current, float), numpy.asarray(detector, float)
    if len(current) < 3 or len(current) != len(detector):
        raise MeasureError("the calibration needs three or more points")
    order = numpy.argsort(current)
    current, detector = current[order], detector[order]
    zero = int(numpy.argmin(numpy.abs(current)))
    if not current[0] < 0 < current[-1] or abs(current[zero]) > 1e-6 * (current[-1] - current[0]):
        raise MeasureError("the calibration must run from a negative current through zero to a positive one")
    current[zero] = 0.0
    shift = detector - detector[zero]
    if numpy.any(numpy.diff(shift) <= 0):
        raise MeasureError("the detector output does not rise with the forced current")

    def offset(value):
        if not current[0] <= value <= current[-1]:
            raise MeasureError(f"{value * 1e9:.4g} nA lies outside the calibration, {current[0] * 1e9:.4g} to {current[-1] * 1e9:.4g} nA")
        return float(numpy.interp(value, current, shift))

    return offset


def gain_and_step(codes, null_difference, detector, latch, static):
    """Gain from the detector output to the latch input, and the DAC step at the static code, referred to the detector."""
    gain = float(numpy.polyfit(numpy.asarray(detector, float), numpy.asarray(latch, float), 1)[0])
    if not gain > 0:
        raise MeasureError(f"the gain from the detector output is {gain:.4g}, not positive")
    codes, null_difference = numpy.asarray(codes, float), numpy.asarray(null_difference, float)
    order = numpy.argsort(codes)
    codes, null_difference = codes[order], null_difference[order]
    index = int(numpy.flatnonzero(numpy.round(codes) == min(static, CODE_RANGE[1] - 1))[0])
    step = abs(null_difference[index + 1] - null_difference[index]) / gain
    return gain, step


def check_log(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if any(fault in line.lower() for fault in LOG_FAULTS):
            raise MeasureError(f"{path}:{number}: {line.strip()}")


def same_die(static, transient):
    for name, limit in SAME_DIE.items():
        if abs(static[name] - transient[name]) > limit:
            raise MeasureError(f"{name} is {static[name]:.6g} V in the static deck and {transient[name]:.6g} V in the transient, "
                               "so the two decks did not draw the same die")


def figures(folder, ready=None):
    folder = Path(folder)
    ready = rtl.localparam("READY") if ready is None else ready
    check_log(folder / "static.log")
    check_log(folder / "tran.log")
    static_log = scalars(folder / "static.log", ["die_det", "die_amp1", "die_amp2", "static_temp", "static_code"])
    transient_log = scalars(folder / "tran.log", ["die_det", "die_amp1", "die_amp2", "force_gain", "vdd_run"])
    if abs(static_log["static_temp"] - TRIM_TEMP) > 0.01:
        raise MeasureError(f"the static deck ran at {static_log['static_temp']:g} C, not at the trim temperature of {TRIM_TEMP:g} C")
    same_die(static_log, transient_log)

    null = read(folder / "null.txt", needed=["v-sweep", "vdiff"])
    static = null_code(null["v-sweep"], null["vdiff"])
    if static != round(static_log["static_code"]):
        raise MeasureError(f"the static deck calibrated at code {static_log['static_code']:g}, not at the null code {static}")
    force = read(folder / "force.txt", needed=["i-sweep", "det", "latch"])
    offset = calibration(force["i-sweep"], force["det"])
    gain, step = gain_and_step(null["v-sweep"], null["vdiff"], force["det"], force["latch"], static)

    tran = read(folder / "tran.txt", needed=TRANSIENT_COLUMNS)
    vdd = transient_log["vdd_run"]
    time = numpy.array(tran["time"])
    check_held(time, tran["v(clk)"], tran["v(dout)"], vdd)
    shifted = shifted_code(time, tran["v(clk)"], tran["v(test_out)"], tran["v(test_valid)"], vdd)
    edges = rising_edges(time, tran["v(clk)"], vdd)
    wait = first_move(time, tran["v(half)"], tran["units"], edges, vdd)
    if wait < ready:
        raise MeasureError(f"the search moved the DAC {wait} clocks after half rose, within the ready wait of {ready}")
    start = normal_mode_start(time, tran["v(test_en)"], tran["v(half)"], edges, vdd)
    stored = dac_code(time, tran["units"], start)
    if stored != shifted:
        raise MeasureError(f"the DAC holds code {stored} in normal mode, not the shifted code {shifted}")
    pairs = settled_decisions(time, tran["v(clk)"], tran["v(dout)"], tran["v(force_code)"], vdd, start)
    crossing = threshold_code(pairs)
    residual = offset(crossing * transient_log["force_gain"])

    return {"code_shifted": shifted, "code_static": static, "code_difference": shifted - static,
            "residual_uv": abs(residual) * 1e6, "residual_signed_uv": residual * 1e6,
            "residual_steps": residual / step, "step_uv": step * 1e6, "gain": gain,
            "force_step_uv": (offset(transient_log["force_gain"]) - offset(-transient_log["force_gain"])) / 2 * 1e6,
            "decisions": len(pairs), "first_move_clocks": wait}


def run_deck(template, output, header, netlist, root, folder):
    """Writes template with signoff's header and cells into the run folder, runs it, and fails on any ngspice fault."""
    lines = (root / template).read_text().splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}"]
    deck += [line.replace("$ROOT", str(root)) for line in lines[1:]]
    (folder / f"{output}.sp").write_text("\n".join(deck) + "\n")
    with open(folder / f"{output}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", f"{output}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise MeasureError(f"ngspice exited with {status} on {output}.sp")
    check_log(folder / f"{output}.log")


def run():
    """The bench: the static deck, then the transient deck, on one sample and its mismatch, then the figures."""
    root = Path.cwd()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        raise MeasureError(f"{missing.args[0]} is not set; signoff runs this bench") from None
    if abs(temp - TRIM_TEMP) > 0.01:
        raise MeasureError(f"the trim runs at {TRIM_TEMP:g} C, and this run is at {temp:g} C")
    tester = root / TESTER
    if not tester.is_file():
        raise MeasureError(f"{TESTER} is missing; make tester builds it")
    if any((root / source).stat().st_mtime > tester.stat().st_mtime for source in TESTER_SOURCES):
        raise MeasureError(f"{TESTER} is older than its sources; make tester builds it again")
    shutil.copy(root / ".spiceinit", folder / ".spiceinit")
    run_deck(STATIC_DECK, "static", header, netlist, root, folder)
    run_deck(TRANSIENT_DECK, "tran", header, netlist, root, folder)
    return figures(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bulrush.measure.trim_mode")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("run")
    finished = commands.add_parser("figures")
    finished.add_argument("folder")
    args = parser.parse_args(argv)
    return report("trim_mode", run if args.command == "run" else lambda: figures(args.folder))


if __name__ == "__main__":
    sys.exit(main())
