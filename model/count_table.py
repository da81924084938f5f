#!/usr/bin/env python3
"""Count table of the process detectors det_n and det_p.

Prints doc/count_table.md as Markdown:  python3 model/count_table.py > doc/count_table.md
With --search it prints the best reference law for each detector instead.

Each share moves the detector output by a fraction a = Cp/(Cp+Co) of (A - v),
A = VDDIO - (drop of the two diode-connected hv devices), so the count to reach
VREF is N = ln(1 - r)/ln(1 - a), r = VREF/A (the architecture plan, Technique
and budgets). The reference law is VREF = VREF0 + c (VDDIO - 3.3 V) + k (T - 27 C).

Sources of the typed-in figures (stdlib only, nothing is simulated here):
- A_N, A_P: VDDIO minus the drop of the two diode-connected devices (det_n
  4u x 1u each, bodies at vss; det_p 10u x 1u each, n-wells at vddio) at 1 uA,
  the current left at the end of a 22 ns phi1 with Cp of 0.2 to 0.3 pF
  (Cp n Ut / t, est.), from DC operating points of the kit's PSP models
  (ihp-sg13g2 cornerMOShv.lib, mos_tt/ss/ff/sf/fs), in V. Half the drop is the
  per-device threshold estimate (with body effect).
- IDRV: on-current of one output device (hv nmos 10u/0.45u, hv pmos 10u/0.4u,
  Vgs = Vds = VDDIO), same models, in mA: the drive the count must follow.
- SIM: counts, a and A of the transistor cells (see the comment at SIM).
"""
import math
import sys

PROCS = ["tt", "ss", "ff", "sf", "fs"]
TEMPS = [-40, 27, 125]
VIOS = [3.0, 3.3, 3.6]

# A (V) of the diode pair, [proc][temp] -> (A at 3.0, 3.3, 3.6 V); det_n then det_p.
A_N = {
    "tt": {-40: (0.9904, 1.2064, 1.4250), 27: (1.0419, 1.2564, 1.4736), 125: (1.1359, 1.3483, 1.5635)},
    "ss": {-40: (0.9051, 1.1180, 1.3336), 27: (0.9572, 1.1686, 1.3828), 125: (1.0519, 1.2611, 1.4733)},
    "ff": {-40: (1.0804, 1.2994, 1.5210), 27: (1.1313, 1.3490, 1.5692), 125: (1.2246, 1.4401, 1.6584)},
    "sf": {-40: (0.9476, 1.1621, 1.3791), 27: (0.9994, 1.2124, 1.4281), 125: (1.0938, 1.3046, 1.5183)},
    "fs": {-40: (1.0353, 1.2528, 1.4728), 27: (1.0865, 1.3026, 1.5213), 125: (1.1801, 1.3941, 1.6108)},
}
A_P = {
    "tt": {-40: (1.2016, 1.5016, 1.8016), 27: (1.3578, 1.6578, 1.9578), 125: (1.6451, 1.9451, 2.2451)},
    "ss": {-40: (1.0634, 1.3634, 1.6634), 27: (1.2217, 1.5217, 1.8217), 125: (1.5123, 1.8123, 2.1123)},
    "ff": {-40: (1.3386, 1.6386, 1.9386), 27: (1.4927, 1.7927, 2.0927), 125: (1.7768, 2.0768, 2.3768)},
    "sf": {-40: (1.2704, 1.5704, 1.8704), 27: (1.4255, 1.7255, 2.0255), 125: (1.7112, 2.0112, 2.3112)},
    "fs": {-40: (1.1327, 1.4327, 1.7327), 27: (1.2900, 1.5900, 1.8900), 125: (1.5790, 1.8789, 2.1789)},
}
# Output-device on-current (mA) at the points that set the wanted sensitivities.
IDRV_N = {("tt", 27, 3.3): 5.098, ("tt", -40, 3.3): 5.583, ("tt", 125, 3.3): 4.310,
          ("tt", 27, 3.0): 4.391, ("tt", 27, 3.6): 5.796,
          ("ss", 27, 3.3): 4.500, ("ff", 27, 3.3): 5.719,
          ("ss", 125, 3.0): 3.270, ("ff", -40, 3.6): 7.095}
IDRV_P = {("tt", 27, 3.3): 1.991, ("tt", -40, 3.3): 2.230, ("tt", 125, 3.3): 1.703,
          ("tt", 27, 3.0): 1.658, ("tt", 27, 3.6): 2.339,
          ("ss", 27, 3.3): 1.589, ("ff", 27, 3.3): 2.396,
          ("ss", 125, 3.0): 1.168, ("ff", -40, 3.6): 3.189}

