import math
import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path += [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]

import pya
import sg13g2_pycell_lib  # noqa: F401  KLAYOUT_PATH alone does not register SG13_dev under $PYTHON_EXE

OUT = "build/gds/romvane_core.gds"

LY = pya.Layout()
LY.technology_name = "sg13g2"
LY.dbu = 0.001
TOP = LY.create_cell("romvane_core")

# LAYERS
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
POLY, CONT, NWELL, BURIED, THICK_OX = (5, 0), (6, 0), (31, 0), (32, 0), (44, 0)


# PRIMITIVES

def box(layer, x0, y0, x1, y1, cell=TOP):
    cell.shapes(LY.layer(*layer)).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def pcell(name, cell, x=0.0, y=0.0, rot=0, **params):
    variant = LY.create_cell(name, "SG13_dev", params)
    cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(rot, False, x, y)))
    return variant


def vias(x, y, low, high, cell=TOP):
    """Via stack from metal `low` to metal `high` (6 is TopMetal1), centred on (x, y)."""
    for level in range(low, high):
        half = 0.21 if level == 5 else 0.095
        box(VIA[level], x - half, y - half, x + half, y + half, cell)
    for level in range(low, high + 1):
        # 0.5 x 0.29 pads cover the end caps and the minimum area of Metal1 to Metal4
        half = {5: (0.31, 0.31), 6: (0.82, 0.82)}.get(level, (0.25, 0.145))
        box(METAL[level], x - half[0], y - half[1], x + half[0], y + half[1], cell)


