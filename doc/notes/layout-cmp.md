# cmp layout: the kit's rules, the matched nets and the wiring load

The comparator drawn by layout/draw.py (the architecture plan, Layout),
checked with signoff's DRC (the kit's KLayout decks), LVS (Magic and netgen)
and extraction, and simulated alone with benches/cmp_alone.sp (decision delay
at 10 mV overdrive, Vcm 0.6 V) at the five corners.

## DRC of the first cut

- TGO.a (8): one ThickGateOx box over the whole block took in the ptap ring,
  whose Activ it must overlap by 0.27 um. Fix: the box stops 0.3 um inside the
  ring; every device and tap inside it.
- M1.d (2): a via stack on a 0.3u finger (the rst buffer's NMOS) left its
  stripe under 0.09 um2 of Metal1. Fix: on fingers under 0.6u the stack gets
  a 0.3 x 0.34 um Metal1 pad.
- Pin.f_M3 (4): 0.3 um pin shapes of clk and rst on 0.28 um Metal3 lines.
  Fix: 0.2 um pins.
- Off-grid (98 shapes on Metal1, Metal2, Via1, Via2): vias placed midway
  between a PMOS and an NMOS pad 25 or 37.5 nm apart. Fix: midpoints snapped
  to the 5 nm grid.
- NW.e1 (1, later cut): the n-well tap strip's width, written by the tap
  helper to 10 nm, was rounded 5 nm up and came 0.615 um from the well's edge.
  Fix: the strip ends on the 10 nm grid.
- M3.b (1, later cut): a 0.15 um notch where the vddio line met a via pad.
  Fix: the line joins at the via's height.

LVS matched at the first run and every cut since: 55 devices on both sides
after merging, every dummy (gate, source and drain on vss or vddio) dropped
as shorted, so the schematic carries no dummies.

## The extracted comparator decided the wrong way

Failure: the first cut, extracted, let p fall (the decision for inp below inn)
at +10 mV at every corner; the schematic decided correctly.

Cause: the clk track ran beside q's track in the channel over stage 2: 3.04 fF
from clk to q against 0.30 fF to p. clk's rising edge lifted q above p at the
start of every evaluation. The same cut had tg beside d2's track (1.63 fF to d2,
0.29 fF to d1) and e2's link beside tail's, e1's not (e2 to tail 5.44 fF, e1
to tail 3.53 fF).

Fix: vss shields in the channel, so that q and p, d1 and d2 each lie between
the same neighbours (clk; vss; q, p; vss; d1, d2; vss; tg); stubs and risers
of a matched pair each run to the farther of the pair's two tracks, so that
every one passes its twin's track once; the links ordered e1, tail, e2 with a
vddio line left of e1's as the riser is right of e2's; tg's track runs on
across the whole XMI group as a dead end, so that d1's and d2's lines all
cross it (ending at the reset it gave tg 0.10 fF to d1 and 0.30 fF to d2). Now
clk to p 0.31 fF, to q 0.28 fF; tg to d1 0.26 fF, to d2 0.21 fF.

## Tracks of unequal length

Failure: with the shields, m1 carried 6.53 fF against m2's 4.75 fF and d1
6.93 fF against d2's 5.80 fF.

Cause: m1's track reached 5.5 um further than m2's, d1's 3 um further than
d2's.

Fix: the tracks of each matched pair (m1 and m2, d1 and d2, p and q, e1 and
e2, inp and inn) run over the same x range. Extracted now: inp 19.08 and inn
19.09 fF, e1 10.83 and e2 10.89 fF, d1 4.21 and d2 4.18 fF, p 9.33 and q
9.34 fF, m1 5.90 and m2 6.40 fF (see below).

## Wiring load: 22% slower than the schematic

Failure: the first cut that decided correctly took 5.29 ns at the slow corner
against the schematic's 4.34 ns (22% more; tt 3.36 against 2.81 ns), beyond
the 10% that the alone row allows.

