source [file join [file dirname [info script]] staircase.tcl]

# Power at a 10 MHz event rate: the mean energy of an event above the static power, plus
# the static power of the quiet tail
proc power_figures {records} {
    set supply [dict get [staircase::single $records bench] vdd]
    set tail [staircase::single $records tail]
    set quiet [expr {[dict get $tail t_high] - [dict get $tail t_low]}]
    if {$quiet <= 0} { error "the quiet tail is empty" }
    set static [expr {$supply * [dict get $tail charge] / $quiet}]
    set energies {}
    set count {0 0 1 0}
    foreach record [staircase::select $records energy] {
        set what "event [expr {round([dict get $record index])}]"
        foreach name {rises_start rises_stop} {
            if {[staircase::count_of $record $name] != 1} {
                error "$what does not give exactly one edge on each output"
            }
        }
        set span [expr {[dict get $record t_high] - [dict get $record t_low]}]
        if {$span <= 0} { error "$what has an empty window" }
        set energy [expr {$supply * [dict get $record charge] - $static * $span}]
        if {$energy <= 0} { error "$what draws no energy above the static power" }
        lappend energies $energy
        dict incr count [expr {round([dict get $record range])}]
    }
    foreach range {0 1} {
        if {![dict exists $count $range] || [dict get $count $range] < 4} {
            error "fewer than 4 events at range $range"
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$energies] / double([llength $energies])}]
    return [dict create power_uw [expr {(10e6 * $mean + $static) * 1e6}] \
        energy_pj [expr {$mean * 1e12}] static_uw [expr {$static * 1e6}]]
}

if {[info script] eq $argv0} {
    staircase::guard power {
        set result [power_figures [staircase::read_records [staircase::run_file power.txt]]]
    }
    staircase::figure power_uw [dict get $result power_uw] %.3f
    staircase::figure energy_pj [dict get $result energy_pj] %.4f
    staircase::figure static_uw [dict get $result static_uw] %.4f
}
