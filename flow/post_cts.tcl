# the tree builder splits each net's nine sinks between two leaf buffers under a root, whatever
# its settings; the leaves go, so that every clock net keeps one buffer, its root
remove_buffers {*}[get_cells clkbuf_1_*]

set ::clock_tree_built 1
source $::env(KAIRN_SDC)
repair_timing_helper
detailed_placement
