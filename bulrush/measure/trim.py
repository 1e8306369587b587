"""Trim and DAC figures from the static code sweeps of the trim and dac benches.

    python3 -m bulrush.measure.trim trim RUN_FOLDER
    python3 -m bulrush.measure.trim dac RUN_FOLDER
"""

import argparse
import os
import sys
from pathlib import Path

import numpy

from .log import report, scalars
from .wrdata import MeasureError, read

CODES = numpy.arange(-16, 16)
TRIM_TEMP = 27.0


def check_codes(codes):
    """The sweep must hold every code from -16 to 15 once, in either order."""
    codes = numpy.asarray(codes, float)
    if len(codes) != len(CODES) or not numpy.array_equal(numpy.sort(numpy.round(codes)), CODES):
        raise MeasureError(f"the sweep holds {len(codes)} codes, not each of {CODES[0]} to {CODES[-1]} once")
    if numpy.max(numpy.abs(codes - numpy.round(codes))) > 1e-6:
        raise MeasureError("the sweep holds a code that is not a whole number")


def check_gain(gain):
    if not gain > 0:
        raise MeasureError(f"the gain from the detector output is {gain:.4g}, not positive")


def search_code(codes, difference):
    """The code that the test-mode search ends on: the largest code whose half-lowered threshold lies below the offset.

    difference is the latch-input difference with half high, which falls as the code rises; an offset below
    every threshold gives the lowest code. In normal mode, with half low, that code's threshold is the one
    nearest the offset.
    """
    check_codes(codes)
    order = numpy.argsort(numpy.asarray(codes, float))
    codes = numpy.round(numpy.asarray(codes, float)[order]).astype(int)
    difference = numpy.asarray(difference, float)[order]
    if not numpy.all(numpy.diff(difference) < 0):
        raise MeasureError("the latch-input difference does not fall at every code step, so no search ends on one code")
    above = codes[difference > 0]
    return int(above.max()) if len(above) else int(codes[0])


def trim_figures(null_codes, null_difference, trimmed, untrimmed, gain):
    """Code that the search ends on at 27 C, and the offsets after and before trim at the corner, in uV at the detector output.

    null_difference is the 27 C sweep with half high. trimmed and untrimmed are the latch-input differences at the
    corner temperature with half low, at that code and at code -2, whose threshold is zero.
    """
    check_gain(gain)
    return {"trim_code": search_code(null_codes, null_difference),
            "residual_uv": abs(trimmed) / gain * 1e6,
            "offset_untrimmed_uv": abs(untrimmed) / gain * 1e6}


def largest_step(codes, difference, gain):
    """Largest threshold step between adjacent codes, in uV at the detector output."""
    check_gain(gain)
    check_codes(codes)
    order = numpy.argsort(numpy.asarray(codes, float))
    steps = numpy.abs(numpy.diff(numpy.asarray(difference, float)[order])) / gain * 1e6
    return {"lsb_uv": float(steps.max()), "lsb_min_uv": float(steps.min())}


def check_temperature(measured, expected, name):
    measured = numpy.atleast_1d(numpy.asarray(measured, float))
    if numpy.ptp(measured) > 0.01:
        raise MeasureError(f"{name} changed temperature between its points")
    if expected is not None and abs(measured[0] - expected) > 0.01:
        raise MeasureError(f"{name} ran at {measured[0]:g} C, not {expected:g} C")


def trim(folder, corner_temp):
    folder = Path(folder)
    log = scalars(folder / "run.log", ["gain_ac", "trim_code", "vdiff_trim", "vdiff_zero", "temp_trim", "temp_zero"])
    null = read(folder / "sweep_27c.txt", needed=["v-sweep", "vdiff", "temperature"])
    check_temperature(null["temperature"], TRIM_TEMP, "the null sweep")
    check_temperature([log["temp_trim"], log["temp_zero"]], corner_temp, "the corner run")
    found = trim_figures(null["v-sweep"], null["vdiff"], log["vdiff_trim"], log["vdiff_zero"], log["gain_ac"])
    if found["trim_code"] != round(log["trim_code"]):
        raise MeasureError(f"the deck took code {log['trim_code']:g} at the corner, not the search's code {found['trim_code']}")
    return found


def dac(folder):
    folder = Path(folder)
    gain = scalars(folder / "run.log", ["gain_ac"])["gain_ac"]
    sweep = read(folder / "sweep.txt", needed=["v-sweep", "vdiff"])
    return largest_step(sweep["v-sweep"], sweep["vdiff"], gain)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bulrush.measure.trim")
    parser.add_argument("bench", choices=["trim", "dac"])
    parser.add_argument("folder")
    parser.add_argument("--temp", type=float, help="corner temperature in C, by default SIGNOFF_TEMP")
    args = parser.parse_args(argv)
    def compute():
        if args.bench == "dac":
            return dac(args.folder)
        temp = args.temp
        if temp is None and os.environ.get("SIGNOFF_TEMP"):
            temp = float(os.environ["SIGNOFF_TEMP"])
        return trim(args.folder, temp)

    return report(args.bench, compute)


if __name__ == "__main__":
    sys.exit(main())
