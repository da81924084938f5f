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

## About one run in a hundred stopped with "timestep too small" (fixed)

Failure: with the extracted comparator, the cmp and cmp_offset benches (102
runs a signoff run) stopped once or twice a signoff run with "timestep too
small" (timestep 1.25e-21), reported at node rst (behind 200 ohm; also with
20 fF on it) and, once the reset line was driven by its source directly, at
node in (the clock input behind 200 ohm): slow, vcmsel 1, sample 3 at
0.46 us; sf, -40 C, vcmsel 1 at 1.36 us; tt, -40 C, vcmsel 1 at 0.61 us.

Tried first: smooth track-and-hold flags in place of max() (no change to the
figures, 2 uV); a 20 fF wire on rst; rst driven directly. Each small change
of options let the one failing case finish, which proved nothing.

Cause, found on the CI run's own deck of tt, -40 C, vcmsel 1 (it stops at the
same point each time it is run alone with the signoff run's start-up file):

- with `set ngdebug`, ngspice says "non-convergence, node in is nan": the
  whole solution is NaN; the node named is only the first node that is not a
  source (rst, before it was made a source).
- the first invalid operation of the run (the run under gdb, invalid
  operations unmasked from 0.6056 us on): log() of -12.9 inside the kit's
  PSP103 model, for nol_gen's XL22P, at 0.60593 us.
- the bias it saw: cmp_clk 6764 V, out 29215 V. Printing the iterates of that
  step (0.27 ns, from 0.60566 us): the first stage is settled (p 1.524 V) while
  out swings between 1.7 and 3.8 V for 80 iterations (the output latch flips
  within the step), then runs away to 1e6 V at the 100th. The step is cut by
  8, but the next tries start from that last iterate: PSP gives NaN there,
  and each smaller step fails the same way down to 1.25e-21 s.

Fix: KLU as the matrix solver in the comparator benches (cmp, cmp_offset,
cmp_alone; monitor, top and powerup used it already). A stress set made from
the failing deck, cut at 0.7 us, with the source clock shifted by k x 0.13 ps
(k = 0..139), one run each: 19 of 140 stopped with ngspice's default solver
(Sparse 1.3), none of 140 with KLU. A second set, every case of the cmp bench (22
corner, temperature and input-level cases) with 12 clock shifts of 0.17 ps
each, cut at 0.7 us: 2 of 264 stopped with the default solver, none of 264
with KLU. Also tried on the first set, with the default solver: tmax 0.25
ns 8 of 140, trap 8 of 140, reltol 1e-3 23 of 140. On the full deck KLU gives
the same figures to 0.1% (offset -0.1138 against -0.1138 mV, kick_dec 1.579
against 1.581 mV, power 24.71 against 24.70 uW) and ran in 31.7 s against
35.2 s (two runs side by side).

The det bench (the two comparators behind the detectors; 2 runs a signoff
run, never stopped) moved to KLU as well: at fast and slow, 27 C, every
share's voltage is the same to five digits and the run time the same (36.4
against 36.7 s, 35.9 against 37.3 s, four runs side by side).
