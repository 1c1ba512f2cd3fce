source [file join [file dirname [info script]] transfer_post.tcl]

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable limits_file [file join $root signoff time_amplifier.limits.toml]
    variable config_file [file join $root signoff time_amplifier.toml]
    variable crossings_file [file join $root benches crossings.toml]
    variable gains {8 4}
    variable colours {tt black ss_cold #1060c0 ff_hot #d04010 ff_cold_hv #8030a0}
}

# SPECIFICATION

# Corner names and the min and max of each row of a configuration or limits file
proc datasheet::specification {path} {
    if {![file exists $path]} { error "no limits file $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set corners {}
    set rows {}
    foreach block [lrange [split [string map {[[ \x01} $text] \x01] 1 end] {
        if {![regexp {^(\w+)\]\]} $block -> table]} continue
        if {![regexp -line {^name\s*=\s*"(\w+)"} $block -> name]} continue
        if {$table eq "corner"} { lappend corners $name }
        if {$table eq "spec"} {
            foreach bound {min max} {
                if {[regexp -line "^$bound\\s*=\\s*(\\S+)" $block -> value]} {
                    dict set rows $name $bound $value
                }
            }
        }
    }
    if {$corners eq {}} { error "$path names no corners" }
    return [list $corners $rows]
}

# Nominal gain and the half-widths of the limit and the target in percent, one range at a time
proc datasheet::gain_bands {rows} {
    set bands {}
    foreach gain {8 4} {
        foreach name [list gain$gain gain${gain}_stretch] {
            if {![dict exists $rows $name min] || ![dict exists $rows $name max]} {
                error "the limits have no min and max for $name"
            }
        }
        set nominal [expr {([dict get $rows gain$gain min] + [dict get $rows gain$gain max]) / 2.0}]
        if {abs($nominal - $gain) > 1e-9} {
            error "the gain$gain row is centred on $nominal, not $gain"
        }
        set limit [expr {100.0 * ([dict get $rows gain$gain max] / $nominal - 1)}]
        set target [expr {100.0 * ([dict get $rows gain${gain}_stretch max] / $nominal - 1)}]
        dict set bands $gain [list $limit $target]
    }
    if {[dict get $bands 8] ne [dict get $bands 4]} {
        error "the two ranges have different gain limits, [dict get $bands 8] and [dict get $bands 4] %"
    }
    return [dict get $bands 8]
}

# RUN FOLDER

# The runs of a spec folder: a dict with transfer (corner -> gain -> folder), linearity
# (corner -> folder, empty where the run has no linearity bench), corners and whole. A whole
# sign-off run leaves report.json beside its spec folder and must hold every sign-off corner in
# both benches. A `signoff sim` run holds the corners it was given, and every bench in it must
# hold each of them.
proc datasheet::run_layout {spec corners} {
    variable gains
    if {![file isdirectory $spec]} { error "no run folder $spec" }
    set whole [file exists [file join [file dirname $spec] report.json]]
    set transfer_root [file join $spec transfer]
    set linearity_root [file join $spec linearity]
    if {![file isdirectory $transfer_root]} { error "$spec holds no transfer runs" }

    set transfer {}
    foreach folder [lsort [glob -nocomplain -type d -directory $transfer_root *]] {
        set name [file tail $folder]
        if {![regexp {^(\w+?)_gain_(\d+)(?:\.0)?$} $name -> corner gain]
                || $corner ni $corners || $gain ni $gains} {
            error "$folder is not a transfer run of a sign-off corner at gain 8 or 4"
        }
        if {[dict exists $transfer $corner $gain]} {
            error "two transfer runs of $corner at gain $gain under $transfer_root"
        }
        dict set transfer $corner $gain $folder
    }
    set linearity {}
    set has_linearity [file isdirectory $linearity_root]
    if {$has_linearity} {
        foreach folder [lsort [glob -nocomplain -type d -directory $linearity_root *]] {
            set corner [file tail $folder]
            if {$corner ni $corners} {
                error "$folder is not a linearity run of a sign-off corner"
            }
            dict set linearity $corner $folder
        }
    }

    if {$whole} {
        set expected $corners
    } else {
        set expected {}
        foreach corner $corners {
            if {[dict exists $transfer $corner] || [dict exists $linearity $corner]} {
                lappend expected $corner
            }
        }
    }
    if {$expected eq {}} { error "$transfer_root holds no runs" }
    foreach corner $expected {
        foreach gain $gains {
            if {![dict exists $transfer $corner $gain]} {
                error "the run has no transfer run of $corner at gain $gain under $transfer_root"
            }
        }
        if {($whole || $has_linearity) && ![dict exists $linearity $corner]} {
            error "the run has no linearity run of $corner under $linearity_root"
        }
    }
    return [dict create transfer $transfer linearity $linearity corners $expected whole $whole]
}

# How a run simulated the vernier core: extracted or schematic, from the cells it was given
proc datasheet::core_netlist {folder} {
    set path [file join $folder cells.spice]
    if {![file exists $path]} { error "no cells file $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^\* vernier_core, extracted\M} $text]} { return extracted }
    if {[regexp -line {^\.subckt vernier_core\s} $text]} { return schematic }
    error "$path holds no vernier_core"
}

# The one way in which every run of a layout simulated the core
proc datasheet::run_netlist {layout} {
    set folders [dict values [dict get $layout linearity]]
    foreach runs [dict values [dict get $layout transfer]] {
        lappend folders {*}[dict values $runs]
    }
    set found {}
    foreach folder $folders {
        dict lappend found [core_netlist $folder] $folder
    }
    if {[dict size $found] != 1} {
        error "the runs simulated the core both extracted ([lindex [dict get $found extracted] 0])\
            and from its schematic ([lindex [dict get $found schematic] 0])"
    }
    return [dict keys $found]
}

# A figure that a run printed as "name = number" in its log, or the empty string
proc datasheet::printed {log name} {
    if {![file exists $log]} { error "no run log $log" }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line "^$name = (\\S+)\\s*\$" $text -> value] && [string is double -strict $value]} {
        return $value
    }
    return ""
}

