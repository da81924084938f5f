# Layout of out_stage, the driver's sg13_hv output devices on one pad
# (cells/out_stage.spice; the architecture plan, Layout), from the kit's device
# PCells (library SG13_dev) with explicit placement and explicit wires.
# Run from the project's root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/out_stage.py
# It writes build/layout/out_stage.gds (top cell out_stage). Units are um.
#
# Floorplan, bottom to top (x runs along the pad bus):
#   outer ptap ring (vss) round the whole block;
#   n-well collector ring (vddio) round the NMOS array's ptap ring;
#   NMOS ptap ring (vss): inside it the NMOS gate lines (Metal2), the NMOS row,
#     and its top side, 2 um tall, which takes the NMOS sources and carries the
#     vss strap (Metal5 and TopMetal1) over it;
#   the pad bus (Metal2 and Metal3), which every drain riser joins;
#   the PMOS n-well with its ntap ring (vddio): its bottom side, 2 um tall,
#     takes the PMOS sources and carries the vddio strap (Metal5, TopMetal1);
#     the PMOS row; the PMOS gate lines (Metal2) above it.
# Every gate line leaves at the left edge, the pre-driver's side; the pad, vss
# and vddio are labelled on their buses.
#
# Latch-up: the pad is an automotive line and can be pulled below vss or above
# vddio. Below vss, the NMOS drains (n+ in the substrate) inject electrons:
# the NMOS ptap ring holds the substrate under the NMOS row at vss, and the
# n-well ring round it (vddio), the second ring between the two arrays,
# collects the electrons before they reach the PMOS n-well, where they would
# bias the parasitic thyristor's npn. Above vddio, the PMOS drains (p+ in the
# n-well) inject holes: the PMOS well's ntap ring holds the well at vddio and
# the outer ptap ring collects the holes that reach the substrate, away from
# the NMOS row.
#
# Current density (SG13G2 Process Specification Rev. 1.2, section 2.15,
# Maximum Current Densities, 11 years at 105 C): Metal1 1 mA/um, Metal2 to
# Metal5 2 mA/um each, TopMetal1 15 mA/um; Via1 to Via4 0.4 mA a via, TopVia1
# 1.4 mA a via, Cont 0.3 mA a contact. The peak currents come from the driver
# bench (benches/drv.sp) at its strongest point, the fast corner (ff, 3.6 V,
# -40 C) at code 7 (every leg on): 43.4 mA out of vddio on the rise (the pad's
# 42.9 mA and the crowbar), 32.0 mA into vss on the fall (no crowbar there, the
# pre-drivers break before they make). The compensated edges (about 1.3 to
# 1.7 V/ns into 10 pF) take about half of that. The rule is a DC limit; the
# buses and straps are held to it at the peak:
#   pad bus: Metal2 and Metal3 in parallel, 11 um wide: 2 x 2 x 11 = 44 mA
#   vss strap: TopMetal1 4 um (60 mA), 38 TopVia1 (53 mA), 14 stacks of 8 vias
#     a level (45 mA) from the ptap strip
#   vddio strap: TopMetal1 4 um (60 mA), 38 TopVia1 (53 mA), 12 stacks of 12
#     vias a level (58 mA)
#   drain risers: Metal2 and Metal3, 0.9 um (NMOS, 3.6 mA) and 1.1 um (PMOS,
#     4.4 mA) against a unit's peak share (NMOS 32/13 = 2.5 mA; PMOS main unit
#     43.4 x 12.1/125.4 = 4.2 mA), each from a stack of 10 Via1 and 10 Via2
#     (NMOS, 4.0 mA) or 12 and 12 (PMOS, 4.8 mA); on the average, 10 pF x
#     3.6 V x 50 MHz = 1.8 mA for the whole leg set
#   the units' own Metal1 stripes (0.16 um, 0.36 mA) and contacts are the
#     PCell's: at the peak a stripe carries one unit's share, above the DC
#     figure; on the average (1.8 mA for the leg set) about 0.14 mA a unit
#     (NMOS) to 0.17 mA (PMOS main), under half of it.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Block, grid  # noqa: E402

import pya  # noqa: E402

# ---------------------------------------------------------------- the units
# The order of the units along the pad bus, left to right (M main, A trim bit
# 2, B bit 1, C bit 0). Each leg is symmetric about the array's centre, so
# every leg has its centroid there: the same mean length of pad bus to the
# middle of the bus and the same share of a linear gradient across the array
# (the binary weights keep their ratios under a gradient). The single C unit
# takes the centre; the main units hold both ends, where the etch and stress
# of an array's edge fall, on the leg that the code does not switch.
N_ORDER = "MAMBAMCMABMAM"         # NMOS: 6 M, 4 A, 2 B, 1 C units of 3.4u
P_ORDER = "MABAMCMABAM"           # PMOS: 4 M (12.1u), 4 A, 2 B, 1 C (11u)
N_GATE = {"M": "gn_main", "A": "gn2", "B": "gn1", "C": "gn0"}
P_GATE = {"M": "gp_main", "A": "gp2", "B": "gp1", "C": "gp0"}

