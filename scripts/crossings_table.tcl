# Gain of every crossed corner: gain-stage delay over the unit-load step of the same corner,
# from the stage and gain_stage runs of `make crossings`. The ratio leaves out the hold at code 16
# inside the fit window, which `make model_crossings` includes in the model's gain.

proc run_figures {path} {
    if {![file exists $path]} {
        error "no run log $path"
    }
    set channel [open $path r]
    set found {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]
                && [string is double -strict $value]} {
            dict set found $name $value
        }
    }
    close $channel
    return $found
}

proc figure_of {figures name path} {
    if {![dict exists $figures $name]} {
        error "$path has no figure $name"
    }
    return [dict get $figures $name]
}

set runs [lindex $argv 0]
set order {tt ss_cold ff_hot ss_cold_typcap ff_hot_typcap ss_hot_hv ff_cold_lv ss_hot_lv sf fs
    sf_cold fs_cold ff_cold_hv fs_cold_hv fs_hot_hv ss_cold_mimbcs ff_hot_mimwcs}
set corners {}
foreach folder [glob -nocomplain -type d [file join $runs.stage spec stage *]] {
    lappend corners [file tail $folder]
}
if {[llength $corners] == 0} {
    puts stderr "no stage runs under $runs.stage"
    exit 1
}
set corners [lsort -command {apply {{a b} {
    upvar 1 order order
    expr {[lsearch $::order $a] - [lsearch $::order $b]}
}}} $corners]

puts [format "%-15s %7s %7s %7s %7s %7s %7s %7s %7s" corner D_ps A_ps AB_ps ratio gain_ps gain8 gain4 err_%]
set worst 0.0
set status 0
foreach corner $corners {
    set stage_log [file join $runs.stage spec stage $corner run.log]
    set gain_log [file join $runs.gain_stage spec gain_stage $corner run.log]
    if {[catch {
        set stage [run_figures $stage_log]
        set gain_line [run_figures $gain_log]
        set delay [figure_of $stage stop_delay_ps $stage_log]
        set step_a [figure_of $stage step_a_ps $stage_log]
        set step_ab [figure_of $stage step_ab_ps $stage_log]
        set ratio [figure_of $stage step_ratio $stage_log]
        set stage_delay [figure_of $gain_line gain_delay_ps $gain_log]
    } message]} {
        puts stderr "$corner: $message"
        set status 1
        continue
    }
    set gain8 [expr {$stage_delay / $step_a}]
    set gain4 [expr {$stage_delay / $step_ab}]
    set error [expr {100.0 * max(abs($gain8 / 8.0 - 1), abs($gain4 / 4.0 - 1))}]
    set worst [expr {max($worst, $error)}]
    puts [format "%-15s %7.2f %7.3f %7.3f %7.4f %7.2f %7.3f %7.3f %7.1f" $corner $delay \
        $step_a $step_ab $ratio $stage_delay $gain8 $gain4 $error]
}
puts [format "worst gain error %.1f%%" $worst]
exit $status
