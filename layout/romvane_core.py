import json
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

def bias_mirror(channel, name, ratio, x, upper_x, iref, bias, vcc="vcc1"):
    """Beta-helper mirror without its reference HBT, which the stage draws in the
    middle of its CE array. The helper row starts at upper_x. Returns the right
    end and the nets of the reference's collector and base."""
    rb = 120000 / ratio
    kick = 2 * (40 // ratio)        # 0.3 um switch fingers across N x Rb, ratio times as many across Rb
    refc, refb, fc, fe, stand = (f"{name}.{net}" for net in ("refc", "refb", "fc", "fe", "stand"))
    channel.local([iref, bias, refc, refb, fc, fe, stand])

    # helper, diode and follower
    upper = Row(channel, True, upper_x)
    drop = upper.add(hbt(10))                                    # Nx=10 diode at a tenth of the density
    hook_hbt(channel, drop, c=iref, b=iref, e=refc)
    follower = upper.add(hbt(1))
    hook_hbt(channel, follower, c=fc, b=iref, e=fe)
    hook_res(channel, upper.add(res("rppd", 2, 2.04)), a=fc, b=vcc)  # 300 ohm
    hook_res(channel, upper.add(res("rppd", 1, 5.5)), a=stand, b=fe)  # 1.5 k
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
    for lift, w, l, a, b, stripe in ((9.0, 0.5, (ratio * rb - 140) / 507.8, fe, refb, 80),   # N x Rb = 120 k
                                     (13.0, 2, (rb - 34.9) / 129.24, fe, bias, 80)):       # Rb
        bends = math.ceil(l / stripe) - 1
        lower.x = x
        dev = res("rppd", w, segment(l, w, bends), bends, turn=True)
        hook_res(channel, lower.slide(dev, lift, {"a": a, "b": b}), a=a, b=b)
        right = max(right, lower.x)
    return {"right": right, "refc": refc, "refb": refb}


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
# Both rows of a stage keep the PCell's orientation (base strip below, emitter
# strap in the middle, collector strip on top), so every unit owns a column of
# metal: the CE emitter climbs to the TopMetal1 ve strap over the CE row, the CE
# collector reaches the CB emitter on one Metal2 sheet, and the CB collector
# climbs to the TopMetal1 collector bus over the CB row. The CB bases leave on
# Metal2 between the columns; the CE bases drop to a bus under the row, fed at
# the centre, where the mirror's reference sits between two dummies.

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


def wide_res(w, l, x, y, top=5):
    """A wide rppd from (x, y) with each head brought out on metal `top` (4 or 5)
    in a band 1.6 to 2.9 um beyond it. Returns the bands below and above."""
    pins = put(rppd(w, l), x, y)
    low, high = pins["low"], pins["high"]
    for head in (low, high):
        for i in range(int((w - 0.6) / 0.6) + 1):
            vias(x + 0.3 + 0.6 * i, head.center().y, 1, 4)
        for level in (2, 3):
            box(METAL[level], x + 0.05, head.center().y - 0.145, x + w - 0.05, head.center().y + 0.145)
    box(METAL[4], x, y - 2.9, x + w, low.center().y + 0.145)
    box(METAL[4], x, high.center().y - 0.145, x + w, y + l + 2.9)
    field(x, y - 2.9, x + w, y - 1.6, 4, top)
    field(x, y + l + 1.6, x + w, y + l + 2.9, 4, top)
    return pya.DBox(x, y - 2.9, x + w, y - 1.6), pya.DBox(x, y + l + 1.6, x + w, y + l + 2.9)



PITCH = {4: 11.35, 1: 5.8}      # origin to origin, rings overlapping by 0.9 um
ROW = 6.21                      # CB row over the CE row, rings overlapping by 0.9 um
SEGMENTS = []                   # Metal4 pieces of the climbs: net, x0, y0, x1, y1
PATHS = {}


def rect(level, b):
    layer = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1"}[level]
    return [layer, round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3)]


