package require tcltest 2.5
namespace import -force tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts offset_post.tcl]
source [file join $root scripts power_post.tcl]
set cases [file join $root tests cases]

# OFFSET

test offset-flip {first transition one step plus the 0.3 ps offset} -body {
    set result [offset_figures [staircase::read_records [file join $::cases offset_flips.txt]]]
    list [expr {abs([dict get $result first_transition_ps] - 4.05) < 0.01}] \
        [expr {abs([dict get $result offset_ps] - 0.3) < 0.01}]
} -result {1 1}

# The first six runs bracket the flip to 0.117 ps, the first seven to 0.059 ps
proc first_flips {count} {
    lrange [staircase::read_records [file join $::cases offset_flips.txt]] 0 $count
}

test offset-bracket-wide {a bracket wider than 0.1 ps fails} -body {
    offset_figures [first_flips 6]
} -returnCodes error -match glob -result {*bracketed to 0.1172 ps only}

test offset-bracket-enough {a 0.059 ps bracket is enough for the offset, not for a near tie} -body {
    set result [offset_figures [first_flips 7]]
    set flips [staircase::select [first_flips 7] flip]
    list [format %.4f [dict get $result first_transition_ps]] \
        [catch {staircase::flip_point $flips} message] $message
} -result {4.0723 1 {the flip of mutex 1 is bracketed to 0.0586 ps only}}

test offset-script-missing {the offset post fails without its file} -body {
    set folder [file join [tcltest::temporaryDirectory] offset_empty]
    file mkdir $folder
    set env(SIGNOFF_DIR) $folder
    set code [catch {exec tclsh [file join $::root scripts offset_post.tcl] 2>@1} output]
    list $code [string match "* = *" $output]
} -result {1 0}

# POWER

proc load_power {} {
    staircase::read_records [file join $::cases power_events.txt]
}

test power-known {4.5 pJ an event and 2 uW static give 47 uW} -body {
    set result [power_figures [load_power]]
    list [format %.6f [dict get $result power_uw]] [format %.6f [dict get $result energy_pj]] \
        [format %.6f [dict get $result static_uw]]
} -result {47.000000 4.500000 2.000000}

test power-supply {the energy scales with the supply voltage of the record} -body {
    set records {}
    foreach item [load_power] {
        lassign $item kind record
        if {$kind eq "bench"} { dict set record vdd 2.4 }
        lappend records [list $kind $record]
    }
    format %.6f [dict get [power_figures $records] power_uw]
} -result 94.000000

test power-missing-edge {an event with no output edge fails} -body {
    set records {}
    foreach item [load_power] {
        lassign $item kind record
        if {$kind eq "energy" && [dict get $record index] == 2} { dict set record rises_stop 0 }
        lappend records [list $kind $record]
    }
    power_figures $records
} -returnCodes error -match glob -result {event 2 does not give*}

test power-few-events {fewer than four events at a range fails} -body {
    power_figures [lreplace [load_power] 8 8]
} -returnCodes error -match glob -result {fewer than 4 events at range 1}

test power-no-tail {a run without its quiet tail fails} -body {
    power_figures [lrange [load_power] 0 end-1]
} -returnCodes error -match glob -result {expected one tail record*}

test offset-both-grants {both grants high in the search fails rather than reading as STOP} -body {
    set records {}
    foreach item [staircase::read_records [file join $root tests cases offset_flips.txt]] {
        lassign $item kind record
        if {$kind eq "flip" && [dict get $record winner] == 0} { dict set record winner 2 }
        lappend records [list $kind $record]
    }
    offset_figures $records
} -returnCodes error -match glob -result {mutex 1 granted both sides at an input of *}
