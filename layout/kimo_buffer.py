#!/usr/bin/env python3
"""Draws the kimo_buffer core with gdstk: python3 layout/kimo_buffer.py build/gds/kimo_buffer.gds"""

import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]

# device table: type, W, L (um), drawn fingers, drain, gate, source
DEVICES = {
    "MN1": ("n", 12, 8, 4, "f2", "inp", "csn"),
    "MN2": ("n", 12, 8, 4, "f1", "inn", "csn"),
    "MNT1": ("n", 2, 8, 1, "ct", "vbn", "vss"),
    "MNTS": ("n", 2, 0.5, 1, "csn", "iso_b", "ct"),
    "MP1": ("p", 30, 8, 4, "g2", "inp", "csp"),
    "MP2": ("p", 30, 8, 4, "g1", "inn", "csp"),
    "MPT1": ("p", 8, 4, 2, "pt", "vbp", "vdd2"),
    "MPTS": ("p", 4, 0.5, 1, "csp", "iso", "pt"),
    "MP5": ("p", 14, 8, 2, "f1", "x1", "vdd2"),
    "MP6": ("p", 14, 8, 2, "f2", "x1", "vdd2"),
    "MP7": ("p", 12, 1, 3, "x1", "vbpc", "f1"),
    "MP8": ("p", 12, 1, 3, "pm", "vbpc", "f2"),
    "MPCS": ("p", 4, 0.5, 1, "pup", "iso", "pm"),
    "MPEQ": ("p", 1, 0.5, 1, "f2", "iso_b", "f1"),
    "MPS": ("p", 4, 16, 1, "vs", "vbp", "vdd2"),
    "MNS": ("n", 2, 16, 1, "vs", "vs", "vss"),
    "MN5": ("n", 16, 16, 2, "g1", "vs", "vss"),
    "MN6": ("n", 16, 16, 2, "g2", "vs", "vss"),
    "MN7": ("n", 2, 1, 1, "y1", "vbnc", "g1"),
    "MN8": ("n", 2, 1, 1, "pn", "vbnc", "g2"),
    "MNCS": ("n", 2, 0.5, 1, "pdn", "iso_b", "pn"),
    "MNEQ": ("n", 1, 0.5, 1, "g2", "iso", "g1"),
    "MN9": ("n", 6, 2, 3, "x1", "vabn", "y1"),
    "MPFS": ("p", 2, 0.5, 1, "ft", "iso", "pup"),
    "MP10": ("p", 4, 2, 1, "fb", "vabp", "ft"),
    "MN10": ("n", 2, 2, 1, "ft", "vabn", "fb"),
    "MNFS": ("n", 1, 0.5, 1, "pdn", "iso_b", "fb"),
    "MNB5": ("n", 2, 2, 1, "vabn", "vabn", "ab2"),
    "MNB6": ("n", 1, 1, 2, "ab2", "ab2", "vss"),
    "MPB8": ("p", 4, 2, 1, "vabp", "vabp", "ab4"),
    "MPB9": ("p", 2, 1, 2, "ab4", "ab4", "vdd2"),
    "MPD1": ("p", 48, 1, 48, "out", "pup", "vdd2"),
    "MND1": ("n", 24, 1, 48, "out", "pdn", "vss"),
    "MPISW": ("p", 2, 0.5, 1, "pup", "iso_b", "vdd2"),
    "MNISW": ("n", 1, 0.5, 1, "pdn", "iso", "vss"),
    "MPL": ("p", 9, 4, 3, "xr", "vbp", "vdd2"),
    "MPC": ("p", 1, 1, 1, "na", "pup", "xr"),
    "MNTH": ("n", 1, 10, 1, "na", "vbn", "vss"),
    "MNAD": ("n", 0.5, 1, 1, "na", "na", "vss"),
    "MNT1A": ("n", 5, 1, 10, "csn", "na", "vss"),
    "MNT1B": ("n", 5, 1, 10, "pc", "na", "vss"),
    "MPCD": ("p", 2, 1, 2, "pc", "pc", "vdd2"),
    "MPF1": ("p", 1, 1, 1, "m1", "pc", "vdd2"),
    "MPF2": ("p", 1, 1, 1, "f2", "pc", "vdd2"),
    "MNL": ("n", 2.6, 8, 1, "yf", "vbn", "vss"),
    "MNC": ("n", 0.5, 1, 1, "pa", "pdn", "yf"),
    "MPTH": ("p", 2, 4, 1, "pa", "vbp", "vdd2"),
    "MPAD": ("p", 1, 1, 1, "pa", "pa", "vdd2"),
    "MPT1A": ("p", 10, 1, 10, "csp", "pa", "vdd2"),
    "MPT1B": ("p", 10, 1, 10, "nc", "pa", "vdd2"),
    "MNCD": ("n", 1, 1, 2, "nc", "nc", "vss"),
    "MNG1": ("n", 0.5, 1, 1, "g1", "nc", "vss"),
    "MNG2": ("n", 0.5, 1, 1, "g2", "nc", "vss"),
    "MPF1C": ("p", 20, 0.5, 5, "f1", "x1", "m1"),
    "MGC1": ("n", 2, 1, 1, "g1", "g1", "vss"),
    "MGC2": ("n", 2, 1, 1, "g2", "g2", "vss"),
}

