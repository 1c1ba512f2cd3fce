package require tcltest 2.5
namespace import -force tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts transfer_post.tcl]
set cases [file join $root tests cases]

# Each case is read once; the tests edit copies of it
proc load_case {name} {
    if {![info exists ::loaded($name)]} {
        set ::loaded($name) [staircase::read_records [file join $::cases $name]]
    }
    return $::loaded($name)
}

# Apply a script to every record of a type; the record is in the variable record
proc edit {records type script} {
    set edited {}
    foreach item $records {
        lassign $item kind record
        if {$kind eq $type} { eval $script }
        lappend edited [list $kind $record]
    }
    return $edited
}

# Reference gain of the synthetic case: transitions k steps plus the 0.3 ps offset,
# levels 30 ps a code, fitted by brute force
proc reference_gain {step window} {
    set count 200000
    set sum_t 0.0; set sum_y 0.0; set sum_tt 0.0; set sum_ty 0.0
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {($i + 0.5) * $window / $count}]
        set code [expr {min(16, max(0, int(ceil(($t - 0.3e-12) / $step)) - 1))}]
        set y [expr {$code * 30e-12}]
        set sum_t [expr {$sum_t + $t}]
        set sum_y [expr {$sum_y + $y}]
        set sum_tt [expr {$sum_tt + $t * $t}]
        set sum_ty [expr {$sum_ty + $t * $y}]
    }
    return [expr {($count * $sum_ty - $sum_t * $sum_y) / ($count * $sum_tt - $sum_t * $sum_t)}]
}

# Put an event's OUT_STOP on a given tap
proc move_code {record code} {
    dict set record out_stop [expr {[dict get $record tap$code] + 100e-12}]
    dict set record grants_start $code
    return $record
}

test transfer-ideal-gain8 {ideal gain-8 staircase} -body {
    set result [transfer_figures [load_case transfer_gain8.txt]]
    list [dict get $result bad_events] [dict get $result reversals] [dict get $result code_error] \
        [expr {abs([dict get $result gain] - [reference_gain 3.75e-12 50e-12]) < 2e-4}] \
        [expr {[dict get $result transition_spread_ps] < 1e-6}] \
        [expr {abs([dict get $result first_transition_ps] - 4.05) < 0.01}] \
        [expr {abs([dict get $result last_transition_ps] - 60.3) < 0.01}]
} -result {0 0 1 1 1 1 1}

test transfer-ideal-gain4 {ideal gain-4 staircase} -body {
    set result [transfer_figures [load_case transfer_gain4.txt]]
    list [dict get $result bad_events] [dict get $result reversals] [dict get $result code_error] \
        [expr {abs([dict get $result gain] - [reference_gain 7.5e-12 100e-12]) < 1e-4}] \
        [expr {abs([dict get $result first_transition_ps] - 7.8) < 0.01}] \
        [expr {abs([dict get $result last_transition_ps] - 120.3) < 0.01}]
} -result {0 0 1 1 1 1}

test transfer-review-cases {-20 ps and twice the range read their clamped codes} -body {
    set records [edit [load_case transfer_gain8.txt] ev {
        if {[dict get $record kind] == 5} { dict set record input 120e-12 }
    }]
    set result [transfer_figures $records]
    list [dict get $result code_error] [dict get $result bad_events]
} -result {1 0}

test transfer-swapped-outputs {OUT_START and OUT_STOP exchanged is caught} -body {
    set records [edit [load_case transfer_gain8.txt] ev {
        set first [dict get $record out_start]
        dict set record out_start [dict get $record out_stop]
        dict set record out_stop $first
    }]
    set result [transfer_figures $records]
    list [expr {[dict get $result bad_events] > 10}] [expr {[dict get $result code_error] > 10}]
} -result {1 1}

test transfer-swapped-lines {start and stop lines exchanged reverse the staircase, which fails} -body {
    set swap {
        foreach name [dict keys $record] {
            if {[regexp {^start(\d+)$} $name -> k] && [dict exists $record stop$k]
                    && [dict get $record stop$k] >= 0} {
                set first [dict get $record $name]
                dict set record $name [dict get $record stop$k]
                dict set record stop$k $first
            }
        }
    }
    set records [edit [edit [load_case transfer_gain8.txt] ev $swap] flip $swap]
    transfer_figures $records
} -returnCodes error -result {transition 16 does not lie above transition 1}

test transfer-swapped-sign {inputs recorded with the wrong sign are caught} -body {
    set records [edit [load_case transfer_gain8.txt] ev {
        dict set record input [expr {-[dict get $record input]}]
    }]
    catch {transfer_figures $records} result
    expr {![dict exists $result code_error] || [dict get $result code_error] > 10}
} -result 1

test transfer-code-error-orders {the worst code error is found in either order} -body {
    set errors {}
    foreach pair {{3.5 6 9.5 10} {3.5 4 9.5 12}} {
        lassign $pair first first_code second second_code
        set records [edit [load_case transfer_gain8.txt] ev {
            set steps [expr {([dict get $record input] - 0.3e-12) / 3.75e-12}]
            if {[dict get $record kind] == 1 && abs($steps - $::first) < 1e-6} {
                set record [move_code $record $::first_code]
            }
            if {[dict get $record kind] == 1 && abs($steps - $::second) < 1e-6} {
                set record [move_code $record $::second_code]
            }
        }]
        lappend errors [dict get [transfer_figures $records] code_error]
    }
    set errors
} -result {3 3}

