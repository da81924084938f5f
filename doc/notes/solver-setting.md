# Solver setting: one setting in every deck that counts

Failure (the design review, E3; review row B13): the detectors' outputs read
about 5 mV higher with gear than with trap, and det_n's trip point moved by
several mV between settings (tt: -4.2 mV with trap and reltol 1e-3, +2.6 mV
with gear). The monitor bench solved with gear and reltol 1e-3, the top bench
and the model's whole-circuit run with trap and reltol 1e-3, the model's
characterisation with gear and reltol 1e-4, the det bench with trap and a
0.1 ns step. 5 mV is 23% of the slow corner's smallest firing step and more
than the comparator's 3-sigma offset, so a count whose deciding share lay a
few mV from the trip point was decided by the deck's solver.

## What the 5 mV was

The benches sampled each detector output at the comparator's clock edge
(cmp_clk at VDDIO / 2). The comparator's kick starts about 0.2 ns before
that instant and pulls the output down by about 5 mV within a nanosecond
(model_mon at tt, det_n's share 5, gear with reltol 1e-4: 938.010 mV 0.6 ns
before the edge, 937.888 mV at it, 929.741 mV 0.2 ns after). A sample at the
edge falls on that slope, and what it reads depends on where the solver's
steps lie: with trap and reltol 1e-3 the step across the edge was about
0.25 ns (29 time points in 6 ns about it, against 134 with gear and reltol
1e-4), and the edge sample read 4.4 to 5.9 mV under the sample 0.5 ns
before it; with gear and reltol 1e-3, 0.3 to 0.4 mV under; with gear and
reltol 1e-4, 0.06 to 0.14 mV under. 1 ns before the edge the settings agreed
within 0.2 mV (det_n) and 0.6 mV (det_p). The trip point was read from the
same edge samples, so it carried the same error.

Fix 1, the measurement: the monitor's and the top bench's figures
(benches/figures.py) and the model's characterisation (model/model_bench.py)
sample each output and its reference `PRE_EDGE` = 0.5 ns before the clock
edge, where the output is at rest: the share in phi2 has ended (the
non-overlap gap is at least 1.27 ns at every corner) and the kick has not
begun. tests/test_figures.py plants a 5 mV kick from 0.2 ns before each edge
and checks that the figures do not see it.

## The study

`make solver-study` (benches/solver_study.py through signoff, bench
solver_study, at tt and at the slow corner with its own supplies and 125 C)
runs, for each setting, two decks:

- the det bench (det_n and det_p clocked by nol_gen, extracted blocks), each
  output sampled 10 ns into the phi1 after shares 1 to 15, far from any
  edge;
- the model's characterisation deck with its trip ramps made slow (0.2 mV a
  cycle over 7 mV about 2.5 mV above each reference), the ramped node
  sampled 0.5 ns before each edge, so the first deciding edge brackets each
  comparator's trip point to about 0.2 mV.

The reference: gear, reltol 1e-5, chgtol 1e-16, at most 20 ps a step. Trap
with the same tolerances agreed with it within 0.005 mV at every share (tt).

Run: `make solver-study JOBS=2` on commit 82b98dc (bench solver_study at tt,
27 C, 3.3 V, and at the slow corner, ss with wcs passives, 125 C, VDDIO
3.0 V, core 1.08 V; extracted det_n, det_p and cmp). Shares: the largest
difference from the reference over shares 1 to 15, in mV (over shares 2 to 15
in brackets). Trip: each comparator's trip point above its reference, in mV,
with the bracket's half width and the difference from the reference's.
Time: the det deck plus the trip deck, seconds on one thread each, beside up
to ten other runs.

