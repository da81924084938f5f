# A deck printed each figure twice, the second "failed"

Seen: a scratch deck with `.tran` and `.meas` lines plus a `.control` block
holding `run` printed every measurement twice under `ngspice -b`; on the
second pass each `.meas ... param=` line printed "failed" (insertnumber
fails), and signoff judges every value printed under a name.

Cause: in batch mode ngspice runs the deck's `.tran` once and the `.control`
block's `run` a second time; the `param` measures of the second pass fail.

Fix: benches/drv.sp has no `.control` block: `.tran`, `.meas` and `.save`
only (signoff sets one thread). Codes are swept with
`signoff sim CONFIG drv --at code=N`, one run a code.

The top, monitor and powerup decks need wrdata, so they keep a `.control`
block: it runs once, writes the waveforms and ends with `quit`, so that batch
mode does not run the analysis again. (A `.control` block without `run` ran
before the analysis and found no vectors to write.)
