# Calibration logic testbench

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Run the compiled testbench and keep its printed figures
proc run_logic_bench {root} {
    set image [file join $root build rtl despik_cal_tb.vvp]
    if {![file exists $image]} {
        error "$image is missing; run make first"
    }
    puts "logic: running $image"
    set log [exec vvp -n $image 2>@1]
    set figures [dict create]
    foreach line [split $log "\n"] {
        if {[regexp {^(\w+) = (\d+)$} $line - name value]} {
            dict set figures $name $value
        }
    }
    foreach name {failures reset_x} {
        if {![dict exists $figures $name]} {
            error "the logic testbench printed no $name"
        }
    }
    return $figures
}

set figures [run_logic_bench $root]

test logic-1 {every check of the search, abort and reset sequences passes} -body {
    dict get $figures failures
} -result 0

test logic-2 {no output is unknown after reset} -body {
    dict get $figures reset_x
} -result 0

cleanupTests
