source [file join [file dirname [info script]] model.tcl]

# The model's transfer from the sweeps of `signoff sim ... model` runs, one folder a corner
staircase::guard model_transfer {
    if {[llength $argv] == 0} {
        error "usage: tclsh scripts/model_transfer.tcl RUN_FOLDER ..."
    }
    puts [format "%-8s %5s %8s %9s %9s %11s %13s %14s" corner range gain dnl_step inl_step width_ps \
        transition1_ps transition16_ps]
    foreach folder $argv {
        set sweep [model::read_sweep [file join $folder model_sweep.txt]]
        foreach range {0 1} {
            lassign [model::sweep_transitions [dict get $sweep $range points] [dict get $sweep $range missing]] \
                transitions levels
            set figures [model::transfer_figures $transitions $levels $range]
            puts [format "%-8s %5d %8.4f %9.4f %9.4f %11.4f %13.3f %14.3f" [file tail $folder] $range \
                [dict get $figures gain] [dict get $figures dnl] [dict get $figures inl] \
                [expr {[dict get $figures width] * 1e12}] [expr {[lindex $transitions 0] * 1e12}] \
                [expr {[lindex $transitions end] * 1e12}]]
        }
    }
}
