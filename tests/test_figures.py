"""Tests of benches/figures.py on waveforms with known answers.

Each case builds a small run folder (a run log with the timeline and a wrdata
file) from piecewise-linear signals whose figures are known by construction.
"""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import figures  # noqa: E402

VDD, VDDIO = 1.2, 3.3
STEP = 20e-12
PATTERN = [0, 0, 0, 1, 0, 1, 1, 1, 0, 1, 0, 0]


def pad_wave(start, ui, bits, delay, rise_vns, fall_vns, weak=None, weak_level=None):
    """The pad: linear edges of the given slews, delayed from DOUT; bit `weak` turns at `weak_level`."""
    events = []  # (time, target)
    level = 0.0
    for i, bit in enumerate(bits):
        target = VDDIO if bit else 0.0
        if i == weak:
            target = weak_level
        events.append((start + i * ui + delay, target))
    def value(t):
        v = 0.0
        for moment, target in events:
            if t < moment:
                break
            slope = (rise_vns if target > v else fall_vns) * 1e9
            v_end = target
            reach = moment + abs(v_end - v) / slope
            if t >= reach:
                v = v_end
            else:
                v = v + (t - moment) * slope * (1 if target > v else -1)
                break
        return v
    return value


def step(at, high=VDD, low=0.0):
    return lambda t: high if t >= at else low


def clock(period, first):
    return lambda t: VDD if t >= first and ((t - first) % period) < period / 2 else 0.0


def build(folder, signals, timeline, stop):
    n = int(stop / STEP) + 1
    times = [i * STEP for i in range(n)]
    names = list(signals)
    with open(os.path.join(folder, "data.tmp"), "w") as out:
        out.write(" ".join(["time", *names]) + "\n")
        for t in times:
            out.write(" ".join([f"{t:.6e}", *(f"{signals[name](t):.6e}" for name in names)]) + "\n")
    with open(os.path.join(folder, "run.log"), "w") as out:
        out.write("Circuit: test\n")
        for name, value in timeline.items():
            out.write(f"tl_{name}            =  {value:.6e}\n")


def bits_of(value, count, prefix):
    return {f"v({prefix}{bit})": step(0, VDD if (value >> bit) & 1 else 0.0) for bit in range(count)}


def staircase(first_eval, period, steps):
    """A detector output that is 0 until the first evaluation and then gains steps[k] after evaluation k."""
    def value(t):
        level = 0.0
        for k, rise in enumerate(steps):
            if t >= first_eval + (k + 0.5) * period:
                level += rise
        return level
    return value


def top_folder(tmp_path, rise_vns=1.2, fall_vns=0.6, n_ok=True, weak=None, weak_level=None, n_cnt=7, p_cnt=6,
               vio_lo=0.0):
    ui1, ui2, ui3 = 10e-9, 6.6667e-9, 10e-9
    p1, p2, p3 = 300e-9, 440e-9, 540e-9
    delay = 1.5e-9
    pads = [pad_wave(p, ui, PATTERN, delay, rise_vns, fall_vns, weak if k == 0 else None, weak_level)
            for k, (p, ui) in enumerate(((p1, ui1), (p2, ui2), (p3, ui3)))]
    windows = ((p1, p1 + 12 * ui1 + 5e-9), (p2, p2 + 12 * ui2 + 5e-9), (p3, p3 + 12 * ui3 + 5e-9))

    def pad(t):
        for (a, b), wave in zip(windows, pads):
            if a <= t <= b:
                return wave(t)
        return 0.0

    def dout(t):
        for (p, ui) in ((p1, ui1), (p2, ui2), (p3, ui3)):
            if p <= t < p + 12 * ui:
                return VDD if PATTERN[int((t - p) / ui)] else 0.0
        return 0.0

    # Reset released at 22 ns; clock edges at 5 + 10k ns; done rises 1 ns after the edge at 165 ns,
    # so 15 clock edges (25, 35, ... 165) lie between release and done.
    signals = {
        "v(clk)": clock(10e-9, 5e-9),
        # shares of 100 mV from the first evaluation at 27 ns: 0.65 V passed at share 7 (analog 6.5),
        # 0.55 V at share 6 (analog 5.5)
        "v(vn)": staircase(27e-9, 10e-9, [0.1] * 14),
        "v(vp)": staircase(27e-9, 10e-9, [0.1] * 14),
        "v(vrefn)": step(0, 0.65),
        "v(vrefp)": step(0, 0.55),
        "v(cmp_clk)": lambda t: VDDIO if 27e-9 <= t < 170e-9 and ((t - 27e-9) % 10e-9) < 5e-9 else 0.0,
        "v(done)": step(166e-9),
        "v(n_ok)": step(0, VDD if n_ok else 0.0),
        "v(p_ok)": step(0, VDD),
        "v(vio_lo)": step(0, vio_lo),
        "v(dout)": dout,
        "v(pad)": pad,
    }
    signals.update(bits_of(n_cnt, 4, "n_cnt"))
    signals.update(bits_of(p_cnt, 4, "p_cnt"))
    signals.update(bits_of(3, 3, "ncode"))
    signals.update(bits_of(5, 3, "pcode"))
    timeline = {"vdd": VDD, "vddio": VDDIO, "rst": 22e-9, "read": 290e-9, "bits": 12,
                "p1": p1, "ui1": ui1, "p2": p2, "ui2": ui2, "p3": p3, "ui3": ui3}
    build(str(tmp_path), signals, timeline, 680e-9)
    os.rename(tmp_path / "data.tmp", tmp_path / "top.dat")
    return str(tmp_path)


