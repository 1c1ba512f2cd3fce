package require tcltest 2.5
namespace import -force tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts plot_datasheet.tcl]
set cases [file join $root tests cases]

# Figures that the transfer post prints for the synthetic cases
array set printed_gain {8 7.96951 4 3.9889}

# The head of the cells that signoff gives a bench with the core extracted
set extracted_cells [join {
    "* The cells of bench transfer" "* vernier_core, extracted by Magic"
    ".subckt vernier_core START STOP VDD VSS" ".ends"
} \n]\n

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A run folder in the layout that signoff leaves, from the synthetic cases: a whole sign-off
# run (with report.json) or a `signoff sim` run, with or without the linearity bench
proc make_run {name whole corners {linearity 1}} {
    set spec [file join [tcltest::temporaryDirectory] $name spec]
    file delete -force [file dirname $spec]
    file mkdir $spec
    if {$whole} { write_file [file join [file dirname $spec] report.json] "{}\n" }
    foreach corner $corners {
        foreach gain {8 4} {
            set folder [file join $spec transfer ${corner}_gain_$gain]
            file mkdir $folder
            file copy [file join $::cases transfer_gain$gain.txt] [file join $folder transfer.txt]
            write_file [file join $folder post.log] "bad_events = 0\ngain = $::printed_gain($gain)\n"
            write_file [file join $folder cells.spice] $::extracted_cells
        }
        if {$linearity} {
            set folder [file join $spec linearity $corner]
            file mkdir $folder
            file copy [file join $::cases linearity_ideal.txt] [file join $folder linearity.txt]
            write_file [file join $folder cells.spice] $::extracted_cells
            write_file [file join $folder command.log] [join {
                "bad_events = 0" "transition_spread_ps = 0.0000" "gain_ratio = 1.99832" "dnl_steps = 0.0000"
            } \n]\n
        }
    }
    return $spec
}

proc point_at {points input} {
    foreach point $points {
        if {abs([lindex $point 0] - $input) < 1e-6} { return [format %.3f [lindex $point 1]] }
    }
    return none
}

# Move transition k of a range up by a time: the start line's stage k arrives that much later
# in every core event of the range
proc late_stage {records range k late} {
    set edited {}
    foreach item $records {
        lassign $item type record
        if {$type eq "ev" && round([dict get $record range]) == $range && [dict get $record kind] != 7} {
            dict set record start$k [expr {[dict get $record start$k] + $late}]
        }
        lappend edited [list $type $record]
    }
    return $edited
}

# Codes whose width differs from the mean, with the difference in steps
proc uneven_codes {widths} {
    set found {}
    foreach range {0 1} {
        set codes {}
        set code 1
        foreach value [dict get $widths $range] {
            if {abs($value) > 1e-9} { lappend codes $code [format %.4f $value] }
            incr code
        }
        lappend found $range $codes
    }
    return $found
}

# LIMITS

test plots-limits {corners and gain bands come from the locked limits} -body {
    lassign [datasheet::specification $datasheet::limits_file] corners rows
    list $corners [lmap value [datasheet::gain_bands $rows] {format %.3f $value}]
} -result {{tt ss_cold ff_hot} {10.000 5.000}}

# RUN FOLDER

test plots-layout-whole {a whole run holds every locked corner in both benches} -body {
    set spec [make_run whole 1 {tt ss_cold ff_hot}]
    set layout [datasheet::run_layout $spec {tt ss_cold ff_hot}]
    list [dict get $layout corners] [dict get $layout whole] [dict keys [dict get $layout linearity]] \
        [file tail [dict get $layout transfer ss_cold 4]]
} -result {{tt ss_cold ff_hot} 1 {ff_hot ss_cold tt} ss_cold_gain_4}

test plots-layout-sim {a sim run of the transfer bench at tt holds tt alone and no linearity} -body {
    set spec [make_run sim 0 {tt} 0]
    set layout [datasheet::run_layout $spec {tt ss_cold ff_hot}]
    list [dict get $layout corners] [dict get $layout whole] [dict get $layout linearity]
} -result {tt 0 {}}

test plots-layout-gain-folder {a gain written as a real number names the same run} -body {
    set spec [make_run real 0 {tt} 0]
    file rename [file join $spec transfer tt_gain_4] [file join $spec transfer tt_gain_4.0]
    file tail [dict get [datasheet::run_layout $spec {tt ss_cold ff_hot}] transfer tt 4]
} -result tt_gain_4.0

