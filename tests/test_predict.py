"""Tests of the model's prediction check (model/predict.py).

tests/cases/predict holds what one monitor run at tt left in its folder
(`signoff sim signoff/ustslew.toml monitor --corner tt --at dvref=0`): its
post.log, and its run.sp cut to signoff's header and the closing .param lines
that signoff adds (the deck and the cells between them left out)."""
import io
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "predict")
sys.path.insert(0, os.path.join(ROOT, "model"))
import predict  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "benches"))
import gen_thresholds  # noqa: E402


def curve(a, amp):
    return [amp * (1 - (1 - a) ** k) for k in range(predict.SHARES + 1)]


def char(a_n=0.2, amp_n=1.5, ref_n=1.2, a_p=0.25, amp_p=1.8, ref_p=1.5, off=0.0):
    """A characterisation whose detectors follow amp (1 - (1 - a)^k) exactly."""
    found = {"a_n": a_n, "amp_n": amp_n, "vsq_n": 0.0, "vref_n": ref_n, "a_p": a_p, "amp_p": amp_p, "vsq_p": 0.0,
             "vref_p": ref_p,
             "off_n": off, "off_p": off, "tdec_n": 4.0, "tdec_p": 4.0,
             "sr0": 0.8, "sr1": 0.9, "sr2": 1.0, "sr4": 1.2, "sf0": 0.7, "sf1": 0.8, "sf2": 0.95, "sf4": 1.3,
             "vio_beta": 0.25, "vio_ref": 0.8125, "vio_off": 0.0, "vddio": 3.3,   # VDDIO over its 3.25 V trip
             "fit_rms_n_mv": 0.0, "fit_rms_p_mv": 0.0}
    for side, a, amp, ref in (("n", a_n, amp_n, ref_n), ("p", a_p, amp_p, ref_p)):
        v = curve(a, amp)
        for k in range(predict.SHARES + 1):
            found[f"det_v{side}_{k}"] = v[k]
            found[f"det_vref{side}_{k}"] = ref
        found[f"char_first_{side}"] = next(k for k in range(1, 16) if v[k] > ref + off)
    return found


# ---- the model's side: step, counts, analog counts --------------------------------------

def test_firing_step_and_dv_known_answer_in_either_order():
    c = char()
    # det_n: 1.5 (1 - 0.8^k) passes 1.2 at 8: v8 - v7 = 1.5 (0.8^7 - 0.8^8) = 0.062915
    assert predict.firing_step(c, "n") == pytest.approx(0.0629146, abs=1e-6)
    # det_p: 1.8 (1 - 0.75^k) passes 1.5 at 7 (0.75^7 = 0.1335 < 1/6): v7 - v6 = 1.8 * 0.25 * 0.75^6 = 0.080090
    assert predict.firing_step(c, "p") == pytest.approx(0.0800903, abs=1e-6)
    assert predict.step_dv(c) == pytest.approx(0.0629, abs=1e-9)
    # the smaller step wins whichever detector has it
    swapped = char(a_n=0.25, amp_n=1.8, ref_n=1.5, a_p=0.2, amp_p=1.5, ref_p=1.2)
    assert predict.step_dv(swapped) == pytest.approx(0.0629, abs=1e-9)


def test_firing_step_refuses_a_falling_or_missing_step():
    c = char()
    c["det_vn_8"] = c["det_vn_7"] - 0.001
    with pytest.raises(predict.PredictError, match="not positive"):
        predict.firing_step(c, "n")
    c = char()
    c["char_first_n"] = 99
    with pytest.raises(predict.PredictError, match="outside"):
        predict.firing_step(c, "n")


def test_sampled_count_follows_dv_both_ways():
    c = char()
    assert predict.sampled_count(c, "n", 0.0) == 8
    assert predict.sampled_count(c, "n", 0.0629) == 9
    assert predict.sampled_count(c, "n", -0.0629) == 7
    assert predict.sampled_count(char(off=0.05), "n", 0.0) == 9
    assert predict.sampled_count(c, "n", 0.5) == predict.MISS


def test_analog_count_known_answer_and_miss():
    v = curve(0.2, 1.5)
    # v7 = 1.185427, v8 = 1.248342
    assert predict.analog_count(v, 1.2) == pytest.approx(7 + (1.2 - 1.185427) / (1.248342 - 1.185427), abs=1e-4)
    assert predict.analog_count(v, 2.0) == predict.MISS


def code(count, thresholds):
    return sum(1 for t in thresholds if count >= t)


@pytest.mark.parametrize("dv, n_count, p_count", [(0.0, 8, 7), (0.0629, 9, 8), (-0.0629, 7, 6)])
def test_model_moves_its_counts_with_dv(tmp_path, dv, n_count, p_count):
    found = predict.model_at(char(), dv, str(tmp_path))
    assert found["n_count"] == n_count
    assert found["p_count"] == p_count
    assert found["ncode"] == code(n_count, gen_thresholds.THR_N)
    assert found["pcode"] == code(p_count, gen_thresholds.THR_P)
    v = curve(0.2, 1.5)
    assert found["n_count_analog"] == pytest.approx(predict.analog_count(v, 1.2 + dv), abs=1e-4)