def test_top_known_answer(tmp_path):
    got = figures.run("top", top_folder(tmp_path))
    assert got["slew_max_vns"] == pytest.approx(1.2, rel=0.02)
    assert got["slew_min_vns"] == pytest.approx(0.6, rel=0.02)
    assert got["slew_rise_vns"] == pytest.approx(1.2, rel=0.02)
    assert got["slew_fall_vns"] == pytest.approx(0.6, rel=0.02)
    assert got["uncomp_slew_max_vns"] == pytest.approx(1.2, rel=0.02)
    assert got["n_count"] == 7 and got["p_count"] == 6
    assert got["n_count_analog"] == pytest.approx(6.5, abs=0.01)
    assert got["p_count_analog"] == pytest.approx(5.5, abs=0.01)
    assert got["ncode"] == 3 and got["pcode"] == 5
    assert got["latch_cycles"] == 15
    assert got["function_ok"] == 1
    assert got["swing_100m_pct"] == pytest.approx(100, abs=0.5)


def test_top_slew_min_max_either_order(tmp_path):
    """The faster edge is the fall here: min and max must follow the values, not the edge."""
    got = figures.run("top", top_folder(tmp_path, rise_vns=0.7, fall_vns=1.4))
    assert got["slew_min_vns"] == pytest.approx(0.7, rel=0.02)
    assert got["slew_max_vns"] == pytest.approx(1.4, rel=0.02)
    assert got["slew_rise_vns"] == pytest.approx(0.7, rel=0.02)
    assert got["slew_fall_vns"] == pytest.approx(1.4, rel=0.02)


@pytest.mark.parametrize("weak,level,expected", [(9, 0.8 * VDDIO, 80.0), (4, 0.25 * VDDIO, 75.0)])
def test_top_worst_swing_one_or_zero(tmp_path, weak, level, expected):
    """A weak isolated one (80%) or a weak isolated zero (75%): the worst bit is printed, and function fails."""
    got = figures.run("top", top_folder(tmp_path, weak=weak, weak_level=level))
    assert got["swing_100m_pct"] == pytest.approx(expected, abs=0.5)
    assert got["swing_150m_pct"] == pytest.approx(100, abs=0.5)
    assert got["function_ok"] == 0


def test_top_incomplete_edge_has_zero_slew(tmp_path):
    """The rising edge after three zeros stops at 70%: its slew is 0 and the worst swing 70%."""
    got = figures.run("top", top_folder(tmp_path, weak=3, weak_level=0.7 * VDDIO))
    assert got["slew_min_vns"] == 0.0
    assert got["slew_max_vns"] == pytest.approx(0.6, rel=0.02)
    assert got["swing_100m_pct"] == pytest.approx(70, abs=0.5)


def test_top_miss_prints_99(tmp_path):
    got = figures.run("top", top_folder(tmp_path, n_ok=False))
    assert got["n_count"] == 99 and got["ncode"] == 99 and got["latch_cycles"] == 99
    assert got["p_count"] == 6
    assert got["function_ok"] == 0


