ustslew: design review table
============================

The project's one review table. It holds every case of the ustslew design
review of the plan (F1 to F9), the two cases of the plan's second review, the
review of the built circuit (D1 to D6), the cases found while building
(B1 to B14), the review of the second landing (E1 to E9) and the review of
the drawn driver (L1 to L8). For each: the failing case, its severity, the
fix or the reason there is none, the test or run that covers it, and its
state at this commit.

Severity: **high**, a locked requirement of the specification fails in the
product; **medium**, a budget of the architecture plan or a margin fails, or
a requirement holds with no margin; **low**, a figure or a document is wrong
but the product is not.

"The signoff run" is ``signoff run signoff/ustslew.toml`` of this commit (the
README's table gives its figures and says which are schematic and which
extracted layout). Rows still unmet stand in ``signoff/pending`` with their
reasons; CI prints it.

The plan's review (F1 to F9)
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 24 14

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - F1
     - The slow corner runs out of counts (ss, 3.0 V, 125 C): the count
       reaches 15, no comparator fires.
     - high (R2)
     - Reference law with a VDDIO and a temperature term, VREF = VREF0 +
       c (VDDIO - 3.3 V) + k (T - 27 C), fitted on the detector bench's
       sampled runs of the drawn detectors; counts 3 to 13 everywhere; the
       start latency cut to 2 cycles (D1).
     - Locked ``latch`` row and the project's ``latch_margin``,
       ``n_count_range``, ``p_count_range`` (monitor bench, every corner,
       -40 and 125 C); the count table (made by model/count_table.py); the
       crossings (the crossings record, made by ``make crossings``).
     - met (signoff run)
   * - F2
     - det_p's ss-ff spread too small for R1 (wells on the sources).
     - high (R1)
     - det_p's n-wells on vddio, wide diodes (30u/1u, ng 6), Cp:Co 3:9.
     - Locked goals ``n_count_spread``, ``p_count_spread``; the project's
       analog-count rows (monitor bench, ss and ff at 27 C, 3.3 V); the
       ``det_level_p`` row (det bench, A at ss and ff).
     - met (signoff run)
   * - F3
     - The logic keeps clocking after latch, unseen by the idle figure.
     - high (R6)
     - Both clocks through the kit's sg13g2_lgcp_1 as transistors, enable
       = !done.
     - Locked ``idle_current``; the project's ``clock_edges_after_done``
       (monitor bench, tt). The logic's own switching: the flow's
       estimate (E8).
     - met
   * - F4
     - Reset leaves codes unknown and the comparators' latches stale.
     - high (R2, logic)
     - Codes 7 at reset, fired flags and done cleared, a report before count
       2 is a miss, the counter saturates at 15, done sticky; det_rst clears
       each comparator's SR latch.
     - Monitor bench (a second detection after a reset mid-count); top bench
       (the first after power-up); locked ``logic_reset`` (Icarus) not built.
     - met on transistors; ``logic_reset`` pending
   * - F5
     - A stopped clock parks in phi1 with a DC path through the detectors.
     - medium (R6)
     - nol_gen's rst forces phi1 = phi2 = 0 and cmp_clk to precharge.
     - The project's ``nol_stopped_high``, ``nol_stopped_low`` (nol bench,
       every corner); locked ``idle_current``.
     - met (signoff run)
   * - F6
     - Power-up in either supply order: every level shifter undefined with
       VDD at 0 (crowbar, pad at mid-level).
     - high (pad, VDDIO current)
     - supply_ok on VDDIO holds every pre-driver off and, through rst_hold,
       the detectors in reset while VDD is absent.
     - The project's ``powerup_pad``, ``powerup_charge``, ``powerup_valid``
       (powerup bench, orders 1 and 2, every corner; order 1 from an
       operating point, VDDIO up, main shifters opposed);
       ``supply_ok_trip``, ``supply_ok_margin``, ``supply_ok_current``
       (supok bench).
     - met from the bench's start; VDDIO first from no initial condition:
       static shifter current until VDD, ``powerup_charge`` fails with VDD
       0.5 us behind (no specification limit; circuit kept)
   * - F7
     - Quantisation and rsil use up the 1.6 window.
     - high (R4)
     - rsil only in the turn-on path; M = 4 L from this driver's own
       uncompensated spread; code steps at most 25% (D3); the fast end at
       counts 3 or more.
     - Locked ``slew_ratio`` goal, ``slowest_edge``, ``fastest_edge`` (top
       bench, every corner, -40 and 125 C); the printed uncompensated ratio;
       the driver bench.
     - met (signoff run)
   * - F8
     - Shoot-through with rsil at the pre-driver output.
     - medium (F8 budget 3.3 pC)
     - Asymmetric pre-drivers at VDDIO, strong turn-off, rsil in the turn-on
       path only.
     - The project's ``driver_crowbar`` (drv bench, every corner, -40 and
       125 C).
     - met (signoff run)
   * - F9
     - CI time had no budget.
     - medium (F9 budget 30 min)
     - One thread a run; 12-bit patterns; bench run times recorded; the
       monitor and powerup benches without the pins' 1 nH (B6); the
       comparator's mismatch runs on a bench of their own.
     - .ci/run prints each configuration's wall time and the total; the
       README's bench run times.
     - see the README (CI wall time)

