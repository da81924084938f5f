#!/usr/bin/env python3
"""ustslew_logic through the stock OpenROAD flow (ORFS) on ihp-sg13g2, then
the figures of bench flow (the architecture plan, Benches and figures) read
from the flow's own reports:

  violations      routing DRC (5_route_drc.rpt and the detailed router's
                  metric) + antenna violations after detailed routing
                  (drt_antennas.log and its metric) + unrouted signal nets
                  (6_flow_figures.rpt)
  setup_slack_ns  worst setup slack over the slow and fast corners
  hold_slack_ns   worst hold slack over the slow and fast corners; both with
                  the SDC's 5% derate, checked against 6_report.json
  power_mw        the final report's total power (internal, switching,
                  leakage) at the fast corner (1.32 V, -40 C, the larger of
                  the two), with the activity of flow/activity.tcl: cmp_n,
                  cmp_p, vlo and rst_n 0.1 toggles a clock period, the threshold
                  and override pins still, the 20 MHz clock running. It holds
                  while the gated clock runs (a detection); after done the
                  logic draws leakage only.

A failed flow, a missing report, a missing field or a line that does not parse
stops the script with a message and exit status 1.

  python3 flow/run_flow.py            run the flow, then print the figures
  python3 flow/run_flow.py --report   print the figures of the last run
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ORFS = os.environ.get("ORFS_FLOW", "/opt/orfs/flow")
WORK = os.path.join(ROOT, "build", "flow")
CORNERS = ("slow", "fast")
PLATFORM_DESIGN = os.path.join("ihp-sg13g2", "ustslew_logic", "base")
# A slack this large means that no path is constrained at that corner.
NO_PATHS_NS = 1e6
# 6_flow_figures.rpt writes 4 decimals; the metadata keeps full precision.
CROSS_CHECK_NS = 0.001


class ReportError(Exception):
    pass


def read_text(path):
    if not os.path.isfile(path):
        raise ReportError(f"missing report {path}")
    with open(path) as f:
        return f.read()


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as e:
        raise ReportError(f"{path} is not JSON: {e}")


def field(data, key, path):
    if key not in data:
        raise ReportError(f"{path} has no field {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{path}: {key} is not a number: {value!r}")
    return value


def drc_count(route_json, drc_rpt):
    """Routing DRC violations: the detailed router's metric, which must agree
    with the number of entries in its DRC report."""
    metric = field(read_json(route_json), "detailedroute__route__drc_errors", route_json)
    text = read_text(drc_rpt)
    entries = len(re.findall(r"^\s*violation type:", text, re.M))
    if text.strip() and entries == 0:
        raise ReportError(f"{drc_rpt}: no 'violation type' entry in a non-empty report")
    if entries != metric:
        raise ReportError(f"{drc_rpt} lists {entries} violations, {route_json} says {metric}")
    return int(metric)


def antenna_count(route_json, antenna_log):
    """Antenna violations after detailed routing: violating nets from the
    metric, with check_antennas' report empty exactly when there are none."""
    metric = field(read_json(route_json), "detailedroute__antenna__violating__nets", route_json)
    text = read_text(antenna_log)
    if (metric == 0) != (text.strip() == ""):
        raise ReportError(f"{antenna_log} and {route_json} disagree ({metric} violating nets)")
    return int(metric)


FIG_CORNER = re.compile(r"^corner (\S+) setup_ws (\S+) hold_ws (\S+)$")
FIG_NETS = re.compile(r"^signal_nets (\d+) unrouted (\d+)$")


def flow_figures(path):
    """6_flow_figures.rpt: {corner: (setup, hold)} over both corners and the
    number of unrouted signal nets. Every line must parse."""
    corners, unrouted = {}, None
    for line in read_text(path).splitlines():
        line = line.strip()
        if not line:
            continue
        m = FIG_CORNER.match(line)
        if m:
            try:
                setup, hold = float(m.group(2)), float(m.group(3))
            except ValueError:
                raise ReportError(f"{path}: unparsed line {line!r}")
            for kind, value in (("setup", setup), ("hold", hold)):
                if value != value or abs(value) >= NO_PATHS_NS:
                    raise ReportError(f"{path}: no constrained {kind} path at corner {m.group(1)}")
            corners[m.group(1)] = (setup, hold)
            continue
        m = FIG_NETS.match(line)
        if m:
            if int(m.group(1)) == 0:
                raise ReportError(f"{path}: no signal nets")
            unrouted = int(m.group(2))
            continue
        raise ReportError(f"{path}: unparsed line {line!r}")
    for corner in CORNERS:
        if corner not in corners:
            raise ReportError(f"{path}: no slack at corner {corner}")
    if unrouted is None:
        raise ReportError(f"{path}: no unrouted-net count")
    return corners, unrouted


