# Monitor bench: 300 ns took 112 s

Failure: the first monitor run at tt was stopped after 8 minutes; 300 ns of it,
run alone, took 112 s, against a budget of 1.5 minutes for the whole bench.

Causes, found one at a time on the same 300 ns:
- `.tran 20p T` lets ngspice step at most 20 ps everywhere (its default maximum
  step is the print step when that is smaller than T/50): 112 s.
- The package inductors (1 nH) rang against the little on-chip capacitance:
  about 800 time points around each clock edge.
- gear integration with reltol 1e-4 took about twice the points of trap with
  the default reltol 1e-3.

Fix: `.tran 20p T 0 1n` (1 ns maximum step), 200 pF of on-die decoupling with
1 ohm in series in each bench's package estimate, and `.option reltol=1e-3`
with trap integration in the top, monitor and powerup decks. The whole monitor
bench then took 90 s at tt and the top bench 176 s, with the same counts.
A run that lets 1 ns pass between points was tried with tstep = 1 ns too: it
stopped at 10 ps with "timestep too small" at the reference's B-source, so the
print step stays at 20 ps.

# The package inductance: two thirds of the monitor and powerup runs

Failure: with det_n, det_p and cmp extracted, one monitor run at tt took
211 s and one powerup run 175 s, run alone; the 38 monitor runs and 16
powerup runs that the rows ask for would not fit the CI's 30 minutes with
the rest.

Cause: 1 nH in each supply pin rang against the chip's small capacitance on
every clock edge: 390 time points a 50 ns cycle with nothing else switching
(19063 points in the 1.75 us monitor run). A maximum step of 2 ns instead of
1 ns (18840 points) and a 0.1 ohm instead of 1 ohm decoupling resistor
(25780 points) did not help.

Fix: the monitor and powerup benches keep the pin's 0.2 ohm and the 200 pF
of decoupling and drop the 1 nH; the top bench, where the driver's 10 mA
edges at 100 and 150 Mb/s pass through it, keeps it. At tt the monitor then
took 7031 points and 68 s; its analog counts moved by 0.006 (7.409 to
7.403, 7.430 to 7.423) and the margins at the firing share by 0.3 mV. The
powerup run took 82 s (order 1) and 77 s (order 4); charge into VDDIO
85.50 against 85.51 pC, pad peak 4.2 against 5.4 mV, both legs on together
0.041 ns a period in power-down, codes unchanged. trap integration took the
monitor run to 51 s but stopped it at tt, -40 C before, so the monitor keeps
gear.

# Power-up bench: 16 runs of 112 to 178 s

Failure: the rows' 16 powerup runs (orders 1, 2 and 4 at five corners,
order 3 at tt) took 2296 s of CPU time, 112 to 178 s each, three side by
side beside other work: about a fifth of the CPU time of the signoff run,
which has to fit CI's 25 minutes on 8 cores (review table, B10).

Cause, from `.option acct` on copies of the tt runs: loading the devices
takes 86% of the time (4369 equations; 34350 Newton iterations in order 1),
so the time follows the iterations. Order 1: the ramps (0 to 4.5 us) take
5000 points, nearly all at the 1 ns step limit, and 50 s; the detection and
the cycles after done, 96 s. Order 3: its detection ends (count 15, done
with miss) at 1.85 us and its clock runs on to 5.75 us: two thirds of its
11885 points come after its figures are set.

Fix: order 3 reads at 1.9 us and stops at 1.95 us. Its detection always
runs to count 15, and VDDIO, under 1.3 V there at every corner, is below
vddio_ok's trip, so nothing after it bears on the row; its ramp figures,
not rows at order 3, cover [0, 1.95 us] (charge 3.7 against 7.8 pC at tt).
Orders 1, 2 and 4 keep their windows: the read at 5.7 us is 50 ns past a
count-15 detection, and order 4's per-period figures average over the
22.75 DOUT periods of [1.2, 5.75] us. The step limit stays at 1 ns (below).

Result: all 16 runs of `signoff sim signoff/ustslew.toml powerup --corner
tt,slow,fast,sf,fs --at order=1,2,4 -j 3` and order 3 at tt finished on the
new deck; every figure of orders 1, 2 and 4 equals the old deck's to the
printed digit, and order 3 gives miss 1, done 1, codes 7 and 7 as before.
Times swing with the machine's load: the same 15 decks took 2121 s in the
first set and 1554 s in the second. Side by side on one load, order 3 took
55 s against 137 s (tt, order 1 beside it: 112 s), so the 16 runs take
about 80 s less, 5%.

Tried and not adopted:
- At most 2 ns a step. The two runs that stopped at 2 ns in the `.ci/run`
  of 3f7afc0 stop again at their points (2.64708 and 2.71697 us) with that
  time's stepped par() measures, and run through with the present ones; all
  16 rows' runs finished at 2 ns, with the figures within 0.8% (orders 1
  and 2), both legs on within +2.8%, extra charge within -3.0% (slow, 1.307
  to 1.268 pC). But copies of the ramps alone (stopped at 4.6 us) with the
  ramp's start moved in 53 ps steps stopped with "timestep too small":

  | Runs (order 1 unless named) | 1 ns | 2 ns | 2.5 ns |
  |---|---|---|---|
  | fast | 0 of 20 | 1 of 20 (3.452 us) | 2 of 10 (3.451, 2.647 us) |
  | tt | 0 of 12 | 0 of 22 | 0 of 12 |
  | slow, sf, fs | | 0 of 30 | 0 of 11 |
  | order 2, five corners | | 0 of 20 | |
  | order 4 (fall moved), five corners, whole runs | | 0 of 10 | |

  and tt, order 1 as drawn stopped at 2.5 ns at 2.940 us with the par()
  measures removed too. The runaway is the circuit's (review table, B8).
  Side by side, 2 ns took tt, order 1 from 112 to 96 s (14%), not the 35%
  that the two sets' totals suggested.
- VDD dropped at 0.6 us in order 4 (two DOUT periods, window length kept):
  at slow the power-down figures moved by under 0.05% and the run took 16%
  less, but both_on_run_ns, the mean over the periods before the fall, then
  weighs the first period (its edge from rest overlaps 0.10 ns against 0.30
  to 0.31 ns after it, tt) at one half instead of one fifth: -23% at four
  corners.
- The clock's start 135 ns before the release and the cycles after done in
  orders 1 and 2 (5.3 to 5.75 us at tt): the read waits for a count-15
  detection at any corner, and a later clock start changes the state the
  first detection starts from.
