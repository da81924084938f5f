#!/usr/bin/env python3
"""The logic bench: the self-checking bench and the reset test in Icarus.

    python3 benches/logic.py

Compiles benches/logic_tb.sv (around the real-number model and the RTL) and
benches/logic_reset_tb.sv (the RTL alone) with `iverilog -g2012` into
$SIGNOFF_DIR, or a temporary folder when that is not set, runs each with vvp,
and prints the figures that it read from their summaries:

    failures = N                 failed checks of the logic bench
    checks = M                   checks that it made
    reset_unknown_outputs = N    output bits seen unknown by the reset test
    reset_checks = M             moments that it checked

It exits non-zero, saying why, when iverilog or vvp is missing, a source is
missing, a compile fails, a run fails or times out, or a summary line is
missing, repeated or not a whole number. A figure is printed only as read
from a bench's own summary; nothing is printed in place of one that is not.
"""

import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN_SECONDS = 300

# name, sources (from the project root), summary lines read -> figure printed
BENCHES = [
    ("logic_tb", ["benches/logic_tb.sv", "model/ustslew_model.sv", "rtl/ustslew_logic.sv"],
     {"failures": "failures", "checks": "checks"}),
    ("logic_reset_tb", ["benches/logic_reset_tb.sv", "rtl/ustslew_logic.sv"],
     {"reset_unknown_outputs": "reset_unknown_outputs", "checks": "reset_checks"}),
]


class BenchError(Exception):
    """A bench that could not be run or read: never a pass."""


def parse_summary(text, names):
    """The whole numbers of the summary lines `NAME = N`, one each, as a dict.

    Raises BenchError when a line is missing, appears twice, or its value is
    not a non-negative whole number; a bench with no checks is no result.
    """
    values = {}
    for name in names:
        lines = re.findall(rf"(?m)^{re.escape(name)}\s*=(.*)$", text)
        if not lines:
            raise BenchError(f"no '{name} = N' line in the bench's output")
        if len(lines) > 1:
            raise BenchError(f"'{name} = ' printed {len(lines)} times")
        value = lines[0].strip()
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"'{name} = {value}' is not a whole number")
        values[name] = int(value)
    if "checks" in values and values["checks"] == 0:
        raise BenchError("the bench made no checks")
    if "failures" in values:
        listed = len(re.findall(r"(?m)^FAIL ", text))
        if listed != values["failures"]:
            raise BenchError(f"failures = {values['failures']} but {listed} FAIL lines printed")
    return values


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH (Icarus Verilog is needed)")
    return path


def run_bench(name, sources, names, folder, iverilog, vvp):
    """Compiles and runs one bench in `folder`; returns its summary values."""
    paths = []
    for source in sources:
        path = os.path.join(ROOT, source)
        if not os.path.isfile(path):
            raise BenchError(f"{name}: source {source} is missing")
        paths.append(path)
    image = os.path.join(folder, f"{name}.vvp")
    compiled = subprocess.run([iverilog, "-g2012", "-o", image] + paths, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.compile.log"), "w") as log:
        log.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not os.path.isfile(image):
        sys.stderr.write(compiled.stdout + compiled.stderr)
        raise BenchError(f"{name}: iverilog failed (exit {compiled.returncode})")
    try:
        ran = subprocess.run([vvp, "-n", image], capture_output=True, text=True, cwd=folder,
                             timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: vvp did not finish in {RUN_SECONDS} s") from None
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        log.write(ran.stdout + ran.stderr)
    # the bench's own lines about what failed, without its summary lines
    for line in ran.stdout.splitlines():
        if line.startswith(("FAIL ", "UNKNOWN ")):
            print(f"{name}: {line}")
    if ran.returncode != 0:
        sys.stderr.write(ran.stdout[-2000:] + ran.stderr[-2000:])
        raise BenchError(f"{name}: vvp exited with {ran.returncode}")
    try:
        return parse_summary(ran.stdout, names)
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from None


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    temporary = None
    if not folder:
        temporary = tempfile.TemporaryDirectory(prefix="logic_bench_")
        folder = temporary.name
    os.makedirs(folder, exist_ok=True)
    try:
        iverilog, vvp = tool("iverilog"), tool("vvp")
        figures = []
        for name, sources, names in BENCHES:
            values = run_bench(name, sources, list(names), folder, iverilog, vvp)
            figures += [(names[key], values[key]) for key in names]
    except BenchError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    finally:
        if temporary is not None:
            temporary.cleanup()
    for figure, value in figures:
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
