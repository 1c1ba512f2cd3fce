namespace eval staircase {
    variable codes 16

    # Field names of each record that the decks write, in order
    variable layout
    set layout(bench) {gain vdd edge}
    set layout(ev) {kind range input stop_on t0 stages}
    for {set k 0} {$k <= 16} {incr k} { lappend layout(ev) start$k }
    for {set k 0} {$k <= 16} {incr k} { lappend layout(ev) stop$k }
    lappend layout(ev) taps_on
    for {set k 0} {$k <= 16} {incr k} { lappend layout(ev) tap$k }
    lappend layout(ev) outs_on out_start out_stop rises_start rises_stop \
        grants_start grants_stop t_end level_start level_stop
    # Both grants of every mutex at the end of the event, in volts
    for {set k 1} {$k <= 16} {incr k} { lappend layout(ev) win_start$k }
    for {set k 1} {$k <= 16} {incr k} { lappend layout(ev) win_stop$k }
    # A pulse-train event: the 50 % crossings of its inputs, the next event's earlier rising
    # edge, the hold limit of the deck, the taps and outputs, the grants as START starts to
    # fall, the output levels 4 ns after START has fallen, the arrivals at the mutex of its near
    # tie (stage 0 where it has none) and the last fall of tap 0, tap 16 and stage 16 of each
    # line before the next event rises.
    set layout(train) {index input start_rise stop_rise start_fall stop_fall next_rise hold}
    for {set k 0} {$k <= 16} {incr k} { lappend layout(train) tap$k }
    lappend layout(train) out_start out_stop rises_start rises_stop grants_start \
        grants_stop level_start level_stop tie_stage tie_start tie_stop reset_at
    # The mutex whose transition a transition event was placed on, and its input
    set layout(target) {stage input}
    # Time points and end time of one simulation run; kind 8 is an offset-search run, 9 the train
    set layout(cost) {kind input points t_end}
    set layout(flip) {range input t0 start1 stop1 winner t_end}
    set layout(energy) {index range input t_low t_high charge rises_start rises_stop}
    set layout(tail) {t_low t_high charge}

    # Event kinds
    variable kinds {centre 1 transition 2 zero 3 negative 4 beyond 5 no_stop 6 full 7}

    # A fall of the output interval smaller than this is numerical noise. At reltol 1e-4 an
    # edge time after 16 stages moves by a few tenths of a ps with the time step, while a real
    # reversal moves a level by a large part of the 30 ps output step.
    variable interval_tolerance 1e-12

    # Transitions taken from different events must agree within this
    variable spread_limit 0.1e-12

    # A transition event runs this long past its last needed edge before its grants, rises
    # and output levels are read
    variable tail 1e-9

    # Bisection resolution, with room for rounding of the printed inputs
    variable flip_resolution 0.02e-12
}

# RECORDS

# Read the records of one run: a list of {type dict}. Every failure raises an error.
proc staircase::read_records {path} {
    variable layout
    if {![file exists $path]} {
        error "no measurement file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set records {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\w+)\s+=\s+\(\s*(.*?)\s*\)\s*$} $line -> type body]} {
            error "$path line $number is garbled: [string range $line 0 60]"
        }
        if {![info exists layout($type)]} {
            error "$path line $number has an unknown record type $type"
        }
        set values [regexp -all -inline {\S+} $body]
        set names $layout($type)
        if {[llength $values] != [llength $names]} {
            error "$path line $number ($type) has [llength $values] fields, [llength $names] expected"
        }
        set record {}
        foreach name $names value $values {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "$path line $number ($type) has a bad value '$value' for $name"
            }
            dict set record $name [expr {double($value)}]
        }
        lappend records [list $type $record]
    }
    if {[llength $records] == 0} {
        error "$path holds no records"
    }
    return $records
}

# Records of one type, as a list of dicts
proc staircase::select {records type} {
    set found {}
    foreach record $records {
        if {[lindex $record 0] eq $type} { lappend found [lindex $record 1] }
    }
    return $found
}

