import itertools

import gdstk

from layout import devices
from layout.devices import label, rect, via

# sizes and counts of circuits/bw_detector.sp
PAIR_W = 28.0
PAIR_L = 1.0
PAIR_FINGERS = 2
TAIL_W = 22.0
TAIL_L = 20.0
TAIL_UNITS = 2
DIODE_W = 3.3
DIODE_L = 20.0
STACK_TOP_W = 7.0
STACK_TOP_L = 1.0
STACK_W = 0.5
STACK_L = 20.0
STACK_FINGERS = 2
HOLD_W = 5.0
HOLD_L = 5.0

# floorplan, in um
PAIR_X = 5.0
PORT_LENGTH = 1.5
PORT_MARGIN = 1.5
BAND_GAP = 0.4
# under met2's wide-metal width of 3 um, whose spacing rule is wider
BAND_WIDE = 2.9
GATE_BUS = 0.5
GATE_CLEARANCE = 0.3
VB_BUS = 0.39
JUMPER = 0.6
JOIN = 0.3
TAP = 0.5
TAP_CLEARANCE = 0.8
TAIL_TAP_BELOW = 0.75
TAIL_TAP_ABOVE = 0.6
TAIL_GAP = 0.6
TAIL_BUS = 1.5
TAIL_BUS_GAP = 3.5
RING_GAP = 0.6
RAIL = 0.6
VERTICAL = 1.0
VERTICAL_OFFSET = 1.4
CAP_CLEARANCE = 2.0
CAP_GAP = 2.0
PLATE_GAP = 0.8
PLATE_STRIP = 0.62
PLATE_MARGIN = 0.3
STRIP_TO_CAPM = 0.6
PAIR_ABOVE_PLATE = 1.0
STACK_GAP = 3.0
STACK_RAISE = 0.5
ISLAND_GAP = 0.8
BAND_END = 1.0
OUTPUT_PORT_RISE = 1.0


