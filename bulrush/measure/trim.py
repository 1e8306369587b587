"""Trim figures from the latch trials of the trim bench, and the DAC step from the dac bench's code sweep.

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
TRIM_SUPPLY = 1.8
# stages of the trim deck after the null: (supply, True for the trimmed code, False for code -2)
READS = {1: (1.62, True), 2: (1.62, False), 3: (1.98, True), 4: (1.98, False)}
ZERO_CODE = -2
# the deck's 0.2 mV resolution at the latch inputs, about 4 uV at the detector output, and room for rounding
BRACKET = 0.25e-3
TRIAL_COLUMNS = ["trial", "stage_run", "code_run", "half_run", "current_run", "dout_run", "supply_run", "temp_run",
                 "det_run", "latch_run"]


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


def decisions(dout, supply, where):
    """1 or 0 for each trial's dout at the end of its clock edge; a level between the rails is an error."""
    dout, supply = numpy.asarray(dout, float), numpy.asarray(supply, float)
    middle = (dout > 0.1 * supply) & (dout < 0.9 * supply)
    if numpy.any(middle):
        raise MeasureError(f"dout sits at {dout[middle][0]:.3g} V, between the rails, after a trial {where}")
    return (dout >= 0.9 * supply).astype(int)


def null_code(codes, decided):
    """The code that the test-mode search ends on: the largest code whose decision with half high is 1, or -16.

    The trials must show the flip itself: a 0 at the next code up, unless the code is 15, and a 0 at -16 where
    no code gives 1. A 1 above a 0 means that the decisions are not monotonic.
    """
    codes = numpy.round(numpy.asarray(codes, float)).astype(int)
    decided = numpy.asarray(decided, int)
    if len(codes) == 0:
        raise MeasureError("the null search made no trial")
    if numpy.any((codes < CODES[0]) | (codes > CODES[-1])):
        raise MeasureError(f"a null trial lies outside codes {CODES[0]} to {CODES[-1]}")
    ones, zeros = codes[decided == 1], codes[decided == 0]
    if len(ones) and len(zeros) and ones.max() >= zeros.min():
        raise MeasureError(f"code {ones.max()} decides 1 and code {zeros.min()} decides 0, so the decisions are not monotonic")
    if not len(ones):
        if CODES[0] not in zeros:
            raise MeasureError(f"no null trial decides 1, and code {CODES[0]} was not tried")
        return int(CODES[0])
    code = int(ones.max())
    if code < CODES[-1] and code + 1 not in zeros:
        raise MeasureError(f"code {code} decides 1, but code {code + 1} was not tried")
    return code


def flip_offset(latch, det, decided, det_zero):
    """Offset at the decision, in V at the detector output: the forced shift of the detector output at which the
    latch's decision changes, between the two trials that bracket the change, less the unforced level."""
    latch, det, decided = (numpy.asarray(values, float) for values in (latch, det, decided))
    ones, zeros = decided == 1, decided == 0
    if not numpy.any(ones) or not numpy.any(zeros):
        side = "above" if not numpy.any(ones) else "below"
        raise MeasureError(f"the decisions never change: the flip lies {side} every trial")
    high = int(numpy.flatnonzero(ones)[numpy.argmin(latch[ones])])
    low = int(numpy.flatnonzero(zeros)[numpy.argmax(latch[zeros])])
    if latch[low] >= latch[high]:
        raise MeasureError(f"a 0 at {latch[low] * 1e3:.4g} mV lies above a 1 at {latch[high] * 1e3:.4g} mV at the latch inputs")
    if latch[high] - latch[low] > BRACKET:
        raise MeasureError(f"the trials leave the flip within {(latch[high] - latch[low]) * 1e3:.3g} mV at the latch inputs, "
                           f"not {BRACKET * 1e3:g} mV")
    if not det[high] > det[low]:
        raise MeasureError("the detector output does not rise with the latch input between the bracketing trials")
    return (det[low] + det[high]) / 2 - det_zero


def stage_two_offset(latch, det, latch_zero, det_zero):
    """Offset at the stage-2 outputs, in V at the detector output: where the latch-input difference is zero, by the
    slope of the stage's trials."""
    latch, det = numpy.asarray(latch, float), numpy.asarray(det, float)
    if len(det) < 2 or numpy.ptp(det) <= 0:
        raise MeasureError("the trials of a read hold fewer than two detector levels")
    gain = float(numpy.polyfit(det, latch, 1)[0])
    check_gain(gain)
    return -latch_zero / gain, gain


