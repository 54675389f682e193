# Channel model fits against waveforms of known answer

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] tools model_fit.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Sample a function of time given as a lambda from 0 to stop
proc sampled {function stop step} {
    set times {}
    set values {}
    for {set n 0} {$n * $step <= $stop} {incr n} {
        set t [expr {$n * $step}]
        lappend times $t
        lappend values [apply $function $t]
    }
    return [list $times $values]
}

# Preamplifier output: rest, then a step at 1 us decaying with tau, or as the
# difference of two exponentials whose area is tau1 + tau2 times the step
proc preamp {height tau {lag 0.0} {rest 0.675}} {
    sampled [list t [string map [list @H $height @T $tau @L $lag @R $rest] {
        set age [expr {$t - 1e-6}]
        if {$age <= 0} { return @R }
        if {@L == 0.0} { return [expr {@R + @H * exp(-$age / @T)}] }
        expr {@R + @H * (@T * exp(-$age / @T) - @L * exp(-$age / @L)) / (@T - @L)}
    }]] 3.5e-6 2e-9
}

# CR-RC pulse of height h at 'start', falling from 'base', on a slope 'drift' per second
proc crrc {start tau height base {drift 0.0}} {
    sampled [list t [string map [list @S $start @T $tau @H $height @B $base @D $drift] {
        set x [expr {($t - @S) / @T}]
        expr {@B + @D * $t - ($x > 0 ? @H * $x * exp(1.0 - $x) : 0.0)}
    }]] 2e-6 0.5e-9
}

# Margin ramp down from +20 mV to -20 mV and back over 4 us, with HIT as a comparator
# of that trip and release would give it
proc ramp_hit {trip release {high 1.8}} {
    set times {}
    set margin {}
    set hit {}
    set state 0
    for {set n 0} {$n <= 4000} {incr n} {
        set t [expr {$n * 1e-9}]
        set value [expr {$t < 2e-6 ? 0.02 - 0.04 * $t / 2e-6 : -0.02 + 0.04 * ($t - 2e-6) / 2e-6}]
        if {!$state && $value < $trip} { set state 1 }
        if {$state && $value > $release} { set state 0 }
        lappend times $t
        lappend margin $value
        lappend hit [expr {$state * $high}]
    }
    return [list $times $margin $hit]
}

# Margin stepping from +50 mV to -10 mV at 20 ns, through +20 mV at 20.5 ns, and HIT rising
# 'delay' after that with a 0.2 ns edge
proc step_hit {delay {hit_before 0.0}} {
    set times {}
    set margin {}
    set hit {}
    for {set n 0} {$n <= 800} {incr n} {
        set t [expr {$n * 0.1e-9}]
        lappend times $t
        lappend margin [expr {$t < 20e-9 ? 0.05 : ($t < 21e-9 ? 0.05 - 0.06 * ($t - 20e-9) / 1e-9 : -0.01)}]
        set rise [expr {min(1.0, max(0.0, ($t - 20.5e-9 - $delay + 0.1e-9) / 0.2e-9))}]
        lappend hit [expr {max($hit_before, 1.8 * $rise)}]
    }
    return [list $times $margin $hit]
}

test decay-exponential {a 1.1 us exponential reads 1.1 us and its step height} -body {
    lassign [preamp 0.071 1.1e-6] t v
    lassign [model_fit::decay_time $t $v 0.675 1e-6 3.4e-6] height tau
    list [near $height 0.071 1e-6] [near $tau 1.1e-6 0.005e-6]
} -result {1 1}

test decay-half {a 0.55 us exponential is not taken for a 1.1 us one} -body {
    lassign [preamp 0.071 0.55e-6] t v
    near [lindex [model_fit::decay_time $t $v 0.675 1e-6 3.4e-6] 1] 0.55e-6 0.005e-6
} -result 1

test decay-lagging {a decay that starts late reads the area's time constant, tau1 + tau2} -body {
    lassign [preamp 0.071 0.8e-6 0.3e-6] t v
    near [lindex [model_fit::decay_time $t $v 0.675 1e-6 3.4e-6] 1] 1.1e-6 0.02e-6
} -result 1

test decay-falling {a falling output reads the same height and time constant} -body {
    lassign [preamp -0.071 1.1e-6] t v
    lassign [model_fit::decay_time $t $v 0.675 1e-6 3.4e-6] height tau
    list [near $height 0.071 1e-6] [near $tau 1.1e-6 0.005e-6]
} -result {1 1}

test decay-flat {a flat output has no step} -body {
    lassign [preamp 0.0 1.1e-6] t v
    model_fit::decay_time $t $v 0.675 1e-6 3.4e-6
} -returnCodes error -match glob -result {no step*}

