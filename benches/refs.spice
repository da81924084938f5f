* refs: the reference law that the benches generate for VREFN and VREFP (the
* architecture plan, Technique and budgets; the datasheet states the values):
*   VREF(T, VDDIO) = VREF0 + c (VDDIO - 3.3 V) + k (T - 27 C), one law a detector.
* VDDIO is the corner's supply setting (param vddio), T the simulation
* temperature. Each reference is delivered through 10 kohm with 10 pF to ground,
* a stated source impedance (a resistor string's tap with its filter capacitor).
* c and k of attempt 2 of the count table (doc/notes/r1-sf-fs.md), searched on
* the detectors' outputs after each share over the corner grid (doc/count_table.md).
* VREF0 then lowered from 1.094 and 1.3825 V by 8 and 14.5 mV: the comparator's
* input pair of 10u units loads each Co more and moved every count by about
* +0.2 (the count table then gave sf's P count 6.95 and fs's N count 6.88,
* under the 7 that R1's code goals need); with these values the monitor bench
* reads N 8.37 / 7.40 / 6.61 and P 6.71 / 7.41 / 8.28 at sf / tt / fs, 27 C,
* as before the change (doc/notes/layout-cmp.md).
.param vref0n=1.086 cvn=0.62 kvn=0.8m
.param vref0p=1.368 cvp=0.77 kvp=2.2m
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
