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
