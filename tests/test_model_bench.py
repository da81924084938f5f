"""Tests of the model bench's measurements (model/model_bench.py) and of the
model itself (model/ustslew_model.sv through model/ustslew_run.sv in Icarus)."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import model_bench as mb  # noqa: E402


def curve(a, amp, shares=15):
    return [amp * (1 - (1 - a) ** k) for k in range(shares + 1)]


def recursion(a, amp, vsq, shares=15):
    """The model's equation written out here: Cp charged from v in square law ends
    (amp - v) vsq / (vsq + amp - v) under amp; a of Cp's lead over v is shared."""
    v = [0.0]
    for _ in range(shares):
        cp = amp - (amp - v[-1]) * vsq / (vsq + amp - v[-1])
        v.append(v[-1] + a * (cp - v[-1]))
    return v


# ---- the detector's equation ------------------------------------------------------

def test_share_known_answers():
    # from reset: Cp ends 1.5 * 0.5 / 2.0 = 0.375 V under 1.5 V, and 0.3 of 1.125 V is shared
    assert mb.share(0.0, 0.3, 1.5, 0.5) == pytest.approx(0.3375, abs=1e-12)
    # from 1.0 V: Cp ends 0.5 * 0.5 / 1.0 = 0.25 V under 1.5 V; 0.3 of 0.25 V is shared
    assert mb.share(1.0, 0.3, 1.5, 0.5) == pytest.approx(1.075, abs=1e-12)
    # vsq = 0: Cp charged to A, the two-parameter step
    assert mb.share(1.0, 0.3, 1.5, 0.0) == pytest.approx(1.15, abs=1e-12)
    assert mb.curve(0.3, 1.5, 0.5, 15) == pytest.approx(recursion(0.3, 1.5, 0.5), abs=1e-12)
    assert mb.curve(0.2, 1.5, 0.0, 15) == pytest.approx(curve(0.2, 1.5), abs=1e-12)


# ---- the detector fit ----------------------------------------------------------

