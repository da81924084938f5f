# Layout of lvl_up, the core-to-VDDIO level shifter (cells/lvl_up.spice; the
# architecture plan, Layout), from the kit's device PCells (library SG13_dev)
# with explicit placement and explicit wires. Run from the project's root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/lvl_up.py
# It writes build/layout/lvl_up.gds (top cell lvl_up).
# Units are um; the PCells take their parameters as strings ('4u').
#
# Floorplan, bottom to top: ptap ring; the NMOS row (gates contacted above);
# a channel of Metal2 tracks; the PMOS row (gates contacted below); the n-well
# tap strips; ptap ring. Left to right: the lv column (XMNI, XMNT under XMPI,
# XMPT in an n-well of their own on vdd), then, under one ThickGateOx and in one
# n-well on vddio, the out buffer (XMPO over XMNO), the pull-downs XMN1, XMN2
# under the cross-coupled XMP1, XMP2, and the outb buffer (XMPOB over XMNOB),
# mirror images about the pairs' axis. Each matched pair is one PCell mirrored
# about its shared source, between two dummies:
#   pull-downs  vss | int | nb | int | vss | inb | na | inb | vss
#   pull-ups    nb | na | vddio | nb | na
# so that XMN1 and XMN2 (XMP1 and XMP2) stand in the same surroundings, mirror
# images of each other about the axis; nb and na leave each pair on Metal3
# lines at the same distance from the axis and run out to their own side's
# buffer on Metal2 tracks that are mirror images too.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import METALS, Block, Tracks, grid  # noqa: E402

M1, M2, M3 = METALS[:3]

b = Block("lvl_up")


tracks = Tracks()                       # (y, net): [x1, x2] of a Metal2 track
touch = tracks.touch


# ---- heights
Y_NT = 8.0                              # NMOS row: top of Activ (gate side); the 6u
                                        # pull-down fingers reach down to 2.0, their
                                        # ThickGateOx (0.52 past Activ) to the common box
Y_P = 13.0                              # PMOS row: bottom of Activ (gate side)
# channel tracks, bottom up: in, int, inb (the lv column's outputs to the
# pull-down gates), then nb and na, 0.9 apart (the latch's nodes)
T_IN, T_INT, T_INB, T_NB, T_NA = 9.0, 9.6, 10.2, 11.1, 12.0
NT_Y = Y_P + 2.6                        # n-well tap strips, 1 um, over the tallest PMOS (2u)
VSS_Y, VDD_Y = 0.6, NT_Y + 0.5          # supply stubs end in the ring's and the strips' Metal1
GAP = 0.7                               # Activ between columns


def lv(kind, w, x, y, gate):
    """An lv device (l = 0.13u, one finger) with its gate contacted: the helper's
    poly bar is only 0.13 wide, so a 0.3 um poly pad encloses the contact
    (Cnt.c 0.07)."""
    m = b.mos(kind, w, 0.13, 1, x, y, gate)
    c = m.gx[0]
    s, edge = (1, m.y2) if gate == "top" else (-1, m.y)
    b.box("GatPoly", c - 0.15, edge + s * 0.21, c + 0.15, edge + s * 0.51)
    return m


def link(pm, kp, nm, kn, net=None, y=None):
    kit.link(b, tracks, pm, kp, nm, kn, net, y)


def drain(pm, ip, nm, jn, net=None, ys=()):
    """The drain's NMOS stack (x, y)."""
    return kit.drain(b, tracks, pm, ip, nm, jn, net, ys)[1]


def vss(m, *stripes):
    for i in stripes:
        m.stub(i, VSS_Y)


def vdd(m, *stripes):
    for i in stripes:
        m.stub(i, VDD_Y)


