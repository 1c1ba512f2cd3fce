source [file join [file dirname [info script]] staircase.tcl]

namespace eval model {
    variable codes 16

    # The offset search of mutex 1 stops once its bracket is this narrow
    variable flip_resolution 0.1e-12

    # Levels of one code in the sweep must agree within this; the model has one level a code
    variable level_tolerance 1e-15

    # Output step of the gain line, nominal, in which level errors are given
    variable output_step 30e-12

    # Parameter names of the model, in ps, as time_amplifier.sv declares them
    variable names {STEP_RANGE0 STEP_RANGE1 SKEW_RANGE0 SKEW_RANGE1 OFFSET_RANGE0 OFFSET_RANGE1
        STOP_STAGE GAIN_STAGE BRANCH_DELAY LATENCY}
}

# Nominal input step of a range
proc model::nominal_step {range} {
    return [expr {3.75e-12 * (1 + $range)}]
}

# LINES

# From one event through all 16 stages of both lines, with the start edge leading at every
# mutex: the unit step, the input skew and the stop-line stage delay. The unit step is the mean
# of the 15 stage delay differences from mutex 1 to mutex 16, and the skew puts transition 1 of
# the line event exactly in place. The first stage is left out because identical input buffers
# feed it, so it lacks the slower edge that every loaded stage hands on to the next (1.48
# against 3.78 ps at range 0 and tt), and a mean from the input buffers would put that shortfall
# into every transition (0.57 step at transition 1). A least-squares slope over the 16 mutexes
# was tried as well and lay further from the transistors (0.095 against 0.054 step at tt). A
# stage with a wrong load moves the step by a fifteenth of its error, so about half of the
# error stands against the model in the middle of the line.
proc model::line_parameters {event} {
    variable codes
    set what "line event at [format %.3f [expr {[dict get $event input] * 1e12}]] ps"
    if {[dict get $event stop_on] < 0.5} {
        error "$what has no STOP"
    }
    set input [dict get $event input]
    set lags {}
    for {set k 1} {$k <= $codes} {incr k} {
        set lead [expr {[staircase::time_of $event stop$k $what] - [staircase::time_of $event start$k $what]}]
        if {$lead <= 0} {
            error "$what: the start edge does not lead at mutex $k"
        }
        lappend lags [expr {$input - $lead}]
    }
    set step [expr {([lindex $lags end] - [lindex $lags 0]) / ($codes - 1.0)}]
    if {$step <= 0} {
        error "$what: the start line is not slower than the stop line"
    }
    set stop_stage [expr {([staircase::time_of $event stop$codes $what]
        - [staircase::time_of $event stop0 $what]) / double($codes)}]
    return [dict create step $step skew [expr {[lindex $lags 0] - $step}] stop_stage $stop_stage lags $lags]
}

# DECISION OFFSET

# From the offset runs of one range: the input at which mutex 1 flips and its decision offset,
# the arrival difference (stop1 - start1) there, as the linearity and offset benches read them
proc model::flip_offset {flips} {
    variable flip_resolution
    return [staircase::flip_point $flips $flip_resolution]
}

# GAIN LINE AND BRANCH

# From one whole-amplifier event without STOP (code 16): the gain-stage delay over the
# unselected taps 1 to 15, the branch delay (OUT_STOP - OUT_START at code 16 less 16 gain
# stages) and the latency from the 50 % point of START to OUT_START. Tap 0 and tap 16 are both
# selected there, as tap 0 and the code's tap are in every event, so selection cancels.
proc model::gain_parameters {event edge} {
    variable codes
    set what "event without STOP"
    if {[dict get $event stop_on] > 0.5} {
        error "$what has a STOP"
    }
    foreach name {rises_start rises_stop} {
        if {[staircase::count_of $event $name] != 1} {
            error "$what: [dict get $event $name] rising edges on [string range $name 6 end]"
        }
    }
    set first [staircase::time_of $event tap1 $what]
    set last [staircase::time_of $event tap[expr {$codes - 1}] $what]
    set gain_stage [expr {($last - $first) / ($codes - 2.0)}]
    if {$gain_stage <= 0} {
        error "$what: the gain-line taps come out of order"
    }
    set out_start [staircase::time_of $event out_start $what]
    set level [expr {[staircase::time_of $event out_stop $what] - $out_start}]
    set latency [expr {$out_start - [dict get $event t0] - $edge / 2.0}]
    if {$latency <= 0} {
        error "$what: OUT_START comes before START"
    }
    return [dict create gain_stage $gain_stage branch_delay [expr {$level - $codes * $gain_stage}] \
        latency $latency level $level]
}

# MODEL SWEEP

