# vio_div: the VDDIO comparison's divider

## What it does

The monitor's count barely sees VDDIO (the design review, E1). The lever is
one clocked comparison of VDDIO against 3.25 V that adds a code step to both
trim codes when VDDIO is low. `cells/vio_div.spice` divides VDDIO with
capacitors, so it draws no static current:

- while rst (the monitor's rst_d) is high, C1's bottom plate (node top) sits
  at vss and vdiv is held at vss by XSW;
- when rst falls, XSW opens at once (its gate is rst) and top rises to VDDIO
  after a three-inverter chain (XN2, 0.3u/2u, is the delay), so the switch is
  off before the step arrives; vdiv = VDDIO x C1 / (C1 + C2 + Cpar).

Ports: `vio_div vddio vss rst vdiv`. The comparison is the existing
comparator, unchanged: `Xcv vddio vss cmp_clk rst_d vrefv vdiv cv_io cmp`
(out high when VDDIO is under the trip), its output through a lvl_down.

## Sizes

- C1 8 and C2 15 cmim units of 10.5u x 10.5u (about 165 fF each), 3.8 pF in
  all; vdiv on both capacitors' top plates. Ratio without parasitics 0.348;
  simulated 0.3363 at tt, 27 C, so Cpar (the comparator's input, most of it,
  the switch and wire) is about 0.13 pF, 3.4% of the MIM. vdiv is 1.09 V at
  3.25 V, inside the comparator's known-good input range.
- XSW 0.5u/0.45u: little channel charge; the drift over 2 us is under
  0.1 mV at every corner.
- XP3 4u drives C1 in a few ns; XN3 0.3u/1u is weak so that top falls slowly
  when rst rises and XSW holds vdiv near vss.

beta_eff (vio_beta at tt, 27 C, VDDIO 3.3 V, bench viocmp) is 0.33629, so the
new reference input is **vrefv = 0.33629 x 3.25 V = 1.093 V** (rounded to
1 mV), a constant delivered like VREFN and VREFP (a resistor-string tap from
the bandgap through 10 kohm with 10 pF). It is a parameter of
benches/viocmp.sp; the reference subcircuit does not carry it yet.

## Bench viocmp

The divider and one comparator (a second one on vdiv would add its input to
Cpar), clocked by nol_gen at 20 MHz, the comparator's output into a
lvl_down. VDDIO is held at the corner's value; the reference input ramps
slowly through the decision (0.69 mV a cycle at 3.3 V) and the trip is
vio_trip_v = vrefv / (vflip / VDDIO). The ramp covers trips of 3.219 to
3.286 V only; outside them the run fails. The reference source lands its
10 kohm / 10 pF node on the ramp's start and back on vrefv with a
precomputed jump, so the decision vio_lo and the drift are read with the
reference node at vrefv. About 45 s of one core at tt.

## Figures (signoff sim, schematic; bench viocmp as committed)

vio_trip_v in V, margin inside 3.25 V +- 30 mV in mV, drift over 2 us in mV.

| corner | temp | VDDIO | vio_beta | vio_trip_v | margin | drift | vio_lo |
|---|---|---|---|---|---|---|---|
| tt | 27 | 3.3 | 0.33629 | 3.2484 | 28.4 | -0.04 | 0 |
| tt | -40 | 3.0 | 0.33618 | 3.2502 | 29.8 | -0.03 | 1 |
| tt | -40 | 3.6 | 0.33645 | 3.2459 | 25.9 | -0.04 | 0 |
| tt | 125 | 3.0 | 0.33611 | 3.2509 | 29.2 | -0.05 | 1 |
| tt | 125 | 3.6 | 0.33637 | 3.2466 | 26.6 | -0.05 | 0 |
| slow | -40 | 3.0 | 0.33720 | 3.2403 | 20.3 | -0.04 | 1 |
| slow | -40 | 3.6 | 0.33745 | 3.2362 | 16.2 | -0.04 | 0 |
| slow | 125 | 3.0 | 0.33719 | 3.2409 | 20.8 | -0.04 | 1 |
| slow | 125 | 3.6 | 0.33740 | 3.2386 | 18.6 | -0.04 | 0 |
| fast | -40 | 3.0 | 0.33494 | 3.2603 | 19.7 | -0.04 | 1 |
| fast | -40 | 3.6 | 0.33524 | 3.2560 | 24.0 | -0.05 | 0 |
| fast | 125 | 3.0 | 0.33483 | 3.2630 | 17.0 | -0.08 | 1 |
| fast | 125 | 3.6 | 0.33514 | 3.2586 | 21.4 | -0.08 | 0 |
| sf | -40 | 3.0 | 0.33614 | 3.2500 | 30.0 | -0.03 | 1 |
| sf | -40 | 3.6 | 0.33642 | 3.2457 | 25.7 | -0.04 | 0 |
| sf | 125 | 3.0 | 0.33609 | 3.2507 | 29.3 | -0.04 | 1 |
| sf | 125 | 3.6 | 0.33635 | 3.2482 | 28.2 | -0.05 | 0 |
| fs | -40 | 3.0 | 0.33622 | 3.2485 | 28.5 | -0.04 | 1 |
| fs | -40 | 3.6 | 0.33649 | 3.2461 | 26.1 | -0.04 | 0 |
| fs | 125 | 3.0 | 0.33613 | 3.2510 | 29.0 | -0.06 | 1 |
| fs | 125 | 3.6 | 0.33640 | 3.2467 | 26.7 | -0.06 | 0 |

Trips 3.2362 to 3.2630 V over every corner, both temperature ends and both
VDDIO ends (worst margin 16.2 mV, slow, -40 C, 3.6 V). (The table is of the
divider before its resizing, below; in the clean-clone `.ci/run` of 9eeb0f0 the
trips are 3.240 to 3.269 V, worst margin 10.9 mV at fast, 125 C, 3.0 V, the 20
mismatch samples 3.248 to 3.258 V, and vio_rearm -0.15 to -0.03 mV.) The spread is the
capacitor corner: the slow corner's MIM is 10% larger (wcs), Cpar a smaller
share, the ratio higher and the trip lower; the fast corner's the other way.
Temperature moves the trip by under 3 mV. The same corner measured at 3.0
and at 3.6 V differs by 2 to 4 mV (offsets on vdiv that do not scale with
VDDIO: the switch's charge, the comparator's offset and kick). The core
supply reaches only the level-down and was left at each corner's value.

Mismatch (`signoff sim ... viocmp --corner tt --samples 20`, 27 C, 3.3 V):
19 samples 3.2423 to 3.2525 V, mean 3.2480 V, sigma 2.6 mV (3-sigma 7.7 mV,
inside the worst corner's 16.2 mV of margin). The values fall on the ramp's
steps (0.69 mV of vdiv a cycle, about 2 mV of trip), so the sigma carries
that quantisation. Sample 5 stopped with "timestep too small" at nol_gen's
input node `in` at 1.56 us (no figure). With 20 fF on that node (the clock
pin's wire and input, as the model bench's deck got for the same stop, the
note "Solver setting") all 20 samples ran: 3.2423 to 3.2525 V, row
vio_trip_mismatch met (least margin 22.3 mV).

## Failures met

- The first bench read the drift between an instant at the ramp's start and
  one after the ramp, and found -0.44 to +0.21 mV, with the sign of VDDIO's
  side of 3.25 V. Cause: the reference node had moved by about 90 mV between
  the two readings, and its motion reaches vdiv through the comparator's pair
  (about 0.4% of it). Fix: the reference node is landed back on vrefv before
  the second reading (and the first is taken before the ramp): -0.03 to
  -0.08 mV.
- The first bench (ramp of 0.5 mV a cycle from 0.4 us, node settled at the
  ramp's start, no landing jumps) read a trip of 3.273 V at the fast corner,
  125 C, VDDIO 3.0 V, with its flip 3.7 mV under vdiv; the committed bench
  reads 3.263 V there, the flip 0.8 mV under vdiv, as at the other points
  (within about 1 mV). Cause not found yet; both readings are inside the
  row. A run with a slower ramp at that point would tell which is right.

## Planted fault

tests/faults/vio_div_c2_unit_short.patch leaves one C2 unit with its top
plate on vss: vio_beta rose from 0.3363 to 0.3510 at tt (+4.4%), the ramp found no
crossing, the trip was not measured and the run failed, so row vio_trip_tt
(aimed at by the [[fault]] entry) fails.

## Not done yet

No layout (the wiring estimate is cparasitic on vdiv, top and the chain);
vrefv is not in the reference subcircuit, and the cell is not wired into the
monitor; the rows were run with signoff sim only.

## The whole circuit reads low at 3.28 V at the fast corner, -40 C

Failure: the model's worst points run as the whole circuit (`make
worst-points`, doc/worst_points.md) put ff at -40 C, core 1.32 V, VDDIO
3.28 V: the logic took the VDDIO step there (vio_lo 1), where bench viocmp
trips at 3.258 V at that point (row vio_trip) and the model bench's
characterisation (model_mon, the same cells in the monitor's wiring) gives
(vio_ref - off_n) / vio_beta = (1.0965 - 0.0039) / 0.3354 = 3.258 V. So the
trip in the whole circuit lies above 3.28 V there, at least 22 mV above the
block benches'.

What was looked at: the top bench at that point, cut to 330 ns, with the
divider, VREFV, VDDIO and the comparator's output measured around the
decisions (reset released at 185 ns; decisions at cmp_clk 212.3, 262.3 and
312.3 ns; the logic samples the latch at the gated edge of 310 ns, so it takes
the decision of 262.3 ns), and the monitor bench there, cut to 600 ns:

| ns | vdiv (V) | VREFV (V) | vdiv - VREFV (mV) | comparator output |
|---|---|---|---|---|
| 205 (in reset) | 0.000 | 1.1026 | | low |
| 240 | 1.1000 | 1.1013 | -1.3 | high (first decision) |
| 262 (second decision) | 1.1005 | 1.1002 | +0.3 | high |
| 312 (third decision) | 1.1006 | 1.0979 | +2.7 | low after it |

Two causes, both found here:
- VREFV has not settled when the logic samples: it sits 9.5 mV over its
  1.093 V in reset (205 ns) and falls with its filter's 100 ns (10 kohm,
  10 pF) through the detection (1.0954 V at 320 ns). Something kicked it up
  during the supply ramp (est.: the comparator's input gate coupling to its
  pair's source as VDDIO rises), and the bench releases reset 85 ns after
  the ramp ends. 7 mV of VREFV is 21 mV of VDDIO trip. The datasheet's trim
  procedure holds rst_n low until the references are in range; the bench's
  short timeline does not give VREFV that time.
- The comparator's trip between these inputs is not det_n's: it flipped
  between vdiv - VREFV of +0.3 and +2.7 mV, where det_n's comparator's trip
  (off_n, 3.9 mV on the model bench) would put it at -3.9 mV. The model takes
  off_n for it (model/model_bench.py); on transistors the two inputs have
  unlike source impedances (the divider's 3.8 pF floating node against
  VREFV's 10 kohm and 10 pF), so the kicks differ. About 5 mV at the
  comparator, 15 mV of VDDIO.
- The block bench (viocmp) and the model bench read VREFV settled and give
  3.258 V.

Not done: neither is mended in this design. The mends would be a bench
timeline that releases reset once VREFV has settled (and the same for VREFN
and VREFP, which share the filter), and the model bench measuring the VDDIO
comparator's own trip (as bench viocmp does) instead of det_n's.

Where it matters: more than that one point. In the clean-clone CI run of
ce269d2 the monitor bench at tt, sf and fs at 125 C with VDDIO 3.3 V took the
step too (vio_lo 1; at 27 C and -40 C with 3.3 V it did not), so at 125 C the
whole circuit's trip lies above 3.30 V, 40 mV or more above bench viocmp's
3.24 to 3.26 V; the top bench runs 125 C only at 3.0 and 3.6 V, where the
decision is clear, and its edges stayed inside the window. The worst-points
run took the step at ff, -40 C, 3.28 V and gave 1.724 V/ns, the fastest of
the four, with the ratio over the four 1.208 on transistors. It stands open in
the review table (E6).

## A short reset leaves the divider reading low (the cause at 125 C)

Failure: in the clean-clone CI runs of ce269d2 and a831141 the monitor bench
at tt, sf and fs, 125 C, VDDIO 3.3 V took the VDDIO step (vio_lo 1), 50 mV
or more above bench viocmp's trip.

Cause, found on the monitor bench at tt, 125 C, 3.3 V (commit a831141, vdiv,
VREFV and rst_d saved): after the first release (185 ns) vdiv read 1.1103 V,
0.3365 of VDDIO, as bench viocmp reads; after the bench's reset mid-count
(rst_n low from 335 to 435 ns, rst_d high about 130 ns) it read 1.0923 V,
0.3310 of VDDIO, 18 mV low, so that vdiv lay 1.4 to 2.3 mV under VREFV at
every decision. When rst_d rose at 335 ns XSW closed and the top plate fell
through XN3 (0.3u/1u, weak on purpose so that XSW's few kohm held vdiv near
vss): vdiv was pulled to -128 mV at 370 ns and was still at -11 mV when rst_d
fell again at about 465 ns, with the top plate not yet at vss. The
charge left on the plates at the release is the error. The block bench
released the divider once, after a long reset, so it never saw it.

Fix: XN3 0.6u/0.45u (top falls well within 100 ns) and XSW 2u/0.45u (about
1 kohm: vdiv held within about 0.15 V of vss while top falls, back at vss in
a few ns). A new row guards it: bench viocmp resets the divider again for
100 ns at 2.46 us and reads vdiv 85 ns after the second release, against the
first reading at the same clock phase (vio_rearm, within 1 mV, at every
corner, both temperature ends and both VDDIO ends).

| viocmp, 125 C, VDDIO 3.3 V | before: second reading less vd0 (mV) | after: vio_rearm (mV) | trip after (V) |
|---|---|---|---|
| tt | -43.0 | -0.12 | 3.255 |
| slow | -75.6 | -0.14 | 3.245 |

| viocmp, new sizes (signoff sim on the fix) | vd2 less vda (mV) | trip (V) |
|---|---|---|
| slow, -40 C, 3.0 / 3.6 V | -0.05 / -0.05 | 3.244 / 3.240 |
| slow, 125 C, 3.0 / 3.6 V | -0.17 / -0.14 | 3.247 / 3.243 |
| fast, -40 C, 3.0 / 3.6 V | -0.04 / -0.04 | 3.266 / 3.262 |

(vd0, read before the first comparator clock, lies about 1 mV under vda, the
reading with the comparator clocking; the row compares readings at the same
phase. A second sizing, XN3 1u/0.45u with XSW 3u/0.45u, gave the same
rearm figures and trips 2 to 4 mV higher; not taken.)

On the whole circuit (the clean-clone `.ci/run` of 9eeb0f0): the monitor
bench at 125 C, VDDIO 3.3 V no longer takes the step at tt, sf or fs (vio_lo
0; codes 4 and 4, 5 and 3, 4 and 5, one step under the runs before); the
counts did not move.

What it costs: XSW's larger channel charge lowers vdiv by about 1.5 mV at the
release, so every trip rises by about 5 mV (fast, -40 C, 3.0 V: 3.260 V
before, 3.266 V after), still inside row vio_trip's 3.22 to 3.28 V. VREFV was
not moved. The model's records (doc/pvt_grid.md and the records that read the
grid) were characterised on the divider before the fix: their vio_beta is
about 0.13% high, a trip about 4 mV low; the grid's figures take either
decision within 30 mV of 3.25 V, so they stand, and the grid was not run
again.

What remains of the review's E6: the top bench releases reset 85 ns after the
supply ramp, while VREFV is still settling from a kick during the ramp
(9.5 mV high in reset, 7 mV at the sampled decision at ff, -40 C): the
datasheet's procedure holds rst_n low until the references are in range,
and the bench does not give them that time. At the top bench's VDDIO of 3.0
and 3.6 V the decision is 250 mV or more from the trip, so its figures do not
depend on it; the worst-points run at 3.28 V (outside CI) does.

## The drawn divider and vrefv

Drawn (layout/vio_div.py; the note "vio_div layout"), the divider reads its
ratio 0.48% under the schematic: bench viocmp at tt gave vio_beta 0.33507
against 0.33581, and with vrefv at 1.093 V the trip rose 8 mV, to 3.261 V at
tt (3.258 to 3.263 V at tt over -40 and 125 C and VDDIO 3.0 and 3.6 V). At
the worst corner of the last table (fast, 125 C, 3.269 V) that would have
come within about 3 mV of 3.28 V. vrefv is now 3.25 V times the drawn
divider's ratio at tt, 0.33507 x 3.25 = 1.089 V (benches/refs.spice,
benches/viocmp.sp): the trip at tt is 3.248 V, 3.246 to 3.251 V over the
same four points (`signoff sim signoff/ustslew.toml viocmp --corner tt
--samples 0`); vio_rearm -0.13 to -0.03 mV, as before. The tables above are
from the schematic with 1.093 V.