test transfer-no-stop-low {a missing STOP below code 16 is a bad event and a reversal} -body {
    set records [edit [load_case transfer_gain8.txt] ev {
        if {[dict get $record kind] == 6} { set record [move_code $record 15] }
    }]
    set result [transfer_figures $records]
    list [dict get $result bad_events] [dict get $result reversals] [dict get $result code_error]
} -result {1 1 1}

test transfer-grants {a grant count that differs from the code is a bad event} -body {
    set records [edit [load_case transfer_gain8.txt] ev {
        if {[dict get $record kind] == 3} { dict set record grants_start 1 }
    }]
    dict get [transfer_figures $records] bad_events
} -result 1

test transfer-double-edge {two rising edges on an output is a bad event} -body {
    set records [edit [load_case transfer_gain8.txt] ev {
        if {[dict get $record kind] == 2} { dict set record rises_stop 2 }
    }]
    dict get [transfer_figures $records] bad_events
} -result 3

test transfer-no-edge {an event with no OUT_STOP edge has no code} -body {
    set records [edit [load_case transfer_gain8.txt] ev {
        if {[dict get $record kind] == 4} { dict set record rises_stop 0 }
    }]
    set result [transfer_figures $records]
    list [dict get $result bad_events] [dict exists $result unreadable] [dict exists $result gain]
} -result {1 1 0}

test transfer-train-reset {outputs still high 4 ns after START falls is a bad event} -body {
    set records [edit [load_case transfer_gain8.txt] train {
        if {[dict get $record index] == 1} { dict set record level_stop 0.6 }
    }]
    dict get [transfer_figures $records] bad_events
} -result 1

test transfer-train-code {an early STOP that does not read code 0 is a bad event} -body {
    set records [edit [load_case transfer_gain8.txt] train {
        if {[dict get $record index] == 3} {
            dict set record out_stop [expr {[dict get $record tap16] + 100e-12}]
        }
    }]
    set result [transfer_figures $records]
    list [dict get $result bad_events] [dict get $result code_error] [dict get $result reversals]
} -result {1 16 1}

test transfer-train-handover {a hand-over after STOP falls first is not a bad event} -body {
    dict get [transfer_figures [load_case transfer_gain8.txt]] bad_events
} -result 0

test transfer-spread-printed {a spread over 0.1 ps is printed, and the gain is still given} -body {
    set case [file join $::cases transfer_gain8.txt]
    set channel [open $case]
    set text [read $channel]
    close $channel
    set lines [split $text \n]
    set index [lsearch -regexp $lines {^ev = \(  1\.0+e\+00\s+0\.0+e\+00\s+1\.3425}]
    set fields [regexp -all -inline {\S+} [lindex $lines $index]]
    set values [lrange $fields 3 end-1]
    lset values 27 [expr {[lindex $values 27] + 0.2e-12}]
    lset lines $index "ev = (  [join $values \t]\t)"
    set folder [file join [tcltest::temporaryDirectory] spread]
    file mkdir $folder
    set channel [open [file join $folder transfer.txt] w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    set env(SIGNOFF_DIR) $folder
    set code [catch {exec tclsh [file join $::root scripts transfer_post.tcl] 2>@1} output]
    list $code [string match "*transition_spread_ps = 0.2000*" $output] [string match "*gain = *" $output] \
        [string match "*differ by 0.2000 ps, more than 0.10 ps*" $output]
} -result {0 1 1 0}

test transfer-missing-event {a missing event fails} -body {
    transfer_figures [lreplace [load_case transfer_gain8.txt] 2 2]
} -returnCodes error -match glob -result {*events from rest, 24 expected}

test transfer-missing-measure {a tap written as -1 fails} -body {
    transfer_figures [edit [load_case transfer_gain8.txt] ev {
        if {[dict get $record kind] == 3} { dict set record tap5 -1 }
    }]
} -returnCodes error -match glob -result {*tap5 was not measured}

test transfer-script-missing-file {the post script fails without its file} -body {
    set folder [file join [tcltest::temporaryDirectory] empty_run]
    file mkdir $folder
    set env(SIGNOFF_DIR) $folder
    set code [catch {exec tclsh [file join $::root scripts transfer_post.tcl] 2>@1} output]
    list $code [string match "*no measurement file*" $output] [string match "* = *" $output]
} -result {1 1 0}

test transfer-script-garbled {the post script fails on a cut-off line} -body {
    set folder [file join [tcltest::temporaryDirectory] cut_run]
    file mkdir $folder
    set channel [open [file join $::cases transfer_gain8.txt]]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder transfer.txt] w]
    puts -nonewline $channel [string range $text 0 end-200]
    close $channel
    set env(SIGNOFF_DIR) $folder
    set code [catch {exec tclsh [file join $::root scripts transfer_post.tcl] 2>@1} output]
    list $code [string match "*garbled*" $output] [string match "* = *" $output]
} -result {1 1 0}

