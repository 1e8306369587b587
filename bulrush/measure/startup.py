"""Start-up time of every bias current after a supply ramp, from the startup bench's tables.

    python3 -m bulrush.measure.startup RUN_FOLDER
"""

import sys
from pathlib import Path

import numpy

from .wrdata import MeasureError, read

SETTLED = 0.9
SHORTEST_WINDOW = 40e-6
# a transient from uic writes its first point one solver step after the start
FIRST_POINT = 1e-9
RAMP_START = 0.1
SETTLE_BAND = 0.1
OPERATING_POINT = "startup_op.txt"
TRANSIENT = "startup_tran.txt"

# A dead core leaves each current at leakage, picoamperes, while the live ones are tens of nanoamperes or more,
# so an operating point below its floor is no reference.
CURRENTS = {"detector_tails": 0.5e-6, "vb_stack": 10e-9, "stage1": 0.2e-6, "stage2": 0.2e-6,
            "dac_reference": 10e-9, "dac_units": 10e-9}


def live_current(table, name):
    """The operating-point current, or None where it is leakage and the core rests dead."""
    values = table[name]
    if len(values) != 1:
        raise MeasureError(f"the operating point table has {len(values)} rows, not one")
    current = values[0]
    return current if current >= CURRENTS[name] else None


def check_ramp(time, supply):
    """The window must open on the supply ramp from 0 V."""
    time, supply = numpy.asarray(time, float), numpy.asarray(supply, float)
    if len(time) < 2 or len(time) != len(supply):
        raise MeasureError("the transient needs two or more samples of time and supply")
    if not supply[-1] > 0 or supply[0] > RAMP_START * supply[-1]:
        raise MeasureError(f"the supply starts at {supply[0]:.4g} V of {supply[-1]:.4g} V, so the ramp is missing")


def start_time(time, current, target):
    """(time of the last upward crossing of target, True) or (window length, False) when the current ends below it.

    A current above the target from the first sample on, lifted by the start-up injection, starts at that sample.
    """
    time, current = numpy.asarray(time, float), numpy.asarray(current, float)
    if len(time) < 2 or len(time) != len(current):
        raise MeasureError("the transient needs two or more samples of time and current")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("the transient's time does not rise")
    if not 0 <= time[0] <= FIRST_POINT:
        raise MeasureError(f"the transient starts at {time[0]:.4g} s, not at the ramp's start")
    if time[-1] < SHORTEST_WINDOW:
        raise MeasureError(f"the window ends at {time[-1] * 1e6:.4g} us, short of {SHORTEST_WINDOW * 1e6:.4g} us")
    below = numpy.flatnonzero(current < target)
    if len(below) == 0:
        return time[0], True
    last = below[-1]
    if last == len(time) - 1:
        return time[-1], False
    fraction = (target - current[last]) / (current[last + 1] - current[last])
    return time[last] + fraction * (time[last + 1] - time[last]), True


def settle_time(time, current, live, band=SETTLE_BAND):
    """(time after which the current stays within band of its live value, True), or (window length, False)."""
    time, current = numpy.asarray(time, float), numpy.asarray(current, float)
    outside = numpy.flatnonzero(numpy.abs(current / live - 1) > band)
    if len(outside) == 0:
        return time[0], True
    last = outside[-1]
    if last == len(time) - 1:
        return time[-1], False
    return time[last + 1], True


def measure(folder):
    """{name: (target, time, settled)} for every bias current, and {name: (time, settled)} within the settling band."""
    folder = Path(folder)
    operating = read(folder / OPERATING_POINT, needed=list(CURRENTS))
    transient = read(folder / TRANSIENT, needed=["time", "supply", *CURRENTS])
    check_ramp(transient["time"], transient["supply"])
    found, settling = {}, {}
    for name in CURRENTS:
        live = live_current(operating, name)
        if live is None:
            # a circuit that can rest with its core dead has no live current to reach, so the window is its time
            found[name] = (None, transient["time"][-1], False)
            settling[name] = (transient["time"][-1], False)
            continue
        found[name] = (SETTLED * live, *start_time(transient["time"], transient[name], SETTLED * live))
        settling[name] = settle_time(transient["time"], transient[name], live)
    return found, settling


def last(found):
    """The name of the current that reaches 90% last; one that never does is last."""
    return max(found.items(), key=lambda item: (not item[1][2], item[1][1]))[0]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m bulrush.measure.startup RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        found, settling = measure(argv[0])
    except MeasureError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for name, (target, time, settled) in found.items():
        if target is None:
            print(f"{name} is leakage at the operating point, below its live floor of {CURRENTS[name] * 1e9:.4g} nA: the core rests dead")
        elif not settled:
            print(f"{name} does not stay above {target * 1e9:.4g} nA (90% of its operating point) by the end of the window")
        print(f"t_{name}_us = {time * 1e6:.4g}")
    for name, (time, settled) in settling.items():
        if not settled:
            print(f"{name} is not within {SETTLE_BAND:.0%} of its operating point at the end of the window")
        print(f"t_{name}_settle_us = {time * 1e6:.4g}")
    slowest = last(found)
    print(f"last to reach 90%: {slowest}")
    print(f"t_start_us = {found[slowest][1] * 1e6:.4g}")
    print(f"t_settle_us = {max(time for time, _ in settling.values()) * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
