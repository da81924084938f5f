# det_n, det_p: share fraction half of the drawn Cp/(Cp+Co)

Seen: benches/det.sp at tt with 2u x 2u diodes gave a_n = 0.14 (0.18 drawn)
and a_p = 0.05 (0.10 drawn); the count read far too high (13 and 17).

Cause: the diode pair could not charge Cp near its end level in one 22 ns
phi1. Cp then ended at a level that depends on where it started (vn), so each
share moved vn by only part of a (A - vn). The hv PMOS at W/L = 1 was the worse.

Fix: diodes 4u x 1u (det_n) and 10u x 1u (det_p); det_p's Co from 9 to 7
units. Now a_n = 0.172, a_p = 0.118 at tt. Cp's end level still rises with its
start (1.11 V to 1.27 V over a count at tt, det_n), which the next note covers.
