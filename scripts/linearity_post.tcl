source [file join [file dirname [info script]] staircase.tcl]

# Figures of one linearity run over both ranges: gain_ratio, dnl_steps and bad_events, with
# the gain of each range and the spread of the transitions. Raises an error when one cannot be
# measured; a spread over the 0.1 ps rule is returned in failures.
proc linearity_figures {records} {
    set supply [dict get [staircase::single $records bench] vdd]
    set events [staircase::select $records ev]
    set flips [staircase::select $records flip]
    set result {}
    set gains {}
    set worst 0.0
    set spread 0.0
    set faults {}
    set failures {}
    foreach range {0 1} window {50e-12 100e-12} {
        set step [expr {3.75e-12 * (1 + $range)}]
        # Transitions from the core events only, which bracket them; the full event of the
        # whole amplifier gives the levels
        lassign [staircase::linearity_transitions $events $flips $range] transitions spreads offset \
            core full
        set message [staircase::spread_failure $spreads]
        if {$message ne ""} { lappend failures "range $range: $message" }
        foreach fault [concat [staircase::grant_faults [concat $core $full] $transitions $step $supply] \
                [staircase::tail_faults $core $supply]] {
            lappend faults "range $range [join [lrange $fault 1 end] {: }]"
        }

        set what "range $range full event"
        set levels [staircase::tap_intervals [lindex $full 0] $what]
        set gain [staircase::slope $transitions $levels 0 $window]
        lappend gains $gain
        dict set result gain_range$range $gain
        set worst [expr {max($worst, [staircase::worst_ratio [staircase::widths $transitions]])}]
        # Output steps only between taps of equal selection load: the full event selects tap 0
        # (the OUT_START copy) and the tap of its own code, read from its arrivals
        set code [staircase::arrival_code [lindex $full 0] $offset $what]
        dict set result full_code_range$range $code
        set steps [staircase::unselected_steps $levels $code]
        set worst [expr {max($worst, [staircase::worst_ratio $steps])}]
        set spread [expr {max($spread, [tcl::mathfunc::max {*}$spreads])}]
    }
    dict set result gain_ratio [expr {[lindex $gains 0] / [lindex $gains 1]}]
    dict set result dnl_steps $worst
    dict set result transition_spread_ps [expr {$spread * 1e12}]
    dict set result bad_events [llength $faults]
    dict set result faults $faults
    if {[llength $faults] > 0} {
        lappend failures "[llength $faults] bad events"
    }
    dict set result failures $failures
    return $result
}

if {[info script] eq $argv0} {
    staircase::guard linearity {
        set result [linearity_figures [staircase::read_records [staircase::run_file linearity.txt]]]
    }
    foreach fault [dict get $result faults] {
        puts "bad event, $fault"
    }
    staircase::figure bad_events [dict get $result bad_events] %d
    staircase::figure transition_spread_ps [dict get $result transition_spread_ps] %.4f
    # The figures that the rows judge are printed only from a run that keeps its rules
    if {[dict get $result failures] ne {}} {
        staircase::fail linearity [join [dict get $result failures] "; "]
    }
    staircase::figure gain_ratio [dict get $result gain_ratio]
    staircase::figure dnl_steps [dict get $result dnl_steps] %.4f
    staircase::figure gain_range0 [dict get $result gain_range0]
    staircase::figure gain_range1 [dict get $result gain_range1]
}
