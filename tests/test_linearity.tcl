package require tcltest 2.5
namespace import -force tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts linearity_post.tcl]
set cases [file join $root tests cases]

# The case is read once; the tests edit copies of it
proc load_linearity {} {
    if {![info exists ::linearity_case]} {
        set ::linearity_case [staircase::read_records [file join $::cases linearity_ideal.txt]]
    }
    return $::linearity_case
}

# Apply a script to every ev record of one range; the record is in the variable record
proc edit_range {records range script} {
    set edited {}
    foreach item $records {
        lassign $item kind record
        if {$kind eq "ev" && round([dict get $record range]) == $range} { eval $script }
        lappend edited [list $kind $record]
    }
    return $edited
}

# Places of the events that bracket transitions 1..16, as the core deck sets them
proc placements {transitions} {
    set half [expr {([lindex $transitions 15] - [lindex $transitions 0]) / 30.0}]
    set places [list [expr {[lindex $transitions 0] - $half}]]
    for {set k 0} {$k < 15} {incr k} {
        lappend places [expr {([lindex $transitions $k] + [lindex $transitions [expr {$k + 1}]]) / 2.0}]
    }
    lappend places [expr {[lindex $transitions 15] + $half}]
}

# Move the transitions of a range by a list of 16 times: the start line's stage k arrives
# later by the k-th time in every event, and each bracketing event moves with the middle of
# its code, as the deck would place it
proc move_transitions {records range shifts} {
    set step [expr {3.75e-12 * (1 + $range)}]
    set old {}
    set new {}
    for {set k 1} {$k <= 16} {incr k} {
        lappend old [expr {$k * $step + 0.3e-12}]
        lappend new [expr {$k * $step + 0.3e-12 + [lindex $shifts [expr {$k - 1}]]}]
    }
    set ::moves {}
    foreach from [placements $old] to [placements $new] { lappend ::moves $from [expr {$to - $from}] }
    set ::shifts $shifts
    edit_range $records $range {
        for {set k 1} {$k <= 16} {incr k} {
            dict set record start$k [expr {[dict get $record start$k] + [lindex $::shifts [expr {$k - 1}]]}]
        }
        if {[dict get $record kind] == 2} {
            set moved 0
            foreach {from by} $::moves {
                if {abs([dict get $record input] - $from) > 1e-18} continue
                dict set record input [expr {$from + $by}]
                for {set k 0} {$k <= 16} {incr k} {
                    dict set record stop$k [expr {[dict get $record stop$k] + $by}]
                }
                set moved 1
            }
            if {!$moved} { error "no placement at [dict get $record input]" }
        }
    }
}

# Make transition 5 of a range late by the given time
proc late_transition {records range late} {
    move_transitions $records $range [lreplace [lrepeat 16 0] 4 4 $late]
}

# Transitions k steps plus 0.3 ps and ideal 30 ps taps
proc ideal_gain {range step window} {
    set flips {}
    foreach flip [staircase::select [load_linearity] flip] {
        if {[dict get $flip range] == $range} { lappend flips $flip }
    }
    lassign [staircase::flip_point $flips] first offset
    set transitions {}
    set levels {0}
    for {set k 1} {$k <= 16} {incr k} {
        lappend transitions [expr {$k * $step + $first - $step}]
        lappend levels [expr {$k * 30e-12}]
    }
    staircase::slope $transitions $levels 0 $window
}

test linearity-ideal {ideal lines and taps} -body {
    set result [linearity_figures [load_linearity]]
    set ratio [expr {[ideal_gain 0 3.75e-12 50e-12] / [ideal_gain 1 7.5e-12 100e-12]}]
    list [expr {abs([dict get $result gain_ratio] - $ratio) < 1e-6}] \
        [expr {abs([dict get $result gain_ratio] - 2) < 0.01}] \
        [expr {[dict get $result dnl_steps] < 1e-6}] \
        [expr {[dict get $result transition_spread_ps] < 1e-6}]
} -result {1 1 1 1}

