#!/usr/bin/env python3
"""The real-number model against the monitor bench at a law no fit used.

The model's parameters come from the model bench's characterisation at the
committed reference law (bench model_char: benches/model_mon.sp and
benches/model_drv.sp, each detector's a, A and vsq fitted over every share the
product uses). Here
both references are then moved by one firing step dv, up and down, and the
model's counts and codes are compared with the monitor bench on transistors
(bench monitor, benches/monitor.sp, whose parameter dvref moves both
references through benches/refs.spice) at the same corner and moved law. The
committed law (dv = 0) is run beside them.

At each point (tt at 27 C, slow at 125 C, fast at -40 C, each at its own
supplies from signoff/corners.limits.toml):

1. `signoff sim signoff/ustslew.toml model_char` at the point: the model's
   parameters, the detectors' samples at each decision, the counts there;
2. dv: the smaller of the two detectors' firing steps v(N) - v(N-1) in that
   characterisation, N its count (rounded to 0.1 mV);
3. the model (model/ustslew_run.sv in Icarus, model_bench.run_model) with
   vref_n and vref_p moved by -dv, 0 and +dv: counts, codes, and the analog
   count from its detector values at each evaluation, against its reference
   as benches/figures.py takes the monitor's (interpolated between the shares
   on either side of the first over the reference);
4. `signoff sim signoff/ustslew.toml monitor` at the point with dvref = -dv, 0
   and +dv: the figures n_count, p_count, n_count_analog, p_count_analog,
   ncode and pcode from each run folder's post.log (what benches/figures.py
   printed), after checking from the folder's run.sp that the run was at that
   corner, temperature, supplies and dvref.

Each signoff call has its own folder under build/predict and runs on one
core; JOBS calls run at once. A miss is a point where a whole count or a code
of the model differs from the monitor bench's; a failed run (a characterisation,
a model run or a monitor run that stopped or printed no figure) is a point
without figures, listed with its cause. The sampled count (the characterised
detector's own samples against its reference, moved by dv, plus the trip
point) is recorded beside them, to tell the fit's error from the decks'.

    python3 model/predict.py run JOBS    simulate; CSV on stdout (model/predict.csv)
    python3 model/predict.py parse DIR   the CSV from an earlier run's folders (build/predict)
    python3 model/predict.py table CSV   the table (doc/model_prediction.md) on stdout;
                                         exits 1 after writing it if a run failed
"""
import concurrent.futures
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import grid  # noqa: E402  (model/grid.py: the CSV writer)
import model_bench  # noqa: E402

POINTS = (("tt", 27), ("slow", 125), ("fast", -40))
MOVES = (-1, 0, 1)          # dv times these
SHARES = 15
MISS = model_bench.figures.MISS   # 99: a count that never came
FIGURES = ("n_count", "p_count", "n_count_analog", "p_count_analog", "ncode", "pcode")
WHOLE = ("n_count", "p_count", "ncode", "pcode")
CHAR = ("char_first_n", "char_first_p", "step_n_mv", "step_p_mv", "a_n", "amp_n", "vsq_n", "a_p", "amp_p", "vsq_p",
        "fit_rms_n_mv", "fit_rms_p_mv", "vref_n", "vref_p", "off_n", "off_p")
HEADER = (("corner", "process", "temp", "vdd", "vddio", "move", "dv_mv", "status") + CHAR
          + tuple(f"sampled_{n}" for n in ("n_count", "p_count"))
          + tuple(f"model_{n}" for n in FIGURES) + tuple(f"mon_{n}" for n in FIGURES) + ("failure",))


class PredictError(Exception):
    """A run, file or value that the record can't be made from."""


# ---- the points ----------------------------------------------------------------------

def supplies(path=None):
    """{corner: (process, vdd, vddio)} from the corners file."""
    return {name: found[:3] for name, found in corners(path).items()}


def corners(path=None):
    """{corner: (process, vdd, vddio, {passive: corner})} from the corners file."""
    path = path or os.path.join(ROOT, "signoff", "corners.limits.toml")
    try:
        with open(path, "rb") as handle:
            corners = tomllib.load(handle).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PredictError(f"{path}: {error}") from None
    found = {}
    for corner in corners:
        try:
            found[corner["name"]] = (corner["process"], float(corner["vdd"]), float(corner["params"]["vddio"]),
                                     {part: corner[part] for part in ("res", "cap", "hbt") if part in corner})
        except (KeyError, TypeError, ValueError):
            raise PredictError(f"{path}: corner {corner.get('name', '?')} lacks its process, vdd or vddio") from None
    for name, _ in POINTS:
        if name not in found:
            raise PredictError(f"{path} has no corner {name}")
    return found


