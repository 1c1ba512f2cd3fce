source [file join [file dirname [info script]] staircase.tcl]

namespace eval transfer {
    # The events whose arrival difference at their mutex must lie this near the decision
    # offset: the transition events and the pulse train's near tie
    variable tie_limit 0.05e-12

    # Both inputs are low for exactly this long between pulse-train events
    variable low_time 4e-9

    # Edge times that the deck sets exactly (input, hold, low time) must agree this well
    variable edge_tolerance 0.01e-12

    # Mutexes whose transitions the transition events are placed on, and that of the pulse
    # train's near tie, which repeats the input of its transition event from rest
    variable target_stages {1 8 15}
    variable tie_stage 1

    # Pulse-train events whose STOP falls at the hold limit after the later rising edge
    variable hold_events {0 3}
}

# Figures of one transfer run: reversals, bad_events, code_error, gain, level_error_ps, the
# spread of the transitions, the near ties, the reset margin of the pulse train and the time
# points. Returns a dict; raises an error when a figure cannot be measured.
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
    set targets [staircase::select $records target]
    set costs [staircase::select $records cost]
    if {[llength $events] != 24} {
        error "[llength $events] events from rest, 24 expected"
    }
    if {[llength $trains] != 4} {
        error "[llength $trains] pulse-train events, 4 expected"
    }
    if {[llength $costs] == 0} {
        error "no cost records, so no time points"
    }
    set references [staircase::run_references $events]
    lassign [staircase::flip_point [staircase::select $records flip]] first offset
    set beyond [staircase::single_event $events beyond "%d events at twice the range"]
    lassign [staircase::transitions $events $offset $step $beyond] transitions spreads

    # Figures that cannot be measured while the others can are left out, with the reason in
    # failures, and the bench fails once the others are printed. The spread of the transitions
    # is printed but not gated here: at trtol 0.5 the whole-amplifier events spread by up to
    # 0.3 ps, and a failed run would leave every row of the bench unmeasured.
    set failures {}

    # events whose mutexes decide against their own transitions, or whose outputs are not
    # both high after the tail of a transition event
    set faults [concat [staircase::grant_faults $events $transitions $step $supply] \
        [staircase::tail_faults $events $supply]]
    set faulty_events [lsort -unique -integer [lmap fault $faults {lindex $fault 0}]]

    # events from rest
    set bad 0
    set worst 0
    set points {}
    set by_code [lrepeat 17 {}]
    set tap_sums [lrepeat 17 0.0]
    set tap_counts [lrepeat 17 0]
    set unreadable {}
    set readings {}
    set no_stop {}
    set zero {}
    set index -1
    foreach event $events {
        incr index
        set kind [staircase::kind_name $event]
        set input [dict get $event input]
        set what "$kind event at [format %.3f [expr {$input * 1e12}]] ps"
        if {$kind eq "no_stop"} {
            if {[dict get $event stop_on] > 0.5} { error "$what has a STOP" }
            set what "missing-STOP event"
            set no_stop $event
        }
        if {$kind eq "zero"} { set zero $event }
        set rises_start [staircase::count_of $event rises_start]
        set rises_stop [staircase::count_of $event rises_stop]
        set faulty [expr {$rises_start != 1 || $rises_stop != 1 || $index in $faulty_events}]
        if {$rises_start == 0 || $rises_stop == 0} {
            lappend unreadable $what
            incr bad
            continue
        }
        set interval [expr {[staircase::time_of $event out_stop $what]
            - [staircase::time_of $event out_start $what]}]
        set taps [staircase::measured_taps $event $what]
        set code [staircase::nearest_code $interval $references]
        staircase::check_cut $code $taps $what
        if {$kind eq "no_stop"} { set input "" }
        if {$kind eq "beyond"} {
            # twice the range must lie beyond the corner's own last transition
            set lead [expr {[staircase::time_of $event stop16 $what]
                - [staircase::time_of $event start16 $what]}]
            if {$lead <= $offset} {
                lappend failures "$what lies inside the range: START leads mutex 16 by\
                    [format %.3f [expr {$lead * 1e12}]] ps, within its decision offset of\
                    [format %.3f [expr {$offset * 1e12}]] ps"
            }
        }
        if {$kind in {zero negative} && $code != 0} { set faulty 1 }
        if {$kind in {beyond no_stop} && $code != 16} { set faulty 1 }
        if {[staircase::count_of $event grants_start] != $code} { set faulty 1 }
        incr bad $faulty
        set worst [expr {max($worst, abs($code - [staircase::ideal_code $input $step]))}]
        lappend points [list $input $code $interval]
        lappend readings [list $what $code $interval]

        # Level k is the output of an event that reads code k. At a corner the events at
        # the nominal code centres read other codes, and some codes none at all.
        if {$kind ne "no_stop"} {
            lset by_code $code [concat [lindex $by_code $code] $interval]
        }
        set k 0
        foreach tap $taps {
            lset tap_sums $k [expr {[lindex $tap_sums $k] + $tap}]
            lset tap_counts $k [expr {[lindex $tap_counts $k] + 1}]
            incr k
        }
    }

    # pulse train: a mutex hands its grant to START when STOP falls first, so the grant
    # count is compared only where STOP outlasts START
    set margin ""
    set margins {}
    set train_tie ""
    foreach train $trains {
        set index [staircase::count_of $train index]
        set input [dict get $train input]
        set what "pulse-train event $index at [format %.3f [expr {$input * 1e12}]] ps"
        transfer::check_schedule $train $what
        set rises_start [staircase::count_of $train rises_start]
        set rises_stop [staircase::count_of $train rises_stop]
        set faulty [expr {$rises_start != 1 || $rises_stop != 1}]
        foreach name {level_start level_stop} {
            set level [dict get $train $name]
            # a level written as -1 was not read, which is not the same as low
            if {$level < -0.2 * $supply || $level > 1.2 * $supply} {
                error "$what: $name was not read ([format %.3g $level] V)"
            }
            if {$level > 0.1 * $supply} { set faulty 1 }
        }
        set reset_at [dict get $train reset_at]
        if {$reset_at < 0} {
            error "$what: the reset of tap 0, tap 16 or stage 16 was not seen before the next event"
        }
        set here [expr {[dict get $train next_rise] - $reset_at}]
        if {$margin eq "" || $here < $margin} { set margin $here }
        lappend margins [list $what $here]
        if {[staircase::count_of $train tie_stage] > 0} {
            if {$train_tie ne ""} { error "more than one pulse-train event has a near tie" }
            set train_tie [list $train $what]
        }
        if {$rises_start == 0 || $rises_stop == 0} {
            lappend unreadable $what
            incr bad
            continue
        }
        set interval [expr {[staircase::time_of $train out_stop $what]
            - [staircase::time_of $train out_start $what]}]
        set code [staircase::nearest_code $interval $references]
        staircase::check_cut $code [staircase::measured_taps $train $what] $what
        if {$input <= 0 && $code != 0} { set faulty 1 }
        if {[dict get $train stop_fall] > [dict get $train start_fall]
                && [staircase::count_of $train grants_start] != $code} {
            set faulty 1
        }
        incr bad $faulty
        set worst [expr {max($worst, abs($code - [staircase::ideal_code $input $step]))}]
        lappend points [list $input $code $interval]
        lappend readings [list $what $code $interval]
    }

    # two events at the same input whose outputs differ, in either order
    incr bad [staircase::same_input $points]

    set result [dict create bad_events $bad faults $faults]
    if {[llength $unreadable] > 0} {
        dict set result unreadable $unreadable
        if {$failures ne {}} { dict set result failures $failures }
        return $result
    }

    # near ties: the transition events and the pulse train's, each from its own arrivals
    if {[catch {transfer::ties $events $targets $train_tie $offset} ties]} {
        lappend failures $ties
    } else {
        dict set result tie_ps [expr {[tcl::mathfunc::max {*}[dict values $ties]] * 1e12}]
        dict set result ties $ties
    }

    # level errors against references with no selection delay of their own
    if {[catch {transfer::level_errors $no_stop $zero $references $readings} found]} {
        lappend failures $found
    } else {
        lassign $found level_error level_errors
        dict set result level_error_ps [expr {$level_error * 1e12}]
        dict set result level_errors $level_errors
    }

    # A code that no event reads takes its mean gain-line tap interval as its level
    set levels {}
    for {set k 0} {$k <= 16} {incr k} {
        set outputs [lindex $by_code $k]
        if {[llength $outputs] > 0} {
            lappend levels [expr {[tcl::mathop::+ {*}$outputs] / [llength $outputs]}]
        } elseif {[lindex $tap_counts $k] > 0} {
            lappend levels [expr {[lindex $tap_sums $k] / [lindex $tap_counts $k]}]
        } else {
            error "no event reads code $k or measures tap $k"
        }
    }
    set time_points 0
    foreach cost $costs {
        incr time_points [staircase::count_of $cost points]
    }
    dict set result reversals [staircase::reversals $points]
    dict set result code_error $worst
    dict set result gain [staircase::slope $transitions $levels 0 $window]
    dict set result reset_margin_ns [expr {$margin * 1e9}]
    dict set result reset_margins $margins
    dict set result time_points $time_points
    dict set result transition_spread_ps [expr {[tcl::mathfunc::max {*}$spreads] * 1e12}]
    dict set result first_transition_ps [expr {$first * 1e12}]
    # the input where code 16 begins, which moves with the corner's unit-load step
    dict set result last_transition_ps [expr {[lindex $transitions end] * 1e12}]
    dict set result offset_ps [expr {$offset * 1e12}]
    if {$failures ne {}} { dict set result failures $failures }
    return $result
}

