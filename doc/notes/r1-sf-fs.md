# R1: sf and fs against tt, and the ss-ff spread with margin

Failure (first cut, signoff run of signoff/ustslew.toml, monitor bench,
schematic, 27 C, 1.2 V, 3.3 V): Ncode was 4 at sf, 3 at tt and 3 at fs; Pcode
3 at sf, 3 at tt and 4 at fs. The goals `ncode_fs_faster` and
`pcode_sf_faster` were 0 where 1 is asked. The review of the built circuit
(D5) added: the ss-ff spread of 2 whole counts rested on analog spreads of
2.08 (det_n) and 1.97 (det_p), and on sub-millivolt margins.

## Analysis

The whole count is the first share past the reference, so a one-sided corner
moves the code only if it moves the analog count across a whole count. With
tt's analog count at x, the slower one-sided corner must gain more than
ceil(x) - x and the faster lose more than x - ceil(x) + 1, so the two together
must span more than one count: their spread (sf - fs for det_n, fs - sf for
det_p) must exceed 1, with tt placed between them. The first cut gave 0.99
(det_n) and 0.86 (det_p).

Near the firing point a share moves the output by the firing step s, and a
process move of A by dA moves the count by about r dA / s, r = VREF/A. So
more counts per unit of process means a smaller step at tt (VREF close to A,
a larger share fraction a), paid for twice: the slow end's count grows faster
than tt's, and the slow end's firing step, against which the comparator's
offset and kick are budgeted (D2), shrinks. A law that tracks VDDIO and
temperature more closely (c and k) keeps the slow end in range while the
process sensitivity rises; the locked corners pair the supply with the process
(slow is ss at 3.0 V, fast ff at 3.6 V), so the process counts carry most of
the compensation between them.

## Attempt 1 (first cut)

Thresholds 6, 7, 7, 8, 9, 11, 13 (det_n) and 6, 7, 7, 8, 9, 10, 11 (det_p), so
that tt gave code 3 and one count either way moved the code. Met the ss-ff
spread (3 and 3 whole) and two of the four one-sided goals. Not met: the other
two, as above; and the repeated threshold 7 gave two code steps to one count
(D3).

## Attempt 2 (this design)

The count table came before the cells changed, but on transistors only: the
paper column of doc/count_table.md (the law with the DC level of the diode
pair and a as drawn) was made afterwards, from the detector bench. The
transistor table came from the detector circuits clocked by the shortened
nol_gen (D4; phi1 22 to 24 ns), in scratch decks not kept in the project, with
the outputs sampled after each of 22 shares
at the 45 points of the grid (five processes, -40/27/125 C, 3.0/3.3/3.6 V) and
the passives corners; a grid search (also in scratch) over
VREF0, c and k (steps of 2.5 mV, 0.01 and 0.1 mV/K) and over strictly rising
thresholds scored each law on the one-sided margins, the ss-ff analog spread
with the passives crossed, the smallest firing step, the greatest count and
the compensated slew ratio from the driver bench's slew at each code and
corner, and required the count at tt not to rise with VDDIO at any
temperature and its whole count at -40 C to stay put from 3.0 to 3.6 V (that
supply condition was added for the last row only; the rows above are the best
laws without it). The variants run, each over the whole grid:

| Variant | det_n diodes, Cp:Co | det_p diodes, Cp:Co | det_n margins slower / faster, crossing spread | det_p margins, crossing spread |
|---|---|---|---|---|
| first cut | 4u/1u, 2:9 | 10u/1u, 1:7 | +0.11 / +0.10, 2.09 | +0.05 / +0.03, 1.85 |
| wider diodes | 8u/1u, 2:9 | 20u/1u, 1:7 | +0.36 / -0.10, 2.23 | +0.13 / -0.11, 1.85 |
| larger a | 4u/1u, 2:7 | 10u/1u, 1:5 | +0.51 / +0.03, 2.65 | +0.31 / -0.01, 2.24 |
| larger a | 4u/1u, 2:6 | 10u/1u, 2:7 | +0.42 / +0.23, 2.90 | +0.42 / +0.14, 2.61 |
| larger a | 4u/1u, 2:5 | 10u/1u, 2:6 | +0.56 / +0.34, 3.42 | +0.55 / +0.16, 2.89 |
| the same a, Co over 1.4 pF | 8u/1u, 4:10 | 30u/1u, 3:9 | +0.38 / +0.42, 3.22 | +0.41 / +0.23, 2.96 |

The last row went into the cells (Co of 1.65 and 1.49 pF keeps the
comparator's kick small), with VREFN = 1.095 V + 0.63 (VDDIO - 3.3 V) + 0.8 mV/K
(T - 27 C), VREFP = 1.40 V + 0.79 (VDDIO - 3.3 V) + 2.3 mV/K (T - 27 C) and
thresholds 7 to 13 on both sides. tt then counts 8 on both detectors (analog
7.2 and 7.4 on the monitor bench, schematic): the top of the 6-to-8 budget,
which a tt count of 7 would leave, but the same search with tt at 7 or less
found no law with both one-sided margins above zero for det_p (best -0.03).
The paper and transistor count tables of this design are doc/count_table.md,
made by model/count_table.py from the detector bench's sampled runs.

Result on the monitor bench (schematic detectors, first-cut comparator): all
four one-sided goals met, Ncode 3 / 2 / 1 at sf / tt / fs and Pcode 1 / 2 / 3;
analog margins past the whole counts 0.17 (det_n, sf) and 0.55 (det_n, fs),
0.29 (det_p, sf) and 0.35 (det_p, fs); ss-ff analog spreads 4.2 and 4.1.
Attempt 3 was not needed. The figures of the signed-off run (extracted
detectors and comparator) are in the README's table.

## Result on the extracted blocks (signoff run of this design)

Monitor bench with det_n, det_p and cmp extracted: Ncode 3 / 2 / 1 at sf / tt
/ fs (counts 9 (8.40), 8 (7.40), 7 (6.60)), Pcode 1 / 2 / 3 (counts
7 (6.71), 8 (7.42), 9 (8.31)); all four one-sided goals met, margins past
the whole counts 0.40 and 0.40 (det_n), 0.29 and 0.31 (det_p). ss-ff analog
spreads 4.37 (det_n) and 4.02 (det_p). Attempt 2 meets both goals, so no
third attempt was made.
