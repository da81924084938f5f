# cmp: top of the input common-mode range at VDDIO = 3.0 V

## First cut (superseded)

Failure: with Vcm = 2.4 V and VDDIO = 3.0 V (ss at -40 C and at 125 C) the
first cut did not decide within the 25 ns evaluation phase (benches/cmp.sp
run with vcm = 2.4: `delay_ns` and `offset_mv` not measured).

Cause: the PMOS pair has VDDIO - Vcm = 0.6 V of source-gate voltage before the
tail's drop, under |Vthp| (0.72 V at ss, -40 C, 100 nA/um).

It decided up to about VDDIO - 0.9 V (ss, -40 C: Vcm 2.1 V in 8.6 ns).

## The two-stage comparator

The pair's n-well is now on vddio (see the note "cmp: kickback at the
decision"), so at the bottom of the range the pair carries body effect, and
at the top its tail, current-limited, has to reach Vcm + |Vthp| with the tail
switch still conducting.

Measured (benches/cmp.sp, decision at 1 mV from the sample's trip point, as a
share of the evaluation window nol_gen gives): at Vcm 0.6 V every corner and
both temperature ends decide in 9 to 22% of the window; at VDDIO - 1.2 V in
16 to 32% (worst slow, 125 C: 7.1 ns of 22.2 ns). Past the range, slow corner
(VDDIO 3.0 V): Vcm = VDDIO - 0.9 V (2.1 V) 43% at 125 C and at -40 C;
VDDIO - 0.8 V (2.2 V) 49% at 125 C and 67% at -40 C, which misses the half
window. So the range is 0.6 V to about VDDIO - 0.9 V.

Why it stands: the inputs never exceed the detector's limit A = VDDIO - 2 Vth
(the architecture plan, Technique and budgets), which is at least 2 Vth
(over 1 V) below VDDIO, while an NMOS pair would be off at the 0.6 V end
(hv Vthn 0.55 to 0.69 V). If a reference law ever puts VREF above
VDDIO - 0.9 V, this block must change (complementary pair).
