# Layouts of the drawn analog blocks of ustslew (the architecture plan, Layout):
# the process detectors det_n and det_p, from the kit's device PCells (library
# SG13_dev) with explicit placement and explicit wires. Run from the project's root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/draw.py
# It writes build/layout/det_n.gds and build/layout/det_p.gds (top cells det_n, det_p).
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

    def mos(self, kind, w, l, ng, x, y, gate="bottom"):
        """nmosHV or pmosHV with its Activ's lower left corner at (x, y), and a gate
        contact bar (poly, Cont, Metal1) across all fingers below or above it."""
        self.pcell(kind, x, y, w=f"{w}u", l=f"{l}u", ng=str(ng))
        return Mos(self, x, y, w, l, ng, gate)

    def pair(self, kind, w, l, ng, x, y, gap, gate="bottom"):
        """Two equal devices side by side in one orientation, Activ gap apart."""
        m1 = self.mos(kind, w, l, ng, x, y, gate)
        return m1, self.mos(kind, w, l, ng, m1.x2 + gap, y, gate)

    def write(self):
        os.makedirs(OUT, exist_ok=True)
        self.ly.write(f"{OUT}/{self.name}.gds")


class Mos:
    """Geometry of a placed nmosHV/pmosHV: source/drain stripes (Metal1, 0.16 wide,
    numbered from the left; 0, 2, ... are sources), gates and the gate bar."""

    def __init__(self, b, x, y, w, l, ng, gate):
        self.b, self.x, self.y, self.l, self.ng = b, x, y, l, ng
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
        for g1, g2 in gates:
            b.box("GatPoly", g1, edge, g2, edge + s * 0.51)
            c = (g1 + g2) / 2
            b.box("Cont", c - 0.08, edge + s * 0.28, c + 0.08, edge + s * 0.44)
        b.box("GatPoly", gates[0][0], edge + s * 0.21, gates[-1][1], edge + s * 0.51)
        cs = [(g1 + g2) / 2 for g1, g2 in gates]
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


# ---------------------------------------------------------------- detectors

