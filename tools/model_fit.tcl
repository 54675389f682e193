# Channel model fits

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval model_fit {
    namespace export *
}

# Check that a value is a finite number, naming it in the error
proc model_fit::number {name value} {
    if {![measure::finite $value]} {
        error "$name has no number: '$value'"
    }
    return $value
}

# Height of a pulse as the harness reads it: the level just before the step
# minus the lowest point within 'window' after it, and the time of that point
proc model_fit::pulse_peak {times values step_time {window 300e-9}} {
    set before [measure::mean $times $values [expr {$step_time - 20e-9}] [expr {$step_time - 2e-9}]]
    set stop [expr {$step_time + $window}]
    lassign [measure::extremum $times $values min $step_time $stop] peak_time lowest
    lassign [measure::extremum $times $values max $step_time $stop] - highest
    set height [expr {$before - $lowest}]
    if {!($height > 0) || $highest - $before > $height} {
        error "no falling pulse after [format %.4g $step_time] s"
    }
    return [list $height $peak_time]
}

# Gain per fC at the fitting charge and the ratio at the large charge, from
# two pulses of nearby charges. The height over the charge is taken as linear
# in the charge, as the model's A(Q) = G0 Q (1 - kappa Q) has it, so the model
# meets both pulses exactly.
proc model_fit::gain_fit {charge peak big_charge big_peak {fit_at 4.0} {big_at 20.0}} {
    foreach name {charge peak big_charge big_peak fit_at big_at} {
        number "the gain fit's $name" [set $name]
    }
    if {!($charge > 0) || !($big_charge > $charge) || !($peak > 0) || !($big_peak > 0)} {
        error "the gain fit needs positive peaks at two charges, the larger second"
    }
    set slope [expr {($big_peak / $big_charge - $peak / $charge) / ($big_charge - $charge)}]
    set gain [expr {$peak / $charge + $slope * ($fit_at - $charge)}]
    set big_gain [expr {$peak / $charge + $slope * ($big_at - $charge)}]
    if {!($gain > 0) || !($big_gain > 0)} {
        error "the gain fit gives no positive gain"
    }
    return [list $gain [expr {$big_gain / $gain}]]
}

# Signed mean excursion from 'from' to 'to' after the step, in % of the pulse
# height, positive in the pulse's own (falling) direction
proc model_fit::tail_pct {times values step_time baseline height {from 1.0e-6} {to 2.0e-6}} {
    if {!($height > 0)} {
        error "the tail needs a positive pulse height"
    }
    set level [measure::mean $times $values [expr {$step_time + $from}] [expr {$step_time + $to}]]
    return [expr {($baseline - $level) / $height * 100.0}]
}

# Step height and decay time of an output that jumps at 'start' and decays
# back to 'rest'. The decay time is the area under the excursion over the step
# height, so it equals Rf Cf however the start of the decay is delayed. The
# area beyond 'stop' is taken from the log slope over the last 'span'.
proc model_fit::decay_time {times values rest start stop {span 0.5e-6}} {
    if {!($stop - $span > $start + 0.3e-6)} {
        error "the decay window is too short"
    }
    set excursion {}
    foreach value $values {
        lappend excursion [expr {$value - $rest}]
    }

    # largest sample, since a parabola through a sharp step's corner overshoots
    set height 0.0
    set sign 1.0
    foreach time $times value $excursion {
        if {$time >= $start && $time <= $start + 0.3e-6 && abs($value) > $height} {
            set height [expr {abs($value)}]
            set sign [expr {$value < 0 ? -1.0 : 1.0}]
        }
    }
    if {!($height > 0)} {
        error "no step after [format %.4g $start] s"
    }

    set late [expr {$sign * [measure::value_at $times $excursion [expr {$stop - $span}]]}]
    set end [expr {$sign * [measure::value_at $times $excursion $stop]}]
    if {!($end > 0) || !($late > $end) || $end > 0.8 * $height} {
        error "the output does not decay towards its rest level by [format %.4g $stop] s"
    }
    set remainder [expr {$end * $span / log($late / $end)}]
    set area [expr {$sign * [measure::integral $times $excursion $start $stop] + $remainder}]
    return [list $height [expr {$area / $height}]]
}

# Margin at HIT's first rise after 'from' and at its next fall, both before 'to'
proc model_fit::trip_points {times margin hit level from to} {
    set rise [measure::crossing $times $hit $level rise $from]
    set fall [measure::crossing $times $hit $level fall $rise]
    if {$fall > $to} {
        error "HIT does not release before [format %.4g $to] s"
    }
    return [list [measure::value_at $times $margin $rise] [measure::value_at $times $margin $fall]]
}

