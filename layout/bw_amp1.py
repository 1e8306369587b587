import gdstk

from layout import devices
from layout.devices import rect, snap, via

# sizes and counts, as in circuits/bw_amp1.sp
PAIR_W = 68.0
PAIR_L = 8.0
PAIR_PATTERN = "ABBAABBA"
PAIR_UNIT_FINGERS = 2
PAIR_DUMMIES = 1
TAIL_W = 4.0
TAIL_L = 8.0
TAIL_UNITS = 10
TAIL_DUMMIES = 1
LOAD_W = 0.35
LOAD_L = 315.0
LOAD_SEGMENTS = 2
LOAD_DUMMIES = 2

# placement
TAIL_GAP = 0.4
LOAD_PITCH = 0.75
RING = 0.5
RING_GAP = 1.0
TAP_GAP = 0.4
LINE = 0.32
HALF = LINE / 2
VIA_HALF = 0.16
GATE_LINES = {"inn": 0.6, "inp": 2.6}
DRAIN_LINES = {"outp": 0.8, "outn": 3.8}
HEAD_OUTER = 0.45
HEAD_INNER = 1.7
PAD_HALF = 0.145

NETS = {"A": ("inp", "outn"), "B": ("inn", "outp")}


def _hline(cell, layer, x0, x1, y):
    return rect(cell, layer, x0, y - HALF, x1, y + HALF)


def _drop(cell, pad, y):
    """Via from a vertical met1 strap to a met2 line crossing it at y."""
    return via(cell, pad.x0 - 0.045, y - VIA_HALF, pad.x1 + 0.045, y + VIA_HALF, "met1", "met2")


def _tail_row(cell, x0, y0):
    unit = devices.nfet(TAIL_W, TAIL_L, 1, gate="top")
    dummy = devices.nfet(TAIL_W, TAIL_L, 1, gate="top", dummy=True)
    half = TAIL_UNITS // 2
    order = ["dummy"] * TAIL_DUMMIES + ["tail"] * half + ["diode"] + ["tail"] * half + ["dummy"] * TAIL_DUMMIES
    middle = len(order) // 2
    placed = []
    for index, role in enumerate(order):
        device = dummy if role == "dummy" else unit
        x = x0 + index * (unit.width + TAIL_GAP)
        placed.append((role, device.place(cell, x, y0, mirror=index < middle)))

    # one implant over the row, since the islands' own ones lie closer than nsdm spacing
    width = len(order) * (unit.width + TAIL_GAP) - TAIL_GAP
    rect(cell, "nsdm", *devices.grown(x0, y0, x0 + width, y0 + TAIL_W, devices.IMPLANT_DIFF))

    # sources and dummies down to the ring
    for role, terminals in placed:
        for pad in terminals["source"]:
            rect(cell, "met1", pad.x0, RING / 2, pad.x1, pad.y1)

    # diode: drain joined to its gate on li
    terminals = placed[middle][1]
    drain, bar = terminals["drain_li"][0], terminals["gate_li"][0]
    rect(cell, "li", drain.x0, drain.y1 - 0.1, drain.x1, bar.y1)
    if drain.x0 > bar.x1:
        rect(cell, "li", bar.x1 - 0.1, bar.y0, drain.x1, bar.y1)
    else:
        rect(cell, "li", drain.x0, bar.y0, bar.x0 + 0.1, bar.y1)

    # tail line through every unit's drain
    middle_y = y0 + TAIL_W / 2
    drains = [t["drain"][0] for role, t in placed if role == "tail"]
    for pad in drains:
        _drop(cell, pad, middle_y)
    tail = _hline(cell, "met2", drains[0].x0 - 0.045, drains[-1].x1 + 0.045, middle_y)

    # ib line along the gate bars
    bars = [t["gate"][0] for role, t in placed if role != "dummy"]
    ib = rect(cell, "met1", bars[0].x0, bars[0].y0, bars[-1].x1, bars[-1].y1)
    return {"tail": tail, "ib": ib, "width": width, "top": ib.y1}


