"""Latch figures from the latch bench: input-referred offset, the same at the detector output, and decision time.

    python3 -m bulrush.measure.latch RUN_FOLDER
"""

import argparse
import sys
from pathlib import Path

from .log import report, scalars
from .wrdata import MeasureError

# gain from the detector output to the latch inputs on the nominal die at tt: gain_ac of the trim bench,
# signoff sim at tt with no mismatch, schematic stage 2 and extracted stage 1
NOMINAL_GAIN = 52.6
SWING_MV = 1.0
SWING_TOLERANCE = 0.05
NAMES = ["offset_mv", "t_decide_1mv_ns", "first_decision", "swing_minus_mv", "swing_plus_mv", "i_latch_ua",
         "undecided_trials"]


def latch_figures(log):
    """Offset in mV at the latch inputs and in uV at the detector output, and the slower of the two decisions."""
    if log["undecided_trials"] != 0:
        raise MeasureError(f"dout sat between the rails at the end of {log['undecided_trials']:g} search trials")
    if log["first_decision"] != 1:
        raise MeasureError("the first decision, 1 mV above the flip, is not 1, so the next one does not start from 1")
    for name, sign in (("swing_minus_mv", -1), ("swing_plus_mv", 1)):
        if abs(log[name] - sign * SWING_MV) > SWING_TOLERANCE * SWING_MV:
            raise MeasureError(f"the input sits {log[name]:.4g} mV from the flip, not {sign * SWING_MV:g} mV")
    if not log["t_decide_1mv_ns"] > 0:
        raise MeasureError(f"the decision time is {log['t_decide_1mv_ns']:.4g} ns, not positive")
    return {"offset_mv": log["offset_mv"], "offset_det_uv": log["offset_mv"] / NOMINAL_GAIN * 1e3,
            "t_decide_1mv_ns": log["t_decide_1mv_ns"], "i_latch_ua": log["i_latch_ua"]}


def latch(folder):
    return latch_figures(scalars(Path(folder) / "run.log", NAMES))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bulrush.measure.latch")
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    return report("latch", lambda: latch(args.folder))


if __name__ == "__main__":
    sys.exit(main())
