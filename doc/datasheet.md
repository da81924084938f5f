# ustslew datasheet

Self-calibrating 3.3 V output driver with process monitor, IHP SG13G2.
Every figure here is from the run `signoff run signoff/ustslew.toml` named in
the README, on the extracted layout of det_n, det_p and cmp and the schematic
(with estimated wire loads) of every other block, unless it says otherwise.
No figure is from the model (not built yet).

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
| rst_n | in | core | asynchronous reset, active low; release is synchronised. **Keep rst_n low until VDD, VDDIO, VREFN and VREFP are all in range**: the logic cannot see VDDIO or the references, and a detection run without them ends with the codes at 7 and miss high |
| dout | in | core | data to drive |
| vrefn, vrefp | in | analog | the detectors' references, from the reference law below (high impedance inputs of two comparators) |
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
thresholds the count reaches. Both codes latch at the latest 16 cycles after
reset release (R2); the worst here is 14 (slow corner, 125 C), also with both
references raised by 4.2 mV. After done, no clock edge reaches the logic or
the monitor and the monitor draws 0.53 uA at tt.

Slower silicon (higher thresholds, lower VDDIO, hotter) counts more and gets
more legs. Counts (bench monitor; analog count in brackets where printed):

| Point | N count / Ncode | P count / Pcode | smaller firing step |
|---|---|---|---|
| fast (ff, 1.32 V, 3.6 V, -40 C) | 6 / 0 | 6 / 0 | 86.6 mV |
| fast, 125 C | 7 / 1 | 7 / 1 | 74.7 mV |
| tt, 27 C | 8 (7.41) / 2 | 8 (7.43) / 2 | |
| tt, -40 C / 125 C | 7 / 1, 9 / 3 | 7 / 1, 9 / 3 | 53.7 / 41.3 mV |
| sf, 27 C | 9 (8.38) / 3 | 7 (6.72) / 1 | |
| fs, 27 C | 7 (6.62) / 1 | 9 (8.30) / 3 | |
| ss, 27 C, 3.3 V / ff, 27 C, 3.3 V | 11 (10.05) / 6 (5.81) | 10 (9.83) / 6 (5.93) | |
| slow (ss, 1.08 V, 3.0 V), -40 C | 10 / 4 | 10 / 4 | 22.4 mV |
| slow, 125 C | 12 / 6 | 12 / 6 | 21.7 mV |

## Reference law

VREF(T, VDDIO) = VREF0 + c (VDDIO - 3.3 V) + k (T - 27 C), one law a detector,
delivered through 10 kohm with 10 pF in the benches:

| Reference | VREF0 | c | k |
|---|---|---|---|
| VREFN | 1.086 V | 0.62 V/V | +0.8 mV/K |
| VREFP | 1.368 V | 0.77 V/V | +2.2 mV/K |

k is positive so that hot silicon, whose thresholds drop while its drive
weakens, counts more and selects more legs. The values were fitted on the
detector bench's sampled runs of the drawn detectors (the count table, which
also gives the counts on paper).

