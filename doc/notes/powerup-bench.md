# Power-up bench: the pad at 3.2 V and no detection

Failures in the first power-up run (order 1, VDDIO first):
- The pad read 3.23 V from the start. The operating point left the pad, which
  nothing drives while VDD is absent, at the level its leakage gives; a real
  pad starts at 0 V. Fix: `.ic v(pad)=0`; the pad then stays under 4 mV until
  both supplies are up, in both orders.
- No detection ran: the clock buffer (the kit's sg13g2_buf_1, ports X A VDD
  VSS) was wired with input and output swapped, and its source had a fixed
  1.2 V amplitude. Fix: the port order of the kit cell and a {vdd} amplitude;
  both orders then latch codes 3 and 3 at tt with miss low.

## Two runs stopped as VDD passed supply_ok's trip

Failure: in the `.ci/run` of commit 3f7afc0 (comparator of 10u units,
vddio_ok in the monitor) two powerup runs stopped with "timestep too small":
fast, order 1 at 2.647 us and tt, order 4 at 2.717 us, both as VDD passed
supply_ok's trip, the whole solution NaN (`set ngdebug`), as in the
comparator bench's stops (the note "cmp bench"). The two points are the ones
at which trap had stopped before the deck moved to gear.

Cause: not found down to the device. Scratch copies of the two decks: with
vddio_ok replaced by a tie to VDDIO, fast order 1 ran through and tt order 4
still stopped, so neither block alone is the cause; the steps around a
switching event land where the Newton iteration runs away.

Fix (of the symptom): at most 1 ns a step (2 ns before). reltol 1e-4 and
trtol 1 stopped as before; tmax 1 ns ran both, then all 15 cases of the
rows (`signoff sim signoff/ustslew.toml powerup --corner tt,slow,fast,sf,fs
--at order=1,2,4 -j 8`, every run finished: charge at most 131.25 pC,
both legs on 0.037 to 0.055 ns, extra charge at most 2.23 pC, against 131 pC,
0.037 to 0.056 ns and 2.22 pC in the cbf324d run) and the `.ci/run` of cadb3bd. A run now takes about 160 s
against 95 s. The runaway itself stays (review table, B8).

Later, with the measures of the next section: the present circuit with this
section's measures at 2 ns stops at both points again (2.64708 and
2.71697 us), and with the present measures it runs through them and through
all 16 runs of the rows. The runaway is the circuit's own, though: at 2 ns,
1 of 20 runs of fast, order 1 with the VDD ramp moved in 53 ps steps
stopped (3.452 us, VDD near 0.97 V); at 2.5 ns 2 of 10 (3.451 and
2.647 us), and tt, order 1 as drawn at 2.940 us with or without the
measures' par() nodes; at 1 ns none of 20. The deck stays at 1 ns (the
note "Monitor bench: 300 ns took 112 s", Power-up bench).

## The power-down run at the slow corner, with the searched reference law

Failure: in the `.ci/run` of commit 9a59ade (the reference law that the
model's search found: VREFN's VREF0 1.076 V, c 0.57 and 0.72) the powerup run
at slow, order 4, stopped with "timestep too small" at 3.17 us, trouble at
vpadsense#branch, the 0 V source that senses the pad's current. A scratch
copy of the CI run's deck reproduced the stop; with reltol 1e-4 it stopped
at 3.97 us; with abstol 1e-11 it ran, but then slow, order 1 stopped at
4.36 us with trouble at node pa_09.

Cause: pa_09 is not a node of the circuit: ngspice solves each par()
expression of a .meas line as a node of its own, in the transient's Newton
iteration. The deck's measures had step functions of node voltages
(u(v(...) - 1)) and of the pad's current, scaled by 1e9 and 1e12: those
nodes can jump by up to 1e9 V from one iteration to the next around a
switching event (the stopped run's last operating point holds 2.4e8 V on
pa_01), and the step is cut until it stops. This is the likely cause; it was
not traced iteration by iteration. The earlier stops of this deck (fast,
order 1; tt, order 4) were at such moments too (not checked node by node).

Fix: the measures read the solved vectors (max, integ and find of i(vamm_io),
v(pad) and the code bits, then param measures for the scaling and the code
bits' sum); the two that need an expression (both main legs on; the pad's
charging current alone) use tanh over 10 mV or 1 uA at a scale of 1 V or
1 A. The solver settings are as before. All 20 runs of `signoff sim
signoff/ustslew.toml powerup --corner tt,slow,fast,sf,fs --at order=1,2,3,4
-j 8` finished, with the rows' figures as before: pad at most 6.7 mV, charge
at most 131.2 pC, miss 0 in orders 1 and 2; both legs on 0.036 to 0.055 ns,
extra charge 1.31 to 2.23 pC, pad 0.19 to 0.40% from a rail in order 4;
miss 1 with codes 7 and 7 in order 3 at every corner.
