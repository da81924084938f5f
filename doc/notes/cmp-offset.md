# cmp: offset under mismatch, and a bench ramp too narrow for it

Failure: the first mismatch run (20 fixed-seed samples at tt, benches/cmp.sp
with the ramp at vcm +- 12 mV) lost 4 of 20 samples: their offset lay outside
the ramp, so out never flipped and offset_mv was not measured. The 16 that
measured spread from -11 to +10 mV.

Cause: the offset sigma is near 8 mV, several times the estimate from the pair
alone; the ramp had been sized for the nominal offset.

Fix: the ramp now spans vcm +- 36 mV (more than 4 sigma) at 1 mV a clock
cycle; up and down trips are averaged, so the quantisation cancels. The
cross-coupled devices were lengthened at the same time (PMOS 2u/0.4u to
2u/0.8u, NMOS 1u/0.45u to 1.5u/0.9u); nominal delay at tt went from 0.86 to
1.36 ns. Measured, 20 samples at tt: offset -14.5 to +18.5 mV, sigma 8.5 mV,
3 sigma about 25 mV, under a third of a 100 mV step (33 mV) but with little
margin there; over half the budget is the input pair itself (3 um2 each).

Known limit of the bench under mismatch: delay_ns and kick_dec_mv come from
the first evaluation at 10 mV overdrive, so a sample whose offset exceeds
+10 mV has no flip there, and delay_ns then reads a later flip (up to
2.9 us in one sample). Those two figures mean something at nominal only.
