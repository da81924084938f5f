"""Tests of benches/run_sim.py's reading of signoff sim's output."""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import run_sim  # noqa: E402


def test_reads_the_bench_line():
    text = "top tt: function_ok=1, n_count=7, slew_min_vns=1.23\nrow function_tt, met\n"
    assert run_sim.figures_of(text, "top", "tt") == {"function_ok": "1", "n_count": "7", "slew_min_vns": "1.23"}


def test_reads_the_line_with_its_temperature():
    text = "top tt temp=27.0: function_ok=1, n_count=7\n"
    assert run_sim.figures_of(text, "top", "tt") == {"function_ok": "1", "n_count": "7"}


def test_other_bench_or_corner_is_not_read():
    text = "monitor tt: n_count=7\ntop slow: n_count=12\ntop tt_x temp=27.0: n_count=1\n"
    assert run_sim.figures_of(text, "top", "tt") == {}


def test_missing_figures_fail(monkeypatch, capsys):
    class Done:
        returncode = 0
        stdout = "top tt: function_ok=1\n"
        stderr = ""
    monkeypatch.setattr(run_sim.subprocess, "run", lambda *a, **k: Done())
    assert run_sim.main(["run_sim.py", "top", "tt"]) == 1
    assert "figures missing: latch_cycles" in capsys.readouterr().err


def test_signoff_failure_fails(monkeypatch):
    class Done:
        returncode = 1
        stdout = "top tt: " + ", ".join(f"{name}=1" for name in run_sim.WANTED["top"]) + "\n"
        stderr = ""
    monkeypatch.setattr(run_sim.subprocess, "run", lambda *a, **k: Done())
    assert run_sim.main(["run_sim.py", "top", "tt"]) == 1


def test_corner_temperature_comes_from_the_locked_corners():
    path = os.path.join(HERE, "..", "signoff", "corners.limits.toml")
    assert run_sim.corner_temp("slow", path) == 125
    assert run_sim.corner_temp("fast", path) == -40
    assert run_sim.corner_temp("tt", path) == 27
    assert run_sim.corner_temp("nocorner", path) is None
