#!/usr/bin/env python3
"""Figures of the `top` and `monitor` benches (the architecture plan, Benches and figures).

The deck runs the transient, prints its timeline as `tl_NAME = value` lines
(ngspice .meas param) and writes the measured nodes with wrdata (one time
column, a header of vector names). This script reads both from the run folder
and prints each figure as `name = number`.

A count, code or latch time whose comparator never fired, or fired before
count 2, prints 99, so it fails its row. Swing: for each bit, the level reached
toward its rail in % of VDDIO (a one: 100 Vmax/VDDIO; a zero:
100 (VDDIO - Vmin)/VDDIO); the worst bit is printed. Slew: 20-80% of VDDIO on
an edge after a run of three, in V/ns.

Shares (the design review, D2 and D5): each rising edge of cmp_clk within a
detection starts one evaluation, and the detector output and its reference
are sampled PRE_EDGE (0.5 ns) before it, where the output is at rest: the
share in phi2 has ended (the non-overlap gap is at least 1.27 ns) and the
comparator's kick, which starts about 0.2 ns before the clock's mid-level
and moves the output by about 5 mV within a nanosecond, has not begun. A
sample at the edge itself falls on the kick, and what it reads depends on the
solver's steps there (the note "Solver setting"). The first evaluation after
release sees no share yet (its sample must lie under 50 mV); the k-th after
it sees k shares. The analog
count is where the samples pass the reference, interpolated linearly between
the shares on either side: (k - 1) + (VREF - v(k-1)) / (v(k) - v(k-1)), so the
whole count is that number rounded up. At the logic's whole count N the firing
step is v(N) - v(N-1), the margin over the reference v(N) - VREF, and the
margin under it VREF - v(N-1), all in mV. Where the logic has no valid count
(or no detection ended), the analog count prints 99 and the step and margins
print 0, so that each fails a row that bounds it.

Anything missing or unreadable (a vector, a timeline entry, a number, an edge
that the figure rests on) stops the script with an error and a non-zero exit:
a figure is never made up.

    python3 benches/figures.py top|monitor|model_top [RUN_FOLDER]   (default: $SIGNOFF_DIR)
"""

import math
import os
import re
import sys

MISS = 99
PRE_EDGE = 0.5e-9   # s: a detector's output is sampled this long before its comparator's clock edge
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FigureError(Exception):
    """Input that a figure can't be made from."""


# ---- reading -----------------------------------------------------------------

