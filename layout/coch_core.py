import os

import pya

# RULES, um
GRID = 0.005
CUT = 0.19                          # Via1 to Via4
WIRE = 0.2                          # Metal2 to Metal4
PITCH = 0.48                        # tracks and spines
PAD_W, PAD_H = 0.21, 0.45           # Metal1 around a Via1, at least 0.09 um2
GAP = 2.5                           # between devices: wells and buried taps of two nets stay apart
TAP = 1.0                           # NBL.a wants taps 1 um wide
UNIT = 28.1                         # side of a capacitor unit, as in the schematic
BAR = 0.34                          # gate bar under the strip
BAR_SPACE = 0.25                    # gate bar to active, so its pad clears the Metal1 risers
RISE = 0.45                         # riser of a diffusion strip above the active

# The splitter nodes run at a few nA, and their capacitance delays the b loop, which peaks at
# rest and compresses early; their tracks keep a free track on each side.
SPACED = {"s1_p", "s1_n", "s2_p", "s2_n"}

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Metal4.pin": (50, 2), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    """Boxes into one cell, in um."""

    def __init__(self, layout, cell, layers):
        self.layout, self.cell, self.layers = layout, cell, layers

    def box(self, layer, x1, y1, x2, y2):
        dbu = lambda value: int(round(snap(value) * 1000))
        self.cell.shapes(self.layers[layer]).insert(
            pya.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, cell, x, y, flip=False):
        rotation = pya.DTrans.M90 if flip else pya.DTrans.R0
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, pya.DVector(x, y))))


class Row(Drawing):
    """Devices left to right; every source and drain pad rises to the channel above, every gate
    bar drops to the channel below."""

    def __init__(self, core, name):
        super().__init__(core.layout, core.layout.create_cell(name), core.layers)
        self.core, self.x = core, 0.0
        self.up, self.down = [], []
        self.bottom, self.top = 0.0, 0.0
        self.bridge, self.height, self.last_tap = None, 0.0, 0.0

    def _pad(self, net, xc, top):
        self.box("Metal1", xc - PAD_W / 2, top - PAD_H, xc + PAD_W / 2, top)
        self.square("Via1", xc, top - PAD_H / 2, CUT)
        self.up.append((net, snap(xc), snap(top - PAD_H / 2)))
        self.top = max(self.top, top)

    def _riser(self, net, x_left, w):
        xc = x_left + 0.15
        self.box("Metal1", xc - 0.08, 0, xc + 0.08, w + RISE)
        self._pad(net, xc, w + RISE)

    def _contacts(self, x_left, w):
        count = int((w - 0.3) / 0.34 + 1e-6) + 1
        for index in range(count):
            self.square("Cont", x_left + 0.15, 0.15 + index * 0.34 if count > 1 else w / 2, 0.16)

    def _gates(self, spans, w, net):
        bar_top = -BAR_SPACE
        for x1, x2 in spans:
            self.box("GatPoly", x1, bar_top, x2, 0)
        xc = (spans[0][0] + spans[-1][1]) / 2
        self.box("GatPoly", min(spans[0][0], xc - 0.17), bar_top - BAR, max(spans[-1][1], xc + 0.17), bar_top)
        yc = bar_top - BAR / 2
        self.square("Cont", xc, yc, 0.16)
        self.box("Metal1", xc - PAD_W / 2, yc - PAD_H / 2, xc + PAD_W / 2, yc + PAD_H / 2)
        self.square("Via1", xc, yc, CUT)
        self.down.append((net, snap(xc), snap(yc)))
        self.bottom = min(self.bottom, yc - PAD_H / 2)

    def tap(self, kind, net, height=TAP):
        """A well or substrate tie as tall as the device beside it."""
        height = max(TAP, height)
        self.box("Activ", self.x, 0, self.x + TAP, height)
        if kind == "ntap1":
            self.box("NWell", self.x - 0.31, -0.31, self.x + TAP + 0.31, height + 0.31)
        else:
            self.box("pSD", self.x - 0.03, -0.03, self.x + TAP + 0.03, height + 0.03)
        xc = self.x + TAP / 2
        for index in range(int((height - 0.3) / 0.34 + 1e-6) + 1):
            for dx in (-0.2, 0.2):
                self.square("Cont", xc + dx, 0.15 + index * 0.34, 0.16)
        self.box("Metal1", xc - 0.35, 0.0, xc + 0.35, height)
        self.box("Metal1", xc - 0.08, height - 0.2, xc + 0.08, height + RISE)
        self._pad(net, xc, height + RISE)
        self.x += TAP
        self.last_tap = self.x

    def mos(self, kind, w, l, ng, drain, gate, source, bulk="vss", share=False, rows=1):
        """A kit transistor with its own tap, or in the well of the pMOS before it; even diffusions
        are the source, odd ones the drain. With rows, the fingers are stacked in blocks of that
        many rows instead, each block with its own tap."""
        if rows > 1:
            for block in range(ng // rows):
                self.stack(kind, w * rows / ng, [l], drain, gate, source, bulk, fingers=rows)
            return
        pieces = next(count for count in range(1, ng + 1)
                      if ng % count == 0 and (ng // count) * (l + 0.38) + 0.3 <= 16.0 or count == ng)
        if kind == "pmos" and pieces > 1:
            for piece in range(pieces):
                self.mos(kind, w / pieces, l, ng // pieces, drain, gate, source, bulk, share or piece > 0)
            return
        if share:
            self.x -= GAP - 0.8
            self.bridge = (self.x - 0.8, self.height)
        else:
            self.tap("ntap1" if kind == "pmos" else "ptap1", bulk, w / ng)
            self.x += 0.45 if kind == "pmos" else 0.35
        self.place(self.core.pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng), self.x, 0)
        finger, spans = w / ng, []
        # a finger narrower than a contact gets a dogbone: wider diffusions, gate further out
        offset = 0.34 if finger >= 0.3 else 0.37
        height = max(finger, 0.3)
        if self.bridge:
            self.box("NWell", self.bridge[0], -0.31, self.x, min(self.bridge[1], height) + 0.31)
            self.bridge = None
        self.height = height
        for index in range(ng + 1):
            strip = self.x + index * (l + 2 * offset - 0.3)
            self._riser(source if index % 2 == 0 else drain, strip, height)
            if index < ng:
                spans.append((strip + offset, strip + offset + l))
        self._gates(spans, height, gate)
        self.top = max(self.top, height + 0.31)
        self.x += ng * (l + 2 * offset - 0.3) + 0.3
        # another tap where the well has run on past the latch-up distance of the last one
        if kind == "pmos" and self.x - self.last_tap > 15.0:
            self.x += 0.45
            self.tap("ntap1", bulk, height)
        self.x += GAP


    def stack(self, kind, w, lengths, drain, gate, source, bulk="vss", fingers=1, inner=None):
        """Devices in series under one gate net. With one finger the strip is bare between gates;
        with several, the fingers are parallel rows whose diffusions are strapped in Metal1, and
        inner nodes named in inner are brought out to the channel as well."""
        finger = w / fingers
        pitch = max(finger, 0.3) + 0.4
        height = fingers * pitch - 0.4
        self.tap("ntap1" if kind == "pmos" else "ptap1", bulk, height)
        self.x += 0.45 if kind == "pmos" else 0.35
        if fingers > 1 or inner:
            return self._strapped(kind, finger, fingers, lengths, drain, gate, source, inner)
        # a strip narrower than a contact gets a dogbone: contact heads 0.3 wide, gates further out
        offset = 0.34 if w >= 0.3 else 0.37
        height = max(w, 0.3)
        length = 2 * offset + sum(lengths) + 0.24 * (len(lengths) - 1)
        if w >= 0.3:
            self.box("Activ", self.x, 0, self.x + length, w)
        else:
            self.box("Activ", self.x, (0.3 - w) / 2, self.x + length, (0.3 + w) / 2)
            self.box("Activ", self.x, 0, self.x + 0.3, 0.3)
            self.box("Activ", self.x + length - 0.3, 0, self.x + length, 0.3)
        self._well(kind, length, height)
        for x_left, net in ((self.x, drain), (self.x + length - 0.3, source)):
            self._contacts(x_left, height)
            self._riser(net, x_left, height)
        spans, edge = [], self.x + offset
        low, high = ((0, w) if w >= 0.3 else ((0.3 - w) / 2, (0.3 + w) / 2))
        for l in lengths:
            self.box("GatPoly", edge, low - 0.18, edge + l, high + 0.18)
            spans.append((edge, edge + l))
            edge += l + 0.24
        self._gates(spans, height, gate)
        self.top = max(self.top, height + 0.31)
        self.height = height
        self.x += length + GAP

    def _well(self, kind, length, height):
        if kind == "pmos":
            self.box("pSD", self.x - 0.18, -0.3, self.x + length + 0.18, height + 0.3)
            self.box("NWell", self.x - 0.31, -0.31, self.x + length + 0.31, height + 0.31)

    def _strapped(self, kind, finger, fingers, lengths, drain, gate, source, inner):
        # rows narrower than a contact get 0.3 um heads at every diffusion, like the kit's dogbone
        narrow = finger < 0.3
        row_height = max(finger, 0.3)
        pitch = row_height + 0.4
        height = fingers * pitch - 0.4
        space = 0.07 if narrow else 0.04                # diffusion of a contact to the next gate
        diffusions, gates, edge = [self.x], [], self.x
        for l in lengths:
            gates.append((edge + 0.3 + space, edge + 0.3 + space + l))
            edge = gates[-1][1] + space
            diffusions.append(edge)
        length = edge + 0.3 - self.x
        for index in range(fingers):
            y = index * pitch
            if narrow:
                self.box("Activ", self.x, y + (0.3 - finger) / 2, self.x + length, y + (0.3 + finger) / 2)
                for x_left in diffusions:
                    self.box("Activ", x_left, y, x_left + 0.3, y + 0.3)
            else:
                self.box("Activ", self.x, y, self.x + length, y + finger)
        self._well(kind, length, height)
        names = [drain] + list(inner or [None] * (len(lengths) - 1)) + [source]
        for x_left, net in zip(diffusions, names):
            for index in range(fingers):
                for count in range(int((row_height - 0.3) / 0.34 + 1e-6) + 1):
                    self.square("Cont", x_left + 0.15, index * pitch + 0.15 + count * 0.34, 0.16)
            if net is None:
                self.box("Metal1", x_left + 0.07, 0, x_left + 0.23, height)
            else:
                self._riser(net, x_left, height)
        for x1, x2 in gates:
            self.box("GatPoly", x1, -0.18, x2, height + 0.18)
        self._gates(gates, height, gate)
        self.top = max(self.top, height + 0.31)
        self.height = height
        self.x += length + GAP

class Plan:
    """Device calls kept in groups of shared wells, to be drawn in order or mirrored."""

    def __init__(self):
        self.groups = []

    def mos(self, *args, share=False, **keywords):
        if share:
            self.groups[-1].append(("mos", args, keywords))
        else:
            self.groups.append([("mos", args, keywords)])

    def stack(self, *args, **keywords):
        self.groups.append([("stack", args, keywords)])

    def draw(self, row, mirrored=False):
        for group in (reversed(self.groups) if mirrored else self.groups):
            for index, (method, args, keywords) in enumerate(reversed(group) if mirrored else group):
                if method == "mos":
                    keywords = dict(keywords, share=index > 0)
                getattr(row, method)(*args, **keywords)


class Core(Drawing):
    """Rows stacked with their channels, spines on the left, the capacitor array below."""

    def __init__(self, name, ports):
        layout = pya.Layout()
        layout.technology_name = "sg13g2"
        layout.dbu = 0.001
        layers = {key: layout.layer(*value) for key, value in LAYERS.items()}
        super().__init__(layout, layout.create_cell(name), layers)
        self.ports, self.rows, self.pcells = ports, [], {}
        self.external = []                 # (net, layer-3 wire end x, y) brought by the capacitor array

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", dict(params))
        return self.pcells[key]

    def row(self):
        self.rows.append(Row(self, f"{self.cell.name}_row{len(self.rows)}"))
        return self.rows[-1]

    def wire(self, layer, x1, y1, x2, y2):
        """A straight wire whose ends reach 0.05 past any cut placed on them."""
        half, end = WIRE / 2, 0.15
        if x1 == x2:
            self.box(layer, x1 - half, min(y1, y2) - end, x1 + half, max(y1, y2) + end)
        else:
            self.box(layer, min(x1, x2) - end, y1 - half, max(x1, x2) + end, y1 + half)

    def capacitors(self, pattern, x0, y0, gap=6.0):
        """cap_cmim units in rows of the pattern, bottom plates on vdda, top plates dropped into the
        column gap to their right; returns the top of the array."""
        unit = self.pcell("cmim", w=f"{UNIT}u", l=f"{UNIT}u")
        pitch = UNIT + gap
        nets = sorted({net for line in pattern for net in line})
        size = len(pattern)
        lines = {}
        for row, line in enumerate(pattern):
            y = y0 + (size - 1 - row) * pitch
            for column, net in enumerate(line):
                x = x0 + column * pitch
                self.place(unit, x, y)
                line_x = x + UNIT + 0.6 + 1.0 + nets.index(net) * 0.6
                middle = y + UNIT / 2
                self.box("TopMetal1", x + UNIT - 0.9, middle - 0.82, line_x + 0.63, middle + 0.82)
                self.square("TopVia1", line_x, middle, 0.42)
                self.square("Metal5", line_x, middle, 0.8)
                self.square("Via4", line_x, middle, CUT)
                self.square("Metal4", line_x, middle, 0.4)
                lines.setdefault(net, []).append((line_x, middle))
            # bottom plates of the row joined along its top edge
            self.box("Metal5", x0 - 2.6, y + UNIT - 0.4, x0 + (size - 1) * pitch + UNIT + 0.6, y + UNIT + 1.6)
        top = y0 + (size - 1) * pitch + UNIT + 1.6
        self.box("Metal5", x0 - 2.6, y0 - 0.6, x0 - 0.6, top)

        # collectors under the array
        for index, net in enumerate(nets + ["vdda"]):
            y_wire = y0 - 2.0 - index * PITCH * 1.25
            if net == "vdda":
                x_end = x0 - 1.6
                for cut, layer in (("Via4", "Metal4"), ):
                    self.square(cut, x_end, y0 - 0.1, CUT)
                    self.square(layer, x_end, y0 - 0.1, 0.4)
                self.wire("Metal4", x_end, y_wire, x_end, y0 - 0.1)
                self.square("Via3", x_end, y_wire, CUT)
            else:
                for line_x, middle in lines[net]:
                    self.wire("Metal4", line_x, y_wire, line_x, middle)
                    self.square("Via3", line_x, y_wire, CUT)
                x_end = max(line_x for line_x, _ in lines[net])
            self.external.append((net, x_end, y_wire))
        return top

    def tracks(self, nets, base):
        """Track heights of a channel's nets, and the number of track slots it takes."""
        tracks, slot = {}, 0
        for net in sorted(nets, key=lambda net: (net in SPACED, net)):
            if net in SPACED and slot > 0:
                slot += 1
            tracks[net] = base + slot * PITCH
            slot += 1
        return tracks, slot

    def finish(self, y_start):
        """Stack the rows upwards from y_start and wire every terminal to its net."""
        channels, y = [], y_start
        for row in self.rows:
            y += PITCH
            tracks, slots = self.tracks({net for net, _, _ in row.down}, y)
            y += slots * PITCH + 0.5 - row.bottom
            channels.append((tracks, [(net, x, y + yt) for net, x, yt in row.down]))
            self.place(row.cell, 0, y)
            base = y + row.top + 0.5
            tracks, slots = self.tracks({net for net, _, _ in row.up}, base)
            channels.append((tracks, [(net, x, y + yt) for net, x, yt in row.up]))
            y = base + slots * PITCH + 0.5

        # nets that leave their channel get a vertical spine near their own terminals; the nets
        # of the capacitor array keep theirs left of it, clear of its drop lines
        where, spans, ys = {}, {}, {}
        for index, (tracks, terminals) in enumerate(channels):
            for net, track_y in tracks.items():
                where.setdefault(net, set()).add(index)
                ys.setdefault(net, []).append(track_y)
                x_all = [x for other, x, _ in terminals if other == net]
                spans.setdefault(net, []).append((min(x_all), max(x_all)))
        for net, x_end, y_wire in self.external:
            where.setdefault(net, set()).add(-1)
            ys.setdefault(net, []).append(y_wire)
        spined = [net for net in sorted(where) if len(where[net]) > 1 or net in self.ports]
        outside = sorted(net for net in spined if -1 in where[net])
        spine_x, placed = {}, []
        for index, net in enumerate(outside):
            spine_x[net] = -1.0 - index * PITCH
        # each spine goes where the tracks that reach it are shortest in total
        length = lambda net, x: sum(max(high, x) - min(low, x) for low, high in spans[net])
        inside = sorted((min((x for span in spans[net] for x in span), key=lambda x: length(net, x)), net)
                        for net in spined if net not in spine_x)
        for wanted, net in inside:
            low, high = min(ys[net]) - 1.0, max(max(ys[net]), min(ys[net]) + 2.0) + 1.0
            for step in range(400):
                x = snap(wanted + PITCH * ((step + 1) // 2) * (1 if step % 2 else -1))
                if all(abs(x - other) >= PITCH or high < other_low or low > other_high
                       for other, other_low, other_high in placed):
                    break
            spine_x[net] = x
            placed.append((x, low, high))

        ends = {}
        for tracks, terminals in channels:
            for net, track_y in tracks.items():
                span = [x for n, x, _ in terminals if n == net] + ([spine_x[net]] if net in spine_x else [])
                middle, half = (min(span) + max(span)) / 2, max((max(span) - min(span)) / 2, 0.3)
                self.wire("Metal3", middle - half, track_y, middle + half, track_y)
                if net in spine_x:
                    self.square("Via3", spine_x[net], track_y, CUT)
                    ends.setdefault(net, []).append(track_y)
            for net, x, y_pad in terminals:
                self.wire("Metal2", x, y_pad, x, tracks[net])
                self.square("Via2", x, tracks[net], CUT)
        for net, x_end, y_wire in self.external:
            self.wire("Metal3", spine_x[net], y_wire, x_end, y_wire)
            self.square("Via3", spine_x[net], y_wire, CUT)
            ends.setdefault(net, []).append(y_wire)

        for net, x in spine_x.items():
            low = min(ends[net])
            high = max(max(ends[net]), low + 2.0)
            self.wire("Metal4", x, low, x, high)
            if net in self.ports:
                self.box("Metal4.pin", x - WIRE / 2, high - 1, x + WIRE / 2, high)
                self.cell.shapes(self.layers["Metal4.pin"]).insert(
                    pya.Text(net, pya.Trans(pya.Point(int(round(x * 1000)), int(round((high - 0.5) * 1000))))))
        return y


# CAPACITOR ARRAY
# Every half has one unit in each row and column, and the two halves of an LPF sit mirrored
# about the vertical axis, so gradients in both directions cancel.
ARRAY = [
    ["g1_p", "g2_p", "g2_n", "g1_n"],
    ["g2_p", "g1_p", "g1_n", "g2_n"],
    ["g2_n", "g1_n", "g1_p", "g2_p"],
    ["g1_n", "g2_n", "g2_p", "g1_p"],
]



# SIZES
# w, l and fingers exactly as in the schematic, because the thresholds of narrow fingers differ
# and LVS compares only the total width; the last figure is the number of rows in which the
# fingers are stacked
SIZES = {
    "lpf1": {
        "diode": (0.5, 4, 1, 1), "feed": (1, 8, 1, 1), "follower": (0.5, 4, 1, 1),
        "mirror_cascode": (6, 4, 12, 6), "replica": (40, 4, 80, 10), "pair": (0.5, 4, 1, 1),
        "reference": (0.5, 4, 1, 1), "sink_cascode": (0.3, 10, 1, 1),
        "upper_cascode": (0.15, 1), "sink": (1.2, 1), "foot": (0.15, 1),
    },
    "lpf2": {
        "diode": (8, 8, 8, 8), "feed": (8, 8, 8, 8), "follower": (4, 4, 8, 8),
        "mirror_cascode": (12, 4, 12, 6), "replica": (80, 8, 80, 10), "pair": (8, 8, 8, 8),
        "reference": (8, 8, 8, 8), "sink_cascode": (2.4, 10, 8, 8),
        "upper_cascode": (1.2, 8), "sink": (9.6, 8), "foot": (0.3, 1),
    },
}


def pmos(row, size, drain, gate, source, bulk, share=False):
    w, l, ng, rows = size
    row.mos("pmos", w, l, ng, drain, gate, source, bulk, share=share, rows=rows)


def half_signal(row, size, name, g, s, k, vq):
    """Integrator, the k and s mirrors and the splitter diode of one half, its s devices at the
    inner end next to the splitter."""
    local = lambda net: f"{name}.{net}"
    row.stack("nmos", 0.15, [0.13] * 4, local("foot"), "act", "vss")
    row.stack("nmos", 3.6, [0.13] * 12, local("kc"), local("kg"), local("foot"))
    row.stack("nmos", 3.6, [0.13] * 12, local("sc"), local("kg"), local("foot"))
    row.mos("nmos", 2, 5, 1, local("kg"), local("kg"), local("kc"))
    row.mos("nmos", 2, 5, 1, local("sd"), local("kg"), local("sc"))
    pmos(row, size["mirror_cascode"], local("km"), vq, k, k)

    # k and s mirrors side by side, then every device on s
    row.mos("nmos", 0.3, 10, 1, local("km"), local("km"), local("kg"))
    row.mos("nmos", 0.3, 10, 1, s, local("km"), local("sd"))
    row.mos("pmos", 0.5, 4, 1, local("foot"), s, g, g)
    pmos(row, size["follower"], "vss", s, local("sg"), local("sg"))
    pmos(row, size["diode"], s, local("sg"), "vdda", "vdda")
    pmos(row, size["feed"], local("sg"), "vbp", "vdda", "vdda", share=True)
    row.mos("pmos", 1, 8, 1, g, "vbp", "vdda", "vdda", share=True)


def half_precharge(row, size, name, g, vrp):
    """Clamp, precharge switch and the replica of the resting level of one half."""
    local = lambda net: f"{name}.{net}"
    row.mos("pmos", 0.15, 8, 1, g, "act", "vdda", "vdda")
    row.mos("pmos", 0.15, 0.5, 1, local("r"), "pre", "vdda", "vdda", share=True)
    pmos(row, size["replica"], local("r"), local("r"), "vdda", "vdda")
    row.mos("pmos", 0.15, 4, 1, g, "pre_b", local("r"), "vdda")
    row.mos("nmos", 0.15, 0.13, 1, local("r"), "pre", local("rs"))

    row.stack("nmos", 9.6, [0.13] * 4, local("rs"), vrp, "vss", fingers=8)


def splitter(row, size, name, sp, sn, vq, vsn, vsc):
    """Geometric-mean pair on the two splitter nodes and its Iq reference and sink."""
    local = lambda net: f"{name}.{net}"
    pmos(row, size["pair"], local("foot"), vq, sp, sp)
    pmos(row, size["pair"], local("foot"), vq, sn, sn)
    pmos(row, size["reference"], local("a"), local("ag"), "vdda", "vdda")
    pmos(row, size["feed"], local("ag"), "vbp", "vdda", "vdda", share=True)
    pmos(row, size["follower"], "vss", local("a"), local("ag"), local("ag"))
    pmos(row, size["reference"], vq, vq, local("a"), local("a"))
    w, fingers = size["upper_cascode"]
    row.stack("nmos", w, [0.13] * 2, vq, vsc, local("qd"), fingers=fingers)
    w, l, ng, rows = size["sink_cascode"]
    row.mos("nmos", w, l, ng, local("qd"), vsn, local("qc"), rows=rows)
    w, fingers = size["sink"]
    row.stack("nmos", w, [0.13] * 16, local("qc"), vsn, local("foot"), fingers=fingers)
    w, fingers = size["foot"]
    row.stack("nmos", w, [0.13] * 4, local("foot"), "act", "vss", fingers=fingers)


def replica_line(row, name, vrp):
    """Ten pU into a one-finger diode of the replica sink's geometry, on while pre is high."""
    local = lambda net: f"{name}.{net}"
    row.mos("pmos", 10, 8, 10, local("rl"), "vbp", "vdda", "vdda", rows=10)
    row.mos("pmos", 0.15, 0.5, 1, vrp, "pre_b", local("rl"), "vdda")
    row.mos("nmos", 0.15, 0.13, 1, vrp, "pre_b", "vss")
    row.stack("nmos", 1.2, [0.13] * 4, vrp, vrp, "vss")


def sink_line(row, size, name, vsn, vsc):
    """The Iq sink's line, a copy of the sink itself fed by as many pU as the sink has fingers."""
    local = lambda net: f"{name}.{net}"
    pmos(row, size["feed"], vsc, "vbp", "vdda", "vdda")
    w, fingers = size["upper_cascode"]
    row.stack("nmos", w, [0.13] * 2, vsc, vsc, vsn, fingers=fingers)
    w, l, ng, rows = size["sink_cascode"]
    row.mos("nmos", w, l, ng, vsn, vsn, local("lc"), rows=rows)
    w, fingers = size["sink"]
    row.stack("nmos", w, [0.13] * 16, local("lc"), vsn, "vss", fingers=fingers)


def lpf(core, name, g, s, k, downwards=False):
    """One LPF in two rows, each with its halves mirrored about the middle."""
    size = SIZES[name]
    vq, vsn, vsc, vrp = f"{name}.vq", f"{name}.vsn", f"{name}.vsc", f"{name}.vrp"
    if downwards:
        shared, signal = core.row(), core.row()
    else:
        signal, shared = core.row(), core.row()
    for half, mirrored in ((0, False), (1, True)):
        side = f"{name}.{('plus', 'minus')[half]}"
        plan = Plan()
        half_signal(plan, size, side, g[half], s[half], k[half], vq)
        plan.draw(signal, mirrored)
        plan = Plan()
        half_precharge(plan, size, side, g[half], vrp)
        plan.draw(shared, mirrored)
        if half == 0:
            splitter(shared, size, name, s[0], s[1], vq, vsn, vsc)
            sink_line(shared, size, name, vsn, vsc)
            replica_line(shared, name, vrp)


def taps(core):
    """The input, b and output taps of the core level."""
    first = core.row()
    for drain, wide, narrow in (("k1_p", "g2_p", "gin_n"), ("s1_p", "g2_n", "gin_p"),
                                ("k1_n", "g2_n", "gin_p"), ("s1_n", "g2_p", "gin_n")):
        first.mos("pmos", 8, 8, 8, drain, wide, "vdda", "vdda", rows=8)
        first.mos("pmos", 4, 8, 4, drain, narrow, "vdda", "vdda", rows=4)

    # b taps in two blocks of ten fingers each, ABCD DCBA, so the ratio holds across gradients;
    # the splitter nets and their input taps take the middle, to keep their tracks short
    second = core.row()
    pieces = [("k2_p", "g1_n"), ("k2_n", "g1_p"), ("s2_p", "g1_p"), ("s2_n", "g1_n")]
    for drain, gate in pieces:
        second.mos("pmos", 5, 4, 10, drain, gate, "vdda", "vdda", rows=10)
    for drain, gate in (("k2_p", "gin_p"), ("s2_p", "gin_n"), ("s2_n", "gin_p"), ("k2_n", "gin_n")):
        second.mos("pmos", 4, 8, 4, drain, gate, "vdda", "vdda", rows=4)
    for drain, gate in pieces[::-1]:
        second.mos("pmos", 5, 4, 10, drain, gate, "vdda", "vdda", rows=10)
    for copy, output, gate in (("out_p", "iout_p", "g2_p"), ("out_n", "iout_n", "g2_n")):
        second.mos("pmos", 8, 8, 8, copy, gate, "vdda", "vdda", rows=8)
        second.mos("pmos", 1, 0.5, 1, output, "act_b", copy, "vdda")


def write(core, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    core.layout.write(path)


PORTS = ["vdda", "vss", "vbp", "act", "act_b", "pre", "pre_b", "gin_p", "gin_n",
         "iout_p", "iout_n", "g2_p", "g2_n"]

if __name__ == "__main__":
    core = Core("coch_core", PORTS)
    array_top = core.capacitors(ARRAY, 3.0, 0.0)
    lpf(core, "lpf1", ("g1_p", "g1_n"), ("s1_p", "s1_n"), ("k1_p", "k1_n"))
    taps(core)
    lpf(core, "lpf2", ("g2_p", "g2_n"), ("s2_p", "s2_n"), ("k2_p", "k2_n"), downwards=True)
    core.finish(array_top + 4.0)
    write(core, globals().get("out", "build/layout/coch_core.gds"))
