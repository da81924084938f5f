# Layout of vio_div, the VDDIO comparison's capacitive divider (cells/vio_div.spice;
# the architecture plan, Layout), from the kit's device PCells (library SG13_dev)
# with explicit placement and explicit wires. Run from the project's root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/vio_div.py
# It writes build/layout/vio_div.gds (top cell vio_div).
# Units are um; the PCells take their parameters as strings ('4u').
#
# Floorplan, bottom to top: ptap ring; the device rows (XSW under the array's
# middle column, the inverter chain right of it: NMOS row, a channel of Metal2
# tracks, PMOS row in one n-well on vddio with its tap strip); a Metal3 line
# that joins C1's bottom plates (node top) to the chain's output; the array of
# 23 cmim units in common centroid with a ring of dummies; ptap ring.
#
# The array: vdiv is on every unit's top plate (TopMetal1), the plates joined
# by TopMetal1 straps between neighbours. Each bottom plate (Metal5) of the
# core is taken down on its own, C1's (node top) to Metal4 lines and C2's and
# the inner dummies' (vss) to Metal3 lines under the array; the ring's plates
# lie in a vss sheet (not the kit helper cap_array, whose bottom plates are
# all one vss sheet). vdiv leaves by a TopMetal1 tab of the middle unit of the
# bottom row into the gap to the dummy ring, down through TopVia1 to a Metal5
# pad and a via stack to a Metal3 line to XSW.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import METALS, Block, Tracks, grid  # noqa: E402

import pya  # noqa: E402

M1, M2, M3, M4, M5, TM1 = METALS

b = Block("vio_div")


# ---------------------------------------------------------------- the array
# 5 x 5 core, bottom row first: A = C1 (top to vdiv), B = C2 (vdiv to vss),
# D = a dummy (both plates on vss). Point-symmetric about the middle unit, so
# that C1 (8 units), C2 (15) and the two inner dummies share one centroid; no
# two C1 units share a side. Inner dummies stand on the core's edge, where
# they reach the ring.
CORE = ["BABAB",
        "DBBBA",
        "BABAB",
        "ABBBD",
        "BABAB"]
UNIT = 10.5       # MIM side (about 165 fF, as the detectors' units)
GAP = 2.1         # MIM to MIM: C1's bottom plates (Metal5, 0.6 past the MIM,
                  # over 10 um wide) 0.9 from C2's (Mn.f: 0.6 for wide metal)
RG = 4.2          # core to ring: room for vdiv's tab, TopVia1 and Metal5 pad
                  # (the tab 1.71 from the ring's TopMetal1, TM1.b 1.64)
MARGIN = 3.0      # vss sheet past the ring's MIM edges, where its tabs drop
P = UNIT + GAP

# placement of the array: its lower left MIM corner
Y_ARR = 16.0
X_ARR = 4.5
xs = [X_ARR] + [X_ARR + UNIT + RG + k * P for k in range(5)]
xs.append(xs[-1] + UNIT + RG)
ys = [Y_ARR] + [Y_ARR + UNIT + RG + k * P for k in range(5)]
ys.append(ys[-1] + UNIT + RG)
N = 7


def kind(r, c):
    if r in (0, N - 1) or c in (0, N - 1):
        return "R"
    return CORE[r - 1][c - 1]


def active(r, c):
    return kind(r, c) in "AB"


for r in range(N):
    for c in range(N):
        b.pcell("cmim", xs[c], ys[r], w=f"{UNIT}u", l=f"{UNIT}u")

# vdiv: TopMetal1 straps, 2.0 wide, between neighbouring active units
STRAP = 2.0
for r in range(1, N - 1):
    for c in range(1, N - 1):
        if not active(r, c):
            continue
        x, y = xs[c], ys[r]
        if active(r, c + 1):
            b.box(TM1, x + UNIT - 0.5, y + UNIT / 2 - STRAP / 2, xs[c + 1] + 0.5, y + UNIT / 2 + STRAP / 2)
        if active(r + 1, c):
            b.box(TM1, x + UNIT / 2 - STRAP / 2, y + UNIT - 0.5, x + UNIT / 2 + STRAP / 2, ys[r + 1] + 0.5)

