#!/usr/bin/env python3
"""What is too long for CI, on the real-number model (the architecture plan, Model).

The model bench's characterisation (bench model_char: benches/model_mon.sp and
benches/model_drv.sp at one point, the model's parameters fitted from them and
the model run in Icarus) is run through signoff at every point of a set, and
its figures are collected in a CSV; the tables are then made from the model.

    python3 model/grid.py run grid|mismatch JOBS   simulate (build/grid, build/mismatch); CSV on stdout
    python3 model/grid.py parse FOLDER             the CSV of an earlier run's folder
    python3 model/grid.py grid CSV                 the PVT grid's table (doc/pvt_grid.md) on stdout
    python3 model/grid.py mismatch CSV             the mismatch draws' table (doc/mismatch.md)
    python3 model/grid.py fits CSV                 the detector's equation against the grid's samples
                                                   (doc/detector_fit.md)
    python3 model/grid.py plot CSV RUN             doc/pvt_grid.png from the grid's CSV; RUN names its run

The grid: five processes (tt; ss with the wcs passives of the slow corner; ff
with the bcs passives of the fast corner; sf; fs), -40, 27 and 125 C, VDDIO
3.0, 3.3 and 3.6 V, core 1.08 and 1.32 V: 90 points; and the passives against
the transistors (ss with bcs, ff with wcs; benches/crossings.toml) at 27 C,
3.3 V and 1.2 V: 2 points more. The mismatch draws: 200
fixed-seed samples at tt (27 C, 1.2 V, 3.3 V). A run that fails is listed in
the table as a miss; the command then exits non-zero after writing it.

At each point the model's count is where the characterised detector output,
sampled at each decision, first lies above the reference plus the
comparator's trip point (the samples themselves, not the curve whose a, A and
vsq model/model_bench.py fits over shares 1 to that share), its code is how many
thresholds the count reaches, plus one under the VDDIO step's trip (at most 7),
and its slew is built from the per-leg slews:
s(code) = s0 + b0 (s1 - s0) + b1 (s2 - s0) + b2 (s4 - s0). A reference law
other than the one simulated moves each sampled reference by the difference
of the two laws at that point.
"""
import csv
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SHARES = 15
GRID = ("--corner", "tt,slow,fast,sf,fs", "--at", "temp=-40,27,125", "--at", "vddio=3.0,3.3,3.6",
        "--at", "vdd=1.08,1.32")
# the passives against the transistors (benches/crossings.toml), at R1's point
CROSSED = ("--corner", "ss_bcs,ff_wcs", "--at", "temp=27", "--at", "vddio=3.3", "--at", "vdd=1.2")
MISMATCH = ("--corner", "tt", "--samples", "200")
PROCESS = {"tt": "tt", "slow": "ss", "fast": "ff", "sf": "sf", "fs": "fs", "ss_bcs": "ss_bcs", "ff_wcs": "ff_wcs"}
PARAMS = ("law_vref0n", "law_cvn", "law_kvn", "law_vref0p", "law_cvp", "law_kvp", "a_n", "amp_n", "vsq_n", "vref_n",
          "off_n", "tdec_n", "a_p", "amp_p", "vsq_p", "vref_p", "off_p", "tdec_p",
          "sr0", "sr1", "sr2", "sr4", "sf0", "sf1", "sf2", "sf4",
          "model_n_count", "model_p_count", "model_ncode", "model_pcode",
          "model_slew_rise_vns", "model_slew_fall_vns")
SAMPLES = tuple(f"det_{name}_{k}" for name in ("vn", "vrefn", "vp", "vrefp") for k in range(SHARES + 1))
HEADER = ("corner", "process", "temp", "vddio", "vdd", "seed", "status") + PARAMS + SAMPLES
# Columns that a CSV written before the detector's third parameter lacks, and
# what such a row reads: vsq = 0, the two-parameter detector v <- v + a (A - v)
# with the a and A that were fitted then (model/model_bench.py, share()).
LATER = {"vsq_n": 0.0, "vsq_p": 0.0}
MISS = 99


class GridError(Exception):
    """A folder, file or value that the tables can't be made from."""


