package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tests-[pid]]
file mkdir $scratch
tcltest::configure -verbose {body error} -testdir $here -tmpdir $scratch

# Cases that fail and stay in, by test name, with the reason and the result they fail with
source [file join $here listed.tcl]
listed_misses {
    linearity-dnl-taps {
        reason "finding 34: dnl_steps takes output steps only between unselected taps (1 to 15 of the full event), so its mean is over 14 steps, not the 16 that this expected result assumes"
        result 0.092199
    }
    linearity-dnl-taps-first {
        reason "finding 34: the step from tap 0, which the OUT_START copy always selects, no longer counts in dnl_steps, so taps 1 to 16 moved together give no DNL"
        result 0.000000
    }
}

foreach file [lsort [glob -directory $here test_*.tcl]] {
    uplevel #0 [list source $file]
}

file delete -force $scratch

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
