# ustslew

ustslew is a self-calibrating 3.3 V output driver for IHP SG13G2, for an
automotive sensor interface. A process monitor (an NMOS and a PMOS threshold
detector, two StrongARM comparators, and a counter and encoder in
SystemVerilog) counts how many clock cycles each detector needs to reach a
reference, and turns the counts into an NMOS and a PMOS code that switch
binary-weighted trim legs into the output stage, so that edges into 10 pF stay
within 1.6 to 1 over process, supply (core 1.08 to 1.32 V, VDDIO 3.0 to 3.6 V)
and temperature (-40 to 125 C). The technique follows "On-Chip Process and
Temperature Monitor for Self-Adjusting Slew Rate Control of 2 x VDD Output
Buffers" (C.-C. Wang et al., IEEE Transactions on Circuits and Systems I).

## Block diagram

```
              core 1.08-1.32 V                 |            VDDIO 3.0-3.6 V
                                               |
 CLK --> cg_logic (sg13g2_lgcp_1) --> logic    |   supply_ok --> vdd_ok
     \-> cg_mon   (sg13g2_lgcp_1) -----------> lvl_up --> nol_gen --> phi1/phi2, cmp_clk
 RST_N       (both gates: enable = !done)      |                         |
   |                                           |   lvl_up(det_rst) + rst_hold (det_rst or !vdd_ok)
   v                                           |                         |
 +--------------------+  cmp_n, cmp_p <-- lvl_down <-- cmp x2 <-- vn <-- det_n <-- VDDIO
 | ustslew_logic (SV, |                        |   (StrongARM+SR) vp <-- det_p
 | d_cosim/Verilator) |                        |   vrefn, vrefp (reference law, from outside)
 | count, encode,     |                        |
 | latch, override    |                        |
 +---------+----------+                        |
  thr_n/thr_p, ovr, novr/povr pins             |
           | ncode[2:0], pcode[2:0], done, miss|
 DOUT --> leg_gate (8 legs) ----------------> lvl_up x8 --> predrv x8 (en = vdd_ok) --> out_stage --> PAD -- 10 pF
```

## Results

