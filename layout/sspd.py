"""Sampling detector and pump (sspd), drawn with klayout.db shapes.

The block is a stack of device rows. In each row the gates reach met1 lanes
below the diffusion through li, and the sources and drains reach lanes above
it; a met2 trunk for each net joins its lanes in different rows, and the
supplies run as tap rails joined by met2 straps at both sides.

    python3 layout/sspd.py build/layout/sspd.gds
"""

import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# GDS layers (sky130A.map and the kit's layer table)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "rpm": (86, 20),
    "li_label": (67, 5), "met1_label": (68, 5), "met2_label": (69, 5),
    "met1_pin": (68, 16), "met2_pin": (69, 16), "met3_label": (70, 5),
    "met3_pin": (70, 16),
}
CONDUCTORS = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3}

GRID = 0.005
REGION = 0.35           # contacted source/drain width between gates
ENDCAP = 0.15           # poly past diffusion
PAD_TOP = -0.16         # gate contact pad's top: licon 0.24 from the diffusion
PAD_HEIGHT = 0.33
LICON_MARGIN = 0.10     # licon from the diffusion's edge: keeps li clear of the gate pads
LANE_WIDTH = 0.30
LANE_PITCH = 0.50
LOWER_LANE0 = -0.75     # first gate lane's centre, from the diffusion's bottom
UPPER_LANE0 = 0.45      # first source/drain lane's centre, above the band
RAIL_GAP = 0.65         # last lane to the rail's centre
TRUNK_WIDTH = 0.30
TRUNK_SPACING = 0.60
ISLAND_GAP = 0.60
STRAP_WIDTH = 0.50


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    """Top cell, with every conducting shape kept under its net for the short check."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.nets = {}

    def box(self, layer, x1, y1, x2, y2, net=None):
        shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.index[layer]).insert(shape)
        if net is not None and layer in CONDUCTORS:
            self.nets.setdefault(layer, {}).setdefault(net, []).append(shape)

    def square(self, layer, x, y, size, net=None):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def label(self, layer, x, y, text):
        self.cell.shapes(self.index[layer]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def shorts(self):
        """Pairs of nets whose shapes on one layer come closer than its spacing."""
        found = []
        for layer, nets in self.nets.items():
            space = CONDUCTORS[layer] - 0.001
            regions = {}
            for net, shapes in nets.items():
                region = db.Region()
                for shape in shapes:
                    region.insert(shape.to_itype(self.layout.dbu))
                regions[net] = region.merged()
            names = sorted(regions)
            grown = {net: regions[net].sized(int(space * 500)) for net in names}
            for i, first in enumerate(names):
                for second in names[i + 1:]:
                    if not (grown[first] & grown[second]).is_empty():
                        box = (grown[first] & grown[second]).bbox().to_dtype(self.layout.dbu)
                        found.append(f"{layer}: {first} / {second} near {box}")
        return found


@dataclass
class Pin:
    net: str
    x: float
    y: float            # where the li stripe starts, from the row's band bottom
    up: bool            # to the lanes above the band, else below


@dataclass
class Island:
    """Fingers on one diffusion: seq is region, gate, region, ... region."""
    kind: str           # "n" or "p"
    w: float
    l: float
    seq: list
    lvt: bool = False
    x0: float = 0.0

    @property
    def gates(self):
        return self.seq[1::2]

    @property
    def regions(self):
        return self.seq[0::2]

    @property
    def width(self):
        return len(self.gates) * self.l + len(self.regions) * REGION

    @property
    def height(self):
        return self.w

    def region_x(self, i):
        return self.x0 + i * (REGION + self.l) + REGION / 2

    def gate_x(self, j):
        return self.x0 + REGION + j * (REGION + self.l) + self.l / 2

    def pins(self):
        found = [Pin(net, self.region_x(i), LICON_MARGIN - 0.08, True)
                 for i, net in enumerate(self.regions)]
        found += [Pin(net, self.gate_x(j), PAD_TOP, False) for j, net in enumerate(self.gates)]
        return found

    def draw(self, canvas, y0):
        canvas.box("diff", self.x0, y0, self.x0 + self.width, y0 + self.w)
        # contacts down each source and drain
        count = max(1, int((self.w - 2 * LICON_MARGIN - 0.17) / 0.34 + 1e-6) + 1)
        span = 0.17 + (count - 1) * 0.34
        bottom = y0 + (self.w - span) / 2
        for i, net in enumerate(self.regions):
            x = self.region_x(i)
            for k in range(count):
                canvas.box("licon", x - 0.085, bottom + k * 0.34, x + 0.085, bottom + k * 0.34 + 0.17)
            canvas.box("li", x - 0.085, bottom - 0.08, x + 0.085, bottom + span + 0.08, net)
        # gates, each with its contact pad below the diffusion
        for j, net in enumerate(self.gates):
            x = self.gate_x(j)
            canvas.box("poly", x - self.l / 2, y0 + PAD_TOP, x + self.l / 2, y0 + self.w + ENDCAP)
            half = max(self.l, 0.27) / 2
            canvas.box("poly", x - half, y0 + PAD_TOP - PAD_HEIGHT, x + half, y0 + PAD_TOP)
            canvas.box("licon", x - 0.085, y0 + PAD_TOP - 0.25, x + 0.085, y0 + PAD_TOP - 0.08)

    def bounds(self):
        return self.x0, self.x0 + self.width


@dataclass
class ResistorPair:
    """Two halves mirrored about x = 0, two series high-po bars a half.

    Each half: the upper bar's inner head is the pair's source (s1, s2), the
    lower bar's inner head is common, and the outer heads join as the midpoint.
    """
    nets: tuple = (("s1", "s1m", "common"), ("s2", "s2m", "common"))
    length: float = 5.87        # R1's unit, as the schematic
    gap: float = 1.6            # between the halves' inner heads
    x0: float = 0.0
    kind: str = "res"
    lvt: bool = False

    HEAD = 2.08                 # 2.0 um contact slot and 0.08 of poly beyond it
    WIDTH = 0.35
    PITCH = 1.0                 # upper bar above lower bar

    @property
    def bar(self):
        return self.length + 2 * self.HEAD

    @property
    def width(self):
        return 2 * self.bar + self.gap

    @property
    def height(self):
        return self.PITCH + self.WIDTH

    def halves(self):
        # (outer x, inner x, direction toward the inner end)
        left = self.x0
        right = self.x0 + self.width
        return [(left, left + self.bar, 1, self.nets[0]), (right, right - self.bar, -1, self.nets[1])]

    def pins(self):
        found = []
        for outer, inner, sign, (source, middle, common) in self.halves():
            head = inner - sign * self.HEAD / 2
            found.append(Pin(source, head, self.PITCH, True))
            found.append(Pin(common, head, self.WIDTH, False))
        return found

    def draw(self, canvas, y0):
        for outer, inner, sign, (source, middle, common) in self.halves():
            for y, inner_net in ((y0, common), (y0 + self.PITCH, source)):
                canvas.box("poly", outer, y, inner, y + self.WIDTH)
                body = outer + sign * self.HEAD
                canvas.box("polyres", body, y, body + sign * self.length, y + self.WIDTH)
                for end, net in ((outer, middle), (inner, inner_net)):
                    toward = sign if end == outer else -sign
                    canvas.box("licon", end + toward * 0.08, y + 0.08, end + toward * self.HEAD, y + 0.27)
                    canvas.box("li", end, y, end + toward * (self.HEAD + 0.08), y + self.WIDTH, net)
            # midpoint: the outer heads joined in li
            canvas.box("li", outer + sign * 0.3, y0, outer + sign * 0.6, y0 + self.PITCH + self.WIDTH, middle)
        left, right = self.x0, self.x0 + self.width
        canvas.box("rpm", left - 0.2, y0 - 0.2, right + 0.2, y0 + self.height + 0.2)
        canvas.box("psdm", left - 0.11, y0 - 0.11, right + 0.11, y0 + self.height + 0.11)
        canvas.box("npc", left - 0.095, y0 - 0.095, right + 0.095, y0 + self.height + 0.095)

    def bounds(self):
        return self.x0, self.x0 + self.width


@dataclass
class Row:
    name: str
    kind: str                   # "n" (p-substrate, vss rail) or "p" (n-well, vdd rail)
    items: list
    gaps: list = None           # space before each item after the first
    first: dict = field(default_factory=dict)   # lane order: {"lower": [...], "upper": [...]}
    span: dict = field(default_factory=dict)    # lanes held to a common x range
    tap: tuple = None           # rail tap's x range (default: the block's)
    centre: float = 0.0
    before: float = 0.0         # extra space below the row
    twist: tuple = ()           # two gate nets that swap lanes at x = 0
    shields: dict = field(default_factory=dict)  # supply lanes over the row: {"lower": ["vdd"]}
    align: list = None          # for each item, a net whose pins in the rows below it centres on
    y0: float = 0.0             # band bottom, set by the stack
    lanes: dict = field(default_factory=dict)

    @property
    def rail(self):
        return "vdd" if self.kind == "p" else "vss"

    @property
    def band(self):
        return max(item.height for item in self.items)

    def place(self, below=()):
        gaps = self.gaps or [ISLAND_GAP] * (len(self.items) - 1)
        total = sum(item.width for item in self.items) + sum(gaps)
        x = self.centre - total / 2
        for k, item in enumerate(self.items):
            item.x0 = snap(x)
            x += item.width + (gaps[k] if k < len(gaps) else 0)
        if self.align:
            # over the devices they join, left to right, no closer than the gaps
            end = -1e9
            for k, (item, net) in enumerate(zip(self.items, self.align)):
                xs = [pin.x for row in below for pin in row.pins() if pin.net == net]
                want = sum(xs) / len(xs) - item.width / 2
                item.x0 = snap(max(want, end + (gaps[k - 1] if k else 0)))
                end = item.x0 + item.width

    def pins(self):
        return [pin for item in self.items for pin in item.pins()]

    def bounds(self):
        return min(item.bounds()[0] for item in self.items), max(item.bounds()[1] for item in self.items)


def alternate(a, b, gate, fingers):
    """a gate b gate a ... over the given number of fingers."""
    seq, here = [a], a
    for _ in range(fingers):
        here = b if here == a else a
        seq += [gate, here]
    return seq


def mirror_strip(source, drains, gate_of, single=None):
    """Shared-source mirror: each drain between two fingers, source between drains."""
    seq = [source]
    for drain in drains:
        seq += [gate_of[drain], drain, gate_of[drain], source]
    if single:
        seq += [gate_of[single], single]
    return seq


def dummy_ends(seq):
    """A shorted finger at each end (gate, source and drain on the end's net)."""
    return [seq[0], seq[0]] + seq + [seq[-1], seq[-1]]


def flipped(island):
    return Island(island.kind, island.w, island.l, list(reversed(island.seq)), island.lvt)


# ---------------------------------------------------------------- rows
def rows():
    # sampler: switch fingers between half-size dummies, P side mirrored to N
    sampler_p = Island("p", 4, 0.15, "hp sample hp sample_b inp sample inp sample_b hp".split())
    sampler_n = Island("p", 4, 0.15, "hn sample hn sample_b inn sample inn sample_b hn".split())
    sampler = Row("sampler", "p", [sampler_p, flipped(sampler_n)], gaps=[3.0],
                  first={"lower": ["sample_b", "sample"], "upper": ["vdd", "hp", "hn", "inp", "inn"]})

    # pair, A B B A in two-finger islands of 1.25 um, each with shorted dummies at its ends
    unit_a = Island("n", 1.25, 0.5, dummy_ends("s1 hp d1 hp s1".split()))
    unit_b = Island("n", 1.25, 0.5, dummy_ends("s2 hn d2 hn s2".split()))
    pair = Row("pair", "n", [unit_a, unit_b, flipped(unit_b), flipped(unit_a)],
               first={"lower": ["s1", "s2"], "upper": ["s1", "s2", "d1", "d2"]},
               span={"s2": "s1", "d2": "d1"}, twist=("hp", "hn"))

    # bias: diode and tail interleaved, cascode-gate source, tail switch; R1's units between
    bias = Row("bias", "n", [
        Island("n", 2.5, 1.0, dummy_ends("tail ib vss ib ib ib vss ib tail".split())),
        Island("n", 1.0, 1.0, "vcp ib vss".split()),
        ResistorPair(),
        Island("n", 2.0, 0.15, "common en tail".split()),
    ], gaps=[ISLAND_GAP, 1.5, 1.5],
        first={"lower": ["common"], "upper": ["s1", "s2"]})

    # pfet mirrors: every unit 0.84/0.35 on shared vdd sources; the legs' units
    # grouped, each over its switch, and the diodes' units interleaved A B B A
    gate_of = {"xp1": "d1", "xpbase": "d1", "xpg0": "d1", "xpg1": "d1", "xp2": "d2", "xpc": "d2"}
    pairs = ["xpbase"] * 3 + ["xpg1"] * 2 + ["xpg0"] \
        + ["xp1", "xp2", "xp2", "xp1", "xp1", "xp2", "xp2", "xp1", "xp1", "xp2"] + ["xpc"] * 5
    strip = ["xpbase", "d1"] + mirror_strip("vdd", pairs, gate_of)
    mirror_p = Row("mirror_p", "p", [Island("p", 0.84, 0.35, dummy_ends(strip), lvt=True)],
                   first={"lower": ["d1", "vdd", "d2"]}, shields={"lower": ["vdd"]})

    # pfet always-on and leg switches
    switch_p = Row("switch_p", "p", [
        Island("p", 1.47, 0.15, "ypbase on_b xpbase on yqbase".split()),
        Island("p", 0.84, 0.15, "ypg1 on1_b xpg1 on1 yqg1".split()),
        Island("p", 0.42, 0.15, "ypg0 on0_b xpg0 on0 yqg0".split()),
        Island("p", 2.1, 0.15, "yp1 vss xp1".split()),
        Island("p", 2.1, 0.15, "yp2 vss xp2".split()),
        Island("p", 2.1, 0.15, "ypc vss xpc".split()),
    ], gaps=[1.0] * 5, align=["xpbase", "xpg1", "xpg0", "xp1", "xp2", "xpc"])

    # pfet cascodes of the branches, with the cascode-gate replica
    cascode_p = Row("cascode_p", "p", [
        Island("p", 0.84, 1.4, alternate("ybp", "vdd", "vcp", 4), lvt=True),
        Island("p", 0.84, 0.35, alternate("ybp", "vcp", "vcp", 4), lvt=True),
        Island("p", 0.84, 0.35, alternate("yp1", "d1", "vcp", 10), lvt=True),
        Island("p", 0.84, 0.35, alternate("yp2", "d2", "vcp", 10), lvt=True),
        Island("p", 0.84, 0.35, alternate("ypc", "nd", "vcp", 10), lvt=True),
    ])

    # pfet output cascodes: out side and far-rail side, with the nfet cascode-gate source
    legs_out = alternate("ypbase", "out", "vcp", 7) + alternate("out", "ypg1", "vcp", 4)[1:] \
        + alternate("out", "ypg0", "vcp", 2)[1:]
    legs_far = alternate("yqbase", "vss", "vcp", 7) + alternate("vss", "yqg1", "vcp", 4)[1:] \
        + alternate("vss", "yqg0", "vcp", 2)[1:]
    output_p = Row("output_p", "p", [
        Island("p", 0.84, 0.35, legs_out, lvt=True),
        Island("p", 0.84, 0.35, legs_far, lvt=True),
        Island("p", 0.84, 1.4, alternate("vcn", "vdd", "vcp", 4), lvt=True),
    ], first={"upper": ["out", "vdd"]}, shields={"upper": ["vdd"]})

    # nfet cascodes
    nlegs_out = alternate("ynbase", "out", "vcn", 7) + alternate("out", "yng1", "vcn", 4)[1:] \
        + alternate("out", "yng0", "vcn", 2)[1:]
    nlegs_far = alternate("yrbase", "vdd", "vcn", 7) + alternate("vdd", "yrg1", "vcn", 4)[1:] \
        + alternate("vdd", "yrg0", "vcn", 2)[1:]
    output_n = Row("output_n", "n", [
        Island("n", 0.84, 0.15, alternate("ynd", "nd", "vcn", 10)),
        Island("n", 0.84, 0.15, alternate("ybn", "vcn", "vcn", 4)),
        Island("n", 0.84, 0.15, nlegs_out),
        Island("n", 0.84, 0.15, nlegs_far),
    ], first={"upper": ["out", "vss"]}, shields={"upper": ["vss"]})

    # nfet switches and the nd mirror: the diode's units next to its switch,
    # each leg's units toward its switch
    gate_n = {"xnd": "nd", "xnbase": "nd", "xng0": "nd", "xng1": "nd"}
    order_n = ["xnd"] * 5 + ["xng0"] + ["xng1"] * 2 + ["xnbase"] * 3
    mirror_n = Row("mirror_n", "n", [
        Island("n", 2.1, 0.15, "ynd vdd xnd".split()),
        Island("n", 0.84, 0.15, dummy_ends(mirror_strip("vss", order_n, gate_n, "xnbase"))),
        Island("n", 1.47, 0.15, "ynbase on xnbase on_b yrbase".split()),
        Island("n", 0.84, 0.15, "yng1 on1 xng1 on1_b yrg1".split()),
        Island("n", 0.42, 0.15, "yng0 on0 xng0 on0_b yrg0".split()),
    ], gaps=[1.0, 1.0, 1.0, 1.0], first={"lower": ["nd", "vss"]}, shields={"lower": ["vss"]})

    # nfet cascode-gate replica's long device, two fingers a row
    long_a = Row("long_a", "n", [Island("n", 0.84, 16, "ybn vcn vss vcn ybn".split())])
    long_b = Row("long_b", "n", [Island("n", 0.84, 16, "ybn vcn vss vcn ybn".split())])

    # enable logic inside its guard ring
    logic_n = Row("logic_n", "n", [
        Island("n", 0.42, 0.15, "en0_b en x_en0 gain0 vss en0_b en0".split()),
        Island("n", 0.84, 0.15, "on0_b pump_en x_on0 en0 vss".split()),
        Island("n", 0.6, 0.15, "on0 on0_b vss".split()),
        Island("n", 0.84, 0.15, "on_b pump_en x_on en vss".split()),
        Island("n", 0.6, 0.15, "on on_b vss".split()),
        Island("n", 0.84, 0.15, "on1_b pump_en x_on1 en1 vss".split()),
        Island("n", 0.6, 0.15, "on1 on1_b vss".split()),
        Island("n", 0.42, 0.15, "en1_b en x_en1 gain1 vss en1_b en1".split()),
    ], before=1.6)
    logic_p = Row("logic_p", "p", [
        Island("p", 0.42, 0.15, "vdd en en0_b gain0 vdd en0_b en0".split()),
        Island("p", 0.84, 0.15, "vdd pump_en on0_b en0 vdd".split()),
        Island("p", 1.5, 0.15, "on0 on0_b vdd".split()),
        Island("p", 0.84, 0.15, "vdd pump_en on_b en vdd".split()),
        Island("p", 1.5, 0.15, "on on_b vdd".split()),
        Island("p", 0.84, 0.15, "vdd pump_en on1_b en1 vdd".split()),
        Island("p", 1.5, 0.15, "on1 on1_b vdd".split()),
        Island("p", 0.42, 0.15, "vdd en en1_b gain1 vdd en1_b en1".split()),
    ])
    return [sampler, pair, bias, mirror_p, switch_p, cascode_p, output_p,
            output_n, mirror_n, long_a, long_b, logic_n, logic_p]


# ports: edge each leaves by
PORTS = {"inp": "bottom", "inn": "bottom", "sample": "bottom", "sample_b": "bottom", "ib": "bottom",
         "pump_en": "top", "en": "top", "gain0": "top", "gain1": "top", "out": "right"}
MIRRORED = [("hp", "hn"), ("inp", "inn"), ("s1", "s2"), ("d1", "d2")]
# switching trunks kept further from the pump's high-impedance trunks
SWITCHING = {"on", "on_b", "on0", "on0_b", "on1", "on1_b", "pump_en", "sample", "sample_b"}
QUIET = {"hp", "hn", "d1", "d2", "nd", "vcp", "vcn", "ybn", "ybp", "s1", "s2", "out"}
QUIET_SPACING = 2.0
# clocks enter on the axis: sample on met2, sample_b on met3 above it
AXIS = {"sample": "met2", "sample_b": "met3"}


TWIST = 0.6    # the twisted pair's lanes end this far either side of the axis


def draw_twist(canvas, row, upper, lower, trunks, via_y):
    """Gate lanes of a mirrored pair that swap at the axis.

    The first net runs on the upper lane left of x = 0 and on the lower lane
    right of it, the second the other way round, both over the whole row, so
    each has the other's neighbours in the mirror image. The first crosses
    over on met2, the second on met1.
    """
    first, second = row.twist
    reach = {}
    for pin in row.pins():
        if not pin.up and pin.net in row.twist:
            reach.setdefault((pin.net, pin.x < 0), []).append(pin.x)
    for net in row.twist:
        if net in trunks:
            reach[(net, trunks[net] < 0)].append(trunks[net])
            via_y.setdefault(net, []).append(upper)
    half = LANE_WIDTH / 2
    # both nets over the whole row, so each passes the same trunks
    left = min(reach[(first, True)] + reach[(second, True)]) - 0.25
    right = max(reach[(first, False)] + reach[(second, False)]) + 0.25
    canvas.box("met1", left, upper - half, -TWIST + 0.2, upper + half, first)
    canvas.box("met1", TWIST - 0.2, lower - half, right, lower + half, first)
    canvas.square("via", -TWIST, upper, 0.15)
    canvas.square("via", TWIST, lower, 0.15)
    canvas.box("met2", -TWIST - 0.2, upper - 0.16, TWIST + 0.15, upper + 0.16, first)
    canvas.box("met2", TWIST - 0.15, lower - 0.2, TWIST + 0.15, upper + 0.16, first)
    canvas.box("met1", left, lower - half, 0.15, lower + half, second)
    canvas.box("met1", -0.15, lower - half, 0.15, upper + half, second)
    canvas.box("met1", -0.15, upper - half, right, upper + half, second)
    for net in row.twist:
        if net in trunks:
            canvas.square("via", trunks[net], upper, 0.15)


def build(path):
    canvas = Canvas("sspd")
    stack = rows()
    for k, row in enumerate(stack):
        row.place(stack[:k])
    # block's inner width and straps
    inner = max(max(abs(x) for x in row.bounds()) for row in stack) + 1.0
    left, right = -inner - 2 * STRAP_WIDTH - 0.6, inner + 2 * STRAP_WIDTH + 0.6
    straps = {"vss": [left + STRAP_WIDTH / 2, right - STRAP_WIDTH / 2],
              "vdd": [left + 1.5 * STRAP_WIDTH + 0.3, right - 1.5 * STRAP_WIDTH - 0.3]}
    logic = stack[-2:]
    ring_x = (min(r.bounds()[0] for r in logic) - 1.6, max(r.bounds()[1] for r in logic) + 1.6)
    for row in logic:
        row.tap = (ring_x[0] + 1.2, ring_x[1] - 1.2)

    # channels where each net has pins: (row index, "lower"/"upper")
    channels = {}
    for k, row in enumerate(stack):
        for pin in row.pins():
            if pin.up and pin.net == row.rail:
                continue
            channels.setdefault(pin.net, set()).add((k, "upper" if pin.up else "lower"))

    def order(channel):
        k, side = channel
        return 2 * k + (1 if side == "upper" else 0)

    # trunks: one met2 column a net over the channels it joins
    trunks, spans = {}, {}
    for net, where in channels.items():
        if net in ("vdd", "vss"):
            continue
        if len(where) < 2 and net not in PORTS:
            continue
        lo, hi = min(map(order, where)), max(map(order, where))
        if PORTS.get(net) == "bottom":
            lo = -1
        if PORTS.get(net) == "top":
            hi = 2 * len(stack)
        spans[net] = (lo, hi)

    def free(x, net):
        lo, hi = spans[net]
        if x < left + 2.5 or x > right - 2.5:
            return False
        for other, xo in trunks.items():
            olo, ohi = spans[other]
            clearance = TRUNK_SPACING
            if {net, other} & SWITCHING and {net, other} & QUIET:
                clearance = QUIET_SPACING
            if olo <= hi and lo <= ohi and abs(xo - x) < clearance:
                return False
        return True

    for net in AXIS:
        trunks[net] = 0.0
    for first, second in MIRRORED:
        xs = sorted({pin.x for row in stack for pin in row.pins() if pin.net == first},
                    key=lambda x: abs(x))
        for x in xs:
            if x < -TRUNK_SPACING / 2 and free(x, first) and free(-x, second):
                trunks[first], trunks[second] = x, -x
                break
    for net in sorted(spans, key=lambda n: spans[n][1] - spans[n][0], reverse=True):
        if net in trunks:
            continue
        xs = [pin.x for row in stack for pin in row.pins() if pin.net == net]
        middle = sorted(xs)[len(xs) // 2]
        candidates = sorted(set(xs), key=lambda x: abs(x - middle))
        candidates += [middle + step * 0.3 * sign for step in range(1, 60) for sign in (1, -1)]
        for x in candidates:
            if free(x, net):
                trunks[net] = snap(x)
                break
        else:
            raise RuntimeError(f"no trunk position for {net}")

    # lanes: pack each channel's nets, in the row's order first
    for k, row in enumerate(stack):
        for side in ("lower", "upper"):
            wanted = {}
            for pin in row.pins():
                if pin.up != (side == "upper") or (pin.up and pin.net == row.rail):
                    continue
                wanted.setdefault(pin.net, []).append(pin.x)
            for net in row.shields.get(side, []):
                wanted.setdefault(net, []).extend(row.bounds())
            extents = {}
            for net, xs in wanted.items():
                xs = list(xs)
                if net in trunks:
                    xs.append(trunks[net])
                if net in ("vdd", "vss"):
                    xs.append(min(straps[net], key=lambda s: abs(s - sum(xs) / len(xs))))
                extents[net] = [min(xs) - 0.25, max(xs) + 0.25]
            for net, partner in row.span.items():
                if net in extents and partner in extents:
                    lo = min(extents[net][0], extents[partner][0])
                    hi = max(extents[net][1], extents[partner][1])
                    extents[net] = extents[partner] = [lo, hi]
            lanes = []
            if side == "lower" and row.twist:
                # two lanes kept for the twisted pair
                lanes = [[(-1e9, 1e9)], [(-1e9, 1e9)]]
                for net in row.twist:
                    extents.pop(net)
            ranked = [n for n in row.first.get(side, []) if n in extents]
            ranked += sorted((n for n in extents if n not in ranked), key=lambda n: extents[n][0])
            placed = {}
            for net in ranked:
                lo, hi = extents[net]
                for index, lane in enumerate(lanes):
                    if all(hi + 0.35 < a or lo > b + 0.35 for a, b in lane):
                        lane.append((lo, hi))
                        placed[net] = index
                        break
                else:
                    lanes.append([(lo, hi)])
                    placed[net] = len(lanes) - 1
            row.lanes[side] = {net: (placed[net], extents[net]) for net in placed}

    # stack the rows
    y = 0.0
    for k, row in enumerate(stack):
        lower = max([i for i, _ in row.lanes["lower"].values()], default=-1) + 1
        upper = max([i for i, _ in row.lanes["upper"].values()], default=-1) + 1
        depth = -LOWER_LANE0 + LANE_PITCH * (lower - 1) + 0.35 if lower else -PAD_TOP + PAD_HEIGHT + 0.2
        if k and stack[k - 1].kind != row.kind:
            y += 0.3
        y += row.before
        row.y0 = snap(y + depth)
        row.rail_y = snap(row.y0 + row.band + UPPER_LANE0 + LANE_PITCH * (upper - 1) + RAIL_GAP) if upper \
            else snap(row.y0 + row.band + 0.9)
        row.bottom = y
        y = row.rail_y + 0.24 + 0.2
    top = y + 0.3
    bottom = -0.3

    def lane_y(row, side, index):
        if side == "lower":
            return row.y0 + LOWER_LANE0 - LANE_PITCH * index
        return row.y0 + row.band + UPPER_LANE0 + LANE_PITCH * index

    # devices, implants, wells
    for row in stack:
        runs, run = [], []
        for item in row.items:
            if isinstance(item, Island):
                run.append(item)
            else:
                runs.append(run)
                run = []
            item.draw(canvas, row.y0)
        runs.append(run)
        implant = "nsdm" if row.kind == "n" else "psdm"
        for run in [r for r in runs if r]:
            x1, x2 = run[0].x0, run[-1].x0 + run[-1].width
            height = max(i.w for i in run)
            canvas.box(implant, x1 - 0.125, row.y0 - 0.125, x2 + 0.125, row.y0 + height + 0.125)
            pads = [x for island in run for x in (island.gate_x(j) for j in range(len(island.gates)))]
            canvas.box("npc", min(pads) - 0.25, row.y0 + PAD_TOP - 0.35, max(pads) + 0.25, row.y0 + PAD_TOP + 0.02)
            if any(island.lvt for island in run):
                canvas.box("lvtn", x1 - 0.18, row.y0 + PAD_TOP - 0.1, x2 + 0.18, row.y0 + height + ENDCAP + 0.18)
        # rail: tap, li, met1, tied to the straps
        tx1, tx2 = row.tap or (left + 2 * STRAP_WIDTH + 0.8, right - 2 * STRAP_WIDTH - 0.8)
        ry = row.rail_y
        canvas.box("tap", tx1, ry - 0.205, tx2, ry + 0.205)
        canvas.box("nsdm" if row.kind == "p" else "psdm", tx1 - 0.125, ry - 0.33, tx2 + 0.125, ry + 0.33)
        canvas.box("li", tx1, ry - 0.165, tx2, ry + 0.165, row.rail)
        count = int((tx2 - tx1 - 0.3) / 0.5)
        for c in range(count + 1):
            x = tx1 + 0.15 + 0.085 + c * 0.5
            if x + 0.085 > tx2 - 0.06:
                break
            canvas.square("licon", x, ry, 0.17)
            canvas.square("mcon", x, ry, 0.17)
        canvas.box("met1", left, ry - 0.24, right, ry + 0.24, row.rail)
        for x in straps[row.rail]:
            canvas.square("via", x, ry, 0.15)
        if row.kind == "p":
            canvas.box("nwell", tx1 - 0.3, row.bottom, tx2 + 0.3, ry + 0.205 + 0.3)

    # pins to lanes, lanes, vias to trunks
    via_y = {}
    for row in stack:
        for pin in row.pins():
            if pin.up and pin.net == row.rail:
                canvas.box("li", pin.x - 0.085, row.y0 + pin.y, pin.x + 0.085, row.rail_y, pin.net)
                continue
            side = "upper" if pin.up else "lower"
            if not pin.up and pin.net in row.twist:
                index = 0 if (pin.x < 0) == (pin.net == row.twist[0]) else 1
            else:
                index, _ = row.lanes[side][pin.net]
            y = lane_y(row, side, index)
            y_end = y + 0.085 if pin.up else y - 0.085
            canvas.box("li", pin.x - 0.085, row.y0 + pin.y, pin.x + 0.085, y_end, pin.net)
            canvas.square("mcon", pin.x, y, 0.17)
        for side in ("lower", "upper"):
            for net, (index, (lo, hi)) in row.lanes[side].items():
                y = lane_y(row, side, index)
                canvas.box("met1", lo, y - LANE_WIDTH / 2, hi, y + LANE_WIDTH / 2, net)
                if net in trunks:
                    via_y.setdefault(net, []).append(y)
                    if not (net in AXIS and AXIS[net] == "met3"):
                        canvas.square("via", trunks[net], y, 0.15)
                elif net in straps:
                    x = min(straps[net], key=lambda s: abs(s - (lo + hi) / 2))
                    canvas.square("via", x, y, 0.15)
        if row.twist:
            draw_twist(canvas, row, lane_y(row, "lower", 0), lane_y(row, "lower", 1), trunks, via_y)
    for net, x in trunks.items():
        ys = via_y[net]
        lo, hi = min(ys) - 0.2, max(ys) + 0.2
        edge = PORTS.get(net)
        if edge == "bottom":
            lo = bottom
        if edge == "top":
            hi = top
        if AXIS.get(net) == "met3":
            # down on met3 to a met2 landing above the met2 clock's end
            y = min(ys)
            canvas.box("met3", x - 0.165, lo, x + 0.165, y + 0.35 + 0.165, net)
            canvas.box("met2", x - 0.15, y - 0.16, x + 0.15, y + 0.35 + 0.185, net)
            canvas.square("via", x, y, 0.15)
            canvas.square("via2", x, y + 0.35, 0.2)
            layer = "met3"
        else:
            if AXIS.get(net) == "met2":
                hi = max(ys) + 0.16
            canvas.box("met2", x - TRUNK_WIDTH / 2, lo, x + TRUNK_WIDTH / 2, hi, net)
            layer = "met2"
        if edge == "right":
            # out leaves on met3 toward the filter, from the trunk between its two rows
            y = snap(sum(ys) / len(ys))
            canvas.box("met3", x - 0.165, y - 0.165, right, y + 0.165, net)
            canvas.square("via2", x, y, 0.2)
            canvas.box("met3_pin", right - 0.6, y - 0.15, right, y + 0.15)
            canvas.label("met3_label", right - 0.3, y, net)
        elif edge:
            y = lo + 0.3 if edge == "bottom" else hi - 0.3
            canvas.box(f"{layer}_pin", x - 0.14, y - 0.14, x + 0.14, y + 0.14)
            canvas.label(f"{layer}_label", x, y, net)
    for net, xs in straps.items():
        for x in xs:
            canvas.box("met2", x - STRAP_WIDTH / 2, bottom, x + STRAP_WIDTH / 2, top, net)
        canvas.box("met2_pin", xs[0] - 0.2, bottom + 0.1, xs[0] + 0.2, bottom + 0.5)
        canvas.label("met2_label", xs[0], bottom + 0.3, net)

    # hold nodes named where the pair's gates meet them
    pair = stack[1]
    for net in ("hp", "hn"):
        canvas.label("met1_label", trunks[net], lane_y(pair, "lower", 0), net)

    # guard ring around the enable logic, tied to vss where the logic's rail crosses it
    y1 = logic[0].bottom - 1.0
    y2 = logic[1].rail_y + 0.205 + 0.3 + 1.0
    x1, x2 = ring_x
    for a, b, c, d in ((x1, y1, x2, y1 + 0.41), (x1, y2 - 0.41, x2, y2),
                       (x1, y1, x1 + 0.41, y2), (x2 - 0.41, y1, x2, y2)):
        canvas.box("tap", a, b, c, d)
        canvas.box("li", a + 0.04, b + 0.04, c - 0.04, d - 0.04, "vss")
    canvas.box("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y1 + 0.535)
    canvas.box("psdm", x1 - 0.125, y2 - 0.535, x2 + 0.125, y2 + 0.125)
    canvas.box("psdm", x1 - 0.125, y1 - 0.125, x1 + 0.535, y2 + 0.125)
    canvas.box("psdm", x2 - 0.535, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    for a, b, horizontal in ((x1, y1, True), (x1, y2 - 0.41, True), (x1, y1, False), (x2 - 0.41, y1, False)):
        length = (x2 - x1) if horizontal else (y2 - y1)
        for c in range(int((length - 0.6) / 0.5)):
            offset = (0.3 if horizontal else 0.7) + c * 0.5
            if not horizontal and offset + 0.17 > length - 0.6:
                break
            if horizontal:
                canvas.box("licon", a + offset, b + 0.12, a + offset + 0.17, b + 0.29)
            else:
                canvas.box("licon", a + 0.12, b + offset, a + 0.29, b + offset + 0.17)
    ry = logic[0].rail_y
    for x in (x1 + 0.205, x2 - 0.205):
        canvas.square("mcon", x, ry, 0.17)

    problems = canvas.shorts()
    if problems:
        raise RuntimeError("nets too close:\n" + "\n".join(problems[:40]))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    # no timestamps, so the same script writes the same bytes
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    canvas.layout.write(str(path), options)
    return canvas, (left, bottom, right, top)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: sspd.py OUTPUT.gds")
    canvas, _ = build(sys.argv[1])
    box = canvas.cell.dbbox()
    print(f"sspd: {box.width():.2f} x {box.height():.2f} um")
