import math

import gdstk

from layout import devices
from layout.devices import Pad, rect

# circuit, as in circuits/bw_dac.sp
REFERENCE_UNITS = 46
STEERED_UNITS = 31
TRIM_UNITS = 1
FIXED_UNITS = 3
UNIT_W, UNIT_L = 2.0, 16.0
SWITCH_W, SWITCH_L = 0.42, 0.15
INVERTER_W, INVERTER_L = 0.42, 0.5

# unit array: active columns, and a ring of shorted dummies around it
COLUMNS = 9
CELL_PITCH_X = 18.5
CELL_PITCH_Y = 4.2

# one array cell, in um from its lower-left corner
VSS_RAIL = (0.0, 0.5)
UNIT_Y = 0.9
TAP_X, TAP_LENGTH = 6.0, 4.0

# switch row: one slot for each unit that is steered, switched or held, and the output rails along it
SWITCH_ROW = 4.8
SLOT_START = 0.3
SLOT_PITCH = 3.0
PAIR_SPAN = 2.0
OUTP_RAIL = (1.5, 1.8)
OUTN_RAIL = (2.7, 3.0)
ARRAY_ROW = 8.8
VDD_DROP = (0.25, 0.55)
SLOT_CLEARANCE = 0.3

# inverter row, in um from the cell's lower edge
INVERTER_NFET_Y = 0.9
INVERTER_PFET_Y = 2.3
INVERTER_X = 0.4
INVDD_RAIL = (3.7, 4.2)
NTAP_X = 12.0
WELL = (2.1, 4.4)

LINE_WIDTH = 0.2
VIA_HALF = 0.16
STRAP_WIDTH = 0.3
PORT_LENGTH = 1.0

# the three units beside the centre that carry the last three codes; the fixed units take the mirror sites
TRIANGLE = [(1, 1), (-2, 0), (1, -1)]


def _mirror(site):
    return -site[0], -site[1]


def _positive(site):
    return site[0] > 0 or (site[0] == 0 and site[1] > 0)


def _radius(site):
    return math.hypot(site[0] * CELL_PITCH_X, site[1] * CELL_PITCH_Y)