# ---- reading run folders ---------------------------------------------------------------

def monitor_folder(tmp_path, post="monitor_tt_post.log", deck="monitor_tt_run.sp"):
    run = tmp_path / "spec" / "monitor" / "tt_dvref_0.0_temp_27.0_vdd_1.2_vddio_3.3"
    run.mkdir(parents=True)
    if post:
        shutil.copy(os.path.join(CASES, post), run / "post.log")
    if deck:
        shutil.copy(os.path.join(CASES, deck), run / "run.sp")
    return str(tmp_path)


def test_monitor_figures_read_from_the_run_folder(tmp_path):
    found = predict.read_monitor(monitor_folder(tmp_path), "tt", 27, 1.2, 3.3, 0.0)
    assert found == {"n_count": 8, "p_count": 8, "n_count_analog": pytest.approx(7.19048),
                     "p_count_analog": pytest.approx(7.42915), "ncode": 2, "pcode": 2}


@pytest.mark.parametrize("point, what", [(("slow", 27, 1.2, 3.3, 0.0), "corner"), (("tt", 125, 1.2, 3.3, 0.0), "125"),
                                         (("tt", 27, 1.2, 3.0, 0.0), "vddio"), (("tt", 27, 1.2, 3.3, 0.018), "dvref")])
def test_monitor_run_at_another_point_fails(tmp_path, point, what):
    with pytest.raises(predict.PredictError, match=what):
        predict.read_monitor(monitor_folder(tmp_path), *point)


def test_monitor_run_without_figures_fails(tmp_path):
    with pytest.raises(predict.PredictError, match="post.log is missing"):
        predict.read_monitor(monitor_folder(tmp_path, post=None), "tt", 27, 1.2, 3.3, 0.0)


def test_monitor_run_with_a_figure_missing_or_garbled_fails(tmp_path):
    folder = monitor_folder(tmp_path)
    post = tmp_path / "spec" / "monitor" / "tt_dvref_0.0_temp_27.0_vdd_1.2_vddio_3.3" / "post.log"
    text = post.read_text()
    post.write_text(text.replace("pcode = 2\n", ""))
    with pytest.raises(predict.PredictError, match="no pcode"):
        predict.read_monitor(folder, "tt", 27, 1.2, 3.3, 0.0)
    post.write_text(text.replace("pcode = 2", "pcode = two"))
    with pytest.raises(predict.PredictError, match="not a number"):
        predict.read_monitor(folder, "tt", 27, 1.2, 3.3, 0.0)


def test_a_call_with_no_run_or_two_runs_fails(tmp_path):
    with pytest.raises(predict.PredictError, match="0 run folders"):
        predict.read_monitor(str(tmp_path), "tt", 27, 1.2, 3.3, 0.0)
    folder = monitor_folder(tmp_path)
    (tmp_path / "spec" / "monitor" / "tt_dvref_0.02_temp_27.0_vdd_1.2_vddio_3.3").mkdir()
    with pytest.raises(predict.PredictError, match="2 run folders"):
        predict.read_monitor(folder, "tt", 27, 1.2, 3.3, 0.0)


def char_folder(tmp_path, drop=None):
    run = tmp_path / "spec" / "model_char" / "slow_temp_125.0_vdd_1.08_vddio_3.0"
    run.mkdir(parents=True)
    (run / "header.spice").write_text("* slow temp=125.0 vdd=1.08 vddio=3.0\n.temp 125.0\n.param vdd=1.08\n"
                                      ".param vddio=3.0\n.option seed=1\n")
    (run / "command.log").write_text("".join(f"{name} = {value:.9g}\n" for name, value in char().items() if name != drop))
    return str(tmp_path)


def test_characterisation_read_back(tmp_path):
    found = predict.read_char(char_folder(tmp_path), "slow", 125, 1.08, 3.0)
    assert found["a_n"] == pytest.approx(0.2)
    assert found["det_vp_15"] == pytest.approx(curve(0.25, 1.8)[15])


def test_characterisation_missing_a_figure_or_at_another_point_fails(tmp_path):
    with pytest.raises(predict.PredictError, match="no det_vrefp_3"):
        predict.read_char(char_folder(tmp_path, drop="det_vrefp_3"), "slow", 125, 1.08, 3.0)
    with pytest.raises(predict.PredictError, match="-40"):
        predict.read_char(str(tmp_path), "slow", -40, 1.08, 3.0)


def test_supplies_from_the_corners_file_and_a_missing_corner_fails(tmp_path):
    found = predict.supplies()
    assert found["slow"] == ("ss", 1.08, 3.0)
    assert found["fast"] == ("ff", 1.32, 3.6)
    bad = tmp_path / "corners.toml"
    bad.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\nparams = {vddio = 3.3}\n')
    with pytest.raises(predict.PredictError, match="no corner slow"):
        predict.supplies(str(bad))


# ---- the record and its table --------------------------------------------------------------