The plan's second review
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 24 14

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - S1
     - rst_n released before VDDIO is up (VDD up first): the plan expected
       a time-out, codes 7 and 7, with nothing to tell the system.
     - medium (a use the datasheet forbids)
     - The datasheet: rst_n low until VDD, VDDIO, VREFN and VREFP are in
       range; the logic's ``miss`` output. On the first-cut comparator the
       powerup bench (order 3, tt) gave done 1, codes 7 and 7, miss 1. The
       two-stage comparator reported on the VDDIO ramp instead (B5); with
       vddio_ok holding the monitor in reset, order 3 gives codes 7 and 7,
       miss 1 again (tt, slow, fast).
     - The project's ``powerup_early_reset`` (powerup bench, order 3, tt).
     - met in the runs of the note "vddio_ok: the early-reset miss" (not
       yet in a whole signoff run): see B5
   * - S2
     - vdd_ok may enable the pre-drivers before the level shifters follow
       their inputs.
     - high (crowbar)
     - supply_ok trips above the VDD at which every lvl_up follows, and
       below 1.08 V, at every corner.
     - The project's ``supply_ok_trip``, ``supply_ok_margin`` (supok bench,
       every corner, -40 and 125 C); ``powerup_pad``, ``powerup_charge``
       (powerup bench, order 1).
     - met (signoff run)

The review of the built circuit (D1 to D6)
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 24 14

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - D1
     - R2 at its limit: the slow corner at 125 C latched in 16 cycles; a
       reference 21 mV higher gave 17.
     - high (R2, no margin)
     - Start latency from 3 to 2 cycles (det_rst = !sync1 || done, the
       counter counts from sync1); the law's slope and the slow end's count
       from the detectors of attempt 2 (the note "R1: sf and fs against tt", Attempt 2); reference
       tolerance in the datasheet.
     - The project's ``latch_margin`` (at most 15, monitor bench, every
       corner, -40 and 125 C) and ``latch_offset`` (at most 16 with both
       references raised by the comparator's 3-sigma bound, 4.2 mV, slow
       corner, -40 and 125 C, the bench parameter dvref).
     - met (signoff run)
   * - D2
     - The comparator's offset budget was checked against a 100 mV step; the
       firing step is 25 mV at slow, 125 C.
     - high (R3)
     - Budget: 3-sigma offset plus kick under a third of the smallest firing
       step. A two-stage comparator (integrating PMOS preamplifier of 8 units
       of 10u/1u a side, StrongARM-type NMOS latch, tail cut after the
       decision, kick compensation): offset sigma 0.96 to 1.07 mV extracted
       (1.33 to 1.47 mV with 5u units). The
       specification names StrongARM comparators: the latch stage is one,
       the preamplifier is added (B1).
     - The project's ``cmp_offset_3sigma`` (cmp_offset bench, 20 mismatch
       samples at tt and slow, both ends of the input range, at most
       4.2 mV), ``cmp_kick_dec`` (cmp bench, at most 1.5 mV) and
       ``firing_step`` (monitor bench, at least 3 x (4.2 + 1.5) = 17.1 mV,
       every corner, -40 and 125 C); the monitor prints the firing step
       beside each count.
     - firing step and offset met; kick unmet on the extracted block (B2)
   * - D3
     - Thresholds 6, 7, 7, 8, ... gave two code steps to one count (40% in
       PMOS drive); compensated slew jumped 30% for 0.1 V of VDDIO at tt,
       -40 C.
     - high (R4)
     - Strictly rising thresholds 7 to 13 on both sides (one code step a
       count; benches/gen_thresholds.py refuses a repeat); PMOS main leg
       4.4 L so that each code step is at most 22.7% of drive; NMOS unit
       3.4 um.
     - ``make vddio-sweep`` (tt, -40 C, VDDIO 3.0 to 3.6 V in 0.1 V steps,
       top bench), recorded in the VDDIO sweep record (made by ``make vddio-sweep``); gen_thresholds' test.
     - met: one code (1 and 1, counts 7 and 7, analog 6.72 to 6.80 and 6.55
       to 6.90) at every VDDIO from 3.0 to 3.6 V; the compensated rise moves
       5.2 to 6.4% and the fall 3.9 to 5.0% a 0.1 V step, VDDIO's own effect
       on the driver (the VDDIO sweep record, ``make vddio-sweep`` at commit
       9801a20's design)
   * - D4
     - nol_gen's gaps 6 to 10 ns; the comparator's row allowed 25 ns against
       a 15 ns window.
     - medium (R2 margin)
     - Delay lines of two inverters (0.6u/0.3u, L 2.2u): gaps 1.3 to 3.0 ns,
       window 22.2 to 23.8 ns. The comparator's decision is judged against
       the window nol_gen gives in the same run.
     - The project's ``nol_gap_min`` (at least 1.0 ns), ``nol_gap_max`` (at
       most 3.5 ns) (nol bench, every corner, -40 and 125 C); ``cmp_decide``
       (decision at 1 mV at most 50% of the window, cmp bench, every corner,
       -40 and 125 C, both ends of the input range); the count table refitted.
     - met (signoff run)
   * - D5
     - R1's spread of 3 rested on sub-millivolt margins; analog spreads 2.08
       and 1.97.
     - high (R1, no margin)
     - Detectors of attempt 2 (det_n 8u/1u diodes, Cp:Co 4:10; det_p 30u/1u,
       3:9), the law refitted, VREF0 placing tt between whole counts; the
       analog count printed beside each whole count.
     - The project's ``n_count_analog_*``, ``p_count_analog_*`` rows and the
       goals ``n_count_spread_analog``, ``p_count_spread_analog`` (at least
       2.5, monitor bench, extracted detectors); the monitor at the two
       passives-against-transistors crossings (the crossings record, made by ``make crossings``).
     - met (signoff run); at the crossings (``make crossings``), 27 C,
       3.3 V: ss with bcs passives counts 10 and 10 (analog 9.36 to 9.51
       and 9.18 to 9.27), ff with wcs passives 7 and 7 (6.09 to 6.16 and
       6.22 to 6.27): spread 3, analog 3.2 and 2.9
   * - D6
     - Power-down of VDD with VDDIO up not shown.
     - high (pad, crowbar)
     - None needed in the circuit: supply_ok disables the pre-drivers before
       the level shifters stop following.
     - powerup bench order 4 (VDD falls 1.2 V to 0 over 4 us, DOUT at
       5 MHz, rst_n low so that every leg is selected): the project's
       ``powerdown_overlap`` (both main legs on together, at most 0.2 ns a
       period), ``powerdown_charge`` (at most 3.0 pC a period beyond the
       pad's charge), ``powerdown_pad`` (pad within 10% of a rail once VDD is
       gone), every corner.
     - met (signoff run)

