#!/usr/bin/env python3
"""Count table of the process detectors det_n and det_p.

Prints doc/count_table.md:  python3 model/count_table.py > doc/count_table.md

Each share moves a detector's output by a fraction a of (A - v), so the count
to reach VREF is N = ln(1 - r) / ln(1 - a), r = VREF / A (the architecture
plan, Technique and budgets). The reference law is
VREF = VREF0 + c (VDDIO - 3.3 V) + k (T - 27 C), one a detector.

Two columns a point, as the design review asks (paper first, then transistors):
- paper: the law above with a = Cp / (Cp + Co) as drawn and A the DC level of
  a copy of the diode pair at 1 uA (VDDIO minus its drop, the kit's models at
  that corner);
- transistors: the detector cells clocked by nol_gen, their output sampled
  after every share where the comparator decides; the analog count is where
  the samples pass VREF, linear between the shares either side, and the whole
  count (what the logic latches) that number rounded up.

Inputs, read here, none typed in: model/det_samples.csv (written by
model/det_samples.py from runs of benches/det.sp; `make det-samples`), the law
from benches/refs.spice, the thresholds from benches/gen_thresholds.py, Cp and
Co from the cells. Stdlib only; a missing or garbled input stops the script.
"""
import csv
import math
import os
import re
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import gen_thresholds  # noqa: E402

SHARES = 20
DETS = ("n", "p")


class TableError(Exception):
    """An input the table can't be made from."""


# ---- the law and the count ----------------------------------------------------

def vref(law, temp, vio):
    return law["vref0"] + law["c"] * (vio - 3.3) + law["k"] * (temp - 27)


def count(a, r):
    """Shares to reach r = VREF/A; inf when the reference is at or above A."""
    if r <= 0:
        return 0.0
    if r >= 1:
        return math.inf
    return math.log(1 - r) / math.log(1 - a)


def analog(samples, ref):
    """(analog count, firing step, margin over, margin under) from the outputs after shares 1, 2, ...

    The count is (k - 1) + (ref - v(k-1)) / (v(k) - v(k-1)) at the first share k
    whose output passes ref, with v(0) = 0; None when no share passes it."""
    previous = 0.0
    for k, value in enumerate(samples, 1):
        if value > ref:
            return (k - 1) + (ref - previous) / (value - previous), value - previous, value - ref, ref - previous
        previous = value
    return None


def encode(whole, thresholds):
    return sum(1 for threshold in thresholds if whole >= threshold)


# ---- inputs -----------------------------------------------------------------------

def read_law(path=os.path.join(ROOT, "benches", "refs.spice")):
    text = open(path).read()
    found = {name: float(value) * (1e-3 if milli else 1)
             for name, value, milli in re.findall(r"\b(vref0[np]|cv[np]|kv[np])=([-\d.]+)(m?)(?=\s|$)", text)}
    laws = {}
    for det in DETS:
        try:
            laws[det] = {"vref0": found[f"vref0{det}"], "c": found[f"cv{det}"], "k": found[f"kv{det}"]}
        except KeyError as missing:
            raise TableError(f"{path} does not set {missing}") from None
    return laws


def drawn_a(det):
    """Cp / (Cp + Co) as drawn: the cap_cmim units on cp and on the output of the cell."""
    out = "vn" if det == "n" else "vp"
    text = open(os.path.join(ROOT, "cells", f"det_{det}.spice")).read()
    units = re.findall(r"^X\w+ (\w+) vss cap_cmim w=([\d.]+)u l=([\d.]+)u", text, re.M)
    cp = sum(float(w) * float(l) for node, w, l in units if node == "cp")
    co = sum(float(w) * float(l) for node, w, l in units if node == out)
    if not cp or not co:
        raise TableError(f"cells/det_{det}.spice has no cap_cmim units on cp and {out}")
    return cp / (cp + co)