N_W, N_L = 3.4, 0.45               # NMOS unit: one finger (cells/out_stage.spice)
P_WM, P_WT, P_L = 12.1, 11.0, 0.4  # PMOS units: two fingers each
N_PITCH = 2.4                      # NMOS unit pitch: 1.13 Activ, riser 0.9 and a vss stack between
P_PITCH = 2.8                      # PMOS unit pitch: 1.86 Activ, riser 1.1 and a vddio stack between
N_RISER, P_RISER = 0.9, 1.1        # drain risers on Metal2 and Metal3 (see the header)
TRACK_W = 0.4                      # gate lines: Metal2, 0.8 apart

# ---------------------------------------------------------------- heights
Y_R1 = 2.82                        # n-well collector ring's bottom ntap
Y_R2 = 5.44                        # NMOS ptap ring's bottom side
N_TRACKS = {"gn_main": 9.7, "gn2": 8.9, "gn1": 8.1, "gn0": 7.3}   # main nearest its units
Y_N = 10.8                         # NMOS Activ bottom (gates contacted below)
Y_ND = 15.0                        # NMOS drain via stacks
Y_R2T = 16.4                       # NMOS ptap ring's top side, 2 um: sources and vss strap
Y_R1T = 20.02                      # n-well collector ring's top ntap
BUS = (19.0, 30.0)                 # pad bus, Metal2 and Metal3: 11 um (see the header)
Y_R3 = 30.4                        # PMOS well's ntap ring, bottom side 2 um: sources and vddio strap
Y_PD = 33.7                        # PMOS drain via stacks
Y_P = 34.6                         # PMOS Activ bottom (gates contacted above)
P_TRACKS = {"gp_main": 41.8, "gp2": 42.6, "gp1": 43.4, "gp0": 44.2}
Y_R3T = 45.0                       # PMOS well's ntap ring, top side
H = 48.82                          # block height: outer ring's top edge

N_ARRAY = (len(N_ORDER) - 1) * N_PITCH + 1.13
P_ARRAY = (len(P_ORDER) - 1) * P_PITCH + 1.86
MARGIN = 7.94                      # block edge to the NMOS row: three rings and their gaps
W = 2 * MARGIN + N_ARRAY           # block width
XC = W / 2


def r10(v):
    """v on a 10 nm step (the tap PCells' sizes)."""
    return round(v / 0.01) * 0.01


