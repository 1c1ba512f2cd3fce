source [file join [file dirname [info script]] staircase.tcl]

set root [pwd]
staircase::guard linearity {
    set folder [file dirname [staircase::run_file linearity.txt]]
    cd $folder
    file delete linearity.txt
    staircase::run_deck [file join $root benches linearity_core.sp]
    staircase::run_deck [file join $root benches linearity_full.sp]
}
cd $root
exec tclsh [file join $root scripts linearity_post.tcl] >@ stdout 2>@ stderr
