# Run from the project root: tclsh tests/cases/synthetic.tcl tests/cases
set out_dir [lindex $argv 0]

# RECORDS IN THE DECKS' FORMAT
proc fmt {values} {
    set text {}
    foreach value $values { append text [format %.12e $value] \t }
    return $text
}
proc record {channel name values} { puts $channel "$name = (  [fmt $values])" }

# IDEAL AMPLIFIER
# Input buffers of 60 ps, stop-line stages of 55 ps, start-line stages one input step slower,
# 30 ps taps and a mutex that grants START only when its lead exceeds 0.3 ps.
proc model {gain input stop_on} {
    set step [expr {30e-12 / $gain}]
    set delta 0.3e-12
    set t0 200e-12
    set starts {}; set stops {}; set taps {}
    for {set k 0} {$k <= 16} {incr k} {
        lappend starts [expr {$t0 + 60e-12 + $k * (55e-12 + $step)}]
        lappend stops [expr {$stop_on ? $t0 + $input + 60e-12 + $k * 55e-12 : -1}]
        lappend taps [expr {$t0 + 1400e-12 + $k * 30e-12}]
    }
    set code 0
    for {set k 1} {$k <= 16} {incr k} {
        if {!$stop_on || $input - $k * $step > $delta} { set code $k }
    }
    return [list $t0 $starts $stops $taps $code]
}

# Both grants of every mutex at the end of an event, in volts: mutexes 1 to code grant START
proc grants {code} {
    set start {}; set stop {}
    for {set k 1} {$k <= 16} {incr k} {
        lappend start [expr {$k <= $code ? 1.2 : 0.0}]
        lappend stop [expr {$k <= $code ? 0.0 : 1.2}]
    }
    return [concat $start $stop]
}

# A whole-amplifier event, read 1 ns after OUT_STOP, which is its last edge
proc event {channel kind gain range input stop_on} {
    lassign [model $gain $input $stop_on] t0 starts stops taps code
    set out_start [expr {[lindex $taps 0] + 100e-12}]
    set out_stop [expr {[lindex $taps $code] + 100e-12}]
    set t_end [expr {max($out_stop, [lindex $taps 16]) + 1.02e-9}]
    record $channel ev [concat $kind $range $input $stop_on $t0 16 $starts $stops 1 $taps \
        1 $out_start $out_stop 1 1 $code [expr {16 - $code}] $t_end 1.2 1.2 [grants $code]]
}

# A core event, read 1 ns after both edges have left stage 16
proc core_event {channel kind gain range input} {
    lassign [model $gain $input 1] t0 starts stops taps code
    set t_end [expr {max([lindex $starts 16], [lindex $stops 16]) + 1.02e-9}]
    record $channel ev [concat $kind $range $input 1 $t0 16 $starts $stops 0 [lrepeat 17 -1] \
        0 -1 -1 -1 -1 $code [expr {16 - $code}] $t_end -1 -1 [grants $code]]
}

# Inputs of the offset search as the decks run it: both ends, then halving to 0.02 ps around
# a flip at one step plus the offset
proc search_inputs {low high step offset} {
    set inputs [list $low $high]
    while {$high - $low >= 0.0201e-12} {
        set middle [expr {($low + $high) / 2}]
        lappend inputs $middle
        if {$middle - $step > $offset} { set high $middle } else { set low $middle }
    }
    return $inputs
}

proc flips {channel gain range} {
    set step [expr {30e-12 / $gain}]
    set inputs [search_inputs [expr {0.75 * $step}] [expr {1.25 * $step}] $step 0.3e-12]
    foreach input $inputs {
        lassign [model $gain $input 1] t0 starts stops
        set winner [expr {$input - $step > 0.3e-12 ? 1 : 0}]
        record $channel flip [list $range $input $t0 [lindex $starts 1] [lindex $stops 1] $winner 5e-10]
    }
}

# Inputs of the events that bracket the transitions k steps plus the offset: half a step below
# transition 1, the middle of every code between, and half a step above transition 16
proc centres {step offset} {
    set inputs {}
    for {set k 0} {$k <= 16} {incr k} { lappend inputs [expr {($k + 0.5) * $step + $offset}] }
    return $inputs
}

# TRANSFER, GAIN 8 AND 4
# As the deck runs them: the missing STOP, 0 ps, -20 ps and twice the range, the offset search
# bracketed a quarter step either side of transition 1, the centres of the model's own codes 0
# to 16, the events at its own transitions 1, 8 and 15 (k steps plus the 0.3 ps offset) with
# their targets, and the pulse train at exactly 4 ns low with STOP at the 0.5 ns hold limit.
# Every event here measures all its taps; the tests cut them back to the tap after the code.
# The cost records of the runs come last, so that the events keep their places in the file.
proc cost {channel kind input} { lappend ::costs [list $kind $input 1000 2.2e-9] }