test linearity-gain-factor {the gain of each range is near 8 and 4} -body {
    set result [linearity_figures [load_linearity]]
    list [expr {abs([dict get $result gain_range0] - 8) < 0.1}] \
        [expr {abs([dict get $result gain_range1] - 4) < 0.05}]
} -result {1 1}

test linearity-dnl-width {a transition 0.1 step late gives a DNL of 0.1} -body {
    set result [linearity_figures [late_transition [load_linearity] 1 0.75e-12]]
    format %.6f [dict get $result dnl_steps]
} -result 0.100000

test linearity-dnl-orders {the worst width is found whichever range holds it} -body {
    set one [linearity_figures [late_transition [late_transition [load_linearity] 0 0.375e-12] 1 1.5e-12]]
    set two [linearity_figures [late_transition [late_transition [load_linearity] 0 0.75e-12] 1 0.75e-12]]
    list [format %.6f [dict get $one dnl_steps]] [format %.6f [dict get $two dnl_steps]]
} -result {0.200000 0.200000}

test linearity-dnl-reversed {transitions out of order give a DNL above one} -body {
    set result [linearity_figures [late_transition [load_linearity] 0 5e-12]]
    expr {[dict get $result dnl_steps] > 1}
} -result 1

test linearity-dnl-taps {an uneven gain-line step counts in the DNL} -body {
    set records [edit_range [load_linearity] 0 {
        if {[dict get $record kind] == 7} {
            for {set k 8} {$k <= 16} {incr k} {
                dict set record tap$k [expr {[dict get $record tap$k] + 3e-12}]
            }
        }
    }]
    format %.6f [dict get [linearity_figures $records] dnl_steps]
} -result [format %.6f [expr {33.0 / (483.0 / 16) - 1}]]

test linearity-dnl-taps-first {an uneven first tap step counts the same way} -body {
    set records [edit_range [load_linearity] 1 {
        if {[dict get $record kind] == 7} {
            for {set k 1} {$k <= 16} {incr k} {
                dict set record tap$k [expr {[dict get $record tap$k] + 3e-12}]
            }
        }
    }]
    format %.6f [dict get [linearity_figures $records] dnl_steps]
} -result [format %.6f [expr {33.0 / (483.0 / 16) - 1}]]

test linearity-ratio-moves {a slower start line at range 1 lowers its gain and raises the ratio} -body {
    set shifts {}
    for {set k 1} {$k <= 16} {incr k} { lappend shifts [expr {$k * 0.375e-12}] }
    set result [linearity_figures [move_transitions [load_linearity] 1 $shifts]]
    list [expr {abs([dict get $result gain_ratio] - 2.1) < 0.01}] [expr {[dict get $result dnl_steps] < 1e-6}]
} -result {1 1}

test linearity-spread {a stage that differs between events shows as spread} -body {
    set records [edit_range [load_linearity] 0 {
        if {abs([dict get $record input] - (5.5 * 3.75e-12 + 0.3e-12)) < 1e-18} {
            dict set record stop6 [expr {[dict get $record stop6] + 0.15e-12}]
        }
    }]
    format %.4f [dict get [linearity_figures $records] transition_spread_ps]
} -result 0.1500