test transfer-script-good {the post script prints its figures} -body {
    set folder [file join [tcltest::temporaryDirectory] good_run]
    file mkdir $folder
    file copy -force [file join $::cases transfer_gain8.txt] [file join $folder transfer.txt]
    set env(SIGNOFF_DIR) $folder
    set output [exec tclsh [file join $::root scripts transfer_post.tcl]]
    regexp -all -line {^(reversals|bad_events|code_error|gain) = } $output
} -result 4

# Two code-centre events of the gain-8 case, at first and second steps of input, with a
# shift added to one field of each
proc shift_two_centres {first first_field first_shift second second_field second_shift} {
    set records {}
    foreach item [load_case transfer_gain8.txt] {
        lassign $item kind record
        if {$kind eq "ev" && [dict get $record kind] == 1} {
            set steps [expr {([dict get $record input] - 0.3e-12) / 3.75e-12}]
            foreach {at field shift} [list $first $first_field $first_shift $second $second_field $second_shift] {
                if {abs($steps - $at) < 1e-6} {
                    dict set record $field [expr {[dict get $record $field] + $shift}]
                }
            }
        }
        lappend records [list $kind $record]
    }
    return $records
}

test transfer-spread-orders {the largest spread over transitions is found in either order} -body {
    set spreads {}
    foreach pair {{2.5 0.05e-12 10.5 0.2e-12} {2.5 0.2e-12 10.5 0.05e-12}} {
        lassign $pair first first_shift second second_shift
        set records [shift_two_centres $first stop3 $first_shift $second stop11 $second_shift]
        lappend spreads [format %.4f [dict get [transfer_figures $records] transition_spread_ps]]
    }
    set spreads
} -result {0.2000 0.2000}

test output-points-known {the table gives each event its interval and code, in input order} -body {
    set points [staircase::output_points [load_case transfer_gain8.txt]]
    set centres {}
    foreach point $points {
        lassign $point input interval code
        set steps [expr {($input - 0.3e-12) / 3.75e-12}]
        if {abs($steps - floor($steps) - 0.5) < 1e-6 && $steps > 0} {
            lappend centres [format "%d %.3f" $code [expr {$interval * 1e12}]]
        }
    }
    list [llength $points] [llength $centres] [lindex $centres 0] [lindex $centres 7] [lindex $centres end]
} -result {23 17 {0 0.000} {7 210.000} {16 480.000}}

test output-points-order {events given in reverse input order come out in input order} -body {
    set records [load_case transfer_gain8.txt]
    set inputs {}
    foreach point [staircase::output_points [lreverse $records]] { lappend inputs [lindex $point 0] }
    expr {$inputs eq [lsort -real $inputs]}
} -result 1

# The events at and below 0 ps as at ff, 1.32 V and -20 C: tap 0 carries branch 0 and the
# OUT_START copy, so it and both outputs come 30.17 ps late, tap 1 lies 0.17 ps before tap 0,
# and the output interval is -0.30 ps
proc late_tap0 {records} {
    edit $records ev {
        if {[dict get $record kind] in {3 4} || [dict get $record input] == 0} {
            foreach name {tap0 out_start out_stop} {
                dict set record $name [expr {[dict get $record $name] + 30.17e-12}]
            }
            dict set record out_stop [expr {[dict get $record out_stop] - 0.30e-12}]
        }
    }
}

test transfer-code-late-tap0 {code 0 is read against the references, not against a late tap 0} -body {
    set records [late_tap0 [load_case transfer_gain8.txt]]
    set zero [staircase::single_event [staircase::select $records ev] zero "%d events at 0 ps"]
    set interval [expr {[dict get $zero out_stop] - [dict get $zero out_start]}]
    set result [transfer_figures $records]
    set codes [lmap point [staircase::output_points $records] {
        if {[lindex $point 0] > 0} continue
        lindex $point 2
    }]
    list [staircase::nearest_code $interval [staircase::measured_taps $zero zero]] $codes \
        [dict get $result bad_events] [format %.2f [dict get $result level_error_ps]]
} -result {1 {0 0} 0 0.30}

test output-points-no-reference {a run without its missing-STOP event has no references and fails} -body {
    staircase::output_points [lsearch -all -inline -not -regexp [load_case transfer_gain8.txt] {kind 6\.0}]
} -returnCodes error -match glob -result {*0 missing-STOP events, 1 expected}

test output-points-unmeasured {an event without its OUT_STOP edge fails} -body {
    staircase::output_points [edit [load_case transfer_gain8.txt] ev {
        if {[dict get $record kind] == 3} { dict set record out_stop -1 }
    }]
} -returnCodes error -match glob -result {*out_stop was not measured}

