#!/usr/bin/env python3
"""The detectors' outputs after each share, over the process, supply and temperature grid.

Runs benches/det.sp (nol_gen clocking det_n and det_p at 20 MHz) through the
signoff tool at every corner of signoff/ustslew.toml (tt, slow = ss with wcs
passives, fast = ff with bcs, sf, fs) at -40, 27 and 125 C and VDDIO 3.0, 3.3
and 3.6 V, and at the passives-against-transistors crossings of
benches/crossings.toml (ss with bcs passives, ff with wcs) at 27 C and 3.3 V,
then writes one CSV row a point and detector: process, temperature, VDDIO,
passives corner, detector, the paper's A (VDDIO minus the drop of a copy of the
diode pair at 1 uA, DC), and the output after shares 1 to 20 (V), sampled 10 ns
into the phi1 that follows each share, where the comparator decides.

    python3 model/det_samples.py run [JOBS]    simulate (build/det_samples), then print the CSV
    python3 model/det_samples.py parse FOLDER  print the CSV from an earlier run's folder

`make det-samples` writes model/det_samples.csv with it; model/count_table.py
reads that file. A run folder without its figures, or with a figure that is
not a number, stops the script with an error: no value is made up.
"""
import csv
import os
import re
import subprocess
import sys

SHARES = 20
GRID = ("--corner", "tt,slow,fast,sf,fs", "--at", "temp=-40,27,125", "--at", "vddio=3.0,3.3,3.6")
CROSSINGS = ("--corner", "ss_bcs,ff_wcs", "--at", "temp=27", "--at", "vddio=3.3")
HEADER = ["process", "temp", "vddio", "passives", "detector", "a_dc"] + [f"v{k}" for k in range(1, SHARES + 1)]


class SampleError(Exception):
    """A run folder that the samples can't be read from."""


def point(run_sp):
    """Process, temperature, VDDIO and passives corner of one run, from the deck signoff wrote."""
    match = re.search(r"^\* run at (\w+), [\d.]+ V, (-?[\d.]+) C(?:, res (\w+), cap (\w+))?", run_sp, re.M)
    vddio = re.findall(r"^\.param vddio=([-\d.eE+]+)\s*$", run_sp, re.M)
    if not match or not vddio:
        raise SampleError("the deck does not say its corner and VDDIO")
    res, cap = match[3] or "typ", match[4] or "typ"
    if res != cap:
        raise SampleError(f"passives res {res} and cap {cap} differ")
    return match[1], round(float(match[2])), round(float(vddio[-1]), 3), res


def samples(log, name):
    """adc_NAME, then vNAME1..vNAME20, from a run log, as floats."""
    found = dict(re.findall(rf"^\s*((?:v{name}\d+)|(?:adc_{name}))\s*=\s*(\S+)", log, re.M))
    values = []
    for key in [f"adc_{name}"] + [f"v{name}{k}" for k in range(1, SHARES + 1)]:
        word = found.get(key)
        if word is None:
            raise SampleError(f"{key} is missing")
        try:
            values.append(float(word))
        except ValueError:
            raise SampleError(f"{key} = {word} is not a number") from None
    return values


def parse(folder):
    """Rows for every det run under FOLDER/spec/det (or FOLDER itself holding run folders)."""
    base = os.path.join(folder, "spec", "det") if os.path.isdir(os.path.join(folder, "spec", "det")) else folder
    rows = []
    runs = sorted(name for name in os.listdir(base) if os.path.isdir(os.path.join(base, name)))
    if not runs:
        raise SampleError(f"{base} holds no run folders")
    for name in runs:
        run_sp, run_log = os.path.join(base, name, "run.sp"), os.path.join(base, name, "run.log")
        if not (os.path.isfile(run_sp) and os.path.isfile(run_log)):
            raise SampleError(f"{name}: run.sp or run.log is missing")
        try:
            where = point(open(run_sp, errors="replace").read())
            log = open(run_log, errors="replace").read()
            for detector, node in (("det_n", "n"), ("det_p", "p")):
                rows.append([*where, detector, *samples(log, node)])
        except SampleError as error:
            raise SampleError(f"{name}: {error}") from None
    rows.sort(key=lambda row: (row[0], row[3], row[1], row[2], row[4]))
    return rows


def finished(status, output):
    """Whether signoff sim ran every point: status 0, or status 1 only because a
    row of the bench missed at a swept point (the det bench's share-fraction
    rows hold at tt alone), with no run that failed, stopped or timed out."""
    if status == 0:
        return True
    lines = output.splitlines()
    failed = [line for line in lines if re.search(r"(?i)exited with|error|failed|timed? ?out|stopped", line)]
    missed = [line for line in lines if re.match(r"row \S+, missed ", line)]
    return status == 1 and bool(missed) and not failed


def run(jobs):
    folders = []
    for config, args in (("signoff/ustslew.toml", GRID), ("benches/crossings.toml", CROSSINGS)):
        out = os.path.join("build", "det_samples", os.path.basename(config).split(".")[0])
        command = ["signoff", "sim", config, "det", *args, "-j", str(jobs), "--out", out]
        done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
        if not finished(done.returncode, done.stdout + done.stderr):
            raise SampleError(f"{' '.join(command)} failed: {(done.stdout + done.stderr).strip()[-400:]}")
        folders.append(out)
    return [row for folder in folders for row in parse(folder)]


def main(argv):
    try:
        if len(argv) >= 2 and argv[1] == "run":
            rows = run(int(argv[2]) if len(argv) > 2 else 4)
        elif len(argv) == 3 and argv[1] == "parse":
            rows = parse(argv[2])
        else:
            print("usage: det_samples.py run [JOBS] | parse FOLDER", file=sys.stderr)
            return 2
    except SampleError as error:
        print(f"Error: det_samples.py: {error}", file=sys.stderr)
        return 1
    writer = csv.writer(sys.stdout, lineterminator="\n")
    writer.writerow(HEADER)
    for row in rows:
        writer.writerow([*row[:5], *(f"{value:.6g}" for value in row[5:])])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