def _pair(cell, x0, y0):
    """Input pair units of PAIR_UNIT_FINGERS fingers, sharing sources, with dummies; y0 is the gate bars' bottom."""
    units = len(PAIR_PATTERN) // 2
    unit = devices.nfet(PAIR_W / units, PAIR_L, PAIR_UNIT_FINGERS, gate="bottom", metal=False)
    dummy = devices.nfet(PAIR_W / units / PAIR_UNIT_FINGERS, PAIR_L, 1, gate="top", dummy=True, metal=False)
    shift = devices.GATE_GAP + devices.LICON + 2 * devices.POLY_LICON
    step = unit.width - devices.SD_LENGTH
    x = x0
    for _ in range(PAIR_DUMMIES):
        dummy.place(cell, x, y0 + shift)
        x += dummy.width - devices.SD_LENGTH
    placed = []
    for side in PAIR_PATTERN:
        placed.append((side, unit.place(cell, x, y0)))
        x += step
    for _ in range(PAIR_DUMMIES):
        dummy.place(cell, x, y0 + shift)
        x += dummy.width - devices.SD_LENGTH
    width = x + devices.SD_LENGTH - x0
    diff_y0 = y0 + shift
    diff_y1 = diff_y0 + PAIR_W / units / PAIR_UNIT_FINGERS

    # sources on the tail strap; the regions stay on li elsewhere, to keep metal off the gates' sides
    strap_y = diff_y0 + 0.6
    sources = {pad.x0: pad for _, t in placed for pad in t["source"]}
    for pad in sources.values():
        via(cell, pad.x0, strap_y - VIA_HALF, pad.x1, strap_y + VIA_HALF, "li", "met2")
    first, last = min(sources.values(), key=lambda p: p.x0), max(sources.values(), key=lambda p: p.x0)
    strap = _hline(cell, "met2", first.x0 - 0.075, last.x1 + 0.075, strap_y)

    # gates down to inp (lower) and inn (upper), drains up to outp (lower) and outn (upper)
    # every stub reaches the far line, so each side's stubs cross the other side's line alike
    gate_y = {name: y0 - offset for name, offset in GATE_LINES.items()}
    drain_y = {name: diff_y1 + offset for name, offset in DRAIN_LINES.items()}
    stubs = {name: [] for name in (*gate_y, *drain_y)}
    for side, terminals in placed:
        gate_net, drain_net = NETS[side]
        bar = terminals["gate"][0]
        centre = (bar.x0 + bar.x1) / 2
        stub = rect(cell, "met1", centre - 0.115, min(gate_y.values()) - VIA_HALF, centre + 0.115, bar.y1)
        _drop(cell, stub, gate_y[gate_net])
        stubs[gate_net].append(stub)
        pad = terminals["drain"][0]
        contact = via(cell, pad.x0, pad.y1 - 2 * VIA_HALF, pad.x1, pad.y1, "li", "met1")["met1"]
        stub = rect(cell, "met1", pad.x0 - 0.03, contact.y0, pad.x1 + 0.03, max(drain_y.values()) + VIA_HALF)
        _drop(cell, stub, drain_y[drain_net])
        stubs[drain_net].append(stub)
    lines = {}
    for name, y in (gate_y | drain_y).items():
        lines[name] = (min(s.x0 for s in stubs[name]) - 0.045, max(s.x1 for s in stubs[name]) + 0.045, y)
    return {"strap": strap, "lines": lines, "width": width, "top": max(drain_y.values()) + HALF}