# Lines of the sweep: "range input code interval" in ps, or "range missing code interval" for
# the event without STOP. Returns a dict by range of points {input code interval} and of the
# missing-STOP {code interval}. Anything else fails.
proc model::read_sweep {path} {
    if {![file exists $path]} {
        error "no sweep file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set sweep {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "$path line $number is garbled: [string range $line 0 60]"
        }
        lassign $fields range input code interval
        if {$range ni {0 1} || ![string is integer -strict $code] || $code < 0 || $code > 16
                || ![string is double -strict $interval] || ($input ne "missing" && ![string is double -strict $input])} {
            error "$path line $number is garbled: [string range $line 0 60]"
        }
        set interval [expr {$interval * 1e-12}]
        if {$input eq "missing"} {
            if {[dict exists $sweep $range missing]} {
                error "$path line $number: a second event without STOP at range $range"
            }
            dict set sweep $range missing [list $code $interval]
        } else {
            lappend points($range) [list [expr {$input * 1e-12}] $code $interval]
        }
    }
    foreach range [array names points] {
        dict set sweep $range points $points($range)
    }
    foreach range {0 1} {
        foreach part {points missing} {
            if {![dict exists $sweep $range $part]} {
                error "$path holds no [expr {$part eq "points" ? "inputs" : "event without STOP"}] at range $range"
            }
        }
    }
    return $sweep
}

# Transitions 1..16 and the levels of codes 0..16 of one range of the sweep. Transition k lies
# halfway between the last input below code k and the first input at or above it. The code
# must not fall with the input, must be 0 at zero and negative input, must reach 16 and must
# be 16 without STOP, and every code must have one level.
proc model::sweep_transitions {points missing} {
    variable codes
    variable level_tolerance
    set points [lsort -real -index 0 $points]
    set transitions [lrepeat $codes ""]
    set levels [lrepeat [expr {$codes + 1}] ""]
    set previous ""
    foreach point $points {
        lassign $point input code interval
        if {$input <= 0 && $code != 0} {
            error "the model reads code $code at [format %.2f [expr {$input * 1e12}]] ps"
        }
        if {$previous ne ""} {
            lassign $previous before code_before
            if {$code < $code_before} {
                error "the model's code falls from $code_before to $code at [format %.2f [expr {$input * 1e12}]] ps"
            }
            for {set k [expr {$code_before + 1}]} {$k <= $code} {incr k} {
                lset transitions [expr {$k - 1}] [expr {($before + $input) / 2.0}]
            }
        }
        set known [lindex $levels $code]
        if {$known eq ""} {
            lset levels $code $interval
        } elseif {abs($known - $interval) > $level_tolerance} {
            error "the model gives code $code two levels"
        }
        set previous $point
    }
    lassign $missing code interval
    if {$code != $codes} {
        error "the model reads code $code without STOP"
    }
    for {set k 1} {$k <= $codes} {incr k} {
        if {[lindex $transitions [expr {$k - 1}]] eq ""} {
            error "the sweep does not cross transition $k"
        }
    }
    if {abs([lindex $levels $codes] - $interval) > $level_tolerance} {
        error "the model's level without STOP differs from that of code $codes"
    }
    return [list $transitions $levels]
}

# Inputs of the transistor events: the middle of each listed code between the model's own
# transitions
proc model::centres {transitions selected} {
    set inputs {}
    foreach code $selected {
        if {$code < 1 || $code > [llength $transitions] - 1} {
            error "code $code has no transition on both sides"
        }
        lappend inputs [expr {([lindex $transitions [expr {$code - 1}]] + [lindex $transitions $code]) / 2.0}]
    }
    return $inputs
}

# TRANSISTOR EVENTS

# Transition k of the transistors: an event's input minus its arrival difference at mutex k
# plus the decision offset of mutex 1, taken from the event whose input lies nearest to its
# own estimate. Returns {transitions distances}.
proc model::event_transitions {events offset} {
    variable codes
    set transitions {}
    set distances {}
    for {set k 1} {$k <= $codes} {incr k} {
        set best ""
        foreach event $events {
            if {[dict get $event stop_on] < 0.5} continue
            set input [dict get $event input]
            set what "event at [format %.3f [expr {$input * 1e12}]] ps"
            set lead [expr {[staircase::time_of $event stop$k $what] - [staircase::time_of $event start$k $what]}]
            set estimate [expr {$input - $lead + $offset}]
            set distance [expr {abs($input - $estimate)}]
            if {$best eq "" || $distance < [lindex $best 1]} {
                set best [list $estimate $distance]
            }
        }
        if {$best eq ""} {
            error "no event with a STOP"
        }
        lappend transitions [lindex $best 0]
        lappend distances [lindex $best 1]
    }
    return [list $transitions $distances]
}

