package require tcltest 2.5
namespace import -force tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts staircase.tcl]

# Least-squares slope of a staircase by brute force over a fine grid
proc numeric_slope {transitions levels low high} {
    set count 200000
    set width [expr {$high - $low}]
    set sum_t 0.0; set sum_y 0.0; set sum_tt 0.0; set sum_ty 0.0
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {$low + ($i + 0.5) * $width / $count}]
        set code 0
        foreach transition $transitions {
            if {$t >= $transition} { incr code }
        }
        set y [lindex $levels $code]
        set sum_t [expr {$sum_t + $t}]
        set sum_y [expr {$sum_y + $y}]
        set sum_tt [expr {$sum_tt + $t * $t}]
        set sum_ty [expr {$sum_ty + $t * $y}]
    }
    return [expr {($count * $sum_ty - $sum_t * $sum_y) / ($count * $sum_tt - $sum_t * $sum_t)}]
}

proc ideal_staircase {step {offset 0}} {
    set transitions {}
    set levels {0}
    for {set k 1} {$k <= 16} {incr k} {
        lappend transitions [expr {$k * $step + $offset}]
        lappend levels [expr {$k * 30e-12}]
    }
    return [list $transitions $levels]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# SLOPE

test slope-single-step {one step at the middle of the window has slope 1.5 h / W} -body {
    near [staircase::slope {25e-12} {0 30e-12} 0 50e-12] 0.9 1e-12
} -result 1

test slope-ideal-gain8 {ideal gain-8 staircase matches a brute-force fit} -body {
    lassign [ideal_staircase 3.75e-12] transitions levels
    set exact [staircase::slope $transitions $levels 0 50e-12]
    set numeric [numeric_slope $transitions $levels 0 50e-12]
    list [near $exact $numeric 1e-4] [near $exact 8 0.4]
} -result {1 1}

test slope-ideal-gain4 {ideal gain-4 staircase with an offset matches a brute-force fit} -body {
    lassign [ideal_staircase 7.5e-12 0.6e-12] transitions levels
    set exact [staircase::slope $transitions $levels 0 100e-12]
    list [near $exact [numeric_slope $transitions $levels 0 100e-12] 1e-4] [near $exact 4 0.2]
} -result {1 1}

test slope-factor-two {levels twice as far apart give exactly twice the gain} -body {
    lassign [ideal_staircase 3.75e-12] transitions levels
    set doubled {}
    foreach level $levels { lappend doubled [expr {2 * $level}] }
    near [staircase::slope $transitions $doubled 0 50e-12] \
        [expr {2 * [staircase::slope $transitions $levels 0 50e-12]}] 1e-9
} -result 1

test slope-sign {a falling staircase gives a negative gain} -body {
    lassign [ideal_staircase 3.75e-12] transitions levels
    near [staircase::slope $transitions [lreverse $levels] 0 50e-12] \
        [expr {-[staircase::slope $transitions $levels 0 50e-12]}] 1e-9
} -result 1

test slope-outside-window {steps outside the window do not count} -body {
    staircase::slope {-5e-12 60e-12} {0 30e-12 60e-12} 0 50e-12
} -result 0.0

test slope-level-count {levels must be one more than transitions} -body {
    staircase::slope {1e-12 2e-12} {0 1} 0 50e-12
} -returnCodes error -match glob -result {*levels for*}

# IDEAL CODE

test ideal-negative {-20 ps reads code 0, not -6} -body {
    staircase::ideal_code -20e-12 3.75e-12
} -result 0

test ideal-twice-range {twice the range reads 16, not 32} -body {
    list [staircase::ideal_code 120e-12 3.75e-12] [staircase::ideal_code 240e-12 7.5e-12]
} -result {16 16}

test ideal-no-stop {a missing STOP reads 16} -body {
    staircase::ideal_code "" 3.75e-12
} -result 16

test ideal-transitions {nominal transitions and code centres} -body {
    list [staircase::ideal_code 3.75e-12 3.75e-12] [staircase::ideal_code 30e-12 3.75e-12] \
        [staircase::ideal_code 28.125e-12 3.75e-12] [staircase::ideal_code 56.25e-12 3.75e-12] \
        [staircase::ideal_code 0 7.5e-12]
} -result {1 8 7 15 0}

# NEAREST CODE

test nearest-code {the nearest tap interval wins} -body {
    set intervals {}
    for {set k 0} {$k <= 16} {incr k} { lappend intervals [expr {$k * 30e-12}] }
    list [staircase::nearest_code 44e-12 $intervals] [staircase::nearest_code 46e-12 $intervals] \
        [staircase::nearest_code -60e-12 $intervals] [staircase::nearest_code 600e-12 $intervals]
} -result {1 2 0 16}

test nearest-code-stretched {a slow gain line still reads its own taps} -body {
    set intervals {}
    for {set k 0} {$k <= 16} {incr k} { lappend intervals [expr {$k * 36e-12}] }
    staircase::nearest_code [expr {10 * 36e-12 + 1e-12}] $intervals
} -result 10

# WORST RATIO

test worst-ratio-orders {the worst deviation is found in either order} -body {
    set one [staircase::worst_ratio {1.0 1.0 1.0 1.3}]
    set two [staircase::worst_ratio {1.3 1.0 1.0 1.0}]
    list [near $one [expr {1.3 / 1.075 - 1}] 1e-12] [near $two $one 1e-15]
} -result {1 1}

test worst-ratio-low-first {a narrow value before a wide one} -body {
    set one [staircase::worst_ratio {0.5 1.0 1.0 1.2}]
    set two [staircase::worst_ratio {1.2 1.0 1.0 0.5}]
    list [near $one [expr {1 - 0.5 / 0.925}] 1e-12] [near $two $one 1e-15]
} -result {1 1}

test worst-ratio-reversed {a reversed step counts as more than one step} -body {
    expr {[staircase::worst_ratio {1.0 1.0 -1.0 1.0}] > 1}
} -result 1

test widths {widths of codes between transitions} -body {
    staircase::widths {1 3 6 10}
} -result {2 3 4}

# REVERSALS

test reversals-none {a rising staircase with the missing STOP last} -body {
    staircase::reversals {{{} 16 480e-12} {10e-12 2 60e-12} {-20e-12 0 0} {5e-12 1 30e-12} {75e-12 16 480e-12}}
} -result 0

test reversals-code {a code that falls counts once} -body {
    staircase::reversals {{0 0 0} {5e-12 2 60e-12} {10e-12 1 30e-12} {15e-12 3 90e-12}}
} -result 1

test reversals-no-stop-last {a missing STOP below the top code is a reversal} -body {
    staircase::reversals {{{} 15 450e-12} {75e-12 16 480e-12} {10e-12 2 60e-12}}
} -result 1

test reversals-interval {a level that falls by 2 ps counts, by 0.5 ps does not} -body {
    list [staircase::reversals {{0 1 30e-12} {1e-12 1 28e-12}}] \
        [staircase::reversals {{0 1 30e-12} {1e-12 1 29.5e-12}}]
} -result {1 0}

# FLIP POINT

proc flip {input winner difference} {
    dict create range 0 input $input t0 200e-12 start1 300e-12 \
        stop1 [expr {300e-12 + $difference}] winner $winner t_end 5e-10
}

test flip-point {the flip input and the arrival difference there} -body {
    set flips [list [flip 2e-12 0 -1.7e-12] [flip 6e-12 1 2.3e-12] [flip 4.00e-12 0 0.29e-12] \
        [flip 4.02e-12 1 0.31e-12]]
    lassign [staircase::flip_point $flips] input offset
    list [near $input 4.01e-12 1e-18] [near $offset 0.3e-12 1e-18]
} -result {1 1}

test flip-point-order {the records may come in any order} -body {
    set flips [list [flip 4.02e-12 1 0.31e-12] [flip 4.00e-12 0 0.29e-12] [flip 6e-12 1 2.3e-12]]
    lassign [staircase::flip_point $flips] input offset
    list [near $input 4.01e-12 1e-18] [near $offset 0.3e-12 1e-18]
} -result {1 1}

test flip-point-sign {STOP winning above START winning is refused} -body {
    staircase::flip_point [list [flip 4.00e-12 1 0.29e-12] [flip 4.02e-12 0 0.31e-12]]
} -returnCodes error -match glob -result {*out of order*}

test flip-point-one-side {a search where START always wins fails} -body {
    staircase::flip_point [list [flip 4.00e-12 1 0.29e-12] [flip 4.02e-12 1 0.31e-12]]
} -returnCodes error -match glob -result {*did not bracket*}

test flip-point-undecided {an undecided mutex fails} -body {
    staircase::flip_point [list [flip 4.00e-12 0 0.29e-12] [flip 4.01e-12 -1 0.3e-12] [flip 4.02e-12 1 0.31e-12]]
} -returnCodes error -match glob -result {*did not decide*}

test flip-point-coarse {a bracket wider than 0.02 ps fails} -body {
    staircase::flip_point [list [flip 4.00e-12 0 0.29e-12] [flip 4.05e-12 1 0.34e-12]]
} -returnCodes error -match glob -result {*bracketed to*}

test flip-point-out-of-order {a decision against the input order fails} -body {
    staircase::flip_point [list [flip 4.00e-12 0 0.29e-12] [flip 4.02e-12 1 0.31e-12] \
        [flip 5e-12 0 1.3e-12]]
} -returnCodes error -match glob -result {*out of order*}

# TRANSITIONS

# An event whose stage-k arrival difference puts transition k at the given place (without the
# offset), read 1 ns after both edges have left stage 16, with the grants of an ideal mutex
# of the given offset
proc line_event {input step places {offset 0}} {
    set event [dict create kind 2 range 0 input $input stop_on 1 t0 200e-12 stages 16 \
        taps_on 0 outs_on 0 level_start -1 level_stop -1]
    for {set k 0} {$k <= 16} {incr k} {
        set start [expr {260e-12 + $k * 58.75e-12}]
        set place [expr {[dict exists $places $k] ? [dict get $places $k] : $k * $step}]
        dict set event start$k $start
        dict set event stop$k [expr {$start + $input - $place}]
        dict set event tap$k -1
        if {$k > 0} {
            set lead [expr {$input - $place > $offset}]
            dict set event win_start$k [expr {$lead ? 1.2 : 0.0}]
            dict set event win_stop$k [expr {$lead ? 0.0 : 1.2}]
        }
    }
    dict set event t_end [expr {max([dict get $event start16], [dict get $event stop16]) + 1.001e-9}]
    return $event
}

# The events that bracket transitions k steps plus the offset: the middle of every code
proc centre_events {step offset {places {}}} {
    set events {}
    for {set k 0} {$k <= 16} {incr k} {
        lappend events [line_event [expr {($k + 0.5) * $step + $offset}] $step $places $offset]
    }
    return $events
}

# The event through all stages that places the transitions, at 16.5 steps
proc placement {step {places {}} {offset 0}} {
    dict replace [line_event [expr {16.5 * $step + $offset}] $step $places $offset] kind 1
}

test transitions-mean {each transition from the events on either side of it} -body {
    lassign [staircase::transitions [centre_events 3.75e-12 0.3e-12] 0.3e-12 3.75e-12 [placement 3.75e-12 {} 0.3e-12]] means spreads
    list [near [lindex $means 0] 4.05e-12 1e-18] [near [lindex $means 15] 60.3e-12 1e-18] \
        [near [tcl::mathfunc::max {*}$spreads] 0 1e-18]
} -result {1 1 1}

test transitions-factor {transitions two steps apart are found two steps apart} -body {
    lassign [staircase::transitions [centre_events 7.5e-12 0] 0 7.5e-12 [placement 7.5e-12]] means
    list [near [lindex $means 0] 7.5e-12 1e-18] [near [lindex $means 15] 120e-12 1e-18]
} -result {1 1}

test transitions-offset-sign {a larger decision offset moves every transition up by it} -body {
    lassign [staircase::transitions [centre_events 3.75e-12 1e-12] 1e-12 3.75e-12 [placement 3.75e-12 {} 1e-12]] means
    near [lindex $means 7] 31e-12 1e-18
} -result 1

test transitions-spread-orders {a spread of 0.2 ps is found in either order} -body {
    set events [centre_events 3.75e-12 0]
    set low [line_event 28.125e-12 3.75e-12 {8 30.0e-12}]
    set high [line_event 31.875e-12 3.75e-12 {8 30.2e-12}]
    set others [lreplace $events 7 8]
    lassign [staircase::transitions [concat $others [list $low $high]] 0 3.75e-12 [placement 3.75e-12]] means one
    lassign [staircase::transitions [concat [list $high $low] $others] 0 3.75e-12 [placement 3.75e-12]] means two
    list [near [lindex $one 7] 0.2e-12 1e-18] [near [lindex $two 7] 0.2e-12 1e-18] \
        [near [lindex $means 7] 30.1e-12 1e-18]
} -result {1 1 1}

test transitions-nearest {an event two codes away does not count} -body {
    set events [centre_events 3.75e-12 0]
    lappend events [line_event 37.5e-12 3.75e-12 {8 35e-12}]
    lassign [staircase::transitions $events 0 3.75e-12 [placement 3.75e-12]] means spreads
    near [tcl::mathfunc::max {*}$spreads] 0 1e-18
} -result 1

test transitions-rule {the spread rule fails above 0.1 ps, in either order, and not below} -body {
    list [staircase::spread_failure {0.02e-12 0.15e-12}] [staircase::spread_failure {0.15e-12 0.02e-12}] \
        [staircase::spread_failure {0.02e-12 0.09e-12}]
} -match glob -result {{*differ by 0.1500 ps*} {*differ by 0.1500 ps*} {}}

test transitions-far-corner {code centres of the nominal step do not bracket a slow corner} -body {
    # 1.36 times the step, as at ss_cold: transition 16 lies beyond the last nominal centre
    set events {}
    for {set k 0} {$k <= 16} {incr k} {
        lappend events [line_event [expr {($k + 0.5) * 3.75e-12}] 5.1e-12 {}]
    }
    staircase::transitions $events 0 3.75e-12 [placement 3.75e-12]
} -returnCodes error -result {transition 13 is not bracketed: no event above it}

test transitions-neighbours {an event a code and a half away does not bracket} -body {
    staircase::transitions [lreplace [centre_events 3.75e-12 0] 7 7] 0 3.75e-12 [placement 3.75e-12]
} -returnCodes error -result {transition 7: the nearest event above lies 5.625 ps from its place, more than half a step}

test transitions-neighbours-below {nor from below} -body {
    staircase::transitions [lreplace [centre_events 3.75e-12 0] 0 0] 0 3.75e-12 [placement 3.75e-12]
} -returnCodes error -result {transition 1 is not bracketed: no event below it}

test transitions-half-step {an event 0.9 step above its transition is too far} -body {
    set events [lreplace [centre_events 3.75e-12 0] 4 4 [line_event [expr {4.9 * 3.75e-12}] 3.75e-12 {}]]
    staircase::transitions $events 0 3.75e-12 [placement 3.75e-12]
} -returnCodes error -match glob -result {transition 4: the nearest event above lies 3.375 ps from its place, more than half a step}

test transitions-half-step-below {or 0.9 step below} -body {
    set events [lreplace [centre_events 3.75e-12 0] 4 4 [line_event [expr {4.1 * 3.75e-12}] 3.75e-12 {}]]
    staircase::transitions $events 0 3.75e-12 [placement 3.75e-12]
} -returnCodes error -match glob -result {transition 5: the nearest event below lies 3.375 ps from its place, more than half a step}

test transitions-wide-code {a code 1.4 steps wide is bracketed from its middle} -body {
    set places {}
    for {set k 9} {$k <= 16} {incr k} { dict set places $k [expr {($k + 0.4) * 3.75e-12}] }
    set events {}
    for {set k 0} {$k <= 16} {incr k} {
        set low [expr {$k == 0 ? 0 : [expr {[dict exists $places $k] ? [dict get $places $k] : $k * 3.75e-12}]}]
        set k1 [expr {$k + 1}]
        set high [expr {$k == 16 ? $low + 3.75e-12 : [expr {[dict exists $places $k1] ? [dict get $places $k1] : $k1 * 3.75e-12}]}]
        lappend events [line_event [expr {($low + $high) / 2}] 3.75e-12 $places]
    }
    lassign [staircase::transitions $events 0 3.75e-12 [placement 3.75e-12 $places]] means
    near [lindex $means 8] 35.25e-12 1e-18
} -result 1

test transitions-missing {a transition with no event above it fails} -body {
    staircase::transitions [list [line_event 1.875e-12 3.75e-12 {}]] 0 3.75e-12 [placement 3.75e-12]
} -returnCodes error -match glob -result {transition 1 is not bracketed: no event above it}

test transitions-unmeasured {a needed crossing written as -1 fails} -body {
    set event [line_event 1.875e-12 3.75e-12 {}]
    dict set event stop1 -1
    staircase::transitions [list $event] 0 3.75e-12 [placement 3.75e-12]
} -returnCodes error -match glob -result {*stop1 was not measured*}

test transitions-short-event {an event that did not reach stage 16 fails} -body {
    set events [centre_events 3.75e-12 0]
    lset events 3 [dict replace [lindex $events 3] stages 4]
    staircase::transitions $events 0 3.75e-12 [placement 3.75e-12]
} -returnCodes error -match glob -result {*stage 16 not measured}

# GRANTS

proc ideal_transitions {step offset} {
    set transitions {}
    for {set k 1} {$k <= 16} {incr k} { lappend transitions [expr {$k * $step + $offset}] }
    return $transitions
}

# Set mutex k of an event to grant START (1), STOP (0) or both (2)
proc grant {event k side} {
    dict set event win_start$k [expr {$side >= 1 ? 1.2 : 0.0}]
    dict set event win_stop$k [expr {$side != 1 ? 1.2 : 0.0}]
    return $event
}

# The grant faults of the centre events with one mutex deciding at its own place
proc late_mutex {k late} {
    set events {}
    foreach event [centre_events 3.75e-12 0] {
        set lead [expr {[dict get $event input] - $k * 3.75e-12 > $late}]
        lappend events [grant $event $k $lead]
    }
    staircase::grant_faults $events [ideal_transitions 3.75e-12 0] 3.75e-12 1.2
}

test grants-ideal {ideal mutexes give no bad event} -body {
    staircase::grant_faults [centre_events 3.75e-12 0.3e-12] [ideal_transitions 3.75e-12 0.3e-12] 3.75e-12 1.2
} -result {}

test grants-late {a mutex deciding 6 ps late is a bad event, one 1.5 ps late is not} -body {
    list [llength [late_mutex 8 6e-12]] [llength [late_mutex 8 1.5e-12]]
} -result {1 0}

test grants-early {a mutex deciding 6 ps early is a bad event too} -body {
    lindex [late_mutex 8 -6e-12] 0
} -result {6 {transition event at 24.375 ps} {mutex 8 did not grant STOP}}

test grants-late-reason {the late mutex is named with the side it missed} -body {
    lindex [late_mutex 8 6e-12] 0
} -result {9 {transition event at 35.625 ps} {mutex 8 did not grant START}}

test grants-both {a mutex granting both sides is a bad event, even at its tie} -body {
    set events [centre_events 3.75e-12 0]
    lset events 4 [grant [lindex $events 4] 5 2]
    lset events 10 [grant [lindex $events 10] 2 2]
    lmap fault [staircase::grant_faults $events [ideal_transitions 3.75e-12 0] 3.75e-12 1.2] {lindex $fault 2}
} -result {{mutex 5 granted both sides} {mutex 2 granted both sides}}

test grants-none {a mutex far from its tie that grants neither side is a bad event} -body {
    set events [centre_events 3.75e-12 0]
    set event [lindex $events 12]
    dict set event win_start3 0.0
    lset events 12 $event
    llength [staircase::grant_faults $events [ideal_transitions 3.75e-12 0] 3.75e-12 1.2]
} -result 1

test grants-no-stop {without a STOP every mutex must grant START} -body {
    set event [dict replace [line_event 0 3.75e-12 {}] stop_on 0 kind 6]
    for {set k 1} {$k <= 16} {incr k} { set event [grant $event $k 1] }
    set good [staircase::grant_faults [list $event] [ideal_transitions 3.75e-12 0] 3.75e-12 1.2]
    set bad [staircase::grant_faults [list [grant $event 16 0]] [ideal_transitions 3.75e-12 0] 3.75e-12 1.2]
    list [llength $good] [llength $bad]
} -result {0 1}

test grants-unread {a grant written as -1 fails} -body {
    set event [lindex [centre_events 3.75e-12 0] 3]
    dict set event win_stop7 -1
    staircase::grant_faults [list $event] [ideal_transitions 3.75e-12 0] 3.75e-12 1.2
} -returnCodes error -match glob -result {*win_stop7 was not read*}

# TAIL

test tail-short {a transition event read less than 1 ns past its last edge fails} -body {
    set event [lindex [centre_events 3.75e-12 0] 3]
    dict set event t_end [expr {[dict get $event stop16] + 0.5e-9}]
    staircase::tail_faults [list $event] 1.2
} -returnCodes error -match glob -result {*ended 0.* ns past its last edge, not 1.0 ns}

test tail-later-edge {the tail counts from the later of the two stage-16 edges} -body {
    set event [lindex [centre_events 3.75e-12 0] 3]
    # STOP leads, so its stage 16 is the earlier edge
    dict set event t_end [expr {[dict get $event start16] + 0.9e-9}]
    staircase::tail_faults [list $event] 1.2
} -returnCodes error -match glob -result {*past its last edge*}

test tail-kept {a transition event read after its tail passes, and other events are not held to it} -body {
    set event [lindex [centre_events 3.75e-12 0] 3]
    set short [dict replace $event kind 1 t_end [dict get $event start16]]
    staircase::tail_faults [list $event $short] 1.2
} -result {}

# RECORDS

proc write_case {name text} {
    tcltest::makeFile $text $name [tcltest::temporaryDirectory]
}

test records-missing {a missing file fails} -body {
    staircase::read_records [file join [tcltest::temporaryDirectory] no_such_file.txt]
} -returnCodes error -match glob -result {no measurement file*}

test records-empty {an empty file fails} -body {
    staircase::read_records [write_case empty.txt ""]
} -returnCodes error -match glob -result {*holds no records}

test records-garbled {a garbled line fails} -body {
    staircase::read_records [write_case garbled.txt "bench = (  8.0\t1.2\t4e-11\t)\nflip = (  0 1e-12 2e-10"]
} -returnCodes error -match glob -result {*line 2 is garbled*}

test records-short {a short line fails} -body {
    staircase::read_records [write_case short.txt "bench = (  8.0\t1.2\t)"]
} -returnCodes error -match glob -result {*2 fields, 3 expected}

test records-value {a field that is not a number fails} -body {
    staircase::read_records [write_case value.txt "bench = (  8.0\tnan\t4e-11\t)"]
} -returnCodes error -match glob -result {*bad value*}

test records-type {an unknown record fails} -body {
    staircase::read_records [write_case type.txt "other = (  1\t)"]
} -returnCodes error -match glob -result {*unknown record type other}

test records-read {a good record reads back by name} -body {
    set records [staircase::read_records [write_case good.txt "bench = (  8.000000000000e+00\t1.2\t4e-11\t)"]]
    dict get [staircase::single $records bench] vdd
} -result 1.2

test count-whole {a count must be a whole number} -body {
    staircase::count_of {rises 1.5} rises
} -returnCodes error -match glob -result {*not a whole number*}

# SELECTION LOAD

proc thirty {} {
    set intervals {}
    for {set k 0} {$k <= 16} {incr k} { lappend intervals [expr {$k * 30e-12}] }
    return $intervals
}

test unselected-steps-code16 {code 16 leaves the steps between taps 1 and 15} -body {
    set intervals [thirty]
    lset intervals 16 [expr {[lindex $intervals 16] + 10e-12}]
    set steps [staircase::unselected_steps $intervals 16]
    list [llength $steps] [expr {abs([tcl::mathfunc::max {*}$steps] - 30e-12) < 1e-18}]
} -result {14 1}

test unselected-steps-code8 {code 8 leaves out both steps at tap 8} -body {
    set intervals [thirty]
    lset intervals 8 [expr {[lindex $intervals 8] + 10e-12}]
    set steps [staircase::unselected_steps $intervals 8]
    list [llength $steps] [expr {abs([tcl::mathfunc::max {*}$steps] - 30e-12) < 1e-18}] \
        [expr {abs([tcl::mathfunc::min {*}$steps] - 30e-12) < 1e-18}]
} -result {13 1 1}

test unselected-steps-code0 {code 0 selects only tap 0, so the step to tap 16 counts} -body {
    set intervals [thirty]
    lset intervals 16 [expr {[lindex $intervals 16] + 10e-12}]
    set steps [staircase::unselected_steps $intervals 0]
    list [llength $steps] [format %.1f [expr {[lindex $steps end] * 1e12}]]
} -result {15 40.0}

test unselected-steps-code1 {code 1 leaves out the steps from tap 0 and tap 1} -body {
    llength [staircase::unselected_steps [thirty] 1]
} -result 14

test unselected-steps-short {a tap list that is cut short fails} -body {
    staircase::unselected_steps [lrange [thirty] 0 15] 16
} -returnCodes error -match glob -result {16 tap intervals, 17 expected}

test unselected-steps-bad-code {a code outside 0 to 16 fails} -body {
    staircase::unselected_steps [thirty] 17
} -returnCodes error -match glob -result {code 17 out of range}

test arrival-code {the code is the number of mutexes where START leads by more than the offset} -body {
    set event [line_event [expr {8.5 * 3.75e-12}] 3.75e-12 {}]
    list [staircase::arrival_code $event 0.3e-12 arrival] \
        [staircase::arrival_code [line_event [expr {8.05 * 3.75e-12}] 3.75e-12 {}] 0.3e-12 arrival] \
        [staircase::arrival_code [line_event -20e-12 3.75e-12 {}] 0.3e-12 arrival] \
        [staircase::arrival_code [line_event 120e-12 3.75e-12 {}] 0.3e-12 arrival]
} -result {8 7 0 16}

# SAME INPUT AND GROUPED REVERSALS

test same-input-orders {two events at one input 5 ps apart are one bad event in either order} -body {
    set low {30e-12 8 240e-12}
    set high {30e-12 8 245e-12}
    set others {{26e-12 6 180e-12} {34e-12 9 270e-12}}
    list [staircase::same_input [concat [list $low $high] $others]] \
        [staircase::same_input [concat [list $high $low] $others]] \
        [staircase::reversals [concat [list $low $high] $others]] \
        [staircase::reversals [concat [list $high $low] $others]]
} -result {1 1 0 0}

test same-input-small {two events at one input 0.5 ps apart are not bad} -body {
    staircase::same_input {{30e-12 8 240e-12} {30e-12 8 240.5e-12}}
} -result 0

test reversals-group-next {a group whose lower output falls below the step before counts once, in either order} -body {
    set points {{26e-12 7 210e-12} {30e-12 8 240e-12} {30e-12 6 205e-12}}
    list [staircase::reversals $points] [staircase::reversals [lreverse $points]]
} -result {1 1}

test tail-needed-taps {taps that rise in the tail after the tap after the code do not count} -body {
    set event [dict replace [lindex [centre_events 3.75e-12 0] 3] outs_on 1 taps_on 1 level_start 1.2 level_stop 1.2]
    # code 3 at a 30 ps tap step, read 1 ns after tap 4, with taps 5 to 16 rising in the tail
    for {set k 0} {$k <= 16} {incr k} { dict set event tap$k [expr {1.6e-9 + $k * 30e-12}] }
    dict set event out_start 1.5e-9
    dict set event out_stop [expr {1.5e-9 + 90e-12}]
    dict set event t_end [expr {1.72e-9 + 1.0005e-9}]
    set kept [staircase::tail_faults [list $event] 1.2]
    dict set event t_end [expr {1.72e-9 + 0.9e-9}]
    list $kept [catch {staircase::tail_faults [list $event] 1.2}]
} -result {{} 1}

test single-event-one {the one event of a kind is returned} -body {
    set events [list {kind 1 input 1} {kind 5 input 2} {kind 1 input 3}]
    dict get [staircase::single_event $events beyond "%d beyond"] input
} -result 2

test single-event-two {two events of the kind fail, with their count} -body {
    staircase::single_event [list {kind 5 input 1} {kind 5 input 2}] beyond "%d events at twice the range"
} -returnCodes error -result {2 events at twice the range, 1 expected}

test single-event-none {no event of the kind fails} -body {
    staircase::single_event [list {kind 1 input 1}] beyond "%d events at twice the range"
} -returnCodes error -result {0 events at twice the range, 1 expected}

# DECK RUNS

proc deck_folder {name text} {
    set folder [file join [tcltest::temporaryDirectory] run_deck_$name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder $name.sp] w]
    puts $channel $text
    close $channel
    return $folder
}

test run-deck-good {a clean deck runs and leaves its log beside it} -body {
    set folder [deck_folder good "run deck test\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end"]
    cd $folder
    staircase::run_deck [file join $folder good.sp]
    file exists [file join $folder good.log]
} -cleanup { cd $root } -result 1

test run-deck-error {an error in the log fails the run although ngspice exits 0} -body {
    set folder [deck_folder broken "run deck test\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = nowhere + 1\n.endc\n.end"]
    cd $folder
    staircase::run_deck [file join $folder broken.sp]
} -cleanup { cd $root } -returnCodes error -match glob -result {*broken.sp: *rror*}

test run-deck-exit {ngspice stopping on an unknown cell fails the run} -body {
    set folder [deck_folder unknown "run deck test\nv1 a 0 1\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end"]
    cd $folder
    staircase::run_deck [file join $folder unknown.sp]
} -cleanup { cd $root } -returnCodes error -match glob -result {ngspice failed on *unknown.sp*}

test run-deck-missing {a deck that is not there fails} -body {
    set folder [deck_folder absent "run deck test\n.end"]
    cd $folder
    staircase::run_deck [file join $folder none.sp]
} -cleanup { cd $root } -returnCodes error -match glob -result {*none.sp*}
