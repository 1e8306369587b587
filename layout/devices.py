import dataclasses
import functools
import math

import gdstk

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
    "capm": (89, 44),
}
LABEL_PURPOSE = 5
PIN_PURPOSE = 16
METALS = ["li", "met1", "met2", "met3", "met4"]

# contacts and vias from each metal to the next: cut, spacing, enclosure below, enclosure above
CUTS = {
    "li": ("mcon", 0.17, 0.19, 0.0, 0.06),
    "met1": ("via1", 0.15, 0.17, 0.085, 0.085),
    "met2": ("via2", 0.20, 0.20, 0.085, 0.065),
    "met3": ("via3", 0.20, 0.20, 0.09, 0.065),
}
LEAST_AREA = {"li": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24}
LEAST_WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}

# front end
LICON = 0.17
LICON_SPACE = 0.17
DIFF_LICON = 0.06
TAP_LICON = 0.12
POLY_LICON = 0.08
LI_LICON = 0.08
NPC_LICON = 0.1
SD_LENGTH = 0.29
POLY_END = 0.13
GATE_GAP = 0.25
IMPLANT_DIFF = 0.125
WELL_DIFF = 0.2
WELL_WIDTH = 0.84

# res_high_po
RES_HEAD = 2.16
RES_SLOT = (2.0, 0.19)
RES_SLOT_END = 0.08
RES_MARK_INTO_HEAD = 0.08
RES_RPM = 0.2
RES_RPM_WIDTH = 1.27
RES_PSDM = 0.11
RES_NPC = 0.095

# cap_mim_m3_1
CAPM_MET3 = 0.14
CAPM_VIA3 = 0.14
VIA3 = 0.2
VIA3_SPACE = 0.2
MET4_VIA3 = 0.065


def snap(value):
    return round(round(value / GRID) * GRID, 3)


@dataclasses.dataclass(frozen=True)
class Pad:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def center(self):
        return snap((self.x0 + self.x1) / 2), snap((self.y0 + self.y1) / 2)

    def moved(self, dx, dy, mirror=False):
        x0, x1 = (-self.x1, -self.x0) if mirror else (self.x0, self.x1)
        return Pad(self.layer, snap(x0 + dx), snap(self.y0 + dy), snap(x1 + dx), snap(self.y1 + dy))


@dataclasses.dataclass
class Device:
    cell: gdstk.Cell
    terminals: dict
    width: float
    height: float

    def place(self, top, x, y, mirror=False):
        """Reference the device with its lower-left corner at (x, y), or its lower-right corner when mirrored."""
        if mirror:
            top.add(gdstk.Reference(self.cell, (snap(x + self.width), snap(y)), rotation=math.pi, x_reflection=True))
            dx = x + self.width
        else:
            top.add(gdstk.Reference(self.cell, (snap(x), snap(y))))
            dx = x
        return {name: [pad.moved(dx, y, mirror) for pad in pads] for name, pads in self.terminals.items()}


def rect(cell, layer, x0, y0, x1, y1):
    layer_number, datatype = LAYERS[layer]
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))
    return Pad(layer, x0, y0, x1, y1)


def fit(length, size, space, margin):
    """Count and first offset of cuts in a run of the given length, centred."""
    count = max(int(math.floor((length - 2 * margin + space) / (size + space) + 1e-9)), 0)
    start = (length - count * size - (count - 1) * space) / 2
    return count, start


def cuts(cell, layer, x0, y0, x1, y1, size, space, margin=0.0, margin_y=None):
    """An array of square cuts, centred in the box and at least margin inside it (margin_y across y, if given)."""
    columns, left = fit(x1 - x0, size, space, margin)
    rows, bottom = fit(y1 - y0, size, space, margin if margin_y is None else margin_y)
    if not columns or not rows:
        raise ValueError(f"no {layer} fits in {x1 - x0:.3f} x {y1 - y0:.3f} um")
    placed = []
    for column in range(columns):
        for row in range(rows):
            x = x0 + left + column * (size + space)
            y = y0 + bottom + row * (size + space)
            placed.append(rect(cell, layer, x, y, x + size, y + size))
    return placed


def bounds(pads):
    return (min(p.x0 for p in pads), min(p.y0 for p in pads), max(p.x1 for p in pads), max(p.y1 for p in pads))


