"""Tables that ngspice writes with wrdata, under wr_singlescale and wr_vecnames."""

import math
from pathlib import Path


class MeasureError(ValueError):
    pass


def read(path, needed=()):
    """{column name: list of floats}. A missing file, a garbled line or a missing column raises MeasureError."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no rows")
    names = lines[0]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: the first line is not a header of vector names (set wr_vecnames)")
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise MeasureError(f"{path}: a column name stands twice")
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values where the header has {len(names)}")
        for name, word in zip(names, words):
            if not _is_number(word) or not math.isfinite(float(word)):
                raise MeasureError(f"{path}:{number}: {word!r} is not a number")
            columns[name].append(float(word))
    if absent := [name for name in needed if name not in columns]:
        raise MeasureError(f"{path}: no column {', '.join(absent)} (has {', '.join(names)})")
    return columns


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True