def via_row(x0, x1, y, level=1):
    """One row of vias at the minimum pitch along a strip."""
    count = int((x1 - x0 - 0.31) / 0.41 + 1e-6) + 1
    for i in range(count):
        x = snap((x0 + x1) / 2 + (i - (count - 1) / 2) * 0.41)
        box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def climb(channel, net, start, jog, x, top, width=0.5):
    """Metal4 riser from the net's track to y = jog, a Metal3 jog over to x, and
    Metal4 from there up to y = top."""
    at = channel.riser(net, start, jog, width)
    SEGMENTS.append((net, at - width / 2, channel.y(net), at + width / 2, jog + 0.145))
    if abs(at - x) > 1e-6:
        vias(at, jog, 3, 4)
        vias(x, jog, 3, 4)
        wire(3, at, jog, x, jog, 0.5)
    box(METAL[4], x - width / 2, jog - 0.145, x + width / 2, top)
    SEGMENTS.append((net, x - width / 2, jog - 0.145, x + width / 2, top))


def check_climbs():
    for i, (net, *a) in enumerate(SEGMENTS):
        for other, *b in SEGMENTS[i + 1:]:
            if net != other and a[0] < b[2] + 0.3 and b[0] < a[2] + 0.3 and a[1] < b[3] + 0.3 and b[1] < a[3] + 0.3:
                raise ValueError(f"climbs of {net} and {other} meet near x = {a[0]:.2f}")


def unit_column(ce, cb):
    """Metal of one unit. Returns the x of its CB base stack, right of the column."""
    left, right = ce["e"].left, ce["e"].right

    # CE emitter up to TopMetal1
    field(left, Y_CE - 0.785, right, Y_CE + 0.77, 2, 3)
    field(left, Y_CE - 2.9, right, Y_CE + 0.77, 3, 6)

    # CE base down to the bus; the via row sits 15 nm low so Metal2 clears the strap
    b = ce["b"]
    y = b.center().y - 0.015
    via_row(b.left, b.right, y)
    box(METAL[2], b.left, y - 0.1, b.right, y + 0.1)
    for x in (left, right - 0.6):       # two narrow drops, to keep the base off the ve stack above
        box(METAL[2], x, Y_BUS[0], x + 0.6, y)
    field(left, Y_BUS[0], right, Y_BUS[1], 2, 5)

    # CE collector to CB emitter
    box(METAL[1], left, Y_CE + 1.02, right, Y_CE + 2.6)
    field(left, Y_CE + 1.02, right, Y_CE + 2.6, 1, 2)
    box(METAL[2], left, Y_CE + 1.02, right, Y_CB + 0.77)
    field(left, Y_MID[0], right, Y_MID[1], 2, 3)

    # CB collector, its strip widened outside the PCell for a second Via1 row. A
    # third row would leave two thirds of the current in Metal1 past the first.
    strip = cb["c"]
    box(METAL[1], left - 1.7, strip.bottom, right + 1.7, strip.top + 0.7)
    box(METAL[2], left - 0.8, strip.bottom, right + 0.8, strip.top + 0.7)
    for y in (strip.center().y, strip.center().y + 0.41):
        via_row(left - 0.8, right + 0.8, y)
    field(left, Y_CB + 1.02, right, Y_CB + 4.5, 2, 6)

    # CB base out to the right and up between the columns
    b = cb["b"]
    x = right + (PITCH[4] - (right - left)) / 2
    box(METAL[1], b.left, b.bottom - 0.6, x + 0.25, b.top)        # the PCell's strip is 0.24 um
    field(x - 0.9, b.bottom - 0.3, x + 0.9, Y_CB + 0.84, 1, 2)    # stops 0.18 under the widened collector strip
    field(x - 0.9, b.bottom - 0.3, x + 0.9, Y_BAR[1], 2, 5)
    field(x - 1.8, Y_BAR[0], x + 1.8, Y_BAR[1], 5, 6)
    return x


