package require tcltest 2.5
namespace import -force tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts transfer_post.tcl]
set cases [file join $root tests cases]

proc load_case {name} {
    staircase::read_records [file join $::cases $name]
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
        [expr {abs([dict get $result first_transition_ps] - 4.05) < 0.01}]
} -result {0 0 1 1 1 1}

test transfer-ideal-gain4 {ideal gain-4 staircase} -body {
    set result [transfer_figures [load_case transfer_gain4.txt]]
    list [dict get $result bad_events] [dict get $result reversals] [dict get $result code_error] \
        [expr {abs([dict get $result gain] - [reference_gain 7.5e-12 100e-12]) < 1e-4}] \
        [expr {abs([dict get $result first_transition_ps] - 7.8) < 0.01}]
} -result {0 0 1 1 1}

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

test transfer-swapped-lines {start and stop lines exchanged spread the transitions} -body {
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
    catch {transfer_figures $records} result
    expr {[string match *bracket* $result]
        || ([dict exists $result transition_spread_ps] && [dict get $result transition_spread_ps] > 1)}
} -result 1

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
            set steps [expr {[dict get $record input] / 3.75e-12}]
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

test transfer-spread-printed {transfer prints the spread and leaves its limit to linearity} -body {
    set case [file join $::cases transfer_gain8.txt]
    set channel [open $case]
    set text [read $channel]
    close $channel
    set lines [split $text \n]
    set index [lsearch -regexp $lines {^ev = \(  1\.0+e\+00\s+0\.0+e\+00\s+1\.875}]
    set fields [regexp -all -inline {\S+} [lindex $lines $index]]
    set values [lrange $fields 3 end-1]
    lset values 24 [expr {[lindex $values 24] + 0.2e-12}]
    lset lines $index "ev = (  [join $values \t]\t)"
    set folder [file join [tcltest::temporaryDirectory] spread]
    file mkdir $folder
    set channel [open [file join $folder transfer.txt] w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    set env(SIGNOFF_DIR) $folder
    set code [catch {exec tclsh [file join $::root scripts transfer_post.tcl] 2>@1} output]
    list $code [string match "*transition_spread_ps = 0.2000*" $output] [string match "*gain = *" $output]
} -result {0 1 1}

test transfer-missing-event {a missing event fails} -body {
    transfer_figures [lreplace [load_case transfer_gain8.txt] 5 5]
} -returnCodes error -match glob -result {*events from rest, 23 expected}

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

test transfer-spread-orders {the largest spread over transitions is found in either order} -body {
    set spreads {}
    foreach pair {{2.5 0.05e-12 10.5 0.2e-12} {2.5 0.2e-12 10.5 0.05e-12}} {
        lassign $pair ::first ::first_shift ::second ::second_shift
        set records [edit [load_case transfer_gain8.txt] ev {
            set steps [expr {[dict get $record input] / 3.75e-12}]
            if {[dict get $record kind] == 1 && abs($steps - $::first) < 1e-6} {
                dict set record stop3 [expr {[dict get $record stop3] + $::first_shift}]
            }
            if {[dict get $record kind] == 1 && abs($steps - $::second) < 1e-6} {
                dict set record stop11 [expr {[dict get $record stop11] + $::second_shift}]
            }
        }]
        lappend spreads [format %.4f [dict get [transfer_figures $records] transition_spread_ps]]
    }
    set spreads
} -result {0.2000 0.2000}

test output-points-known {the table gives each event its interval and code, in input order} -body {
    set points [staircase::output_points [load_case transfer_gain8.txt]]
    set centres {}
    foreach point $points {
        lassign $point input interval code
        set steps [expr {$input / 3.75e-12}]
        if {abs($steps - floor($steps) - 0.5) < 1e-6 && $steps > 0} {
            lappend centres [format "%d %.3f" $code [expr {$interval * 1e12}]]
        }
    }
    list [llength $points] [lindex $centres 0] [lindex $centres 7] [lindex $centres end]
} -result {22 {0 0.000} {7 210.000} {15 450.000}}

test output-points-order {events given in reverse input order come out in input order} -body {
    set records [load_case transfer_gain8.txt]
    set inputs {}
    foreach point [staircase::output_points [lreverse $records]] { lappend inputs [lindex $point 0] }
    expr {$inputs eq [lsort -real $inputs]}
} -result 1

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
        set stop_on [expr {[dict get $record stop_on] > 0.5}]
        set code 0
        for {set k 0} {$k <= 16} {incr k} {
            dict set record start$k [expr {$t0 + 60e-12 + $k * (55e-12 + $stage_step)}]
            dict set record tap$k [expr {$t0 + 1400e-12 + $k * $tap_step}]
            if {$k > 0 && (!$stop_on || $input - $k * $stage_step > 0.3e-12)} { set code $k }
        }
        dict set record out_stop [expr {[dict get $record tap$code] + 100e-12}]
        dict set record out_start [expr {[dict get $record tap0] + 100e-12}]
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

test transfer-gain-fast-corner {a code that no event reads takes its tap interval} -body {
    set figures [transfer_figures [corner_case 3.0e-12 24e-12]]
    format "%.4f %.4f" [dict get $figures gain] [corner_reference 3.0e-12 24e-12]
} -match regexp -result {^(\S+) \1$}

test transfer-gain-corner-value {a slow corner with 1.25 times the step and 1.2 times the taps reads about 7.6} -body {
    format %.1f [dict get [transfer_figures [corner_case 4.6875e-12 36e-12]] gain]
} -result 7.6