# inner dummies: top plate strapped to the ring unit beside it (left or right
# edge of the core; bottom or top edge otherwise)
for r in range(1, N - 1):
    for c in range(1, N - 1):
        if kind(r, c) != "D":
            continue
        x, y = xs[c], ys[r]
        if c in (1, N - 2):
            n = 0 if c == 1 else N - 1
            x1, x2 = sorted((x + UNIT / 2, xs[n] + UNIT / 2))
            b.box(TM1, x1, y + UNIT / 2 - STRAP / 2, x2, y + UNIT / 2 + STRAP / 2)
        else:
            n = 0 if r == 1 else N - 1
            y1, y2 = sorted((y + UNIT / 2, ys[n] + UNIT / 2))
            b.box(TM1, x + UNIT / 2 - STRAP / 2, y1, x + UNIT / 2 + STRAP / 2, y2)

# ring: each unit's top plate by an outward tab, two TopVia1 onto the sheet
# (as the detectors' rings)
TAB = 2.2
for r in range(N):
    for c in range(N):
        if kind(r, c) != "R":
            continue
        x, y = xs[c], ys[r]
        d = "down" if r == 0 else "up" if r == N - 1 else "left" if c == 0 else "right"
        cx, cy = x + UNIT / 2, y + UNIT / 2
        if d in ("down", "up"):
            e, s = (y, -1) if d == "down" else (y + UNIT, 1)
            b.box(TM1, cx - TAB / 2, e - s * 0.5, cx + TAB / 2, e + s * 2.4)
            for vx in (cx - 0.42, cx + 0.42):
                b.box("TopVia1", vx - 0.21, e + s * 1.4, vx + 0.21, e + s * 1.82)
        else:
            e, s = (x, -1) if d == "left" else (x + UNIT, 1)
            b.box(TM1, e - s * 0.5, cy - TAB / 2, e + s * 2.4, cy + TAB / 2)
            for vy in (cy - 0.42, cy + 0.42):
                b.box("TopVia1", e + s * 1.4, vy - 0.21, e + s * 1.82, vy + 0.21)

def m5(x1, y1, x2, y2, grow=0.0):
    return pya.DBox(x1 - grow, y1 - grow, x2 + grow, y2 + grow).to_itype(b.ly.dbu)


# bottom plates of the core: no vss sheet between them (a first cut with C2's
# plates in one vss sheet that filled the gaps gave vdiv 49 fF to vss and
# 10 fF to top, the top plates' fringe onto the sheet: the ratio 0.5% low).
# Each plate is taken down at a corner of its own: C1's (node top) by Via4 at
# (-2.5, -2.5) from the unit's middle to a Metal4 line of node top under its
# column (core columns 0, 1, 3 and 4), C2's and the inner dummies' (vss) by a
# via stack at (+2.5, +2.5) to a Metal3 line of vss under its column (all
# five), which runs up to the sheet over the ring's top row. The lines of the
# two nets run apart and cross nowhere.
OFF = 2.5
TOP_W = 1.0                             # Metal4 lines of node top
VSS_W = 0.6                             # Metal3 lines of vss
col_x = {c: xs[c] + UNIT / 2 for c in range(N)}
row_y = {r: ys[r] + UNIT / 2 for r in range(N)}
top_cols, vss_cols = {}, {}             # column: lowest via's y
for r in range(1, N - 1):
    for c in range(1, N - 1):
        cx, cy = col_x[c], row_y[r]
        if kind(r, c) == "A":
            b.via(M4, M5, cx - OFF, cy - OFF, 2, 2)
            top_cols[c] = max(top_cols.get(c, 0), cy - OFF)
        else:
            b.via(M3, M5, cx + OFF, cy + OFF, 2, 2)
            vss_cols[c] = min(vss_cols.get(c, 1e9), cy + OFF)
