# Run from the project root: tclsh tests/cases/model_synthetic.tcl tests/cases
set out_dir [lindex $argv 0]

proc fmt {values} {
    set text {}
    foreach value $values { append text [format %.12e $value] \t }
    return $text
}
proc record {channel name values} { puts $channel "$name = (  [fmt $values])" }

# IDEAL AMPLIFIER
# Input buffers of 70 ps, stop-line stages of 50 ps, start-line stages one unit step slower
# (3.8 and 7.6 ps), a skew of -0.3 and -0.5 ps, decision offsets of 1.9 and 3.5 ps, gain stages of
# 30 ps, a branch delay of -2 ps and 2000 ps from the middle of the START ramp to OUT_START.
set t0 200e-12
set edge 40e-12
set step(0) 3.8e-12
set step(1) 7.6e-12
set skew(0) -0.3e-12
set skew(1) -0.5e-12
set offset(0) 1.9e-12
set offset(1) 3.5e-12

proc transition {range k} {
    global step skew offset
    return [expr {$skew($range) + $k * $step($range) + $offset($range)}]
}

proc code_of {range input} {
    set code 0
    for {set k 1} {$k <= 16} {incr k} {
        if {$input > [transition $range $k]} { incr code }
    }
    return $code
}

proc lines {range input stop_on} {
    global t0 step skew
    set starts {}
    set stops {}
    for {set k 0} {$k <= 16} {incr k} {
        set start [expr {$t0 + 70e-12 + $k * (50e-12 + $step($range))}]
        lappend starts $start
        lappend stops [expr {$stop_on ? $start + $input - $skew($range) - $k * $step($range) : -1}]
    }
    return [list $starts $stops]
}

proc grants {code} {
    set start {}
    set stop {}
    for {set k 1} {$k <= 16} {incr k} {
        lappend start [expr {$k <= $code ? 1.2 : 0.0}]
        lappend stop [expr {$k <= $code ? 0.0 : 1.2}]
    }
    return [concat $start $stop]
}

# Whole-amplifier event, ended at OUT_STOP
proc event {channel kind range input stop_on} {
    global t0 edge
    lassign [lines $range $input $stop_on] starts stops
    set code [expr {$stop_on ? [code_of $range $input] : 16}]
    set taps {}
    for {set k 0} {$k <= 16} {incr k} {
        lappend taps [expr {$t0 + $edge / 2 + 1500e-12 + $k * 30e-12}]
    }
    set out_start [expr {[lindex $taps 0] + 500e-12}]
    set out_stop [expr {$out_start + $code * 30e-12 - 2e-12}]
    record $channel ev [concat $kind $range $input $stop_on $t0 16 $starts $stops 1 $taps \
        1 $out_start $out_stop 1 1 $code [expr {16 - $code}] $out_stop 1.2 1.2 [grants $code]]
    record $channel cost [list $kind $input 700 $out_stop]
}

# CORE RECORDS
# One line event a range at twice the range, then the offset search: both ends, then halving
set channel [open [file join $out_dir model_core.txt] w]
record $channel bench [list 0 1.2 $edge]
foreach range {0 1} {
    set input [expr {32 * 3.75e-12 * (1 + $range)}]
    lassign [lines $range $input 1] starts stops
    record $channel ev [concat 5 $range $input 1 $t0 16 $starts $stops 0 [lrepeat 17 -1] \
        0 -1 -1 -1 -1 16 0 [lindex $stops 16] -1 -1 [grants 16]]
    record $channel cost [list 5 $input 427 [lindex $stops 16]]
    set flip [transition $range 1]
    set low [expr {$flip - 0.75e-12}]
    set high [expr {$flip + 0.85e-12}]
    set inputs [list $low $high]
    while {$high - $low > 0.1001e-12} {
        set next [expr {($low + $high) / 2}]
        lappend inputs $next
        if {$next > $flip} { set high $next } else { set low $next }
    }
    foreach input $inputs {
        lassign [lines $range $input 1] starts stops
        set winner [expr {$input > $flip ? 1 : 0}]
        record $channel flip [list $range $input $t0 [lindex $starts 1] [lindex $stops 1] $winner 0.7e-9]
        record $channel cost [list 8 $input 250 0.7e-9]
    }
}
close $channel

# EVENT WITHOUT STOP
set channel [open [file join $out_dir model_gain.txt] w]
event $channel 6 0 0 0
close $channel

# TRANSISTOR EVENTS
# The middle of codes 1, 8 and 15 of each range
set channel [open [file join $out_dir model_full.txt] w]
foreach range {0 1} {
    foreach code {1 8 15} {
        set input [expr {([transition $range $code] + [transition $range [expr {$code + 1}]]) / 2}]
        event $channel 1 $range $input 1
    }
}
close $channel

# MODEL SWEEP
# As model/sweep.sv prints it, in 0.1 ps steps here to keep the file short, and between the
# transitions, so that each lies halfway between two inputs
set channel [open [file join $out_dir model_sweep.txt] w]
foreach range {0 1} {
    for {set index -20} {$index <= 1250 * (1 + $range)} {incr index} {
        set input [expr {($index + 0.5) * 0.1e-12}]
        set code [code_of $range $input]
        puts $channel [format "%d %.2f %d %.4f" $range [expr {$input * 1e12}] $code [expr {$code * 30 - 2}]]
    }
    puts $channel [format "%d missing 16 %.4f" $range 478]
}
close $channel
