# Layouts of the drawn analog blocks of ustslew (the architecture plan, Layout):
# the process detectors det_n and det_p and the comparator cmp, from the kit's
# device PCells (library SG13_dev) with explicit placement and explicit wires.
# Run from the project's root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/draw.py
# It writes build/layout/det_n.gds, build/layout/det_p.gds and build/layout/cmp.gds
# (top cells det_n, det_p, cmp).
# Units are um; the PCells take their parameters as strings ('4u').
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import GAP, MARGIN, METALS, UNIT, Block, Tracks, cap_array, grid, sheet  # noqa: E402

import pya  # noqa: E402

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

def comparator():
    """cmp: clocked comparator, two stages and an SR latch (cells/cmp.spice).

    Floorplan, bottom to top: ptap ring; Metal2 tracks m1, m2 between vss
    shields; the NMOS row; a channel of gate tracks; the PMOS row (one n-well on
    vddio); the n-well tap strip; in the same n-well the input pair, two mirrored
    rows of 8 units (gates facing the inp, inn tracks between the rows) with
    their tracks tail, e1, e2 under and over them; ptap ring. Right of the pair,
    each in a well of its own, the compensation copies XMD1, XMD2 (well on
    ctail, under the input tracks) and the PMOS capacitors XVC1 (well on inp,
    above them) and XVC2 (well on inn, below), mirrored about the input tracks,
    which leave at the right edge.
    Along the rows, left to right: the NAND (tg) with the tail switch XMT
    beside it; XMI (two islands, the d reset XMR between them) with the
    cascodes XK1, XK2 over it in the PMOS row; the latch, XMP's four units each
    over its XMN twin (XMN lifted to just under the d tracks) with the p, q
    precharge XRP1, XRP2 at its ends; the buffers of p and q; the NOR (y); the
    SR latch's NOR3 (out) and NOR2 (outb); the clock inverter and XMCT; the rst
    buffers. PMOS gates are contacted below, NMOS gates above; a gate net shared
    by a PMOS and an NMOS above each other is one Metal1 line across the
    channel, a drain net one Metal3 line; the channel's Metal2 tracks join the
    columns, y runs back to the NAND on Metal4, clkb and ctail reach the
    compensation on Metal3 and Metal4. One ThickGateOx covers the block."""
    b = Block("cmp")
    M1, M2, M3, M4 = METALS[:4]
    MD_W = 2.2                          # XMD1, XMD2 width (cells/cmp.spice)
    VC_W = 0.5                          # XVC1, XVC2 width (cells/cmp.spice)
    PAIR_W = 10.0                       # each input pair unit's width (cells/cmp.spice)
    tracks = Tracks()                   # (y, net): [x1, x2] of a Metal2 track
    touch = tracks.touch

    # ---- heights of the rows of small devices
    Y_NT = 6.2                          # NMOS row: top of Activ (gate side)
    Y_P = Y_NT + 7.8                    # PMOS row: bottom of Activ (gate side)
    # channel tracks. Over stage 2: clk; vss; q, p; vss; d1, d2; vss; tg, so
    # that p and q, d1 and d2 each have the same neighbours (a first cut with
    # clk beside q alone coupled 3 fF into q and none into p, and decided the
    # wrong way at 10 mV); 0.9 apart within a pair and from d's shields, 0.6
    # elsewhere. PMOS gate stubs reach down to p at most, NMOS ones up to d1.
    CK = Y_P - 1.0
    S1 = CK - 0.6
    TQ = S1 - 0.6
    TP = TQ - 0.9
    S2 = TP - 0.6
    TD1 = S2 - 0.9
    TD2 = TD1 - 0.9
    S3 = TD2 - 0.9
    TTG = S3 - 0.6
    # under the NMOS row: vss, m1, vss, m2, vss, 0.9 apart (0.6 gave m1, m2
    # 9.6 fF each). m1 and m2 float in precharge (XMN charges them from p, q),
    # so a first cut with their tracks side by side (3.9 fF) carried each
    # decision into the next: one m node was left 0.15 V above the other and
    # out toggled at every evaluation on a 5 mV ramp
    NS1, N1, NSM, N2, NS2 = [Y_NT - 1.6 - 0.9 * k for k in range(5)]
    NT_Y = Y_P + 2.6                    # n-well tap strip, 1 um, over the tallest PMOS (2u)
    VSS_Y, VDD_Y = 0.6, NT_Y + 0.5      # stubs end in the ring's and the strip's Metal1
    GAP = 0.7                           # Activ between columns
    vss_x, vdd_x = [], []               # x of the supply stubs, for the shields' vias

    def pmos(w, l, ng, x, **kw):
        return b.mos("pmosHV", w, l, ng, x, Y_P, "bottom", **kw)

    def nmos(w, l, ng, x, **kw):
        return b.mos("nmosHV", w, l, ng, x, Y_NT - w / ng, "top", **kw)

    def link(pm, kp, nm, kn, net=None, y=None):
        kit.link(b, tracks, pm, kp, nm, kn, net, y)

    def drain(pm, ip, nm, jn, net=None, ys=()):
        """The drain's PMOS stack (x, y)."""
        return kit.drain(b, tracks, pm, ip, nm, jn, net, ys)[0]

    def strap(m, i, j):
        """Stripes i and j of one device on one net, joined on Metal2 at mid-height."""
        (xi, y), (xj, _) = m.stack(i, M2), m.stack(j, M2)
        b.box(M2, xi - 0.15, y - 0.15, xj + 0.15, y + 0.15)

    def vdd(m, *stripes):
        for i in stripes:
            vdd_x.append(m.stub(i, VDD_Y))

    def vss(m, *stripes):
        for i in stripes:
            vss_x.append(m.stub(i, VSS_Y))

    def shield(y, x1, x2, xs):
        """A supply track at y from x1 to x2, with a via on each supply stub of xs
        that crosses it."""
        b.box(M2, x1 - 0.15, y - 0.15, x2 + 0.15, y + 0.15)
        for x in xs:
            if x1 <= x <= x2:
                b.via(M1, M2, x, y)

    # the NAND (tg) at the left end, the tail switch that it drives beside it in
    # the PMOS row; y comes from the NOR on Metal4 along the PMOS gate pads
    gp = pmos(2.0, 0.4, 2, 3.2, fingers=True)        # XGP1, XGP2: tg | clk | vddio | y | tg
    gn = nmos(2.0, 0.45, 2, 3.2 - 0.05, fingers=True)  # XGN1, XGN2: tg | clk | g2 | y | vss
    vdd(gp, 1)
    vss(gn, 2)
    link(gp, 0, gn, 0, "clk", CK)
    link(gp, 1, gn, 1)
    drain(gp, 0, gn, 0, "tg", [TTG])
    strap(gp, 0, 2)
    mt = pmos(0.6, 1.5, 1, gp.x2 + GAP)              # XMT: vddio | tg | tail
    vdd(mt, 0)
    xtl, ytl = mt.stack(1, M3)
    xtg = mt.gx[0]
    b.via(M1, M3, xtg, mt.gy)
    b.box(M3, xtg - 0.14, TTG, xtg + 0.14, mt.gy)
    b.via(M2, M3, xtg, TTG)
    touch(TTG, "tg", xtg)

    # ---- stage 2, left of the static gates.
    # XMI: two islands A B | B A (common centroid), the d reset XMR between them,
    # a dummy at each end; the cascodes over them in the PMOS row
    XNT = 5.2                                        # the pair rows' left n-well taps
    # (the cascodes, 4.11 right of the group's start, clear of XMT)
    x0 = max(gn.x2 + GAP, mt.x2 + GAP - 4.11)
    dn1 = b.dummy("nmosHV", 1, 1, x0, Y_NT - 1, "top", VSS_Y, side=0)
    j1 = nmos(2, 1, 2, dn1.x2 + 0.4, fingers=True)   # XMI1 | XMI2: m1 | d1 | vss | d2 | m2
    mr = nmos(1.0, 0.45, 2, j1.x2 + 0.4)             # XMR1, XMR2: d1 | tg | vss | tg | d2
    j2 = nmos(2, 1, 2, mr.x2 + 0.4, fingers=True)    # XMI2 | XMI1: m2 | d2 | vss | d1 | m1
    dn2 = b.dummy("nmosHV", 1, 1, j2.x2 + 0.4, Y_NT - 1, "top", VSS_Y, side=1)
    vss(mr, 1)
    mr.gstub(0, TTG, M2)
    # tg's track on across the whole group, so that d1's lines cross it as d2's
    # do (ending at the reset, it gave tg 0.10 fF to d1 and 0.30 fF to d2)
    touch(TTG, "tg", mr.gx[0], dn2.x2)
    # d1 and d2: the reset's drains up on Metal3 through both d tracks, each
    # with its via on its own
    for i, net in ((0, "d1"), (2, "d2")):
        x, y = mr.stack(i, M3)
        b.box(M3, x - 0.14, y, x + 0.14, TD1)
        b.via(M2, M3, x, TD1 if net == "d1" else TD2)
        touch(TD1 if net == "d1" else TD2, net, x)
    # cascodes over the reset, side by side in one orientation, each two fingers
    # of 1.5u around its drain; gates (vss) on the channel's first shield;
    # drains down on Metal3 through both d tracks; sources strapped on Metal2
    # over the row and taken up to the pair (a first cut with the cascodes
    # under the pair gave d1, d2 14 um risers and 4.7 fF of wiring each)
    xm = (mr.x + mr.x2) / 2
    YS = Y_P + 2.05                                  # the sources' straps
    k1 = pmos(3, 0.5, 2, grid(xm - 0.35 - 2.06))     # XK1: e1 | vss | d1 | vss | e1
    k2 = pmos(3, 0.5, 2, grid(xm + 0.35))            # XK2: e2 | vss | d2 | vss | e2
    for k, net in ((k1, "d1"), (k2, "d2")):
        k.gstub(0, S1, M2)
        x, y = k.stack(1, M3)
        b.box(M3, x - 0.14, TD2, x + 0.14, y)
        b.via(M2, M3, x, TD1 if net == "d1" else TD2)
        touch(TD1 if net == "d1" else TD2, net, x)
        for i in (0, 2):
            k.stub(i, YS, M2)
        b.box(M2, k.stripes[0] - 0.15, YS - 0.15, k.stripes[2] + 0.15, YS + 0.15)
        b.via(M2, M3, k.stripes[1], YS)
    xe1, xe2 = k1.stripes[1], k2.stripes[1]

    # each stub of a matched pair runs to the farther of the two tracks, with its
    # via on its own: every one passes under the twin's track once
    def src(m, i, net):
        x = m.stub(i, N2)
        b.via(M1, M2, x, N1 if net == "m1" else N2)
        touch(N1 if net == "m1" else N2, net, x)

    for m, nets in ((j1, ("m1", "m2")), (j2, ("m2", "m1"))):
        src(m, 0, nets[0])
        src(m, 2, nets[1])
        vss(m, 1)
    for m, gates in ((j1, ("d1", "d2")), (j2, ("d2", "d1"))):
        for k, net in enumerate(gates):
            y = TD1 if net == "d1" else TD2
            b.via(M1, M2, m.gstub(k, TD1), y)
            touch(y, net, m.gx[k])

    # the latch: XMN (single fingers, a dummy at each end), XMP the same over
    # it in the PMOS row, each PMOS unit centred over its NMOS twin: unit
    # by unit one gate line and one drain line across the channel (a first cut
    # with XMP over XMI and the precharge at the far left gave p and q 18 fF of
    # wiring each). The precharge XRP1, XRP2 at the ends of the PMOS row.
    # XMN's units sit just under d1's level, above the NMOS row: the channel's
    # lower tracks do not reach the latch, and its gate and drain lines across
    # to XMP are 3 um shorter (p, q 10.5 fF each in the NMOS row)
    UG = 0.7                                         # between latch units (p to q coupling)
    YCN = TD1                                        # top of XMN's Activ
    xn0 = dn2.x2 + GAP + 1.08 + UG

    def xmn(x):
        return b.mos("nmosHV", 0.5, 0.5, 1, x, YCN - 0.5, "top")

    # B A A B, so that m2's units take the group's ends as m1's do in XMI's
    # (with A B B A in both, m1 had the dummies beside it twice: 0.63 fF more
    # than m2 and a 1.5 mV offset)
    dn3 = b.dummy("nmosHV", 0.5, 0.5, xn0, YCN - 0.5, "top", VSS_Y, side=0)
    xa = xmn(dn3.x2 + UG)                            # XMN2 half: m2 | p | q
    xb = xmn(xa.x2 + UG)                             # XMN1 half: p | q | m1
    xc = xmn(xb.x2 + UG)                             # XMN1 half: m1 | q | p
    xdd = xmn(xc.x2 + UG)                            # XMN2 half: q | p | m2
    dn4 = b.dummy("nmosHV", 0.5, 0.5, xdd.x2 + UG, YCN - 0.5, "top", VSS_Y, side=1)
    for m, i, net in ((xa, 0, "m2"), (xb, 1, "m1"), (xc, 0, "m1"), (xdd, 1, "m2")):
        src(m, i, net)
    dp1 = b.dummy("pmosHV", 0.5, 0.4, dn3.x + 0.05, Y_P, "bottom", VDD_Y, side=0)
    pa = pmos(0.5, 0.4, 1, xa.x + 0.05)              # XMP2 half: vddio | p | q
    pb_ = pmos(0.5, 0.4, 1, xb.x + 0.05)             # XMP1 half: p | q | vddio
    pc = pmos(0.5, 0.4, 1, xc.x + 0.05)              # XMP1 half: vddio | q | p
    pd = pmos(0.5, 0.4, 1, xdd.x + 0.05)             # XMP2 half: q | p | vddio
    dp2 = b.dummy("pmosHV", 0.5, 0.4, dn4.x + 0.05, Y_P, "bottom", VDD_Y, side=1)
    r1 = pmos(0.5, 0.4, 1, dp1.x - UG - 1.08)        # XRP1: vddio | clk | p
    r2 = pmos(0.5, 0.4, 1, dp2.x2 + UG)              # XRP2: q | clk | vddio
    vdd(pa, 0)
    vdd(pb_, 1)
    vdd(pc, 0)
    vdd(pd, 1)
    vdd(r1, 0)
    vdd(r2, 1)
    for pm, nm, net in ((pa, xa, "p"), (pb_, xb, "q"), (pc, xc, "q"), (pd, xdd, "p")):
        link(pm, 0, nm, 0, net, TP if net == "p" else TQ)
    # drains across the channel; each crosses its twin's track once
    for pm, nm, i, net in ((pa, xa, 1, "q"), (pb_, xb, 0, "p"), (pc, xc, 1, "p"), (pd, xdd, 0, "q")):
        drain(pm, i, nm, i, net, [TP if net == "p" else TQ])
    # precharge: clk from its track, drains down to p and q, each past the other's track
    for r, i, net in ((r1, 1, "p"), (r2, 0, "q")):
        touch(CK, "clk", r.gstub(0, CK, M2))
        x, y = r.stack(i, M3)
        b.box(M3, x - 0.14, TP, x + 0.14, y)
        b.via(M2, M3, x, TP if net == "p" else TQ)
        touch(TP if net == "p" else TQ, net, x)

    # ---- the static gates, PMOS over NMOS, fingers aligned by centre; first
    # the buffers of p and q
    x = max(dn4.x2, r2.x2) + GAP
    bp = pmos(2.0, 0.4, 2, x, fingers=True)          # XIP1, XIP2: pb | p | vddio | q | qb
    bn = nmos(1.0, 0.45, 2, x - 0.05, fingers=True)  # XIN1, XIN2: pb | p | vss | q | qb
    vdd(bp, 1)
    vss(bn, 1)
    link(bp, 0, bn, 0, "p", TP)
    link(bp, 1, bn, 1, "q", TQ)
    drain(bp, 0, bn, 0, "pb", [TD1])
    drain(bp, 2, bn, 2, "qb", [TD2])
    # the shields of stage 2: in the channel up to the buffers (tied to dn1's
    # vss gate pad) and under the NMOS row (on the vss stubs that cross them)
    xv = dn1.gx[0]
    b.box(M1, xv - 0.1, dn1.gy, xv + 0.1, S1)
    for y in (S1, S2, S3):
        shield(y, dn1.x, bp.x2 + 0.3, [xv])
    for y in (NS1, NSM, NS2):
        shield(y, dn1.x, dn4.x2, vss_x)

    # the NOR (y), sent back to the NAND on Metal4
    x = max(bp.x2, bn.x2) + GAP
    yp = pmos(2.0, 0.4, 2, x, fingers=True)          # XYP1, XYP2: vddio | pb | y1 | qb | y
    yn = nmos(1.0, 0.45, 2, x - 0.05, fingers=True)  # XYN1, XYN2: y | pb | vss | qb | y
    vdd(yp, 0)
    vss(yn, 1)
    link(yp, 0, yn, 0, "pb", TD1)
    link(yp, 1, yn, 1, "qb", TD2)
    xy, _ = drain(yp, 2, yn, 2)
    strap(yn, 0, 2)
    yy4 = gp.gy
    b.via(M3, M4, xy, yy4)
    b.via(M1, M4, gp.gx[1], yy4)
    b.box(M4, gp.gx[1] - 0.15, yy4 - 0.15, xy + 0.15, yy4 + 0.15)

    # the SR latch beside the NOR, both on pb and qb
    x = max(yp.x2, yn.x2) + GAP
    lp = pmos(6.0, 0.4, 3, x, fingers=True)          # XLP1..3: vddio | pb | l1 | rs | l2 | outb | out
    ln = nmos(1.5, 0.45, 3, x - 0.075, fingers=True)  # XLN1..3: vss | pb | out | rs | vss | outb | out
    vdd(lp, 0)
    vss(ln, 0, 2)
    link(lp, 0, ln, 0, "pb", TD1)
    link(lp, 1, ln, 1, "rs", TQ)
    link(lp, 2, ln, 2, "outb", TP)
    drain(lp, 3, ln, 3, "out", [S3])
    strap(ln, 1, 3)
    xout = ln.stripes[3]                             # out leaves at the bottom edge
    b.box(M3, xout - 0.14, 0.2, xout + 0.14, (ln.y + ln.y2) / 2)

    x = max(lp.x2, ln.x2) + GAP
    kp = pmos(3.0, 0.4, 2, x, fingers=True)          # XKP1, XKP2: vddio | qb | k1 | out | outb
    kn = nmos(1.0, 0.45, 2, x - 0.05, fingers=True)  # XKN1, XKN2: outb | qb | vss | out | outb
    vdd(kp, 0)
    vss(kn, 1)
    link(kp, 0, kn, 0, "qb", TD2)
    link(kp, 1, kn, 1, "out", S3)
    drain(kp, 2, kn, 2, "outb", [TP])
    strap(kn, 0, 2)

    # the clock inverter (clkb) and XMCT (ctail), both up to the compensation
    x = max(kp.x2, kn.x2) + GAP
    cp = pmos(2.0, 0.4, 1, x)                        # XMPCK: vddio | clk | clkb
    cn = nmos(1.0, 0.45, 1, x - 0.025)               # XMNCK: vss | clk | clkb
    vdd(cp, 0)
    vss(cn, 0)
    link(cp, 0, cn, 0, "clk", CK)
    xcb, ycb = drain(cp, 1, cn, 1)
    ct = pmos(0.5, 0.4, 1, cp.x2 + GAP)              # XMCT: vddio | clk | ctail (nothing under it)
    vdd(ct, 0)
    xclk = ct.gstub(0, CK, M3)
    touch(CK, "clk", xclk)
    xct, yct = ct.stack(1, M3)

    # the rst buffers, rst's port stub left of them
    x = ct.x2 + 1.2
    sp = pmos(1.2, 0.4, 2, x, fingers=True)          # XRSP1, XRSP2: rsb | rst | vddio | rsb | rs
    sn = nmos(0.6, 0.45, 2, x - 0.05, fingers=True)  # XRSN1, XRSN2
    vdd(sp, 1)
    vss(sn, 1)
    link(sp, 0, sn, 0, "rst", S1)
    link(sp, 1, sn, 1, "rsb", S2)
    drain(sp, 0, sn, 0, "rsb", [S2])
    drain(sp, 2, sn, 2, "rs", [TQ])
    xrst = sp.x - 0.6
    touch(S1, "rst", xrst)

    W = max(sp.x2, sn.x2) + 2.5                      # block width

    # ---- rows: implants and the n-well with its tap strip
    prow = [k1, k2, mt, gp, r1, dp1, pa, pb_, pc, pd, dp2, r2, bp, yp, cp, ct, sp, lp, kp]
    px1, px2 = min(m.x for m in prow), max(m.x2 for m in prow)
    b.box("pSD", px1 - 0.18, Y_P - 0.4, px2 + 0.18, max(m.y2 for m in prow) + 0.4)
    b.tap("ntap1", 3.0, NT_Y, int(px2 * 100) / 100, NT_Y + 1.0)   # (tap sizes to 10 nm)
    b.box("NWell", 2.38, Y_P - 0.62, px2 + 0.62, NT_Y + 1.62)

    # ---- stage 1: the input pair above the tap strip, in the same n-well; its
    # cascodes and tail switch sit in the PMOS row below (see there)
    # tracks e1, e2, tail of the pair rows 1.0 apart (0.6 gave e1 to e2 4.9 fF)
    E1B, E2B, TB = NT_Y + 1.5, NT_Y + 2.5, NT_Y + 3.5   # tracks under the lower pair row
    YR2 = NT_Y + 4.1                                 # pair rows: bottom of Activ
    YR1 = YR2 + PAIR_W + 2.6
    YA, YB = YR1 - 1.0, YR1 - 1.6                    # inp, inn tracks between them
    TT, E1T, E2T = YR1 + PAIR_W + 0.6, YR1 + PAIR_W + 1.6, YR1 + PAIR_W + 2.6   # over the upper row
    # cascode sources and the tail up on Metal3 to the lower pair row's tracks
    for x, y, yt, net in ((xe1, YS, E1B, "e1"), (xe2, YS, E2B, "e2"), (xtl, ytl, TB, "tail")):
        b.box(M3, x - 0.14, y, x + 0.14, yt)
        b.via(M2, M3, x, yt)
        touch(yt, net, x)

    # input pair: two rows of 8 units of PAIR_W x 1u; units in pairs around a drain
    # stripe, A (inp) and B (inn) as A B B A in the upper row and B A A B in the
    # lower one (common centroid in both directions), a dummy and an n-well tap
    # at each row end. Gates contacted toward the inp, inn tracks, the upper row
    # 0.25 left of each finger's centre and the lower row 0.25 right, so that
    # the two rows' stubs pass each other
    rows = []
    for y, gate, coff, units in ((YR1, "bottom", -0.25, "ABBA"), (YR2, "top", 0.25, "BAAB")):
        tl = XNT
        dl = b.mos("pmosHV", PAIR_W, 1, 1, tl + 1.4, y, gate)
        row = b.mos("pmosHV", 8 * PAIR_W, 1, 8, dl.x2 + 0.24, y, gate, fingers=True, coff=coff)
        dr = b.mos("pmosHV", PAIR_W, 1, 1, row.x2 + 0.24, y, gate)
        tr = dr.x2 + 0.4
        for t in (tl, tr):
            b.tap("ntap1", t, y, t + 1.0, y + PAIR_W)
        # dummies: gate and both stripes on the taps' vddio
        for d, outer, t in ((dl, 0, tl), (dr, 1, tr)):
            d.tie(outer)
            far = d.y2 if gate == "bottom" else d.y
            b.box(M1, d.stripes[0] - 0.08, far - 0.25, d.stripes[1] + 0.08, far + 0.25)
            xo = d.stripes[outer]
            b.box(M1, min(xo, t + 0.5), y + PAIR_W / 2 - 0.15, max(xo, t + 0.5), y + PAIR_W / 2 + 0.15)
        b.box("pSD", dl.x - 0.18, y - 0.4, dr.x2 + 0.18, y + PAIR_W + 0.4)
        nets = "".join(u * 2 for u in units)            # gate of each finger
        for k, u in enumerate(nets):
            yy = YA if u == "A" else YB
            touch(yy, "inp" if u == "A" else "inn", row.gstub(k, yy, M2))
        # stripes: tail on the even ones; on the odd ones the drain of the two
        # units around it, e1 (A) or e2 (B); tail nearest each row, then e1, e2
        # over the upper row and e2, e1 under the lower one
        drains = [nets[i] for i in range(0, 8, 2)]
        for i in range(9):
            if i % 2 == 0:
                yy, net = (TT if gate == "bottom" else TB), "tail"
            else:
                net = "e1" if drains[i // 2] == "A" else "e2"
                if gate == "bottom":
                    yy = E1T if net == "e1" else E2T
                else:
                    yy = E1B if net == "e1" else E2B
            touch(yy, net, row.stub(i, yy, M2))
        rows.append((row, dl, dr, tl, tr))
    # tail, e1, e2 of the two rows joined on Metal3 left of the rows, 1.2 apart
    # (tail between e1 and e2, so that both have the same neighbours)
    for x, lo, hi, net in ((1.8, E1B, E1T, "e1"), (3.0, TB, TT, "tail"), (4.2, E2B, E2T, "e2")):
        b.box(M3, x - 0.14, lo, x + 0.14, hi)
        for y in (lo, hi):
            b.via(M2, M3, x, y)
            touch(y, net, x)
    # vddio to the row-end taps on Metal3 from the tap strip, and a vddio line
    # left of e1's link as the left riser is right of e2's (a first cut with the
    # riser alone beside e2's link gave e2 0.6 fF more to vddio)
    tr = rows[0][4]
    for x in (XNT + 0.2, tr + 0.5):
        b.box(M3, x - 0.14, VDD_Y, x + 0.14, YR1 + PAIR_W / 2)
        for y in (VDD_Y, YR2 + PAIR_W / 2, YR1 + PAIR_W / 2):
            b.via(M1, M3, x, y)
    b.box(M3, 0.46, VDD_Y - 0.15, 0.74, E2T)
    b.box(M3, 0.46, VDD_Y - 0.15, XNT + 0.34, VDD_Y + 0.15)
    b.box("NWell", XNT - 0.62, NT_Y, tr + 1.62, YR1 + PAIR_W + 0.62)

    # ---- compensation, right of stage 1, each well of its own 2.6 um from the next
    xw = tr + 1.62 + 2.6                             # ctail well's left edge
    md1 = b.mos("pmosHV", MD_W, 1, 1, xw + 0.62, YR2 + PAIR_W - MD_W, "top")   # XMD1: ctail | inp | clkb
    md2 = b.mos("pmosHV", MD_W, 1, 1, md1.x2 + 0.6, md1.y, "top")         # XMD2: ctail | inn | clkb
    b.box("pSD", md1.x - 0.18, md1.y - 0.4, md2.x2 + 0.18, md1.y2 + 0.4)
    # both gate stubs reach the inp track, each past the other input's track
    touch(YA, "inp", md1.gstub(0, YA, M2))
    md2.gstub(0, YA)
    b.via(M1, M2, md2.gx[0], YB)
    touch(YB, "inn", md2.gx[0])
    yct_tap = md1.y - 1.95
    b.tap("ntap1", md1.x, yct_tap, md2.x2, yct_tap + 1.0)          # ctail tap
    CLKB_D = md1.y - 0.55
    for m in (md1, md2):
        m.stub(0, yct_tap + 0.5)
        touch(CLKB_D, "clkb", m.stub(1, CLKB_D, M2))
    b.box("NWell", xw, yct_tap - 0.62, md2.x2 + 0.62, md1.y2 + 0.62)
    xcv = md2.x2 + 0.62 + 1.3                         # clkb between the wells
    touch(CLKB_D, "clkb", xcv)
    # PMOS capacitors mirrored about the input tracks, gates outward
    xv = xcv + 1.3 + 0.62
    ym = (YA + YB) / 2
    for net, s, yt, gate in (("inp", 1, YA, "top"), ("inn", -1, YB, "bottom")):
        edge = ym + s * 1.3                           # well edge facing the tracks
        y0 = edge + 0.62 if s > 0 else edge - 0.62 - VC_W
        v = b.mos("pmosHV", VC_W, 0.4, 1, xv, y0, gate)   # XVC1 / XVC2: net | clkb | net
        tx = v.x2 + 0.6
        # the well's tap at least 1.0 um tall (a 0.5 um tap left the well
        # unconnected and under NBL.a's width), grown away from the tracks
        th = max(VC_W, 1.0)
        ty = y0 if s > 0 else y0 + VC_W - th
        b.tap("ntap1", tx, ty, tx + 1.0, ty + th)
        b.box(M1, v.stripes[1], y0 + VC_W - 0.4, tx + 0.5, y0 + VC_W - 0.1)
        for i in (0, 1):
            touch(yt, net, v.stub(i, yt, M2))
        yc = v.gy + s * 0.72                          # clkb line beyond the gate
        v.gstub(0, yc, M2)
        touch(yc, "clkb", v.gx[0], xcv)
        b.via(M2, M3, xcv, yc)
        b.box("NWell", xv - 0.62, min(edge, edge + s * (th + 1.24)), tx + 1.62, max(edge, edge + s * (th + 1.24)))
        if s > 0:
            yc_top = yc                               # the clkb line over XVC1
    b.via(M2, M3, xcv, CLKB_D)
    # clkb and ctail from the clock column on Metal3, across on Metal4
    YJ_CB, YJ_CT = NT_Y + 3.5, NT_Y + 4.2
    b.box(M3, xcb - 0.14, ycb, xcb + 0.14, YJ_CB)
    b.via(M3, M4, xcb, YJ_CB)
    b.box(M4, xcv - 0.15, YJ_CB - 0.15, xcb + 0.15, YJ_CB + 0.15)
    b.via(M3, M4, xcv, YJ_CB)
    b.box(M3, xcv - 0.14, YJ_CB, xcv + 0.14, yc_top)
    xctap = md1.stripes[1] - 0.6
    b.box(M3, xct - 0.14, yct, xct + 0.14, YJ_CT)
    b.via(M3, M4, xct, YJ_CT)
    b.box(M4, xctap - 0.15, YJ_CT - 0.15, xct + 0.15, YJ_CT + 0.15)
    b.via(M3, M4, xctap, YJ_CT)
    b.box(M3, xctap - 0.14, YJ_CT, xctap + 0.14, yct_tap + 0.5)
    b.via(M1, M3, xctap, yct_tap + 0.5)

    # ---- ports on the block's edges
    touch(YA, "inp", W - 0.2)
    touch(YB, "inn", W - 0.2)
    for x, y0 in ((xclk, CK), (xrst, S1)):
        b.box(M3, x - 0.14, 0.2, x + 0.14, y0)
    b.via(M2, M3, xrst, S1)

    # ---- the Metal2 tracks, each net's span; the tracks of a matched pair of
    # nets run over the same x range (a first cut with m1's track 5.5 um longer
    # than m2's gave m1 1.8 fF more); no track may touch another net's
    for a, c in (("m1", "m2"), ("d1", "d2"), ("p", "q"), ("e1", "e2"), ("inp", "inn")):
        ka = [k for k in tracks if k[1] == a]
        kc = [k for k in tracks if k[1] == c]
        for k1, k2 in zip(sorted(ka), sorted(kc)):
            lo = min(tracks[k1][0], tracks[k2][0])
            hi = max(tracks[k1][1], tracks[k2][1])
            tracks[k1] = [lo, hi]
            tracks[k2] = [lo, hi]
    spans = sorted(tracks.items())
    for (y, net), (x1, x2) in spans:
        b.box(M2, x1 - 0.15, y - 0.15, x2 + 0.15, y + 0.15)
    for (ya, na), (a1, a2) in spans:
        for (yb, nb), (c1, c2) in spans:
            if ya == yb and na < nb and a1 - 0.51 < c2 and c1 - 0.51 < a2:
                raise ValueError(f"tracks {na} and {nb} overlap at y = {ya}")

    H = E2T + 1.6                                    # block height
    b.ring(0, 0, W, H)
    # one ThickGateOx over every device and tap inside the ring, 0.3 clear of the
    # ring's Activ (TGO.a, TGO.b)
    b.box("ThickGateOx", 1.3, 1.3, W - 1.3, H - 1.3)
    for net, metal, x, y in (("vddio", M1, XNT + 0.5, VDD_Y), ("vss", M1, 0.5, 0.5),
                             ("clk", M3, xclk, 0.5), ("rst", M3, xrst, 0.5),
                             ("inp", M2, W - 0.5, YA), ("inn", M2, W - 0.5, YB),
                             ("out", M3, xout, 0.5)):
        b.label(net, metal, x, y, size=0.2)
    return b


# ================================================================ write
BLOCKS = [lambda: detector("n"), lambda: detector("p"), comparator]
for draw in BLOCKS:
    draw().write()