def dummy_bar(x, y0, y1):
    """Metal1 down the left side of a dummy, onto the row taps."""
    box(METAL[1], x - 1.575, y0, x - 1.275, y1)


def cascode(x0, halves, nx=4, spread=0.0, split=0.0):
    """CE and CB rows from x0: `halves` units, dummy, reference, dummy, `halves`
    units, with `spread` of room on each side of the dummies and the CB base bar
    open for `split` around the reference. Returns the units, the reference's
    place and the metal it leaves."""
    kinds = ["unit"] * halves + ["dummy", "ref", "dummy"] + ["unit"] * halves
    x, places = x0, []
    for i, kind in enumerate(kinds):
        x += spread if i in (halves, halves + 3) else 0.0
        places.append((kind, x))
        x += PITCH[nx] if kind == "unit" else PITCH[1] + 1.85 * (REF_NX - 1 if kind == "ref" else 0)
    ce, cb, gaps = [], [], []
    for kind, x in places:
        if kind == "unit":
            ce.append(put(hbt(nx), x, Y_CE))
            cb.append(put(hbt(nx), x, Y_CB))
            gaps.append(unit_column(ce[-1], cb[-1]))
        elif kind == "ref":
            xr = x
            ref = put(hbt(REF_NX), x, Y_CE)
            put(dummy_hbt(), x, Y_CB)
            dummy_bar(x, Y_CB - 1.26, Y_CB + 5.2)
        else:
            put(dummy_hbt(), x, Y_CE)
            put(dummy_hbt(), x, Y_CB)
            dummy_bar(x, Y_CE - 4.75, Y_CB + 5.2)
    left = places[0][1] - 3.35
    right = places[-1][1] + 3.35 + 1.85 * (nx - 1)
    columns = [(u["e"].left, u["e"].right) for u in ce]

    # row taps, on vss through the dummies
    put(ptap(right - left), left, Y_CE - 5.13)
    put(ptap(right - left), left, Y_CB + 4.78)

    # reference: collector and base on Metal4 stacks, emitter on the left dummy's strap
    vias(xr - 0.45, ref["c"].center().y, 1, 4)
    vias(xr + 0.45, ref["b"].center().y - 0.015, 1, 4)
    box(METAL[2], xr - 5.8 + 0.8, Y_CE - 0.4, xr - 0.8, Y_CE + 0.4)
    vias(xr - 7.225, Y_CE - 4.74, 1, 4)

    # base bus in each half, joined on Metal5 across the middle and fed there
    first, last = columns[:halves], columns[halves:]
    for part in (first, last):
        for level in (2, 3, 4, 5):
            box(METAL[level], part[0][0], Y_BUS[0], part[-1][1], Y_BUS[1])
    box(METAL[5], first[-1][1], Y_BUS[0], last[0][0], Y_BUS[1])
    box(METAL[5], xr - 4.0, Y_FEED[1] - 0.1, xr + 4.0, Y_BUS[0] + 0.1)

    # CE collectors joined on Metal3, over the reference's collector pad
    box(METAL[3], columns[0][0], Y_MID[0], columns[-1][1], Y_MID[1])

    # ve strap over the CE row, collector bus over the CB row, CB base bar over that
    ve = pya.DBox(columns[0][0], Y_CE - 2.9, columns[-1][1], Y_CE + 5.5)
    out = pya.DBox(columns[0][0], Y_CB + 1.02, columns[-1][1], Y_CB + 10.0)
    bar = pya.DBox(x0 - 5.0 - 0.82, Y_BAR[0], gaps[-1] + 0.9, Y_BAR[1])
    for b in (ve, out):
        box(METAL[6], b.left, b.bottom, b.right, b.top)
    if split:
        # bar bridged on Metal4 under the opening
        box(METAL[6], bar.left, bar.bottom, xr - split / 2, bar.top)
        box(METAL[6], xr + split / 2, bar.bottom, bar.right, bar.top)
        for x in (xr - split / 2 - 4.0, xr + split / 2):
            field(x, bar.bottom, x + 4.0, bar.top, 4, 6)
        box(METAL[4], xr - split / 2 - 4.0, bar.bottom, xr + split / 2 + 4.0, bar.top)
    else:
        box(METAL[6], bar.left, bar.bottom, bar.right, bar.top)
    return {"ce": ce, "cb": cb, "xr": xr, "left": left, "right": right, "ve": ve, "out": out, "bar": bar,
            "cb_riser": x0 - 5.0}


