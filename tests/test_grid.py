"""Tests of the model's grid, mismatch and search measurements (model/grid.py)."""
import io
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import grid  # noqa: E402

LAW = (1.0, 0.5, 1e-3)


def row(a=0.2, amp=1.5, ref=1.2, off=0.0, temp=27, vddio=3.3, process="tt", slews=None):
    """A characterised point whose detectors follow amp (1 - (1 - a)^k) exactly."""
    r = {"corner": process, "process": process, "temp": temp, "vddio": vddio, "vdd": 1.2, "seed": 0, "status": "ok",
         "off_n": off, "off_p": off}
    for side in "np":   # the law the point was characterised with
        r[f"law_vref0{side}"], r[f"law_cv{side}"], r[f"law_kv{side}"] = LAW
    for side in "np":
        for k in range(grid.SHARES + 1):
            r[f"det_v{side}_{k}"] = amp * (1 - (1 - a) ** k)
            r[f"det_vref{side}_{k}"] = ref
    s = slews or {"sr": (1.0, 1.1, 1.2, 1.4), "sf": (0.9, 1.0, 1.1, 1.3)}
    for edge in ("sr", "sf"):
        for w, v in zip((0, 1, 2, 4), s[edge]):
            r[f"{edge}{w}"] = v
    for name in grid.PARAMS:
        r.setdefault(name, 0.5)
    return r


def test_count_known_answer():
    # 1.5 (1 - 0.8^k) passes 1.2 first at k = 8: v7 = 1.1854, v8 = 1.2483
    whole, analog, margin = grid.count(row(), "n", LAW)
    assert whole == 8
    assert analog == pytest.approx(7 + (1.2 - 1.185427) / (1.248342 - 1.185427), abs=1e-4)
    assert margin == pytest.approx(min(1.248342 - 1.2, 1.2 - 1.185427) * 1e3, abs=0.01)


def test_count_follows_the_trip_point_and_the_law():
    assert grid.count(row(off=0.06), "p", LAW)[0] == 9
    # a law 60 mV higher at this point moves the count as the trip point does
    higher = (LAW[0] + 0.06, LAW[1], LAW[2])
    assert grid.count(row(), "p", higher)[0] == 9
    # the law's temperature slope: at 127 C, k = 1 mV/C more raises the reference 100 mV
    hot = row(temp=127)
    assert grid.count(hot, "n", (LAW[0], LAW[1], 2e-3))[0] == grid.count(row(ref=1.3), "n", LAW)[0]
    # and its supply slope: at 3.6 V, c = 0.5 more raises it 150 mV
    high = row(vddio=3.6)
    assert grid.count(high, "n", (LAW[0], 1.0, LAW[2]))[0] == grid.count(row(ref=1.35), "n", LAW)[0]
    # a point characterised with another law is moved by the difference of the two
    other = row(ref=1.25)
    other["law_vref0n"] = LAW[0] + 0.05
    assert grid.count(other, "n", LAW)[0] == grid.count(row(), "n", LAW)[0]


def test_count_never_is_a_miss():
    assert grid.count(row(amp=1.0), "n", LAW)[0] == grid.MISS


def test_code_rules():
    thr = [7, 8, 9, 10, 11, 12, 13]
    assert grid.code(7, thr) == 1
    assert grid.code(6, thr) == 0
    assert grid.code(13, thr) == 7
    assert grid.code(1, thr) == 7      # fired before count 2
    assert grid.code(16, thr) == 7     # never fired
    assert grid.code(9, [3, 5, 6, 7, 9, 12, 15]) == 5


def test_slew_superposition_known_answer():
    r = row()
    assert grid.slew(r, "sr", 0) == pytest.approx(1.0)
    assert grid.slew(r, "sr", 3) == pytest.approx(1.0 + 0.1 + 0.2)
    assert grid.slew(r, "sf", 6) == pytest.approx(0.9 + 0.2 + 0.4)
    assert grid.slew(r, "sr", 7) == pytest.approx(1.0 + 0.1 + 0.2 + 0.4)


def test_ratio_picks_extremes_in_either_order():
    points = [{"rise": 1.0, "fall": 1.5}, {"rise": 1.2, "fall": 0.75}]
    assert grid.ratio(points, ("rise", "fall"))[0] == pytest.approx(2.0)
    assert grid.ratio(points[::-1], ("rise", "fall"))[0] == pytest.approx(2.0)


