# cmp: power of a large input pair

Failure: a one-stage StrongARM with a 40 um2 pair a side (the offset
budget), a current-limited tail and full-size charge compensation copies drew
19 to 49 uA from VDDIO over two 20 MHz cycles in a scratch deck (slow corner,
top of the range, to fast corner, Vcm 0.6 V), 60 to 160 uW, against 25 uW a
comparator.

Cause: each cycle the pair's channel, Cox W L (VDDIO - Vcm - |Vth|), about
0.3 pC a side at Vcm 0.6 V, is charged from VDDIO when the tail rises and
dumped to vss in precharge; full-size copies, inverted in precharge, cost as
much again.

Fix: the two-stage comparator (cells/cmp.spice). Stage 1's tail is current
limited, so the pair stays near threshold while it integrates; as soon as
stage 2 has decided, the tail switch turns off and d1, d2 are reset, so the
pair never inverts fully. The compensation copies are 1.05u x 1u, not copies
of the pair.

Measured (benches/cmp.sp, the comparator's own VDDIO source, 8 cycles of the
offset ramp): 22.4 uW at tt with Vcm 0.6 V, 19.1 uW with Vcm 2.1 V;
14.5 to 29.3 uW over all corners and temperatures (most at the fast corner,
125 C, Vcm 0.6 V). About 2.6 uW of it is the kickback compensation.

Not simulated: the wells. The pair's n-well is on vddio and does not swing;
the compensation copies' small well swings with ctail (VDDIO to about
Vcm + |Vth|) and the PMOS capacitors' wells sit on the inputs.
