# Layouts of the eight pre-drivers of ustslew (the architecture plan, Layout):
# predrv_pm, predrv_p1, predrv_p2, predrv_p4 (PMOS legs: NAND2, inverter, output
# stage) and predrv_nm, predrv_n1, predrv_n2, predrv_n4 (NMOS legs: NAND2, two
# inverters, output stage), each with its rsil in the turn-on path, from one
# drawing function sized by the leg's weight, with the kit's device PCells
# (library SG13_dev), explicit placement and explicit wires.
# Run from the project's root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/predrv.py
# It writes build/layout/predrv_*.gds (top cells named as the subcircuits).
# Units are um; the PCells take their parameters as strings ('4u').
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import METALS, Block, grid  # noqa: E402

import pya  # noqa: E402

# ---------------------------------------------------------------- sizes
# Device widths (um) of each pre-driver, stage by stage, and its rsil's width and
# length. This table must match cells/predrv_*.spice (LVS compares the MOS sizes;
# it does not compare resistor bodies, so rsil's w and l rest on this table and
# on tests/test_predrv_table.py, which reads both). Stage 1 (NAND2, 2u devices)
# is the same in all eight. P legs: s2 inverter, s3 output stage (s3p pulls out
# to vddio, s3n pulls c low, rsil from out to c). N legs: s2, s3 inverters, s4
# output stage (s4n pulls out to vss, s4p pulls d high, rsil from d to out).
SIZES = {
    "predrv_pm": {"s2p": 6, "s2n": 8, "s3p": 20, "s3n": 4, "rw": 2, "rl": 86},
    "predrv_p4": {"s2p": 6, "s2n": 8, "s3p": 20, "s3n": 4, "rw": 2, "rl": 86},
    "predrv_p2": {"s2p": 3, "s2n": 4, "s3p": 10, "s3n": 2, "rw": 1, "rl": 86},
    "predrv_p1": {"s2p": 1.5, "s2n": 2, "s3p": 5, "s3n": 1, "rw": 0.5, "rl": 86},
    "predrv_nm": {"s2p": 3.6, "s2n": 3.6, "s3p": 6, "s3n": 3, "s4p": 9, "s4n": 6, "rw": 3, "rl": 130},
    "predrv_n4": {"s2p": 2.4, "s2n": 2.4, "s3p": 4, "s3n": 2, "s4p": 6, "s4n": 4, "rw": 2, "rl": 130},
    "predrv_n2": {"s2p": 1.2, "s2n": 1.2, "s3p": 2, "s3n": 1, "s4p": 3, "s4n": 2, "rw": 1, "rl": 130},
    "predrv_n1": {"s2p": 0.6, "s2n": 0.6, "s3p": 1, "s3n": 0.5, "s4p": 1.5, "s4n": 1, "rw": 0.5, "rl": 130},
}
NAND_W = 2.0          # stage 1, every device (cells/predrv_*.spice)
LP, LN = 0.4, 0.45    # hv PMOS and NMOS minimum lengths, as in the schematics

# ---------------------------------------------------------------- floorplan
# Bottom to top: the rsil, folded once (two segments side by side along the
# block, joined at the left end, both terminals at the right end); the ptap
# strip (vss); the NMOS row, gates contacted above; a channel of Metal2 tracks;
# the PMOS row, gates contacted below; the n-well's ntap strip (vddio). Columns
# left to right: NAND2, the inverters, the output stage, then two Metal3 risers
# down to the rsil's terminals. in and en enter on Metal2 at the left edge, out
# leaves on Metal2 at the right edge (the side that faces out_stage's gates).
WF = 2.0              # widest finger: wider devices are split into equal fingers,
                      # so both rows are at most 2 um tall (as the NAND's devices)
GAP = 0.7             # Activ to Activ between columns (as in cmp)
Y_NT = 0.0            # NMOS row: top of Activ (gate side)
CH = 4.3              # channel: NMOS Activ top to PMOS Activ bottom
Y_P = Y_NT + CH       # PMOS row: bottom of Activ (gate side)
# channel tracks, 0.7 apart, 0.4 clear of the gate pads (pads reach 0.49 into
# the channel): T1, T2 alternate for a, b, c (each runs from a stage's drain to
# the next stage's gates only); T3 en, T4 in (from the left edge to the NAND)
T1, T2, T3, T4 = (Y_NT + 1.1 + 0.7 * k for k in range(4))
YM = (T2 + T3) / 2    # out leaves at the right edge at the channel's middle
NT_Y = Y_P + WF + 0.7    # ntap strip (1 um, NBL.a) 0.7 over the tallest PMOS
PT_Y = Y_NT - WF - 1.7   # ptap strip (1 um) 0.7 under the tallest NMOS
VDD_Y, VSS_Y = NT_Y + 0.5, PT_Y + 0.5   # source stubs end in the strips' Metal1
RGAP = 1.0            # rsil: poly to poly between its two segments
M1, M2, M3 = METALS[:3]