test decay-stuck {an output that never decays is refused} -body {
    lassign [preamp 0.071 1.0] t v
    model_fit::decay_time $t $v 0.675 1e-6 3.4e-6
} -returnCodes error -match glob -result {*does not decay*}

test peak-height {a 70 mV CR-RC pulse reads 70 mV at its peaking time} -body {
    lassign [crrc 0.3e-6 50e-9 0.070 0.677] t v
    lassign [model_fit::pulse_peak $t $v 0.3e-6] height at
    list [near $height 0.070 1e-6] [near $at 0.35e-6 0.1e-9]
} -result {1 1}

test peak-slope {a pulse on a rising slope is read from the level just before it} -body {
    lassign [crrc 0.3e-6 50e-9 0.070 0.677 1e3] t v
    # the slope lifts the lowest point by about 50 ns of drift
    near [lindex [model_fit::pulse_peak $t $v 0.3e-6] 0] [expr {0.070 - 1e3 * 61e-9}] 0.2e-3
} -result 1

test peak-wrong-way {a pulse going up has no falling height} -body {
    lassign [crrc 0.3e-6 50e-9 -0.070 0.677] t v
    model_fit::pulse_peak $t $v 0.3e-6
} -returnCodes error -match glob -result {no falling pulse*}

# CR-(RC)^n pulse of height h starting 'lag' after 'start', x = (t - start - lag) / width
proc shaped {start lag width order height base} {
    sampled [list t [string map [list @S $start @L $lag @W $width @N $order @H $height @B $base] {
        set x [expr {($t - @S - @L) / @W}]
        expr {@B - ($x > 0 ? @H * exp(@N * (log($x) + 1.0 - $x)) : 0.0)}
    }]] 1e-6 0.5e-9
}

test half-order-two {a second-order pulse starting 10 ns late crosses half height at 25.22 and 93.12 ns} -body {
    lassign [shaped 0.3e-6 10e-9 40e-9 2.0 0.070 0.677] t v
    lassign [model_fit::half_times $t $v 0.3e-6] rise fall
    list [near $rise 25.2248e-9 0.05e-9] [near $fall 93.1184e-9 0.05e-9]
} -result {1 1}

test half-first-order {a 50 ns CR-RC crosses at 0.2320 and 2.6783 of its peaking time} -body {
    lassign [crrc 0.3e-6 50e-9 0.070 0.677] t v
    lassign [model_fit::half_times $t $v 0.3e-6] rise fall
    list [near $rise 11.598e-9 0.05e-9] [near $fall 133.917e-9 0.05e-9]
} -result {1 1}

test half-upward {a pulse going up has no half-height times} -body {
    lassign [shaped 0.3e-6 10e-9 40e-9 2.0 -0.070 0.677] t v
    model_fit::half_times $t $v 0.3e-6
} -returnCodes error -match glob -result {no falling pulse*}

test half-step {a step that stays down is refused} -body {
    lassign [sampled {t {expr {$t > 0.31e-6 ? 0.607 : 0.677}}} 1e-6 0.5e-9] t v
    model_fit::half_times $t $v 0.3e-6
} -returnCodes error -match glob -result {*still above half its height*}

test half-garbled {a sample that is not a number fails} -body {
    lassign [shaped 0.3e-6 10e-9 40e-9 2.0 0.070 0.677] t v
    model_fit::half_times $t [lreplace $v 700 700 x] 0.3e-6
} -returnCodes error -match glob -result {*has no number*}

test half-short {a value list shorter than the times fails} -body {
    lassign [shaped 0.3e-6 10e-9 40e-9 2.0 0.070 0.677] t v
    model_fit::half_times $t [lrange $v 0 end-1] 0.3e-6
} -returnCodes error -match glob -result {*equal time and value lists*}

# Peak of the model's compressed amplitude, G0 Q (1 - kappa Q)
proc compressed {charge {g0 18.0} {kappa 0.001}} {
    expr {$g0 * $charge * (1.0 - $kappa * $charge)}
}

test gain-off-charge {pulses of 4.6 and 23 fC give the gain at 4 fC and the ratio at 20 fC} -body {
    lassign [model_fit::gain_fit 4.6 [compressed 4.6] 23.0 [compressed 23.0]] gain ratio
    list [near $gain [expr {18.0 * 0.996}] 1e-9] [near $ratio [expr {0.98 / 0.996}] 1e-9]
} -result {1 1}

