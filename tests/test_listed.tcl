package require tcltest 2.5
namespace import -force tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]

# Run one case in a suite of its own with one listed miss, whose recorded result is 0.5
proc listed_suite {name body} {
    set folder [file join [tcltest::temporaryDirectory] listed-$name]
    file mkdir $folder
    set channel [open [file join $folder suite.tcl] w]
    puts $channel [list package require tcltest 2.5]
    puts $channel [list source [file join $::root tests listed.tcl]]
    puts $channel {listed_misses {half {reason "a known miss" result 0.5}}}
    puts $channel [list tcltest::test half "a case that should give 1" -body $body -result 1]
    puts $channel {puts "$tcltest::numTests(Passed) passed, $tcltest::numTests(Failed) failed"}
    close $channel
    catch {exec tclsh [file join $folder suite.tcl] 2>@1} output
    lindex [regexp -inline {\d+ passed, \d+ failed} $output] 0
}

test listed-recorded {a listed case that fails with its recorded result is a listed miss} -body {
    listed_suite recorded {expr {0.5}}
} -result {0 passed, 0 failed}

test listed-other-result {a listed case that fails with another result fails the suite} -body {
    listed_suite other {expr {0.25}}
} -result {0 passed, 1 failed}

test listed-error {a listed case that raises an error fails the suite} -body {
    listed_suite error {error "no such record"}
} -result {0 passed, 1 failed}

test listed-passes {a listed case that now passes fails the suite, so that it is taken off the list} -body {
    listed_suite passes {expr {1}}
} -result {0 passed, 1 failed}
