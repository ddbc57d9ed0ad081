# ============================================================================
# biquad.py    Layout of the biquad with its CMFBs and trim arrays
# ============================================================================
#
# klayout -zz -t -r layout/biquad.py, with KLAYOUT_PATH at the kit's klayout
# folder. Writes build/gds/biquad.gds. Coordinates are in um.
#
# Every block is built from rows. A row holds devices side by side, and each
# device pin rises on Metal2 (Metal5 or TopMetal1 for a capacitor) to its net's
# Metal3 track in the channel above the row. Nets that reach more than one row
# of a block get a Metal4 trunk in the block's spine on its left, and nets that
# leave the block get one in the column's spine. Bridges on Metal3 below the
# columns join the two column spines.
#
# A gm_cell's pairs are drawn as mirror images about their own axes, which
# every row of the cell shares. The trunks of a half's nets lie beside the
# axis, mirrored from its partner's, and partner nets take adjacent tracks.
# A partner pair that leaves a block runs between two VSS tracks, and again
# between two VSS trunks and bridges in the biquad's spines.

import math
import os
import re

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "biquad.gds")

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
LAYERS = {
    "activ": (1, 0),   "poly": (5, 0),    "cont": (6, 0),    "psd": (14, 0),
    "nwell": (31, 0),  "tgo": (44, 0),    "m1": (8, 0),      "via1": (19, 0),
    "m2": (10, 0),     "via2": (29, 0),   "m3": (30, 0),     "via3": (49, 0),
    "m4": (50, 0),     "via4": (66, 0),   "m5": (67, 0),     "tv1": (125, 0),
    "tm1": (126, 0),
}
LABEL = 25

# ----------------------------------------------------------------------------
# Track plan
# ----------------------------------------------------------------------------
PITCH = 0.5          # Metal3 tracks under a capacitor row
SPACED = 1.0         # Metal3 tracks in a channel and block Metal4 trunks
SPREAD = 1.5         # column Metal4 trunks
TRACK = 0.24         # Metal3 track and Metal4 trunk width
RISER = 0.2          # Metal2 riser width
VIA = 0.19           # Via1 to Via4
ROW_GAP = 2.0        # channel top to next row
GAP_MOS = 1.2        # Activ to Activ in one well
GAP_WELL = 3.4       # tie end to next tie across wells of different nets
GAP_RES = 1.4        # resistor to resistor
GAP_CAP = 3.0        # capacitor plate to plate
STRIPE = 1.8         # TopMetal1 stripe over an array row, narrow against coupling

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value * 200) / 200


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(index[layer]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def square(cell, layer, x, y, size):
    x, y = snap(x), snap(y)
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(cell, child, x, y, mirrored=False):
    cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(pya.DTrans.M90 if mirrored else pya.DTrans.R0, snap(x), snap(y))))


def partner(net, names):
    """The net of names whose name differs from net's in one p/n (P/N) letter alone."""
    for index, letter in enumerate(net):
        other = {"p": "n", "n": "p", "P": "N", "N": "P"}.get(letter)
        if other and net[:index] + other + net[index + 1:] in names:
            return net[:index] + other + net[index + 1:]
    return None


def paired(nets):
    """nets in their order, each followed by its partner."""
    order = []
    for net in nets:
        if net not in order:
            order += [net] + [mate for mate in [partner(net, nets)] if mate and mate not in order]
    return order


# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------
pcells = {}


def pcell(name, **parameters):
    key = (name, tuple(sorted(parameters.items())))
    if key not in pcells:
        cell = layout.create_cell(name, "SG13_dev", parameters)
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {name}; is KLAYOUT_PATH set?")
        pcells[key] = cell
    return pcells[key]


def boxes(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(index[layer])).merged()
    return sorted((box.to_dtype(layout.dbu) for box in (polygon.bbox() for polygon in region.each())), key=lambda box: (box.left, box.bottom))


def um(value):
    return f"{snap(value):g}u"


class Part:
    """A device ready to place: its cell, its extent for spacing, and its pins."""

    def __init__(self, cell, extent, pins, mirrored=False):
        self.cell, self.extent, self.pins, self.mirrored = cell, extent, pins, mirrored


def flipped(part):
    """The part mirrored about the y axis."""
    left, bottom, right, top = part.extent
    return Part(part.cell, (-right, bottom, -left, top), [(-x, y, net, kind) for x, y, net, kind in part.pins], not part.mirrored)


def mirror(items):
    """The second half of a pair: parts (or mos_row groups) in reverse order, each mirrored."""
    if items and isinstance(items[0], tuple):
        return [(well, mirror(parts), True) for well, parts, *_ in items[::-1]]
    return [flipped(part) for part in items[::-1]]


def centres(rows):
    """Axes shared by the segments of several rows; rows: [(first x, gap, segment widths)]."""
    axes = []
    for k in range(max(len(widths) for _, _, widths in rows)):
        axes.append(max(axes[-1] + widths[k - 1] / 2 + gap + widths[k] / 2 if axes else start + widths[k] / 2
                        for start, gap, widths in rows if k < len(widths)))
    return [snap(axis) for axis in axes]


wrappers = {}


def wrapper(key):
    if key not in wrappers:
        wrappers[key] = layout.create_cell("dev_" + re.sub(r"\W+", "_", "_".join(map(str, key))).strip("_"))
    return wrappers[key]