# ---- the reference law and the thresholds of the design ------------------------

def design_law():
    """VREF0, c and k of each detector from benches/refs.spice (the count table's reader)."""
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import count_table  # noqa: E402
    try:
        laws = count_table.read_law()
    except count_table.TableError as error:
        raise GridError(str(error)) from None
    return {side: (laws[side]["vref0"], laws[side]["c"], laws[side]["k"]) for side in "np"}


def design_thresholds():
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import gen_thresholds  # noqa: E402
    return {"n": list(gen_thresholds.THR_N), "p": list(gen_thresholds.THR_P)}


def design_typical():
    """The override's typical codes (tt's), with which the uncompensated slews are taken."""
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import gen_thresholds  # noqa: E402
    return dict(gen_thresholds.TYPICAL)


def law_at(law, temp, vddio):
    vref0, c, k = law
    return vref0 + c * (vddio - 3.3) + k * (temp - 27)


# ---- running and reading -----------------------------------------------------------

def run(kind, jobs):
    if kind not in ("grid", "mismatch"):
        raise GridError(f"no set {kind!r}; grid or mismatch")
    sets = [("signoff/ustslew.toml", GRID, "grid"), ("benches/crossings.toml", CROSSED, "grid_crossed")]
    if kind == "mismatch":
        sets = [("signoff/ustslew.toml", MISMATCH, "mismatch")]
    rows = []
    for config, args, name in sets:
        folder = os.path.join(ROOT, "build", name)
        command = ["signoff", "sim", config, "model_char"] + list(args) + ["-j", str(jobs), "--out", folder]
        with open(os.path.join(ROOT, "build", f"{name}.log"), "w") as log:
            subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        rows += parse(folder)
    return rows


def point(run_folder):
    """Corner, temperature, VDDIO, core supply and seed from the header signoff wrote."""
    path = os.path.join(run_folder, "header.spice")
    if not os.path.isfile(path):
        raise GridError(f"{path} is missing")
    with open(path) as handle:
        text = handle.read()
    corner = re.match(r"\*\s*(\w+)", text)
    found = {name: re.search(rf"(?m)^\.param {name}=([-+\d.eE]+)\s*$", text) for name in ("vdd", "vddio")}
    temp = re.search(r"(?m)^\.temp\s+([-+\d.eE]+)\s*$", text)
    seed = re.search(r"(?m)^\.option seed=(\d+)", text)
    if not corner or not temp or not all(found.values()) or not seed:
        raise GridError(f"{path} does not say its corner, temperature, supplies and seed")
    name = corner[1]
    if name not in PROCESS:
        raise GridError(f"{path} names corner {name}, not one of {', '.join(PROCESS)}")
    mismatch = "_mismatch" in text
    return {"corner": name, "process": PROCESS[name], "temp": round(float(temp[1])),
            "vddio": round(float(found["vddio"][1]), 3), "vdd": round(float(found["vdd"][1]), 3),
            "seed": int(seed[1]) if mismatch else 0}


def parse(folder):
    """One CSV row a run folder under FOLDER/spec/model_char; a failed run has status 'miss'."""
    base = os.path.join(folder, "spec", "model_char")
    if not os.path.isdir(base):
        raise GridError(f"{base} is missing")
    rows = []
    for name in sorted(os.listdir(base)):
        run_folder = os.path.join(base, name)
        if not os.path.isdir(run_folder):
            continue
        row = point(run_folder)
        log = os.path.join(run_folder, "command.log")
        text = open(log, errors="replace").read() if os.path.isfile(log) else ""
        values = dict(re.findall(r"(?m)^(\w+) = (\S+)\s*$", text))
        try:
            row.update({key: float(values[key]) for key in PARAMS + SAMPLES})
            row["status"] = "ok"
        except (KeyError, ValueError):
            row["status"] = "miss"
        rows.append(row)
    if not rows:
        raise GridError(f"no run folders under {base}")
    return rows


def write_csv(rows, out, header=HEADER):
    """Rows as CSV with the given columns (the grid's by default), floats to 6 digits."""
    writer = csv.DictWriter(out, fieldnames=header, restval="", lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})