def cb_caps(stage, side, rows):
    """One cap_cmim over each CB unit, staggered over `rows` rows, on TopMetal1
    tabs from the base bar. Returns the caps."""
    caps = []
    for k, unit in enumerate(stage["cb"]):
        x = unit["e"].center().x - side / 2
        caps.append(put(cap(side), x, Y_CAP + (k % rows) * (side + cap_gap(side))))
    for c in caps:
        x = c["top"].center().x
        box(METAL[6], x - 2.5, stage["bar"].bottom, x + 2.5, c["top"].bottom + 1.0)
    return caps


def bank(x, y, sizes):
    """A row of four bypass caps under two rows of four damper caps, with the
    damper rppd between them. Returns the bypass and damper caps."""
    feed = cap_row(sizes["XCf"], 4, x, y)
    width = feed[-1]["bot"].right - feed[0]["bot"].left
    rdp = sizes["XRdp"]
    _, above = wide_res(*rdp, feed[0]["bot"].left + (width - rdp[0]) / 2, feed[0]["bot"].top + 2.8)
    damper = sizes["XCdp"]
    damp = cap_row(damper, 4, x, above.top - 0.1 + 0.6)
    damp += cap_row(damper, 4, x, damp[0]["bot"].top - 0.6 + cap_gap(damper))
    join_plates(damp[:4], damp[4:])
    for row in (feed, damp[:4], damp[4:]):
        for a, b in zip(row, row[1:]):
            join_tops(a, b)
    for a, b, c in zip(feed, damp[:4], damp[4:]):
        join_tops(a, b)
        join_tops(b, c)
    return feed, damp


def bank_pins(feed, vcc, vs, x):
    """Supply and return pins side by side on the bypass cap nearest x, at its
    bottom edge, as close to x as the plates allow."""
    near = min(feed, key=lambda c: abs(c["bot"].center().x - x))
    bottom, top = near["bot"], near["top"]
    label(5, min(max(x, bottom.left + 1.2), bottom.right - 1.2), bottom.bottom + 0.3, vs)
    label(6, min(max(x, top.left + 1.2), top.right - 1.2), top.bottom + 1.2, vcc)


def port(level, strap, net, at=None):
    """Port across the whole height of a strap, 4 um long, at x = `at` or the centre."""
    c = strap.center()
    x, y = snap(c.x if at is None else at), snap(c.y)
    label(level, x, y, net, width=4.0, height=strap.height() - 0.2)
    return pya.DBox(x - 2.0, y - strap.height() / 2 + 0.1, x + 2.0, y + strap.height() / 2 - 0.1)


def unit_ports(level, strap, net, units):
    """Ports on a strap over every other unit of each half, from the second, so
    that no unit is more than a pitch from one; over each unit of a half of one."""
    half = len(units) // 2
    places = []
    for part in (units[:half], units[half:]):
        places += [unit["e"].center().x for unit in part[1 if len(part) > 1 else 0::2]]
    return [port(level, strap, net, at) for at in places]


def path_entry(name, sources, sinks):
    PATHS[name] = {"sources": sources, "sinks": sinks}


