package require tcltest 2.5
namespace import -force tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts rest_nodeset.tcl]
set cases [file join $root tests cases]

proc rest_case {range} {
    rest::read_raw [file join $::cases rest_range${range}_raw.txt]
}

proc rest_copy {name text} {
    tcltest::makeFile $text $name [tcltest::temporaryDirectory]
}

proc rest_text {range} {
    set channel [open [file join $::cases rest_range${range}_raw.txt]]
    set text [read $channel]
    close $channel
    return $text
}

# KNOWN ANSWERS

test rest-amplifier {named amplifier nodes at the same level at both ranges} -body {
    rest::nodeset_lines [rest::levels [rest_case 0] [rest_case 1] xamp.] xamp. xamp. 1.2
} -result [list ".nodeset v(xamp.tap0)=0" ".nodeset v(xamp.xcore.start1)=1.2" \
    ".nodeset v(xamp.xcore.xstage1_xmutex_p1)=0" ".nodeset v(xamp.xsel.sel3)=1.2"]

test rest-core {core nodes renamed to the core decks' instance} -body {
    rest::nodeset_lines [rest::levels [rest_case 0] [rest_case 1] xamp.xcore.] xamp.xcore. xcore. 1.08
} -result [list ".nodeset v(xcore.start1)=1.08" ".nodeset v(xcore.xstage1_xmutex_p1)=0"]

test rest-half-supply {the level splits at half of the supply read from the file} -body {
    set low [dict replace [rest_case 0] vdd 2.4]
    set high [dict replace [rest_case 1] vdd 2.4]
    rest::levels $low $high xamp.xcore.
} -result {{xamp.xcore.en 0} {xamp.xcore.start1 0} {xamp.xcore.xstage1_xmutex_p1 0}}

test rest-range-swapped {a node that differs between ranges is left out in either order} -body {
    list [llength [rest::levels [rest_case 0] [rest_case 1] xamp.]] \
        [llength [rest::levels [rest_case 1] [rest_case 0] xamp.]]
} -result {4 4}

# FAILURES

test rest-missing {a missing file fails} -body {
    rest::read_raw [file join $::cases no_such.raw]
} -returnCodes error -match glob -result {no operating point file*}

test rest-garbled {a garbled value fails} -body {
    rest::read_raw [rest_copy garbled.raw [string map {"1.190000000000000e+00" "1.19x"} [rest_text 0]]]
} -returnCodes error -match glob -result {*value is not a number: 1.19x}

test rest-short {a file with fewer values than variables fails} -body {
    set lines [split [string trimright [rest_text 0] \n] \n]
    rest::read_raw [rest_copy short.raw [join [lrange $lines 0 end-1] \n]]
} -returnCodes error -match glob -result {*lists 10 variables but holds 10 names and 9 values}

test rest-no-supply {an operating point without vdd fails} -body {
    rest::levels [dict remove [rest_case 0] vdd] [rest_case 1] xamp.
} -returnCodes error -result {the operating point has no vdd node}

test rest-missing-node {a node missing at range 1 fails} -body {
    rest::levels [rest_case 0] [dict remove [rest_case 1] xamp.tap0] xamp.
} -returnCodes error -result {node xamp.tap0 is missing at range 1}

test rest-transient {a raw file of more than one point fails} -body {
    rest::read_raw [rest_copy transient.raw [string map {"No. Points: 1" "No. Points: 40"} [rest_text 0]]]
} -returnCodes error -match glob -result {*holds 40 points, not one operating point}