# ---- reading run folders ---------------------------------------------------------------

def values(text):
    """The `name = number` lines of a log, as {name: float}; a later line wins."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text):
        try:
            found[name] = float(value)
        except ValueError:
            raise PredictError(f"{name} = {value} is not a number") from None
    return found


def only_run(folder, bench):
    """The one run folder that a signoff sim call of one point left under FOLDER/spec/BENCH."""
    base = os.path.join(folder, "spec", bench)
    runs = sorted(name for name in os.listdir(base) if os.path.isdir(os.path.join(base, name))) if os.path.isdir(base) else []
    if len(runs) != 1:
        raise PredictError(f"{base} holds {len(runs)} run folders, not one")
    return os.path.join(base, runs[0])


def check_point(text, what, corner, temp, vdd, vddio, dvref=None):
    """That a deck or header (text) was run at this corner, temperature, supplies and dvref.
    A command's header.spice names the corner on its first line; a deck's run.sp names
    the corner's process and its passives that are not typical ("* run at ss, ...,
    res wcs, cap wcs, hbt wcs"), as the corners file sets them. The last .temp and
    .param of each win."""
    first = text.splitlines()[0] if text else ""
    process, _, _, passives = corners()[corner]
    ran = re.match(r"\*\s*run at (\w+),", first)
    if ran:
        seen = dict(re.findall(r"\b(res|cap|hbt) (\w+)", first))
        if ran[1] != process or seen != passives:
            raise PredictError(f"{what} was not run at corner {corner} ({first!r})")
    elif not re.match(rf"\*\s*{re.escape(corner)}\b", first):
        raise PredictError(f"{what} was not run at corner {corner} ({first!r})")
    temps = re.findall(r"(?m)^\.temp\s+(\S+)\s*$", text)
    wanted = {"vdd": vdd, "vddio": vddio}
    if dvref is not None:
        wanted["dvref"] = dvref
    seen = {name: re.findall(rf"(?m)^\.param {name}=(\S+)\s*$", text) for name in wanted}
    try:
        if not temps or abs(float(temps[-1]) - temp) > 1e-6:
            raise PredictError(f"{what} was not run at {temp} C")
        for name, value in wanted.items():
            if not seen[name] or abs(float(seen[name][-1]) - value) > 1e-9:
                raise PredictError(f"{what} was not run with {name} = {value:g}")
    except ValueError:
        raise PredictError(f"{what} holds a .temp or .param that is not a number") from None


def read_char(folder, corner, temp, vdd, vddio):
    """The model bench's printed parameters and samples from a model_char call's folder."""
    run = only_run(folder, "model_char")
    for name in ("header.spice", "command.log"):
        if not os.path.isfile(os.path.join(run, name)):
            raise PredictError(f"{run}/{name} is missing")
    with open(os.path.join(run, "header.spice"), errors="replace") as handle:
        check_point(handle.read(), f"{run}/header.spice", corner, temp, vdd, vddio)
    with open(os.path.join(run, "command.log"), errors="replace") as handle:
        found = values(handle.read())
    needed = list(model_bench.PARAMS) + ["char_first_n", "char_first_p", "fit_rms_n_mv", "fit_rms_p_mv"]
    needed += [f"det_{name}_{k}" for name in ("vn", "vrefn", "vp", "vrefp") for k in range(SHARES + 1)]
    missing = [name for name in needed if name not in found]
    if missing:
        raise PredictError(f"{run}/command.log has no {', '.join(missing[:4])}" + " ..." * (len(missing) > 4))
    return found


def read_monitor(folder, corner, temp, vdd, vddio, dvref):
    """The monitor bench's figures from a monitor call's folder (the run's post.log)."""
    run = only_run(folder, "monitor")
    for name in ("run.sp", "post.log"):
        if not os.path.isfile(os.path.join(run, name)):
            raise PredictError(f"{run}/{name} is missing (the run stopped before its figures)")
    with open(os.path.join(run, "run.sp"), errors="replace") as handle:
        check_point(handle.read(), f"{run}/run.sp", corner, temp, vdd, vddio, dvref)
    with open(os.path.join(run, "post.log"), errors="replace") as handle:
        found = values(handle.read())
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise PredictError(f"{run}/post.log has no {', '.join(missing)}")
    return {name: found[name] for name in FIGURES}


# ---- the model's side --------------------------------------------------------------------

def firing_step(char, side):
    """v(N) - v(N-1) of one detector at its characterised count N, in V."""
    first = int(char[f"char_first_{side}"])
    if not 1 <= first <= SHARES:
        raise PredictError(f"det_{side}'s characterised count {first} is outside 1 to {SHARES}")
    step = char[f"det_v{side}_{first}"] - char[f"det_v{side}_{first - 1}"]
    if not step > 0:
        raise PredictError(f"det_{side}'s firing step {step * 1e3:.2f} mV is not positive")
    return step


def step_dv(char):
    """The smaller firing step of the two detectors, rounded to 0.1 mV (V)."""
    return round(min(firing_step(char, "n"), firing_step(char, "p")), 4)


def analog_count(samples, ref):
    """Where the samples (samples[k] after k shares) first pass a constant
    reference: benches/figures.py's analog_count, as the monitor's is taken;
    MISS if they never do."""
    return model_bench.figures.analog_count(samples, [ref] * len(samples))


def sampled_count(char, side, dv):
    """The count of the characterised samples themselves: the first share over the
    sampled reference moved by dv plus the trip point (MISS if none)."""
    off = char[f"off_{side}"]
    for k in range(1, SHARES + 1):
        if char[f"det_v{side}_{k}"] > char[f"det_vref{side}_{k}"] + dv + off:
            return k
    return MISS


def model_at(char, dv, folder):
    """The model's figures with both references moved by dv (V)."""
    params = dict(char)
    params["vref_n"] = char["vref_n"] + dv
    params["vref_p"] = char["vref_p"] + dv
    try:
        ran = model_bench.run_model(params, folder)
    except model_bench.BenchError as error:
        raise PredictError(f"the model: {error}") from None
    out = {}
    for side in "np":
        out[f"{side}_count"] = ran[f"model_{side}_count"]
        out[f"{side}code"] = ran[f"model_{side}code"]
        samples = []
        for k in range(SHARES + 1):
            name = f"model_v{side}_{k}"
            if name not in ran:
                raise PredictError(f"the model printed no {name}")
            samples.append(ran[name])
        # the model samples only while the gated clock runs: past done its
        # values read 0, and the count is read up to there
        out[f"{side}_count_analog"] = analog_count(samples, params[f"vref_{side}"]) if out[f"{side}_count"] != MISS else MISS
    return out


# ---- running -------------------------------------------------------------------------------

def signoff_sim(bench, folder, corner, temp, vdd, vddio, dvref=None):
    at = ["--at", f"temp={temp:g}", "--at", f"vdd={vdd:g}", "--at", f"vddio={vddio:g}"]
    if dvref is not None:
        at += ["--at", f"dvref={dvref:.4f}"]
    command = ["signoff", "sim", "signoff/ustslew.toml", bench, "--corner", corner] + at + [
        "--samples", "0", "-j", "1", "--out", folder]
    # no earlier run's folder may be read as this one's, even if signoff does not start
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(os.path.dirname(folder), exist_ok=True)
    with open(folder + ".log", "w") as log:
        log.write(" ".join(command) + "\n")
        log.flush()
        subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)


