# lvl_up: delay and duty error at ss, -40 C, 1.08 V core, 3.6 V VDDIO

Failure: the first cut (hv NMOS pull-downs 4u/0.45u, cross-coupled hv PMOS
0.6u/0.5u, 2u/2u output inverters) took 1.34 ns at that corner
(benches/lvl.sp, `up_delay_ns`, budget 1 ns). Widening the pull-downs to 8u
and narrowing the PMOS to 0.4u brought it to 0.87 ns, but the duty error was
0.37 to 0.43 ns (budget 0.3 ns).

Cause: the pull-downs see only 1.08 - 0.69 = 0.4 V of overdrive against PMOS
with 3.6 V. A rising input only pulls a node down; a falling input must first
pull the other node down through the lv inverter, then wait for a minimum
PMOS to raise this one, so falling edges were about 0.4 ns later. Large output
inverters loaded na and nb (about 8 fF each) and slowed both.

Fix: pull-downs 12u/0.45u in two fingers (the shared drain halves the
junction on na and nb), cross-coupled PMOS 0.4u/0.4u, output inverters
1.2u/0.8u, and the true side driven through a second lv inverter so that the
rising edge is one inverter delay later. Measured: ss, -40 C, 1.08/3.6 V:
0.73 ns, duty error 0.01 ns; tt: 0.60 ns, 0.13 ns; ff, -40 C, 1.08/3.6 V:
0.48 ns, 0.04 ns.
