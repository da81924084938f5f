# ustslew_logic: timing constraints for the OpenROAD flow (the architecture
# plan, Benches and figures: bench flow). Times in ns, loads in pF.
#
# clk is the gated logic clock: the 20 MHz clock after the kit latch clock
# gate cg_logic, outside this block. Its edges are taken at the clk port.
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.3 [get_clocks clk]

# 5% on-chip variation, cells and nets, early and late.
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Drivers and loads: every input is driven by the kit's sg13g2_buf_1, whose
# output stage (1.12/0.74 um) is a little stronger than lvl_down's last
# inverter (0.84/0.42 um); tens of ns of setup slack cover the difference.
# Every output carries the top netlist's 10 fF wire estimate and the input of
# a leg gate, level shifter or clock gate: 20 fF.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_load 0.020 [all_outputs]

# Port delays count from the mean clock arrival at this block's registers
# (the edge at the clk port before the tree is built): the outside blocks see
# the clock about when these registers do, through the same kind of gate.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Input delays:
# - cmp_n, cmp_p, vlo: the comparators (vlo the VDDIO comparator's) are
#   clocked by the monitor's gated clock, level-shifted up (under 1 ns, the
#   architecture plan, Technique and budgets) into nol_gen, whose phi1 and
#   comparator clock rise about 2 ns after the edge (the non-overlap gap). The
#   StrongARM decides early in phi1 and its SR latch and lvl_down pass the
#   result on within a few ns: at most 10 ns after the edge, twice what the
#   chain needs; never before 2 ns (level shift and gap), so 2 ns is the
#   early bound.
# - rst_n: the IP's reset pin, asynchronous to clk (held low until supplies
#   and references are in range); its release is bounded like the
#   comparators' outputs (10 ns late) and its early bound is 0, so recovery
#   and removal at every register are checked.
# - thr_n, thr_p, ovr, novr, povr: static pins set before reset is released;
#   timed as a late change at 10 ns and an early one at 0 so that no path from
#   them escapes the checks.
set_input_delay {*}$outside -max 10.0 $inputs
set_input_delay {*}$outside -min 2.0 [get_ports {cmp_n cmp_p vlo}]
set_input_delay {*}$outside -min 0.0 [get_ports {rst_n thr_n[*] thr_p[*] ovr novr[*] povr[*]}]

# Output delays to the next clock edge:
# - ncode, pcode: leg_gate (two gate delays) then lvl_up (under 1 ns) and the
#   pre-drivers' enable; they settle once, before done, so 10 ns of the period
#   is reserved for that chain with room.
# - clk_en: into the enable of the latch clock gates, which must settle before
#   the next rising edge; 10 ns covers the gate's setup and wire many times.
# - done, det_rst, miss, n_cnt, p_cnt, n_ok, p_ok, vio_lo: det_rst through
#   lvl_up and rst_hold into the detectors, comparators and nol_gen; the rest
#   are status and test pins: 10 ns as well.
# - Early bound 0: the receivers hold nothing on the edge itself.
set_output_delay {*}$outside -max 10.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