test plots-missing-corner {a whole run without a corner fails} -body {
    set spec [make_run no_corner 1 {tt ff_hot}]
    datasheet::run_layout $spec {tt ss_cold ff_hot}
} -returnCodes error -match glob -result {the run has no transfer run of ss_cold at gain 8 under *}

test plots-missing-gain {a corner with one gain only fails} -body {
    set spec [make_run no_gain 0 {tt ss_cold}]
    file delete -force [file join $spec transfer ss_cold_gain_4]
    datasheet::run_layout $spec {tt ss_cold ff_hot}
} -returnCodes error -match glob -result {the run has no transfer run of ss_cold at gain 4 under *}

test plots-missing-linearity {a whole run without a linearity corner fails} -body {
    set spec [make_run no_linearity 1 {tt ss_cold ff_hot}]
    file delete -force [file join $spec linearity ff_hot]
    datasheet::run_layout $spec {tt ss_cold ff_hot}
} -returnCodes error -match glob -result {the run has no linearity run of ff_hot under *}

test plots-unknown-folder {a run folder of no sign-off corner fails} -body {
    set spec [make_run unknown 0 {tt}]
    file mkdir [file join $spec transfer sf_gain_8]
    datasheet::run_layout $spec {tt ss_cold ff_hot}
} -returnCodes error -match glob -result {*sf_gain_8 is not a transfer run of a sign-off corner at gain 8 or 4}

test plots-missing-records {a transfer folder without its records fails} -body {
    set spec [make_run no_records 0 {tt} 0]
    file delete [file join $spec transfer tt_gain_8 transfer.txt]
    datasheet::transfer_run [file join $spec transfer tt_gain_8] 8
} -returnCodes error -match glob -result {no measurement file *tt_gain_8/transfer.txt}

test plots-netlist-extracted {runs on the extracted core say so} -body {
    set spec [make_run extracted 1 {tt ss_cold ff_hot}]
    datasheet::run_netlist [datasheet::run_layout $spec {tt ss_cold ff_hot}]
} -result extracted

test plots-netlist-mixed {a run with one bench on the core's schematic fails} -body {
    set spec [make_run mixed 0 {tt}]
    write_file [file join $spec linearity tt cells.spice] \
        "* The cells of bench linearity\n* vernier_core\n.subckt vernier_core START STOP VDD VSS\n.ends\n"
    datasheet::run_netlist [datasheet::run_layout $spec {tt ss_cold ff_hot}]
} -returnCodes error -match glob -result {the runs simulated the core both extracted (*) and from its schematic (*linearity/tt)}

test plots-netlist-missing {a run without its cells fails} -body {
    set spec [make_run no_cells 0 {tt} 0]
    file delete [file join $spec transfer tt_gain_4 cells.spice]
    datasheet::run_netlist [datasheet::run_layout $spec {tt ss_cold ff_hot}]
} -returnCodes error -match glob -result {no cells file *tt_gain_4/cells.spice}

# TRANSFER

test plots-transfer-points {output interval against input at both ranges, in ps} -body {
    set spec [make_run points 0 {tt} 0]
    set fast [datasheet::transfer_run [file join $spec transfer tt_gain_8] 8]
    set slow [datasheet::transfer_run [file join $spec transfer tt_gain_4] 4]
    list [llength [dict get $fast points]] \
        [point_at [dict get $fast points] 28.425] [point_at [dict get $fast points] -20] \
        [point_at [dict get $fast points] 120] \
        [point_at [dict get $slow points] 56.55] [point_at [dict get $slow points] 28.425]
} -result {23 210.000 0.000 480.000 210.000 none}

test plots-transfer-gain {the gain of each range from its own records} -body {
    set spec [make_run gains 0 {tt} 0]
    list [format %.4f [dict get [datasheet::transfer_run [file join $spec transfer tt_gain_8] 8] gain]] \
        [format %.4f [dict get [datasheet::transfer_run [file join $spec transfer tt_gain_4] 4] gain]]
} -result {7.9695 3.9889}

test plots-swapped-range {records of the other gain in a gain folder fail} -body {
    set spec [make_run swapped 0 {tt} 0]
    file copy -force [file join $::cases transfer_gain4.txt] [file join $spec transfer tt_gain_8 transfer.txt]
    datasheet::transfer_run [file join $spec transfer tt_gain_8] 8
} -returnCodes error -match glob -result {*tt_gain_8 holds a run at gain 4, not 8}