def characterised(points, top):
    """{corner: characterisation} and {corner: dv} of the model_char calls, and
    {corner: cause} where one failed."""
    chars, dvs, failures = {}, {}, {}
    for corner, temp, process, vdd, vddio in points:
        try:
            chars[corner] = read_char(os.path.join(top, f"{corner}_char"), corner, temp, vdd, vddio)
            dvs[corner] = step_dv(chars[corner])
        except PredictError as error:
            failures[corner] = f"characterisation: {error}"
    return chars, dvs, failures


def the_points():
    found = supplies()
    return [(corner, temp) + found[corner] for corner, temp in POINTS]


def run(jobs, top=None):
    """Every signoff call, JOBS at once, then the record of their folders."""
    top = top or os.path.join(ROOT, "build", "predict")
    points = the_points()
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(lambda p: signoff_sim("model_char", os.path.join(top, f"{p[0]}_char"), p[0], p[1], p[3], p[4]),
                      points))
    _, dvs, _ = characterised(points, top)
    tasks = [(corner, temp, vdd, vddio, move) for corner, temp, _, vdd, vddio in points
             if corner in dvs for move in MOVES]

    def monitor(task):
        corner, temp, vdd, vddio, move = task
        signoff_sim("monitor", os.path.join(top, f"{corner}_monitor_{move:+d}"), corner, temp, vdd, vddio,
                    move * dvs[corner])

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(monitor, tasks))
    return collect(top)


