#!/usr/bin/env tclsh
# Calibration logic through the stock flow

set root [file dirname [file dirname [file normalize [info script]]]]
set config [file join $root flow config.mk]
set sdc [file join $root flow despik_cal.sdc]
set work [file join $root build flow]
set design despik_cal
set platform sky130hd

proc note {message} {
    puts stderr "flow: $message"
}

proc fail {message} {
    puts stderr "flow: FAILED: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} { fail "missing report $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

if {![info exists ::env(FLOW_HOME)] || ![file isfile [file join $::env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not hold the stock flow"
}

# Start from an empty work folder
# Make runs inside it, because some steps write scratch files to the current folder.
file delete -force $work
file mkdir $work
cd $work
set ::env(TMPDIR) /tmp
set make [list make -f [file join $::env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config \
    WORK_HOME=$work FLOW_VARIANT=base NUM_CORES=2]
set log [file join $work flow.log]
set results [file join $work results $platform $design base]
set reports [file join $work reports $platform $design base]

# Run the stages
set start [clock seconds]
foreach stage {synth floorplan place cts route finish} {
    note "$stage"
    if {[catch {exec {*}$make $stage >>& $log}]} {
        fail "stage $stage stopped, see $log"
    }
}
note "flow done in [expr {[clock seconds] - $start}] s"

# Read the routing DRC and antenna counts
# Both reports are empty when clean, so the counts come from the route step's metrics.
set metrics [read_text [file join $work logs $platform $design base 5_2_route.json]]
foreach {name key} {markers detailedroute__route__drc_errors antennas detailedroute__antenna__violating__nets} {
    set found [regexp -all -inline "\"$key\": (\\d+)" $metrics]
    if {[llength $found] == 0} { fail "no $key in the route metrics" }
    set $name [lindex $found end]
}
note "$markers DRC markers, $antennas antenna nets"

# Ask the flow for each corner's Liberty
if {[catch {exec {*}$make print-SLOW_LIB_FILES print-FAST_LIB_FILES 2>@1} printed]} {
    fail "the flow gave no Liberty list: $printed"
}

# Time each corner with its own Liberty alone
foreach corner {slow fast} {
    set key [string toupper $corner]_LIB_FILES
    if {![regexp -line "^$key: (.+)\$" $printed -> libraries] || [llength $libraries] == 0} {
        fail "no $key in the flow's settings"
    }
    set script [file join $work sta_$corner.tcl]
    set channel [open $script w]
    foreach library $libraries {
        puts $channel [list read_liberty $library]
    }
    puts $channel [list read_verilog [file join $results 6_final.v]]
    puts $channel [list link_design $design]
    puts $channel [list read_spef [file join $results 6_final.spef]]
    puts $channel "set ::clock_tree_built 1"
    puts $channel [list read_sdc $sdc]
    puts $channel {puts "setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"}
    puts $channel {puts "hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"}
    puts $channel {report_checks -path_delay min_max -format full_clock_expanded}
    close $channel
    foreach path [list {*}$libraries [file join $results 6_final.v] [file join $results 6_final.spef]] {
        if {![file isfile $path]} { fail "missing $path" }
    }
    note "timing at the $corner corner"
    set sta_log [file join $work sta_$corner.log]
    if {[catch {exec sta -no_init -no_splash -exit $script >& $sta_log}]} {
        fail "sta stopped at the $corner corner, see $sta_log"
    }
    set text [read_text $sta_log]
    foreach check {setup hold} {
        if {![regexp -line "^${check}_slack (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            fail "no $check slack in $sta_log"
        }
        # An unconstrained design reports an infinite slack
        if {abs($value) > 1e6} { fail "$check at the $corner corner has no constrained path" }
        dict set slack $corner $check $value
    }
    note "$corner: setup [dict get $slack $corner setup] ns, hold [dict get $slack $corner hold] ns"
}

# Print the figures
puts "violations = [expr {$markers + $antennas}]"
foreach corner {slow fast} {
    set worst [expr {min([dict get $slack $corner setup], [dict get $slack $corner hold])}]
    puts "slack_${corner}_ns = [format %.3f $worst]"
}