Reference tolerance: each reference within +-4.2 mV of its law (the
comparator's 3-sigma offset bound). With both references 4.2 mV high the slow
corner latches in 14 cycles at -40 and 125 C (row latch_offset, at most 16),
and the smallest firing step, 21.3 mV, leaves the comparator's own 3-sigma
offset and kick inside a third of it. A reference error moves the count by
about (error / firing step): 4.2 mV is 0.2 count at the slow corner.

## Code table (default thresholds)

| Count | 6 or less | 7 | 8 | 9 | 10 | 11 | 12 | 13 or more |
|---|---|---|---|---|---|---|---|---|
| Ncode, Pcode (thresholds 7, 8, 9, 10, 11, 12, 13) | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |

One code step a count. Legs on each side: a main leg M and trim legs 1, 2 and
4 L, trim leg i on when code bit i is 1. PMOS: L = 11 um, M = 4 units
of 12.1 um = 4.4 L (each code step at most 22.7% of drive); NMOS: L = 3.4 um,
M = 6 L ((M + 7L)/M = 2.17).

## Trim procedure

1. Hold rst_n low until both supplies and both references are in range.
2. Release rst_n with CLK running; wait for done (at most 16 cycles).
3. If miss is high, the run was invalid: assert and release rst_n again.
   (A release at 0.44 V of a rising VDDIO, order 3 of the powerup bench, is
   seen: vddio_ok holds the monitor in reset until VDDIO passes 1.55 to
   2.49 V, so the count times out with codes 7 and 7 and miss high. A release between about 1 V and that
   trip only delays the detection to the trip, on a VDDIO still rising; that
   case was not run. Step 1 is required.)
4. For production trim, run with ovr high and each novr/povr code on a tester
   measuring slew, and set the threshold straps so that the count at that
   part's test point selects the code that lands nearest 1.3 V/ns.

## Output edges

![Slew at each corner](slew_corners.png)

(The curves and the table are from the same run, the `.ci/run` of commit
3f7afc0, the design of this version but for the powerup deck's step limit:
det_n, det_p and cmp extracted, the other blocks schematic with estimated
wire loads.)

| Figure | Value | Where |
|---|---|---|
| Compensated 20-80% slew into 10 pF | 1.127 to 1.429 V/ns (ratio 1.27) | fs 125 C to fast -40 C |
| Uncompensated (codes held at 2, 2) | 0.756 to 2.05 V/ns (ratio 2.71) | slow 125 C to fast -40 C |
| 100 Mb/s, worst bit | 99.999% of VDDIO | fs 125 C |
| 150 Mb/s, worst bit | 99.90% of VDDIO | fast 125 C |
| Shoot-through charge per edge (driver bench, typical code) | at most 0.94 pC | fast 125 C |

Against VDDIO at tt, -40 C (whole circuit, top bench; `make vddio-sweep` at
commit 9801a20's design, with the 5u comparator and VREF0 1.094 and 1.3825 V,
outside CI; not run again on this design): the codes stay 1 and 1 (counts 7 and 7)
from 3.0 to 3.6 V, so the slew moves only with VDDIO's own drive.

| VDDIO (V) | 3.0 | 3.1 | 3.2 | 3.3 | 3.4 | 3.5 | 3.6 |
|---|---|---|---|---|---|---|---|
| rise (V/ns) | 1.025 | 1.091 | 1.157 | 1.225 | 1.294 | 1.362 | 1.433 |
| fall (V/ns) | 1.099 | 1.154 | 1.208 | 1.261 | 1.315 | 1.368 | 1.421 |

![Latch cycles at each corner](latch_corners.png)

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

## Power

| Figure | Value | Where |
|---|---|---|
| Monitor power while detecting (both supplies) | 0.158 mW | tt |
| Monitor current after latch | 0.53 uA | tt |
| supply_ok static current | at most 0.109 uA | all corners |
| vddio_ok current, idle or latched | at most 1.04 nA | all corners (viook bench) |

The logic's own switching is not in these figures (d_cosim draws no supply
current); its estimate from the flow is pending with the flow.

## Power-up and power-down

supply_ok senses VDD from the VDDIO side; while VDD is absent or below its trip
(0.80 to 0.98 V over corners and temperature), every pre-driver holds its leg
off (pad high-impedance) and the detectors are held in reset. vddio_ok takes
one sample of VDDIO after each release of the monitor's reset and holds the
detectors, comparators and phases in reset until VDDIO has passed 1.55 to
2.49 V (rising trip over corners, -40 and 125 C; falling trip 1.54 to
2.50 V); once latched it draws only leakage (viook bench). The trip lies at
least 0.14 V above the VDD at which the level shifters follow their inputs.
In both supply orders (bench powerup, VDD or VDDIO ramped over 4 us, the
driver's main shifters started in opposed states) the pad stays under 7 mV
until both supplies are up, the VDDIO pin takes at most 131 pC over the
ramps (fast, VDDIO first), and the first detection is valid. With VDD falling
to 0 V over 4 us while VDDIO stays up and DOUT toggles at 5 MHz, the two main
legs conduct together for 0.037 to 0.055 ns a period (ordinary edges: 0.24 to
0.38 ns), VDDIO delivers at most 2.23 pC a period beyond the pad's charge,
and the pad keeps a rail level (within 0.4% of VDDIO) once VDD is gone.
With rst_n released at 0.44 V of a rising VDDIO (forbidden), done rises with
miss high and codes 7 and 7 (tt). (Power-up and power-down figures: the 15
runs of `signoff sim signoff/ustslew.toml powerup` at the five corners,
orders 1, 2 and 4, on this design with the deck's gear integration at most
1 ns a step; order 3 from the `.ci/run` of commit 3f7afc0.)
