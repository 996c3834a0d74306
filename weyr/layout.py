"""OTA layout as Magic Tcl, with every length in nm."""

import math
import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, WeyrError, relative
from .kits import kit as find_kit
from .netlist import environment
from .point import load
from .spice import read_subckt

DRAWN_KITS = ("sky130",)
CELL = "ota"
MAGIC_MINUTES = 10
GRID = 5  # Magic's internal unit on sky130

# The generators' rules (sky130::ruleset in sky130A.tcl) and the shapes that follow from them.
POLY_SURROUND = 80
DIFF_SURROUND = 60
GATE_TO_DIFFCONT = 145
GATE_EXTENSION = 130
CONTACT = 170
POLY_SPACING = 210
DIFF_SPACING = 280
DIFF_POLY_SPACE = 75
MIN_ALLC = 260  # shorter fingers get their gate contacts on alternate sides
GATE_TO_POLYCONT = {"p": 320, "n": 275}
STRIP = 230  # metal1 over a source or drain contact
MODELS = {
    "sky130_fd_pr__pfet_01v8": "p",
    "sky130_fd_pr__pfet_01v8_lvt": "p",
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__nfet_01v8_lvt": "n",
}

# Own wiring
BAR = 440  # metal2 bar
LEVEL_PITCH = 640  # bars of one device row
PAD_SPAN = 300  # a gate bar beyond its outer contacts, where a row has gate bars of two nets
DROP = 420  # metal3 drop and tie
DROP_PITCH = 760  # centre to centre of metal3 wires of two nets
DROP_GAP = 320  # metal3 wires of two nets, end to end
TRACK = 500  # metal4 track
SUPPLY_TRACK = 1000
RAIL = 2000  # vdd on top and vss at the bottom
TRACK_GAP = 400
CHANNEL_MARGIN = 600
SLOT_MARGIN = 500  # free diffusion-less room on each side of a device
TIER_GAP = 400
RING_CLEARANCE = 600  # ring centre line to the devices and their bars
ISLAND_GAP = 1600  # outer edge to outer edge
TRUNK_GAP = 400
WIDEN = 800  # room added to a device row that lacks it for its metal3 wires


def _snap(value):
    """Round half up to Magic's grid, as its box moves do."""
    return GRID * math.floor(value / GRID + 0.5)


