"""Tests of benches/run_sim.py: the figures read from a run folder of `signoff sim --out`.

tests/cases/sim_top_tt holds the two logs that run_sim.py reads from a real
run of bench top at tt, 27 C (its README says which command made it).
"""

import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import run_sim  # noqa: E402

CASE = os.path.join(HERE, "cases", "sim_top_tt")
RUN = os.path.join("spec", "top", "tt_temp_27.0_vdd_1.2_vddio_3.3")

# the figures as figures.py printed them in that run (post.log), and two of the deck's measures (run.log)
KNOWN = {
    "function_ok": "1", "latch_cycles": "10", "n_count": "7", "n_count_analog": "6.56318",
    "p_count": "8", "p_count_analog": "7.23519", "vio_lo": "0", "ncode": "3", "pcode": "3",
    "slew_rise_vns": "1.48731", "slew_fall_vns": "1.45456", "slew_min_vns": "1.45456", "slew_max_vns": "1.48731",
    "uncomp_slew_min_vns": "1.45463", "uncomp_slew_max_vns": "1.48645",
    "swing_100m_pct": "100", "swing_150m_pct": "99.9989",
    "tl_vddio": "3.30000e+00", "tl_ui2": "6.66667e-09",
}


class Done:
    def __init__(self, returncode):
        self.returncode, self.stdout, self.stderr = returncode, "top tt temp=27.0: n_count=8 and 4 more\n", ""


def fake_signoff(source, returncode=0, seen=None):
    """subprocess.run in place of signoff sim: copies SOURCE (a run folder) to the command's --out folder."""
    def run(command, **kwargs):
        if seen is not None:
            seen.append(command)
        if source:
            shutil.copytree(source, command[command.index("--out") + 1])
        return Done(returncode)
    return run


def edited_case(tmp_path, log, edit):
    """A copy of the real case with one log's text passed through EDIT (None removes the log)."""
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    path = folder / RUN / log
    if edit is None:
        path.unlink()
    else:
        path.write_text(edit(path.read_text()))
    return folder


def run_main(monkeypatch, tmp_path, source, returncode=0, seen=None):
    monkeypatch.chdir(ROOT)  # the locked corners, as make runs it
    monkeypatch.setattr(run_sim.subprocess, "run", fake_signoff(source, returncode, seen))
    return run_sim.main(["run_sim.py", "top", "tt"], out_root=str(tmp_path / "sim"))


# ---- the real run ------------------------------------------------------------

def test_known_answer_from_the_real_run():
    found = run_sim.read_run(run_sim.run_folder(CASE, "top", "tt"))
    assert {name: found[name] for name in KNOWN} == KNOWN
    assert set(run_sim.WANTED["top"]) <= set(found)


def test_main_prints_every_figure_of_the_real_run(monkeypatch, tmp_path, capsys):
    seen = []
    assert run_main(monkeypatch, tmp_path, CASE, seen=seen) == 0
    out = capsys.readouterr().out
    for name in run_sim.WANTED["top"]:
        assert f"\n{name} = {KNOWN[name]}\n" in out + "\n"
    command = seen[0]
    assert command[:4] == ["signoff", "sim", "signoff/ustslew.toml", "top"]
    assert command[command.index("--corner") + 1] == "tt"
    ats = [command[i + 1] for i, word in enumerate(command) if word == "--at"]
    assert ats == ["temp=27", "vdd=1.2", "vddio=3.3"]
    assert command[command.index("--samples") + 1] == "0"
    assert command[command.index("--out") + 1] == str(tmp_path / "sim" / "top_tt")


# ---- what must fail ----------------------------------------------------------

def test_missing_figure_fails(monkeypatch, tmp_path, capsys):
    folder = edited_case(tmp_path, "post.log",
                         lambda text: "".join(l for l in text.splitlines(True) if not l.startswith("slew_fall_vns")))
    assert run_main(monkeypatch, tmp_path, folder) == 1
    err = capsys.readouterr().err
    assert "figures missing: slew_fall_vns" in err
    assert "slew_rise_vns" not in err


def test_garbled_figure_fails(monkeypatch, tmp_path, capsys):
    for bad in ("1.45456x", "nan", "failed"):
        folder = edited_case(tmp_path, "post.log", lambda text: text.replace("slew_fall_vns = 1.45456", f"slew_fall_vns = {bad}"))
        assert run_main(monkeypatch, tmp_path, folder) == 1
        assert "slew_fall_vns" in capsys.readouterr().err
        shutil.rmtree(folder)