test gain-linear {a linear chain has a ratio of exactly 1} -body {
    lassign [model_fit::gain_fit 3.4 [expr {3.4 * 20}] 17.1 [expr {17.1 * 20}]] gain ratio
    list [near $gain 20.0 1e-9] [near $ratio 1.0 1e-12]
} -result {1 1}

test gain-swapped {the large pulse given first fails} -body {
    model_fit::gain_fit 23.0 [compressed 23.0] 4.6 [compressed 4.6]
} -returnCodes error -match glob -result {*the larger second*}

test gain-garbled {a missing peak fails} -body {
    model_fit::gain_fit 4.6 {} 23.0 [compressed 23.0]
} -returnCodes error -match glob -result {*peak has no number*}

test tail-pedestal {a pedestal 0.7 mV below the baseline is +1 % of a 70 mV pulse} -body {
    lassign [sampled {t {expr {$t > 1e-6 ? 0.6763 : 0.677}}} 4e-6 1e-9] t v
    near [model_fit::tail_pct $t $v 0.5e-6 0.677 0.070] 1.0 1e-6
} -result 1

test tail-undershoot {the same excursion above the baseline is -1 %} -body {
    lassign [sampled {t {expr {$t > 1e-6 ? 0.6777 : 0.677}}} 4e-6 1e-9] t v
    near [model_fit::tail_pct $t $v 0.5e-6 0.677 0.070] -1.0 1e-6
} -result 1

test tail-window {only 1.0 to 2.0 us after the step counts} -body {
    lassign [sampled {t {expr {$t > 2.0e-6 && $t < 3.0e-6 ? 0.6763 : 0.677}}} 4e-6 1e-9] t v
    near [model_fit::tail_pct $t $v 0.5e-6 0.677 0.070] 0.5 1e-3
} -result 1

test tail-short {a waveform that ends inside the window fails} -body {
    lassign [sampled {t {expr {0.677}}} 2e-6 1e-9] t v
    model_fit::tail_pct $t $v 0.5e-6 0.677 0.070
} -returnCodes error -match glob -result {*outside the waveform*}

test trip-points {trip and release of a ramp read -0.2 mV and 2.6 mV} -body {
    lassign [ramp_hit -0.0002 0.0026] t margin hit
    lassign [model_fit::trip_points $t $margin $hit 0.9 0 4e-6] trip release
    list [near $trip -0.0002 0.02e-3] [near $release 0.0026 0.02e-3]
} -result {1 1}

test trip-no-release {HIT that never releases in the window fails} -body {
    lassign [ramp_hit -0.0002 0.03] t margin hit
    model_fit::trip_points $t $margin $hit 0.9 0 4e-6
} -returnCodes error -match glob -result {*no fall*}

test trip-outside {a trip after the window fails} -body {
    lassign [ramp_hit -0.0002 0.0026] t margin hit
    model_fit::trip_point $t $margin $hit 0.9 0 1e-6
} -returnCodes error -match glob -result {*does not assert*}

test lsb-sign {code 0 at +35 mV and code 31 at -35 mV give 70/31 mV} -body {
    near [model_fit::trim_lsb 0.035 -0.035] [expr {0.070 / 31}] 1e-12
} -result 1

test lsb-swapped {codes 0 and 31 the wrong way round fail} -body {
    model_fit::trim_lsb -0.035 0.035
} -returnCodes error -match glob -result {*wrong sign*}

test lsb-missing {a missing trip point fails} -body {
    model_fit::trim_lsb 0.035 {}
} -returnCodes error -match glob -result {*code 31 has no number*}

test delay-known {HIT rising 4 ns after the crossing reads 4 ns} -body {
    lassign [step_hit 4e-9] t margin hit
    near [model_fit::delay $t $margin $hit 0.02 0.9 10e-9] 4e-9 0.05e-9
} -result 1

test delay-double {an 8 ns delay reads 8 ns} -body {
    lassign [step_hit 8e-9] t margin hit
    near [model_fit::delay $t $margin $hit 0.02 0.9 10e-9] 8e-9 0.05e-9
} -result 1

test delay-high {HIT high before the crossing fails} -body {
    lassign [step_hit 4e-9 1.8] t margin hit
    model_fit::delay $t $margin $hit 0.02 0.9 10e-9
} -returnCodes error -match glob -result {*already high*}

test error-worst-last {the worst of unequal errors is found last} -body {
    near [model_fit::peak_error_pct {{100.0 101.0} {50.0 48.0}}] 4.0 1e-9
} -result 1

test error-worst-first {and first} -body {
    near [model_fit::peak_error_pct {{50.0 48.0} {100.0 101.0}}] 4.0 1e-9
} -result 1

