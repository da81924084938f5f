#!/usr/bin/env python3
"""The model bench: the real-number model against transistors at one corner.

The architecture plan, Model, and the specification's R7. At the corner that
signoff sets (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDDIO, SIGNOFF_DIR):

1. simulates the monitor's analog blocks (benches/model_mon.sp) and the
   driver (benches/model_drv.sp) through the corner's header and netlist;
2. fits the model's parameters from those runs, and from nothing else:
   - each detector's a, A and vsq: the model's equation
     v <- v + a (A - v)^2 / (vsq + A - v) (Cp charged in phi1 by the diode pair
     from where it starts, then shared; fit_detector) fitted by least squares to
     its output at the comparator's decisions over every share the product uses
     at this corner (share 1 up to and including the first at which the
     comparator decides high), with the fit's rms error, and the two-parameter
     curve A (1 - (1 - a)^k) (vsq = 0) fitted over the same shares beside it;
   - each reference: its mean over the decisions up to two past that share;
   - each comparator's trip point above its reference: the middle of the
     input differences at the first deciding edge and the one before it, and
     its decision time, from that edge to the latch's output at VDDIO / 2;
   - the driver's rise and fall slew with codes 0, 1, 2 and 4;
   - the VDDIO comparison's vio_beta (the divider's ratio) and vio_ref (its
     reference, V), as benches/model_mon.sp prints them (`name = value`); a
     run that prints neither, or one that is not a number, stops the bench
     (vio_values); its trip vio_off is det_n's comparator's (off_n): the same
     cell at about the same input level (1.1 V against VREFN's 1.0 to 1.2 V);
3. runs the model (model/ustslew_run.sv in Icarus, built here from source)
   with those parameters, this corner's VDDIO (SIGNOFF_VDDIO) and the default
   thresholds of benches/thresholds.spice;
4. runs the whole circuit on transistors (benches/model_top.sp: reset, count,
   latch, one compensated 100 Mb/s pattern) and reads its codes and slews with
   benches/figures.py;
5. prints every parameter, the model's and the transistors' counts, codes and
   slews, and slew_error_pct: the worse of |model - transistors| / transistors
   over the compensated rise and fall slew, in %.

With --char-only it stops after step 3 (the make targets' PVT grid and
mismatch draws, model/grid.py). Any simulation that fails, any figure that
can't be read, stops the bench with an error and a non-zero exit.

    python3 model/model_bench.py [--char-only]     (from the project's root)
"""
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import figures  # noqa: E402  (benches/figures.py: waveform reading and the top bench's figures)

OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
RTL = ("model/ustslew_run.sv", "model/ustslew_model.sv", "rtl/ustslew_logic.sv")
PARAMS = ("a_n", "amp_n", "vsq_n", "a_p", "amp_p", "vsq_p", "vref_n", "vref_p", "off_n", "off_p", "tdec_n", "tdec_p",
          "sr0", "sr1", "sr2", "sr4", "sf0", "sf1", "sf2", "sf4", "vio_beta", "vio_ref", "vio_off", "vddio")
VIO = ("vio_beta", "vio_ref")   # the VDDIO comparison, printed by benches/model_mon.sp
RELEASE = 302e-9      # model_mon.sp: rst falls here
MAX_SHARES = 15


class BenchError(Exception):
    """A run that failed or a figure that can't be made."""


# ---- running ngspice ------------------------------------------------------------

def env(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set (the bench runs under signoff)")
    return value


def spiceinit(folder):
    """ngspice's start file for a run folder: one thread, the kit's compiled models."""
    pdk = env("PDK_ROOT")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        path = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "osdi", f"{name}.osdi")
        if not os.path.isfile(path):
            raise BenchError(f"the kit has no {path}")
        lines.append(f"osdi {path}")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def netlist_cells(netlist):
    with open(netlist) as handle:
        return set(re.findall(r"(?im)^\.subckt\s+(\S+)", handle.read()))