def test_post_log_with_a_line_that_is_no_figure_fails(monkeypatch, tmp_path, capsys):
    folder = edited_case(tmp_path, "post.log", lambda text: text + "Traceback (most recent call last):\n")
    assert run_main(monkeypatch, tmp_path, folder) == 1
    with open(os.path.join(CASE, RUN, "post.log")) as handle:
        last = len(handle.read().splitlines()) + 1
    assert f"post.log line {last} is not `name = number`: 'Traceback" in capsys.readouterr().err


def test_garbled_deck_measure_fails(monkeypatch, tmp_path, capsys):
    folder = edited_case(tmp_path, "run.log", lambda text: text.replace("tl_ui2              =  6.66667e-09",
                                                                          "tl_ui2              =  failed"))
    assert run_main(monkeypatch, tmp_path, folder) == 1
    assert "tl_ui2 = 'failed' is not a number" in capsys.readouterr().err


def test_run_that_stopped_fails(monkeypatch, tmp_path, capsys):
    folder = edited_case(tmp_path, "run.log", lambda text: text[: len(text) // 2])
    assert run_main(monkeypatch, tmp_path, folder) == 1
    assert "the simulation stopped" in capsys.readouterr().err


@pytest.mark.parametrize("log", ["run.log", "post.log"])
def test_absent_log_fails(monkeypatch, tmp_path, capsys, log):
    folder = edited_case(tmp_path, log, None)
    assert run_main(monkeypatch, tmp_path, folder) == 1
    assert f"{log} is missing" in capsys.readouterr().err


def test_empty_log_fails(monkeypatch, tmp_path, capsys):
    folder = edited_case(tmp_path, "post.log", lambda text: "")
    assert run_main(monkeypatch, tmp_path, folder) == 1
    assert "figures missing: function_ok, latch_cycles" in capsys.readouterr().err


def test_signoff_failure_fails_even_with_every_figure(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, CASE, returncode=1) == 1
    assert "signoff exited 1" in capsys.readouterr().err


def test_no_run_folder_fails_and_an_earlier_run_is_not_read(monkeypatch, tmp_path, capsys):
    shutil.copytree(CASE, tmp_path / "sim" / "top_tt")  # an earlier run's folder
    assert run_main(monkeypatch, tmp_path, None) == 1
    assert "no run folder" in capsys.readouterr().err


def test_two_runs_or_another_corner_fail(tmp_path):
    shutil.copytree(CASE, tmp_path / "two")
    shutil.copytree(tmp_path / "two" / RUN, tmp_path / "two" / "spec" / "top" / "tt_temp_125.0")
    with pytest.raises(run_sim.SimError, match="not one run at tt"):
        run_sim.run_folder(str(tmp_path / "two"), "top", "tt")
    with pytest.raises(run_sim.SimError, match="not one run at slow"):
        run_sim.run_folder(CASE, "top", "slow")
    with pytest.raises(run_sim.SimError, match="no run folder"):
        run_sim.run_folder(CASE, "monitor", "tt")


# ---- the lines read ----------------------------------------------------------

def test_ngspice_measure_lines():
    text = ("i_io_peak           =  1.343380e-05 at=  1.423251e-06\n"
            "i_io                =  -3.841976e-05 from=  3.050000e-07 to=  1.305010e-06\n"
            "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "Stack = 0 bytes.\n")
    assert run_sim.figures_of(text, "run.log") == {"i_io_peak": "1.343380e-05", "i_io": "-3.841976e-05"}


def test_a_name_printed_twice():
    assert run_sim.figures_of("a = 1\na = 1.0\n", "x") == {"a": "1"}
    with pytest.raises(run_sim.SimError, match="printed twice, 1 and 2"):
        run_sim.figures_of("a = 1\na = 2\n", "x")
    with pytest.raises(run_sim.SimError, match="printed twice, 2 and 1"):
        run_sim.figures_of("a = 2\na = 1\n", "x")


def test_corner_point_comes_from_the_locked_corners():
    path = os.path.join(ROOT, "signoff", "corners.limits.toml")
    assert run_sim.corner_point("slow", path) == (125, 1.08, 3.0)
    assert run_sim.corner_point("fast", path) == (-40, 1.32, 3.6)
    assert run_sim.corner_point("tt", path) == (27, 1.2, 3.3)
    assert run_sim.corner_point("nocorner", path) is None


def test_corner_point_refuses_a_corner_without_its_supplies(tmp_path):
    path = tmp_path / "corners.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    assert run_sim.corner_point("tt", str(path)) is None