def stage_driver(sizes):
    stage = cascode(X_DRV, 1)
    xr = stage["xr"]

    # DC block and feedback cap on the base feed strap, which joins the bus under the reference
    side = sizes["XCin"]
    cin = put(cap(side), X_CIN, Y_FEED[0] + 0.6)
    side = sizes["XCfb"]
    cfb = put(cap(side), cin["bot"].right + 1.2, Y_FEED[0] + 0.6)
    box(METAL[5], cin["bot"].right - 0.1, Y_FEED[0], xr + 4.0, Y_FEED[1])

    # shunt feedback over the feedback cap, from the collector bus
    rsil = res("rsil", *sizes["XRfb"], turn=True)
    frame = rsil.bbox()
    rfb = put(rsil, stage["cb_riser"] - 3.0 - frame.right, Y_CB + 5.5 - frame.center().y)
    out, fbk = sorted((rfb["a"], rfb["b"]), key=lambda p: -p.center().x)
    for head in (out, fbk):
        vias(head.center().x, head.center().y, 1, 6)
    y = out.center().y
    box(METAL[6], out.center().x - 0.82, y - 0.82, stage["out"].left + 1.0, y + 0.82)
    x, y = cfb["top"].center().x, fbk.center().y
    box(METAL[6], fbk.center().x - 0.82, y - 0.82, x + 0.82, y + 0.82)
    box(METAL[6], x - 0.82, cfb["top"].top - 1.0, x + 0.82, y + 0.82)

    # CB caps on their own Metal5 plate, returned to the vb1 strip through the
    # damping resistor over them
    caps = cb_caps(stage, sizes["XCcb"], 1)
    plate = pya.DBox(caps[0]["bot"].left, caps[0]["bot"].bottom, caps[-1]["bot"].right, caps[-1]["bot"].top)
    box(METAL[5], plate.left, plate.bottom, plate.right, plate.top)
    w, l = sizes["XRcb"]
    _, strip = wide_res(w, l, plate.center().x - w / 2, plate.top + 2.8)     # its lower band overlaps the plate

    # PORTS
    label(6, cin["top"].center().x, cin["top"].center().y, "drv_in")
    out_pin = port(6, stage["out"], "drv_out")
    ve_pins = unit_ports(6, stage["ve"], "ve1", stage["ce"])
    for x in (strip.left + 2.0, strip.center().x, strip.right - 2.0):
        label(5, x, strip.center().y, "vb1")

    path_entry("ce1_emitter", [rect(2, u["e"]) for u in stage["ce"]], [rect(6, pin) for pin in ve_pins])
    path_entry("cb1_collector", [rect(1, u["c"]) for u in stage["cb"]],
               [rect(6, out_pin)])
    path_entry("base1_feed", [rect(1, u["b"]) for u in stage["ce"]], [rect(5, cin["bot"])])
    path_entry("cb1_base", [rect(1, u["b"]) for u in stage["cb"]], [rect(6, c["top"]) for c in caps])
    stage["vb_top"] = strip.top
    return stage