# Chosen design: share fraction (as measured at tt) and reference law for each
# detector. The paper search (--search --fixed-a) gave VREF0 0.94 V, c 0.34,
# k 1.2 mV/K (det_n) and 1.04 V, 0.40, 2.4 mV/K (det_p); on transistors that law
# counted 9 at tt for both, because Cp's end level rises with its start and the
# early shares see a lower A. The law below was fitted on the transistor curves
# (SIM) with the same budgets and cost.
DESIGN = {
    "n": {"a": 0.172, "vref0": 0.845, "c": 0.28, "k": 0.0008},
    "p": {"a": 0.118, "vref0": 0.885, "c": 0.36, "k": 0.0016},
}

# (label, group, process, temperature C, VDDIO V)
POINTS = [
    ("tt 27", "locked, R1", "tt", 27, 3.3),
    ("tt -40", "locked", "tt", -40, 3.3),
    ("tt 125", "locked", "tt", 125, 3.3),
    ("slow 125 (ss 3.0 V)", "locked", "ss", 125, 3.0),
    ("slow -40 (ss 3.0 V)", "locked, crossing", "ss", -40, 3.0),
    ("fast -40 (ff 3.6 V)", "locked", "ff", -40, 3.6),
    ("fast 125 (ff 3.6 V)", "locked", "ff", 125, 3.6),
    ("sf 27", "locked, R1", "sf", 27, 3.3),
    ("sf -40", "locked", "sf", -40, 3.3),
    ("sf 125", "locked", "sf", 125, 3.3),
    ("fs 27", "locked, R1", "fs", 27, 3.3),
    ("fs -40", "locked", "fs", -40, 3.3),
    ("fs 125", "locked", "fs", 125, 3.3),
    ("ss 27 3.3 V", "R1", "ss", 27, 3.3),
    ("ff 27 3.3 V", "R1", "ff", 27, 3.3),
    ("ff 125 3.0 V", "crossing", "ff", 125, 3.0),
    ("tt 27 3.6 V (1.08 V core)", "crossing", "tt", 27, 3.6),
]

# Transistor figures: key (process, temp C, VDDIO V) -> for det_n then det_p
# (firing count, count interpolated between samples, a, A), with the law above.
# Made by the body of benches/det.sp with vn and vp sampled after each of 20
# shares, run in ngspice on the kit's corner models (slow points with wcs
# passives, fast points with bcs, the rest typical).
SIM = {
    ('ff', -40, 3.6): ((5, 4.56, 0.18, 1.473), (5, 4.79, 0.125, 1.874)),
    ('ff', 27, 3.3): ((6, 5.69, 0.175, 1.269), (6, 5.8, 0.12, 1.682)),
    ('ff', 125, 3.0): ((8, 7.77, 0.163, 1.107), (8, 7.27, 0.111, 1.6)),
    ('ff', 125, 3.6): ((6, 5.61, 0.172, 1.539), (6, 5.86, 0.118, 2.19)),
    ('fs', -40, 3.3): ((6, 5.54, 0.177, 1.201), (7, 6.45, 0.119, 1.388)),
    ('fs', 27, 3.3): ((7, 6.12, 0.174, 1.223), (8, 7.14, 0.117, 1.498)),
    ('fs', 125, 3.3): ((8, 7.08, 0.166, 1.264), (8, 7.9, 0.112, 1.69)),
    ('sf', -40, 3.3): ((7, 6.42, 0.175, 1.115), (6, 5.57, 0.12, 1.522)),
    ('sf', 27, 3.3): ((8, 7.11, 0.171, 1.14), (7, 6.21, 0.118, 1.626)),
    ('sf', 125, 3.3): ((9, 8.28, 0.163, 1.181), (7, 6.98, 0.114, 1.809)),
    ('ss', -40, 3.0): ((10, 9.1, 0.169, 0.858), (9, 8.63, 0.113, 1.029)),
    ('ss', 27, 3.3): ((8, 7.77, 0.17, 1.097), (8, 7.77, 0.115, 1.435)),
    ('ss', 125, 3.0): ((13, 12.39, 0.152, 0.932), (11, 10.54, 0.102, 1.351)),
    ('tt', -40, 3.3): ((6, 5.93, 0.174, 1.166), (6, 5.97, 0.12, 1.455)),
    ('tt', 27, 3.0): ((9, 8.0, 0.168, 0.977), (8, 7.6, 0.114, 1.286)),
    ('tt', 27, 3.3): ((7, 6.6, 0.172, 1.181), (7, 6.65, 0.118, 1.559)),
    ('tt', 27, 3.6): ((6, 5.73, 0.175, 1.388), (7, 6.02, 0.121, 1.833)),
    ('tt', 125, 3.3): ((8, 7.65, 0.164, 1.222), (8, 7.42, 0.113, 1.749)),
}
# Runs of benches/det.sp itself through the sign-off tool (corner name ->
# n_count, p_count); they agree with SIM at the same points.
SIGNOFF_RUNS = {"tt": (7, 7), "slow": (13, 11), "fast": (5, 5), "sf": (8, 7)}