Cases found while building (B1 to B14)
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 24 14

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - B1
     - A one-stage StrongARM meeting D2's offset (40 um2 pair a side) kicked
       its inputs by 40 to 200 mV and drew 60 to 160 uW.
     - high (R3, R6)
     - The two-stage comparator above (the notes "cmp: power of a large input
       pair", "cmp: kickback at the decision", "cmp: input offset under mismatch"). This departs from the
       specification's "StrongARM comparators": the decision is a
       StrongARM-type latch behind a clocked preamplifier. Open question
       for the specification's owner.
     - The cmp rows; signoff/cmp.toml (DRC, LVS, ``cmp_alone_delay``).
     - built; the wording is for the specification's owner
   * - B2
     - Extracted, the comparator's kick at the decision was 2.15 mV at
       most (fast, 125 C, Vcm 0.6 V) against the 1.5 mV row, and its
       3-sigma offset 4.60 mV (about the mean; 4.68 mV in CI) against
       4.2 mV, with an input pair of 5u units.
     - medium (the D2 budget held: 3 x (4.68 + 2.15) = 20.5 mV under the
       smallest firing step of 21.3 mV, 4% inside; the rows did not)
     - Three attempts (the note "cmp layout", Kick at the decision on the drawn block): the schematic's sizes
       2.66 mV, neutralising capacitors 2.55 mV, sizes fitted on the
       extracted block 2.03 mV in scratch, 2.15 mV in the signoff run (in the
       design). The rising and falling decisions differ by up to 3.2 mV:
       out of reach by sizing. Offset attempts 2 and 3 (the note "cmp
       layout", Offset under mismatch: attempts 2 and 3): the pair twice as
       wide took sigma from 1.34 to 0.97 mV (40 samples) and, with the
       compensation refitted (XMD 2.2u, XVC 0.5u), left the kick where it
       was; stage 2's inputs twice as wide gave nothing more. Built: 10u
       units; on the drawn block 3-sigma offset 3.00 to 3.32 mV, kick
       2.24 mV (fs, 125 C, Vcm 0.6 V), budget 3 x (3.32 + 2.24) = 16.7 mV
       against a smallest firing step of 21.7 mV (23% inside; slow, 125 C,
       with VREF0 refitted for the larger pair, the .ci/run of 3f7afc0).
     - ``cmp_kick_dec`` (cmp bench); ``cmp_offset_3sigma`` (cmp_offset
       bench).
     - offset met; kick unmet after three attempts (pending)
   * - B3
     - Extracted, the comparator draws 29.2 uW at tt (Vcm 0.6 V) against the
       25 uW row (30.7 uW with the 10u pair); the monitor's detect power is
       0.158 mW against the plan's 0.15 mW (the locked row, 0.3 mW, is met).
     - medium (a budget)
     - None built. Attempts 2 and 3 in scratch copies of the extracted
       netlist (the note "cmp layout", Power: attempts 2 and 3): the digital
       part narrower 26.5 uW, and with the switching wiring cut to 60%
       25.15 uW. 25 uW at 20 MHz from 3.3 V is 115 fF switched full swing,
       about what stage 2, its buffers and the SR latch switch alone: out of
       reach without another topology.
     - ``cmp_power`` (cmp bench, tt); locked ``detect_power`` (monitor).
     - unmet after three attempts (pending)
   * - B4
     - Extracted, the comparator's m1 and m2 carried each decision into the
       next (hysteresis -2 mV, out toggling on a slow ramp); the first cut
       decided the wrong way (clk beside q).
     - high (R3)
     - vss shields between matched tracks, matched track lengths
       (the note "cmp layout").
     - signoff/cmp.toml ``cmp_alone_delay`` (each input level held for two
       evaluations); the cmp rows on the extracted block.
     - met
   * - B5
     - rst_n released at VDDIO 0.44 V (VDD up): the comparators' SR latches,
       never cleared below about 0.45 V of VDDIO, reach the logic through the
       level-downs at 0.62 to 0.92 V of VDDIO (tt: 0.78 V) and codes 1 and 1
       latch with miss low.
     - medium (a use the datasheet forbids; the system does not see it)
     - vddio_ok (cells/vddio_ok.spice): vio_ok low until VDDIO has been
       seen above 1.55 to 2.49 V (every corner, -40 and 125 C) since
       det_rst's release; rst_hold a NAND3 of det_rst, vdd_ok and vio_ok.
       A latched sample: only leakage after it and while det_rst is high
       (at most 1.04 nA); the release comes 1.0 to 2.8 ns after det_rst
       (analog counts at tt +0.013 and +0.015, detect power +1.7 uW) (the
       note "vddio_ok: the early-reset miss").
     - ``powerup_early_reset`` (powerup bench, order 3, tt; run also at slow
       and fast); ``vddio_ok_trip``, ``vddio_ok_floor``,
       ``vddio_ok_idle_current``, ``vddio_ok_held_current`` (viook bench,
       every corner, -40 and 125 C).
     - met in the runs of the note (not yet in a whole signoff run)
   * - B6
     - With the drawn blocks extracted, one monitor run took 211 s and one
       powerup run 175 s; the rows' 38 and 16 runs did not fit CI.
     - medium (F9)
     - The pins' 1 nH left to the top bench (the note "Monitor bench: 300 ns took 112 s", The package inductance):
       68 s and 82 s, counts moved by 0.006.
     - The README's bench run times; .ci/run's wall time.
     - built
   * - B7
     - The tt count is 8 on both detectors (analog 7.18 and 7.41 on the
       schematic comparator), the top of the plan's 6 to 8 budget.
     - medium (a budget at its limit)
     - None: the search of attempt 2 found no law with tt at 7 or less that
       keeps both of det_p's one-sided margins above zero (best -0.03 count);
       the analog counts sit 0.6 count inside the budget.
     - The project's ``n_count_tt``, ``p_count_tt`` and the analog rows at tt
       (monitor bench).
     - at the limit, recorded
   * - B8
     - About one comparator-bench run in a hundred (with the extracted
       comparator) stopped with "timestep too small": at a step in which the
       output latch flips, the Newton iteration with ngspice's default
       solver ran away, the next tries started from its last iterate, and
       the kit's PSP model returned NaN there. CI was red for it twice.
     - high (CI red; rows without a value)
     - KLU as the solver in the cmp, cmp_offset, cmp_alone and det benches (the
       note "cmp: the comparator bench under mismatch, its run time and its
       idle figures", last section): 0 of 140 stress runs stopped against
       19 of 140, and 0 of 264 across all 22 cmp cases (2 of 264 with the default
       solver). Not removed: 2 of about 520 scratch runs of resized
       comparators stopped so with KLU (the note "cmp layout"), and the
       .ci/run of 3f7afc0 (10u comparator, vddio_ok) was red for two
       powerup runs stopped the same way as VDD passed supply_ok's trip
       (fast, order 1; tt, order 4); at most 1 ns a step in the powerup
       deck (2 ns before) ran them through, reltol 1e-4 and trtol 1 did
       not. A step limit moves the steps; the runaway itself stays: with
       the measures below, 2 ns ran the rows' 16 runs, but stopped 1 of 20
       runs of fast, order 1 with the VDD ramp moved in 53 ps steps (2 of 10
       at 2.5 ns, none of 20 at 1 ns), so the deck keeps 1 ns (the note
       "Power-up bench", Two runs stopped as VDD passed supply_ok's trip).
       The model bench's characterisation deck (four comparators, gear)
       stopped so at its supply's nodes in about one run in twelve (the package's
       1 nH, then 0.5 ohm with 200 pF); fed from the ramping source itself,
       the 7 decks that had stopped ran (the note "Model bench"). The
       powerup deck stopped once more (slow, order 4) in the .ci/run of
       9a59ade; its measures' par() expressions, which ngspice solves as
       nodes, held step functions scaled by 1e9 and 1e12; with the
       measures reading the solved vectors and smooth expressions where
       one is needed, all 20 powerup runs finished (the note "Power-up
       bench").
     - The stress sets in that note; .ci/run on a clean clone.
     - open (the rate is lowered, not zero)
   * - B9
     - The crossings (``make crossings``: each block's shortest bench once at
       ss -40 C with core 1.08 V and VDDIO 3.0 V; ff 125 C, 1.08 V, 3.0 V; ss
       -40 C, 1.08 V, 3.6 V; ss with bcs passives; ff with wcs passives):
       every run finished and every block works. Rows missed there: the
       comparator's power (25.3 to 36.7 uW) and its decided idle current
       (10.9 nA at ff 125 C, 3.0 V), both rows the specification states at
       typical; ``cmp_kick_dec`` (1.63 to 2.13 mV, unmet everywhere, B2); the
       tt-only count rows at other corners.
     - low (no row applies there beyond B2 and B3)
     - None beyond B2 and B3; the record keeps each figure.
     - The crossings record (made by ``make crossings``).
     - recorded
   * - B10
     - CI's wall time on 8 cores: 1383, 1537, 1640, 1698, 1894, 1457,
       1610, 1687, 1655 and 1674 s in ten ``.ci/run`` runs, then 1765 s
       in the run of 14096e2 (35 s inside the budget) and 1924 s in that of
       e3d0461 (the same benches; 124 s over the budget, the signoff run
       1848 s); the fifth (commit db5f7d3, the same work as
       the 1537 s run, 223 against 186 CPU minutes) was over the 30-minute
       budget. The runs of 9a59ade and 14096e2 add the model bench (five
       runs of 4.2 to 4.6 minutes), the logic bench and the flow (about 1.5
       minutes on one core), a det run at tt and the det_p fault.
     - medium (a budget; CI still passes, but over 30 minutes in the last run)
     - None yet: the signoff run's benches take about 210 CPU minutes; fewer
       or shorter comparator and powerup runs, and the model bench's whole
       circuit run (model_top, about 3 minutes of its 4.4), are the
       levers.
     - The README's CI paragraph; ``.ci/run``'s wall time. Carried on as E5.
     - open (E5)
   * - B11
     - vddio_ok's rising trip is 2.494 V at the slow corner, -40 C, against
       its 2.7 V row: 7.6% inside, under the project's habit of 10% (the
       trip is 0.5 V under the lowest VDDIO of 3.0 V, 17%).
     - low (a margin; the row and the function hold)
     - None yet: a shorter sense PMOS lowers every trip (lengths 1.1u and
       1.25u gave trips 0.10 to 0.14 V apart in the first cut's sweeps,
       cells/vddio_ok.spice), and brings the floor row (1.3 V, now 1.54 V
       at fast 125 C) as much closer; not run.
     - ``vddio_ok_trip`` (viook bench, every corner, -40 and 125 C).
     - open
   * - B12
     - The model bench's first cut: a least-squares fit of each detector to
       v_k = A (1 - (1 - a)^k) put the slow corner's P count one share early
       (model pcode 5, transistors 6): slew_error_pct 9.93%, R7 met at its
       limit. The curve misses the simulated outputs by up to 13 mV along
       the shares; on the count table's 90 points the same fit missed 4 whole
       counts.
     - high (R7 at its limit)
     - a and A fitted through the two shares that bracket the comparator's
       threshold, where the count is decided; the curve's rms error over the
       other shares printed beside (the note "Model bench", 1).
     - ``model_agreement`` (model bench, five corners).
     - fixed
   * - B13
     - The solver moves the detectors' outputs and the comparator's trip
       point: about 5 mV higher outputs with gear than with trap; the N trip
       point at tt -4.2 mV with trap and reltol 1e-3, +2.6 mV with gear. The
       monitor bench and the model's characterisation solve with gear, the
       top bench and the model bench's whole-circuit run with trap (the
       characterisation deck stopped on trap at three of five corners). A
       count whose decisive share lies within a few mV of the trip point is
       decided by the solver.
     - medium (a count at a knife edge is not a measurement)
     - None in the benches. The reference law is chosen by the model's
       search so that the decisive share lies at least 4.5 mV from the trip
       point at the model bench's corners and R1's points (5.8 mV with the
       law taken); the other locked points are not held so (sf 125 C's N
       share 0.4 mV on the model).
     - doc/threshold_search.md; the note "Model bench", 3. Closed by E3:
       the kick in the edge samples, one setting in every counting deck.
     - fixed (E3)
   * - B14
     - Over the whole PVT box the compensation does not hold R4 and R5 on
       the model: over 92 points (five processes, -40 to 125 C, VDDIO 3.0 to
       3.6 V, core 1.08 and 1.32 V, and the crossed passives) the
       compensated slew spans 0.881 to 1.598 V/ns, ratio 1.813, and seven
       points (ff and fs at 3.0 V) lie under 1.0 V/ns. The locked corners
       pair slow silicon with low VDDIO and fast with high; the crossings (ff
       at 3.0 V, ss at 3.6 V) get too few and too many legs, since the
       count's VDDIO term does not follow the drive's.
     - high (R4 and R5 outside the locked corners; the locked rows are met)
     - Attempt 1, the model's search over VREF0, c, k and the thresholds
       with every budget held: 1.813 (the law taken). Attempt 2, the same
       without R1's 2.5-count spread at the crossed passives: 1.615, and
       the spread there falls under 2.5. Attempt 3, the same with the first
       share over the trip point held 4.5 mV clear at the model bench's
       corners rather than 7 mV: 1.499 (slowest edge 0.999 V/ns), with fs's
       det_n share 4.5 mV over its trip point, which the whole-circuit run
       (trap) reads about 5 mV lower, so R7 could read the other code there;
       not taken. Not out of reach by analysis: that law with a solver the
       whole-circuit run shares, or a code offset from VDDIO, or a wider
       trim range, are the levers; none is built.
     - doc/pvt_grid.md and doc/threshold_search.md (``make pvt-grid``,
       ``make search``); listed in signoff/pending.
     - open

The review of the second landing (E1 to E9)
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 24 14

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - E1
     - The edge rate holds only at the locked corners, which pair slow
       silicon with low VDDIO and fast with high: on transistors, ff at
       125 C with VDDIO 3.0 V gives 0.887 V/ns (R5's 1.0 V/ns missed) and ss
       at -40 C with 3.6 V about 1.6 V/ns, 1.8 to 1; the model's grid said
       so (1.813). The count hardly sees VDDIO, process is over-corrected,
       the code range is misplaced.
     - high (R4 and R5 inside the product's range)
     - The locked limits run ``function``, R4, R5, the swings and the
       uncompensated pair at every corner, both temperature ends and both
       VDDIO ends. The gain analysis on the model's grid (doc/gain_analysis.md,
       the note "Edge rate over the whole range": from 3.0 to 3.6 V the count
       moved -0.93 where the drive needs -2.47 codes; ss minus ff 4.02 and 3.93
       counts where it needs 1.98 and 2.93; -40 to 125 C +1.35 against +2.27)
       pointed to a VDDIO term the count does not carry: a capacitive VDDIO
       divider and a third comparator against VREFV (cells/vio_div.spice,
       bench viocmp) add one code step to both codes under 3.25 V; the law
       (k 1.25 and 2.5 mV/K) and uneven thresholds (5 6 7 8 10 12 13 and
       6 7 8 9 10 12 13) from the search with it (doc/threshold_search.md).
       The law and thresholds alone reach 1.542 on the grid; with the step
       1.398 in the search, and the grid table 1.373 at the characterised
       points and 1.389 between them (slowest 1.239 V/ns). Finer resolution
       (about 1.32 estimated) was not built.
     - The clean-clone ``.ci/run`` of 9eeb0f0: at all 21 top points
       1.251 to 1.720 V/ns, ratio 1.374 (14% inside 1.6), every point over
       1.0 V/ns by 25% or more; the grid's four worst points on transistors
       1.427 to 1.724 V/ns (doc/worst_points.md); the VDDIO sweep
       (doc/vddio_sweep.md).
     - fixed (on the model and at all 21 transistor points in CI)
   * - E2
     - The model's agreement was fitted, not predicted: a and A went through
       the two shares that bracket the threshold, so at the committed law
       the model's count equalled the characterised detector's by
       construction.
     - medium (the design is chosen on the model)
     - a and A fitted by least squares over shares 1 to the first over the
       threshold, rms printed: one curve A (1 - (1 - a)^k) left up to 15 mV
       at slow's deciding share and counted det_n one share late there (R7
       8.28%, codes 7/6 against 6/6; 27 of the grid's 184 detector counts
       one late). The samples showed each step a growing share of the one
       before: Cp's level at the end of phi1 rises with where it starts. The
       detector's equation is now v <- v + a (A - v)^2 / (vsq + A - v)
       (square-law diodes charging Cp in a fixed phi1; vsq = 0 gives the old
       curve), fitted over the same shares: rms 0.03 to 0.29 mV at the five
       corners, codes equal at all five, 1 of the grid's 184 counts off (the
       model's constant reference, 0.4 mV at ff_wcs). ``make predict``: the
       model against the monitor bench at tt, slow and fast with both
       references moved one firing step up and down and at the committed
       law, 9 points, no miss (the note "Model bench", 5 and 6).
     - ``model_agreement`` (R7, model bench, five corners); doc/model_prediction.md
       (``make predict``); doc/detector_fit.md (``make detector-fit``).
     - fixed
   * - E3
     - Counts depended on the integration method: the detectors' outputs
       read about 5 mV higher with gear than with trap and the N trip point
       moved by several mV (B13); the monitor bench (gear) gave R1 to R3,
       the top bench (trap) R4 and R5.
     - medium (a count at a knife edge is not a measurement)
     - The 5 mV was the sample at the comparator's clock edge, on the
       kick's slope, which each solver's steps read differently; the
       outputs are now sampled 0.5 ns before the edge, at rest. One setting
       in every deck that counts (top, monitor, det and the model's decks):
       trapezoidal, reltol 1e-3, chgtol 1e-16, KLU, 1 Tohm shunts, at most
       1 ns a step; the study against a tight reference (note "Solver
       setting") puts its shares and trip points within 0.5 mV at tt and at
       the slow corner. The top bench's codes equal the monitor's at tt and
       at fast, 125 C, 3.0 V (goals), their analog counts within 0.1.
     - The goals ``ncode_top_minus_monitor_*``, ``pcode_top_minus_monitor_*``
       and ``*_analog_top_minus_monitor_*``; ``make solver-study``;
       tests/test_figures.py (a planted kick at the edge is not sampled).
     - fixed (signoff run)
   * - E4
     - Records from an older design: the crossings and the VDDIO sweep
       (5u comparator, older law), the count table recomputed from old
       samples, the README's figures from a CI run before the last change
       to the scripts that measure them.
     - low (records; the product is not changed)
     - The README's and the datasheet's figures come from the clean-clone
       ``.ci/run`` named in the README; the count table's samples were run
       again on this design and setting (``make det-samples``). Not rerun:
       ``make crossings``, ``make vddio-sweep`` and the mismatch draws, which
       belong to the design that holds the edge rate over the whole range
       (E1); both scripts also read signoff's shortened summary line
       (benches/crossings.py for its "Figures:" lines), which run_sim.py no
       longer does.
     - doc/count_table.md; the README's CI paragraph. On the design with the
       VDDIO step: ``make crossings`` (with viook and viocmp, and the benches
       not run there listed), ``make vddio-sweep`` and ``make mismatch`` run
       again, the first two scripts reading their run folders (crossings:
       41 of 42 runs; viook at the fast corner hot with low supplies was
       refused, the script having set a core voltage that its deck does not
       use; the script now leaves it out, not run again); the count
       table remade with this law from the samples of the one setting (the
       detectors did not change; ``make det-samples`` not run again).
     - fixed (records of this design)
   * - E5
     - CI time: ``.ci/run`` took 1432 s on a quiet machine and 1765 to
       1924 s on a loaded one, about 170 CPU minutes; the extended rows add
       ten top runs.
     - medium (a budget)
     - ``.ci/run`` prints its CPU minutes beside its wall time; ``make sim``
       runs beside ``make test`` and the drawn blocks' configurations beside
       the whole circuit's; the top and monitor benches release reset 150 ns
       earlier (7% of the time points); the powerup runs keep their 1 ns step (a 2 ns step saved about 14% but stopped 1 of 20 shifted fast, order 1 ramps) and order 3 ends once its detection has ended (about 5% of the 16 runs' time).
       The one solver setting doubles the top bench's time (450 s against 226 s at tt on a loaded machine) and the extended rows add ten top runs: the signoff run of signoff/ustslew.toml took 49.7 minutes and 311 CPU minutes on this machine beside other work, and the clean-clone ``.ci/run`` of 14291c9 3176 s (52.9 minutes) and 362.1 CPU minutes, green. Not met: within 25 minutes (pending item ci_time_25_minutes). On a machine of 2 cores the same work would pass CI's 120 minutes.
       The clean-clone ``.ci/run`` of ce269d2 (with bench viocmp's 41 runs)
       took 4754 s and 536.1 CPU minutes; of a831141 5523 s and 590.0 CPU
       minutes beside other runs; of 9eeb0f0 4845 s and 546.8 CPU minutes; of
       998db3a (the driver and divider drawn, seven drawn blocks'
       configurations) 4667 s and 531.1 CPU minutes; of 156f6c6 5101 s and
       584.4 CPU minutes.
     - ``.ci/run``'s last line.
     - open (over the budget)
   * - E6
     - The VDDIO comparison in the whole circuit trips above 3.28 V at the
       fast corner, -40 C (the logic took the VDDIO step at 3.28 V on bench
       top, doc/worst_points.md), and above 3.30 V at 125 C: in the CI runs
       of ce269d2 and a831141 the monitor bench at tt, sf and fs, 125 C,
       VDDIO 3.3 V took the step (vio_lo 1), where its block bench trips at
       3.24 to 3.26 V. Two causes: after a short reset (the monitor bench's
       100 ns reset mid-count) the divider's top plate was still falling
       through its weak discharge device, so the next release read VDDIO
       1.6% low (vdiv 18 mV low at tt, 125 C; 43 to 76 mV low in bench
       viocmp after a 100 ns reset); and on bench top, reset is released
       85 ns after the supply ramp while VREFV still settles from a kick
       during the ramp (7 mV high at the sampled decision, 21 mV of trip).
     - high (the model's grid and the whole circuit disagree on the code
       at 3.3 V and 125 C; the edges there stayed inside the CI run's window,
       since one step is at most 25% of drive)
     - The first fixed: vio_div's XN3 0.6u/0.45u and XSW 2u/0.45u, so the
       divider is at rest within a 100 ns reset; new row vio_rearm (bench
       viocmp reads the divider again after a 100 ns reset: within 1 mV at
       every corner, both temperature ends and VDDIO ends). XSW's larger
       channel charge raises every trip by about 5 mV, still inside
       vio_trip. The second not built: the datasheet holds rst_n low until
       the references are in range, and bench top does not give VREFV that
       time; at its VDDIO of 3.0 and 3.6 V no decision depends on it.
     - Rows vio_rearm and vio_trip; the monitor bench at 125 C, 3.3 V in the
       clean-clone ``.ci/run`` of 9eeb0f0 (tt, sf and fs: vio_lo 0, codes 4/4, 5/3 and 4/5); the note "vio_div".
     - fixed for the short reset; open for bench top's early release
   * - E7
     - The clean-clone ``.ci/run`` of ce269d2 is red: 4 of its 41 top and
       monitor-mismatch runs stopped with "timestep too small" at a core
       clock edge (top at sf, -40 C, 3.0 V; mismatch samples 9, 11 and 13),
       so ``function`` there and R3 went unmeasured.
     - high (CI red; R3 unmeasured)
     - Attempt 1, 20 fF on the benches' clock and reset pins: not kept (3 of
       20 samples still stopped). Cause: the solver landed a few fs short of
       the clock source's corner (samples 13 and 9: 3.17 fs and 0.23 fs) and
       could not take the step left; ngspice's breakpoint limit with XSPICE
       devices is 1e-19 s. Fix: ``minbreak=1p`` in the one setting of every
       deck that counts. Samples 9, 11 and 13 of the CI run then ran through;
       the monitor's analog counts moved by under 0.0001 (the note "Solver
       setting"). Left open: the solver study's reference (reltol 1e-5,
       20 ps) now stops on the model bench's deck at 105 ns (node rst2), so
       the setting with minbreak has no reference figure of its own.
     - The clean-clone ``.ci/run`` of a831141 and of 9eeb0f0: every top and
       monitor run ran (21 top points, 20 mismatch samples with codes 3 and
       3); the note "Solver setting".
     - fixed (the study's reference: open)
   * - E8
     - R6 with the logic: the flow's fast-corner logic estimate plus the
       monitor's typical power is not R6's figure.
     - low (a document)
     - Sum withdrawn; the logic's gate-level netlist on transistors at tt
       keeps R6 met.
     - the monitor bench's detect_power; the flow's power.
     - closed
   * - E9
     - Codes detected at one temperature end, used at the other, fail R4
       and R5.
     - low (specified per point)
     - None in the circuit; datasheet: detect again after temperature or
       VDDIO moves.
     - None; each bench detects at its own point.
     - documented

The review of the drawn driver (L1 to L8)
-----------------------------------------

Moves of more than 5% between a block's schematic and its extracted layout,
and the faults met in drawing the driver's blocks (layout/out_stage.py,
layout/predrv.py, layout/lvl_up.py, layout/vio_div.py). The block rows are
the blocks' own configurations (signoff/out_stage.toml, signoff/predrv.toml,
signoff/lvl_up.toml, signoff/vio_div.toml); the schematic figures are the
same benches run with ``signoff sim --schematic`` or a copy of the
configuration with no layout.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 24 14

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - L1
     - predrv_n1, the smallest NMOS leg's pre-driver, is 8.6% slower drawn
       than on its schematic: turn-on 512 against 471 ps at slow, 342
       against 317 ps at tt; its row's bound (the schematic's ends widened
       by 10%) is 519 ps, 1.4% away. Cause: its schematic carries no wire
       (the estimates left with the drawing) while its drawn internal nodes
       carry 0.8 to 1.1 fF each (a 0.92, c 0.79, out 1.08 fF to vss),
       against stage gates of 0.5 to 1.5 um, a few fF: the schematic with
       those three loads added gives 501 ps at slow (a scratch copy, bench
       predrv_alone), most of the 41 ps. The larger pre-drivers' gates
       outweigh their wiring and the kit's pre-layout estimate exceeds it
       (row L2). The folded rsil's second contact pair adds about 1%.
     - low (the smallest leg, one trim unit in 13; the edge-rate rows on
       the whole circuit carry it)
     - None yet: the bound is the bare schematic's; the drawn wiring stands.
     - signoff/predrv.toml, ``predrv_n1_ton``
     - open
   * - L2
     - predrv_pm, predrv_p4 and predrv_p2 are 5.8 to 6.2% faster drawn
       than on their schematics at slow (490 against 522 ps for predrv_pm).
       The first cut's gap was up to 12%: the schematics gave each finger
       its own junctions where the layout shares them, and the kit's MOS
       models add an overlap and fringe estimate on a schematic
       (pre_layout=1) that the extracted devices (pre_layout=0) do not.
     - low
     - The schematics carry the drawn fingers and junction areas; the rest
       is the kit's pre-layout estimate, larger than the drawn wiring.
     - signoff/predrv.toml, the ``predrv_*_ton`` rows; the note "Pre-driver
       layout"
     - fixed (the junctions); the rest stands as drawn
   * - L3
     - lvl_up is 3.9 to 5.9% slower drawn than on its schematic at 1.08 V
       core and 3.6 V VDDIO (0.842 against 0.795 ns at slow, its input fed
       through 1 kohm with 0.1 ns edges; 4.5 to 6.2% from an ideal 20 ps
       step). The first cut was 10.5% slower: na and nb ran side by side
       (1.33 fF between them).
     - low (the pre-drivers' turn-on and the break-before-make windows
       are measured on the drawn blocks)
     - The out buffer left of the cross-coupled pair and the outb buffer
       right of it, so na and nb leave the pair apart.
     - signoff/lvl_up.toml, ``lvl_up_alone_delay``
     - fixed (10.5% to 6.2%)
   * - L4
     - The driver's crowbar charge falls 11 to 13% with out_stage drawn
       (0.842 to 0.735 pC at fast, 125 C, the worst; bench drv at the five
       corners and both temperature ends, schematic against extracted), and
       22% against the last CI on the schematic with its estimated pad load
       (0.94 pC in the clean-clone ``.ci/run`` of 9eeb0f0, 0.735 pC in that
       of 998db3a, 0.743 pC in that of 156f6c6 with the drain stacks of row
       L6).
       The schematic's 30 fF from pad to vss was an estimate; the drawn
       pad bus carries 73.8 fF, in part to vddio, so the charge that vddio
       sends beyond the pad's own is counted differently. The slews moved
       by under 0.6%.
     - low (the row's limit is 3 pC)
     - None needed: a move in the figure's favour, from the wiring's
       split between the rails.
     - ``driver_crowbar`` (bench drv) in signoff/ustslew.toml
     - closed
   * - L5
     - vio_div drawn reads its ratio 0.48% under the schematic (vio_beta
       0.33507 against 0.33581 at tt, bench viocmp), which moved the VDDIO
       comparison's trip 8 mV up (3.261 V at tt with vrefv 1.093 V); at the
       worst corner it would have come within about 3 mV of 3.28 V.
     - medium (the trip band is 30 mV each side)
     - vrefv 1.089 V: 3.25 V times the drawn divider's ratio at tt; the trip
       at tt 3.248 V (bench viocmp at tt, -40 and 125 C, VDDIO 3.0 and
       3.6 V: 3.246 to 3.251 V).
     - ``vio_trip``, ``vio_trip_tt`` and ``vio_rearm`` (bench viocmp);
       signoff/vio_div.toml, ``vio_div_alone_ratio``
     - fixed
   * - L6
     - out_stage's first cut: the drain via stacks (6 Via1 and 6 Via2, 2.4
       mA at the kit's 0.4 mA a via) carried 4.2 mA (PMOS main unit) and 2.5
       mA (NMOS unit) at the driver's peak (fast, -40 C, code 7, 43.4 mA out
       of vddio), and the PMOS risers (1.0 um of Metal2 and Metal3, 4.0 mA)
       4.2 mA. The units' own Metal1 stripes, from the kit's PCell, are over
       the DC figure at the peak and under it on the average (about 0.17 mA
       a unit at 50 MHz into 10 pF).
     - low (the rule is a DC limit; under it on the average by a wide margin)
     - Taller stacks reaching over the Activ's edge (NMOS 2 x 5, 4.0 mA; PMOS
       2 x 6, 4.8 mA) and PMOS risers of 1.1 um (4.4 mA). DRC and LVS clean
       at the first run; out_stage's wiring 135 to 140 fF, the trim range
       2.1653 to 2.1654; bench drv at the five corners, both temperature
       ends: slews moved by under 0.1%, the crowbar charge by +1% (0.743 pC
       at fast, 125 C). The PCell's stripes stand as the kit draws them.
     - the current-density table in layout/out_stage.py's header;
       signoff/out_stage.toml
     - fixed (the stacks and risers)
   * - L7
     - out_stage's first cut extracted with every PMOS source diffusion on a
       net of its own, and Magic's ext2spice did not end: the PMOS well's
       ring was made of the kit's ntap1 PCells.
     - high (no LVS, no extraction)
     - The n-type rings drawn without the PCell (Activ, contacts, Metal1);
       why the PCell ring fails was not found.
     - signoff/out_stage.toml (LVS, extraction); the note "out_stage layout"
     - fixed
   * - L8
     - vio_div_alone_ratio, the drawn divider's ratio alone, reads 0.33556
       at fast against its lower bound 0.3353 (0.08% inside): the bounds
       are the schematic's ends widened by 0.6%, and the drawn divider
       reads 0.5% under its schematic (row L5). A row met at its limit.
     - low (the row guards the drawing against a slip of a unit, 4% of the
       ratio; the VDDIO comparison's own rows hold 14.1 mV inside the trip
       band on the drawn divider)
     - None yet, and the bounds are not widened: raising the drawn ratio by
       0.5% needs about 19 fF less on vdiv (40.7 fF of drawn wiring to vss)
       or the schematic's estimate of it.
     - signoff/vio_div.toml, ``vio_div_alone_ratio``
     - open

Planted faults
--------------

Each is a patch that signoff applies to a copy of the project; its first
lines say it is a deliberate test bug.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Patch
     - What it breaks
     - Caught by
   * - tests/faults/det_n_one_diode.patch
     - det_n's diode pair reduced to one diode, in the layout script and the
       schematic alike (LVS still matches): A rises by one threshold
     - signoff/ustslew.toml, ``n_count_tt`` (count 3 against 6 to 8)
   * - tests/faults/cmp_input_unit_swapped.patch
     - two inp units of the comparator's pair drain into e2, in the layout
       script and the schematic alike
     - signoff/cmp.toml, ``cmp_alone_delay``
   * - tests/faults/det_p_co_unit_dropped.patch
     - one of det_p's nine Co units left as a dummy in the layout script:
       the share fraction a_p rises about 9% and det_p counts fewer shares
       (the model's fitted a_p and the codes move with it)
     - signoff/ustslew.toml, ``det_share_p`` (a_p 0.232 against at most
       0.227 at tt, on a patched copy run outside CI)
   * - tests/faults/enc_gt.patch
     - the encoder compares the count with > where >= belongs: a count equal
       to a threshold no longer reaches it, one code step low
     - signoff/ustslew.toml, ``logic_bench`` (failures 53 of 1354 checks on
       a patched copy run outside CI)
   * - tests/faults/out_stage_main_unit_on_trim.patch
     - one main NMOS unit of out_stage with its gate on the bit-0 trim line,
       in the layout script and the schematic alike (LVS still matches):
       code 0 switches 5 units instead of 6
     - signoff/out_stage.toml, ``out_stage_trim_range`` (2.598 against at
       most 2.38 at every corner)
   * - tests/faults/vio_div_c2_unit_short.patch
     - one of vio_div's fifteen C2 units left with its top plate on vss: the
       divider's ratio rises about 4% and the VDDIO comparison trips about
       135 mV low (3.11 V)
     - signoff/ustslew.toml, ``vio_trip_tt`` (the layout script and the
       schematic alike; bench viocmp's reference ramp holds no decision and
       vio_trip_v reads 3.303 V, the comparator's rise after the ramp; a
       patched copy of the drawn divider run with signoff sim outside CI at
       tt: ratio 0.3498 against 0.3351)
