# The stock flow skips repair after the tree is built, so the tree's own
# latency is only seen here. SDC_FILE is unset in this stage.
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)
repair_timing_helper
detailed_placement
