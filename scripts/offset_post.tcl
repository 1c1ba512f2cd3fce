source [file join [file dirname [info script]] staircase.tcl]

# The input at which mutex 1 flips, and its decision offset
proc offset_figures {records} {
    lassign [staircase::flip_point [staircase::select $records flip]] first offset
    return [dict create first_transition_ps [expr {$first * 1e12}] offset_ps [expr {$offset * 1e12}]]
}

if {[info script] eq $argv0} {
    staircase::guard offset {
        set result [offset_figures [staircase::read_records [staircase::run_file offset.txt]]]
    }
    staircase::figure first_transition_ps [dict get $result first_transition_ps] %.4f
    staircase::figure offset_ps [dict get $result offset_ps] %.4f
}
