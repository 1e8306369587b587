"""Constants of bw_logic that the benches and measurements follow."""

import re
from pathlib import Path

from .measure.wrdata import MeasureError

LOGIC = Path(__file__).resolve().parent.parent / "rtl" / "bw_logic.sv"


def localparam(name, path=LOGIC):
    """The value of an integer localparam of the logic."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = re.findall(rf"^\s*localparam int {name} = (\d+);", path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{path}: no single localparam {name}")
    return int(found[0])
