package require tcltest 2.5
namespace import -force tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model.tcl]
set cases [file join $root tests cases]

proc model_case {name} {
    if {![info exists ::model_case($name)]} {
        if {$name eq "sweep"} {
            set ::model_case($name) [model::read_sweep [file join $::cases model_sweep.txt]]
        } else {
            set ::model_case($name) [staircase::read_records [file join $::cases model_$name.txt]]
        }
    }
    return $::model_case($name)
}

proc compare_case {args} {
    array set parts [list core [model_case core] gain [model_case gain] sweep [model_case sweep] \
        full [model_case full]]
    array set parts $args
    model::compare $parts(core) $parts(gain) $parts(sweep) $parts(full)
}

# Apply a script to every ev record; the record is in the variable record
proc edit_events {records script} {
    set edited {}
    foreach item $records {
        lassign $item kind record
        if {$kind eq "ev"} { eval $script }
        lappend edited [list $kind $record]
    }
    return $edited
}

proc ps {value} { format %.4f [expr {$value * 1e12}] }

# KNOWN ANSWERS

test model-parameters {the parameters of the synthetic amplifier come back} -body {
    set result [model::parameters [model_case core] [model_case gain]]
    lmap name {step_range0 step_range1 skew_range0 skew_range1 stop_stage_range0 gain_stage branch_delay latency} {
        ps [dict get $result $name]
    }
} -result {3.8000 7.6000 -0.3000 -0.5000 50.0000 30.0000 -2.0000 2000.0000}

test model-offset {the offset is the arrival difference of the two runs that bracket the flip} -body {
    set result [model::parameters [model_case core] [model_case gain]]
    list [expr {abs([dict get $result offset_range0] - 1.9e-12) < 0.06e-12}] \
        [expr {abs([dict get $result offset_range1] - 3.5e-12) < 0.06e-12}]
} -result {1 1}

test model-first-stage {a short first stage moves the skew, not the step} -body {
    set core [edit_events [model_case core] {
        for {set k 1} {$k <= 16} {incr k} {
            dict set record start$k [expr {[dict get $record start$k] - 2e-12}]
        }
    }]
    set result [model::parameters $core [model_case gain]]
    list [ps [dict get $result step_range0]] [ps [dict get $result skew_range0]]
} -result {3.8000 -2.3000}

test model-stage-load {a stage with one unit load too many moves the step by a fifteenth of it} -body {
    set core [edit_events [model_case core] {
        for {set k 9} {$k <= 16} {incr k} {
            dict set record start$k [expr {[dict get $record start$k] + 3.8e-12}]
        }
    }]
    set result [model::parameters $core [model_case gain]]
    list [ps [dict get $result step_range0]] [ps [dict get $result skew_range0]]
} -result [list [format %.4f [expr {3.8 * 16 / 15}]] [format %.4f [expr {-0.3 - 3.8 / 15}]]]

test model-agrees {a model that is the amplifier meets the transistors within the sweep's step} -body {
    set result [compare_case]
    list [expr {[dict get $result transition_error_steps] < 0.02}] [expr {[dict get $result level_part_steps] < 1e-6}]
} -result {1 1}

test model-sweep-transitions {transitions lie halfway between the inputs on either side} -body {
    set sweep [model_case sweep]
    lassign [model::sweep_transitions [dict get $sweep 0 points] [dict get $sweep 0 missing]] transitions levels
    list [ps [lindex $transitions 0]] [ps [lindex $transitions 15]] [ps [lindex $levels 0]] [ps [lindex $levels 16]]
} -result {5.4000 62.4000 -2.0000 478.0000}

test model-centres {events sit in the middle of the model's codes} -body {
    lmap input [model::centres {1e-12 3e-12 6e-12} {1 2}] { ps $input }
} -result {2.0000 4.5000}

# FACTOR OF 2

test model-gain-double {taps twice as far apart give twice the gain stage} -body {
    set gain [edit_events [model_case gain] {
        set origin [dict get $record tap0]
        for {set k 0} {$k <= 16} {incr k} {
            dict set record tap$k [expr {$origin + 2 * ([dict get $record tap$k] - $origin)}]
        }
    }]
    ps [dict get [model::gain_parameters [lindex [staircase::select $gain ev] 0] 40e-12] gain_stage]
} -result 60.0000

