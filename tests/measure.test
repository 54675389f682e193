# Measurement procedures against waveforms of known answer

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] tools measure.tcl]

# Build an analytic CR-RC pulse: baseline minus amplitude * (x) e^(1 - x), x = (t - start) / tau
proc crrc {start tau amplitude baseline {direction down} {stop 8e-6} {step 0.2e-9}} {
    set sign [expr {$direction eq "down" ? -1.0 : 1.0}]
    set times {}
    set values {}
    for {set n 0} {$n * $step <= $stop} {incr n} {
        set t [expr {$n * $step}]
        set x [expr {($t - $start) / $tau}]
        set shape [expr {$x > 0 ? $x * exp(1.0 - $x) : 0.0}]
        lappend times $t
        lappend values [expr {$baseline + $sign * $amplitude * $shape}]
    }
    return [list $times $values]
}

# Build a step with linear edges of the given length
proc ramp_step {start edge low high {stop 8e-6} {step 0.2e-9}} {
    set times {}
    set values {}
    for {set n 0} {$n * $step <= $stop} {incr n} {
        set t [expr {$n * $step}]
        set share [expr {min(1.0, max(0.0, ($t - $start) / $edge))}]
        lappend times $t
        lappend values [expr {$low + ($high - $low) * $share}]
    }
    return [list $times $values]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test step-rise {50 % point of a rising step with a 1 ns edge} -body {
    lassign [ramp_step 1e-6 1e-9 0.0 0.08] t v
    near [measure::step_time $t $v 0.5e-6 2e-6] 1.0005e-6 2e-12
} -result 1

test step-fall {a falling step gives the same 50 % point} -body {
    lassign [ramp_step 1e-6 1e-9 0.08 0.0] t v
    near [measure::step_time $t $v 0.5e-6 2e-6] 1.0005e-6 2e-12
} -result 1

test step-none {a flat line has no step} -body {
    lassign [ramp_step 1e-6 1e-9 0.1 0.1] t v
    measure::step_time $t $v 0.5e-6 2e-6
} -returnCodes error -match glob -result {no step*}

test pulse-peaking {CR-RC with tau 50 ns peaks 50 ns after its start} -body {
    lassign [crrc 1e-6 50e-9 0.080 0.675] t v
    set shape [measure::shaped_pulse $t $v 1e-6 down]
    list [near [dict get $shape peaking] 50e-9 0.05e-9] [near [dict get $shape depth] 0.080 1e-6] \
        [near [dict get $shape baseline] 0.675 1e-9] [near [dict get $shape undershoot_pct] 0.0 1e-6]
} -result {1 1 1 1}

test pulse-half-tau {a 25 ns shaper is not taken for a 50 ns one} -body {
    lassign [crrc 1e-6 25e-9 0.080 0.675] t v
    near [dict get [measure::shaped_pulse $t $v 1e-6 down] peaking] 25e-9 0.05e-9
} -result 1

test pulse-double-amplitude {depth follows amplitude exactly} -body {
    lassign [crrc 1e-6 50e-9 0.160 0.675] t v
    near [dict get [measure::shaped_pulse $t $v 1e-6 down] depth] 0.160 1e-6
} -result 1

test pulse-wrong-sign {a pulse going up is refused where down is expected} -body {
    lassign [crrc 1e-6 50e-9 0.080 0.675 up] t v
    measure::shaped_pulse $t $v 1e-6 down
} -returnCodes error -match glob -result {*wrong way*}

test pulse-up {the same pulse is read going up} -body {
    lassign [crrc 1e-6 50e-9 0.080 0.675 up] t v
    near [dict get [measure::shaped_pulse $t $v 1e-6 up] depth] 0.080 1e-6
} -result 1

test pulse-undershoot {a 2.5 % tail after the pulse reads 2.5 %} -body {
    lassign [crrc 1e-6 50e-9 0.080 0.675] t v
    set tail {}
    foreach time $t value $v {
        set late [expr {($time - 1.6e-6) / 300e-9}]
        lappend tail [expr {$late > 0 ? $value + 0.002 * $late * exp(1.0 - $late) : $value}]
    }
    near [dict get [measure::shaped_pulse $t $tail 1e-6 down] undershoot_pct] 2.5 0.02
} -result 1

test pulse-undershoot-sign {the same undershoot reads as a negative tail} -body {
    lassign [crrc 1e-6 50e-9 0.080 0.675] t v
    set tail {}
    foreach time $t value $v {
        set late [expr {($time - 1.6e-6) / 300e-9}]
        lappend tail [expr {$late > 0 ? $value + 0.002 * $late * exp(1.0 - $late) : $value}]
    }
    near [dict get [measure::shaped_pulse $t $tail 1e-6 down] tail_pct] -2.5 0.02
} -result 1

test pulse-pedestal {a same-sign pedestal reads as no undershoot but a positive tail} -body {
    lassign [crrc 1e-6 50e-9 0.080 0.675] t v
    set pedestal {}
    foreach time $t value $v {
        set late [expr {$time - 1e-6}]
        lappend pedestal [expr {$late > 0 ? $value - 0.004 * (1.0 - exp(-$late / 20e-9)) * exp(-$late / 1e-6) : $value}]
    }
    set shape [measure::shaped_pulse $t $pedestal 1e-6 down]
    # largest at 0.35 us after the step: the pedestal and the pulse's own rest, 7 e^-6 of it
    set expected [expr {(0.004 * exp(-0.35) + 0.080 * 7.0 * exp(-6.0)) / [dict get $shape depth] * 100.0}]
    list [near [dict get $shape undershoot_pct] 0.0 1e-6] [near [dict get $shape tail_pct] $expected 0.2]
} -result {1 1}

test pulse-window-edge {a pulse still rising at the window's end is refused} -body {
    lassign [crrc 1e-6 2e-6 0.080 0.675 down 12e-6 1e-9] t v
    measure::shaped_pulse $t $v 1e-6 down
} -returnCodes error -match glob -result {*window's edge*}

test pulse-plain-step {a step that never returns is refused} -body {
    lassign [ramp_step 1e-6 1e-9 0.675 0.595] t v
    measure::shaped_pulse $t $v 1e-6 down
} -returnCodes error -match glob -result {*does not return*}

test charge-exact {a 2 ns exponential current of -4 fC integrates to -4 fC} -body {
    set t {}
    set i {}
    for {set n 0} {$n <= 20000} {incr n} {
        set time [expr {$n * 0.05e-9}]
        lappend t $time
        set late [expr {$time - 1e-7}]
        lappend i [expr {$late < 0 ? 0.0 : -4e-15 * (exp(-$late / 2e-9) - exp(-$late / 0.2e-9)) / 1.8e-9}]
    }
    near [measure::charge_fc $t $i 1e-7] -4.0 0.01
} -result 1

test charge-ringing {a current that rings from point to point still sums to its charge} -body {
    # a -4.4 fC spike at 1 us, then +-0.1 uA alternating on 5 ns steps: the step onto the
    # first ringing point adds 0.25 fC and every later pair of half steps cancels
    set t {0.0 0.9999e-6 1e-6 1.001e-6 1.0011e-6}
    set i {0.0 0.0 -4e-6 -4e-6 0.0}
    set sign 1.0
    for {set n 1} {$n <= 40} {incr n} {
        lappend t [expr {1.0011e-6 + $n * 5e-9}]
        lappend i [expr {$sign * 1e-7}]
        set sign [expr {-$sign}]
    }
    list [near [measure::charge_fc $t $i 1.0005e-6] -4.15 0.005] \
         [near [measure::charge_fc $t $i 1.0015e-6] -4.15 0.005]
} -result {1 1}

test trip-rising {rising threshold ramp: HIT high above a 2.5 mV trip} -body {
    set t {}
    set vth {}
    set hit {}
    for {set n 0} {$n <= 3000} {incr n} {
        set time [expr {$n * 1e-9}]
        set level [expr {-0.015 + 0.030 * $n / 3000.0}]
        lappend t $time
        lappend vth $level
        lappend hit [expr {$level > 0.0025 ? 1.8 : 0.0}]
    }
    near [measure::trip_level $t $vth $hit 1.8 0 3e-6] 0.0025 30e-6
} -result 1

test trip-falling {falling ramp, HIT high at the start, same trip} -body {
    set t {}
    set vth {}
    set hit {}
    for {set n 0} {$n <= 3000} {incr n} {
        set time [expr {$n * 1e-9}]
        set level [expr {0.015 - 0.030 * $n / 3000.0}]
        lappend t $time
        lappend vth $level
        lappend hit [expr {$level > 0.0025 ? 1.8 : 0.0}]
    }
    near [measure::trip_level $t $vth $hit 1.8 0 3e-6] 0.0025 30e-6
} -result 1

test trip-never {HIT that never toggles gives no figure} -body {
    set t {0 1e-6 2e-6 3e-6}
    measure::trip_level $t {-0.01 0 0.01 0.02} {0 0 0 0} 1.8 0 3e-6
} -returnCodes error -match glob -result {*never toggled*}

test nearest-order {the code nearest 50 ns, in both orders} -body {
    list [measure::nearest {61 48 53 44} 50] [measure::nearest {44 53 48 61} 50]
} -result {1 2}

test nearest-garbled {a garbled entry is refused} -body {
    measure::nearest {61 4x8 53} 50
} -returnCodes error -match glob -result {*not a number*}

test edges-count {three pulses, two in the window} -body {
    set t {}
    set v {}
    for {set n 0} {$n < 300} {incr n} {
        lappend t [expr {$n * 1e-9}]
        lappend v [expr {($n % 100) >= 40 && ($n % 100) < 60 ? 1.8 : 0.0}]
    }
    list [measure::edges $t $v 0.9 rise 0 299e-9] [measure::edges $t $v 0.9 rise 100e-9 299e-9]
} -result {3 2}

test enc-figure {1 mV rms at 20 mV/fC is 312 electrons, at 10 mV/fC twice that} -body {
    list [expr {round([measure::enc_electrons 1e-3 20])}] [expr {round([measure::enc_electrons 1e-3 10])}]
} -result {312 624}

test enc-no-gain {no gain, no ENC} -body {
    measure::enc_electrons 1e-3 0
} -returnCodes error -match glob -result {*positive gain*}

test mean-window {mean of a ramp over a window} -body {
    near [measure::mean {0 1 2 3} {0 1 2 3} 1 3] 2.0 1e-12
} -result 1

test table-missing {a missing table fails} -body {
    measure::read_table [file join [temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result {no table at*}

test table-garbled {a garbled line fails with its number} -setup {
    set path [makeFile "time v(sh)\n0 0.675\n1e-9 0.6x75\n2e-9 0.675\n" garbled.txt]
} -body {
    measure::read_table $path
} -cleanup {
    removeFile garbled.txt
} -returnCodes error -match glob -result {*line 3*not a number*}

test table-short-row {a row with a field missing fails} -setup {
    set path [makeFile "time v(sh)\n0 0.675\n1e-9\n2e-9 0.675\n" short.txt]
} -body {
    measure::read_table $path
} -cleanup {
    removeFile short.txt
} -returnCodes error -match glob -result {*line 3*fields*}

test table-nan {a NaN in a table fails with its line} -setup {
    set path [makeFile "time v(sh)\n0 0.675\n1e-9 nan\n2e-9 0.675\n" nan.txt]
} -body {
    measure::read_table $path
} -cleanup {
    removeFile nan.txt
} -returnCodes error -match glob -result {*line 3*not a number*}

test table-read {columns come back by name} -setup {
    set path [makeFile "time v(sh)\n0 0.675\n1e-9 0.670\n2e-9 0.665\n" good.txt]
} -body {
    measure::column [measure::read_table $path] v(sh)
} -cleanup {
    removeFile good.txt
} -result {0.675 0.670 0.665}

test table-no-column {an absent column is named in the error} -setup {
    set path [makeFile "time v(sh)\n0 0.675\n1e-9 0.670\n2e-9 0.665\n" good.txt]
} -body {
    measure::column [measure::read_table $path] v(hit)
} -cleanup {
    removeFile good.txt
} -returnCodes error -match glob -result {no column 'v(hit)'*}

test report-garbled {a figure without a number is refused} -body {
    measure::report tpeak4_ns nan?
} -returnCodes error -match glob -result {*no number*}

test report-nan {NaN and infinity are not figures} -body {
    list [catch {measure::report gain_mv_fc nan}] [catch {measure::report gain_mv_fc -inf}] [catch {measure::report gain_mv_fc 19.2}]
} -result {1 1 0}

cleanupTests
