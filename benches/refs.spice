* refs: the reference law that the benches generate for VREFN and VREFP (the
* architecture plan, Technique and budgets; the datasheet states the values):
*   VREF(T, VDDIO) = VREF0 + c (VDDIO - 3.3 V) + k (T - 27 C), one law a detector.
* VDDIO is the corner's supply setting (param vddio), T the simulation
* temperature. Each reference is delivered through 10 kohm with 10 pF to ground,
* a stated source impedance (a resistor string's tap with its filter capacitor).
* VREF0, c and k as the model's search over the PVT grid found them with the
* VDDIO step and the thresholds (make search; doc/threshold_search.md; the
* note "Edge rate over the whole range"): from the law before (VREF0 1.076 and
* 1.368 V, c 0.57 and 0.72, k 0.8 and 2.2 mV/K), VREFN 34 mV higher with k
* 1.25 mV/K, VREFP 14 mV lower with k 2.5 mV/K, both c about as before
* (0.60, 0.70): the temperature gain the drive needs is nearer, and the
* thresholds carry the rest.
.param vref0n=1.042 cvn=0.60 kvn=1.25m
.param vref0p=1.354 cvp=0.70 kvp=2.5m
* dvr raises both references alike (0 unless the instance sets it): the
* monitor bench passes its parameter dvref, so that the latch time with each
* reference raised by the comparator's 3-sigma offset (the design review, D1)
* is run as at = {dvref = ...}
* VREFV, the VDDIO comparison's reference: a constant, vio_div's ratio at tt,
* 27 C (0.3351 on the extracted divider, bench viocmp) times the VDDIO trip
* 3.25 V; not raised by dvr.
.param vrefv0=1.089
.subckt refs vss vrefn vrefp vrefv dvr=0
Blawn lawn vss V = {vref0n + dvr} + {cvn}*({vddio}-3.3) + {kvn}*(temper-27)
Blawp lawp vss V = {vref0p + dvr} + {cvp}*({vddio}-3.3) + {kvp}*(temper-27)
Rsn lawn vrefn 10k
Csn vrefn vss 10p
Rsp lawp vrefp 10k
Csp vrefp vss 10p
Blawv lawv vss V = {vrefv0}
Rsv lawv vrefv 10k
Csv vrefv vss 10p
.ends refs