def record_row(corner="tt", move=1, model=(8, 8, 2, 2), mon=(8, 8, 2, 2), status="ok"):
    row = {"corner": corner, "process": corner, "temp": 27, "vdd": 1.2, "vddio": 3.3, "move": move, "status": status}
    if status != "ok":
        row["failure"] = "monitor: the run stopped"
        return row
    row.update({name: 0.5 for name in predict.CHAR})
    row.update(dv_mv=move * 40.0, sampled_n_count=8, sampled_p_count=8)
    for who, whole in (("model", model), ("mon", mon)):
        row.update({f"{who}_n_count": whole[0], f"{who}_p_count": whole[1], f"{who}_ncode": whole[2],
                    f"{who}_pcode": whole[3], f"{who}_n_count_analog": whole[0] - 0.5,
                    f"{who}_p_count_analog": whole[1] - 0.5})
    return row


def write(tmp_path, rows):
    out = io.StringIO()
    predict.write_csv(rows, out)
    path = tmp_path / "predict.csv"
    path.write_text(out.getvalue())
    return str(path)


def test_misses_are_counted_in_either_order(tmp_path):
    rows = [record_row(move=0), record_row(move=1, model=(9, 8, 3, 2)), record_row(move=-1, mon=(7, 8, 1, 2)),
            record_row(corner="slow", move=1, model=(12, 12, 6, 6), mon=(12, 12, 6, 7))]
    text, failed = predict.table(predict.read_csv(write(tmp_path, rows)))
    assert not failed
    assert "**3** of 4 points; at the moved laws 3 of 3" in text
    assert "n_count 2, p_count 0, ncode 2, pcode 1" in text
    assert "pcode 6 on the model, 7 on the monitor bench" in text
    assert text.count("| no |") == 3 and text.count("| yes |") == 1


def test_a_failed_run_is_listed_and_fails_the_table(tmp_path):
    rows = [record_row(move=0), record_row(move=1, status="failed")]
    text, failed = predict.table(predict.read_csv(write(tmp_path, rows)))
    assert failed
    assert "failed runs 1" in text
    assert "- Failed: tt at 27 C, move +1: monitor: the run stopped." in text
    assert "**0** of 1 points" in text


def test_record_missing_or_garbled_fails(tmp_path):
    with pytest.raises(predict.PredictError):
        predict.read_csv(str(tmp_path / "none.csv"))
    path = write(tmp_path, [record_row()])
    text = open(path).read()
    (tmp_path / "cut.csv").write_text(text.replace(",failure", ""))
    with pytest.raises(predict.PredictError, match="columns"):
        predict.read_csv(str(tmp_path / "cut.csv"))
    lines = text.splitlines()
    (tmp_path / "short.csv").write_text(lines[0] + "\n" + lines[1].rsplit(",", 3)[0] + "\n")
    with pytest.raises(predict.PredictError, match="columns"):
        predict.read_csv(str(tmp_path / "short.csv"))
    (tmp_path / "word.csv").write_text(text.replace(",8,8,", ",8,eight,", 1))
    with pytest.raises(predict.PredictError, match="not a number"):
        predict.read_csv(str(tmp_path / "word.csv"))
    (tmp_path / "status.csv").write_text(text.replace(",ok,", ",fine,"))
    with pytest.raises(predict.PredictError, match="neither ok nor failed"):
        predict.read_csv(str(tmp_path / "status.csv"))
    (tmp_path / "header.csv").write_text(lines[0] + "\n")
    with pytest.raises(predict.PredictError, match="no rows"):
        predict.read_csv(str(tmp_path / "header.csv"))


def test_table_command_exits_non_zero_on_a_failed_run_and_a_bad_file(tmp_path, capsys):
    assert predict.main(["predict.py", "table", write(tmp_path, [record_row(status="failed")])]) == 1
    assert "failed" in capsys.readouterr().out
    assert predict.main(["predict.py", "table", str(tmp_path / "none.csv")]) == 1
    assert predict.main(["predict.py", "run", "0"]) == 1
    assert predict.main(["predict.py"]) == 2


def test_a_deck_run_names_its_process_and_passives(tmp_path):
    slow = ("* run at ss, 1.08 V, 125 C, res wcs, cap wcs, hbt wcs\n.temp 125.0\n"
            ".param vdd=1.08\n.param vddio=3.0\n.param dvref=-0.0218\n")
    predict.check_point(slow, "run.sp", "slow", 125, 1.08, 3.0, -0.0218)
    # ss with typical passives is not the slow corner; nor is ff with its passives
    with pytest.raises(predict.PredictError, match="corner slow"):
        predict.check_point(slow.replace(", res wcs, cap wcs, hbt wcs", ""), "run.sp", "slow", 125, 1.08, 3.0, -0.0218)
    with pytest.raises(predict.PredictError, match="corner slow"):
        predict.check_point(slow.replace("run at ss", "run at ff"), "run.sp", "slow", 125, 1.08, 3.0, -0.0218)
    with pytest.raises(predict.PredictError, match="dvref"):
        predict.check_point(slow, "run.sp", "slow", 125, 1.08, 3.0, 0.0218)