def worst_slack(corners, metadata_json):
    """The worst setup and hold slack over the corners, each checked against
    the final report's own worst slack in 6_report.json."""
    meta = read_json(metadata_json)
    worst = []
    for i, kind in enumerate(("setup", "hold")):
        value = min(slacks[i] for slacks in corners.values())
        flow = field(meta, f"finish__timing__{kind}__ws", metadata_json)
        if abs(value - flow) > CROSS_CHECK_NS:
            raise ReportError(f"worst {kind} slack {value} ns over the corners, but {metadata_json} says {flow} ns")
        worst.append(value)
    return tuple(worst)


POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+[\d.]+%\s*$")


def power_by_corner(finish_rpt):
    """{corner: total W} from the 'finish report_power' section of 6_finish.rpt."""
    text = read_text(finish_rpt)
    start = text.find("finish report_power")
    if start < 0:
        raise ReportError(f"{finish_rpt}: no 'finish report_power' section")
    power, corner = {}, None
    for line in text[start:].splitlines()[1:]:
        if line.startswith("=" * 10):
            break
        m = re.match(r"^Corner: (\S+)\s*$", line)
        if m:
            corner = m.group(1)
            continue
        if line.startswith("Total"):
            m = POWER_TOTAL.match(line)
            if not m or corner is None:
                raise ReportError(f"{finish_rpt}: unparsed power line {line!r}")
            try:
                parts = [float(x) for x in m.groups()]
            except ValueError:
                raise ReportError(f"{finish_rpt}: unparsed power line {line!r}")
            internal, switching, leakage, total = parts
            if abs(internal + switching + leakage - total) > 0.02 * total + 1e-9:
                raise ReportError(f"{finish_rpt}: power components do not add up in {line!r}")
            power[corner] = total
            corner = None
    for c in CORNERS:
        if c not in power:
            raise ReportError(f"{finish_rpt}: no total power at corner {c}")
        if power[c] <= 0:
            raise ReportError(f"{finish_rpt}: total power at corner {c} is {power[c]}")
    return power


def figures(reports, logs):
    """All figures of bench flow, as (name, value) pairs in print order."""
    route_json = os.path.join(logs, "5_2_route.json")
    drc = drc_count(route_json, os.path.join(reports, "5_route_drc.rpt"))
    antenna = antenna_count(route_json, os.path.join(reports, "drt_antennas.log"))
    corners, unrouted = flow_figures(os.path.join(reports, "6_flow_figures.rpt"))
    setup, hold = worst_slack(corners, os.path.join(logs, "6_report.json"))
    power = power_by_corner(os.path.join(reports, "6_finish.rpt"))
    out = [("violations", drc + antenna + unrouted),
           ("drc_violations", drc), ("antenna_violations", antenna), ("unrouted_nets", unrouted),
           ("setup_slack_ns", setup), ("hold_slack_ns", hold)]
    for c in CORNERS:
        out += [(f"setup_slack_{c}_ns", corners[c][0]), (f"hold_slack_{c}_ns", corners[c][1])]
    out += [("power_mw", power["fast"] * 1e3), ("power_slow_mw", power["slow"] * 1e3)]
    return out


def fmt(value):
    return str(value) if isinstance(value, int) else f"{value:.4g}"


def run_flow():
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise ReportError(f"{tool} is not on PATH")
    if not os.path.isfile(os.path.join(ORFS, "Makefile")):
        raise ReportError(f"no ORFS flow at {ORFS}")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lib = os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib")
    for name in ("sg13g2_stdcell_slow_1p08V_125C.lib", "sg13g2_stdcell_fast_1p32V_m40C.lib"):
        if not os.path.isfile(os.path.join(lib, name)):
            raise ReportError(f"no {name} under {lib}")
    # A fresh run: the flow's make does not see a changed SDC or setting.
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    env = dict(os.environ, PDK_ROOT=pdk, USTSLEW_ROOT=ROOT)
    cmd = ["make", "-C", ORFS, f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"FLOW_HOME={ORFS}",
           f"WORK_HOME={WORK}", "NUM_CORES=1"]
    log = os.path.join(WORK, "make.log")
    t0 = time.time()
    with open(log, "w") as f:
        status = subprocess.call(cmd, stdout=f, stderr=subprocess.STDOUT, env=env)
    seconds = time.time() - t0
    if status != 0:
        with open(log) as f:
            tail = f.readlines()[-30:]
        sys.stderr.write("".join(tail))
        raise ReportError(f"the flow failed (make exit {status}); log {log}")
    return seconds


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--report", action="store_true", help="only read the reports of the last run")
    args = ap.parse_args()
    try:
        if not args.report:
            seconds = run_flow()
            print(f"flow run time: {seconds:.0f} s")
        reports = os.path.join(WORK, "reports", PLATFORM_DESIGN)
        logs = os.path.join(WORK, "logs", PLATFORM_DESIGN)
        for name, value in figures(reports, logs):
            print(f"{name} = {fmt(value)}")
    except ReportError as e:
        print(f"Error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