def read_samples(path=os.path.join(ROOT, "model", "det_samples.csv")):
    """{(process, temp, vddio, passives): {"n": (a_dc, [v1..v20]), "p": ...}}"""
    table = {}
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0][:6] != ["process", "temp", "vddio", "passives", "detector", "a_dc"]:
        raise TableError(f"{path} does not start with the expected header")
    for number, row in enumerate(rows[1:], 2):
        if len(row) != 6 + SHARES:
            raise TableError(f"{path} line {number} has {len(row)} fields, not {6 + SHARES}")
        try:
            key = (row[0], int(row[1]), float(row[2]), row[3])
            values = [float(word) for word in row[5:]]
        except ValueError:
            raise TableError(f"{path} line {number} holds a field that is not a number") from None
        if row[4] not in ("det_n", "det_p") or not all(math.isfinite(v) for v in values):
            raise TableError(f"{path} line {number} is garbled")
        table.setdefault(key, {})[row[4][-1]] = (values[0], values[1:])
    for key, dets in table.items():
        if set(dets) != set(DETS):
            raise TableError(f"{path}: {key} lacks a detector")
    return table


# ---- the points -------------------------------------------------------------------

# (label, group, key); passives as in the locked corners: slow is ss with wcs, fast ff with bcs
LOCKED = [(f"{name} {t}", "locked", (proc, t, vio, res))
          for name, proc, vio, res in (("tt", "tt", 3.3, "typ"), ("slow", "ss", 3.0, "wcs"), ("fast", "ff", 3.6, "bcs"),
                                        ("sf", "sf", 3.3, "typ"), ("fs", "fs", 3.3, "typ"))
          for t in (-40, 125)]
R1 = [("tt 27", "R1", ("tt", 27, 3.3, "typ")), ("ss 27 3.3 V", "R1", ("ss", 27, 3.3, "wcs")),
      ("ff 27 3.3 V", "R1", ("ff", 27, 3.3, "bcs")), ("sf 27", "R1", ("sf", 27, 3.3, "typ")),
      ("fs 27", "R1", ("fs", 27, 3.3, "typ"))]
CROSSINGS = [("ss 27 3.3 V, bcs passives", "crossing", ("ss", 27, 3.3, "bcs")),
             ("ff 27 3.3 V, wcs passives", "crossing", ("ff", 27, 3.3, "wcs")),
             ("ss -40 3.6 V", "crossing", ("ss", -40, 3.6, "wcs")),
             ("ff 125 3.0 V", "crossing", ("ff", 125, 3.0, "bcs"))]
POINTS = R1 + LOCKED + CROSSINGS


def figures(table, laws, a_drawn):
    """Per point and detector: VREF, paper count, transistor (analog, whole, step, over, under)."""
    out = {}
    for label, group, key in POINTS:
        if key not in table:
            raise TableError(f"model/det_samples.csv has no point {key}")
        for det in DETS:
            a_dc, samples = table[key][det]
            ref = vref(laws[det], key[1], key[2])
            found = analog(samples, ref)
            if found is None:
                raise TableError(f"det_{det} at {key} never passes VREF = {ref:.3f} V in {SHARES} shares")
            out[label, det] = {"vref": ref, "paper": count(a_drawn[det], ref / a_dc), "analog": found[0],
                               "whole": math.ceil(found[0]), "step": found[1], "over": found[2], "under": found[3]}
    return out


def fit(samples):
    """a from the ratio of the steps of shares 3 and 4 to 2 and 3; A = v3 + (v4 - v3)/a."""
    v2, v3, v4 = samples[1], samples[2], samples[3]
    a = 1 - (v4 - v3) / (v3 - v2)
    return a, v3 + (v4 - v3) / a


def checks(fig, det):
    """Budget checks of one detector on paper and on transistors."""
    at = lambda label, what: fig[label, det][what]
    locked = [label for label, group, _ in LOCKED] + ["tt 27"]
    everywhere = locked + [label for label, _, _ in CROSSINGS]
    slower, faster = ("sf 27", "fs 27") if det == "n" else ("fs 27", "sf 27")
    whole_tt = at("tt 27", "whole")
    return {
        "tt": (at("tt 27", "paper"), at("tt 27", "analog"), whole_tt),
        "least": (min(at(l, "paper") for l in everywhere), min(at(l, "analog") for l in everywhere)),
        "greatest": (max(at(l, "paper") for l in everywhere), max(at(l, "analog") for l in everywhere)),
        "spread": (at("ss 27 3.3 V", "paper") - at("ff 27 3.3 V", "paper"),
                   at("ss 27 3.3 V", "analog") - at("ff 27 3.3 V", "analog")),
        "spread_x": (at("ss 27 3.3 V, bcs passives", "paper") - at("ff 27 3.3 V, wcs passives", "paper"),
                     at("ss 27 3.3 V, bcs passives", "analog") - at("ff 27 3.3 V, wcs passives", "analog")),
        "slower": at(slower, "analog") - whole_tt,
        "faster": (whole_tt - 1) - at(faster, "analog"),
        "step": min(at(l, "step") for l in locked),
    }