def read_csv(path):
    """The rows of a grid's CSV: one with the grid's columns, or one written before
    the columns in LATER, whose rows read LATER's values (stated there)."""
    with open(path) as handle:
        reader = csv.DictReader(handle)
        earlier = [name for name in HEADER if name not in LATER]
        if reader.fieldnames is None or list(reader.fieldnames) not in (list(HEADER), earlier):
            raise GridError(f"{path} does not have the grid's columns")
        missing = {name: value for name, value in LATER.items() if name not in reader.fieldnames}
        rows = []
        for number, raw in enumerate(reader, 2):
            if None in raw or any(value is None for value in raw.values()):
                raise GridError(f"{path} line {number} does not have the grid's columns")
            raw.update({name: str(value) for name, value in missing.items()})
            row = {"corner": raw["corner"], "process": raw["process"], "status": raw["status"]}
            try:
                row.update(temp=int(raw["temp"]), vddio=float(raw["vddio"]), vdd=float(raw["vdd"]), seed=int(raw["seed"]))
                if raw["status"] == "ok":
                    row.update({key: float(raw[key]) for key in PARAMS + SAMPLES})
                    if not all(math.isfinite(row[key]) for key in PARAMS + SAMPLES):
                        raise ValueError("not finite")
                elif raw["status"] != "miss":
                    raise ValueError(raw["status"])
            except ValueError:
                raise GridError(f"{path} line {number} holds a value that is not a number") from None
            rows.append(row)
    if not rows:
        raise GridError(f"{path} has no rows")
    return rows


# ---- the model's equations ----------------------------------------------------------

def simulated(row, side):
    """The law that a point's references followed when it was characterised."""
    return (row[f"law_vref0{side}"], row[f"law_cv{side}"], row[f"law_kv{side}"])


def count(row, side, law):
    """Whole count, analog count and the margin (mV) of the decisive share from the
    comparator's trip point, under a reference law: each sampled reference moves by
    the difference between that law and the one simulated, at the point."""
    off = row[f"off_{side}"]
    shift = law_at(law, row["temp"], row["vddio"]) - law_at(simulated(row, side), row["temp"], row["vddio"])
    v = [row[f"det_v{side}_{k}"] for k in range(SHARES + 1)]
    ref = [row[f"det_vref{side}_{k}"] + shift + off for k in range(SHARES + 1)]
    for k in range(1, SHARES + 1):
        if v[k] > ref[k]:
            analog = (k - 1) + (ref[k] - v[k - 1]) / (v[k] - v[k - 1])
            margin = min(v[k] - ref[k], ref[k - 1] - v[k - 1]) * 1e3
            return k, analog, margin
    return MISS, MISS, 0.0


def code(whole, thresholds, low=0):
    """How many thresholds the count reaches, plus the VDDIO step (low: 1 when the
    VDDIO comparison reads low), at most 7."""
    if whole < 2 or whole > 15:
        return 7  # a miss: fired before count 2, or never (the count saturates at 15)
    return min(7, sum(1 for t in thresholds if whole >= t) + low)


# ---- the VDDIO step ----------------------------------------------------------------------

VIO_TRIP = 3.25    # V: the VDDIO comparison's trip (cells/vio_div.spice and the reference VREFV)
VIO_TOL = 0.030    # V: its budget over corners, both temperature ends and mismatch (the vio_trip row)


def vio_bits(vddio, trip=VIO_TRIP, tol=VIO_TOL):
    """The VDDIO comparison's possible decisions at a VDDIO: 1 (low) under its band,
    0 over it, either within it."""
    if vddio < trip - tol:
        return (1,)
    if vddio > trip + tol:
        return (0,)
    return (0, 1)


def lagrange(x, xs, ys):
    return sum(y * math.prod((x - xj) / (xi - xj) for xj in xs if xj != xi) for xi, y in zip(xs, ys))


