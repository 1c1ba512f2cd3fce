# BUDGETS
# Extracted wiring of a line node, in fF
set budget(out) 5.0
set budget(mid) 2.5
set budget(twin) 0.01
set budget(arbiter) 0.05

# Capacitors of an extracted netlist, as a dict of node pairs to fF
proc read_caps {path} {
    if {![file readable $path]} {error "no extracted netlist $path"}
    set channel [open $path]
    set text [read $channel]
    close $channel
    set caps {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp -nocase {^c} $line]} continue
        if {[llength $line] < 4} {error "$path:$number: not a capacitor: $line"}
        lassign $line - a b value
        set scaled [string map -nocase {f e-15 p e-12 a e-18 n e-9} $value]
        if {![string is double -strict $scaled]} {error "$path:$number: bad value $value"}
        dict set caps [list $a $b] [expr {[dict exists $caps [list $a $b]] ? \
            [dict get $caps [list $a $b]] : 0.0} + $scaled * 1e15]
    }
    if {[dict size $caps] == 0} {error "$path holds no capacitors"}
    return $caps
}

proc arbiter_node {net} {
    regexp -nocase {^(xstage\d+_xmutex_\S+|win_(start|stop)\d+)$} $net
}

# Total wiring of every node and its largest coupling to an arbiter node
proc node_figures {caps} {
    set total {}
    set arbiter {}
    dict for {pair value} $caps {
        lassign $pair a b
        foreach {net other} [list $a $b $b $a] {
            dict set total $net [expr {([dict exists $total $net] ? [dict get $total $net] : 0.0) \
                + $value}]
            if {[arbiter_node $other] && ![arbiter_node $net]} {
                if {![dict exists $arbiter $net] || [lindex [dict get $arbiter $net] 0] < $value} {
                    dict set arbiter $net [list $value $other]
                }
            }
        }
    }
    return [dict create total $total arbiter $arbiter]
}

# The twin pairs along the lines, as {name kind start stop}; stages counted from the netlist
proc line_pairs {total} {
    set stages 0
    while {[dict exists $total start[expr {$stages + 1}]]} {incr stages}
    if {$stages == 0} {error "no line node start1 in the netlist"}
    set pairs [list {input mid} input start_in_mid stop_in_mid {stage 0 out} input start0 stop0]
    for {set k 1} {$k <= $stages} {incr k} {
        lappend pairs "stage $k mid" mid xstage${k}_start_mid xstage${k}_stop_mid
        lappend pairs "stage $k out" out start$k stop$k
    }
    lappend pairs {end mid} mid end_start_mid end_stop_mid {end out} out end_start end_stop
    return $pairs
}

# One row a pair, with the misses flagged; returns the rows and the worst of each budget
proc core_caps {caps} {
    global budget
    set figures [node_figures $caps]
    set total [dict get $figures total]
    set arbiter [dict get $figures arbiter]
    set rows {}
    set misses {}
    set worst [dict create out {0 -} mid {0 -} twin {0 -} arbiter {0 -}]
    foreach {name kind start stop} [line_pairs $total] {
        foreach net [list $start $stop] {
            if {![dict exists $total $net]} {error "line node $net is not in the netlist"}
        }
        set a [dict get $total $start]
        set b [dict get $total $stop]
        set diff [expr {$a - $b}]
        set flags {}
        if {$kind ne "input"} {
            set wiring [expr {max($a, $b)}]
            if {$wiring > [lindex [dict get $worst $kind] 0]} {dict set worst $kind [list $wiring $name]}
            if {$wiring > $budget($kind)} {lappend flags wiring}
        }
        if {abs($diff) > [lindex [dict get $worst twin] 0]} {dict set worst twin [list [expr {abs($diff)}] $name]}
        if {abs($diff) > $budget(twin)} {lappend flags twin}
        set coupling 0.0
        set to -
        foreach net [list $start $stop] {
            if {[dict exists $arbiter $net] && [lindex [dict get $arbiter $net] 0] > $coupling} {
                lassign [dict get $arbiter $net] coupling to
                set to "$net-$to"
            }
        }
        if {$coupling > [lindex [dict get $worst arbiter] 0]} {dict set worst arbiter [list $coupling $to]}
        if {$coupling > $budget(arbiter)} {lappend flags arbiter}
        lappend rows [list $name $kind $a $b $diff $coupling $to $flags]
        if {[llength $flags]} {lappend misses "$name: [join $flags {, }]"}
    }
    return [dict create rows $rows worst $worst misses $misses]
}

proc report {result} {
    global budget
    puts [format "%-14s %9s %9s %7s %9s %7s %11s %7s  %s" node start_fF stop_fF budget \
        diff_fF budget arbiter_fF budget missed]
    foreach row [dict get $result rows] {
        lassign $row name kind a b diff coupling to flags
        set limit -
        if {$kind ne "input"} {set limit [format %.2f $budget($kind)]}
        puts [format "%-14s %9.3f %9.3f %7s %+9.3f %7.3f %11.3f %7.3f  %s" $name $a $b $limit \
            $diff $budget(twin) $coupling $budget(arbiter) [join $flags ,]]
    }
    set worst [dict get $result worst]
    foreach {key words} {out "stage output wiring" mid "inner node wiring" twin "twin difference" \
            arbiter "coupling to an arbiter node"} {
        lassign [dict get $worst $key] value where
        puts [format "worst %s %.3f fF (%s), budget %.3f fF" $words $value $where $budget($key)]
    }
    if {[llength [dict get $result misses]]} {
        puts "BUDGET MISSED: [join [dict get $result misses] {; }]"
    } else {
        puts "every budget met"
    }
}

if {[info script] eq $argv0} {
    if {[catch {core_caps [read_caps [lindex $argv 0]]} result]} {
        puts stderr "core_caps: $result"
        exit 1
    }
    report $result
    exit [expr {[llength [dict get $result misses]] > 0}]
}