Cause: wiring much above the schematic's old estimates (about 1 fF on d, p, q):
p and q 18 fF each (the precharge at the far left, XMP above XMI and XMN
10 um to its right, the buffers beyond), d1 and d2 7 fF (the cascodes under
the pair, 14 um risers down to stage 2), e1 and e2 17 fF, tail 19 fF (tracks
0.6 um apart), tg 10 fF (the NAND 25 um from the reset it drives). Setting
each net's extracted capacitance to zero in turn in a slow-corner netlist of
a later cut put d1, d2 first (about 0.1 ns per fF), then p, q and tg (about
0.035 ns per fF).

Fix: XMP as four single units each over its XMN twin, one gate line and one
drain line across the channel per unit, the precharge at the row's ends, and
XMN lifted to just under the d tracks (the channel's lower tracks end before
the latch), which cut those lines from 7 to 4 um; the d reset between the two
XMI islands; the cascodes (two fingers of 1.5u around the drain) and the tail
switch in the PMOS row over XMI, their sources and drain taken up to the pair
on short risers; the NAND and the tail switch at the left end, XMI next to the
latch (m1's and m2's tracks 22 um instead of 25), y back to the NAND on Metal4;
the SR latch beside the NOR; 0.9 um between the tracks of a pair and their
shields, 1.0 um between the pair rows' tracks, 1.2 um between the links.
Slow corner 4.72 ns (8.7% over the schematic's 4.34 ns), tt 3.02 ns (7.3%),
fast 2.10 ns (5.7%), sf 2.95 ns (7.5%), fs 3.08 ns (6.8%).

## m1 and m2 carried each decision into the next

Failure: on the project's comparator bench (tt, -40 C, Vcm 0.6 V) the
extracted block gave an offset of -1.25 mV and a hysteresis of -1.99 mV
(schematic -0.13 and +1.47 mV, the ramp's quantisation); out toggled at every
evaluation of the +-5 mV ramp whatever the input, and the 1 mV tests found no
crossing. At +-10 mV (the alone bench) it decided correctly.

Cause: m1 and m2 are not driven in precharge (XMN charges them from p and q),
and their tracks ran side by side under the NMOS row for 25 um, 3.93 fF
apart. As one side's m node recharged after a decision, it lifted the other
above its precharge level, where nothing pulls it back: at the start of each
evaluation m1 and m2 stood 0.15 V apart (the schematic: both 2.392 V), which
favoured the other decision. Moving the other couplings to ground in the
extracted netlist changed nothing; moving the schematic's nodes' extracted
capacitance to ground, net by net, showed no memory either.

Fix: a vss shield between the m1 and m2 tracks (0.18 fF left between them),
0.9 um apart. Hysteresis 0.76 to 1.52 mV since, as the schematic's. The alone
bench now holds each input level for two evaluations and fails a block that
leaves its level in the second (a comparator that remembers its last decision
flips there).

## Offset from the ends of the latch group

Failure: with XMN lifted, the extracted block's offset was -0.8 to -1.9 mV
(tt and slow, both ends of the input range; the schematic -0.09 to -0.13 mV).

Cause: m1 carried 0.63 fF more than m2. With XMI and XMN both A B B A, m1's
units stood at the ends of both groups, and their long source stubs (XMN's run
6 um down to the tracks) stand free, while the two inner units' stubs of m2
run side by side on one net.

Fix: XMN and XMP as B A A B, so that m2 has the ends of the latch group as m1
has those of XMI: m1 5.90 against m2 6.40 fF, offset -0.47 to +0.25 mV at tt
(a dummy's supply stub moved to its outer stripe changed nothing).

## Kick at the decision and power on the drawn block (not met)

Measured with the alone bench before its row was chosen (the deviation of inn
from vcm as out crosses VDDIO/2, 10 mV overdrive, Vcm 0.6 V): the schematic
gives 0.28 to 1.02 mV over the five corners, the extracted block (a cut before
the last three) 1.19 to 1.54 mV. The residual is what the compensation leaves
at the instant of the decision, and that instant moves with the wiring load
(p's and q's wiring cut to 30% in a slow-corner netlist moved the kick from
0.64 to 1.37 mV), so the alone row bounds the delay, not the kick.

The project's comparator bench (signoff/ustslew.toml with the layout listed,
tt and slow, -40 and 125 C, both ends of the input range) on the extracted
block against the schematic without wire loads:
- kick_dec_mv 1.16 to 2.39 mV against 0.40 to 0.98 mV; over the 1.5 mV bound
  at 5 of 8 points (worst tt, -40 C, Vcm VDDIO - 1.2 V). The compensation
  (XMD, XVC) was sized on the schematic's timing.
- power_uw at tt 29.2 uW (Vcm 0.6 V) and 25.4 uW (VDDIO - 1.2 V) against 20.3
  and 17.3 uW; over the 25 uW bound at both. About 9 uW is the wiring that
  switches each cycle (p or q 9.3 fF, y 5.6 fF, tg 6.0 fF, clkb 6.8 fF, m1 and
  m2 6 fF each, tail 13.9 fF).
- delay_ns 2.45 to 6.76 ns against 2.32 to 6.29 ns, decide_pct 11.0 to 31.9%
  against 10.2 to 29.3%, idle currents 3.6 to 7.7 nA; all within their rows.
- offset under mismatch (20 samples at tt, mean -+ 3 sigma): -4.05 to +4.02 mV
  at Vcm 0.6 V and -3.84 to +3.27 mV at VDDIO - 1.2 V (sigma about 1.35 and
  1.18 mV) against -2.98 to +3.81 and -2.83 to +3.50 mV (1.13 and 1.05 mV);
  within the 4.2 mV bound. The extracted netlist numbers its devices
  otherwise, so the same seeds draw other errors; 20 samples leave about 16%
  of uncertainty on each sigma.

## Kick at the decision on the drawn block: three attempts

The row `cmp_kick_dec` bounds the deviation of the reference input from vcm
at each of the cmp bench's four decisions (10 mV and 1 mV, rising and
falling) by 1.5 mV, so that 3-sigma offset plus kick (4.2 + 1.5 mV) stays
under a third of the smallest firing step (17.1 mV; the design review, D2).
All three attempts below ran the cmp bench on the extracted block at the five
corners, -40 and 125 C, Vcm 0.6 V and VDDIO - 1.2 V (20 points), in scratch
copies of the signoff run folders with the sizes changed in the extracted
netlist.

Attempt 1, the schematic's compensation (XMD 1.05u, XVC 1.7u): worst 2.66 mV
(fast, -40 C, Vcm VDDIO - 1.2 V: -2.66 to -1.33 mV over the four decisions).
The top of the range reads negative everywhere (-2.66 to -0.61 mV), the
bottom straddles zero (-1.89 to +2.30 mV). The wiring couples clkb to inp
and inn by 0.39 and 0.53 fF and ctail by 0.33 and 0.43 fF, which adds to XVC.

Attempt 2, cross-coupled neutralising capacitors, e1 to inn and e2 to inp,
against the 1.17 fF that each pair unit's drain wiring couples to its own
gate (e1 to inp, e2 to inn): 0.6 fF gave 2.55 mV, 1.1 fF 2.75 mV. The spread
between the four decisions of one point did not shrink (fast, 125 C, Vcm
0.6 V: 3.23 mV without, 3.14 mV with 1.1 fF), so the drains' coupling is
not what sets it.

Attempt 3, the two sizes fitted on the extracted block: nine pairs of sizes
(XVC 1.0 to 1.7u, XMD 0.8 to 1.5u) over the 20 points; each decision's kick
is linear in the two widths to 7 uV rms, and the least-worst pair of that fit,
XVC 1.1u with XMD 1.3u, predicted 2.06 mV and gave 2.03 mV at fast, 125 C,
Vcm 0.6 V (-0.26 to +2.03 mV there; 1.61 mV at most elsewhere). These sizes
are in cells/cmp.spice and layout/draw.py (DRC, LVS and the alone row pass).

Why 1.5 mV is out of reach by sizes: at the fast corner, Vcm 0.6 V, the
rising decisions read 1.3 to 2.0 mV above the falling ones (kr10 - kf10
2.0 mV, kr1 - kf1 1.3 mV; 3.2 mV from the lowest to the highest), and XMD
and XVC move all four decisions of a point alike. The least-worst value of
any sizes is half that spread, 1.6 mV. What is left is a kick that depends
on the decision's direction; a layout that cuts the wiring to the inputs or
a pair whose kick does not depend on which side wins would be the next
lever.

Against the review's budget itself (3-sigma offset plus kick under a third
of the smallest firing step), in the signoff run of this design: the kick
there is 2.15 mV (fast, 125 C, Vcm 0.6 V; the extraction of the resized
block differs a little from the scratch netlists), the 3-sigma offset 4.0 to
4.4 mV over 20 samples (sigma 1.33 to 1.47 mV, up from about 1.2 to 1.35 mV
with the earlier compensation; also over its 4.2 mV row), and the smallest
firing step 21.3 mV (slow, 125 C): 3 x (4.4 + 2.15) = 19.7 mV, 8% inside; with signoff's 3sigma
statistic taken about the mean (4.60 mV, and 4.68 mV in a CI run), 20.5 mV,
4% inside.
Both comparator rows stay unmet in signoff/pending with their best figures.

