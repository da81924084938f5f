"""Tests of benches/logic.py: its reading of the benches' summaries, its
refusals, and one run of the real logic bench and reset test in Icarus."""

import os
import re
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "logic.py")


def case(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


def test_reads_the_logic_bench_summary():
    values = logic.parse_summary(case("logic_tb_two_fails.log"), ["failures", "checks"])
    assert values == {"failures": 2, "checks": 1354}


def test_reads_the_reset_summary_past_a_note_with_an_equals_sign():
    values = logic.parse_summary(case("logic_reset_tb_clean.log"), ["reset_unknown_outputs", "checks"])
    assert values == {"reset_unknown_outputs": 0, "checks": 79}


@pytest.mark.parametrize("text, says", [
    ("checks = 10\n", "no 'failures = N' line"),
    ("failures = \nchecks = 10\n", "not a whole number"),
    ("failures = x\nchecks = 10\n", "not a whole number"),
    ("failures = 0.5\nchecks = 10\n", "not a whole number"),
    ("failures = -1\nchecks = 10\n", "not a whole number"),
    ("failures = 0\nfailures = 0\nchecks = 10\n", "printed 2 times"),
    ("failures = 0\nchecks = 0\n", "no checks"),
    ("FAIL a: b expected 1, seen 0\nfailures = 0\nchecks = 10\n", "1 FAIL lines"),
    ("", "no 'failures = N' line"),
])
def test_missing_or_garbled_summary_fails(text, says):
    with pytest.raises(logic.BenchError, match=re.escape(says)):
        logic.parse_summary(text, ["failures", "checks"])


def test_missing_reset_summary_fails():
    with pytest.raises(logic.BenchError, match="reset_unknown_outputs"):
        logic.parse_summary("checks = 79\n", ["reset_unknown_outputs", "checks"])


def test_missing_icarus_fails_without_figures(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "run"))
    done = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env, cwd=ROOT)
    assert done.returncode != 0
    assert "iverilog is not on PATH" in done.stderr
    assert "=" not in done.stdout


def test_missing_source_fails_without_figures(tmp_path):
    # the script alone in a tree without the benches' sources
    os.makedirs(tmp_path / "benches")
    shutil.copy(SCRIPT, tmp_path / "benches" / "logic.py")
    done = subprocess.run([sys.executable, str(tmp_path / "benches" / "logic.py")], capture_output=True,
                          text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run")), cwd=tmp_path)
    assert done.returncode != 0
    assert "is missing" in done.stderr
    assert "=" not in done.stdout


def test_compile_failure_fails_without_figures(tmp_path):
    # a copy of the tree whose RTL does not compile
    for folder in ("benches", "model", "rtl"):
        shutil.copytree(os.path.join(ROOT, folder), tmp_path / folder)
    with open(tmp_path / "rtl" / "ustslew_logic.sv", "a") as handle:
        handle.write("\nthis is not verilog\n")
    done = subprocess.run([sys.executable, str(tmp_path / "benches" / "logic.py")], capture_output=True,
                          text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run")), cwd=tmp_path)
    assert done.returncode != 0
    assert "iverilog failed" in done.stderr
    assert "=" not in done.stdout


def test_real_benches_pass(tmp_path):
    # no skip: a machine without Icarus fails here
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog (iverilog, vvp) is not on PATH"
    done = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = dict(re.findall(r"(?m)^(\w+) = (\d+)$", done.stdout))
    assert figures.get("failures") == "0", done.stdout
    assert figures.get("reset_unknown_outputs") == "0", done.stdout
    assert int(figures.get("checks", "0")) > 1000
    assert int(figures.get("reset_checks", "0")) > 50
