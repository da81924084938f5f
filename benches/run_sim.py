#!/usr/bin/env python3
"""Runs one bench at one corner through `signoff sim` and prints its figures.

    python3 benches/run_sim.py BENCH CORNER

It runs the corner at its own temperature and supplies only (the rows' sweeps of
temperature and VDDIO are pinned there), with no mismatch samples, into
build/sim/BENCH_CORNER (`--out`, emptied first), and reads the figures from
that run's own folder, spec/BENCH/CORNER_.../: the deck's measures in run.log
(ngspice's output) and the post script's figures in post.log, each printed as
`name = number`. spec/values.csv holds only the rows' values, not every figure,
and signoff's one-line summary is shortened ("... and 4 more"), so neither is
read.

`make sim` runs the whole circuit at typical with it. The run fails (exit 1)
with a clear message if signoff fails, if the run folder or a log is missing,
if run.log lacks ngspice's closing line (the run stopped), if a `name = ...`
line holds no finite number or a name is printed twice with two values, or if
a figure that the bench must print is missing: a run that stopped is never
reported as done, and no figure is made up.
"""

import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

CORNERS = "signoff/corners.limits.toml"
OUT = "build/sim"

WANTED = {
    "top": ["function_ok", "latch_cycles", "n_count", "n_count_analog", "p_count", "p_count_analog", "vio_lo", "ncode", "pcode",
            "slew_rise_vns", "slew_fall_vns", "slew_min_vns", "slew_max_vns",
            "uncomp_slew_min_vns", "uncomp_slew_max_vns", "swing_100m_pct", "swing_150m_pct"],
    "monitor": ["n_count", "n_count_analog", "p_count", "p_count_analog", "vio_lo", "ncode", "pcode", "latch_cycles",
                "firing_step_mv", "detect_power_mw", "idle_current_ua", "vn_fire_mv", "vp_fire_mv", "clock_edges_after_done"],
}

# a `name = value` line, value one word, as a post script prints it and as
# ngspice's .meas prints it, there with the time of a max or min (`at= T`) or an
# average's window (`from= T1 to= T2`) after the value; ngspice's statistics
# (`Stack = 0 bytes.`) have more words and are not figures
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)(?:\s+(?:at|from|to)=\s*\S+)*\s*$")
# ngspice's last line after the decks' `quit` (top and monitor end their .control block so)
NGSPICE_DONE = re.compile(r"(?m)^ngspice-\S+ done\s*$")


class SimError(Exception):
    """A run folder that figures can't be read from."""


def corner_point(corner, path=CORNERS):
    """The corner's own temperature, core supply and VDDIO, from the locked corners;
    None for a corner not there (or one without all three)."""
    with open(path, "rb") as handle:
        found = [entry for entry in tomllib.load(handle).get("corner", []) if entry.get("name") == corner]
    if not found:
        return None
    entry = found[0]
    point = (entry.get("temp"), entry.get("vdd"), entry.get("params", {}).get("vddio"))
    return None if None in point else point


def run_folder(out, bench, corner):
    """The one run folder of BENCH at CORNER under an --out folder: spec/BENCH/CORNER or CORNER_<at values>."""
    base = os.path.join(out, "spec", bench)
    if not os.path.isdir(base):
        raise SimError(f"no run folder {base}")
    runs = sorted(name for name in os.listdir(base) if os.path.isdir(os.path.join(base, name)))
    if len(runs) != 1 or not (runs[0] == corner or runs[0].startswith(corner + "_")):
        raise SimError(f"{base} holds {', '.join(runs) or 'no run'}, not one run at {corner}")
    return os.path.join(base, runs[0])


def figures_of(text, source):
    """The `name = number` lines of a log, as {name: the number as printed}.

    A line of that shape whose value is not a finite number, or a name printed
    twice with two values, is an error; other lines are not figures.
    """
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match[1], match[2]
        try:
            finite = math.isfinite(float(value))
        except ValueError:
            finite = False
        if not finite:
            raise SimError(f"{source} line {number}: {name} = {value!r} is not a number")
        if name in found and float(found[name]) != float(value):
            raise SimError(f"{source} line {number}: {name} printed twice, {found[name]} and {value}")
        found.setdefault(name, value)
    return found


def read_run(folder):
    """Every figure of one run folder: the deck's measures (run.log), then the post script's (post.log).

    run.log must end as ngspice ends a finished run; post.log holds only
    `name = number` lines (the post script's whole output).
    """
    texts = {}
    for log in ("run.log", "post.log"):
        path = os.path.join(folder, log)
        if not os.path.isfile(path):
            raise SimError(f"{path} is missing")
        with open(path, errors="replace") as handle:
            texts[log] = handle.read()
    if not NGSPICE_DONE.search(texts["run.log"]):
        raise SimError(f"{os.path.join(folder, 'run.log')} has no 'ngspice-... done' line: the simulation stopped")
    for number, line in enumerate(texts["post.log"].splitlines(), 1):
        if line.strip() and not FIGURE_LINE.match(line):
            raise SimError(f"{os.path.join(folder, 'post.log')} line {number} is not `name = number`: {line.strip()[:80]!r}")
    found = figures_of(texts["run.log"], os.path.join(folder, "run.log"))
    for name, value in figures_of(texts["post.log"], os.path.join(folder, "post.log")).items():
        if name in found and float(found[name]) != float(value):
            raise SimError(f"{name} is {found[name]} in run.log and {value} in post.log")
        found[name] = value
    return found


def main(argv, out_root=OUT):
    if len(argv) != 3 or argv[1] not in WANTED:
        print(f"usage: run_sim.py {{{'|'.join(WANTED)}}} CORNER", file=sys.stderr)
        return 2
    bench, corner = argv[1], argv[2]
    point = corner_point(corner)
    if point is None:
        print(f"Error: no corner {corner!r} with temp, vdd and vddio in {CORNERS}", file=sys.stderr)
        return 1
    temp, vdd, vddio = point
    out = os.path.join(out_root, f"{bench}_{corner}")
    shutil.rmtree(out, ignore_errors=True)  # no figure of an earlier run can be read
    command = ["signoff", "sim", "signoff/ustslew.toml", bench, "--corner", corner, "--samples", "0",
               "--at", f"temp={temp}", "--at", f"vdd={vdd}", "--at", f"vddio={vddio}", "--out", out]
    print("running:", " ".join(command), flush=True)
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        print("Error: the signoff command is not on PATH", file=sys.stderr)
        return 1
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)
    if done.returncode != 0:
        print(f"Error: bench {bench} at {corner} did not finish: signoff exited {done.returncode}", file=sys.stderr)
        return 1
    try:
        found = read_run(run_folder(out, bench, corner))
    except SimError as error:
        print(f"Error: bench {bench} at {corner} did not finish: {error}", file=sys.stderr)
        return 1
    missing = [name for name in WANTED[bench] if name not in found]
    if missing:
        print(f"Error: bench {bench} at {corner} did not finish: figures missing: {', '.join(missing)}", file=sys.stderr)
        return 1
    print(f"figures of bench {bench} at {corner} (from {out}):")
    print("\n".join(f"{name} = {found[name]}" for name in WANTED[bench]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