def read_timeline(text):
    """The `tl_NAME = value` lines of a run log, as {NAME: float}."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*tl_(\w+)\s*=\s*({NUMBER})\s*$", text):
        found[name.lower()] = float(value)
    return found


def read_wrdata(text):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise FigureError("the waveform file has fewer than two samples")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in lines[0]]  # v(pad) and pad alike
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise FigureError(f"waveform line {number} has {len(words)} values for {len(names)} vectors")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise FigureError(f"waveform line {number} holds a word that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise FigureError(f"waveform line {number} holds a value that is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise FigureError("the waveform's time does not rise monotonically")
    return columns


def need(mapping, name, what):
    if name not in mapping:
        raise FigureError(f"{what} has no {name}")
    return mapping[name]


# ---- waveform primitives --------------------------------------------------------

def value_at(time, wave, when):
    """The waveform at a moment, interpolated linearly."""
    if not time[0] <= when <= time[-1]:
        raise FigureError(f"{when:g} s is outside the run ({time[0]:g} to {time[-1]:g} s)")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return wave[low]
    share = (when - time[low]) / (time[high] - time[low])
    return wave[low] + share * (wave[high] - wave[low])


def crossings(time, wave, level, rising, start=-math.inf, stop=math.inf):
    """Moments where the waveform crosses a level in one direction, within [start, stop]."""
    found = []
    for index in range(1, len(time)):
        before, after = wave[index - 1], wave[index]
        if (before < level <= after) if rising else (before > level >= after):
            moment = time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1])
            if start <= moment <= stop:
                found.append(moment)
    return found


def first_crossing(time, wave, level, rising, start, stop, what):
    found = crossings(time, wave, level, rising, start, stop)
    if not found:
        raise FigureError(f"{what}: no {'rising' if rising else 'falling'} crossing of {level:g} between {start:g} and {stop:g} s")
    return found[0]


def extreme(time, wave, start, stop, highest):
    """Highest or lowest value within [start, stop], the ends included by interpolation."""
    inside = [value for moment, value in zip(time, wave) if start <= moment <= stop]
    inside += [value_at(time, wave, start), value_at(time, wave, stop)]
    return max(inside) if highest else min(inside)


def average(time, wave, start, stop):
    """Mean of a waveform over [start, stop] by the trapezoid rule."""
    if not stop > start:
        raise FigureError("an averaging window is empty")
    points = [(start, value_at(time, wave, start))]
    points += [(moment, value) for moment, value in zip(time, wave) if start < moment < stop]
    points.append((stop, value_at(time, wave, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def logic_level(time, wave, when, vdd):
    return 1 if value_at(time, wave, when) > vdd / 2 else 0


def word(time, columns, prefix, bits, when, vdd):
    return sum(logic_level(time, need(columns, f"{prefix}{bit}", "the waveform file"), when, vdd) << bit
               for bit in range(bits))


# ---- figures --------------------------------------------------------------------

def detection(time, columns, line, start, read_at):
    """Counts, codes and latch cycles of the detection whose reset is released at `start`."""
    vdd = need(line, "vdd", "the timeline")
    figures = {}
    valid = {}
    for side in ("n", "p"):
        valid[side] = logic_level(time, need(columns, f"{side}_ok", "the waveform file"), read_at, vdd)
        count = word(time, columns, f"{side}_cnt", 4, read_at, vdd)
        code = word(time, columns, f"{side}code", 3, read_at, vdd)
        figures[f"{side}_count"] = count if valid[side] else MISS
        figures[f"{side}code"] = code if valid[side] else MISS
    # the VDDIO step the logic took (its vio_lo, the VDDIO comparison's sample)
    figures["vio_lo"] = logic_level(time, need(columns, "vio_lo", "the waveform file"), read_at, vdd)
    done = crossings(time, need(columns, "done", "the waveform file"), vdd / 2, True, start, read_at)
    if valid["n"] and valid["p"] and done:
        edges = crossings(time, need(columns, "clk", "the waveform file"), vdd / 2, True, start, done[0])
        figures["latch_cycles"] = len(edges)
    else:
        figures["latch_cycles"] = MISS
    figures["_done"] = done[0] if done else None
    return figures


def analog_count(samples, refs):
    """Where the samples (samples[k] after k shares) first pass their references
    (refs[k] beside each), interpolated linearly between the shares on either
    side: (k - 1) + (refs[k] - samples[k-1]) / (samples[k] - samples[k-1]); MISS
    if they never do."""
    for k in range(1, len(samples)):
        if samples[k] > refs[k]:
            return (k - 1) + (refs[k] - samples[k - 1]) / (samples[k] - samples[k - 1])
    return MISS


def shares(time, columns, line, side, start, stop, count):
    """Analog count, firing step and margins of one detector from its samples before each evaluation."""
    vddio = need(line, "vddio", "the timeline")
    node, ref = ("vn", "vrefn") if side == "n" else ("vp", "vrefp")
    wave, vref = need(columns, node, "the waveform file"), need(columns, ref, "the waveform file")
    edges = crossings(time, need(columns, "cmp_clk", "the waveform file"), vddio / 2, True, start, stop)
    if len(edges) < 2:
        raise FigureError(f"det_{side}: fewer than two evaluations between {start:g} and {stop:g} s")
    samples = [value_at(time, wave, moment - PRE_EDGE) for moment in edges]
    refs = [value_at(time, vref, moment - PRE_EDGE) for moment in edges]
    if samples[0] > 0.05:
        raise FigureError(f"det_{side}: the first evaluation after release sees {samples[0]:.3f} V, not a detector in reset")
    figures = {f"{side}_count_analog": analog_count(samples, refs)}
    valid = count != MISS and 1 <= count < len(samples)
    figures[f"{node}_step_mv"] = (samples[count] - samples[count - 1]) * 1e3 if valid else 0.0
    figures[f"{node}_over_mv"] = (samples[count] - refs[count]) * 1e3 if valid else 0.0
    figures[f"{node}_under_mv"] = (refs[count] - samples[count - 1]) * 1e3 if valid else 0.0
    return figures


def share_figures(time, columns, line, figures, start):
    """Both detectors' share figures for the detection released at `start` and ended at done."""
    stop = figures["_done"]
    if stop is None:
        found = {name: 0.0 for name in ("vn_step_mv", "vp_step_mv", "vn_over_mv", "vp_over_mv",
                                        "vn_under_mv", "vp_under_mv", "firing_step_mv")}
        return {"n_count_analog": MISS, "p_count_analog": MISS, **found}
    found = shares(time, columns, line, "n", start, stop, figures["n_count"])
    found.update(shares(time, columns, line, "p", start, stop, figures["p_count"]))
    found["firing_step_mv"] = min(found["vn_step_mv"], found["vp_step_mv"])
    return found


