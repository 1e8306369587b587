"""Start-up time of the bias after a supply ramp, from the startup bench's tables.

    python3 -m bulrush.measure.startup RUN_FOLDER
"""

import sys
from pathlib import Path

import numpy

from .wrdata import MeasureError, read

SETTLED = 0.9
# The live stage-2 tail draws 0.8 to 1.3 uA at the corners and a dead core only leakage, so an operating point below this is no reference.
LIVE_FLOOR = 0.2e-6
SHORTEST_WINDOW = 40e-6
OPERATING_POINT = "startup_op.txt"
TRANSIENT = "startup_tran.txt"
CURRENT = "bias_current"


def live_current(table):
    """The operating-point current, which must be the live state and not leakage."""
    values = table[CURRENT]
    if len(values) != 1:
        raise MeasureError(f"the operating point table has {len(values)} rows, not one")
    current = values[0]
    if current < LIVE_FLOOR:
        raise MeasureError(f"the operating point draws {current * 1e9:.4g} nA, below the live floor of {LIVE_FLOOR * 1e9:.4g} nA: the core is dead")
    return current


def start_time(time, current, target):
    """(time of the last upward crossing of target, True) or (window length, False) when the current ends below it."""
    time, current = numpy.asarray(time, float), numpy.asarray(current, float)
    if len(time) < 2 or len(time) != len(current):
        raise MeasureError("the transient needs two or more samples of time and current")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("the transient's time does not rise")
    if time[0] != 0:
        raise MeasureError(f"the transient starts at {time[0]:.4g} s, not at the ramp's start")
    if time[-1] < SHORTEST_WINDOW:
        raise MeasureError(f"the window ends at {time[-1] * 1e6:.4g} us, short of {SHORTEST_WINDOW * 1e6:.4g} us")
    below = numpy.flatnonzero(current < target)
    if len(below) == 0:
        raise MeasureError("the current is above the target at the ramp's start, so the ramp is missing")
    last = below[-1]
    if last == len(time) - 1:
        return time[-1], False
    fraction = (target - current[last]) / (current[last + 1] - current[last])
    return time[last] + fraction * (time[last + 1] - time[last]), True


def measure(folder):
    folder = Path(folder)
    operating = read(folder / OPERATING_POINT, needed=[CURRENT])
    transient = read(folder / TRANSIENT, needed=["time", CURRENT])
    target = SETTLED * live_current(operating)
    return (target, *start_time(transient["time"], transient[CURRENT], target))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m bulrush.measure.startup RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        target, time, settled = measure(argv[0])
    except MeasureError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    if not settled:
        print(f"the bias current does not stay above {target * 1e9:.4g} nA (90% of its operating point) by the end of the window")
    print(f"t_start_us = {time * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
