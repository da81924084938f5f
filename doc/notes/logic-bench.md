# Logic bench: a hand-worked code one step off

Failure: the first run of the logic bench (benches/logic.py) reported
failures = 1: "straps rising/mixed, counts 7/12: hand-worked ncode agrees with
the bench's rule expected 0, seen 1".

Cause: the case's hand-worked code was wrong, not the logic. With the default
straps (7, 8, 9, 10, 11, 12, 13) a count of 7 reaches the threshold 7, so the
code is 1 (the architecture plan, Logic: code = how many thresholds the count
reaches); the table in the bench said 0. The RTL latched 1.

Fix: the hand-worked value is 1. Every strap case carries a code written out
by hand beside the bench's own rule, and the two are compared, so an error in
either shows as a failed check. After the fix: failures = 0 of 1354 checks,
reset_unknown_outputs = 0 of 79 moments.

Also seen while writing the benches: in Icarus 13 a variable declared
`logic rst_n = 1'b0` gives no falling edge at time 0 (checked on a two-line
module: a flop on `negedge rst_n` stayed X), so the asynchronous reset does not
act until the first clock edge. Both benches start rst_n unknown and drive it
low 1 ns (reset test: 10 ns) later, as a power-up does. The model's one-corner
runner declares rst_n that way; its outputs are X until the first clock edge
at 25 ns and reset from then on, well before its release at 140 ns, so its
figures are not affected.
