#!/usr/bin/env python3
"""Draws motra_pamp_core with klayout.db: pamp_core.py [GDS] [--png PNG]."""

import os
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

# device sizes of spice/motra_pamp_core.spice, um
NMOSCAP_W, NMOSCAP_L = 16.0, 2.0
PMOSCAP_W, PMOSCAP_L = 32.0, 2.0
TRIM_UNIT_W = {"n": 0.42, "p": 0.84}
TRIM_L = 0.15
SWITCH_W = (0.42, 0.42, 0.42, 0.84, 1.68)
SWITCH_L = 0.15
CDEG_SIDE = {"n": 54.8, "p": 31.6}

# drawing choices
NMOSCAP_FINGERS, PMOSCAP_FINGERS = 4, 8
BITS = len(SWITCH_W)
SLOTS = 35           # trim row: 31 unit pairs and 4 dummies
PITCH = 600          # metal track pitch, nm
PAD = 300            # poly contact above its diffusion, nm
G_TRACK, S_TRACK = -700, -1700

LAYERS = {"dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
          "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20),
          "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
          "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44)}
TEXT = {"met2": (69, 5), "met4": (71, 5)}
FOLLOWER_TRACKS = {"N": ["GNP", "SNP", "DNP", "DNN", "SNN"], "P": ["GPP", "SPP", "DPP", "DPN", "SPN"]}
CHANNEL = ([f"TS{k}" for k in range(BITS)] + [f"TSB{k}" for k in range(BITS)] + [f"TV{k}" for k in range(BITS)]
           + ["VBN", "GON", "VDD", "GOP", "VBP", "VSS"])


def nm(um):
    value = round(um * 1000)
    assert value % 5 == 0, um
    return value


def slot_geometry():
    """Contact centres and gate centre of a trim slot, the slot pitch and the row's width, nm."""
    near = 145
    far = near + 280 + nm(TRIM_L)
    return near, far, (near + far) // 2, far + 415, far + 145 + (SLOTS - 1) * (far + 415)


def slot_order():
    """Bit of each slot in a trim row, None for a dummy: mirrored about bit 0 in the middle."""
    half = [4, 3, 4, 2, 4, 3, 4, 1, 4, 3, 4, 2, 4, 3, 4, None]
    return [None] + half + [0] + half[::-1] + [None]


class Drawing:
    def __init__(self):
        self.shapes = {name: db.Region() for name in LAYERS}
        self.texts = []
        self.drops = []                 # (x, y, net): met1 from a contact to the net's track
        self.jumpers = []               # (x, y, net): met3 from a via2 at y to the net's track
        self.risers = []                # (x, y0, y1): met3 between via2s
        self.shields = {}               # net: (source net, x of its stubs), li under the net's track
        self.rows = defaultdict(list)   # gate net: (gate xs, y) of each MOSCAP's gate row
        self.columns = defaultdict(list)  # source net: x of its MOSCAP source columns
        self.tracks = {}                # net: y of its met2 track
        self.reach = defaultdict(list)  # net: x that its track must reach

    def box(self, layer, x0, y0, x1, y1):
        self.shapes[layer].insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    # cuts and wires

    def cuts(self, low, high, size=170, space=170, margin=45):
        """Centres of a row of cuts over [low, high]."""
        count = max(1, (high - low - 2 * margin + space) // (size + space))
        span = count * size + (count - 1) * space
        start = low + (high - low - span) // 10 * 5
        return [start + size // 2 + n * (size + space) for n in range(count)]

    def mcon(self, x, y):
        self.box("mcon", x - 85, y - 85, x + 85, y + 85)
        self.box("met1", x - 115, y - 145, x + 115, y + 145)

    def via1(self, x, y):
        self.box("via", x - 75, y - 75, x + 75, y + 75)
        self.box("met1", x - 130, y - 160, x + 130, y + 160)
        self.box("met2", x - 160, y - 130, x + 160, y + 130)

    def via2(self, x, y):
        self.box("via2", x - 100, y - 100, x + 100, y + 100)
        self.box("met2", x - 185, y - 140, x + 185, y + 140)
        self.box("met3", x - 165, y - 165, x + 165, y + 165)

    def met1(self, x, y0, y1):
        self.box("met1", x - 70, y0, x + 70, y1)

    def drop(self, x, y, net):
        self.drops.append((x, y, net))

    def gate_drop(self, x, length, top, jog, net):
        self.drop(*self.gate_contact(x, length, top, jog), net)

    # devices

    def strip(self, kind, xs, y0, width, length, short=()):
        """Diffusion with a contact column at each x and a gate between neighbours; returns each column's cuts.

        Columns listed in short keep only their three lowest cuts."""
        self.box("diff", xs[0] - 145, y0, xs[-1] + 145, y0 + width)
        self.box("nsdm" if kind == "n" else "psdm", xs[0] - 270, y0 - 125, xs[-1] + 270, y0 + width + 125)
        columns = []
        for index, x in enumerate(xs):
            ys = self.cuts(y0, y0 + width)
            if index in short:
                ys = ys[:3]
            for y in ys:
                self.box("licon", x - 85, y - 85, x + 85, y + 85)
            self.box("li", x - 85, ys[0] - 165, x + 85, ys[-1] + 165)
            columns.append(ys)
        for left, right in zip(xs, xs[1:]):
            gate = (left + right) // 2
            self.box("poly", gate - length // 2, y0 - 130, gate + length // 2, y0 + width + 130)
        return columns

    def gate_contact(self, x, length, top, jog=None, metal=True):
        """Poly contact above a gate whose diffusion ends at top, with li over to jog and an mcon there."""
        y = top + PAD
        self.box("poly", x - length // 2, top, x + length // 2, y)
        self.box("poly", x - 135, y - 80, x + 135, y + 250)
        self.box("licon", x - 85, y, x + 85, y + 170)
        self.box("npc", x - 185, y - 100, x + 185, y + 270)
        target = x if jog is None else jog
        self.box("li", min(x, target) - 85, y - 80, max(x, target) + 85, y + 250)
        if metal:
            self.mcon(target, y + 85)
        return target, y + 85

    def tap_row(self, kind, x0, x1, y):
        """A tap 290 nm high over [x0, x1] under a li strip; returns the strip's centre."""
        self.box("tap", x0, y, x1, y + 290)
        self.box("psdm" if kind == "p" else "nsdm", x0 - 125, y - 125, x1 + 125, y + 415)
        count = (x1 - x0 - 240 + 170) // 340
        start = x0 + (x1 - x0 - (count * 340 - 170)) // 10 * 5
        for n in range(count):
            self.box("licon", start + n * 340, y + 60, start + n * 340 + 170, y + 230)
        self.box("li", min(x0, start - 80), y + 60, max(x1, start + count * 340 - 90), y + 230)
        return y + 145

    # routing and output

    def finish(self, cell, layout):
        for x, y, net in self.drops:
            self.met1(x, min(y, self.tracks[net]), max(y, self.tracks[net]))
            self.via1(x, self.tracks[net])
            self.reach[net].append(x)
        for x, y, net in self.jumpers:
            self.box("met3", x - 150, min(y, self.tracks[net]), x + 150, max(y, self.tracks[net]))
            self.via2(x, y)
            self.via2(x, self.tracks[net])
            self.reach[net].append(x)
        for x, y0, y1 in self.risers:
            self.box("met3", x - 150, min(y0, y1), x + 150, max(y0, y1))
            self.via2(x, y0)
            self.via2(x, y1)
        for net, y in self.tracks.items():
            x0, x1 = min(self.reach[net]) - 1000, max(self.reach[net]) + 300
            self.box("met2", x0, y - 150, x1, y + 150)
            self.texts.append(("met2", net, x0 + 300, y))
            if net in self.shields:
                source, stubs = self.shields[net]
                self.box("li", x0, min(y, self.tracks[source]) - 250, x1, max(y, self.tracks[source]) + 550)
                for x in stubs:
                    self.mcon(x, y)
                    self.met1(x, self.tracks[source], y)
                    self.via1(x, self.tracks[source])
        for implant in ("nsdm", "psdm"):
            self.shapes[implant] = self.shapes[implant].merged().sized(190).sized(-190)
        self.shapes["npc"] = self.shapes["npc"].merged().sized(135).sized(-135)
        for name, region in self.shapes.items():
            cell.shapes(layout.layer(*LAYERS[name])).insert(region.merged())
        for layer, text, x, y in self.texts:
            cell.shapes(layout.layer(*TEXT[layer])).insert(db.Text(text, x, y))


# trim tiles

def tile_rows(kind):
    """y of each row of a trim tile, from its slot rows at 0 up to its substrate tap."""
    w = nm(TRIM_UNIT_W[kind])
    tallest = max(nm(width) for width in SWITCH_W)
    pad_top = tallest + PAD + 250
    rows = {"a": w + 890}
    rows["t"] = [rows["a"] + w + PAD + 270 + PITCH * (k + 1) for k in range(BITS + 1)]
    rows["switch_tap"] = rows["t"][-1] + 500
    first = rows["switch_tap"] + 590
    if kind == "n":
        rows["switch"] = first
        rows["well_top"] = first + tallest + 340
        rows["ring_tap"] = first + pad_top + 180
        rows["clear"] = rows["well_top"] + 1500 + 340
    else:
        # the gates of stacked strips line up, so each pad keeps a poly space to the gate above
        rows["pswitch"] = first
        rows["well_top"] = first + tallest + 180
        rows["switch"] = max(rows["well_top"] + 340, first + pad_top + 340)
        rows["clear"] = rows["switch"] + pad_top + 340
    rows["vss_tap"] = rows["clear"] + pad_top + 340
    rows["top"] = rows["vss_tap"] + 290
    return rows


def trim_tile(d, kind, x0, feedback):
    """One CGSext array, its switches and its taps; returns the boxes of its wells."""
    w, length, switch_l = nm(TRIM_UNIT_W[kind]), nm(TRIM_L), nm(SWITCH_L)
    rows = tile_rows(kind)
    near, far, mid, pitch, width = slot_geometry()
    step = max(480, 280 + switch_l)
    column = -(-(5 * step + 540) // pitch)
    last = (column * (BITS - 1) + 1) * pitch + near + 4 * step
    free = -(-(last + 400) // pitch)
    stubs = (free, (free + SLOTS) // 2, SLOTS - 3)
    assert free < SLOTS - 3
    tap = "p" if kind == "n" else "n"
    ya, t = rows["a"], rows["t"]

    # source tap and tracks under the slots
    tap_y = d.tap_row(tap, x0, x0 + width, -1300)
    g_track, s_track = G_TRACK, S_TRACK
    for y in (g_track, s_track):
        d.box("met2", x0, y - 150, x0 + width, y + 150)
    for slot in (0, SLOTS // 2, SLOTS - 1):
        x = x0 + slot * pitch + far
        d.mcon(x, tap_y)
        d.met1(x, s_track, tap_y)
        d.via1(x, s_track)

    # slots: finger b below with its gate on t, finger a above with its gate on G
    for slot, bit in enumerate(slot_order()):
        x = x0 + slot * pitch
        b = d.strip(kind, [x + near, x + far], 0, w, length)
        a = d.strip(kind, [x + near, x + far], ya, w, length)
        d.box("li", x + near - 85, -300, x + far + 85, -130)
        for xc in (x + near, x + far):
            d.box("li", xc - 85, -300, xc + 85, b[0][-1] + 165)
            d.box("li", xc - 85, w + PAD - 80, xc + 85, a[0][-1] + 165)
        y = d.gate_contact(x + mid, length, w, metal=False)[1]
        d.box("li", x + near - 85, y - 165, x + far + 85, y + 165)
        gy = d.gate_contact(x + mid, length, ya + w, jog=x + near)[1]
        d.mcon(x + near, b[0][0])
        d.mcon(x + far, a[1][0])
        if bit is None:
            # dummy: every terminal on the source
            d.mcon(x + near, tap_y)
            d.met1(x + near, tap_y, gy)
            d.box("met1", x + near - 115, a[1][0] - 145, x + far + 115, a[1][0] + 145)
        else:
            d.met1(x + near, g_track, gy)
            d.via1(x + near, g_track)
            d.met1(x + far, a[1][0], t[bit])
            d.via1(x + far, t[bit])

    # t channel, and the tap of the switches on its own S track
    for y in t:
        d.box("met2", x0, y - 150, x0 + width, y + 150)
    tap_y = d.tap_row(tap, x0, x0 + width, rows["switch_tap"])
    for slot in stubs:
        x = x0 + slot * pitch + far
        d.mcon(x, tap_y)
        d.met1(x, t[-1], tap_y)
        d.via1(x, t[-1])

    # switch columns; every net leaves on its own met1 line
    for k, switch_w in enumerate(nm(value) for value in SWITCH_W):
        xt = x0 + (column * k + 1) * pitch + near
        if kind == "p":
            y = rows["pswitch"]
            ps = d.strip("p", [xt, xt + step], y, switch_w, switch_l)
            d.box("li", xt + step - 85, tap_y - 85, xt + step + 85, ps[1][0])
            d.mcon(xt, ps[0][0])
            d.met1(xt, t[k], ps[0][0])
            d.via1(xt, t[k])
            d.mcon(xt + step, ps[1][-1])
            d.gate_drop(xt + step // 2, switch_l, y + switch_w, xt + 4 * step, f"TSB{k}")
        y = rows["switch"]
        sw = d.strip("n", [xt - step, xt, xt + step], y, switch_w, switch_l)
        d.mcon(xt, sw[1][0])
        if kind == "n":
            for xc in (xt - step, xt + step):
                d.box("li", xc - 85, tap_y - 85, xc + 85, sw[0][0])
            d.met1(xt, t[k], sw[1][0])
            d.via1(xt, t[k])
        else:
            # sources on SPP: down to the switches' n-tap and to the pMOS switch's source
            d.met1(xt, ps[0][0], sw[1][0])
            d.mcon(xt - step, sw[0][0])
            d.mcon(xt - step, tap_y)
            d.met1(xt - step, tap_y, sw[0][0])
            d.mcon(xt + step, sw[2][0])
            d.met1(xt + step, ps[1][-1], sw[2][0])
        d.gate_drop(xt - step // 2, switch_l, y + switch_w, xt - step, f"TS{k}")
        d.gate_drop(xt + step // 2, switch_l, y + switch_w, xt + 2 * step, feedback)
        y = rows["clear"]
        cl = d.strip("n", [xt, xt + step], y, switch_w, switch_l)
        d.mcon(xt, cl[0][0])
        d.met1(xt, sw[1][0], cl[0][0])
        d.mcon(xt + step, cl[1][-1])
        d.drop(xt + step, cl[1][-1], "VBN" if kind == "n" else "VBP")
        d.gate_drop(xt + step // 2, switch_l, y + switch_w, xt + 3 * step, f"TV{k}")

    # substrate tap, and the tap of the deep n-well's ring
    tap_y = d.tap_row("p", x0, x0 + width, rows["vss_tap"])
    for slot in stubs:
        d.mcon(x0 + slot * pitch + far, tap_y)
        d.drop(x0 + slot * pitch + far, tap_y, "VSS")
    if kind == "n":
        tap_y = d.tap_row("n", x0, x0 + width, rows["ring_tap"])
        for slot in stubs:
            d.mcon(x0 + slot * pitch + near, tap_y)
            d.drop(x0 + slot * pitch + near, tap_y, "VDD")

    # One well under the slots, the t channel and the pMOS switches: G's pads at
    # the top of the slots would otherwise couple to VSS beyond the well's edge.
    return [db.Box(x0 - 400, -1450 if kind == "n" else -1500, x0 + width + 400, rows["well_top"])]


# followers

def moscap(d, kind, x, fingers, w, gate_net, drain_net, source_net, margin):
    """A MOSCAP's fingers of width w from x, diffusion topped at -3500, sources at both ends; returns its well."""
    length = nm(NMOSCAP_L if kind == "n" else PMOSCAP_L)
    top = -3500
    xs = [x + 145 + n * (length + 400) for n in range(fingers + 1)]
    # The drains carry a few microamps, so their contacts stay near the lower end,
    # away from the gate row: a full li column along each gate edge adds about
    # 0.5 fF from gate to drain.
    columns = d.strip(kind, xs, top - w, w, length, short=range(1, fingers + 1, 2))
    tap_y = d.tap_row("p" if kind == "n" else "n", xs[0] - 145, xs[-1] + 145, top - w - 590)
    gates = [(left + right) // 2 for left, right in zip(xs, xs[1:])]

    y = top + PAD
    d.box("poly", gates[0] - length // 2, y - 80, gates[-1] + length // 2, y + 250)
    for gate in gates:
        d.box("poly", gate - length // 2, top, gate + length // 2, y)
        d.mcon(gate, y + 85)
    d.box("met1", gates[0] - 115, y - 60, gates[-1] + 115, y + 230)
    d.rows[gate_net].append((gates, y + 85))
    cuts = d.cuts(gates[0] - length // 2, gates[-1] + length // 2, margin=50)
    for xc in cuts:
        d.box("licon", xc - 85, y, xc + 85, y + 170)
    d.box("npc", cuts[0] - 185, y - 100, cuts[-1] + 185, y + 270)
    d.box("li", cuts[0] - 165, y - 80, cuts[-1] + 165, y + 250)

    for n, (xc, ys) in enumerate(zip(xs, columns)):
        d.mcon(xc, ys[0])
        if n % 2:
            d.drop(xc, ys[0], drain_net)
        else:
            d.box("li", xc - 85, tap_y - 85, xc + 85, ys[0])
            d.drop(xc, ys[0], source_net)
            d.columns[source_net].append(xc)
    return db.Box(xs[0] - 145 - margin, tap_y - 145 - margin, xs[-1] + 145 + margin, top + PAD + 430)


def common_centroid(d, kind, centre, space):
    """The two sides' MOSCAPs as P N N P in a row about centre; returns their wells."""
    total, fingers = (NMOSCAP_W, NMOSCAP_FINGERS) if kind == "n" else (PMOSCAP_W, PMOSCAP_FINGERS)
    pitch = nm(NMOSCAP_L if kind == "n" else PMOSCAP_L) + 400
    half, w = fingers // 2, nm(total / fingers)
    span_half, span_middle = half * pitch + 290, 2 * half * pitch + 290
    left = (centre - span_middle // 2 - space - span_half) // 5 * 5
    margin = 400 if kind == "n" else 200
    places = ((left, half, "P"), (left + span_half + space, 2 * half, "N"),
              (left + span_half + space + span_middle + space, half, "P"))
    return [moscap(d, kind, x, count, w, f"G{kind.upper()}{side}", f"D{kind.upper()}{side}", f"S{kind.upper()}{side}", margin)
            for x, count, side in places]


def follower_links(d, kind, x_side_p, x_side_n):
    """Each tile's G and S down to its own MOSCAP, and side P's two pieces joined on a shielded track."""
    up = kind.upper()
    t_top = tile_rows(kind)["t"][-1]
    left, right = d.rows[f"G{up}P"]
    (middle,) = d.rows[f"G{up}N"]

    # Each riser lands on a finger of its own MOSCAP, so it runs over that MOSCAP
    # and its well rather than over the other side or the substrate.
    for side, x0, (gates, y) in (("P", x_side_p, (left[0], left[1])),
                                 ("N", x_side_n, middle)):
        inside = [gate for gate in gates if gate >= x0 + 1000]
        x = gates[-1] if side == "P" or not inside else inside[0]
        d.via1(x, y)
        d.risers.append((x, G_TRACK, y))
        source = min(d.columns[f"S{up}{side}"], key=lambda column: abs(column - x - 1200))
        d.via2(source, S_TRACK)
        d.jumpers.append((source, t_top, f"S{up}{side}"))
        if side == "N":
            d.texts.append(("met2", f"G{up}N", x0 + 300, G_TRACK))

    # side P's pieces meet on the top track from their inner fingers; its li shield
    # on SP is tied down in the two gaps beside side N
    gate_net = f"G{up}P"
    d.drop(left[0][-1], left[1], gate_net)
    d.drop(right[0][0], right[1], gate_net)
    gaps = ((max(d.columns[f"S{up}P"][:len(d.columns[f"S{up}P"]) // 2]) + min(d.columns[f"S{up}N"])) // 2,
            (max(d.columns[f"S{up}N"]) + min(d.columns[f"S{up}P"][len(d.columns[f"S{up}P"]) // 2:])) // 2)
    d.shields[gate_net] = (f"S{up}P", [x // 5 * 5 for x in gaps])


def draw():
    d = Drawing()
    width = slot_geometry()[-1]

    # trim tiles: nMOSCAP arrays in the deep n-well, pMOSCAP arrays on n-wells of their own
    x_np, x_nn = 0, width + 2020
    x_pp = x_nn + width + 6500
    x_pn = x_pp + width + 2200
    islands = trim_tile(d, "n", x_np, "GON") + trim_tile(d, "n", x_nn, "GOP")
    wells = trim_tile(d, "p", x_pp, "GON") + trim_tile(d, "p", x_pn, "GOP")

    # followers under the tiles
    islands += common_centroid(d, "n", (x_np + x_nn + width) // 2, 1800)
    wells += common_centroid(d, "p", (x_pp + x_pn + width) // 2, 2200)
    follower_links(d, "n", x_np, x_nn)
    follower_links(d, "p", x_pp, x_pn)

    # each MOSCAP's well reaches up into its own tile's where that tile is above it
    for group in (islands, wells):
        tile_p, tile_n, left, middle, _ = group
        for piece, tile in ((left, tile_p), (middle, tile_n)):
            group.append(db.Box(max(piece.left, tile.left), piece.top, min(piece.right, tile.right), tile.bottom))
    for well in wells:
        d.box("nwell", well.left, well.bottom, well.right, well.top)

    # deep n-well under the nMOS islands, with its n-well ring and separators at VDD
    holes = db.Region()
    for island in islands:
        holes.insert(island)
    outline = holes.bbox().enlarged(1100, 1100)
    d.box("dnwell", outline.left, outline.bottom, outline.right, outline.top)
    d.shapes["nwell"] += db.Region(outline.enlarged(400, 400)) - holes

    # follower tracks below, channel above
    bottom = outline.bottom - 1000
    for nets in FOLLOWER_TRACKS.values():
        for n, net in enumerate(nets):
            d.tracks[net] = bottom - n * PITCH
    base = max(tile_rows("n")["top"], tile_rows("p")["top"]) + 900
    for n, net in enumerate(CHANNEL):
        d.tracks[net] = base + n * PITCH

    # Cdeg: top plates on met4, one met3 bottom plate at VSS reaching down over the VSS track
    nets = ["CDNP", "CDNN", "CDPP", "CDPN"]
    sides = [nm(CDEG_SIDE["n"]), nm(CDEG_SIDE["n"]), nm(CDEG_SIDE["p"]), nm(CDEG_SIDE["p"])]
    space = 2000
    total = sum(sides) + 3 * space
    x = ((outline.left + x_pn + width) // 2 - total // 2) // 5 * 5
    y = d.tracks["VSS"] + 2150
    d.box("met3", x - 140, d.tracks["VSS"] - 300, x + total + 140, y + max(sides) + 140)
    for xv in range(x + 500, x + total - 300, 1000):
        d.box("via2", xv - 100, d.tracks["VSS"] - 100, xv + 100, d.tracks["VSS"] + 100)
    d.reach["VSS"] += [x, x + total]
    x0 = x
    for net, side in zip(nets, sides):
        d.box("capm", x0, y, x0 + side, y + side)
        d.box("met4", x0 + 100, y + 100, x0 + side - 100, y + side - 100)
        for xv in range(x0 + 800, x0 + side - 700, 2000):
            for yv in range(y + 800, y + side - 700, 2000):
                d.box("via3", xv, yv, xv + 200, yv + 200)
        d.texts.append(("met4", net, x0 + side // 2, y + side // 2))
        x0 += side + space
    return d


def write(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("motra_pamp_core")
    draw().finish(cell, layout)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return cell.dbbox()


def picture(gds, png, width=1200):
    """The whole cell in the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(1, 1)
    view.zoom_box(box)
    view.save_image(str(png), width, round(width * box.height() / box.width()))


if __name__ == "__main__":
    args = sys.argv[1:]
    png = None
    if "--png" in args:
        at = args.index("--png")
        png = Path(args[at + 1])
        del args[at:at + 2]
    gds = Path(args[0]) if args else Path(__file__).resolve().parent.parent / "build/layout/motra_pamp_core.gds"
    box = write(gds)
    print(f"{gds}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    if png:
        picture(gds, png)
