# Before the final report: switching activity for its power estimate.
# OpenSTA's default (every input toggling 0.1 times a clock period, duty 0.5)
# stays on cmp_n, cmp_p and rst_n, which change once a detection, so it is a
# ceiling there, and on vlo, which changes only when VDDIO crosses its trip
# (a VDDIO at the trip may toggle it more often, into one flop's input). The threshold and override pins are set before reset is
# released and hold still while the clock runs: activity 0.
set_power_activity -input -activity 0.1 -duty 0.5
set_power_activity -input_ports [get_ports {thr_n[*] thr_p[*] ovr novr[*] povr[*]}] -activity 0 -duty 0