## Offset under mismatch on the drawn block: where the sigma comes from (analysis, no attempt)

The 3-sigma offset is 4.68 mV (CI) against 4.2 mV; over the same 20 seeds the
schematic gave a sigma of 1.05 to 1.11 mV and the extracted block 1.33 to
1.47 mV. To find what to enlarge, each of the 70 devices of the extracted
cmp (dummies left out) got a source in series with its gate, one run each,
cmp bench at tt, Vcm 0.6 V, nominal (scratch copies of the CI run's deck).
With 10 mV shifts:

- a pair unit (5u x 1u, one of 8 a side) moved the offset by 1.43 mV (inp
  side) and 1.07 mV (inn side). The bench's offset is the mean of two ramp
  crossings, each quantised to the ramp's 0.71 mV a cycle, so it moves in
  0.36 mV steps. The true figure is about 1.25 mV for each (10 mV / 8 with
  stage 1's own shares).
- every other device moved it by 0 or one step (0.36 mV), that is, below
  the bench's resolution.

With 50 mV shifts (resolution 0.007 mV/mV; too large for pair units, whose
trip point then leaves the ramp's +-5 mV), and the kit's Vth mismatch (hv
PMOS 4.5 mV um, hv NMOS 7 mV um):

- stage 2's input devices (d1, d2 gated, two 1u x 1u halves each): 0.35 and
  0.28 mV of sigma
- the d-reset switches, the latch's cross-coupled pairs, the cascodes and
  the clock and precharge switches: about 0.1 mV or less each (0.105 mV
  for the d-reset switches)
- the kick compensation copies and capacitors (XMD, XVC): under 0.001 mV
  each at 10 mV, since they carry no current into stage 1's nodes

With the pair at about 1.0 mV (16 units x 0.125 x 2.01 mV), the Vth budget
sums to about 1.1 to 1.2 mV, under the 1.33 to 1.47 mV measured. The
difference was not found. Candidates: the pair's true sensitivity on the
drawn block (the 0.36 mV steps hide up to about +-0.2 mV of it a unit), and
mobility and length mismatch, which were not shifted here. So an attempt 2
would most likely act on the pair (a larger area a side), which raises the
kick and the power, both unmet too. No attempt was made: the offset row
stays at attempt 1 of 3.

## Offset under mismatch: attempts 2 and 3, and the pair of 10u units

All runs below are scratch copies of the cmp and cmp_offset benches' signoff
decks, with the extracted netlist's device widths scaled (wiring of the
scaled nets scaled with them) and mismatch seeds 1 to 20 or 1 to 40, the
seeds signoff uses. Scaling a width keeps the order of the netlist's devices,
so a seed draws the same normalised errors in every variant and the variants
compare sample by sample.

- Attempt 2, the pair twice as wide (8 units of 10u x 1u a side; e1, e2 and
  tail wiring x 1.6), compensation as it was: at tt, Vcm 0.6 V, sigma 0.97 mV
  over 40 seeds against 1.34 mV for the 5u block (3-sigma plus the mean over
  seeds 1 to 20: 3.22 against 4.49 mV). The kick at the decision rose to
  6.0 mV (fast, 125 C, Vcm 0.6 V) and the power at tt to 29.9 uW.
- Attempt 3, as attempt 2 with stage 2's input devices also twice as wide:
  sigma 0.97 mV over 40 seeds, no better, and the decision 8.7 against
  7.8 ns at the slow corner. The part of the sigma that the pair does not
  carry, about 0.3 mV (1.34^2 - 0.97^2 = 2 x 0.5 x pair^2 gives the pair
  1.31 mV in the 5u block), is not stage 2's.
- The kick of attempt 2 is linear in XMD's and XVC's widths, as in the
  third kick attempt: four size pairs over the 20 points of the kick row
  (five corners, -40 and 125 C, both ends of the input range) fit to 0.01 mV
  rms, and the least-worst sizes, XMD 1.7 x 1.3u and XVC 0.35 x 1.1u, leave
  2.15 mV predicted (2.14 mV when run), the same as the 5u block's 2.15 mV. So doubling the
  pair costs no kick once the compensation is refitted.

Built: input pair of 10u x 1u units (layout/draw.py: PAIR_W), XMD 2.2u, XVC
0.5u. The fit was made again on the drawn block's own extraction (three size
pairs over the 20 points): least-worst 2.11 mV at XMD 1.7 x 1.3u, XVC
0.45 x 1.1u. XVC's n-well tap is kept 1.0 um tall (a 0.5 um tap at the
device's width left the well unconnected, LVS, and broke NBL.a). DRC, LVS
and the planted input-unit fault pass (signoff/cmp.toml). On the drawn block
in scratch copies of the decks:

- offset, 20 seeds: sigma 1.063 and 0.959 mV at tt (Vcm 0.6 V and VDDIO -
  1.2 V), 1.065 and 1.029 mV at the slow corner; 3-sigma plus the mean 3.25,
  3.00, 3.32 and 3.10 mV, against 4.2 mV (the 5u block: 4.49 to 4.68 mV).
- kick at the decision: 2.24 mV at most (fs, 125 C, Vcm 0.6 V), 1.97 mV at
  the fast corner; still over 1.5 mV (row cmp_kick_dec, out of reach, above).
- decision at 1 mV: at most 35.4% of the evaluation window (slow, 125 C,
  Vcm VDDIO - 1.2 V; 31.9% with 5u units); power 30.7 uW at tt, Vcm 0.6 V
  (29.2 uW) and 25.6 uW at VDDIO - 1.2 V (25.1 uW).
- the review's budget, 3 x (3-sigma offset + kick) under a third of the
  smallest firing step: 3 x (3.32 + 2.24) = 16.7 mV against 24.0 mV (slow,
  125 C, monitor bench on this block with the old VREF0; 21.7 mV with the
  VREF0 below, in the .ci/run of 3f7afc0), against 20.5 mV of 21.3 mV
  before. The .ci/run of 3f7afc0 gave the same comparator figures as these
  scratch runs (offset 3.32 mV, kick 2.24 mV, power 30.7 uW).

The cmp_alone row bounds the drawn block's delay 10% beyond the schematic's
ends; with the larger pair the schematic gives 2.43 (fast) to 5.28 ns
(slow), tt 3.43 ns (5u units: 1.98 to 4.34 ns), and the drawn block 2.43 to
5.40 ns. The bounds follow the schematic (2.19 to 5.80 ns); the product's
rows (cmp_delay 25 ns, cmp_decide 50% of the window) are unchanged and met.

The input capacitance that the detectors see grows with the pair: at tt the
monitor's analog counts moved from 7.40 and 7.42 to 7.58 and 7.62 (whole
counts 8 and 8, codes 2 and 2); at the slow corner, 125 C, latch_cycles is
14 and the firing step 24.0 mV (run_sim.py monitor tt; signoff sim monitor
--corner slow --at temp=125). `make det-samples JOBS=3` on this block moved
every count of the count table by about +0.2 and left R1's code goals on
0.05 (det_p at sf, 6.95 against 7) and 0.12 of a count (det_n at fs).