def deck(bench, folder, header, netlist):
    """benches/BENCH.sp made runnable at this corner: the header and netlist first,
    the cells they hold dropped, every other include by its absolute path."""
    cells = netlist_cells(netlist)
    source = os.path.join(ROOT, "benches", f"{bench}.sp")
    with open(source) as handle:
        lines = handle.read().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        match = re.match(r"(?i)^\.include\s+(\S+)\s*$", line)
        if not match:
            out.append(line)
            continue
        path = os.path.normpath(os.path.join(ROOT, "benches", match[1]))
        name = os.path.splitext(os.path.basename(path))[0]
        if name in cells:
            continue
        if not os.path.isfile(path):
            raise BenchError(f"{bench}.sp includes {match[1]}, which does not exist")
        with open(path) as handle:
            text = handle.read()
        if "$ROOT" in text:  # the logic's d_cosim library is named from the project's root
            copy = os.path.join(folder, os.path.basename(path))
            with open(copy, "w") as handle:
                handle.write(text.replace("$ROOT", ROOT))
            path = copy
        out.append(f".include {path}")
    return "\n".join(out) + "\n"


def simulate(bench, header, netlist, top):
    """Runs one deck in its own folder; returns the folder."""
    folder = os.path.join(top, bench)
    os.makedirs(folder, exist_ok=True)
    spiceinit(folder)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck(bench, folder, header, netlist))
    return simulate_in(folder, bench)


