# det_n, det_p layout: the kit's rules that the first cut broke

The first cut of layout/draw.py, checked with the kit's KLayout deck and its
extra rules (one thread each), broke five rules, all in the device row; the
cap arrays were clean from the start. LVS (Magic and netgen) matched at the
first run on both blocks, with every dummy cmim unit dropped as shorted, so
the schematics carry no dummies.

- M1.d (Metal1 area at least 0.09 um2), 6 on each block: the gate contact bar of a
  single-finger switch was 0.26 x 0.26 um. Cause: the bar was cut to the
  contact's 0.05 um enclosure. Fix: the bar runs 0.2 um past the outer
  contacts, 0.42 x 0.26 um on one finger.
- M2.d, M3.d, M4.d (0.144 um2), about 20 each: the kit's via_stack leaves a
  0.29 x 0.2 um pad on each metal between its ends, which alone broke the rule
  in the Metal1-to-Metal5 ties of the ring to the vss sheet and in the n-well
  tap's Metal1-to-Metal3 stack. Fix: the via helper adds a 0.4 x 0.4 um pad on
  every metal between.
- NW.e1 and TGO.a at the switches' n-well tap: one ThickGateOx box over all
  six switches took the tap inside it, where the tap needs 0.62 um of NWell
  around it and 0.27 um of ThickGateOx. Fix: the merged ThickGateOx covers only
  S2N, R1 and R2 (1 um apart, so their own would lie under TGO.e's 0.86 um);
  S1N, S1P and S2P keep their PCells' own, 0.93 um apart, and the tap is out.
- LU.a (det_p): the diode pair's n-well was tapped only at its left end, and
  the right end of D2 lay 21 um from it. Fix: an ntap1 strip under both
  diodes along the pair (every part within 6 um); D1's sources reach it on
  Metal1, and it carries vddio to the pair.

Extraction after the fixes (signoff's Magic netlist, typical): det_n's cp
carries 25 fF to vss and 9 fF to vn, vn 63 fF to vss; det_p's cp 22 fF and
7 fF to vp, vp 66 fF. The share fraction a moves by under 1% from the
schematic at every corner (0.245 against 0.244 at tt, det_n; 0.208 against
0.207, det_p).
