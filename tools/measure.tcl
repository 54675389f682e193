# Waveform measurements

namespace eval measure {
    namespace export *
    variable electron_fc 1.602176634e-4
}

# Read a table written by ngspice's wrdata with wr_singlescale and wr_vecnames set
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "no table at $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 3} {
        error "$path: too few lines for a waveform"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path line $number: [llength $fields] fields, header has [llength $names]"
        }
        foreach name $names field $fields {
            if {![finite $field]} {
                error "$path line $number: '$field' is not a number"
            }
            dict lappend columns $name $field
        }
    }
    return $columns
}

# A number that is neither NaN nor infinite
proc measure::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    return [expr {$value == $value && abs($value) < 1e300}]
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "no column '$name' in the table (has: [dict keys $table])"
    }
    return [dict get $table $name]
}

# Check that two lists pair up as a waveform
proc measure::check_pair {times values} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "a waveform needs equal time and value lists of two points or more"
    }
}

# Linear interpolation at time t
proc measure::value_at {times values t} {
    check_pair $times $values
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t lies outside the waveform"
    }
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time $times value $values {
        if {$time >= $t} {
            if {$time == $previous_time} {
                return $value
            }
            return [expr {$previous_value + ($value - $previous_value) * ($t - $previous_time) / ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return [lindex $values end]
}

# Trapezoidal integral over a window
proc measure::integral {times values {from -inf} {to inf}} {
    check_pair $times $values
    set sum 0.0
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne {}} {
            set left [expr {max($previous_time, $from)}]
            set right [expr {min($time, $to)}]
            if {$right > $left} {
                set span [expr {$time - $previous_time}]
                set a [expr {$previous_value + ($value - $previous_value) * ($left - $previous_time) / $span}]
                set b [expr {$previous_value + ($value - $previous_value) * ($right - $previous_time) / $span}]
                set sum [expr {$sum + 0.5 * ($a + $b) * ($right - $left)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $sum
}

# Time average over a window
proc measure::mean {times values from to} {
    if {!($to > $from)} {
        error "an average needs a window of positive length"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "window $from to $to lies outside the waveform"
    }
    return [expr {[integral $times $values $from $to] / ($to - $from)}]
}

# First time after 'after' at which the waveform crosses level on a rise or a fall
proc measure::crossing {times values level edge {after -inf}} {
    check_pair $times $values
    if {$edge ni {rise fall}} {
        error "edge must be rise or fall, not '$edge'"
    }
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne {} && $time > $after} {
            set crossed [expr {$edge eq "rise" ? ($previous_value < $level && $value >= $level)
                                              : ($previous_value > $level && $value <= $level)}]
            if {$crossed} {
                set t [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
                if {$t >= $after} {
                    return $t
                }
            }
        }
        set previous_time $time
        set previous_value $value
    }
    error "no $edge through $level after $after"
}

# Count crossings of level in one direction inside a window
proc measure::edges {times values level edge from to} {
    check_pair $times $values
    set count 0
    set previous {}
    foreach time $times value $values {
        if {$time < $from || $time > $to} {
            set previous {}
            continue
        }
        if {$previous ne {}} {
            if {$edge eq "rise" && $previous < $level && $value >= $level} {
                incr count
            } elseif {$edge eq "fall" && $previous > $level && $value <= $level} {
                incr count
            }
        }
        set previous $value
    }
    return $count
}

# Minimum or maximum inside a window, refined by a parabola through its neighbours
proc measure::extremum {times values kind from to} {
    check_pair $times $values
    if {$kind ni {min max}} {
        error "kind must be min or max, not '$kind'"
    }
    set sign [expr {$kind eq "max" ? 1.0 : -1.0}]
    set best {}
    set index -1
    foreach time $times value $values {
        incr index
        if {$time < $from || $time > $to} {
            continue
        }
        if {$best eq {} || $sign * $value > $sign * $best} {
            set best $value
            set at $index
        }
    }
    if {$best eq {}} {
        error "no sample between $from and $to"
    }
    set time [lindex $times $at]
    if {$at > 0 && $at < [llength $times] - 1} {
        set t0 [lindex $times [expr {$at - 1}]]
        set t2 [lindex $times [expr {$at + 1}]]
        set y0 [lindex $values [expr {$at - 1}]]
        set y2 [lindex $values [expr {$at + 1}]]
        set a [expr {(($y2 - $best) / ($t2 - $time) - ($best - $y0) / ($time - $t0)) / ($t2 - $t0)}]
        if {$a * $sign < 0} {
            set b [expr {($best - $y0) / ($time - $t0) - $a * ($time + $t0)}]
            set vertex [expr {-$b / (2.0 * $a)}]
            if {$vertex > $t0 && $vertex < $t2} {
                set c [expr {$best - $a * $time * $time - $b * $time}]
                set time $vertex
                set best [expr {$a * $vertex * $vertex + $b * $vertex + $c}]
            }
        }
    }
    return [list $time $best]
}

# Injected charge in fC from the injection capacitor's current (A) around the step.
# The window's ends move to the nearest time points, because trapezoidal
# integration makes the current ring from point to point and only whole steps
# sum to the charge exactly.
proc measure::charge_fc {times current step_time} {
    set from [nearest_time $times [expr {$step_time - 5e-9}]]
    set to [nearest_time $times [expr {$step_time + 60e-9}]]
    return [expr {[integral $times $current $from $to] * 1e15}]
}

# Time point nearest to t
proc measure::nearest_time {times t} {
    set best [lindex $times 0]
    foreach time $times {
        if {abs($time - $t) < abs($best - $t)} {
            set best $time
        }
    }
    return $best
}

# Time of a step's 50 % point, from its levels at the window's two ends
proc measure::step_time {times step from to} {
    set before [value_at $times $step $from]
    set after [value_at $times $step $to]
    if {$after == $before} {
        error "no step between $from and $to"
    }
    set edge [expr {$after > $before ? "rise" : "fall"}]
    return [crossing $times $step [expr {0.5 * ($before + $after)}] $edge $from]
}

# Shape of a shaped pulse whose peak goes the way 'direction' says (down or up):
# baseline, peak time after the step, depth, undershoot and the signed tail as % of depth.
# The undershoot is the largest excursion past the baseline within 'span' after the peak.
# The tail is the excursion of largest size from 0.3 us after the peak to the window's end,
# positive in the pulse's own direction, so that a pedestal shows.
proc measure::shaped_pulse {times values step_time direction {span 5e-6}} {
    if {$direction ni {down up}} {
        error "direction must be down or up, not '$direction'"
    }
    set baseline [mean $times $values [expr {$step_time - 200e-9}] [expr {$step_time - 10e-9}]]
    set sign [expr {$direction eq "up" ? 1.0 : -1.0}]
    set peak_window [expr {$step_time + 1e-6}]
    lassign [extremum $times $values [expr {$direction eq "up" ? "max" : "min"}] $step_time $peak_window] peak_time peak
    lassign [extremum $times $values [expr {$direction eq "up" ? "min" : "max"}] $step_time $peak_window] other_time other
    set depth [expr {$sign * ($peak - $baseline)}]
    set wrong [expr {-$sign * ($other - $baseline)}]
    if {$depth <= 0 || $wrong > $depth} {
        error "the pulse goes the wrong way: expected $direction from [format %.4g $baseline]"
    }

    # A peak on the window's last sample is a step or a pulse still rising
    if {$peak_time >= [last_sample_before $times $peak_window]} {
        error "the peak lies on its window's edge at [format %.4g $peak_time] s"
    }

    # Undershoot and signed tail up to the window's end
    set window_end [expr {min($peak_time + $span, [lindex $times end])}]
    if {!($window_end > $peak_time + 0.4e-6)} {
        error "the waveform ends too soon after the peak for its tail"
    }
    lassign [extremum $times $values [expr {$direction eq "up" ? "min" : "max"}] $peak_time $window_end] - far
    set under [expr {max(0.0, -$sign * ($far - $baseline)) / $depth * 100.0}]
    lassign [extremum $times $values max [expr {$peak_time + 0.3e-6}] $window_end] - high
    lassign [extremum $times $values min [expr {$peak_time + 0.3e-6}] $window_end] - low
    set above [expr {$sign * ($high - $baseline)}]
    set below [expr {$sign * ($low - $baseline)}]
    set tail [expr {abs($above) >= abs($below) ? $above : $below}]

    # A tail that has not come back by the window's end fails
    set settle [mean $times $values [expr {$window_end - 0.1e-6}] $window_end]
    if {abs($settle - $baseline) > 0.2 * $depth} {
        error "the tail does not return to the baseline within [format %.3g [expr {$window_end - $peak_time}]] s"
    }
    return [dict create baseline $baseline peak_time $peak_time depth $depth \
                peaking [expr {$peak_time - $step_time}] undershoot_pct $under \
                tail_pct [expr {$tail / $depth * 100.0}]]
}

# Time of the last sample at or before t
proc measure::last_sample_before {times t} {
    set result [lindex $times 0]
    foreach time $times {
        if {$time > $t} {
            break
        }
        set result $time
    }
    return $result
}

# Threshold level at which HIT is high half the time while the threshold ramps linearly
proc measure::trip_level {times threshold hit high from to} {
    set half [expr {0.5 * $high}]
    set on 0.0
    set previous_time {}
    foreach time $times value $hit {
        if {$previous_time ne {}} {
            set left [expr {max($previous_time, $from)}]
            set right [expr {min($time, $to)}]
            if {$right > $left && $previous_value > $half} {
                set on [expr {$on + $right - $left}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    set duty [expr {$on / ($to - $from)}]
    if {$duty <= 0.0 || $duty >= 1.0} {
        error "HIT never toggled over the ramp (duty [format %.3f $duty])"
    }
    set start [value_at $times $threshold $from]
    set end [value_at $times $threshold $to]
    set early [value_at $times $hit [expr {$from + 0.05 * ($to - $from)}]]
    set late [value_at $times $hit [expr {$to - 0.05 * ($to - $from)}]]
    if {($early > $half) == ($late > $half)} {
        error "HIT is the same at both ends of the ramp"
    }
    if {$late > $half} {
        return [expr {$start + (1.0 - $duty) * ($end - $start)}]
    }
    return [expr {$start + $duty * ($end - $start)}]
}

# Index of the value nearest a target
proc measure::nearest {values target} {
    if {[llength $values] == 0} {
        error "nothing to choose from"
    }
    set best 0
    set index 0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
        if {abs($value - $target) < abs([lindex $values $best] - $target)} {
            set best $index
        }
        incr index
    }
    return $best
}

# Equivalent noise charge in electrons from output noise and charge gain
proc measure::enc_electrons {noise_v gain_mv_fc} {
    variable electron_fc
    if {!($gain_mv_fc > 0) || !($noise_v >= 0)} {
        error "ENC needs a positive gain and a noise figure"
    }
    return [expr {$noise_v * 1e3 / ($gain_mv_fc * $electron_fc)}]
}

# Values every 'step' from 'from' to 'to' by linear interpolation, in one pass
proc measure::resample {times values from to step} {
    check_pair $times $values
    if {$from < [lindex $times 0] || $to > [lindex $times end] || !($step > 0)} {
        error "resampling from $from to $to lies outside the waveform"
    }
    set result {}
    set index 1
    set count [llength $times]
    for {set n 0} {$from + $n * $step <= $to * (1 + 1e-12)} {incr n} {
        set t [expr {min($from + $n * $step, $to)}]
        while {$index < $count - 1 && [lindex $times $index] < $t} {
            incr index
        }
        set t0 [lindex $times [expr {$index - 1}]]
        set t1 [lindex $times $index]
        set v0 [lindex $values [expr {$index - 1}]]
        set v1 [lindex $values $index]
        lappend result [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
    }
    return $result
}

# The single "NAME = VALUE" line of a log, which must hold a number
proc measure::printed {text name} {
    set values [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $text]
    if {[llength $values] != 2} {
        error "no single line '$name = number' was printed"
    }
    if {![finite [lindex $values 1]]} {
        error "$name has no number: '[lindex $values 1]'"
    }
    return [lindex $values 1]
}

# Print a figure as the sign-off tool reads it
proc measure::report {name value} {
    if {![finite $value]} {
        error "figure $name has no number: '$value'"
    }
    puts [format "%s = %.6g" $name $value]
}
