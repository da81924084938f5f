#!/usr/bin/env python3
"""The solver study: the detectors' shares and the comparator's trip point
against a tight reference (the design review, E3; the note "Solver setting").

Runs under signoff as bench solver_study, at the corner that signoff sets
(SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDDIO):

    signoff sim signoff/ustslew.toml solver_study --corner tt --out build/solver_study/tt
    (STUDY_JOBS=N runs N settings at a time, each on one thread; default 1;
    STUDY_SETTINGS="reference bench" runs those settings alone, the reference
    always among them; default all of SETTINGS)

For each solver setting in SETTINGS it runs two decks with that setting in
place of their own .options line and step limit:
- benches/det.sp: det_n and det_p clocked by nol_gen, each output sampled
  10 ns into the phi1 after shares 1 to 15, away from any clock edge;
- benches/model_mon.sp with its trip-point ramps replaced by slow ones
  (0.2 mV a cycle over 7 mV about CENTRE_MV above each reference, from
  330 ns), so that the comparators' trip points are bracketed to 0.2 mV,
  with the ramped node and the reference sampled PRE_EDGE before each clock
  edge, at rest (benches/figures.py; model/model_bench.py's trip()).
A setting other than the reference and the benches' own that stops ("timestep
too small") is a finding, printed as NAME_stopped = 1 with the deck; the
reference or the benches' setting stopping fails the bench. It prints, for
each setting that ran, the largest difference from the reference
setting over shares 1 to 15 and over shares 2 to 15 (mV), the trip point of
each comparator above its reference and the bracket's half width (mV), the
trip point's difference from the reference's, and the run time (s). A run
that stops, or a figure that can't be read, fails the bench.
"""
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import model_bench  # noqa: E402  (the deck builder, the runner and trip())

SHARES = 15
CENTRE_MV = 2.5     # the middle of the slow ramp, above each reference (trip points lie 2 to 3 mV above)
SPAN_MV = 7.0       # the slow ramp's span, 35 cycles of 50 ns
# name: (.options line, step limit); "reference" is what every other is compared with
SETTINGS = {
    "reference": (".options reltol=1e-5 chgtol=1e-16 rshunt=1e12 klu", "20p"),
    "bench": (None, None),  # the benches' own setting, read from benches/monitor.sp
    "gear_1e-3": (".options method=gear reltol=1e-3 rshunt=1e12 klu", "1n"),
    "gear_1e-4": (".options method=gear reltol=1e-4 rshunt=1e12 klu", "1n"),
    "trap_1e-3": (".options reltol=1e-3 rshunt=1e12 klu", "1n"),
}


class StudyError(Exception):
    """A run that stopped or a figure that can't be read."""


def bench_setting(text=None):
    """The .options line and step limit of benches/monitor.sp, the one setting of the counting decks."""
    if text is None:
        with open(os.path.join(ROOT, "benches", "monitor.sp")) as handle:
            text = handle.read()
    options = re.findall(r"(?m)^\.options? .*$", text)
    tran = re.findall(r"(?m)^\.tran \S+ \S+ 0 (\S+)\s*$", text)
    if len(options) != 1 or len(tran) != 1:
        raise StudyError("benches/monitor.sp has not one .options line and one .tran with a step limit")
    return options[0], tran[0]


def with_setting(text, options, tmax, stop=None):
    """A deck with its .options line and step limit (and, if given, its stop time) replaced."""
    if len(re.findall(r"(?m)^\.options? .*$", text)) != 1:
        raise StudyError("the deck has not one .options line")
    text = re.sub(r"(?m)^\.options? .*$", options, text)
    match = re.search(r"(?m)^\.tran (\S+) (\S+)(?: .*)?$", text)
    if not match:
        raise StudyError("the deck has no .tran line")
    return text[:match.start()] + f".tran {match[1]} {stop or match[2]} 0 {tmax}" + text[match.end():]


def slow_ramps(text, centre_mv=CENTRE_MV, span_mv=SPAN_MV):
    """model_mon with its trip ramps from centre - span/2 to centre + span/2 over 35 cycles."""
    low = centre_mv - span_mv / 2
    count = 0
    for side in "np":
        line = (f"Bs{side} sr{side} vss V = v(vref{side}2) + ((time < 330n) ? -20m : "
                f"({low:.3f}m + {span_mv:.3f}m*min(1, max(0, (time - 330n)/1750n))))")
        text, found = re.subn(rf"(?m)^Bs{side} .*$", line, text)
        count += found
    if count != 2:
        raise StudyError("model_mon.sp has not its two trip ramps Bsn and Bsp")
    return text


