# Model bench: the detector fit, the solver and the trip point

The model bench (model/model_bench.py; the architecture plan, Model) fits the
real-number model at one corner from benches/model_mon.sp and
benches/model_drv.sp, runs it, and compares its compensated slew with the
whole circuit on transistors (benches/model_top.sp). Its first cuts failed
four ways.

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

## 2. The characterisation deck stopped on trap

Failure: with the top bench's solver settings (trap, reltol 1e-3, KLU, at
most 1 ns a step) benches/model_mon.sp stopped with "timestep too small" at
fast and sf (trouble at node vddio, 0.5 ohm from the source), and at tt once
the top bench's package estimate and decoupling replaced the 0.5 ohm (node
viol). It carries four comparators, where the monitor carries two.

Fix: the cmp bench's settings, gear, abstol 1e-11, a 1 Tohm shunt on every
node and KLU, with reltol 1e-3: all five corners ran, in about 40 s each
(with reltol 1e-4, 2.5 min).

## 3. The trip point and the detectors' outputs move with the solver

Seen: the N comparator's trip point above its reference at tt read -4.2 mV
with trap and reltol 1e-3, +2.2 mV with gear and reltol 1e-4, +2.6 mV with
gear and reltol 1e-3; the detectors' outputs at the decisions lie about 5 mV
higher with gear than with trap (slow, share 11 of det_p: 2.27 mV under the
reference with trap, 2.75 mV over it with gear). The kick that the
comparator's decision puts on its input (about 4 mV within 1 ns of the clock
edge, on the detector's Co) is integrated differently by the two methods.

Consequence: a count whose decisive share lies within a few millivolts of the
trip point is decided by the solver, in the model's characterisation and in
the CI benches alike. No fix in the bench; the reference law is chosen so that
no locked point lies that close (doc/threshold_search.md), and the review
table keeps the spread as an open row.

## 4. The trip ramp started above fs's trip point

Failure: at fs the trip-point comparator on det_n's side decided high at the
first edge: its ramp started 8 mV under the reference, and the trip point lay
lower.

Fix: the ramp runs from 20 mV under the reference to 10 mV over it, 2 mV a
decision over the 15 shares that the deck now runs (the trip point is known
to +-1 mV, printed as off_*_half_step_mv).