def mos(kind, size, d, g, s):
    """hv MOS of size (w, l[, fingers]) with a gate bar across its fingers and a Via1 pad on every strip."""
    w, l, ng = (*size, 1)[:3]
    name = {"n": "nmosHV", "p": "pmosHV"}[kind]
    cell = wrapper((name, w, l, ng))
    if cell.is_empty():
        device = pcell(name, w=um(w), l=um(l), ng=str(ng))
        place(cell, device, 0, 0)
        finger = snap(w / ng)
        gates = boxes(device, "poly")
        strips = [box.center().x for box in boxes(device, "m1")]

        # gate bar
        rect(cell, "poly", gates[0].left, finger + 0.10, gates[-1].right, finger + 0.50)
        centres = [box.center().x for box in gates]
        for x in centres:
            square(cell, "cont", x, finger + 0.32, 0.16)
        reach = max(0.15, 0.225 - (centres[-1] - centres[0]) / 2)
        rect(cell, "m1", centres[0] - reach, finger + 0.20, centres[-1] + reach, finger + 0.44)

        # Via1 pads, wider on a finger too short to give them the Metal1 minimum area
        half = 0.13 if finger >= 0.4 else 0.15
        for x in strips:
            rect(cell, "m1", x - half, finger - 0.32, x + half, finger)
            square(cell, "via1", x, finger - 0.175, VIA)
        square(cell, "via1", centres[len(centres) // 2], finger + 0.32, VIA)
    finger = snap(w / ng)
    strips = [0.15 + i * (l + 0.38) for i in range(ng + 1)]
    gate = 0.34 + l / 2 + (ng // 2) * (l + 0.38)
    pins = [(x, finger - 0.175, s if i % 2 == 0 else d) for i, x in enumerate(strips)] + [(gate, finger + 0.32, g)]
    return Part(cell, (0, 0, strips[-1] + 0.15, finger + 0.5), [(x, y, net, "m1") for x, y, net in pins])


def resistor(kind, size, a, b):
    """rppd or rhigh of size (w, l[, bends]); the lower pad of a straight one is carried out to the right for its riser."""
    w, l, bends = (*size, 0)[:3]
    device = pcell(kind, w=um(w), l=um(l), b=str(bends))
    pads = boxes(device, "m1")
    if bends % 2:
        pins = [(pads[0].center().x, pads[0].center().y, a), (pads[-1].center().x, pads[-1].center().y, b)]
        right = pads[-1].right
    else:
        low, high = sorted(pads, key=lambda box: box.bottom)
        pins = [(low.right + 0.75, low.center().y, a), (high.left + 0.25, high.center().y, b)]
        right = low.right + 1.0
    cell = wrapper((kind, w, l, bends))
    if cell.is_empty():
        place(cell, device, 0, 0)
        if not bends % 2:
            rect(cell, "m1", low.right - 0.3, low.bottom, right, low.top)
        for x, y, _ in pins:
            square(cell, "via1", x, y, VIA)
    top = max(box.top for box in pads)
    return Part(cell, (0, -0.45, right, top), [(x, y, net, "m1") for x, y, net in pins])


def mim(size, plus, minus):
    """cap_cmim; the bottom plate rises on Metal5 from its right end, the top plate on TopMetal1 from its left."""
    w, l = size
    cell = pcell("cmim", w=um(w), l=um(l))
    plate, top = boxes(cell, "m5")[0], boxes(cell, "tm1")[0]
    pins = [(plate.right - 0.25, plate.top - 0.3, minus, "m5"), (top.left + 0.82, top.top - 0.6, plus, "tm1")]
    return Part(cell, (plate.left, plate.bottom, plate.right, plate.top), pins)


# ----------------------------------------------------------------------------
# Risers, tracks and trunks
# ----------------------------------------------------------------------------
def stack(cell, x, y, top):
    """Vias from the Metal3 track at (x, y) up to the layer named."""
    if top == "m1":
        square(cell, "via2", x, y, VIA)
        return
    square(cell, "via3", x, y, VIA)
    square(cell, "m4", x, y, 0.4)
    square(cell, "via4", x, y, VIA)
    if top == "tm1":
        square(cell, "m5", x, y, 0.64)
        square(cell, "tv1", x, y, 0.42)


def riser(cell, x, y, net, kind, track):
    if kind == "m1":
        rect(cell, "m2", x - RISER / 2, y - 0.145, x + RISER / 2, track + 0.145)
    elif kind == "m5":
        rect(cell, "m5", x - 0.2, min(y, track - 0.2), x + 0.2, max(y, track + 0.2))
    else:
        rect(cell, "tm1", x - 0.82, min(y, track - 0.63), x + 0.82, track + 0.63)
    stack(cell, x, track, kind)


class Block:
    """Rows drawn into one cell, with the Metal3 tracks that each row leaves."""

    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.name = name
        self.tracks = []          # (net, y, x_low, x_high)
        self.y = 0.0
        self.shield = None        # net of the shield tracks between switched nets
        self.axes = []            # x of each pair's axis, shared by the rows
        self.stacks = []          # x of the Metal4 pads on capacitor risers

    def channel(self, pins, base):
        order = []
        for x, y, net, kind in sorted(pins):
            if net not in order:
                order.append(net)
        if self.shield is None:
            # A pair of nets that leave the block lies between two VSS tracks, which
            # leave with it, so both nets of the pair see the same neighbours.
            order, slots, quiet = paired(order), [], {}
            for net in order:
                mate = partner(net, order)
                if net in slots:
                    continue
                if mate and not net.startswith(self.name + "."):
                    if not slots or slots[-1] is not None:
                        slots.append(None)
                    slots += [net, mate, None]
                    for k in (len(slots) - 4, len(slots) - 1):
                        quiet.setdefault(k, []).extend([net, mate])
                else:
                    slots.append(net)
            levels = {net: snap(base + SPACED / 2 + SPACED * k) for k, net in enumerate(slots) if net}
            self.route(pins, levels)
            reach = {net: high for net, _, _, high in self.tracks[-len(levels):]}
            for k, nets in quiet.items():
                right = max(reach[net] for net in nets)
                self.tracks.append(("VSS", snap(base + SPACED / 2 + SPACED * k), right, right))
            return base + SPACED * len(slots)

        # shield tracks between all others, on the finer pitch
        nets = [net for net in order if net != self.shield]
        order = [self.shield] + [net for pair in zip(nets, [self.shield] * len(nets)) for net in pair]
        levels = {net: snap(base + PITCH / 2 + PITCH * k) for k, net in enumerate(order) if net != self.shield}
        shields = [snap(base + PITCH / 2 + PITCH * k) for k, net in enumerate(order) if net == self.shield]
        self.route([pin for pin in pins if pin[2] != self.shield], levels)
        right = max(x for x, *_ in pins)
        self.route([pin for pin in pins if pin[2] == self.shield], {self.shield: shields[0]})
        self.tracks += [(self.shield, level, right, right) for level in shields[1:]]
        return base + PITCH * len(order)

    def route(self, pins, levels):
        reach = {}
        for x, y, net, kind in pins:
            riser(self.cell, x, y, net, kind, levels[net])
            if kind != "m1":
                self.stacks.append(x)
            low, high = reach.get(net, (x, x))
            reach[net] = (min(low, x), max(high, x))
        for net, (low, high) in reach.items():
            self.tracks.append((net, levels[net], low, high))

    # rows of devices
    def starts(self, widths, gap, x):
        """Left ends of a row's segments, each centred on its axis where the block has one."""
        result = []
        for k, width in enumerate(widths):
            if k < len(self.axes):
                x = max(x, snap(self.axes[k] - width / 2))
            result.append(x)
            x += width + gap
        return result

    @staticmethod
    def part_width(parts, gap):
        return sum(part.extent[2] - part.extent[0] for part in parts) + gap * (len(parts) - 1)

    @staticmethod
    def mos_width(groups):
        return sum(0.9 + Block.part_width(parts, GAP_MOS) for _, parts, *_ in groups) + GAP_WELL * (len(groups) - 1)

    def mos_row(self, kind, *segments, lead=None):
        """segments: lists of groups (well net, [parts][, mirrored]); a tie runs under every group,
        with its pin at the left end, or at the right end of a mirrored group. A lead segment sits
        at the row's left end, ahead of the segments that the axes place."""
        cell, pins = self.cell, []
        tie_y, active_y = self.y, self.y + 1.7
        row_low, row_high = None, None
        top = 0.0
        first = self.mos_width(lead) + GAP_WELL if lead else 0.0
        starts = self.starts([self.mos_width(groups) for groups in segments], GAP_WELL, first)
        if lead:
            segments, starts = (lead,) + segments, [0.0] + starts
        for x, groups in zip(starts, segments):
            for well, parts, *mirrored in groups:
                start = x
                x += 0 if mirrored else 0.9
                for part in parts:
                    dx = x - part.extent[0]
                    place(cell, part.cell, dx, active_y, part.mirrored)
                    pins += [(dx + px, active_y + py, net, pk) for px, py, net, pk in part.pins]
                    top = max(top, part.extent[3])
                    x += part.extent[2] - part.extent[0] + GAP_MOS
                end = x - GAP_MOS + (0.9 if mirrored else 0)
                self.tie(kind, well, start, end, tie_y, active_y + top, pins, -1 if mirrored else 1)
                row_low = start if row_low is None else row_low
                row_high = end
                x = end + GAP_WELL
        rect(cell, "tgo", row_low - 0.75, tie_y - 0.75, row_high + 0.75, active_y + top + 0.25)
        self.y = self.channel(pins, active_y + top + 1.0) + ROW_GAP

    def tie(self, kind, well, start, end, y, top, pins, direction):
        cell = self.cell
        first = start + 0.3 if direction > 0 else end - 0.3
        rect(cell, "activ", start, y, end, y + 0.5)
        rect(cell, "m1", start, y + 0.07, end, y + 0.43)
        for k in range(int((end - start - 0.5) // 1.0) + 1):
            square(cell, "cont", first + direction * k, y + 0.25, 0.16)
        square(cell, "via1", first, y + 0.25, VIA)
        pins.append((first, y + 0.25, well, "m1"))
        if kind == "p":
            rect(cell, "nwell", start - 0.7, y - 0.7, end + 0.7, top + 0.2)
        else:
            rect(cell, "psd", start - 0.1, y - 0.1, end + 0.1, y + 0.6)

    def part_row(self, gap, *segments):
        cell, pins, top = self.cell, [], 0.0
        starts = self.starts([self.part_width(parts, gap) for parts in segments], gap, 0.9)
        for x, parts in zip(starts, segments):
            for part in parts:
                dx, dy = x - part.extent[0], self.y - part.extent[1]
                place(cell, part.cell, dx, dy, part.mirrored)
                pins += [(dx + px, dy + py, net, pk) for px, py, net, pk in part.pins]
                top = max(top, dy + part.extent[3])
                x += part.extent[2] - part.extent[0] + gap
        self.y = self.channel(pins, top + 1.0) + ROW_GAP

    def grid(self, rows, pitch):
        """rows: [(row net, [(cell side, bottom net)])]. One TopMetal1 stripe joins the top
        plates of a row and drops to the row net's track at its left end. Each bottom plate
        drops to its own net's track, which runs under the row."""
        cell, shield = self.cell, self.shield
        for row_net, slots in rows:
            centre = snap(self.y + pitch / 2)
            # The row net's track has two free tracks on either side, so the top plate
            # couples little to the bottom-plate nets beside it. A shield track lies
            # between the tracks of two bottom-plate nets, because a floating bit
            # would otherwise couple to its neighbours along the whole row.
            # The fixed cells, which are the smallest, drop to the shield net's track
            # next to the centre.
            others = [net for net in dict.fromkeys(net for _, net in slots) if net not in (row_net, shield)]
            lower, upper = others[:len(others) // 2], others[len(others) // 2:]
            if shield in (net for _, net in slots):
                upper = [shield] + upper
            order = []
            for net in lower + [None, None, row_net, None, None] + upper:
                if shield and order and net not in (None, row_net, shield) and order[-1] not in (None, row_net, shield, ""):
                    order.append("")
                order.append(net)
            levels = {net: snap(centre + (k - (len(order) - 1) / 2) * PITCH) for k, net in enumerate(order) if net}
            shields = [snap(centre + (k - (len(order) - 1) / 2) * PITCH) for k, net in enumerate(order) if net == ""]
            pins, right = [], 0.0
            for column, (side, net) in enumerate(slots):
                device = pcell("cmim", w=um(side), l=um(side))
                x = 1.7 + column * pitch + (pitch - snap(side)) / 2
                place(cell, device, x, centre - snap(side) / 2)
                right = x + boxes(device, "tm1")[0].right
                pins.append((x + snap(side) / 2, centre, net, "m5"))
            rect(cell, "tm1", -0.2, centre - STRIPE / 2, right, centre + STRIPE / 2)
            pins.append((0.62, levels[row_net], row_net, "tm1"))
            self.route(pins, levels)
            self.tracks += [(shield, level, right, right) for level in shields]
            self.y += pitch
        self.y += ROW_GAP


def trunk(cell, tracks, net, x):
    levels = [y for name, y, *_ in tracks if name == net]
    low, high = min(levels) - 0.145, max(max(levels) + 0.145, min(levels) + 0.5)
    rect(cell, "m4", x - TRACK / 2, low, x + TRACK / 2, high)
    for y in levels:
        square(cell, "via3", x, y, VIA)


def spine(cell, tracks, nets, x_right, pitch):
    """Metal4 trunks for nets, right to left from x_right; returns {net: x}."""
    places = {}
    for k, net in enumerate(nets):
        if net is not None:
            places[net] = x_right - pitch * k
            trunk(cell, tracks, net, places[net])
    return places


def shielded(nets, shield):
    """Trunk or bridge order with a shield slot (None) on either side of every partner pair, and the shield net last."""
    order, singles = [None], []
    for net in paired([net for net in nets if net != shield]):
        mate = partner(net, nets)
        if mate and net not in order:
            order += [net, mate, None]
        elif not mate:
            singles.append(net)
    return order + singles + [shield]


def axis_trunks(block, nets):
    """Trunks of partner nets on either side of their pair's axis, mirrored; returns {net: x}.
    A slot is passed over where a capacitor riser's Metal4 pad lies near either trunk."""
    places, used = {}, {axis: 0 for axis in block.axes}
    for net in nets:
        mate = partner(net, nets)
        if not mate or net in places:
            continue
        middle = {name: sum(low + high for other, _, low, high in block.tracks if other == name) /
                  sum(2 for other, *_ in block.tracks if other == name) for name in (net, mate)}
        axis = min(block.axes, key=lambda x: abs(x - (middle[net] + middle[mate]) / 2))
        left, right = sorted((net, mate), key=middle.get)
        k = used[axis]
        while any(abs(abs(x - axis) - (k + 0.5) * SPACED) < 0.6 for x in block.stacks):
            k += 1
        used[axis] = k + 1
        places[left], places[right] = axis - (k + 0.5) * SPACED, axis + (k + 0.5) * SPACED
    for net, x in places.items():
        trunk(block.cell, block.tracks, net, x)
    return places


def finish(block):
    """Local trunks and Metal3 tracks of a block. Returns the tracks that leave it."""
    counts = {}
    for net, *_ in block.tracks:
        counts[net] = counts.get(net, 0) + 1
    external = {net for net, *_ in block.tracks if not net.startswith(block.name + ".")}
    local = [net for net in dict.fromkeys(net for net, *_ in block.tracks) if counts[net] > 1 and net not in external]
    beside = axis_trunks(block, local) if block.axes else {}
    local = [net for net in local if net not in beside]
    places = spine(block.cell, block.tracks, local, -1.0, SPACED)

    # shield trunks between the local ones, tied to every shield track that they cross
    if block.shield and len(local) > 1:
        levels = [y for net, y, *_ in block.tracks]
        ties = [y for net, y, *_ in block.tracks if net == block.shield]
        for k in range(len(local) - 1):
            x = -1.0 - SPACED * (k + 0.5)
            rect(block.cell, "m4", x - TRACK / 2, min(levels) - 0.145, x + TRACK / 2, max(levels) + 0.145)
            for y in ties:
                square(block.cell, "via3", x, y, VIA)
    edge = -1.0 - SPACED * len(local) - 0.5
    leaving = []
    for net, y, low, high in block.tracks:
        if net in external:
            low = edge
            leaving.append((net, y))
        elif net in places:
            low = places[net]
        elif net in beside:
            low, high = min(low, beside[net]), max(high, beside[net])
        rect(block.cell, "m3", low - 0.3, y - TRACK / 2, high + 0.3, y + TRACK / 2)
    return edge, leaving


# ----------------------------------------------------------------------------
# gm_cell side
# ----------------------------------------------------------------------------
# w, l and fingers as in gm_cell_side; MC, MR and the mirror pair are drawn
# finger by finger so that they can interleave.
SIDE = {
    "rc":   (2, 10),        "mc":   (56, 0.5, 7),   "rr":   (2, 10),
    "mr":   (56, 0.5, 7),   "mrc":  (40, 0.5, 4),   "cc":   (45.5, 45.5),
    "rb":   (0.5, 80, 9),   "mpre": (2, 0.5, 1),    "mpd":  (1, 0.5, 1),
    "men":  (1, 0.5, 1),    "moff": (1, 0.5, 1),    "m1":   (40, 0.5, 4),
    "mn1":  (20, 2, 2),     "rd1":  (2, 23),        "mn2":  (19.3, 2, 2),
    "rd2":  (2, 23.9),      "mnc":  (40, 0.5, 4),   "mf":   (0.72, 0.5, 1),
    "mfb":  (2.4, 2, 1),    "mfs":  (2, 0.5, 1),    "mfz":  (1, 0.5, 1),
    "mfr":  (0.5, 4, 1),    "mfrs": (2, 0.5, 1),    "ks":   (1, 0.5, 1),
    "kx":   (1, 0.5, 1),    "kr":   (1, 0.5, 1),    "kn":   (1, 0.5, 1),
    "kb":   (1, 0.5, 1),    "kf":   (1, 0.5, 1),
}


def fingers(kind, size, d, g, s):
    w, l, ng = size
    return [mos(kind, (w / ng, l), d, g, s) for _ in range(ng)]


def interleave(*groups):
    """Alternate the fingers of several devices: A B A B ..."""
    merged = []
    for k in range(max(map(len, groups))):
        merged += [group[k] for group in groups if k < len(group)]
    return merged


def gm_cell_side(prefix, IN, CC, S, OUT, VBC, EN, ENB, PRE, PREB):
    """Parts of one follower pair side: VDDA PMOS, follower, NMOS, resistors, capacitor."""
    n = lambda name: f"{prefix}.{name}"
    p = lambda key, d, g, s: mos("p", SIDE[key], d, g, s)
    q = lambda key, d, g, s: mos("n", SIDE[key], d, g, s)
    mc = fingers("p", SIDE["mc"], S, n("gc"), n("rc"))
    mr = fingers("p", SIDE["mr"], n("cr"), n("gc"), n("rr"))
    pmos = interleave(mc, mr) + [
        p("mrc", OUT, "VCP", n("cr")),
        p("mpre", n("gc"), PREB, VBC),
        p("mpd", n("gc"), PRE, n("gc")),
        p("men", n("gm"), ENB, VBC),
        p("moff", n("gc"), EN, "VDDA"),
        p("mfb", n("fb"), "VBP", "VDDA"),
        p("mfs", n("gn"), ENB, n("fb")),
        p("mfr", n("fr"), "VBP", "VDDA"),
        p("mfrs", OUT, ENB, n("fr")),
        p("kb", n("fb"), EN, "VDDA"),
        p("kf", n("fr"), EN, "VDDA"),
    ]
    follower = fingers("p", SIDE["m1"], n("x"), IN, S)
    mn1 = fingers("n", SIDE["mn1"], n("x"), n("gn"), n("dn1"))
    mn2 = fingers("n", SIDE["mn2"], n("kn"), n("gn"), n("dn2"))
    nmos = [mn1[0], mn2[0], mn2[1], mn1[1]] + [
        q("mnc", OUT, "VCN", n("kn")),
        q("mf", n("gn"), "VCN", n("x")),
        q("mfz", n("gn"), ENB, "VSS"),
        q("ks", S, ENB, "VSS"),
        q("kx", n("x"), ENB, "VSS"),
        q("kr", n("cr"), ENB, "VSS"),
        q("kn", n("kn"), ENB, OUT),
    ]
    res = [
        resistor("rppd", SIDE["rc"], "VDDA", n("rc")),
        resistor("rppd", SIDE["rr"], "VDDA", n("rr")),
        resistor("rhigh", SIDE["rb"], n("gc"), n("gm")),
        resistor("rppd", SIDE["rd1"], n("dn1"), "VSS"),
        resistor("rppd", SIDE["rd2"], n("dn2"), "VSS"),
    ]
    caps = [mim(SIDE["cc"], CC, n("gc"))]
    return pmos, follower, nmos, res, caps


# ----------------------------------------------------------------------------
# gm_cell
# ----------------------------------------------------------------------------
CELL = {
    "inv_p":  (2, 0.5, 1),  "inv_n":  (1, 0.5, 1),
    "nand_p": (2, 0.5, 1),  "nand_n": (2, 0.5, 1),  "nand_k": (1, 0.5, 1),
    "oai_pa": (4, 0.5, 1),  "oai_pc": (2, 0.5, 1),  "oai_n":  (2, 0.5, 1),
    "oai_k":  (1, 0.5, 1),  "ksp":    (1, 0.5, 1),
    "rs":     (2, 24.5),    "cs":     (22, 22),
    "mcp":    (4, 2, 1),    "msp":    (8, 2, 1),    "mspc":   (8, 0.5, 1),
}


def gm_cell(name, VDDA, VSS, INAP, INAN, INBP, INBN, OUTP, OUTN, CMC, VBC, ENA, ENB, PRE, CCBP, CCBN, VCP, VCN, VBP,
            PRETAIL):
    n = lambda net: f"{name}.{net}"
    size = lambda key: CELL[key]
    block = Block(name)

    # switch drive
    logic_p, logic_n = [], []
    for a, y in ((ENA, n("enab")), (ENB, n("enbb")), (n("preab"), n("prea")), (n("prebb"), n("preb"))):
        logic_p.append(mos("p", size("inv_p"), y, a, VDDA))
        logic_n.append(mos("n", size("inv_n"), y, a, VSS))
    for a, b, y in ((PRE, ENB, n("prebb")), (n("enab"), n("enbb"), n("awake"))):
        mid = y + "_mid"
        logic_p += [mos("p", size("nand_p"), y, a, VDDA), mos("p", size("nand_p"), y, b, VDDA),
                    mos("p", size("nand_k"), mid, b, VDDA)]
        logic_n += [mos("n", size("nand_n"), y, a, mid), mos("n", size("nand_n"), mid, b, VSS)]

    # pair A precharge, not ((PRE or PRETAIL) and ENA)
    preab, high, low = n("preab"), n("preab_high"), n("preab_low")
    logic_p += [mos("p", size("oai_pa"), high, PRE, VDDA), mos("p", size("oai_pa"), preab, PRETAIL, high),
                mos("p", size("oai_pc"), preab, ENA, VDDA), mos("p", size("oai_k"), low, ENA, VDDA)]
    logic_n += [mos("n", size("oai_n"), preab, PRE, low), mos("n", size("oai_n"), preab, PRETAIL, low),
                mos("n", size("oai_n"), low, ENA, VSS)]

    # sides: pair A, then pair B with the opposite sign
    sides = [
        gm_cell_side(n("ap"), INAP, INAN, n("sap"), OUTP, VBC, ENA, n("enab"), n("prea"), n("preab")),
        gm_cell_side(n("an"), INAN, INAP, n("san"), OUTN, VBC, ENA, n("enab"), n("prea"), n("preab")),
        gm_cell_side(n("bp"), INBP, CCBN, n("sbp"), OUTN, VBC, ENB, n("enbb"), n("preb"), n("prebb")),
        gm_cell_side(n("bn"), INBN, CCBP, n("sbn"), OUTP, VBC, ENB, n("enbb"), n("preb"), n("prebb")),
    ]

    # common-mode control
    control_p = [
        mos("p", size("ksp"), n("sp"), n("awake"), VDDA),
        mos("p", size("msp"), n("sp"), VBP, VDDA), mos("p", size("mspc"), OUTP, VCP, n("sp")),
        mos("p", size("mspc"), OUTN, VCP, n("sn")), mos("p", size("msp"), n("sn"), VBP, VDDA),
        mos("p", size("ksp"), n("sn"), n("awake"), VDDA),
    ]
    control_n = [mos("n", size("mcp"), OUTP, CMC, VSS), mos("n", size("mcp"), OUTN, CMC, VSS)]

    # each pair's second half mirrors its first about the pair's axis, in every row
    pairs = ((sides[0], sides[1], n("sap"), n("san")), (sides[2], sides[3], n("sbp"), n("sbn")))
    rs = [resistor("rppd", size("rs"), s1, s2) for _, _, s1, s2 in pairs]
    cs = [mim(size("cs"), s1, s2) for _, _, s1, s2 in pairs]
    pmos = [[(VDDA, first[0]), (s1, first[1])] + mirror([(VDDA, second[0]), (s2, second[1])]) for first, second, s1, s2 in pairs]
    nmos = [[(VSS, first[2])] + mirror([(VSS, second[2])]) for first, second, _, _ in pairs]
    res = [first[3] + [middle] + mirror(second[3]) for (first, second, _, _), middle in zip(pairs, rs)]
    caps = [first[4] + [middle] + mirror(second[4]) for (first, second, _, _), middle in zip(pairs, cs)]
    block.axes = centres([(0.0, GAP_WELL, [block.mos_width(groups) for groups in pmos]),
                          (0.0, GAP_WELL, [block.mos_width(groups) for groups in nmos]),
                          (0.9, GAP_RES, [block.part_width(parts, GAP_RES) for parts in res]),
                          (0.9, GAP_CAP, [block.part_width(parts, GAP_CAP) for parts in caps])])

    # rows
    # The CMC sinks lead the NMOS row, next to the block's spine, so the
    # CMFB's high-impedance output carries a short track.
    block.mos_row("p", *pmos, [(VDDA, logic_p + control_p)])
    block.mos_row("n", *nmos, [(VSS, logic_n)], lead=[(VSS, control_n)])
    block.part_row(GAP_RES, *res)
    block.part_row(GAP_CAP, *caps)
    return block


# ----------------------------------------------------------------------------
# cmfb
# ----------------------------------------------------------------------------
# w, l and fingers as in cmfb; the input pair is split into halves, each in its
# own well, and drawn common-centroid.
CMFB = {
    "invp":  (1, 0.5),      "invn":  (0.5, 0.5),    "rsense": (0.5, 139),
    "cf":    (5.77, 5.77),  "mnb":   (1.5, 2),      "mpb":    (4, 4, 4),
    "mt":    (8, 4, 8),     "half":  (2, 1),
    "mb":    (1, 2),        "mn1":   (6.4, 4),      "mo":     (1, 4),
    "moc":   (1, 2),        "md":    (0.8, 4),      "off":    (1, 0.5),
    "clc":   (1, 0.5),      "clp":   (2, 0.5),      "keep":   (1, 0.5),
}


def cmfb(name, VDDA, VSS, OUTP, OUTN, VCM, CMC, EN, VBN, ldeg, cmc_first=False):
    """ldeg: R_DEG's length in um, as the instance sets it in the netlist."""
    n = lambda net: f"{name}.{net}"
    size = lambda key: CMFB[key]
    block = Block(name)
    s1, s2, mo, vpb, enb = n("s1"), n("s2"), n("mo"), n("vpb"), n("enb")

    # devices
    invp, invn = mos("p", size("invp"), enb, EN, VDDA), mos("n", size("invn"), enb, EN, VSS)
    off, mpb = mos("p", size("off"), vpb, EN, VDDA), mos("p", size("mpb"), vpb, vpb, VDDA)
    mnb = mos("n", size("mnb"), vpb, VBN, VSS)
    tails = [mos("p", size("mt"), s1, vpb, VDDA), mos("p", size("mt"), s2, vpb, VDDA)]
    boost, source = mos("p", size("mb"), CMC, VCM, s1), mos("p", size("mo"), mo, vpb, VDDA)
    pair = [(s1, [mos("p", size("half"), n("d1"), n("sense"), s1)]),
            (s2, [mos("p", size("half"), CMC, VCM, s2), mos("p", size("half"), CMC, VCM, s2)]),
            (s1, [mos("p", size("half"), n("d1"), n("sense"), s1)])]
    shift = (mo, [mos("p", size("moc"), CMC, CMC, mo)])
    mirror, mirror_out = mos("n", size("mn1"), n("d1"), n("d1"), VSS), mos("n", size("mn1"), CMC, n("d1"), VSS)
    diode, clamp = mos("n", size("md"), CMC, CMC, VSS), mos("n", size("clc"), CMC, enb, VSS)
    keepers = [mos("n", size("clp"), OUTP, enb, VSS), mos("n", size("clp"), OUTN, enb, VSS),
               mos("n", size("keep"), s1, enb, VSS), mos("n", size("keep"), n("d1"), enb, VSS),
               mos("n", size("keep"), mo, enb, VSS)]

    # rows
    # With cmc_first, every device on CMC leads its row, next to the block's
    # spine, so the high-impedance output carries short tracks.
    if cmc_first:
        block.mos_row("p", [shift, *pair, (VDDA, [boost, *tails, mpb, off, invp, source])])
        block.mos_row("n", [(VSS, [diode, clamp, mirror_out, mirror, invn, mnb, *keepers])])
    else:
        block.mos_row("p", [(VDDA, [invp, off, mpb, *tails, boost, source]), *pair, shift])
        block.mos_row("n", [(VSS, [invn, mnb, mirror, mirror_out, diode, clamp, *keepers])])

    # sense chains, P and N interleaved
    chain_p = [OUTP, n("sp1"), n("sp2"), n("sp3"), n("sense")]
    chain_n = [OUTN, n("sn1"), n("sn2"), n("sn3"), n("sense")]
    parts = []
    for k in range(4):
        parts += [resistor("rhigh", size("rsense"), chain_p[k], chain_p[k + 1]),
                  resistor("rhigh", size("rsense"), chain_n[k], chain_n[k + 1])]
    parts.insert(4, resistor("rhigh", (0.5, ldeg), s1, s2))     # R_DEG, 0.5u wide as in cmfb
    block.part_row(GAP_RES, parts)
    block.part_row(GAP_CAP, [mim(size("cf"), OUTP, n("sense")), mim(size("cf"), OUTN, n("sense"))])
    return block


# ----------------------------------------------------------------------------
# cap_array
# ----------------------------------------------------------------------------
# Cell values follow cap_array's law from its residues and the instance's unit
# and fixed, both read from the schematics.
FIXED_CELLS, BIT4_UNITS = 36, 15
ARRAY_COLUMNS = 14
ARRAY_ROWS = "PNNPPNNPPNNP"


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
    match = re.fullmatch(r"([-+\d.e]+)([fpnum]?)", text.strip().lower())
    return float(match[1]) * scale[match[2]]


def instance_parameters(name, subckt="cap_array"):
    """The instance's parameters as written in biquad.spice, in their order."""
    text = open(os.path.join(ROOT, "spice", "biquad.spice")).read()
    match = re.search(rf"^{name}\s.*?\b{subckt}\b(.*)$", text, re.M | re.I)
    return dict(re.findall(r"(\w+)=(\S+)", match[1]))


def subckt_values(subckt, parameters):
    """The subcircuit's defaults from its own file, then the instance's parameters, as numbers."""
    text = open(os.path.join(ROOT, "spice", f"{subckt}.spice")).read()
    header = re.search(rf"^\.subckt\s+{subckt}\s+(.*(?:\n\+.*)*)", text, re.M | re.I)[1]
    values = dict(re.findall(r"(\w+)=(\S+)", header))
    values.update(parameters)
    return {key: spice_number(value) for key, value in values.items()}


def array_values(parameters):
    """unit, fixed and the residues: cap_array's defaults, then the instance's own."""
    return subckt_values("cap_array", parameters)


def cmfb_ldeg(name):
    """R_DEG's length in um of a CMFB instance: cmfb's default, or the instance's own."""
    length = round(subckt_values("cmfb", instance_parameters(name, "cmfb"))["ldeg"] * 1e6, 3)
    return int(length) if length.is_integer() else length


def array_sides(values):
    """Sides in um of each bit's unit and fractional cells, the trim cell and the fixed cells."""
    unit, fixed, ku, kf0, kf1 = (values[key] for key in ("unit", "fixed", "ku", "kf0", "kf1"))
    wu = [values[f"wu{k}"] for k in range(5)]
    wf = [values[f"wf{k}"] for k in range(4)]
    cu = 2 * unit
    cfr = 0.456 * cu
    cus = [(cu + math.sqrt(cu * cu + 4 * cu * (ku + w) * cu)) / 2 for w in wu]
    cfs = [(cfr + math.sqrt(cfr * cfr + 4 * cfr * (kf1 + w) * cu)) / 2 for w in wf]
    rf0 = [c * (kf0 + w) * cu / (c + (kf0 + w) * cu) for c, w in zip(cfs, wf)]
    target = 16.3 * cu - sum(2 ** k * (cfs[k] - cfr - rf0[k]) for k in range(4))
    crg = 16.3 * (ku + wu[4]) * cu
    cg = (target + math.sqrt(target * target + 4 * target * crg)) / 2
    ctr = cg - BIT4_UNITS * cus[4]
    off = sum(2 ** k * (cus[k] - cu + rf0[k]) for k in range(4)) + cg - target
    cfx = (fixed * cu - off) / FIXED_CELLS
    side = lambda c: (math.sqrt(16 * 40e-12 ** 2 + 4 * 1.5e-3 * c) - 4 * 40e-12) / (2 * 1.5e-3) * 1e6
    return [side(c) for c in cus], [side(c) for c in cfs], side(ctr), side(cfx)


def array_rows(P, N, unit_side, cells):
    """Dummy ring around 12 rows of P and N cells; each bit spread over its side's rows from the centre out."""
    centred = sorted(range(ARRAY_COLUMNS), key=lambda c: (abs(c - (ARRAY_COLUMNS - 1) / 2), c))
    rows = [[None] * ARRAY_COLUMNS for _ in ARRAY_ROWS]
    for letter, top in (("P", P), ("N", N)):
        mine = sorted((k for k, r in enumerate(ARRAY_ROWS) if r == letter), key=lambda k: (abs(k - (len(ARRAY_ROWS) - 1) / 2), k))
        turn = 0
        for group in cells(letter.lower()):
            # Groups of four cells or fewer take the columns next to the spine,
            # because their tracks then stay short and their wiring residue small.
            columns = range(ARRAY_COLUMNS) if len(group) <= 4 else centred
            for item in group:
                row = mine[turn % len(mine)]
                rows[row][next(c for c in columns if rows[row][c] is None)] = item
                turn += 1
    plan = [(N, [(unit_side, N)] * (ARRAY_COLUMNS + 2))]
    for k, letter in enumerate(ARRAY_ROWS):
        top = P if letter == "P" else N
        plan.append((top, [(unit_side, top)] + [slot or (unit_side, top) for slot in rows[k]] + [(unit_side, top)]))
    plan.append((P, [(unit_side, P)] * (ARRAY_COLUMNS + 2)))
    return plan


def cap_array(name, parameters, P, N, T, VSS):
    n = lambda net: f"{name}.{net}"
    values = array_values(parameters)
    unit = values["unit"]
    su, sx, st, sf = array_sides(values)
    wsw = 8 * unit / 72e-15
    wsf = 0.456 * wsw
    block = Block(name)
    block.shield = VSS

    # bottom-plate switches, smallest bits nearest the spine
    # Every bit's channel track runs from the spine to its switch. The small bits
    # come first, so their wiring residue stays near bit 4's share of its cells.
    switches = []
    for k in range(4):
        for side in "pn":
            ng = (2, 2, 4, 8)[k]
            b, f, g = n(f"b{side}{k}"), n(f"f{side}{k}"), n(f"g{side}{k}")
            switches += [mos("n", (2 ** k * wsw, 0.45, ng), b, T[k], VSS),
                         mos("n", (2 ** k * wsf, 0.45, ng), f, T[4], g),
                         mos("n", (2 ** k * wsf, 0.45, ng), g, T[k], VSS)]
    for side in "pn":
        switches.append(mos("n", (16.3 * wsw, 0.45, 16), n(f"b{side}4"), T[4], VSS))
    block.mos_row("n", [(VSS, switches)])

    def cells(side):
        groups = [[(su[4], n(f"b{side}4"))] * BIT4_UNITS + [(st, n(f"b{side}4"))]]
        for k in (3, 2, 1, 0):
            groups += [[(su[k], n(f"b{side}{k}"))] * 2 ** k, [(sx[k], n(f"f{side}{k}"))] * 2 ** k]
        return groups + [[(sf, VSS)] * FIXED_CELLS]

    block.grid(array_rows(P, N, su[4], cells), snap(max(su + [sf]) + 2.2))
    return block


# ----------------------------------------------------------------------------
# Biquad switches and kick
# ----------------------------------------------------------------------------
SWITCH = {"swap": (2, 0.45), "pre": (4, 0.45), "kick": (3.65, 3.65)}


def switches(name, VDDA, VSS, VBC, VBCT, VCM, TEST, TESTB, PREN, ARM, LPP, LPN, BPP, BPN, g4p, g4n, g4cp, g4cn, vbc4):
    size = lambda key: SWITCH[key]
    block = Block(name)
    pairs = [  # (a, b, gate of N, gate of P)
        (LPP, g4p, TESTB, TEST), (LPN, g4p, TEST, TESTB), (LPN, g4n, TESTB, TEST), (LPP, g4n, TEST, TESTB),
        (LPP, g4cp, TESTB, TEST), (VCM, g4cp, TEST, TESTB), (LPN, g4cn, TESTB, TEST), (VCM, g4cn, TEST, TESTB),
        (VBC, vbc4, TESTB, TEST), (VBCT, vbc4, TEST, TESTB),
    ]
    block.mos_row("p", [(VDDA, [mos("p", size("swap"), b, gp, a) for a, b, gn, gp in pairs])])
    precharge = [mos("n", size("pre"), node, PREN, VCM) for node in (BPP, BPN, LPP, LPN)]
    block.mos_row("n", [(VSS, [mos("n", size("swap"), b, gn, a) for a, b, gn, gp in pairs] + precharge)])
    block.part_row(GAP_CAP, [mim(size("kick"), BPP, ARM)])
    return block


# ----------------------------------------------------------------------------
# Biquad
# ----------------------------------------------------------------------------
PORTS = ("VDDA VSS N1P N1N LPP LPN VCM VBC VBCT VCP VCN VBP VBN PDB TEST TESTB "
         "PREG2A PREG3 PREG4 ENG2A ARM T0 T1 T2 T3 T4 PREN").split()


def biquad():
    T = ["T0", "T1", "T2", "T3", "T4"]
    g2 = gm_cell("g2", "VDDA", "VSS", "N1P", "N1N", "LPP", "LPN", "BPP", "BPN", "cmc_bp", "VBC", "ENG2A", "PDB", "PREG3",
                 "LPP", "LPN", "VCP", "VCN", "VBP", "PREG2A")
    g3 = gm_cell("g3", "VDDA", "VSS", "BPP", "BPN", "VCM", "VCM", "LPP", "LPN", "cmc_lp", "VBC", "PDB", "VSS", "PREG3",
                 "VCM", "VCM", "VCP", "VCN", "VBP", "VSS")
    g4 = gm_cell("g4", "VDDA", "VSS", "VCM", "VCM", "g4p", "g4n", "LPP", "LPN", "cmc_lp", "vbc4", "VSS", "PDB", "PREG4",
                 "g4cp", "g4cn", "VCP", "VCN", "VBP", "VSS")
    # Only the BP CMFB draws its CMC devices first: the shorter cmc_lp that the
    # same order gives lowered G4's start margin at slow_hot.
    cmbp = cmfb("cmbp", "VDDA", "VSS", "BPP", "BPN", "VCM", "cmc_bp", "PDB", "VBN", cmfb_ldeg("XCMBP"),
                cmc_first=True)
    cmlp = cmfb("cmlp", "VDDA", "VSS", "LPP", "LPN", "VCM", "cmc_lp", "PDB", "VBN", cmfb_ldeg("XCMLP"))
    c2 = cap_array("c2", instance_parameters("XC2"), "BPP", "BPN", T, "VSS")
    c3 = cap_array("c3", instance_parameters("XC3"), "LPP", "LPN", T, "VSS")
    sw = switches("sw", "VDDA", "VSS", "VBC", "VBCT", "VCM", "TEST", "TESTB", "PREN", "ARM", "LPP", "LPN", "BPP", "BPN",
                  "g4p", "g4n", "g4cp", "g4cn", "vbc4")
    # The BP CMFB sits next to G2, whose sinks it drives.
    return assemble("biquad", [[g2, cmbp, g3, g4], [sw, c2, c3, cmlp]], PORTS, "VSS")


# ----------------------------------------------------------------------------
# Assembly
# ----------------------------------------------------------------------------
def assemble(name, columns, ports, shield=None):
    """Blocks stacked in columns, each column with its spine of trunks on the left.
    With a shield net, every partner pair's trunks and bridges lie between two of its own."""
    top = layout.create_cell(name)
    x, trunks = 0.0, []
    for blocks in columns:
        finished = [(block, *finish(block)) for block in blocks]
        nets = paired(list(dict.fromkeys(net for _, _, leaving in finished for net, _ in leaving)))
        if shield in nets:
            nets = shielded(nets, shield)
        edge = x + SPREAD * len(nets) + 1.0
        tracks, y = [], 0.0
        for block, block_edge, leaving in finished:
            box = block.cell.dbbox()
            dx, dy = snap(edge - block_edge), snap(y - box.bottom)
            place(top, block.cell, dx, dy)
            for net, level in leaving:
                tracks.append((net, level + dy, edge, edge))
                rect(top, "m3", x + SPREAD * (len(nets) - 1 - nets.index(net)) - 0.3, level + dy - TRACK / 2, edge + 0.3, level + dy + TRACK / 2)
            y += box.height() + 6.0
        places = spine(top, tracks, nets, x + SPREAD * (len(nets) - 1), SPREAD)
        for k, net in enumerate(nets):
            if net is None:
                trunk(top, tracks, shield, x + SPREAD * (len(nets) - 1 - k))
        trunks.append((places, tracks))
        x = max(edge - block_edge + block.cell.dbbox().right for block, block_edge, _ in finished) + 3.0

    # bridges between column spines, below the blocks
    shared = [net for net in ports + sorted({net for places, _ in trunks for net in places}) if sum(net in places for places, _ in trunks) > 1]
    shared = list(dict.fromkeys(shared))
    if shield in shared:
        shared = shielded(shared, shield)
    everywhere = [x for places, _ in trunks for x in places.values()]
    for k, net in enumerate(shared):
        level = -3.0 - PITCH * k
        if net is None:
            # the shield net's bridge is the lowest, so its trunks cross this one
            rect(top, "m3", min(everywhere) - 0.3, level - TRACK / 2, max(everywhere) + 0.3, level + TRACK / 2)
            for places, _ in trunks:
                square(top, "via3", places[shield], level, VIA)
            continue
        xs = [places[net] for places, _ in trunks if net in places]
        rect(top, "m3", min(xs) - 0.3, level - TRACK / 2, max(xs) + 0.3, level + TRACK / 2)
        for places, tracks in trunks:
            if net in places:
                high = max(y for name, y, *_ in tracks if name == net)
                rect(top, "m4", places[net] - TRACK / 2, level - 0.145, places[net] + TRACK / 2, high)
                square(top, "via3", places[net], level, VIA)

    # port labels on the first trunk of each port
    for port in ports:
        for places, tracks in trunks:
            if port in places:
                level = min(y for name, y, *_ in tracks if name == port)
                top.shapes(layout.layer(LAYERS["m4"][0], LABEL)).insert(pya.DText(port, places[port], level))
                break
        else:
            raise RuntimeError(f"port {port} reaches no trunk")
    return top


def write(top):
    path = os.path.join(os.path.dirname(GDS), f"{top.name}.gds")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(path, options)


def array_alone():
    """XC2's array as a cell of its own, with a schematic that holds XC2's instance line."""
    parameters = instance_parameters("XC2")
    write(assemble("cap_array_c2", [[cap_array("a", parameters, "P", "N", ARRAY_PORTS[2:7], "VSS")]], ARRAY_PORTS))
    text = " ".join(f"{key}={value}" for key, value in parameters.items())
    with open(os.path.join(os.path.dirname(GDS), "cap_array_c2.spice"), "w") as schematic:
        schematic.write("* cap_array_c2.spice    XC2's trim array alone, written by layout/biquad.py\n\n"
                        f".subckt cap_array_c2 P N T0 T1 T2 T3 T4 VSS\nXC2 P N T0 T1 T2 T3 T4 VSS cap_array {text}\n"
                        ".ends cap_array_c2\n")


GM_PORTS = "VDDA VSS INAP INAN INBP INBN OUTP OUTN CMC VBC ENA ENB PRE CCBP CCBN VCP VCN VBP PRETAIL".split()
CMFB_PORTS = "VDDA VSS OUTP OUTN VCM CMC EN VBN".split()
ARRAY_PORTS = "P N T0 T1 T2 T3 T4 VSS".split()

# One block alone, for its own LVS: klayout ... -rd cell=gm_cell (or cmfb, cap_array).
# The biquad's run draws XC2's array alone as well, for its law.
target = globals().get("cell", "biquad")
if target == "gm_cell":
    write(assemble("gm_cell", [[gm_cell("g", *GM_PORTS)]], GM_PORTS))
elif target == "cmfb":
    write(assemble("cmfb", [[cmfb("m", *CMFB_PORTS)]], CMFB_PORTS))
elif target == "cap_array":
    array_alone()
else:
    write(biquad())
    array_alone()
