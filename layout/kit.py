# Drawing helpers for ustslew's layout scripts (layout/draw.py, layout/out_stage.py,
# layout/predrv.py, layout/lvl_up.py, layout/vio_div.py): a top cell written to
# build/layout, boxes, wires, ports, the kit's PCells of SG13_dev, vias, taps, MOS
# with contacted gates, CMOS pairs joined across a channel (gate and drain nets
# and their Metal2 tracks), and the unit MIM arrays of the detectors.
# Units are um; the PCells take their parameters as strings ('4u').
import os

import pya

OUT = "build/layout"
LIB = pya.Library.library_by_name("SG13_dev", "sg13g2")

# GDS layer numbers; a port is a pin shape (datatype 2) and a text (datatype 25)
# on its metal, which Magic reads as a port label
LAYER = {"Activ": 1, "GatPoly": 5, "Cont": 6, "pSD": 14, "NWell": 31, "ThickGateOx": 44,
         "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30, "Via3": 49,
         "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


# ---------------------------------------------------------------- helpers

class Block:
    """One top cell in a layout of its own; every helper draws into the top cell."""

    def __init__(self, name):
        self.ly = pya.Layout()
        self.ly.dbu = 0.001
        self.ly.technology_name = "sg13g2"
        self.name = name
        self.top = self.ly.create_cell(name)

    def layer(self, name, datatype=0):
        return self.ly.layer(LAYER[name], datatype)

    def box(self, name, x1, y1, x2, y2, datatype=0):
        """A rectangle; corners in any order."""
        b = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer(name, datatype)).insert(b)
        return b

    def region(self, name, region):
        self.top.shapes(self.layer(name)).insert(region)

    def pcell(self, name, x, y, rot=0, mirror=False, **params):
        """Place a kit PCell of SG13_dev with its origin at (x, y)."""
        lib = LIB.layout()
        cell = self.ly.add_pcell_variant(LIB, lib.pcell_id(name), params)
        self.top.insert(pya.DCellInstArray(cell, pya.DTrans(rot, mirror, x, y)))
        return self.ly.cell(cell)

    def via(self, bottom, top, x, y, cols=1, rows=1):
        """A kit via_stack centred on (x, y), from metal bottom up to metal top; the
        metals between get pads of 0.4 x 0.4 (M2.d: 0.144 um2 at least)."""
        self.pcell("via_stack", x, y, b_layer=bottom, t_layer=top, vn_columns=cols, vn_rows=rows)
        for m in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
            self.box(m, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def wire(self, name, points, width):
        """A path of straight runs on one metal, square ends half a width past each point."""
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            h = width / 2
            self.box(name, min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)

    def label(self, net, metal, x, y, size=0.3):
        """A port: pin shape and text of net on metal at (x, y); a drawn shape of
        the net must lie under it."""
        h = size / 2
        self.box(metal, x - h, y - h, x + h, y + h, datatype=2)
        for datatype in (2, 25):
            self.top.shapes(self.layer(metal, datatype)).insert(pya.DText(net, x, y))

    def tap(self, kind, x1, y1, x2, y2):
        """ptap1 (substrate) or ntap1 (n-well, with its NWell) filling a rectangle."""
        self.pcell(kind, x1, y1, w=f"{x2 - x1:.2f}u", l=f"{y2 - y1:.2f}u")

    def ring(self, x1, y1, x2, y2, width=1.0):
        """A substrate tie ring of ptap1 strips just inside the rectangle, joined on Metal1."""
        w = width
        self.tap("ptap1", x1, y1, x2, y1 + w)
        self.tap("ptap1", x1, y2 - w, x2, y2)
        self.tap("ptap1", x1, y1 + w + 0.4, x1 + w, y2 - w - 0.4)
        self.tap("ptap1", x2 - w, y1 + w + 0.4, x2, y2 - w - 0.4)
        for x in (x1, x2 - w):
            self.box("Metal1", x + 0.1, y1 + 0.1, x + w - 0.1, y2 - 0.1)

    def mos(self, kind, w, l, ng, x, y, gate="bottom", fingers=False, coff=0.0):
        """nmosHV or pmosHV with its Activ's lower left corner at (x, y), and a gate
        contact bar (poly, Cont, Metal1) across all fingers below or above it; with
        fingers=True each finger has a contact and pad of its own instead, coff off
        the finger's centre."""
        self.pcell(kind, x, y, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
        return Mos(self, x, y, w, l, ng, gate, fingers, coff)

    def pair(self, kind, w, l, ng, x, y, gap, gate="bottom"):
        """Two equal devices side by side in one orientation, Activ gap apart."""
        m1 = self.mos(kind, w, l, ng, x, y, gate)
        return m1, self.mos(kind, w, l, ng, m1.x2 + gap, y, gate)

    def dummy(self, kind, w, l, x, y, gate, rail, side=0):
        """A single-finger dummy whose gate and both stripes are on one net: stripe
        side (0 or 1, the outer one) continued on Metal1 to y = rail (a tap's Metal1
        beyond the edge opposite the gate), the other joined to it by a bar just
        past that edge, and the gate pad joined to stripe side."""
        m = self.mos(kind, w, l, 1, x, y, gate)
        m.stub(side, rail)
        e = m.y2 if gate == "bottom" else m.y
        s = 1 if gate == "bottom" else -1
        self.box("Metal1", m.stripes[0] - 0.08, e - s * 0.1, m.stripes[1] + 0.08, e + s * 0.3)
        m.tie(side)
        return m

    def write(self):
        os.makedirs(OUT, exist_ok=True)
        self.ly.write(f"{OUT}/{self.name}.gds")


class Mos:
    """Geometry of a placed nmosHV/pmosHV: source/drain stripes (Metal1, 0.16 wide,
    numbered from the left; 0, 2, ... are sources), gates and the gate bar."""

    def __init__(self, b, x, y, w, l, ng, gate, fingers=False, coff=0.0):
        self.b, self.x, self.y, self.l, self.ng, self.side = b, x, y, l, ng, gate
        self.wf = w / ng                                  # finger width
        self.pitch = l + 0.38
        self.stripes = [x + 0.15 + i * self.pitch for i in range(ng + 1)]
        self.x2 = x + 0.30 + ng * self.pitch              # right edge of Activ
        self.y2 = y + self.wf                             # top edge of Activ
        gates = [(x + 0.34 + i * self.pitch, x + 0.34 + i * self.pitch + l) for i in range(ng)]
        # poly out to 0.21 past Activ, bar 0.30 high, contacts 0.28 past Activ
        # (Cnt.e 0.14), Metal1 0.23 past the stripes' ends (M1.b 0.18)
        s = 1 if gate == "top" else -1
        edge = self.y2 if gate == "top" else y
        cs = [(g1 + g2) / 2 + (coff if fingers else 0) for g1, g2 in gates]
        for (g1, g2), c in zip(gates, cs):
            b.box("GatPoly", g1, edge, g2, edge + s * 0.51)
            b.box("Cont", c - 0.08, edge + s * 0.28, c + 0.08, edge + s * 0.44)
        if fingers:
            # one pad a finger, 0.4 x 0.26 (M1.d), for fingers on different nets
            self.pads = [b.box("Metal1", c - 0.2, edge + s * 0.23, c + 0.2, edge + s * 0.49) for c in cs]
            self.gate = self.pads[0]
        else:
            b.box("GatPoly", gates[0][0], edge + s * 0.21, gates[-1][1], edge + s * 0.51)
            # Metal1 at least 0.4 long (M1.d: 0.09 um2)
            self.gate = b.box("Metal1", cs[0] - 0.2, edge + s * 0.23, cs[-1] + 0.2, edge + s * 0.49)
        self.gx = [c for c in cs]                          # gate contact x
        self.gy = edge + s * 0.36                          # gate bar centre y

    def end(self, top):
        """y of a via near the stripes' top or bottom ends."""
        return self.y2 - 0.25 if top else self.y + 0.25

    def up(self, i, y, metal="Metal2"):
        """Stripe i continued on Metal1 up to y (above the device), with a via to metal there."""
        x = self.stripes[i]
        self.b.box("Metal1", x - 0.08, self.y2 - 0.1, x + 0.08, y)
        self.b.via("Metal1", metal, x, y)
        return x

    def stub(self, i, y, metal=None):
        """Stripe i continued on Metal1 to y, above or below the device, with a via up
        to metal there if one is given."""
        x = self.stripes[i]
        if y > self.y2:
            self.b.box("Metal1", x - 0.08, self.y2 - 0.1, x + 0.08, y)
        else:
            self.b.box("Metal1", x - 0.08, y, x + 0.08, self.y + 0.1)
        if metal:
            self.b.via("Metal1", metal, x, y)
        return x

    def gstub(self, k, y, metal=None):
        """Gate pad k (the bar: 0) continued on Metal1, 0.2 wide, to y in the gate's
        channel, with a via up to metal there if one is given."""
        x = self.gx[k]
        self.b.box("Metal1", x - 0.1, min(y, self.gy), x + 0.1, max(y, self.gy))
        if metal:
            self.b.via("Metal1", metal, x, y)
        return x

    def stack(self, i, metal, y=None):
        """A via stack from stripe i up to metal, at the stripe's middle unless y is
        given; on a finger under 0.6 um a Metal1 pad of 0.3 x 0.34 (M1.d)."""
        x, y = self.stripes[i], (self.y + self.y2) / 2 if y is None else y
        self.b.via("Metal1", metal, x, y)
        if self.wf < 0.6:
            self.b.box("Metal1", x - 0.15, y - 0.17, x + 0.15, y + 0.17)
        return x, y

    def tie(self, i):
        """Gate pad joined on Metal1 to stripe i, which is continued past the gate-side
        edge of Activ to the pad (a dummy's gate on its diffusion's net)."""
        x = self.stripes[i]
        lo, hi = (self.gate.bottom, self.gate.top)
        if self.side == "top":
            self.b.box("Metal1", x - 0.08, self.y2 - 0.1, x + 0.08, hi)
        else:
            self.b.box("Metal1", x - 0.08, lo, x + 0.08, self.y + 0.1)
        self.b.box("Metal1", min(x - 0.08, self.gate.left), lo, max(x + 0.08, self.gate.right), hi)


# ---------------------------------------------------------------- cap arrays
# cmim units of 10.5u x 10.5u; both plates of a dummy at vss. Bottom plates
# (Metal5) merge into one vss sheet; each active unit's top plate (TopMetal1)
# leaves by a tab into a channel between its row and the next, where it drops
# through TopVia1 to a Metal5 pad and Via4 to its net's Metal4 line. Every tab
# of an active or inner dummy unit reaches the far line, so every unit carries
# the same tab.

UNIT = 10.5       # MIM side
GAP = 1.5         # MIM to MIM (MIM.b 0.6; TopMetal1 plates 1.92 apart, TM1.b 1.64)
CHANNEL = 8.0     # MIM to MIM across a channel
NEAR, FAR = 2.5, 5.5   # Metal4 lines of cp and of the output, above a channel's lower MIM edge
MARGIN = 3.0      # vss sheet past the outer MIM edges, where the ring's dummies tie


def cap_array(b, x0, y0, grid, tabs, nets):
    """grid: rows of characters, bottom row first: 'P' and 'O' are units of
    nets['P'] and nets['O'], 'D' a dummy. tabs: {row: 'up' or 'down'} for rows with
    active units. Returns the array's outline, {net: [y of its Metal4 lines]},
    {(net, y): (x span of its tabs)} and the Metal5 pads, which the vss sheet clears."""
    rows, cols = len(grid), len(grid[0])
    chan = set()                                   # channel above row r
    for r, d in tabs.items():
        chan.add(r if d == "up" else r - 1)
    ys, y = [], y0
    for r in range(rows):
        ys.append(y)
        y += UNIT + (CHANNEL if r in chan else GAP)
    xs = [x0 + c * (UNIT + GAP) for c in range(cols)]
    outline = pya.DBox(x0, y0, xs[-1] + UNIT, ys[-1] + UNIT)
    # per channel, cp's line at NEAR and the output's at FAR
    lines = {nets["P"]: [], nets["O"]: []}
    for r in sorted(chan):
        lo = ys[r] + UNIT
        lines[nets["P"]].append(lo + NEAR)
        lines[nets["O"]].append(lo + FAR)
    pads, spans = pya.Region(), {}
    tab = 2.2
    for r in range(rows):
        for c in range(cols):
            x, y, kind = xs[c], ys[r], grid[r][c]
            b.pcell("cmim", x, y, w=f"{UNIT}u", l=f"{UNIT}u")
            ring = r in (0, rows - 1) or c in (0, cols - 1)
            if ring:
                # outward tab, two TopVia1 onto the sheet
                d = "down" if r == 0 else "up" if r == rows - 1 else "left" if c == 0 else "right"
                cx, cy = x + UNIT / 2, y + UNIT / 2
                if d in ("down", "up"):
                    e = y if d == "down" else y + UNIT
                    s = -1 if d == "down" else 1
                    b.box("TopMetal1", cx - tab / 2, e - s * 0.5, cx + tab / 2, e + s * 2.4)
                    for vx in (cx - 0.42, cx + 0.42):
                        b.box("TopVia1", vx - 0.21, e + s * 1.4, vx + 0.21, e + s * 1.82)
                else:
                    e = x if d == "left" else x + UNIT
                    s = -1 if d == "left" else 1
                    b.box("TopMetal1", e - s * 0.5, cy - tab / 2, e + s * 2.4, cy + tab / 2)
                    for vy in (cy - 0.42, cy + 0.42):
                        b.box("TopVia1", e + s * 1.4, vy - 0.21, e + s * 1.82, vy + 0.21)
                continue
            d = tabs[r]
            if d == "up":
                tx, e, lo = x + 2.0, y + UNIT, y + UNIT
                ytab = (e - 0.5, lo + FAR + 0.63)
            else:
                tx, e, lo = x + UNIT - 2.0, y, y - CHANNEL
                ytab = (e + 0.5, lo + NEAR - 0.63)
            b.box("TopMetal1", tx - tab / 2, ytab[0], tx + tab / 2, ytab[1])
            vy = ytab[1] - 0.63 if d == "up" else ytab[1] + 0.63      # the far line
            if kind == "D":
                b.box("TopVia1", tx - 0.21, vy - 0.21, tx + 0.21, vy + 0.21)
                continue
            net = nets[kind]
            vy = lo + NEAR if net == nets["P"] else lo + FAR
            b.box("TopVia1", tx - 0.21, vy - 0.21, tx + 0.21, vy + 0.21)
            pads.insert(pya.DBox(tx - 0.41, vy - 0.41, tx + 0.41, vy + 0.41).to_itype(b.ly.dbu))
            b.box("Via4", tx - 0.095, vy - 0.095, tx + 0.095, vy + 0.095)
            key = (net, round(vy, 3))
            spans[key] = (min(spans.get(key, (tx, tx))[0], tx), max(spans.get(key, (tx, tx))[1], tx))
    return outline, lines, spans, pads


def sheet(b, box, pads):
    """The vss Metal5 sheet over box, cleared 0.4 around the pads, which it keeps."""
    whole = pya.Region(box.to_itype(b.ly.dbu))
    b.region("Metal5", whole - pads.sized(int(0.4 / b.ly.dbu)) + pads)


# ---------------------------------------------------------------- CMOS pairs
# A PMOS row above an NMOS row, gates contacted into the channel between them
# (the comparator's digital part, the level shifter): one gate net joined
# across the channel, one drain net joined on Metal3, and the Metal2 tracks in
# the channel that they reach.

def grid(v):
    """v on the 5 nm drawing grid."""
    return round(v / 0.005) * 0.005


class Tracks(dict):
    """Metal2 tracks in a channel: (y, net) -> [x1, x2], the span its vias reach."""

    def touch(self, y, net, *xs):
        t = self.setdefault((round(y, 3), net), [min(xs), max(xs)])
        t[0], t[1] = min(t[0], *xs), max(t[1], *xs)


def link(b, tracks, pm, kp, nm, kn, net=None, y=None):
    """One gate net on a PMOS pad above and an NMOS pad below: a Metal1 line
    across the channel, with a via to the net's track at y."""
    xp, xn = pm.gx[kp], nm.gx[kn]
    b.box("Metal1", min(xp, xn) - 0.1, nm.gy, max(xp, xn) + 0.1, pm.gy)
    if y is not None:
        b.via("Metal1", "Metal2", grid((xp + xn) / 2), y)
        tracks.touch(y, net, grid((xp + xn) / 2))


def drain(b, tracks, pm, ip, nm, jn, net=None, ys=()):
    """One drain net on a PMOS stripe and an NMOS stripe: a Metal3 line between
    via stacks on the two stripes, with vias to the net's tracks at ys.
    Returns the two stacks' places, PMOS first."""
    xp, yp = pm.stack(ip, "Metal3")
    xn, yn = nm.stack(jn, "Metal3")
    b.box("Metal3", min(xp, xn) - 0.14, yn, max(xp, xn) + 0.14, yp)
    for y in ys:
        b.via("Metal2", "Metal3", grid((xp + xn) / 2), y)
        tracks.touch(y, net, grid((xp + xn) / 2))
    return (xp, yp), (xn, yn)
