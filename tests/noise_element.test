# Added res_xhigh_po noise against a plain resistor

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Run the one-resistor deck at tt and collect its printed figures
proc run_noise_deck {root} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set folder [file join $root build tests noise_element]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $root tests cases noise_element.sp] [file join $root benches xhigh_noise_source.spice] $folder
    set handle [open [file join $folder corner.spice] w]
    puts $handle ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27"
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set ngbehavior=hsa\nset num_threads=1"
    close $handle
    puts "noise_element: running ngspice in $folder"
    set log [exec env SPICE_USERINIT_DIR=$folder sh -c "cd $folder && ngspice -b noise_element.sp" 2>@1]
    set figures [dict create]
    foreach line [split $log "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line - name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    foreach name {segment_ohm twin_density plain_density bare_density} {
        if {![dict exists $figures $name]} {
            error "ngspice printed no $name:\n$log"
        }
    }
    return $figures
}

set figures [run_noise_deck $root]

test twin-matches-resistor {the added twin gives 4kTR of the segment within 1 %} -body {
    set ratio [expr {[dict get $figures twin_density] / [dict get $figures plain_density]}]
    expr {abs($ratio - 1.0) < 0.01}
} -result 1

test plain-is-4ktr {the plain resistor itself gives sqrt(4kTR)} -body {
    set expected [expr {sqrt(4 * 1.380649e-23 * 300.15 * [dict get $figures segment_ohm])}]
    expr {abs([dict get $figures plain_density] / $expected - 1.0) < 0.01}
} -result 1

test kit-segment-silent {the kit's segment alone is nearly silent, so the twin counts nothing twice} -body {
    expr {[dict get $figures bare_density] < 0.05 * [dict get $figures plain_density]}
} -result 1

cleanupTests
