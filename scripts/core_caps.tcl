set total [dict create]
set channel [open [lindex $argv 0]]
foreach line [split [read $channel] \n] {
    if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} continue
    set farads [string map {f e-15 p e-12 a e-18} [string tolower $value]]
    foreach net [list $a $b] {
        if {![dict exists $total $net]} {dict set total $net 0.0}
        dict set total $net [expr {[dict get $total $net] + $farads * 1e15}]
    }
}
close $channel

proc cap {net} {
    global total
    if {![dict exists $total $net]} {return ""}
    return [dict get $total $net]
}

set pairs [list {input mid} start_in_mid stop_in_mid {stage 0 out} start0 stop0]
for {set k 1} {$k <= 16} {incr k} {
    lappend pairs "stage $k mid" xstage${k}_start_mid xstage${k}_stop_mid
    lappend pairs "stage $k out" start$k stop$k
}
lappend pairs {end mid} end_start_mid end_stop_mid {end out} end_start end_stop

set worst 0
puts [format "%-14s %10s %10s %10s" node start_fF stop_fF diff_fF]
foreach {name start stop} $pairs {
    set a [cap $start]
    set b [cap $stop]
    if {$a eq "" || $b eq ""} {
        puts [format "%-14s %s or %s not found" $name $start $stop]
        continue
    }
    set diff [expr {$a - $b}]
    set worst [expr {max($worst, abs($diff))}]
    puts [format "%-14s %10.3f %10.3f %+10.3f" $name $a $b $diff]
}
puts [format "largest difference %.3f fF" $worst]
