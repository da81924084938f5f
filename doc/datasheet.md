# ustslew datasheet

Self-calibrating 3.3 V output driver with process monitor, IHP SG13G2: a
process monitor (two threshold detectors, two clocked comparators, a counter
and encoder) picks NMOS and PMOS trim legs so that edges into 10 pF stay
within 1.6:1 over process, supply and temperature, at the temperature and
VDDIO at which the last detection ran. The codes are held from that
detection: codes held from one temperature end and used at the other fail R4
and R5, so the detection must run again (rst_n asserted and released) after
the temperature or VDDIO has moved (Operation, Trim procedure).

Where the figures come from: unless a line says otherwise, from the run
`signoff run signoff/ustslew.toml` named in the README (CI), on the extracted
layout of every drawn block (det_n, det_p, the comparators, vio_div,
out_stage, the eight pre-drivers and lvl_up; the Layout section) and the
schematic (with junction areas and estimated wire loads) of every other
block and of the routes between blocks. Figures marked "model" are the
real-number model's (model/ustslew_model.sv), with parameters from the model
bench's block runs at each point (`make pvt-grid`, `make mismatch`, `make
search`, outside CI); the logic's from Icarus and the OpenROAD flow.

## Operating range

| Quantity | Range |
|---|---|
| Core supply VDD | 1.08 to 1.32 V |
| I/O supply VDDIO | 3.0 to 3.6 V |
| Junction temperature | -40 to 125 C |
| Monitor clock CLK | 20 MHz |
| Load | 10 pF at PAD |

## Ports

| Port | Dir | Domain | Meaning |
|---|---|---|---|
| vdd, vss | supply | core | core supply and ground |
| vddio, vssio | supply | I/O | I/O supply and the output stage's ground |
| clk | in | core | 20 MHz monitor clock; gated off inside once done |
| rst_n | in | core | asynchronous reset, active low; release is synchronised. **Keep rst_n low until VDD, VDDIO, VREFN, VREFP and VREFV are all in range**: the logic cannot see VDDIO or the references, and a detection run without them ends with the codes at 7 and miss high |
| dout | in | core | data to drive |
| vrefn, vrefp | in | analog | the detectors' references, from the reference law below (high impedance inputs of two comparators) |
| vrefv | in | analog | the VDDIO comparison's reference, a constant 1.089 V (3.25 V times the drawn divider's ratio, 0.3351 at tt; a high impedance comparator input) |
| thr_n[27:0], thr_p[27:0] | in | core | seven 4-bit count thresholds for each code (threshold i is bits 4i+3..4i); strapped for production trim |
| ovr, novr[2:0], povr[2:0] | in | core | override: with ovr high the codes are novr/povr |
| pad | out | I/O | the output; high impedance while VDD is absent |
| ncode[2:0], pcode[2:0] | out | core | codes in use (legs on); 7 at reset |
| done | out | core | detection over, clocks stopped; stays high until reset |
| miss | out | core | high once done is high without a valid report from both comparators (none, or before count 2): the codes are then no measurement |

## Operation

After rst_n rises, two clock edges synchronise the release (start latency 2
cycles); the detectors then pump one share a cycle, and each comparator
reports the first cycle its detector's output passes its reference. The count
at that report becomes the code through the thresholds: the code is how many
thresholds the count reaches, plus one step when the VDDIO comparison reads
VDDIO under 3.25 V (at most 7). The VDDIO comparison (vio_div, a capacitive
divider that samples VDDIO as the monitor's reset falls, and a third
comparator against VREFV) decides on every comparator clock; the logic takes
its decision once, at the third gated edge after release (the decision after
the first share), and adds it to both codes. Both codes latch at the latest 16 cycles after
reset release (R2); the worst here is 14 (slow corner, 125 C), 15 with both
references raised by 4.2 mV. After done, no clock edge reaches the logic or
the monitor and the monitor draws 0.55 uA at tt.

The codes are those of the last detection. They read 7 from reset until each
latches, and then hold until rst_n is asserted again: nothing follows the
temperature or VDDIO after that, and the VDDIO step too is the one decision
of that detection. The 1.6:1 therefore holds at the temperature and VDDIO at
which the detection ran. Codes held from one temperature end and used at the
other (on the whole circuit on transistors, the codes forced through ovr)
fail R4 and R5, and both by far more when VDDIO moves as well. After the
temperature or VDDIO has moved, run the detection again: assert and release
rst_n (Trim procedure). Every compensated figure of this datasheet comes
from a detection run at its own point.

Slower silicon (higher thresholds, lower VDDIO, hotter) counts more and gets
more legs. Counts (bench monitor; analog count in brackets where printed):

| Point | N count (analog) / Ncode | P count (analog) / Pcode | VDDIO step | smaller firing step |
|---|---|---|---|---|
| fast (ff, 1.32 V, 3.6 V), -40 C / 125 C | 5 (4.66) / 1, 7 (6.36) / 3 | 5 (4.96) / 0, 7 (6.40) / 2 | 0, 0 | 116.1 / 74.7 mV |
| fast, 125 C, VDDIO 3.0 V | 7 (6.43) / 4 | 8 (6.96) / 4 | 1 | 57.9 mV |
| tt, 27 C | 7 (6.56) / 3 | 8 (7.23) / 3 | 0 | 57.0 mV |
| tt, -40 C / 125 C | 6 (5.54) / 2, 9 (8.20) / 4 | 7 (6.26) / 2, 9 (8.21) / 4 | 0, 0 | 70.0 / 41.3 mV |
| sf, 27 C / -40 C / 125 C | 8 (7.31) / 4, 7 (6.11) / 3, 10 (9.21) / 5 | 7 (6.57) / 2, 6 (5.67) / 1, 8 (7.55) / 3 | 0, 0, 0 | 43.9 / 52.1 / 33.6 mV |
| fs, 27 C / -40 C / 125 C | 6 (5.90) / 2, 6 (5.01) / 2, 8 (7.36) / 4 | 9 (8.05) / 4, 8 (6.99) / 3, 10 (8.99) / 5 | 0, 0, 0 | 57.0 / 60.6 / 51.8 mV |
| ss, 27 C, 3.3 V / ff, 27 C, 3.3 V | 9 (8.59) / 6 (5.26) | 10 (9.54) / 6 (5.81) | 0 / 0 | 34.7 / 78.4 mV |
| slow (ss, 1.08 V, 3.0 V), -40 C | 8 (7.17) / 5 | 10 (9.42) / 6 | 1 | 33.8 mV |
| slow, 125 C | 12 (11.65) / 7 | 12 (11.86) / 7 | 1 | 21.8 mV |

(Monitor bench, the clean-clone `.ci/run` of commit 156f6c6. At 125 C with
VDDIO 3.3 V the whole circuit no longer takes the VDDIO step: in the runs
before the divider's resizing (ce269d2, a831141) it did there at tt, sf and
fs, one code step up on both codes, because the bench's 100 ns reset
mid-count left the divider reading VDDIO 1.6% low; the review table's E6.)

## Reference law

VREF(T, VDDIO) = VREF0 + c (VDDIO - 3.3 V) + k (T - 27 C), one law a detector,
delivered to the comparators' inputs through 10 kohm with 10 pF (the source
impedance the design assumes: a resistor string's tap with its filter
capacitor; each comparator input is a gate, and its kick at the decision
lands on the 10 pF):

| Reference | VREF0 | c | k |
|---|---|---|---|
| VREFN | 1.042 V | 0.60 V/V | +1.25 mV/K |
| VREFP | 1.354 V | 0.70 V/V | +2.5 mV/K |
| VREFV | 1.089 V | 0 | 0 |

k is positive so that hot silicon, whose thresholds drop while its drive
weakens, counts more and selects more legs. The law and the thresholds are
the ones the model's search over the PVT grid found with the VDDIO step
(doc/threshold_search.md; the note "Edge rate over the whole range"); the law
before them was VREF0 1.076 and 1.368 V, c 0.57 and 0.72, k 0.8 and
2.2 mV/K, with thresholds 7 to 13, which held the edge only at the locked
corners (1.81 to 1 over the whole range). VREFV sets the VDDIO comparison's
trip at 3.25 V (VREFV / 0.3351, the drawn divider's ratio at tt); each mV of VREFV moves it by 3 mV.

Reference tolerance: each reference within +-4.2 mV of its law (the
comparator's 3-sigma offset bound). With both references 4.2 mV high the slow
corner latches in 14 cycles at -40 and 125 C (row latch_offset, at most 16),
and the smallest firing step, 21.7 mV, leaves the comparator's own 3-sigma
offset and kick inside a third of it. A reference error moves the count by
about (error / firing step): 4.2 mV is 0.2 count at the slow corner. Source
impedance: the benches deliver each reference through 10 kohm with 10 pF; the
comparators' trip points above the reference in that loading, 2 to 3 mV on
the model bench's fits, are part of the design's counts.

## Code table (default thresholds)

| Count | 4 or less | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 or more |
|---|---|---|---|---|---|---|---|---|---|---|
| Ncode (thresholds 5, 6, 7, 8, 10, 12, 13) | 0 | 1 | 2 | 3 | 4 | 4 | 5 | 5 | 6 | 7 |
| Pcode (thresholds 6, 7, 8, 9, 10, 12, 13) | 0 | 0 | 1 | 2 | 3 | 4 | 5 | 5 | 6 | 7 |

With VDDIO under 3.25 V each code is one step higher (at most 7). At most one
code step a count; the slow end takes two counts a step, where the count is
steepest in process. Legs on each side: a main leg M and trim legs 1, 2 and
4 L, trim leg i on when code bit i is 1. PMOS: L = 11 um, M = 4 units
of 12.1 um = 4.4 L (each code step at most 22.7% of drive); NMOS: L = 3.4 um,
M = 6 L ((M + 7L)/M = 2.17).

## Trim procedure

1. Hold rst_n low until both supplies and the three references are in range.
2. Release rst_n with CLK running; wait for done (at most 16 cycles).
3. If miss is high, the run was invalid: assert and release rst_n again.
   (A release at 0.44 V of a rising VDDIO, order 3 of the powerup bench, is
   seen: vddio_ok holds the monitor in reset until VDDIO passes 1.55 to
   2.49 V, so the count times out with codes 7 and 7 and miss high. A
   release between about 1 V and that trip, on a VDDIO still rising with
   the references already in range, was seen to end the same way: done with
   miss high and codes 7 and 7, not a later valid detection. Step 1 is
   required.)
4. Run the detection again (steps 2 and 3) after the temperature or VDDIO
   has moved: the codes are held from the last detection, and codes held
   from one temperature end and used at the other fail R4 and R5
   (Operation). The codes read 7 from the reset until each latches.
5. For production trim, run with ovr high and each novr/povr code on a tester
   measuring slew, and set the threshold straps so that the count at that
   part's test point selects the code that lands nearest 1.3 V/ns.
6. For a new reference source or a changed circuit, the default thresholds
   (and the law) come from the model's search: `make pvt-grid` characterises
   the model at every point of the PVT grid, `make search` searches VREF0, c,
   k and the thresholds on it with the VDDIO step against the budgets
   (doc/threshold_search.md)
   and writes model/thresholds.txt, from which benches/gen_thresholds.py
   writes the straps' file; the law is then set in the reference source
   (benches/refs.spice in the benches).

## Output edges

![Slew at each corner](slew_corners.png)

(The curves above are from the clean-clone `.ci/run` of commit 156f6c6, bench
top at each corner, both temperature ends and both VDDIO ends, `make plots
RUN=...` on that run's values.)

| Figure | Value | Where |
|---|---|---|
| Compensated 20-80% slew into 10 pF, 21 points | 1.250 to 1.718 V/ns (ratio 1.374; specification 1.6, stretch 1.3) | tt 125 C 3.0 V to fs -40 C 3.6 V |
| Uncompensated (codes held at 3, 3), 20 points of CI | 0.874 to 2.358 V/ns (ratio 2.70) | slow 125 C 3.0 V to fast -40 C 3.6 V |
| Compensated over the whole PVT grid (model) | 1.239 to 1.721 V/ns (ratio 1.389, between the VDDIO points too) | ff 125 C 3.22 V to ff -40 C 3.28 V |
| 100 Mb/s, worst bit | 100% of VDDIO | all 21 points of CI |
| 150 Mb/s, worst bit | 99.985% of VDDIO | slow -40 C 3.6 V |

At every corner, both temperature ends and both VDDIO ends (the locked
limits' extended points; top bench in the clean-clone `.ci/run` of 156f6c6,
on the extracted det_n, det_p and cmp and the schematic of every other block;
codes N / P with the VDDIO step the logic took, counts with the analog count
in brackets, the slower and the faster compensated edge, and the same with
the codes held at 3 and 3).

| Point | codes N / P (VDDIO step) | counts N / P | compensated, V/ns | uncompensated, V/ns |
|---|---|---|---|---|
| tt 27 C 3.3 V | 3 / 3 (0) | 7 (6.56) / 8 (7.24) | 1.453 to 1.490 | 1.453 to 1.490 |
| tt -40 C 3.0 V / 3.6 V | 3 / 3 (1), 2 / 2 (0) | 6 (5.45) / 7 (6.65), 6 (5.58) / 7 (5.97) | 1.396 to 1.411, 1.622 to 1.693 | 1.396 to 1.411, 1.825 to 1.946 |
| tt 125 C 3.0 V / 3.6 V | 5 / 5 (1), 4 / 3 (0) | 9 (8.41) / 9 (8.87), 9 (7.96) / 8 (7.71) | 1.250 to 1.346, 1.494 to 1.535 | 1.024 to 1.067, 1.383 to 1.492 |
| slow -40 C 3.0 V / 3.6 V | 5 / 6 (1), 3 / 3 (0) | 8 (7.17) / 10 (9.42), 7 (6.92) / 8 (7.55) | 1.511 to 1.567, 1.512 to 1.604 | 1.126 to 1.237, 1.512 to 1.604 |
| slow 125 C 3.0 V / 3.6 V | 7 / 7 (1), 5 / 5 (0) | 12 (11.65) / 12 (11.86), 11 (10.48) / 10 (9.61) | 1.318 to 1.337, 1.495 to 1.512 | 0.874 to 0.916, 1.180 to 1.239 |
| fast -40 C 3.0 V / 3.6 V | 2 / 2 (1), 1 / 0 (0) | 5 (4.36) / 6 (5.11), 5 (4.66) / 5 (4.96) | 1.412 to 1.453, 1.429 to 1.595 | 1.589 to 1.671, 2.052 to 2.358 |
| fast 125 C 3.0 V / 3.6 V | 4 / 4 (1), 3 / 2 (0) | 7 (6.44) / 8 (6.97), 7 (6.37) / 7 (6.40) | 1.266 to 1.423, 1.535 to 1.551 | 1.139 to 1.260, 1.536 to 1.784 |
| sf -40 C 3.0 V / 3.6 V | 4 / 2 (1), 3 / 1 (0) | 7 (6.08) / 6 (5.87), 7 (6.09) / 6 (5.51) | 1.335 to 1.469, 1.595 to 1.712 | 1.322 to 1.535, 1.713 to 2.158 |
| sf 125 C 3.0 V / 3.6 V | 6 / 5 (1), 4 / 3 (0) | 10 (9.56) / 9 (8.04), 9 (8.86) / 8 (7.15) | 1.292 to 1.467, 1.456 to 1.642 | 0.969 to 1.165, 1.311 to 1.644 |
| fs -40 C 3.0 V / 3.6 V | 2 / 4 (1), 2 / 2 (0) | 5 (4.89) / 8 (7.66), 6 (5.11) / 7 (6.58) | 1.330 to 1.427, 1.509 to 1.718 | 1.264 to 1.495, 1.738 to 1.932 |
| fs 125 C 3.0 V / 3.6 V | 5 / 6 (1), 4 / 4 (0) | 8 (7.47) / 10 (9.87), 8 (7.22) / 9 (8.35) | 1.315 to 1.358, 1.523 to 1.616 | 0.973 to 1.078, 1.346 to 1.453 |

Over these 21 points the compensated edge spans 1.250 to 1.718 V/ns, 1.374
to 1: R5 (at least 1.0 V/ns) holds by 25% and R4's ratio (at most 1.6) by
14%. The stretch window's fastest edge (1.6 V/ns) is passed at six points
(1.604 to 1.718 V/ns). The uncompensated span is 0.874 to 2.358 V/ns. Every
point works (function 1) and every bit of the 100 Mb/s pattern reaches its
rail.
| Shoot-through charge per edge (driver bench, typical code, extracted out_stage) | at most 0.743 pC | fast 125 C |

Against VDDIO at tt, -40 C (whole circuit, top bench; `make vddio-sweep` on
this design, outside CI; doc/vddio_sweep.md): the VDDIO step is taken at 3.0
to 3.2 V and not from 3.3 V, so the codes fall from 3 and 3 to 2 and 2 there
and the edge drops by one code step (the counts stay 6 and 7):

| VDDIO (V) | 3.0 | 3.1 | 3.2 | 3.3 | 3.4 | 3.5 | 3.6 |
|---|---|---|---|---|---|---|---|
| rise (V/ns) | 1.390 | 1.480 | 1.571 | 1.445 | 1.527 | 1.608 | 1.691 |
| fall (V/ns) | 1.413 | 1.483 | 1.554 | 1.442 | 1.504 | 1.565 | 1.625 |

![Latch cycles at each corner](latch_corners.png)

(Monitor bench, the clean-clone `.ci/run` of commit 156f6c6: 7 to 14 cycles;
with both references raised by 4.2 mV, 15 at the slow corner, 125 C.)

## Comparator

Two stages: a clocked PMOS preamplifier (8 units of 10u/1u a side, current
limited tail) integrates onto d1, d2; a StrongARM-type NMOS latch decides;
the tail is cut once it has decided; an SR latch holds the result. Extracted
block: decision at 10 mV within 7.6 ns, at 1 mV within 35.4% of the 22.2 to
23.8 ns evaluation window nol_gen gives; 3-sigma offset up to 3.32 mV about
the mean (sigma 0.96 to 1.07 mV; 20 samples at tt and slow, both ends of the
input range); kick at the decision at most 2.24 mV on a 1 pF input behind
10 kohm; 30.7 uW at 20 MHz (tt); at most 8.3 nA idle at tt. Input range 0.6 V
to VDDIO - 0.9 V.

## Real-number model (R7)

model/ustslew_model.sv models the monitor and the driver by their equations:
each detector steps v <- v + a (A - v)^2 / (vsq + A - v) in every phi2 while
det_rst is low (in phi1 the diode pair charges Cp from v toward A in square
law and falls (A - v) vsq / (vsq + A - v) short of it in the fixed phase; a is
Cp's share; vsq = 0 is the earlier v <- v + a (A - v));
each comparator sets its latch t_dec into phi1 once v > VREF + trip; the VDDIO
comparison decides vlo = vio_beta VDDIO + vio_off < vio_ref in every phi1
(vio_beta the divider's ratio, vio_ref its reference, vio_off the
comparator's trip; the model bench reads the three from benches/model_mon.sp
and stops while that deck does not print them); the logic
is rtl/ustslew_logic.sv itself, on the kit clock gate's latch; the driver's
20-80% slew into 10 pF is s0 + b0 (s1 - s0) + b1 (s2 - s0) + b2 (s4 - s0) from
the slews with the main leg alone and with each trim leg added. The model
bench (model/model_bench.py) fits every parameter at one corner from that
corner's block runs (benches/model_mon.sp: the detectors as in the monitor
and each comparator's trip point on a detector's Co behind the reference's
10 kohm and 10 pF; benches/model_drv.sp: the product's driver with codes 0, 1,
2 and 4), runs the model in Icarus, then the whole circuit on transistors
(benches/model_top.sp: reset, count, latch, a 100 Mb/s pattern) and compares
the compensated slews. a, A and vsq are fitted by least squares over every
share the product uses at the corner (share 1 to the first at which the
comparator decides high), the rms printed beside them (the note "Model
bench", sections 5 and 6). Every deck solves with the one setting of the
note "Solver setting", and the detector outputs and the trip points are read
0.5 ns before each comparator clock edge, at rest.

Model bench at the five corners in the clean-clone `.ci/run` of commit
156f6c6, on the drawn blocks extracted: slew_error_pct tt 0.66%, slow 0.45%,
fast 0.48%, sf 1.10% (the worst), fs 1.07%, the codes agreeing at all five
(at tt, model 3 / 3 with rise / fall 1.493 / 1.444 V/ns against the whole
circuit's 1.490 / 1.453 V/ns). The tables below are from an earlier `make
signoff` run, on the extracted det_n, det_p and cmp and the schematic of
every other block, of an earlier design (its codes at tt were 2 and 2,
against 3 and 3 now) (the model's parameters fitted from that run's model_mon and model_drv; the
transistors are model_top, whole circuit):

| Corner | model counts N / P (codes) | transistors counts N / P (codes) | model rise / fall (V/ns) | transistors rise / fall (V/ns) | slew_error_pct |
|---|---|---|---|---|---|
| tt | 8 / 8 (2, 2) | 8 / 8 (2, 2) | 1.281 / 1.277 | 1.291 / 1.293 | 1.24% |
| slow | 12 / 12 (6, 6) | 12 / 12 (6, 6) | 1.216 / 1.216 | 1.220 / 1.220 | 0.35% |
| fast | 6 / 6 (0, 0) | 6 / 6 (0, 0) | 1.418 / 1.363 | 1.429 / 1.370 | 0.77% |
| sf | 9 / 7 (3, 1) | 9 / 7 (3, 1) | 1.197 / 1.361 | 1.206 / 1.370 | 0.81% |
| fs | 7 / 9 (1, 3) | 7 / 9 (1, 3) | 1.345 / 1.190 | 1.342 / 1.196 | 0.47% |

| Corner | a_n / A_n / vsq_n | a_p / A_p / vsq_p | trip N / P (mV, +-0.1 to 1.0) | fit rms N / P (mV) | t_dec N / P (ns) | rise s0, s1, s2, s4 (V/ns) | fall s0, s1, s2, s4 (V/ns) |
|---|---|---|---|---|---|---|---|
| tt | 0.278 / 1.392 V / 326 mV | 0.252 / 1.958 V / 749 mV | +2.94 / +3.00 | 0.08 / 0.16 | 3.8 / 4.0 | 0.888, 1.089, 1.281, 1.671 | 0.965, 1.123, 1.277, 1.591 |
| slow | 0.291 / 1.232 V / 667 mV | 0.305 / 1.946 V / 2099 mV | +1.89 / +1.88 | 0.24 / 0.29 | 6.1 / 6.5 | 0.519, 0.636, 0.753, 0.983 | 0.611, 0.712, 0.813, 1.014 |
| fast | 0.275 / 1.627 V / 188 mV | 0.241 / 2.158 V / 363 mV | +2.20 / +2.32 | 0.05 / 0.03 | 2.8 / 2.8 | 1.418, 1.716, 2.014, 2.639 | 1.363, 1.588, 1.796, 2.269 |
| sf | 0.279 / 1.352 V / 340 mV | 0.250 / 2.017 V / 709 mV | +3.02 / +3.09 | 0.12 / 0.15 | 3.7 / 3.9 | 0.984, 1.197, 1.410, 1.826 | 0.910, 1.062, 1.210, 1.517 |
| fs | 0.277 / 1.433 V / 311 mV | 0.255 / 1.898 V / 792 mV | +2.86 / +2.93 | 0.06 / 0.19 | 3.9 / 4.1 | 0.798, 0.979, 1.165, 1.505 | 1.020, 1.190, 1.351, 1.688 |

R7 asks for at most 10%; in that earlier run the worst corner was tt at 1.24%, where the codes
agree and the difference is the driver's own characterisation (model_drv's
code-2 slews 1.281 / 1.277 V/ns against the whole circuit's 1.291 / 1.293).
The codes agree at all five corners. Out of sample, `make predict` moves both
references one firing step up and down at tt, slow and fast: the model's
counts and codes equal the monitor bench's at all 9 points
(doc/model_prediction.md).

## Model: PVT grid, mismatch and the threshold search

Outside CI, on the model, with each point's parameters from the model bench's
characterisation there (`make pvt-grid`, `make mismatch`, `make search`):

| Figure (model) | Value | Record |
|---|---|---|
| Compensated slew over the PVT grid, 92 points (five processes, -40, 27 and 125 C, VDDIO 3.0, 3.3 and 3.6 V, core 1.08 and 1.32 V, and the passives crossed at 27 C, 3.3 V) | 1.243 to 1.706 V/ns, ratio **1.373** | doc/pvt_grid.md |
| The same between the characterised VDDIO points (10 mV steps on the parabola through them), with the VDDIO step's either decision within 30 mV of its 3.25 V trip | 1.239 to 1.721 V/ns, ratio **1.389** (at most 1.45 asked; the stretch 1.3 not reached) | doc/pvt_grid.md |
| The same with the codes held at the typical 3 and 3 (uncompensated) | 0.869 to 2.335 V/ns, ratio 2.688 | doc/pvt_grid.md |
| The four worst of those points, run as the whole circuit (bench top) | 1.427 to 1.724 V/ns on transistors, ratio 1.208 | doc/worst_points.md |
| Codes over 200 fixed-seed mismatch draws at tt (`make mismatch`, this design) | 3 and 3 in all 200; analog count sigma 0.044 (N) and 0.022 (P) | doc/mismatch.md |
| Comparator trip point above its reference in the monitor's loading, 200 draws | N 2.92 mV mean, sigma 1.03 mV; P 2.39 mV, sigma 1.03 mV | doc/mismatch.md |
| The search's law and thresholds with every budget held | VREF0 1.042 and 1.354 V, c 0.60 and 0.70, k 1.25 and 2.5 mV/K; thresholds 5 6 7 8 10 12 13 and 6 7 8 9 10 12 13 | doc/threshold_search.md |
| Its alternatives, not taken | the law and thresholds alone (no VDDIO step) 1.542; the VDDIO step's trip within 60 mV 1.457; any code at each point (the legs' own limit) 1.165 | doc/threshold_search.md, doc/gain_analysis.md |

The grid ran on the one solver setting (`make pvt-grid`; two points run again
on their own, doc/notes/solver-setting.md), the search and the gain analysis
on it (`make search`, `make gains`); the figure below is drawn from the grid
(`make plots`). Over the grid the model's codes come from
each point's own characterisation; the model bench in CI shows how closely
the model's slews follow the whole circuit at the five corners (above).

![Model: compensated slew over the PVT grid](pvt_grid.png)

## Logic

rtl/ustslew_logic.sv is synthesisable SystemVerilog; in the transient runs
d_cosim runs it through Verilator. Its self-checking bench (benches/logic_tb.sv,
Icarus, around the model) drives every rule of the logic: counts 2 to 15 on
both detectors, rising, falling, repeated and all-equal threshold straps,
saturation at 15, a comparator that fires before count 2 or never (miss,
code 7), both on one edge, reset mid-count and after done, done sticky, no
gated clock edge after done, the override before and after done, and the
VDDIO step (below). The reset test (benches/logic_reset_tb.sv) starts with
every input unknown and counts output bits left unknown in and after reset,
with vlo unknown, low and high in reset.

VDDIO step (the design review, E1): the logic's input vlo, high when VDDIO is
under its trip (3.25 V), is sampled once a detection at the third clock edge
after release (count 1), the first edge at which a whole comparison made with
the phases running is in the VDDIO comparator's latch and one edge before the
first code can latch; it is held until reset and shown as vio_lo. Each code
then latches min(7, code + 1) when it was high: a miss still gives 7 and the
override is not stepped. In the whole IP (cells/ustslew.spice) and benches
monitor and top, the monitor's VDDIO comparator drives vlo (through a
level-down), and the figures on transistors above include the step wherever
vio_lo reads 1. Before that comparator was built, the step was run once
through d_cosim: bench monitor's deck at tt, 27 C, 1.2 V, 3.3 V with vlo tied to VDD
instead gave counts 8 and 8 and codes 3 and 3 (2 and 2 with vlo low), vio_lo
rising 0.15 ns after the third gated edge after each release. The stock OpenROAD flow
(flow/run_flow.py, ORFS on ihp-sg13g2, the kit's slow 1.08 V 125 C and fast
1.32 V -40 C libraries, a 5% derate, 20 MHz) places and routes the logic.

| Figure | Value | Limit | Run |
|---|---|---|---|
| logic bench, failed checks | 0 of 2259 | 0 | Icarus 13, make logic |
| reset test, output bits unknown | 0 (93 moments) | 0 | Icarus 13, make logic |
| flow: routing DRC, antenna and unrouted nets | 0 + 0 + 0 (584 signal nets) | 0 | ORFS, make flow |
| flow: worst setup slack, slow / fast | 28.87 / 29.43 ns | at least 0 | ORFS, 5% derate, make flow |
| flow: worst hold slack, slow / fast | 0.341 / 0.106 ns | at least 0 | ORFS, 5% derate, make flow |
| flow: power while detecting | 0.094 mW (fast corner) | beside R6 | ORFS, activity of flow/activity.tcl, make flow |
| flow: size | 420 cells after synthesis, 26 registers, 0.025 mm2 of die | | ORFS, make flow |

The power estimate takes cmp_n, cmp_p, vlo and rst_n at 0.1 toggles a clock
period and the threshold and override pins still, with the 20 MHz clock
running: it holds while a detection runs; after done the gated clock stops
and the logic draws leakage only.

## Layout

Drawn from the kit's PCells by short KLayout scripts (`make layout`; GDS is
not committed), each block checked alone by signoff (zero DRC errors, LVS
match, extraction, one row on the extracted block at the five corners) and
simulated extracted in every bench. Bounding boxes of the GDS that `make
layout` writes at this commit:

| Block | Script | Size (um) | Area (um2) | Instances |
|---|---|---|---|---|
| det_n | layout/draw.py | 115.6 x 72.9 | 8427 | 1 |
| det_p | layout/draw.py | 91.6 x 92.4 | 8462 | 1 |
| cmp | layout/draw.py | 54.1 x 47.6 | 2574 | 3 |
| vio_div | layout/vio_div.py | 99.4 x 110.9 | 11015 | 1 |
| lvl_up | layout/lvl_up.py | 19.9 x 18.6 | 370 | 10 (8 in the driver, 2 in the monitor) |
| out_stage | layout/out_stage.py | 45.9 x 48.9 | 2242 | 1 |
| predrv_pm, predrv_p4 | layout/predrv.py | 77.1 x 19.0 | 1465 each | 1 each |
| predrv_p2, predrv_p1 | layout/predrv.py | 71.5 x 17.0, 69.9 x 16.0 | 1216, 1119 | 1 each |
| predrv_nm, predrv_n4 | layout/predrv.py | 74.9 x 21.0, 72.5 x 19.0 | 1572, 1378 | 1 each |
| predrv_n2, predrv_n1 | layout/predrv.py | 70.2 x 17.0, 69.5 x 16.0 | 1193, 1111 | 1 each |

The monitor's drawn core (two detectors, three comparators and the divider)
takes 35,626 um2; the driver's drawn blocks (out_stage, the eight
pre-drivers and eight level shifters) 15,721 um2. These are the blocks'
areas added up, not a floorplan: the blocks are drawn one by one and not
assembled. Not drawn (schematics with estimated wire loads): nol_gen,
lvl_down, supply_ok, vddio_ok, rst_hold, dig_out, leg_gate and the routes
between blocks (cells/monitor.spice and cells/driver.spice carry them as
estimated wire loads).

out_stage: every leg's units interleaved along one pad bus in common
centroid (NMOS M A M B A M C M A B M A M, PMOS M A B A M C M A B A M; M the
main leg, A, B, C the trim legs 4L, 2L, 1L), so that every leg sees the same
bus and gradient; a substrate ring round the NMOS row, an n-well collector
ring (on VDDIO) round that, and the PMOS well's own ring: the pad can be
pulled beyond either rail on the harness, and the rings collect the carriers
it injects before they reach the other array. The pad bus (Metal2 and
Metal3, 11 um) and the vss and vddio straps (TopMetal1, 4 um, 38 TopVia1
each) carry the peak edge current, 43 mA at fast, -40 C, code 7, within the
kit's DC current-density rule (the SG13G2 process specification, Maximum
Current Densities).

What connects where: the IP ends at out_stage's pad port (Metal3, on the pad
bus) and at its vddio and vss straps (TopMetal1). The bond pad, its ESD
protection (the diodes or clamps on PAD and across VDDIO and VSSIO) and the
supply rails belong to the I/O ring that the integrator supplies; PAD joins
the bond pad by the shortest wire the ring allows, sized for 43 mA peak, and
the ring's ESD must hold the pad within the rails' limits for the sg13_hv
devices. The benches load PAD with 10 pF and no ESD capacitance; the ring's
pad and ESD capacitance add to the load and slow the edges in proportion.

![out_stage](out_stage_layout.png) ![predrv_n4](predrv_n4_layout.png)

## Power

| Figure | Value | Where |
|---|---|---|
| Monitor power while detecting (both supplies) | 0.212 mW (the third comparator and the divider included; the logic not included, below) | tt |
| Monitor current after latch | 0.55 uA | tt |
| supply_ok static current | at most 0.109 uA | all corners |
| vddio_ok current, idle or latched | at most 1.04 nA | all corners (viook bench) |

The logic's own switching is not in these figures (d_cosim draws no supply
current). The OpenROAD flow estimates it at 0.094 mW while a detection runs
(fast corner, 1.32 V, -40 C, the activity of flow/activity.tcl; bench flow).
That figure is at the fast corner with an assumed activity, so a sum of it
and the monitor's 0.212 mW mixes two corners and is not R6's typical figure
(review row E8). The logic as a gate-level netlist of kit cells, simulated on
transistors at tt and clocked through the top level's clock gates (no wire
load), keeps monitor and logic together under R6's 0.3 mW. The plan's
budget for the monitor alone is 0.15 mW. After done the gated clock stops
and the logic draws leakage only.

## Power-up and power-down

supply_ok senses VDD from the VDDIO side; while VDD is absent or below its trip
(0.80 to 0.98 V over corners and temperature), every pre-driver holds its leg
off (pad high-impedance) and the detectors are held in reset. vddio_ok takes
one sample of VDDIO after each release of the monitor's reset and holds the
detectors, comparators and phases in reset until VDDIO has passed 1.55 to
2.49 V (rising trip over corners, -40 and 125 C; falling trip 1.54 to
2.50 V); once latched it draws only leakage (viook bench). The trip lies at
least 0.14 V above the VDD at which the level shifters follow their inputs.

Bench powerup runs both supply orders from these starts: VDDIO first (order
1) starts from an operating point with VDDIO already up and the driver's
main shifters set in opposed states, then ramps VDD over 4 us; VDD first
(order 2) brings VDD up in 0.2 us, then ramps VDDIO over 4 us. From those
starts the pad stays under 8 mV until both supplies are up, the VDDIO pin
takes at most 128 pC over the ramps (fast, VDDIO first), and the first
detection is valid.

Those figures do not hold for VDDIO ramped from 0 before VDD: the bench's
operating point settles every level shifter's floating node by leakage. From
no initial condition, with VDD absent, both pull-downs of each lvl_up are off
and its internal node stays where the VDDIO ramp coupled it, part-way up at
27 and -40 C (at 125 C leakage pulls it to vss), where its output inverter
conducts: the level shifters draw a static current from VDDIO until VDD
arrives. VDDIO's charge then grows with VDD's lag: the project's 300 pC row
fails with VDD half a microsecond behind, and the pad, still far under the
0.3 V row, rises above the bench's 8 mV (review row F6). The specification
sets no limit on this current or charge.

With VDD falling to 0 V over 4 us while VDDIO stays up and DOUT toggles at
5 MHz, the two main legs conduct together for 0.039 to 0.054 ns a period (ordinary edges: 0.24 to
0.38 ns), VDDIO delivers at most 2.25 pC a period beyond the pad's charge,
and the pad keeps a rail level (within 0.27% of VDDIO) once VDD is gone.
With rst_n released at 0.44 V of a rising VDDIO (forbidden), done rises with
miss high and codes 7 and 7 (tt). (Power-up and power-down figures: the clean-clone `.ci/run` of commit 156f6c6, on the extracted driver; before it, the `.ci/run` of commit 14096e2 and the
20 runs of `signoff sim signoff/ustslew.toml powerup --corner
tt,slow,fast,sf,fs --at order=1,2,3,4` on the same deck, which put order 3
at every corner: miss 1 with codes 7 and 7 at all five.)