def pair_pattern():
    """Fingers of the detector (p on gp, n on gn) and of the replica (r), two to a shared source.

    The units run A B B A, A the detector and B the replica, and the A units alternate between p n and n p,
    so that gp, gn and vb each have their centroid at the middle of the row."""
    if PAIR_FINGERS % 2:
        raise ValueError("the A B B A units need an even finger count a device")
    units, detector = [], 0
    for _ in range(PAIR_FINGERS // 2):
        for kind in "abba":
            if kind == "a":
                units.append("pn" if detector % 2 == 0 else "np")
                detector += 1
            else:
                units.append("rr")
    return "".join(units)


def tail_pattern():
    """Tail row from the left: a dummy, the outp (a) and outn (b) units about the reference diode (r), a dummy.

    The a units take the places whose centroid lies nearest the diode's, then those whose spread is nearest
    the b units' spread. With an odd count a side no order is exact, and the nearest is drawn."""
    places = [place for place in range(2 * TAIL_UNITS + 1) if place != TAIL_UNITS]

    def imbalance(chosen):
        others = [place for place in places if place not in chosen]
        return (abs(sum(chosen) - TAIL_UNITS * TAIL_UNITS),
                abs(sum((p - TAIL_UNITS) ** 2 for p in chosen) - sum((p - TAIL_UNITS) ** 2 for p in others)))

    outp = min(itertools.combinations(places, TAIL_UNITS), key=imbalance)
    row = ["a" if place in outp else "b" for place in places]
    row.insert(TAIL_UNITS, "r")
    return "d" + "".join(row) + "d"


def draw_pair(top, y0):
    """Detector and replica fingers in one diffusion from PAIR_X, its lower edge at y0, with their buses."""
    pattern = pair_pattern()
    finger = PAIR_W / PAIR_FINGERS

    # replica fingers take vb on both sides, so that gp and gn have the same neighbours
    sides = {"p": "top", "n": "bottom", "r": "both"}
    gated = {kind: devices.nfet(finger, PAIR_L, 1, side) for kind, side in sides.items()}

    # a dummy's li runs up its regions to its own bar, so it takes its bar on the side where its neighbour has none
    if {sides[pattern[0]], sides[pattern[-1]]} != {"top"}:
        raise ValueError("the end fingers must take their gate from the top, opposite the dummies' bars")
    dummy = devices.nfet(finger, PAIR_L, 1, "bottom", dummy=True)
    region = (gated["p"].width - PAIR_L) / 2
    pitch = PAIR_L + region
    bar = gated["p"].height - finger

    # fingers side by side, each sharing its end regions with its neighbours
    regions, bars = {}, {"p": [], "n": [], "top": [], "bottom": []}
    for index, kind in enumerate(pattern):
        pads = gated[kind].place(top, PAIR_X + index * pitch, y0 - (0.0 if kind == "p" else bar))
        regions[index], regions[index + 1] = pads["source"][0], pads["drain"][0]
        for pad in pads["gate"]:
            bars[kind if kind != "r" else ("top" if pad.y0 > y0 else "bottom")].append(pad)
    left = PAIR_X - pitch
    right = PAIR_X + len(pattern) * pitch
    dummy.place(top, left, y0 - bar)
    dummy.place(top, right, y0 - bar)

    # region nets
    nets = {}
    for index in regions:
        if index % 2 == 0:
            nets[index] = "vdd"
            continue
        sides = {kind == "r" for kind in pattern[index - 1:index + 1]}
        if len(sides) != 1:
            raise ValueError(f"region {index} is shared by the detector and the replica")
        nets[index] = "outn" if sides.pop() else "outp"

    # drain and source bands over the diffusion
    low, high = regions[0].y0, regions[0].y1
    third = (high - low - 2 * BAND_GAP) / 3
    height = min(third, BAND_WIDE)
    bands = {net: (low + order * (third + BAND_GAP) + (third - height) / 2,
                   low + order * (third + BAND_GAP) + (third + height) / 2)
             for order, net in enumerate(("outn", "vdd", "outp"))}
    for index, pad in regions.items():
        band = bands[nets[index]]
        via(top, pad.x0, band[0], pad.x1, band[1], "met1", "met2")

    # vb over the replica bars, above and below the diffusion
    vb, reach = {}, {}
    for side in ("top", "bottom"):
        centre = (bars[side][0].y0 + bars[side][0].y1) / 2
        vb[side] = (centre - VB_BUS / 2, centre + VB_BUS / 2)
        pads = [via(top, pad.x0, pad.y0, pad.x1, pad.y1, "met1", "met2")["met1"] for pad in bars[side]]
        reach[side] = max(p.y1 for p in pads) if side == "top" else min(p.y0 for p in pads)

    # gp above and gn below
    gp = (reach["top"] + GATE_CLEARANCE, reach["top"] + GATE_CLEARANCE + GATE_BUS)
    gn = (reach["bottom"] - GATE_CLEARANCE - GATE_BUS, reach["bottom"] - GATE_CLEARANCE)
    for pad in bars["p"]:
        rect(top, "met1", pad.x0, pad.y0, pad.x1, gp[1])
    for pad in bars["n"]:
        rect(top, "met1", pad.x0, gn[0], pad.x1, pad.y1)

    # vb buses joined over both dummies
    jumpers = []
    for x in (left, right):
        middle = x + region + PAIR_L / 2
        x0, x1 = middle - JUMPER / 2, middle + JUMPER / 2
        for side in ("top", "bottom"):
            via(top, x0, vb[side][0], x1, vb[side][1], "met2", "met3")
        rect(top, "met3", x0, vb["bottom"][0], x1, vb["top"][1])
        jumpers.append(x1)

    return {
        "left": left, "right": right + dummy.width, "bands": bands, "vb": vb, "gp": gp, "gn": gn,
        "gate_end": max(pad.x1 for pad in bars["p"] + bars["n"]), "jumper_end": jumpers[1],
        "first": {net: min(pad.x0 for index, pad in regions.items() if nets[index] == net) for net in bands},
        "last": {net: max(pad.x1 for index, pad in regions.items() if nets[index] == net) for net in bands},
    }


def draw_tails(top):
    """Tail units and reference diode in one row from x 0 with their gate bars at y 0, between two taps."""
    pattern = tail_pattern()
    unit = devices.nfet(TAIL_W, TAIL_L, 1, "bottom")
    kinds = {"a": unit, "b": unit, "r": devices.nfet(DIODE_W, DIODE_L, 1, "bottom"),
             "d": devices.nfet(TAIL_W, TAIL_L, 1, "bottom", dummy=True)}
    centre = len(pattern) // 2
    placed = [(kind, kinds[kind].place(top, index * (unit.width + TAIL_GAP), 0.0, mirror=index > centre))
              for index, kind in enumerate(pattern)]
    length = len(pattern) * unit.width + (len(pattern) - 1) * TAIL_GAP

    # one implant over the row, since the gaps are narrower than the implant spacing
    rect(top, "nsdm", -devices.IMPLANT_DIFF, unit.height - TAIL_W - devices.IMPLANT_DIFF,
         length + devices.IMPLANT_DIFF, unit.height + devices.IMPLANT_DIFF)

    # taps below and above, drawn once the cell's width is known
    low_tap, high_tap = -TAIL_TAP_BELOW - TAP, unit.height + TAIL_TAP_ABOVE

    # sources up to the upper tap, dummies to both, drains to their buses, gates on the ib bus
    pad = next(pads for kind, pads in placed if kind == "a")["drain"][0]
    middle = (pad.y0 + pad.y1) / 2
    buses = {"outn": (middle - TAIL_BUS_GAP / 2 - TAIL_BUS, middle - TAIL_BUS_GAP / 2),
             "outp": (middle + TAIL_BUS_GAP / 2, middle + TAIL_BUS_GAP / 2 + TAIL_BUS)}
    drains, gates = [], []
    for kind, pads in placed:
        source, gate = pads["source"], pads["gate"][0]
        for pad in source:
            rect(top, "met1", pad.x0, pad.y0, pad.x1, high_tap + TAP)
        if kind == "d":
            rect(top, "met1", gate.x0, low_tap, gate.x1, gate.y1)
            continue
        drain = pads["drain"][0]
        gates.append(via(top, gate.x0, gate.y0, gate.x1, gate.y1, "met1", "met2")["met2"])
        if kind == "r":
            x0, x1 = (gate.x1 - JOIN, drain.x1) if drain.x0 > gate.x1 else (drain.x0, gate.x0 + JOIN)
            rect(top, "met1", x0, gate.y0, x1, drain.y0 + JOIN)
            continue
        net = "outp" if kind == "a" else "outn"
        via(top, drain.x0, buses[net][0], drain.x1, buses[net][1], "met1", "met2")
        drains.append(drain)

    return {"top": unit.height, "length": length, "low_tap": low_tap, "high_tap": high_tap, "buses": buses,
            "drains": drains, "ib": (min(p.y0 for p in gates), max(p.y1 for p in gates)),
            "ib_end": max(p.x1 for p in gates)}


def draw_capacitors(top, x0, y0):
    """The two hold capacitors side by side on one bottom plate, whose lower strip steps down to met1."""
    capacitor = devices.cap_mim_m3_1(HOLD_W, HOLD_L)
    capm_low = y0 + PLATE_STRIP + STRIP_TO_CAPM
    pads = [capacitor.place(top, x0 + index * (HOLD_W + CAP_GAP), capm_low) for index in range(2)]
    first, second = pads[0]["bottom"][0], pads[1]["bottom"][0]
    plate = rect(top, "met3", first.x0, y0, second.x1, first.y1)
    strip = via(top, plate.x0 + PLATE_MARGIN, y0, plate.x1 - PLATE_MARGIN, y0 + PLATE_STRIP, "met1", "met3")
    return {"plate": plate, "strip": strip["met1"], "tops": [p["top"][0] for p in pads],
            "enclosure": capm_low - first.y0}


def draw_stack(top, x0, vb_middle):
    """xm11 with its bar on the vb bus, then xm12 and xm13 in one diffusion, its far end on vss."""
    upper = devices.nfet(STACK_TOP_W, STACK_TOP_L, 1, "top")
    lower = devices.nfet(STACK_W * STACK_FINGERS, STACK_L, STACK_FINGERS, "bottom")
    y0 = vb_middle - (upper.terminals["gate"][0].y0 + upper.terminals["gate"][0].y1) / 2
    xm11 = upper.place(top, x0, y0)
    lower_x = x0 + upper.width + ISLAND_GAP
    xm1213 = lower.place(top, lower_x, y0 + STACK_RAISE)

    bar, vb, common = xm11["gate"][0], xm11["source"][0], xm11["drain"][0]
    rect(top, "met1", vb.x0, vb.y1 - JOIN, bar.x0 + JOIN, bar.y1)
    via(top, bar.x0, bar.y0, bar.x1, bar.y1, "met1", "met2")
    gate, diode, source = xm1213["gate"][0], xm1213["source"][0], xm1213["source"][1]
    rect(top, "met1", common.x0, diode.y0, diode.x1, diode.y1)
    rect(top, "met1", diode.x0, gate.y0, gate.x0 + JOIN, diode.y1)
    return {"bar_end": bar.x1, "source": source, "right": lower_x + lower.width}


def draw():
    top = gdstk.Cell("bw_detector")

    # tail row at the bottom, the capacitors' plate above its upper tap, the pair above the plate
    tails = draw_tails(top)
    plate_low = tails["high_tap"] + TAP + PLATE_GAP
    cap_top = plate_low + PLATE_STRIP + STRIP_TO_CAPM + HOLD_L
    pair = draw_pair(top, cap_top + PAIR_ABOVE_PLATE)
    port_x = pair["left"] - PORT_MARGIN - PORT_LENGTH

    # outp leaves the pair on the left of the capacitors and outn on their right
    outp_x0 = pair["right"] + RING_GAP + RAIL + VERTICAL_OFFSET
    capacitors = draw_capacitors(top, outp_x0 + VERTICAL + CAP_CLEARANCE, plate_low)
    outn_x0 = capacitors["plate"].x1 - capacitors["enclosure"] + CAP_CLEARANCE
    columns = {"outp": (outp_x0, outp_x0 + VERTICAL), "outn": (outn_x0, outn_x0 + VERTICAL)}
    rect(top, "met1", capacitors["strip"].x0, tails["high_tap"], capacitors["strip"].x1, capacitors["strip"].y1)

    stack = draw_stack(top, outn_x0 + VERTICAL + STACK_GAP, sum(pair["vb"]["top"]) / 2)
    band_right = stack["right"] + BAND_END

    # substrate taps about the pair and along the upper band, joined to the tail row's upper tap
    ring_left = pair["left"] - RING_GAP
    ring_x = pair["right"] + RING_GAP
    upper_tap = devices.tap("p", band_right - ring_left, TAP)
    upper_tap = upper_tap.place(top, ring_left, pair["gp"][1] + TAP_CLEARANCE)["bulk"][0]
    lower_tap = devices.tap("p", ring_x + RAIL - ring_left, TAP)
    lower_tap = lower_tap.place(top, ring_left, pair["gn"][0] - TAP_CLEARANCE - TAP)["bulk"][0]
    rect(top, "met1", ring_x, lower_tap.y0, ring_x + RAIL, upper_tap.y1)
    rect(top, "met1", lower_tap.x1 - JOIN, lower_tap.y0, ring_x + RAIL, lower_tap.y1)
    source = stack["source"]
    rect(top, "met1", source.x0, source.y0, source.x1, upper_tap.y1)
    width = max(tails["length"], band_right)
    tail_tap = devices.tap("p", width, TAP)
    low_tap = tail_tap.place(top, 0.0, tails["low_tap"])["bulk"][0]
    tail_tap.place(top, 0.0, tails["high_tap"])
    rect(top, "met1", band_right - RAIL, tails["high_tap"], band_right, upper_tap.y1)

    # pair and tail buses out to the ports on the left, outputs to their columns on the right
    bands, vb, ib = pair["bands"], pair["vb"], tails["ib"]
    rect(top, "met2", port_x, ib[0], tails["ib_end"], ib[1])
    rect(top, "met1", port_x, pair["gp"][0], pair["gate_end"], pair["gp"][1])
    rect(top, "met1", port_x, pair["gn"][0], pair["gate_end"], pair["gn"][1])
    rect(top, "met2", port_x, vb["top"][0], stack["bar_end"], vb["top"][1])
    rect(top, "met2", port_x, vb["bottom"][0], pair["jumper_end"], vb["bottom"][1])
    rect(top, "met2", port_x, bands["vdd"][0], pair["last"]["vdd"], bands["vdd"][1])
    for net in ("outp", "outn"):
        rect(top, "met2", pair["first"][net], bands[net][0], columns[net][1], bands[net][1])

    # both tail buses span every tail unit and both columns, so each sees the same ib gates under it
    start = min([pad.x0 for pad in tails["drains"]] + [x0 for x0, _ in columns.values()])
    end = max([pad.x1 for pad in tails["drains"]] + [x1 for _, x1 in columns.values()])
    for low, high in tails["buses"].values():
        rect(top, "met2", start, low, end, high)

    # output columns down to the tail buses, with the capacitors' top plates on the way
    verticals = {}
    for net, (x0, x1) in columns.items():
        band, bus = bands[net], tails["buses"][net]
        via(top, x0, band[0], x1, band[1], "met2", "met3")
        via(top, x0, bus[0], x1, bus[1], "met2", "met3")
        verticals[net] = rect(top, "met3", x0, bus[0], x1, band[1])
    for net, plate_top in zip(("outp", "outn"), capacitors["tops"]):
        middle = (plate_top.y0 + plate_top.y1) / 2
        x0, x1 = verticals[net].x0, verticals[net].x1
        via(top, x0, middle - VERTICAL / 2, x1, middle + VERTICAL / 2, "met3", "met4")
        rect(top, "met4", min(x0, plate_top.x0), middle - VERTICAL / 2,
             max(x1, plate_top.x1), middle + VERTICAL / 2)

    # ports
    ports = {
        "gp": rect(top, "met1", port_x, pair["gp"][0], port_x + PORT_LENGTH, pair["gp"][1]),
        "gn": rect(top, "met1", port_x, pair["gn"][0], port_x + PORT_LENGTH, pair["gn"][1]),
        "vb": rect(top, "met2", port_x, vb["top"][0], port_x + PORT_LENGTH, vb["top"][1]),
        "vdd": rect(top, "met2", port_x, bands["vdd"][0], port_x + PORT_LENGTH, bands["vdd"][1]),
        "ib": rect(top, "met2", port_x, ib[0], port_x + PORT_LENGTH, ib[1]),
        "vss": rect(top, "met1", low_tap.x0, low_tap.y0, low_tap.x0 + PORT_LENGTH, low_tap.y1),
    }
    for net, vertical in verticals.items():
        low = tails["top"] + OUTPUT_PORT_RISE
        ports[net] = rect(top, "met3", vertical.x0, low, vertical.x1, low + PORT_LENGTH)
    for name, pad in ports.items():
        label(top, name, pad)
    return top