def stage_output(sizes):
    stage = cascode(X_OUT, 5, spread=SPREAD_OUT, split=16.0)
    xr = stage["xr"]

    # inter-stage cap left of the array, its bottom plate on the base feed strap
    side = sizes["XCis"]
    cis = put(cap(side), X_OUT - 8.0 - 0.6 - side, Y_FEED[0] + 0.6)
    box(METAL[5], cis["bot"].right - 0.1, Y_FEED[0], xr + 4.0, Y_FEED[1])

    # CB caps; the middle of the cap rows holds the output network
    caps = cb_caps(stage, sizes["XCcb"], 2)
    plane_top = max(c["bot"].top for c in caps)
    low = Y_CAP - 0.6

    # trap and damper cap either side of the collector joint, DC block over them
    trap = put(cap(sizes["XCtr"]), xr - 6.3 - sizes["XCtr"], Y_CAP + 0.8)
    damper = put(cap(sizes["XCh"]), xr + 6.3, Y_CAP + 2.0)
    cob = put(cap(sizes["XCob"]), xr - sizes["XCob"] / 2, damper["bot"].top + 1.2)
    box(METAL[6], xr - 6.3, stage["out"].top - 1.0, xr + 6.3, trap["box"].bottom - 0.6)
    box(METAL[6], xr - 4.0, stage["out"].top - 1.0, xr + 4.0, cob["top"].bottom + 1.0)
    gap = cob["bot"].right + 0.7 - xr        # half width of the opening in the plane

    # damper resistor under the DC block: hdamp down to the damper cap, vb2 out to the left
    w, l = sizes["XRh"]
    y = damper["bot"].top + 10.0
    band_low, band_high = wide_res(w, l, xr - w / 2, y, top=4)
    box(METAL[4], xr + 7.0, damper["bot"].bottom + 1.0, xr + 14.0, band_low.top)
    field(xr + 7.0, damper["bot"].bottom + 1.0, xr + 14.0, damper["bot"].top - 1.0, 4, 5)
    box(METAL[4], xr - gap - 8.0, band_high.bottom, band_high.left, band_high.top)
    field(xr - gap - 8.0, band_high.bottom, xr - gap - 0.5, band_high.top, 4, 5)

    # local bypass right of the DC block, the CB base reservoir after it
    local = put(cap(sizes["XCloc"]), cob["bot"].right + 1.2, plane_top + 1.7)   # TopMetal1 clear of the CB caps
    x = local["bot"].right + 0.6 + 0.6
    _, above = wide_res(*sizes["XRcbr"], x + 5.0, plane_top + 2.8)
    reservoir = cap_row(sizes["XCcbr"], 3, x, above.top - 0.1 + 0.6)
    for a, b in zip(reservoir, reservoir[1:]):
        join_tops(a, b)

    # reservoir fed from the end of the CB base bar
    riser = pya.DBox(x + 1.0, stage["bar"].bottom, x + 7.0, reservoir[0]["top"].bottom + 1.0)
    box(METAL[6], stage["bar"].right - 1.0, stage["bar"].bottom, riser.right, stage["bar"].top)
    box(METAL[6], riser.left, riser.bottom, riser.right, riser.top)

    # shunt cap of the match on the plane past the riser
    shunt = put(cap(sizes["XCop"]), riser.right + 2.3, Y_CAP + 0.8)

    # vb2 plane around the DC block and the damper cap
    right = x + 5.0 + sizes["XRcbr"][0]
    for x0, y0, x1, y1 in ((caps[0]["bot"].left, low, xr - gap, plane_top),
                           (xr + gap, low, right, plane_top),
                           (xr - gap, low, xr + gap, Y_CAP + 0.8),
                           (xr - gap, low, trap["bot"].right, cob["bot"].bottom - 0.6),
                           (damper["bot"].right + 0.6, low, xr + gap, cob["bot"].bottom - 0.6)):
        box(METAL[5], x0, y0, x1, y1)

    # PORTS
    label(6, cis["top"].left + 1.0, min(Y_CB + 5.5, cis["top"].top - 1.0), "st2_in")   # the plate's edge facing drv_out
    out_pin = pya.DBox(xr - 6.0, Y_BAR[1] + 0.2, xr + 6.0, trap["box"].bottom - 0.7)
    label(6, xr, out_pin.center().y, "out2", width=4.0, height=out_pin.height())
    ve_pins = unit_ports(6, stage["ve"], "ve2", stage["ce"])
    for c in caps:
        label(5, c["bot"].center().x, Y_CAP + sizes["XCcb"] + cap_gap(sizes["XCcb"]) / 2, "vb2")   # between the cap rows
    for c in (trap, shunt):
        label(5, c["bot"].center().x, low + 0.3, "vb2")
    label(5, xr - gap - 4.0, band_high.center().y, "vb2")
    label(6, trap["top"].center().x, trap["top"].center().y, "trap2")
    label(6, damper["top"].left + 1.2, damper["top"].bottom + 1.2, "htap")
    label(5, xr - 4.5, cob["bot"].bottom + 0.3, "otap")
    label(6, shunt["top"].center().x, shunt["top"].center().y, "rfout")
    label(6, local["top"].left + 1.2, local["top"].bottom + 1.2, "vcc2")

    path_entry("ce2_emitter", [rect(2, u["e"]) for u in stage["ce"]], [rect(6, pin) for pin in ve_pins])
    path_entry("cb2_collector", [rect(1, u["c"]) for u in stage["cb"]],
               [rect(6, out_pin)])
    path_entry("base2_feed", [rect(1, u["b"]) for u in stage["ce"]], [rect(5, cis["bot"])])
    path_entry("cb2_base", [rect(1, u["b"]) for u in stage["cb"]], [rect(6, c["top"]) for c in caps])
    return stage, local, reservoir, plane_top


