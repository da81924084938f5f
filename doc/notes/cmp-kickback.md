# cmp: kickback at the decision

Measured as benches/cmp.sp does: the deviation of a 1 pF input behind 10 kohm
from its source at the instant out crosses VDDIO/2.

## First cut (superseded)

Failure: the first cut (one-stage StrongARM, pair 4u x 0.75u) moved the input
by 21 mV at the decision without compensation, 4.3 mV with a copy of each
input device whose source and drain sat on clkb (n-well on vddio).

Cause: as evaluation starts the tail rises to VDDIO and the pair inverts: its
channel charge, Cox W L (VDDIO - Vcm - Vth), is drawn through the gates. The
copies gave back the channel charge but not the depletion and overlap charge
of their own off state, which differs from the pair's.

## Copies whose off state is the pair's

Fix tried: a copy with its source and n-well on a node (ctail) pulled to VDDIO
in precharge and released in evaluation, drain on clkb. As clkb falls, ctail
drains through the copy until it is off at about Vcm + |Vth|, which is the
pair's own precharge state. At the first cut's sizes the kick at the
decision fell to 0.1 to 1.9 mV over the corners and the input range.

## A larger pair: 10 times the charge

Failure: scaled to a 40 um2 pair (the offset budget), a one-stage StrongARM
with a current-limited tail still moved the input by 40 to 200 mV at the
decision (no compensation; slow corner at the top of the range to fast
corner at Vcm 0.6 V); the copies can only cancel a charge of the same
size at every corner.

Cause: to pull its outputs to VDDIO/2 the pair's source has to rise above the
outputs plus |Vthp|, so the pair ends strongly inverted (tail at 2.6 V with
Vcm 1.2 V at tt), with 40 um2 of gate.

Fix: two stages. Stage 1 only has to bring d1, d2 to about 1 V, where stage
2's NMOS inputs take over, so the pair's tail stays near Vcm + |Vth|.

## The pair's n-well on its tail

Failure: with the pair's n-well on the tail, stage 1 moved the input by
about 50 mV at the decision at tt (no compensation).

Cause: the tail rises by 0.3 to 0.9 V as evaluation starts; with the body on
the tail, that swing reaches the gates through the whole gate's depletion
capacitance, not only through the overlap.

Fix: the n-well on vddio: 13 mV.

## Drain swing through the overlap

Failure: 13 mV at tt, most of it arriving while d1, d2 rise by about 1 V.

Cause: the pair's drain overlap, 7 fF a side for 40 um of width.

Fix: a PMOS cascode between each side of the pair and d1, d2, gate on vss:
the pair's drains stay near |Vthp| (6.9 mV at tt). The pair's length was
chosen at the least charge: at 40 um2, L = 0.6u gave 14.9 mV, 1u 13.3 mV, 2u
15.4 mV, 4u 21.4 mV (no cascode).

## Compensating what is left

What is left without compensation (benches/cmp.sp): 5.0 mV at the slow
corner, Vcm = VDDIO - 1.2 V, to 16.8 mV at the fast corner, Vcm 0.6 V; nearly
all of it arrives in the first 2 ns of evaluation, with the tail's rise and
the channel's forming.

Failure: ctail copies alone cannot follow that: sized to cancel at tt,
Vcm 1.2 V, they left down to -2.7 mV at Vcm 0.6 V and up to +4.3 mV at the top of the
range
(their charge grows with VDDIO - Vcm faster than the pair's kick does). A
fixed capacitor from clkb was needed beside them, about 1.4 fF, smaller than
the kit's smallest MIM capacitor (1.14 um a side, 2.1 fF).

Fix: each input has a small ctail copy (1.05u x 1u) and a PMOS capacitor
(1.7u x 0.4u) with its gate on clkb and source, drain and n-well on the input,
accumulated in precharge and inverted in evaluation, whose charge does not
depend on Vcm. The two sizes come from a least-worst fit of their separate
contributions over the five corners, both temperature ends and both ends of
the range (predicted worst 0.98 mV).

Result: benches/cmp.sp, every corner, -40 and 125 C, Vcm 0.6 V and
VDDIO - 1.2 V: 0.37 to 1.09 mV at the decision (worst fs, 125 C, Vcm 0.6 V);
under mismatch (20 samples at tt and the slow corner) at most 0.98 mV. The
peak during evaluation (kick_mv, not judged) is a negative dip of 8 to 17 mV
in the first nanosecond, where the compensation comes before the pair's
charge. Compensation costs about 2.6 uW at tt (22.4 against 19.8 uW).