# Miller capacitors, left to right under both columns: top plate, bottom plate, W, L (um).
# The first takes the width that the others leave, with the length that keeps its area.
CAPACITORS = {
    "CC1": ("f2", "out", 29, 29),
    "CC2": ("g2", "out", 12, 12),
}

PORTS = "inp inn out iso iso_b vbn vbnc vbp vbpc vabn vabp vdd2 vss".split()
# inner nets labelled too, so that a deck may still reach them in a faulty copy
INNER = ["pup", "pdn"]

# A dummy (D) takes the length of the device beside it.

# rows from the bottom up: a name, islands of fingers split by |, where D is a dummy, then the
# nets of the m2 tracks above the row (sources and drains) and below it (gates)
PMOS_ROWS = [
    ("mirror_a", "MP7 MP7 MP7 | MP5 MP6 | MP8 MP8 MP8 MPCS", ["f1", "vdd2", "f2", "pm", "pup"], ["x1", "vbpc", "iso"]),
    "tap",
    ("mirror_b", "MP6 MP5 | MPFS | MPF1C MPF1C MPF1C MPF1C MPF1C | MPEQ", ["f2", "vdd2", "f1", "ft", "pup", "m1"], ["x1", "iso", "iso_b"]),
    ("pdrive_a", "MPD1 " * 12 + "| D MPC D | " + "MPD1 " * 12, ["vdd2", "out", "na", "xr"], ["pup"]),
    ("pdrive_b", "MPD1 " * 12 + "MPB9 MPB9 " + "MPD1 " * 12 + "| MPISW", ["out", "vdd2", "ab4"], ["pup", "iso_b"]),
    "tap",
    ("pcopy", "MPAD" + " MPT1A" * 10 + " MPT1B" * 10 + " | MPF1 MPCD MPCD MPF2", ["vdd2", "csp", "nc", "m1", "f2"], ["pa", "pc"]),
    ("pair_a", "D MP1 MP1 MP2 MP2 D", ["csp", "g2", "g1"], ["inp", "inn"]),
    ("pair_b", "D MP2 MP2 MP1 MP1 D", ["g1", "g2", "csp"], ["inn", "inp"]),
    "tap",
    ("tails", "MPTS MPT1 MPT1 | MPL MPL MPL | MPTH | MPS", ["xr", "csp", "pt", "vdd2", "pa", "vs"], ["vbp", "iso"]),
]
NMOS_ROWS = [
    ("sources_a", "MN9 MN9 MN9 MN7 | MN5 MN6 | MN8 MNCS", ["x1", "y1", "g1", "vss", "g2", "pn", "pdn"], ["vabn", "vbnc", "vs", "iso_b"]),
    "tap",
    ("sources_b", "MGC2 MGC1 | MN6 MN5 | MNB5 | MN10 | MNFS | MNEQ", ["g2", "vss", "g1", "ab2", "ft", "fb", "pdn"], ["vs", "vabn", "iso_b", "iso"]),
    ("ndrive_a", "MND1 " * 12 + "| D MNC D | " + "MND1 " * 12, ["vss", "out", "pa", "yf"], ["pdn"]),
    ("ndrive_b", "MND1 " * 12 + "MNB6 MNB6 " + "MND1 " * 12 + "| MNISW", ["out", "vss", "ab2"], ["pdn", "iso"]),
    "tap",
    ("ncopy", "MNAD" + " MNT1A" * 10 + " MNT1B" * 10 + " | MNG1 MNCD MNCD MNG2", ["vss", "csn", "pc", "g1", "g2"], ["na", "nc"]),
    ("npair_a", "D MN1 MN1 MN2 MN2 D", ["csn", "f2", "f1"], ["inp", "inn"]),
    ("npair_b", "D MN2 MN2 MN1 MN1 D", ["f1", "f2", "csn"], ["inn", "inp"]),
    "tap",
    ("ntails", "MNTS MNT1 | MNL | MNTH | MNS", ["csn", "ct", "vss", "yf", "na", "vs"], ["vbn", "iso_b"]),
]