# FLOORPLAN
# The bias strip runs along the bottom of the core, y = 0 to 71, and the climbs
# from its channel jog on Metal3 just above it. Over them lie the base feed
# straps, the CE and CB rows of both stages (driver left, output right, the
# inter-stage cap between them), the CB caps on their vb planes, the output
# stage's local bypass and reservoir, and the two supply banks at the top.

# the supplies shield the cascode bases from the enable edges
SHARED = [("kick_b", 0.4), ("en_h", 0.4), ("dis_h", 0.4), ("vss", 1.2), ("vcc1", 1.0), ("vcc2", 1.0),
          ("cb1", 0.4), ("cb2", 0.4)]
LOCAL_SLOTS = 14              # cascode stack 2 uses them all
CHANNEL_Y = 41.5
X = {"enable_buffer": 3.0, "stack1": 58.5, "bm1": 198.5, "bm2": 281.5, "stack2": 364.5}
HELPERS = {"bm1": X["bm1"], "bm2": 295.35}          # start of each mirror's helper row
RIGHT = 528.0
REF_NX = 1                    # xref of both mirrors
RATIO_DRIVER = 8
RATIO_OUTPUT = 40

Y_JOG = 73.0                  # first Metal3 jog level, the next 2 um over it to keep the bias lines apart
Y_CE = 104.0                  # CE rows
Y_CB = Y_CE + ROW             # CB rows
Y_FEED = (Y_CE - 19.6, Y_CE - 9.0)    # Metal5 base feed straps
Y_BUS = (Y_CE - 7.5, Y_CE - 4.0)      # CE base buses
Y_MID = (Y_CE + 1.6, Y_CE + 4.0)      # Metal3 strips joining the CE collectors
Y_BAR = (Y_CB + 11.7, Y_CB + 14.7)    # CB base bars
Y_CAP = Y_CB + 16.5           # CB caps
X_CIN = 56.0                  # input DC block
X_DRV = 111.5                 # first driver unit
X_OUT = 200.35                # first output unit
X_BANK1 = 4.0                 # driver bank
SPREAD_OUT = 12.0             # room each side of the output reference for the output network

