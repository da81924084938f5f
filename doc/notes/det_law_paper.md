# det_n, det_p: the paper reference law counted 9 at tt on transistors

Seen: with the law from the paper count table (VREF0 0.94 V, c 0.34, k 1.2 mV/K
for det_n; 1.04 V, 0.40, 2.4 mV/K for det_p) benches/det.sp at tt gave
n_count = 9 and p_count = 9, outside 6 to 8.

Cause: the paper A (DC drop of the diode pair at 1 uA) is where Cp ends once
vn is near it; the early shares head for a level 6 to 10% lower (A_n 1.18 V
against 1.26 V at tt), because Cp's end level in a 22 ns phi1 rises with its
start.

Fix: the law was refitted on the transistor curves (vn, vp after each of 20
shares at 18 process, temperature and supply points) with the same budgets:
VREF0 0.845 V, c 0.28, k 0.8 mV/K (det_n); 0.885 V, 0.36, 1.6 mV/K (det_p).
tt now counts 7 and 7. The paper table keeps the DC A and says it runs low.