# Records of one range
proc staircase::of_range {records range} {
    set found {}
    foreach record $records {
        if {round([dict get $record range]) == $range} { lappend found $record }
    }
    return $found
}

# The single record of a type
proc staircase::single {records type} {
    set found [select $records $type]
    if {[llength $found] != 1} {
        error "expected one $type record, found [llength $found]"
    }
    return [lindex $found 0]
}

# A measured time; the decks write -1 where a crossing was not found
proc staircase::time_of {record name what} {
    if {![dict exists $record $name]} {
        error "$what: no field $name"
    }
    set value [dict get $record $name]
    if {$value < 0} {
        error "$what: $name was not measured"
    }
    return $value
}

# A count written as a real number
proc staircase::count_of {record name} {
    set value [dict get $record $name]
    set rounded [expr {round($value)}]
    if {abs($value - $rounded) > 1e-6 || $rounded < 0} {
        error "count $name is not a whole number: $value"
    }
    return $rounded
}

proc staircase::kind_name {record} {
    variable kinds
    set number [expr {round([dict get $record kind])}]
    foreach {name value} $kinds {
        if {$value == $number} { return $name }
    }
    error "unknown event kind $number"
}

# The one event of a kind. The count goes into the message through %d.
proc staircase::single_event {events kind message} {
    set found {}
    foreach event $events {
        if {[kind_name $event] eq $kind} { lappend found $event }
    }
    if {[llength $found] != 1} {
        error "[format $message [llength $found]], 1 expected"
    }
    return [lindex $found 0]
}

# CODES

# Ideal code of an input; a missing STOP is given as the empty string. The small term
# keeps an input exactly on a nominal transition from rounding down.
proc staircase::ideal_code {input step} {
    variable codes
    if {$input eq ""} { return $codes }
    set code [expr {int(floor($input / $step + 1e-6))}]
    return [expr {min($codes, max(0, $code))}]
}

# Gain-line tap intervals from tap 0, from a record with tap0..tap16
proc staircase::tap_intervals {record what} {
    variable codes
    set origin [time_of $record tap0 $what]
    set intervals {}
    for {set k 0} {$k <= $codes} {incr k} {
        lappend intervals [expr {[time_of $record tap$k $what] - $origin}]
    }
    return $intervals
}

# Tap intervals from tap 0 of an event that ended once the tap after its code had passed:
# the taps measured in order from tap 0. A tap written as -1 before a measured one fails.
proc staircase::measured_taps {record what} {
    variable codes
    set origin [time_of $record tap0 $what]
    set intervals {}
    set gap ""
    for {set k 0} {$k <= $codes} {incr k} {
        set value [dict get $record tap$k]
        if {$value < 0} {
            if {$gap eq ""} { set gap $k }
            continue
        }
        if {$gap ne ""} {
            error "$what: tap$gap was not measured"
        }
        lappend intervals [expr {$value - $origin}]
    }
    return $intervals
}

# Code of an event: the code whose interval lies nearest to the output interval
proc staircase::nearest_code {interval intervals} {
    set best 0
    set distance Inf
    set k 0
    foreach tap $intervals {
        set here [expr {abs($interval - $tap)}]
        if {$here < $distance} {
            set distance $here
            set best $k
        }
        incr k
    }
    return $best
}

# Reference intervals of the codes, with no selection delay of their own. Tap 0 is always
# selected by the OUT_START copy, so no event shows it unselected. Code k of 1 to 15 takes
# the interval from tap 1 to tap k in the missing-STOP event (where only tap 16 is selected)
# plus the mean unselected tap interval there (taps 1 to 15) for the first step; code 16
# takes tap 1 to tap 16 in the event at 0 ps (where only tap 0 is selected) plus its mean
# unselected tap interval (taps 1 to 16). Code 0 is no interval at all.
proc staircase::references {no_stop zero} {
    set open [tap_intervals $no_stop "missing-STOP event (level reference)"]
    set closed [tap_intervals $zero "event at 0 ps (level reference)"]
    set first [expr {([lindex $open 15] - [lindex $open 1]) / 14.0}]
    set references [list 0.0]
    for {set k 1} {$k <= 15} {incr k} {
        lappend references [expr {[lindex $open $k] - [lindex $open 1] + $first}]
    }
    set first [expr {([lindex $closed 16] - [lindex $closed 1]) / 15.0}]
    lappend references [expr {[lindex $closed 16] - [lindex $closed 1] + $first}]
    return $references
}