# Largest level error over the readings {what code interval}, and each reading's error
proc transfer::level_errors {no_stop zero references readings} {
    set codes {}
    foreach {event name} [list $no_stop "missing-STOP event" $zero "event at 0 ps"] {
        set interval [expr {[staircase::time_of $event out_stop $name]
            - [staircase::time_of $event out_start $name]}]
        lappend codes [staircase::nearest_code $interval $references]
    }
    if {$codes ne {16 0}} {
        error "the level references need the missing STOP at code 16 and the event at 0 ps at\
            code 0, which read [join $codes { and }]"
    }
    set worst 0.0
    set errors {}
    foreach reading $readings {
        lassign $reading what code interval
        set error [expr {abs($interval - [lindex $references $code])}]
        lappend errors [list $what $code $error]
        set worst [expr {max($worst, $error)}]
    }
    return [list $worst $errors]
}

# The edges that the deck sets exactly: the input, both inputs low for exactly the low time
# before the next event, and STOP falling at the hold limit after the later rising edge
proc transfer::check_schedule {train what} {
    variable low_time
    variable edge_tolerance
    variable hold_events
    set start_rise [staircase::time_of $train start_rise $what]
    set stop_rise [staircase::time_of $train stop_rise $what]
    set start_fall [staircase::time_of $train start_fall $what]
    set stop_fall [staircase::time_of $train stop_fall $what]
    set next_rise [staircase::time_of $train next_rise $what]
    set input [dict get $train input]
    if {abs($stop_rise - $start_rise - $input) > $edge_tolerance} {
        error "$what: STOP rises [format %.3f [expr {($stop_rise - $start_rise) * 1e12}]] ps\
            after START, not at its input"
    }
    set low [expr {$next_rise - max($start_fall, $stop_fall)}]
    if {abs($low - $low_time) > $edge_tolerance} {
        error "$what: the inputs are low for [format %.4f [expr {$low * 1e9}]] ns before the\
            next event, not [format %.1f [expr {$low_time * 1e9}]] ns"
    }
    if {[staircase::count_of $train index] in $hold_events} {
        set hold [dict get $train hold]
        if {$hold <= 0} { error "$what: no hold limit" }
        set held [expr {$stop_fall - max($start_rise, $stop_rise)}]
        if {abs($held - $hold) > $edge_tolerance} {
            error "$what: STOP falls [format %.4f [expr {$held * 1e9}]] ns after the later\
                rising edge, not at the hold limit of [format %.4f [expr {$hold * 1e9}]] ns"
        }
    }
}

