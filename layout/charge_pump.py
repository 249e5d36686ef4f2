"""Charge pump layout on SKY130, drawn with klayout.db: $PYTHON_EXE layout/charge_pump.py [GDS]."""

import sys
from pathlib import Path

import klayout.db as db

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
POLY_RES = (66, 13)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
RPM = (86, 20)
URPM = (79, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
BOUNDARY = (235, 4)

# RULES USED MORE THAN ONCE (um)
SD = 0.29  # source or drain strip between gates: a 0.17 contact and 0.06 to each gate
CONTACT = 0.17
TRACK = 0.30  # met2 track, wide enough for a via2 landing
PITCH = 0.60  # track pitch, a via1 pad and a via2 pad side by side never reach the next track
RISER = 0.90  # met3 riser pitch


def snap(value):
    """Rounds to the kit's 5 nm grid."""
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.cell = self.top
        self.index = {}
        self.positions = {}
        self.points = {}
        self.risers = {}

    def start(self, name):
        """Draws into a new cell from here on, for a row whose height is not known yet."""
        self.cell = self.layout.create_cell(name)
        return self.cell

    def place(self, cell, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(0, y))))
        self.cell = self.top

    def layer(self, pair):
        if pair not in self.index:
            self.index[pair] = self.layout.layer(*pair)
        return self.index[pair]

    def box(self, pair, left, bottom, right, top):
        left, bottom, right, top = (snap(v) for v in (left, bottom, right, top))
        self.cell.shapes(self.layer(pair)).insert(
            db.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))

    def label(self, pair, text, x, y):
        self.cell.shapes(self.layer(LABEL[pair])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def contacts(self, pair, left, bottom, right, top, size, space):
        """A centred grid of square cuts inside the given box."""
        columns = max(1, int((right - left + space) // (size + space)))
        rows = max(1, int((top - bottom + space) // (size + space)))
        x0 = snap((left + right) / 2 - (columns * size + (columns - 1) * space) / 2)
        y0 = snap((bottom + top) / 2 - (rows * size + (rows - 1) * space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * (size + space)
                y = y0 + row * (size + space)
                self.box(pair, x, y, x + size, y + size)

    def via1(self, x, y):
        x, y = snap(x), snap(y)
        self.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box(MET2, x - 0.16, y - 0.15, x + 0.16, y + 0.15)

    def via2(self, x, y):
        x, y = snap(x), snap(y)
        self.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box(MET2, x - 0.185, y - 0.15, x + 0.185, y + 0.15)
        self.box(MET3, x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def via3(self, x, y):
        x, y = snap(x), snap(y)
        self.box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box(MET3, x - 0.19, y - 0.16, x + 0.19, y + 0.16)
        self.box(MET4, x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def write(self, path):
        self.top.flatten(-1, True)
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


class Pin:
    """A vertical wire from a device to a channel: met1 from a transistor, met3 from a capacitor."""

    def __init__(self, net, x, y, side, layer=MET1):
        self.net, self.x, self.y, self.side, self.layer = net, x, y, side, layer


# TRANSISTOR
def mos(d, x, yc, kind, w, l, nf, drain, gate, source, sides="ddd", lvt=False):
    """Draws a transistor with its fingers vertical and its diffusion centred on yc.

    Even strips carry the source and odd strips the drain. sides gives the channel side ('u' or 'd')
    of the drain, the gate and the source. The gate bar lies on the gate's side, and its contact sits
    past the right end of the diffusion. Returns the pins and the right edge of the drawing.
    """
    finger = round(w / nf, 3)
    left = x
    right = x + (nf + 1) * SD + nf * l
    bottom, top = yc - finger / 2, yc + finger / 2
    d.box(DIFF, left, bottom, right, top)
    implant = NSDM if kind == "n" else PSDM
    d.box(implant, left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)

    gate_up = sides[1] == "u"
    bar_low = top + 0.13 if gate_up else bottom - 0.46
    bar_high = bar_low + 0.33
    head = right + 0.5
    for index in range(nf):
        gx = left + SD + index * (l + SD)
        d.box(POLY, gx, min(bottom - 0.13, bar_low), gx + l, max(top + 0.13, bar_high))
    d.box(POLY, left + SD, bar_low, head + 0.165, bar_high)
    hy = (bar_low + bar_high) / 2
    d.box(LICON, head - 0.085, hy - 0.085, head + 0.085, hy + 0.085)
    d.box(NPC, head - 0.185, hy - 0.185, head + 0.185, hy + 0.185)
    d.box(LI, head - 0.085, hy - 0.165, head + 0.085, hy + 0.165)
    d.box(MCON, head - 0.085, hy - 0.085, head + 0.085, hy + 0.085)
    d.box(MET1, head - 0.115, hy - 0.145, head + 0.115, hy + 0.145)
    if lvt:
        d.box(LVTN, left + SD - 0.18, bottom - 0.18, right - SD + 0.18, top + 0.18)

    pins = [Pin(gate, head, hy, sides[1])]
    count = max(1, int((finger - 0.12 + 0.17) // 0.34))
    span = count * 0.34 - 0.17
    for index in range(nf + 1):
        cx = left + SD / 2 + index * (l + SD)
        y0 = yc - span / 2
        for row in range(count):
            d.box(LICON, cx - 0.085, y0 + row * 0.34, cx + 0.085, y0 + row * 0.34 + 0.17)
        li_low, li_high = y0 - 0.1, y0 + span + 0.1
        d.box(LI, cx - 0.085, li_low, cx + 0.085, li_high)
        d.contacts(MCON, cx - 0.085, li_low, cx + 0.085, li_high, 0.17, 0.19)
        d.box(MET1, cx - 0.115, li_low - 0.06, cx + 0.115, li_high + 0.06)
        net, side = (source, sides[2]) if index % 2 == 0 else (drain, sides[0])
        pins.append(Pin(net, cx, yc, side))
    return pins, head + 0.165


# GUARD RING
def ring(d, left, bottom, right, top, kind, pin_side, pin_net):
    """A tap ring with licons and li all round and met1 on its two vertical sides.

    The top and bottom sides carry li only, so the met1 pins of the row cross them. The ring's own
    pin leaves the left side for an n-well ring and the right side for a substrate ring, so that the
    two rings of a channel never put their pins at the same x.
    """
    width = 0.41
    implant = NSDM if kind == "n" else PSDM
    sides = [
        (left - width, bottom - width, left, top + width),
        (right, bottom - width, right + width, top + width),
        (left, bottom - width, right, bottom),
        (left, top, right, top + width),
    ]
    for l, b, r, t in sides:
        d.box(TAP, l, b, r, t)
        d.box(implant, l - 0.125, b - 0.125, r + 0.125, t + 0.125)
    for l, b, r, t in sides[:2]:
        x = (l + r) / 2
        d.contacts(LICON, x - 0.085, b + 0.12, x + 0.085, t - 0.12, 0.17, 0.33)
        d.box(LI, x - 0.085, b + 0.04, x + 0.085, t - 0.04)
        d.contacts(MCON, x - 0.085, b + 0.12, x + 0.085, t - 0.12, 0.17, 0.33)
        d.box(MET1, x - 0.115, b + 0.04, x + 0.115, t - 0.04)
    for l, b, r, t in sides[2:]:
        y = (b + t) / 2
        d.contacts(LICON, l + 0.3, y - 0.085, r - 0.3, y + 0.085, 0.17, 0.33)
        d.box(LI, l - width / 2 - 0.085, y - 0.085, r + width / 2 + 0.085, y + 0.085)
    if kind == "n":
        d.box(NWELL, left - width - 0.3, bottom - width - 0.3, right + width + 0.3, top + width + 0.3)
    x = left - width / 2 if kind == "n" else right + width / 2
    y = top if pin_side == "u" else bottom
    return Pin(pin_net, x, y, pin_side)


# HIGH-RESISTANCE POLY
def resistor(d, x, y, bars, length, first, last, inner):
    """A res_high_po of width 1.41 drawn as bars in series, each with the kit's contact heads.

    The bars alternate so that both ends finish at the top heads when the count is even; with one
    bar the lower end is brought up beside it. x, y is the lower left of the first body.
    """
    pitch = 2.8
    pins = []
    for index in range(bars):
        cx = x + 0.705 + index * pitch
        d.box(POLY, cx - 0.705, y - 2.08, cx + 0.705, y + length + 2.08)
        d.box(POLY_RES, cx - 0.705, y, cx + 0.705, y + length)
        d.box(PSDM, cx - 0.815, y - 2.19, cx + 0.815, y + length + 2.19)
        d.box(NPC, cx - 0.8, y - 2.175, cx + 0.8, y + length + 2.175)
        d.box(RPM, cx - 0.905, y - 2.28, cx + 0.905, y + length + 2.28)
        for end, sign in ((y + length, 1), (y, -1)):
            near, far = end, end + sign * 2.0
            for slot in (-0.45, 0.26):
                d.box(LICON, cx + slot, near, cx + slot + 0.19, far)
            d.box(LI, cx - 0.705, end - sign * 0.08, cx + 0.705, end + sign * 2.08)
            d.contacts(MCON, cx - 0.655, min(near, far) + 0.06, cx + 0.655, max(near, far) - 0.06, 0.17, 0.19)
            d.box(MET1, cx - 0.655, end - sign * 0.055, cx + 0.655, end + sign * 2.05)
    for index in range(bars - 1):
        cx = x + 0.705 + index * pitch
        top_strap = index % 2 == 1
        sy = y + length + 0.5 if top_strap else y - 1.55
        d.box(MET1, cx, sy, cx + pitch, sy + 1.0)
    nets = [first] + [f"{inner}{index}" for index in range(bars - 1)] + [last]
    top_y = y + length + 2.05
    pins.append(Pin(first, x + 0.705, top_y, "u"))
    last_x = x + 0.705 + (bars - 1) * pitch
    if bars % 2 == 0:
        pins.append(Pin(last, last_x, top_y, "u"))
    else:
        side_x = last_x + 1.2
        d.box(MET1, last_x, y - 1.55, side_x + 0.115, y - 0.55)
        d.box(MET1, side_x - 0.115, y - 1.55, side_x + 0.115, top_y)
        pins.append(Pin(last, side_x, top_y, "u"))
    return pins, x + (bars - 1) * pitch + 1.41 + (1.6 if bars % 2 else 0)


# EXTRA-HIGH-RESISTANCE POLY
def xresistor(d, x, y, bars, length, first, last):
    """A res_xhigh_po of width 0.69 drawn as one poly snake of an even number of bars.

    The bars and their bends follow the kit's own layout for this width, and both ends finish at
    heads on top. x, y is the lower left of the first bar's poly.
    """
    pitch = 1.17
    centres = [x + 0.345 + index * pitch for index in range(bars)]
    far = y + 0.69
    near = far + length - 1.38
    body_top = near + 1.29
    right = centres[-1] + 0.345
    d.box(PSDM, x - 0.11, y - 0.11, right + 0.11, body_top + 2.19)
    d.box(URPM, x - 0.29, y - 0.2, right + 0.29, body_top + 2.28)
    for index, cx in enumerate(centres):
        top = body_top if index in (0, bars - 1) else near
        d.box(POLY, cx - 0.345, far, cx + 0.345, top)
        d.box(POLY_RES, cx - 0.345, far, cx + 0.345, top)
        d.box(NPC, cx - 0.44, far - 0.095, cx + 0.44, top + 0.095)
    for index in range(bars - 1):
        low, high = (y, far) if index % 2 == 0 else (near, near + 0.69)
        left = centres[index] - 0.345
        d.box(POLY, left, low, left + pitch + 0.69, high)
        d.box(POLY_RES, left, low, left + pitch + 0.69, high)
        d.box(NPC, left - 0.095, low - 0.095, left + pitch + 0.785, high + 0.095)
    for cx in (centres[0], centres[-1]):
        head = body_top + 2.08
        d.box(POLY, cx - 0.345, body_top, cx + 0.345, head)
        d.box(NPC, cx - 0.44, body_top, cx + 0.44, head + 0.095)
        d.box(LICON, cx - 0.095, body_top, cx + 0.095, body_top + 2.0)
        d.box(LI, cx - 0.345, body_top - 0.08, cx + 0.345, head)
        d.contacts(MCON, cx - 0.085, body_top + 0.06, cx + 0.085, body_top + 1.94, 0.17, 0.19)
        d.box(MET1, cx - 0.295, body_top - 0.055, cx + 0.295, head - 0.03)
    top_y = head - 0.03
    return [Pin(first, centres[0], top_y, "u"), Pin(last, centres[-1], top_y, "u")], right + 0.29


# MIM CAPACITOR
def capacitor(d, x, y, size, plate, bottom_net):
    """A cap_mim_m3_1 with its top plate (met4, the first terminal) and met3 bottom plate taken up.

    The bottom plate's own met3 rises at the left. The top plate leaves upward on met4 and drops to
    met3 1.4 um clear of the bottom plate, the kit's spacing for a bottom plate.
    """
    d.box(CAPM, x, y, x + size, y + size)
    d.box(MET3, x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)
    d.box(MET4, x + 0.2, y + 0.2, x + size - 0.2, y + size - 0.2)
    step = 1.0
    count = int((size - 1.0) // step) + 1
    for column in range(count):
        for row in range(count):
            vx = x + 0.5 + column * step
            vy = y + 0.5 + row * step
            if vx + 0.2 <= x + size - 0.5 and vy + 0.2 <= y + size - 0.5:
                d.box(VIA3, vx, vy, vx + 0.2, vy + 0.2)
    top_x = x + size - 1.0
    top_y = y + size + 0.2 + 1.6
    d.box(MET4, top_x - 0.4, y + size - 1.0, top_x + 0.4, top_y + 0.2)
    d.via3(top_x, top_y)
    bottom_x = x + 0.2
    d.box(MET3, bottom_x - 0.4, y + size, bottom_x + 0.4, top_y)
    return [Pin(plate, top_x, top_y, "u", MET3), Pin(bottom_net, bottom_x, top_y, "u", MET3)], x + size + 0.2


# ROWS
def row(d, name, kind, devices, ring_side, ring_net, align=None, edge=None):
    """Draws a row of transistors in its own cell inside a guard ring.

    align maps a device name to the x at which it must start, so that the switch groups of the two
    middle rows sit one above the other. edge ('u' or 'd') lines the devices up on the side where
    most of their pins leave, which keeps short devices' pins short; without it they are centred.
    """
    def reach(device, side):
        finger = device[1] / device[3]
        return finger / 2 + (0.46 if device[7][1] == side else 0.13)

    cell = d.start(name)
    pins, x = [], 0.0
    bound = max(max(reach(device, "u"), reach(device, "d")) for device in devices)
    for device in devices:
        label, w, l, nf, drain, gate, source, sides = device[:8]
        lvt = len(device) > 8 and device[8] == "lvt"
        if align and label in align:
            x = max(x, align[label])
        start = x
        yc = 0.0
        if edge == "d":
            yc = snap(-bound + reach(device, "d"))
        elif edge == "u":
            yc = snap(bound - reach(device, "u"))
        found, right = mos(d, x, yc, kind, w, l, nf, drain, gate, source, sides, lvt)
        pins += found
        d.positions[label] = start
        x = right + 0.7
    box = cell.dbbox()
    margin = 0.45
    tap = "n" if kind == "p" else "p"
    pins.append(ring(d, box.left - margin, box.bottom - margin, box.right + margin, box.top + margin,
                     tap, ring_side, ring_net))
    return cell, pins


def passives(d, name, parts):
    """Draws the capacitors and resistors side by side with their bodies' lower edges at y = 0."""
    cell = d.start(name)
    pins, x = [], 0.0
    for part in parts:
        if part[0] == "cap":
            found, right = capacitor(d, x, 0.0, part[1], part[2], part[3])
            x = right + 2.0
        else:
            found, right = resistor(d, x + 1.0, 2.3, part[1], part[2], part[3], part[4], part[5])
            x = right + 2.5
        pins += found
    return cell, pins


# CHANNELS
def channels(d, stack, riser_right, order):
    """Places the rows bottom up and wires their pins on met2 tracks between them.

    Each channel has a lower half for the pins of the row below and an upper half for the pins of
    the row above, so that met1 pins from the two sides never meet. The nets first in order take
    the tracks nearest their rows, which keeps the steering nodes' pins short. A net with tracks in both halves
    of one channel and nowhere else is joined by a met3 jumper near its pins; any other net with
    more than one track is joined by a met3 riser left of the rows. The channel above the
    capacitors takes no jumpers, because their plates rise to it on met3.
    """
    y = 0.0
    placed = []
    for index, (cell, pins) in enumerate(stack):
        box = cell.dbbox()
        below = [p for p in pins if p.side == "d"]
        above = [p for p in stack[index - 1][1] if p.side == "u"] if index else []
        lower = sorted({p.net for p in above}, key=lambda n: (order.get(n, 0), n))
        upper = sorted({p.net for p in below}, key=lambda n: (order.get(n, 0), n), reverse=True)
        tracks = {}
        if index:
            y += 0.8
            for half, nets in (("lower", lower), ("upper", upper)):
                for net in nets:
                    gap = PITCH / 2 if net in SPACED else 0.0
                    tracks[(net, half)] = y + gap + TRACK / 2
                    y += PITCH + 2 * gap
            y += 0.8 - (PITCH - TRACK)
        offset = y - box.bottom
        d.place(cell, offset)
        for p in pins:
            p.y += offset
        placed.append((tracks, above, below))
        y = offset + box.top
    last = [p for p in stack[-1][1] if p.side == "u"]
    tracks = {}
    y += 0.8
    for net in sorted({p.net for p in last}, key=lambda n: (order.get(n, 0), n)):
        tracks[(net, "lower")] = y + TRACK / 2
        y += PITCH
    placed.append((tracks, last, []))

    spans = {}
    for number, (tracks, above, below) in enumerate(placed):
        for half, pins in (("lower", above), ("upper", below)):
            for p in pins:
                ty = tracks[(p.net, half)]
                if p.layer == MET1:
                    d.box(MET1, p.x - 0.115, min(p.y, ty), p.x + 0.115, max(p.y, ty))
                    d.via1(p.x, ty)
                else:
                    d.box(MET3, p.x - 0.165, min(p.y, ty), p.x + 0.165, max(p.y, ty))
                    d.via2(p.x, ty)
                key = (number, p.net, half)
                low, high = spans.get(key, (p.x, p.x))
                spans[key] = (min(low, p.x), max(high, p.x))

    by_net = {}
    for (number, net, half), span in spans.items():
        by_net.setdefault(net, []).append((number, half, span))
    riser_x = riser_right
    jumpers = {}
    for net in sorted(by_net, key=lambda n: (order.get(n, 0), n)):
        pieces = by_net[net]
        numbers = {number for number, _, _ in pieces}
        ends = {}
        if len(pieces) > 1 and len(numbers) == 1 and pieces[0][0] != 1:
            number = pieces[0][0]
            centre = snap(sum((s[0] + s[1]) / 2 for _, _, s in pieces) / len(pieces))
            used = jumpers.setdefault(number, [])
            while any(abs(centre - u) < RISER for u in used):
                centre += RISER
            used.append(centre)
            for _, half, span in pieces:
                ends[half] = centre
            ys = [placed[number][0][(net, half)] for _, half, _ in pieces]
            d.box(MET3, centre - 0.165, min(ys), centre + 0.165, max(ys))
            for ty in ys:
                d.via2(centre, ty)
            for _, half, (low, high) in pieces:
                ty = placed[number][0][(net, half)]
                d.box(MET2, min(low, centre) - 0.2, ty - TRACK / 2, max(high, centre) + 0.2, ty + TRACK / 2)
                d.points.setdefault(net, (low, ty))
            continue
        if len(pieces) > 1:
            ys = []
            for number, half, (low, high) in pieces:
                ty = placed[number][0][(net, half)]
                ys.append(ty)
                d.box(MET2, riser_x - 0.2, ty - TRACK / 2, high + 0.2, ty + TRACK / 2)
                d.via2(riser_x, ty)
                d.points.setdefault(net, (low, ty))
            d.box(MET3, riser_x - 0.165, min(ys), riser_x + 0.165, max(ys))
            d.risers[net] = (riser_x, min(ys))
            riser_x -= RISER
        else:
            number, half, (low, high) = pieces[0]
            ty = placed[number][0][(net, half)]
            d.box(MET2, low - 0.2, ty - TRACK / 2, high + 0.2, ty + TRACK / 2)
            d.points.setdefault(net, (low, ty))

    for (number, net, half), (low, high) in spans.items():
        if net in PADS:
            ty = placed[number][0][(net, half)]
            d.box(MET2, high, ty - TRACK / 2, high + PADS[net], ty + TRACK / 2)
    return placed, y




# PMOS UNIT SOURCES, TOP ROW
# The six up legs and the six units of their reference pref share one row of 4 um fingers,
# interleaved leg, unit, leg, unit and then mirrored, so that both groups have their centroid at the
# row's middle and a gradient along the row moves them together. The other vbp copies follow, and a
# dummy closes each end. Sources face the vdd channel above; drains and gates face the switches
# below, so nu stays in one channel.
DUMMY_P = ("dummy_p", 16, 1, 4, "vdd", "vdd", "vdd", "uuu")


def leg_p(name, drain, gate="vbp"):
    return (name, 16, 1, 4, drain, gate, "vdd", "ddu")


UP_SOURCES = [
    DUMMY_P,
    leg_p("xm5_0", "nu"), leg_p("xpref_0", "pref"), leg_p("xm5_1", "nu"), leg_p("xpref_1", "pref"),
    leg_p("xm5_2", "nu"), leg_p("xpref_2", "pref"), leg_p("xpref_3", "pref"), leg_p("xm5_3", "nu", "pg1"),
    leg_p("xpref_4", "pref"), leg_p("xm5_4", "nu", "pg2"), leg_p("xpref_5", "pref"), leg_p("xm5_5", "nu", "pg2"),
    DUMMY_P,
    leg_p("xpvnc", "vnc"), leg_p("xfpt", "fpt"),
    DUMMY_P,
]

# NMOS UNIT SOURCES, BOTTOM ROW
# The mirror image of the top row: the six down legs interleaved with the six units of npref, then
# the other copies of ib, gates and drains facing the switches above and sources facing the vss
# channel below.
DUMMY_N = ("dummy_n", 8, 1, 2, "vss", "vss", "vss", "ddd")


def leg_n(name, drain, gate="ib"):
    return (name, 8, 1, 2, drain, gate, "vss", "uud")


DOWN_SOURCES = [
    DUMMY_N,
    leg_n("xm8_0", "nd"), leg_n("xnpref_0", "npref"), leg_n("xm8_1", "nd"), leg_n("xnpref_1", "npref"),
    leg_n("xm8_2", "nd"), leg_n("xnpref_2", "npref"), leg_n("xnpref_3", "npref"), leg_n("xm8_3", "nd", "ng1"),
    leg_n("xnpref_4", "npref"), leg_n("xm8_4", "nd", "ng2"), leg_n("xnpref_5", "npref"), leg_n("xm8_5", "nd", "ng2"),
    DUMMY_N,
    leg_n("xnref", "nref"), leg_n("xnvpc", "nvpc"), leg_n("xfnt", "fnt"),
    DUMMY_N,
]

# PMOS BIAS STACKS, CODE INVERTERS AND FOLLOWER, TOP ROW
# Everything on the p side that carries no steering charge sits above the unit sources, so that
# the channel between the switch rows holds only the switch and level-shifter nets.
PMOS_SUPPORT = [
    ("xprefc", 18, 0.35, 6, "vbp", "vpc", "prefs", "ddd"),
    ("xprefs", 8, 0.15, 2, "prefs", "vss", "pref", "ddd"),
    ("xpvpc", 3, 0.35, 1, "vpc", "vpc", "vpcs", "ddd"),
    ("xpvpcs", 1.33, 0.15, 1, "vpcs", "vss", "vpcr", "ddd"),
    ("xpstart", 0.42, 8, 1, "vnc", "vss", "vdd", "ddd"),
    ("xpicp0", 1, 0.15, 1, "icp0_b", "icp0", "vdd", "ddd"),
    ("xpicp1", 1, 0.15, 1, "icp1_b", "icp1", "vdd", "ddd"),
    ("xphold", 1, 0.15, 1, "hold_b", "hold", "vdd", "ddd"),
    ("xpoff_pg1", 0.5, 0.15, 1, "pg1", "icp0", "vdd", "ddd"),
    ("xpoff_pg2", 0.5, 0.15, 1, "pg2", "icp1", "vdd", "ddd"),
    ("xfpia", 8, 0.5, 2, "fna", "out", "fpt", "ddd", "lvt"),
    ("xfpib", 8, 0.5, 2, "fnb", "dump", "fpt", "ddd", "lvt"),
    ("xfpa", 2, 0.5, 1, "fpa", "fpa", "vdd", "ddd"),
    ("xfpb", 2, 0.5, 1, "fpb", "fpb", "vdd", "ddd"),
    ("xfpao", 16, 0.5, 8, "dump", "fpa", "vdd", "ddd"),
    ("xfpbm", 2, 0.5, 1, "fnm", "fpb", "vdd", "ddd"),
    ("xfpm", 2, 0.5, 1, "fpm", "fpm", "vdd", "ddd"),
    ("xfpmo", 16, 0.5, 8, "dump", "fpm", "vdd", "ddd"),
]

# PMOS SWITCHES AND LEVEL SHIFTERS
# The up drive (its level shifter, its series-switch chain and the dummy gates on up) sits left of
# the up switches, and the down drive's PMOS right of them in the mirror order, so that each timing
# net of one side has its counterpart at the same distance from its switch. The switch group starts
# at the same x as its NMOS mirror below; only nu leaves upward.
PMOS_SWITCHES = [
    ("xdum_pu", 8, 0.15, 2, "vdd", "up", "vdd", "ddd"),
    ("xlsu_6", 8, 0.15, 2, "gu", "gsu", "vdd", "ddd"),
    ("xlsu_j", 0.42, 0.15, 1, "gsu", "hold_b", "vdd", "ddd"),
    ("xlsu_3", 16, 0.15, 4, "gsu", "upd", "vdd", "ddd"),
    ("xlsu_8", 8, 0.15, 2, "upd", "up_b", "vdd", "ddd"),
    ("xm6", 18, 0.35, 6, "nuc", "vpc", "out", "ddu"),
    ("xm6s", 8, 0.15, 2, "nuc", "gsu", "nu", "ddu"),
    ("xm2", 8, 0.15, 2, "nucd", "gu", "nu", "ddu"),
    ("xm2c", 18, 0.35, 6, "nucd", "vpc", "dump", "ddu"),
    ("xlsd_8", 8, 0.15, 2, "dnd", "dn", "vdd", "ddd"),
    ("xlsd_4", 16, 0.15, 4, "gsd", "dnd", "lsdq", "ddd"),
    ("xlsd_5", 32, 0.15, 8, "lsdq", "hold", "vdd", "ddd"),
    ("xlsd_6", 8, 0.15, 2, "gd", "gsd", "vdd", "ddd"),
    ("xdum_pd", 8, 0.15, 2, "vdd", "dn_b", "vdd", "ddd"),
]

# NMOS SWITCHES AND LEVEL SHIFTERS
NMOS_SWITCHES = [
    ("xdum_nu", 4, 0.15, 1, "vss", "up", "vss", "uuu"),
    ("xlsu_7", 4, 0.15, 1, "gu", "gsu", "vss", "uuu"),
    ("xlsu_5", 16, 0.15, 4, "lsuq", "hold_b", "vss", "uuu"),
    ("xlsu_4", 8, 0.15, 2, "gsu", "upd", "lsuq", "uuu"),
    ("xlsu_9", 4, 0.15, 1, "upd", "up_b", "vss", "uuu"),
    ("xm7", 12, 0.35, 6, "ndc", "vnc", "out", "uud"),
    ("xm7s", 8, 0.15, 2, "ndc", "gsd", "nd", "uud"),
    ("xm3", 8, 0.15, 2, "ndcd", "gd", "nd", "uud"),
    ("xm3c", 12, 0.35, 6, "ndcd", "vnc", "dump", "uud"),
    ("xlsd_9", 4, 0.15, 1, "dnd", "dn", "vss", "uuu"),
    ("xlsd_3", 8, 0.15, 2, "gsd", "dnd", "vss", "uuu"),
    ("xlsd_j", 0.42, 0.15, 1, "gsd", "hold", "vss", "uuu"),
    ("xlsd_7", 4, 0.15, 1, "gd", "gsd", "vss", "uuu"),
    ("xdum_nd", 4, 0.15, 1, "vss", "dn_b", "vss", "uuu"),
]

# NMOS BIAS STACKS, CODE SWITCHES AND FOLLOWER, BELOW THE UNIT SOURCES
NMOS_SUPPORT = [
    ("xnrefc", 2, 0.35, 1, "ib", "vnc", "nrefs", "uuu"),
    ("xnrefs", 1.33, 0.15, 1, "nrefs", "vdd", "nref", "uuu"),
    ("xnvnc", 2, 0.35, 1, "vnc", "vnc", "vncs", "uuu"),
    ("xnvncs", 1.33, 0.15, 1, "vncs", "vdd", "vncr", "uuu"),
    ("xnprefc", 12, 0.35, 6, "vbp", "vnc", "nprefs", "uuu"),
    ("xnprefs", 8, 0.15, 2, "nprefs", "vdd", "npref", "uuu"),
    ("xnvpcc", 2, 0.35, 1, "vpc", "vnc", "nvpcs", "uuu"),
    ("xnvpcs", 1.33, 0.15, 1, "nvpcs", "vdd", "nvpc", "uuu"),
    ("xnicp0", 0.5, 0.15, 1, "icp0_b", "icp0", "vss", "uuu"),
    ("xnicp1", 0.5, 0.15, 1, "icp1_b", "icp1", "vss", "uuu"),
    ("xnhold", 0.5, 0.15, 1, "hold_b", "hold", "vss", "uuu"),
    ("xnpass_ng1", 0.5, 0.15, 1, "ng1", "icp0", "ib", "uuu"),
    ("xnoff_ng1", 0.5, 0.15, 1, "ng1", "icp0_b", "vss", "uuu"),
    ("xnpass_ng2", 0.5, 0.15, 1, "ng2", "icp1", "ib", "uuu"),
    ("xnoff_ng2", 0.5, 0.15, 1, "ng2", "icp1_b", "vss", "uuu"),
    ("xnpass_pg1", 0.5, 0.15, 1, "pg1", "icp0", "vbp", "uuu"),
    ("xnpass_pg2", 0.5, 0.15, 1, "pg2", "icp1", "vbp", "uuu"),
    ("xfna", 4, 0.5, 1, "fpa", "out", "fnt", "uuu", "lvt"),
    ("xfnb", 4, 0.5, 1, "fpb", "dump", "fnt", "uuu", "lvt"),
    ("xfnm", 1, 0.5, 1, "fnm", "fnm", "vss", "uuu"),
    ("xfnmo", 8, 0.5, 8, "dump", "fnm", "vss", "uuu"),
    ("xfnla", 1, 0.5, 1, "fna", "fna", "vss", "uuu"),
    ("xfnlb", 1, 0.5, 1, "fnb", "fnb", "vss", "uuu"),
    ("xfnao", 8, 0.5, 8, "dump", "fna", "vss", "uuu"),
    ("xfnbm", 1, 0.5, 1, "fpm", "fnb", "vss", "uuu"),
]

# DECOUPLING AND RAIL RESISTORS, BELOW THE ARRAYS
# Each capacitor names its top plate first. The 100 um resistors are four bars of 25 um in series
# and the 25 um ones two bars of 12.5 um, so that both ends finish at the top.
PASSIVES = [
    ("cap", 20, "ib", "vss"),
    ("cap", 20, "vbp", "vdd"),
    ("cap", 20, "vnc", "vss"),
    ("cap", 20, "vpc", "vdd"),
    ("cap", 22, "dump", "vdd"),
    ("res", 4, 25, "vncr", "vss", "rvnc"),
    ("res", 4, 25, "vdd", "vpcr", "rvpc"),
]

PORTS = ["vdd", "vss", "ib", "up", "up_b", "dn", "dn_b", "icp1", "icp0", "hold", "out"]

# LOOP START-UP, LEFT OF THE RISERS
# A block of its own with its own channels, placed after the pump is routed, so that no row or
# track of the pump moves. It sits below the lowest riser, away from every steering and switch
# net, and takes vbp, ib, vdd and vss from their risers, run down to its tracks.
STARTUP_N = [
    ("xninv", 0.42, 0.15, 1, "kick", "sense", "vss", "uud"),
    ("xnkick", 0.42, 1, 1, "vbp", "kick", "kicks", "uuu"),
    ("xnarm", 0.42, 1, 1, "kicks", "ib", "vss", "udd"),
]
STARTUP_P = [
    ("xpsense", 4, 1, 1, "sense", "vbp", "vdd", "ddu"),
    ("xpinv", 0.42, 0.15, 1, "kick", "sense", "vdd", "ddu"),
]
STARTUP_RESISTOR = (16, 21.62, "sense", "vss")
STARTUP_NETS = ["vbp", "ib", "vdd", "vss"]

# The steering nodes and switch gates keep a free half pitch to either side, against coupling.
SPACED = {"nu", "nd", "nuc", "ndc", "nucd", "ndcd", "gu", "gd", "gsu", "gsd", "upd", "dnd"}

# Length of met2 stub (um) past the last pin of each lighter steering net, which brings it up to
# its mirror's extracted capacitance. The p side is heavier because its unit sources have twice the
# fingers of the n side's.
PADS = {"nd": 71.2, "ndc": 5.5, "ndcd": 3.5, "gd": 3.5, "gsd": 2.4, "upd": 3.0, "lsuq": 137.0, "up_b": 1.5}

# Tracks nearest their rows first: the steering nodes, then the switch gates.
ORDER = {"nu": -6, "nd": -6, "nuc": -5, "ndc": -5, "nucd": -5, "ndcd": -5, "gsu": -4, "gsd": -4, "gu": -3, "gd": -3,
         "upd": -2, "dnd": -2, "out": -1, "dump": -1}


def startup(d, top):
    """Draws the loop start-up left of the risers with its top below top, and joins its shared nets.

    Each shared net's highest track in the block runs right on met2 to the net's riser, which
    continues down on met3 to meet it.
    """
    s = Drawing("startup")
    resistor_cell = s.start("startup_resistor")
    resistor_pins, _ = xresistor(s, 1.0, 2.3, *STARTUP_RESISTOR)
    stack = [(resistor_cell, resistor_pins),
             row(s, "startup_n", "n", STARTUP_N, "d", "vss"),
             row(s, "startup_p", "p", STARTUP_P, "u", "vdd")]
    left = min(cell.dbbox().left for cell, _ in stack)
    placed, _ = channels(s, stack, left - 1.5, {})
    box = s.top.dbbox()
    dx = snap(min(d.risers[net][0] for net in STARTUP_NETS) - 2.0 - box.right)
    dy = snap(top - box.top)
    block = d.layout.create_cell("startup")
    block.copy_tree(s.top)
    d.top.insert(db.DCellInstArray(block.cell_index(), db.DTrans(db.DVector(dx, dy))))
    for net in STARTUP_NETS:
        ends = []
        for tracks, above, below in placed:
            for half, pins in (("lower", above), ("upper", below)):
                xs = [p.x for p in pins if p.net == net]
                if xs:
                    ends.append((tracks[(net, half)], min(xs)))
        ty, low = max(ends)
        ty += dy
        riser_x, riser_low = d.risers[net]
        d.box(MET2, low + dx - 0.2, ty - TRACK / 2, riser_x + 0.185, ty + TRACK / 2)
        d.via2(riser_x, ty)
        d.box(MET3, riser_x - 0.165, ty, riser_x + 0.165, riser_low)


def draw():
    d = Drawing("charge_pump")
    switches = {"xm6": 0.0, "xm7": 0.0}
    for attempt in range(2):
        d = Drawing("charge_pump")
        support_p = row(d, "pmos_support", "p", PMOS_SUPPORT, "d", "vdd", edge="d")
        sources_p = row(d, "up_sources", "p", UP_SOURCES, "u", "vdd")
        switches_p = row(d, "pmos_switches", "p", PMOS_SWITCHES, "d", "vdd", switches, "d")
        switches_n = row(d, "nmos_switches", "n", NMOS_SWITCHES, "u", "vss", switches, "u")
        sources_n = row(d, "down_sources", "n", DOWN_SOURCES, "d", "vss")
        support_n = row(d, "nmos_support", "n", NMOS_SUPPORT, "u", "vss", edge="u")
        start = max(d.positions["xm6"], d.positions["xm7"])
        switches = {"xm6": start, "xm7": start}
    parts = passives(d, "passives", PASSIVES)
    stack = [parts, support_n, sources_n, switches_n, switches_p, sources_p, support_p]
    left = min(cell.dbbox().left for cell, _ in stack)
    placed, height = channels(d, stack, left - 1.5, ORDER)
    startup(d, min(low for _, low in d.risers.values()) - 2.0)
    for net in PORTS:
        d.label(MET2, net, *d.points[net])
    return d


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/charge_pump.gds"
    draw().write(path)


if __name__ == "__main__":
    main()
