# Driver bench: crowbar window ran into the next edge at 150 Mb/s

Seen: at a 6.667 ns bit (150 Mb/s) the bench printed crowbar_pc of 9.5 pC
(slow, code 7) and 31 pC (fast, code 7), against 0.96 and 1.22 pC at
100 Mb/s with the same slews.

Cause: the charge was integrated over a fixed 8 ns from each input edge, which
at 150 Mb/s takes in the next edge of the pattern and its load charge.

Fix: the windows are now 0.8 of a bit from the input edge (8 ns at 100 Mb/s,
so the 100 Mb/s figures are unchanged); at 150 Mb/s the bench prints 0.96 pC
(slow, code 7) and 1.23 pC (fast, code 7).