# TRANSFER

# Output points {input interval} in ps and the gain of one transfer run. The records must be
# of the folder's own gain, and the gain must be the one that the run printed.
proc datasheet::transfer_run {folder gain} {
    set records [staircase::read_records [file join $folder transfer.txt]]
    set recorded [dict get [staircase::single $records bench] gain]
    if {$recorded != $gain} {
        error "$folder holds a run at gain [format %g $recorded], not $gain"
    }
    set points [lmap point [staircase::output_points $records] {
        lassign $point input interval
        list [expr {$input * 1e12}] [expr {$interval * 1e12}]
    }]
    if {[catch {transfer_figures $records} figures]} {
        error "$folder: $figures"
    }
    if {![dict exists $figures gain]} {
        error "$folder gives no gain: no output edge in [join [dict get $figures unreadable] {, }]"
    }
    set found [dict get $figures gain]
    set log [file join $folder post.log]
    set printed [printed $log gain]
    if {$printed eq ""} {
        error "$log has no gain figure"
    }
    if {abs($found - $printed) > 1e-5 * abs($printed)} {
        error "the records of $folder give a gain of [format %.6g $found], the run printed $printed"
    }
    return [dict create points $points gain $found]
}

# LINEARITY

# Code width / mean width - 1 of codes 1..15 at each range, found as the linearity post finds
# its transitions
proc datasheet::code_widths {records} {
    set events [staircase::select $records ev]
    set flips [staircase::select $records flip]
    set result {}
    foreach range {0 1} {
        set transitions [lindex [staircase::linearity_transitions $events $flips $range] 0]
        set widths [staircase::widths $transitions]
        set mean [expr {[tcl::mathop::+ {*}$widths] / double([llength $widths])}]
        dict set result $range [lmap width $widths { expr {$width / $mean - 1} }]
    }
    return $result
}

