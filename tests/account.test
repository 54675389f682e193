# Analytic account of the shaper peak

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools account.tcl]

# equal time constants of 30 ns and a pole-zero match to a 1 us decay
set network [dict create r3 100e3 c2 300e-15 r7 200e3 c7 150e-15 r2 [expr {1e-6 / 300e-15 - 100e3}]]

test step-gives-cr-rc-peak {a cancelled 75 mV step peaks at V G_sh / e within 0.5 %} -body {
    set peak [account::step_peak $network 0.075 1e-6]
    set closed [expr {0.075 * (200e3 / 100e3 + 200e3 / [dict get $network r2]) / exp(1.0)}]
    expr {abs($peak / $closed - 1.0) < 0.005}
} -result 1

test unequal-time-constants {the closed form with unequal CR and RC holds for the integration} -body {
    set other [dict replace $network c7 100e-15]
    set peak [account::step_peak $other 0.075 1e-6]
    expr {abs($peak / [account::cancelled_peak $other 0.075] - 1.0) < 0.005}
} -result 1

test doubled-r7-caught {a factor of 2 in R7 moves the peak far from the closed form} -body {
    set wrong [dict replace $network r7 400e3]
    set peak [account::step_peak $wrong 0.075 1e-6]
    expr {abs($peak / [account::cancelled_peak $network 0.075] - 1.0) > 0.3}
} -result 1

test swapped-sign-caught {a step of the other sign has no peak to measure} -body {
    account::step_peak $network -0.075 1e-6
} -returnCodes error -match glob -result {*no peak*}

test decay-fit {the fit returns the height and time constant of an exponential} -body {
    set times {}
    set values {}
    for {set k 0} {$k < 200} {incr k} {
        lappend times [expr {$k * 10e-9}]
        lappend values [expr {0.07 * exp(-$k * 10e-9 / 0.9e-6)}]
    }
    lassign [account::fit_decay $times $values 0.3e-6 1.3e-6] height tau
    list [format %.4f $height] [format %.3g $tau]
} -result {0.0700 9e-07}

test mim-model {area density and edge growth come back from two squares} -body {
    set kit [dict create mim5 [expr {2e-15 * 5.1 ** 2}] mim20 [expr {2e-15 * 20.1 ** 2}]]
    lmap value [account::mim_model $kit] {format %.3g $value}
} -result {2e-15 0.1}

test tp-code-segments {the tp code leaves in the segments of its high bits} -body {
    set kit [dict create r3 100 r3s0 1 r3s1 10 r3s2 1000 r7 200 r7s0 2 r7s1 20 r7s2 2000 r2_unit 5 mim5 1]
    set net [account::network $kit 5]
    list [dict get $net r3] [dict get $net r7]
} -result {1101 2202}

test missing-run-log {a pulse folder without its run fails} -body {
    account::corner [file join [temporaryDirectory] no_such_run] [file join [temporaryDirectory] kit]
} -returnCodes error -match glob -result {no run log at *}

test missing-run-deck {a deck without its supply line fails} -setup {
    set deck [makeFile "* run\n.include models.spice\n" run.sp]
} -body {
    account::run_header $deck
} -cleanup {
    removeFile run.sp
} -returnCodes error -match glob -result {*no .param vdd line}

test lengths-from-shaper {each length comes from its own cell, not a same-named resistor elsewhere} -setup {
    set lines {}
    lappend lines ".subckt trimdac A B" "XR7 a b VSS sky130_fd_pr__res_high_po_0p35 L=24 mult=1 m=1" ".ends"
    lappend lines ".subckt csa A B" "XRF1 a b VSS sky130_fd_pr__res_xhigh_po_0p35 l=339 mult=1 m=1" ".ends"
    lappend lines ".subckt shaper A B"
    foreach {name length} {XR2A1 355 XR3 40 XR3S0 4 XR3S1 8 XR3S2 16 XR7 128 XR7S0 12.8 XR7S1 25.6 XR7S2 51.2} {
        set kind [expr {$name eq "XR2A1" ? "xhigh" : "high"}]
        lappend lines "$name a b VSS sky130_fd_pr__res_${kind}_po_0p35 L=$length mult=1 m=1"
    }
    lappend lines ".ends"
    set path [makeFile [join $lines \n] cells.spice]
} -body {
    set lengths {}
    foreach {name kind length} [account::netlist_lengths $path] {
        lappend lengths $name $length
    }
    list [dict get $lengths rf_unit] [dict get $lengths r7] [dict get $lengths r7s2]
} -cleanup {
    removeFile cells.spice
} -result {339 128 51.2}

test lengths-missing-segment {a shaper without one of its trim segments fails} -setup {
    set lines [list ".subckt csa A B" "XRF1 a b VSS sky130_fd_pr__res_xhigh_po_0p35 L=339 m=1" ".ends"]
    lappend lines ".subckt shaper A B" "XR2A1 a b VSS sky130_fd_pr__res_xhigh_po_0p35 L=355 m=1"
    foreach {name length} {XR3 40 XR3S0 4 XR3S1 8 XR3S2 16 XR7 128 XR7S0 12.8 XR7S2 51.2} {
        lappend lines "$name a b VSS sky130_fd_pr__res_high_po_0p35 L=$length m=1"
    }
    lappend lines ".ends"
    set path [makeFile [join $lines \n] cells.spice]
} -body {
    account::netlist_lengths $path
} -cleanup {
    removeFile cells.spice
} -returnCodes error -match glob -result {shaper in * holds 0 instances XR7S1, not one}

# Datasheet inputs from the model bench
source [file join $root tools datasheet.tcl]

test model-files-missing {a run without the model bench's files fails plainly} -body {
    model_table [file join [temporaryDirectory] no_run] tt model_peaks.txt {charge_fc transistor_mv model_mv error_pct role}
} -returnCodes error -match glob -result {the model bench left no *model_peaks.txt}

test model-file-garbled {a model table with another header fails} -setup {
    file mkdir [file join [temporaryDirectory] run spec model tt]
    set path [file join [temporaryDirectory] run spec model tt model_wave.txt]
    set handle [open $path w]
    puts $handle "time_ns model_mv transistor_mv\n1 2 3"
    close $handle
} -body {
    model_table [file join [temporaryDirectory] run] tt model_wave.txt {time_ns transistor_mv model_mv}
} -cleanup {
    file delete -force [file join [temporaryDirectory] run]
} -returnCodes error -match glob -result {*does not start with*}

test run-folder-missing {the datasheet fails on a run folder that is not there} -body {
    main [file join [temporaryDirectory] no_run] [file join [temporaryDirectory] no_core]
} -returnCodes error -match glob -result {the run lacks *report.json*model_wave.txt}

cleanupTests