def _loads(cell, x0, y0):
    """Both loads interleaved stripe by stripe, dummies at both ends.

    From the top: A0, B0, A1, B1 ... A runs from vdd at the left, B from vdd at the right, so the outputs leave
    at opposite sides. Jumpers sit in two zones of each head: A outer and B inner on the right, mirrored on the left."""
    stripes = 2 * LOAD_SEGMENTS + 2 * LOAD_DUMMIES
    bank = devices.res_high_po(LOAD_L / LOAD_SEGMENTS, LOAD_W, stripes, LOAD_PITCH)
    bank.place(cell, x0, y0)
    top_row = LOAD_DUMMIES + 2 * LOAD_SEGMENTS - 1

    def row(side, k):
        return top_row - 2 * k - (side == "B")

    def zone(side, end):
        outer = (side == "A") == (end == 1)
        offset = HEAD_OUTER if outer else HEAD_INNER
        return x0 + offset if end == 0 else x0 + bank.width - offset

    def centre(index):
        return y0 + index * LOAD_PITCH + LOAD_W / 2

    def contact(x, index):
        y = centre(index)
        return via(cell, x - PAD_HALF, y - PAD_HALF, x + PAD_HALF, y + PAD_HALF, "li", "met1")["met1"]

    # series junctions
    for side in "AB":
        for k in range(LOAD_SEGMENTS - 1):
            end = (k % 2 == 0) == (side == "A")
            x = zone(side, int(end))
            low, high = sorted((row(side, k), row(side, k + 1)))
            contact(x, low)
            contact(x, high)
            rect(cell, "met1", x - PAD_HALF, centre(low) - PAD_HALF, x + PAD_HALF, centre(high) + PAD_HALF)

    # first and last stripes: A starts at the left, B at the right
    terminals = {}
    for side in "AB":
        start = 0 if side == "A" else 1
        finish = start if LOAD_SEGMENTS % 2 == 0 else 1 - start
        terminals[side] = {"vdd": contact(zone(side, start), row(side, 0)),
                           "out": contact(zone(side, finish), row(side, LOAD_SEGMENTS - 1))}

    # dummies, contacted where the vdd risers pass: the top ones join them, the bottom ones go out to the ring
    dummies = {"top": [], "bottom": []}
    for index in list(range(LOAD_DUMMIES)) + list(range(top_row + 1, stripes)):
        where = "bottom" if index < LOAD_DUMMIES else "top"
        for end, side in ((0, "A"), (1, "B")):
            dummies[where].append((end, contact(zone(side, end), index)))
    return {"terminals": terminals, "dummies": dummies, "width": bank.width, "top": y0 + bank.height}


def _pair_width():
    units = len(PAIR_PATTERN) // 2
    unit = devices.nfet(PAIR_W / units, PAIR_L, PAIR_UNIT_FINGERS, gate="bottom", metal=False)
    dummy = devices.nfet(PAIR_W / units / PAIR_UNIT_FINGERS, PAIR_L, 1, gate="top", dummy=True, metal=False)
    return (len(PAIR_PATTERN) * (unit.width - devices.SD_LENGTH)
            + 2 * PAIR_DUMMIES * (dummy.width - devices.SD_LENGTH) + devices.SD_LENGTH)


def _tail_width():
    unit = devices.nfet(TAIL_W, TAIL_L, 1, gate="top")
    return (TAIL_UNITS + 1 + 2 * TAIL_DUMMIES) * (unit.width + TAIL_GAP) - TAIL_GAP


def _substrate_strip(cell, width, y):
    """A tap strip across the cell, its met1 and implant reaching the ring's sides."""
    devices.tap("p", width - 2 * (RING + TAP_GAP), RING).place(cell, RING + TAP_GAP, y)
    rect(cell, "psdm", 0, y - devices.IMPLANT_DIFF, width, y + RING + devices.IMPLANT_DIFF)
    return rect(cell, "met1", 0, y, width, y + RING)


