package require tcltest 2.5
namespace import -force tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]

# The core deck's own control section on a stub core whose lines reach stage 16 at set
# times: stage 0 of both lines at 150 ps, stage 16 of the stop line 880 ps later, and stage 16
# of the start line 16 steps later than that, the step given for each range. The branches of
# the grant loads are resistors.
proc core_figures {name step0 step1} {
    set channel [open [file join $::root benches core.sp]]
    set deck [read $channel]
    close $channel
    set stub {
.param vdd=1.2
.param late0=STEP0 late1=STEP1
.subckt select_branch a b c d e vdd vss
ra e vss 1k
.ends
.subckt vernier_core start stop range launch
+ ws1 ws2 ws3 ws4 ws5 ws6 ws7 ws8 ws9 ws10 ws11 ws12 ws13 ws14 ws15 ws16
+ wp1 wp2 wp3 wp4 wp5 wp6 wp7 wp8 wp9 wp10 wp11 wp12 wp13 wp14 wp15 wp16 vdd vss
.param late={range_level == 0 ? late0 : late1}
va0 start0 vss pwl(0 0 140p 0 160p 1.2)
vb0 stop0 vss pwl(0 0 140p 0 160p 1.2)
vb16 stop16 vss pwl(0 0 1020p 0 1040p 1.2)
va16 start16 vss pwl(0 0 {1020p + 16 * late} 0 {1040p + 16 * late} 1.2)
ra start vss 1k
.ends
}
    set stub [string map [list STEP0 $step0 STEP1 $step1] $stub]
    set title [lindex [split $deck \n] 0]
    set body [join [lrange [split $deck \n] 1 end] \n]
    regsub {\.include [^\n]*select_branch\.spice} $body $stub body
    set folder [file join [tcltest::temporaryDirectory] core_$name]
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel "$title\n$body"
    close $channel
    if {[catch {exec ngspice -b [file join $folder run.sp] 2>@1} output]} {
        error "ngspice failed: $output"
    }
    set figures {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    list $figures [regexp {no step ratio} $output]
}

test core-ratio-known {steps of 3.75 and 7.5 ps give a ratio of 2} -body {
    lassign [core_figures known 3.75e-12 7.5e-12] figures refused
    list [format %.4f [dict get $figures step_ratio]] [format %.3f [dict get $figures step_a_ps]] $refused
} -result {2.0000 3.750 0}

test core-ratio-order {the ratio is range 1 over range 0, not its inverse} -body {
    lassign [core_figures order 7.5e-12 3.75e-12] figures
    format %.4f [dict get $figures step_ratio]
} -result 0.5000

test core-ratio-swapped {two negative steps, as from swapped lines, give no ratio} -body {
    lassign [core_figures swapped -3.75e-12 -7.5e-12] figures refused
    list [dict exists $figures step_ratio] $refused
} -result {0 1}

test core-ratio-one-negative {one negative step gives no ratio either} -body {
    lassign [core_figures one -3.75e-12 7.5e-12] figures refused
    list [dict exists $figures step_ratio] $refused
} -result {0 1}
