"""Tests of benches/crossings.py's judgement of one signoff sim run."""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import crossings  # noqa: E402

ITEM = ("cmp", "cmp, lvl_down, nol_gen", "slow and cold", ["--corner", "slow", "--at", "temp=-40"])
COMMAND = ["signoff", "sim", "benches/crossings.toml", "cmp", "--out", "x"]


class Done:
    def __init__(self, returncode, stdout, stderr=""):
        self.returncode, self.stdout, self.stderr = returncode, stdout, stderr


FIGURES = ""   # signoff's summary line is not read; the figures come from the run folder
FOLDERS = [("slow_temp_-40.0", {"offset_mv": "0.25", "delay_ns": "3.9"})]
MET = "row cmp_delay, met on the schematic: 3.9 ns (at most 25) at slow temp=-40.0\n"
MISSED = "row cmp_power, missed on the schematic: 34.3 uW (at most 25) at slow temp=-40.0\n"


def test_all_met_is_not_a_failure():
    lines, failed = crossings.report(ITEM, COMMAND, Done(0, FIGURES + MET), FOLDERS)
    assert not failed
    assert "- cmp_delay, met on the schematic: 3.9 ns (at most 25) at slow temp=-40.0" in lines
    assert "Figures (slow_temp_-40.0): offset_mv=0.25, delay_ns=3.9" in lines


def test_missed_row_is_recorded_not_failed():
    lines, failed = crossings.report(ITEM, COMMAND, Done(1, FIGURES + MET + MISSED), FOLDERS)
    assert not failed
    assert "Runs finished; 1 row(s) missed at this point (below)." in lines
    assert any("cmp_power, missed" in line for line in lines)


def test_configuration_error_fails():
    lines, failed = crossings.report(ITEM, COMMAND, Done(2, "", "SIGNOFF ERROR: the deck of bench det never uses {vdd}"), FOLDERS)
    assert failed
    assert any("never uses {vdd}" in line for line in lines)


def test_no_figures_fail_even_with_exit_0():
    _, failed = crossings.report(ITEM, COMMAND, Done(0, MET), [])
    assert failed


def test_row_without_value_fails():
    broken = "row cmp_kick_dec, error: 1 of 2 runs gave no value: timestep too small\n"
    _, failed = crossings.report(ITEM, COMMAND, Done(1, FIGURES + broken), FOLDERS)
    assert failed


def test_core_voltage_left_out_for_vddio_blocks():
    args = ["--corner", "fast", "--at", "temp=125", "--at", "vdd=1.08", "--at", "vddio=3.0"]
    assert crossings.without_vdd(args) == ["--corner", "fast", "--at", "temp=125", "--at", "vddio=3.0"]
    assert crossings.without_vdd(["--corner", "tt"]) == ["--corner", "tt"]


def test_a_garbled_folder_fails():
    _, failed = crossings.report(ITEM, COMMAND, Done(0, MET), FOLDERS + [("slow_temp_125.0", None)])
    assert failed


def test_folder_figures_read_the_run_folder(tmp_path):
    folder = tmp_path / "spec" / "cmp" / "slow_temp_-40.0"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("offset_mv = 0.25\nngspice-45 done\n")
    (folder / "post.log").write_text("delay_ns = 3.9\n")
    bare = tmp_path / "spec" / "cmp" / "slow_temp_27.0"
    bare.mkdir()
    (bare / "run.log").write_text("offset_mv = 0.5\n")   # a bench without a post script
    lost = tmp_path / "spec" / "cmp" / "slow_temp_0.0"
    lost.mkdir()
    (lost / "post.log").write_text("delay_ns = 3.9\n")   # no run.log: the run did not happen
    broken = tmp_path / "spec" / "cmp" / "slow_temp_125.0"
    broken.mkdir()
    (broken / "run.log").write_text("offset_mv = nan\n")
    (broken / "post.log").write_text("")
    found = dict(crossings.folder_figures(str(tmp_path), "cmp"))
    assert found["slow_temp_-40.0"] == {"offset_mv": "0.25", "delay_ns": "3.9"}
    assert found["slow_temp_125.0"] is None
    assert found["slow_temp_27.0"] == {"offset_mv": "0.5"}
    assert found["slow_temp_0.0"] is None
    assert crossings.folder_figures(str(tmp_path / "none"), "cmp") == []


def test_vddio_only_benches_include_vddio_ok():
    # bench viook's deck never uses {vdd}: signoff refuses a crossing's core voltage there
    assert {"det", "nol", "viook"} <= crossings.VDDIO_ONLY