# The reference intervals of a run's events from rest. An event's code is read against these
# and not against the taps of the event itself: at code 0 tap 0 carries branch 0 and the
# OUT_START copy, and at ff, 1.32 V and -20 C that came 0.2 ps after tap 1, which then lay
# nearer the output interval than tap 0.
proc staircase::run_references {events} {
    set no_stop [single_event $events no_stop "%d missing-STOP events"]
    set zero [single_event $events zero "%d events at 0 ps"]
    return [references $no_stop $zero]
}

# The deck ends an event once the tap after its code has passed. An event that ended sooner
# was cut short, and fails.
proc staircase::check_cut {code taps what} {
    variable codes
    if {$code < $codes && [llength $taps] < $code + 2} {
        error "$what: tap[expr {$code + 1}] was not measured, so the event ended before the tap after its code"
    }
}

# Input, output interval and code of every from-rest event with a STOP, in input order
proc staircase::output_points {records} {
    set events [select $records ev]
    set references [run_references $events]
    set points {}
    foreach event $events {
        if {[dict get $event stop_on] < 0.5} continue
        set what "event at [dict get $event input] s"
        set interval [expr {[time_of $event out_stop $what] - [time_of $event out_start $what]}]
        set code [nearest_code $interval $references]
        check_cut $code [measured_taps $event $what] $what
        lappend points [list [dict get $event input] $interval $code]
    }
    if {$points eq {}} {
        error "no event with a STOP"
    }
    return [lsort -real -index 0 $points]
}

# STAIRCASE

# Exact least-squares slope, over a uniform input from low to high, of the staircase
# that starts at level 0 and steps to level k at transition k. Written as a sum of unit
# steps, so that transitions out of order still give a defined answer.
proc staircase::slope {transitions levels low high} {
    if {[llength $levels] != [llength $transitions] + 1} {
        error "[llength $levels] levels for [llength $transitions] transitions"
    }
    set width [expr {double($high) - $low}]
    if {$width <= 0} { error "empty fit window" }
    set middle [expr {($low + $high) / 2.0}]
    set sum 0.0
    set k 1
    foreach transition $transitions {
        set rise [expr {[lindex $levels $k] - [lindex $levels [expr {$k - 1}]]}]
        set at [expr {min($high, max($low, $transition))}]
        set sum [expr {$sum + $rise * ($width * $width / 4.0 - ($at - $middle) ** 2)}]
        incr k
    }
    return [expr {6.0 * $sum / $width ** 3}]
}

# Largest |value / mean - 1| over a list
proc staircase::worst_ratio {values} {
    if {[llength $values] == 0} { error "no values" }
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    if {$mean == 0} { error "mean of zero" }
    set worst 0.0
    foreach value $values {
        set worst [expr {max($worst, abs($value / $mean - 1.0))}]
    }
    return $worst
}

# Widths of codes 1..15 from transitions 1..16
proc staircase::widths {transitions} {
    set widths {}
    for {set k 1} {$k < [llength $transitions]} {incr k} {
        lappend widths [expr {[lindex $transitions $k] - [lindex $transitions [expr {$k - 1}]]}]
    }
    return $widths
}

# Steps between neighbouring values
proc staircase::steps {values} {
    return [widths $values]
}

# DECISION OFFSET

