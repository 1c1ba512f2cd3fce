source [file join [file dirname [info script]] staircase.tcl]

# The sigma over samples is about 1.5 ps, so a 0.1 ps bracket adds about 0.03 ps to it, and the
# two halvings to 0.02 ps cost a fifth of every sample
set offset_resolution 0.1e-12

# The input at which mutex 1 flips, and its decision offset
proc offset_figures {records} {
    lassign [staircase::flip_point [staircase::select $records flip] $::offset_resolution] first offset
    return [dict create first_transition_ps [expr {$first * 1e12}] offset_ps [expr {$offset * 1e12}]]
}

if {[info script] eq $argv0} {
    staircase::guard offset {
        set result [offset_figures [staircase::read_records [staircase::run_file offset.txt]]]
    }
    staircase::figure first_transition_ps [dict get $result first_transition_ps] %.4f
    staircase::figure offset_ps [dict get $result offset_ps] %.4f
}