def test_design_law_reads_refs():
    text = open(os.path.join(ROOT, "benches", "refs.spice")).read()
    law = grid.design_law()
    for side in "np":
        assert f"vref0{side}={law[side][0]:g}" in text
        assert f"cv{side}={law[side][1]:g}" in text
        assert f"kv{side}={law[side][2] * 1e3:g}m" in text


def test_csv_round_trip_and_refusals(tmp_path):
    rows = [row(), dict(row(process="ff"), status="miss")]
    out = io.StringIO()
    grid.write_csv(rows, out)
    path = tmp_path / "g.csv"
    path.write_text(out.getvalue())
    back = grid.read_csv(str(path))
    assert back[0]["det_vn_8"] == pytest.approx(rows[0]["det_vn_8"], rel=1e-5)
    assert back[1]["status"] == "miss"
    garbled = out.getvalue().replace(f"{rows[0]['det_vp_3']:.6g}", "x1", 1)
    path.write_text(garbled)
    with pytest.raises(grid.GridError, match="not a number"):
        grid.read_csv(str(path))
    path.write_text("corner,process\ntt,tt\n")
    with pytest.raises(grid.GridError, match="columns"):
        grid.read_csv(str(path))


def test_csv_written_before_vsq_reads_the_two_parameter_detector(tmp_path):
    out = io.StringIO()
    grid.write_csv([dict(row(), vsq_n=0.67, vsq_p=2.1)], out)
    header, line = out.getvalue().splitlines()
    assert "vsq_n" in header.split(",") and "vsq_p" in header.split(",")
    (tmp_path / "g.csv").write_text(out.getvalue())
    back = grid.read_csv(str(tmp_path / "g.csv"))
    assert back[0]["vsq_n"] == pytest.approx(0.67) and back[0]["vsq_p"] == pytest.approx(2.1)
    # the same file without the two columns: each row reads vsq = 0
    names, values = header.split(","), line.split(",")
    keep = [i for i, name in enumerate(names) if name not in ("vsq_n", "vsq_p")]
    (tmp_path / "old.csv").write_text(",".join(names[i] for i in keep) + "\n" + ",".join(values[i] for i in keep) + "\n")
    old = grid.read_csv(str(tmp_path / "old.csv"))
    assert old[0]["vsq_n"] == 0.0 and old[0]["vsq_p"] == 0.0
    assert old[0]["a_n"] == back[0]["a_n"]
    # one of the two columns missing, a garbled or a missing value: refused
    one = [i for i, name in enumerate(names) if name != "vsq_p"]
    (tmp_path / "one.csv").write_text(",".join(names[i] for i in one) + "\n" + ",".join(values[i] for i in one) + "\n")
    with pytest.raises(grid.GridError, match="columns"):
        grid.read_csv(str(tmp_path / "one.csv"))
    (tmp_path / "word.csv").write_text(header + "\n" + line.replace(",0.67,", ",abc,", 1) + "\n")
    with pytest.raises(grid.GridError, match="not a number"):
        grid.read_csv(str(tmp_path / "word.csv"))
    (tmp_path / "nan.csv").write_text(header + "\n" + line.replace(",0.67,", ",nan,", 1) + "\n")
    with pytest.raises(grid.GridError, match="not a number"):
        grid.read_csv(str(tmp_path / "nan.csv"))
    (tmp_path / "short.csv").write_text(header + "\n" + line.rsplit(",", 2)[0] + "\n")
    with pytest.raises(grid.GridError, match="columns"):
        grid.read_csv(str(tmp_path / "short.csv"))


def equation_row(a, amp, vsq, frac, process="ss"):
    """A point whose detectors follow the model's equation exactly, with the
    reference frac of the way from share 11 to share 12 (sampled count 12)."""
    v = [0.0]
    for _ in range(grid.SHARES):
        v.append(v[-1] + a * (amp - v[-1]) ** 2 / (vsq + amp - v[-1]))
    r = row(process=process, ref=v[11] + frac * (v[12] - v[11]))
    for side in "np":
        for k in range(grid.SHARES + 1):
            r[f"det_v{side}_{k}"] = v[k]
    return r


