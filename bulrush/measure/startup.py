"""Start-up time of every bias current after a supply ramp or dip, from the startup bench's tables.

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
# the supply's return starts at its last sample within 1% of its lowest level, and a run whose supply falls
# no lower than 75% of its end value has neither a ramp nor a dip
RETURN_BAND = 0.01
DEEPEST_DIP = 0.75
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


def check_samples(time, values, name):
    time, values = numpy.asarray(time, float), numpy.asarray(values, float)
    if len(time) < 2 or len(time) != len(values):
        raise MeasureError(f"the transient needs two or more samples of time and {name}")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("the transient's time does not rise")
    if not 0 <= time[0] <= FIRST_POINT:
        raise MeasureError(f"the transient starts at {time[0]:.4g} s, not at the run's start")
    return time, values


def supply_return(time, supply):
    """Time at which the supply's last rise from its lowest level starts: 0 for a ramp from 0 V."""
    time, supply = check_samples(time, supply, "supply")
    final, peak, low = supply[-1], supply.max(), supply.min()
    if not final > 0 or final < (1 - RETURN_BAND) * peak:
        raise MeasureError(f"the supply ends at {final:.4g} V, below its peak of {peak:.4g} V, so it never returns")
    if low > DEEPEST_DIP * final:
        raise MeasureError(f"the supply falls no lower than {low:.4g} V of {final:.4g} V, so the ramp or dip is missing")
    return time[numpy.flatnonzero(supply <= low + RETURN_BAND * final)[-1]]


def after_return(time, current, start):
    """Time from start and current from the sample at start on, with the window checked."""
    time, current = check_samples(time, current, "current")
    if time[-1] - start < SHORTEST_WINDOW:
        raise MeasureError(f"the window ends {(time[-1] - start) * 1e6:.4g} us after the supply's return, "
                           f"short of {SHORTEST_WINDOW * 1e6:.4g} us")
    kept = time >= start
    return time[kept] - start, current[kept]


def start_time(time, current, target, start=0.0):
    """(time from start to the last upward crossing of target, True), or (window after start, False) when the
    current ends below it.

    A current above the target from start on, lifted by the start-up injection, starts at once.
    """
    time, current = after_return(time, current, start)
    below = numpy.flatnonzero(current < target)
    if len(below) == 0:
        return time[0], True
    last = below[-1]
    if last == len(time) - 1:
        return time[-1], False
    fraction = (target - current[last]) / (current[last + 1] - current[last])
    return time[last] + fraction * (time[last + 1] - time[last]), True


def settle_time(time, current, live, start=0.0, band=SETTLE_BAND):
    """(time from start after which the current stays within band of its live value, True), or (window after
    start, False)."""
    time, current = after_return(time, current, start)
    outside = numpy.flatnonzero(numpy.abs(current / live - 1) > band)
    if len(outside) == 0:
        return time[0], True
    last = outside[-1]
    if last == len(time) - 1:
        return time[-1], False
    return time[last + 1], True


def measure(folder):
    """{name: (target, time, settled)} for every bias current, {name: (time, settled)} within the settling band,
    and the time of the supply's return; every time but the return's counts from the return."""
    folder = Path(folder)
    operating = read(folder / OPERATING_POINT, needed=list(CURRENTS))
    transient = read(folder / TRANSIENT, needed=["time", "supply", *CURRENTS])
    time = transient["time"]
    start = supply_return(time, transient["supply"])
    found, settling = {}, {}
    for name in CURRENTS:
        live = live_current(operating, name)
        if live is None:
            # a circuit that can rest with its core dead has no live current to reach, so the window is its time
            window = after_return(time, transient[name], start)[0][-1]
            found[name] = (None, window, False)
            settling[name] = (window, False)
            continue
        found[name] = (SETTLED * live, *start_time(time, transient[name], SETTLED * live, start))
        settling[name] = settle_time(time, transient[name], live, start)
    return found, settling, start


def last(found):
    """The name of the current that reaches 90% last; one that never does is last."""
    return max(found.items(), key=lambda item: (not item[1][2], item[1][1]))[0]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m bulrush.measure.startup RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        found, settling, start = measure(argv[0])
    except MeasureError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print(f"times from the supply's return at {start * 1e6:.4g} us")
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