def detector(kind):
    """det_n (kind 'n') or det_p (kind 'p'): diode pair, six switches, Cp and Co.

    Floorplan, bottom to top: ptap ring; port stubs and the vddio line; the device
    row (diode pair at the left, then S1N, S1P and S2P in one n-well with its tap,
    S2N, R1, R2, gates contacted below); Metal2 tracks cp, vss, vn above the
    switches; the cap array, centred over the switches, with its dummy ring; ptap
    ring."""
    out = "vn" if kind == "n" else "vp"
    b = Block("det_" + kind)
    mos = "nmosHV" if kind == "n" else "pmosHV"
    dw, dng = (8, 2) if kind == "n" else (30, 6)

    # --- diode pair: side by side, one orientation, gates contacted above
    d1, d2 = b.pair(mos, dw, 1, dng, 3.0, 0, 2.2, gate="top")
    # stripes tied to the gate: det_n the sources (0, 2, ..), det_p the drains (1, 3, ..)
    tied = [i for i in range(dng + 1) if (i % 2 == 0) == (kind == "n")]
    other = [i for i in range(dng + 1) if i not in tied]
    for d in (d1, d2):
        yt, yb = d.end(True), d.end(False)
        for i in tied:
            b.via("Metal1", "Metal2", d.stripes[i], yt)
        for gx in d.gx:
            b.via("Metal1", "Metal2", gx, d.gy)
        b.box("Metal2", d.x - 0.2, yt - 0.1, d.x2 + 0.2, d.gy + 0.1)         # top strap
        for i in other:
            b.via("Metal1", "Metal2", d.stripes[i], yb)
        b.box("Metal2", d.stripes[other[0]] - 0.15, yb - 0.15, d.stripes[other[-1]] + 0.15, yb + 0.15)
    # dm: det_n D1's drain to D2's top strap, det_p D1's top strap to D2's sources,
    # by a Metal3 jumper in the gap between the two
    jx = (d1.x2 + d2.x) / 2
    lo_y, hi_y = d1.end(False), d1.gy
    if kind == "n":
        b.box("Metal2", d1.stripes[other[-1]], lo_y - 0.15, jx + 0.2, lo_y + 0.15)
        b.box("Metal2", jx - 0.2, d2.end(True) - 0.1, d2.x, d2.gy + 0.1)
    else:
        b.box("Metal2", d1.x2, d1.end(True) - 0.1, jx + 0.2, d1.gy + 0.1)
        b.box("Metal2", jx - 0.2, lo_y - 0.15, d2.stripes[other[0]], lo_y + 0.15)
    for yy in (lo_y, hi_y - 0.1):
        b.via("Metal2", "Metal3", jx, yy)
    b.box("Metal3", jx - 0.15, lo_y - 0.1, jx + 0.15, hi_y)

    # --- switches
    sw_y = 0.0
    xs = d2.x2 + 2.5
    s1n = b.mos("nmosHV", 1, 0.45, 1, xs, sw_y)
    well_x1 = s1n.x2 + 1.2
    s1p = b.mos("pmosHV", 1, 0.4, 1, well_x1 + 0.62, sw_y)
    ntx = s1p.x2 + 1.0
    b.tap("ntap1", ntx, sw_y - 0.5, ntx + 1.0, sw_y + 1.5)
    s2p = b.mos("pmosHV", 1, 0.4, 1, ntx + 2.0, sw_y)
    well_x2 = s2p.x2 + 0.62
    b.box("NWell", well_x1, sw_y - 0.62, well_x2, sw_y + 1.62)
    s2n = b.mos("nmosHV", 1, 0.45, 1, well_x2 + 1.2, sw_y)
    r1 = b.mos("nmosHV", 0.6, 0.45, 1, s2n.x2 + 1.0, sw_y)
    r2 = b.mos("nmosHV", 0.6, 0.45, 1, r1.x2 + 1.0, sw_y)
    # one ThickGateOx over S2N, R1 and R2 (TGO.e: 0.86 apart or merged); the n-well
    # tap stays out of it (NW.e1)
    b.box("ThickGateOx", s2n.x - 0.27, sw_y - 0.9, r2.x2 + 0.27, sw_y + 1.27)

    # dt: bottom Metal2 line from the diode pair to S1N's and S1P's left stripes
    yb = s1n.end(False)
    for m in (s1n, s1p):
        b.via("Metal1", "Metal2", m.stripes[0], yb)
    if kind == "n":
        b.box("Metal2", d2.stripes[other[0]], yb - 0.15, s1p.stripes[0] + 0.15, yb + 0.15)
    else:
        # D2's top strap (dt) over to the right and down on Metal3
        dx = d2.x2 + 1.0
        b.box("Metal2", d2.x2, d2.end(True) - 0.1, dx + 0.2, d2.gy + 0.1)
        b.via("Metal2", "Metal3", dx, d2.gy - 0.1)
        b.box("Metal3", dx - 0.15, yb - 0.1, dx + 0.15, d2.gy)
        b.via("Metal2", "Metal3", dx, yb)
        b.box("Metal2", dx - 0.15, yb - 0.15, s1p.stripes[0] + 0.15, yb + 0.15)

    # tracks above the switches: cp, vss between as a shield, the output on top
    t_cp, t_vss, t_out = 1.7, 2.5, 3.3
    for m, i, t in ((s1n, 1, t_cp), (s1p, 1, t_cp), (s2p, 0, t_cp), (s2n, 0, t_cp), (r1, 1, t_cp),
                    (s2p, 1, t_out), (s2n, 1, t_out), (r2, 1, t_out), (r1, 0, t_vss), (r2, 0, t_vss)):
        m.up(i, t)
    xv = r2.x2 + 1.0                                      # vss track up to the sheet
    xo = r2.x2 + 2.0                                      # output port
    b.box("Metal2", s1n.stripes[1] - 0.2, t_cp - 0.15, r1.stripes[1] + 0.15, t_cp + 0.15)
    b.box("Metal2", r1.stripes[0] - 0.15, t_vss - 0.15, xv + 0.15, t_vss + 0.15)
    b.box("Metal2", s2p.stripes[1] - 0.15, t_out - 0.15, xo + 0.3, t_out + 0.15)
    b.label(out, "Metal2", xo, t_out)

    # --- cap array above, centred on the risers of cp and the output. Common
    # centroid: det_n's Cp (P) and Co (O) are both symmetric about the core's
    # centre; det_p's 3 + 9 units need an odd core (3 x 5) with 3 inner dummies,
    # placed so that Cp, Co and the dummies all have their centroid at its centre
    if kind == "n":
        grid = ["DDDDDDDDD",
                "DOOPOPOOD",
                "DOOPOPOOD",
                "DDDDDDDDD"]
        tabs = {1: "up", 2: "down"}
    else:
        grid = ["DDDDDDD",
                "DOPDOOD",
                "DOOPODD",
                "DDOOPOD",
                "DDDDDDD"][::-1]
        tabs = {1: "up", 2: "down", 3: "down"}
    rx = {"cp": (s2p.x2 + s2n.x) / 2 - 0.6, out: (s2p.x2 + s2n.x) / 2 + 1.4}
    width = len(grid[0]) * (UNIT + GAP) - GAP
    ax = (s2p.x2 + s2n.x) / 2 + 0.4 - width / 2
    ay = max(d1.gy, t_out) + 2.0 + MARGIN
    outline, lines, spans, pads = cap_array(b, ax, ay, grid, tabs, {"P": "cp", "O": out})
    # risers on Metal3 from the tracks up through the channels, Via3 to each line
    for net, t in (("cp", t_cp), (out, t_out)):
        x = rx[net]
        b.via("Metal2", "Metal3", x, t)
        b.box("Metal3", x - 0.25, t - 0.1, x + 0.25, max(lines[net]) + 0.3)
        for yl in lines[net]:
            b.via("Metal3", "Metal4", x, yl)
            xl, xr = spans.get((net, round(yl, 3)), (x, x))
            b.box("Metal4", min(xl, x) - 0.4, yl - 0.4, max(xr, x) + 0.4, yl + 0.4)

    # --- ports below the devices: gate stubs down to the ring's outer edge
    ring_y1 = -6.0
    gate_nets = [(s1n, "phi1"), (s1p, "phi1b"), (s2p, "phi2b"), (s2n, "phi2"), (r1, "rst"), (r2, "rst")]
    vdd_y = -2.6
    for m, net in gate_nets:
        gx = m.gx[0]
        b.via("Metal1", "Metal2", gx, m.gy)
        b.box("Metal2", gx - 0.15, ring_y1, gx + 0.15, m.gy)
        if net != "rst" or m is r1:
            b.label(net, "Metal2", gx, ring_y1 + 0.3)
    b.box("Metal2", r1.gx[0], r1.gy - 0.15, r2.gx[0], r1.gy + 0.15)
    # vddio line (Metal3) under the devices: diode pair, n-well taps
    b.via("Metal1", "Metal3", ntx + 0.5, sw_y + 0.5)
    b.box("Metal3", ntx + 0.35, vdd_y, ntx + 0.65, sw_y + 0.5)
    if kind == "n":
        vx = d1.x - 1.0
        b.box("Metal2", vx - 0.2, d1.end(True) - 0.1, d1.x, d1.gy + 0.1)
        b.via("Metal2", "Metal3", vx, d1.gy - 0.1)
        b.box("Metal3", vx - 0.15, vdd_y, vx + 0.15, d1.gy)
    else:
        # the pair's n-well with its tap along the bottom (LU.a: every part of the
        # pair within 20 um of it); D1's sources reach it on Metal1
        b.tap("ntap1", d1.x, -2.0, d2.x2, -1.0)
        b.box("NWell", d1.x - 0.62, -2.3, d2.x2 + 0.62, d1.wf + 0.62)
        for i in other:
            b.box("Metal1", d1.stripes[i] - 0.08, -1.2, d1.stripes[i] + 0.08, 0.1)
        vx = d1.x + 0.5
        b.via("Metal1", "Metal3", vx, -1.5)
        b.box("Metal3", vx - 0.15, vdd_y, vx + 0.15, -1.5)
    b.box("Metal3", vx - 0.3, vdd_y - 0.2, ntx + 0.65, vdd_y + 0.2)
    b.label("vddio", "Metal3", vx, vdd_y)

    # --- vss: the Metal5 sheet over the array, down to the ring and to the vss track
    x1 = min(outline.left - MARGIN, d1.x - 3.0) - 1.5
    x2 = max(outline.right + MARGIN, xo + 2.0) + 1.5
    y1, y2 = ring_y1, outline.top + MARGIN + 1.5
    b.ring(x1, y1, x2, y2)
    sheet(b, pya.DBox(x1, outline.bottom - MARGIN, x2, y2), pads)
    b.via("Metal2", "Metal3", xv, t_vss)
    b.box("Metal3", xv - 0.15, t_vss, xv + 0.15, outline.bottom - MARGIN + 0.5)
    b.via("Metal3", "Metal5", xv, outline.bottom - MARGIN + 0.5)
    for yy in [outline.bottom + 5 + 12 * k for k in range(int((outline.height()) / 12) + 1)]:
        for xx in (x1 + 0.5, x2 - 0.5):
            b.via("Metal1", "Metal5", xx, yy)
    for xx in [x1 + 6 + 12 * k for k in range(int((x2 - x1 - 6) / 12))]:
        b.via("Metal1", "Metal5", xx, y2 - 0.5)
    b.box("Metal1", x1 + 0.2, y1 + 0.2, x1 + 0.8, y1 + 0.8)
    b.label("vss", "Metal1", x1 + 0.5, y1 + 0.5)
    # the block's lower left corner to the origin
    b.top.transform(pya.DTrans(-x1, -y1))
    return b


# ================================================================ cmp
# The comparator cmp (the architecture plan, Blocks and ports and Layout: ports
# vddio vss clk rst inp inn out; StrongARM input pair and cross-coupled pair
# interdigitated with dummies, SR latch) is drawn here by a function like
# detector() with the same helpers: Block.mos (gate bar above or below),
# Block.pair, Mos.up and Mos.end for the stripes, Block.via, Block.tap and
# Block.ring, Block.label. It returns its Block and joins BLOCKS below; its GDS
# joins LAYOUT_GDS in the Makefile.


# ================================================================ write
BLOCKS = [lambda: detector("n"), lambda: detector("p")]
for draw in BLOCKS:
    draw().write()