test model-levels-double {transistor levels twice the model's are caught in 30 ps steps} -body {
    set full [edit_events [model_case full] {
        set start [dict get $record out_start]
        dict set record out_stop [expr {$start + 2 * ([dict get $record out_stop] - $start)}]
    }]
    format %.4f [dict get [compare_case full $full] level_part_steps]
} -result [format %.4f [expr {(15 * 30 - 2) / 30.0}]]

test model-step-double {a start line with twice the step at range 0 doubles the unit step} -body {
    set core [edit_events [model_case core] {
        if {[dict get $record range] == 0} {
            set input [dict get $record input]
            dict set record input [expr {2 * $input}]
            for {set k 0} {$k <= 16} {incr k} {
                dict set record stop$k [expr {[dict get $record stop$k] + $input - $k * 3.8e-12}]
            }
        }
    }]
    set result [model::parameters $core [model_case gain]]
    list [ps [dict get $result step_range0]] [ps [dict get $result skew_range0]]
} -result {7.6000 -0.3000}

# ONE TRANSITION OFF

test model-late-mutex {transition 5 of the transistors 1.5 ps late is 0.4 step at range 0} -body {
    set full [edit_events [model_case full] {
        if {[dict get $record range] == 0} {
            dict set record start5 [expr {[dict get $record start5] - 1.5e-12}]
        }
    }]
    set result [compare_case full $full]
    list [format %.2f [dict get $result transition_part_range0]] [dict get $result worst_transition_range0]
} -result {0.40 5}

# SWAPPED EDGES AND SIGNS

test model-lines-swapped {swapped lines in the line event fail} -body {
    set core [edit_events [model_case core] {
        for {set k 0} {$k <= 16} {incr k} {
            set start [dict get $record start$k]
            dict set record start$k [dict get $record stop$k]
            dict set record stop$k $start
        }
    }]
    model::parameters $core [model_case gain]
} -returnCodes error -match glob -result {*start edge does not lead at mutex 1}

test model-outputs-swapped {swapped outputs give a negative level, far from the model's} -body {
    set full [edit_events [model_case full] {
        set start [dict get $record out_start]
        dict set record out_start [dict get $record out_stop]
        dict set record out_stop $start
    }]
    format %.4f [dict get [compare_case full $full] level_part_steps]
} -result [format %.4f [expr {2 * (15 * 30 - 2) / 30.0}]]

test model-latency-sign {OUT_START before START fails} -body {
    set gain [edit_events [model_case gain] {
        dict set record out_start 1e-12
    }]
    model::gain_parameters [lindex [staircase::select $gain ev] 0] 40e-12
} -returnCodes error -match glob -result {*OUT_START comes before START}

test model-stop-early {an early transistor transition is caught as well as a late one} -body {
    set full [edit_events [model_case full] {
        if {[dict get $record range] == 1} {
            dict set record start12 [expr {[dict get $record start12] + 3.0e-12}]
        }
    }]
    set result [compare_case full $full]
    list [format %.2f [dict get $result transition_part_range1]] [dict get $result worst_transition_range1]
} -result {0.40 12}

# WORST OF SEVERAL

test model-worst-transition-first {the larger transition error is found first in the list} -body {
    lmap value [model::transition_error {1e-12 2e-12 3e-12} {1.5e-12 2.1e-12 3e-12} 1e-12] { format %.3f $value }
} -result {0.500 1.000}

test model-worst-transition-last {the larger transition error is found last in the list} -body {
    lmap value [model::transition_error {1e-12 2e-12 3e-12} {1.1e-12 2e-12 2.5e-12} 1e-12] { format %.3f $value }
} -result {0.500 3.000}

test model-worst-level-orders {the larger level error wins in either order} -body {
    set levels {0 30e-12 60e-12}
    list [lindex [model::level_error $levels {{1 33e-12} {2 61e-12}}] 1] \
        [lindex [model::level_error $levels {{1 31e-12} {2 63e-12}}] 1]
} -result {1 2}