def slew(time, pad, vddio, start, stop, rising):
    """20-80% slew in V/ns of the first edge of one direction within [start, stop].

    An edge that DOUT asked for but that does not pass both levels within its bit
    has slew 0: it fails the slowest-edge row instead of vanishing."""
    low = crossings(time, pad, 0.2 * vddio, rising, start, stop)
    high = crossings(time, pad, 0.8 * vddio, rising, start, stop)
    if not low or not high:
        return 0.0
    low, high = low[0], high[0]
    span = (high - low) if rising else (low - high)
    if span <= 0:
        raise FigureError("a slew edge crosses its 20% and 80% levels out of order")
    return 0.6 * vddio / span * 1e-9


def pattern(time, columns, line, index):
    """Swing of the worst bit, slews after runs of three, and whether the pad followed DOUT."""
    vdd, vddio = need(line, "vdd", "the timeline"), need(line, "vddio", "the timeline")
    start, ui = need(line, f"p{index}", "the timeline"), need(line, f"ui{index}", "the timeline")
    bits_n = int(need(line, "bits", "the timeline"))
    dout, pad = need(columns, "dout", "the waveform file"), need(columns, "pad", "the waveform file")
    bits = [logic_level(time, dout, start + (i + 0.5) * ui, vdd) for i in range(bits_n)]
    first_one = next((i for i, bit in enumerate(bits) if bit and (i == 0 or not bits[i - 1])), None)
    if first_one is None:
        raise FigureError(f"pattern {index} has no rising edge")
    edge = first_crossing(time, dout, vdd / 2, True, start + (first_one - 0.5) * ui, start + (first_one + 0.5) * ui, "DOUT")
    delay = first_crossing(time, pad, vddio / 2, True, edge, edge + ui, "the pad after DOUT") - edge
    swings, follows, rises, falls = [], True, [], []
    for i, bit in enumerate(bits):
        t0, t1 = start + i * ui + delay, start + (i + 1) * ui + delay
        if bit:
            swings.append(100 * extreme(time, pad, t0, t1, True) / vddio)
        else:
            swings.append(100 * (vddio - extreme(time, pad, t0, t1, False)) / vddio)
        follows = follows and (value_at(time, pad, t1) > vddio / 2) == bool(bit)
        if i >= 3 and bits[i - 3:i] == [1 - bit] * 3 and bits[i] != bits[i - 1]:
            (rises if bit else falls).append(slew(time, pad, vddio, start + i * ui, t1, bool(bit)))
    if not rises or not falls:
        raise FigureError(f"pattern {index} has no rising and falling edge after a run of three")
    edges = rises + falls
    return {"swing": min(swings), "follows": follows, "slew_min": min(edges), "slew_max": max(edges),
            "rise": min(rises), "fall": min(falls)}


