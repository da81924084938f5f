* refs: the reference law that the benches generate for VREFN and VREFP (the
* architecture plan, Technique and budgets; the datasheet states the values):
*   VREF(T, VDDIO) = VREF0 + c (VDDIO - 3.3 V) + k (T - 27 C), one law a detector.
* VDDIO is the corner's supply setting (param vddio), T the simulation
* temperature. Each reference is delivered through 10 kohm with 10 pF to ground,
* a stated source impedance (a resistor string's tap with its filter capacitor).
* First values, fitted on detector bench runs (doc/count_table.md).
.param vref0n=0.845 cvn=0.28 kvn=0.8m
.param vref0p=0.885 cvp=0.36 kvp=1.6m
.subckt refs vss vrefn vrefp
Blawn lawn vss V = {vref0n} + {cvn}*({vddio}-3.3) + {kvn}*(temper-27)
Blawp lawp vss V = {vref0p} + {cvp}*({vddio}-3.3) + {kvp}*(temper-27)
Rsn lawn vrefn 10k
Csn vrefn vss 10p
Rsp lawp vrefp 10k
Csp vrefp vss 10p
.ends refs
