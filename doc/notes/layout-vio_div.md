# vio_div layout: wide bottom plates and the top plates' fringe

The VDDIO comparison's divider drawn by layout/vio_div.py (the architecture
plan, Layout), checked with signoff's DRC (the kit's KLayout decks), LVS
(Magic and netgen) and extraction (signoff/vio_div.toml), and simulated alone
with benches/vio_div_alone.sp (released from a VDDIO-level reset, vdiv into
100 fF, the comparator's input; the ratio vdiv/VDDIO 90 ns after the
release) at the five corners.

The array: 23 cmim units of 10.5 um in a 5 x 5 core, point-symmetric about
its middle unit (C1's 8 units, C2's 15 and two inner dummies share one
centroid; no two C1 units share a side), inside a ring of 24 dummies. vdiv is
every unit's top plate (TopMetal1), the plates strapped to their
neighbours; C1's bottom plates (Metal5) are node top, C2's vss. LVS matched
at the first run: 23 capacitors and 8 transistors on each side, the 26
dummies (both plates on vss) dropped as shorted, so the schematic carries
none. The estimated wire loads (XCW1 to XCW4) left cells/vio_div.spice with
the drawing.

## DRC of the first cut

- Mn.f, wide-metal spacing (avoided before the first run): C1's bottom plates
  are islands among C2's, both over 10 um wide, which must stand 0.6 um
  apart; the kit's 1.5 um between MIMs leaves the PCells' Metal5 plates
  0.3 um apart. Fix: 2.1 um between MIMs (plates 0.9 um apart).
- Off-grid Metal5 (36): the vss sheet was cut around C1's plates with a
  region sized by 0.7 um, whose cut corners left vertices off the 5 nm grid.
  Fix: the cut-outs are the plates' boxes grown by 0.7 um.

## The first cut read the ratio 0.5% low

Failure: the first cut that passed DRC and LVS (C2's plates and the ring in
one vss sheet that filled the gaps between all units, as the detectors'
arrays) gave vdiv 49.5 fF to vss and 10.2 fF to top in the extraction, a
split of about 5 to 1 where the ratio is 15 to 8: the ratio moved about
0.5% low (0.5% of ratio is 16 mV of the VDDIO comparison's trip, against a
band of 3.25 V +- 30 mV).

Cause, in part: the top plates' fringe onto the sheet in the gaps between
units (without the sheet there, below, vdiv to vss fell by 9 fF). The rest
of the split (each plate's fringe onto its own bottom plate, the dummies' top
plates beside vdiv's, vdiv's exit) was not taken apart.

Fix: no sheet inside the ring. Each bottom plate of the core is taken down on
its own, C1's by Via4 to Metal4 lines of node top under columns 0, 1, 3 and
4, C2's and the inner dummies' by via stacks to Metal3 lines of vss under
every column that run up to the ring's sheet; the two nets' lines run apart
and cross nowhere. Extracted now: vdiv 40.7 fF to vss and 10.7 fF to top, the ratio still
0.48% under the schematic's at tt (below); not improved further.

## Extracted block (signoff run signoff/vio_div.toml: SIGNOFF PASS)

| corner | schematic | extracted | change |
|---|---|---|---|
| tt | 0.33837 | 0.33675 | -0.48% |
| slow | 0.33922 | 0.33774 | -0.44% |
| fast | 0.33733 | 0.33556 | -0.52% |
| sf | 0.33838 | 0.33676 | -0.48% |
| fs | 0.33835 | 0.33674 | -0.48% |

The row bounds the ratio to the schematic's ends widened by 0.6% (0.3353 to
0.3413): what the trip's band of 60 mV leaves beside the schematic's own
spread over the corners (0.56%, 18 mV).

Against the schematic with its estimated wire loads (vdiv 10 fF, top 8 fF to
vss), bench viocmp at tt (signoff sim, the extracted block against the
schematic before): vio_beta 0.33507 against 0.33581 (-0.22%), vio_trip
3.2606 V against 3.2525 V at 27 C, 3.3 V, and 3.2582 to 3.2631 V against
3.2501 to 3.2569 V at -40 and 125 C, VDDIO 3.0 and 3.6 V; vio_rearm -0.13
to -0.03 mV as before. vrefv (1.093 V) was set from the schematic's
vio_beta; the extracted block's gives 1.089 V.

Area (vio_div.area_um2) 11015 um2; extracted wiring (vio_div.wiring_fF)
135.9 fF, of which 75 fF is node top to vss (its Metal4 lines run under
C2's plates; top is driven by XP3, so it costs only drive).

## The bench's reset edge

rst now reaches the divider through 200 ohm (the monitor's rst_d comes from
a buffer), where it was an ideal source. The ratio did not move at the
printed precision: schematic 0.33733 to 0.33922, drawn 0.33556 to 0.33774
over the five corners (`signoff sim` of bench vio_div_alone).