def field(x0, y0, x1, y1, low, high):
    """Metal `low` to `high` over a rectangle, with as many vias between each pair as fit."""
    for level in range(low, high + 1):
        box(METAL[level], x0, y0, x1, y1)
    for level in range(low, high):
        size, pitch, margin = (0.42, 1.0, 0.45) if level == 5 else (0.19, 0.5, 0.06)
        cols, rows = (max(int((span - 2 * margin - size) / pitch + 1e-6) + 1, 0) for span in (x1 - x0, y1 - y0))
        for i in range(cols):
            for j in range(rows):
                x = snap((x0 + x1) / 2 + (i - (cols - 1) / 2) * pitch)
                y = snap((y0 + y1) / 2 + (j - (rows - 1) / 2) * pitch)
                box(VIA[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def wire(level, x0, y0, x1, y1, width=0.3, cell=TOP):
    """Straight wire between two points on one metal, square ends."""
    half = width / 2
    if x0 == x1:
        box(METAL[level], x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half, cell)
    elif y0 == y1:
        box(METAL[level], min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half, cell)
    else:
        raise ValueError("wires are straight")


def label(level, x, y, net, width=0.4, height=0.4):
    """Port label on metal in the top cell: drawing, pin purpose and text."""
    layer, _ = METAL[level]
    x, y = snap(x), snap(y)
    for purpose in (0, 2):
        box((layer, purpose), x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    TOP.shapes(LY.layer(layer, 25)).insert(pya.DText(net, x, y))


def snap(value):
    return round(value / 0.005) * 0.005


# DEVICES
# Each device is a small cell drawn at its own origin with its terminal boxes
# in `pins`; put() places it and returns the boxes in core coordinates.

class Device:
    def __init__(self, name):
        self.cell = LY.create_cell(name)
        self.pins = {}

    def bbox(self):
        return self.cell.dbbox()


DEVICES = {}


def device(name, draw):
    """One cell for each distinct device, drawn on first use."""
    if name not in DEVICES:
        DEVICES[name] = Device(name)
        draw(DEVICES[name])
    return DEVICES[name]


def shapes_of(cell, layer=METAL[1]):
    found = set()
    shapes = cell.begin_shapes_rec(LY.layer(*layer))
    while not shapes.at_end():
        found.add(shapes.shape().dbbox().transformed(shapes.dtrans()))
        shapes.next()
    return sorted(found, key=lambda b: (b.left, b.bottom))


def hbt(nx):
    """npn13G2: collector strip on top, base strip below, emitter strap on Metal2."""
    def draw(dev):
        variant = pcell("npn13G2", dev.cell, Nx=nx)
        strips = [b for b in shapes_of(variant) if b.width() > 1.5]
        dev.pins["c"] = max(strips, key=lambda b: b.top)
        dev.pins["b"] = min(strips, key=lambda b: b.top)
        dev.pins["e"] = shapes_of(variant, METAL[2])[0]
    return device(f"npn13G2_nx{nx}", draw)


def dummy_hbt(nx=1):
    """npn13G2 with collector, base and emitter strapped together, for the caller to put on vss."""
    def draw(dev):
        unit = hbt(nx)
        dev.cell.insert(pya.DCellInstArray(unit.cell.cell_index(), pya.DTrans()))
        c, b, e = unit.pins["c"], unit.pins["b"], unit.pins["e"]
        # a bar at the left, on Metal1 to both strips and through Via1 to the strap
        box(METAL[1], b.left - 0.6, b.bottom, b.left - 0.3, c.top, dev.cell)
        box(METAL[1], b.left - 0.6, b.bottom, b.left, b.top, dev.cell)
        box(METAL[1], b.left - 0.6, c.bottom, c.left, c.top, dev.cell)
        box(METAL[2], b.left - 0.6, e.bottom, e.left, e.top, dev.cell)
        box(VIA[1], b.left - 0.545, -0.095, b.left - 0.355, 0.095, dev.cell)
        dev.pins["e"] = e
    return device("npn13G2_dummy" if nx == 1 else f"npn13G2_dummy_nx{nx}", draw)


def mos(kind, w, l, ng):
    """MOS with its fingers joined: sources on a bar below, drains on a bar above,
    gates on a poly bar above the active with a contact at the right end."""
    def draw(dev):
        cell = dev.cell
        variant = pcell(kind, cell, w=f"{w:.3f}u", l=f"{l:.3f}u", ng=ng)
        finger = round(w / ng, 3)
        strips = [b for b in shapes_of(variant) if abs(b.bottom) < 1e-6 and abs(b.top - finger) < 1e-6]
        gates = shapes_of(variant, POLY)
        left, right = strips[0].left, strips[-1].right
        for i, strip in enumerate(strips):
            if i % 2 == 0:
                box(METAL[1], strip.left, -1.0, strip.right, 0, cell)
            else:
                box(METAL[1], strip.left, finger, strip.right, finger + 1.0, cell)
        drains = [s for i, s in enumerate(strips) if i % 2]
        box(METAL[1], left - 1.2, -1.0, strips[-1 if len(strips) % 2 else -2].right, -0.7, cell)
        box(METAL[1], left - 0.5, finger + 0.7, drains[-1].right, finger + 1.0, cell)
        dev.pins["s"] = pya.DBox(left - 1.2, -1.0, left - 0.7, -0.7)
        dev.pins["d"] = pya.DBox(left - 0.5, finger + 0.7, left, finger + 1.0)

        # gate bar and contact
        pad_x = right + 0.5
        box(POLY, gates[0].left, finger + 0.1, pad_x + 0.18, finger + 0.4, cell)
        box(POLY, pad_x - 0.18, finger + 0.07, pad_x + 0.18, finger + 0.43, cell)
        box(CONT, pad_x - 0.08, finger + 0.17, pad_x + 0.08, finger + 0.33, cell)
        box(METAL[1], pad_x - 0.18, finger + 0.07, pad_x + 0.18, finger + 0.43, cell)
        dev.pins["g"] = pya.DBox(pad_x - 0.18, finger + 0.07, pad_x + 0.18, finger + 0.43)

        if kind.endswith("HV"):
            # the PCell's thick oxide stops short of the gate contact
            box(THICK_OX, left - 0.62, -0.62, pad_x + 0.5, finger + 0.9, cell)
        if kind.startswith("pmos"):
            # Well taps under the source bar, at most 24 um apart so that the far
            # corner of a 10 um finger stays within 20 um (LU.a), put every bulk on
            # its source. The buried layer covers the whole well, because the tap's
            # own piece of it and the generated one leave slivers (NBL.a).
            span = right - left + 0.4
            gaps = math.ceil(span / 24) if span > 24 else 0
            for i in range(gaps + 1):
                at = snap(left - 1.2 + (i * span / gaps if gaps else 0))
                pcell("ntap1", cell, at, -2.6, w="1u", l="1u")
                box(METAL[1], at, -1.7, at + 0.5, -0.7, cell)
            margin = 0.62 if kind.endswith("HV") else 0.31
            for layer in (NWELL, BURIED):
                box(layer, left - 1.44, -2.84, right + 0.07 + margin, finger + margin, cell)
    return device(f"{kind}_w{w:g}_l{l:g}_ng{ng}", draw)


def res(kind, w, l, bends=0, turn=False):
    """rppd, rhigh or rsil with heads `a` and `b`, l per segment as in the PCell and
    the model. A turned resistor lies along x."""
    l = snap(l)

    def draw(dev):
        pcell(kind, dev.cell, 0, 0, 1 if turn else 0, w=f"{w:.3f}u", l=f"{l:.3f}u", b=bends)
        heads = shapes_of(dev.cell)
        dev.pins["a"], dev.pins["b"] = heads[0], heads[-1]
        if heads[0].right > heads[-1].left:
            # The heads lie one above the other, so an ear on one keeps the two stubs apart.
            head = heads[-1]
            box(METAL[1], head.right - 0.1, head.bottom, head.right + 0.8, head.top, dev.cell)
            dev.pins["b"] = pya.DBox(head.right + 0.3, head.bottom, head.right + 0.8, head.top)
    return device(f"{kind}_w{w:g}_l{l:g}_b{bends}{'_t' if turn else ''}", draw)


def mim(w, l):
    """cap_cmim with its top plate brought out on TopMetal1 to a Metal5 island
    at the right, and its bottom plate on a Metal5 tab at the left."""
    assert w * l <= 5625, "MIM.g: split a cap_cmim over 75 x 75 um"

    def draw(dev):
        pcell("cmim", dev.cell, w=f"{w:.3f}u", l=f"{l:.3f}u")
        y = snap(l / 2)
        box(METAL[6], w - 1.0, y - 0.82, w + 2.6, y + 0.82, dev.cell)
        vias(w + 1.78, y, 5, 6, dev.cell)
        box(METAL[5], -1.6, y - 0.3, -0.5, y + 0.3, dev.cell)
        dev.pins["top"] = pya.DBox(w + 1.6, y - 0.2, w + 1.96, y + 0.2)
        dev.pins["bot"] = pya.DBox(-1.35, y - 0.2, -0.95, y + 0.2)
    return device(f"cmim_{w:g}x{l:g}", draw)


def ptap(w, l=0.78):
    w, l = round(w, 2), round(l, 2)

    def draw(dev):
        pcell("ptap1", dev.cell, w=f"{w:.2f}u", l=f"{l:.2f}u")
        dev.pins["t"] = pya.DBox(0.23, 0.14, w - 0.23, l - 0.14)
    return device(f"ptap_{w:g}" if l == 0.78 else f"ptap_{w:g}x{l:g}", draw)


def cap(side):
    """Square cap_cmim with its MIM from the origin: bottom plate on Metal5 0.6 um
    around it, top plate on TopMetal1 just inside it."""
    assert side <= 75, "MIM.g: split a cap_cmim over 75 x 75 um"

    def draw(dev):
        variant = pcell("cmim", dev.cell, w=f"{side:.3f}u", l=f"{side:.3f}u")
        dev.pins["bot"] = pya.DBox(-0.6, -0.6, side + 0.6, side + 0.6)
        dev.pins["top"] = variant.dbbox_per_layer(LY.layer(*METAL[6]))
    return device(f"cmim_{side:g}", draw)


def cap_gap(side):
    """Gap between two MIMs side by side: the PCell's TopMetal1 inset varies with
    the size (0.02 um at 58 um), and the plates must stay 1.64 um apart."""
    inset = cap(side).pins["top"].left
    return max(1.2, snap(1.7 - 2 * inset))


def segment(length, w, bends):
    """PCell l of a bent resistor whose centre line is `length`. LVS compares the
    centre line with a straight schematic l, and each bend adds 2 w and the
    PCell's 0.18 um poly space to it."""
    return (length - bends * (2 * w + 0.18)) / (bends + 1)


def rppd(w, l):
    """rppd across x, its heads `low` and `high` on Metal1 below and above the body."""
    l = snap(l)

    def draw(dev):
        pcell("rppd", dev.cell, w=f"{w:.3f}u", l=f"{l:.3f}u", b=0)
        dev.pins["low"], dev.pins["high"] = shapes_of(dev.cell)
    return device(f"rppd_w{w:g}_l{l:g}", draw)


def put(dev, x, y, mirror=False):
    """Places a device, mirrored about its own x axis if asked, and returns its pins."""
    trans = pya.DTrans(0, mirror, snap(x), snap(y))
    TOP.insert(pya.DCellInstArray(dev.cell.cell_index(), trans))
    moved = {name: trans * pin for name, pin in dev.pins.items()}
    moved["box"] = trans * dev.bbox()
    return moved


# CHANNEL
# One channel of horizontal Metal3 tracks runs along the bias strip, with a row
# of devices above it and a row below it. Each terminal drops a straight stub
# onto its net's track: Metal2 from the row above, Metal4 from the row below,
# so the two rows never meet. The row above carries no Metal4, which leaves it
# free for the risers to the RF stages.

class Channel:
    GAP = 0.45

    def __init__(self, bottom, shared, local_slots):
        self.slots = []
        y = bottom
        for width in [w for _, w in shared] + [0.4] * local_slots:
            self.slots.append((y + width / 2, width))
            y += width + self.GAP
        self.top = y
        self.slot_of = {net: i for i, (net, _) in enumerate(shared)}
        self.first_local = len(shared)
        self.span = {}
        self.stubs = []

    def local(self, nets):
        """The nets of one cell take the slots after the shared ones, which the
        cells side by side use again."""
        for i, net in enumerate(nets):
            assert self.first_local + i < len(self.slots), "channel too narrow"
            self.slot_of[net] = self.first_local + i

    def y(self, net):
        return self.slots[self.slot_of[net]][0]

    def reach(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def clear(self, net, x, y, level=None, extra=0.0):
        """A stub clears another 0.62 um apart, and 0.72 um where their via pads
        meet at one height; `extra` is what a wider wire adds on each side."""
        level = level or (2 if y > self.top else 4)
        ends = (y, self.y(net))
        low, high = sorted(ends)
        for ox, oends, olevel, oextra in self.stubs:
            olow, ohigh = sorted(oends)
            if olevel != level or olow > high or low > ohigh:
                continue
            pads_meet = any(abs(a - b) < 0.5 for a in ends for b in oends)
            if abs(ox - x) < (0.72 if pads_meet else 0.62) + extra + oextra:
                return False
        return True

    def stub(self, net, x, y, start=1, width=0.3):
        """Straight stub from a terminal at (x, y) on metal `start` to the net's track."""
        if not self.clear(net, x, y):
            raise ValueError(f"stub of {net} at x={x:.2f} runs into another")
        level = 2 if y > self.top else 4
        track = self.y(net)
        self.stubs.append((x, (y, track), level, 0.0))
        self.reach(net, x)
        if start != level:
            vias(x, y, min(start, level), max(start, level))
        wire(level, x, y, x, track, width)
        vias(x, track, min(level, 3), max(level, 3))

    def riser(self, net, x, top, width=0.5):
        """Straight Metal4 wire from the net's track up to y = top, at the first
        place from x on that clears the stubs of the row below. Returns the place."""
        track = self.y(net)
        extra = width / 2 - 0.15
        while not self.clear(net, x, top, level=4, extra=extra):
            x = snap(x + 0.7)
        self.stubs.append((x, (track, top), 4, extra))
        for dx in ((-0.25, 0.25) if width >= 1.0 else (0,)):
            vias(x + dx, track, 3, 4)
        box(METAL[4], x - width / 2, track - 0.145, x + width / 2, top)
        self.reach(net, x)
        return x

    def draw(self):
        taken = {}
        for net, (low, high) in sorted(self.span.items(), key=lambda item: item[1]):
            slot = self.slot_of[net]
            for other_low, other_high, other in taken.get(slot, []):
                if low - 1.0 < other_high and other_low < high + 1.0:
                    raise ValueError(f"tracks of {net} and {other} overlap")
            taken.setdefault(slot, []).append((low, high, net))
            y, width = self.slots[slot]
            box(METAL[3], low - 0.3, y - width / 2, high + 0.3, y + width / 2)


class Row:
    """Devices side by side, aligned on the channel side, left to right."""

    def __init__(self, channel, above, x):
        self.channel, self.above, self.x = channel, above, x
        self.edge = channel.top + 2.0 if above else channel.slots[0][0] - channel.slots[0][1] / 2 - 2.0

    def origin(self, dev, lift):
        frame = dev.bbox()
        y = self.edge + lift - frame.bottom if self.above else self.edge - lift - frame.top
        return snap(self.x - frame.left), snap(y)

    def add(self, dev, gap=1.0, lift=0.0):
        pins = put(dev, *self.origin(dev, lift))
        self.x = pins["box"].right + gap
        return pins

    def slide(self, dev, lift, nets, gap=1.0):
        """Adds a device at the first place from the cursor on where the stubs of
        its pins (pin: net) clear the others."""
        while True:
            x, y = self.origin(dev, lift)
            if all(self.channel.clear(net, dev.pins[pin].center().x + x, dev.pins[pin].center().y + y)
                   for pin, net in nets.items()):
                return self.add(dev, gap, lift)
            self.x += 0.7


# TERMINAL HOOKUPS

def hook_hbt(channel, pins, c, b, e):
    """Near strip from its left end, emitter from the strap's right end, and the
    far strip through an ear that clears the strap on the right."""
    above = pins["e"].center().y > channel.top
    near, far = ("b", "c") if above else ("c", "b")
    nets = {"c": c, "b": b}
    strap = pins["e"]
    strip = pins[near]
    # The via sits 15 nm off the strip's centre, away from the strap: centred,
    # its Metal2 pad is exactly 0.21 um from the strap.
    channel.stub(nets[near], strip.left + 0.35, strip.center().y + (-0.015 if above else 0.015))
    channel.stub(e, strap.right - 0.35, strap.bottom + 0.2 if above else strap.top - 0.2, start=2)
    strip = pins[far]
    box(METAL[1], strip.right - 0.1, strip.bottom, strap.right + 0.85, strip.top)
    channel.stub(nets[far], strap.right + 0.6, strip.center().y)


def hook_mos(channel, pins, d, g, s):
    for name, net in (("d", d), ("g", g), ("s", s)):
        pin = pins[name]
        channel.stub(net, pin.center().x, pin.center().y)


def hook_res(channel, pins, a, b):
    for name, net in (("a", a), ("b", b)):
        channel.stub(net, pins[name].center().x, pins[name].center().y)


def hook_mim(channel, pins, top, bot):
    for name, net in (("top", top), ("bot", bot)):
        channel.stub(net, pins[name].center().x, pins[name].center().y, start=5)


# BIAS MIRROR

def bias_mirror(channel, name, ratio, x, ref_at, outward, ref_nx, iref, bias, vcc="vcc1"):
    """Beta-helper mirror. Its reference HBT is drawn at ref_at, in the row of
    the stage's CE array, with a dummy on its outer side (outward = +1 is the
    right, where the CE array lies to the left). A larger reference grows away
    from its dummy. Returns the right end and the reference, dummy and tap."""
    rb = 120000 / ratio
    kick = 2 * (40 // ratio)        # 0.3 um switch fingers across N x Rb, ratio times as many across Rb
    refc, refb, fc, fe, stand = (f"{name}.{net}" for net in ("refc", "refb", "fc", "fe", "stand"))
    channel.local([iref, bias, refc, refb, fc, fe, stand])

    # reference and dummy
    grown = 1.85 * (ref_nx - 1)
    ref = put(hbt(ref_nx), ref_at[0] - (grown if outward > 0 else 0), ref_at[1])
    dummy = put(dummy_hbt(), ref_at[0] + 5.8 * outward, ref_at[1])      # rings overlap at a 5.8 um pitch
    hook_hbt(channel, ref, c=refc, b=refb, e="vss")
    channel.stub("vss", dummy["e"].right - 0.35, dummy["e"].bottom + 0.2, start=2)
    tap = put(ptap(12.4 + grown), min(dummy["box"].left, ref["box"].left), ref["box"].bottom - 1.8)
    vias(ref["e"].right - 0.35, tap["t"].center().y, 1, 2)       # tap on the reference's vss stub

    # helper, diode and follower
    upper = Row(channel, True, ref["box"].right + 1.0 if outward < 0 else x)
    drop = upper.add(hbt(10))                                    # Nx=10 diode at a tenth of the density
    hook_hbt(channel, drop, c=iref, b=iref, e=refc)
    follower = upper.add(hbt(1))
    hook_hbt(channel, follower, c=fc, b=iref, e=fe)
    hook_res(channel, upper.add(res("rppd", 2, 2.04)), a=fc, b=vcc)  # 300 ohm
    hook_res(channel, upper.add(res("rppd", 1, 5.5)), a=stand, b=fe)  # 1.5 k
    assert outward < 0 or upper.x < ref["box"].left, "the helper row runs under the reference"
    right = upper.x

    # switches and clamps
    lower = Row(channel, False, x + 1.5)
    kick_bias = lower.add(mos("pmos", ratio * kick * 0.3, 0.13, ratio * kick), gap=2.0)
    hook_mos(channel, kick_bias, d=bias, g="kick_b", s=fe)
    kick_ref = lower.add(mos("pmos", kick * 0.3, 0.13, kick), gap=2.0)
    hook_mos(channel, kick_ref, d=refb, g="kick_b", s=fe)
    hook_mos(channel, lower.add(mos("nmosHV", 10, 0.45, 2), gap=1.6), d=stand, g="en_h", s="vss")  # standing current
    hook_mos(channel, lower.add(mos("nmosHV", 4, 0.45, 1), gap=1.6), d=iref, g="dis_h", s="vss")   # sinks a full IREF
    hook_mos(channel, lower.add(mos("nmosHV", 1, 0.45, 1), gap=1.6), d=bias, g="dis_h", s="vss")   # light on the RF node
    right = max(right, lower.x)

    # ballast resistors, turned below the switches, in stripes of up to 80 um
    for lift, w, l, a, b in ((9.0, 0.5, (ratio * rb - 140) / 507.8, fe, refb),   # N x Rb = 120 k
                             (13.0, 2, (rb - 34.9) / 129.24, fe, bias)):       # Rb
        bends = math.ceil(l / 80) - 1
        lower.x = x
        dev = res("rppd", w, segment(l, w, bends), bends, turn=True)
        hook_res(channel, lower.slide(dev, lift, {"a": a, "b": b}), a=a, b=b)
        right = max(right, lower.x)
    return {"right": right, "ref": ref, "dummy": dummy, "tap": tap}


# CASCODE BIAS

def cascode_stack(channel, k, x, vcc, cb, release, switch, feed, sinks, ptat, keeper_load):
    """One stack's stiff feed, replica, PTAT core and keeper."""
    names = ("mirror", "diode", "emit", "ptat", "casc", "peak", "degen", "core", "kdiode", "kpeak", "kemit", "kdegen")
    net = {name: f"cas.{name}{k}" for name in names}
    extra = [release, switch] if k == 2 else []
    channel.local(list(net.values()) + extra)

    # replica, follower, sinks, PTAT core
    upper = Row(channel, True, x)
    hook_hbt(channel, upper.add(hbt(1)), c=cb, b=cb, e=net["emit"])               # replica
    hook_hbt(channel, upper.add(hbt(1)), c=vcc, b=net["ptat"], e=net["emit"])     # follower
    for _ in range(min(sinks, 2)):
        hook_hbt(channel, upper.add(hbt(10)), c=net["emit"], b=net["diode"], e="vss")
    hook_hbt(channel, upper.add(hbt(1)), c=net["ptat"], b=net["ptat"], e=net["casc"])       # cascode diode
    for _ in range(4):
        hook_hbt(channel, upper.add(hbt(9)), c=net["casc"], b=net["peak"], e=net["degen"])  # Widlar, 36 emitters

    # feed mirror, switches, keeper
    lower = Row(channel, False, x)
    hook_mos(channel, lower.add(mos("pmosHV", 10 * feed, 0.4, feed), gap=2.0), d=cb, g=net["mirror"], s=vcc)
    hook_mos(channel, lower.add(mos("pmosHV", 30, 0.4, 3), gap=2.0), d=net["mirror"], g=net["mirror"], s=vcc)
    hook_mos(channel, lower.add(mos("pmosHV", 4, 0.4, 1), gap=2.0), d=net["mirror"], g=release, s=vcc)  # release
    hook_mos(channel, lower.add(mos("pmosHV", 4, 0.4, 1), gap=1.6), d=net["core"], g=switch, s=vcc)     # core switch
    hook_mos(channel, lower.add(mos("nmosHV", 1, 0.45, 1)), d=net["diode"], g="dis_h", s="vss")          # core clamp
    hook_hbt(channel, lower.add(hbt(3)), c=net["mirror"], b=net["diode"], e="vss")             # copy
    hook_hbt(channel, lower.add(hbt(1)), c=net["peak"], b=net["diode"], e="vss")              # PTAT input diode
    for _ in range(sinks - 2):
        hook_hbt(channel, lower.add(hbt(10)), c=net["emit"], b=net["diode"], e="vss")  # third sink, no room above
    hook_res(channel, lower.add(res("rppd", 1, ptat)), a=net["ptat"], b=vcc)
    hook_res(channel, lower.add(res("rppd", 1, 2.225)), a="vss", b=net["degen"])                # 645 ohm
    hook_res(channel, lower.add(res("rppd", 1, 1.42)), a=net["peak"], b=net["diode"])           # 437 ohm
    hook_hbt(channel, lower.add(hbt(1)), c=net["kpeak"], b=net["kdiode"], e="vss")         # keeper diode
    hook_hbt(channel, lower.add(hbt(6)), c=net["kemit"], b=net["kpeak"], e=net["kdegen"])  # keeper Widlar
    hook_hbt(channel, lower.add(hbt(1)), c=cb, b=cb, e=net["kemit"])                       # keeper replica

    # long resistors, turned under the row, two to a level
    for lift, resistors in (
            (16.0, (("rppd", 49.938, 0, net["diode"], net["core"]),          # 25.8 k
                    ("rhigh", 52.318, 0, "vss", net["kdegen"]))),           # 155 k
            (18.0, (("rhigh", 21.877, 0, net["kpeak"], net["kdiode"]),       # 65 k
                    ("rhigh", keeper_load, 7, vcc, cb))),
            (25.0, (("rhigh", 58.542, 19, vcc, net["kdiode"]),))):          # 3.5 M
        deep = Row(channel, False, x)
        for kind, l, bends, a, b in resistors:
            pins = deep.slide(res(kind, 0.5, l, bends, turn=True), lift, {"a": a, "b": b}, gap=2.0)
            hook_res(channel, pins, a=a, b=b)
            lower.x = max(lower.x, deep.x)
    return upper, lower


def cascode_bias(channel, x1, x2):
    """Stack 1 at x1, stack 2 and its level shifter at x2."""
    # feed fingers of 10 um, Nx=10 sinks, lengths of the PTAT resistor and the keeper load
    upper, lower = cascode_stack(channel, 1, x1, "vcc1", "cb1", "en_h", "dis_h", 6, 1, 5.2, 23.07)
    right = max(upper.x, lower.x)
    upper, lower = cascode_stack(channel, 2, x2, "vcc2", "cb2", "cas.en2", "cas.dis2", 24, 3, 1.0, 5.47)

    # vcc2 latch: pull-downs win against the 0.5 um pull-ups
    for d, g in (("cas.dis2", "en_h"), ("cas.en2", "dis_h")):
        hook_mos(channel, lower.add(mos("nmosHV", 2, 0.45, 1), gap=1.6), d=d, g=g, s="vss")
    for d, g in (("cas.dis2", "cas.en2"), ("cas.en2", "cas.dis2")):
        hook_mos(channel, lower.add(mos("pmosHV", 0.5, 0.4, 1), gap=1.6), d=d, g=g, s="vcc2")

    # latch default from vcc2 while en_h is low: weak, long devices that only beat leakage
    hook_mos(channel, lower.add(mos("pmosHV", 0.5, 2, 1), gap=1.6), d="cas.dis2", g="en_h", s="vcc2")
    hook_mos(channel, lower.add(mos("nmosHV", 0.5, 1, 1), gap=1.6), d="cas.en2", g="cas.dis2", s="vss")
    return right, max(upper.x, lower.x)


# ENABLE BUFFER

def enable_buffer(channel, x, vcc="vcc1"):
    enb, enl, delay, delayb, nand = (f"en.{net}" for net in ("enb", "enl", "delay", "delayb", "nand"))
    channel.local(["en", "vddl", enb, enl, delay, delayb, nand])

    # input buffer, one-shot gates
    upper = Row(channel, True, x)
    for kind, w, l, ng, d, g, s in (
            ("nmos", 0.5, 0.13, 1, enb, "en", "vss"),
            ("pmos", 1, 0.13, 1, enb, "en", "vddl"),
            ("nmos", 1, 0.13, 1, enl, enb, "vss"),
            ("pmos", 2, 0.13, 1, enl, enb, "vddl"),
            ("nmos", 2, 0.13, 1, delay, enb, "vss"),          # re-arms the one-shot while EN is low
            ("nmos", 0.5, 0.13, 1, delayb, delay, "vss"),
            ("pmos", 1, 0.13, 1, delayb, delay, "vddl"),
            ("nmos", 4, 0.13, 2, "kick_b", enl, nand),
            ("nmos", 4, 0.13, 2, nand, delayb, "vss"),
            ("pmos", 0.5, 0.5, 1, "kick_b", enl, "vddl"),     # weak pull-ups: kick_b rises over 2 ns
            ("pmos", 0.5, 0.5, 1, "kick_b", delayb, "vddl")):
        hook_mos(channel, upper.add(mos(kind, w, l, ng), gap=2.0), d=d, g=g, s=s)

    # level shifter, en_h inverter, delay network
    lower = Row(channel, False, x)
    hook_mos(channel, lower.add(mos("nmosHV", 6, 0.45, 2), gap=1.6), d="dis_h", g=enl, s="vss")
    hook_mos(channel, lower.add(mos("nmosHV", 2, 0.45, 1), gap=2.0), d="en_h", g="dis_h", s="vss")
    hook_mos(channel, lower.add(mos("pmosHV", 6, 0.4, 2), gap=1.6), d="en_h", g="dis_h", s=vcc)
    hook_res(channel, lower.add(res("rhigh", 0.5, 30.8)), a="dis_h", b=vcc)     # 100 k
    hook_res(channel, lower.add(res("rppd", 0.5, 20, 2), gap=2.0), a=enl, b=delay)  # 32 k
    hook_mim(channel, lower.add(mim(11, 11)), top=delay, bot="vss")                  # 0.18 pF
    return max(upper.x, lower.x)


# RF STAGES
# Each stage is a CE row beside its mirror's reference and a CB row over it,
# mirrored so that the CB collectors face the CE collectors across a TopMetal1
# collector bus. The CE emitters go to a TopMetal1 strap over the CE row, the
# CB bases up to a TopMetal1 bar under their caps.

def cascode(nx, count, first, direction, risers):
    """`count` units from `first` outwards (direction -1 is to the left) with a
    dummy at the far end of each row; `risers` are the bias and cb risers on
    Metal4 that cross the rows."""
    pitch = 1.85 * nx + 3.95                    # rings overlap by 0.9 um
    places = [first + direction * i * pitch for i in range(count + 1)]
    ce = [put(hbt(nx), x, Y_CE) for x in places[:-1]]
    cb = [put(hbt(nx), x, Y_CB, mirror=True) for x in places[:-1]]
    ends = [put(dummy_hbt(nx), places[-1], Y_CE), put(dummy_hbt(nx), places[-1], Y_CB, mirror=True)]
    left = min(unit["box"].left for unit in ce + ends)
    right = max(unit["box"].right for unit in ce + ends)

    def between(unit, avoid=risers.values()):
        """Places between two emitters that clear the risers."""
        xs = [unit["e"].left + 1.85 * (i + 1) for i in range(nx - 1)]
        return [x for x in xs if all(abs(x - r) > 0.8 for r in avoid)]

    # CE bases on a Metal1 plate under the row, fed from the bias riser
    bases = [unit["b"] for unit in ce]
    feed = risers["bias"]
    box(METAL[1], min(feed - 0.3, *(b.left for b in bases)), Y_CE - 4.05,
        max(feed + 0.3, *(b.right for b in bases)), bases[0].top)
    vias(feed, Y_HANDOVER - 0.2, 2, 4)
    wire(2, feed, Y_HANDOVER - 0.2, feed, Y_CE - 3.85)
    vias(feed, Y_CE - 3.85, 1, 2)

    # CE emitters: Metal3 bus over the straps, stacked to the TopMetal1 strap
    straps = [unit["e"] for unit in ce]
    box(METAL[3], min(s.left for s in straps), straps[0].bottom, max(s.right for s in straps), straps[0].top)
    for x in (x for unit in ce for x in between(unit)):
        vias(x, Y_CE, 3, 6)
    box(METAL[6], left, Y_CE - 1.2, right, Y_CE + 1.6)             # clear of the base plate

    # CE collectors on Metal2 to the CB emitter straps, all on one Metal3 bus
    for unit in ce:
        for i in range(nx):
            x, y = unit["e"].left + 0.925 + 1.85 * i, unit["c"].center().y
            vias(x, y, 1, 2)
            box(METAL[2], x - 0.25, y, x + 0.25, Y_CB)
            vias(x, Y_MID, 2, 3)
    box(METAL[3], min(s.left for s in straps), Y_MID - 0.5, max(s.right for s in straps), Y_MID + 0.5)

    # CB collectors down to the TopMetal1 bus between the rows
    for unit in cb:
        for x in between(unit):
            box(METAL[1], x - 0.25, Y_OUT, x + 0.25, unit["c"].center().y)
            vias(x, Y_OUT, 1, 6)
    box(METAL[6], left, Y_CE + 5.2, right, Y_CE + 9.5)

    # CB bases up to the TopMetal1 bar; the cb riser joins them there
    stacks = []
    for unit in cb:
        for x in between(unit, [risers["bias"]]):
            vias(x, unit["b"].center().y + 0.015, 1, 2)        # off centre, clear of the strap
            box(METAL[2], x - 0.15, unit["b"].center().y, x + 0.15, Y_BASE)
            vias(x, Y_BASE, 2, 6)
            stacks.append(x)
    box(METAL[4], risers["cb"] - 0.25, Y_HANDOVER - 0.5, risers["cb"] + 0.25, Y_BASE)
    wire(4, risers["cb"], Y_BASE, min(stacks, key=lambda x: abs(x - risers["cb"])), Y_BASE)
    bar = pya.DBox(min(stacks) - 0.82, Y_BASE - 0.82, max(stacks) + 0.82, Y_BASE + 0.82)
    box(METAL[6], bar.left, bar.bottom, bar.right, bar.top)

    # dummies on their row's substrate tap
    for end, tap_y in zip(ends, (Y_CE - 4.74, Y_CB + 4.72)):
        x = end["e"].left + 0.5
        vias(x, tap_y, 1, 2)
        wire(2, x, tap_y, x, end["e"].center().y)
    return ce, cb, left, right, bar


def emitter_vias(units):
    """Via2 from each CE emitter strap to the Metal3 bus."""
    for unit in units:
        strap = unit["e"]
        field(strap.left, strap.bottom, strap.right, strap.top, 2, 3)


def cb_taps(left, right, middle):
    """Substrate tap over a CB row, out to the tap strip in the middle."""
    if left < middle:
        put(ptap(middle - 0.39 - left), left, Y_CB + 4.33)
    else:
        put(ptap(right - middle - 0.39), middle + 0.39, Y_CB + 4.33)


def cap_row(side, count, x, y):
    """Caps side by side from x, their bottom plates joined."""
    caps = [put(cap(side), x + i * (side + cap_gap(side)), y) for i in range(count)]
    for a, b in zip(caps, caps[1:]):
        box(METAL[5], a["bot"].right - 0.1, a["bot"].bottom, b["bot"].left + 0.1, a["bot"].top)
    return caps


def join_plates(lower, upper):
    """Metal5 between two rows of caps whose bottom plates share a net."""
    box(METAL[5], lower[0]["bot"].left, lower[0]["bot"].top - 0.1, upper[-1]["bot"].right, upper[0]["bot"].bottom + 0.1)


def join_tops(lower, upper):
    """TopMetal1 bridge between two caps' top plates, at most 20 um wide (Slt.c)."""
    a, b = lower["top"], upper["top"]
    if b.bottom > a.top:
        x = (max(a.left, b.left) + min(a.right, b.right)) / 2
        half = min(10.0, (min(a.right, b.right) - max(a.left, b.left)) / 2)
        box(METAL[6], x - half, a.top - 1.0, x + half, b.bottom + 1.0)
    else:
        y = (max(a.bottom, b.bottom) + min(a.top, b.top)) / 2
        half = min(10.0, (min(a.top, b.top) - max(a.bottom, b.bottom)) / 2)
        box(METAL[6], min(a.right, b.right) - 1.0, y - half, max(a.left, b.left) + 1.0, y + half)


def tabs(bar, caps):
    """TopMetal1 from the cascode-base bar up into each cap's top plate."""
    for c in caps:
        top = c["top"]
        x = top.center().x
        half = min(10.0, top.width() / 2)
        box(METAL[6], x - half, bar.bottom, x + half, top.bottom + 1.0)


def wide_res(w, l, x, y):
    """A wide rppd from (x, y) with each head brought out on Metal5 in a band 1.6 to
    2.9 um beyond it. Returns the bands below and above."""
    pins = put(rppd(w, l), x, y)
    low, high = pins["low"], pins["high"]
    for head in (low, high):
        for i in range(int((w - 0.6) / 0.6) + 1):
            vias(x + 0.3 + 0.6 * i, head.center().y, 1, 4)
        for level in (2, 3):
            box(METAL[level], x + 0.05, head.center().y - 0.145, x + w - 0.05, head.center().y + 0.145)
    box(METAL[4], x, y - 2.9, x + w, low.center().y + 0.145)
    box(METAL[4], x, high.center().y - 0.145, x + w, y + l + 2.9)
    field(x, y - 2.9, x + w, y - 1.6, 4, 5)
    field(x, y + l + 1.6, x + w, y + l + 2.9, 4, 5)
    return pya.DBox(x, y - 2.9, x + w, y - 1.6), pya.DBox(x, y + l + 1.6, x + w, y + l + 2.9)


def bank(x, bypass, damper, rdp, riser, climb=None):
    """A row of four bypass caps under two rows of four damper caps, the damper
    rppd between them, and the feed riser into the bypass row, climbing at
    `climb` if given. Returns the bypass and damper caps."""
    feed = cap_row(bypass, 4, x, Y_BANK)
    width = feed[-1]["bot"].right - feed[0]["bot"].left
    below, above = wide_res(*rdp, feed[0]["bot"].left + (width - rdp[0]) / 2, feed[0]["bot"].top + 2.8)
    damp = cap_row(damper, 4, x, above.top - 0.1 + 0.6)
    damp += cap_row(damper, 4, x, damp[0]["bot"].top - 0.6 + cap_gap(damper))
    join_plates(damp[:4], damp[4:])
    for row in (feed, damp[:4], damp[4:]):
        for a, b in zip(row, row[1:]):
            join_tops(a, b)
    for a, b, c in zip(feed, damp[:4], damp[4:]):
        join_tops(a, b)
        join_tops(b, c)

    # feed riser into the nearest bypass cap
    y = feed[0]["bot"].bottom - 2.3
    top = min((c["top"] for c in feed), key=lambda top: abs(top.center().x - riser))
    x = min(max(riser, top.left + 1.5), top.right - 1.5)
    if climb:
        wire(4, riser, Y_HANDOVER - 0.5, climb, Y_HANDOVER - 0.5, 1.0)
        riser = climb
    box(METAL[4], riser - 0.5, Y_HANDOVER - 0.5, riser + 0.5, y)
    wire(4, riser, y, x, y, 1.0)
    vias(x, y, 4, 6)
    box(METAL[6], x - 0.82, y - 0.82, x + 0.82, top.bottom + 1.0)
    return feed, damp


def stage_driver(mirror, risers, middle):
    nx = 4                                              # XQce1, XQce2, XQcb1, XQcb2
    first = mirror["ref"]["box"].left + 0.9 - 3.35 - 1.85 * (nx - 1)
    ce, cb, left, right, bar = cascode(nx, 2, first, -1, risers)
    emitter_vias(ce)                                    # CE emitters to the ve1 strap
    put(ptap(mirror["tap"]["box"].left + 0.03 - left), left, Y_CE - 5.13)
    cb_taps(left, right, middle)

    # cascode-base caps stacked over the CB row, left of the inter-stage cap
    side = 23.5                                         # XCcb1, XCcb2
    caps = [put(cap(side), X_CB1_CAPS - side, Y_CAPS), put(cap(side), X_CB1_CAPS - side, Y_CAPS + side + cap_gap(side))]
    box(METAL[5], caps[0]["bot"].left, caps[0]["bot"].top - 0.1, caps[0]["bot"].right, caps[1]["bot"].bottom + 0.1)
    box(METAL[6], caps[0]["top"].left, bar.bottom, bar.right, bar.top)
    tabs(bar, caps[:1])
    join_tops(*caps)

    # feedback cap and DC block, their bottom plates on bias1
    side = 20                                           # XCfb
    cfb = put(cap(side), left - 5.75 - side, Y_CE - 2.0)
    side = 23                                           # XCin
    cin = put(cap(side), cfb["bot"].left - 0.6 - side, Y_CE - 2.0)
    x = cfb["bot"].center().x
    box(METAL[1], x - 0.3, Y_CE - 4.05, ce[-1]["b"].left + 0.5, Y_CE - 3.65)
    vias(x, Y_CE - 3.85, 1, 5)
    box(METAL[5], x - 0.31, Y_CE - 3.85, x + 0.31, cfb["bot"].bottom + 0.1)

    # shunt feedback below the caps, from the collector bus to the feedback cap
    rsil = res("rsil", 2, 34, turn=True)                # XRfb
    rfb = put(rsil, left - 1.0 - rsil.bbox().right, Y_HANDOVER - 3.0)
    fbk = rfb["a"].center()
    vias(fbk.x, fbk.y, 1, 6)
    x = cfb["top"].left + 1.0
    box(METAL[6], fbk.x - 0.82, fbk.y - 0.82, x + 0.82, fbk.y + 0.82)
    box(METAL[6], x - 0.82, fbk.y - 0.82, x + 0.82, cfb["top"].bottom + 1.0)
    out = rfb["b"].center()
    vias(out.x, out.y, 1, 4)
    wire(4, out.x, out.y, out.x + 0.9, out.y)
    wire(4, out.x + 0.9, out.y, out.x + 0.9, Y_OUT)
    vias(out.x + 0.9, Y_OUT, 4, 6)
    box(METAL[6], out.x + 0.08, Y_CE + 5.2, middle - 0.75, Y_CE + 9.5)

    feed, _ = bank(5.0, 58, 58, (46, 0.5), risers["vcc"])   # XCf1 to XCf4, XCdp1 to XCdp8, XRdp w and l

    # PORTS
    label(6, cin["top"].left + 1.0, cin["top"].center().y, "drv_in")
    label(6, middle - 1.75, Y_OUT, "drv_out")
    label(6, left + 1.0, Y_CE, "ve1")
    label(5, caps[0]["bot"].left + 0.3, caps[0]["bot"].center().y, "vb1")
    label(5, feed[0]["bot"].left + 0.3, feed[0]["bot"].center().y, "vs1")
    return bar


def stage_output(mirror, risers, middle, clear):
    """`clear` is where the driver's cb1 wiring ends at the middle."""
    nx = 4                                              # XQce1 to XQce10, XQcb1 to XQcb10
    first = mirror["ref"]["box"].right - 0.9 + 3.35
    ce, cb, left, right, bar = cascode(nx, 10, first, 1, risers)
    emitter_vias(ce)                                    # CE emitters to the ve2 strap
    tap = mirror["tap"]["box"].right - 0.03
    put(ptap(right - tap), tap, Y_CE - 5.13)
    cb_taps(left, right, middle)

    # inter-stage series cap in the middle, on the bias riser at its lower right corner
    side = 37                                           # XCis
    cis = put(cap(side), X_CIS - side, Y_CAPS)
    x = risers["bias"]
    box(METAL[4], x - 0.25, Y_HANDOVER - 0.5, x + 0.25, Y_CAPS - 1.3)
    wire(4, X_CIS - 1.0, Y_CAPS - 1.3, x, Y_CAPS - 1.3, 0.5)
    vias(X_CIS - 1.0, Y_CAPS - 1.3, 4, 5)
    box(METAL[5], X_CIS - 1.31, Y_CAPS - 1.3, X_CIS - 0.69, cis["bot"].bottom + 0.1)
    top = cis["top"]
    tab = max(top.left, clear + 1.7)
    box(METAL[6], tab, Y_CB - 4.5, min(tab + 4.0, top.right), top.bottom + 1.0)

    # cascode-base caps over their CB devices, every other one a row higher
    side = 13                                           # XCcb1 to XCcb10
    caps = []
    for k, unit in enumerate(cb):
        x = unit["e"].left + 0.925 + 0.925 * (nx - 1) - side / 2
        caps.append(put(cap(side), x, Y_CAPS if k % 2 else Y_CAPS + side + cap_gap(side)))
    assert caps[0]["bot"].left >= cis["bot"].right + 0.6, "the CB caps run into the inter-stage cap"
    plates = [c["bot"] for c in caps]
    box(METAL[5], min(p.left for p in plates), caps[1]["bot"].top - 0.1, max(p.right for p in plates), caps[0]["bot"].bottom + 0.1)
    half = min(2.5, (caps[3]["top"].left - caps[1]["top"].right) / 2 - 1.7)     # straps between the lower caps
    for k, c in enumerate(caps):
        if k % 2:
            tabs(bar, [c])
        else:
            x = c["top"].center().x
            box(METAL[6], x - half, bar.bottom, x + half, c["top"].bottom + 1.0)
    box(METAL[6], bar.left, bar.bottom, max(c["top"].right for c in caps[1::2]), bar.top)
    edge = max(p.right for p in plates)

    # output DC block on the collector bus, output node to the right edge
    tank = max(edge + 4.4, right + 2.0)
    cob = put(cap(36), tank, Y_CE - 2.0)                # XCob
    box(METAL[6], right, Y_CE + 5.2, cob["top"].left + 1.0, Y_CE + 9.5)
    box(METAL[5], cob["bot"].right - 0.5, Y_CE + 10.0, RIGHT - 0.5, Y_CE + 18.0)

    # trap and harmonic damper over it, their returns on a vb2 spine beside the CB caps
    trap = put(cap(11), tank, cob["bot"].top + 3.4)                     # XCtr
    damper = put(cap(9), trap["bot"].right + 5.4, trap["bot"].bottom + 0.6)   # XCh
    below, above = wide_res(40, 0.67, tank, trap["bot"].top + 3.6)      # XRh w and l
    box(METAL[5], damper["bot"].left, damper["bot"].top - 0.1, damper["bot"].right, below.bottom + 0.1)
    spine = pya.DBox(edge - 1.0, caps[-1]["bot"].bottom, tank - 1.4, above.top)
    box(METAL[5], spine.left, spine.bottom, spine.right, spine.top)
    for plate in (trap["bot"], above):
        box(METAL[5], spine.right - 0.1, plate.bottom, plate.left + 0.1, plate.top)

    # CB base reservoir over the CB caps, its damping rppd on the vb2 spine
    _, above = wide_res(4, 0.5, spine.left + 2.0, spine.top + 2.8)            # XRcbr w and l
    reservoir = cap_row(58, 3, caps[0]["bot"].left + 0.6, above.top - 0.1 + 0.6)  # XCcbr1 to XCcbr3
    for a, b in zip(reservoir, reservoir[1:]):
        join_tops(a, b)
    for c in caps[::2]:
        x = c["top"].center().x
        join_tops(c, next(r for r in reservoir if r["top"].left < x < r["top"].right))

    # shunt cap at the right edge, its bottom plate on a local tap
    shunt = put(cap(8), RIGHT - 15.0, Y_CE + 26.0)      # XCop
    x, y = shunt["bot"].center().x, shunt["bot"].bottom - 1.5
    put(ptap(4.0), x - 2.0, y - 0.39)
    vias(x, y, 1, 5)
    box(METAL[5], x - 0.31, y, x + 0.31, shunt["bot"].bottom + 0.1)
    box(METAL[6], shunt["top"].right - 1.0, shunt["top"].center().y - 2.0, RIGHT - 0.5, shunt["top"].center().y + 2.0)

    feed, _ = bank(289.0, 58, 58, (46, 0.5), risers["vcc"], tank - 1.3)   # XCf1 to XCf4, XCdp1 to XCdp8, XRdp w and l

    # PORTS
    label(6, tab + 1.0, Y_CB - 3.5, "st2_in")
    label(6, (right + cob["top"].left) / 2, Y_OUT, "out2")
    label(6, right - 1.0, Y_CE, "ve2")
    label(5, spine.center().x, trap["bot"].center().y, "vb2")
    label(6, trap["top"].center().x, trap["top"].center().y, "trap2")
    label(6, damper["top"].center().x, damper["top"].center().y, "htap")
    label(5, RIGHT - 1.0, Y_CE + 14.0, "otap")
    label(6, RIGHT - 1.0, shunt["top"].center().y, "rfout")
    label(6, feed[-1]["top"].right - 1.0, feed[-1]["top"].center().y, "vcc2")
    label(5, feed[-1]["bot"].right - 0.3, feed[-1]["bot"].center().y, "vs2")


# FLOORPLAN
# The bias strip runs along the bottom of the core, y = 0 to 71: a row of HBTs
# and small devices over the channel, and MOS and long resistors under it. The
# RF stages take the rest, up to y = 410: the driver over x = 3 to 280, the
# output stage over x = 281 to 528. Their CE arrays meet in the middle, in the
# row at Y_CE, each beside its mirror's reference, so that the inter-stage path
# from the driver's collector to the output stage's series cap stays short. The
# stages pick up the risers at Y_HANDOVER. Over the CB rows sit the CB caps,
# the inter-stage cap between them, the output network right of the output
# arrays, the output stage's CB base reservoir over its CB caps, and the supply
# banks along the top. The driver's feedback resistor runs along x just below
# its input and feedback caps.

# the supplies shield the cascode bases from the enable edges
SHARED = [("kick_b", 0.4), ("en_h", 0.4), ("dis_h", 0.4), ("vss", 1.2), ("vcc1", 1.0), ("vcc2", 1.0),
          ("cb1", 0.4), ("cb2", 0.4)]
LOCAL_SLOTS = 14              # cascode stack 2 uses them all
CHANNEL_Y = 41.5
Y_CE = 86.0                   # CE arrays and the mirrors' references
Y_HANDOVER = Y_CE - 8.0
Y_CB = Y_CE + 16.0            # CB rows
Y_MID = Y_CE + 4.4            # CE collectors to CB emitters
Y_OUT = Y_CE + 7.35           # collector buses between the rows
Y_BASE = Y_CB + 5.82          # cascode-base bars
Y_CAPS = Y_CB + 8.2           # CB caps and the inter-stage cap
Y_BANK = 225.4                # supply bypass and damper banks
X_CIS = 290.0                 # right edge of the inter-stage cap, short of the output CB caps
X_CB1_CAPS = 251.1            # right edge of the driver's CB caps, short of the inter-stage cap
X = {"enable_buffer": 3.0, "stack1": 58.5, "bm1": 198.5, "bm2": 281.5, "stack2": 364.5}
RIGHT = 528.0
RATIO_DRIVER = 8
RATIO_OUTPUT = 40

# reference HBT of each mirror: place, side of its dummy, Nx
REF = {"bm1": ((X["bm1"] + 71.0, Y_CE), 1, 1),
       "bm2": ((X["bm2"] + 9.5, Y_CE), -1, 1)}

# net, x, width of each riser
STAGE_TAPS = [("bias1", REF["bm1"][0][0] - 4.8, 0.5), ("cb1", REF["bm1"][0][0] - 7.0, 0.5),
              ("bias2", REF["bm2"][0][0] + 4.8, 0.5), ("cb2", REF["bm2"][0][0] + 7.0, 0.5),
              ("vcc1", X["stack1"] + 60.0, 1.0), ("vss", X["stack1"] + 64.0, 1.0),
              ("vcc2", X["stack2"] + 60.0, 1.0), ("vss", X["stack2"] + 64.0, 1.0)]


def strip_taps(channel, x0, x1):
    """Substrate ties along both edges of the channel, on vss every 40 um or so."""
    for y in (channel.top + 0.5, channel.slots[0][0] - channel.slots[0][1] / 2 - 1.3):
        tap = put(ptap(x1 - x0), x0, y)
        x, y = x0 + 0.6, tap["t"].center().y
        while x < x1:
            if channel.clear("vss", x, y):
                channel.stub("vss", x, y)
                x += 40.0
            x = snap(x + 0.7)


def main():
    channel = Channel(CHANNEL_Y, SHARED, LOCAL_SLOTS)
    edges = {"enable_buffer": enable_buffer(channel, X["enable_buffer"])}
    mirrors = {}
    for name, ratio, iref, bias in (("bm1", RATIO_DRIVER, "iref1", "bias1"), ("bm2", RATIO_OUTPUT, "iref2", "bias2")):
        mirrors[name] = bias_mirror(channel, name, ratio, X[name], *REF[name], iref, bias)
        edges[name] = mirrors[name]["right"]
    edges["stack1"], edges["stack2"] = cascode_bias(channel, X["stack1"], X["stack2"])
    order = sorted(X, key=X.get)
    for name, following in zip(order, order[1:] + [None]):
        assert edges[name] <= (X[following] if following else RIGHT), f"{name} runs into {following}"

    strip_taps(channel, X["enable_buffer"], RIGHT)
    risers = {}
    for net, x, width in STAGE_TAPS:
        risers.setdefault(net, channel.riser(net, x, Y_HANDOVER, width))

    # tap strip between the references, up to the CB rows
    driver, output = mirrors["bm1"], mirrors["bm2"]
    middle = (driver["dummy"]["box"].right + output["dummy"]["box"].left) / 2
    start, end = driver["tap"]["box"].right - 0.03, output["tap"]["box"].left + 0.03
    put(ptap(end - start), start, Y_CE - 5.13)
    put(ptap(0.78, Y_CB + 5.11 - (Y_CE - 4.35)), middle - 0.39, Y_CE - 4.35)
    box(METAL[1], middle - 0.25, Y_CE - 4.6, middle + 0.25, Y_CE - 4.0)

    bar = stage_driver(driver, {"bias": risers["bias1"], "cb": risers["cb1"], "vcc": risers["vcc1"]}, middle)
    clear = max(bar.right, risers["cb1"] + 0.25)
    stage_output(output, {"bias": risers["bias2"], "cb": risers["cb2"], "vcc": risers["vcc2"]}, middle, clear)

    # PORTS
    for net in ("vss", "vcc1", "vcc2"):
        channel.reach(net, 1.0)
        label(3, 1.0, channel.y(net), net, height=0.8)
    for net in ("vddl", "en", "iref1", "iref2"):
        label(3, channel.span[net][0], channel.y(net), net)

    channel.draw()
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    LY.write(OUT)


if __name__ == "__main__":
    main()