test model-worst-parts {the figure is the larger of the transition and level parts, in either order} -body {
    set late [edit_events [model_case full] {
        if {[dict get $record range] == 0} {
            dict set record start5 [expr {[dict get $record start5] - 1.5e-12}]
        }
    }]
    set high [edit_events [model_case full] {
        dict set record out_stop [expr {[dict get $record out_stop] + 9e-12}]
    }]
    list [format %.2f [dict get [compare_case full $late] transition_error_steps]] \
        [format %.2f [dict get [compare_case full $high] transition_error_steps]]
} -result {0.40 0.30}

test model-worst-range {the worse range sets the transition part, in either order} -body {
    set results {}
    foreach range {0 1} {
        set ::late_range $range
        set full [edit_events [model_case full] {
            if {[dict get $record range] == $::late_range} {
                dict set record start5 [expr {[dict get $record start5] - 0.375e-12 * (1 + $::late_range)}]
            }
        }]
        lappend results [format %.2f [dict get [compare_case full $full] transition_part_steps]]
    }
    set results
} -result {0.10 0.10}

# GRANTS

test model-grant-wrong {a mutex that grants against its own transition fails the run} -body {
    set full [edit_events [model_case full] {
        if {[dict get $record range] == 0 && [dict get $record input] < 10e-12} {
            dict set record win_start9 1.2
            dict set record win_stop9 0.0
        }
    }]
    compare_case full $full
} -returnCodes error -match glob -result {*mutex 9 did not grant STOP*}

test model-grant-both {a mutex that grants both sides fails} -body {
    set full [edit_events [model_case full] {
        dict set record win_start3 1.2
    }]
    compare_case full $full
} -returnCodes error -match glob -result {*mutex 3 granted both sides*}

# MISSING AND GARBLED INPUT

test model-sweep-missing {a missing sweep fails} -body {
    model::read_sweep [file join $::cases no_such_sweep.txt]
} -returnCodes error -match glob -result {no sweep file*}

test model-sweep-garbled {a garbled sweep line fails} -setup {
    set path [file join [tcltest::temporaryDirectory] garbled_sweep.txt]
    set channel [open $path w]
    puts $channel "0 1.00 0 -2.0000"
    puts $channel "0 1.05 zero -2.0000"
    close $channel
} -body {
    model::read_sweep $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*line 2 is garbled*}

test model-sweep-no-missing {a sweep without its event without STOP fails} -setup {
    set path [file join [tcltest::temporaryDirectory] short_sweep.txt]
    set channel [open $path w]
    puts $channel "0 1.00 0 -2.0000"
    puts $channel "1 1.00 0 -2.0000"
    puts $channel "1 missing 16 478.0000"
    close $channel
} -body {
    model::read_sweep $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*holds no event without STOP at range 0}

test model-sweep-reversal {a model code that falls with the input fails} -body {
    set points {{1e-12 0 0} {2e-12 1 30e-12} {3e-12 0 0}}
    model::sweep_transitions $points {16 480e-12}
} -returnCodes error -match glob -result {*code falls from 1 to 0*}

test model-sweep-short {a sweep that does not reach code 16 fails} -body {
    model::sweep_transitions {{0 0 0} {1e-12 1 30e-12}} {16 480e-12}
} -returnCodes error -match glob -result {*does not cross transition 2}

test model-unmeasured {an arrival that was not measured fails} -body {
    set full [edit_events [model_case full] {
        dict set record stop7 -1
    }]
    compare_case full $full
} -returnCodes error -match glob -result {*stop7 was not measured}

test model-flip-unbracketed {an offset search that never flips fails} -body {
    set core {}
    foreach item [model_case core] {
        lassign $item kind record
        if {$kind eq "flip" && [dict get $record winner] == 1} continue
        lappend core $item
    }
    model::parameters $core [model_case gain]
} -returnCodes error -match glob -result {*did not bracket the flip of mutex 1}

test model-flip-wide {an offset search wider than 0.1 ps fails} -body {
    set flips [list [dict create input 1e-12 winner 0 start1 1e-10 stop1 1.01e-10] \
        [dict create input 1.2e-12 winner 1 start1 1e-10 stop1 1.012e-10]]
    model::flip_offset $flips
} -returnCodes error -match glob -result {*bracketed to 0.2000 ps only}

test model-records-garbled {a garbled record file fails} -setup {
    set path [file join [tcltest::temporaryDirectory] garbled_core.txt]
    set channel [open $path w]
    puts $channel "bench = (  0 1.2 4e-11 )"
    puts $channel "ev = (  5 0 nan )"
    close $channel
} -body {
    staircase::read_records $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*line 2 (ev) has*}

