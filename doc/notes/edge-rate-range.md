# Edge rate over the whole range

The design review, E1: the compensated edge was held only at the locked
corners, which pair slow silicon with low VDDIO and fast with high, where the
count's errors cancel. On transistors ff at 125 C with VDDIO 3.0 V gave
0.887 V/ns and ss at -40 C with 3.6 V gave 1.606 V/ns (1.81 to 1); the
model's grid, 1.813.

## 1. The gains, before anything was changed

Run: `model/search.py gains` on the grid of the one solver setting
(model/pvt_grid.csv, `make pvt-grid`), with the law and thresholds then in the
design (VREFN 1.076 V + 0.57 (VDDIO - 3.3) + 0.8 mV/K (T - 27), VREFP 1.368 V
+ 0.72 (VDDIO - 3.3) + 2.2 mV/K (T - 27), thresholds 7 to 13 on both). The
drive's need is the fractional code that brings each point's per-leg slews to
one target edge, 1.362 V/ns, the middle of the narrowest window that any code
choice reaches over the grid (1.262 to 1.470 V/ns, ratio 1.165: the legs' own
limit, so the legs need no change). The table that `make gains` keeps
(doc/gain_analysis.md) is of the design as it is now; the figures below are
that run's with the law before.

| | count moves | the drive needs |
|---|---|---|
| VDDIO 3.0 to 3.6 V, mean over process and temperature | -0.93 (from -0.16 at ff to -2.23 at ss) | -2.47 codes (-1.84 to -3.51) |
| temperature -40 to 125 C, at 3.3 V, mean | +1.35 | +2.27 |
| process, ss minus ff at 27 C, 3.3 V, N | 4.02 counts | 1.98 codes |
| process, ss minus ff, P | 3.93 counts | 2.93 codes |