SIZES = {
    "driver": {"XCin": 23, "XCfb": 20, "XCcb": 23.5, "XRcb": (48, 0.5), "XRfb": (2, 34),
               "XCf": 58, "XCdp": 58, "XRdp": (46, 0.5)},
    "output": {"XCis": 37, "XCcb": 13, "XCcbr": 58, "XRcbr": (40, 0.67), "XCob": 36, "XCop": 8, "XCtr": 4.88,
               "XCh": 9, "XRh": (40, 0.67), "XCloc": 58, "XCf": 58, "XCdp": 58, "XRdp": (46, 0.5)},
}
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
        mirrors[name] = bias_mirror(channel, name, ratio, X[name], HELPERS[name], iref, bias)
        edges[name] = mirrors[name]["right"]
    edges["stack1"], edges["stack2"] = cascode_bias(channel, X["stack1"], X["stack2"])
    order = sorted(X, key=X.get)
    for name, following in zip(order, order[1:] + [None]):
        assert edges[name] <= (X[following] if following else RIGHT), f"{name} runs into {following}"
    strip_taps(channel, X["enable_buffer"], RIGHT)

    driver = stage_driver(SIZES["driver"])
    output, local, reservoir, plane_top = stage_output(SIZES["output"])

    # banks: the driver's over its stage, the output's over the local bypass
    feed1, _ = bank(X_BANK1, max(plane_top, driver["vb_top"]) + 2.0, SIZES["driver"])
    feed2, _ = bank(local["bot"].left + 0.6, reservoir[0]["bot"].top + 1.2, SIZES["output"])
    x_vcc2 = feed2[-1]["bot"].right + 2.0
    join_tops(local, feed2[0])

    # The local bypass returns with the bank on vs2: on different returns the two
    # would resonate in parallel near 24 GHz.
    box(METAL[5], local["bot"].left, local["bot"].top - 0.1, local["bot"].right, feed2[0]["bot"].bottom + 0.1)
    bank_pins(feed1, "vcc1", "vs1", driver["xr"])
    bank_pins(feed2, "vcc2", "vs2", output["xr"])

    # climbs from the channel: net, start of the search, x and y of the end
    xr1, xr2 = driver["xr"], output["xr"]
    ends = [("vcc1", 1.5, 1.5, feed1[0]["top"].center().y),
            ("cb1", driver["cb_riser"], driver["cb_riser"], sum(Y_BAR) / 2),
            ("bias1", 266.0, X_DRV + 3.0, Y_CE - 14.0),
            ("vss", 121.0, xr1 - 7.225, Y_CE - 4.74),
            (mirrors["bm1"]["refc"], 268.0, xr1 - 0.45, Y_CE + 1.13),
            (mirrors["bm1"]["refb"], 270.0, xr1 + 0.45, Y_CE - 1.155),
            ("cb2", output["cb_riser"], output["cb_riser"], sum(Y_BAR) / 2),
            ("bias2", 295.8, X_OUT + 3.0, Y_CE - 14.0),
            ("vss", 250.0, xr2 - 7.225, Y_CE - 4.74),
            (mirrors["bm2"]["refc"], 290.0, xr2 - 0.45, Y_CE + 1.13),
            (mirrors["bm2"]["refb"], 292.0, xr2 + 0.45, Y_CE - 1.155),
            ("vcc2", 525.5, x_vcc2, feed2[-1]["top"].center().y)]
    for k, (net, start, x, y) in enumerate(ends):
        climb(channel, net, start, Y_JOG + 2.0 * k, x, y + 0.145)
    check_climbs()
    for net, x, top in (("cb1", driver["cb_riser"], 6), ("cb2", output["cb_riser"], 6)):
        vias(x, sum(Y_BAR) / 2, 4, top)
    for x in (X_DRV + 3.0, X_OUT + 3.0):
        vias(x, Y_CE - 14.0, 4, 5)
    for x, cap_top, side in ((1.5, feed1[0]["top"], 1), (x_vcc2, feed2[-1]["top"], -1)):
        y = cap_top.center().y
        vias(x, y, 4, 6)
        end = cap_top.left + 1.0 if side > 0 else cap_top.right - 1.0
        box(METAL[6], x - 0.82 * side, y - 0.82, end, y + 0.82)

    # PORTS
    channel.reach("vss", 1.0)
    label(3, 1.0, channel.y("vss"), "vss", height=0.8)
    for net in ("vddl", "en", "iref1", "iref2"):
        label(3, channel.span[net][0], channel.y(net), net)

    channel.draw()
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    LY.write(OUT)
    with open(OUT.replace(".gds", ".paths.json"), "w") as out:
        json.dump({"paths": PATHS}, out, indent=1)


if __name__ == "__main__":
    main()
