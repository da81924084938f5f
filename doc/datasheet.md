# ustslew datasheet (first cut)

Self-calibrating 3.3 V output driver with process monitor, IHP SG13G2.
Every figure here is from the schematic with estimated wire loads, from the
run `signoff run signoff/ustslew.toml` named in the README, unless it says
otherwise. No figure is from an extracted layout or from the model yet.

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

After rst_n rises, two clock edges synchronise the release; the detectors then
pump one share a cycle, and each comparator reports the first cycle its
detector's output passes its reference. The count at that report becomes the
code through the thresholds: the code is how many thresholds the count
reaches. Both codes latch at the latest 16 cycles after reset release (R2,
worst 16 at the slow corner, 125 C). After done, no clock edge reaches the
logic or the monitor and the monitor draws 0.54 uA at tt.

A slower silicon (higher thresholds, lower VDDIO, hotter) counts more and
gets more legs. Counts at the corners (bench monitor, schematic):

| Point | N count / Ncode | P count / Pcode |
|---|---|---|
| fast (ff, 3.6 V, -40 C) | 5 / 0 | 5 / 0 |
| fast, 125 C | 6 / 1 | 6 / 1 |
| tt, 27 C | 7 / 3 | 7 / 3 |
| tt, 125 C | 8 / 4 | 8 / 4 |
| slow (ss, 3.0 V), -40 C | 10 / 5 | 9 / 5 |
| slow (ss, 3.0 V, 125 C) | 13 / 7 | 11 / 7 |
| sf, 27 C / fs, 27 C | 8 / 4, 7 / 3 | 7 / 3, 8 / 4 |

## Reference law

VREF(T, VDDIO) = VREF0 + c (VDDIO - 3.3 V) + k (T - 27 C), one law a detector,
delivered through 10 kohm with 10 pF in the benches:

| Reference | VREF0 | c | k |
|---|---|---|---|
| VREFN | 0.845 V | 0.28 V/V | +0.8 mV/K |
| VREFP | 0.885 V | 0.36 V/V | +1.6 mV/K |

k is positive so that hot silicon, whose thresholds drop while its drive
weakens, counts more and selects more legs. The values were fitted on detector
bench runs (doc/count_table.md, which also gives the counts on paper).

## Code table (default thresholds)

| Count | 5 or less | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 or more |
|---|---|---|---|---|---|---|---|---|---|
| Ncode (thresholds 6, 7, 7, 8, 9, 11, 13) | 0 | 1 | 3 | 4 | 5 | 5 | 6 | 6 | 7 |
| Pcode (thresholds 6, 7, 7, 8, 9, 10, 11) | 0 | 1 | 3 | 4 | 5 | 6 | 7 | 7 | 7 |

Legs on each side: a main leg M and trim legs 1, 2 and 4 L, trim leg i on when
code bit i is 1. PMOS: M = 4 units of 11 um, L = 11 um ((M + 7L)/M = 2.75);
NMOS: M = 6 units of 3.2 um, L = 3.2 um ((M + 7L)/M = 2.17).

## Trim procedure

1. Hold rst_n low until both supplies and both references are in range.
2. Release rst_n with CLK running; wait for done (at most 16 cycles).
3. If miss is high, the run was invalid: assert and release rst_n again.
4. For production trim, run with ovr high and each novr/povr code on a tester
   measuring slew, and set the threshold straps so that the count at that
   part's test point selects the code that lands nearest 1.3 V/ns.

## Output edges

![Slew at each corner](slew_corners.png)

| Figure | Value | Where |
|---|---|---|
| Compensated 20-80% slew into 10 pF | 1.12 to 1.58 V/ns (ratio 1.41) | fast 125 C to tt -40 C |
| Uncompensated (codes held at 3, 3) | 0.83 to 2.22 V/ns (ratio 2.69) | slow 125 C to fast -40 C |
| 100 Mb/s, worst bit | 99.998% of VDDIO | fast 125 C |
| 150 Mb/s, worst bit | 99.85% of VDDIO | fast 125 C |
| Shoot-through charge per edge (driver bench, code 3) | at most 0.89 pC | fast 125 C |

![Latch cycles at each corner](latch_corners.png)

## Power

| Figure | Value | Where |
|---|---|---|
| Monitor power while detecting (both supplies) | 0.127 mW | tt |
| Monitor current after latch | 0.54 uA | tt |
| supply_ok static current | at most 0.11 uA | all corners |

The logic's own switching is not in these figures (d_cosim draws no supply
current); its estimate from the flow is pending with the flow.

## Power-up

supply_ok senses VDD from the VDDIO side; while VDD is absent or below its trip
(0.80 to 0.98 V over corners and temperature), every pre-driver holds its leg
off (pad high-impedance) and the detectors are held in reset. The trip lies at
least 0.14 V above the VDD at which the level shifters follow their inputs.
In both supply orders (bench powerup, VDD or VDDIO ramped over 4 us, the
driver's main shifters started in opposed states) the pad stays under 7 mV
until both supplies are up, the VDDIO pin takes at most 128 pC over the ramps,
and the first detection is valid.
