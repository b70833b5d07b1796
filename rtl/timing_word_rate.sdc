# Word-rate multicycle paths

# Register groups
# The PRBS checker and the LMS load only with word_valid. The folded word, its ones counts
# and their sum in the command engine load only on the fold's edge. Either happens every
# second CK250 cycle, so a path within a group has two cycles; the hold check stays on the
# launching edge.
proc registers_matching {pattern} {
    set registers {}
    foreach register [all_registers -cells] {
        if {[regexp $pattern [get_full_name $register]]} {
            lappend registers $register
        }
    }
    if {[llength $registers] == 0} {
        error "timing_word_rate.sdc: no registers match $pattern"
    }
    return $registers
}

# Two cycles within each group
set word_rate [registers_matching {^lane[./](lms|prbs)[./]}]
set fold_rate [registers_matching {^lane[./](word|error_word|picked_ones|ones)(_reg)?\[}]
foreach group [list $word_rate $fold_rate] {
    set_multicycle_path 2 -setup -from $group -to $group
    set_multicycle_path 1 -hold -from $group -to $group
}
