#!/usr/bin/env python3
"""Each block's shortest bench, once, at the crossings the specification's ranges allow.

The crossings (the ustslew specification, The check; the architecture plan,
Corners): slow and cold (ss, -40 C, core 1.08 V, VDDIO 3.0 V); fast and hot at
low supplies (ff, 125 C, core 1.08 V, VDDIO 3.0 V); ss cold with core 1.08 V and
VDDIO 3.6 V; and the passives against the transistors (ss with bcs passives and
ff with wcs passives, each at its own corner's supplies and temperature, from
benches/crossings.toml). The monitor runs at the two passives crossings at
27 C, 1.2 V and 3.3 V as well, where R1's analog spread is judged.

    python3 benches/crossings.py [JOBS] > doc/crossings.md     (make crossings)

Each run is `signoff sim benches/crossings.toml BENCH --corner C --at ...`; this
script prints, for each, the command, every project or specification row the
tool judged there (met or not, with its figure) and the bench's figures, read
from the run's own folder (run.log and post.log under --out, every `name =
number` line; signoff's one-line summary is shortened and is not read). A run
that gives no figure, or a command that fails, is printed as such and makes
the exit status 1: nothing is left out.

Every bench of signoff/ustslew.toml that runs at corners is listed in the
report: those run here, and the others with the blocks' bench that stands for
them here (NOT_RUN).
"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

CROSSINGS = [
    ("slow and cold", ["--corner", "slow", "--at", "temp=-40"]),
    ("fast and hot at low supplies", ["--corner", "fast", "--at", "temp=125", "--at", "vdd=1.08", "--at", "vddio=3.0"]),
    ("ss cold, core 1.08 V, VDDIO 3.6 V", ["--corner", "slow", "--at", "temp=-40", "--at", "vddio=3.6"]),
    ("ss with bcs passives", ["--corner", "ss_bcs"]),
    ("ff with wcs passives", ["--corner", "ff_wcs"]),
]
# the shortest bench of each block: (bench, blocks it holds)
BENCHES = [
    ("det", "det_n, det_p, nol_gen"),
    ("nol", "nol_gen"),
    ("cmp", "cmp, lvl_down, nol_gen"),
    ("lvl", "lvl_up"),
    ("supok", "supply_ok, lvl_up, rst_hold"),
    ("drv", "pre-drivers, out_stage, leg_gate"),
    ("viook", "vddio_ok, rst_hold"),
    ("viocmp", "vio_div, cmp, lvl_down"),
]
# benches with corners that are not run here, and why
NOT_RUN = [
    ("top", "the whole circuit (7 to 10 minutes a run); its blocks run here in their own benches, and the model's"
            " worst points run it (doc/worst_points.md)"),
    ("monitor", "run at the passives crossings (below) for R1; its other blocks run here in det, cmp, nol, lvl"),
    ("powerup", "supply ramps of the whole circuit; supply_ok, vddio_ok and the driver run here in supok, viook, drv"),
    ("cmp_offset", "a mismatch run at tt; the comparator runs here in cmp"),
    ("model", "the model bench (transistors against the model); the grid runs its characterisation over every"
              " process, temperature and supply (doc/pvt_grid.md)"),
    ("model_char", "the same characterisation, run over the grid"),
]
# benches whose blocks are on VDDIO alone: the core supply does not reach them,
# so a crossing's core voltage is left out of their command (the tool refuses
# a parameter that the deck never uses)
VDDIO_ONLY = {"det", "nol", "viook"}
R1_AT = ["--at", "temp=27", "--at", "vdd=1.2", "--at", "vddio=3.3"]
EXTRA = [("monitor", "monitor, logic, clock gates (R1 point, 27 C, 1.2 V, 3.3 V)", name, args + R1_AT)
         for name, args in CROSSINGS[3:]]


def jobs():
    for crossing, args in CROSSINGS:
        for bench, blocks in BENCHES:
            yield bench, blocks, crossing, args
    yield from EXTRA


def without_vdd(args):
    out = []
    for flag, value in zip(args[::2], args[1::2]):
        if not (flag == "--at" and value.startswith("vdd=")):
            out += [flag, value]
    return out


def run(item):
    bench, blocks, crossing, args = item
    if bench in VDDIO_ONLY:
        args = without_vdd(args)
    command = ["signoff", "sim", "benches/crossings.toml", bench, *args, "--samples", "0", "-j", "1",
               "--out", f"build/crossings/{bench}_{re.sub(r'[^a-z0-9]+', '_', crossing)}"]
    done = subprocess.run(command, capture_output=True, text=True)
    return item, command, done, folder_figures(command[-1], bench)


def folder_figures(out, bench):
    """[(run folder's name, {name: value})] of every run folder under OUT/spec/BENCH: the
    `name = number` lines of its run.log and, for a bench with a post script, its
    post.log. A folder without run.log, or a garbled figure, gives None for that folder."""
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import run_sim  # noqa: E402
    base = os.path.join(out, "spec", bench)
    found = []
    for name in sorted(os.listdir(base)) if os.path.isdir(base) else []:
        folder = os.path.join(base, name)
        if not os.path.isdir(folder):
            continue
        figures = {}
        try:
            for log in ("run.log", "post.log"):
                path = os.path.join(folder, log)
                if not os.path.isfile(path):
                    if log == "post.log":   # a bench without a post script has none
                        continue
                    raise run_sim.SimError(f"{path} is missing")
                with open(path, errors="replace") as handle:
                    figures.update(run_sim.figures_of(handle.read(), path))
        except run_sim.SimError:
            figures = None
        found.append((name, figures))
    return found


def report(item, command, done, folders):
    bench, blocks, crossing, _ = item
    lines = done.stdout.splitlines()
    rows = [line for line in lines if line.startswith("row ")]
    figures = [(name, values) for name, values in folders if values]
    # exit 1 with figures: the runs finished and some row missed at this point
    # (listed below as the tool judged it); any other exit, no figures or a
    # row without its value is a failed run
    failed = (done.returncode not in (0, 1) or not figures or any(values is None for _, values in folders)
              or any("not measured" in line or "gave no value" in line for line in rows))
    out = [f"### {bench} ({blocks}), {crossing}", "", "    " + " ".join(command[:-2]), ""]
    if bench in VDDIO_ONLY and "vdd=" in " ".join(item[3]):
        out += ["(The blocks are on VDDIO alone, so the crossing's core voltage is left out.)", ""]
    if failed:
        text = (done.stderr.strip() + "\n" + done.stdout.strip()).strip()
        out += [f"Run failed or gave no figures (exit {done.returncode}): " + (text[-300:] or "no output"), ""]
    elif done.returncode == 1:
        missed = sum("missed" in line for line in rows)
        out += [f"Runs finished; {missed} row(s) missed at this point (below).", ""]
    for line in rows:
        out.append("- " + line[4:])
    if rows:
        out.append("")
    for name, values in figures:
        out.append(f"Figures ({name}): " + ", ".join(f"{key}={value}" for key, value in values.items()))
    out.append("")
    return out, failed


def main(argv):
    workers = int(argv[1]) if len(argv) > 1 else 4
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(run, list(jobs())))
    text = ["# Crossings", "",
            "Generated by `benches/crossings.py` (`make crossings`), outside CI; do not edit by hand.",
            "Each block's shortest bench ran once at each crossing of the specification's ranges, on",
            "the schematic (the drawn blocks on their extracted layout where signoff/ustslew.toml names",
            "one), through `signoff sim benches/crossings.toml`. Rows are the project's and the",
            "specification's rows of that bench as the tool judged them at that point; 'not met' is",
            "printed as the tool gave it. What a miss means and what was done about it is in",
            "doc/design_review.rst.", ""]
    failures = 0
    for item, command, done, folders in results:
        lines, failed = report(item, command, done, folders)
        failures += failed
        text += lines
    text += ["## Benches with corners not run at the crossings", ""]
    text += [f"- {bench}: {why}." for bench, why in NOT_RUN]
    text.append("")
    text.append(f"Runs: {len(results)}; failed or without figures: {failures}.")
    sys.stdout.write("\n".join(text) + "\n")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
