"""Known answers of the count law in model/count_table.py."""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import count_table  # noqa: E402


def test_count_known_answer():
    # N = ln(1 - r)/ln(1 - a): a = 0.172, r = 0.673 gives 5.92 shares
    assert count_table.count(0.172, 0.673) == pytest.approx(5.92, abs=0.01)
    # a fraction of a half reaches 3/4 in exactly two shares
    assert count_table.count(0.5, 0.75) == pytest.approx(2.0)


def test_count_rises_with_r_and_falls_with_a():
    assert count_table.count(0.172, 0.7) > count_table.count(0.172, 0.6)
    assert count_table.count(0.1, 0.6) > count_table.count(0.2, 0.6)


def test_count_out_of_range():
    assert count_table.count(0.172, 1.0) == math.inf
    assert count_table.count(0.172, 0.0) == 0.0


def test_reference_law_signs():
    law = {"vref0": 0.845, "c": 0.28, "k": 0.8e-3}
    assert count_table.vref(law, 27, 3.3) == pytest.approx(0.845)
    assert count_table.vref(law, 125, 3.3) == pytest.approx(0.845 + 0.0784)
    assert count_table.vref(law, 27, 3.0) == pytest.approx(0.845 - 0.084)
