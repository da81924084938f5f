# R1: sf and fs do not move the codes far enough from tt

Failure (signoff run of signoff/ustslew.toml, monitor bench, schematic, 27 C,
1.2 V, 3.3 V): Ncode is 4 at sf, 3 at tt and 3 at fs; Pcode is 3 at sf, 3 at tt
and 4 at fs. The goals `ncode_fs_faster` and `pcode_sf_faster` are 0 where 1 is
asked; `ncode_sf_slower` and `pcode_fs_slower` are met.

Cause: the count is whole shares (the comparator fires on the first share past
the reference), and the one-sided process corners move each detector's analog
count by only about half a count from tt (det_n: sf 7.1, tt 6.6, fs 6.1 between
samples; det_p: fs 7.1, tt 6.7, sf 6.2). The ss-ff spread is 3 counts, so each
half-corner is worth about 0.5 to 0.7 count, and tt's analog count sits where
rounding up gives fs (det_n) and sf (det_p) the same whole count as tt. No
choice of thresholds separates equal counts.

Attempt 1 (this design): thresholds placed at counts 6, 7, 7, 8, 9, 11, 13
(det_n) and 6, 7, 7, 8, 9, 10, 11 (det_p) so that tt gives code 3 and one count
either way moves the code; met the ss/ff spread (3 and 3) and two of the four
sf/fs goals. Not met: the other two, as above.

What remains to try: more counts per volt of A at tt (a smaller share fraction
a, or r closer to 1), paid for at the slow end, whose count is already 13 at
125 C and 3.0 V; or the reference law moved so that tt's analog count lies
just under a whole count for det_n and just over one for det_p. Each is a
change of the detectors and the law, to be shown on the count table first.