# pmos devices in wells of their own, tied to their sources, above the nmos column and
# routed with it: a name, the device, its well, the tracks above and below, the x (um)
# of the ring's left edge from the column's first diffusion
WELLS = [
    ("float", "MP10", "ft", ["fb", "ft"], ["vabp"], 2.0),
    ("replica", "MPB8", "ab4", ["ab4"], ["vabp"], 15.0),
]
WELL_GAP = 1400     # p+ ring to an n-well of its own
WELL_SPACE = 2000   # between n-wells on different nets

# m3 straps that join a net's tracks in one column, at x (um) from the column's first diffusion.
# Nets that share an x lie at different heights.
STRAPS = {
    "p": {
        "f2": 36.2, "g1": 27.1, "x1": 35.5, "ft": 26.4, "iso_b": 29.2, "pa": 35.5, "f1": 34.8, "nc": 25.7, "inn": 25.0,
        "na": 34.1, "pc": 24.3, "inp": 23.6, "iso": 29.9, "g2": 33.4, "out": 32.7,
        "m1": 32.0, "ab4": 28.5, "pup": 31.3, "csp": 31.3, "xr": 30.6, "vs": 27.8,
    },
    "n": {
        "g2": 0.2, "x1": 0.9, "iso_b": 7.9, "pa": 0.9, "nc": 5.8, "inn": 13.5, "y1": 1.6, "na": 1.6,
        "g1": 2.3, "f1": 3.0, "vabn": 3.0, "iso": 8.6, "pc": 3.7, "inp": 14.2, "f2": 4.4, "pdn": 4.4,
        "out": 5.1, "ab2": 9.3, "vbn": 5.8, "yf": 6.5, "csn": 7.2,
        "vs": 10.0, "ft": 10.7, "fb": 11.4, "vabp": 12.1, "ab4": 12.8,
    },
}

# m4 bridges between the columns' straps, at y (um) above the rings' lower edge
BRIDGES = {
    "x1": 5.17, "ft": 12.51, "vs": 13.26, "iso_b": 14.01, "iso": 14.76, "ab4": 15.51, "out": 19.67, "na": 20.98,
    "pa": 21.73, "f1": 22.48, "pc": 25.32, "nc": 26.07, "f2": 30.34, "inn": 32.04, "inp": 32.79, "g1": 33.54,
    "g2": 34.29,
}

# layers
NWELL, DIFF, TAP, POLY, LICON, LI, MCON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44)
M1, VIA1, M2, VIA2, M3, VIA3, M4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
CAPM, NSDM, PSDM, NPC, HVI, HVNTM = (89, 44), (93, 44), (94, 20), (95, 20), (75, 20), (125, 20)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

# rules and pitches used here, in nm
SD = 290            # source or drain between gates, one contact wide
TRACK = 500         # m2 track pitch
TRACK_W = 280
COLUMN_GAP = 800    # n-well to p+ ring
STRAP_W = 400
PAD_Y = -365        # centre of the gate contacts below the diffusion
ISLAND_GAP = 300
ROW_GAP = 300
RING = 290
RING_SPACE = 400    # diffusion to a tap
WELL_OVER_TAP = 330


def nm(value):
    return int(round(value * 1000))


