# After the clock tree: the port delays again, now against the built tree's
# mean arrival at the registers, then the flow's own timing repair (setup and
# hold over both corners) and legalisation. The SDC's path comes as
# USTSLEW_SDC, since the flow unsets SDC_FILE by this step.
set ::clock_tree_built 1
source $::env(USTSLEW_SDC)
repair_timing_helper
detailed_placement