Fix: VREF0 lowered, VREFN from 1.094 to 1.086 V and VREFP from 1.3825 to
1.368 V (c and k unchanged; four pairs of values tried on the count table,
then two on the monitor bench at sf, tt and fs, 27 C). The first pair from
the count table alone (1.078 and 1.362 V) balanced the table's margins but
left the monitor's slower one-sided corners 0.14 and 0.18 of a count past
tt's whole count: the monitor reads 0.2 to 0.5 of a count under the table
there. With 1.086 and 1.368 V the monitor reads N 8.37 / 7.40 / 6.61 and
P 6.71 / 7.41 / 8.28 at sf / tt / fs (codes 3 / 2 / 1 and 1 / 2 / 3), the
same margins as before the larger pair (8.40 / 7.40 / 6.60 and 6.71 / 7.42
/ 8.31).

Numerics: 2 of about 520 scratch runs (5u and 10u variants, none of the
drawn block's 101) stopped with "timestep too small" at a latch flip, as in
the note "cmp bench" (KLU lowers the rate, it does not remove it); one of
them ran through with chgtol 1e-16, which only moves the steps. Not mended.

## Power: attempts 2 and 3 (out of reach)

Where the 29.2 uW of the 5u block go (tt, Vcm 0.6 V, the power window of the
cmp bench): every device terminal and wiring capacitor on vddio got a 0 V
source of its own in a scratch copy of the extracted netlist. Stage 1's tail
switch 6.7 uW (the pair's current until the decision); the p and q
precharge 5.1 uW (p, q, their wiring and m1, m2 through XMN); the pb, qb
inverters 4.1 uW; the tail NAND (tg) 3.5 uW; the clock inverter (clkb, with
XVC's gates) 3.0 uW; the NOR (y) 2.5 uW; the latch's PMOS 3.2 uW; the rest
under 1 uW each.

- Attempt 2 (scratch): the digital part narrower, PMOS to 0.5 and NMOS to
  0.6 of their widths in the pb, qb inverters, the NOR, the NAND and the SR
  latch: 26.5 uW at tt, Vcm 0.6 V (22.4 uW at VDDIO - 1.2 V); decision at
  most 33.3% of the window; the kick at fast, 125 C rose from 2.15 to
  2.31 mV.
- Attempt 3 (scratch): attempt 2 with the wiring of the switching nets (p,
  q, pb, qb, y, tg, m1, m2, clkb, tail, ctail, out, outb) cut to 60%, what
  a compacted layout might give: 25.15 uW, still over 25 uW, and 22.5 uW
  (10% inside) is 2.7 uW further. The wiring cut alone gave 27.8 uW.

Neither was built: attempt 2 costs kick for a row it does not meet, and
attempt 3 needs a layout that was not drawn. At 20 MHz from 3.3 V, 25 uW is
0.38 pC a cycle, 115 fF switched full swing; stage 2, its buffers and the SR
latch alone switch about that much. A comparator within 25 uW needs another
topology (stage 2 and the latch on the core supply, for example), outside
the block's ports in the architecture plan. With the 10u pair the block
draws 30.7 uW. The monitor's locked detect_power row (0.3 mW) is met at
0.156 mW at tt (run_sim.py monitor tt).