def collect(top):
    """The record of the calls' folders under TOP: the model run here for each point."""
    top = os.path.abspath(top)
    points = the_points()
    chars, dvs, failures = characterised(points, top)
    rows = []
    for corner, temp, process, vdd, vddio in points:
        for move in MOVES:
            row = {"corner": corner, "process": process, "temp": temp, "vdd": vdd, "vddio": vddio,
                   "move": move, "status": "failed"}
            rows.append(row)
            if corner in failures:
                row["failure"] = failures[corner]
                continue
            char, dv = chars[corner], move * dvs[corner]
            row["dv_mv"] = round(dv * 1e3, 1)
            row.update({name: char[name] for name in CHAR if name in char})
            row["step_n_mv"] = firing_step(char, "n") * 1e3
            row["step_p_mv"] = firing_step(char, "p") * 1e3
            for side in "np":
                row[f"sampled_{side}_count"] = sampled_count(char, side, dv)
            try:
                row.update({f"model_{name}": value for name, value in
                            model_at(char, dv, os.path.join(top, f"{corner}_model_{move:+d}")).items()})
                row.update({f"mon_{name}": value for name, value in
                            read_monitor(os.path.join(top, f"{corner}_monitor_{move:+d}"), corner, temp, vdd,
                                         vddio, dv).items()})
                row["status"] = "ok"
            except PredictError as error:
                row["failure"] = " ".join(str(error).split())   # one line in the table
    return rows


# ---- the record ------------------------------------------------------------------------------

def write_csv(rows, out):
    grid.write_csv(rows, out, HEADER)


NUMBERS = ("temp", "vdd", "vddio", "move", "dv_mv") + CHAR + ("sampled_n_count", "sampled_p_count") + tuple(
    f"{who}_{name}" for who in ("model", "mon") for name in FIGURES)


def read_csv(path):
    """The record's rows; a file without the record's columns, a status other than
    ok or failed, an ok row with a value missing or not a number, fails."""
    try:
        handle = open(path)
    except OSError as error:
        raise PredictError(f"{path}: {error.strerror}") from None
    with handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or list(reader.fieldnames) != list(HEADER):
            raise PredictError(f"{path} does not have the record's columns")
        rows = []
        for number, raw in enumerate(reader, 2):
            if None in raw or any(value is None for value in raw.values()):
                raise PredictError(f"{path} line {number} does not have the record's columns")
            row = {"corner": raw["corner"], "process": raw["process"], "status": raw["status"], "failure": raw["failure"]}
            if raw["status"] not in ("ok", "failed"):
                raise PredictError(f"{path} line {number}: status {raw['status']!r} is neither ok nor failed")
            if raw["status"] == "failed" and not raw["failure"]:
                raise PredictError(f"{path} line {number}: a failed run without its cause")
            for name in NUMBERS:
                if raw[name] == "" and raw["status"] == "failed":
                    continue
                try:
                    row[name] = float(raw[name])
                except ValueError:
                    raise PredictError(f"{path} line {number}: {name} = {raw[name]!r} is not a number") from None
                if not math.isfinite(row[name]):
                    raise PredictError(f"{path} line {number}: {name} = {raw[name]!r} is not a number")
            rows.append(row)
    if not rows:
        raise PredictError(f"{path} has no rows")
    return rows


def misses(row):
    """The whole figures (counts, codes) on which the model and the monitor bench differ."""
    return [name for name in WHOLE if row[f"model_{name}"] != row[f"mon_{name}"]]


def whole(value):
    return "miss (99)" if value == MISS else f"{value:.0f}"


def analog(value):
    return "-" if value == MISS else f"{value:.2f}"


