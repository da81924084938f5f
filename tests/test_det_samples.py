"""Tests of model/det_samples.py's reading of signoff sim's outcome."""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import det_samples  # noqa: E402

MISSED = ("row det_share_n, missed on the schematic: 0.217172 (at least 0.241, at most 0.267) at slow temp=125.0 vddio=3.0\n"
          "row det_level_n, met on the schematic: 1.00651 V (at least 0, at most 3.3) at slow temp=125.0 vddio=3.0\n")


def test_a_row_missed_at_a_swept_point_is_a_finished_run():
    assert det_samples.finished(0, "")
    assert det_samples.finished(1, MISSED)


def test_a_failed_or_stopped_run_is_not_finished():
    assert not det_samples.finished(1, MISSED + "det slow temp=125.0: ngspice error: timestep too small; stopped\n")
    assert not det_samples.finished(1, "det slow temp=125.0: the deck exited with 1\n" + MISSED)
    assert not det_samples.finished(1, "")          # status 1 with nothing missed
    assert not det_samples.finished(2, MISSED)      # a configuration signoff can't read