# From the flip records of one range: the input at which mutex 1 flips and the decision
# offset, which is its own arrival difference (stop1 - start1) at that input.
proc staircase::flip_point {flips {resolution {}}} {
    variable flip_resolution
    if {$resolution eq ""} { set resolution $flip_resolution }
    set low {}
    set high {}
    foreach flip $flips {
        set input [dict get $flip input]
        set winner [expr {round([dict get $flip winner])}]
        if {$winner == 1} {
            if {$high eq "" || $input < [dict get $high input]} { set high $flip }
        } elseif {$winner == 0} {
            if {$low eq "" || $input > [dict get $low input]} { set low $flip }
        } elseif {$winner == 2} {
            error "mutex 1 granted both sides at an input of [format %.4f [expr {$input * 1e12}]] ps"
        } else {
            error "mutex 1 did not decide at an input of [format %.4f [expr {$input * 1e12}]] ps"
        }
    }
    if {$low eq "" || $high eq ""} {
        error "the search did not bracket the flip of mutex 1"
    }
    foreach flip $flips {
        set input [dict get $flip input]
        set winner [expr {round([dict get $flip winner])}]
        if {($winner == 1 && $input <= [dict get $low input])
                || ($winner == 0 && $input >= [dict get $high input])} {
            error "mutex 1 decides out of order with the input"
        }
    }
    set gap [expr {[dict get $high input] - [dict get $low input]}]
    if {$gap > $resolution * 1.001} {
        error "the flip of mutex 1 is bracketed to [format %.4f [expr {$gap * 1e12}]] ps only"
    }
    set difference {}
    foreach flip [list $low $high] {
        lappend difference [expr {[time_of $flip stop1 flip] - [time_of $flip start1 flip]}]
    }
    set input [expr {([dict get $low input] + [dict get $high input]) / 2.0}]
    set offset [expr {([lindex $difference 0] + [lindex $difference 1]) / 2.0}]
    return [list $input $offset]
}

# TRANSITIONS

# Transition k from the two events nearest to it, one on each side, each placed by its own
# arrival difference at mutex k: an event lies above the transition where START leads there
# by more than the decision offset. Each event's estimate is input - (stop k - start k) +
# offset, and the transition is the mean of its two. The events were placed from the
# estimates of one event through all stages (placement), and neither may lie further from
# that place than half a step, or the middle of the code on its side where that code is wider
# (half the mean code width beyond the first and last transitions, where that is more).
# Returns {means spreads}, transitions 1..16.
proc staircase::transitions {events offset step placement} {
    variable codes
    variable spread_limit
    set pairs {}
    for {set k 1} {$k <= $codes} {incr k} {
        set below ""
        set above ""
        foreach event $events {
            if {[dict get $event stop_on] < 0.5} continue
            set input [dict get $event input]
            set what "event at [format %.3f [expr {$input * 1e12}]] ps"
            if {[dict get $event stages] < $codes} {
                error "$what: stage $codes not measured"
            }
            set lead [expr {[time_of $event stop$k $what] - [time_of $event start$k $what]}]
            set side [expr {$lead - $offset}]
            set found [list $input [expr {$input - $lead + $offset}] [expr {abs($side)}]]
            if {$side >= 0} {
                if {$above eq "" || abs($side) < [lindex $above 2]} { set above $found }
            } elseif {$below eq "" || abs($side) < [lindex $below 2]} {
                set below $found
            }
        }
        if {$below eq "" || $above eq ""} {
            error "transition $k is not bracketed: no event [expr {$below eq "" ? "below" : "above"}] it"
        }
        lappend pairs [list $below $above]
    }
    set means {}
    set spreads {}
    foreach pair $pairs {
        lassign $pair below above
        lappend means [expr {([lindex $below 1] + [lindex $above 1]) / 2.0}]
        lappend spreads [expr {abs([lindex $below 1] - [lindex $above 1])}]
    }

    # Brackets within half a step of their place, or the middle of the code next to it where
    # that code is wider. A code lies between neighbouring places by number or by input,
    # whichever is wider, so that places out of order, as the deck sets its events between
    # them, still have their neighbours.
    set places {}
    for {set k 1} {$k <= $codes} {incr k} {
        set what "placement event"
        lappend places [expr {[dict get $placement input] - [time_of $placement stop$k $what]
            + [time_of $placement start$k $what] + $offset}]
    }
    set half [expr {$step / 2.0}]
    set outer [expr {max($half, [mean_half_width $places])}]
    for {set k 1} {$k <= $codes} {incr k} {
        lassign [lindex $pairs [expr {$k - 1}]] below above
        set here [lindex $places [expr {$k - 1}]]
        set lower ""
        set upper ""
        foreach other [lreplace $places [expr {$k - 1}] [expr {$k - 1}]] {
            if {$other <= $here && ($lower eq "" || $other > $lower)} { set lower $other }
            if {$other > $here && ($upper eq "" || $other < $upper)} { set upper $other }
        }
        if {$k > 1} {
            set previous [lindex $places [expr {$k - 2}]]
            if {$lower eq "" || $previous < $lower} { set lower $previous }
        }
        set reach [expr {$lower eq "" || $lower > $here ? $outer : max($half, ($here - $lower) / 2.0)}]
        if {$here - [lindex $below 0] > $reach + $spread_limit} {
            error "transition $k: the nearest event below lies [format %.3f [expr {($here - [lindex $below 0]) * 1e12}]] ps\
                from its place, more than half a step"
        }
        if {$k < $codes} {
            set next [lindex $places $k]
            if {$upper eq "" || $next > $upper} { set upper $next }
        }
        set reach [expr {$upper eq "" || $upper < $here ? $outer : max($half, ($upper - $here) / 2.0)}]
        if {[lindex $above 0] - $here > $reach + $spread_limit} {
            error "transition $k: the nearest event above lies [format %.3f [expr {([lindex $above 0] - $here) * 1e12}]] ps\
                from its place, more than half a step"
        }
    }
    return [list $means $spreads]
}