def monitor_folder(tmp_path, done_at=166e-9, i_vdd=-10e-6, i_vddio=-20e-6, idle=-0.2e-6,
                   n_steps=None, p_steps=None, vrefn=0.43, vrefp=0.75, n_cnt=8, p_cnt=12, first=0.0):
    def current(active):
        return lambda t: active if t < done_at + 20e-9 else idle
    # shares of 100 mV (det_n) and 70 mV (det_p); n passes 0.43 V at share 5 (analog 4.3),
    # p passes 0.75 V at share 11 (analog 10.71)
    vn = staircase(27e-9, 10e-9, n_steps or [0.1] * 14)
    vp = staircase(27e-9, 10e-9, p_steps or [0.07] * 14)
    signals = {
        "v(clk)": clock(10e-9, 5e-9),
        "v(gclk)": lambda t: clock(10e-9, 5e-9)(t) if t < done_at else 0.0,
        "v(done)": step(done_at),
        "v(n_ok)": step(0),
        "v(p_ok)": step(0),
        "v(vio_lo)": step(0),
        "v(cmp_n)": step(120e-9),
        "v(cmp_p)": step(160e-9),
        "v(vn)": lambda t: vn(t) + first,
        "v(vp)": vp,
        "v(vrefn)": step(0, vrefn),
        "v(vrefp)": step(0, vrefp),
        # evaluations start 2 ns after each clock rise from 27 ns (the first after release at 22 ns)
        "v(cmp_clk)": lambda t: VDDIO if t >= 27e-9 and ((t - 27e-9) % 10e-9) < 5e-9 else 0.0,
        "i(vmon_vdd)": current(i_vdd),
        "i(vmon_vddio)": current(i_vddio),
    }
    signals.update(bits_of(n_cnt, 4, "n_cnt"))
    signals.update(bits_of(p_cnt, 4, "p_cnt"))
    signals.update(bits_of(4, 3, "ncode"))
    signals.update(bits_of(6, 3, "pcode"))
    timeline = {"vdd": VDD, "vddio": VDDIO, "rst2": 22e-9, "read": 280e-9, "idle0": 230e-9, "idle1": 290e-9}
    build(str(tmp_path), signals, timeline, 300e-9)
    os.rename(tmp_path / "data.tmp", tmp_path / "monitor.dat")
    return str(tmp_path)


def test_monitor_known_answer(tmp_path):
    got = figures.run("monitor", monitor_folder(tmp_path))
    assert got["detect_power_mw"] == pytest.approx((VDD * 10e-6 + VDDIO * 20e-6) * 1e3, rel=0.01)
    assert got["idle_current_ua"] == pytest.approx(0.4, rel=0.01)
    assert got["n_count"] == 8 and got["p_count"] == 12 and got["ncode"] == 4 and got["pcode"] == 6
    assert got["latch_cycles"] == 15
    assert got["clock_edges_after_done"] == 0


def test_monitor_shares_known_answer(tmp_path):
    """Steps of 100 mV against 0.43 V: analog count 4.3, over 70 mV and under 30 mV at the logic's count 5."""
    got = figures.run("monitor", monitor_folder(tmp_path, n_cnt=5, p_cnt=11))
    assert got["n_count_analog"] == pytest.approx(4.3, abs=0.01)
    assert got["vn_step_mv"] == pytest.approx(100, abs=0.5)
    assert got["vn_over_mv"] == pytest.approx(70, abs=0.5)
    assert got["vn_under_mv"] == pytest.approx(30, abs=0.5)
    assert got["p_count_analog"] == pytest.approx(10 + 0.05 / 0.07, abs=0.01)
    assert got["vp_step_mv"] == pytest.approx(70, abs=0.5)
    assert got["firing_step_mv"] == pytest.approx(70, abs=0.5)


def test_monitor_firing_step_either_order(tmp_path):
    """The smaller step is det_n's here: the firing step follows the values, not the detector."""
    got = figures.run("monitor", monitor_folder(tmp_path, n_steps=[0.05] * 14, p_steps=[0.2] * 14,
                                                 vrefn=0.43, vrefp=0.75, n_cnt=9, p_cnt=4))
    assert got["vn_step_mv"] == pytest.approx(50, abs=0.5)
    assert got["vp_step_mv"] == pytest.approx(200, abs=0.5)
    assert got["firing_step_mv"] == pytest.approx(50, abs=0.5)
    assert got["n_count_analog"] == pytest.approx(8.6, abs=0.01)


def test_monitor_detector_not_in_reset_fails(tmp_path):
    """A detector already charged at the first evaluation after release is no detection: it fails."""
    with pytest.raises(figures.FigureError, match="not a detector in reset"):
        figures.run("monitor", monitor_folder(tmp_path, first=0.3))


def test_monitor_missing_count_gives_failing_step(tmp_path):
    """No detection ended, or no valid N count: analog count 99 or a step of 0, so rows bounding either fail."""
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    got = figures.run("monitor", monitor_folder(tmp_path / "a", n_cnt=5, p_cnt=11, done_at=400e-9))
    assert got["n_count_analog"] == 99 and got["p_count_analog"] == 99 and got["firing_step_mv"] == 0.0
    folder = monitor_folder(tmp_path / "b", n_cnt=5, p_cnt=11)
    text = open(os.path.join(folder, "monitor.dat")).read().splitlines()
    header = text[0].split()
    col = header.index("v(n_ok)")
    text[1:] = [" ".join(w if k != col else "0.0" for k, w in enumerate(line.split())) for line in text[1:]]
    open(os.path.join(folder, "monitor.dat"), "w").write("\n".join(text) + "\n")
    got = figures.run("monitor", folder)
    assert got["n_count"] == 99 and got["vn_step_mv"] == 0.0 and got["firing_step_mv"] == 0.0


