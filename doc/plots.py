#!/usr/bin/env python3
"""Draws the datasheet's curves from a signoff run's values (spec/values.csv).

    python3 doc/plots.py build/signoff/ustslew/spec/values.csv "RUN"

Writes doc/slew_corners.png (compensated and uncompensated 20-80% slew at each
corner and temperature end, top bench) and doc/latch_corners.png (cycles from
reset release to both codes latched, monitor bench). det_n, det_p and cmp are
their extracted layouts, the other blocks schematics with estimated wire
loads; the caption names the run (RUN, for example "the .ci/run of commit
9801a20"). Needs matplotlib (`make plots` installs it).
"""

import csv
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# the monitor bench's points (latch cycles): each corner at both temperature ends
POINTS = ["fast temp=-40", "fast temp=125", "tt temp=-40", "tt temp=125", "fs temp=-40", "fs temp=125",
          "sf temp=-40", "sf temp=125", "slow temp=-40", "slow temp=125"]
# the top bench's points (slew): each of those at both VDDIO ends
TOP_POINTS = [f"{point} vddio={vddio}" for point in POINTS for vddio in ("3.0", "3.6")]


def read(path):
    values = defaultdict(dict)
    with open(path) as handle:
        for row in csv.DictReader(handle):
            values[row["row"]][row["where"]] = float(row["value"])
    return values


def label(point):
    corner, rest = point.split(" temp=")
    temp, _, vddio = rest.partition(" vddio=")
    return f"{corner}\n{temp} C" + (f"\n{vddio} V" if vddio else "")


def main(path, run):
    values = read(path)
    missing = [row for row in ("slowest_edge", "fastest_edge", "uncompensated_slowest_edge",
                               "uncompensated_fastest_edge") if set(TOP_POINTS) - set(values[row])]
    if missing:
        raise SystemExit(f"Error: {path} lacks {', '.join(missing)} at some corner")
    caption = (f"signoff run of signoff/ustslew.toml ({run}), bench top;\n"
               "det_n, det_p, cmp extracted, other blocks schematic with estimated wire loads")
    x = range(len(TOP_POINTS))
    fig, ax = plt.subplots(figsize=(9, 3.8), dpi=90)
    for (low, high, name, colour, shift) in (("slowest_edge", "fastest_edge", "compensated", "tab:blue", -0.12),
                                            ("uncompensated_slowest_edge", "uncompensated_fastest_edge",
                                             "codes held at typical (3, 3)", "tab:gray", 0.12)):
        lows = [values[low][p] for p in TOP_POINTS]
        highs = [values[high][p] for p in TOP_POINTS]
        ax.vlines([i + shift for i in x], lows, highs, colors=colour, linewidth=5, label=name)
    ax.axhline(1.0, color="tab:red", linestyle="--", linewidth=1, label="R5: slowest edge 1.0 V/ns")
    ax.set_xticks(list(x), [label(p) for p in TOP_POINTS], fontsize=6)
    ax.set_ylabel("20-80% slew into 10 pF (V/ns)")
    ax.set_title("Rise and fall slew, each bar from the slower to the faster edge", fontsize=9)
    ax.legend(fontsize=7, loc="upper right")
    fig.text(0.01, 0.01, caption, fontsize=6)
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    fig.savefig("doc/slew_corners.png")

    fig, ax = plt.subplots(figsize=(8, 3.2), dpi=90)
    points = [p for p in POINTS if p in values.get("latch", {})]
    ax.plot(range(len(points)), [values["latch"][p] for p in points], "o-", label="latch cycles (monitor bench)")
    ax.axhline(16, color="tab:red", linestyle="--", linewidth=1, label="R2: 16 cycles")
    ax.set_xticks(range(len(points)), [label(p) for p in points], fontsize=7)
    ax.set_ylabel("cycles of the 20 MHz clock")
    ax.set_title("Reset release to both codes latched", fontsize=9)
    ax.legend(fontsize=7, loc="upper left")
    fig.text(0.01, 0.01, caption.replace("bench top", "bench monitor"), fontsize=6)
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    fig.savefig("doc/latch_corners.png")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__.strip().splitlines()[2].strip())
    sys.exit(main(sys.argv[1], sys.argv[2]))
