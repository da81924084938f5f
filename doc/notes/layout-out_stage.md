# out_stage layout: the PMOS sources lost in extraction, the strap's vias

The driver's output stage drawn by layout/out_stage.py (the architecture
plan, Layout), checked with signoff's DRC (the kit's KLayout decks), LVS
(Magic and netgen) and extraction (signoff/out_stage.toml), and simulated
alone with benches/out_stage_alone.sp at the five corners.

## LVS: every PMOS source diffusion on a net of its own

Failure: the first cut's extraction gave 22 PMOS fingers whose outer (source)
diffusion was a node of its own, with no metal, and a coupling of "inf" to
vddio; Magic's ext2spice then ran for more than ten minutes without ending
(the run was stopped).

Cause: the PMOS well's guard ring was drawn from the kit's ntap1 PCells (each
with its nBuLay and its "well" label). With a tap strip of ntap1 cells under
the sources, Magic left every source diffusion out of the net of its contacts
and stripe; with the strip drawn as plain Metal1 and no ntap1, every source
joined vddio. Found by removing one part at a time in scratch copies of the
script (the ThickGateOx and pSD boxes, the widened source Metal1, the vddio via
stacks, the drain stacks and the gate stubs each changed nothing; the ntap1
strips alone did; a 1 um strip in place of the 2 um one did not help). A
single ntap1 beside a lone PMOS, as in cmp, extracts correctly; why the ring
does not was not found.

Fix: the n-type rings (the PMOS well's and the collector ring round the NMOS
ring) are drawn without the PCell: Activ, a Cont array 0.36 apart and Metal1
(layout/out_stage.py, ntap). DRC accepts them; LVS matches: 35 devices, each
leg's units merged against the schematic's.

## DRC: TopVia1 at the ends of the straps

Failure: TV1.c (Metal5 enclosure of TopVia1, 0.1 um) at the vddio strap's
right end and TV1.d (TopMetal1 enclosure, 0.42 um) at the vss strap's.

Cause: the row of TopVia1 was centred on the strap without the last via's own
0.42 um, so it ran 0.42 um past the room it had.

Fix: the count and the first via's place take the via's width into account
(38 TopVia1 on each strap, 53 mA at the rule's 1.4 mA a via).

## The drawn block

- Area 2242 um2 (45.81 x 48.82 um); extracted wiring 135 fF in all
  (CELL.wiring_fF), per net: pad 73.8, vddio 64.7, vss 58.5, gp2 13.6,
  gp_main 11.0, gn2 10.7, gp1 9.9, gn_main 9.2, gn1 8.3, gp0 5.5, gn0 4.8 fF.
  The schematic's estimates were 30 fF on pad and 1 to 6 fF a gate line.
- Row out_stage_trim_range (fall rate at code 7 over that at code 0): the
  schematic 2.1652 to 2.1653, the extracted block 2.1652 to 2.1654 over the
  five corners. Extracted fall at code 0 / code 7 in V/ns: tt 0.972 / 2.104,
  slow 0.614 / 1.330, fast 1.370 / 2.966, sf 0.915 / 1.982, fs 1.027 / 2.224;
  rise range 2.591 at every corner.
- The planted fault (the leftmost main NMOS unit's gate on gn0) reads 2.5981
  to 2.5983 at every corner, above the bound of 2.38.
- The driver bench at tt on the extracted block against the schematic with
  its estimated wire loads (signoff sim signoff/ustslew.toml drv --corner tt
  --samples 0, code 3): fall 1.6193 against 1.6212 V/ns and rise 1.6346
  against 1.6327 V/ns at -40 C, fall 1.2024 against 1.2036 and rise 1.2579
  against 1.2552 V/ns at 125 C; crowbar 0.643 and 0.650 pC against 0.826
  and 0.836 pC; swing 100% both. The crowbar figure counts the charge that
  vddio sends into the block beside the pad's: the schematic's 30 fF estimate
  to vss on pad (about 0.1 pC at 3.3 V) is gone, and the extracted pad's
  capacitance is in part to vddio.

## Drain stacks at the peak current

Failure: the first cut's drain via stacks (2 x 3 Via1 and Via2, 2.4 mA at
the rule's 0.4 mA a via) were under the peak share of a PMOS main unit (4.2
mA) and of an NMOS unit (2.5 mA), and the PMOS risers (1.0 um, 4.0 mA) under
4.2 mA.

Cause: the stacks were sized to fit between the ring and the Activ, not
from the current.

Fix: the stacks reach over the Activ's edge on the drain stripe (NMOS 2 x 5,
4.0 mA; PMOS 2 x 6, 4.8 mA) and the PMOS risers are 1.1 um (4.4 mA).
`signoff run signoff/out_stage.toml`: SIGNOFF PASS at the first run (DRC,
LVS, the fault caught), wiring 140.3 fF (135.0 before; pad 79.2 fF to vss
and vddio), trim range 2.1653 to 2.1654. Bench drv at the five corners and
both temperature ends against the first cut: slews within 0.1%, crowbar
charge +1% (0.743 against 0.735 pC at fast, 125 C).