def compensated(time, columns, line):
    """The detection released at tl_rst and read at tl_read, its share figures, and
    the compensated pattern 1 with function_ok; returns the figures and the pattern."""
    start = need(line, "rst", "the timeline")
    figures = detection(time, columns, line, start, need(line, "read", "the timeline"))
    figures.update(share_figures(time, columns, line, figures, start))
    comp = pattern(time, columns, line, 1)
    fired = figures["n_count"] != MISS and figures["p_count"] != MISS
    figures["function_ok"] = int(fired and comp["follows"] and comp["swing"] >= 90)
    return figures, comp


def top(time, columns, line):
    figures, comp = compensated(time, columns, line)
    fast, uncomp = (pattern(time, columns, line, index) for index in (2, 3))
    figures.update(slew_min_vns=comp["slew_min"], slew_max_vns=comp["slew_max"],
                   slew_rise_vns=comp["rise"], slew_fall_vns=comp["fall"],
                   uncomp_slew_min_vns=uncomp["slew_min"], uncomp_slew_max_vns=uncomp["slew_max"],
                   swing_100m_pct=comp["swing"], swing_150m_pct=fast["swing"])
    return figures


def monitor(time, columns, line):
    vdd, vddio = need(line, "vdd", "the timeline"), need(line, "vddio", "the timeline")
    start, read_at = need(line, "rst2", "the timeline"), need(line, "read", "the timeline")
    figures = detection(time, columns, line, start, read_at)
    figures.update(share_figures(time, columns, line, figures, start))
    done = figures["_done"]
    i_vdd, i_vddio = need(columns, "i(vmon_vdd)", "the waveform file"), need(columns, "i(vmon_vddio)", "the waveform file")
    # ngspice gives a source's current into its + node: the supply delivers the negative of it.
    power = [-(vdd * a + vddio * b) for a, b in zip(i_vdd, i_vddio)]
    figures["detect_power_mw"] = average(time, power, start, done) * 1e3 if done else MISS
    drawn = [-(a + b) for a, b in zip(i_vdd, i_vddio)]
    figures["idle_current_ua"] = average(time, drawn, need(line, "idle0", "the timeline"), need(line, "idle1", "the timeline")) * 1e6
    for side, node in (("n", "vn"), ("p", "vp")):
        fire = crossings(time, need(columns, f"cmp_{side}", "the waveform file"), vdd / 2, True, start, read_at)
        figures[f"{node}_fire_mv"] = value_at(time, need(columns, f"{node}", "the waveform file"), fire[0]) * 1e3 if fire else MISS
    gclk = need(columns, "gclk", "the waveform file")
    figures["clock_edges_after_done"] = len(crossings(time, gclk, vdd / 2, True, done + 5e-9, time[-1])) if done else MISS
    return figures


def model_top(time, columns, line):
    """The model bench's transistor run: the detection and one compensated pattern."""
    figures, comp = compensated(time, columns, line)
    figures.update(slew_rise_vns=comp["rise"], slew_fall_vns=comp["fall"], swing_100m_pct=comp["swing"])
    return figures


BENCHES = {"top": top, "monitor": monitor, "model_top": model_top}


def run(bench, folder):
    if bench not in BENCHES:
        raise FigureError(f"no bench {bench!r}; one of {', '.join(BENCHES)}")
    log, data = os.path.join(folder, "run.log"), os.path.join(folder, f"{bench}.dat")
    for path in (log, data):
        if not os.path.isfile(path):
            raise FigureError(f"{path} is missing")
    with open(log, errors="replace") as handle:
        line = read_timeline(handle.read())
    with open(data, errors="replace") as handle:
        columns = read_wrdata(handle.read())
    time = columns[next(iter(columns))]
    figures = BENCHES[bench](time, columns, line)
    return {name: value for name, value in figures.items() if not name.startswith("_")}


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "")
    try:
        if not folder:
            raise FigureError("no run folder given and SIGNOFF_DIR is unset")
        figures = run(argv[1], folder)
    except FigureError as error:
        print(f"Error: figures.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