# Transitions 1..16 of one range of a linearity run, from its core events (all but the full
# event of the whole amplifier, which gives the levels) and the flip of mutex 1. Returns
# {transitions spreads offset core full}.
proc staircase::linearity_transitions {events flips range} {
    set step [expr {3.75e-12 * (1 + $range)}]
    set core {}
    set full {}
    foreach event [of_range $events $range] {
        if {[kind_name $event] eq "full"} {
            lappend full $event
        } else {
            lappend core $event
        }
    }
    if {[llength $full] != 1} {
        error "range $range has [llength $full] full events, 1 expected"
    }
    lassign [flip_point [of_range $flips $range]] first offset
    set placement [single_event $core centre "range $range has %d events that place its transitions"]
    lassign [transitions $core $offset $step $placement] transitions spreads
    return [list $transitions $spreads $offset $core $full]
}

# Half the mean code width of a range, from transitions 1..16
proc staircase::mean_half_width {transitions} {
    set width [expr {([lindex $transitions end] - [lindex $transitions 0]) / ([llength $transitions] - 1.0)}]
    if {$width <= 0} {
        error "transition 16 does not lie above transition 1"
    }
    return [expr {$width / 2.0}]
}

# The 0.1 ps rule: a failure message when the transitions' two estimates differ by more
# than the limit, or the empty string
proc staircase::spread_failure {spreads} {
    variable spread_limit
    set worst [tcl::mathfunc::max {*}$spreads]
    if {$worst > $spread_limit} {
        return "the two estimates of a transition differ by [format %.4f [expr {$worst * 1e12}]] ps,\
            more than [format %.2f [expr {$spread_limit * 1e12}]] ps"
    }
    return ""
}

# GRANTS