def _up(value, step=20):
    return -(-value // step) * step


def _um(value):
    return f"{value / 1000:.3f}"


# Netlist

@dataclass(frozen=True)
class Device:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w: int
    l: int
    m: int


def _nm(path, name, key, value):
    nm = round(value * 1000)
    if nm <= 0 or abs(nm - value * 1000) > 1e-6 or nm % 10:
        raise WeyrError(f"{path}: {name} has {key} = {value:g} um, not a positive multiple of 0.01 um")
    return nm


def read_netlist(path):
    """The ports of the OTA and its devices, {name: Device}, from the netlist that weyr netlist wrote."""
    ports, found = read_subckt(path, CELL)
    devices = {}
    for device in found:
        if device.model not in MODELS:
            raise WeyrError(f"{path}: {device.name} is a {device.model}, which weyr layout does not draw")
        for key in ("w", "l", "m"):
            if key not in device.params:
                raise WeyrError(f"{path}: {device.name} has no {key}")
        count = device.params["m"]
        if count != int(count) or count < 1:
            raise WeyrError(f"{path}: {device.name} has m = {count:g}, not a whole number of fingers")
        if device.name in devices:
            raise WeyrError(f"{path}: {device.name} appears twice")
        w, l = (_nm(path, device.name, key, device.params[key]) for key in ("w", "l"))
        devices[device.name] = Device(device.name, *device.nets, device.model, w, l, int(count))
    if not devices:
        raise WeyrError(f"{path}: {CELL} has no devices")
    return ports, devices


# The common-centroid pair

def pair_order(rows, fingers_per_side, dummies):
    """The pair's fingers, row by row from the top: 'A' (first device), 'B' (second), 'D' (dummy).

    fingers_per_side is the finger count of each device, spread evenly over the rows. Each
    row is ABBA repeated, every other row mirrored (BAAB), with dummies at both ends.
    """
    if rows < 1 or dummies < 0 or fingers_per_side < 1:
        raise WeyrError(f"pair: rows = {rows}, fingers = {fingers_per_side}, dummies = {dummies} cannot be drawn")
    if fingers_per_side % rows or (fingers_per_side // rows) % 2:
        raise WeyrError(f"pair: {fingers_per_side} fingers per side do not fill {rows} rows "
                        "with an even count of each side per row (ABBA)")
    units = fingers_per_side // rows // 2
    order = []
    for row in range(rows):
        unit = "ABBA" if row % 2 == 0 else "BAAB"
        order.append(["D"] * dummies + list(unit * units) + ["D"] * dummies)
    return order


# The generators' devices

@dataclass(frozen=True)
class Mos:
    """One call of a sky130 MOS generator, and where it puts fingers, contacts and rows."""

    model: str
    w: int
    l: int
    nf: int
    rows: int = 1
    topc: bool = True
    botc: bool = False

    @property
    def kind(self):
        return MODELS[self.model]

    @property
    def hw(self):
        return self.w // 2

    def __post_init__(self):
        if self.nf > 1 and self.l < MIN_ALLC:
            raise WeyrError(f"{self.model} with l = {self.l / 1000} um and {self.nf} fingers: the generator "
                            f"alternates the gate contacts of fingers under {MIN_ALLC / 1000} um, which weyr "
                            "layout does not wire")

    @property
    def he(self):
        """Half the finger's length (the generator stretches only fingers under MIN_ALLC)."""
        return self.l // 2

    @property
    def gpc(self):
        """Gate edge to the centre of the poly contact."""
        gpc = GATE_TO_POLYCONT[self.kind]
        width = CONTACT + 2 * POLY_SURROUND
        if self.l < width:  # a poly contact wider than the gate keeps clear of the diffusion
            gpc = max(gpc, DIFF_POLY_SPACE + width // 2)
        return gpc

    @property
    def ext_top(self):
        return self.hw + (self.gpc + CONTACT // 2 + POLY_SURROUND if self.topc else GATE_EXTENSION)

    @property
    def ext_bot(self):
        return self.hw + (self.gpc + CONTACT // 2 + POLY_SURROUND if self.botc else GATE_EXTENSION)

    @property
    def dx(self):
        return 2 * self.he + 2 * (GATE_TO_DIFFCONT + CONTACT // 2 + DIFF_SURROUND) - (2 * DIFF_SURROUND + CONTACT)

    @property
    def dy(self):
        return self.ext_top + self.ext_bot + POLY_SPACING

    @property
    def half_width(self):
        """Centre to the outer edge of the outer diffusion."""
        return (self.nf - 1) * self.dx // 2 + self.he + GATE_TO_DIFFCONT + CONTACT // 2 + DIFF_SURROUND

    def finger_x(self, k):
        return -(self.nf - 1) * self.dx // 2 + k * self.dx

    def strip_x(self, j):
        return self.finger_x(0) - self.dx // 2 + j * self.dx

    def row_y(self, r):
        lift = ((self.rows - 1) * self.dy + self.ext_top - self.ext_bot) / 2
        return -_snap(lift) + r * self.dy

    def params(self):
        fields = dict(w=_um(self.w), l=_um(self.l), nf=self.nf, m=self.rows, guard=0,
                      topc=int(self.topc), botc=int(self.botc), diffcov=100, polycov=100,
                      poverlap=0, doverlap=1, full_metal=1, viasrc=100, viadrn=100, viagate=100)
        return " ".join(f"{key} {value}" for key, value in fields.items())

    def key(self):
        name = self.model.removeprefix("sky130_fd_pr__")
        return f"{name}_w{self.w}_l{self.l}_nf{self.nf}_m{self.rows}_{int(self.topc)}{int(self.botc)}"


# Shapes and pins

class Shapes:
    def __init__(self, rects=None):
        self.rects = rects if rects is not None else []

    def add(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise WeyrError(f"layout: empty {layer} box ({x0}, {y0}, {x1}, {y1})")
        self.rects.append((layer, x0, y0, x1, y1))

    def via1(self, x, y):
        self.add("m1", x - 180, y - 130, x + 180, y + 130)
        self.add("m2", x - 130, y - 180, x + 130, y + 180)
        self.add("via1", x - 130, y - 130, x + 130, y + 130)

    def via2(self, x, y):
        self.add("m2", x - 140, y - 190, x + 140, y + 190)
        self.add("via2", x - 140, y - 140, x + 140, y + 140)

    def via3(self, x, y, width=320, height=320):
        self.add("m3", x - width // 2 - 50, y - height // 2, x + width // 2 + 50, y + height // 2)
        self.add("m4", x - width // 2 - 5, y - height // 2 - 5, x + width // 2 + 5, y + height // 2 + 5)
        self.add("via3", x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    def moved(self, dx, dy):
        return Shapes([(layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy) for layer, x0, y0, x1, y1 in self.rects])


@dataclass
class Pin:
    """A metal2 bar of one net, where a metal3 wire may land between x0 and x1."""

    net: str
    y: int
    x0: int
    x1: int
    prefer: str  # "up", "down" or "" (either)
    owner: str = ""  # the entry that is widened when its wires lack room


def _bar(shapes, net, y, x0, x1, prefer, owner):
    shapes.add("m2", x0, y - BAR // 2, x1, y + BAR // 2)
    return Pin(net, y, x0 + 200, x1 - 200, prefer, owner)


# Device rows

@dataclass
class Piece:
    """One generated cell in a device row."""

    name: str  # instance
    mos: Mos
    x: int  # cell origin, relative to the row
    row: int  # the cell's row that lies on the row's centre line
    strips: list  # net of each source or drain strip
    top: list  # net of each finger's top poly contact, None where it stays unwired
    bottom: list


class Unit:
    """One row of fingers on one centre line (y = 0 at the middle of the diffusion), with its bars."""

    def __init__(self, pieces, label):
        self.pieces, self.label = pieces, label
        mos = pieces[0].mos
        if any(piece.mos.w != mos.w or piece.mos.kind != mos.kind for piece in pieces):
            raise WeyrError(f"{label}: the pieces of one row must share w and kind")
        self.mos = mos
        self.nets = list(dict.fromkeys(net for piece in pieces for net in piece.strips))
        self.left = min(piece.x - piece.mos.half_width for piece in pieces)
        self.right = max(piece.x + piece.mos.half_width for piece in pieces)
        self.topc = any(piece.mos.topc for piece in pieces)
        self.botc = any(piece.mos.botc for piece in pieces)
        self.levels, self.below = self._levels()

    def _levels(self):
        """y of the bar of each source or drain net: inside the diffusion if they fit, else below it."""
        mos, count = self.mos, len(self.nets)
        clear = mos.hw + mos.gpc - BAR - 160  # a bar's centre, clear of the gate's bar
        top = min(clear if self.topc else mos.hw, mos.hw - 130)
        low = max(-clear if self.botc else -mos.hw, -(mos.hw - 130))
        if top - low >= (count - 1) * LEVEL_PITCH:
            start = _snap((top + low) / 2 + (count - 1) * LEVEL_PITCH / 2)
            return {net: start - k * LEVEL_PITCH for k, net in enumerate(self.nets)}, False
        if self.botc:
            raise WeyrError(f"{self.label}: w = {mos.w / 1000} um leaves no room for its bars")
        start = -mos.hw - GATE_EXTENSION - 300
        return {net: start - k * LEVEL_PITCH for k, net in enumerate(self.nets)}, True

    @property
    def top(self):
        """Centre line to the top of all that the row draws."""
        return max(max(piece.mos.ext_top for piece in self.pieces), self.mos.hw + self.mos.gpc + BAR // 2)

    @property
    def bottom(self):
        mos = self.mos
        extent = max(piece.mos.ext_bot for piece in self.pieces)
        if self.botc:
            extent = max(extent, mos.hw + mos.gpc + BAR // 2)
        if self.below:
            extent = max(extent, -min(self.levels.values()) + BAR // 2)
        return extent

    def _pads(self, side):
        """[(net, [x])] of the wired poly contacts on one side: a group for each net, or for each
        piece and net where the groups of two nets would overlap."""
        for apart in (False, True):
            groups = {}
            for index, piece in enumerate(self.pieces):
                for k, net in enumerate(getattr(piece, side)):
                    if net:
                        groups.setdefault((index if apart else 0, net), []).append(piece.x + piece.mos.finger_x(k))
            spans = sorted((min(xs), max(xs)) for xs in groups.values())
            if all(a[1] + 2 * PAD_SPAN + 200 <= b[0] for a, b in zip(spans, spans[1:])):
                break
        return [(net, xs) for (_, net), xs in groups.items()]

    def wires(self):
        return len(self.nets) + len(self._pads("top")) + len(self._pads("bottom"))

    def core(self):
        return self.right - self.left + 2 * SLOT_MARGIN

    def draw(self, x0, width, y):
        """Bars and vias of the row in the slot from x0, centre line at y: (shapes, pins, cells)."""
        shapes, pins = Shapes(), []
        shift = x0 + (width - (self.right - self.left)) // 2 - self.left
        shift -= shift % 10
        slot = (x0 + 100, x0 + width - 100)
        mos = self.mos
        for net in self.nets:
            level = y + self.levels[net]
            for piece in self.pieces:
                for j, strip in enumerate(piece.strips):
                    if strip == net:
                        x = shift + piece.x + piece.mos.strip_x(j)
                        if self.below:
                            shapes.add("m1", x - STRIP // 2, level, x + STRIP // 2, y - mos.hw + 10)
                        shapes.via1(x, level)
            pins.append(_bar(shapes, net, level, *slot, "", self.label))
        for side, sign in (("top", 1), ("bottom", -1)):
            groups = self._pads(side)
            level = y + sign * (mos.hw + mos.gpc)
            for piece in self.pieces:
                if piece.mos.topc if side == "top" else piece.mos.botc:
                    for k in range(piece.mos.nf):  # an unwired pad alone is under metal1's minimum area
                        x = shift + piece.x + piece.mos.finger_x(k)
                        shapes.add("m1", x - 180, level - 130, x + 180, level + 130)
            spans = []
            for net, xs in groups:
                xs = [shift + x for x in xs]
                for x in xs:
                    shapes.via1(x, level)
                span = slot if len(groups) == 1 else (min(xs) - PAD_SPAN, max(xs) + PAD_SPAN)
                for other in spans:
                    if span[0] < other[1] + 200 and other[0] < span[1] + 200:
                        raise WeyrError(f"{self.label}: the gate bars of two nets overlap")
                spans.append(span)
                pins.append(_bar(shapes, net, level, *span, "", self.label))
        cells = [(piece.name, piece.mos, shift + piece.x, y - piece.mos.row_y(piece.row)) for piece in self.pieces]
        return shapes, pins, cells


def _device_unit(name, device, mos, row):
    """A row of a device's fingers: drains on the even strips, the gates wired on top."""
    strips = [device.d if j % 2 == 0 else device.s for j in range(mos.nf + 1)]
    return Unit([Piece(name, mos, 0, row, strips, [device.g] * mos.nf, [None] * mos.nf)], device.name)


class Entry:
    """A device, or the pair, in an island: rows stacked at a fixed pitch, from the top."""

    def __init__(self, name, units, pitch=0, body=None):
        self.name, self.units, self.pitch, self.body = name, units, pitch, body
        self.extra = 0

    @property
    def width(self):
        wires = max(unit.wires() for unit in self.units)
        core = max(unit.core() for unit in self.units)
        return _up(max(core, wires * DROP_PITCH + 400)) + self.extra

    @property
    def top(self):
        return self.units[0].top

    @property
    def height(self):
        return self.units[0].top + self.pitch * (len(self.units) - 1) + self.units[-1].bottom

    def draw(self, x0, width, y):
        """The entry with its top row's centre line at y."""
        shapes, pins, cells = Shapes(), [], []
        count = len(self.units)
        for index, unit in enumerate(self.units):
            unit_shapes, unit_pins, unit_cells = unit.draw(x0, width, y - index * self.pitch)
            shapes.rects += unit_shapes.rects
            prefer = "" if count == 1 else "up" if index == 0 else "down" if index == count - 1 else ""
            for pin in unit_pins:
                pin.prefer, pin.owner = prefer, self.name
            pins += unit_pins
            cells += unit_cells
        return shapes, pins, cells


# Floorplan

@dataclass(frozen=True)
class Stack:
    """A column of an island: devices side by side on top, and more below them. A tier may hold
    Tall devices, whose top rows line up with the other devices of the tier."""

    top: tuple
    bottom: tuple = ()


@dataclass(frozen=True)
class Tall:
    """A column of an island: one device in two rows of fingers, or the pair in its rows."""

    name: str


@dataclass(frozen=True)
class Isle:
    """Devices in columns inside one tap ring."""

    name: str
    columns: tuple


@dataclass(frozen=True)
class Over:
    """Two islands, one above the other, in one row: the upper one is wired from the
    channel above the row, the lower one from the channel below."""

    top: Isle
    bottom: Isle


PAIR = "pair"
PAIR_DEVICES = ("xp1", "xp2", "xpd")
SUPPLY_TOP, SUPPLY_BOTTOM = "vdd", "vss"

# Rows of islands, top to bottom. Matched devices sit side by side, mirrored about their
# middle: xc1a xc1d | xc1c xc1b, xpc1 | xpc2, xnc1 | xnc2, xc2a xc2c | xc2d xc2b, xl1 | xl2.
# The mirrors of ibias flank the tail, the replica's level shifter sits beside the pcas diode,
# and the replica xbcm and the sink xbsk flank the loads on the loads' top row, with the
# replica's cascode and the start-up device below it.
FLOORPLAN = (
    (Isle("bias", (Stack(("xbsn",), ("xref",)), Tall("xtail"), Stack(("xbsm",), ("xbpc", "xbtl")))),),
    (Over(Isle("cascode", (Stack(("xc1a", "xc1d", "xc1c", "xc1b"), ("xpc1", "xpc2")),)),
          Isle("nmos", (Stack(("xbcm",), ("xbcc", "xbsu")),
                        Stack((Tall("xl1"), Tall("xl2")), ("xnc1", "xnc2", "xc2a", "xc2c", "xc2d", "xc2b")),
                        Stack(("xbsk",), ("xbnc",))))),
     Isle("pair", (Tall(PAIR),))),
)


class Island:
    """Columns of devices inside a tap ring (and, for the pair, a substrate ring around that)."""

    def __init__(self, name, columns, ring_net, tap, well, outer_net=None):
        self.name, self.columns, self.ring_net, self.tap, self.well = name, columns, ring_net, tap, well
        self.outer_net = outer_net
        self.outer = None

    @staticmethod
    def _tier(tier):
        """(top, bottom) of a tier about the centre line of its entries' top rows."""
        return max(entry.top for entry in tier), max(entry.height - entry.top for entry in tier)

    def _height(self, column):
        if len(column) == 1 and len(column[0]) == 1:
            return column[0][0].height
        tiers = [self._tier(tier) for tier in column]
        return sum(top + bottom for top, bottom in tiers) + TIER_GAP * (len(tiers) - 1)

    def build(self):
        """Shapes, pins and cells in the island's own frame; sets self.outer."""
        shapes, pins, cells = Shapes(), [], []
        widths = [max(sum(entry.width for entry in tier) for tier in column) for column in self.columns]
        inner_w, inner_h = sum(widths), max(self._height(column) for column in self.columns)
        x = 0
        for column, width in zip(self.columns, widths):
            for index, tier in enumerate(column):
                if len(column) == 1 and len(tier) == 1:
                    entry = tier[0]
                    y = _down((inner_h + entry.height) // 2 - entry.top)
                elif index == 0:
                    y = inner_h - self._tier(tier)[0]
                else:
                    y = self._tier(tier)[1]
                tier_x = _down(x + (width - sum(entry.width for entry in tier)) // 2)
                prefer = "" if len(column) == 1 else "up" if index == 0 else "down"
                for entry in tier:
                    entry_shapes, entry_pins, entry_cells = entry.draw(tier_x, entry.width, y)
                    shapes.rects += entry_shapes.rects
                    for pin in entry_pins:
                        if len(entry.units) == 1 or len(column) > 1:
                            pin.prefer = prefer
                    pins += entry_pins
                    cells += entry_cells
                    tier_x += entry.width
            x += width
        ring = (-RING_CLEARANCE, -RING_CLEARANCE, inner_w + RING_CLEARANCE, inner_h + RING_CLEARANCE)
        pins += _ring(shapes, ring, self.tap, self.ring_net)
        grow = CONTACT // 2
        if self.well:
            grow = CONTACT // 2 + 180  # the well's overlap of n taps
            shapes.add("nwell", *_grown(ring, grow))
        if self.outer_net:
            ring = _grown(ring, grow + 400 + CONTACT // 2)  # p taps keep 0.13 um from the well
            pins += _ring(shapes, ring, "psd", self.outer_net)
            grow = CONTACT // 2
        self.outer = _grown(ring, grow)
        return shapes, pins, cells


def _down(value, step=10):
    return value - value % step


def _grown(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def _ring(shapes, ring, tap, net):
    """A tap ring on the centre line ring, with metal2 bars along its top and bottom sides."""
    x0, y0, x1, y1 = ring
    h = CONTACT // 2
    contact = {"nsd": "nsc", "psd": "psc"}[tap]
    for layer in (tap, "li"):
        shapes.add(layer, x0 - h, y1 - h, x1 + h, y1 + h)
        shapes.add(layer, x0 - h, y0 - h, x1 + h, y0 + h)
        shapes.add(layer, x0 - h, y0 - h, x0 + h, y1 + h)
        shapes.add(layer, x1 - h, y0 - h, x1 + h, y1 + h)
    inset = h + 80 + 230  # as the generators' guard rings, which leave the corners without contacts
    shapes.add(contact, x0 + inset, y1 - h, x1 - inset, y1 + h)
    shapes.add(contact, x0 + inset, y0 - h, x1 - inset, y0 + h)
    shapes.add(contact, x0 - h, y0 + inset, x0 + h, y1 - inset)
    shapes.add(contact, x1 - h, y0 + inset, x1 + h, y1 - inset)
    pins = []
    for y, prefer in ((y1, "up"), (y0, "down")):
        shapes.add("mcon", x0 + h, y - h, x1 - h, y + h)
        shapes.add("m1", x0 + h - 60, y - h - 30, x1 - h + 60, y + h + 30)
        shapes.add("m1", x0 + 350, y - 130, x1 - 350, y + 130)
        shapes.add("via1", x0 + 400, y - 130, x1 - 400, y + 130)
        pins.append(_bar(shapes, net, y, x0 + 300, x1 - 300, prefer, ""))
    return pins


def _pair_entry(point, devices):
    a, b, dummy = (devices[name] for name in PAIR_DEVICES)
    if (a.model, a.w, a.l, a.m) != (b.model, b.w, b.l, b.m):
        raise WeyrError(f"{a.name} and {b.name} must be alike to form the pair")
    if (dummy.model, dummy.w, dummy.l) != (a.model, a.w, a.l):
        raise WeyrError(f"{dummy.name} must have the model, w and l of {a.name}")
    if a.s != b.s or a.b != b.b or dummy.b != a.b:
        raise WeyrError(f"{a.name}, {b.name} and {dummy.name} must share source and body")
    rows, dummies = point["layout"]["pair"]["rows"], point["layout"]["pair"]["dummies"]
    order = pair_order(rows, a.m, dummies)
    if dummy.m != 2 * rows * dummies:
        raise WeyrError(f"{dummy.name} has {dummy.m} fingers, but {rows} rows with {dummies} "
                        f"at each end take {2 * rows * dummies}")
    side = {"A": a, "B": b}
    units = []
    for r, fingers in enumerate(order):
        core = [f for f in fingers if f != "D"]
        array = Mos(a.model, a.w, a.l, len(core), 1, True, True)
        strips = []
        for j in range(len(core) + 1):
            if j % 2:
                strips.append(a.s)
                continue
            near = {core[k] for k in (j - 1, j) if 0 <= k < len(core)}
            if len(near) != 1:
                raise WeyrError(f"pair row {r}: {''.join(fingers)} puts two drains on one strip")
            strips.append(side[near.pop()].d)
        top = [a.g if f == "A" else None for f in core]
        bottom = [b.g if f == "B" else None for f in core]
        pieces = [Piece(f"xpair{r}", array, 0, 0, strips, top, bottom)]
        if dummies:
            # the dummies' own diffusion, so that all their terminals stay on their net
            mos = Mos(a.model, a.w, a.l, dummies, 1, True, True)
            offset = _up(array.half_width + DIFF_SPACING + mos.half_width, 10)
            strips = [dummy.d if j % 2 == 0 else dummy.s for j in range(dummies + 1)]
            for tag, sign in (("l", -1), ("r", 1)):
                pieces.append(Piece(f"xpair{r}{tag}", mos, sign * offset, 0, strips, [dummy.g] * dummies,
                                    [None] * dummies))
        units.append(Unit(pieces, PAIR))
    pitch = max(unit.top + unit.bottom for unit in units) + TIER_GAP
    return Entry(PAIR, units, pitch, a.b)


def _entry(name, devices, tall=False):
    """A device as generated cells: in two rows of fingers if tall, the upper row a finger longer
    where the count is odd."""
    device = devices[name]
    if device.m > 1 and device.l < MIN_ALLC:
        # one cell per finger, since the generator would alternate such short fingers' gate contacts
        mos = Mos(device.model, device.w, device.l, 1)
        pitch = _up(2 * mos.half_width + DIFF_SPACING)
        pieces = [Piece(f"{name}_{k}", mos, (2 * k - device.m + 1) * pitch // 2, 0, [device.d, device.s],
                        [device.g], [None]) for k in range(device.m)]
        return Entry(name, [Unit(pieces, name)], 0, device.b)
    rows = 2 if tall and device.m > 1 else 1
    if device.m % rows:
        # the generator draws rows of one finger count only, so each row is a cell of its own
        cells = [Mos(device.model, device.w, device.l, count) for count in (device.m - device.m // 2, device.m // 2)]
        units = [_device_unit(f"{name}_{k}", device, mos, 0) for k, mos in enumerate(cells)]
        return Entry(name, units, cells[0].dy, device.b)
    mos = Mos(device.model, device.w, device.l, device.m // rows, rows)
    units = [_device_unit(name, device, mos, r) for r in reversed(range(rows))]
    return Entry(name, units, mos.dy, device.b)


def _item_entry(item, point, devices, placed):
    """The entry of a floorplan item (a device's name, or Tall of a device or of the pair)."""
    tall = isinstance(item, Tall)
    name = item.name if tall else item
    names = PAIR_DEVICES if name == PAIR else (name,)
    for device in names:
        if device not in devices:
            raise WeyrError(f"the floorplan places {device}, which the netlist lacks")
        if device in placed:
            raise WeyrError(f"the floorplan places {device} twice")
        placed.add(device)
    if name == PAIR:
        if not tall:
            raise WeyrError("the floorplan must place the pair as Tall, in its rows")
        return _pair_entry(point, devices)
    return _entry(name, devices, tall)


def _island(spec, point, devices, extra, placed):
    columns = []
    for column in spec.columns:
        tiers = ((column,),) if isinstance(column, Tall) else tuple(
            tier for tier in (column.top, column.bottom) if tier)
        columns.append(tuple(tuple(_item_entry(item, point, devices, placed) for item in tier) for tier in tiers))
    entries = [entry for column in columns for tier in column for entry in tier]
    for entry in entries:
        entry.extra = extra.get(entry.name, 0)
    bodies = {entry.body for entry in entries}
    kinds = {unit.mos.kind for entry in entries for unit in entry.units}
    if len(bodies) != 1 or len(kinds) != 1:
        raise WeyrError(f"island {spec.name}: its devices must share one body and one kind")
    body, kind = bodies.pop(), kinds.pop()
    pair = any(entry.name == PAIR for entry in entries)
    return Island(spec.name, columns, body, "nsd" if kind == "p" else "psd", kind == "p",
                  SUPPLY_BOTTOM if pair else None)


# Wires

class Crowded(Exception):
    """A metal3 wire found no room; the entry named is widened and the plan made again."""

    def __init__(self, owner, net):
        super().__init__(f"no room for a wire of {net} in {owner or 'a ring'}")
        self.owner, self.net = owner, net


@dataclass
class Vertical:
    """A metal3 wire from a pin to a pin (a tie) or from a pin to a track (a drop)."""

    net: str
    x0: int  # where its centre may lie
    x1: int
    ends: tuple  # y of each end
    vias: tuple  # at each end: "via2" onto a pin, "via3" onto a track
    owner: str
    channel: int = None  # of a drop's track
    x: int = None

    @property
    def low(self):
        return min(self.ends) - DROP // 2

    @property
    def high(self):
        return max(self.ends) + DROP // 2

    def moved(self, dx, dy):
        return Vertical(self.net, self.x0 + dx, self.x1 + dx, tuple(y + dy for y in self.ends), self.vias,
                        self.owner, self.channel)


def _ties(pins):
    """Metal3 ties between pins of a net whose bars overlap, nearest first: (ties, groups of tied pins)."""
    parent = list(range(len(pins)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    edges = []
    for i, a in enumerate(pins):
        for j in range(i + 1, len(pins)):
            b = pins[j]
            if a.net == b.net and a.y != b.y and max(a.x0, b.x0) <= min(a.x1, b.x1):
                edges.append((abs(a.y - b.y), i, j))
    ties = []
    for _, i, j in sorted(edges):
        if root(i) != root(j):
            parent[root(i)] = root(j)
            a, b = pins[i], pins[j]
            ties.append(Vertical(a.net, max(a.x0, b.x0), min(a.x1, b.x1), (a.y, b.y), ("via2", "via2"),
                                 a.owner or b.owner))
    groups = {}
    for i, pin in enumerate(pins):
        groups.setdefault(root(i), []).append(pin)
    return ties, list(groups.values())


@dataclass
class Group:
    """Tied pins of a net in one island, which one drop takes to a channel."""

    net: str
    pins: list
    reach: tuple  # channels it can drop to
    prefer: int  # the channel its rows face, or None
    place: object  # the island's placement
    channel: int = None


def _choose(groups, forced):
    """Channels for each net, fewest first, and the channel of each group."""
    by_net = {}
    for group in groups:
        by_net.setdefault(group.net, []).append(group)
    chosen = {}
    for net, members in sorted(by_net.items()):
        channels = list(forced.get(net, ()))
        left = [g for g in members if not set(g.reach) & set(channels)]
        while left:
            options = sorted({c for g in left for c in g.reach})
            best = max(options, key=lambda c: (sum(c in g.reach for g in left), sum(g.prefer == c for g in left), -c))
            channels.append(best)
            left = [g for g in left if best not in g.reach]
        chosen[net] = sorted(channels)
        for g in members:
            fits = [c for c in g.reach if c in channels]
            g.channel = g.prefer if g.prefer in fits else fits[0]
    return chosen


def _place_vertical(vertical, placed):
    """Put the wire at the free x nearest the middle of its range, clear of the metal3 of other wires."""
    near = [other for other in placed
            if other.low - DROP_GAP < vertical.high and vertical.low < other.high + DROP_GAP]
    want = _down((vertical.x0 + vertical.x1) // 2)
    candidates = {want, _up(vertical.x0, 10), _down(vertical.x1)}
    for other in near:
        candidates |= {other.x - DROP_PITCH, other.x + DROP_PITCH, other.x}

    def merges(other, x):
        """A wire of the same net on the same line that it overlaps."""
        return other.net == vertical.net and other.x == x and other.low <= vertical.high and vertical.low <= other.high

    def free(x):
        return vertical.x0 <= x <= vertical.x1 and all(
            abs(x - other.x) >= DROP_PITCH or merges(other, x) for other in near)

    fits = sorted((abs(x - want), x) for x in candidates if free(x))
    if not fits:
        raise Crowded(vertical.owner, vertical.net)
    vertical.x = fits[0][1]
    placed.append(vertical)


@dataclass
class Place:
    """An island in the plan: its row, the channels it reaches, and its offset once the rows are stacked."""

    island: Island
    row: int
    reach: tuple
    shapes: Shapes
    pins: list
    cells: list
    ties: list
    dx: int = 0
    dy: int = 0


@dataclass
class Drawing:
    cells: dict  # key: Mos
    instances: list  # (name, key, x, y)
    rects: list  # (layer, x0, y0, x1, y1)
    labels: list  # (net, port index, layer, (x0, y0, x1, y1))
    box: tuple
    channels: dict  # net: the channels that hold its tracks


def _places(point, devices, extra):
    """Each row's items (one island, or two above each other), every Place, and the groups of pins."""
    names, rows, places, groups = set(), [], [], []
    for index, row in enumerate(FLOORPLAN):
        items = []
        for item in row:
            specs = (item.top, item.bottom) if isinstance(item, Over) else (item,)
            stack = []
            for k, spec in enumerate(specs):
                island = _island(spec, point, devices, extra, names)
                reach = (index, index + 1) if len(specs) == 1 else ((index,) if k == 0 else (index + 1,))
                shapes, pins, cells = island.build()
                ties, tied = _ties(pins)
                place = Place(island, index, reach, shapes, pins, cells, ties)
                for pins_of_net in tied:
                    up = sum(pin.prefer == "up" for pin in pins_of_net)
                    down = sum(pin.prefer == "down" for pin in pins_of_net)
                    prefer = reach[0] if len(reach) == 1 else index if up > down else index + 1 if down > up else None
                    groups.append(Group(pins_of_net[0].net, pins_of_net, reach, prefer, place))
                places.append(place)
                stack.append(place)
            items.append(stack)
        rows.append(items)
    missing = sorted(set(devices) - names)
    if missing:
        raise WeyrError(f"the floorplan does not place {', '.join(missing)}")
    return rows, places, groups


def _track_width(channel, net, last):
    if (channel, net) in ((0, SUPPLY_TOP), (last, SUPPLY_BOTTOM)):
        return RAIL
    return SUPPLY_TRACK if net in (SUPPLY_TOP, SUPPLY_BOTTOM) else TRACK


def _tracks(groups, chosen, last):
    """The nets of each channel from the top: the rails at the edges, then nets fed mostly from above."""
    tracks = []
    for channel in range(last + 1):
        sides = {net: [0, 0] for net, channels in chosen.items() if channel in channels}
        for group in groups:
            if group.channel == channel:
                sides[group.net][group.place.row == channel] += 1  # [from above, from below]

        def order(net):
            above, below = sides[net]
            edge = -1 if (channel, net) == (0, SUPPLY_TOP) else 1 if (channel, net) == (last, SUPPLY_BOTTOM) else 0
            return edge, (below - above) / max(1, above + below), net

        tracks.append(sorted(sides, key=order))
    return tracks


def _stack(rows, tracks):
    """Lay channels and rows from the top down; set each Place's offset and return {(channel, net): y}."""
    last = len(rows)
    track_y, cursor = {}, 0
    for channel in range(last + 1):
        y = cursor - CHANNEL_MARGIN
        for net in tracks[channel]:
            w = _track_width(channel, net, last)
            track_y[channel, net] = y - w // 2
            y -= w + TRACK_GAP
        cursor = min(y + TRACK_GAP - CHANNEL_MARGIN, cursor - 1000)
        if channel == last:
            break
        sizes = []
        for stack in rows[channel]:
            boxes = [place.island.outer for place in stack]
            sizes.append((max(b[2] - b[0] for b in boxes),
                          sum(b[3] - b[1] for b in boxes) + ISLAND_GAP * (len(stack) - 1)))
        height = max(h for _, h in sizes)
        x = -(sum(w for w, _ in sizes) + ISLAND_GAP * (len(sizes) - 1)) // 2
        for stack, (w, h) in zip(rows[channel], sizes):
            for k, place in enumerate(stack):
                box = place.island.outer
                place.dx = _down(x + (w - (box[2] - box[0])) // 2 - box[0])
                if len(stack) == 1:
                    top = cursor - (height - h) // 2
                else:
                    top = cursor if k == 0 else cursor - height + (box[3] - box[1])
                place.dy = _down(top - box[3])
            x += w + ISLAND_GAP
        cursor -= height
    return track_y


def _trunks(chosen, wires, track_y, outer):
    """{net: (x, width)} of the metal3 trunks left and right of the islands, for nets in several channels."""
    trunks = {}
    for left in (True, False):
        edge = outer[0] - 1000 if left else outer[1] + 1000
        nets = []
        for net, channels in chosen.items():
            if len(channels) > 1:
                xs = [wire.x for wire in wires if wire.net == net and wire.channel is not None]
                if (sum(xs) / len(xs) < (outer[0] + outer[1]) / 2 if xs else True) == left:
                    nets.append(net)
        nets.sort(key=lambda net: (track_y[chosen[net][0], net] - track_y[chosen[net][-1], net], net))
        for net in nets:
            w = SUPPLY_TRACK if net in (SUPPLY_TOP, SUPPLY_BOTTOM) else TRACK
            centre = _down(edge - w // 2 if left else edge + w // 2)
            trunks[net] = (centre, w)
            edge = centre - w // 2 - TRUNK_GAP if left else centre + w // 2 + TRUNK_GAP
    return trunks


def plan(point, ports, devices, extra=None):
    """The layout of the OTA as generated cells, instances, rects and port labels, in nm."""
    for net in (SUPPLY_TOP, SUPPLY_BOTTOM):
        if net not in ports:
            raise WeyrError(f"the netlist's {CELL} has no port {net}")
    if {device.b for device in devices.values() if MODELS[device.model] == "n"} - {SUPPLY_BOTTOM}:
        raise WeyrError(f"every nfet's body must be {SUPPLY_BOTTOM}, the substrate")
    rows, places, groups = _places(point, devices, extra or {})
    counts = {}
    for group in groups:
        counts[group.net] = counts.get(group.net, 0) + 1
    groups = [group for group in groups if counts[group.net] > 1 or group.net in ports]  # the rest are joined by ties
    last = len(rows)
    chosen = _choose(groups, {SUPPLY_TOP: [0], SUPPLY_BOTTOM: [last]})
    track_y = _stack(rows, _tracks(groups, chosen, last))

    # the islands where the rows put them, their ties, and a drop from each group to its track
    rects, instances, cells, verticals = [], [], {}, []
    outer = [0, 0]
    for place in places:
        rects += place.shapes.moved(place.dx, place.dy).rects
        box = place.island.outer
        outer = [min(outer[0], box[0] + place.dx), max(outer[1], box[2] + place.dx)]
        for name, mos, x, y in place.cells:
            if name not in {instance[0] for instance in instances}:
                cells[mos.key()] = mos
                instances.append((name, mos.key(), x + place.dx, y + place.dy))
        verticals += [tie.moved(place.dx, place.dy) for tie in place.ties]
    for group in groups:
        place = group.place
        pin = (max if group.channel == place.row else min)(group.pins, key=lambda p: p.y)
        verticals.append(Vertical(pin.net, pin.x0 + place.dx, pin.x1 + place.dx,
                                  (pin.y + place.dy, track_y[group.channel, pin.net]), ("via2", "via3"),
                                  pin.owner, group.channel))
    wires = []
    for vertical in sorted(verticals, key=lambda v: (v.x1 - v.x0, v.low - v.high, v.net)):
        _place_vertical(vertical, wires)
    trunks = _trunks(chosen, wires, track_y, outer)

    out = Shapes()
    for wire in wires:
        out.add("m3", wire.x - DROP // 2, wire.low, wire.x + DROP // 2, wire.high)
        for y, via in zip(wire.ends, wire.vias):
            (out.via2 if via == "via2" else out.via3)(wire.x, y)
    for net, (x, w) in trunks.items():
        ys = [track_y[channel, net] for channel in chosen[net]]
        out.add("m3", x - w // 2, min(ys) - 300, x + w // 2, max(ys) + 300)
        for channel, y in zip(chosen[net], ys):
            out.via3(x, y, w - 100, min(_track_width(channel, net, last), w) - 100)

    # tracks; the rails run across the whole cell
    left = min([outer[0]] + [x - w // 2 for x, w in trunks.values()]) - 500
    right = max([outer[1]] + [x + w // 2 for x, w in trunks.values()]) + 500
    starts = {}
    for (channel, net), y in track_y.items():
        w = _track_width(channel, net, last)
        if w == RAIL:
            x0, x1 = left, right
        else:
            xs = [wire.x for wire in wires if wire.net == net and wire.channel == channel]
            if net in trunks:
                xs.append(trunks[net][0])
            x0, x1 = min(xs) - 400, max(xs) + 400
            if x1 - x0 < 1200:  # metal4's minimum area
                x0, x1 = (x0 + x1) // 2 - 600, (x0 + x1) // 2 + 600
        out.add("m4", x0, y - w // 2, x1, y + w // 2)
        starts[channel, net] = x0
    rects += out.rects

    labels = []
    for index, net in enumerate(ports, 1):
        if net not in chosen:
            raise WeyrError(f"port {net} reaches no device")
        channel = chosen[net][0]
        x0, y = starts[channel, net], track_y[channel, net]
        labels.append((net, index, "metal4", (x0 + 100, y - 150, x0 + 400, y + 150)))

    xs = [r[1] for r in rects] + [r[3] for r in rects]
    ys = [r[2] for r in rects] + [r[4] for r in rects]
    dx, dy = -_down(min(xs)), -_down(min(ys))
    return Drawing(
        cells=cells,
        instances=[(name, key, x + dx, y + dy) for name, key, x, y in instances],
        rects=[(layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy) for layer, x0, y0, x1, y1 in rects],
        labels=[(net, index, layer, (x0 + dx, y0 + dy, x1 + dx, y1 + dy))
                for net, index, layer, (x0, y0, x1, y1) in labels],
        box=(min(xs) + dx, min(ys) + dy, max(xs) + dx, max(ys) + dy),
        channels=chosen,
    )


def plan_with_room(point, ports, devices, tries=40):
    """plan(), widening the entries whose wires lack room until all fit: (drawing, {entry: nm added})."""
    extra = {}
    for _ in range(tries):
        try:
            return plan(point, ports, devices, extra), extra
        except Crowded as crowded:
            if not crowded.owner:
                raise WeyrError(f"layout: {crowded}") from None
            extra[crowded.owner] = extra.get(crowded.owner, 0) + WIDEN
    raise WeyrError(f"layout: the wires find no room, even with {extra}")


# Tcl and Magic

PAINT_ORDER = ("nwell", "nsd", "psd", "nsc", "psc", "li", "m1", "m2", "m3", "m4", "mcon", "via1", "via2", "via3")
PORT_KINDS = {SUPPLY_TOP: ("bidirectional", "power"), SUPPLY_BOTTOM: ("bidirectional", "ground"),
              "outp": ("output", "analog"), "outn": ("output", "analog"), "vbcm": ("output", "analog"),
              "chop": ("input", "signal"), "chopb": ("input", "signal")}


def tcl(drawing, source, netlist):
    """The Magic Tcl that draws the layout."""
    unknown = {rect[0] for rect in drawing.rects} - set(PAINT_ORDER)
    if unknown:
        raise WeyrError(f"layout: no paint order for {', '.join(sorted(unknown))}")
    paint = []
    for layer in PAINT_ORDER:
        boxes = [" ".join(_um(v) for v in rect[1:]) for rect in drawing.rects if rect[0] == layer]
        if boxes:
            paint.append((layer, boxes))
    ports = []
    for net, index, layer, box in drawing.labels:
        kind, use = PORT_KINDS.get(net, ("input", "analog"))
        ports.append((net, index, layer, " ".join(_um(v) for v in box), kind, use))
    values = {
        "source": source,
        "netlist": netlist,
        "cell": CELL,
        "cells": [(key, mos.model, mos.params()) for key, mos in sorted(drawing.cells.items())],
        "instances": [(name, key, _um(x), _um(y)) for name, key, x, y in drawing.instances],
        "paint": paint,
        "ports": ports,
    }
    return environment().get_template("sky130/ota_layout.tcl.j2").render(values)


def _magic(folder, script):
    magic = shutil.which("magic")
    if not magic:
        raise WeyrError("magic is not on PATH; weyr layout runs it to draw the cell")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise WeyrError("PDK_ROOT is not set; weyr layout needs the kit's Magic setup in $PDK_ROOT/sky130A")
    rcfile = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise WeyrError(f"{rcfile}: no Magic setup for sky130A")
    log = folder / "magic.log"
    try:
        done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name], cwd=folder,
                              stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=MAGIC_MINUTES * 60)
    except subprocess.TimeoutExpired as expired:
        text = expired.stdout or b""
        log.write_text(text.decode(errors="replace") if isinstance(text, bytes) else text)
        raise WeyrError(f"Magic took more than {MAGIC_MINUTES} minutes; see {log}") from None
    log.write_text(done.stdout)
    if done.returncode or "WEYR DONE" not in done.stdout:
        tail = "\n".join(done.stdout.strip().splitlines()[-15:])
        raise WeyrError(f"Magic failed (exit {done.returncode}); the end of {log}:\n{tail}")
    return log


def build(kit, point_path=None, build_dir=None):
    """Write build/KIT/layout/ota.tcl, run Magic on it, and return the paths written."""
    find_kit(kit)
    if kit not in DRAWN_KITS:
        raise WeyrError(f"weyr layout draws only {', '.join(DRAWN_KITS)} so far, not {kit}")
    point_path = Path(point_path or ROOT / "design" / kit / "point.toml")
    build_dir = Path(build_dir or ROOT / "build" / kit)
    point = load(point_path, kit)
    netlist = build_dir / "netlist" / f"{CELL}.spice"
    if not netlist.is_file():
        raise WeyrError(f"{netlist}: no netlist; run 'weyr netlist {kit}' first")
    ports, devices = read_netlist(netlist)
    drawing, _ = plan_with_room(point, ports, devices)

    folder = build_dir / "layout"
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.mag"):
        old.unlink()
    script = folder / f"{CELL}.tcl"
    script.write_text(tcl(drawing, relative(point_path), relative(netlist)))
    log = _magic(folder, script)
    mag = folder / f"{CELL}.mag"
    if not mag.is_file():
        raise WeyrError(f"Magic wrote no {mag}; see {log}")
    return [script, mag, *sorted(path for path in folder.glob("*.mag") if path != mag)]
