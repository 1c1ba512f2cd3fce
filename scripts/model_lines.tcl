source [file join [file dirname [info script]] model.tcl]

# One sample over mismatch: the line events of the core, the model with the sample's own stage
# steps, and the code widths of its sweep
set root [pwd]
staircase::guard model_lines {
    cd [file dirname [staircase::run_file model_core.txt]]
    foreach name {model_core.txt model_sweep.txt model_stages.txt} {
        file delete $name
    }
    set channel [open model_core_mode.spice w]
    puts $channel ".csparam offset_search=0"
    close $channel
    staircase::run_deck [file join $root benches model_core.sp]
    set core [staircase::read_records model_core.txt]

    # The offsets are not searched. Every mutex is taken to flip at the same arrival difference,
    # set here to put transition 1 one step above 0 ps, which moves all transitions of a range
    # alike and no code width.
    set overrides {}
    set stages {}
    foreach range {0 1} {
        set lines [model::line_parameters [model::line_event $core $range]]
        lappend stages {*}[model::stage_steps [dict get $lines lags] [dict get $lines skew]]
        set step [dict get $lines step]
        set offset [expr {$step - [lindex [dict get $lines lags] 0]}]
        lappend overrides -P sweep.STEP_RANGE$range=[format %.6f [expr {$step * 1e12}]] \
            -P sweep.SKEW_RANGE$range=[format %.6f [expr {[dict get $lines skew] * 1e12}]] \
            -P sweep.OFFSET_RANGE$range=[format %.6f [expr {$offset * 1e12}]]
    }
    set channel [open model_stages.txt w]
    foreach step $stages {
        puts $channel [format %.6f [expr {$step * 1e12}]]
    }
    close $channel

    exec iverilog -g2012 -o sweep.vvp {*}$overrides [file join $root model time_amplifier.sv] \
        [file join $root model sweep.sv]
    exec vvp -n sweep.vvp +stages=model_stages.txt > model_sweep.txt
    set sweep [model::read_sweep model_sweep.txt]

    set worst 0.0
    set missing 0
    set reversals 0
    foreach range {0 1} {
        set points [dict get $sweep $range points]
        incr reversals [staircase::reversals $points]
    }
    if {$reversals == 0} {
        foreach range {0 1} {
            lassign [model::sweep_transitions [dict get $sweep $range points] [dict get $sweep $range missing]] transitions
            set figures [model::width_figures $transitions 0.05e-12]
            dict set result width_sigma_range${range}_ps [expr {[dict get $figures sigma] * 1e12}]
            dict set result dnl_range$range [dict get $figures dnl]
            set worst [expr {max($worst, [dict get $figures dnl])}]
            incr missing [dict get $figures missing]
        }
    }
}
cd $root

# A model whose output falls with the input has no code widths
staircase::figure reversals $reversals %d
staircase::figure monotonic [expr {$reversals == 0}] %d
if {$reversals > 0} {
    staircase::figure dnl_pass 0 %d
    exit 0
}
foreach name {width_sigma_range0_ps width_sigma_range1_ps dnl_range0 dnl_range1} {
    staircase::figure $name [dict get $result $name] %.4f
}
staircase::figure dnl_steps $worst %.4f
staircase::figure missing_codes $missing %d
staircase::figure dnl_pass [expr {$missing == 0 && $worst <= 0.5}] %d