| tt | shares det_n | shares det_p | trip N | trip P | time, s |
|---|---|---|---|---|---|
| reference (trap, reltol 1e-5, chgtol 1e-16, 20 ps) | 0 | 0 | 2.78 ± 0.11 | 2.32 ± 0.13 | 610 + 1677 |
| **the benches' setting** (trap, reltol 1e-3, chgtol 1e-16, 1 ns) | -0.09 | -0.11 | 2.77 ± 0.11 (-0.01) | 2.31 ± 0.14 (-0.01) | 43 + 227 |
| gear, reltol 1e-3, 1 ns (the monitor's before) | stopped ("timestep too small" in the det deck) | | | | |
| gear, reltol 1e-4, 1 ns (the characterisation's before) | +0.35 | +0.39 | 2.78 ± 0.11 (+0.01) | 2.33 ± 0.13 (+0.01) | 76 + 303 |
| trap, reltol 1e-3, default chgtol, 1 ns (the top bench's before) | +0.29 | -0.61 | 3.19 ± 0.11 (+0.41) | 2.01 ± 0.19 (-0.31) | 30 + 93 |

| slow, 125 C, 3.0 V | shares det_n | shares det_p | trip N | trip P | time, s |
|---|---|---|---|---|---|
| reference | 0 | 0 | 2.76 ± 0.10 | 2.04 ± 0.11 | 573 + 1537 |
| **the benches' setting** | -0.13 | -0.21 | 2.76 ± 0.10 (0.00) | 2.03 ± 0.11 (-0.01) | 50 + 254 |
| gear, reltol 1e-3 | -0.49 (-0.30) | -0.66 (-0.11) | 2.57 ± 0.11 (-0.19) | 2.05 ± 0.11 (+0.01) | 36 + 164 |
| gear, reltol 1e-4 | +0.34 | +0.30 | 2.76 ± 0.10 (0.00) | 2.04 ± 0.11 (+0.01) | 69 + 244 |
| trap, reltol 1e-3, default chgtol | -1.77 | -3.31 | 2.12 ± 0.12 (-0.64) | 1.80 ± 0.12 (-0.24) | 23 + 81 |

So the benches' setting puts every share within 0.21 mV and both trip points
within 0.01 mV of the reference at both corners, inside the 0.5 mV that the
architecture plan asks; the top bench's setting before missed by 3.3 mV
(det_p's shares at slow) and 0.64 mV (det_n's trip point). A gear reference
(reltol 1e-5, chgtol 1e-16, 20 ps) stopped at the slow corner at the end of
the supply ramp (105 ns, node rst2); at tt, in the runs before the study
script, it agreed with the trap reference within 0.005 mV at every share.

## Choice

The setting of every deck that counts (benches/top.sp, monitor.sp, det.sp,
model_mon.sp, model_top.sp, model_drv.sp) is now one line and one step limit:

    .options reltol=1e-3 chgtol=1e-16 rshunt=1e12 klu minbreak=1p   (trapezoidal;
                                                      minbreak since the stops below)
    .tran ... 0 1n                                          (at most 1 ns a step)

- chgtol: ngspice's default charge tolerance, 10 fC, is larger than the
  charge on most of the monitor's small nodes, so the step control barely
  sees them; trap with the default left the slow corner's shares 1.8 (det_n)
  and 3.3 mV (det_p) off the reference, with chgtol 1e-16 0.2 and 0.3 mV.
- Not gear with reltol 1e-3, although it was within 0.5 mV at the deciding
  shares and costs less (the top bench at tt about 1.4 times trap with the
  default chgtol, against about 2 times for the chosen setting): it stopped
  with "timestep too small" (the Newton runaway at a comparator's latch
  flip, review row B8) in the det bench at tt, in the characterisation deck
  at the slow corner, -40 C, and at fs, -40 C (with a 0.5 ns step), three of
  about thirty runs; the chosen setting ran all three of those decks
  through, and all 15 points of the characterisation deck at the five
  corners and -40, 27 and 125 C (`signoff sim signoff/ustslew.toml
  model_char --corner tt,slow,fast,sf,fs --at temp=-40,27,125`).
- Not gear with reltol 1e-4 (the characterisation deck's before): as close
  and robust, but the top bench took 2.7 times as long (620 s at tt against
  226 s).
- The same 1 ns step limit everywhere; the det bench's step was 0.1 ns.

Time (one thread each, beside up to ten other runs): the top bench at tt
450 s (226 s before, trap with the default chgtol, on a similarly loaded
machine), at the slow corner, 125 C, 3.0 V 448 s; the window of the top and monitor benches was cut by
150 ns (reset released 85 ns after the supplies are full rather than 235 ns),
which takes about 7% of the time points.

## What it moved

- The top bench's codes equal the monitor bench's at tt and at the fast
  corner, 125 C, VDDIO 3.0 V (goals `ncode_top_minus_monitor_*`,
  `pcode_top_minus_monitor_*`); the analog counts beside them agree within
  0.1 of a count (goals `*_analog_top_minus_monitor_*`). Figures (signoff sim,
  before the CI run): tt, top 8 (7.1972) and 8 (7.4329), monitor 8 (7.1917)
  and 8 (7.4305), codes 2 and 2 on both; fast, 125 C, 3.0 V, top 7 (6.4178)
  and 7 (6.7390), monitor 7 (6.4119) and 7 (6.7373), codes 1 and 1 on both.
- No whole count moved. The det bench's samples on the new setting (`make
  det-samples`) moved by at most 0.67 mV (tt, -40 C, 3.6 V, det_n's share
  15) and the count table's analog counts by at most 0.01; the monitor at tt
  reads 8 (7.19) and 8 (7.43), as in the CI run of 14096e2. So the reference
  law and the thresholds stay, and `make search` was not run again; the
  model's PVT grid (model/pvt_grid.csv) was not run again on the new setting
  and sampling either (its characterisation used gear with reltol 1e-4,
  0.3 to 0.4 mV from the reference, and samples at the edge, 0.06 to 0.14 mV
  off there).

Not done: the mismatch draws (`make mismatch`) were not run again on this
setting.

## The grid on the one setting: a stop at ff with wcs passives

Failure: `make pvt-grid` on the one setting characterised 91 of its 92
points; at ff with wcs passives (27 C, 1.2 V, 3.3 V) the model bench's
monitor deck (benches/model_mon.sp) stopped at 610 ns with "timestep too
small" at node `in`, the clock's input to nol_gen behind its 200 ohm source.

Cause: the node had no capacitance of its own but nol_gen's first gate;
with trapezoidal integration, the 0.3 ns clock edge through 200 ohm into a
few fF left the step control nothing to hold the node with (est.; the other
91 points ran).

Fix: 20 fF on each clock input of the deck (Cin, Cin2), the clock pin's wire
and input that a real source sees. The point then ran (27 s of CPU), and the
whole grid was run again on the deck with it, so that every point comes from
one deck.

## Stops at the core clock's edges

Failure: the clean-clone `.ci/run` of ce269d2 (the design with the VDDIO
comparison) stopped with "timestep too small" in 4 of its 41 top and
monitor-mismatch runs: top at sf, -40 C, VDDIO 3.0 V at 260.3 ns, and the
monitor bench's mismatch samples 9, 11 and 13 at tt at 1160.3, 460.3 and
110.3 ns ("cause unrecorded"). Every one lies 0.1 ns into a rising edge of
the bench's clock (edges at 10.2 + 50k ns, 0.3 ns long), the last before any
detection.

Attempt 1 (not kept): 20 fF on clk and rst_n in the top, monitor and model
top decks, as the model bench's `in` node got. Top at sf, -40 C, 3.0 V then
ran (function 1, 1.330 to 1.471 V/ns, codes 4 and 2 with the VDDIO step);
the monitor's 20 mismatch samples at tt still stopped in 3 (samples 8, 13 and
15, at 285.3, 1310.3 and 1085.3 ns: 0.1 ns into falling and rising clock
edges alike, and sample 13 again). So the clock pin's node is not the cause,
or not the only one; the capacitance was taken out again, and the decks are
those of ce269d2.

Cause (found after the CI run): a step of a few femtoseconds that the
solver cannot take. The stopped decks of the CI run were run again on their
own (ngspice-45, the CI run's folders of samples 9, 11 and 13, each stop
reproduced at the same time point), with every node saved and the time points
printed to 16 digits:

- Sample 13 accepted 110.29999683 ns, 3.17 fs before the corner of the clock
  source (its rising ramp ends at 110.3 ns, a breakpoint): the step chosen by
  the truncation error from 110.29508 ns had come to 99.94% of the distance.
  The solver must then land on the breakpoint, a 3.17 fs step; it failed to
  converge, was cut by 8 each time, accepted two points 4e-16 and 1e-16 s long,
  and at delmin (1e-11 of the 1 ns step limit, 1e-20 s) stopped. Between those
  last two accepted points, 1e-16 s apart, every node of the die moved by the
  same 0.657 mV (vss, vdd, vddio and the references alike) and each supply's
  current by about 3 mA: the die's common mode, held only by the 0.2 ohm
  package resistors, was no longer resolved at that step (est.: against
  capacitor conductances of C/dt, Newton's 1 uV test on the nodes near 0 V
  then fails at any smaller step; ngspice records no node for it).
- Sample 9 did the same at 1160.3 ns: 2.3e-16 s before the corner.
- Sample 11 stopped 30 ps after the corner of 460.3 ns, which it had hit
  cleanly; the failing step began at 6 ps and was cut to delmin. Its trigger
  was not found (est.: one of the bridges' event times, which the solver also
  steps to, just ahead).

ngspice merges or passes over breakpoints that lie less than its minbreak
ahead; with XSPICE devices in the deck (the logic's bridges) its default is
10 times delmin, 1e-19 s, so nothing protects a landing a few fs short.

Fix: `minbreak=1p` in the one setting of every deck that counts (top,
monitor, det and the model's three decks): a breakpoint or bridge event less
than 1 ps ahead is passed over within the step, which moves a 0.3 ns clock
corner by at most 1 ps. Samples 9, 11 and 13 as the CI run drew them ran
through with it alone (sample 13's first 120 ns with minbreak 1p and 0.1p
alike). On the whole circuit (`signoff sim`, commit of this fix):

- the monitor bench's 20 mismatch samples at tt all ran (codes 3 and 3 in
  every one), with samples 8 and 15 of attempt 1 among them;
- top at sf, -40 C, VDDIO 3.0 V ran: function 1, 1.330 to 1.472 V/ns, codes 4
  and 2, vio_lo 1;
- what it moved: the monitor bench at tt, at -40 C and at 125 C gives the
  same analog counts as the CI run of ce269d2 within 0.00004 of a count
  (6.55703 and 7.23298 at tt, against 6.55702 and 7.23296) and the firing
  points within 0.01 mV; samples 1, 9 and 13 likewise.

Other options that also ran sample 13's first 120 ns (gear; abstol 1e-13;
vntol 1e-7) only move the time points, so that the landing does not happen
there; itl4 50 or 200 did not help. They were not taken.

Not run again: the solver study on the setting with minbreak. `make
solver-study SETTINGS="reference bench"` (commit a831141, tt and the slow
corner) stopped in the reference itself: its trip deck (benches/model_mon.sp
under trapezoidal integration, reltol 1e-5, at most 20 ps a step) stopped at
105 ns, the clock's third rising edge, with "timestep too small" at node
rst2, at both corners, with minbreak 1p as without it, and with gear or vntol
1e-7 too (the first 200 ns run on their own). The deck has changed since
the study (the 20 fF on its clock inputs, the VDDIO comparison in part 1);
which change the reference trips on was not found (a run without the 20 fF
ended without a figure or a message and was not repeated), and no reference
figure of this setting was made. What stands instead is the comparison of the two settings on the whole
circuit above (within 0.00004 of a count and 0.01 mV), and the study of
82b98dc for the setting without minbreak. Open in the review table (E7).