def test_fit_recovers_a_and_A_of_an_exact_curve():
    samples = curve(0.2, 1.5)
    fit = mb.fit_detector(samples, [1.2] * 16, 0.0)
    assert fit["a"] == pytest.approx(0.2, abs=1e-4)
    assert fit["amp"] == pytest.approx(1.5, abs=1e-4)
    assert fit["vsq"] == pytest.approx(0.0, abs=1e-4)
    assert fit["a_two"] == pytest.approx(0.2, abs=1e-6) and fit["amp_two"] == pytest.approx(1.5, abs=1e-6)
    # 1.5 (1 - 0.8^k) passes 1.2 first at k = 8 (0.8^8 = 0.168 < 0.2 < 0.8^7 = 0.21)
    assert fit["first"] == 8
    assert fit["shares"] == 8
    assert fit["rms_mv"] == pytest.approx(0.0, abs=1e-6)
    assert fit["rms_two_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("a, amp", [(0.12, 1.1), (0.262, 1.51), (0.35, 2.0)])
def test_fit_known_answers_catch_a_factor_of_two_or_a_swap(a, amp):
    fit = mb.fit_detector(curve(a, amp), [0.8 * amp] * 16, 0.0)
    assert abs(fit["a"] - a) < 1e-4      # not 1 - a, not 2 a
    assert abs(fit["amp"] - amp) < 1e-4  # not 2 A, not A / 2


# a, A, vsq near the grid's (det_n at ff -40 C, det_p at ss 125 C) and between
@pytest.mark.parametrize("a, amp, vsq", [(0.276, 1.19, 0.2), (0.29, 1.23, 0.67), (0.306, 1.95, 2.1), (0.25, 1.6, 1.0)])
def test_fit_recovers_the_equations_three_parameters(a, amp, vsq):
    samples = recursion(a, amp, vsq)
    ref = 0.5 * (samples[9] + samples[10])   # first over at share 10
    fit = mb.fit_detector(samples, [ref] * 16, 0.0)
    assert fit["first"] == 10
    assert abs(fit["a"] - a) < 1e-4
    assert abs(fit["amp"] - amp) < 1e-4
    assert abs(fit["vsq"] - vsq) < 1e-4      # not 2 vsq, vsq / 2 or 0
    assert fit["rms_mv"] < 1e-4
    # the two-parameter curve can't follow it: it lies under the sample where the count is decided
    assert fit["rms_two_mv"] > 0.1
    assert abs(fit["err_over_mv"]) < 1e-4


def test_fit_parameters_in_either_order_are_told_apart():
    # vsq doubled, halved, or A and vsq swapped give other curves that the fit tells apart
    base = mb.fit_detector(recursion(0.29, 1.23, 0.67), [1.0] * 16, 0.0)
    for a, amp, vsq in ((0.29, 1.23, 1.34), (0.29, 1.23, 0.335), (0.29, 0.67, 1.23)):
        samples = recursion(a, amp, vsq)
        other = mb.fit_detector(samples, [0.8 * samples[15]] * 16, 0.0)
        assert abs(other["vsq"] - base["vsq"]) > 0.1 or abs(other["amp"] - base["amp"]) > 0.1
        assert abs(other["vsq"] - vsq) < 1e-4 and abs(other["amp"] - amp) < 1e-4


def test_fit_refuses_a_garbled_sample():
    samples = recursion(0.29, 1.23, 0.67)
    samples[4] = float("nan")
    with pytest.raises(mb.BenchError, match="does not raise"):
        mb.fit_detector(samples, [1.0] * 16, 0.0)
    samples[4] = samples[3]
    samples[0] = float("nan")
    with pytest.raises(mb.BenchError, match="not a detector in reset"):
        mb.fit_detector(samples, [1.0] * 16, 0.0)


def test_fit_uses_every_share_up_to_the_first_over_and_none_after():
    samples = curve(0.2, 1.5)
    # shares after the first over (8) are not the product's: moving them moves nothing
    late = samples[:9] + [v + 0.3 for v in samples[9:]]
    fit = mb.fit_detector(late, [1.2] * 16, 0.0)
    assert fit["a"] == pytest.approx(0.2, abs=1e-4) and fit["amp"] == pytest.approx(1.5, abs=1e-4)
    # share 1 is: 10 mV on it moves the fit and gives it an error
    early = list(samples)
    early[1] += 0.01
    moved = mb.fit_detector(early, [1.2] * 16, 0.0)
    assert abs(moved["a"] - 0.2) > 1e-4
    assert moved["rms_mv"] > 1.0


def test_fit_is_least_squares_with_its_rms():
    # a curve with a bend: no curve goes through every share, so the fit's rms is
    # the rms of its errors over shares 1 to the first over, and no nearby a, A
    # does better
    samples = [0.0] + [v + 0.01 * (k < 5) for k, v in enumerate(recursion(0.25, 1.3, 0.4)[1:], 1)]
    fit = mb.fit_detector(samples, [1.0] * 16, 0.002)
    shares = range(1, fit["first"] + 1)

    def sse(a, amp, vsq):
        v = recursion(a, amp, vsq)
        return sum((samples[k] - v[k]) ** 2 for k in shares)

    best = sse(fit["a"], fit["amp"], fit["vsq"])
    assert fit["vsq"] > 0.01
    assert fit["rms_mv"] == pytest.approx(1e3 * (best / len(shares)) ** 0.5, rel=1e-9)
    assert fit["rms_mv"] > 1.0
    for step in ((1e-3, 0, 0), (-1e-3, 0, 0), (0, 1e-3, 0), (0, -1e-3, 0), (0, 0, 1e-3), (0, 0, -1e-3)):
        assert sse(fit["a"] + step[0], fit["amp"] + step[1], fit["vsq"] + step[2]) > best
    # and the two-parameter curve's rms is its own least squares
    two = sum((samples[k] - fit["amp_two"] * (1 - (1 - fit["a_two"]) ** k)) ** 2 for k in shares)
    assert fit["rms_two_mv"] == pytest.approx(1e3 * (two / len(shares)) ** 0.5, rel=1e-9)
    assert fit["rms_two_mv"] > fit["rms_mv"]
    first = fit["first"]
    v = recursion(fit["a"], fit["amp"], fit["vsq"])
    for k, name in ((first - 1, "err_under_mv"), (first, "err_over_mv")):
        assert fit[name] == pytest.approx(1e3 * (v[k] - samples[k]), abs=1e-9)


def test_fit_counts_against_reference_plus_trip_point():
    samples = curve(0.2, 1.5)
    # share 8 lies 0.0482 V over 1.2; a trip point 60 mV up moves the count to 9
    assert mb.fit_detector(samples, [1.2] * 16, 0.0)["first"] == 8
    assert mb.fit_detector(samples, [1.2] * 16, 0.06)["first"] == 9
    assert mb.fit_detector(samples, [1.2] * 16, 0.06)["shares"] == 9
    # at least shares 1 to 4 (one more than the parameters), even when the count is decided sooner
    assert mb.fit_detector(samples, [0.5] * 16, 0.0)["first"] == 2
    assert mb.fit_detector(samples, [0.5] * 16, 0.0)["shares"] == 4


def test_fit_refuses_a_detector_not_in_reset():
    samples = curve(0.2, 1.5)
    samples[0] = 0.3
    with pytest.raises(mb.BenchError, match="not a detector in reset"):
        mb.fit_detector(samples, [1.2] * 16, 0.0)


def test_fit_refuses_a_detector_that_never_passes():
    with pytest.raises(mb.BenchError, match="never passes"):
        mb.fit_detector(curve(0.2, 1.0), [1.2] * 16, 0.0)


def test_fit_refuses_shares_that_do_not_rise():
    samples = curve(0.2, 1.5)
    samples[5] = samples[4]   # a share that moved nothing
    with pytest.raises(mb.BenchError, match="fit no curve"):
        mb.fit_detector(samples, [1.2] * 16, 0.0)


def test_fit_refuses_shares_that_bend_the_wrong_way():
    # rising ever faster: no curve A (1 - (1 - a)^k) with 0 < a < 1 fits better than a line
    samples = [0.02 * k * k for k in range(16)]
    with pytest.raises(mb.BenchError, match="fit no curve"):
        mb.fit_detector(samples, [1.2] * 16, 0.0)
    # a line: the least error at a -> 0
    with pytest.raises(mb.BenchError, match="fit no curve"):
        mb.fit_detector([0.1 * k for k in range(16)], [1.2] * 16, 0.0)


# ---- the trip point ----------------------------------------------------------------

def trip_waves(offset, steps=20):
    """Clock edges every 50 ns from 330 ns; the node 1.5 mV higher each cycle from
    15 mV under the reference; the latch rises 3 ns after the first edge where the
    node is above reference + offset."""
    time, clock, node, ref, latch = [], [], [], [], []
    fired = None
    for k in range(steps):
        t_edge = 330e-9 + 50e-9 * k
        level = 1.0 - 0.015 + 0.0015 * k
        if fired is None and level - 1.0 > offset:
            fired = t_edge + 3e-9
        for dt, clk in ((-20e-9, 0.0), (-0.1e-9, 0.0), (0.1e-9, 3.0), (2.9e-9, 3.0), (3.1e-9, 3.0), (20e-9, 3.0)):
            t = t_edge + dt
            time.append(t)
            clock.append(clk)
            node.append(level)
            ref.append(1.0)
            latch.append(3.0 if fired is not None and t > fired else 0.0)
    cols = {"t": time, "cmp_clk2": clock, "tn": node, "vrefn2": ref, "cn2": latch}
    return time, cols


@pytest.mark.parametrize("offset", [0.0021, -0.0047])
def test_trip_point_known_answer_and_sign(offset):
    time, cols = trip_waves(offset)
    off, tdec, half = mb.trip(time, cols, 3.0, "tn", "vrefn2", "cn2", "cmp_clk2")
    assert abs(off - offset) <= half + 1e-9
    assert half == pytest.approx(0.00075, rel=1e-6)
    assert tdec == pytest.approx(3e-9, abs=0.3e-9)


def test_trip_point_refuses_a_comparator_that_never_decides():
    time, cols = trip_waves(0.1)
    with pytest.raises(mb.BenchError, match="never decided"):
        mb.trip(time, cols, 3.0, "tn", "vrefn2", "cn2", "cmp_clk2")


def test_trip_point_refuses_a_ramp_that_starts_above_it():
    time, cols = trip_waves(-0.05)
    with pytest.raises(mb.BenchError, match="first edge"):
        mb.trip(time, cols, 3.0, "tn", "vrefn2", "cn2", "cmp_clk2")


# ---- slew and the error ----------------------------------------------------------

def test_slew_known_answer():
    # a rise of 3 V in 2 ns: 20-80% of 3 V (1.8 V) in 1.2 ns, 1.5 V/ns
    time = [0, 1e-9, 3e-9, 4e-9]
    pad = [0, 0, 3.0, 3.0]
    assert mb.slew_between(time, pad, 3.0, 0, 4e-9, True) == pytest.approx(1.5, rel=1e-9)
    fall = [3.0, 3.0, 0, 0]
    assert mb.slew_between(time, fall, 3.0, 0, 4e-9, False) == pytest.approx(1.5, rel=1e-9)
    with pytest.raises(mb.BenchError):
        mb.slew_between(time, pad, 3.0, 0, 4e-9, False)   # no falling edge there


def test_error_takes_the_worse_edge_in_either_order():
    transistors = {"rise": 1.0, "fall": 1.25}
    assert mb.error_pct({"rise": 1.1, "fall": 1.25}, transistors) == pytest.approx(10.0)
    assert mb.error_pct({"rise": 1.0, "fall": 1.0}, transistors) == pytest.approx(20.0)
    assert mb.error_pct({"rise": 0.9, "fall": 1.3}, transistors) == pytest.approx(10.0)
    assert mb.error_pct({"rise": 1.02, "fall": 1.5}, transistors) == pytest.approx(20.0)


def test_error_refuses_a_missing_transistor_slew():
    with pytest.raises(mb.BenchError):
        mb.error_pct({"rise": 1.0, "fall": 1.0}, {"rise": 0.0, "fall": 1.0})


# ---- the thresholds and the decks --------------------------------------------------

def ties(thr_n, thr_p, drop=None):
    lines = []
    for side, values in (("n", thr_n), ("p", thr_p)):
        bits = [(v >> b) & 1 for v in values for b in range(4)]
        for i, bit in enumerate(bits):
            if (side, i) != drop:
                lines.append(f"Rthr_{side}{i} thr_{side}{i} {'vdd' if bit else 'vss'} 10000")
    return "\n".join(lines) + "\n"


def test_thresholds_read_as_words():
    words = mb.thresholds(ties([7, 8, 9, 10, 11, 12, 13], [3, 5, 6, 7, 9, 12, 15]))
    assert words["n"] == 0xDCBA987
    assert words["p"] == 0xFC97653


def test_thresholds_refuse_a_missing_tie():
    with pytest.raises(mb.BenchError, match="all 28"):
        mb.thresholds(ties([7, 8, 9, 10, 11, 12, 13], [7, 8, 9, 10, 11, 12, 13], drop=("p", 5)))


def test_design_thresholds_file_reads():
    assert mb.thresholds()["n"] > 0


def test_deck_drops_the_netlists_cells_and_keeps_other_includes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt det_n a b\n.ends\n.subckt det_p a b\n.ends\n.subckt cmp a b\n.ends\n.subckt nol_gen a\n.ends\n")
    text = mb.deck("model_mon", str(tmp_path), "/h/header.spice", str(netlist))
    assert text.splitlines()[1] == ".include /h/header.spice"
    assert "../cells/det_n.spice" not in text
    assert f".include {os.path.join(ROOT, 'benches', 'refs.spice')}" in text


def test_deck_keeps_a_cell_the_netlist_lacks_and_refuses_a_missing_file(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt det_n a b\n.ends\n")
    text = mb.deck("model_mon", str(tmp_path), "/h/header.spice", str(netlist))
    assert os.path.join(ROOT, "cells", "cmp.spice") in text
    with pytest.raises(FileNotFoundError):
        mb.deck("no_such_bench", str(tmp_path), "/h/header.spice", str(netlist))


def test_bench_fails_without_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDDIO"):
        monkeypatch.delenv(name, raising=False)
    assert mb.main(["model_bench.py"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# ---- the model in Icarus -------------------------------------------------------------

PARAMS = {"a_n": 0.16, "amp_n": 1.25, "vsq_n": 0.0, "a_p": 0.2, "amp_p": 1.6, "vsq_p": 0.0, "vref_n": 1.086, "vref_p": 1.368,
          "off_n": 0.001, "off_p": 0.001, "tdec_n": 5, "tdec_p": 5,
          "sr0": 0.8, "sr1": 0.9, "sr2": 1.0, "sr4": 1.2, "sf0": 0.7, "sf1": 0.8, "sf2": 0.95, "sf4": 1.3,
          # the VDDIO comparison trips at (0.8125 - 0.0) / 0.25 = 3.25 V; 3.6 V is high
          "vio_beta": 0.25, "vio_ref": 0.8125, "vio_off": 0.0, "vddio": 3.6}


def test_model_counts_codes_and_slew(tmp_path):
    found = mb.run_model(dict(PARAMS), str(tmp_path), {"n": 0xDCBA987, "p": 0xDCBA987})
    # det_n: 1.25 (1 - 0.84^k) passes 1.087 first at k = 12 (0.84^11 = 0.147, 0.84^12 = 0.123, 0.13 wanted)
    assert found["model_n_count"] == 12
    # det_p: 1.6 (1 - 0.8^k) passes 1.369 first at k = 9 (0.8^8 = 0.168, 0.8^9 = 0.134, 0.1444 wanted)
    assert found["model_p_count"] == 9
    # thresholds 7..13: count 12 reaches six, count 9 three
    assert found["model_ncode"] == 6
    assert found["model_pcode"] == 3
    # a count N latches at the (N + 2)th edge; done when both have latched
    assert found["model_latch_cycles"] == 14
    assert found["model_vio_lo"] == 0
    # rise from pcode 3 = legs 1 and 2: 0.8 + 0.1 + 0.2; fall from ncode 6 = legs 2 and 4: 0.7 + 0.25 + 0.6
    assert found["model_slew_rise_vns"] == pytest.approx(1.1, rel=1e-6)
    assert found["model_slew_fall_vns"] == pytest.approx(1.55, rel=1e-6)
    # the detectors at each evaluation: the first sees no share, the k-th k shares
    assert found["model_vn_0"] == 0.0
    assert found["model_vn_1"] == pytest.approx(0.16 * 1.25, abs=1e-6)
    assert found["model_vp_9"] == pytest.approx(1.6 * (1 - 0.8 ** 9), abs=1e-6)
    assert found["model_vn_12"] == pytest.approx(1.25 * (1 - 0.84 ** 12), abs=1e-6)


def test_model_stops_on_a_missing_parameter(tmp_path):
    binary = tmp_path / "run.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [os.path.join(ROOT, f) for f in mb.RTL], check=True)
    args = [f"+{k}={v}" for k, v in PARAMS.items() if k != "off_p"] + ["+thr_n=dcba987", "+thr_p=dcba987"]
    ran = subprocess.run(["vvp", "-n", str(binary)] + args, capture_output=True, text=True)
    assert ran.returncode != 0
    assert "off_p" in ran.stdout + ran.stderr


def test_model_follows_the_equation_with_vsq(tmp_path):
    params = dict(PARAMS, a_n=0.29, amp_n=1.23, vsq_n=0.67, vref_n=0.98, a_p=0.306, amp_p=1.95, vsq_p=2.1, vref_p=1.37)
    found = mb.run_model(params, str(tmp_path), {"n": 0xDCBA987, "p": 0xDCBA987})
    vn, vp = recursion(0.29, 1.23, 0.67), recursion(0.306, 1.95, 2.1)
    # first share by hand: 0.29 * 1.23^2 / (0.67 + 1.23) = 0.230916; 0.306 * 1.95^2 / (2.1 + 1.95) = 0.287300
    assert found["model_vn_1"] == pytest.approx(0.230916, abs=2e-6)
    assert found["model_vp_1"] == pytest.approx(0.287300, abs=2e-6)
    for k in range(1, 12):
        assert found[f"model_vn_{k}"] == pytest.approx(vn[k], abs=2e-6)
        assert found[f"model_vp_{k}"] == pytest.approx(vp[k], abs=2e-6)
    # the count is the first share over vref + off: with vsq its curve rises more slowly
    n_count = next(k for k in range(1, 16) if vn[k] > 0.981)
    p_count = next(k for k in range(1, 16) if vp[k] > 1.371)
    assert found["model_n_count"] == n_count
    assert found["model_p_count"] == p_count
    assert n_count > next(k for k in range(1, 16) if curve(0.29, 1.23)[k] > 0.981)


@pytest.mark.parametrize("value", ["abc", "", "0.5x", "1e", "nan"])
def test_model_stops_on_a_garbled_parameter(tmp_path, value):
    binary = tmp_path / "run.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [os.path.join(ROOT, f) for f in mb.RTL], check=True)
    args = [f"+{k}={v}" for k, v in PARAMS.items() if k != "vsq_p"] + [f"+vsq_p={value}", "+thr_n=dcba987", "+thr_p=dcba987"]
    ran = subprocess.run(["vvp", "-n", str(binary)] + args, capture_output=True, text=True)
    assert ran.returncode != 0
    assert "vsq_p" in ran.stdout + ran.stderr
    assert "model_n_count" not in ran.stdout


def test_run_model_refuses_a_missing_or_garbled_parameter(tmp_path):
    params = dict(PARAMS)
    del params["vsq_n"]
    with pytest.raises(mb.BenchError, match="vsq_n is missing"):
        mb.run_model(params, str(tmp_path), {"n": 0xDCBA987, "p": 0xDCBA987})
    with pytest.raises(mb.BenchError, match="vsq_p .* not a number"):
        mb.run_model(dict(PARAMS, vsq_p=float("nan")), str(tmp_path), {"n": 0xDCBA987, "p": 0xDCBA987})


# ---- the VDDIO step ------------------------------------------------------------------

@pytest.mark.parametrize("vddio, off, step", [
    (3.0, 0.0, 1),     # 0.25 * 3.0 = 0.75 under 0.8125: low, one step up
    (3.2, 0.0, 1),     # 0.80 under 0.8125
    (3.3, 0.0, 0),     # 0.825 over it: high, no step
    (3.6, 0.0, 0),
    (3.0, 0.07, 0),    # the trip moved up 70 mV: 0.82 over 0.8125 (not under: a sign caught)
    (3.3, -0.02, 1),   # and down 20 mV: 0.805 under it
])
def test_vddio_step_moves_the_codes_by_one_at_low_vddio_only(tmp_path, vddio, off, step):
    found = mb.run_model(dict(PARAMS, vddio=vddio, vio_off=off), str(tmp_path), {"n": 0xDCBA987, "p": 0xDCBA987})
    assert found["model_vio_lo"] == step
    # the counts do not move; the codes of counts 12 and 9 (6 and 3) move by the step
    assert found["model_n_count"] == 12 and found["model_p_count"] == 9
    assert found["model_ncode"] == 6 + step
    assert found["model_pcode"] == 3 + step
    # rise from pcode 3 (legs 1, 2) or 4 (leg 4); fall from ncode 6 (legs 2, 4) or 7 (all)
    assert found["model_slew_rise_vns"] == pytest.approx(1.2 if step else 1.1, rel=1e-6)
    assert found["model_slew_fall_vns"] == pytest.approx(1.65 if step else 1.55, rel=1e-6)


def test_vddio_step_keeps_code_7_and_the_divider_ratio_counts(tmp_path):
    # thresholds all 0: every count reaches seven, code 7, and a step leaves 7
    found = mb.run_model(dict(PARAMS, vddio=3.0), str(tmp_path), {"n": 0, "p": 0})
    assert found["model_vio_lo"] == 1
    assert found["model_ncode"] == 7 and found["model_pcode"] == 7
    # the ratio doubled: 0.5 * 3.0 = 1.5 over 0.8125, no step (a factor of 2 caught)
    found = mb.run_model(dict(PARAMS, vddio=3.0, vio_beta=0.5), str(tmp_path), {"n": 0xDCBA987, "p": 0xDCBA987})
    assert found["model_vio_lo"] == 0 and found["model_ncode"] == 6


def test_vio_values_read_from_the_log():
    text = ("vio_beta            =  2.500000e-01\n"
            "vio_ref             =  8.125000e-01\n")
    assert mb.vio_values(text) == {"vio_beta": 0.25, "vio_ref": 0.8125}


@pytest.mark.parametrize("text, what", [
    ("vio_beta = 0.25\n", "no 'vio_ref = value'"),
    ("", "no 'vio_beta = value'"),
    ("vio_beta = 0.25\nvio_ref = failed\nvio_off = 0\n", "vio_ref .* not a number"),
    ("vio_beta = 0.25\nvio_ref = nan\nvio_off = 0\n", "vio_ref .* not one finite number"),
    ("vio_beta = 0.25\nvio_beta = 0.26\nvio_ref = 0.8\nvio_off = 0\n", "vio_beta .* not one finite number"),
])
def test_vio_values_refuse_a_missing_or_garbled_value(text, what):
    with pytest.raises(mb.BenchError, match=what):
        mb.vio_values(text)


def test_characterisation_without_the_vddio_comparison_fails(tmp_path):
    # a model_mon log as the deck prints it today: no vio_* lines
    (tmp_path / "run.log").write_text("tl_vdd = 1.2\n")
    with pytest.raises(mb.BenchError, match="printed no 'vio_beta = value'"):
        mb.characterise_vddio(str(tmp_path))
    with pytest.raises(mb.BenchError, match="missing"):
        mb.characterise_vddio(str(tmp_path / "nowhere"))
    params = dict(PARAMS)
    del params["vio_ref"]
    with pytest.raises(mb.BenchError, match="vio_ref is missing"):
        mb.run_model(params, str(tmp_path), {"n": 0xDCBA987, "p": 0xDCBA987})
