# Usage: tclsh scripts/transfer_table.tcl TRANSFER_TXT
# Prints the output interval and code of every from-rest event of one transfer run.
source [file join [file dirname [info script]] staircase.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/transfer_table.tcl TRANSFER_TXT"
    exit 1
}
if {[catch {staircase::output_points [staircase::read_records [lindex $argv 0]]} points]} {
    puts stderr "transfer table: $points"
    exit 1
}
puts [format "%12s %16s %6s" "input (ps)" "interval (ps)" code]
foreach point $points {
    lassign $point input interval code
    puts [format "%12.3f %16.3f %6d" [expr {$input * 1e12}] [expr {$interval * 1e12}] $code]
}