test linearity-spread-fails {a spread above 0.1 ps fails the linearity run} -body {
    set channel [open [file join $::cases linearity_ideal.txt]]
    set lines [split [read $channel] \n]
    close $channel
    set index [lsearch -regexp $lines {^ev = \(  2\.0+e\+00\s+0\.0+e\+00\s+2\.0925}]
    set fields [regexp -all -inline {\S+} [lindex $lines $index]]
    set values [lrange $fields 3 end-1]
    lset values 29 [expr {[lindex $values 29] + 0.2e-12}]
    lset lines $index "ev = (  [join $values \t]\t)"
    set folder [file join [tcltest::temporaryDirectory] linearity_spread]
    file mkdir $folder
    set channel [open [file join $folder linearity.txt] w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    set env(SIGNOFF_DIR) $folder
    set code [catch {exec tclsh [file join $::root scripts linearity_post.tcl] 2>@1} output]
    list $code [string match "*transition_spread_ps = 0.2000*" $output] \
        [string match "*differ by 0.2000 ps, more than 0.10 ps*" $output] [string match "*gain_ratio*" $output]
} -result {1 1 1 0}

test linearity-no-full {a range with no full event fails} -body {
    set records {}
    foreach item [load_linearity] {
        lassign $item kind record
        if {$kind eq "ev" && [dict get $record kind] == 7 && [dict get $record range] == 1} continue
        lappend records $item
    }
    linearity_figures $records
} -returnCodes error -match glob -result {range 1 has 0 full events*}

test linearity-unmeasured-stage {an event that did not reach stage 16 fails} -body {
    set records [edit_range [load_linearity] 0 {
        if {abs([dict get $record input] - (3.5 * 3.75e-12 + 0.3e-12)) < 1e-18} {
            dict set record stages 3
        }
    }]
    linearity_figures $records
} -returnCodes error -match glob -result {*stage 16 not measured}

test linearity-no-flips {a range without its offset search fails} -body {
    set records {}
    foreach item [load_linearity] {
        lassign $item kind record
        if {$kind eq "flip" && [dict get $record range] == 0} continue
        lappend records $item
    }
    linearity_figures $records
} -returnCodes error -match glob -result {*did not bracket*}

# OUTPUT STEPS BETWEEN TAPS OF EQUAL SELECTION LOAD

# Move taps of the full event of a range by a given time
proc late_taps {records range taps late} {
    edit_range $records $range [string map [list TAPS [list $taps] LATE $late] {
        if {[dict get $record kind] == 7} {
            foreach k TAPS { dict set record tap$k [expr {[dict get $record tap$k] + LATE}] }
        }
    }]
}

test linearity-full-code {the full event reads code 16 from its own arrivals at both ranges} -body {
    set result [linearity_figures [load_linearity]]
    list [dict get $result full_code_range0] [dict get $result full_code_range1]
} -result {16 16}

test linearity-dnl-selected-tap16 {tap 16, selected by the full event, 10 ps late is no DNL} -body {
    format %.6f [dict get [linearity_figures [late_taps [load_linearity] 0 16 10e-12]] dnl_steps]
} -result 0.000000

test linearity-dnl-selected-tap0 {tap 0, selected by the OUT_START copy, 10 ps late is no DNL} -body {
    set records [late_taps [load_linearity] 1 0 10e-12]
    # tap intervals are taken from tap 0, so every later tap reads 10 ps early
    format %.6f [dict get [linearity_figures $records] dnl_steps]
} -result 0.000000

test linearity-dnl-unselected-late {an unselected tap 3 ps late is a DNL of 0.1} -body {
    format %.6f [dict get [linearity_figures [late_taps [load_linearity] 0 8 3e-12]] dnl_steps]
} -result 0.100000

test linearity-dnl-steps-orders {the worst output step is found whichever range holds it} -body {
    set one [late_taps [late_taps [load_linearity] 0 5 1.5e-12] 1 11 3e-12]
    set two [late_taps [late_taps [load_linearity] 0 5 3e-12] 1 11 1.5e-12]
    list [format %.6f [dict get [linearity_figures $one] dnl_steps]] \
        [format %.6f [dict get [linearity_figures $two] dnl_steps]]
} -result {0.100000 0.100000}

test linearity-dnl-unselected-early {an unselected tap 3 ps early counts the same} -body {
    format %.6f [dict get [linearity_figures [late_taps [load_linearity] 1 14 -3e-12]] dnl_steps]
} -result 0.100000

test linearity-full-unmeasured-stage {a full event without a stage has no code} -body {
    linearity_figures [edit_range [load_linearity] 0 {
        if {[dict get $record kind] == 7} { dict set record stop12 -1 }
    }]
} -returnCodes error -match glob -result {*stop12 was not measured}

# GRANTS, TAILS AND DOUBLE GRANTS

# Figures and printed lines of the post script on edited records
proc run_post {name records} {
    set folder [file join [tcltest::temporaryDirectory] linearity_$name]
    file mkdir $folder
    set channel [open [file join $folder linearity.txt] w]
    foreach item $records {
        lassign $item type record
        set values {}
        foreach field $staircase::layout($type) { lappend values [format %.12e [dict get $record $field]] }
        puts $channel "$type = (  [join $values \t]\t)"
    }
    close $channel
    set ::env(SIGNOFF_DIR) $folder
    set code [catch {exec tclsh [file join $::root scripts linearity_post.tcl] 2>@1} output]
    list $code $output
}

# Make mutex k of the core events of a range decide at a given place
proc mutex_at {records range k place} {
    set ::mutex_k $k
    set ::mutex_place $place
    edit_range $records $range {
        if {[dict get $record kind] != 7} {
            set lead [expr {[dict get $record input] > $::mutex_place}]
            dict set record win_start$::mutex_k [expr {$lead ? 1.2 : 0.0}]
            dict set record win_stop$::mutex_k [expr {$lead ? 0.0 : 1.2}]
        }
    }
}

test linearity-grants-ideal {ideal grants give no bad event} -body {
    dict get [linearity_figures [load_linearity]] bad_events
} -result 0

test linearity-grants-late {mutex 8 deciding 6 ps late is one bad event at range 0} -body {
    set result [linearity_figures [mutex_at [load_linearity] 0 8 36.3e-12]]
    list [dict get $result bad_events] [dict get $result faults]
} -result {1 {{range 0 transition event at 35.925 ps: mutex 8 did not grant START}}}

test linearity-grants-range1 {and 12 ps early at range 1} -body {
    set faults [dict get [linearity_figures [mutex_at [load_linearity] 1 8 48.3e-12]] faults]
    lsearch -inline -glob $faults {*49.050 ps*}
} -result {range 1 transition event at 49.050 ps: mutex 8 did not grant STOP}

test linearity-grants-full {the full event of the whole amplifier is checked too} -body {
    set records [edit_range [load_linearity] 1 {
        if {[dict get $record kind] == 7} { dict set record win_stop3 1.2 }
    }]
    dict get [linearity_figures $records] faults
} -result {{range 1 full event at 131.250 ps: mutex 3 granted both sides}}

test linearity-grants-fail {a bad event fails the run, which then prints no gain ratio} -body {
    lassign [run_post grants [mutex_at [load_linearity] 0 8 36.3e-12]] code output
    list $code [string match "*bad_events = 1*" $output] [string match "*gain_ratio*" $output] \
        [string match "*mutex 8 did not grant START*" $output]
} -result {1 1 0 1}

test linearity-tail {a transition event read too soon after stage 16 fails} -body {
    linearity_figures [edit_range [load_linearity] 0 {
        if {[dict get $record kind] == 2 && [dict get $record input] > 39.6e-12 && [dict get $record input] < 39.7e-12} {
            dict set record t_end [expr {[dict get $record start16] + 0.4e-9}]
        }
    }]
} -returnCodes error -match glob -result {transition event at 39.675 ps ended 0.400 ns past its last edge, not 1.0 ns}

test linearity-search-both {both grants high in the offset search fails the run} -body {
    set records {}
    set done 0
    foreach item [load_linearity] {
        lassign $item kind record
        if {$kind eq "flip" && !$done && [dict get $record winner] == 0} {
            dict set record winner 2
            set done 1
        }
        lappend records [list $kind $record]
    }
    linearity_figures $records
} -returnCodes error -match glob -result {mutex 1 granted both sides at an input of *}

test linearity-placement {a range without its placing event fails} -body {
    set records {}
    foreach item [load_linearity] {
        lassign $item kind record
        if {$kind eq "ev" && [dict get $record kind] == 1 && [dict get $record range] == 0} continue
        lappend records $item
    }
    linearity_figures $records
} -returnCodes error -result {range 0 has 0 events that place its transitions, 1 expected}