def check_levels(values, expected, name, tolerance):
    values = numpy.atleast_1d(numpy.asarray(values, float))
    if expected is not None and numpy.any(numpy.abs(values - expected) > tolerance):
        raise MeasureError(f"{name} ran at {values[numpy.argmax(numpy.abs(values - expected))]:g}, not {expected:g}")


def trim_figures(trials, stages, corner_temp):
    """Code of the static null at 27 C and 1.8 V, and the offsets at the latch's decision after and before trim at
    the run temperature and both supply ends, in uV at the detector output; the worst supply end is the figure."""
    stage = numpy.round(numpy.asarray(trials["stage_run"], float)).astype(int)
    if set(stage) != {0, *READS}:
        raise MeasureError(f"the trials hold stages {sorted(set(stage))}, not 0 to {max(READS)}")
    if len(stages["det_zero"]) != 1 + len(READS):
        raise MeasureError(f"the deck wrote {len(stages['det_zero'])} stage levels, not {1 + len(READS)}")
    column = {name: numpy.asarray(trials[name], float) for name in TRIAL_COLUMNS}
    decided = decisions(column["dout_run"], column["supply_run"], "of the trim")

    null = stage == 0
    check_levels(column["temp_run"][null], TRIM_TEMP, "the null search", 0.01)
    check_levels(column["supply_run"][null], TRIM_SUPPLY, "the null search", 1e-3)
    check_levels(column["half_run"][null], 1, "half in the null search", 0)
    code = null_code(column["code_run"][null], decided[null])

    found = {"trim_code": code}
    residual, untrimmed, stage_two, latch_share = [], [], [], []
    for number, (supply, trimmed) in READS.items():
        read = stage == number
        level = f"{supply:.2f}".replace(".", "v")
        where = f"at {supply:g} V and code {code if trimmed else ZERO_CODE}"
        check_levels(column["temp_run"][read], corner_temp, f"the read {where}", 0.01)
        check_levels(column["supply_run"][read], supply, f"the read {where}", 1e-3)
        check_levels(column["half_run"][read], 0, f"half in the read {where}", 0)
        check_levels(column["code_run"][read], code if trimmed else ZERO_CODE, f"the code of the read {where}", 0)
        det_zero, latch_zero = stages["det_zero"][number], stages["latch_zero"][number]
        offset = flip_offset(column["latch_run"][read], column["det_run"][read], decided[read], det_zero)
        found[f"{'residual' if trimmed else 'untrimmed'}_{level}_uv"] = offset * 1e6
        if trimmed:
            zero, gain = stage_two_offset(column["latch_run"][read], column["det_run"][read], latch_zero, det_zero)
            residual.append(offset)
            stage_two.append(zero)
            latch_share.append(offset - zero)
            found[f"gain_dc_{level}"] = gain
        else:
            untrimmed.append(offset)
    found["residual_uv"] = max(abs(value) for value in residual) * 1e6
    found["offset_untrimmed_uv"] = max(abs(value) for value in untrimmed) * 1e6
    found["stage2_residual_uv"] = max(abs(value) for value in stage_two) * 1e6
    found["latch_share_uv"] = max(latch_share, key=abs) * 1e6
    return found


def largest_step(codes, difference, gain):
    """Largest threshold step between adjacent codes, in uV at the detector output."""
    check_gain(gain)
    check_codes(codes)
    order = numpy.argsort(numpy.asarray(codes, float))
    steps = numpy.abs(numpy.diff(numpy.asarray(difference, float)[order])) / gain * 1e6
    return {"lsb_uv": float(steps.max()), "lsb_min_uv": float(steps.min())}


def trim(folder, corner_temp):
    folder = Path(folder)
    log = scalars(folder / "run.log", ["trim_code", "gain_ac"])
    check_gain(log["gain_ac"])
    trials = read(folder / "trials.txt", needed=TRIAL_COLUMNS)
    stages = read(folder / "stages.txt", needed=["det_zero", "latch_zero"])
    found = trim_figures(trials, stages, corner_temp)
    if found["trim_code"] != round(log["trim_code"]):
        raise MeasureError(f"the deck read at code {log['trim_code']:g}, not at the null search's code {found['trim_code']}")
    return found | {"gain_ac": log["gain_ac"]}


def dac(folder):
    folder = Path(folder)
    gain = scalars(folder / "run.log", ["gain_ac"])["gain_ac"]
    sweep = read(folder / "sweep.txt", needed=["v-sweep", "vdiff"])
    return largest_step(sweep["v-sweep"], sweep["vdiff"], gain)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bulrush.measure.trim")
    parser.add_argument("bench", choices=["trim", "dac"])
    parser.add_argument("folder")
    parser.add_argument("--temp", type=float, help="run temperature in C, by default SIGNOFF_TEMP")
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
