#!/usr/bin/env python3
"""Runs one bench at one corner through `signoff sim` and prints its figures.

    python3 benches/run_sim.py BENCH CORNER

It runs the corner at its own temperature only, with no mismatch samples.

`make sim` runs the whole circuit at typical with it. The run fails (exit 1)
with a clear message if signoff fails, or if the bench printed none of the
figures that its table row names: a run that stopped is never reported as done.
"""

import re
import subprocess
import sys
import tomllib

CORNERS = "signoff/corners.limits.toml"

WANTED = {
    "top": ["function_ok", "latch_cycles", "n_count", "n_count_analog", "p_count", "p_count_analog", "ncode", "pcode",
            "slew_rise_vns", "slew_fall_vns", "slew_min_vns", "slew_max_vns",
            "uncomp_slew_min_vns", "uncomp_slew_max_vns", "swing_100m_pct", "swing_150m_pct"],
    "monitor": ["n_count", "n_count_analog", "p_count", "p_count_analog", "ncode", "pcode", "latch_cycles",
                "firing_step_mv", "detect_power_mw", "idle_current_ua", "vn_fire_mv", "vp_fire_mv", "clock_edges_after_done"],
}


def figures_of(text, bench, corner):
    """The `BENCH CORNER: a=1, b=2` line that signoff sim prints, as a dict."""
    line = re.search(rf"(?m)^{re.escape(bench)} {re.escape(corner)}(?: temp=\S+)?: (.*)$", text)
    if not line:
        return {}
    return dict(re.findall(r"(\w+)=(\S+?)(?:,|$)", line[1]))


def corner_temp(corner, path=CORNERS):
    """The corner's own temperature, from the locked corners; None for a corner not there."""
    with open(path, "rb") as handle:
        found = [entry["temp"] for entry in tomllib.load(handle).get("corner", []) if entry.get("name") == corner]
    return found[0] if found else None


def main(argv):
    if len(argv) != 3 or argv[1] not in WANTED:
        print(f"usage: run_sim.py {{{'|'.join(WANTED)}}} CORNER", file=sys.stderr)
        return 2
    bench, corner = argv[1], argv[2]
    temp = corner_temp(corner)
    if temp is None:
        print(f"Error: no corner {corner!r} in {CORNERS}", file=sys.stderr)
        return 1
    command = ["signoff", "sim", "signoff/ustslew.toml", bench, "--corner", corner, "--samples", "0", "--at", f"temp={temp}"]
    print("running:", " ".join(command), flush=True)
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        print("Error: the signoff command is not on PATH", file=sys.stderr)
        return 1
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)
    found = figures_of(done.stdout, bench, corner)
    missing = [name for name in WANTED[bench] if name not in found]
    if done.returncode != 0 or missing:
        print(f"Error: bench {bench} at {corner} did not finish: signoff exited {done.returncode}, "
              f"figures missing: {', '.join(missing) or 'none'}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {found[name]}" for name in WANTED[bench]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
