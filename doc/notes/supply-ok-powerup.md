# supply_ok: vdd_ok glitch while VDDIO ramps with VDD absent

Failure: with the always-on pull-up made weak (eight 0.3u/10u PMOS, about
0.1 uA) the bench (benches/supok.sp: VDDIO 0 to 3.3 V in 1 us, VDD at 0) saw
vdd_ok rise to VDDIO during the VDDIO ramp, so trip_up_v read 0 V: for a
moment the pre-drivers would have been enabled with no core supply.

Cause: nothing pulled the sense node up fast enough. The strong pull-up is
gated by n1, and n1, the first inverter's output, rose with VDDIO while the
sense node sat low, which turned the strong pull-up off; the weak stack needs
microseconds to charge the node.

Fix: an hv PMOS gate capacitor (2u/2u, about 20 fF) from the sense node to
vddio and an hv NMOS one (1u/2u) from n1 to vss, and a first-inverter NMOS
twice the PMOS width. The ramp now carries the sense node up and holds n1
low. Measured peak of vdd_ok over the ramp (ok_novdd_v): 0.057 to 0.089 V at
every point run (tt; ss and ff at both temperature ends; sf, fs at -40 C).
Not run: a VDDIO ramp faster than 1 us.