# ---- the lv column: XMNI, XMNT on vss under XMPI, XMPT on vdd, gates aligned
X_LV = 2.0
mni = lv("nmos", 1.0, X_LV, Y_NT - 1.0, "top")            # XMNI: vss | in | inb
mnt = lv("nmos", 0.5, mni.x2 + GAP, Y_NT - 0.5, "top")    # XMNT: vss | inb | int
mpi = lv("pmos", 2.0, X_LV, Y_P, "bottom")                # XMPI: vdd | in | inb
mpt = lv("pmos", 1.0, mnt.x, Y_P, "bottom")               # XMPT: vdd | inb | int
vss(mni, 0)
vss(mnt, 0)
vdd(mpi, 0)
vdd(mpt, 0)
link(mpi, 0, mni, 0, "in", T_IN)
link(mpt, 0, mnt, 0, "inb", T_INB)
drain(mpi, 1, mni, 1, "inb", [T_INB])
drain(mpt, 1, mnt, 1, "int", [T_INT])
touch(T_IN, "in", 0.5)                                    # in's port at the left edge
# the lv n-well (vdd) with its tap strip; 1.8 um of p-well to the vddio well (NW.b1)
lv_x2 = mpt.x2
b.tap("ntap1", X_LV, NT_Y, round(lv_x2, 2), NT_Y + 1.0)
b.box("pSD", X_LV - 0.18, Y_P - 0.3, lv_x2 + 0.18, mpi.y2 + 0.3)
LV_NW = (X_LV - 0.62, Y_P - 0.62, lv_x2 + 0.62, NT_Y + 1.62)
b.box("NWell", *LV_NW)

# ---- the hv part: the out buffer, the pull-downs under the cross-coupled
# pair about one axis XC, the outb buffer; mirror images about XC
HV_NW_X1 = LV_NW[2] + 1.8               # the vddio well's left edge (NW.b1)
NW_PAIR_W = 6.0                         # each pull-down finger 6u (12u in two)
PD_L = 0.45
UG = 0.24                               # Activ from a pair to its dummies (Act.b 0.21)
pd_width = 0.30 + 4 * (PD_L + 0.38)     # 4 fingers
dpd_width = 0.30 + (PD_L + 0.38)
pu_width = 0.30 + 2 * (0.4 + 0.38)      # 2 fingers
dpu_width = 0.30 + (0.4 + 0.38)

# output buffers: out = !nb (XMPO over XMNO) left of the pair, by nb's side,
# and outb = !na (XMPOB over XMNOB) right of it, by na's: nb and na each run
# to their own side, and their tracks lie side by side only over the pair (a
# first cut with both buffers right of the pair, nb and na on tracks 0.9 apart
# over 6 um and the buffers' gate lines side by side, coupled them by 1.33 fF,
# which counts twice as the two nodes move apart: 0.85 against 0.77 ns at the
# slow corner; a vddio shield between the tracks halved the coupling but added
# 1.3 fF to vddio on each, 0.86 ns)
po = b.mos("pmosHV", 1.2, 0.4, 1, grid(HV_NW_X1 + 0.62), Y_P, "bottom")  # XMPO: out | nb | vddio
no = b.mos("nmosHV", 0.8, 0.45, 1, po.x - 0.025, Y_NT - 0.8, "top")      # XMNO: out | nb | vss
# the axis: the pair's dummies GAP right of the buffer in both rows
XC = grid(max(po.x2 + GAP + dpu_width + UG + pu_width / 2,
              no.x2 + GAP + dpd_width + UG + pd_width / 2))
