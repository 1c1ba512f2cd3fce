source [file join [file dirname [info script]] staircase.tcl]

# Run one deck of the linearity bench in the run folder. ngspice in batch mode can exit 0
# after an error, so its log is read as well.
proc run_deck {deck} {
    set log [file rootname [file tail $deck]].log
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "ngspice failed on $deck ($message), see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach pattern {{(?i)\merror\M} {(?i)timestep too small} {(?i)simulation\(s\) aborted}} {
        if {[regexp -line $pattern $text line]} {
            error "$deck: [string trim $line]"
        }
    }
}

set root [pwd]
staircase::guard linearity {
    set folder [file dirname [staircase::run_file linearity.txt]]
    cd $folder
    file delete linearity.txt
    run_deck [file join $root benches linearity_core.sp]
    run_deck [file join $root benches linearity_full.sp]
}
cd $root
exec tclsh [file join $root scripts linearity_post.tcl] >@ stdout 2>@ stderr
