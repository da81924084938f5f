# Model bench: the detector fit, the solver and the trip point

The model bench (model/model_bench.py; the architecture plan, Model) fits the
real-number model at one corner from benches/model_mon.sp and
benches/model_drv.sp, runs it, and compares its compensated slew with the
whole circuit on transistors (benches/model_top.sp). Its first cuts failed
four ways; the fit over every share then failed a fifth (sections 5 and 6).

## 1. A least-squares detector fit put slow's P count one share early

Failure: at the slow corner the model gave P count 11 (pcode 5) where the
transistors gave 12 (pcode 6): slew_error_pct 9.93%, the rise at code 5
against code 6. The other corners agreed (tt 0.49%).

Cause: a and A were fitted by least squares of v_k = A (1 - (1 - a)^k) over
shares 1 to two past the crossing. The detector's output is not that curve:
the error runs from +10 to -13 mV and back along the shares (the comparator's
input capacitance and Cp's end level change with the output's level), and at
share 11 the fitted curve lay 4.1 mV above the simulated output, where the
simulated output lay 2.3 mV under the reference. Run on the count table's
samples (model/det_samples.csv, 90 points), the same fit missed 4 whole
counts, each within 0.1 of a count of a boundary.

Fix: a and A are fitted through the two shares that bracket the comparator's
threshold (the last one under reference plus trip point, the first one over),
where the count is decided; the bench prints the curve's rms error over the
other shares (fit_rms_*_mv, up to 25 mV at slow) so that it is read as a
local fit. The model's count then equals the characterised detector's against
the characterised trip point.

## 2. The characterisation deck stopped with "timestep too small"