def amp(det, proc, temp, vio):
    tab = A_N if det == "n" else A_P
    return tab[proc][temp][VIOS.index(vio)]


def vref(law, temp, vio):
    return law["vref0"] + law["c"] * (vio - 3.3) + law["k"] * (temp - 27)


def count(a, r):
    """Shares to reach r = VREF/A; inf when the reference is at or above A."""
    if r <= 0:
        return 0.0
    if r >= 1:
        return math.inf
    return math.log(1 - r) / math.log(1 - a)


def point_count(det, law, proc, temp, vio):
    r = vref(law, temp, vio) / amp(det, proc, temp, vio)
    return r, count(law["a"], r)


def grid(det, law):
    for p in PROCS:
        for t in TEMPS:
            for v in VIOS:
                yield (p, t, v) + point_count(det, law, p, t, v)


def sens(det, law):
    """Count moves per effect (slow minus fast side) and the drive's ln ratios."""
    drv = IDRV_N if det == "n" else IDRV_P
    def n(p, t, v):
        return point_count(det, law, p, t, v)[1]
    def ld(k1, k2):
        return math.log(drv[k2] / drv[k1])
    return {
        "process": (n("ss", 27, 3.3) - n("ff", 27, 3.3), ld(("ss", 27, 3.3), ("ff", 27, 3.3))),
        "temperature": (n("tt", 125, 3.3) - n("tt", -40, 3.3), ld(("tt", 125, 3.3), ("tt", -40, 3.3))),
        "supply": (n("tt", 27, 3.0) - n("tt", 27, 3.6), ld(("tt", 27, 3.0), ("tt", 27, 3.6))),
        "total": (n("ss", 125, 3.0) - n("ff", -40, 3.6), ld(("ss", 125, 3.0), ("ff", -40, 3.6))),
    }


def checks(det, law):
    r_tt, n_tt = point_count(det, law, "tt", 27, 3.3)
    r_s, n_s = point_count(det, law, "ss", 125, 3.0)
    r_f, n_f = point_count(det, law, "ff", -40, 3.6)
    pts = [point_count(det, law, p, t, v)[1] for _, _, p, t, v in POINTS]
    spread = point_count(det, law, "ss", 27, 3.3)[1] - point_count(det, law, "ff", 27, 3.3)[1]
    centre = math.log(r_tt) - 0.5 * (math.log(r_s) + math.log(r_f))
    return {"n_tt": n_tt, "min": min(pts), "max": max(pts), "spread": spread,
            "centre": centre, "n_slow": n_s, "n_fast": n_f}


def search(det, a_fixed=None):
    """Grid search: budgets as constraints, then the count's temperature and supply
    moves matched to the drive's, in proportion to the process move. a_fixed
    holds the share fraction at a value the cell gives."""
    best = None
    for ai in ([None] if a_fixed else range(5, 16)):
        a = a_fixed if a_fixed else ai / 50
        for v0i in range(30, 66):
            for ci in range(0, 31):
                for ki in range(0, 21):
                    law = {"a": a, "vref0": v0i / 50, "c": ci / 50, "k": ki / 5000}
                    ck = checks(det, law)
                    if not (6.0 <= ck["n_tt"] <= 8.0 and ck["min"] >= 3.3 and ck["max"] <= 12.7
                            and ck["spread"] >= 2.2):
                        continue
                    s = sens(det, law)
                    per = s["process"][0] / s["process"][1]
                    cost = sum((s[e][0] - per * s[e][1]) ** 2 for e in ("temperature", "supply"))
                    cost += 4 * ck["centre"] ** 2 * 100
                    if best is None or cost < best[0]:
                        best = (cost, law, ck, s)
    return best


def fmt(x, nd=2):
    return "inf" if x == math.inf else f"{x:.{nd}f}"


