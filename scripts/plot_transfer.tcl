# Usage: tclsh scripts/plot_transfer.tcl RUN_FOLDER OUT.png
# RUN_FOLDER holds the tt_gain_8 and tt_gain_4 folders of a transfer run.
source [file join [file dirname [info script]] staircase.tcl]

lassign $argv run_folder png
if {$png eq ""} {
    puts stderr "usage: tclsh scripts/plot_transfer.tcl RUN_FOLDER OUT.png"
    exit 1
}

# OUTPUT INTERVAL AGAINST INPUT
set data [file join [file dirname $png] transfer_plot.dat]
set channel [open $data w]
foreach gain {8 4} {
    set records [staircase::read_records [file join $run_folder tt_gain_$gain transfer.txt]]
    set points {}
    foreach event [staircase::select $records ev] {
        if {[dict get $event stop_on] < 0.5} continue
        set input [expr {[dict get $event input] * 1e12}]
        set interval [expr {([dict get $event out_stop] - [dict get $event out_start]) * 1e12}]
        lappend points [list $input $interval]
    }
    puts $channel "# gain $gain: input_ps interval_ps"
    foreach point [lsort -real -index 0 $points] { puts $channel $point }
    puts $channel "\n"
}
close $channel

set script [open "|gnuplot" w]
puts $script "set terminal pngcairo size 640,420 font ',10'
set output '$png'
set xlabel 'input interval (ps)'
set ylabel 'OUT\\_STOP - OUT\\_START (ps)'
set key bottom right
set grid
plot '$data' index 0 with linespoints pt 7 ps 0.6 title 'RANGE = 0, gain 8', \\
     '$data' index 1 with linespoints pt 5 ps 0.6 title 'RANGE = 1, gain 4', \\
     (x < 0 ? 0 : (x > 120 ? 480 : 4 * x)) with lines dt 2 lc rgb 'gray' title 'gain 4, ideal', \\
     (x < 0 ? 0 : (x > 60 ? 480 : 8 * x)) with lines dt 3 lc rgb 'gray' title 'gain 8, ideal'"
close $script
file delete $data
