# `make sim` failed on a finished run: the figures came from a shortened line

Failure: `make sim` on a fresh clone ran the top bench at tt, 27 C to its end
and signoff printed every row met, but benches/run_sim.py then stopped with
"bench top at tt did not finish: figures missing: slew_fall_vns,
uncomp_slew_min_vns, ..." and exit 1. CI did not run `make sim`, so nothing
caught it.

Cause: run_sim.py parsed the one summary line that `signoff sim` prints for a
run (`top tt temp=27.0: tl_vdd=1.2, ..., slew_fall_vns=1.2928 and 4 more`).
signoff shortens that line; the top bench prints 34 figures (11 timeline
measures of the deck, 23 from benches/figures.py), and the last four
(uncomp_slew_min_vns, uncomp_slew_max_vns, swing_100m_pct, swing_150m_pct)
were only counted. The last one printed, `slew_fall_vns=1.2928 and 4 more`,
did not parse either (its value is not followed by a comma or the line's end).
The old parser, run on the summary line of a top run at tt, read 29 of the 34
figures, and these five were missing. The tool notes (Tool notes for ustslew, signoff) say
to read a bench's figures from the run's folder, never from that line.

Where the figures are: in a run folder of `signoff sim --out DIR`,
DIR/spec/BENCH/CORNER_temp_T/ holds run.log (ngspice's output: the deck's
.meas lines as `name = number`) and post.log (the post script's whole output,
one `name = number` a line: every figure that run_sim.py needs). DIR/spec/values.csv
holds only the rows' values (function, slews, swings), not the counts and codes,
so it is not read.

Fix: run_sim.py runs `signoff sim ... --out build/sim/BENCH_CORNER` (after
removing that folder, so no earlier run is read) and reads the one run folder
under spec/BENCH/: run.log must hold ngspice's closing line `ngspice-45 done` (the
top and monitor decks end with `quit`), post.log must be `name = number`
lines only, a figure line without a finite number or a name printed twice
with two values is an error, and any figure of the bench's list that is absent
stops it with exit 1. tests/test_run_sim.py reads a real top run at tt kept in
tests/cases/sim_top_tt (its two logs) and edited copies of it (a figure
missing, a garbled value, a run.log cut short, a log absent, a signoff exit
of 1). `.ci/run` now runs `make sim` before `make test`.

## Second failure: three runs where one was expected

With the extended locked limits (the slew rows and `function` at both VDDIO
ends), `signoff sim ... top --corner tt --at temp=27` ran the top bench three
times, at VDDIO 3.3, 3.0 and 3.6 V, since the rows' own sweeps of VDDIO stay
when only the temperature is set; run_sim.py found three run folders and
stopped ("not one run at tt"). Fix: it pins the corner's own temperature, core
supply and VDDIO (`--at temp=27 --at vdd=1.2 --at vddio=3.3` at tt), read
from the locked corners.
