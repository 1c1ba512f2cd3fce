package require tcltest 2.5
source /work/figures/tests/listed.tcl
listed_misses {half {reason "a known miss" result 0.5}}
tcltest::test half {a case that should give 1} -body {error "no such record"} -result 1
puts "$tcltest::numTests(Passed) passed, $tcltest::numTests(Failed) failed"
