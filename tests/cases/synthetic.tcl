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

proc event {channel kind gain range input stop_on} {
    lassign [model $gain $input $stop_on] t0 starts stops taps code
    set out_start [expr {[lindex $taps 0] + 100e-12}]
    set out_stop [expr {[lindex $taps $code] + 100e-12}]
    record $channel ev [concat $kind $range $input $stop_on $t0 16 $starts $stops 1 $taps \
        1 $out_start $out_stop 1 1 $code [expr {16 - $code}] 3.2e-9]
}

proc flips {channel gain range} {
    set step [expr {30e-12 / $gain}]
    set low [expr {0.5 * $step}]
    set high [expr {1.5 * $step}]
    set inputs [list $low $high]
    while {$high - $low >= 0.0201e-12} {
        set middle [expr {($low + $high) / 2}]
        lappend inputs $middle
        if {$middle - $step > 0.3e-12} { set high $middle } else { set low $middle }
    }
    foreach input $inputs {
        lassign [model $gain $input 1] t0 starts stops
        set winner [expr {$input - $step > 0.3e-12 ? 1 : 0}]
        record $channel flip [list $range $input $t0 [lindex $starts 1] [lindex $stops 1] $winner 5e-10]
    }
}

# TRANSFER, GAIN 8 AND 4
foreach gain {8 4} {
    set step [expr {30e-12 / $gain}]
    set channel [open [file join $out_dir transfer_gain$gain.txt] w]
    record $channel bench [list $gain 1.2 40e-12]
    event $channel 6 $gain [expr {$gain == 4}] 0 0
    for {set k 0} {$k < 16} {incr k} { event $channel 1 $gain [expr {$gain == 4}] [expr {($k + 0.5) * $step}] 1 }
    foreach k {1 8 15} { event $channel 2 $gain [expr {$gain == 4}] [expr {$k * $step}] 1 }
    event $channel 3 $gain [expr {$gain == 4}] 0 1
    event $channel 4 $gain [expr {$gain == 4}] -20e-12 1
    event $channel 5 $gain [expr {$gain == 4}] [expr {20 * $step}] 1
    flips $channel $gain [expr {$gain == 4}]
    set train_inputs [list [expr {7.5 * $step}] -100e-12 [expr {12.5 * $step}] -490e-12]
    set stop_falls [list [expr {7.5 * $step + 0.5e-9}] 2e-9 5e-9 0.5e-9]
    set held {16 16 12 16}
    for {set i 0} {$i < 4} {incr i} {
        set at [expr {0.5e-9 + $i * 10e-9}]
        set input [lindex $train_inputs $i]
        lassign [model $gain $input 1] t0 starts stops taps code
        set shifted {}
        foreach tap $taps { lappend shifted [expr {$tap - 200e-12 + $at}] }
        set out_start [expr {[lindex $shifted 0] + 100e-12}]
        set out_stop [expr {[lindex $shifted $code] + 100e-12}]
        record $channel train [concat $i $input $at [expr {$at + 4e-9}] [expr {$at + [lindex $stop_falls $i]}] \
            $shifted $out_start $out_stop 1 1 [lindex $held $i] [expr {16 - [lindex $held $i]}] 1e-6 2e-6]
    }
    close $channel
}

# LINEARITY, BOTH RANGES
set channel [open [file join $out_dir linearity_ideal.txt] w]
record $channel bench [list 0 1.2 40e-12]
foreach range {0 1} {
    set gain [expr {$range ? 4 : 8}]
    set step [expr {30e-12 / $gain}]
    for {set k 16} {$k >= 0} {incr k -1} {
        set input [expr {($k + 0.5) * $step}]
        lassign [model $gain $input 1] t0 starts stops taps code
        set stages [expr {$k == 16 ? 16 : $k + 1}]
        set kind [expr {$k == 16 ? 7 : 1}]
        set s_list {}; set p_list {}
        for {set j 0} {$j <= 16} {incr j} {
            lappend s_list [expr {$j <= $stages ? [lindex $starts $j] : -1}]
            lappend p_list [expr {$j <= $stages ? [lindex $stops $j] : -1}]
        }
        set tap_list [expr {$k == 16 ? $taps : [lrepeat 17 -1]}]
        record $channel ev [concat $kind $range $input 1 $t0 $stages $s_list $p_list \
            [expr {$k == 16}] $tap_list 0 -1 -1 -1 -1 -1 -1 1e-9]
    }
    flips $channel $gain $range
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
