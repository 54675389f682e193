# Tian probe and phase margin on loops of known answer

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Values of tests/cases/tian_loop.sp
set gain 1e4
set beta 0.1
set pole1 10e3
set pole2 10e6

# Run the behavioural deck and collect its printed figures
proc run_loop_deck {root} {
    set folder [file join $root build tests tian_loop]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $root tests cases tian_loop.sp] $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    close $handle
    puts "stab_probe: running ngspice in $folder"
    set log [exec env SPICE_USERINIT_DIR=$folder sh -c "cd $folder && ngspice -b tian_loop.sp" 2>@1]
    set figures [dict create]
    foreach line [split $log "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line - name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    foreach name {ideal_dc_real ideal_pm_deg ideal_unity_mhz loaded_pm_deg loaded_unity_mhz reference_pm_deg reference_unity_mhz} {
        if {![dict exists $figures $name]} {
            error "ngspice printed no $name:\n$log"
        }
    }
    return $figures
}

# Unity-gain frequency and phase margin of gain * beta / ((1 + s/p1)(1 + s/p2)), solved in f squared
proc two_pole_margin {loop pole1 pole2} {
    set a [expr {1.0 / ($pole1 ** 2 * $pole2 ** 2)}]
    set b [expr {1.0 / $pole1 ** 2 + 1.0 / $pole2 ** 2}]
    set c [expr {1.0 - $loop ** 2}]
    set unity [expr {sqrt((-$b + sqrt($b ** 2 - 4 * $a * $c)) / (2 * $a))}]
    set margin [expr {180.0 - (atan($unity / $pole1) + atan($unity / $pole2)) * 180.0 / acos(-1)}]
    return [list $unity $margin]
}

# Lines of the combination and the margin arithmetic, as they stand in a deck
proc measure_lines {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp {^(define tian|let loop_|meas ac|let margin|let unity_mhz|if first_deg)} $line]} {
            lappend lines $line
        }
    }
    return $lines
}

set figures [run_loop_deck $root]
lassign [two_pole_margin [expr {$gain * $beta}] $pole1 $pole2] unity margin
puts "stab_probe: two-pole loop, expected [format %.3f $margin] deg at [format %.4f [expr {$unity / 1e6}]] MHz,\
      measured [dict get $figures ideal_pm_deg] deg at [dict get $figures ideal_unity_mhz] MHz"

test negative-feedback-sign {the combination gives +gain * beta at dc, so the margin is 180 + phase} -body {
    expr {abs([dict get $figures ideal_dc_real] / ($gain * $beta) - 1.0) < 1e-3}
} -result 1

test two-pole-margin {the ideal loop's margin is the analytic one within 0.2 deg} -body {
    expr {abs([dict get $figures ideal_pm_deg] - $margin) < 0.2}
} -result 1

test two-pole-unity {the ideal loop's unity-gain frequency is the analytic one within 0.5 %} -body {
    expr {abs([dict get $figures ideal_unity_mhz] * 1e6 / $unity - 1.0) < 0.005}
} -result 1

test loaded-margin {with output resistance and loading, the probe gives the return ratio of the controlled source} -body {
    expr {abs([dict get $figures loaded_pm_deg] - [dict get $figures reference_pm_deg]) < 0.2
          && abs([dict get $figures loaded_unity_mhz] / [dict get $figures reference_unity_mhz] - 1.0) < 0.005}
} -result 1

test same-arithmetic {the stab bench combines and measures with the lines tested here} -body {
    set bench [measure_lines [file join $root benches stab.sp]]
    set case [measure_lines [file join $root tests cases tian_loop.sp]]
    expr {[llength $bench] == 12 && $bench eq $case}
} -result 1

cleanupTests