def main():
    if "--search" in sys.argv:
        for det in ("n", "p"):
            a_fixed = DESIGN[det]["a"] if "--fixed-a" in sys.argv else None
            print(det, search(det, a_fixed))
        return
    out = []
    w = out.append
    w("# Count table of the process detectors")
    w("")
    w("Generated by `model/count_table.py` (`python3 model/count_table.py > doc/count_table.md`);")
    w("do not edit by hand. Paper figures come from the count law of the architecture plan,")
    w("Technique and budgets: N = ln(1 - r)/ln(1 - a), r = VREF/A.")
    w("")
    w("## Inputs")
    w("")
    w("A is VDDIO minus the drop of the two diode-connected sg13_hv devices (det_n 4u x 1u")
    w("each, bodies at vss; det_p 10u x 1u each, n-wells at vddio) at 1 uA, the current left")
    w("at the end of a 22 ns phi1 (Cp n Ut / t, est.), from DC operating points of")
    w("the kit's PSP models (cornerMOShv.lib). The per-device threshold estimate (with")
    w("body effect) is half the drop:")
    w("")
    w("| Process | Vth n, 27 C 3.3 V (V) | Vth p, 27 C 3.3 V (V) | A_n -40/27/125 C, 3.3 V | A_p -40/27/125 C, 3.3 V |")
    w("|---|---|---|---|---|")
    for p in PROCS:
        an = [A_N[p][t][1] for t in TEMPS]
        ap = [A_P[p][t][1] for t in TEMPS]
        w(f"| {p} | {(3.3 - an[1]) / 2:.3f} | {(3.3 - ap[1]) / 2:.3f} | "
          + " / ".join(f"{x:.3f}" for x in an) + " | " + " / ".join(f"{x:.3f}" for x in ap) + " |")
    w("")
    w("dA/dVDDIO is about 0.70 for det_n (both bodies at vss) and 1.00 for det_p (the")
    w("upper device's well is at its source, the lower one's drop does not move with VDDIO).")
    w("")
    w("## Reference law and share fraction")
    w("")
    w("| Detector | a = Cp/(Cp+Co) | VREF0 (V) | c (V/V) | k (mV/K) |")
    w("|---|---|---|---|---|")
    for det in ("n", "p"):
        d = DESIGN[det]
        w(f"| det_{det} | {d['a']:.3f} | {d['vref0']:.3f} | {d['c']:.3f} | {1000 * d['k']:.2f} |")
    w("")
    w("## Counts at the locked points, the R1 points and the crossings")
    w("")
    w("The 1.08 V core crossing changes nothing a detector sees; it is shown at VDDIO 3.6 V.")
    w("Sim columns: firing count on transistors (count interpolated between samples in")
    w("brackets), from the body of benches/det.sp sampled after every share at the kit's")
    w("corner models; benches/det.sp itself, through the sign-off tool, gave")
    w(", ".join(f"{k} {n}/{p}" for k, (n, p) in SIGNOFF_RUNS.items()) + " (n_count/p_count).")
    w("R1 points at ss and ff ran with typical passives, which move Cp and Co alike.")
    w("")
    w("| Point | Group | VREFN (V) | r_n | N_n paper | N_n sim | VREFP (V) | r_p | N_p paper | N_p sim |")
    w("|---|---|---|---|---|---|---|---|---|---|")
    for lab, grp, p, t, v in POINTS:
        rn, nn = point_count("n", DESIGN["n"], p, t, v)
        rp, np_ = point_count("p", DESIGN["p"], p, t, v)
        sim = SIM.get((p, t, v))
        sn = f"{sim[0][0]} ({sim[0][1]:.1f})" if sim else ""
        sp = f"{sim[1][0]} ({sim[1][1]:.1f})" if sim else ""
        w(f"| {lab} | {grp} | {vref(DESIGN['n'], t, v):.3f} | {rn:.3f} | {fmt(nn, 1)} | {sn} | "
          f"{vref(DESIGN['p'], t, v):.3f} | {rp:.3f} | {fmt(np_, 1)} | {sp} |")
    w("")
    w("The logic counts whole shares: the comparator fires on the first count whose")
    w("analog N is reached, so the firing count is the paper N rounded up.")
    w("")
    w("## Budget checks (paper, with the law above)")
    w("")
    w("| Check | Budget | det_n | det_p |")
    w("|---|---|---|---|")
    cn, cp = checks("n", DESIGN["n"]), checks("p", DESIGN["p"])
    gn = [x[4] for x in grid("n", DESIGN["n"])]
    gp = [x[4] for x in grid("p", DESIGN["p"])]
    w(f"| count, tt 27 C 3.3 V | 6 to 8 | {cn['n_tt']:.2f} | {cp['n_tt']:.2f} |")
    w(f"| least count, points above | at least 3 | {cn['min']:.2f} | {cp['min']:.2f} |")
    w(f"| greatest count, points above | at most 13 | {cn['max']:.2f} | {cp['max']:.2f} |")
    w(f"| ss minus ff, 27 C 3.3 V | at least 2 | {cn['spread']:.2f} | {cp['spread']:.2f} |")
    w(f"| ln r_tt minus mid(ln r_slow, ln r_fast) | near 0 | {cn['centre']:+.3f} | {cp['centre']:+.3f} |")
    w(f"| whole grid (5 processes x 3 temps x 3 VDDIO) | for information | "
      f"{min(gn):.1f} to {max(gn):.1f} | {min(gp):.1f} to {max(gp):.1f} |")
    w("")
    w("## Budget checks (transistors, firing counts)")
    w("")
    w("| Check | Budget | det_n | det_p |")
    w("|---|---|---|---|")
    pts = [(p, t, v) for _, _, p, t, v in POINTS]
    for i, det in enumerate(("n", "p")):
        pass
    sn_ = [SIM[k][0][0] for k in pts if k in SIM]
    sp_ = [SIM[k][1][0] for k in pts if k in SIM]
    w(f"| count, tt 27 C 3.3 V | 6 to 8 | {SIM[('tt', 27, 3.3)][0][0]} | {SIM[('tt', 27, 3.3)][1][0]} |")
    w(f"| least count | at least 3 | {min(sn_)} | {min(sp_)} |")
    w(f"| greatest count | at most 13 | {max(sn_)} | {max(sp_)} |")
    w(f"| ss minus ff, 27 C 3.3 V | at least 2 | "
      f"{SIM[('ss', 27, 3.3)][0][0] - SIM[('ff', 27, 3.3)][0][0]} "
      f"({SIM[('ss', 27, 3.3)][0][1] - SIM[('ff', 27, 3.3)][0][1]:.2f}) | "
      f"{SIM[('ss', 27, 3.3)][1][0] - SIM[('ff', 27, 3.3)][1][0]} "
      f"({SIM[('ss', 27, 3.3)][1][1] - SIM[('ff', 27, 3.3)][1][1]:.2f}) |")
    w("")
    w("## a and A on transistors")
    w("")
    w("a from the ratio of the steps of shares 3 and 4 to 2 and 3; A = v3 + (v4 - v3)/a,")
    w("the level the early shares head for.")
    w("")
    w("| Process, T, VDDIO | a_n | A_n (V) | a_p | A_p (V) |")
    w("|---|---|---|---|---|")
    for k in sorted(SIM):
        n_, p_ = SIM[k]
        w(f"| {k[0]} {k[1]} C {k[2]} V | {n_[2]:.3f} | {n_[3]:.3f} | {p_[2]:.3f} | {p_[3]:.3f} |")
    w("")
    w("## Sensitivity against the drive (paper A)")
    w("")
    w("Count moved by each effect (weak side minus strong side) beside the output")
    w("device's on-current ratio (ln). Matching means the same counts per unit of ln drive.")
    w("")
    w("| Effect | det_n counts | ln drive n | counts per ln | det_p counts | ln drive p | counts per ln |")
    w("|---|---|---|---|---|---|---|")
    sn, sp = sens("n", DESIGN["n"]), sens("p", DESIGN["p"])
    for e in ("process", "temperature", "supply", "total"):
        w(f"| {e} | {sn[e][0]:.2f} | {sn[e][1]:.3f} | {sn[e][0] / sn[e][1]:.1f} | "
          f"{sp[e][0]:.2f} | {sp[e][1]:.3f} | {sp[e][0] / sp[e][1]:.1f} |")
    w("")
    w("## Standing")
    w("")
    w("On transistors both detectors meet every count budget at the points above, with")
    w("no margin on two: ss minus ff is 2 for both (interpolated 2.08 and 1.97), and the")
    w("slow corner at 125 C counts 13 on det_n (12.4). A linear law cannot widen the")
    w("process spread without pushing the slow end past 13: the ss-ff move of ln A")
    w("(0.14 det_n, 0.16 det_p) is small beside the supply and temperature moves the")
    w("law must leave in. The temperature move of det_n's count (about 1.7 counts")
    w("from -40 to 125 C) is below the drive's in proportion to the process move.")
    w("The paper A (DC, 1 uA) lies 6 to 10% above the level the early shares head")
    w("for, so the paper counts run one to four below the transistor ones.")
    w("")
    print("\n".join(out))


if __name__ == "__main__":
    main()