# What the linearity bench gave at one corner: {figure DNL} or {refused REASON}
proc datasheet::linearity_verdict {log} {
    set value [printed $log dnl_steps]
    if {$value ne ""} { return [list figure $value] }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^linearity: (.+)$} $text -> reason]} {
        return [list refused [string trim $reason]]
    }
    error "$log holds neither a dnl_steps figure nor the reason for its absence"
}

# Widths of one linearity run, or the bench's reason for giving no figure. The widths may not
# exceed the run's own dnl_steps, which also counts the gain-line steps.
proc datasheet::linearity_run {folder} {
    set verdict [linearity_verdict [file join $folder command.log]]
    if {[lindex $verdict 0] eq "refused"} {
        return [dict create refused [lindex $verdict 1]]
    }
    set records [staircase::read_records [file join $folder linearity.txt]]
    if {[catch {code_widths $records} widths]} {
        error "$folder: $widths"
    }
    set worst [tcl::mathfunc::max {*}[lmap value [concat {*}[dict values $widths]] { expr {abs($value)} }]]
    set printed [lindex $verdict 1]
    if {$worst > $printed + 0.5e-4} {
        error "the records of $folder give a code width [format %.4f $worst] step from the mean,\
            above the dnl_steps of $printed that the run printed"
    }
    return [dict create widths $widths]
}

# A short form of the bench's reason for the key
proc datasheet::short_reason {reason} {
    set parts {}
    foreach part [split $reason \;] {
        set part [string trim $part]
        if {[regexp {^range (\d): the two estimates of a transition differ by ([\d.]+) ps,\s*more than ([\d.]+) ps} \
                $part -> range spread limit]} {
            set part "range $range estimates $spread ps apart (rule $limit ps)"
        }
        lappend parts $part
    }
    set text [join $parts {, }]
    if {[string length $text] > 70} { set text "[string range $text 0 66]..." }
    return $text
}

# GAIN

# Rows of {corner gain8 gain4} as gain errors in percent of each range's nominal gain
proc datasheet::gain_errors {rows} {
    lmap row $rows {
        lassign $row corner fast slow
        list $corner [expr {100.0 * ($fast / 8.0 - 1)}] [expr {100.0 * ($slow / 4.0 - 1)}]
    }
}

# CROSSINGS

# Gains of the corners of a crossings table: a list of {corner gain8 gain4}. The table must
# hold every corner of the crossings configuration, because scripts/crossings_table.tcl reports
# a corner that it could not read on stderr alone.
proc datasheet::crossings {path corners} {
    if {![file exists $path]} { error "no crossings table $path" }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set start [lsearch -regexp $lines {^corner\s+D_ps\s}]
    if {$start < 0} { error "$path holds no crossings table" }
    set columns [regexp -all -inline {\S+} [lindex $lines $start]]
    set gain8 [lsearch -exact $columns gain8]
    set gain4 [lsearch -exact $columns gain4]
    if {$gain8 < 0 || $gain4 < 0} { error "$path: the table has no gain8 or gain4 column" }
    set rows {}
    set ended 0
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[regexp {^worst gain error} $line]} {
            set ended 1
            break
        }
        set fields [regexp -all -inline {\S+} $line]
        if {$fields eq {}} continue
        if {[llength $fields] != [llength $columns] || ![regexp {^\w+$} [lindex $fields 0]]} {
            error "$path: garbled row '[string trim $line]'"
        }
        foreach value [lrange $fields 1 end] {
            if {![string is double -strict $value]} { error "$path: garbled row '[string trim $line]'" }
        }
        lappend rows [list [lindex $fields 0] [lindex $fields $gain8] [lindex $fields $gain4]]
    }
    if {!$ended} { error "$path: the table has no closing worst gain error line" }
    set missing [lmap corner $corners {
        if {[lsearch -exact -index 0 $rows $corner] >= 0} continue
        set corner
    }]
    if {$missing ne {}} { error "$path has no row for [join $missing {, }]" }
    return $rows
}

# DRAWING

