"""Slicing levels in the model: the level that suits a power, and the bit error rate of each level over the power.

    python3 -m bulrush.model.levels RUN_FOLDER OUT_RST [RUN_NAME]

RUN_FOLDER is a sign-off or sim folder whose spec/model/CORNER runs hold the model bench's slicing_levels.csv.
"""

import csv
import math
import re
import statistics
import sys
from typing import NamedTuple

from .. import datasheet
from ..measure.wrdata import MeasureError

CORNERS = ("tt", "ss_cold", "ff_hot")
TARGET_BER = 1e-3
# a bit errs when either of its two samples does, and half the bits are '1's, so the rate is about the sum of
# one '1' sample's and one '0' sample's error; a level half way across the opening needs each at half the target
TARGET_SIGMA = statistics.NormalDist().inv_cdf(1 - TARGET_BER / 2)
COLUMNS = ["power_dbm", "carrier_hz", "slice_level", "bit_errors", "bits", "one_errors", "ones",
           "bit_error_rate", "margin_one_sigma", "margin_zero_sigma"]
POINT = re.compile(r"^ber_point (\S+) (\S+) (\d+) (\d+) (\d+) (\d+) (\d+) (\S+) (\S+)$", re.MULTILINE)


class Point(NamedTuple):
    dbm: float
    hz: float
    level: int
    errors: int
    bits: int
    one_errors: int
    ones: int
    margin_one_uv: float
    margin_zero_uv: float

    @property
    def rate(self):
        return self.errors / self.bits


def points(output):
    """The model bench's ber_point lines; a bit count that does not add up raises MeasureError."""
    found = []
    for match in POINT.finditer(output):
        try:
            point = Point(float(match[1]), float(match[2]), *map(int, match.groups()[2:7]), float(match[8]), float(match[9]))
        except ValueError:
            raise MeasureError(f"the model run printed a garbled bit error count: {match[0]!r}") from None
        if not (0 < point.ones < point.bits and point.one_errors <= point.errors <= point.bits
                and point.errors - point.one_errors <= point.bits - point.ones):
            raise MeasureError(f"the model run's counts do not add up, or held no '1' or no '0': {match[0]!r}")
        found.append(point)
    if not found:
        raise MeasureError("the model run printed no bit error counts")
    return found


def margins(point, noise_uv):
    """Smallest '1' and '0' margins of a point, in sigma of the noise estimate at the detector output."""
    if not noise_uv > 0:
        raise MeasureError(f"the noise estimate is {noise_uv:.4g} uV, not positive")
    return point.margin_one_uv / noise_uv, point.margin_zero_uv / noise_uv


def power_short_db(opening_sigma):
    """The rise of input power that widens an opening to twice TARGET_SIGMA, since a square-law detector's
    output, and with it the distance from a '0' to a '1', follows the power; zero where it is wide enough.
    """
    if not opening_sigma > 0:
        raise MeasureError(f"the opening between '0' and '1' is {opening_sigma:.3g} sigma, so no level slices there")
    return max(0.0, 10 * math.log10(2 * TARGET_SIGMA / opening_sigma))


def choose(candidates, noise_uv):
    """The point, one a level at one power, with the fewest bit errors; among equal counts, the one whose
    smaller margin is the larger. Also whether it lies at the end of the levels tried with its margins leaning
    beyond, where a level outside them could do better.
    """
    if not candidates:
        raise MeasureError("no slicing level to choose from")
    if len({(point.dbm, point.hz) for point in candidates}) != 1:
        raise MeasureError("the slicing levels to choose from are not at one power and carrier")
    levels = [point.level for point in candidates]
    if len(set(levels)) != len(levels):
        raise MeasureError("a slicing level stands twice among those to choose from")
    best = min(candidates, key=lambda point: (point.rate, -min(margins(point, noise_uv))))
    one, zero = margins(best, noise_uv)
    return best, best.level == max(levels) and one > zero or best.level == min(levels) and zero > one


def lowest_held(rates, target=TARGET_BER):
    """The lowest of (power, rate) pairs from which the rate is at most target at every higher power, or None."""
    ordered = sorted(rates)
    if len({power for power, _ in ordered}) != len(ordered):
        raise MeasureError("a power stands twice at one slicing level")
    lowest = None
    for power, rate in reversed(ordered):
        if rate > target:
            break
        lowest = power
    return lowest


def write(path, rows, noise_uv, note):
    with open(path, "w", newline="") as file:
        file.write(f"# {note}\n")
        writer = csv.writer(file)
        writer.writerow(COLUMNS)
        for point in rows:
            one, zero = margins(point, noise_uv)
            writer.writerow([f"{point.dbm:.1f}", f"{point.hz:.4e}", point.level, point.errors, point.bits,
                             point.one_errors, point.ones, f"{point.rate:.4g}", f"{one:.3f}", f"{zero:.3f}"])


def read(path):
    """Rows of a slicing_levels.csv as dictionaries of numbers; a missing file, column or number raises."""
    columns = datasheet.table(path, COLUMNS)
    rows = [dict(zip(COLUMNS, values)) for values in zip(*(columns[name] for name in COLUMNS))]
    if not all(math.isfinite(value) for row in rows for value in row.values()):
        raise MeasureError(f"{path}: a value is not finite")
    return rows


def table_rst(corner, rows):
    """A list-table of one corner: a row a power, a column a level, each cell the bit error rate."""
    levels = sorted({int(row["slice_level"]) for row in rows})
    powers = sorted({row["power_dbm"] for row in rows})
    cells = {(row["power_dbm"], int(row["slice_level"])): row for row in rows}
    if len(cells) != len(rows) or len(cells) != len(levels) * len(powers):
        raise MeasureError(f"{corner}: the table does not hold exactly one point a power and level")
    bits = {int(row["bits"]) for row in rows}
    lines = [f".. list-table:: Bit error rate of the model at {corner}, {', '.join(map(str, sorted(bits)))} bits a point,"
             " noise estimated from .noise",
             "   :header-rows: 1", "", "   * - Power (dBm)"]
    lines += [f"     - Level {level}" for level in levels]
    for power in powers:
        lines.append(f"   * - {power:.0f}")
        lines += [f"     - {cells[power, level]['bit_error_rate']:.3g}" for level in levels]
    lines.append(f"   * - At most {TARGET_BER:g} from")
    for level in levels:
        held = lowest_held([(power, cells[power, level]["bit_error_rate"]) for power in powers])
        lines.append("     - none" if held is None else f"     - {held:.0f} dBm")
    return "\n".join(lines) + "\n"


def main(argv=None):
    given = datasheet.arguments(argv, "python3 -m bulrush.model.levels RUN_FOLDER OUT_RST [RUN_NAME]")
    if given is None:
        return 2
    folder, out, name = given
    try:
        found = [(corner, folder / "spec" / "model" / corner / "slicing_levels.csv") for corner in CORNERS]
        found = [(corner, path) for corner, path in found if path.parent.is_dir()]
        if not found:
            raise MeasureError(f"{folder}: no model run at {', '.join(CORNERS)}")
        parts = [f".. generated by python3 -m bulrush.model.levels from the slicing level tables of the {name};"
                 " do not edit", ""]
        for corner, path in found:
            parts.append(table_rst(corner, read(path)))
    except MeasureError as error:
        print(f"levels: {error}", file=sys.stderr)
        return 1
    out.write_text("\n".join(parts))
    return 0


if __name__ == "__main__":
    sys.exit(main())
