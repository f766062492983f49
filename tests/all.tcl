# Shiquad test runner
package require tcltest
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 -verbose {start pass fail error}

# keep the totals, since runAllTests returns only a flag
set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}
set status [runAllTests]
puts "tcltest: $passed passed, $failed failed"
exit [expr {$status || $failed ? 1 : 0}]