# Distance of each near tie from its transition: the arrival difference at its mutex, in its
# own event, minus the decision offset. Returns a dict from a name to the distance.
proc transfer::ties {events targets train_tie offset} {
    variable tie_limit
    variable target_stages
    variable tie_stage
    set ties {}
    set stages [lsort -integer [lmap target $targets {staircase::count_of $target stage}]]
    if {$stages ne [lsort -integer $target_stages]} {
        error "transition events placed at mutexes {$stages}, {$target_stages} expected"
    }
    set tie_input ""
    foreach target $targets {
        set stage [staircase::count_of $target stage]
        set input [dict get $target input]
        set found {}
        foreach event $events {
            if {[staircase::kind_name $event] eq "transition" && [dict get $event input] == $input} {
                lappend found $event
            }
        }
        if {[llength $found] != 1} {
            error "[llength $found] transition events at the input of transition $stage, 1 expected"
        }
        set event [lindex $found 0]
        set what "transition event $stage"
        set distance [expr {abs([staircase::time_of $event stop$stage $what]
            - [staircase::time_of $event start$stage $what] - $offset)}]
        dict set ties "transition $stage" $distance
        if {$stage == $tie_stage} { set tie_input $input }
    }
    foreach event $events {
        if {[staircase::kind_name $event] ne "transition"} continue
        if {[lsearch -real [lmap target $targets {dict get $target input}] [dict get $event input]] < 0} {
            error "a transition event at [format %.4f [expr {[dict get $event input] * 1e12}]] ps\
                has no target"
        }
    }
    transfer::within_limit $ties
    if {$train_tie eq ""} {
        error "no pulse-train event has a near tie"
    }
    lassign $train_tie train what
    set stage [staircase::count_of $train tie_stage]
    if {$stage != $tie_stage || [dict get $train input] != $tie_input} {
        error "$what: its near tie is not the input of transition $tie_stage from rest"
    }
    dict set ties "pulse train" [expr {abs([staircase::time_of $train tie_stop $what]
        - [staircase::time_of $train tie_start $what] - $offset)}]
    transfer::within_limit $ties
    return $ties
}