All figures below come from the schematic of each leaf block with its junction
areas and estimated wire loads (the kit's `cparasitic`); no layout is drawn
yet, so nothing here is from an extracted layout, and no figure comes from the
model (not built yet). Unless a row says otherwise, each is the worst over
the run `signoff run signoff/ustslew.toml` of this commit (SIGNOFF OPEN: every
failure is on the pending list), at the five locked corners and, where the row
asks, both temperature ends.

| Row | Limit | Result | Where (worst) | Run, source |
|---|---|---|---|---|
| function_tt: whole circuit at typical | 1 | 1 (met) | tt | bench top, schematic |
| function: every corner, -40 and 125 C | 1 | 1 (met) | all 10 points | bench top, schematic |
| R1 ss minus ff count, N / P (27 C, 3.3 V) | at least 2 | 3 / 3 (met) | ss 9, ff 6 (both) | bench monitor, schematic |
| R1 Ncode sf slower / fs faster than tt | at least 1 | 1 (met) / 0 (unmet, pending) | sf 4, tt 3, fs 3 | bench monitor, schematic |
| R1 Pcode sf faster / fs slower than tt | at least 1 | 0 (unmet, pending) / 1 (met) | sf 3, tt 3, fs 4 | bench monitor, schematic |
| R2 latch cycles | at most 16 | 16 (met) | slow, 125 C | bench monitor, schematic |
| R3 codes over 20 mismatch samples, from nominal | at most 1 step | +1 / 0 for both (met) | tt | bench monitor, schematic |
| R4 compensated slew max/min | at most 1.6 | 1.41 (met) | 1.58 (tt, -40 C) / 1.12 (fast, 125 C) | bench top, schematic |
| R4 (printed) uncompensated max/min | none | 2.69 | 2.22 (fast, -40 C) / 0.83 (slow, 125 C) | bench top, schematic |
| R5 slowest compensated edge | at least 1.0 V/ns | 1.12 V/ns (met) | fast, 125 C | bench top, schematic |
| R5 100 Mb/s swing, worst bit | at least 90% | 99.998% (met) | fast, 125 C | bench top, schematic |
| Stretch: 150 Mb/s swing | at least 90% | 99.85% (met) | fast, 125 C | bench top, schematic |
| Stretch: fastest compensated edge (ratio 1.3 window) | at most 1.6 V/ns | 1.58 V/ns | tt, -40 C | bench top, schematic |
| R6 monitor power while detecting | at most 0.3 mW | 0.127 mW (met) | tt | bench monitor, schematic |
| R6 monitor current after latch | at most 1 uA | 0.54 uA (met) | tt | bench monitor, schematic |
| R7 model against transistors | at most 10% | not built (pending) | | |
| Logic bench, reset test, flow | | not built (pending) | | |

The project's own rows (budgets of the architecture plan) in the same run:
count at tt 7 and 7 (6 to 8); clock edges after done 0; phase generator
current in reset with its clock stopped high or low under 0.6 nA (0.01 uA);
comparator decision 2.1 ns at slow, 125 C (25 ns); level shifter delay
0.73 ns and duty error 0.01 ns at ss, -40 C, 1.08 V core, 3.6 V VDDIO (1 ns,
0.3 ns); supply_ok static current 0.11 uA (0.2 uA), trip 0.98 V at most
(1.08 V), trip at least 0.14 V above the VDD at which a level shifter follows
(0.05 V); shoot-through 0.89 pC per edge at the typical code (3.0 pC); power-up
in both supply orders: pad under 7 mV until both supplies are up (0.3 V),
128 pC into the VDDIO pin over the ramps (300 pC), first detection valid;
rst_n released while VDDIO still ramps (bench powerup, order 3, tt): done 1,
codes 7 and 7, miss 1.
Detector levels A at ss and ff (27 C, 3.3 V): det_n 1.09 V and 1.28 V,
det_p 1.42 V and 1.70 V (bench det).

The full table of that run is `build/signoff/ustslew/spec/table.md` after
`make signoff`; the datasheet (doc/datasheet.md) has the curves. What is not
met or not built stands in `signoff/pending`, which CI prints.

## Using it

Two commands set up and check a fresh machine (the kit under `$PDK_ROOT`,
ngspice 45, Verilator and `signoff` on PATH):

    make sim     # the whole circuit at typical (tt, 27 C): prints counts, codes and slews (about 3 min)
    make test    # builds the logic library and runs the project's own tests

`make signoff` runs every check (about 22 minutes on 8 cores); `make plots`
redraws the datasheet's curves from that run.

The project needs the `signoff` command: it is the project's sign-off, and
only its last line SIGNOFF PASS means signed off. At this commit it ends in
SIGNOFF OPEN: every failure is on the pending list (`signoff/pending`).

## Reference law and thresholds

The benches generate VREF = VREF0 + c (VDDIO - 3.3 V) + k (T - 27 C) behind
10 kohm with 10 pF (benches/refs.spice), first values fitted on detector bench
runs (doc/count_table.md):

| Detector | VREF0 | c | k |
|---|---|---|---|
| det_n (VREFN) | 0.845 V | 0.28 V/V | 0.8 mV/K |
| det_p (VREFP) | 0.885 V | 0.36 V/V | 1.6 mV/K |

Default count thresholds (benches/thresholds.spice, generated by
benches/gen_thresholds.py): Ncode 6, 7, 7, 8, 9, 11, 13; Pcode 6, 7, 7, 8, 9,
10, 11; typical override code 3 and 3.

## Bench run times at tt (one thread each)

| Bench | What | Time at tt |
|---|---|---|
| top | whole circuit, 1.6 us | 2 min 29 s (budget 4 min) |
| monitor | monitor, logic, clock gates, 1.75 us | 1 min 30 s (budget 1.5 min) |
| powerup | whole circuit, 5.75 us, each supply order | about 40 s each (orders 1, 2); order 3, clock running from 0.9 us: 5 min 54 s, measured while CI ran beside it |
| det | both detectors and nol_gen | 14 s |
| nol | nol_gen running, then stopped in either state | 10 s |
| cmp | comparator offset, delay, kickback | 45 s |
| lvl | level shifters at 150 Mb/s | 26 s |
| supok | supply_ok trip and the shifters' follow level | 5 s |
| drv | pre-drivers and output stage at one code | 23 s |

## Layout of the project

`cells/` one block a file (leaves: det_n, det_p, cmp, nol_gen, lvl_up,
lvl_down, supply_ok, rst_hold, dig_out, leg_gate, predrv_pm/p1/p2/p4,
predrv_nm/n1/n2/n4, out_stage; parents: monitor, driver, ustslew; the logic's
d_cosim wrapper logic.spice, generated by rtl/gen_logic_spice.py); `rtl/` the
logic; `benches/` decks and the figure scripts; `model/` the count table's
script; `signoff/` the configuration, the copies of the locked limits and the
pending list; `tests/` the project's tests, cases and planted faults; `doc/`
datasheet, count table, review tables, design notes and plots.

## What was run and what was not

Run: the whole `signoff run` above; each block bench at the corners its rows
name; the count table's points (doc/count_table.md says which came from
signoff and which from direct ngspice runs). Not run yet: any layout or
extraction (R1 to R3 ask for extracted transistors: they are judged on the
schematic until the layouts exist, see pending); the model, the logic's Icarus
bench and the flow; the crossings with rsil at its far corners against the
opposite MOS corner; comparator offset under mismatch at the input range's
ends.