Failure: benches/model_mon.sp carries four comparators where the monitor
carries two. With the top bench's solver settings (trap, reltol 1e-3, KLU, at
most 1 ns a step) it stopped with "timestep too small" at fast and sf (node
vddio, 0.5 ohm from the source), and at tt once the top bench's package
estimate replaced the 0.5 ohm (node viol). With the cmp bench's gear, abstol
1e-11, a 1 Tohm shunt and KLU, but reltol 1e-3 (about 40 s a run), the five
corners and the first PVT grid (92 points) ran, but then:
- 4 of the first 45 mismatch draws stopped at node viol (the package's 1 nH);
- with the inductance out (0.5 ohm and 200 pF), 6 of the first 51 grid points
  stopped at node vddio;
- with VDDIO from the ramping source itself, 5 of the first 67 grid points
  stopped at node in (nol_gen's clock input behind 200 ohm);
- with each part of the deck on its own VDDIO, clock and reset sources, 2 of
  6 points that had stopped stopped again at node in.

Cause: not found. The stops move with the sources; the runaway is the one of
review row B8 (a Newton iteration at a comparator's flip).

Fix: reltol 1e-4, as the cmp bench (about 65 s a run beside five others on
8 cores); the two points that still stopped ran with it, and so they did
with trap and no step limit (the det bench's settings). The deck keeps the
separate sources and the ramping VDDIO source (a characterisation; the
package estimate stays in the whole-circuit run the model is compared with,
model_top.sp). The PVT grid and the mismatch draws were run again on this
deck.

## 3. The trip point and the detectors' outputs move with the solver

Seen: the N comparator's trip point above its reference at tt read -4.2 mV
with trap and reltol 1e-3, +2.2 mV with gear and reltol 1e-4, +2.6 mV with
gear and reltol 1e-3; the detectors' outputs at the decisions lie about 5 mV
higher with gear than with trap (slow, share 11 of det_p: 2.27 mV under the
reference with trap, 2.75 mV over it with gear). Why the methods differ by
this much was not found; the fastest event on those nodes is the kick that
the comparator's decision puts on its input, about 4 mV within 1 ns of the
clock edge on the detector's Co.

Consequence: a count whose decisive share lies within a few millivolts of the
trip point is decided by the solver, in the model's characterisation and in
the CI benches alike. With the law of the count table, slow's det_p share 11
lay 0.6 mV from the trip point on the model's characterisation: with gear and
reltol 1e-3 the model's pcode there was 5 against the whole circuit's 6
(trap), an error near 10%; with reltol 1e-4 it was 6 (0.43%).

Fix: no fix in the bench. The model's search over the PVT grid
(doc/threshold_search.md) keeps the decisive share at least 4.5 mV from the
trip point at the model bench's five corners and R1's ss and ff points; the
law it found (VREFN's VREF0 1.076 V, c 0.57 and 0.72) leaves at least 5.8 mV
there. The review table keeps the solver spread as an open row.

## 4. The trip ramp started above fs's trip point

Failure: at fs the trip-point comparator on det_n's side decided high at the
first edge: its ramp started 8 mV under the reference, and the trip point lay
lower.

Fix: the ramp runs from 20 mV under the reference to 10 mV over it, 2 mV a
decision over the 15 shares that the deck now runs (the trip point is known
to +-1 mV, printed as off_*_half_step_mv).

## 5. The fit over every share put slow's N count one share late

Change: a and A were fitted through the two shares that bracket the
comparator's threshold (section 1), so at the characterised law the model's
count equalled the characterised detector's by construction, and nothing
showed that the model predicts a law it was not fitted on (the design review,
E2). They are now fitted by least squares over every share the product uses
at the corner: shares 1 up to and including the first at which the
comparator decides high, each sample weighted alike (A is linear for a given
a; a is scanned over 0 to 1 and refined by golden section). The bench prints
the fit's rms over those shares (fit_rms_*_mv) and the curve minus the sample
at the last share under the threshold and the first one over it
(fit_err_*_under_mv, fit_err_*_over_mv). `make predict`
(doc/model_prediction.md) then compares the model with the monitor bench at
laws no fit used: both references moved by one firing step, up and down.

Seen, model bench at the five corners with this fit (`signoff sim
signoff/ustslew.toml model --corner C`, one core, 253 to 304 s each):

| corner | counts N / P | fit rms N / P (mV) | curve - sample at the first share over, N / P (mV) | codes model / transistors | slew_error_pct |
|---|---|---|---|---|---|
| tt | 8 / 8 | 2.93 / 3.73 | -4.5 / -5.4 | 2, 2 / 2, 2 | 0.48% |
| slow | 12 / 12 | 6.90 / 9.25 | -11.4 / -14.9 | **7**, 6 / 6, 6 | 8.28% |
| fast | 6 / 6 | 0.95 / 1.18 | -1.3 / -1.5 | 0, 0 / 0, 0 | 0.38% |
| sf | 9 / 7 | 3.80 / 2.77 | -6.1 / -3.7 | 3, 1 / 3, 1 | 0.80% |
| fs | 7 / 9 | 2.12 / 4.78 | -3.0 / -7.4 | 1, 3 / 1, 3 | 0.54% |

Failure: at slow the model counts 13 on det_n where the characterised
detector and the whole circuit count 12: ncode 7 against 6, the fall 1.318
against 1.217 V/ns, slew_error_pct 8.28% (R7's 10% is still met; 0.43% with
the two-share fit). Against the monitor bench (doc/model_prediction.md) tt
and fast agree at the committed law and at both moves; slow misses at the
committed law as above, agrees one step down and misses one step up (N 15
against 13, P 13 against 12, pcode 7 against 6).

Cause: the detector's output is not one curve A (1 - (1 - a)^k) over the
whole count (section 1: the comparator's input capacitance and Cp's end
level change with the output's level). Fitted over every share, the curve
lies under the samples where the count is decided, by up to 15 mV at slow,
which has the most shares and the smallest steps (21.8 mV on det_n at share
12), so the curve reaches the threshold a share later. The characterised
samples themselves (the record's sampled counts) give the monitor bench's
count at 17 of the check's 18 counts (the other lies 0.02 of a count from a
share boundary, at fast), so the miss is the curve's, not the
characterisation deck's. The same fit on the committed grid's samples
(model/pvt_grid.csv) puts 27 of the 184 detector counts one share late, 20 of
them at ss, and none early.

Fix: section 6. The model's tables (the PVT grid, the mismatch draws, the
search) read counts from the sampled shares, not from the curve, and are
unchanged.

## 6. The detector's equation: Cp's phi1 level depends on where it starts

Failure: section 5. One curve A (1 - (1 - a)^k) over every share the product
uses lies up to 15 mV under the detector's output at the deciding share at
slow (fit rms 6.9 mV N, 9.2 mV P); the model counts det_n 13 against 12 there.
A level-dependent A (v <- v + a (A0 + g v - v)) is the same two-parameter
recursion and no cure.

Cause, read from the committed grid's samples (model/pvt_grid.csv; no
simulation): on A (1 - (1 - a)^k) each step is 1 - a times the one before.
On the samples that ratio rises along the count: from 0.75 (shares 2 over 1)
to 0.88 (14 over 13) on slow's det_n, 0.73 to 0.86 on tt's, 0.73 to 0.85 on
fast's; det_p alike. Each share moves the output by less the nearer it is to
its end. Two causes were fitted against the samples by least squares over
the same shares, with one parameter more each:

- a share fraction that falls with the level (Co growing with the output,
  the comparator's input pair among it): v <- v + (a0 + a1 v) (A - v). A fit
  of this form (run outside the project's code, not kept) left rms up to
  1.3 mV (mean 0.3 mV at ff to 1.0 mV at ss) and one count wrong of 184; at slow it needs a to fall from 0.214 at
  0 V to 0.157 at 1 V, Cp + Co to grow by 1.7 Cp, about 1.1 pF: two thirds of
  Co within a volt, far more than the comparator's input can add.
- Cp's level at the end of phi1 depending on where it starts (the note
  "det_n, det_p: share fraction half of the drawn Cp/(Cp+Co)" saw Cp's end
  level rise with its start). The diode pair charges Cp from v, where the
  last share left it; with both diodes in saturation Cp dV/dt = K (A - V)^2,
  so in the fixed phi1 Cp ends (A - v) vsq / (vsq + A - v) under A, with
  vsq = Cp / (K t_phi1), and phi2 shares a = Cp / (Cp + Co) of Cp's lead:
  v <- v + a (A - v)^2 / (vsq + A - v). vsq = 0 (Cp charged to A) is the
  two-parameter equation.

The second fits the samples to about a tenth of a millivolt, and its a is the
drawn share fraction (doc/detector_fit.md, `make detector-fit`: the fit of
model/model_bench.py on the 92 points' samples, 184 detector counts):

| process | rms, A (1 - (1 - a)^k), mean / max (mV) | rms, new equation, mean / max (mV) | counts wrong, two-parameter / new | a (new) | vsq (new, V) |
|---|---|---|---|---|---|
| tt | 3.40 / 6.13 | 0.12 / 0.24 | 4 / 0 | 0.244 to 0.283 | 0.23 to 1.54 |
| ss | 5.79 / 9.25 | 0.19 / 0.29 | 20 / 0 | 0.248 to 0.306 | 0.27 to 2.11 |
| ff | 1.96 / 3.53 | 0.10 / 0.23 | 0 / 0 | 0.241 to 0.279 | 0.18 to 1.20 |
| sf | 3.53 / 5.72 | 0.14 / 0.24 | 0 / 0 | 0.243 to 0.286 | 0.24 to 1.46 |
| fs | 3.52 / 6.88 | 0.12 / 0.24 | 2 / 0 | 0.245 to 0.284 | 0.21 to 1.65 |
| ss_bcs, ff_wcs | 5.23 / 5.90, 2.14 / 2.76 | 0.20 / 0.22, 0.08 / 0.12 | 0 / 0, 1 / 1 | 0.249 to 0.280 | 0.32 to 0.82 |

All counts wrong are one share late; the two-parameter curve gets 27 of 184
wrong, the new equation 1: ff_wcs's det_n, whose share 6 lies 0.4 mV over its
threshold where the model's reference (the mean of the sampled ones over the
count) lies 0.4 mV above the sampled one; the curve there lies within 0.05 mV
of the sample. At the five corners below a_n is 0.275 to 0.291 (drawn
4/14 = 0.286; the two-parameter fit gives 0.214 to 0.267), a_p 0.241 to 0.305
(drawn 3/12 = 0.25; 0.179 to 0.230);
vsq grows with temperature and at ss, where the diodes carry less current (K
falls), as its reading says.

Fix: the model steps v <- v + a (A - v)^2 / (vsq + A - v) (model/ustslew_model.sv;
vsq_n and vsq_p set by plusarg in model/ustslew_run.sv, which now also refuses
a plusarg that is not a number, since Icarus read "abc" as 0). The model bench
fits a, A and vsq by least squares over the same shares (Levenberg-Marquardt
from the two-parameter fit and three starts with vsq > 0; at least shares 1
to 4) and prints vsq_*, fit_rms_*_mv and, beside them, the two-parameter fit
(fit_two_a_*, fit_two_amp_*, fit_two_rms_*_mv). The grid's CSVs have columns
vsq_n and vsq_p; a CSV written before them (the committed model/pvt_grid.csv
and model/mismatch.csv) reads vsq = 0, the two-parameter detector with the a
and A fitted then. Their tables read counts from the samples and do not change.

Seen, model bench at the five corners with the new equation (`signoff sim
signoff/ustslew.toml model --corner C -j 1`, one core each, 324 to 383 s; the
decks' one solver setting, trapezoidal with reltol 1e-3):

| corner | counts N / P, model (codes) | transistors (codes) | a / A (V) / vsq (V), N | the same, P | fit rms N / P (mV) (two-parameter) | curve - sample at the first over, N / P (mV) | two-parameter curve's counts on the same samples | model rise / fall (V/ns) | transistors rise / fall (V/ns) | slew_error_pct |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8 / 8 (2, 2) | 8 / 8 (2, 2) | 0.278 / 1.392 / 0.326 | 0.252 / 1.958 / 0.749 | 0.08 / 0.16 (2.95 / 3.74) | -0.09 / -0.00 | 8 / 8 | 1.281 / 1.277 | 1.291 / 1.293 | 1.24% |
| slow | 12 / 12 (6, 6) | 12 / 12 (6, 6) | 0.291 / 1.232 / 0.667 | 0.305 / 1.946 / 2.099 | 0.24 / 0.29 (6.88 / 9.22) | -0.41 / -0.29 | **13** / 12 | 1.216 / 1.216 | 1.220 / 1.220 | 0.35% |
| fast | 6 / 6 (0, 0) | 6 / 6 (0, 0) | 0.275 / 1.627 / 0.188 | 0.241 / 2.158 / 0.363 | 0.05 / 0.03 (0.97 / 1.20) | -0.04 / -0.01 | 6 / 6 | 1.418 / 1.363 | 1.429 / 1.370 | 0.77% |
| sf | 9 / 7 (3, 1) | 9 / 7 (3, 1) | 0.279 / 1.352 / 0.340 | 0.250 / 2.017 / 0.709 | 0.12 / 0.15 (3.80 / 2.76) | -0.16 / +0.03 | 9 / 7 | 1.197 / 1.361 | 1.206 / 1.370 | 0.81% |
| fs | 7 / 9 (1, 3) | 7 / 9 (1, 3) | 0.277 / 1.433 / 0.311 | 0.255 / 1.898 / 0.792 | 0.06 / 0.19 (2.15 / 4.80) | -0.04 / -0.07 | 7 / 9 | 1.345 / 1.190 | 1.342 / 1.196 | 0.47% |

The codes agree at all five corners; slow's R7 figure is 0.35% (8.28% with the
two-parameter fit). With the codes equal the model's slews are the driver's
characterised ones (benches/model_drv.sp), so the rest is the driver deck
against the whole circuit: at tt the characterised slews at code 2 are now
1.281 / 1.277 V/ns against 1.289 / 1.287 V/ns in the datasheet's run, whose
decks solved with the earlier settings, and tt's figure is 1.24% (0.48% there).

`make predict JOBS=2` (844 s; doc/model_prediction.md): no miss at the 9
points, none at the 6 moved laws (two misses at slow before), and the analog
counts within 0.064 of the monitor bench's (slow, one step up: 12.74 against
12.68, 14.35 with the two-parameter fit).
