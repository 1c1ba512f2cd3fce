# Each listed case must fail in its recorded way: its body must give exactly the recorded
# result. A listed case that gives anything else, an error or its expected result included,
# fails the suite.
proc listed_misses {misses} {
    set ::listed_misses $misses
    rename tcltest::test tcltest::plain_test
    proc tcltest::test {name description args} {
        variable numTests
        if {![dict exists $::listed_misses $name]} {
            uplevel 1 [list tcltest::plain_test $name $description {*}$args]
            return
        }
        set miss [dict get $::listed_misses $name]
        set options [dict replace $args -result [dict get $miss result] -match exact]
        set failed_before $numTests(Failed)
        uplevel 1 [list tcltest::plain_test $name $description {*}$options]
        if {$numTests(Failed) > $failed_before} {
            puts "listed miss $name did not fail in its recorded way"
        } else {
            incr numTests(Passed) -1
            puts "listed miss: $name ([dict get $miss reason])"
        }
    }
}