foreach gain {8 4} {
    set step [expr {30e-12 / $gain}]
    set range [expr {$gain == 4}]
    set delta 0.3e-12
    set channel [open [file join $out_dir transfer_gain$gain.txt] w]
    set ::costs {}
    record $channel bench [list $gain 1.2 40e-12]
    cost $channel 6 0
    event $channel 6 $gain $range 0 0
    event $channel 3 $gain $range 0 1
    event $channel 4 $gain $range -20e-12 1
    event $channel 5 $gain $range [expr {32 * $step}] 1
    # offset search
    set inputs [search_inputs [expr {0.75 * $step}] [expr {1.25 * $step}] $step $delta]
    foreach input $inputs {
        lassign [model $gain $input 1] t0 starts stops
        set winner [expr {$input - $step > $delta ? 1 : 0}]
        record $channel flip [list $range $input $t0 [lindex $starts 1] [lindex $stops 1] $winner 5e-10]
        cost $channel 8 $input
    }
    foreach input [centres $step $delta] {
        cost $channel 1 $input
        event $channel 1 $gain $range $input 1
    }
    foreach k {1 8 15} {
        set input [expr {$k * $step + $delta}]
        cost $channel 2 $input
        event $channel 2 $gain $range $input 1
        record $channel target [list $k $input]
    }
    # pulse train: ramp starts a0..a3, 50 % points 20 ps later
    set hold 0.5e-9
    set tie [expr {$step + $delta}]
    set c12 [expr {12.5 * $step + $delta}]
    set a0 200e-12
    set a1 [expr {$a0 + max(4e-9, $tie + $hold) + 4e-9 + 100e-12}]
    set a2 [expr {$a1 + 4e-9 + 4e-9}]
    set a3 [expr {$a2 + 5e-9 + 4e-9 + 490e-12}]
    set rows [list \
        [list 0 $tie $a0 [expr {$a0 + $tie}] [expr {$a0 + 4e-9}] [expr {$a0 + $tie + $hold}] [expr {$a1 - 100e-12}] 16] \
        [list 1 -100e-12 $a1 [expr {$a1 - 100e-12}] [expr {$a1 + 4e-9}] [expr {$a1 + 2e-9}] $a2 16] \
        [list 2 $c12 $a2 [expr {$a2 + $c12}] [expr {$a2 + 4e-9}] [expr {$a2 + 5e-9}] [expr {$a3 - 490e-12}] 12] \
        [list 3 -490e-12 $a3 [expr {$a3 - 490e-12}] [expr {$a3 + 4e-9}] [expr {$a3 + $hold}] [expr {$a3 + 8e-9}] 16]]
    cost $channel 9 0
    foreach row $rows {
        lassign $row i input start_rise stop_rise start_fall stop_fall next_rise held
        lassign [model $gain $input 1] t0 starts stops taps code
        set shifted {}
        foreach tap $taps { lappend shifted [expr {$tap - $t0 + $start_rise + 20e-12}] }
        set out_start [expr {[lindex $shifted 0] + 100e-12}]
        set out_stop [expr {[lindex $shifted $code] + 100e-12}]
        if {$i == 0} {
            set tie_fields [list 1 [expr {[lindex $starts 1] - $t0 + $start_rise + 20e-12}] \
                [expr {[lindex $stops 1] - $t0 + $start_rise + 20e-12}]]
        } else {
            set tie_fields {0 -1 -1}
        }
        set edges {}
        foreach time [list $start_rise $stop_rise $start_fall $stop_fall $next_rise] {
            lappend edges [expr {$time + 20e-12}]
        }
        record $channel train [concat $i $input $edges $hold $shifted $out_start $out_stop 1 1 \
            $held [expr {16 - $held}] 1e-6 2e-6 $tie_fields [expr {$next_rise + 20e-12 - 2e-9}]]
    }
    foreach values $::costs { record $channel cost $values }
    close $channel
}

# LINEARITY, BOTH RANGES
# As the decks run them: the core event at 16.5 steps that places the transitions, the offset
# search, the 17 core events that bracket the transitions, and then the full events of the
# whole amplifier at 17.5 steps.
set channel [open [file join $out_dir linearity_ideal.txt] w]
record $channel bench [list 0 1.2 40e-12]
foreach range {0 1} {
    set gain [expr {$range ? 4 : 8}]
    set step [expr {30e-12 / $gain}]
    core_event $channel 1 $gain $range [expr {16.5 * $step}]
    flips $channel $gain $range
    foreach input [centres $step 0.3e-12] {
        core_event $channel 2 $gain $range $input
    }
}
foreach range {0 1} {
    set gain [expr {$range ? 4 : 8}]
    event $channel 7 $gain $range [expr {17.5 * 30e-12 / $gain}] 1
}
close $channel

# OFFSET
set channel [open [file join $out_dir offset_flips.txt] w]
record $channel bench [list 8 1.2 40e-12]
flips $channel 8 0
close $channel

# POWER
# Events of 5 and 4 pJ above a static 2 uW, in 10 ns windows, and a 10 ns tail.
set channel [open [file join $out_dir power_events.txt] w]
record $channel bench [list 0 1.2 40e-12]
set starts {1e-9 11e-9 21e-9 31e-9 47e-9 57e-9 67e-9 77e-9}
set static 2e-6
for {set i 0} {$i < 8} {incr i} {
    set low [expr {[lindex $starts $i] - 0.5e-9}]
    set energy [expr {$i % 2 ? 4.0e-12 : 5.0e-12}]
    set charge [expr {($energy + $static * 10e-9) / 1.2}]
    record $channel energy [list $i [expr {$i >= 4}] 10e-12 $low [expr {$low + 10e-9}] $charge 1 1]
}
record $channel tail [list 88e-9 98e-9 [expr {$static * 10e-9 / 1.2}]]
close $channel