proc datasheet::gnuplot {script} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (apt-get install gnuplot-nox)"
    }
    set channel [open "|gnuplot 2>@1" w]
    puts $channel $script
    if {[catch {close $channel} message]} {
        error "gnuplot: $message"
    }
}

proc datasheet::terminal {png title} {
    return "set terminal pngcairo size 640,420 font ',9' noenhanced
set output '$png'
set title \"$title\"
set grid
"
}

proc datasheet::block {name rows} {
    return "\$$name << EOD\n[join [lmap row $rows { join $row { } }] \n]\nEOD\n"
}

proc datasheet::colour {corner} {
    variable colours
    return [dict get $colours $corner]
}

proc datasheet::draw_transfer {png source corners transfer} {
    set script [terminal $png "OUT_STOP - OUT_START\\n$source"]
    set plots {}
    foreach corner $corners {
        foreach gain {8 4} range {0 1} type {7 4} {
            append script [block t_${corner}_$gain [dict get $transfer $corner $gain points]]
            lappend plots "\$t_${corner}_$gain with points pt $type ps 0.6 lc rgb '[colour $corner]'\
                title '$corner, RANGE = $range (gain $gain)'"
        }
    }
    lappend plots "ideal(x, 3.75) with lines dt 3 lc rgb 'gray40' title 'ideal, gain 8'" \
        "ideal(x, 7.5) with lines dt 2 lc rgb 'gray60' title 'ideal, gain 4'"
    append script "set samples 4000
set xlabel 'input interval (ps)'
set ylabel 'OUT_STOP - OUT_START (ps)'
set key bottom right
set xrange \[-25:250\]
set yrange \[-20:520\]
ideal(x, step) = x < 0 ? 0 : 30 * (floor(x / step) > 16 ? 16 : floor(x / step))
plot [join $plots ", \\\n    "]
"
    gnuplot $script
}

proc datasheet::draw_dnl {png source corners linearity} {
    set script [terminal $png "Code width / mean width - 1\\n$source"]
    set plots {}
    foreach corner $corners {
        set run [dict get $linearity $corner]
        if {[dict exists $run refused]} {
            lappend plots "keyentry title '$corner: no figure, [short_reason [dict get $run refused]]'"
            continue
        }
        foreach range {0 1} type {7 4} style {1 2} {
            set rows {}
            set code 1
            foreach value [dict get $run widths $range] {
                lappend rows [list $code $value]
                incr code
            }
            append script [block d_${corner}_$range $rows]
            lappend plots "\$d_${corner}_$range with linespoints pt $type ps 0.7 dt $style\
                lc rgb '[colour $corner]' title '$corner, RANGE = $range'"
        }
    }
    append script "set xlabel 'code'
set ylabel 'code width / mean width - 1'
set key top right
set xrange \[0.5:15.5\]
set xtics 1
set yrange \[*<-0.05:0.05<*\]
plot [join $plots ", \\\n    "]
"
    gnuplot $script
}