def ntap(b, x1, y1, x2, y2):
    """An n-well tie drawn without the kit's ntap1 PCell: Activ (n+ in the
    NWell), a Cont array 0.36 apart (Cnt.a 0.16, Cnt.b 0.18) at least 0.07
    inside the Activ (Cnt.c), Metal1 over it. A ring of ntap1 PCells round
    the PMOS row (each with its nBuLay and its 'well' label) left every PMOS
    source diffusion out of its net in Magic's extraction, though the
    layout joins them (the note "out_stage layout")."""
    b.box("Activ", x1, y1, x2, y2)
    b.box("Metal1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)
    nx = int((x2 - x1 - 0.3) / 0.36) + 1
    ny = int((y2 - y1 - 0.3) / 0.36) + 1
    cx0 = grid((x1 + x2) / 2 - (nx - 1) * 0.18)
    cy0 = grid((y1 + y2) / 2 - (ny - 1) * 0.18)
    for i in range(nx):
        for j in range(ny):
            cx, cy = grid(cx0 + i * 0.36), grid(cy0 + j * 0.36)
            b.box("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)


def ring(b, kind, x1, y1, x2, y2, w=1.0, wb=None, wt=None):
    """A tap ring (kind "p": ptap1 PCells, "n": ntap strips of our own) just
    inside the rectangle: bottom side wb tall, top side wt, left and right w
    wide, 0.4 clear of the corners and joined to them on Metal1."""
    wb, wt = wb or w, wt or w

    def tap(k, a, c, d, e):
        if kind == "p":
            b.tap("ptap1", a, c, d, e)
        else:
            ntap(b, a, c, d, e)
    tap(kind, x1, y1, x2, r10(y1 + wb))
    tap(kind, x1, r10(y2 - wt), x2, y2)
    for x in (x1, r10(x2 - w)):
        tap(kind, x, r10(y1 + wb + 0.4), r10(x + w), r10(y2 - wt - 0.4))
        b.box("Metal1", x + 0.07, y1 + 0.1, x + w - 0.07, y2 - 0.1)


def nwell_ring(b, x1, y1, x2, y2, enc=0.62):
    """NWell 0.62 round a 1 um ntap ring, open inside."""
    outer = pya.Region(pya.DBox(x1 - enc, y1 - enc, x2 + enc, y2 + enc).to_itype(b.ly.dbu))
    inner = pya.Region(pya.DBox(x1 + 1.0 + enc, y1 + 1.0 + enc, x2 - 1.0 - enc, y2 - 1.0 - enc).to_itype(b.ly.dbu))
    b.region("NWell", outer - inner)


def strap(b, x1, x2, yc, tm_w=4.0):
    """A supply strap along x at yc: a Metal5 strip 1.6 tall under a TopMetal1
    strip tm_w wide, joined by a row of TopVia1 0.84 apart (0.42 square, 0.42
    apart; Metal5 0.1 and TopMetal1 0.42 round each). Returns the via count."""
    b.box("Metal5", x1, yc - 0.8, x2, yc + 0.8)
    b.box("TopMetal1", x1 - 0.4, yc - tm_w / 2, x2 + 0.4, yc + tm_w / 2)
    room = x2 - x1 - 0.2                       # Metal5 less its enclosure at both ends
    n = int((room - 0.42) / 0.84) + 1
    x0 = grid(x1 + 0.1 + (room - (n - 1) * 0.84 - 0.42) / 2 + 0.21)
    for k in range(n):
        x = grid(x0 + k * 0.84)
        b.box("TopVia1", x - 0.21, yc - 0.21, x + 0.21, yc + 0.21)
    return n


def out_stage():
    b = Block("out_stage")

    # ---- rings
    ring(b, "p", 0, 0, W, H)                                       # outer: vss
    r1 = (Y_R1, r10(Y_R1T + 1.0))
    ring(b, "n", Y_R1, r1[0], r10(W - Y_R1), r1[1])                # collector: vddio
    nwell_ring(b, Y_R1, r1[0], r10(W - Y_R1), r1[1])
    ring(b, "p", Y_R2, Y_R2, r10(W - Y_R2), r10(Y_R2T + 2.0), wt=2.0)   # NMOS ring: vss
    r3 = (Y_R3, r10(Y_R3T + 1.0))
    ring(b, "n", Y_R1, r3[0], r10(W - Y_R1), r3[1], wb=2.0)        # PMOS well's ring: vddio
    b.box("NWell", Y_R1 - 0.62, Y_R3 - 0.62, W - Y_R1 + 0.62, r3[1] + 0.62)

    # ---- NMOS row: gates contacted below onto the lines gn_*, sources up to
    # the ring's top side, drains up a riser to the pad bus
    xn0 = grid(XC - N_ARRAY / 2)
    n_risers, n_gx = [], {}
    for i, leg in enumerate(N_ORDER):
        x = grid(xn0 + i * N_PITCH)
        m = b.mos("nmosHV", N_W, N_L, 1, x, Y_N, gate="bottom")
        net = N_GATE[leg]
        n_gx.setdefault(net, []).append(m.gstub(0, N_TRACKS[net], "Metal2"))
        # source: stripe 0 widened to 0.5 on Metal1 up into the ring's top side
        b.box("Metal1", x - 0.27, Y_N + N_W - 0.1, x + 0.23, Y_R2T + 0.5)
        # drain: stripe 1 up to a stack of 2 x 5 Via1 and Via2 (4.0 mA at the
        # rule against the unit's 2.5 mA peak) reaching down over the Activ's
        # top, riser above it
        xd = m.stub(1, Y_ND)
        b.via("Metal1", "Metal3", xd, Y_ND - 0.4, cols=2, rows=5)
        for metal in ("Metal2", "Metal3"):
            b.box(metal, xd - N_RISER / 2, Y_ND - 1.4, xd + N_RISER / 2, BUS[0] + 0.5)
        n_risers.append(xd)
    # one ThickGateOx over the row and its gate contacts (TGO.e: the units'
    # own boxes would lie 0.73 apart)
    b.box("ThickGateOx", xn0 - 0.27, Y_N - 0.9, n_risers[-1] + 0.42, Y_N + N_W + 0.52)
    # vss: stacks Metal1 to Metal5 (2 x 4 vias a level) on the ring's top side
    # between the risers and beyond the ends, under the strap
    yv = Y_R2T + 1.0
    xs = [n_risers[0] - N_PITCH / 2] + [(a + c) / 2 for a, c in zip(n_risers, n_risers[1:])] + [n_risers[-1] + N_PITCH / 2]
    for x in xs:
        b.via("Metal1", "Metal5", grid(x), yv, cols=2, rows=4)
    n_vss = strap(b, xs[0] - 0.6, xs[-1] + 0.6, yv)

    # ---- PMOS row: gates contacted above onto the lines gp_*, sources down to
    # the ring's bottom side, drains down a riser to the pad bus
    xp0 = grid(XC - P_ARRAY / 2)
    p_risers, p_gx = [], {}
    for i, leg in enumerate(P_ORDER):
        x = grid(xp0 + i * P_PITCH)
        m = b.mos("pmosHV", P_WM if leg == "M" else P_WT, P_L, 2, x, Y_P, gate="top")
        net = P_GATE[leg]
        p_gx.setdefault(net, []).append(m.gstub(0, P_TRACKS[net], "Metal2"))
        # sources: stripes 0 and 2 down into the ring's bottom side, widened
        # to 0.5 outside the Activ
        for k, dx in ((0, -0.27), (2, 1.63)):
            m.stub(k, Y_R3 + 1.9)
            b.box("Metal1", x + dx, Y_R3 + 1.9, x + dx + 0.5, Y_P - 0.3)
        # drain: stripe 1 down to a stack of 2 x 6 Via1 and Via2 (4.8 mA at
        # the rule against the main unit's 4.2 mA peak) reaching up over the
        # Activ's bottom, riser below it
        xd = m.stub(1, Y_PD)
        b.via("Metal1", "Metal3", xd, Y_PD + 0.6, cols=2, rows=6)
        for metal in ("Metal2", "Metal3"):
            b.box(metal, xd - P_RISER / 2, BUS[1] - 0.5, xd + P_RISER / 2, Y_PD + 1.85)
        p_risers.append(xd)
    # one ThickGateOx over the row (the trim units' boxes are shorter than the
    # main units', which would leave notches)
    b.box("ThickGateOx", xp0 - 0.62, Y_P - 0.62, p_risers[-1] + 0.93 + 0.62, Y_P + P_WM / 2 + 0.62)
    b.box("pSD", xp0 - 0.18, Y_P - 0.4, p_risers[-1] + 0.93 + 0.18, Y_P + P_WM / 2 + 0.4)
    yv = Y_R3 + 1.0
    xs = [p_risers[0] - P_PITCH / 2] + [(a + c) / 2 for a, c in zip(p_risers, p_risers[1:])] + [p_risers[-1] + P_PITCH / 2]
    for x in xs:
        b.via("Metal1", "Metal5", grid(x), yv, cols=3, rows=4)
    n_vdd = strap(b, xs[0] - 0.6, xs[-1] + 0.6, yv)

    # ---- the pad bus: Metal2 and Metal3 over every riser's end
    bx1 = min(n_risers[0] - N_RISER / 2, p_risers[0] - P_RISER / 2)
    bx2 = max(n_risers[-1] + N_RISER / 2, p_risers[-1] + P_RISER / 2)
    for metal in ("Metal2", "Metal3"):
        b.box(metal, bx1, BUS[0], bx2, BUS[1])

    # ---- gate lines: Metal2, from the left edge to each leg's last unit
    for tracks, gx in ((N_TRACKS, n_gx), (P_TRACKS, p_gx)):
        for net, y in tracks.items():
            b.box("Metal2", 0.2, y - TRACK_W / 2, max(gx[net]) + 0.2, y + TRACK_W / 2)
            b.label(net, "Metal2", 0.5, y)

    # ---- ties: the outer ring to the NMOS ring (vss) on Metal2 across the
    # collector ring's bottom side; the collector ring to the PMOS well's ring
    # (vddio) on Metal1 up both sides
    for k in range(6):
        x = grid(Y_R2 + 2.0 + k * (W - 2 * Y_R2 - 4.0) / 5)
        for y in (0.5, Y_R2 + 0.5):
            b.via("Metal1", "Metal2", x, y, cols=2)
        b.box("Metal2", x - 0.35, 0.35, x + 0.35, Y_R2 + 0.65)
    for x in (Y_R1, W - Y_R1 - 1.0):
        b.box("Metal1", x + 0.07, Y_R1T + 0.5, x + 0.93, Y_R3 + 1.0)

    # ---- ports
    b.label("pad", "Metal3", XC, (BUS[0] + BUS[1]) / 2)
    b.label("vss", "TopMetal1", XC, Y_R2T + 1.0)
    b.label("vddio", "TopMetal1", XC, Y_R3 + 1.0)
    print(f"out_stage: {W:.2f} x {H:.2f} um, TopVia1 vss {n_vss}, vddio {n_vdd}")
    return b


out_stage().write()
