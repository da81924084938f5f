"""Tests of benches/solver_study.py's deck edits and comparisons (no simulation)."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import solver_study as study  # noqa: E402

DECK = """title
Bsn srn vss V = v(vrefn2) - 20m + 30m*min(1, max(0, (time - 330n)/750n))
Bsp srp vss V = v(vrefp2) - 20m + 30m*min(1, max(0, (time - 330n)/750n))
.options method=gear reltol=1e-4 klu
.tran 0.1n 1085n 0 1n
.end
"""


def test_with_setting_replaces_options_step_and_stop():
    out = study.with_setting(DECK, ".options reltol=1e-5 klu", "20p", stop="2150n")
    assert ".options reltol=1e-5 klu\n" in out and ".tran 0.1n 2150n 0 20p\n" in out
    assert "reltol=1e-4" not in out and "0 1n" not in out
    kept = study.with_setting(DECK, ".options klu", "0.5n")
    assert ".tran 0.1n 1085n 0 0.5n\n" in kept


def test_with_setting_refuses_a_deck_without_one_options_line():
    with pytest.raises(study.StudyError, match="not one .options"):
        study.with_setting(DECK.replace(".options method=gear reltol=1e-4 klu\n", ""), ".options klu", "1n")
    with pytest.raises(study.StudyError, match="not one .options"):
        study.with_setting(DECK + ".options klu\n", ".options klu", "1n")
    with pytest.raises(study.StudyError, match="no .tran"):
        study.with_setting(DECK.replace(".tran 0.1n 1085n 0 1n\n", ""), ".options klu", "1n")


def test_slow_ramps_span_about_the_centre():
    out = study.slow_ramps(DECK, centre_mv=2.5, span_mv=7.0)
    assert "(time < 330n) ? -20m : (-1.000m + 7.000m*" in out
    assert out.count("/1750n") == 2 and "750n))\n" not in out.replace("/1750n", "")
    with pytest.raises(study.StudyError, match="two trip ramps"):
        study.slow_ramps(DECK.replace("Bsp", "Xsp"))


def test_bench_setting_reads_the_monitor_deck():
    assert study.bench_setting(DECK) == (".options method=gear reltol=1e-4 klu", "1n")
    with pytest.raises(study.StudyError):
        study.bench_setting(DECK.replace(".tran 0.1n 1085n 0 1n", ".tran 0.1n 1085n"))


def test_worst_keeps_the_sign_and_takes_either_order():
    assert study.worst([0.1, -0.6, 0.5]) == -0.6
    assert study.worst([0.5, -0.6, 0.1]) == -0.6
    assert study.worst([-0.2, 0.7]) == 0.7 and study.worst([0.7, -0.2]) == 0.7
    with pytest.raises(study.StudyError):
        study.worst([])


def test_measures_reads_and_refuses():
    log = "vn1 = 3.0e-01\nvn2 =  5.5e-01\n"
    assert study.measures(log, ["vn1", "vn2"]) == {"vn1": 0.3, "vn2": 0.55}
    with pytest.raises(study.StudyError, match="no vn3"):
        study.measures(log, ["vn3"])
    with pytest.raises(study.StudyError, match="not a number"):
        study.measures("vn1 = failed\n", ["vn1"])


def test_report_against_the_reference():
    ref = {f"v{s}{k}": 0.1 * k for s in "np" for k in range(1, 16)}
    ref.update(trip_n_mv=2.9, trip_p_mv=2.2, trip_n_half_mv=0.2, trip_p_half_mv=0.3, det_s=10, trip_s=20)
    other = dict(ref, vn1=0.1 - 0.0007, vn9=0.9 + 0.0004, trip_n_mv=2.5)
    lines = dict(line.split(" = ") for line in study.report({"reference": ref, "bench": other}))
    assert float(lines["bench_share_n_worst_mv"]) == pytest.approx(-0.7, abs=1e-6)
    assert float(lines["bench_share_n_worst_from2_mv"]) == pytest.approx(0.4, abs=1e-6)
    assert float(lines["bench_trip_n_diff_mv"]) == pytest.approx(-0.4, abs=1e-6)
    assert float(lines["bench_share_p_worst_mv"]) == 0.0


def test_report_marks_a_stopped_setting():
    ref = {f"v{s}{k}": 0.1 * k for s in "np" for k in range(1, 16)}
    ref.update(trip_n_mv=2.9, trip_p_mv=2.2, trip_n_half_mv=0.2, trip_p_half_mv=0.3, det_s=10, trip_s=20)
    lines = study.report({"reference": ref, "gear_1e-3": {"stopped": "det: stopped: ..."}})
    assert "gear_1e-3_stopped = 1" in lines
    assert not any(line.startswith("gear_1e-3_share") for line in lines)


def test_a_stop_of_the_reference_or_the_bench_fails(monkeypatch):
    def stops(*args):
        raise study.StudyError("det: stopped: ngspice reported an error")
    monkeypatch.setattr(study, "both", stops)
    assert study.one("gear_1e-3", "", "", "", 3.3, None) == {"stopped": "det: stopped: ngspice reported an error"}
    for name in ("reference", "bench"):
        with pytest.raises(study.StudyError):
            study.one(name, "", "", "", 3.3, None)


def test_settings_from_the_environment(monkeypatch, capsys):
    seen = {}
    monkeypatch.setattr(study, "study", lambda top, header, netlist, vddio, names, jobs: seen.setdefault("names", names))
    monkeypatch.setattr(study, "report", lambda results: ["done = 1"])
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, "x")
    monkeypatch.setenv("SIGNOFF_VDDIO", "3.3")
    monkeypatch.setenv("STUDY_SETTINGS", "reference bench")
    assert study.main(["solver_study.py"]) == 0
    assert seen["names"] == ["reference", "bench"]
    # the reference is always needed, and an unknown setting is refused
    for settings in ("bench", "reference nokit_setting"):
        monkeypatch.setenv("STUDY_SETTINGS", settings)
        assert study.main(["solver_study.py"]) == 2
    monkeypatch.delenv("STUDY_SETTINGS")
    seen.clear()
    assert study.main(["solver_study.py"]) == 0
    assert seen["names"] == list(study.SETTINGS)