- The count barely sees VDDIO: with c at 0.57 and 0.72 the ratio r = VREF /
  V15 (the reference over the detector's output after 15 shares) stays within
  1% over 3.0 to 3.6 V at ff (N 0.769, 0.776 at -40 C), so 0.16 counts of
  the 1.84 codes the drive needs there reach the code. At ss (r near 0.92,
  where the count goes as ln(1 - r) and is steep) the same law moves it 1.7
  counts.
- Process is over-corrected: one code a count gives ss 4 codes over ff where
  the drive needs 2 (N) and 3 (P); at 27 C and 3.3 V compensated ss (1.34 and
  1.42 V/ns) was faster than ff (1.07 and 1.08).
- The code range was misplaced: ff counts 5.2 to 6.8 under the first
  threshold, 7, so ff used codes 0 and 1 only; code 7 was never used.
- Temperature is under-corrected too: +1.35 counts against +2.27 codes.

One law cannot give both ends the same gains: c and k scale the count's
VDDIO and temperature gains alike through the same ln(1 - r), steep at ss and
flat at ff, and R1 (ss minus ff at least 2.5 analog, also with the passives
crossed) and its sf/fs order need the process gain that the law gives near tt.

## 2. The levers, on the grid

Each figure is the search's (model/search.py search; doc/threshold_search.md)
over the grid and between its VDDIO points (the parabola through the three
characterised ones), with every budget held: counts 3 to 13 (12 where CI
runs), tt 6 to 8, R1's spread 2.5 also crossed, R1's sf/fs order, firing step
18.8 mV, the decisive share 3 mV clear of its trip point at R1's and the
model bench's points, and a share within 3 mV of its trip point anywhere
counted both ways.

| lever | ratio over the grid |
|---|---|
| design before (law, thresholds 7 to 13) | 1.813 (grid points; doc/pvt_grid.md then) |
| the law and uneven thresholds (at most one code a count) | 1.542 |
| and one VDDIO comparison, one code step under 3.25 V, trip within +-30 mV | **1.398** |
| the same with the trip within +-60 mV | 1.457 |
| any code at each point (the legs' limit) | 1.165 |

The law and the thresholds alone miss 1.45: the VDDIO error is the largest
and no law fixes it without breaking R1. The VDDIO comparison carries the
VDDIO gain that the count lacks (one code of the 2.5 needed) and lets the law
spend its freedom on temperature: the law taken puts k at 1.25 and 2.5 mV/K
(temperature gain +2.40 counts against +2.27 needed), and the uneven
thresholds (5 6 7 8 10 12 13 and 6 7 8 9 10 12 13) compress the process gain
at the slow end, where ln(1 - r) is steep. Finer resolution (two comparisons a
detector, or two shares a cycle) was not built: it needs a detector or
comparator pair more on each side, a 5-bit count and the logic's and model's
change, and the estimate for it (about 1.32) is past the 1.45 asked.

## 3. The VDDIO comparison

cells/vio_div.spice (the note "vio_div") samples VDDIO on a capacitive divider
(8 and 15 MIM units, ratio 0.336 with its load) as rst_d falls; a third
comparator, the detectors' cell, decides against VREFV (1.093 V, a new
reference input: 0.3363 x 3.25 V) on every cmp_clk; the logic samples it once,
at the third gated edge after release, and adds one code step to both codes
(at most 7). Bench viocmp: trip 3.236 to 3.263 V over every corner at both
temperature ends and VDDIO ends (least margin 16.2 mV to the 3.22 to 3.28 V
row), sigma 2.6 mV over mismatch samples at tt. Cost: about 3.8 pF of MIM, a
third comparator (about 30 uW while detecting, R6's budget has 0.14 mW of
room), one reference pin.

The compensated slew is no longer monotonic in VDDIO at 3.25 V: one code
step down as VDDIO rises through the trip (the architecture plan's code-map
row asks for monotonic slew in VDDIO; a count threshold crossed by VDDIO did
the same before). The VDDIO sweep records it (doc/vddio_sweep.md).

## 4. Result on the model

doc/pvt_grid.md (the design's law and thresholds, the VDDIO step): 1.243 to
1.706 V/ns at the characterised points, ratio 1.373; between the VDDIO points
in 10 mV steps with the step's either decision inside its band, 1.239 to
1.721 V/ns, ratio **1.389** (at most 1.45 asked; slowest 1.239 V/ns, at least
1.05 asked). The stretch 1.3 is not reached. The fastest edges (1.72 V/ns)
are past the architecture plan's 1.1 to 1.5 V/ns band and the stretch
window's 1.6 V/ns: the search's least ratio sits at a floor of 1.24 V/ns; at a
floor of 1.10 V/ns its least ratio is 1.58, and at 1.05 V/ns 1.52 (1.05 to
1.60 V/ns).

## 5. On transistors

The clean-clone `.ci/run` of ce269d2 (red, on solver stops at the core
clock's edges, review row E7): at 20 of the 21 top points 1.251 (tt, 125 C,
3.0 V) to 1.720 V/ns (fs, -40 C, 3.6 V), ratio 1.375, 14% inside 1.6; R5 by
25%; the 21st (sf, -40 C, 3.0 V) stopped there and gave 1.330 to 1.471 V/ns
outside CI. R1: ss minus ff 3.33 and 3.73 analog, sf/tt/fs codes 4/3/2 and
2/3/4; latch at most 14 (15 with both references raised 4.2 mV); firing
step 21.8 mV; R7 1.36%. The grid's four worst points run as the whole
circuit (`make worst-points`, doc/worst_points.md): 1.427 to 1.724 V/ns.

Found on transistors: the whole circuit takes the VDDIO step at 125 C with
VDDIO 3.3 V and at ff, -40 C, 3.28 V, where the comparison's block bench
trips at 3.24 to 3.26 V (the note "vio_div", review row E6): VREFV is still
settling when the logic samples it, and the comparator's trip between the
divider and VREFV is not the detectors'. The edges there stayed inside the
window, but the model's grid and the whole circuit do not agree on the code
at those points.