class Drawing:
    def __init__(self):
        self.shapes = []    # (layer, x0, y0, x1, y1)
        self.nets = []      # (layer, x0, y0, x1, y1, net) of the wires, for tracing a short
        self.labels = []

    def box(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.shapes.append((layer, x0, y0, x1, y1))
        if net is not None:
            self.nets.append((layer, x0, y0, x1, y1, net))

    def centred(self, layer, x, y, width, height, net=None):
        self.box(layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2, net)

    def via1(self, x, y, net):
        self.centred(VIA1, x, y, 150, 150)
        self.centred(M1, x, y, 260, 320, net)

    def via2(self, x, y, net):
        self.centred(VIA2, x, y, 200, 200)
        self.centred(M3, x, y, 400, 400, net)

    def label(self, layer, x, y, text):
        self.labels.append((LABEL[layer], x, y, text))

    def write(self, path, name):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = library.new_cell(name)
        for (layer, datatype), x0, y0, x1, y1 in self.shapes:
            cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer, datatype=datatype))
        for (layer, datatype), x, y, text in self.labels:
            cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer, texttype=datatype))
        path.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(path)


class Row:
    """One row of fingers on islands of diffusion, gates contacted below, tracks on m2 above and below."""

    def __init__(self, kind, name, spec, top, bottom):
        self.kind, self.name, self.top, self.bottom = kind, name, top, bottom
        self.islands = [self.orient(part.split()) for part in spec.split("|")]
        self.width = max(width for width, _ in self.islands)
        self.length = sum(self.island_length(fingers) for _, fingers in self.islands) + ISLAND_GAP * (len(self.islands) - 1)
        if self.width >= TRACK * len(top) + 200:
            self.top_y = {net: self.width - 250 - TRACK * n for n, net in enumerate(top)}
        else:
            self.top_y = {net: self.width + 450 + TRACK * n for n, net in enumerate(top)}
        self.bottom_y = {net: PAD_Y - TRACK * (n + 1) for n, net in enumerate(bottom)}
        self.low = min(self.bottom_y.values(), default=PAD_Y) - 160
        self.high = max([self.width + 130] + [y + 160 for y in self.top_y.values()])

    @staticmethod
    def island_length(fingers):
        return SD + sum(nm(length) + SD for _, length, _ in fingers)

    def orient(self, names):
        """Each finger as (device, L, (left, gate, right)), turned so that neighbours share their diffusion."""
        def beside(at):
            for step in (1, -1):
                k = at + step
                while 0 <= k < len(names):
                    if names[k] != "D":
                        return DEVICES[names[k]][2]
                    k += step
            raise SystemExit(f"layout: the dummies {' '.join(names)} have no device beside them")

        def fit(at, left):
            if at == len(names):
                return []
            name = names[at]
            if name == "D":
                rest = fit(at + 1, left)
                if rest is None:
                    return None
                net = left or rest[0][2][0]
                return [("D", beside(at), (net, net, net))] + rest
            kind, _, length, _, drain, gate, source = DEVICES[name]
            if kind != self.kind:
                raise SystemExit(f"layout: {name} is not a {self.kind}fet")
            for nets in ((source, gate, drain), (drain, gate, source)):
                if left is None or nets[0] == left:
                    rest = fit(at + 1, nets[2])
                    if rest is not None:
                        return [(name, length, nets)] + rest
            return None

        fingers = fit(0, None)
        if fingers is None:
            raise SystemExit(f"layout: the fingers {' '.join(names)} share no diffusion in that order")
        widths = {DEVICES[name][1] / DEVICES[name][3] for name, _, _ in fingers if name != "D"}
        if len(widths) != 1:
            raise SystemExit(f"layout: the fingers {' '.join(names)} differ in width")
        return nm(widths.pop()), fingers

    def draw(self, art, x, y):
        """Draw with the diffusion's lower left corner at (x, y); return the via1 on m2 tracks as {net: [(x, y)]}."""
        self.x, self.y = x, y
        reach = {}
        pads = []
        at = x
        for width, fingers in self.islands:
            start = at
            regions = [fingers[0][2][0]] + [nets[2] for _, _, nets in fingers]
            centres = []
            cursor = at
            gates = []
            for n, (name, length, nets) in enumerate(fingers):
                centres.append(cursor + SD // 2)
                cursor += SD
                gates.append((cursor, nm(length), nets[1], name))
                cursor += nm(length)
            centres.append(cursor + SD // 2)
            cursor += SD
            art.box(DIFF, start, y, cursor, y + width)
            at = cursor + ISLAND_GAP

            # gates: poly, contact below, m1 down to the track or tied to a neighbour
            for n, (left, length, net, name) in enumerate(gates):
                art.box(POLY, left, y - 540, left + length, y + width + 130)
                middle = left + length // 2
                art.centred(LICON, middle, y + PAD_Y, 170, 170)
                art.box(LI, middle - 85, y - 540, middle + 85, y - 190)
                art.centred(MCON, middle, y + PAD_Y, 170, 170)
                if net in self.bottom_y:
                    track = y + self.bottom_y[net]
                    art.box(M1, middle - 115, track, middle + 115, y - 220, net)
                    pads.append((net, middle, track))
                elif net == tied_net(regions[n]):
                    art.box(M1, centres[n], y - 510, middle + 115, y - 220, net)
                    regions[n] = (net, "tie")
                elif net == tied_net(regions[n + 1]):
                    art.box(M1, middle - 115, y - 510, centres[n + 1], y - 220, net)
                    regions[n + 1] = (net, "tie")
                else:
                    raise SystemExit(f"layout: the gate net {net} of {name} has no track in its row")
            art.box(NPC, gates[0][0] + gates[0][1] // 2 - 185, y - 550, gates[-1][0] + gates[-1][1] // 2 + 185, y - 180)

            # sources and drains: contacts, li and m1 up or down to a track
            count = max(1, (width - 160 - 170) // 340 + 1)
            span = (count - 1) * 340 + 170
            first = y + (width - span) // 2 // 5 * 5
            low, high = first - 80, first + span + 80
            if high - low < 350:
                low, high = (low + high) // 2 - 175, (low + high) // 2 + 175
            mcons = max(1, (high - low - 170) // 360 + 1)
            mcon_span = (mcons - 1) * 360 + 170
            mcon_first = (low + high - mcon_span) // 2 // 5 * 5
            for region, centre in zip(regions, centres):
                tied = isinstance(region, tuple)
                net = region[0] if tied else region
                for k in range(count):
                    art.centred(LICON, centre, first + 85 + 340 * k, 170, 170)
                art.box(LI, centre - 85, low, centre + 85, high)
                for k in range(mcons):
                    art.centred(MCON, centre, mcon_first + 85 + 360 * k, 170, 170)
                bottom, top = mcon_first - 60, mcon_first + mcon_span + 60
                if tied:
                    bottom = min(bottom, y - 510)
                if net in self.top_y:
                    track = y + self.top_y[net]
                elif net in self.bottom_y:
                    track = y + self.bottom_y[net]
                elif tied:
                    track = None
                else:
                    raise SystemExit(f"layout: the diffusion net {net} has no track in its row")
                if track is not None:
                    pads.append((net, centre, track))
                    bottom, top = min(bottom, track - 160), max(top, track + 160)
                art.box(M1, centre - 115, bottom, centre + 115, top, net)

        for net, px, py in pads:
            art.via1(px, py, net)
            reach.setdefault(net, []).append((px, py))
        # join neighbouring via pads of one net on one track
        for net in reach:
            for py in {py for _, py in reach[net]}:
                xs = sorted(px for px, yy in reach[net] if yy == py)
                for a, b in zip(xs, xs[1:]):
                    if b - a < 260 + 400:
                        art.box(M1, a, py - 160, b, py + 160, net)
        self.end = at - ISLAND_GAP
        return reach


def tied_net(region):
    return region[0] if isinstance(region, tuple) else region


def draw_ring(art, kind, x0, y0, x1, y1, net, strips=()):
    """A tap ring (p+ in the substrate, n+ in a well) with horizontal tap strips at the heights given."""
    implant = PSDM if kind == "p" else NSDM
    sides = [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1), (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)]
    sides += [(x0, s, x1, s + RING) for s in strips]
    for bx0, by0, bx1, by1 in sides:
        art.box(TAP, bx0, by0, bx1, by1)
        art.box(implant, bx0 - 125, by0 - 125, bx1 + 125, by1 + 125)
        art.box(M1, bx0, by0, bx1, by1, net)
        horizontal = bx1 - bx0 > by1 - by0
        if horizontal:
            art.box(LI, bx0 + 60, by0 + 60, bx1 - 60, by1 - 60)
            a, b = bx0 + RING + 250, bx1 - RING - 250
        else:
            art.box(LI, bx0 + 60, by0 + 60, bx1 - 60, by1 - 60)
            a, b = by0 + RING + 250, by1 - RING - 250
        for pitch, layer in ((340, LICON), (360, MCON)):
            count = (b - a - 170) // pitch + 1
            offset = (b - a - ((count - 1) * pitch + 170)) // 2 // 5 * 5
            for k in range(count):
                c = a + offset + 85 + pitch * k
                if horizontal:
                    art.centred(layer, c, (by0 + by1) // 2, 170, 170)
                else:
                    art.centred(layer, (bx0 + bx1) // 2, c, 170, 170)


def stack(art, kind, specs, x0, y0=0, well=None):
    """Rows bottom-up inside a tap ring whose outer lower left corner is (x0, y0); a pmos
    stack's ring and well go on the net well, vdd2 unless given."""
    rows = [spec if spec == "tap" else Row(kind, *spec) for spec in specs]
    inner = x0 + RING + RING_SPACE
    x1 = inner + max(row.length for row in rows if row != "tap") + RING_SPACE + RING
    cursor, strips, placed = y0 + RING + RING_SPACE, [], []
    for row in rows:
        if row == "tap":
            strips.append(cursor + 100)
            cursor += 100 + RING + RING_SPACE
            continue
        y = cursor - row.low
        row.tracks = row.draw(art, inner, y)
        implant = NSDM if kind == "n" else PSDM
        art.box(implant, inner - 125, y - 125, row.end + 125, y + row.width + 125)
        if kind == "n":
            art.box(HVNTM, inner - 185, y - 185, row.end + 185, y + row.width + 185)
        placed.append(row)
        cursor = y + row.high + ROW_GAP
    y1 = cursor + 100 + RING
    draw_ring(art, "p" if kind == "n" else "n", x0, y0, x1, y1, "vss" if kind == "n" else well or "vdd2", strips)
    if kind == "p":
        art.box(NWELL, x0 - WELL_OVER_TAP, y0 - WELL_OVER_TAP, x1 + WELL_OVER_TAP, y1 + WELL_OVER_TAP)
    return placed, (x0, y0, x1, y1), inner


def via3(art, x, y, net):
    art.centred(VIA3, x, y, 200, 200)
    art.centred(M3, x, y, 400, 400, net)
    art.centred(M4, x, y, 400, 400, net)


def capacitors(art, pbox, nbox, straps, spans):
    """The Miller capacitors side by side under both columns, on one bottom plate."""
    left, right, top = pbox[0], nbox[2], -800
    link = 600
    names = list(CAPACITORS)
    widths = {name: nm(CAPACITORS[name][2]) for name in names[1:]}
    widths[names[0]] = right - left - 600 - 840 * (len(names) - 1) - sum(widths.values())
    lengths = {name: nm(w * l / (widths[name] / 1000)) // 10 * 10 for name, (_, _, w, l) in CAPACITORS.items()}
    art.box(M3, left, top - 600 - max(lengths.values()), right, top, "out")
    x = left + 300
    for name in names:
        plate = CAPACITORS[name][0]
        x0, y1 = x, top - 300
        x1, y0 = x0 + widths[name], y1 - lengths[name]
        art.box(CAPM, x0, y0, x1, y1)
        art.box(M4, x0, y0, x1, y1, plate)
        for vx in range(x0 + 400, x1 - 399, 800):
            for vy in range(y0 + 400, y1 - 399, 800):
                art.centred(VIA3, vx, vy, 200, 200)

        # m4 from the foot of the lower of the net's straps across to the plate and down onto it
        side = min(straps, key=lambda side: min(spans[side, plate]))
        strap = straps[side][plate]
        spans[side, plate].append(link)
        via3(art, strap, link, plate)
        reach = min(max(strap, x0 + 300), x1 - 300)
        art.box(M4, strap - 200, link - 200, reach + 200, link + 200, plate)
        art.box(M4, reach - 300, y1 - 100, reach + 300, link + 200, plate)
        x = x1 + 840
    spans["n", "out"].append(top - 200)


def build():
    art = Drawing()
    pmos, pbox, pleft = stack(art, "p", PMOS_ROWS, 0)
    nmos, nbox, nleft = stack(art, "n", NMOS_ROWS, pbox[2] + WELL_OVER_TAP + COLUMN_GAP)
    sides = {"p": (pmos, pbox, pleft), "n": (nmos, nbox, nleft)}
    wells = []
    for name, device, net, top, bottom, x in WELLS:
        rows, box, _ = stack(art, "p", [(name, device, top, bottom)], nleft + nm(x), nbox[3] + WELL_GAP, net)
        nmos += rows
        wells.append((box, net))
    for (a, _), (b, _) in zip(wells, wells[1:]):
        if b[0] - a[2] < WELL_SPACE + 2 * WELL_OVER_TAP:
            raise SystemExit("layout: the own wells are too close")

    # tracks of each side: (net, y, [x of its via1])
    tracks = {side: [] for side in sides}
    for side, (rows, _, _) in sides.items():
        for row in rows:
            for net, points in row.tracks.items():
                for y in sorted({py for _, py in points}):
                    tracks[side].append((net, y, [px for px, py in points if py == y]))
    nets = {side: {net for net, _, _ in found} for side, found in tracks.items()}

    # straps and bridges
    straps = {side: {net: sides[side][2] + nm(x) for net, x in STRAPS[side].items()} for side in sides}
    spans = {(side, net): [y for n, y, _ in tracks[side] if n == net] for side in sides for net in straps[side]}
    for side in sides:
        for net in nets[side] - set(straps[side]) - {"vdd2", "vss"}:
            count = sum(1 for n, _, _ in tracks[side] if n == net)
            if count > 1:
                raise SystemExit(f"layout: {net} has {count} tracks in the {side} column and no strap")
    for net in nets["p"] & nets["n"]:
        if net not in BRIDGES:
            raise SystemExit(f"layout: {net} is in both columns and has no bridge")
    for net, y in BRIDGES.items():
        y = nm(y)
        for side in sides:
            spans[side, net].append(y)
            via3(art, straps[side][net], y, net)
        art.box(M4, straps["p"][net], y - 200, straps["n"][net], y + 200, net)

    # m2 tracks out to their straps and to the ring
    for side, (_, box, _) in sides.items():
        for net, y, xs in tracks[side]:
            xs = list(xs)
            if net in straps[side]:
                xs.append(straps[side][net])
                art.via2(straps[side][net], y, net)
            if (side, net) in (("p", "vdd2"), ("n", "vss")):
                ring = box[2] - RING // 2 if side == "p" else box[0] + RING // 2
                xs.append(ring)
                art.via1(ring, y, net)
            for well, well_net in wells:
                # the well's tap ring on its source, on the side that faces the strap
                if side == "n" and net == well_net and well[1] < y < well[3]:
                    ring = well[2] - RING // 2 if well[0] < straps[side][net] else well[0] + RING // 2
                    xs.append(ring)
                    art.via1(ring, y, net)
            art.box(M2, min(xs) - 200, y - TRACK_W // 2, max(xs) + 200, y + TRACK_W // 2, net)
    capacitors(art, pbox, nbox, straps, spans)
    for (side, net), ys in spans.items():
        x, low, high = straps[side][net], min(ys) - 200, max(ys) + 200
        grow = (max(0, 700 - (high - low)) + 9) // 10 * 5    # m3 least area
        art.box(M3, x - STRAP_W // 2, low - grow, x + STRAP_W // 2, high + grow, net)

    # port labels on a track of each port, the supplies on their rings
    for port in PORTS + INNER:
        if port in ("vdd2", "vss"):
            box = pbox if port == "vdd2" else nbox
            art.label(M1, (box[0] + box[2]) // 2, box[1] + RING // 2, port)
            continue
        side = "p" if port in nets["p"] else "n"
        net, y, xs = next(track for track in tracks[side] if track[0] == port)
        art.label(M2, xs[0], y, port)

    # one thick-oxide mark over the whole block, so that its edge crosses no device
    xs = [shape[1] for shape in art.shapes] + [shape[3] for shape in art.shapes]
    ys = [shape[2] for shape in art.shapes] + [shape[4] for shape in art.shapes]
    art.box(HVI, min(xs) - 200, min(ys) - 200, max(xs) + 200, max(ys) + 200)
    return art


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "kimo_buffer.gds"
    art = build()
    art.write(out, "kimo_buffer")


if __name__ == "__main__":
    main()