# Events whose mutexes do not decide as their own transitions say. A mutex whose transition
# lies more than half a step below the input must grant START alone, one more than half a
# step above it STOP alone, and no mutex may grant both sides. Without a STOP every mutex must
# grant START. Returns a list of {index what reason}, one for each bad event, index counting
# from 0 in events.
proc staircase::grant_faults {events transitions step supply} {
    variable codes
    set half [expr {$step / 2.0}]
    set faults {}
    set index -1
    foreach event $events {
        incr index
        set input [dict get $event input]
        set what "[kind_name $event] event at [format %.3f [expr {$input * 1e12}]] ps"
        set reasons {}
        for {set k 1} {$k <= $codes} {incr k} {
            set start [level_of $event win_start$k $supply $what]
            set stop [level_of $event win_stop$k $supply $what]
            set transition [lindex $transitions [expr {$k - 1}]]
            if {$start && $stop} {
                lappend reasons "mutex $k granted both sides"
            } elseif {[dict get $event stop_on] < 0.5 || $input > $transition + $half} {
                if {!$start || $stop} { lappend reasons "mutex $k did not grant START" }
            } elseif {$input < $transition - $half} {
                if {$start || !$stop} { lappend reasons "mutex $k did not grant STOP" }
            }
        }
        if {$reasons ne {}} {
            lappend faults [list $index $what [join $reasons {, }]]
        }
    }
    return $faults
}

# A level read at the end of an event, as high (1) or low (0). A level outside the rails by
# more than a fifth of the supply was not read, which fails.
proc staircase::level_of {record name supply what} {
    if {![dict exists $record $name]} {
        error "$what: no field $name"
    }
    set level [dict get $record $name]
    if {$level < -0.2 * $supply || $level > 1.2 * $supply} {
        error "$what: $name was not read ([format %.3g $level] V)"
    }
    return [expr {$level > 0.5 * $supply}]
}

# The last edge that an event's figures need: stage 16 of each running line, both outputs and
# the tap after the code that the output reads. Taps that rise later, in the tail, are not
# needed.
proc staircase::last_edge {event what} {
    variable codes
    set last [time_of $event start$codes $what]
    if {[dict get $event stop_on] > 0.5} {
        set last [expr {max($last, [time_of $event stop$codes $what])}]
    }
    if {[dict get $event outs_on] > 0.5} {
        foreach name {out_start out_stop} {
            set last [expr {max($last, [time_of $event $name $what])}]
        }
        if {[dict get $event taps_on] > 0.5} {
            set interval [expr {[dict get $event out_stop] - [dict get $event out_start]}]
            set code [nearest_code $interval [measured_taps $event $what]]
            set after [expr {min($codes, $code + 1)}]
            set last [expr {max($last, [time_of $event tap$after $what])}]
        }
    }
    return $last
}

# Transition events must run the tail past their last needed edge, so that a select that
# drops or a late decision shows in the grants, rises and levels read at their end. An event
# cut short fails. Returns {index what reason} for each event whose outputs are not both high
# at its end.
proc staircase::tail_faults {events supply} {
    variable tail
    set faults {}
    set index -1
    foreach event $events {
        incr index
        if {[kind_name $event] ne "transition"} continue
        set what "transition event at [format %.3f [expr {[dict get $event input] * 1e12}]] ps"
        set past [expr {[dict get $event t_end] - [last_edge $event $what]}]
        if {$past < $tail * 0.999} {
            error "$what ended [format %.3f [expr {$past * 1e9}]] ns past its last edge,\
                not [format %.1f [expr {$tail * 1e9}]] ns"
        }
        if {[dict get $event outs_on] < 0.5} continue
        set low {}
        foreach name {level_start level_stop} {
            if {![level_of $event $name $supply $what]} { lappend low $name }
        }
        if {$low ne {}} {
            lappend faults [list $index $what "[join $low { and }] low at its end"]
        }
    }
    return $faults
}

# REVERSALS

# Points are {input code interval}, with input "" for a missing STOP, which goes last.
# Points at the same input form one group, in any order. Neighbouring groups count once when
# a code of the later one lies below a code of the earlier one, or an interval of the later
# one lies more than the tolerance below an interval of the earlier one. Points at the same
# input are compared by same_input instead, so that the order of a list never matters.
proc staircase::reversals {points} {
    variable interval_tolerance
    set groups [input_groups $points]
    set count 0
    for {set i 1} {$i < [llength $groups]} {incr i} {
        set before [lindex $groups [expr {$i - 1}]]
        set here [lindex $groups $i]
        set code_before [tcl::mathfunc::max {*}[lmap point $before {lindex $point 1}]]
        set interval_before [tcl::mathfunc::max {*}[lmap point $before {lindex $point 2}]]
        set code [tcl::mathfunc::min {*}[lmap point $here {lindex $point 1}]]
        set interval [tcl::mathfunc::min {*}[lmap point $here {lindex $point 2}]]
        if {$code < $code_before || $interval < $interval_before - $interval_tolerance} {
            incr count
        }
    }
    return $count
}