# The gain-8 case moved to a corner: start-line stages of stage_step more than the stop
# line, taps tap_step apart, each event read by the same 0.3 ps mutex
proc corner_case {stage_step tap_step} {
    set ::corner_stage $stage_step
    set ::corner_tap $tap_step
    edit [load_case transfer_gain8.txt] ev {
        set stage_step $::corner_stage
        set tap_step $::corner_tap
        set t0 [dict get $record t0]
        set input [dict get $record input]
        set steps [expr {($input - 0.3e-12) / 3.75e-12}]
        # the code centres and transition events sit at the corner's own places
        if {round([dict get $record kind]) in {1 2}} {
            set input [expr {$steps * $stage_step + 0.3e-12}]
            dict set record input $input
        }
        set stop_on [expr {[dict get $record stop_on] > 0.5}]
        set code 0
        for {set k 0} {$k <= 16} {incr k} {
            dict set record start$k [expr {$t0 + 60e-12 + $k * (55e-12 + $stage_step)}]
            if {$stop_on} { dict set record stop$k [expr {$t0 + $input + 60e-12 + $k * 55e-12}] }
            dict set record tap$k [expr {$t0 + 1400e-12 + $k * $tap_step}]
            if {$k > 0 && (!$stop_on || $input - $k * $stage_step > 0.3e-12)} { set code $k }
        }
        for {set k 1} {$k <= 16} {incr k} {
            dict set record win_start$k [expr {$k <= $code ? 1.2 : 0.0}]
            dict set record win_stop$k [expr {$k <= $code ? 0.0 : 1.2}]
        }
        dict set record out_stop [expr {[dict get $record tap$code] + 100e-12}]
        dict set record out_start [expr {[dict get $record tap0] + 100e-12}]
        dict set record t_end [expr {max([dict get $record out_stop], [dict get $record tap16]) + 1.02e-9}]
        dict set record grants_start $code
        dict set record grants_stop [expr {16 - $code}]
    }
}

proc corner_reference {stage_step tap_step} {
    set transitions {}
    set levels {0.0}
    for {set k 1} {$k <= 16} {incr k} {
        lappend transitions [expr {$k * $stage_step + 0.3e-12}]
        lappend levels [expr {$k * $tap_step}]
    }
    staircase::slope $transitions $levels 0 50e-12
}

test transfer-gain-slow-corner {levels follow the code each event reads, not its nominal centre} -body {
    set figures [transfer_figures [corner_case 4.6875e-12 36e-12]]
    format "%.4f %.4f" [dict get $figures gain] [corner_reference 4.6875e-12 36e-12]
} -match regexp -result {^(\S+) \1$}

test transfer-gain-fast-corner {a fast corner reads its own staircase} -body {
    set figures [transfer_figures [corner_case 3.0e-12 24e-12]]
    format "%.4f %.4f" [dict get $figures gain] [corner_reference 3.0e-12 24e-12]
} -match regexp -result {^(\S+) \1$}

test transfer-gain-unread-code {a code that no event reads takes its tap interval} -body {
    # the centre of code 9 reads code 10 with a level 6 ps long, so code 9 takes tap 9
    set records [edit [load_case transfer_gain8.txt] ev {
        if {[dict get $record kind] == 1 && abs([dict get $record input] - (9.5 * 3.75e-12 + 0.3e-12)) < 1e-18} {
            set record [move_code $record 10]
            dict set record out_stop [expr {[dict get $record out_stop] + 6e-12}]
        }
    }]
    set levels {0.0}
    set transitions {}
    for {set k 1} {$k <= 16} {incr k} {
        lappend transitions [expr {$k * 3.75e-12 + 0.3e-12}]
        lappend levels [expr {$k == 10 ? 303e-12 : $k * 30e-12}]
    }
    format "%.4f %.4f" [dict get [transfer_figures $records] gain] [staircase::slope $transitions $levels 0 50e-12]
} -match regexp -result {^(\S+) \1$}

test transfer-gain-corner-value {a slow corner with 1.25 times the step and 1.2 times the taps reads about 7.6} -body {
    format %.1f [dict get [transfer_figures [corner_case 4.6875e-12 36e-12]] gain]
} -result 7.6

# TRANSFER: EVENTS THAT END AT THEIR LAST NEEDED EDGE, RULES, LEVELS, TIES AND THE TRAIN

# Cut every event from rest back to the taps that the deck waits for: the tap after its code,
# or every tap for the missing STOP and the event at 0 ps
proc cut_taps {records} {
    edit $records ev {
        set event_kind [dict get $record kind]
        if {$event_kind != 6 && $event_kind != 3} {
            set interval [expr {[dict get $record out_stop] - [dict get $record out_start]}]
            set code [staircase::nearest_code $interval [staircase::tap_intervals $record cut]]
            for {set k [expr {$code + 2}]} {$k <= 16} {incr k} { dict set record tap$k -1 }
        }
    }
}

# Figures of the gain-8 case with one record edited; type is ev or train, match a condition
# on the record, change a script on it
proc with_edit {type match change} {
    set ::edit_match $match
    set ::edit_change $change
    transfer_figures [edit [load_case transfer_gain8.txt] $type {
        if $::edit_match { eval $::edit_change }
    }]
}

test transfer-cut-taps {events that end at the tap after their code give the same figures} -body {
    set full [transfer_figures [load_case transfer_gain8.txt]]
    set cut [transfer_figures [cut_taps [load_case transfer_gain8.txt]]]
    set same 1
    foreach name {bad_events reversals code_error gain level_error_ps tie_ps} {
        if {[dict get $full $name] != [dict get $cut $name]} { set same 0 }
    }
    set same
} -result 1

test transfer-cut-too-far {an event that ends before the tap after its code fails} -body {
    transfer_figures [edit [cut_taps [load_case transfer_gain8.txt]] ev {
        if {abs([dict get $record input] - (7.5 * 3.75e-12 + 0.3e-12)) < 1e-18} { dict set record tap8 -1 }
    }]
} -returnCodes error -match glob -result {*tap8 was not measured, so the event ended before the tap after its code}