# Code of a transistor event: the number of mutexes that grant START, each of which must grant
# exactly one side
proc model::event_code {event supply} {
    variable codes
    set what "event at [format %.3f [expr {[dict get $event input] * 1e12}]] ps"
    set code 0
    for {set k 1} {$k <= $codes} {incr k} {
        set start [staircase::level_of $event win_start$k $supply $what]
        set stop [staircase::level_of $event win_stop$k $supply $what]
        if {$start == $stop} {
            error "$what: mutex $k granted [expr {$start ? "both sides" : "neither side"}]"
        }
        incr code $start
    }
    return $code
}

# Output level of a transistor event, with exactly one rising edge on each output
proc model::event_level {event} {
    set what "event at [format %.3f [expr {[dict get $event input] * 1e12}]] ps"
    foreach name {rises_start rises_stop} {
        if {[staircase::count_of $event $name] != 1} {
            error "$what: [dict get $event $name] rising edges on [string range $name 6 end]"
        }
    }
    return [expr {[staircase::time_of $event out_stop $what] - [staircase::time_of $event out_start $what]}]
}

# COMPARISON

# Largest |model - transistor| over transitions 1..16, in input steps, with the transition at
# which it lies. Returns {worst k}.
proc model::transition_error {model transistors step} {
    if {[llength $model] != [llength $transistors] || [llength $model] == 0} {
        error "[llength $model] model transitions against [llength $transistors] of the transistors"
    }
    set worst -1
    set at 0
    set k 0
    foreach ours $model theirs $transistors {
        incr k
        set error [expr {abs($ours - $theirs) / $step}]
        if {$error > $worst} {
            set worst $error
            set at $k
        }
    }
    return [list $worst $at]
}

# Largest |model level - transistor level| over the events, in 30 ps output steps. levels are
# the model's of codes 0..16, points {code level} of the events. Returns {worst code}.
proc model::level_error {levels points} {
    variable output_step
    if {[llength $points] == 0} {
        error "no transistor level"
    }
    set worst -1
    set at 0
    foreach point $points {
        lassign $point code level
        if {$code < 0 || $code >= [llength $levels]} {
            error "code $code has no model level"
        }
        set error [expr {abs([lindex $levels $code] - $level) / $output_step}]
        if {$error > $worst} {
            set worst $error
            set at $code
        }
    }
    return [list $worst $at]
}

# Every figure of one run from its records: the core records (line events and offset runs),
# the event without STOP, the model's sweep, and the transistor events at the model's code
# centres. Returns a dict of figures, or raises an error.
proc model::compare {core gain sweep full} {
    set supply [dict get [staircase::single $core bench] vdd]
    set parameters [parameters $core $gain]
    set result $parameters
    set events [staircase::select $full ev]
    set worst_transition 0.0
    set worst_level 0.0
    set faults {}
    foreach range {0 1} {
        set step [nominal_step $range]
        lassign [sweep_transitions [dict get $sweep $range points] [dict get $sweep $range missing]] model_transitions levels
        set own [staircase::of_range $events $range]
        if {[llength $own] == 0} {
            error "no transistor event at range $range"
        }
        lassign [event_transitions $own [dict get $parameters offset_range$range]] transitions distances
        foreach fault [staircase::grant_faults $own $transitions $step $supply] {
            lappend faults "range $range [join [lrange $fault 1 end] {: }]"
        }
        lassign [transition_error $model_transitions $transitions $step] error at
        dict set result transition_part_range$range $error
        dict set result worst_transition_range$range $at
        dict set result farthest_event_steps_range$range [expr {[tcl::mathfunc::max {*}$distances] / $step}]
        set worst_transition [expr {max($worst_transition, $error)}]
        set points {}
        foreach event $own {
            lappend points [list [event_code $event $supply] [event_level $event]]
        }
        lassign [level_error $levels $points] error at
        dict set result level_part_range$range $error
        set worst_level [expr {max($worst_level, $error)}]
        dict set result model_transition1_range$range [lindex $model_transitions 0]
        dict set result model_transition16_range$range [lindex $model_transitions end]
        dict set result transition1_range$range [lindex $transitions 0]
        dict set result transition16_range$range [lindex $transitions end]
    }
    if {$faults ne {}} {
        error "a mutex disagrees with its own transition: [join $faults {; }]"
    }
    dict set result transition_part_steps $worst_transition
    dict set result level_part_steps $worst_level
    dict set result transition_error_steps [expr {max($worst_transition, $worst_level)}]
    return $result
}