test plots-printed-gain {a gain that differs from the run's printed figure fails} -body {
    set spec [make_run halved 0 {tt} 0]
    write_file [file join $spec transfer tt_gain_8 post.log] "gain = [expr {$::printed_gain(8) / 2}]\n"
    datasheet::transfer_run [file join $spec transfer tt_gain_8] 8
} -returnCodes error -match glob -result {the records of *tt_gain_8 give a gain of 7.96951, the run printed 3.984755}

test plots-no-printed-gain {a run log without the gain fails} -body {
    set spec [make_run no_gain_log 0 {tt} 0]
    write_file [file join $spec transfer tt_gain_4 post.log] "bad_events = 0\n"
    datasheet::transfer_run [file join $spec transfer tt_gain_4] 4
} -returnCodes error -match glob -result {*tt_gain_4/post.log has no gain figure}

test plots-garbled-record {a garbled transfer record fails} -body {
    set spec [make_run garbled 0 {tt} 0]
    set path [file join $spec transfer tt_gain_8 transfer.txt]
    set channel [open $path a]
    puts $channel "ev = (  1.0e+00 0.0e+00 2.5e-11"
    close $channel
    datasheet::transfer_run [file join $spec transfer tt_gain_8] 8
} -returnCodes error -match glob -result {*transfer.txt line * is garbled: ev = (  1.0e+00*}

test plots-short-record {a transfer record cut short before its last events fails} -body {
    set spec [make_run short 0 {tt} 0]
    set path [file join $spec transfer tt_gain_4 transfer.txt]
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    write_file $path [join [lrange $lines 0 10] \n]
    datasheet::transfer_run [file join $spec transfer tt_gain_4] 4
} -returnCodes error -match glob -result {*tt_gain_4: * events from rest, 24 expected}

test plots-gain-errors {gain errors in percent of the nominal gain of each range} -body {
    set spec [make_run errors 0 {tt} 0]
    set fast [dict get [datasheet::transfer_run [file join $spec transfer tt_gain_8] 8] gain]
    set slow [dict get [datasheet::transfer_run [file join $spec transfer tt_gain_4] 4] gain]
    set rows [datasheet::gain_errors [list [list tt $fast $slow] {ss_cold 8.8 3.6}]]
    lmap row $rows { lassign $row corner fast slow; list $corner [format %.3f $fast] [format %.3f $slow] }
} -result {{tt -0.381 -0.277} {ss_cold 10.000 -10.000}}

# LINEARITY

test plots-widths-ideal {the ideal staircase has codes of equal width} -body {
    uneven_codes [datasheet::code_widths [staircase::read_records [file join $::cases linearity_ideal.txt]]]
} -result {0 {} 1 {}}

test plots-widths-known {a late transition widens the code below it, in steps of its own range} -body {
    set records [staircase::read_records [file join $::cases linearity_ideal.txt]]
    set records [late_stage [late_stage $records 0 5 0.15e-12] 1 11 0.15e-12]
    uneven_codes [datasheet::code_widths $records]
} -result {0 {4 0.0400 5 -0.0400} 1 {10 0.0200 11 -0.0200}}

test plots-linearity-figure {a corner where the bench gave its figures is plotted} -body {
    set spec [make_run figure 0 {tt}]
    set run [datasheet::linearity_run [file join $spec linearity tt]]
    list [dict keys $run] [uneven_codes [dict get $run widths]]
} -result {widths {0 {} 1 {}}}

test plots-linearity-refused {a corner where the bench refused its figures gives its reason} -body {
    set spec [make_run refused 0 {ss_cold}]
    write_file [file join $spec linearity ss_cold command.log] [join {
        "bad_events = 0" "transition_spread_ps = 0.1990"
        "linearity: range 1: the two estimates of a transition differ by 0.1990 ps, more than 0.10 ps"
    } \n]\n
    set run [datasheet::linearity_run [file join $spec linearity ss_cold]]
    datasheet::short_reason [dict get $run refused]
} -result {range 1 estimates 0.1990 ps apart (rule 0.10 ps)}

test plots-linearity-no-verdict {a linearity log with neither figures nor a reason fails} -body {
    set spec [make_run no_verdict 0 {tt}]
    write_file [file join $spec linearity tt command.log] "bad_events = 0\n"
    datasheet::linearity_run [file join $spec linearity tt]
} -returnCodes error -match glob -result {*command.log holds neither a dnl_steps figure nor the reason for its absence}

test plots-linearity-no-log {a linearity run without its log fails} -body {
    set spec [make_run no_log 0 {tt}]
    file delete [file join $spec linearity tt command.log]
    datasheet::linearity_run [file join $spec linearity tt]
} -returnCodes error -match glob -result {no run log *command.log}

test plots-linearity-printed {widths wider than the run's dnl_steps fail} -body {
    set spec [make_run too_wide 0 {tt}]
    set path [file join $spec linearity tt linearity.txt]
    set records [late_stage [staircase::read_records $path] 0 5 0.15e-12]
    set channel [open $path w]
    foreach item $records {
        lassign $item type record
        puts $channel "$type = (  [join [lmap value [dict values $record] {format %.12e $value}] \t]\t)"
    }
    close $channel
    write_file [file join $spec linearity tt command.log] "dnl_steps = 0.0200\n"
    datasheet::linearity_run [file join $spec linearity tt]
} -returnCodes error -match glob -result {*give a code width 0.0400 step from the mean, above the dnl_steps of 0.0200*}

test plots-garbled-linearity {a garbled linearity record fails} -body {
    set spec [make_run garbled_linearity 0 {tt}]
    set path [file join $spec linearity tt linearity.txt]
    set channel [open $path a]
    puts $channel "flip = (  0.0e+00 nan 1.0e-10 2.0e-10 3.0e-10 1.0e+00 5.0e-10\t)"
    close $channel
    datasheet::linearity_run [file join $spec linearity tt]
} -returnCodes error -match glob -result {*linearity.txt line * (flip) has a bad value 'nan' for input}

# CROSSINGS

# The corners that benches/crossings.toml had when the case was printed. The crossings at 1.32 V
# added since have no row in it.
proc crossed_corners {} {
    return {tt ss_cold ff_hot ss_cold_typcap ff_hot_typcap ss_hot_hv ff_cold_lv ss_hot_lv sf fs sf_cold
        fs_cold ss_cold_mimbcs ff_hot_mimwcs}
}

test plots-crossings {gains of each crossed corner from the printed table} -body {
    set rows [datasheet::crossings [file join $::cases crossings_table.txt] [crossed_corners]]
    list [llength $rows] [lindex $rows 0] [lindex $rows 1] [lindex $rows end]
} -result {14 {tt 7.836 3.943} {ss_cold 8.644 4.339} {ff_hot_mimwcs 7.375 3.707}}

test plots-crossings-errors {the crossed corners' gain errors, both ranges} -body {
    set table [file join $::cases crossings_table.txt]
    set rows [datasheet::gain_errors [datasheet::crossings $table [crossed_corners]]]
    lmap row [lrange $rows 0 1] { lassign $row corner fast slow; list $corner [format %.3f $fast] [format %.3f $slow] }
} -result {{tt -2.050 -1.425} {ss_cold 8.050 8.475}}

test plots-crossings-garbled {a table row cut short fails} -body {
    set channel [open [file join $::cases crossings_table.txt]]
    set text [read $channel]
    close $channel
    set path [file join [tcltest::temporaryDirectory] crossings_short.txt]
    write_file $path [string map {"   7.650   3.840     4.4" ""} $text]
    datasheet::crossings $path [crossed_corners]
} -returnCodes error -match glob -result {*garbled row 'ff_cold_lv *}

test plots-crossings-unfinished {a table without its closing line fails} -body {
    set channel [open [file join $::cases crossings_table.txt]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set path [file join [tcltest::temporaryDirectory] crossings_open.txt]
    write_file $path [join [lrange $lines 0 end-1] \n]
    datasheet::crossings $path [crossed_corners]
} -returnCodes error -match glob -result {*the table has no closing worst gain error line}

test plots-crossings-missing {a table without a row for a crossed corner fails} -body {
    set channel [open [file join $::cases crossings_table.txt]]
    set lines [split [read $channel] \n]
    close $channel
    set path [file join [tcltest::temporaryDirectory] crossings_missing.txt]
    write_file $path [join [lsearch -all -inline -not -regexp $lines {^sf_cold }] \n]
    datasheet::crossings $path [crossed_corners]
} -returnCodes error -match glob -result {*crossings_missing.txt has no row for sf_cold}