def continuum(rows, step=0.05, extra=(VIO_TRIP - VIO_TOL, VIO_TRIP + VIO_TOL)):
    """The characterised rows, and between their VDDIO points rows on the parabola
    through the three characterised ones (same process, temperature and core
    supply): every step from 3.0 to 3.6 V and the values in extra. A group
    without all three VDDIO points gives its characterised rows only."""
    ok = [row for row in rows if row["status"] == "ok"]
    groups = {}
    for row in ok:
        groups.setdefault((row["process"], row["temp"], row["vdd"]), {})[round(row["vddio"], 3)] = row
    numeric = [name for name in PARAMS + SAMPLES if not name.startswith("law_")]
    out = list(ok)
    xs = (3.0, 3.3, 3.6)
    for group in groups.values():
        if not all(x in group for x in xs):
            continue
        values = sorted({round(3.0 + step * i, 3) for i in range(int(round(0.6 / step)) + 1)} | set(extra))
        for x in values:
            if x in xs or not 3.0 < x < 3.6:
                continue
            row = dict(group[3.3])
            row["vddio"] = x
            row["interpolated"] = True
            for name in numeric:
                row[name] = lagrange(x, xs, [group[v][name] for v in xs])
            out.append(row)
    return out


def slew(row, edge, value):
    s = [row[f"{edge}{w}"] for w in (0, 1, 2, 4)]
    return s[0] + (value & 1) * (s[1] - s[0]) + (value >> 1 & 1) * (s[2] - s[0]) + (value >> 2 & 1) * (s[3] - s[0])


def evaluate(rows, laws, thresholds, typical=None):
    """Each characterised row's counts, codes and slews under a law and thresholds:
    one point a row and VDDIO decision (two where the row lies in the VDDIO step's band)."""
    typical = typical or design_typical()
    out = []
    for row in rows:
        if row["status"] != "ok":
            continue
        counts = {side: count(row, side, laws[side]) for side in "np"}
        for low in vio_bits(row["vddio"]):
            point = {"row": row, "low": low}
            for side, (whole, analog, margin) in counts.items():
                point[side] = {"count": min(whole, 15) if whole != MISS else MISS, "analog": analog, "margin": margin,
                               "code": code(whole if whole != MISS else 16, thresholds[side], low)}
            point["rise"] = slew(row, "sr", point["p"]["code"])
            point["fall"] = slew(row, "sf", point["n"]["code"])
            point["rise_u"] = slew(row, "sr", typical["p"])
            point["fall_u"] = slew(row, "sf", typical["n"])
            out.append(point)
    return out


def ratio(points, keys):
    values = [p[key] for p in points for key in keys]
    return max(values) / min(values), min(values), max(values)


# ---- tables ---------------------------------------------------------------------

def label(row):
    return f"{row['process']} {row['temp']} C {row['vddio']:.2f} V core {row['vdd']:.2f} V"


CONTINUUM_STEP = 0.01   # V: the VDDIO step of the grid table's figure between characterised points