test transfer-rule-zero {an event at 0 ps that reads code 1 is a bad event} -body {
    dict get [with_edit ev {[dict get $record kind] == 3} {set record [move_code $record 1]}] bad_events
} -result 1

test transfer-rule-negative {an event at -20 ps that reads code 2 is a bad event} -body {
    dict get [with_edit ev {[dict get $record kind] == 4} {set record [move_code $record 2]}] bad_events
} -result 1

test transfer-rule-beyond {an event at twice the range that reads code 15 is a bad event} -body {
    dict get [with_edit ev {[dict get $record kind] == 5} {set record [move_code $record 15]}] bad_events
} -result 1

test transfer-rule-no-stop {a missing STOP that reads code 15 is a bad event} -body {
    dict get [with_edit ev {[dict get $record kind] == 6} {set record [move_code $record 15]}] bad_events
} -result 1

test transfer-rule-grants-centre {a code-centre event whose grants miss its code is a bad event} -body {
    dict get [with_edit ev {abs([dict get $record input] - (9.5 * 3.75e-12 + 0.3e-12)) < 1e-18} {
        dict set record grants_start 10
    }] bad_events
} -result 1

test transfer-rule-grants-train {a train event whose STOP outlasts START and whose grants miss its code is bad} -body {
    dict get [with_edit train {[dict get $record index] == 2} {dict set record grants_start 11}] bad_events
} -result 1

test transfer-rule-edges-start {two rising edges on OUT_START is a bad event} -body {
    dict get [with_edit ev {abs([dict get $record input] - (2.5 * 3.75e-12 + 0.3e-12)) < 1e-18} {
        dict set record rises_start 2
    }] bad_events
} -result 1

test transfer-rule-edges-train {two rising edges on OUT_STOP in the train is a bad event} -body {
    dict get [with_edit train {[dict get $record index] == 1} {dict set record rises_stop 2}] bad_events
} -result 1

test transfer-rule-level-start {OUT_START still high 4 ns after START falls is a bad event} -body {
    dict get [with_edit train {[dict get $record index] == 2} {dict set record level_start 0.9}] bad_events
} -result 1

test transfer-level-unread {a level written as -1 is unreadable, not low} -body {
    with_edit train {[dict get $record index] == 3} {dict set record level_stop -1}
} -returnCodes error -match glob -result {*level_stop was not read*}

test transfer-level-unread-start {an OUT_START level written as -1 fails too} -body {
    with_edit train {[dict get $record index] == 0} {dict set record level_start -1}
} -returnCodes error -match glob -result {*level_start was not read*}

# Same input: the pulse train's near tie repeats the input of transition 1 from rest
proc shift_output {records type match shift} {
    set ::edit_match $match
    set ::edit_shift $shift
    edit $records $type {
        if $::edit_match {
            dict set record out_stop [expr {[dict get $record out_stop] + $::edit_shift}]
        }
    }
}

test transfer-same-input-train-short {the near tie 5.4 ps short with STOP at the hold limit is bad, and reversals do not hang on the order} -body {
    set records [shift_output [load_case transfer_gain8.txt] train {[dict get $record index] == 0} -5.4e-12]
    set one [transfer_figures $records]
    set two [transfer_figures [lreverse $records]]
    list [dict get $one bad_events] [dict get $two bad_events] \
        [expr {[dict get $one reversals] == [dict get $two reversals]}]
} -result {1 1 1}

test transfer-same-input-train-long {the near tie 5.4 ps long is bad too, in either order} -body {
    set records [shift_output [load_case transfer_gain8.txt] train {[dict get $record index] == 0} 5.4e-12]
    list [dict get [transfer_figures $records] bad_events] [dict get [transfer_figures [lreverse $records]] bad_events]
} -result {1 1}

test transfer-same-input-rest {the event from rest differing from its train twin is bad, in either order} -body {
    set records [shift_output [load_case transfer_gain8.txt] ev {[dict get $record kind] == 2
        && abs([dict get $record input] - (3.75e-12 + 0.3e-12)) < 1e-18} 2e-12]
    list [dict get [transfer_figures $records] bad_events] [dict get [transfer_figures [lreverse $records]] bad_events]
} -result {1 1}

test transfer-same-input-small {two events at one input within 1 ps are not bad} -body {
    set records [shift_output [load_case transfer_gain8.txt] train {[dict get $record index] == 2} 0.8e-12]
    dict get [transfer_figures $records] bad_events
} -result 0

test transfer-beyond-inside {an event at twice the range that lies inside the range fails} -body {
    # a start-line stage 7.6 ps slower than the stop line's puts transition 16 at 121.9 ps
    set result [transfer_figures [corner_case 7.6e-12 30e-12]]
    list [dict exists $result gain] [string match "*beyond event at 120.000 ps lies inside the range*" \
        [dict get $result failures]]
} -result {1 1}

# LEVEL ERRORS

# Make the selected taps of every event late: tap 0 (the OUT_START copy) and the tap of its
# code, with both outputs late by the same amount
proc selected_late {records late} {
    set ::selected_late $late
    edit $records ev {
        set interval [expr {[dict get $record out_stop] - [dict get $record out_start]}]
        set code [staircase::nearest_code $interval [staircase::tap_intervals $record sel]]
        foreach k [lsort -unique [list 0 $code]] {
            dict set record tap$k [expr {[dict get $record tap$k] + $::selected_late}]
        }
        foreach name {out_start out_stop} {
            dict set record $name [expr {[dict get $record $name] + $::selected_late}]
        }
    }
}