# Groups of points with equal inputs, in input order, the missing STOP last
proc staircase::input_groups {points} {
    set present {}
    set missing {}
    foreach point $points {
        if {[lindex $point 0] eq ""} { lappend missing $point } else { lappend present $point }
    }
    set groups {}
    set group {}
    set at ""
    foreach point [lsort -real -index 0 $present] {
        set input [lindex $point 0]
        if {$group ne {} && $input != $at} {
            lappend groups $group
            set group {}
        }
        lappend group $point
        set at $input
    }
    if {$group ne {}} { lappend groups $group }
    if {$missing ne {}} { lappend groups $missing }
    return $groups
}

# Groups of points at the same input whose intervals differ by more than the tolerance. Each
# such group is one bad event, whichever of its points comes first.
proc staircase::same_input {points} {
    variable interval_tolerance
    set count 0
    foreach group [input_groups $points] {
        if {[llength $group] < 2} continue
        set intervals [lmap point $group {lindex $point 2}]
        if {[tcl::mathfunc::max {*}$intervals] - [tcl::mathfunc::min {*}$intervals]
                > $interval_tolerance} {
            incr count
        }
    }
    return $count
}

# SELECTION LOAD

# Output steps between taps of equal selection load. A selected transmission gate loads its
# tap buffer and makes the tap late, and tap 0 is always selected by the OUT_START copy, so
# only neighbouring taps that are both unselected give a step: never tap 0, nor the tap of the
# event's own code. intervals are taps 0 to 16 from tap 0.
proc staircase::unselected_steps {intervals code} {
    variable codes
    if {[llength $intervals] != $codes + 1} {
        error "[llength $intervals] tap intervals, [expr {$codes + 1}] expected"
    }
    if {$code < 0 || $code > $codes} {
        error "code $code out of range"
    }
    set steps {}
    for {set k 1} {$k < $codes} {incr k} {
        if {$k == $code || $k + 1 == $code} continue
        lappend steps [expr {[lindex $intervals [expr {$k + 1}]] - [lindex $intervals $k]}]
    }
    if {[llength $steps] < 2} {
        error "fewer than two output steps between unselected taps"
    }
    return $steps
}

# Code of an event from its own arrival differences: the number of mutexes at which START
# leads by more than the decision offset. Every stage must be measured.
proc staircase::arrival_code {record offset what} {
    variable codes
    set code 0
    for {set k 1} {$k <= $codes} {incr k} {
        if {[time_of $record stop$k $what] - [time_of $record start$k $what] > $offset} {
            incr code
        }
    }
    return $code
}

# OUTPUT

proc staircase::figure {name value {format %.6g}} {
    puts "$name = [format $format $value]"
}

# Report a failure on stderr and stop. Messages carry no equals sign, because the
# sign-off tool reads figures from both output streams.
proc staircase::fail {bench message} {
    puts stderr "$bench: [string map {= :} $message]"
    exit 1
}

# Run a post script body, turning any error into a failure of the bench
proc staircase::guard {bench body} {
    if {[catch {uplevel 1 $body} message]} {
        fail $bench $message
    }
}

# The measurement file of a run
proc staircase::run_file {name} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    return [file join $env(SIGNOFF_DIR) $name]
}

# Run one deck in the run folder. ngspice in batch mode can exit 0 after an error, so its log
# is read as well.
proc staircase::run_deck {deck} {
    set log [file rootname [file tail $deck]].log
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "ngspice failed on $deck ($message), see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach pattern {{(?i)\merror\M} {(?i)timestep too small} {(?i)simulation\(s\) aborted}} {
        if {[regexp -line $pattern $text line]} {
            error "$deck: [string trim $line]"
        }
    }
}
