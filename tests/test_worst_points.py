"""Tests of benches/worst_points.py: the choice of the model's worst points and its table."""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tests"))
import worst_points  # noqa: E402
from test_grid import row  # noqa: E402


def scaled(process, temp, factor):
    base = {"sr": (1.0, 1.1, 1.2, 1.4), "sf": (0.9, 1.0, 1.1, 1.3)}
    return row(process=process, temp=temp, vddio=3.3,
               slews={edge: tuple(v * factor for v in values) for edge, values in base.items()})


def test_pick_takes_the_slowest_and_fastest_of_two_groups_in_either_order():
    rows = [scaled("ff", 125, 0.8), scaled("ff", 125, 0.81), scaled("fs", 125, 0.9), scaled("tt", 27, 1.0),
            scaled("ss", -40, 1.3), scaled("sf", -40, 1.2)]
    rows[1]["vdd"] = 1.32   # the same process and temperature as the slowest: not the second
    for order in (rows, rows[::-1]):
        chosen = worst_points.pick(order)
        kinds = [(kind, p["row"]["process"], p["row"]["temp"]) for kind, p in chosen]
        assert kinds == [("slowest", "ff", 125), ("slowest", "fs", 125), ("fastest", "ss", -40), ("fastest", "sf", -40)]
    assert worst_points.place(chosen[0][1]) == ("fast", 125, 1.2, 3.3)


def test_table_ratio_and_a_miss():
    chosen = worst_points.pick([scaled("ff", 125, 0.8), scaled("fs", 125, 0.9), scaled("ss", -40, 1.3),
                                scaled("sf", -40, 1.2)])
    found = {"function_ok": 1, "ncode": 3, "pcode": 4, "n_count_analog": 7.1, "p_count_analog": 8.2,
             "slew_rise_vns": 1.1, "slew_fall_vns": 1.0}
    text, misses = worst_points.table(chosen, [(found, ""), (dict(found, slew_fall_vns=1.5), ""),
                                               (found, ""), (found, "")])
    assert misses == 0
    assert "1.000 to 1.500 V/ns, ratio **1.500**" in text
    text, misses = worst_points.table(chosen, [(found, ""), (None, "run.log is missing"), (found, ""), (found, "")])
    assert misses == 1
    assert "miss: run.log is missing" in text and "Miss: 1 of 4 runs" in text