def arrangement():
    """{(column, row): (group, index)} about the array centre (0, 0).

    Every group's centroid is the centre: the reference and most steered units come in mirrored pairs, the trim
    unit sits on the centre, and the last three steered units and the three fixed units form two mirrored triangles
    whose corners sum to zero. Steered units 2m and 2m+1 are mirrored, so consecutive codes alternate about the
    centre; the pairs are taken in the order that keeps the running quadratic error smallest."""
    total = REFERENCE_UNITS + STEERED_UNITS + TRIM_UNITS + FIXED_UNITS
    odd = STEERED_UNITS % 2 and FIXED_UNITS % 2 and min(STEERED_UNITS, FIXED_UNITS) >= 3
    if TRIM_UNITS != 1 or REFERENCE_UNITS % 2 or not odd:
        raise ValueError("the centroid pattern needs one trim unit, an even reference count, "
                         "and odd steered and fixed counts of three or more")
    rows = math.ceil(total / COLUMNS) | 1
    half_columns, half_rows = COLUMNS // 2, rows // 2
    sites = [(i, j) for j in range(-half_rows, half_rows + 1) for i in range(-half_columns, half_columns + 1)]
    pairs = sorted({(site, _mirror(site)) for site in sites if _positive(site)}, key=lambda pair: (_radius(pair[0]), pair[0]))

    grid = {(0, 0): ("trim", 0)}
    corners = [*TRIANGLE, *map(_mirror, TRIANGLE)]
    for index, site in enumerate(TRIANGLE):
        grid[site] = ("steered", STEERED_UNITS - 3 + index)
        grid[_mirror(site)] = ("fixed", index)
    free = [pair for pair in pairs if pair[0] not in corners and pair[1] not in corners]

    # steered pairs spread evenly over the radius, then fixed pairs, reference pairs and spare dummies
    steered_count, fixed_count = (STEERED_UNITS - 3) // 2, (FIXED_UNITS - 3) // 2
    steered = [free[int((k + 0.5) * len(free) / steered_count)] for k in range(steered_count)]
    free = [pair for pair in free if pair not in steered]
    fixed = [free[int((k + 0.5) * len(free) / fixed_count)] for k in range(fixed_count)]
    free = [pair for pair in free if pair not in fixed]
    reference = [free[int((k + 0.5) * len(free) / (REFERENCE_UNITS // 2))] for k in range(REFERENCE_UNITS // 2)]
    spare = [pair for pair in free if pair not in reference]

    mean = sum(_radius(site) ** 2 for site in sites) / len(sites)
    error, left = 0.0, list(steered)
    for m in range(steered_count):
        pair = min(left, key=lambda pair: (abs(error + 2 * (_radius(pair[0]) ** 2 - mean)), _radius(pair[0])))
        left.remove(pair)
        error += 2 * (_radius(pair[0]) ** 2 - mean)
        grid[pair[0]], grid[pair[1]] = ("steered", 2 * m), ("steered", 2 * m + 1)
    for group, chosen, start in (("fixed", fixed, 3), ("reference", reference, 0), ("dummy", spare, 0)):
        for k, pair in enumerate(chosen):
            grid[pair[0]], grid[pair[1]] = (group, start + 2 * k), (group, start + 2 * k + 1)
    return grid


def _slots(grid):
    """{column: [(group, index, row)]}, left to right, of the switch slots under each active column.

    The trim slot comes last, since its vdd drain leaves on the right."""
    slots = {}
    for (column, row), (group, index) in sorted(grid.items(), key=lambda item: item[0][1]):
        if group in ("steered", "trim", "fixed"):
            slots.setdefault(column, []).append((group, index, row))
    for found in slots.values():
        found.sort(key=lambda slot: slot[0] == "trim")
    return slots


def _via(cell, x, y):
    return devices.via(cell, x - 0.075, y - 0.075, x + 0.075, y + 0.075, "met1", "met2")


def _line(cell, x, y0, y1):
    y0, y1 = sorted((y0, y1))
    return rect(cell, "met2", x - LINE_WIDTH / 2, y0 - VIA_HALF, x + LINE_WIDTH / 2, y1 + VIA_HALF)


def _centre(span):
    return (span[0] + span[1]) / 2


def draw():
    grid = arrangement()
    slots = _slots(grid)
    cell = gdstk.Cell("bw_dac")
    unit = devices.nfet(UNIT_W, UNIT_L, gate="top")
    switch = devices.nfet(SWITCH_W, SWITCH_L, gate="bottom")
    nfet = devices.nfet(INVERTER_W, INVERTER_L, gate="top")
    pfet = devices.pfet(INVERTER_W, INVERTER_L, gate="bottom")
    ptap = devices.tap("p", TAP_LENGTH, VSS_RAIL[1] - VSS_RAIL[0])
    ntap = devices.tap("n", TAP_LENGTH, INVDD_RAIL[1] - INVDD_RAIL[0])

    columns = sorted({site[0] for site in grid})
    rows = sorted({site[1] for site in grid})
    every_column = range(columns[0] - 1, columns[-1] + 2)
    every_row = range(rows[0] - 1, rows[-1] + 2)

    def x_of(column):
        return (column - columns[0] + 1) * CELL_PITCH_X

    def y_of(row):
        return ARRAY_ROW + (row - rows[0] + 1) * CELL_PITCH_Y

    def slot_x(column, position):
        return x_of(column) + SLOT_START + position * SLOT_PITCH

    for column, found in slots.items():
        reach = SLOT_START + (len(found) - 1) * SLOT_PITCH + PAIR_SPAN + switch.width + VDD_DROP[1]
        if reach > CELL_PITCH_X + SLOT_START - SLOT_CLEARANCE:
            raise ValueError(f"column {column} needs {len(found)} switch slots, more than fit in {CELL_PITCH_X} um")

    # the unit's drain line lands between the two switch sources
    drain_line = _centre((switch.width, PAIR_SPAN))
    lines = {(slot[2], column): slot_x(column, k) + drain_line for column, found in slots.items() for k, slot in enumerate(found)}
    strap_column = min(columns, key=lambda c: (len(slots.get(c, [])), abs(c)))
    strap_x = slot_x(strap_column, len(slots.get(strap_column, []))) + drain_line
    if strap_x - x_of(strap_column) > unit.terminals["gate"][0].x1 - VIA_HALF:
        raise ValueError("no column has room for the ib strap over its gate line")

    left_edge, right_edge = x_of(columns[0] - 1), x_of(columns[-1] + 1) + unit.width
    active_left, active_right = x_of(columns[0]), x_of(columns[-1]) + CELL_PITCH_X - 0.3
    strap_left = (left_edge - 1.0 - STRAP_WIDTH, left_edge - 1.0)
    strap_right = (right_edge + 1.0, right_edge + 1.0 + STRAP_WIDTH)
    top_edge = y_of(rows[-1] + 1) + CELL_PITCH_Y
    ports = {}

    # unit array
    for row in every_row:
        y = y_of(row)
        rect(cell, "met1", strap_left[0], y + VSS_RAIL[0], strap_right[1], y + VSS_RAIL[1])
        gates = []
        for column in every_column:
            x = x_of(column)
            group = grid.get((column, row), ("dummy", 0))[0]
            pads = unit.place(cell, x, y + UNIT_Y)
            source, drain, gate = pads["source"][0], pads["drain"][0], pads["gate"][0]
            rect(cell, "met1", source.x0, y + VSS_RAIL[1] - 0.1, source.x1, source.y0 + 0.1)
            ptap.place(cell, x + TAP_X, y + VSS_RAIL[0])
            if group == "dummy":
                rect(cell, "met1", drain.x0, y + VSS_RAIL[1] - 0.1, drain.x1, drain.y0 + 0.1)
                rect(cell, "met1", source.x0, source.y1 - 0.3, gate.x0 + 0.2, gate.y1)
                continue
            gates.append(gate)
            if group == "reference":
                rect(cell, "met1", gate.x1 - 0.2, drain.y1 - 0.3, drain.x1, gate.y1)
                continue
            x_line, level = lines[(row, column)], drain.center[1]
            rect(cell, "met1", x_line - VIA_HALF, level - VIA_HALF, drain.x1, level + VIA_HALF)
            _via(cell, x_line, level)
        for one, other in zip(gates, gates[1:]):
            rect(cell, "met1", one.x1 - 0.1, one.y0, other.x0 + 0.1, one.y1)
        if row in rows:
            _via(cell, strap_x, gates[0].center[1])

    rect(cell, "met2", strap_x - STRAP_WIDTH / 2, y_of(rows[0]) + UNIT_Y, strap_x + STRAP_WIDTH / 2, top_edge)
    ports["ib"] = Pad("met2", strap_x - STRAP_WIDTH / 2, top_edge - PORT_LENGTH, strap_x + STRAP_WIDTH / 2, top_edge)

    # switch row and the output rails
    base = SWITCH_ROW
    for name, rail in (("outp", OUTP_RAIL), ("outn", OUTN_RAIL)):
        rect(cell, "met1", active_left, base + rail[0], active_right, base + rail[1])
        ports[name] = Pad("met1", active_left, base + rail[0], active_left + PORT_LENGTH, base + rail[1])
    gate_lines = {}
    diffusion = base + switch.height - SWITCH_W, base + switch.height
    for column, found in slots.items():
        # one implant over the column's switches, since the gaps between them are under the nsdm spacing
        rect(cell, "nsdm", slot_x(column, 0) - devices.IMPLANT_DIFF, diffusion[0] - devices.IMPLANT_DIFF,
             slot_x(column, len(found) - 1) + PAIR_SPAN + switch.width + devices.IMPLANT_DIFF, diffusion[1] + devices.IMPLANT_DIFF)
        for k, (group, index, row) in enumerate(found):
            x = slot_x(column, k)
            left = switch.place(cell, x, base, mirror=True)
            right = switch.place(cell, x + PAIR_SPAN, base) if group != "fixed" else None
            drain_x = lines[(row, column)]
            sources = left["source"][0], (right or left)["source"][0]
            level = sources[0].center[1]
            rect(cell, "met1", sources[0].x0, sources[0].y0, max(sources[1].x1, drain_x + VIA_HALF), sources[0].y1)
            _via(cell, drain_x, level)
            _line(cell, drain_x, level, y_of(row) + UNIT_Y + UNIT_W / 2)

            # drains: outp by met1 and outn by li under the outp rail; the trim unit's pair is outn then vdd
            near, far = left["drain"][0], right["drain"][0] if right else None
            to_outn = left["drain_li"][0] if group == "trim" else right["drain_li"][0] if right else None
            if group != "trim":
                rect(cell, "met1", near.x0, near.y1 - 0.1, near.x1, base + OUTP_RAIL[0] + 0.1)
            else:
                drop = far.x1 + VDD_DROP[0], far.x1 + VDD_DROP[1]
                rect(cell, "met1", far.x0, far.y0, drop[1], far.y1)
                rect(cell, "met1", drop[0], INVDD_RAIL[1] - 0.1, drop[1], far.y1)
            if to_outn:
                rect(cell, "li", to_outn.x0, to_outn.y0, to_outn.x1, base + _centre(OUTN_RAIL))
                devices.via(cell, to_outn.x0, base + _centre(OUTN_RAIL) - 0.085, to_outn.x1, base + _centre(OUTN_RAIL) + 0.085, "li", "met1")

            # gates: a fixed unit's switch is held on from the vdd rail below
            if group == "fixed":
                gate = left["gate"][0]
                rect(cell, "met1", gate.x0, INVDD_RAIL[1] - 0.1, gate.x1, gate.y1)
                continue
            name = "half" if group == "trim" else f"therm{index}"
            gate_lines[name] = (left["gate"][0].center, right["gate"][0].center)

    # inverter row, with the inputs from the lower edge
    rect(cell, "met1", strap_left[0], VSS_RAIL[0], strap_right[1], VSS_RAIL[1])
    rect(cell, "met1", active_left, INVDD_RAIL[0], active_right, INVDD_RAIL[1])
    ports["vdd"] = Pad("met1", active_left, INVDD_RAIL[0], active_left + PORT_LENGTH, INVDD_RAIL[1])
    rect(cell, "nwell", active_left - 0.5, WELL[0], active_right + 0.5, WELL[1])
    for column in every_column:
        ptap.place(cell, x_of(column) + TAP_X, VSS_RAIL[0])
        if column in columns:
            ntap.place(cell, x_of(column) + NTAP_X, INVDD_RAIL[0])
    for name, (input_gate, inverted_gate) in gate_lines.items():
        x_in, x_out = input_gate[0], inverted_gate[0]
        n = nfet.place(cell, x_in + INVERTER_X, INVERTER_NFET_Y)
        p = pfet.place(cell, x_in + INVERTER_X, INVERTER_PFET_Y)
        gate_n, gate_p = n["gate"][0], p["gate"][0]
        gate_right = max(gate_n.x1, gate_p.x1)
        rect(cell, "met1", min(gate_n.x0, gate_p.x0), gate_n.y0, gate_right, gate_p.y1)
        drain_n, drain_p = n["drain"][0], p["drain"][0]
        strap = rect(cell, "met1", drain_n.x0 + 0.08, drain_n.y0, drain_n.x1 + 0.15, drain_p.y1)
        source_n, source_p = n["source"][0], p["source"][0]
        rect(cell, "met1", source_n.x0, VSS_RAIL[1] - 0.1, source_n.x1, source_n.y0 + 0.1)
        rect(cell, "met1", source_p.x0, source_p.y1 - 0.1, source_p.x1, INVDD_RAIL[0] + 0.1)

        level = (gate_n.y0 + gate_p.y1) / 2
        rect(cell, "met1", x_in - VIA_HALF, level - VIA_HALF, gate_right, level + VIA_HALF)
        rect(cell, "met1", strap.x0, level - VIA_HALF, x_out + VIA_HALF, level + VIA_HALF)
        for x, y in ((x_in, level), (x_out, level), input_gate, inverted_gate):
            _via(cell, x, y)
        _line(cell, x_in, VIA_HALF - PORT_LENGTH, input_gate[1])
        _line(cell, x_out, level, inverted_gate[1])
        ports[name] = Pad("met2", x_in - LINE_WIDTH / 2, -PORT_LENGTH, x_in + LINE_WIDTH / 2, 0.0)

    # vss straps at both sides
    for x0, x1 in (strap_left, strap_right):
        rect(cell, "met1", x0, VSS_RAIL[0], x1, y_of(rows[-1] + 1) + VSS_RAIL[1])
    ports["vss"] = Pad("met1", strap_left[0], VSS_RAIL[0], strap_left[1], VSS_RAIL[1] + PORT_LENGTH)

    for name, pad in sorted(ports.items()):
        devices.label(cell, name, pad)
    return cell