# Margin at HIT's first rise between 'from' and 'to'
proc model_fit::trip_point {times margin hit level from to} {
    set rise [measure::crossing $times $hit $level rise $from]
    if {$rise > $to} {
        error "HIT does not assert between [format %.4g $from] and [format %.4g $to] s"
    }
    return [measure::value_at $times $margin $rise]
}

# Trim step from the trip points at codes 0 and 31; code 0 trips highest
proc model_fit::trim_lsb {trip_first trip_last} {
    number "the trip point at code 0" $trip_first
    number "the trip point at code 31" $trip_last
    set lsb [expr {($trip_first - $trip_last) / 31.0}]
    if {!($lsb > 0)} {
        error "the trim step has the wrong sign ([format %.4g $lsb] V)"
    }
    return $lsb
}

# HIT's delay after the margin falls through the trip level past 'after'
proc model_fit::delay {times margin hit trip level after} {
    set cross [measure::crossing $times $margin $trip fall $after]
    if {[measure::value_at $times $hit $cross] > $level} {
        error "HIT is already high when the margin crosses the trip level"
    }
    return [expr {[measure::crossing $times $hit $level rise $cross] - $cross}]
}

# Worst |model / transistor - 1| in %, over pairs of transistor and model figures
proc model_fit::peak_error_pct {pairs} {
    if {[llength $pairs] == 0} {
        error "no peaks to compare"
    }
    set worst 0.0
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "'$pair' is not a transistor and model pair"
        }
        lassign $pair transistor model
        number "a transistor peak" $transistor
        number "a model peak" $model
        if {!($transistor > 0)} {
            error "a transistor peak of $transistor cannot be compared"
        }
        set worst [expr {max($worst, abs($model / $transistor - 1.0) * 100.0)}]
    }
    return $worst
}

# Lines "pulse INDEX TIME_NS CHARGE_FC PEAK_MV" of the harness, as a list of peaks
proc model_fit::harness_peaks {text count} {
    set peaks {}
    foreach {- index time charge peak} [regexp -all -inline -line {^pulse\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $text] {
        lappend peaks [number "the model peak of pulse $index" $peak]
    }
    if {[llength $peaks] != $count} {
        error "the harness printed [llength $peaks] pulse lines for $count pulses"
    }
    return $peaks
}

# Rows of a whitespace table with a header line, as a list of number lists
proc model_fit::read_rows {path columns} {
    if {![file readable $path]} {
        error "no table at $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || ![string is double -strict [lindex $fields 0]]} {
            continue
        }
        if {[llength $fields] != $columns} {
            error "$path line $number: [llength $fields] fields, not $columns"
        }
        foreach field $fields {
            number "$path line $number" $field
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "$path holds no table"
    }
    return $rows
}

# Times after the step at which a falling pulse crosses half its height, first
# on the way down and then on the way back, from the same level and lowest point
# as pulse_peak
proc model_fit::half_times {times values step_time {window 300e-9}} {
    measure::check_pair $times $values
    foreach value $values {
        number "a pulse sample" $value
    }
    lassign [pulse_peak $times $values $step_time $window] height peak_time
    set before [measure::mean $times $values [expr {$step_time - 20e-9}] [expr {$step_time - 2e-9}]]
    set level [expr {$before - 0.5 * $height}]

    set rise [measure::crossing $times $values $level fall $step_time]
    if {$rise > $peak_time} {
        error "the pulse after [format %.4g $step_time] s reaches half its height only after its peak"
    }
    if {[catch {measure::crossing $times $values $level rise $peak_time} fall] || $fall > $step_time + $window} {
        error "the pulse after [format %.4g $step_time] s is still above half its height [format %.4g $window] s later"
    }
    return [list [expr {$rise - $step_time}] [expr {$fall - $step_time}]]
}

# Compile the model's harness with its parameters, set by defparam from a second top module
proc model_fit::build_harness {program parameters root} {
    set lines [list "// Model parameters of one run, written by tools/model_fit.tcl" "module despik_channel_parameters;"]
    dict for {name value} $parameters {
        if {![regexp {^[A-Z][A-Z0-9_]*$} $name]} {
            error "'$name' is not a parameter name"
        }
        lappend lines "  defparam despik_channel_tb.channel.$name = [number $name $value];"
    }
    lappend lines "endmodule"
    set source [file rootname $program]_parameters.sv
    set handle [open $source w]
    puts $handle [join $lines "\n"]
    close $handle
    exec -ignorestderr iverilog -g2012 -o $program [file join $root model despik_channel.sv] \
        [file join $root verif despik_channel_tb.sv] $source 2>@1
    return $program
}