def table(rows):
    ok = [row for row in rows if row["status"] == "ok"]
    failed = [row for row in rows if row["status"] != "ok"]
    missed = [row for row in ok if misses(row)]
    moved = [row for row in ok if row["move"] != 0]
    moved_missed = [row for row in moved if misses(row)]
    figures = {name: sum(1 for row in ok if row[f"model_{name}"] != row[f"mon_{name}"]) for name in WHOLE}
    lines = ["# The real-number model against the monitor bench at moved reference laws", "",
             "Generated by `make predict` (model/predict.py table model/predict.csv, from the runs of",
             "model/predict.py run); edit neither by hand. At each point the model's parameters come",
             "from the model bench's characterisation at the committed reference law (bench model_char;",
             "each detector's a, A and vsq of v <- v + a (A - v)^2 / (vsq + A - v) fitted by least",
             "squares over shares 1 to the first at which the comparator decides high). Both",
             "references are then moved by dv, the smaller of the two detectors'",
             "firing steps v(N) - v(N-1) in that characterisation: the model (Icarus, vref_n and",
             "vref_p moved by dv) is compared with the monitor bench on transistors (bench monitor,",
             "dvref = dv). Moves -1 and +1 are laws no fit used; move 0 is the committed law. Analog",
             "counts are taken against the reference alone, as benches/figures.py takes the",
             "monitor's; the sampled count is the characterised detector's own samples against its",
             "reference moved by dv plus the trip point (no fit).", "",
             f"Points: {len(rows)}, run {len(ok)}, failed runs {len(failed)}.",
             f"Misses (a whole count or code of the model differs from the monitor bench's): "
             f"**{len(missed)}** of {len(ok)} points; at the moved laws {len(moved_missed)} of {len(moved)}.",
             "Figures that differ: " + ", ".join(f"{name} {figures[name]}" for name in WHOLE) + ".", ""]
    for row in failed:
        lines.append(f"- Failed: {row['corner']} at {row['temp']:g} C, move {row['move']:+.0f}: {row['failure']}.")
    for row in missed:
        lines.append(f"- Miss: {row['corner']} at {row['temp']:g} C, dv {row['dv_mv']:+.1f} mV: "
                     + ", ".join(f"{name} {whole(row[f'model_{name}'])} on the model, {whole(row[f'mon_{name}'])} on"
                                 " the monitor bench" for name in misses(row)) + ".")
    if failed or missed:
        lines.append("")
    lines += ["| corner | T (C) | VDDIO (V) | core (V) | dv (mV) | N count model / monitor (analog) | sampled N"
              " | P count model / monitor (analog) | sampled P | ncode model / monitor | pcode model / monitor | agree |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        head = f"| {row['corner']} | {row['temp']:g} | {row['vddio']:.1f} | {row['vdd']:.2f} | "
        if row["status"] != "ok":
            dv = f"{row['dv_mv']:+.1f}" if "dv_mv" in row else f"move {row['move']:+.0f}"
            lines.append(head + f"{dv} | failed | | | | | | no |")
            continue
        cells = []
        for side in "np":
            cells.append(f"{whole(row[f'model_{side}_count'])} / {whole(row[f'mon_{side}_count'])} "
                         f"({analog(row[f'model_{side}_count_analog'])} / {analog(row[f'mon_{side}_count_analog'])})")
            cells.append(whole(row[f"sampled_{side}_count"]))
        cells.append(f"{whole(row['model_ncode'])} / {whole(row['mon_ncode'])}")
        cells.append(f"{whole(row['model_pcode'])} / {whole(row['mon_pcode'])}")
        lines.append(head + f"{row['dv_mv']:+.1f} | " + " | ".join(cells) + f" | {'no' if misses(row) else 'yes'} |")
    lines += ["", "The characterisation at each point (the model's parameters):", "",
              "| corner | firing step N / P (mV) | a_n / A_n (V) / vsq_n (V) | a_p / A_p (V) / vsq_p (V) | fit rms N / P (mV)"
              " | vref N / P (V) | trip N / P (mV) |",
              "|---|---|---|---|---|---|---|"]
    for row in rows:
        if row["status"] != "ok" or row["move"] != 0:
            continue
        lines.append(f"| {row['corner']} | {row['step_n_mv']:.1f} / {row['step_p_mv']:.1f} | "
                     f"{row['a_n']:.4f} / {row['amp_n']:.4f} / {row['vsq_n']:.4f} | "
                     f"{row['a_p']:.4f} / {row['amp_p']:.4f} / {row['vsq_p']:.4f} | "
                     f"{row['fit_rms_n_mv']:.2f} / {row['fit_rms_p_mv']:.2f} | {row['vref_n']:.4f} / {row['vref_p']:.4f} | "
                     f"{row['off_n'] * 1e3:+.1f} / {row['off_p'] * 1e3:+.1f} |")
    return "\n".join(lines) + "\n", bool(failed)


def main(argv):
    try:
        if len(argv) == 3 and argv[1] == "run":
            jobs = int(argv[2]) if argv[2].isdigit() and int(argv[2]) > 0 else 0
            if not jobs:
                raise PredictError(f"JOBS must be a whole number over 0, not {argv[2]!r}")
            write_csv(run(jobs), sys.stdout)
            return 0
        if len(argv) == 3 and argv[1] == "parse":
            write_csv(collect(argv[2]), sys.stdout)
            return 0
        if len(argv) == 3 and argv[1] == "table":
            text, failed = table(read_csv(argv[2]))
            sys.stdout.write(text)
            return 1 if failed else 0
    except PredictError as error:
        print(f"Error: predict: {error}", file=sys.stderr)
        return 1
    print("\n".join(line.strip() for line in __doc__.strip().splitlines()[-4:]), file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
