# Count table's runs: signoff sim's status for a missed row

Failure: `make det-samples` on the one solver setting stopped with
"signoff sim ... det ... failed:" and an empty message, after all 45 grid
runs had finished with every share sampled.

Cause: `signoff sim` exits with status 1 when a row of the bench misses at a
point it ran, not only when a run fails. The det bench's share-fraction rows
(`det_share_n`, `det_share_p`, bounded 5% about the drawn blocks' values at
tt, 27 C, 3.3 V) are judged at every swept point too, and miss at the slow
corner, 125 C (a_n 0.217, a_p 0.187). model/det_samples.py took any non-zero
status for a failed run, and sent signoff's output to nowhere, so the message
was empty.

Fix: det_samples.py keeps signoff's output and takes status 1 as finished
only when the output holds a missed row and no run that failed, stopped or
timed out (`finished()`, tests/test_det_samples.py); every run folder is then
read, and a missing figure still stops it. The CSV of this design was made
from the finished folders of that run (`det_samples.py parse`) and the
crossings' two runs.