# ---- the document -------------------------------------------------------------------

def fmt(x, nd=2):
    return "inf" if x == math.inf else f"{x:.{nd}f}"


def document(table, laws, a_drawn, thresholds):
    fig = figures(table, laws, a_drawn)
    out = []
    w = out.append
    w("# Count table of the process detectors")
    w("")
    w("Generated by `model/count_table.py` (`python3 model/count_table.py > doc/count_table.md`)")
    w("from model/det_samples.csv, which model/det_samples.py wrote from runs of benches/det.sp")
    w("(`make det-samples`); do not edit by hand. Paper columns: the count law of the")
    w("architecture plan, Technique and budgets, N = ln(1 - r)/ln(1 - a), r = VREF/A, with a as")
    w("drawn and A the DC level of a copy of the diode pair at 1 uA. Transistor columns: the")
    w("cells as signoff simulates them (a drawn block's extracted layout), clocked by nol_gen and")
    w("loaded by the comparators, sampled after every share where the comparator decides;")
    w("analog count in brackets (linear between the shares either side of VREF), the")
    w("whole count (what the logic latches) that number rounded up, and the firing step, the")
    w("output's move in the share that passes VREF. The whole circuit's monitor bench, with the")
    w("comparator's offset and kickback, may latch one count more where a sample passes VREF by")
    w("under a mV.")
    w("")
    a_tt = {det: fit(table[("tt", 27, 3.3, "typ")][det][1]) for det in DETS}
    w("The paper's A (DC, 1 uA) lies above the level the early shares head for (at tt "
      + ", ".join(f"det_{det} {table[('tt', 27, 3.3, 'typ')][det][0]:.3f} V against {a_tt[det][1]:.3f} V" for det in DETS)
      + "; the last table):")
    w("Cp's end level in a phi1 rises with its start, so the paper counts run low, by two or")
    w("more at tt. The design is judged on the transistor columns.")
    w("")
    w("## Law, share fraction and thresholds")
    w("")
    w("| Detector | a drawn (Cp/(Cp+Co)) | VREF0 (V) | c (V/V) | k (mV/K) | thresholds |")
    w("|---|---|---|---|---|---|")
    for det in DETS:
        law = laws[det]
        w(f"| det_{det} | {a_drawn[det]:.3f} | {law['vref0']:.4g} | {law['c']:.2f} | {law['k'] * 1e3:.2f} | "
          + ", ".join(map(str, thresholds[det])) + " |")
    w("")
    w("## Counts")
    w("")
    w("| Point | Group | VREFN (V) | N_n paper | N_n transistors | step n (mV) | VREFP (V) | N_p paper | N_p transistors | step p (mV) |")
    w("|---|---|---|---|---|---|---|---|---|---|")
    for label, group, _ in POINTS:
        cells = []
        for det in DETS:
            f = fig[label, det]
            cells += [f"{f['vref']:.3f}", fmt(f["paper"]), f"{f['whole']} ({f['analog']:.2f})", f"{f['step'] * 1e3:.1f}"]
        w(f"| {label} | {group} | " + " | ".join(cells) + " |")
    w("")
    w("## Budget checks (paper / transistors)")
    w("")
    w("| Check | Budget | det_n | det_p |")
    w("|---|---|---|---|")
    ck = {det: checks(fig, det) for det in DETS}
    w("| count, tt 27 C 3.3 V | 6 to 8 | " + " | ".join(
        f"{fmt(ck[d]['tt'][0])} / {ck[d]['tt'][2]} ({ck[d]['tt'][1]:.2f})" for d in DETS) + " |")
    w("| least count, locked points and crossings | at least 3 | " + " | ".join(
        f"{fmt(ck[d]['least'][0])} / {ck[d]['least'][1]:.2f}" for d in DETS) + " |")
    w("| greatest count, locked points and crossings | at most 13 | " + " | ".join(
        f"{fmt(ck[d]['greatest'][0])} / {ck[d]['greatest'][1]:.2f}" for d in DETS) + " |")
    w("| ss minus ff, 27 C 3.3 V (analog) | at least 2.5 | " + " | ".join(
        f"{fmt(ck[d]['spread'][0])} / {ck[d]['spread'][1]:.2f}" for d in DETS) + " |")
    w("| the same with the passives crossed (ss bcs, ff wcs) | at least 2.5 | " + " | ".join(
        f"{fmt(ck[d]['spread_x'][0])} / {ck[d]['spread_x'][1]:.2f}" for d in DETS) + " |")
    w("| slower one-sided corner past tt's whole count (transistors) | above 0 | " + " | ".join(
        f"{ck[d]['slower']:+.2f}" for d in DETS) + " |")
    w("| faster one-sided corner under tt's whole count less one (transistors) | above 0 | " + " | ".join(
        f"{ck[d]['faster']:+.2f}" for d in DETS) + " |")
    w("| smallest firing step, locked points (transistors, mV) | over 3 x (3-sigma offset + kick) | " + " | ".join(
        f"{ck[d]['step'] * 1e3:.1f}" for d in DETS) + " |")
    w("")
    w("The slower one-sided corner is sf for det_n (slow NMOS) and fs for det_p; each must count")
    w("past tt's whole count, and the faster one under it, for R1's code goals. Latch cycles are")
    w("the whole count plus 2 (one synchroniser edge to start, one sampling edge).")
    w("")
    w("## Codes at the locked points (transistors)")
    w("")
    w("| Point | N whole | Ncode | P whole | Pcode |")
    w("|---|---|---|---|---|")
    for label, _, _ in LOCKED + [R1[0]]:
        fn, fp = fig[label, "n"], fig[label, "p"]
        w(f"| {label} | {fn['whole']} | {encode(fn['whole'], thresholds['n'])} | {fp['whole']} | "
          f"{encode(fp['whole'], thresholds['p'])} |")
    w("")
    w("## Supply at tt (transistors, analog counts at VDDIO 3.0 / 3.3 / 3.6 V)")
    w("")
    w("| Temperature | det_n | det_p |")
    w("|---|---|---|")
    for t in (-40, 27, 125):
        row = []
        for det in DETS:
            values = []
            for vio in (3.0, 3.3, 3.6):
                found = analog(table[("tt", t, vio, "typ")][det][1], vref(laws[det], t, vio))
                values.append("none" if found is None else f"{found[0]:.2f}")
            row.append(" / ".join(values))
        w(f"| {t} C | " + " | ".join(row) + " |")
    w("")
    w("## a and A on transistors")
    w("")
    w("a from the ratio of the steps of shares 3 and 4 to 2 and 3; A = v3 + (v4 - v3)/a, the level")
    w("the early shares head for; A DC, the paper's level.")
    w("")
    w("| Process, T, VDDIO, passives | a_n | A_n (V) | A_n DC (V) | a_p | A_p (V) | A_p DC (V) |")
    w("|---|---|---|---|---|---|---|")
    for key in sorted(table):
        cells = []
        for det in DETS:
            a, amp = fit(table[key][det][1])
            cells += [f"{a:.3f}", f"{amp:.3f}", f"{table[key][det][0]:.3f}"]
        w(f"| {key[0]} {key[1]} C {key[2]} V {key[3]} | " + " | ".join(cells) + " |")
    return "\n".join(out) + "\n"


def main():
    try:
        laws = read_law()
        a_drawn = {det: drawn_a(det) for det in DETS}
        thresholds = {"n": gen_thresholds.THR_N, "p": gen_thresholds.THR_P}
        text = document(read_samples(), laws, a_drawn, thresholds)
    except (TableError, OSError) as error:
        print(f"Error: count_table.py: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
