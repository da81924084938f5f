* refs: the reference law that the benches generate for VREFN and VREFP (the
* architecture plan, Technique and budgets; the datasheet states the values):
*   VREF(T, VDDIO) = VREF0 + c (VDDIO - 3.3 V) + k (T - 27 C), one law a detector.
* VDDIO is the corner's supply setting (param vddio), T the simulation
* temperature. Each reference is delivered through 10 kohm with 10 pF to ground,
* a stated source impedance (a resistor string's tap with its filter capacitor).
* Values of attempt 2 of the count table (doc/notes/r1-sf-fs.md), searched on
* the detectors' outputs after each share over the corner grid (doc/count_table.md).
.param vref0n=1.094 cvn=0.62 kvn=0.8m
.param vref0p=1.3825 cvp=0.77 kvp=2.2m
* dvr raises both references alike (0 unless the instance sets it): the
* monitor bench passes its parameter dvref, so that the latch time with each
* reference raised by the comparator's 3-sigma offset (the design review, D1)
* is run as at = {dvref = ...}
.subckt refs vss vrefn vrefp dvr=0
Blawn lawn vss V = {vref0n + dvr} + {cvn}*({vddio}-3.3) + {kvn}*(temper-27)
Blawp lawp vss V = {vref0p + dvr} + {cvp}*({vddio}-3.3) + {kvp}*(temper-27)
Rsn lawn vrefn 10k
Csn vrefn vss 10p
Rsp lawp vrefp 10k
Csp vrefp vss 10p
.ends refs