# The single line event of a range in the core records
proc model::line_event {core range} {
    set lines [staircase::of_range [staircase::select $core ev] $range]
    if {[llength $lines] != 1} {
        error "range $range has [llength $lines] line events, 1 expected"
    }
    return [lindex $lines 0]
}

# The model's parameters, in s, from the core records and the event without STOP
proc model::parameters {core gain} {
    set edge [dict get [staircase::single $core bench] edge]
    set result {}
    foreach range {0 1} {
        set lines [line_parameters [line_event $core $range]]
        lassign [flip_offset [staircase::of_range [staircase::select $core flip] $range]] flip_input offset
        dict set result step_range$range [dict get $lines step]
        dict set result skew_range$range [dict get $lines skew]
        dict set result offset_range$range $offset
        dict set result stop_stage_range$range [dict get $lines stop_stage]
        dict set result flip_input_range$range $flip_input
    }
    set gain_event [staircase::single_event [staircase::select $gain ev] no_stop \
        "the gain records hold %d events without STOP"]
    dict for {name value} [gain_parameters $gain_event $edge] {
        dict set result $name $value
    }
    return $result
}

# Parameter overrides of the model, in ps, for iverilog -P on the top level
proc model::overrides {parameters top} {
    variable names
    set values [dict create \
        STEP_RANGE0 [dict get $parameters step_range0] STEP_RANGE1 [dict get $parameters step_range1] \
        SKEW_RANGE0 [dict get $parameters skew_range0] SKEW_RANGE1 [dict get $parameters skew_range1] \
        OFFSET_RANGE0 [dict get $parameters offset_range0] OFFSET_RANGE1 [dict get $parameters offset_range1] \
        STOP_STAGE [dict get $parameters stop_stage_range0] GAIN_STAGE [dict get $parameters gain_stage] \
        BRANCH_DELAY [dict get $parameters branch_delay] LATENCY [dict get $parameters latency]]
    set arguments {}
    foreach name $names {
        lappend arguments -P $top.$name=[format %.6f [expr {[dict get $values $name] * 1e12}]]
    }
    return $arguments
}

# Events of a run of benches/model_full.sp as .csparam lines: {input range stop} each
proc model::event_lines {events} {
    set lines [list ".csparam events=[llength $events]"]
    set n 0
    foreach event $events {
        incr n
        lassign $event input range stop
        lappend lines ".csparam event_input$n=[format %.6e $input] event_range$n=$range event_stop$n=$stop"
    }
    return [join $lines \n]\n
}

# TRANSFER OF THE MODEL

# Gain, DNL and INL of one range of a sweep: the least-squares slope of the staircase over
# 0 to 50 ps (range 0) or 0 to 100 ps (range 1), the largest |width / mean width - 1| over codes
# 1 to 15, and the largest distance of a transition from the line through transitions 1 and 16,
# in mean code widths.
proc model::transfer_figures {transitions levels range} {
    set window [expr {50e-12 * (1 + $range)}]
    set widths [staircase::widths $transitions]
    set mean [expr {[tcl::mathop::+ {*}$widths] / double([llength $widths])}]
    if {$mean <= 0} {
        error "transition 16 does not lie above transition 1"
    }
    set first [lindex $transitions 0]
    set inl 0.0
    set k 0
    foreach transition $transitions {
        set inl [expr {max($inl, abs($transition - $first - $k * $mean) / $mean)}]
        incr k
    }
    return [dict create gain [staircase::slope $transitions $levels 0 $window] \
        dnl [staircase::worst_ratio $widths] inl $inl width $mean]
}

# MISMATCH

# Stage delay differences of stages 1 to 16 from the arrival differences at the 16 mutexes and
# the skew, so that their running sums from the skew give the mutexes' own places
proc model::stage_steps {lags skew} {
    set steps {}
    set previous $skew
    foreach lag $lags {
        lappend steps [expr {$lag - $previous}]
        set previous $lag
    }
    return $steps
}

# Code widths of one range over mismatch: the largest |width / mean width - 1| over codes 1 to
# 15, the number of codes no wider than the sweep's resolution (missing codes) and the
# standard deviation of the widths
proc model::width_figures {transitions resolution} {
    set widths [staircase::widths $transitions]
    set count [llength $widths]
    set mean [expr {[tcl::mathop::+ {*}$widths] / double($count)}]
    if {$mean <= 0} {
        error "transition 16 does not lie above transition 1"
    }
    set missing 0
    set squares 0.0
    foreach width $widths {
        if {$width <= $resolution} { incr missing }
        set squares [expr {$squares + ($width - $mean) ** 2}]
    }
    return [dict create dnl [staircase::worst_ratio $widths] missing $missing \
        sigma [expr {sqrt($squares / ($count - 1))}]]
}
