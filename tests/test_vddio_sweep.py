"""Tests of benches/vddio_sweep.py's reading of its run folders."""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import vddio_sweep  # noqa: E402

FIGURES = {"n_count": 7, "n_count_analog": 6.61, "p_count": 8, "p_count_analog": 7.2, "ncode": 3, "pcode": 4,
           "slew_rise_vns": 1.31, "slew_fall_vns": 1.22, "vio_lo": 1}


def folder(tmp_path, vddio, figures, done=True):
    path = tmp_path / "spec" / "top" / f"tt_temp_-40.0_vddio_{vddio}"
    path.mkdir(parents=True)
    (path / "run.log").write_text("x = 1\n" + ("ngspice-45 done\n" if done else ""))
    (path / "post.log").write_text("".join(f"{k} = {v}\n" for k, v in figures.items()))


def test_reads_each_vddio_from_its_folder(tmp_path):
    folder(tmp_path, "3.0", FIGURES)
    folder(tmp_path, "3.6", dict(FIGURES, slew_rise_vns=1.52, vio_lo=0))
    found = vddio_sweep.parse(str(tmp_path))
    assert sorted(found) == [3.0, 3.6]
    assert found[3.6]["slew_rise_vns"] == 1.52 and found[3.0]["slew_rise_vns"] == 1.31
    assert found[3.0]["vio_lo"] == 1 and found[3.6]["vio_lo"] == 0


def test_a_run_that_stopped_or_lacks_a_figure_is_left_out(tmp_path):
    folder(tmp_path, "3.1", FIGURES, done=False)
    folder(tmp_path, "3.2", {k: v for k, v in FIGURES.items() if k != "pcode"})
    assert vddio_sweep.parse(str(tmp_path)) == {}
    lines = vddio_sweep.table({})
    assert any(line.startswith("| 3.1 | no figures") for line in lines)


def test_no_folder_gives_nothing(tmp_path):
    assert vddio_sweep.parse(str(tmp_path / "none")) == {}
