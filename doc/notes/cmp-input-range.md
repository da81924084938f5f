# cmp: top of the input common-mode range at VDDIO = 3.0 V

Failure: with Vcm = 2.4 V and VDDIO = 3.0 V (ss at -40 C and at 125 C) the
comparator does not decide within the 25 ns evaluation phase
(benches/cmp.sp run with vcm = 2.4: `delay_ns` and `offset_mv` not measured).

Cause: the PMOS pair has VDDIO - Vcm = 0.6 V of source-gate voltage before the
tail's drop, under |Vthp| (0.72 V at ss, -40 C, 100 nA/um).

Measured limit at ss, -40 C, VDDIO 3.0 V: Vcm = 1.9 V decides in 2.6 ns,
2.1 V in 8.6 ns, 2.2 V not at all; at ss, 125 C, 2.1 V decides in 4.4 ns.
At VDDIO 3.6 V (ff, -40 C) Vcm = 2.4 V decides in 1.35 ns. So the range is
0.6 V to about VDDIO - 0.9 V.

Why it stands: the inputs never exceed the detector's limit A = VDDIO - 2 Vth
(the architecture plan, Technique and budgets), which is at least 2 Vth
(over 1 V) below VDDIO, while an NMOS pair would be off at the 0.6 V end
(hv Vthn 0.55 to 0.69 V). A PMOS pair with its n-well on the common source
is the one that fits. Shown by the detector bench's A at slow and cold; if a
reference law ever puts VREF above VDDIO - 0.9 V, this block must change
(complementary pair).