def measures(log, names):
    found = dict((k.lower(), v) for k, v in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)", log))
    values = {}
    for name in names:
        if name not in found:
            raise StudyError(f"the log has no {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise StudyError(f"{name} = {found[name]} is not a number") from None
    return values


def worst(diffs):
    """The largest difference by magnitude, with its sign (the first where two are equal)."""
    if not diffs:
        raise StudyError("no differences to compare")
    return max(diffs, key=abs)


def run_deck(bench, text, folder, header, netlist):
    os.makedirs(folder, exist_ok=True)
    model_bench.spiceinit(folder)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)
    start = time.time()
    try:
        model_bench.simulate_in(folder, bench)
    except model_bench.BenchError as error:
        with open(os.path.join(folder, "run.log"), errors="replace") as handle:
            stopped = "timestep too small" in handle.read().lower()
        raise StudyError(f"{bench}: {'stopped: ' if stopped else ''}{error}") from None
    return time.time() - start


def one(name, top, header, netlist, vddio, bench):
    """Both decks of one setting; its figures, or {"stopped": deck} for a setting
    other than the reference and the benches' own that stopped."""
    try:
        return both(name, top, header, netlist, vddio, bench)
    except StudyError as error:
        if name in ("reference", "bench") or "stopped" not in str(error):
            raise
        return {"stopped": str(error)}


def both(name, top, header, netlist, vddio, bench):
    options, tmax = bench if name == "bench" else SETTINGS[name]
    found = {}
    det = with_setting(model_bench.deck("det", os.path.join(top, name, "det"), header, netlist), options, tmax)
    found["det_s"] = run_deck("det", det, os.path.join(top, name, "det"), header, netlist)
    with open(os.path.join(top, name, "det", "run.log"), errors="replace") as handle:
        found.update(measures(handle.read(), [f"v{s}{k}" for s in "np" for k in range(1, SHARES + 1)]))
    mon = slow_ramps(with_setting(model_bench.deck("model_mon", os.path.join(top, name, "trip"), header, netlist),
                                  options, tmax, stop="2150n"))
    found["trip_s"] = run_deck("trip", mon, os.path.join(top, name, "trip"), header, netlist)
    t, columns = model_bench.waveforms(os.path.join(top, name, "trip"), "model_mon.dat")
    for side in "np":
        try:
            off, _, half = model_bench.trip(t, columns, vddio, "t" + side, f"vref{side}2", f"c{side}2", "cmp_clk2")
        except model_bench.BenchError as error:
            raise StudyError(f"{name}: {error}") from None
        found[f"trip_{side}_mv"], found[f"trip_{side}_half_mv"] = off * 1e3, half * 1e3
    return found


def study(top, header, netlist, vddio, names, jobs):
    """Every setting's figures, JOBS settings at a time (each run on one thread)."""
    bench = bench_setting()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(lambda name: one(name, top, header, netlist, vddio, bench), names))
    return dict(zip(names, found))


def report(results):
    ref = results["reference"]
    lines = []
    for name, found in results.items():
        if "stopped" in found:
            lines.append(f"{name}_stopped = 1")
            continue
        for side in "np":
            diffs = [(found[f"v{side}{k}"] - ref[f"v{side}{k}"]) * 1e3 for k in range(1, SHARES + 1)]
            lines.append(f"{name}_share_{side}_worst_mv = {worst(diffs):.4f}")
            lines.append(f"{name}_share_{side}_worst_from2_mv = {worst(diffs[1:]):.4f}")
            lines.append(f"{name}_trip_{side}_mv = {found[f'trip_{side}_mv']:.4f}")
            lines.append(f"{name}_trip_{side}_half_mv = {found[f'trip_{side}_half_mv']:.4f}")
            lines.append(f"{name}_trip_{side}_diff_mv = {found[f'trip_{side}_mv'] - ref[f'trip_{side}_mv']:.4f}")
        lines.append(f"{name}_det_s = {found['det_s']:.1f}")
        lines.append(f"{name}_trip_s = {found['trip_s']:.1f}")
    return lines


def main(argv):
    jobs = int(os.environ.get("STUDY_JOBS", "1"))
    names = argv[1:] or os.environ.get("STUDY_SETTINGS", "").split() or list(SETTINGS)
    unknown = [name for name in names if name not in SETTINGS]
    if unknown or "reference" not in names:
        print(f"usage: solver_study.py [reference {' '.join(n for n in SETTINGS if n != 'reference')}] "
              "(the reference is always needed)", file=sys.stderr)
        return 2
    try:
        top, header, netlist = (model_bench.env(n) for n in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        vddio = float(model_bench.env("SIGNOFF_VDDIO"))
        lines = report(study(top, header, netlist, vddio, names, jobs))
    except (StudyError, model_bench.BenchError) as error:
        print(f"Error: solver study: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