Y_TOPM = ys[-1] + UNIT + 1.5            # the sheet over the ring's top row
for c, y in vss_cols.items():
    x = col_x[c] + OFF
    b.box(M3, x - VSS_W / 2, y - 0.3, x + VSS_W / 2, Y_TOPM)
    b.via(M3, M5, x, Y_TOPM, 2, 2)

# vdiv's exit: a tab down from the bottom row's middle unit into the gap to the
# ring, two TopVia1 onto a Metal5 pad, a via stack down to vdiv's Metal3 line
XV = col_x[3]
e = ys[1]
b.box(TM1, XV - TAB / 2, e - 2.5, XV + TAB / 2, e + 0.5)
for vx in (XV - 0.42, XV + 0.42):
    b.box("TopVia1", vx - 0.21, e - 2.06, vx + 0.21, e - 1.64)
b.box(M5, XV - 0.9, e - 2.4, XV + 0.9, e - 1.3)
b.via(M3, M5, XV, e - 1.85, 2, 2)

# ---------------------------------------------------------------- devices
Y_NT = 4.0                              # NMOS row: top of Activ (gate side)
T_RST, T_A, T_B = 5.0, 5.6, 6.2         # channel tracks
Y_P = 7.2                               # PMOS row: bottom of Activ (gate side)
NT_Y = Y_P + 2.6                        # n-well tap strip, 1 um, over the tallest PMOS (2u)
VSS_Y, VDD_Y = 0.6, NT_Y + 0.5
Y_BUS = 12.2                            # node top's Metal3 line
GAPD = 1.0                              # Activ between columns

tracks = Tracks()
touch = tracks.touch


def link(pm, nm, net, y):
    kit.link(b, tracks, pm, 0, nm, 0, net, y)


def drain(pm, ip, nm, jn):
    """The drain line's middle x and the PMOS stack's y."""
    (xp, yp), (xn, _) = kit.drain(b, tracks, pm, ip, nm, jn)
    return grid((xp + xn) / 2), yp


def nmos(w, l, x):
    return b.mos("nmosHV", w, l, 1, x, Y_NT - w, "top")


def pmos(w, l, ng, x):
    return b.mos("pmosHV", w, l, ng, x, Y_P, "bottom")


def aligned(l_n, pm):
    """x of a one-finger NMOS whose gate centre is under pm's first gate."""
    return grid(pm.gx[0] - 0.34 - l_n / 2)


# XSW: vss | rst | vdiv, its drain stripe under vdiv's Metal4 line
sw = nmos(2.0, 0.45, grid(XV - 0.15 - 0.83))
sw.stub(0, VSS_Y)
touch(T_RST, "rst", sw.gstub(0, T_RST, M2))
# vdiv: from XSW's drain stripe up on Metal3 to the array
b.via(M1, M3, sw.stripes[1], (sw.y + sw.y2) / 2)
b.box(M3, XV - 0.3, (sw.y + sw.y2) / 2, XV + 0.3, e - 1.85)

# the chain, right of XSW: XP1/XN1 (rst -> a), XP2/XN2 (a -> b), XP3/XN3 (b -> top)


def column(wp, ngp, wn, ln, after):
    """A PMOS over a one-finger NMOS, gates aligned, GAPD right of the devices in
    after in both rows."""
    x = max(m.x2 for m in after) + GAPD
    x = max(x, max(m.x2 for m in after) + GAPD + 0.34 + ln / 2 - 0.54)
    pm = pmos(wp, 0.4, ngp, grid(x))
    return pm, nmos(wn, ln, aligned(ln, pm))


