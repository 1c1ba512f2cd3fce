package require tcltest 2.5
namespace import -force tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts offset_split.tcl]
set cases [file join $root tests cases]

proc split_case {} {
    set channel [open [file join $::cases offset_split_core.spice]]
    set text [read $channel]
    close $channel
    return $text
}

proc member_names {text group} {
    set netlist [split::parse $text]
    set lines [dict get $netlist lines]
    lmap index [split::members $netlist $group] {lindex [split::tokens [lindex $lines $index]] 0}
}

proc device_range {first last} {
    set names {}
    for {set k $first} {$k <= $last} {incr k} { lappend names X$k }
    return $names
}

# MOS devices of a rewritten netlist that keep their mismatch, by name
proc mismatch_kept {text} {
    set netlist [split::parse $text]
    set kept {}
    foreach device [dict get $netlist devices] {
        set words [split::tokens [lindex [dict get $netlist lines] [lindex $device 0]]]
        if {"mm_ok=0" ni $words} { lappend kept [lindex $device 1] }
    }
    return $kept
}

# GROUPS

test offset-split-input {both input buffers, a continued line among them} -body {
    member_names [split_case] input
} -result [device_range 0 7]

test offset-split-launch {the launch buffer and its dummy} -body {
    member_names [split_case] launch
} -result [device_range 8 15]

test offset-split-stage1 {stage 1 lines with their unit loads, unnamed plates included} -body {
    member_names [split_case] stage1
} -result [device_range 20 39]

test offset-split-mutex1 {mutex 1, its tap inverters included} -body {
    member_names [split_case] mutex1
} -result [device_range 40 59]

test offset-split-other-stage {stage 2, gated by stage 1 outputs, stays out of stage 1} -body {
    set members [member_names [split_case] stage1]
    set taken {}
    foreach name [concat [device_range 40 43] [device_range 60 74]] {
        if {$name in $members} { lappend taken $name }
    }
    return $taken
} -result {}

# REWRITE

test offset-split-rewrite {only the group keeps mismatch, in every subcircuit} -body {
    lassign [split::rewrite [split_case] stage1] text kept total
    list $kept $total [expr {[mismatch_kept $text] eq [device_range 20 39]}]
} -result {20 78 1}

test offset-split-own-mm {a group device written with mm_ok=0 gets its mismatch back} -body {
    lassign [split::rewrite [split_case] stage1] text
    regexp -line -inline {^X22 .*$} $text
} -result {{X22 start1 xstage1_start_mid VSS VSS sg13_lv_nmos w=1.86u l=0.13u}}

test offset-split-comment {an inline comment does not hide mm_ok} -body {
    lassign [split::rewrite [split_case] mutex1] text
    regexp -line -inline {^X26 .*$} $text
} -result {{X26 stop1 xstage1_stop_mid VSS VSS sg13_lv_nmos w=1.86u l=0.13u mm_ok=0}}

test offset-split-continued {mm_ok goes after the last continuation line} -body {
    lassign [split::rewrite [split_case] launch] text
    regexp -inline {X3 [^\n]*\n\+[^\n]*} $text
} -result {{X3 start0 start_in_mid VDD VDD sg13_lv_pmos
+ w=12.8u l=0.13u mm_ok=0}}

# BAD INPUT

test offset-split-unknown {a group that is not defined fails} -body {
    split::rewrite [split_case] stage2
} -returnCodes error -result {unknown group 'stage2', not one of input, launch, stage1, mutex1}

test offset-split-empty {a group with no device fails} -setup {
    set saved $split::groups
    dict set split::groups spare {}
} -body {
    split::rewrite [split_case] spare
} -cleanup {
    set split::groups $saved
} -returnCodes error -result {group spare holds no device of vernier_core}

test offset-split-missing {a netlist without mutex 1 fails} -body {
    split::rewrite [regsub -all {xstage1_xmutex} [split_case] xstage9_xmutex] mutex1
} -returnCodes error -match glob -result {net xstage1_xmutex_rb1 of group mutex1 drives no device channel*}

test offset-split-no-core {a netlist without the core fails} -body {
    split::rewrite [regsub -all {vernier_core} [split_case] other_core] input
} -returnCodes error -result {no MOS device in subcircuit vernier_core}

test offset-split-hierarchy {a subcircuit inside the core fails} -body {
    split::rewrite [string map {"X75 VSS VDD VSS VSS sg13_lv_nmos" "X75 VSS VDD VSS VSS select_branch"} \
        [split_case]] input
} -returnCodes error -match glob -result {X75 in vernier_core is an instance of select_branch*}

test offset-split-kit-device {a kit device without an mm_ok switch fails} -body {
    split::rewrite "[split_case]\nXcap a b cap_cmim w=5u l=5u\n" input
} -returnCodes error -result {Xcap is a cap_cmim, whose mismatch this bench cannot hold}

# HEADER

set mismatch_header ".lib /models/cornerMOSlv.lib mos_tt_mismatch\n.param gain=8\n.param group=input"

test offset-split-header {the group's line goes, the gain stays} -body {
    split::header $mismatch_header input
} -result ".lib /models/cornerMOSlv.lib mos_tt_mismatch\n.param gain=8"

test offset-split-header-plain {a header without mismatch models fails} -body {
    split::header ".lib /models/cornerMOSlv.lib mos_tt\n.param gain=8" input
} -returnCodes error -result {the header draws no MOS mismatch, so group input would run without it}

# COMMAND

proc run_split {group header} {
    set folder [file join [tcltest::temporaryDirectory] offset_split_$group]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder header.spice] w]
    puts $channel $header
    close $channel
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_DIR $folder SIGNOFF_HEADER [file join $folder header.spice] \
        SIGNOFF_NETLIST [file join $::cases offset_split_core.spice] SIGNOFF_GROUP $group]
    set code [catch {exec tclsh [file join $::root scripts offset_split.tcl] 2>@1} output]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    array set ::env $saved
    list $code [string match "*=*" $output] [file exists [file join $folder offset_split.sp]] $output
}

test offset-split-command-unknown {an unknown group stops before any deck is written} -body {
    run_split stage2 $mismatch_header
} -match glob -result {1 0 0 {*unknown group*}}

test offset-split-command-plain {a header without mismatch models stops the run} -body {
    run_split input ".lib /models/cornerMOSlv.lib mos_tt\n.param gain=8"
} -match glob -result {1 0 0 {*draws no MOS mismatch*}}
