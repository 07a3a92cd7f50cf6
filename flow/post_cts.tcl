# The SDC is read again with the tree built, so the clock is propagated and
# repair sees the tree's latency at the ports. SDC_FILE is unset in this stage.
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)
repair_timing_helper
detailed_placement