p1, n1 = column(0.6, 1, 0.3, 0.45, [sw])          # XP1: vddio | rst | a; XN1: vss | rst | a
p2, n2 = column(0.6, 1, 0.3, 2.0, [p1, n1])       # XP2, XN2 (a -> b; XN2 0.3u/2u is the delay)
p3, n3 = column(4.0, 2, 0.6, 0.45, [p2, n2])      # XP3: vddio | b | top | b | vddio; XN3: vss | b | top
for m in (p1, p2):
    m.stub(0, VDD_Y)
p3.stub(0, VDD_Y)
p3.stub(2, VDD_Y)
for m in (n1, n2, n3):
    m.stub(0, VSS_Y)
link(p1, n1, "rst", T_RST)
link(p2, n2, "a", T_A)
link(p3, n3, "b", T_B)
xa, _ = drain(p1, 1, n1, 1)
b.via(M2, M3, xa, T_A)
touch(T_A, "a", xa)
xb, _ = drain(p2, 1, n2, 1)
b.via(M2, M3, xb, T_B)
touch(T_B, "b", xb)
xt, yt = drain(p3, 1, n3, 1)
# node top: the chain's output up on Metal3 to a Metal4 line under the array
# that joins the four Metal4 lines of C1's bottom plates (vdiv's Metal3 line
# passes under it)
b.box(M3, xt - 0.14, yt, xt + 0.14, Y_BUS)
b.via(M3, M4, xt, Y_BUS)
xl = [col_x[c] - OFF for c in top_cols]
b.box(M4, min(xl) - TOP_W / 2, Y_BUS - 0.4, max(xl) + TOP_W / 2, Y_BUS + 0.4)
for c, y in top_cols.items():
    b.box(M4, col_x[c] - OFF - TOP_W / 2, Y_BUS, col_x[c] - OFF + TOP_W / 2, y + 0.3)
touch(T_RST, "rst", 0.5)                          # rst's port at the left edge

# n-well of the chain's PMOS on vddio, its tap strip; implants; ThickGateOx
px1, px2 = p1.x, p3.x2
b.tap("ntap1", round(px1, 2), NT_Y, round(px2, 2), NT_Y + 1.0)
b.box("pSD", px1 - 0.18, Y_P - 0.4, px2 + 0.18, p3.y2 + 0.4)
b.box("NWell", px1 - 0.62, Y_P - 0.62, px2 + 0.62, NT_Y + 1.62)
for (y, net), (x1, x2) in sorted(tracks.items()):
    b.box(M2, x1 - 0.15, y - 0.15, x2 + 0.15, y + 0.15)

# ---------------------------------------------------------------- ring, sheet, ports
X1, Y1 = 0.0, 0.0
X2 = xs[-1] + UNIT + MARGIN + 1.5
Y2 = ys[-1] + UNIT + MARGIN + 1.5
b.ring(X1, Y1, X2, Y2)
b.box("ThickGateOx", 1.3, 1.3, px2 + 1.5, NT_Y + 1.62 + 0.3)
# the vss sheet: the ring's units and the margin out to the block's edge, not
# the core (its inner edge where the ring's bottom plates end)
whole = pya.Region(m5(X1, Y_ARR - MARGIN, X2, Y2))
core = m5(xs[1], ys[1], xs[N - 2] + UNIT, ys[N - 2] + UNIT, RG - 0.6)
b.region(M5, whole - pya.Region(core))
for yy in [Y_ARR + 5 + 12 * k for k in range(int((Y2 - Y_ARR) / 12))]:
    for xx in (X1 + 0.5, X2 - 0.5):
        b.via(M1, M5, xx, yy)
for xx in [X1 + 6 + 12 * k for k in range(int((X2 - X1 - 6) / 12))]:
    b.via(M1, M5, xx, Y2 - 0.5)
for net, metal, x, y in (("vss", M1, 0.5, 0.5), ("vddio", M1, px1 + 0.5, VDD_Y),
                         ("rst", M2, 0.5, T_RST), ("vdiv", M3, XV, Y_BUS + 1.5)):
    b.label(net, metal, x, y, size=0.2)
b.write()