def fingers(w):
    """Fingers for a device of width w: the fewest of at most WF each whose width
    is a whole number of 10 nm (the PCell draws no contacts otherwise)."""
    ng = max(1, math.ceil(w / WF - 1e-9))
    while abs(w / ng * 100 - round(w / ng * 100)) > 1e-6:
        ng += 1
    return ng


def predrv(name, reach=None):
    """Draw one pre-driver. reach: the in and en tracks' length from the block's
    left edge to the NAND's first column (the same in all eight, so that every
    level shifter sees the same wire); None draws the shortest."""
    s = SIZES[name]
    kind = name[7]                     # 'p' or 'n'
    b = Block(name)

    def pmos(w, x, ng=None, **kw):
        return b.mos("pmosHV", w, LP, ng or fingers(w), x, Y_P, "bottom", **kw)

    def nmos(w, x, ng=None, **kw):
        ng = ng or fingers(w)
        return b.mos("nmosHV", w, LN, ng, x, Y_NT - w / ng, "top", **kw)

    def rails(m, stripes, y):
        """Source stripes to a supply strip's Metal1."""
        for i in stripes:
            m.stub(i, y)

    def strap(m, stripes):
        """Stripes of one net joined on Metal2 at the device's mid-height; returns
        (x of the first, y). At least 0.5 long (M2.d: 0.144 um2)."""
        pts = [m.stack(i, M2) for i in stripes]
        y = pts[0][1]
        b.box(M2, pts[0][0] - 0.25, y - 0.15, pts[-1][0] + 0.25, y + 0.15)
        return pts[0][0], y

    def drain(pm, ip, nm, jn):
        """One drain net on the PMOS stripes ip and the NMOS stripes jn: Metal2
        straps on each, a Metal3 line across the channel between them. Returns
        the line's x."""
        xp, yp = strap(pm, ip)
        xn, yn = strap(nm, jn)
        b.via(M2, M3, xp, yp)
        b.via(M2, M3, xn, yn)
        b.box(M3, min(xp, xn) - 0.15, yn - 0.1, max(xp, xn) + 0.15, yp + 0.1)
        return xp

    def link(pm, kp, nm, kn):
        """One gate net on a PMOS pad above and an NMOS pad below: a Metal1 line
        across the channel. Returns its x."""
        xp, xn = pm.gx[kp], nm.gx[kn]
        b.box(M1, min(xp, xn) - 0.1, nm.gy, max(xp, xn) + 0.1, pm.gy)
        return grid((xp + xn) / 2)

    def track(y, x1, x2, vias):
        """A Metal2 track at y from x1 to x2, with vias (bottom metal, x) onto it."""
        b.box(M2, min(x1, x2) - 0.15, y - 0.15, max(x1, x2) + 0.15, y + 0.15)
        for metal, x in vias:
            if metal == M1:
                b.via(M1, M2, x, y)
            else:
                b.via(M2, M3, x, y)

    odd = lambda m: list(range(1, m.ng + 1, 2))    # drains: stripes 1, 3, ..
    even = lambda m: list(range(0, m.ng + 1, 2))   # sources: stripes 0, 2, ..

    # ---- stage 1: NAND2, in next to the output, en next to the rails
    x = 2.0
    p1 = pmos(2 * NAND_W, x, ng=2, fingers=True)    # XS1P1, XS1P2: vddio | in | a | en | vddio
    n1 = nmos(2 * NAND_W, x, ng=2, fingers=True)    # XS1N1, XS1N2: a | in | s1x | en | vss
    rails(p1, [0, 2], VDD_Y)
    rails(n1, [2], VSS_Y)
    x_in, x_en = link(p1, 0, n1, 0), link(p1, 1, n1, 1)
    xa = drain(p1, [1], n1, [0])
    cols = [(p1, n1)]

    # ---- the inverters and the output stage, one column each
    stages = ["s2", "s3"] if kind == "p" else ["s2", "s3", "s4"]
    gate_x, drain_x = [], [xa]
    for k, st in enumerate(stages):
        x = max(cols[-1][0].x2, cols[-1][1].x2) + GAP
        pm, nm = pmos(s[st + "p"], x), nmos(s[st + "n"], x)
        rails(pm, even(pm), VDD_Y)
        rails(nm, even(nm), VSS_Y)
        gate_x.append(link(pm, 0, nm, 0))
        if k < len(stages) - 1:
            drain_x.append(drain(pm, odd(pm), nm, odd(nm)))
        cols.append((pm, nm))
    # gate tracks: a, b (and c) from each drain line to the next gates
    for k, (xd, xg) in enumerate(zip(drain_x, gate_x)):
        track(T1 if k % 2 == 0 else T2, xd, xg, [(M3, xd), (M1, xg)])

    # ---- output stage: PMOS drains (d or out) and NMOS drains (out or c) to two
    # Metal3 risers right of the rows, down to the rsil's upper and lower terminal
    po, no = cols[-1]
    xr = max(po.x2, no.x2) + 1.0
    XA, XB = xr, xr + 1.0                   # risers 1 um apart (M3 0.3 wide)
    xp, yp = strap(po, odd(po))
    xn, yn = strap(no, odd(no))
    b.box(M2, xp, yp - 0.15, XA + 0.15, yp + 0.15)
    b.box(M2, xn, yn - 0.15, XB + 0.15, yn + 0.15)
    b.via(M2, M3, XA, yp)
    b.via(M2, M3, XB, yn)

    # ---- rows: implants, n-well, taps, thick oxide
    x1 = min(m.x for c in cols for m in c)
    x2 = max(m.x2 for c in cols for m in c)
    b.box("pSD", x1 - 0.18, Y_P - 0.4, x2 + 0.18, Y_P + WF + 0.3)
    b.tap("ntap1", x1, NT_Y, round(x2, 2), NT_Y + 1.0)
    b.tap("ptap1", x1, PT_Y, round(x2, 2), PT_Y + 1.0)
    b.box("NWell", x1 - 0.62, Y_P - 0.62, x2 + 0.62, NT_Y + 1.62)
    b.box(M1, x1, NT_Y + 0.2, x2, NT_Y + 0.8)       # supply rails over the strips
    b.box(M1, x1, PT_Y + 0.2, x2, PT_Y + 0.8)
    # one ThickGateOx over both rows and strips (TGO.e: merged, not 0.86 apart)
    b.box("ThickGateOx", x1 - 0.62, PT_Y - 0.62, x2 + 0.62, NT_Y + 1.62)

    # ---- rsil, folded once with the kit's PCell: two segments of rl/2 in series,
    # joined by the PCell's Metal1 at the far (left) end. One fold adds one
    # contact pair (rz = 4.5 ohm um / w each) to the schematic's straight
    # resistor: 1.0% of R at 130 um, 1.5% at 86 um.
    w, seg = s["rw"], s["rl"] / 2
    pitch = w + RGAP
    yr0 = PT_Y - 1.5 - pitch - w            # lower segment's bottom edge
    xr0 = XA - 0.9                          # terminals' heads just left of XA
    b.pcell("rsil", xr0, yr0, rot=1, w=f"{w:g}u", l=f"{seg:g}u", NumberOfSegments=2,
            SegmentConnection="Serial", SegmentSpacing=f"{pitch:g}u")
    h = min(w - 0.04, 0.6)                  # terminal pads within the heads' Metal1
    yu, yl = yr0 + pitch + w / 2, yr0 + w / 2
    b.box(M1, xr0 + 0.1, yu - h / 2, XA + 0.2, yu + h / 2)
    b.box(M1, xr0 + 0.1, yl - h / 2, XB + 0.2, yl + h / 2)
    b.via(M1, M3, XA, yu)
    b.via(M1, M3, XB, yl)
    b.box(M3, XA - 0.15, yu - 0.1, XA + 0.15, yp + 0.1)
    b.box(M3, XB - 0.15, yl - 0.1, XB + 0.15, max(yn, YM) + 0.1)

    # ---- ports: in and en at the left edge, out at the right edge. in runs on
    # T4; en on T1 as far as the rows, then up to T3 on Metal3, so that the two
    # lie 2.1 um apart over their length (side by side 0.7 apart they coupled
    # 6.6 fF, which loaded in as much as the NAND's gates do)
    W = XB + 1.2
    xl = min(xr0 - seg - 1.2, x1 - 1.5) if reach is None else x1 - reach
    if xl > xr0 - seg - 1.2 + 1e-6:
        raise ValueError(f"{name}: the rsil reaches past the left edge")
    xj = x1 - 1.0
    track(T4, xl, x_in, [(M1, x_in)])
    track(T1, xl, xj, [(M3, xj)])
    b.box(M3, xj - 0.15, T1 - 0.1, xj + 0.15, T3 + 0.1)
    track(T3, xj, x_en, [(M3, xj), (M1, x_en)])
    xo = XB if kind == "n" else XA          # out: NMOS drains (n) or PMOS drains (p)
    b.via(M2, M3, xo, YM)
    b.box(M2, xo, YM - 0.15, W, YM + 0.15)
    if kind == "p":
        b.box(M3, XA - 0.15, YM - 0.1, XA + 0.15, yp + 0.1)
    for net, metal, px, py in (("in", M2, xl + 0.3, T4), ("en", M2, xl + 0.3, T1),
                               ("out", M2, W - 0.3, YM),
                               ("vddio", M1, x1 + 0.5, VDD_Y), ("vss", M1, x1 + 0.5, VSS_Y)):
        b.label(net, metal, px, py, size=0.2)
    # the block's lower left corner to the origin
    b.top.transform(pya.DTrans(-xl, -(yr0 - 1.0)))
    b.reach = x1 - xl
    return b


# ================================================================ write
# the longest reach that any of the eight needs (the 130 um rsil's), then all
# eight drawn with it
REACH = max(predrv(cell).reach for cell in SIZES)
for cell in SIZES:
    predrv(cell, REACH).write()