def grown(x0, y0, x1, y1, dx, dy=None):
    dy = dx if dy is None else dy
    return x0 - dx, y0 - dy, x1 + dx, y1 + dy


def least_pad(layer, x0, y0, x1, y1):
    """The box widened, about its centre, to the layer's least width and area."""
    width = max(x1 - x0, LEAST_WIDTH[layer])
    height = max(y1 - y0, LEAST_WIDTH[layer], LEAST_AREA[layer] / width + 2 * GRID)
    x, y = (x0 + x1) / 2, (y0 + y1) / 2
    return snap(x - width / 2), snap(y - height / 2), snap(x + width / 2), snap(y + height / 2)


def via(cell, x0, y0, x1, y1, bottom, top):
    """Stacked cuts from the bottom metal to the top metal over the box; returns the pad drawn on each metal.

    Each level's cut array fills the box less its enclosures, so a box of the least size gives one cut a level."""
    pads = {}
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for lower, upper in zip(levels, levels[1:]):
        cut, size, space, below, above = CUTS[lower]
        enclosure = max(below, above)
        box = x0, y0, x1, y1
        if x1 - x0 < size + 2 * enclosure or y1 - y0 < size + 2 * enclosure:
            x, y = (x0 + x1) / 2, (y0 + y1) / 2
            half = size / 2 + enclosure
            box = (x - max(half, (x1 - x0) / 2), y - max(half, (y1 - y0) / 2),
                   x + max(half, (x1 - x0) / 2), y + max(half, (y1 - y0) / 2))
        placed = cuts(cell, cut, *box, size, space, enclosure)
        inner = bounds(placed)
        for metal, margin in ((lower, below), (upper, above)):
            pad = least_pad(metal, *grown(*inner, max(margin, 0.0)))
            pad = (min(pad[0], box[0]), min(pad[1], box[1]), max(pad[2], box[2]), max(pad[3], box[3]))
            if metal in pads:
                old = pads[metal]
                pad = (min(pad[0], old.x0), min(pad[1], old.y0), max(pad[2], old.x1), max(pad[3], old.y1))
            pads[metal] = Pad(metal, *map(snap, pad))
    for metal, pad in pads.items():
        rect(cell, metal, pad.x0, pad.y0, pad.x1, pad.y1)
    return pads


def label(cell, text, pad):
    """A port: the text on the metal's label purpose and a pin shape over the pad."""
    layer_number, _ = LAYERS[pad.layer]
    cell.add(gdstk.rectangle((pad.x0, pad.y0), (pad.x1, pad.y1), layer=layer_number, datatype=PIN_PURPOSE))
    x, y = pad.center
    cell.add(gdstk.Label(text, (x, y), layer=layer_number, texttype=LABEL_PURPOSE))


def _name(*parts):
    return "_".join(str(part).replace(".", "p") for part in parts)


def _gate_bar(cell, x0, x1, y0, li_span=None):
    """Poly bar with its contacts, li and met1, from y0 up; returns the met1 and li pads.

    li_span widens the li to other x bounds, as a dummy's joins its regions."""
    width = max(x1 - x0, LICON + 2 * POLY_LICON)
    centre = (x0 + x1) / 2
    x0, x1 = centre - width / 2, centre + width / 2
    height = LICON + 2 * POLY_LICON
    rect(cell, "poly", x0, y0, x1, y0 + height)
    licons = cuts(cell, "licon", x0, y0, x1, y0 + height, LICON, LICON_SPACE, POLY_LICON)
    rect(cell, "npc", *grown(*bounds(licons), NPC_LICON))
    li_x0, li_x1 = li_span or (x0, x1)
    li = rect(cell, "li", li_x0, y0, li_x1, y0 + height)
    _, size, space, _, above = CUTS["li"]
    mcons = cuts(cell, "mcon", x0, y0, x1, y0 + height, size, space, above)
    metal = rect(cell, "met1", *least_pad("met1", *grown(*bounds(mcons), above)))
    return metal, li