def draw():
    cell = gdstk.Cell("bw_amp1")
    inner = RING + RING_GAP
    load_probe = devices.res_high_po(LOAD_L / LOAD_SEGMENTS, LOAD_W, 2 * LOAD_SEGMENTS + 2 * LOAD_DUMMIES, LOAD_PITCH)
    width = snap(max(_tail_width(), _pair_width(), load_probe.width) + 2 * inner)
    centre = snap(width / 2)

    # tail row on the bottom ring
    tail = _tail_row(cell, snap(centre - _tail_width() / 2), inner)

    # substrate strip under the pair, so that no n diffusion lies 15 um from a tap
    strip = _substrate_strip(cell, width, snap(tail["top"] + 0.6))

    # input pair over the strip
    pair = _pair(cell, snap(centre - _pair_width() / 2), snap(strip.y1 + 0.6 + max(GATE_LINES.values()) + HALF))

    # tail riser at the centre line
    low = via(cell, centre - 0.25, tail["tail"].y0 - 0.09, centre + 0.25, tail["tail"].y1 + 0.09, "met2", "met3")
    high = via(cell, centre - 0.25, pair["strap"].y0 - 0.09, centre + 0.25, pair["strap"].y1 + 0.09, "met2", "met3")
    rect(cell, "met3", low["met3"].x0, low["met3"].y0, high["met3"].x1, high["met3"].y1)

    # loads above the output lines
    load_x = snap(centre - load_probe.width / 2)
    loads = _loads(cell, load_x, snap(pair["top"] + 1.5))

    # output risers down to the pair's output lines
    lines = pair["lines"]
    ports = {}
    for side, net in (("A", "outn"), ("B", "outp")):
        pad = loads["terminals"][side]["out"]
        x0, x1, y = lines[net]
        riser = via(cell, pad.x0, pad.y0, pad.x1, pad.y1, "met1", "met2")["met2"]
        rect(cell, "met2", riser.x0, y - HALF, riser.x1, riser.y1)
        ports[net] = _hline(cell, "met2", min(x0, riser.x0), max(x1, riser.x1), y)
    for net in ("inp", "inn"):
        x0, x1, y = lines[net]
        ports[net] = _hline(cell, "met2", x0, x1, y)

    # vdd risers up to the rail, taking the top dummies on the way
    rail_y = loads["top"] + 1.2
    rail = _hline(cell, "met2", load_x, load_x + loads["width"], rail_y)
    for side in "AB":
        pad = loads["terminals"][side]["vdd"]
        riser = via(cell, pad.x0, pad.y0, pad.x1, pad.y1, "met1", "met2")["met2"]
        rect(cell, "met2", riser.x0, riser.y0, riser.x1, rail_y + HALF)
        rail = rect(cell, "met2", min(rail.x0, riser.x0), rail.y0, max(rail.x1, riser.x1), rail.y1)
    for _, pad in loads["dummies"]["top"]:
        via(cell, pad.x0, pad.y0, pad.x1, pad.y1, "met1", "met2")
    ports["vdd"] = rail

    # bottom dummies out to the ring
    for end, pad in loads["dummies"]["bottom"]:
        if end == 0:
            rect(cell, "met1", RING / 2, pad.y0, pad.x1, pad.y1)
        else:
            rect(cell, "met1", pad.x0, pad.y0, width - RING / 2, pad.y1)

    # substrate ring
    height = snap(rail_y + HALF + RING_GAP + RING)
    for y in (0, height - RING):
        devices.tap("p", width - 2 * (RING + TAP_GAP), RING).place(cell, RING + TAP_GAP, y)
    side = devices.tap("p", RING, height - 2 * TAP_GAP)
    side.place(cell, 0, TAP_GAP)
    side.place(cell, width - RING, TAP_GAP)
    frame = [rect(cell, "met1", 0, 0, width, RING), rect(cell, "met1", 0, height - RING, width, height),
             rect(cell, "met1", 0, 0, RING, height), rect(cell, "met1", width - RING, 0, width, height)]
    implant = devices.IMPLANT_DIFF
    for x0, y0, x1, y1 in ((0, 0, width, RING), (0, height - RING, width, height),
                           (0, 0, RING, height), (width - RING, 0, width, height)):
        rect(cell, "psdm", *devices.grown(x0, y0, x1, y1, implant))
    ports["vss"] = frame[0]
    ports["ib"] = tail["ib"]

    for name in ("inp", "inn", "outp", "outn", "ib", "vdd", "vss"):
        devices.label(cell, name, ports[name])
    return cell
