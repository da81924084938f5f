"""Tests of the gain analysis and the search's measurements (model/search.py) and of
the VDDIO step in the grid's evaluation (model/grid.py)."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "tests"))
import grid  # noqa: E402
import search  # noqa: E402
from test_grid import row  # noqa: E402


def test_needed_code_known_answers():
    slews = [1.0 + 0.1 * c for c in range(8)]
    assert search.needed(slews, 1.25) == pytest.approx(2.5)
    assert search.needed(slews, 1.0) == pytest.approx(0.0)
    # beyond either end, on the end step
    assert search.needed(slews, 0.95) == pytest.approx(-0.5)
    assert search.needed(slews, 1.8) == pytest.approx(8.0)


def test_oracle_window_known_answer_in_either_order():
    # two points whose slews can't both sit in one code's place: 1.0..1.4 and 1.3..1.7
    a = row(slews={"sr": (1.0, 1.1, 1.2, 1.4), "sf": (1.0, 1.1, 1.2, 1.4)})
    b = row(slews={"sr": (1.3, 1.4, 1.5, 1.7), "sf": (1.3, 1.4, 1.5, 1.7)})
    ratio, floor = search.oracle([a, b])
    assert search.oracle([b, a]) == (ratio, floor)
    # a's slews: 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7; b's from 1.3: the window 1.3 to 1.3
    assert ratio == pytest.approx(1.0)
    assert floor == pytest.approx(1.3)


def test_code_map_rises_by_at_most_one_and_fills_past_the_counts():
    m = search.code_map(np.array([5, 6, 7]), np.array([0, 1, 3]))
    assert list(m[4:12]) == [0, 1, 2, 3, 4, 5, 6, 7]
    assert search.thresholds_of(m) == [5, 6, 7, 8, 9, 10, 11]
    # a code past 7 can't be given
    assert search.code_map(np.array([5]), np.array([8])) is None
    # equal counts take the larger need
    m = search.code_map(np.array([6, 6]), np.array([2, 1]))
    assert m[6] == 2 and m[5] == 1


def test_thresholds_of_unused_codes_rise_strictly():
    # past the highest count seen, one more leg a count
    m = search.code_map(np.array([8]), np.array([1]))
    assert search.thresholds_of(m) == [8, 9, 10, 11, 12, 13, 14]
    # a map that leaves codes unreached within the 4-bit count fails
    with pytest.raises(search.SearchError):
        search.thresholds_of(np.array([0] * 8 + [1] * 8))


def test_vddio_step_codes():
    assert grid.vio_bits(3.20) == (1,)
    assert grid.vio_bits(3.30) == (0,)
    assert grid.vio_bits(3.25) == (0, 1)
    thr = [7, 8, 9, 10, 11, 12, 13]
    assert grid.code(8, thr, 1) == 3
    assert grid.code(8, thr, 0) == 2
    assert grid.code(13, thr, 1) == 7       # at most 7
    assert grid.code(1, thr, 0) == 7        # a miss
    assert grid.code(16, thr, 0) == 7


def test_evaluate_takes_both_decisions_in_the_band():
    law = {"n": (1.0, 0.5, 1e-3), "p": (1.0, 0.5, 1e-3)}
    thr = {"n": [7, 8, 9, 10, 11, 12, 13], "p": [7, 8, 9, 10, 11, 12, 13]}
    typical = {"n": 2, "p": 2}
    inside = grid.evaluate([row(vddio=3.26)], law, thr, typical)
    assert sorted(p["low"] for p in inside) == [0, 1]
    assert inside[0]["n"]["code"] != inside[1]["n"]["code"]
    assert [p["low"] for p in grid.evaluate([row(vddio=3.0)], law, thr, typical)] == [1]
    assert [p["low"] for p in grid.evaluate([row(vddio=3.6)], law, thr, typical)] == [0]


def test_continuum_is_the_parabola_through_three_points():
    rows = []
    for v in (3.0, 3.3, 3.6):
        r = row(vddio=v)
        r["amp_n"] = 2.0 * v * v - v + 1.0
        rows.append(r)
    out = grid.continuum(rows, step=0.1, extra=())
    between = {round(r["vddio"], 2): r for r in out if r.get("interpolated")}
    assert sorted(between) == [3.1, 3.2, 3.4, 3.5]
    assert between[3.1]["amp_n"] == pytest.approx(2.0 * 3.1 ** 2 - 3.1 + 1.0)
    # a group short of a VDDIO point gives its characterised rows only
    assert len(grid.continuum(rows[:2], step=0.1)) == 2


def test_search_refuses_a_grid_without_r1_points():
    with pytest.raises(search.SearchError):
        search.search([row(process="tt", vddio=3.0)])


def test_gains_refuse_no_points():
    with pytest.raises(search.SearchError):
        search.gains_report([{"status": "miss"}])


def test_thresholds_file_round_trip(tmp_path):
    found = {"n": {"map": search.code_map(np.array([6]), np.array([1])), "typical": 2},
             "p": {"map": search.code_map(np.array([7, 9]), np.array([1, 2])), "typical": 3}}
    path = tmp_path / "t.txt"
    path.write_text(search.thresholds_file(found))
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import gen_thresholds
    assert gen_thresholds.read_thresholds(str(path)) == ([6, 7, 8, 9, 10, 11, 12], [7, 9, 10, 11, 12, 13, 14],
                                                          {"n": 2, "p": 3})
