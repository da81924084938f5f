# ustslew

ustslew is a self-calibrating 3.3 V output driver for IHP SG13G2, for an
automotive sensor interface. A process monitor (an NMOS and a PMOS threshold
detector, two clocked comparators, each a StrongARM-type latch behind an
integrating PMOS preamplifier, and a counter and encoder in SystemVerilog)
counts how many clock cycles each detector needs to reach a reference, and
turns the counts into an NMOS and a PMOS code that switch binary-weighted trim
legs into the output stage; a third comparison, of a capacitive VDDIO divider
against a reference, adds one code step to both codes when VDDIO is under
3.25 V, so that edges into 10 pF stay within 1.6 to 1 over process, supply (core
1.08 to 1.32 V, VDDIO 3.0 to 3.6 V) and temperature (-40 to 125 C), at the
temperature and VDDIO at which the last detection ran. The codes are those of
the last detection: they read 7 from reset until each latches, and then hold.
Codes held from one temperature end and used at the other fail the 1.6 to 1
(R4) and the 1.0 V/ns slowest edge (R5), so the detection must run again
(rst_n asserted and released) after the temperature or VDDIO has moved. The
technique follows "On-Chip Process and Temperature Monitor for Self-Adjusting
Slew Rate Control of 2 x VDD Output Buffers" (C.-C. Wang et al., IEEE
Transactions on Circuits and Systems I).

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
 | ustslew_logic (SV, |                        |   (preamp+latch+SR) vp <-- det_p
 | d_cosim/Verilator) |                        |   vrefn, vrefp (reference law, from outside)
 | count, encode,     |  vlo <-------- lvl_down <-- cmp <-- vdiv <-- vio_div <-- VDDIO
 | VDDIO step, latch, |                        |            vrefv (3.25 V x the divider's ratio, from outside)
 | override           |                        |
 +---------+----------+                        |
  thr_n/thr_p, ovr, novr/povr pins             |
           | ncode[2:0], pcode[2:0], done, miss|
 DOUT --> leg_gate (8 legs) ----------------> lvl_up x8 --> predrv x8 (en = vdd_ok) --> out_stage --> PAD -- 10 pF
```

## Results

Every figure below is from the clean-clone `.ci/run` of commit 156f6c6 (the
driver drawn: out_stage, the eight pre-drivers and lvl_up, and the VDDIO
divider, with vrefv 1.089 V for the drawn divider), which passed:
`signoff run signoff/ustslew.toml` ended SIGNOFF OPEN, every failure on the
pending list (the two comparator rows), its four planted faults caught, and
every drawn block's configuration (det_n, det_p, cmp, vio_div, out_stage,
predrv, lvl_up) SIGNOFF PASS. "Extracted layout" in the table's last column
means that every drawn block runs from its extracted netlist: det_n, det_p,
the three comparators and vio_div in the monitor, and out_stage, the eight
pre-drivers and the ten lvl_up (the layout section below); the blocks not
drawn (nol_gen, lvl_down, supply_ok, vddio_ok, rst_hold, dig_out, leg_gate)
and the routes between blocks are schematics with junction areas and
estimated wire loads (the kit's `cparasitic`), so signoff's table labels
every whole-circuit run "on the schematic". R7's figure
compares the real-number model (model/) with the whole circuit on
transistors at each corner; the logic rows come from Icarus and the OpenROAD
flow. Each is the worst over the five locked corners and, where the row asks,
-40 and 125 C and VDDIO 3.0 and 3.6 V. The analog (interpolated) count stands
beside each whole count, and the margin to the limit beside each figure.

| Row | Limit | Result (margin) | Where (worst) | Bench, netlist |
|---|---|---|---|---|
| function_tt / function | 1 | 1 at all 21 points (tt, and each corner at -40 and 125 C with VDDIO 3.0 and 3.6 V) | all | top, extracted layout |
| R1 ss minus ff count, N | at least 2 | 9 (8.59) - 6 (5.26) = 3, analog 3.33 (met; goal 2.5 analog met, 33% inside) | 27 C, 3.3 V | monitor, extracted layout |
| R1 ss minus ff count, P | at least 2 | 10 (9.54) - 6 (5.81) = 4, analog 3.73 (met) | 27 C, 3.3 V | monitor, extracted layout |
| R1 Ncode sf / tt / fs | sf above tt above fs | 4 / 3 / 2, counts 8 (7.31) / 7 (6.56) / 6 (5.90) (met) | 27 C, 3.3 V | monitor, extracted layout |
| R1 Pcode sf / tt / fs | sf below tt below fs | 2 / 3 / 4, counts 7 (6.57) / 8 (7.23) / 9 (8.05) (met) | 27 C, 3.3 V | monitor, extracted layout |
| R2 latch cycles | at most 16 | 14 (2 cycles inside) | slow, 125 C | monitor, extracted layout |
| D1 latch cycles (project row) | at most 15 | 14 | slow, 125 C | monitor, extracted layout |
| D1 latch cycles, both references raised by 4.2 mV | at most 16 | 15 (one cycle inside) | slow, 125 C | monitor, extracted layout |
| R3 codes over 20 mismatch samples | at most one step from nominal | 3 and 3 in every sample, no step from nominal (one step inside); analog counts 6.50 to 6.65 and 7.19 to 7.26 | tt | monitor, extracted layout |
| D2 smallest firing step | at least 17.1 mV | 21.76 mV (27% inside) | slow, 125 C | monitor, extracted layout |
| R4 compensated slew, fastest / slowest | ratio at most 1.6 | 1.718 / 1.250 V/ns = **1.374** (14% inside) at the 21 points; the model's PVT grid 1.373 at its points, 1.389 between them | fs -40 C 3.6 V / tt 125 C 3.0 V | top, extracted layout |
| R4 (printed) uncompensated | none | 2.358 / 0.874 V/ns = 2.70 | fast -40 C 3.6 V / slow 125 C 3.0 V | top, extracted layout |
| R5 slowest compensated edge | at least 1.0 V/ns | 1.250 V/ns (25% inside) at the 21 points | tt, 125 C, 3.0 V | top, extracted layout |
| R5 100 Mb/s, worst bit | at least 90% | 100% | all 21 | top, extracted layout |
| Stretch: 150 Mb/s, worst bit | at least 90% | 99.985% | slow, -40 C, 3.6 V | top, extracted layout |
| Stretch: fastest compensated edge | at most 1.6 V/ns | 1.718 V/ns (7.4% over, stretch) | fs, -40 C, 3.6 V | top, extracted layout |
| R6 monitor power detecting | at most 0.3 mW | 0.212 mW (29% inside; the plan's budget 0.15 mW exceeded by the third comparator); the logic not included: the flow's 0.094 mW for it is an estimate at the fast corner (1.32 V, -40 C) with an assumed activity, so a sum with it mixes two corners and is not R6's typical figure; the logic as a gate-level netlist of kit cells on transistors at tt keeps the two under 0.3 mW (review row E8) | tt | monitor, extracted layout; flow |
| R6 monitor current after latch | at most 1 uA | 0.55 uA | tt | monitor, extracted layout |
| R7 model against transistors, compensated slew | at most 10% | 1.10% (89% inside; tt 0.66%, slow 0.45%); the codes agree at all five corners | sf | model bench, extracted layout |
| logic bench, failed checks | 0 | 0 | | logic, Icarus |
| reset test, unknown outputs | 0 | 0 | | logic, Icarus |
| flow violations (routing DRC, antenna, unrouted) | 0 | 0 | | flow, ORFS |
| flow setup slack, slow and fast, 5% derate | at least 0 | 28.87 ns | slow | flow, ORFS |
| flow hold slack, slow and fast, 5% derate | at least 0 | 0.106 ns (the flow's hold margin 0.1 ns) | fast | flow, ORFS |
| VDDIO comparison trip (project row, E1) | 3.22 to 3.28 V | 3.234 to 3.265 V at every corner, both temperature ends and VDDIO ends (14.1 mV inside); 20 mismatch samples 3.242 to 3.252 V; drift over 2 us under 0.14 mV | slow -40 C 3.6 V / fast 125 C 3.0 V | viocmp, extracted vio_div and cmp |
| VDDIO divider read again after a 100 ns reset (project row, E6) | within 1 mV | -0.16 to -0.03 mV (84% inside) | slow 125 C 3.0 V | viocmp, extracted vio_div and cmp |

The project's own rows (budgets of the architecture plan), same run:

| Row | Limit | Result | Where |
|---|---|---|---|
| count at tt, N and P | 6 to 8 | 7 (6.56) and 8 (7.23) | tt |
| top bench's codes minus the monitor's (E3) | 0 | 0 and 0 at both points; analog counts 6.5632 - 6.5570 and 7.2352 - 7.2330 (tt), 6.4372 - 6.4312 and 6.9662 - 6.9641 (fast 125 C 3.0 V), within 0.006 against 0.1 | tt; fast, 125 C, 3.0 V |
| share fraction a at tt, det_n and det_p | within 5% of 0.254 and 0.216 | 0.2539 and 0.2160 | tt, 27 C, 3.3 V (det bench) |
| counts at every corner and temperature end | 3 to 13 | 5 to 12 | fast -40 C / slow 125 C |
| detector level A at ss / ff (det bench) | | det_n 1.116 / 1.308 V, det_p 1.475 / 1.762 V | 27 C, 3.3 V |
| nol_gen gaps | 1.0 to 3.5 ns | 1.27 to 2.99 ns; evaluation window 22.2 to 23.8 ns | fast -40 C / slow 125 C |
| comparator decision at 10 mV | at most 25 ns | 7.55 ns (70% inside) | slow 125 C, Vcm VDDIO - 1.2 V |
| comparator decision at 1 mV, share of the window | at most 50% | 35.4% (29% inside) | slow 125 C, Vcm VDDIO - 1.2 V |
| comparator kick at the decision | at most 1.5 mV | **2.24 mV, unmet** (pending; three attempts, refitted for the 10u pair) | fs 125 C, Vcm 0.6 V |
| comparator 3-sigma offset, 20 samples | at most 4.2 mV | 3.32 mV (signoff's 3sigma about the mean; 21% inside; input pair of 10u units, attempt 2); sigma 0.96 to 1.07 mV | slow, Vcm 0.6 V |
| comparator power | at most 25 uW | **30.7 uW, unmet** (pending; three attempts, out of reach) | tt, Vcm 0.6 V |
| comparator idle current, decided / precharge | at most 10 nA | 8.3 / 5.0 nA (17% inside) | tt, Vcm VDDIO - 1.2 V |
| nol_gen current stopped high / low | at most 0.01 uA | 0.6 nA | slow |
| clock edges after done | 0 | 0 | tt |
| level shifter delay / duty error (extracted lvl_up) | 1 / 0.3 ns | 0.728 / 0.009 ns | ss -40 C, 1.08 V, 3.6 V |
| supply_ok current / trip / margin | 0.2 uA / 1.08 V / 0.05 V | 0.109 uA / 0.985 V / 0.140 V | fast / sf -40 C / slow -40 C |
| vddio_ok rising trip / falling trip | at most 2.7 V / at least 1.3 V | 1.55 to 2.49 V (7.6% inside: under the 10% habit, review row B11) / 1.54 to 2.50 V (18% inside) | slow -40 C / fast 125 C |
| vddio_ok current, idle / latched | at most 0.01 uA | 0.64 / 1.04 nA (90% inside) | fast 125 C |
| shoot-through per edge (drv bench, extracted layout) | at most 3.0 pC | 0.743 pC (75% inside; 0.94 pC on the schematic with its estimated pad load, review row L4) | fast 125 C |
| power-up, both orders (extracted layout; VDDIO first starts from an operating point with VDDIO up and the main shifters set opposed): pad / VDDIO charge / first detection | 0.3 V / 300 pC / miss 0 | 7.9 mV / 128 pC (57% inside) / miss 0, all 10 runs (gear, at most 1 ns a step), from the bench's start only: with VDDIO first from no initial condition the level shifters draw a static current from VDDIO until VDD arrives, so the charge grows with VDD's lag, and the 300 pC row fails with VDD half a microsecond behind (review row F6) | slow / fast |
| power-down (VDD falls, VDDIO up, DOUT 5 MHz; extracted layout): both main legs on | at most 0.2 ns a period | 0.039 to 0.054 ns (normal edges 0.24 to 0.38 ns), all 5 runs | slow |
| power-down: VDDIO charge beyond the pad's / pad's distance from a rail | 3.0 pC / 10% | 2.25 pC (25% inside) / 0.27% | fast / fast |
| early reset (rst_n at VDDIO 0.44 V): miss seen | at least 1 | 1, codes 7 and 7 (met; vddio_ok holds the monitor in reset) | tt, order 3 |

The block rows above (comparator, nol_gen, level shifter, supply_ok,
vddio_ok, driver, power-up) are from the same run, 156f6c6's `.ci/run` (exit 0,
5101 s wall and 584.4 CPU minutes on 8 cores; every drawn block's
configuration SIGNOFF PASS, the comparator's and out_stage's layout faults
caught; signoff/ustslew.toml SIGNOFF OPEN, its four planted faults caught).
The drawn blocks alone (their own configurations, extracted layout, five
corners): out_stage's trim range (code-7 over code-0 fall rate) 2.1653 to
2.1654 against 1.95 to 2.38; the pre-drivers' turn-on 221 to 512 ps, each
inside its bounds (predrv_n1 at slow 1.4% inside, review row L1); lvl_up
0.46 to 0.84 ns at 1.08 V core and 3.6 V VDDIO against 0.39 to 0.88 ns (4%
inside at slow);
vio_div's ratio 0.3356 to 0.3377 against 0.3353 to 0.3413, 0.08% inside
its lower bound at fast (review row L8).
Every deck that counts (top, monitor, det and the model's decks) solves with
one setting, checked against a tight reference (the note "Solver setting";
`make solver-study`, run on the setting before minbreak 1 ps was added; the
setting with it moves the monitor's analog counts by under 0.0001, and the
study's reference now stops on the model bench's deck, review row E7), and the detectors are sampled at rest, 0.5 ns before
each comparator clock edge. The model's records outside CI: doc/gain_analysis.md
(`make gains`), doc/threshold_search.md (`make search`), doc/pvt_grid.md
(`make pvt-grid`, on the one setting), doc/worst_points.md (`make
worst-points`: the grid's four worst points on transistors), doc/vddio_sweep.md,
doc/crossings.md, doc/mismatch.md, doc/model_prediction.md and
doc/detector_fit.md; the datasheet's figure doc/pvt_grid.png. The full table
of a run is `build/signoff/ustslew/spec/table.md` after `make signoff`; the
datasheet (doc/datasheet.md) has the curves. What is not met stands in
`signoff/pending`, which CI prints; the project's review table is
doc/design_review.rst.

## Sign-off

The project needs the `signoff` command: it is the project's sign-off, and
only its last line SIGNOFF PASS means signed off. Each drawn block's
configuration ends in SIGNOFF PASS (DRC, LVS, extraction, its row and, for
cmp and out_stage, the planted layout fault): signoff/det_n.toml,
det_p.toml, cmp.toml, vio_div.toml, out_stage.toml, lvl_up.toml and
predrv.toml (the eight pre-drivers, one row each). signoff/ustslew.toml ends
SIGNOFF OPEN (the last CI run, of 156f6c6): every failure is on the pending
list (two comparator rows out of reach after three attempts each), so it is
not signed off. Its planted faults (det_n with one diode, det_p with a Co
unit left a dummy, the encoder's >= as >, vio_div's C2 one unit short, each
in the layout script and the schematic alike where the block is drawn) and
the drawn blocks' (the comparator's input unit swapped in signoff/cmp.toml,
one main NMOS unit of out_stage on the bit-0 trim line in
signoff/out_stage.toml) are each caught by a row: the review table's list of
planted faults says which.

## Stability and start-up

The design has no feedback amplifier and no self-biased block: the
detectors are switched-capacitor pumps driven by the clock, the comparators
are clocked with no static bias, the references come from outside, and
supply_ok is a static CMOS detector whose hysteresis is a logic feedback
with a defined state at power-up (shown by the powerup bench). So no
stability or start-up row applies.

## Using it

Two commands set up and check a fresh machine (the kit under `$PDK_ROOT`,
ngspice 45, Verilator, Icarus Verilog, KLayout, Yosys, OpenROAD with the
OpenROAD flow scripts, and `signoff` on PATH):

    make sim     # draws the monitor's core, then the whole circuit at typical (tt, 27 C, 1.2 V, 3.3 V): counts, codes, slews (about 8 min)
    make test    # builds the logic library and the model, checks the generated files, runs the project's own tests

`.ci/run` builds, runs these two commands side by side (`make sim` beside
`make test`), then `signoff run` on each configuration in signoff/ (the drawn
blocks' beside the whole circuit's), and prints signoff/pending, its wall
time and its CPU time. `make signoff` runs every check of
signoff/ustslew.toml (about 50 minutes on 8 cores, one thread a run); `make
plots` redraws the datasheet's curves from that run and the model's grid
(`make plots RUN="..." GRID_RUN="..."` names the runs in the captions). `make
model` builds the real-number model in Icarus, `make logic` runs the logic's
bench and reset test, `make flow` the OpenROAD flow. Outside CI, on the
model (results in doc/, misses too): `make predict` (the model against the
monitor bench at tt, slow and fast with both references moved one firing
step either way, about 15 minutes with JOBS=2), `make detector-fit` (the
detector's equation on the grid's samples, seconds), `make pvt-grid` (92
points of the model bench's characterisation, about 13 minutes with JOBS=7),
`make mismatch` (200 draws at tt, about 25 minutes with JOBS=7), `make
gains` (the count's gains against the code changes the drive needs, seconds)
and `make search` (the search for VREF0, c, k and the thresholds with the
VDDIO step on the grid's data, about a minute; it writes model/thresholds.txt
and so benches/thresholds.spice); `make worst-points` (the grid's four worst
points run as the whole circuit, about 10 minutes with JOBS=4); and
on transistors `make solver-study` (the benches' solver setting and others
against a tight reference at tt and slow, about 40 minutes with JOBS=2),
`make det-samples` (the count table's runs), `make crossings` and `make
vddio-sweep`.

## Reference law and thresholds

The benches generate VREF = VREF0 + c (VDDIO - 3.3 V) + k (T - 27 C) behind
10 kohm with 10 pF (benches/refs.spice), and VREFV, the VDDIO comparison's
constant 1.089 V (3.25 V times the drawn divider's ratio at tt, 0.3351), the same way. The
law and the thresholds are those that the model's search over the PVT grid
found with the VDDIO step (doc/threshold_search.md, `make search`; the gain
analysis that chose the lever, doc/gain_analysis.md and the note "Edge rate
over the whole range"); the law before was VREF0 1.076 and 1.368 V, c 0.57
and 0.72, k 0.8 and 2.2 mV/K with thresholds 7 to 13:

| Detector | VREF0 | c | k | thresholds |
|---|---|---|---|---|
| det_n (VREFN) | 1.042 V | 0.60 V/V | 1.25 mV/K | 5, 6, 7, 8, 10, 12, 13 |
| det_p (VREFP) | 1.354 V | 0.70 V/V | 2.5 mV/K | 6, 7, 8, 9, 10, 12, 13 |

At most one code step a count; with VDDIO under 3.25 V both codes one step
higher (at most 7); typical override code 3 and 3. The thresholds live in
model/thresholds.txt (written by the search); benches/gen_thresholds.py makes
benches/thresholds.spice from it.

## Bench run times (one thread each)

The top, monitor, powerup, model, det and cmp times are from the `make signoff` run of this design (eight runs side by side, with other work on the machine), the others from earlier runs as each row says.

| Bench | What | Time |
|---|---|---|
| top | whole circuit, 1.45 us, pins with 1 nH | 366 to 743 s, median 454 s (21 runs, eight side by side; 450 s at tt beside other work, 226 s on the setting before; the plan's budget 3 min is not met) |
| monitor | monitor, logic, clock gates, 1.6 us | 108 to 200 s, median 131 s (39 runs side by side; the plan's budget 1.5 min is not met) |
| powerup | whole circuit, 5.75 us (order 3: 1.95 us), one supply order | 86 to 126 s a run on gear at most 1 ns a step, 16 runs side by side |
| cmp | comparator delay, kick, power, idle | 31 s at tt |
| cmp_offset | comparator offset, one mismatch sample | 20 s at tt |
| viook | vddio_ok, 20 us of VDDIO ramps | about 45 s |
| viocmp | vio_div and its comparator, a reference ramp, a second reading after a short reset, 2.66 us | 45 to 50 s at tt (one run alone, before the second reading was added; not timed again) |
| det, nol, lvl, supok, drv | block benches | 24 (det, on the one setting), 10 to 27, 26, 5 to 13, 23 to 80 s (the higher figure measured beside other runs) |
| model | the model bench at one corner: model_mon, model_drv, the model in Icarus, model_top | 277 to 305 s in the `make signoff` run (the architecture plan's budget 6 min) |
| logic | the logic bench and reset test in Icarus | seconds |
| flow | the OpenROAD flow on one core | 86 to 96 s |

## Layout of the project

`cells/` one block a file (leaves: det_n, det_p, cmp, nol_gen, lvl_up,
lvl_down, supply_ok, vddio_ok, rst_hold, vio_div, dig_out, leg_gate,
predrv_pm/p1/p2/p4, predrv_nm/n1/n2/n4, out_stage; parents: monitor, driver,
ustslew; the logic's d_cosim wrapper logic.spice, generated by
rtl/gen_logic_spice.py); `rtl/` the logic; `benches/` decks, the figure
scripts, the logic's Icarus benches (logic_tb.sv, logic_reset_tb.sv,
logic.py) and the model bench's decks (model_mon.sp, model_drv.sp,
model_top.sp); `model/` the real-number model (ustslew_model.sv and its
one-corner runner ustslew_run.sv), the model bench (model_bench.py), the grid,
mismatch (grid.py, with their data pvt_grid.csv and mismatch.csv), the gain
analysis and the search (search.py, and the thresholds it writes), and the
count table's scripts; `flow/` the
OpenROAD flow script, its configuration and constraints; `signoff/` the
configurations, the copies of the locked limits and the pending list;
`tests/` the project's tests, cases and planted faults; `doc/` datasheet,
count table, grid, mismatch and search records, review table, design notes
and plots.

## Layout

Short KLayout scripts draw the monitor's core and the driver from the kit's
device PCells with explicit placement and wires (layout/kit.py holds the
drawing helpers they share): layout/draw.py det_n, det_p and cmp (Cp and Co
units common-centroid with dummy units, the diode pairs side by side, the
comparator's input pair interdigitated and each cross-coupled pair
common-centroid with dummies); layout/vio_div.py the VDDIO divider (23 MIM
units point-symmetric inside a ring of dummies); layout/out_stage.py the
output stage (every leg's units interleaved along one pad bus in common
centroid, guard rings round the NMOS and PMOS rows and a collector ring
between them, the pad bus and straps sized for the 43 mA peak by the kit's
current-density rule); layout/predrv.py the eight pre-drivers from one
drawing function sized by the leg's weight, each rsil folded once;
layout/lvl_up.py the level shifter (pull-down pair and cross-coupled pair
each matched with dummies). `make layout` writes build/layout/*.gds; GDS is
not committed. Each drawn block has its own configuration of kind analog
(signoff/det_n.toml, det_p.toml, cmp.toml, vio_div.toml, out_stage.toml,
lvl_up.toml, and predrv.toml for the eight pre-drivers, one row each) with
DRC, LVS and extraction; the benches of signoff/ustslew.toml simulate the
extracted netlists.

Areas (bounding boxes, the datasheet's Layout section): the monitor's drawn
core (det_n, det_p, three comparators, vio_div) 35,626 um2; the driver's
drawn blocks (out_stage 2,242 um2, the eight pre-drivers 10,519 um2, eight
lvl_up of 370 um2) 15,721 um2. The blocks are not assembled; nol_gen,
lvl_down, supply_ok, vddio_ok, rst_hold, dig_out and leg_gate are schematics
with estimated wire loads, and so are the routes between blocks.

![det_n](doc/det_n_layout.png) ![det_p](doc/det_p_layout.png) ![cmp](doc/cmp_layout.png)
![out_stage](doc/out_stage_layout.png) ![predrv_n4](doc/predrv_n4_layout.png)
![lvl_up](doc/lvl_up_layout.png) ![vio_div](doc/vio_div_layout.png)

## What was run and what was not

Run for this version: the clean-clone `.ci/run` of 156f6c6 (the driver and
the divider drawn; green, 5101 s and 584.4 CPU minutes, with a read-only
../shared beside it; the figures above) and of 998db3a (before the drain
stacks of review row L6; green, 4667 s and 531.1 CPU minutes), after each drawn block's own
configuration while it was drawn; bench viocmp at tt (-40 and 125 C, VDDIO
3.0 and 3.6 V) before and after vrefv moved to 1.089 V, and on a patched
copy with the divider's planted fault; bench drv at the five corners on the
schematic (`signoff sim --schematic`) and extracted (review row L4); bench
predrv_alone at the five corners on the schematic and drawn (the note
"Pre-driver layout"); `make test`. Earlier, on the schematic driver and
divider: `make pvt-grid` on the one solver setting (92 points; two run again
on their own after a stop, the note "Solver setting"), `make gains`, `make
search`, `make worst-points` (four points, bench top), `make vddio-sweep`,
`make crossings` (41 of 42 runs; viook at one crossing refused, script
mended after, not run again) and `make mismatch` (their records in doc/ say
what ran and what missed), all on the divider before its resizing and the
setting before minbreak; the clean-clone `.ci/run` of ce269d2 (red: four
stops at clock edges, review row E7), of a831141 and of 9eeb0f0 (green);
`make det-samples` on 9eeb0f0 (47 det runs; doc/count_table.md).

Not run: `make predict`; `make solver-study` on the setting with minbreak
(its reference stops, review row E7); the model's grid and the records that
read it (doc/pvt_grid.md, doc/worst_points.md, doc/vddio_sweep.md,
doc/crossings.md, doc/mismatch.md, doc/count_table.md) on the drawn driver
and divider and on vrefv 1.089 V: their figures are from the schematic
blocks; the driver's blocks not drawn (leg_gate, dig_out) and the driver's
blocks assembled with their routes.
