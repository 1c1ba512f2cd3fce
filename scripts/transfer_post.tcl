source [file join [file dirname [info script]] staircase.tcl]

# Figures of one transfer run: reversals, bad_events, code_error, gain and the spread of
# the transitions. Returns a dict; raises an error when a figure cannot be measured.
proc transfer_figures {records} {
    set bench [staircase::single $records bench]
    set gain [dict get $bench gain]
    set supply [dict get $bench vdd]
    if {$gain == 8} {
        set window 50e-12
    } elseif {$gain == 4} {
        set window 100e-12
    } else {
        error "gain $gain is neither 8 nor 4"
    }
    set step [expr {30e-12 / $gain}]
    set events [staircase::select $records ev]
    set trains [staircase::select $records train]
    if {[llength $events] != 23} {
        error "[llength $events] events from rest, 23 expected"
    }
    if {[llength $trains] != 4} {
        error "[llength $trains] pulse-train events, 4 expected"
    }
    lassign [staircase::flip_point [staircase::select $records flip]] first offset
    lassign [staircase::transitions $events $offset $step] transitions spreads

    # events from rest
    set bad 0
    set worst 0
    set points {}
    set by_code [lrepeat 17 {}]
    set tap_sums [lrepeat 17 0.0]
    set tap_count 0
    set unreadable {}
    foreach event $events {
        set kind [staircase::kind_name $event]
        set input [dict get $event input]
        set what "$kind event at [format %.3f [expr {$input * 1e12}]] ps"
        set rises_start [staircase::count_of $event rises_start]
        set rises_stop [staircase::count_of $event rises_stop]
        set faulty [expr {$rises_start != 1 || $rises_stop != 1}]
        if {$rises_start == 0 || $rises_stop == 0} {
            lappend unreadable $what
            incr bad
            continue
        }
        set interval [expr {[staircase::time_of $event out_stop $what]
            - [staircase::time_of $event out_start $what]}]
        set code [staircase::nearest_code $interval [staircase::tap_intervals $event $what]]
        if {$kind eq "no_stop"} {
            if {[dict get $event stop_on] > 0.5} { error "$what has a STOP" }
            set input ""
        }
        if {$kind in {zero negative} && $code != 0} { set faulty 1 }
        if {$kind in {beyond no_stop} && $code != 16} { set faulty 1 }
        if {[staircase::count_of $event grants_start] != $code} { set faulty 1 }
        incr bad $faulty
        set worst [expr {max($worst, abs($code - [staircase::ideal_code $input $step]))}]
        lappend points [list $input $code $interval]

        # Level k is the output of an event that reads code k. At a corner the events at
        # the nominal code centres read other codes, and some codes none at all.
        if {$kind ne "no_stop"} {
            lset by_code $code [concat [lindex $by_code $code] $interval]
        }
        if {$kind eq "centre"} {
            set k 0
            foreach tap [staircase::tap_intervals $event $what] {
                lset tap_sums $k [expr {[lindex $tap_sums $k] + $tap}]
                incr k
            }
            incr tap_count
        }
    }

    # pulse train: a mutex hands its grant to START when STOP falls first, so the grant
    # count is compared only where STOP outlasts START
    foreach train $trains {
        set input [dict get $train input]
        set what "pulse-train event at [format %.3f [expr {$input * 1e12}]] ps"
        set rises_start [staircase::count_of $train rises_start]
        set rises_stop [staircase::count_of $train rises_stop]
        set faulty [expr {$rises_start != 1 || $rises_stop != 1}]
        foreach name {level_start level_stop} {
            if {[dict get $train $name] > 0.1 * $supply} { set faulty 1 }
        }
        if {$rises_start == 0 || $rises_stop == 0} {
            lappend unreadable $what
            incr bad
            continue
        }
        set interval [expr {[staircase::time_of $train out_stop $what]
            - [staircase::time_of $train out_start $what]}]
        set code [staircase::nearest_code $interval [staircase::tap_intervals $train $what]]
        if {$input <= 0 && $code != 0} { set faulty 1 }
        if {[dict get $train stop_fall] > [dict get $train start_fall]
                && [staircase::count_of $train grants_start] != $code} {
            set faulty 1
        }
        incr bad $faulty
        set worst [expr {max($worst, abs($code - [staircase::ideal_code $input $step]))}]
        lappend points [list $input $code $interval]
    }

    set result [dict create bad_events $bad]
    if {[llength $unreadable] > 0} {
        dict set result unreadable $unreadable
        return $result
    }
    # A code that no event reads takes its mean gain-line tap interval as its level
    set levels {}
    for {set k 0} {$k <= 16} {incr k} {
        set outputs [lindex $by_code $k]
        if {[llength $outputs] > 0} {
            lappend levels [expr {[tcl::mathop::+ {*}$outputs] / [llength $outputs]}]
        } else {
            lappend levels [expr {[lindex $tap_sums $k] / $tap_count}]
        }
    }
    dict set result reversals [staircase::reversals $points]
    dict set result code_error $worst
    dict set result gain [staircase::slope $transitions $levels 0 $window]
    dict set result transition_spread_ps [expr {[tcl::mathfunc::max {*}$spreads] * 1e12}]
    dict set result first_transition_ps [expr {$first * 1e12}]
    dict set result offset_ps [expr {$offset * 1e12}]
    return $result
}

if {[info script] eq $argv0} {
    staircase::guard transfer {
        set result [transfer_figures [staircase::read_records [staircase::run_file transfer.txt]]]
    }
    staircase::figure bad_events [dict get $result bad_events] %d
    if {[dict exists $result unreadable]} {
        staircase::fail transfer "no output edge, so no code, in: [join [dict get $result unreadable] {; }]"
    }
    staircase::figure reversals [dict get $result reversals] %d
    staircase::figure code_error [dict get $result code_error] %d
    staircase::figure gain [dict get $result gain]
    staircase::figure transition_spread_ps [dict get $result transition_spread_ps] %.4f
    staircase::figure first_transition_ps [dict get $result first_transition_ps] %.4f
    staircase::figure offset_ps [dict get $result offset_ps] %.4f
}
