source [file join [file dirname [info script]] model.tcl]

set root [pwd]
set costs {}

# Run a deck in the run folder and keep its wall time, which is its CPU time on one thread
proc timed_deck {deck name} {
    global costs
    set begin [clock milliseconds]
    staircase::run_deck $deck
    set seconds [expr {([clock milliseconds] - $begin) / 1000.0}]
    file rename -force [file rootname [file tail $deck]].log $name.log
    lappend costs [list $name $seconds]
}

proc timed_exec {name args} {
    global costs
    set begin [clock milliseconds]
    exec {*}$args
    lappend costs [list $name [expr {([clock milliseconds] - $begin) / 1000.0}]]
}

# Points and simulated time of every simulation run of a record file, and the time of its deck
proc cost_lines {records name} {
    global costs
    set runs 0
    set points 0
    set simulated 0.0
    foreach cost [staircase::select $records cost] {
        incr runs
        incr points [staircase::count_of $cost points]
        set simulated [expr {$simulated + [dict get $cost t_end]}]
    }
    set seconds [lindex [lsearch -inline -index 0 $costs $name] 1]
    return [format "%-12s %3d runs %7d points %8.3f ns simulated %8.1f s" $name $runs $points \
        [expr {$simulated * 1e9}] $seconds]
}

staircase::guard model {
    set folder [file dirname [staircase::run_file model_core.txt]]
    cd $folder
    foreach name {model_core.txt model_full.txt model_gain.txt model_sweep.txt} {
        file delete $name
    }

    # BLOCK SIMULATIONS
    # The core with its grant loads gives the lines and mutex 1. The gain-line stage, the branch
    # delay and the latency come from one whole-amplifier event without STOP, in place of the
    # gain-line and branch block decks, because that one event gives all three with the taps
    # and branches in their real loads and wiring.
    set channel [open model_core_mode.spice w]
    puts $channel ".csparam offset_search=1"
    close $channel
    timed_deck [file join $root benches model_core.sp] core
    set core [staircase::read_records model_core.txt]

    set channel [open model_events.spice w]
    puts -nonewline $channel [model::event_lines {{0 0 0}}]
    close $channel
    timed_deck [file join $root benches model_full.sp] gain
    file rename -force model_full.txt model_gain.txt
    set gain [staircase::read_records model_gain.txt]
    set parameters [model::parameters $core $gain]

    # MODEL
    timed_exec compile iverilog -g2012 -o sweep.vvp {*}[model::overrides $parameters sweep] \
        [file join $root model time_amplifier.sv] [file join $root model sweep.sv]
    timed_exec sweep vvp -n sweep.vvp > model_sweep.txt
    set sweep [model::read_sweep model_sweep.txt]

    # TRANSISTOR EVENTS
    # Three events a range, in the middle of the model's codes 1, 8 and 15: no transition lies
    # more than three and a half codes from one of them.
    set events {}
    foreach range {0 1} {
        lassign [model::sweep_transitions [dict get $sweep $range points] [dict get $sweep $range missing]] transitions
        foreach input [model::centres $transitions {1 8 15}] {
            lappend events [list $input $range 1]
        }
    }
    set channel [open model_events.spice w]
    puts -nonewline $channel [model::event_lines $events]
    close $channel
    timed_deck [file join $root benches model_full.sp] events
    set full [staircase::read_records model_full.txt]

    set result [model::compare $core $gain $sweep $full]

    # RUN TIMES
    set channel [open model_cost.txt w]
    puts $channel [cost_lines $core core]
    puts $channel [cost_lines $gain gain]
    puts $channel [cost_lines $full events]
    set total 0.0
    foreach item $costs {
        lassign $item name seconds
        if {$name in {compile sweep}} {
            puts $channel [format "%-12s %64.1f s" $name $seconds]
        }
        set total [expr {$total + $seconds}]
    }
    puts $channel [format "%-12s %64.1f s" total $total]
    close $channel
}
cd $root

foreach name {step_range0 step_range1 skew_range0 skew_range1 offset_range0 offset_range1
        stop_stage_range0 stop_stage_range1 gain_stage branch_delay latency} {
    staircase::figure ${name}_ps [expr {[dict get $result $name] * 1e12}] %.4f
}
foreach name {transition_part_range0 transition_part_range1 level_part_range0 level_part_range1
        farthest_event_steps_range0 farthest_event_steps_range1} {
    staircase::figure $name [dict get $result $name] %.4f
}
foreach range {0 1} {
    staircase::figure worst_transition_range$range [dict get $result worst_transition_range$range] %d
    foreach name {model_transition1 transition1 model_transition16 transition16} {
        staircase::figure ${name}_range${range}_ps [expr {[dict get $result ${name}_range$range] * 1e12}] %.4f
    }
}
staircase::figure run_seconds $total %.1f
staircase::figure transition_part_steps [dict get $result transition_part_steps] %.4f
staircase::figure level_part_steps [dict get $result level_part_steps] %.4f
staircase::figure transition_error_steps [dict get $result transition_error_steps] %.4f