test transfer-level-ideal {an ideal amplifier has no level error, at both gains} -body {
    list [format %.4f [dict get [transfer_figures [load_case transfer_gain8.txt]] level_error_ps]] \
        [format %.4f [dict get [transfer_figures [load_case transfer_gain4.txt]] level_error_ps]]
} -result {0.0000 0.0000}

test transfer-level-selection {selection delay alike on every branch is no level error} -body {
    format %.4f [dict get [transfer_figures [selected_late [load_case transfer_gain8.txt] 10e-12]] level_error_ps]
} -result 0.0000

test transfer-level-branch {a branch 1 ps slow that also delays its own tap reads 1 ps} -body {
    set records [edit [load_case transfer_gain8.txt] ev {
        set interval [expr {[dict get $record out_stop] - [dict get $record out_start]}]
        if {[dict get $record kind] != 6
                && [staircase::nearest_code $interval [staircase::tap_intervals $record b]] == 12} {
            dict set record tap12 [expr {[dict get $record tap12] + 1e-12}]
            dict set record out_stop [expr {[dict get $record out_stop] + 1e-12}]
        }
    }]
    format %.4f [dict get [transfer_figures $records] level_error_ps]
} -result 1.0000

# A splitter that launches one rail late makes the first gain-line step long and every later
# tap late by the same amount; the reference's first step is the mean of the unselected ones
test transfer-level-first-step {taps 1 to 16 all 20 ps late read a 20 ps level error} -body {
    set records [edit [load_case transfer_gain8.txt] ev {
        if {[dict get $record tap1] > 0} {
            set interval [expr {[dict get $record out_stop] - [dict get $record out_start]}]
            set code [staircase::nearest_code $interval [staircase::tap_intervals $record first]]
            for {set k 1} {$k <= 16} {incr k} {
                dict set record tap$k [expr {[dict get $record tap$k] + 20e-12}]
            }
            if {$code > 0} {
                dict set record out_stop [expr {[dict get $record out_stop] + 20e-12}]
            }
        }
    }]
    set records [edit $records train {
        if {[dict get $record tap1] > 0} {
            for {set k 1} {$k <= 16} {incr k} {
                dict set record tap$k [expr {[dict get $record tap$k] + 20e-12}]
            }
            if {[dict get $record out_stop] - [dict get $record tap0] > 15e-12} {
                dict set record out_stop [expr {[dict get $record out_stop] + 20e-12}]
            }
        }
    }]
    format %.1f [dict get [transfer_figures $records] level_error_ps]
} -result 20.0

test transfer-level-orders {the worst level error is found in either order} -body {
    set found {}
    foreach pair {{3.5 0.6e-12 9.5 -1.4e-12} {3.5 -1.4e-12 9.5 0.6e-12}} {
        lassign $pair first first_shift second second_shift
        set records [shift_two_centres $first out_stop $first_shift $second out_stop $second_shift]
        lappend found [format %.4f [dict get [transfer_figures $records] level_error_ps]]
    }
    set found
} -result {1.4000 1.4000}

test transfer-level-code16 {code 16 is judged against the taps of the event at 0 ps} -body {
    set late [edit [load_case transfer_gain8.txt] ev {
        if {[dict get $record kind] == 6} { dict set record tap16 [expr {[dict get $record tap16] + 10e-12}] }
    }]
    set long [shift_output [load_case transfer_gain8.txt] ev {[dict get $record kind] == 5} 2e-12]
    list [format %.4f [dict get [transfer_figures $late] level_error_ps]] \
        [format %.4f [dict get [transfer_figures $long] level_error_ps]]
} -result {0.0000 2.0000}

test transfer-level-train {a pulse-train event is judged too} -body {
    set records [shift_output [load_case transfer_gain8.txt] train {[dict get $record index] == 2} 0.7e-12]
    format %.4f [dict get [transfer_figures $records] level_error_ps]
} -result 0.7000

test transfer-level-no-reference {without a code-0 event at 0 ps the level error is not measured} -body {
    set result [with_edit ev {[dict get $record kind] == 3} {set record [move_code $record 1]}]
    list [dict exists $result level_error_ps] [string match "*level references need*" [dict get $result failures]]
} -result {0 1}

