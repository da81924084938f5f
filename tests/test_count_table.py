"""Known answers and bad inputs of model/count_table.py and model/det_samples.py."""

import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import count_table  # noqa: E402
import det_samples  # noqa: E402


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


def test_analog_count_known_answer():
    """Shares of 0.1 V against 0.43 V: passed at share 5, analog 4.3, over 70 mV, under 30 mV."""
    found = count_table.analog([0.1 * k for k in range(1, 21)], 0.43)
    assert found[0] == pytest.approx(4.3)
    assert found[1] == pytest.approx(0.1)
    assert found[2] == pytest.approx(0.07)
    assert found[3] == pytest.approx(0.03)
    # the first share already past the reference: from v(0) = 0
    assert count_table.analog([0.5, 0.9], 0.25)[0] == pytest.approx(0.5)
    assert count_table.analog([0.1, 0.2], 0.5) is None


def test_encode_one_step_a_count():
    thresholds = [7, 8, 9, 10, 11, 12, 13]
    assert [count_table.encode(n, thresholds) for n in (5, 6, 7, 8, 13, 15)] == [0, 0, 1, 2, 7, 7]


def test_law_and_share_fraction_from_the_project():
    laws = count_table.read_law()
    assert set(laws) == {"n", "p"} and all(set(law) == {"vref0", "c", "k"} for law in laws.values())
    assert 0 < count_table.drawn_a("n") < 1 and 0 < count_table.drawn_a("p") < 1


def test_law_missing_entry_fails(tmp_path):
    path = tmp_path / "refs.spice"
    path.write_text(".param vref0n=1.0 cvn=0.5 kvn=1m\n.param vref0p=1.4 cvp=0.8\n")
    with pytest.raises(count_table.TableError, match="kvp"):
        count_table.read_law(str(path))


def write_csv(path, rows):
    header = ",".join(["process", "temp", "vddio", "passives", "detector", "a_dc"] + [f"v{k}" for k in range(1, 21)])
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def row(det, value="0.1"):
    return ",".join(["tt", "27", "3.3", "typ", det, "1.2"] + [value] * 20)


def test_samples_read_and_garbled(tmp_path):
    path = tmp_path / "s.csv"
    write_csv(path, [row("det_n"), row("det_p")])
    table = count_table.read_samples(str(path))
    assert table[("tt", 27, 3.3, "typ")]["n"][0] == pytest.approx(1.2)
    write_csv(path, [row("det_n"), row("det_p", "x")])
    with pytest.raises(count_table.TableError, match="not a number"):
        count_table.read_samples(str(path))
    write_csv(path, [row("det_n")])
    with pytest.raises(count_table.TableError, match="lacks a detector"):
        count_table.read_samples(str(path))
    write_csv(path, [row("det_n")[:-4], row("det_p")])
    with pytest.raises(count_table.TableError, match="fields"):
        count_table.read_samples(str(path))


def run_folder(base, name, corner_line, vddio, log):
    folder = base / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"title\n{corner_line}\n.param vddio=3.3\n.param vddio={vddio}\n")
    (folder / "run.log").write_text(log)
    return folder


def log_text(skip=None, bad=None):
    lines = []
    for name in ("n", "p"):
        for key in [f"adc_{name}"] + [f"v{name}{k}" for k in range(1, 21)]:
            if key == skip:
                continue
            lines.append(f"{key:20s}=  {'abc' if key == bad else f'{0.05 * len(lines):.5e}'}")
    return "\n".join(lines) + "\n"


def test_det_samples_parse_known_answer(tmp_path):
    run_folder(tmp_path, "slow_temp_125_vddio_3.0", "* run at ss, 1.08 V, 125 C, res wcs, cap wcs, hbt wcs", "3.0", log_text())
    rows = det_samples.parse(str(tmp_path))
    assert [r[:5] for r in rows] == [["ss", 125, 3.0, "wcs", "det_n"], ["ss", 125, 3.0, "wcs", "det_p"]]
    assert rows[0][5] == pytest.approx(0.0) and rows[0][6] == pytest.approx(0.05)
    assert rows[1][5] == pytest.approx(0.05 * 21)


@pytest.mark.parametrize("skip,bad,match", [("vn7", None, "vn7 is missing"), (None, "vp3", "not a number"),
                                            ("adc_p", None, "adc_p is missing")])
def test_det_samples_parse_fails(tmp_path, skip, bad, match):
    run_folder(tmp_path, "tt", "* run at tt, 1.2 V, 27 C", "3.3", log_text(skip, bad))
    with pytest.raises(det_samples.SampleError, match=match):
        det_samples.parse(str(tmp_path))


def test_det_samples_needs_corner_and_passives_agreeing(tmp_path):
    run_folder(tmp_path, "odd", "* run at ss, 1.08 V, 125 C, res wcs, cap bcs, hbt wcs", "3.0", log_text())
    with pytest.raises(det_samples.SampleError, match="differ"):
        det_samples.parse(str(tmp_path))
    (tmp_path / "odd" / "run.sp").write_text("title\n.param vdd=1.2\n")
    with pytest.raises(det_samples.SampleError, match="corner"):
        det_samples.parse(str(tmp_path))