def grid_table(rows):
    design = design_law()
    thresholds = design_thresholds()
    typical = design_typical()
    points = evaluate(rows, design, thresholds, typical)
    misses = [row for row in rows if row["status"] != "ok"]
    comp, low, high = ratio(points, ("rise", "fall"))
    uncomp, ulow, uhigh = ratio(points, ("rise_u", "fall_u"))
    lines = ["# PVT grid on the real-number model", "",
             "Generated by `make pvt-grid` (model/grid.py grid model/pvt_grid.csv); edit neither by hand.",
             "Each point's parameters come from the model bench's characterisation at that point",
             "(bench model_char: benches/model_mon.sp and benches/model_drv.sp on the extracted",
             "det_n, det_p and cmp and the schematic of every other block). Counts, codes and",
             "slews are the model's, with the reference law of benches/refs.spice and the",
             f"thresholds of benches/thresholds.spice. Uncompensated: ncode {typical['n']}, pcode {typical['p']} (the",
             "override's typical codes).", "",
             f"Points: {len(rows)}, characterised {len(points)}, failed runs {len(misses)}.", "",
             f"- Compensated slew, rise and fall, all points: {low:.3f} to {high:.3f} V/ns, ratio **{comp:.3f}**"
             f" (specification 1.6, stretch 1.3).",
             f"- Uncompensated (typical codes): {ulow:.3f} to {uhigh:.3f} V/ns, ratio {uncomp:.3f}.",
             f"- Slowest compensated edge: {low:.3f} V/ns (specification at least 1.0)."]
    # between the characterised VDDIO points, on the parabola through them, with the
    # VDDIO step's either decision within its band
    between = evaluate(continuum(rows, CONTINUUM_STEP), design, thresholds, typical)
    bcomp, blow, bhigh = ratio(between, ("rise", "fall"))
    bslow = min(between, key=lambda p: min(p["rise"], p["fall"]))
    bfast = max(between, key=lambda p: max(p["rise"], p["fall"]))
    lines += [f"- Over VDDIO 3.0 to 3.6 V in {CONTINUUM_STEP * 1e3:.0f} mV steps (each point's samples and slews on the"
              f" parabola through its three VDDIO points; the VDDIO step's trip {VIO_TRIP} V, either decision"
              f" within {VIO_TOL * 1e3:.0f} mV of it): {blow:.3f} to {bhigh:.3f} V/ns, ratio **{bcomp:.3f}**"
              f" (slowest at {label(bslow['row'])}, fastest at {label(bfast['row'])}"
              f"{' with the step' if bfast['low'] else ''}).", ""]
    comp, low, high = bcomp, blow, bhigh   # the continuum holds the characterised points too
    slowest, fastest = bslow, bfast
    under = [p for p in points if min(p["rise"], p["fall"]) < 1.0]
    if comp > 1.6:
        lines.append(f"- Miss: the compensated ratio {comp:.3f} exceeds the specification's 1.6 over the grid"
                     f" (slowest at {label(slowest['row'])}, fastest at {label(fastest['row'])}).")
    if under:
        lines.append(f"- Miss: {len(under)} points have a compensated edge under 1.0 V/ns: "
                     + "; ".join(label(p["row"]) for p in under) + ".")
    if comp > 1.6 or under:
        lines.append("")
    for row in misses:
        lines.append(f"- Miss: the characterisation at {label(row)} failed (build/grid; no figures).")
    if misses:
        lines.append("")
    lines += ["| process | T (C) | VDDIO (V) | core (V) | N count (analog) | P count (analog) | ncode | pcode"
              " | rise (V/ns) | fall (V/ns) | rise, fall at the typical codes (V/ns) |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for p in sorted(points, key=lambda q: (q["row"]["process"], q["row"]["temp"], q["row"]["vddio"], q["row"]["vdd"])):
        r = p["row"]
        lines.append(f"| {r['process']} | {r['temp']} | {r['vddio']:.1f} | {r['vdd']:.2f} | "
                     f"{p['n']['count']} ({p['n']['analog']:.2f}) | {p['p']['count']} ({p['p']['analog']:.2f}) | "
                     f"{p['n']['code']} | {p['p']['code']} | {p['rise']:.3f} | {p['fall']:.3f} | "
                     f"{p['rise_u']:.3f}, {p['fall_u']:.3f} |")
    return "\n".join(lines) + "\n", bool(misses)


def mismatch_table(rows):
    design = design_law()
    thresholds = design_thresholds()
    points = evaluate(rows, design, thresholds)
    misses = [row for row in rows if row["status"] != "ok"]
    if not points:
        raise GridError("no characterised draw")
    nominal = design_typical()   # tt's codes without mismatch (model/thresholds.txt)
    far = [p for p in points if any(abs(p[s]["code"] - nominal[s]) > 1 for s in "np")]
    lines = ["# Mismatch draws on the real-number model", "",
             "Generated by `make mismatch` (model/grid.py mismatch model/mismatch.csv); edit neither by hand.",
             "Each draw is one fixed-seed mismatch sample of the kit's models at tt, 27 C, 1.2 V,",
             "3.3 V, characterised by the model bench (bench model_char) on the extracted det_n,",
             "det_p and cmp; codes are the model's with the design's reference law and thresholds.",
             "The specification's R3 (on 20 transistor runs in CI) asks that no code land more than",
             "one step from nominal; here the nominal is tt's code without mismatch (the typical code",
             "that the search wrote with the thresholds).", "",
             f"Draws: {len(rows)}, characterised {len(points)}, failed runs {len(misses)}.",
             f"Draws with a code more than one step from nominal: **{len(far)}**.", ""]
    for row in misses:
        lines.append(f"- Miss: draw with seed {row['seed']} failed (build/mismatch; no figures).")
    for side in "np":
        histogram = {}
        for p in points:
            histogram[p[side]["code"]] = histogram.get(p[side]["code"], 0) + 1
        analog = [p[side]["analog"] for p in points]
        mean = sum(analog) / len(analog)
        sigma = math.sqrt(sum((a - mean) ** 2 for a in analog) / max(1, len(analog) - 1))
        lines.append(f"- {'N' if side == 'n' else 'P'}: codes " + ", ".join(f"{c}: {n}" for c, n in sorted(histogram.items()))
                     + f" (nominal {nominal[side]}); analog count {mean:.3f}, sigma {sigma:.3f}, "
                     f"range {min(analog):.2f} to {max(analog):.2f}.")
    trips = {s: [p["row"][f"off_{s}"] * 1e3 for p in points] for s in "np"}
    for side in "np":
        t = trips[side]
        mean = sum(t) / len(t)
        sigma = math.sqrt(sum((x - mean) ** 2 for x in t) / max(1, len(t) - 1))
        lines.append(f"- Comparator trip point above the reference, {'N' if side == 'n' else 'P'}: mean {mean:.2f} mV,"
                     f" sigma {sigma:.2f} mV.")
    return "\n".join(lines) + "\n", bool(misses)


# ---- the detector's equation against the sampled shares -----------------------------

EQUATIONS = (("two", "two-parameter curve A (1 - (1 - a)^k)"),
             ("model", "model's equation v <- v + a (A - v)^2 / (vsq + A - v)"))


def detector_fits(rows):
    """Each characterised point's detectors fitted as the model bench fits them
    (model_bench.fit_detector, over shares 1 to the first over the comparator's
    threshold): for each equation, its rms error and the count its curve gives
    (the first share over the bench's reference, the mean of the sampled ones, plus
    the trip point; as the model counts), against the sampled count. A point whose
    samples can't be fitted fails."""
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import model_bench  # noqa: E402
    found = []
    for row in rows:
        if row["status"] != "ok":
            continue
        for side in "np":
            v = [row[f"det_v{side}_{k}"] for k in range(SHARES + 1)]
            refs = [row[f"det_vref{side}_{k}"] for k in range(SHARES + 1)]
            off = row[f"off_{side}"]
            try:
                fit = model_bench.fit_detector(v, refs, off)
            except model_bench.BenchError as error:
                raise GridError(f"det_{side} at {label(row)}: {error}") from None
            curves = {"two": model_bench.curve(fit["a_two"], fit["amp_two"], 0.0, SHARES),
                      "model": model_bench.curve(fit["a"], fit["amp"], fit["vsq"], SHARES)}
            item = {"row": row, "side": side, "sampled": fit["first"], "fit": fit,
                    "rms": {"two": fit["rms_two_mv"], "model": fit["rms_mv"]},
                    "over_mv": (v[fit["first"]] - refs[fit["first"]] - off) * 1e3,
                    "ref_mv": (fit["vref"] - refs[fit["first"]]) * 1e3}
            item["count"] = {name: next((k for k in range(1, SHARES + 1) if c[k] > fit["vref"] + off), MISS)
                             for name, c in curves.items()}
            found.append(item)
    if not found:
        raise GridError("no characterised point")
    return found


def fits_table(rows):
    found = detector_fits(rows)
    misses = [row for row in rows if row["status"] != "ok"]
    wrong = {name: [f for f in found if f["count"][name] != f["sampled"]] for name, _ in EQUATIONS}
    lines = ["# The detector's equation against the PVT grid's samples", "",
             "Generated by `make detector-fit` (model/grid.py fits model/pvt_grid.csv); edit neither by hand.",
             "At each characterised point of the grid each detector's sampled outputs (shares 0 to 15,",
             "at rest before each decision) are fitted as the model bench fits them",
             "(model/model_bench.py, fit_detector: least squares over shares 1 to the first at which",
             "the comparator decides high, every share alike): the model's equation",
             "v <- v + a (A - v)^2 / (vsq + A - v) and, beside it, the two-parameter curve",
             "A (1 - (1 - a)^k) (vsq = 0). A curve's count is the first share at which it lies over",
             "the bench's reference (the mean of the sampled ones from share 1 to two past the first",
             "over) plus the comparator's trip point, as the model counts; the sampled count is the",
             "first share at which the samples lie over the sampled reference plus the trip point.", "",
             f"Points: {len(rows)}, characterised {len(rows) - len(misses)}, failed runs {len(misses)};"
             f" detector counts {len(found)}.", ""]
    for name, text in EQUATIONS:
        late = sum(1 for f in wrong[name] if f["count"][name] > f["sampled"])
        lines.append(f"- The {text}: **{len(wrong[name])}** of {len(found)} counts differ from the sampled"
                     f" count ({late} late, {len(wrong[name]) - late} early).")
    lines += ["", "| process | detector counts | rms two-parameter, mean / max (mV) | rms model, mean / max (mV)"
              " | counts wrong, two-parameter | counts wrong, model | a (model) | A (model, V) | vsq (model, V) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for process in sorted({f["row"]["process"] for f in found}, key=lambda p: (p not in CORE, p)):
        these = [f for f in found if f["row"]["process"] == process]
        cells = []
        for name, _ in EQUATIONS:
            values = [f["rms"][name] for f in these]
            cells.append(f"{sum(values) / len(values):.2f} / {max(values):.2f}")
        for name, _ in EQUATIONS:
            cells.append(str(sum(1 for f in these if f["count"][name] != f["sampled"])))
        for key in ("a", "amp", "vsq"):
            values = [f["fit"][key] for f in these]
            cells.append(f"{min(values):.3f} to {max(values):.3f}")
        lines.append(f"| {process} | {len(these)} | " + " | ".join(cells) + " |")
    for name, text in EQUATIONS:
        if not wrong[name]:
            continue
        lines += ["", f"Counts that the {text} gets wrong:", "",
                  "| point | detector | sampled count | curve's count | sample over its threshold at the sampled count (mV) |"
                  " bench's reference minus the sampled one there (mV) | curve minus sample at the first over (mV) |",
                  "|---|---|---|---|---|---|---|"]
        for f in sorted(wrong[name], key=lambda f: (f["row"]["process"], f["row"]["temp"], f["row"]["vddio"],
                                                     f["row"]["vdd"], f["side"])):
            fit = f["fit"]
            curve_at = (fit["err_over_mv"] if name == "model" else
                        1e3 * (fit["amp_two"] * (1 - (1 - fit["a_two"]) ** f["sampled"])
                               - f["row"][f"det_v{f['side']}_{f['sampled']}"]))
            lines.append(f"| {label(f['row'])} | det_{f['side']} | {f['sampled']} | {f['count'][name]} | "
                         f"{f['over_mv']:.1f} | {f['ref_mv']:+.1f} | {curve_at:+.1f} |")
    return "\n".join(lines) + "\n", bool(misses)


# ---- the points that the search (model/search.py) holds budgets at --------------------

# The points the CI benches run the monitor at (signoff/ustslew.toml): each
# corner at its supplies and both temperature ends, and the R1 points (27 C,
# 3.3 V). The decisive step is held over the firing_step row there.
LOCKED = {("tt", 27, 3.3), ("tt", -40, 3.3), ("tt", 125, 3.3), ("sf", 27, 3.3), ("sf", -40, 3.3),
          ("sf", 125, 3.3), ("fs", 27, 3.3), ("fs", -40, 3.3), ("fs", 125, 3.3), ("ss", 125, 3.0),
          ("ss", -40, 3.0), ("ss", 27, 3.3), ("ff", -40, 3.6), ("ff", 125, 3.6), ("ff", 27, 3.3)}
# The points where a whole count decides a row outright: the model bench's five
# corners (R7 compares codes there) and R1's ss and ff points. The decisive
# share is kept away from the comparator's trip point there, so that no such
# figure rests on a fraction of a millivolt.
KEY = {("tt", 27, 3.3), ("sf", 27, 3.3), ("fs", 27, 3.3), ("ss", 125, 3.0), ("ff", -40, 3.6),
       ("ss", 27, 3.3), ("ff", 27, 3.3)}
# the model bench's corners, where the whole circuit is run with trap
MODEL_CORNERS = {("tt", 27, 3.3), ("sf", 27, 3.3), ("fs", 27, 3.3), ("ss", 125, 3.0), ("ff", -40, 3.6)}
# The points where the top bench runs the whole circuit (R4's and R5's rows:
# tt at 27 C, each corner at its supplies at -40 and 125 C).
TOP = {("tt", 27, 3.3), ("tt", -40, 3.3), ("tt", 125, 3.3), ("sf", -40, 3.3), ("sf", 125, 3.3),
       ("fs", -40, 3.3), ("fs", 125, 3.3), ("ss", -40, 3.0), ("ss", 125, 3.0), ("ff", -40, 3.6), ("ff", 125, 3.6)}
STEP_MV = 18.8    # least decisive step at a locked point: 10% over the firing_step row's 17.1 mV
R1_ANALOG = 2.5   # ss minus ff analog count at 27 C, 3.3 V (the design review, D5)


# the core supply of each process's corner point (the grid runs 1.08 and 1.32 V)
CORE = {"tt": 1.32, "sf": 1.32, "fs": 1.32, "ss": 1.08, "ff": 1.32, "ss_bcs": 1.2, "ff_wcs": 1.2}


def key(row):
    return (row["process"], row["temp"], round(row["vddio"], 1))


def plot(rows, run):
    """doc/pvt_grid.png: the model's compensated rise and fall slew against VDDIO,
    one panel a temperature, one line a process (core 1.32 V; ss at 1.08 V)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    points = evaluate(rows, design_law(), design_thresholds())
    fig, axes = plt.subplots(1, 3, figsize=(9, 3.2), sharey=True)
    for axis, temp in zip(axes, (-40, 27, 125)):
        for process in ("ff", "fs", "tt", "sf", "ss"):
            chosen = sorted((p for p in points if p["row"]["process"] == process and p["row"]["temp"] == temp
                             and p["row"]["vdd"] == CORE[process]), key=lambda p: p["row"]["vddio"])
            if not chosen:
                continue
            x = [p["row"]["vddio"] for p in chosen]
            line, = axis.plot(x, [p["rise"] for p in chosen], marker="o", label=process)
            axis.plot(x, [p["fall"] for p in chosen], marker="s", linestyle="--", color=line.get_color())
        axis.axhline(1.0, color="grey", linewidth=0.8)
        axis.set_title(f"{temp} C", fontsize=9)
        axis.set_xlabel("VDDIO (V)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("compensated slew (V/ns)", fontsize=8)
    axes[0].legend(fontsize=7, title="rise o, fall --", title_fontsize=7)
    fig.suptitle(f"Model, PVT grid (model/pvt_grid.csv, {run})", fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", "pvt_grid.png"), dpi=80)


def main(argv):
    try:
        if len(argv) == 4 and argv[1] == "plot":
            plot(read_csv(argv[2]), argv[3])
            return 0
        if len(argv) == 4 and argv[1] == "run":
            write_csv(run(argv[2], int(argv[3])), sys.stdout)
            return 0
        if len(argv) == 3 and argv[1] == "parse":
            write_csv(parse(argv[2]), sys.stdout)
            return 0
        if len(argv) == 3 and argv[1] in ("grid", "mismatch", "fits"):
            table = {"grid": grid_table, "mismatch": mismatch_table, "fits": fits_table}[argv[1]]
            text, missed = table(read_csv(argv[2]))
            sys.stdout.write(text)
            return 1 if missed else 0
    except GridError as error:
        print(f"Error: grid.py: {error}", file=sys.stderr)
        return 1
    print(__doc__.strip().split("\n\n")[2], file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