test transfer-level-printed {the post script prints level_error_ps and fails without its references} -body {
    set folder [file join [tcltest::temporaryDirectory] level_run]
    file mkdir $folder
    set records [load_case transfer_gain8.txt]
    set channel [open [file join $::cases transfer_gain8.txt]]
    set lines [split [read $channel] \n]
    close $channel
    set channel [open [file join $folder transfer.txt] w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    set env(SIGNOFF_DIR) $folder
    set good [exec tclsh [file join $::root scripts transfer_post.tcl]]
    # the event at 0 ps moved to code 1: out_stop on tap 1, one grant
    set index [lsearch -regexp $lines {^ev = \(  3\.0+e\+00}]
    set fields [regexp -all -inline {\S+} [lindex $lines $index]]
    set values [lrange $fields 3 end-1]
    lset values 60 [expr {[lindex $values 42] + 100e-12}]
    lset values 63 1
    lset lines $index "ev = (  [join $values \t]\t)"
    set channel [open [file join $folder transfer.txt] w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    set code [catch {exec tclsh [file join $::root scripts transfer_post.tcl] 2>@1} output]
    list [regexp -line {^level_error_ps = 0.0000$} $good] $code [string match "*gain = *" $output] \
        [string match "*level_error_ps*" $output] [string match "*level references need*" $output]
} -result {1 1 1 0 1}

# NEAR TIES

test transfer-tie-known {the ties of the ideal case lie on their transitions} -body {
    set ties [dict get [transfer_figures [load_case transfer_gain8.txt]] ties]
    list [lsort [dict keys $ties]] [expr {[tcl::mathfunc::max {*}[dict values $ties]] < 0.002e-12}]
} -result {{{pulse train} {transition 1} {transition 15} {transition 8}} 1}

test transfer-tie-near {a transition event 0.04 ps off its transition still counts as a tie} -body {
    set result [with_edit ev {[dict get $record kind] == 2 && [dict get $record input] > 50e-12} {
        dict set record stop15 [expr {[dict get $record stop15] + 0.04e-12}]
    }]
    format %.2f [dict get $result tie_ps]
} -result 0.04

test transfer-tie-missed {a transition event 0.06 ps off its transition fails} -body {
    set result [with_edit ev {[dict get $record kind] == 2 && [dict get $record input] < 5e-12} {
        dict set record start1 [expr {[dict get $record start1] - 0.06e-12}]
    }]
    list [dict exists $result tie_ps] [dict exists $result gain] \
        [regexp {near tie of the transition 1 lies 0\.0(59|60)\d ps} [dict get $result failures]]
} -result {0 1 1}

test transfer-tie-train-missed {the train's near tie 0.06 ps off fails} -body {
    set result [with_edit train {[dict get $record index] == 0} {
        dict set record tie_stop [expr {[dict get $record tie_stop] + 0.06e-12}]
    }]
    string match "*near tie of the pulse train*" [dict get $result failures]
} -result 1

test transfer-tie-nominal {transition events at nominal steps miss the corner's own transitions} -body {
    # the case's transitions lie 0.3 ps above k steps; events at k steps are 0.3 ps off
    set records [edit [load_case transfer_gain8.txt] ev {
        if {[dict get $record kind] == 2} {
            set k [expr {round([dict get $record input] / 3.75e-12)}]
            set shift [expr {$k * 3.75e-12 - [dict get $record input]}]
            dict set record input [expr {$k * 3.75e-12}]
            for {set j 0} {$j <= 16} {incr j} {
                dict set record stop$j [expr {[dict get $record stop$j] + $shift}]
            }
        }
    }]
    set records [edit $records target {
        dict set record input [expr {round([dict get $record input] / 3.75e-12) * 3.75e-12}]
    }]
    regexp {near tie of the transition \d+ lies 0\.(29|30)\d\d ps} [dict get [transfer_figures $records] failures]
} -result 1

test transfer-tie-train-input {a train near tie at another input than transition 1 fails} -body {
    set result [with_edit train {[dict get $record index] == 0} {
        dict set record input [expr {[dict get $record input] + 1e-12}]
        dict set record stop_rise [expr {[dict get $record stop_rise] + 1e-12}]
        dict set record stop_fall [expr {[dict get $record stop_fall] + 1e-12}]
    }]
    string match "*not the input of transition 1*" [dict get $result failures]
} -result 1

test transfer-tie-no-target {a run without its targets fails the ties} -body {
    set records [lsearch -all -inline -not -index 0 [load_case transfer_gain8.txt] target]
    string match "*transition events placed at mutexes {}*" [dict get [transfer_figures $records] failures]
} -result 1

# PULSE-TRAIN SCHEDULE AND RESET

test transfer-train-low-time {inputs low 4.1 ns between events fail} -body {
    with_edit train {[dict get $record index] == 1} {
        dict set record next_rise [expr {[dict get $record next_rise] + 0.1e-9}]
    }
} -returnCodes error -match glob -result {*low for 4.1000 ns*}

test transfer-train-hold {a STOP 1 ps past the hold limit fails} -body {
    with_edit train {[dict get $record index] == 3} {
        dict set record stop_fall [expr {[dict get $record stop_fall] + 1e-12}]
    }
} -returnCodes error -match glob -result {*not at the hold limit of 0.5000 ns*}

test transfer-train-hold-tie {the near tie's STOP must fall at the hold limit after STOP rises} -body {
    with_edit train {[dict get $record index] == 0} {
        dict set record stop_fall [expr {[dict get $record start_rise] + [dict get $record hold]}]
    }
} -returnCodes error -match glob -result {*not at the hold limit*}

test transfer-train-swapped-inputs {START and STOP swapped in a train record fail} -body {
    with_edit train {[dict get $record index] == 2} {
        set first [dict get $record start_rise]
        dict set record start_rise [dict get $record stop_rise]
        dict set record stop_rise $first
    }
} -returnCodes error -match glob -result {*not at its input*}

test transfer-reset-known {the reset margin is the least time from the last fall to the next rise} -body {
    set found {}
    foreach index {0 3} {
        set ::reset_index $index
        set result [with_edit train {[dict get $record index] == $::reset_index} {
            dict set record reset_at [expr {[dict get $record next_rise] - 0.3e-9}]
        }]
        lappend found [format %.4f [dict get $result reset_margin_ns]]
    }
    lappend found [format %.4f [dict get [transfer_figures [load_case transfer_gain8.txt]] reset_margin_ns]]
} -result {0.3000 0.3000 2.0000}

test transfer-reset-unseen {a reset that was not seen fails} -body {
    with_edit train {[dict get $record index] == 1} {dict set record reset_at -1}
} -returnCodes error -match glob -result {*reset of tap 0, tap 16 or stage 16 was not seen*}

# TIME POINTS

test transfer-time-points {the time points of every run are added} -body {
    set records [edit [load_case transfer_gain8.txt] cost {
        if {[dict get $record kind] == 9} { dict set record points 5000 }
    }]
    set count [llength [staircase::select $records cost]]
    expr {[dict get [transfer_figures $records] time_points] == ($count - 1) * 1000 + 5000}
} -result 1

test transfer-time-points-missing {a run without cost records fails} -body {
    transfer_figures [lsearch -all -inline -not -index 0 [load_case transfer_gain8.txt] cost]
} -returnCodes error -match glob -result {no cost records*}

test transfer-time-points-garbled {a point count that is not whole fails} -body {
    transfer_figures [edit [load_case transfer_gain8.txt] cost {dict set record points 10.5}]
} -returnCodes error -match glob -result {*points is not a whole number*}

test transfer-script-no-complaint {a passing post prints no line that the sign-off tool takes for a complaint} -body {
    set folder [file join [tcltest::temporaryDirectory] quiet_run]
    file mkdir $folder
    file copy -force [file join $::cases transfer_gain4.txt] [file join $folder transfer.txt]
    set env(SIGNOFF_DIR) $folder
    set output [exec tclsh [file join $::root scripts transfer_post.tcl] 2>@1]
    list [regexp -nocase -line {\yerror\y|\yfatal\y} $output] [regexp -line {^level_error_ps = } $output]
} -result {0 1}

# GRANTS OF EVERY MUTEX AND THE TAIL OF THE TRANSITION EVENTS

test transfer-grant-mutex {a mutex far from its transition that grants the wrong side is a bad event} -body {
    # the centre of code 11 keeps its code and its grant count, but mutex 4 grants STOP
    set result [with_edit ev {abs([dict get $record input] - (11.5 * 3.75e-12 + 0.3e-12)) < 1e-18} {
        dict set record win_start4 0.0
        dict set record win_stop4 1.2
    }]
    list [dict get $result bad_events] [lindex [dict get $result faults] 0 2]
} -result {1 {mutex 4 did not grant START}}

test transfer-grant-both {a mutex granting both sides is a bad event} -body {
    set result [with_edit ev {[dict get $record kind] == 3} {dict set record win_start9 1.2}]
    list [dict get $result bad_events] [lindex [dict get $result faults] 0 2]
} -result {1 {mutex 9 granted both sides}}

test transfer-grant-no-stop {without a STOP a mutex that grants STOP is a bad event} -body {
    dict get [with_edit ev {[dict get $record kind] == 6} {
        dict set record win_start16 0.0
        dict set record win_stop16 1.2
    }] bad_events
} -result 1

test transfer-grant-one-event {two faults in one event are one bad event} -body {
    dict get [with_edit ev {[dict get $record kind] == 5} {
        dict set record win_start2 0.0
        dict set record win_stop7 1.2
        dict set record rises_stop 2
    }] bad_events
} -result 1

test transfer-grant-unread {a grant that was not read fails} -body {
    with_edit ev {[dict get $record kind] == 4} {dict set record win_start12 -1}
} -returnCodes error -match glob -result {*win_start12 was not read*}

test transfer-tail-short {a transition event read less than 1 ns past OUT_STOP fails} -body {
    with_edit ev {[dict get $record kind] == 2 && [dict get $record input] > 30e-12} {
        dict set record t_end [expr {[dict get $record out_stop] + 0.6e-9}]
    }
} -returnCodes error -match glob -result {transition event at 30.300 ps ended 0.* ns past its last edge, not 1.0 ns}

test transfer-tail-level {OUT_STOP low at the end of a transition event is a bad event} -body {
    set result [with_edit ev {[dict get $record kind] == 2 && [dict get $record input] > 50e-12} {
        dict set record level_stop 0.05
    }]
    list [dict get $result bad_events] [lindex [dict get $result faults] 0 2]
} -result {1 {level_stop low at its end}}

test transfer-tail-level-start {OUT_START low at the end counts the same} -body {
    dict get [with_edit ev {[dict get $record kind] == 2 && [dict get $record input] < 5e-12} {
        dict set record level_start 0.0
    }] bad_events
} -result 1

test transfer-search-both {both grants high in the offset search fails} -body {
    set ::done 0
    transfer_figures [edit [load_case transfer_gain8.txt] flip {
        if {!$::done && [dict get $record winner] == 0} {
            dict set record winner 2
            set ::done 1
        }
    }]
} -returnCodes error -match glob -result {mutex 1 granted both sides at an input of *}
