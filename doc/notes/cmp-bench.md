# cmp: the comparator bench under mismatch, its run time and its idle figures

## Delays read a later flip

Failure: the first deck took delay_ns and kick_dec_mv from the first
evaluation after reset at 10 mV overdrive from the nominal trip point; a
sample whose offset exceeded 10 mV had no flip there, and delay_ns read a
later one (up to 2.9 us).

Fix: every delay and kick is now taken relative to the sample's own trip
point. The deck's track-and-hold (ideal B sources, not part of the block)
holds inps - inns at out's crossing on the up ramp and on the down ramp, and
the tests apply their mean plus the overdrive. A delay counts only from the
cycle meant and only if out was at the other level 2 ns before; otherwise
the figure is 999 and fails its row. A trip point outside the ramp leaves a
.meas without a crossing, which voids the run.

## Run time

Failure: the first version of the new deck (two full ramps of +-6 mV at
0.4 mV a cycle, 4.3 us) took 59 s at tt with other runs alongside.

Cause: about 80 clock cycles, and the default maximum step (the 0.1 ns print
step).

Fix: `.tran 0.1n T 0 1n`; an up ramp of +-5 mV at 0.71 mV a cycle, then a
down ramp of 6 cycles from 2 mV above the held up crossing (same slope, so the
RC lag and, on average, the quantisation cancel); one settling cycle less
before each 1 mV test. 2.43 us, 30 clock cycles: 23.5 s at tt and 24 to 25 s
at the slow corner on an idle machine, 27 to 45 s with seven other runs
alongside.

## "Timestep too small" at a decision

Failure: about one run in twenty (nominal corners and mismatch samples alike)
stopped at one of the comparator's decisions with "timestep too small;
trouble with node rst"; with reltol 2e-4 more often. Any small change (a
wire capacitance, a device size, the reset line's impedance) moved the stop to
another run or another decision, so the node named is not where it starts.

Fix: abstol 1e-11 and a 1 Tohm shunt on every node (`.options rshunt=1e12`),
with gear and reltol 1e-4. Since then no run has stopped: the 22 nominal
runs of the corner check (5 corners, -40 and 125 C, both input levels, and
tt at 27 C), 20 repeats of those points, and the 92 runs of the mismatch
check. The shunts carry about 0.6 nA in all, which
iq_dec_na and iq_pre_na include.

## Idle current read 100 ns after the clock stopped

Failure: iq_dec_na read 7.5 to 8.8 nA at tt over a window 100 to 200 ns after
the clock stopped high, close to the 10 nA budget.

Cause: not a DC path. After a decision the tail switch is off and the tail
floats; it keeps draining through the pair into d1, d2 (held at vss), and its
slow fall pulls current from VDDIO through the junction capacitance of the
pair's n-well (7.9 of 8.8 nA flowed into those wells; their junction leakage
at these biases is femtoamperes).

Fix: both stops last 300 ns and the figures are read over the last 100 ns:
5.0 and 5.8 nA after a decision, 2.9 and 3.1 nA in precharge at tt (Vcm 0.6 V
and VDDIO - 1.2 V), shunts included.

## A parameter the tool must see

Failure: `signoff sim ... --at vcmsel=0,1` refused the deck ("never uses
{vcmsel}") with `.param vcm={0.6 + vcmsel*(vddio - 1.8)}`.

Cause: the tool reads the text after "=" up to the first blank as the
expression, here "{0.6".

Fix: `.param vcm={vcmsel*(vddio-1.8)+0.6}`.

## About one run in a hundred stops with "timestep too small" (open)

Failure: with the extracted comparator, the cmp and cmp_offset benches (102
runs a signoff run) stopped once or twice a run with "timestep too small"
(timestep 1.25e-21), reported at node rst (behind 200 ohm; also with 20 fF
on it) and, once the reset line was driven by its source directly, at node
in (the clock input behind 200 ohm): slow, vcmsel 1, sample 3 at 0.46 us;
sf, -40 C, vcmsel 1 at 1.36 us; tt, -40 C, vcmsel 1 at 0.61 us.

Tried: smooth track-and-hold flags in place of max() (no change to the
figures, 2 uV); any small change of options (tmax 0.5 ns, trtol, abstol,
vntol, KLU, chgtol) lets the failing run finish, and so does each fix above
on its own case, but a whole run then stops elsewhere. The node named is the
one with the largest error, not the cause.

Not found yet: the cause. Next: the rate over a few hundred runs against
gear's order and reltol, and the extracted comparator's smallest nodes (dummy
diffusions on vss and vddio, the 0.17 fF couplings of the reset buffer).
