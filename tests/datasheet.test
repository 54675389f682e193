# Datasheet: the threshold table and the delay's input step, read from a run's decks and logs

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools datasheet.tcl]

# A run folder with the pulse testbench's deck, log and figures at each corner
proc pulse_run {name corners vrefs} {
    set folder [file join [temporaryDirectory] $name]
    foreach corner $corners vref $vrefs {
        set pulse [file join $folder spec pulse $corner]
        file mkdir $pulse
        makeFile "* pulse\n.param vref=$vref vth_shift=-0.02 tp=3\n.end\n" run.sp $pulse
        makeFile "tp_code = 3\n" run.log $pulse
        makeFile "gain_mv_fc = 18\nbaseline_mv = 677\n" post.log $pulse
    }
    return $folder
}

# A run folder with the delay testbench's deck at each corner
proc disc_run {name corners high low} {
    set folder [file join [temporaryDirectory] $name]
    foreach corner $corners {
        set disc [file join $folder spec disc $corner]
        file mkdir $disc
        makeFile "* disc\nlet high = trip_on + $high\nlet low = trip_on - $low\n" run.sp $disc
    }
    return $folder
}

test threshold-from-vref {VTH is VREF less the charge times the gain, not SH's baseline} -setup {
    set folder [pulse_run run {tt ss_cold} {0.675 0.675}]
} -body {
    set rows [threshold_rows $folder {tt ss_cold}]
    list [lindex $rows 1] [lindex $rows 2] [lindex $rows 4] [lindex $rows 5]
} -cleanup {
    file delete -force $folder
} -result {{{VREF (mV)} 675.0 675.0} {{SH baseline, taken up by the trim (mV)} 677.0 677.0}\
    {{VTH for Qth = 1 fC (mV)} 657.0 657.0} {{VTH for Qth = 2.5 fC (mV)} 630.0 630.0}}

test vref-differs {a VREF that differs over the corners fails} -setup {
    set folder [pulse_run run {tt ss_cold} {0.675 0.7}]
} -body {
    threshold_rows $folder {tt ss_cold}
} -cleanup {
    file delete -force $folder
} -returnCodes error -result {the pulse testbench's VREF differs over the corners: 0.675 0.7}

test vref-missing {a pulse deck that sets no VREF fails} -setup {
    set folder [pulse_run run {tt} {0.675}]
    makeFile "* pulse\n.param tp=3\n" run.sp [file join $folder spec pulse tt]
} -body {
    threshold_rows $folder {tt}
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*run.sp does not set one number by*}

test delay-step {the delay's step is read from both runs' decks} -setup {
    set folder [disc_run run {tt ff_hot} 0.1 0.01]
    set core [disc_run core {tt ff_hot} 0.1 0.01]
} -body {
    delay_step [list $folder $core] {tt ff_hot}
} -cleanup {
    file delete -force $folder $core
} -result {from 100 mV above the trip point to 10 mV below it}

test delay-step-differs {runs whose steps differ fail} -setup {
    set folder [disc_run run {tt} 0.1 0.01]
    set core [disc_run core {tt} 0.05 0.01]
} -body {
    delay_step [list $folder $core] {tt}
} -cleanup {
    file delete -force $folder $core
} -returnCodes error -match glob -result {the delay testbench's step differs*}

test delay-step-missing {a disc deck without the step's lines fails} -setup {
    set folder [disc_run run {tt} 0.1 0.01]
    makeFile "* disc\nlet high = trip_on + 0.1\n" run.sp [file join $folder spec disc tt]
} -body {
    delay_step [list $folder] {tt}
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {*run.sp does not set one number by*}

cleanupTests