px = grid(XC - pd_width / 2)
pd = b.mos("nmosHV", 4 * NW_PAIR_W, PD_L, 4, px, Y_NT - NW_PAIR_W, "top", fingers=True)
dn1 = b.dummy("nmosHV", NW_PAIR_W, PD_L, px - UG - dpd_width, pd.y, "top", VSS_Y, side=0)
dn2 = b.dummy("nmosHV", NW_PAIR_W, PD_L, pd.x2 + UG, pd.y, "top", VSS_Y, side=1)
ux = grid(XC - pu_width / 2)
pu = b.mos("pmosHV", 0.8, 0.4, 2, ux, Y_P, "bottom", fingers=True)
dp1 = b.dummy("pmosHV", 0.4, 0.4, ux - UG - dpu_width, Y_P, "bottom", VDD_Y, side=0)
dp2 = b.dummy("pmosHV", 0.4, 0.4, pu.x2 + UG, Y_P, "bottom", VDD_Y, side=1)
# the outb buffer as the out buffer's mirror image about XC
pob = b.mos("pmosHV", 1.2, 0.4, 1, grid(2 * XC - po.x2), Y_P, "bottom")  # XMPOB: vddio | na | outb
nob = b.mos("nmosHV", 0.8, 0.45, 1, pob.x - 0.025, Y_NT - 0.8, "top")   # XMNOB: vss | na | outb
vss(pd, 0, 2, 4)
vdd(pu, 1)
vdd(po, 1)
vss(no, 1)
vdd(pob, 0)
vss(nob, 0)
# pull-down gates: fingers 0, 1 (XMN1) on int, 2, 3 (XMN2) on inb, each pair's
# pads joined, each taken up from its outer pad (mirror images)
for k0, k1, net, y in ((0, 1, "int", T_INT), (2, 3, "inb", T_INB)):
    g0, g1 = pd.pads[k0], pd.pads[k1]
    b.box(M1, g0.left, g0.bottom, g1.right, g0.top)
    touch(y, net, pd.gstub(k0 if net == "int" else k1, y, M2))
# drains: nb on the left (XMN1, XMP1), na on the right (XMN2, XMP2), each a
# Metal3 line at the same distance from the axis
drain(pu, 0, pd, 1, "nb", [T_NB])
drain(pu, 2, pd, 3, "na", [T_NA])
# cross-coupled gates: XMP1's (finger 0) on na, XMP2's (finger 1) on nb
touch(T_NA, "na", pu.gstub(0, T_NA, M2))
touch(T_NB, "nb", pu.gstub(1, T_NB, M2))
# buffers' gates and drains; out and outb down to the bottom edge on Metal3
link(po, 0, no, 0, "nb", T_NB)
link(pob, 0, nob, 0, "na", T_NA)
xo, _ = drain(po, 0, no, 0)
xob, _ = drain(pob, 1, nob, 1)
for x in (xo, xob):
    b.box(M3, x - 0.14, 0.2, x + 0.14, no.y + 0.4)

W = nob.x2 + 2.5                          # block width

# ---- the vddio well, its tap strip, implants; one ThickGateOx over the hv part
hv_x2 = pob.x2
b.tap("ntap1", round(po.x, 2), NT_Y, round(hv_x2, 2), NT_Y + 1.0)
b.box("pSD", po.x - 0.18, Y_P - 0.4, hv_x2 + 0.18, po.y2 + 0.4)
b.box("NWell", HV_NW_X1, Y_P - 0.62, hv_x2 + 0.62, NT_Y + 1.62)
H = NT_Y + 1.62 + 0.3 + 1.0              # block height: well, NW.f, ring
b.box("ThickGateOx", HV_NW_X1 - 1.0, 1.3, W - 1.3, H - 1.3)

# ---- the Metal2 tracks; na and nb over the same span
na_t = tracks[(round(T_NA, 3), "na")]
nb_t = tracks[(round(T_NB, 3), "nb")]
for t, u in ((na_t, nb_t), (nb_t, na_t)):         # mirror images about XC
    t[:] = [min(t[0], 2 * XC - u[1]), max(t[1], 2 * XC - u[0])]
for (y, net), (x1, x2) in sorted(tracks.items()):
    b.box(M2, x1 - 0.15, y - 0.15, x2 + 0.15, y + 0.15)

b.ring(0, 0, W, H)
for net, metal, x, y in (("vss", M1, 0.5, 0.5), ("vdd", M1, X_LV + 0.5, VDD_Y),
                         ("vddio", M1, XC, VDD_Y), ("in", M2, 0.5, T_IN),
                         ("out", M3, xo, 0.5), ("outb", M3, xob, 0.5)):
    b.label(net, metal, x, y, size=0.2)
b.write()
