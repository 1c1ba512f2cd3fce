package require tcltest 2.5
namespace import -force tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts core_caps.tcl]
set cases [file join $root tests cases]

proc two_stages {} {
    read_caps [file join $::cases core_caps_two_stages.spice]
}

proc row_of {result name} {
    foreach row [dict get $result rows] {
        if {[lindex $row 0] eq $name} {return $row}
    }
    error "no row $name"
}

proc rounded {values} {
    lmap value $values {format %.3f $value}
}

# KNOWN ANSWERS

test core-caps-wiring {every capacitor on a node counts, in any unit and either order} -body {
    set result [core_caps [two_stages]]
    concat [rounded [lrange [row_of $result {stage 1 mid}] 2 3]] \
        [rounded [lrange [row_of $result {stage 1 out}] 2 3]] \
        [rounded [lrange [row_of $result {stage 0 out}] 2 3]]
} -result {2.000 2.000 4.580 4.580 4.000 4.000}

test core-caps-worst {the worst figure of each budget and where it is} -body {
    set worst [dict get [core_caps [two_stages]] worst]
    lmap key {out mid twin arbiter} {
        lassign [dict get $worst $key] value where
        list [format %.3f $value] $where
    }
} -result {{4.580 {stage 1 out}} {2.600 {stage 2 mid}} {0.020 {stage 2 out}} {0.080 start1-xstage1_xmutex_n1}}

test core-caps-misses {each missed budget is flagged on its own row} -body {
    dict get [core_caps [two_stages]] misses
} -result {{stage 1 out: arbiter} {stage 2 mid: wiring} {stage 2 out: twin}}

test core-caps-twin-sign {the difference is start minus stop} -body {
    set caps [dict replace [two_stages] {stop2 VSS} 4.05]
    rounded [lindex [row_of [core_caps $caps] {stage 2 out}] 4]
} -result -0.030

test core-caps-arbiter-stop {a larger coupling on the stop side is the one reported} -body {
    set caps [dict replace [two_stages] {xstage1_xmutex_rb2 stop1} 0.09]
    lrange [row_of [core_caps $caps] {stage 1 out}] 5 6
} -result {0.09 stop1-xstage1_xmutex_rb2}

test core-caps-arbiter-start {with the stop side smaller the start side is reported} -body {
    set caps [dict replace [two_stages] {xstage1_xmutex_rb2 stop1} 0.07]
    lrange [row_of [core_caps $caps] {stage 1 out}] 5 6
} -result {0.08 start1-xstage1_xmutex_n1}

test core-caps-input-budget {the input buffer's nodes carry no wiring budget} -body {
    set caps [dict replace [two_stages] {start0 VSS} 9.0 {stop0 VSS} 9.0]
    lsearch -all -inline [dict get [core_caps $caps] misses] {stage 0*}
} -result {}

# BAD INPUT

test core-caps-missing-file {a netlist that is not there fails} -body {
    read_caps [file join $::cases no_such_netlist.spice]
} -returnCodes error -match glob -result {no extracted netlist *}

test core-caps-garbled {a capacitor with no value fails} -setup {
    set path [file join [tcltest::temporaryDirectory] garbled.spice]
    set channel [open [file join $::cases core_caps_two_stages.spice]]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {"C7 start1 VSS 4f" "C7 start1 VSS four"} $text]
    close $channel
} -body {
    read_caps $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*: bad value four}

test core-caps-missing-node {a line node that the netlist lacks fails} -body {
    core_caps [dict remove [two_stages] {end_stop VSS}]
} -returnCodes error -result {line node end_stop is not in the netlist}

test core-caps-script {the script prints the flags and fails on a missed budget} -body {
    set code [catch {exec tclsh [file join $::root scripts core_caps.tcl] \
        [file join $::cases core_caps_two_stages.spice]} output]
    list $code [string match "*BUDGET MISSED: stage 1 out: arbiter*" $output]
} -result {1 1}

test core-caps-script-missing {the script fails without its netlist} -body {
    set code [catch {exec tclsh [file join $::root scripts core_caps.tcl] \
        [file join $::cases no_such_netlist.spice]} output]
    list $code [string match "*every budget met*" $output]
} -result {1 0}