# TRANSFER OF THE MODEL

proc even_transitions {width {first 3e-12}} {
    set transitions {}
    set levels {0}
    for {set k 1} {$k <= 16} {incr k} {
        lappend transitions [expr {$first + ($k - 1) * $width}]
        lappend levels [expr {$k * 30e-12}]
    }
    return [list $transitions $levels]
}

test model-transfer-even {even codes have no DNL or INL} -body {
    lassign [even_transitions 3.75e-12] transitions levels
    set figures [model::transfer_figures $transitions $levels 0]
    list [format %.4f [dict get $figures dnl]] [format %.4f [dict get $figures inl]] [ps [dict get $figures width]]
} -result {0.0000 0.0000 3.7500}

test model-transfer-gain {codes twice as wide over a window twice as wide give half the gain} -body {
    lassign [even_transitions 3e-12 3e-12] transitions levels
    set narrow [dict get [model::transfer_figures $transitions $levels 0] gain]
    lassign [even_transitions 6e-12 6e-12] transitions levels
    set wide [dict get [model::transfer_figures $transitions $levels 1] gain]
    format %.4f [expr {$narrow / $wide}]
} -result 2.0000

test model-transfer-wide-code {one code wider by half a width, early or late in the line} -body {
    set results {}
    foreach k {2 13} {
        lassign [even_transitions 4e-12] transitions levels
        for {set j $k} {$j < 16} {incr j} {
            lset transitions $j [expr {[lindex $transitions $j] + 2e-12}]
        }
        set figures [model::transfer_figures $transitions $levels 0]
        lappend results [format %.4f [dict get $figures dnl]] [format %.4f [dict get $figures inl]]
    }
    set results
} -result [list [format %.4f [expr {6.0 / (62.0 / 15) - 1}]] [format %.4f [expr {(10 - 2 * 62.0 / 15) / (62.0 / 15)}]] \
    [format %.4f [expr {6.0 / (62.0 / 15) - 1}]] [format %.4f [expr {(12 * 62.0 / 15 - 48) / (62.0 / 15)}]]]

test model-transfer-reversed {transitions in falling order fail} -body {
    lassign [even_transitions -3.75e-12 70e-12] transitions levels
    model::transfer_figures $transitions $levels 0
} -returnCodes error -result {transition 16 does not lie above transition 1}

# MISMATCH

test model-stage-steps {stage steps add up from the skew to each mutex's own place} -body {
    lmap step [model::stage_steps {1e-12 5e-12 8e-12} -2e-12] { ps $step }
} -result {3.0000 4.0000 3.0000}

test model-widths-even {even widths have no DNL, no missing code and no spread} -body {
    lassign [even_transitions 3.75e-12] transitions
    set figures [model::width_figures $transitions 0.05e-12]
    list [format %.4f [dict get $figures dnl]] [dict get $figures missing] [format %.4f [dict get $figures sigma]]
} -result {0.0000 0 0.0000}

test model-widths-missing {a code that closes is missing, early or late in the line} -body {
    set results {}
    foreach k {1 14} {
        lassign [even_transitions 4e-12] transitions
        lset transitions $k [lindex $transitions [expr {$k - 1}]]
        set figures [model::width_figures $transitions 0.05e-12]
        lappend results [dict get $figures missing] [format %.4f [dict get $figures dnl]]
    }
    set results
} -result {1 1.0000 1 1.0000}

test model-widths-sigma {widths of 3 and 5 ps in turn have a spread of about 1 ps} -body {
    set transitions {0}
    for {set k 1} {$k < 16} {incr k} {
        lappend transitions [expr {[lindex $transitions end] + ($k % 2 ? 3e-12 : 5e-12)}]
    }
    set figures [model::width_figures $transitions 0.05e-12]
    list [ps [dict get $figures sigma]] [format %.4f [dict get $figures dnl]]
} -result [list [format %.4f [expr {sqrt((8 * (3 - 59 / 15.0) ** 2 + 7 * (5 - 59 / 15.0) ** 2) / 14)}]] \
    [format %.4f [expr {5 / (59 / 15.0) - 1}]]]