test error-model-high {a model peak above the transistors' counts as much as one below} -body {
    near [model_fit::peak_error_pct {{100.0 97.0} {100.0 103.5}}] 3.5 1e-9
} -result 1

test error-empty {no peaks fail} -body {
    model_fit::peak_error_pct {}
} -returnCodes error -match glob -result {no peaks*}

test error-garbled {a peak that is not a number fails} -body {
    model_fit::peak_error_pct {{100.0 nan}}
} -returnCodes error -match glob -result {*has no number*}

test error-zero {a zero transistor peak fails} -body {
    model_fit::peak_error_pct {{0.0 1.0}}
} -returnCodes error -match glob -result {*cannot be compared*}

test resample-line {a line resampled every 1 ns keeps its values} -body {
    set values [measure::resample {0 3e-9 10e-9} {0.0 3.0 10.0} 0 10e-9 1e-9]
    list [llength $values] [near [lindex $values 2] 2.0 1e-9] [near [lindex $values 7] 7.0 1e-9]
} -result {11 1 1}

test resample-outside {resampling past the waveform fails} -body {
    measure::resample {0 3e-9 10e-9} {0.0 3.0 10.0} 0 11e-9 1e-9
} -returnCodes error -match glob -result {*outside the waveform*}

test harness-peaks {the harness's pulse lines give their peaks in order} -body {
    model_fit::harness_peaks "pulse 1 300.0 4.0 70.5\nnoise\npulse 2 2400.0 1.0 17.7\n" 2
} -result {70.5 17.7}

test harness-short {fewer pulse lines than pulses fail} -body {
    model_fit::harness_peaks "pulse 1 300.0 4.0 70.5\n" 2
} -returnCodes error -match glob -result {*printed 1 pulse lines for 2*}

test harness-garbled {a garbled peak fails} -body {
    model_fit::harness_peaks "pulse 1 300.0 4.0 70.5x\n" 1
} -returnCodes error -match glob -result {*has no number*}

test printed-figure {a printed figure is read} -body {
    measure::printed "lin 20 344.9\nlin_err_pct = 1.52\n" lin_err_pct
} -result 1.52

test printed-missing {a figure not printed fails} -body {
    measure::printed "lin 20 344.9\n" lin_err_pct
} -returnCodes error -match glob -result {no single line*}

test printed-twice {a figure printed twice fails} -body {
    measure::printed "tp_code = 4\ntp_code = 5\n" tp_code
} -returnCodes error -match glob -result {no single line*}

test printed-garbled {a figure that is not a number fails} -body {
    measure::printed "noise_sh_mv = nan\n" noise_sh_mv
} -returnCodes error -match glob -result {*has no number*}

test rows-table {a trace's rows are read below its header} -body {
    set path [makeFile "time_ns sh_mv csa_mv\n0 676.9 0\n1 676.8 0.5\n" trace.txt]
    model_fit::read_rows $path 3
} -result {{0 676.9 0} {1 676.8 0.5}}

test rows-garbled {a row with a missing field fails} -body {
    set path [makeFile "0 676.9 0\n1 676.8\n" trace.txt]
    model_fit::read_rows $path 3
} -returnCodes error -match glob -result {*2 fields, not 3*}

test rows-missing {a missing trace fails} -body {
    model_fit::read_rows /nonexistent/trace.txt 3
} -returnCodes error -match glob -result {no table*}

set root [file dirname [file dirname [file normalize [info script]]]]
set folder [file join $root build tests model_fit]
file mkdir $folder

test harness-parameter-reaches {a parameter set by the written defparam reaches the model} -body {
    set program [file join $folder harness_gain.vvp]
    model_fit::build_harness $program {GAIN_MV_FC 10.0 TAIL_PCT 0.0} $root
    set path [makeFile "300 4.0\n" pulses.txt]
    regexp -line {^pulse 1 \S+ \S+ (\S+)$} [exec vvp -n $program +pulses=$path] - height
    expr {abs($height - 40.0) < 0.01}
} -result 1

test harness-parameter-name {a name that is no parameter's fails} -body {
    model_fit::build_harness [file join $folder harness_bad.vvp] {gain 10.0} $root
} -returnCodes error -match glob -result {*not a parameter name*}

test harness-parameter-value {a value that is no number fails} -body {
    model_fit::build_harness [file join $folder harness_bad.vvp] {GAIN_MV_FC nan} $root
} -returnCodes error -match glob -result {*no number*}

test harness-parameter-unknown {a name the model does not have fails to compile} -body {
    model_fit::build_harness [file join $folder harness_bad.vvp] {GAIN_MV 10.0} $root
} -returnCodes error -match glob -result {*GAIN_MV*not found*}

cleanupTests