proc datasheet::draw_gain {png source core blocks table bands} {
    lassign $bands limit target
    set title "Gain error\\n$source"
    set places {}
    foreach row [concat $core $blocks] {
        set corner [lindex $row 0]
        if {![dict exists $places $corner]} { dict set places $corner [dict size $places] }
    }
    set ticks {}
    dict for {corner place} $places {
        lappend ticks "'$corner' $place"
    }
    set points {}
    foreach row $core {
        lassign $row corner fast slow
        lappend points [list [dict get $places $corner] $fast $slow]
    }
    set script [block core $points]
    set plots [list "\$core using 1:2 with points pt 7 ps 1.2 lc rgb 'black' title 'gain 8, extracted core'" \
        "\$core using 1:3 with points pt 5 ps 1.2 lc rgb '#1060c0' title 'gain 4, extracted core'"]
    if {$blocks ne {}} {
        append title "\\ncrossed corners from block benches (crossings), $table"
        set points {}
        foreach row $blocks {
            lassign $row corner fast slow
            lappend points [list [expr {[dict get $places $corner] + 0.25}] $fast $slow]
        }
        append script [block blocks $points]
        lappend plots "\$blocks using 1:2 with points pt 6 ps 1.2 lc rgb 'black' title 'gain 8, block benches'" \
            "\$blocks using 1:3 with points pt 4 ps 1.2 lc rgb '#1060c0' title 'gain 4, block benches'"
    }
    lappend plots "$limit with lines lc rgb '#c00000' lw 1.5 title '[format %g%% $limit] limit'" \
        "-$limit with lines lc rgb '#c00000' lw 1.5 notitle" \
        "$target with lines dt 2 lc rgb '#808080' title '[format %g%% $target] target'" \
        "-$target with lines dt 2 lc rgb '#808080' notitle"

    # The key takes the top of the plot, above the limit
    set largest $limit
    foreach row [concat $core $blocks] {
        foreach value [lrange $row 1 2] { set largest [expr {max($largest, abs($value))}] }
    }
    set low [expr {-1.2 * $largest}]
    set high [expr {1.2 * $largest + 0.6 * $limit}]
    set right [expr {[dict size $places] - 0.5}]
    set script "[terminal $png $title]$script
set ylabel 'gain / nominal - 1 (%)'
set xrange \[-0.5:$right\]
set yrange \[$low:$high\]
set xtics ([join $ticks {, }]) rotate by 30 right
set grid noxtics
set key top left horizontal maxcols 3 samplen 1.5 width -4 font ',8'
plot [join $plots ", \\\n    "]
"
    gnuplot $script
}

# MAIN

if {[info script] eq $argv0} {
    # The crossings table is what scripts/crossings_table.tcl prints
    lassign $argv spec out table
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        puts stderr "usage: tclsh scripts/plot_datasheet.tcl RUN_FOLDER OUT_FOLDER \[CROSSINGS_TABLE\]"
        exit 1
    }
    if {[catch {
        # The locked corners, and those that the configuration adds
        lassign [datasheet::specification $datasheet::limits_file] locked rows
        set bands [datasheet::gain_bands $rows]
        set added [lindex [datasheet::specification $datasheet::config_file] 0]
        set layout [datasheet::run_layout $spec [concat $locked $added]]
        set corners [dict get $layout corners]
        set transfer {}
        foreach corner $corners {
            foreach gain {8 4} {
                dict set transfer $corner $gain \
                    [datasheet::transfer_run [dict get $layout transfer $corner $gain] $gain]
            }
        }
        set linearity {}
        dict for {corner folder} [dict get $layout linearity] {
            dict set linearity $corner [datasheet::linearity_run $folder]
        }
        set netlist [datasheet::run_netlist $layout]
        set crossings {}
        if {$table ne ""} {
            set crossed [lindex [datasheet::specification $datasheet::crossings_file] 0]
            set crossings [datasheet::crossings $table $crossed]
        }
        if {![file isdirectory $out]} { error "no output folder $out" }
    } message]} {
        puts stderr "plot_datasheet: $message"
        exit 1
    }

    set what [dict get {extracted {extracted core} schematic {core schematic}} $netlist]
    set source "$what (transistor level), run $spec"
    if {[catch {
        datasheet::draw_transfer [file join $out transfer.png] $source $corners $transfer
        set core [datasheet::gain_errors [lmap corner $corners {
            list $corner [dict get $transfer $corner 8 gain] [dict get $transfer $corner 4 gain]
        }]]
        datasheet::draw_gain [file join $out gain.png] $source $core [datasheet::gain_errors $crossings] \
            $table $bands
        if {$linearity ne {}} {
            datasheet::draw_dnl [file join $out dnl.png] $source $corners $linearity
        }
    } message]} {
        puts stderr "plot_datasheet: $message"
        exit 1
    }
    foreach corner $corners {
        puts [format "%-8s gain %.4f / %.4f" $corner [dict get $transfer $corner 8 gain] \
            [dict get $transfer $corner 4 gain]]
    }
    if {$linearity eq {}} {
        puts stderr "plot_datasheet: $spec has no linearity runs, so [file join $out dnl.png] was not drawn"
        exit 1
    }
}
