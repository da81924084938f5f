# ustslew review table

Each finding of the plan's design review (the ustslew design review of the
plan, F1 to F9), the test or run that covers it in this project, and its
state. "Pending" rows stand in signoff/pending with their reasons.

| Finding | What covers it | State |
|---|---|---|
| F1 slow corner runs out of counts | count table in doc/count_table.md (paper, then simulation, made by model/count_table.py); the reference law in benches/refs.spice with VDDIO and temperature terms; the locked `latch` row at every corner and both temperature ends (monitor bench) | table and law built; `latch` rows run in CI, their state is in the README's table |
| F2 PMOS detector spread too small | det_p's n-wells at vddio (cells/det_p.spice); detector bench benches/det.sp prints A at ss and ff; locked goals `n_count_spread`, `p_count_spread` (monitor bench at ss and ff, 27 C, 3.3 V) | built; goals run in CI |
| F3 logic keeps clocking after latch | both clocks through the kit's sg13g2_lgcp_1 as transistors, enable = !done (cells/ustslew.spice, benches/monitor.sp); the monitor bench prints `clock_edges_after_done`; locked `idle_current` row | built; row runs in CI. The logic's own switching estimate from the flow is pending (no flow yet) |
| F4 reset leaves codes unknown, latches stale | rtl/ustslew_logic.sv: codes 7 at reset, fired flags and done clear, a report before count 2 is a miss, counter saturates at 15, done sticky; comparator latch cleared by det_rst (cells/cmp.spice); monitor bench measures the second detection after a mid-count reset; top bench the first after power-up | built; the Icarus reset test (`logic_reset`) is pending with the logic bench |
| F5 stopped clock parks in phi1 | nol_gen: rst forces phi1 = phi2 = 0 and cmp_clk to precharge (cells/nol_gen.spice); benches/nol.sp stops the input high and low under reset and prints the supply current; locked `idle_current` row | built |
| F6 power-up in either supply order | supply_ok (cells/supply_ok.spice) holds every pre-driver off and, through rst_hold, the detectors in reset while VDD is absent; benches/supok.sp prints its trip against the VDD where level shifters follow; benches/powerup.sp, both orders | see the README's table for what ran |
| F7 quantisation and rsil use up the window | rsil only in the turn-on path of each pre-driver; M = 4 L; driver bench benches/drv.sp prints slew at each code, slow and fast; locked `slew_ratio` goal and the printed uncompensated ratio (top bench) | built; goal runs in CI |
| F8 shoot-through with rsil | asymmetric pre-drivers, strong turn-off at VDDIO (cells/predrv_*.spice); driver bench prints crowbar charge per edge | built |
| F9 CI time had no budget | one thread a run; 12-bit patterns; .ci/run prints signoff's wall time; README records each bench's run time at tt | built |
