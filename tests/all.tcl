# Test runner

package require tcltest
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 -verbose pe
if {[llength $argv] > 0} {
    configure -file $argv
}

# Keep the totals of the last summary, which runAllTests makes over every file
set passed 0
set failed 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}

# Count test files that stop with an error, which runAllTests only prints
namespace eval watch {
    variable broken 0
}
proc watch::transform {command handle args} {
    switch -- $command {
        initialize {return {initialize finalize write}}
        write {
            incr ::watch::broken [regexp -all {Test file error:} [lindex $args 0]]
            return [lindex $args 0]
        }
    }
}
chan push stdout watch::transform

runAllTests
chan pop stdout
set broken $::watch::broken
puts "$passed passed, $failed failed[expr {$broken ? ", $broken test files stopped with an error" : ""}]"
exit [expr {$failed > 0 || $passed == 0 || $broken > 0}]
