# Usage: tclsh scripts/plot_transfer.tcl RUN_FOLDER OUT.png
# RUN_FOLDER holds the tt_gain_8 and tt_gain_4 folders of a transfer run (or tt_gain_8.0 and tt_gain_4.0).
source [file join [file dirname [info script]] staircase.tcl]

lassign $argv run_folder png
if {$png eq ""} {
    puts stderr "usage: tclsh scripts/plot_transfer.tcl RUN_FOLDER OUT.png"
    exit 1
}

# OUTPUT INTERVAL AGAINST INPUT
set channel [file tempfile data transfer_plot.dat]
foreach gain {8 4} {
    # The folder is tt_gain_8 or tt_gain_8.0, depending on how the run set the gain
    set folders [glob -nocomplain -type d [file join $run_folder tt_gain_$gain] [file join $run_folder tt_gain_$gain.*]]
    if {[llength $folders] != 1} {
        puts stderr "expected one tt_gain_$gain folder under $run_folder, found [llength $folders]"
        exit 1
    }
    set records [staircase::read_records [file join [lindex $folders 0] transfer.txt]]
    puts $channel "# gain $gain: input_ps interval_ps"
    foreach point [staircase::output_points $records] {
        lassign $point input interval
        puts $channel "[expr {$input * 1e12}] [expr {$interval * 1e12}]"
    }
    puts $channel "\n"
}
close $channel

set script [open "|gnuplot" w]
puts $script "set terminal pngcairo size 640,420 font ',10'
set output '$png'
set samples 4000
set xlabel 'input interval (ps)'
set ylabel 'OUT\\_STOP - OUT\\_START (ps)'
set key top left
set grid
ideal(x, step) = x < 0 ? 0 : 30 * (floor(x / step) > 16 ? 16 : floor(x / step))
set xrange \[-25:250\]
plot '$data' index 0 with points pt 7 ps 0.8 title 'RANGE = 0, gain 8', \\
     '$data' index 1 with points pt 5 ps 0.8 title 'RANGE = 1, gain 4', \\
     ideal(x, 3.75) with lines dt 3 lc rgb 'gray40' title 'ideal, gain 8', \\
     ideal(x, 7.5) with lines dt 2 lc rgb 'gray60' title 'ideal, gain 4'"
set failed [catch {close $script} message]
file delete $data
if {$failed} {
    puts stderr "gnuplot: $message"
    exit 1
}