def simulate_in(folder, bench="run.sp"):
    """Runs the run.sp of a folder that has its .spiceinit; an error or a stop raises."""
    with open(os.path.join(folder, "run.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "run.log"), errors="replace") as handle:
        text = handle.read()
    if done.returncode != 0:
        raise BenchError(f"ngspice stopped on {bench} with status {done.returncode} (see {folder}/run.log)")
    for pattern in (r"(?im)^\s*error\b", r"(?i)timestep too small", r"(?i)simulation\(s\) aborted"):
        if re.search(pattern, text):
            raise BenchError(f"ngspice reported an error on {bench} (see {folder}/run.log)")
    return folder


def waveforms(folder, name):
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise BenchError(f"{path} is missing")
    with open(path, errors="replace") as handle:
        try:
            columns = figures.read_wrdata(handle.read())
        except figures.FigureError as error:
            raise BenchError(f"{name}: {error}") from None
    return columns[next(iter(columns))], columns


def column(columns, name, what):
    try:
        return figures.need(columns, name, what)
    except figures.FigureError as error:
        raise BenchError(str(error)) from None


# ---- fitting ---------------------------------------------------------------------

SCAN = 4000   # the seed's first look at q = 1 - a: q = i / SCAN, i = 1 .. SCAN - 1
MIN_SHARES = 4  # one more than the equation's three parameters


def share(v, a, amp, vsq):
    """The detector's output after one more share from v (the model's equation,
    model/ustslew_model.sv). In phi1 the diode pair charges Cp from v toward amp
    with a current that falls as the square of what is left (both diodes in
    saturation: Cp dV/dt = K (amp - V)^2), so in the fixed phase Cp ends
    (amp - v) vsq / (vsq + amp - v) under amp, vsq = Cp / (K t_phi1); phi2 then
    shares a = Cp / (Cp + Co) of Cp's lead onto the output. vsq = 0 (Cp charged
    to amp) is v + a (amp - v)."""
    u = amp - v
    return v + a * u * u / (vsq + u)


def curve(a, amp, vsq, shares):
    """The model's output after 0 .. shares shares from reset (0 V)."""
    v = [0.0]
    for _ in range(shares):
        v.append(share(v[-1], a, amp, vsq))
    return v


def curve_error(samples, shares, q):
    """The sum of squared errors of v_k = A (1 - q^k) (the equation with vsq = 0)
    over the shares, with A at its least-squares value for this q (the curve is
    linear in A), and that A."""
    g = [1 - q ** k for k in shares]
    gg = sum(x * x for x in g)
    amp = sum(samples[k] * x for k, x in zip(shares, g)) / gg
    return sum((samples[k] - amp * x) ** 2 for k, x in zip(shares, g)), amp


def fit_two(samples, shares):
    """a and A of v_k = A (1 - (1 - a)^k) by least squares over the shares, and
    the sum of squared errors: q = 1 - a scanned over (0, 1), the least error
    refined by golden section (A is linear for each q). None where the least
    error lies at an end of 0 < a < 1 (samples that bend the other way, or a line)."""
    errors = [curve_error(samples, shares, i / SCAN)[0] for i in range(1, SCAN)]
    best = min(range(len(errors)), key=errors.__getitem__) + 1
    if best in (1, SCAN - 1):
        return None
    lo, hi = (best - 1) / SCAN, (best + 1) / SCAN
    gold = (math.sqrt(5) - 1) / 2
    x1, x2 = hi - gold * (hi - lo), lo + gold * (hi - lo)
    e1, e2 = curve_error(samples, shares, x1)[0], curve_error(samples, shares, x2)[0]
    while hi - lo > 1e-13:
        if e1 < e2:
            hi, x2, e2 = x2, x1, e1
            x1 = hi - gold * (hi - lo)
            e1 = curve_error(samples, shares, x1)[0]
        else:
            lo, x1, e1 = x1, x2, e2
            x2 = lo + gold * (hi - lo)
            e2 = curve_error(samples, shares, x2)[0]
    q = (lo + hi) / 2
    total, amp = curve_error(samples, shares, q)
    return 1 - q, amp, total


def residuals(samples, shares, p):
    """The curve minus the samples over the shares, and each residual's derivatives
    in a, amp and vsq (carried along the recursion)."""
    a, amp, vsq = p
    v, dv = 0.0, [0.0, 0.0, 0.0]
    rows, res = [], []
    for k in range(1, shares[-1] + 1):
        u = amp - v
        den = vsq + u
        slope = a * u * (u + 2 * vsq) / (den * den)   # d(share)/d(amp) = -d(share)/dv
        partial = (u * u / den, slope, -a * u * u / (den * den))
        dv = [d * (1 - slope) + e for d, e in zip(dv, partial)]
        v = v + a * u * u / den
        if k in shares:
            res.append(v - samples[k])
            rows.append(list(dv))
    return res, rows


def solve3(m, b):
    """m x = b for a 3 x 3 system by elimination with partial pivoting; None if singular."""
    m = [row[:] + [value] for row, value in zip(m, b)]
    for i in range(3):
        pivot = max(range(i, 3), key=lambda r: abs(m[r][i]))
        if m[pivot][i] == 0:
            return None
        m[i], m[pivot] = m[pivot], m[i]
        for r in range(i + 1, 3):
            f = m[r][i] / m[i][i]
            m[r] = [x - f * y for x, y in zip(m[r], m[i])]
    x = [0.0, 0.0, 0.0]
    for i in (2, 1, 0):
        x[i] = (m[i][3] - sum(m[i][j] * x[j] for j in range(i + 1, 3))) / m[i][i]
    return x


def fit_three(samples, shares, p):
    """a, amp and vsq of the model's equation by least squares over the shares,
    from p: Levenberg-Marquardt steps held to 0 < a < 1, amp > 0, vsq >= 0 (a step
    that takes vsq under 0 stops it at 0). Returns the parameters and the sum of
    squared errors."""
    p = list(p)
    res, rows = residuals(samples, shares, p)
    sse = sum(r * r for r in res)
    lam = 1e-3
    for _ in range(1000):
        jtj = [[sum(row[i] * row[j] for row in rows) for j in range(3)] for i in range(3)]
        jtr = [sum(row[i] * r for row, r in zip(rows, res)) for i in range(3)]
        moved = False
        while lam < 1e12:
            damped = [[jtj[i][j] + (lam * (jtj[i][i] + 1e-12) if i == j else 0.0) for j in range(3)] for i in range(3)]
            step = solve3(damped, [-x for x in jtr])
            if step is None:
                lam *= 10
                continue
            q = [p[0] + step[0], p[1] + step[1], max(0.0, p[2] + step[2])]
            if 0 < q[0] < 1 and q[1] > 0:
                new_res, new_rows = residuals(samples, shares, q)
                new_sse = sum(r * r for r in new_res)
                if new_sse < sse:
                    done = sse - new_sse <= 1e-14 * sse or max(abs(x - y) for x, y in zip(p, q)) < 1e-13
                    p, res, rows, sse = q, new_res, new_rows, new_sse
                    lam = max(lam / 10, 1e-12)
                    moved = True
                    break
            lam *= 10
        if not moved or done:
            break
    return p, sse


def fit_detector(samples, refs, off):
    """a, amp and vsq of the model's equation v <- v + a (amp - v)^2 / (vsq + amp - v)
    (share(); from 0 V at reset), by least squares over every share the product
    uses at this corner: shares 1 up to and including the first one at which the
    comparator decides high (the first sample over refs_k + off, where the count
    is decided; at least shares 1 to 4, one more than the parameters). Every
    sample there counts alike, so that the curve is the detector's over the whole
    count; samples[0] is the decision before any share. The two-parameter curve
    A (1 - (1 - a)^k) (vsq = 0) is fitted first (fit_two) and seeds the
    three-parameter fit (fit_three), which is also started from vsq at 0.3, 1 and
    3 times that A; the least error wins.

    Also returns the fit's rms error over those shares (rms_mv), the two-parameter
    curve's (rms_two_mv) and its a and A (a_two, amp_two), and the curve minus the
    sample at the last share under the threshold and at the first one over it
    (err_under_mv, err_over_mv), in mV. The reference: its mean over the
    decisions from share 1 to two past the first over.

    Refused: a detector not in reset at the first decision, one that never passes
    its threshold, samples that do not rise at every share up to the first over
    (each share moves the output toward amp), and samples that no curve
    A (1 - (1 - a)^k) fits better than a line or a step (they bend the other way)."""
    if not samples[0] <= 0.05:
        raise BenchError(f"the first decision after release sees {samples[0]:.3f} V, not a detector in reset")
    first = next((k for k in range(1, len(samples)) if samples[k] > refs[k] + off), None)
    if first is None:
        raise BenchError(f"the detector never passes its comparator's threshold in {len(samples) - 1} shares")
    top = min(max(first, MIN_SHARES), len(samples) - 1)
    if top < MIN_SHARES:
        raise BenchError(f"fewer than {MIN_SHARES} shares sampled: the detector's three parameters can't be fitted")
    shares = list(range(1, top + 1))
    for k in range(1, top + 1):
        if not samples[k] > samples[k - 1]:
            raise BenchError(f"share {k} does not raise the detector's output ({samples[k - 1]:.4f} to "
                             f"{samples[k]:.4f} V): shares 1 to {top} fit no curve of the detector")
    two = fit_two(samples, shares)
    if two is None:
        raise BenchError(f"shares 1 to {top} ({samples[1]:.4f} to {samples[top]:.4f} V) fit no curve "
                         "A (1 - (1 - a)^k): the least error lies at an end of 0 < a < 1")
    a2, amp2, sse2 = two
    if not amp2 > 0:
        raise BenchError(f"shares 1 to {top} fit a curve with A = {amp2:.4f} V, not a detector")
    fits = [fit_three(samples, shares, (a2, amp2, 0.0))]
    for scale in (0.3, 1.0, 3.0):
        # a charge that falls short of amp: a larger amp and share fraction for the same first share
        vsq = scale * amp2
        fits.append(fit_three(samples, shares, (min(0.9, a2 * (1 + scale)), amp2 * (1 + 0.3 * scale), vsq)))
    (a, amp, vsq), total = min(fits, key=lambda f: f[1])
    fitted = curve(a, amp, vsq, top)
    last = min(first + 2, len(samples) - 1)
    vref = sum(refs[1:last + 1]) / last
    under = first - 1
    return {"a": a, "amp": amp, "vsq": vsq, "vref": vref, "first": first, "shares": top,
            "rms_mv": 1e3 * math.sqrt(total / len(shares)),
            "a_two": a2, "amp_two": amp2, "rms_two_mv": 1e3 * math.sqrt(sse2 / len(shares)),
            "err_under_mv": 1e3 * (fitted[under] - samples[under]),
            "err_over_mv": 1e3 * (fitted[first] - samples[first])}


def decisions(time, columns, clock, vddio):
    edges = figures.crossings(time, column(columns, clock, "model_mon.dat"), vddio / 2, True, RELEASE, math.inf)
    if len(edges) < 3:
        raise BenchError(f"fewer than three {clock} edges after release")
    return edges


def trip(time, columns, vddio, node, ref, out, clock):
    """The comparator's trip point above its reference (V) and its decision time (s)."""
    edges = decisions(time, columns, clock, vddio)
    wave, vref, latch = (column(columns, name, "model_mon.dat") for name in (node, ref, out))
    fired = figures.crossings(time, latch, vddio / 2, True, RELEASE, math.inf)
    if not fired:
        raise BenchError(f"the trip-point comparator on {node} never decided high")
    before = [k for k, moment in enumerate(edges) if moment < fired[0]]
    if len(before) < 2:
        raise BenchError(f"the trip-point comparator on {node} decided high at its first edge: its input started above the trip point")
    k = before[-1]
    at = [edges[i] - figures.PRE_EDGE for i in (k - 1, k)]  # at rest, before the clock edge and its kick
    diff = [figures.value_at(time, wave, t) - figures.value_at(time, vref, t) for t in at]
    if diff[1] <= diff[0]:
        raise BenchError(f"the ramp on {node} does not rise between decisions")
    return (diff[0] + diff[1]) / 2, fired[0] - edges[k], (diff[1] - diff[0]) / 2


def characterise_monitor(folder, vddio):
    time, columns = waveforms(folder, "model_mon.dat")
    edges = decisions(time, columns, "cmp_clk", vddio)[:MAX_SHARES + 1]
    found = {}
    for side, node, ref, out in (("n", "vn", "vrefn", "cn2"), ("p", "vp", "vrefp", "cp2")):
        # sampled at rest, PRE_EDGE before each clock edge, as the monitor's figures are
        samples = [figures.value_at(time, column(columns, node, "model_mon.dat"), t - figures.PRE_EDGE) for t in edges]
        refs = [figures.value_at(time, column(columns, ref, "model_mon.dat"), t - figures.PRE_EDGE) for t in edges]
        off, tdec, half = trip(time, columns, vddio, "t" + node[1], ref + "2", out, "cmp_clk2")
        fit = fit_detector(samples, refs, off)
        # the detector's output and reference at each decision, for the
        # threshold search (model/grid.py), which refits a and A for each law
        found.update({f"det_v{side}_{k}": value for k, value in enumerate(samples)})
        found.update({f"det_vref{side}_{k}": value for k, value in enumerate(refs)})
        found.update({f"a_{side}": fit["a"], f"amp_{side}": fit["amp"], f"vsq_{side}": fit["vsq"],
                      f"vref_{side}": fit["vref"], f"off_{side}": off, f"tdec_{side}": tdec * 1e9,
                      f"fit_rms_{side}_mv": fit["rms_mv"], f"fit_shares_{side}": fit["shares"],
                      f"fit_two_a_{side}": fit["a_two"], f"fit_two_amp_{side}": fit["amp_two"],
                      f"fit_two_rms_{side}_mv": fit["rms_two_mv"],
                      f"fit_err_{side}_under_mv": fit["err_under_mv"], f"fit_err_{side}_over_mv": fit["err_over_mv"],
                      f"off_{side}_half_step_mv": half * 1e3,
                      f"char_first_{side}": fit["first"]})
    return found


def vio_values(text):
    """vio_beta and vio_ref from a model_mon run's log, where the deck
    prints each as `name = value`: every line of a name must hold the same
    finite number. A name with no line, or a line that is not such a number,
    raises BenchError: the model's VDDIO comparison has no parameters."""
    found = {}
    for name in VIO:
        lines = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S*)", text)
        if not lines:
            raise BenchError(f"benches/model_mon.sp printed no '{name} = value': the model's VDDIO comparison "
                             "(vlo = vio_beta VDDIO + vio_off < vio_ref) has no parameters")
        try:
            values = {float(line) for line in lines}
        except ValueError:
            raise BenchError(f"benches/model_mon.sp printed {name} = {lines}, not a number") from None
        if len(values) != 1 or not all(math.isfinite(v) for v in values):
            raise BenchError(f"benches/model_mon.sp printed {name} = {lines}, not one finite number")
        found[name] = values.pop()
    return found


def characterise_vddio(folder):
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise BenchError(f"{path} is missing")
    with open(path, errors="replace") as handle:
        return vio_values(handle.read())


def slew_between(time, pad, vddio, start, stop, rising):
    value = figures.slew(time, pad, vddio, start, stop, rising)
    if value <= 0:
        raise BenchError(f"the pad does not pass 20% and 80% of VDDIO between {start:g} and {stop:g} s")
    return value


def characterise_driver(folder, vddio):
    time, columns = waveforms(folder, "model_drv.dat")
    with open(os.path.join(folder, "run.log"), errors="replace") as handle:
        line = figures.read_timeline(handle.read())
    try:
        t0, seg, ui = (figures.need(line, name, "model_drv's timeline") for name in ("t0", "seg", "ui"))
    except figures.FigureError as error:
        raise BenchError(str(error)) from None
    pad = column(columns, "pad", "model_drv.dat")
    found = {}
    for index, code in enumerate((0, 1, 2, 4)):
        start = t0 + index * seg
        found[f"sr{code}"] = slew_between(time, pad, vddio, start + 3 * ui, start + 4 * ui, True)
        found[f"sf{code}"] = slew_between(time, pad, vddio, start + 6 * ui, start + 7 * ui, False)
    return found


# ---- the model --------------------------------------------------------------------

def thresholds(text=None):
    """thr_n and thr_p as 28-bit words, from the ties of benches/thresholds.spice."""
    if text is None:
        with open(os.path.join(ROOT, "benches", "thresholds.spice")) as handle:
            text = handle.read()
    words = {}
    for side in "np":
        ties = dict(re.findall(rf"(?m)^Rthr_{side}(\d+) thr_{side}\d+ (vdd|vss) ", text))
        if sorted(int(bit) for bit in ties) != list(range(28)):
            raise BenchError(f"benches/thresholds.spice does not tie all 28 thr_{side} pins")
        words[side] = sum(1 << int(bit) for bit, rail in ties.items() if rail == "vdd")
    return words


def law():
    """VREF0, c and k of each detector as benches/refs.spice sets them (read by the
    count table's reader): the law that this run's references follow, printed so
    that the PVT grid's tables can move each sampled reference to another law."""
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import count_table  # noqa: E402
    try:
        laws = count_table.read_law()
    except count_table.TableError as error:
        raise BenchError(str(error)) from None
    return {f"law_{name}{side}": laws[side][key]
            for side in "np" for name, key in (("vref0", "vref0"), ("cv", "c"), ("kv", "k"))}


def run_model(params, folder, words=None):
    os.makedirs(folder, exist_ok=True)
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        raise BenchError("iverilog and vvp (Icarus Verilog) are needed to run the model")
    binary = os.path.join(folder, "ustslew_run.vvp")
    built = subprocess.run(["iverilog", "-g2012", "-o", binary] + [os.path.join(ROOT, f) for f in RTL],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError("the model does not compile:\n" + built.stdout + built.stderr)
    words = words or thresholds()
    for name in PARAMS:
        if name not in params:
            raise BenchError(f"the model's parameter {name} is missing")
        if not isinstance(params[name], (int, float)) or not math.isfinite(params[name]):
            raise BenchError(f"the model's parameter {name} = {params[name]!r} is not a number")
    args = [f"+{name}={params[name]:.9g}" for name in PARAMS]
    args += [f"+thr_n={words['n']:07x}", f"+thr_p={words['p']:07x}"]
    ran = subprocess.run(["vvp", "-n", binary] + args, capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError("the model stopped:\n" + ran.stdout + ran.stderr)
    found = {}
    for name, value in re.findall(r"(?m)^(model_\w+) = (\S+)\s*$", ran.stdout):
        found[name] = float(value)
    for name in ("model_n_count", "model_p_count", "model_ncode", "model_pcode", "model_latch_cycles",
                 "model_vio_lo", "model_slew_rise_vns", "model_slew_fall_vns"):
        if name not in found:
            raise BenchError(f"the model printed no {name}")
    return found


def error_pct(model, transistors):
    """The worse of the two relative errors, in %: the rise's and the fall's."""
    worst = 0.0
    for edge in ("rise", "fall"):
        seen = transistors[edge]
        if not seen > 0:
            raise BenchError(f"the transistors' compensated {edge} slew is {seen}")
        worst = max(worst, abs(model[edge] - seen) / seen * 100)
    return worst


def main(argv):
    char_only = argv[1:] == ["--char-only"]
    if argv[1:] and not char_only:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        top, header, netlist = env("SIGNOFF_DIR"), env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
        vddio = float(env("SIGNOFF_VDDIO"))
        params = law()
        params["vddio"] = vddio
        mon = simulate("model_mon", header, netlist, top)
        params.update(characterise_monitor(mon, vddio))
        params.update(characterise_vddio(mon))
        params["vio_off"] = params["off_n"]
        params.update(characterise_driver(simulate("model_drv", header, netlist, top), vddio))
        model = run_model(params, os.path.join(top, "model"))
        out = dict(params)
        out.update(model)
        if not char_only:
            folder = simulate("model_top", header, netlist, top)
            try:
                seen = figures.run("model_top", folder)
            except figures.FigureError as error:
                raise BenchError(f"model_top: {error}") from None
            for name in ("n_count", "p_count", "ncode", "pcode", "latch_cycles", "n_count_analog",
                         "p_count_analog", "slew_rise_vns", "slew_fall_vns", "function_ok"):
                out[f"tran_{name}"] = seen[name]
            out["slew_error_pct"] = error_pct(
                {"rise": model["model_slew_rise_vns"], "fall": model["model_slew_fall_vns"]},
                {"rise": seen["slew_rise_vns"], "fall": seen["slew_fall_vns"]})
    except BenchError as error:
        print(f"Error: model bench: {error}", file=sys.stderr)
        return 1
    for name, value in out.items():
        if name.startswith("model_v"):
            continue
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