def test_detector_fits_count_known_answers_in_either_order():
    # slow's det_n: the two-parameter curve lies under the samples at share 12 and
    # passes a reference half way from share 11 to 12 one share late; the model's
    # equation does not. A reference 0.2 of the way is passed by both at 12.
    late, near = equation_row(0.29, 1.23, 0.67, 0.5), equation_row(0.29, 1.23, 0.67, 0.2, process="tt")
    for rows in ([late, near], [near, late]):
        found = grid.detector_fits(rows)
        by = {(f["row"]["process"], f["side"]): f for f in found}
        assert by[("ss", "n")]["sampled"] == 12 and by[("ss", "n")]["count"] == {"two": 13, "model": 12}
        assert by[("tt", "n")]["count"] == {"two": 12, "model": 12}
        assert by[("ss", "p")]["rms"]["model"] < 1e-3 < 1 < by[("ss", "p")]["rms"]["two"]
    text, missed = grid.fits_table([late, near])
    assert not missed
    assert "two-parameter curve A (1 - (1 - a)^k): **2** of 4 counts differ from the sampled count (2 late, 0 early)" in text
    assert "**0** of 4 counts differ" in text
    assert "| ss 27 C 3.30 V core 1.20 V | det_n | 12 | 13 |" in text


def test_detector_fits_refuse_samples_that_fit_no_detector():
    bad = equation_row(0.29, 1.23, 0.67, 0.5)
    bad["det_vp_5"] = bad["det_vp_4"]
    with pytest.raises(grid.GridError, match="det_p at ss 27 C"):
        grid.detector_fits([bad])
    with pytest.raises(grid.GridError, match="no characterised point"):
        grid.detector_fits([dict(bad, status="miss")])


def test_missing_folder_fails(tmp_path):
    with pytest.raises(grid.GridError):
        grid.parse(str(tmp_path))


def test_threshold_file_reads_and_refuses_a_garbled_one(tmp_path):
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import gen_thresholds
    good = tmp_path / "t.txt"
    good.write_text("thr_n = 6 7 8 10 11 12 13\nthr_p = 6 7 8 9 10 11 12\ntypical_n = 2\ntypical_p = 3\n")
    n, p, typical = gen_thresholds.read_thresholds(str(good))
    assert n == [6, 7, 8, 10, 11, 12, 13] and p == [6, 7, 8, 9, 10, 11, 12] and typical == {"n": 2, "p": 3}
    bad = tmp_path / "b.txt"
    bad.write_text("thr_n = 6 7 8 10 11 12\nthr_p = 6 7 8 9 10 11 12\ntypical_n = 2\ntypical_p = 3\n")
    with pytest.raises(SystemExit):
        gen_thresholds.read_thresholds(str(bad))
    bad.write_text("thr_n = 6 7 8 10 11 12 13\nthr_p = 6 7 8 9 10 11 12\ntypical_n = 2\n")
    with pytest.raises(SystemExit):
        gen_thresholds.read_thresholds(str(bad))


def test_mismatch_table_counts_draws_far_from_nominal():
    design = grid.design_law()

    def draw(ref, seed):
        r = row(ref=ref)
        r["seed"] = seed
        for side in "np":
            r[f"law_vref0{side}"], r[f"law_cv{side}"], r[f"law_kv{side}"] = design[side]
        return r

    # 1.5 (1 - 0.8^k) passes 1.2 at share 8 and 1.32 at share 10: with the design's
    # thresholds, the first within a step of tt's code and the second two or more away
    typical, thresholds = grid.design_typical(), grid.design_thresholds()
    for side in "np":
        assert abs(grid.code(8, thresholds[side]) - typical[side]) <= 1
        assert abs(grid.code(10, thresholds[side]) - typical[side]) >= 2
    text, missed = grid.mismatch_table([draw(1.2, 1), draw(1.32, 2), dict(draw(1.2, 3), status="miss")])
    assert "Draws with a code more than one step from nominal: **1**." in text
    assert "seed 3 failed" in text and missed
    text, missed = grid.mismatch_table([draw(1.32, 2), draw(1.2, 1)])
    assert "Draws with a code more than one step from nominal: **1**." in text and not missed