@functools.cache
def mosfet(kind, w, l, fingers=1, gate="top", dummy=False, metal=True):
    """nfet_01v8 or pfet_01v8 of total width w in fingers that share diffusion.

    Diffusion regions alternate source and drain from the left, so an even finger count begins and ends on source.
    gate is "top", "bottom" or "both": the side of the poly bar that joins the fingers. A dummy has its gate and
    every region joined on li. Terminals: source, drain and gate on met1 (and source_li, drain_li, gate_li).
    With metal False the regions stay on li, and source and drain are their li pads, for a caller that
    contacts them only where its wiring needs, to keep metal off the gates' sides."""
    if kind not in ("nfet", "pfet"):
        raise ValueError(f"unknown transistor {kind}")
    finger = w / fingers
    if abs(finger - snap(finger)) > 1e-6 or finger < 0.42:
        raise ValueError(f"finger width {finger} um is off the grid or below 0.42 um")
    finger, l = snap(finger), snap(l)
    cell = gdstk.Cell(_name(kind, "w", snap(w), "l", l, "f", fingers, gate, "dummy" * dummy, "li" * (not metal)).strip("_")
                      .replace("__", "_"))
    pitch = l + SD_LENGTH
    length = fingers * pitch + SD_LENGTH
    bar = LICON + 2 * POLY_LICON
    bottom = GATE_GAP + bar if gate in ("bottom", "both") else 0.0
    top = GATE_GAP + bar if gate in ("top", "both") else 0.0
    y_diff = bottom

    rect(cell, "diff", 0, y_diff, length, y_diff + finger)
    for index in range(fingers):
        x = SD_LENGTH + index * pitch
        y0 = y_diff - (GATE_GAP if bottom else POLY_END)
        y1 = y_diff + finger + (GATE_GAP if top else POLY_END)
        rect(cell, "poly", x, y0, x + l, y1)

    terminals = {"source": [], "drain": [], "gate": [], "source_li": [], "drain_li": [], "gate_li": []}
    for side, y0 in (("bottom", 0.0), ("top", y_diff + finger + GATE_GAP)):
        if gate in (side, "both"):
            span = (snap((SD_LENGTH - LICON) / 2), snap(length - (SD_LENGTH - LICON) / 2)) if dummy else None
            bar_metal, bar_li = _gate_bar(cell, SD_LENGTH, length - SD_LENGTH, y0, span)
            terminals["gate"].append(bar_metal)
            terminals["gate_li"].append(bar_li)

    _, size, space, _, above = CUTS["li"]
    for region in range(fingers + 1):
        x = region * pitch + (SD_LENGTH - LICON) / 2
        licons = cuts(cell, "licon", x, y_diff, x + LICON, y_diff + finger, LICON, LICON_SPACE, 0.0, DIFF_LICON)
        x0, y0, x1, y1 = bounds(licons)
        li_box = (x0, y0 - LI_LICON, x1, y1 + LI_LICON)
        if dummy:
            li_box = (x0, 0.0 if bottom else li_box[1], x1, y_diff + finger + top if top else li_box[3])
        li = rect(cell, "li", *li_box)
        role = "source" if region % 2 == 0 or dummy else "drain"
        terminals[role + "_li"].append(li)
        if not metal:
            terminals[role].append(li)
            continue
        mcons = cuts(cell, "mcon", x0, y0 - LI_LICON, x1, y1 + LI_LICON, size, space, 0.0)
        mx0, my0, mx1, my1 = bounds(mcons)
        terminals[role].append(rect(cell, "met1", *least_pad("met1", mx0 - 0.03, my0 - above, mx1 + 0.03, my1 + above)))

    implant = "nsdm" if kind == "nfet" else "psdm"
    rect(cell, implant, *grown(0, y_diff, length, y_diff + finger, IMPLANT_DIFF))
    height = y_diff + finger + top
    if kind == "pfet":
        rect(cell, "nwell", *grown(0, 0, length, height, WELL_DIFF))
    return Device(cell, terminals, snap(length), snap(height))


def nfet(w, l, fingers=1, gate="top", dummy=False, metal=True):
    return mosfet("nfet", w, l, fingers, gate, dummy, metal)


def pfet(w, l, fingers=1, gate="top", dummy=False, metal=True):
    return mosfet("pfet", w, l, fingers, gate, dummy, metal)


