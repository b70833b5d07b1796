# rx_logic flow constraints

# Read the logic's constraints
source $::env(LOGIC_TIMING_SDC)

# Propagate the clocks once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