def test_monitor_missing_cmp_clk_fails(tmp_path):
    folder = monitor_folder(tmp_path)
    path = os.path.join(folder, "monitor.dat")
    lines = open(path).read().splitlines()
    drop = lines[0].split().index("v(cmp_clk)")
    cut = [" ".join(w for k, w in enumerate(line.split()) if k != drop) for line in lines]
    open(path, "w").write("\n".join(cut) + "\n")
    with pytest.raises(figures.FigureError, match="no cmp_clk"):
        figures.run("monitor", folder)


def test_monitor_power_sign(tmp_path):
    """A supply that takes current back (a sign slip) lowers the power: the figure follows the sign."""
    got = figures.run("monitor", monitor_folder(tmp_path, i_vdd=+10e-6, i_vddio=-20e-6))
    assert got["detect_power_mw"] == pytest.approx((-VDD * 10e-6 + VDDIO * 20e-6) * 1e3, rel=0.01)


def test_missing_vector_fails(tmp_path):
    folder = monitor_folder(tmp_path)
    path = os.path.join(folder, "monitor.dat")
    lines = open(path).read().splitlines()
    header = lines[0].split()
    drop = header.index("v(vn)")
    cut = [" ".join(w for k, w in enumerate(line.split()) if k != drop) for line in lines]
    open(path, "w").write("\n".join(cut) + "\n")
    with pytest.raises(figures.FigureError, match="no vn"):
        figures.run("monitor", folder)


def test_garbled_line_fails(tmp_path):
    folder = monitor_folder(tmp_path)
    path = os.path.join(folder, "monitor.dat")
    lines = open(path).read().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[3], "nan", 1)
    open(path, "w").write("\n".join(lines) + "\n")
    with pytest.raises(figures.FigureError):
        figures.run("monitor", folder)
    lines[5] = lines[5] + " 1.0"
    open(path, "w").write("\n".join(lines) + "\n")
    with pytest.raises(figures.FigureError, match="line 6"):
        figures.run("monitor", folder)


def test_missing_timeline_fails(tmp_path):
    folder = monitor_folder(tmp_path)
    text = open(os.path.join(folder, "run.log")).read().replace("tl_rst2", "tl_other")
    open(os.path.join(folder, "run.log"), "w").write(text)
    with pytest.raises(figures.FigureError, match="rst2"):
        figures.run("monitor", folder)


def test_command_line_fails_clearly(tmp_path):
    script = os.path.join(HERE, "..", "benches", "figures.py")
    done = subprocess.run([sys.executable, script, "top", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 1 and "missing" in done.stderr and done.stdout == ""
    done = subprocess.run([sys.executable, script, "nobench", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 1


def test_monitor_samples_before_the_kick(tmp_path):
    """A 5 mV kick that starts 0.2 ns before each evaluation's clock edge is not in the samples:
    taken 0.5 ns before the edge, the shares read as without it (analog 4.3, over 70 mV)."""
    folder = monitor_folder(tmp_path, n_cnt=5, p_cnt=11)
    path = os.path.join(folder, "monitor.dat")
    lines = open(path).read().splitlines()
    header = lines[0].split()
    col_t, col_vn = 0, header.index("v(vn)")

    def kick(t):
        # edges at 27 + 10k ns; the kick pulls vn 5 mV down from 0.2 ns before an edge to 2 ns after it
        phase = (t - 27e-9) % 10e-9
        return -0.005 if t >= 26.8e-9 and (phase >= 9.8e-9 or phase < 2e-9) else 0.0

    out = [lines[0]]
    for line in lines[1:]:
        words = line.split()
        words[col_vn] = repr(float(words[col_vn]) + kick(float(words[col_t])))
        out.append(" ".join(words))
    open(path, "w").write("\n".join(out) + "\n")
    got = figures.run("monitor", folder)
    assert got["n_count_analog"] == pytest.approx(4.3, abs=0.01)
    assert got["vn_over_mv"] == pytest.approx(70, abs=0.5)
    assert got["vn_under_mv"] == pytest.approx(30, abs=0.5)


def test_top_reads_the_vddio_step_the_logic_took(tmp_path):
    low = tmp_path / "low"
    low.mkdir()
    assert figures.run("top", top_folder(low, vio_lo=VDD))["vio_lo"] == 1
    high = tmp_path / "high"
    high.mkdir()
    assert figures.run("top", top_folder(high))["vio_lo"] == 0