proc transfer::within_limit {ties} {
    variable tie_limit
    dict for {name distance} $ties {
        if {$distance > $tie_limit} {
            error "the near tie of the $name lies [format %.4f [expr {$distance * 1e12}]] ps from\
                its transition, more than [format %.2f [expr {$tie_limit * 1e12}]] ps"
        }
    }
}

if {[info script] eq $argv0} {
    staircase::guard transfer {
        set result [transfer_figures [staircase::read_records [staircase::run_file transfer.txt]]]
    }
    foreach fault [dict get $result faults] {
        puts "bad event, [join [lrange $fault 1 end] {: }]"
    }
    staircase::figure bad_events [dict get $result bad_events] %d
    if {[dict exists $result unreadable]} {
        staircase::fail transfer "no output edge, so no code, in: [join [dict get $result unreadable] {; }]"
    }
    staircase::figure reversals [dict get $result reversals] %d
    staircase::figure code_error [dict get $result code_error] %d
    if {[dict exists $result gain]} {
        staircase::figure gain [dict get $result gain]
    }
    # each event's level against its reference and each near tie, as lines without figures
    # (and without the word that the sign-off tool takes for a complaint)
    if {[dict exists $result level_errors]} {
        foreach reading [dict get $result level_errors] {
            lassign $reading what code distance
            puts [format "level of the %s (code %d): %.4f ps from its reference" $what $code \
                [expr {$distance * 1e12}]]
        }
    }
    if {[dict exists $result ties]} {
        dict for {name distance} [dict get $result ties] {
            puts [format "near tie of the %s: %.4f ps from its transition" $name [expr {$distance * 1e12}]]
        }
    }
    foreach reading [dict get $result reset_margins] {
        lassign $reading what here
        puts [format "reset of the %s: tap 0, tap 16 and stage 16 low %.4f ns before the next event rises" \
            $what [expr {$here * 1e9}]]
    }
    foreach {name format} {level_error_ps %.4f tie_ps %.4f} {
        if {[dict exists $result $name]} {
            staircase::figure $name [dict get $result $name] $format
        }
    }
    staircase::figure reset_margin_ns [dict get $result reset_margin_ns] %.4f
    staircase::figure time_points [dict get $result time_points] %d
    staircase::figure transition_spread_ps [dict get $result transition_spread_ps] %.4f
    staircase::figure first_transition_ps [dict get $result first_transition_ps] %.4f
    staircase::figure last_transition_ps [dict get $result last_transition_ps] %.4f
    staircase::figure offset_ps [dict get $result offset_ps] %.4f
    if {[dict exists $result failures]} {
        staircase::fail transfer [join [dict get $result failures] "; "]
    }
}
