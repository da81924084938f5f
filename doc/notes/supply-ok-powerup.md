# supply_ok: vdd_ok glitch while VDDIO ramps with VDD absent

Failure: with the always-on pull-up made weak (eight 0.3u/10u PMOS, about
0.1 uA) the bench (benches/supok.sp: VDDIO 0 to 3.3 V in 1 us, VDD at 0) saw
vdd_ok rise to VDDIO during the VDDIO ramp, so trip_up_v read 0 V: for a
moment the pre-drivers would have been enabled with no core supply.

Cause: nothing pulled the sense node up fast enough. The strong pull-up is
gated by n1, and n1, the first inverter's output, rose with VDDIO while the
sense node sat low, which turned the strong pull-up off; the weak stack needs
microseconds to charge the node.

Fix: an hv PMOS gate capacitor from the sense node to vddio and an hv NMOS
one from n1 to vss, and a first-inverter NMOS twice the PMOS width. At first
2u/2u and 1u/2u (about 20 and 10 fF): that held until the estimated wire
loads went in (5 fF on the sense node, 1 fF on n1), when vdd_ok rose to
1.17 V during the ramp at tt and 1.18 V at the fast corner. Now 4u/4u (about
80 fF, four times what the sense node has to vss) and 2u/2u. The ramp now carries the sense node up and holds n1
low. Measured peak of vdd_ok over the ramp (ok_novdd_v), final cell: 0.054 V
(ff, -40 C, 3.6 V) and 0.059 V (tt); the other corners are in the datasheet
figures for supok.
Not run: a VDDIO ramp faster than 1 us.