@functools.cache
def tap(kind, width, height):
    """Substrate ("p") or n-well ("n") tap of the given size, contacted to met1 along its length.

    Terminal bulk on met1 (and bulk_li). The n tap draws its own n-well, 0.2 um beyond the tap."""
    if kind not in ("p", "n"):
        raise ValueError(f"unknown tap {kind}")
    cell = gdstk.Cell(_name("tap", kind, snap(width), snap(height)))
    rect(cell, "tap", 0, 0, width, height)
    licons = cuts(cell, "licon", 0, 0, width, height, LICON, LICON_SPACE, TAP_LICON)
    x0, y0, x1, y1 = bounds(licons)
    horizontal = width >= height
    li = rect(cell, "li", *(grown(x0, y0, x1, y1, LI_LICON, 0) if horizontal else grown(x0, y0, x1, y1, 0, LI_LICON)))
    _, size, space, _, above = CUTS["li"]
    mcons = cuts(cell, "mcon", li.x0, li.y0, li.x1, li.y1, size, space, 0.0)
    metal = rect(cell, "met1", *least_pad("met1", *(grown(*bounds(mcons), above, 0.03) if horizontal
                                                    else grown(*bounds(mcons), 0.03, above))))
    rect(cell, "psdm" if kind == "p" else "nsdm", *grown(0, 0, width, height, IMPLANT_DIFF))
    if kind == "n":
        rect(cell, "nwell", *grown(0, 0, width, height, max(WELL_DIFF, (WELL_WIDTH - width) / 2),
                                   max(WELL_DIFF, (WELL_WIDTH - height) / 2)))
    return Device(cell, {"bulk": [metal], "bulk_li": [li]}, snap(width), snap(height))


@functools.cache
def res_high_po(length, width=0.35, count=1, pitch=0.75):
    """count parallel res_high_po stripes of the kit's length l, along x, stacked at pitch in y.

    The kit's l runs to the edges of the contact slots, so the body between the heads is drawn
    2 RES_MARK_INTO_HEAD shorter, and Magic reports the stripe as l. Stripe k has terminals end0_k (left)
    and end1_k (right), each its head's li, RES_HEAD long. The implants cover the whole stack."""
    length, width = snap(length), snap(width)
    cell = gdstk.Cell(_name("res_high_po", width, length, count) + ("" if count == 1 else _name("", "p", pitch)))
    body = length - 2 * RES_MARK_INTO_HEAD
    total = body + 2 * RES_HEAD
    terminals = {}
    for index in range(count):
        y = index * pitch
        rect(cell, "poly", 0, y, total, y + width)
        rect(cell, "polyres", RES_HEAD - RES_MARK_INTO_HEAD, y, RES_HEAD + body + RES_MARK_INTO_HEAD, y + width)
        for end, x in ((0, 0.0), (1, RES_HEAD + body)):
            slot_y = y + (width - RES_SLOT[1]) / 2
            rect(cell, "licon", x + RES_SLOT_END, slot_y, x + RES_SLOT_END + RES_SLOT[0], slot_y + RES_SLOT[1])
            terminals[f"end{end}_{index}"] = [rect(cell, "li", x, y, x + RES_HEAD, y + width)]
    height = (count - 1) * pitch + width
    rect(cell, "npc", *grown(0, 0, total, height, RES_NPC))
    rect(cell, "psdm", *grown(0, 0, total, height, RES_PSDM))
    spread = max(RES_RPM, (RES_RPM_WIDTH - height) / 2)
    rect(cell, "rpm", *grown(0, 0, total, height, RES_RPM, spread))
    return Device(cell, terminals, snap(total), snap(height))


@functools.cache
def cap_mim_m3_1(w, l):
    """MIM capacitor of w by l um: met3 bottom plate, met4 top plate on via3.

    Terminals top (met4) and bottom (met3); the bottom plate reaches CAPM_MET3 beyond the capm on every side."""
    w, l = snap(w), snap(l)
    cell = gdstk.Cell(_name("cap_mim_m3_1", w, l))
    rect(cell, "capm", 0, 0, w, l)
    bottom = rect(cell, "met3", *grown(0, 0, w, l, CAPM_MET3))
    placed = cuts(cell, "via3", 0, 0, w, l, VIA3, VIA3_SPACE, CAPM_VIA3)
    top = rect(cell, "met4", *grown(*bounds(placed), MET4_VIA3))
    return Device(cell, {"top": [top], "bottom": [bottom]}, snap(w), snap(l))
