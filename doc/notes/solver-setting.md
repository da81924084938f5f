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

STUDY_TABLE

## Choice

The setting of every deck that counts (benches/top.sp, monitor.sp, det.sp,
model_mon.sp, model_top.sp, model_drv.sp) is now one line and one step limit:

    .options reltol=1e-3 chgtol=1e-16 rshunt=1e12 klu      (trapezoidal)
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

Time (one thread each, on the loaded machine of the study): the top bench at
tt 450 s (226 s before, trap with the default chgtol), at the slow corner,
125 C, 3.0 V 448 s; the window of the top and monitor benches was cut by
150 ns (reset released 85 ns after the supplies are full rather than 235 ns),
which takes about 7% of the time points.

## What it moved

- The top bench's codes equal the monitor bench's at tt and at the fast
  corner, 125 C, VDDIO 3.0 V (goals `ncode_top_minus_monitor_*`,
  `pcode_top_minus_monitor_*`); the analog counts beside them agree within
  0.1 of a count (goals `*_analog_top_minus_monitor_*`). Figures: TOPMON.
- COUNTS_MOVED

Not done: the mismatch draws (`make mismatch`) were not run again on this
setting.
