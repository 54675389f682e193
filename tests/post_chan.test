# Whole-channel figures from a synthetic record of known answer

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set post_script [file join $root tools post.tcl]
source $post_script

set timeline {first 1e-6 spacing 0.5e-6 pre 5e-6 ramp 2e-6 cal 9.2e-6 gain 11.2e-6 post 11.8e-6 count 16.2e-6 period 20e-9}

# CR-RC of 50 ns peaking time and unit peak
proc unit_pulse {t start} {
    set x [expr {($t - $start) / 50e-9}]
    return [expr {$x > 0 ? $x * exp(1.0 - $x) : 0.0}]
}

# Write chan.txt and run.log for a channel of 20 mV/fC whose disc input offset
# is 'before' until cal_done and 'after' from then on; 'charges' lists the
# eight counting pulses in fC, 'glitch' drops HIT for 2 ns at the peak of
# the first 1.05 fC pulse, and HIT follows its input 'delay' late
proc write_record {folder before after charges {glitch 1} {with_timeline 1} {delay 0.0}} {
    global timeline
    dict with timeline {}
    set vref 0.675
    set mv_per_fc 0.020
    set high 1.8
    set searches {}
    for {set k 0} {$k < 8} {incr k} {
        lappend searches [expr {$first + $k * $spacing}] 4.0
    }
    lappend searches $gain 4.0
    set counting {}
    set k 0
    foreach charge $charges {
        lappend counting [expr {$count + $k * 0.5e-6}] $charge
        incr k
    }
    set done_at [expr {$cal + 80 * $period}]
    set glitch_at [expr {$count + 3.0e-6 + 50e-9}]

    set out [open [file join $folder chan.txt] w]
    puts $out "time v(step) i(vcharge) v(xchan.xfront.sh) v(vth_set_out) v(vref) v(hit) v(cal_en) v(cal_done)"
    set history {}
    for {set n 0} {$n <= 20600} {incr n} {
        set t [expr {$n * 1e-9}]

        # injected steps, 1 ns edges, and the charge that each carries
        set step 0.0
        set current 0.0
        set sh $vref
        foreach {start charge} [concat $searches $counting] {
            set share [expr {min(1.0, max(0.0, ($t - $start) / 1e-9))}]
            set step [expr {$step - 0.0175 * $charge * $share}]
            if {$t > $start + 0.5e-9 && $t <= $start + 1.5e-9} {
                set current [expr {$current - $charge * 1e-15 / 1e-9}]
            }
            set sh [expr {$sh - $mv_per_fc * $charge * [unit_pulse $t $start]}]
        }

        # threshold: reference, a falling and a rising ramp twice, then 1 fC below the reference
        set threshold $vref
        foreach {from span} [list $pre 0.045 $post 0.015] {
            if {$t >= $from && $t <= $from + $ramp} {
                set threshold [expr {$vref + $span - 2 * $span * ($t - $from) / $ramp}]
            } elseif {$t > $from + $ramp && $t <= $from + 2 * $ramp} {
                set threshold [expr {$vref - $span + 2 * $span * ($t - $from - $ramp) / $ramp}]
            }
        }
        if {$t >= $count - 100e-9} {
            set threshold [expr {$vref - $mv_per_fc}]
        }

        set enable [expr {$t >= $cal ? $high : 0.0}]
        set done [expr {$t >= $done_at ? $high : 0.0}]
        set offset [expr {$t >= $done_at ? $after : $before}]
        lappend history [expr {$sh < $threshold - $offset ? $high : 0.0}]
        set late [expr {$n - int(round($delay / 1e-9))}]
        set hit [expr {$late >= 0 ? [lindex $history $late] : 0.0}]
        if {$glitch && abs($t - $glitch_at) < 1e-9} {
            set hit 0.0
        }
        puts $out "$t $step $current $sh $threshold $vref $hit $enable $done"
    }
    close $out

    set log [open [file join $folder run.log] w]
    puts $log "tp search: code 2, peaking 50 ns"
    puts $log "tp_code = 2"
    if {$with_timeline} {
        puts $log "timeline: [join $timeline { }]"
    }
    close $log
}

# Run the chan post script on a record and return its figures as a dict
proc chan_figures {folder} {
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.8
    set output [exec tclsh $::post_script chan 2>@1]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc scratch {} {
    set folder [file join $::root build tests chan_[pid]_[incr ::scratch_count]]
    file mkdir $folder
    return $folder
}
set scratch_count 0

test chan-figures {calibration length, offsets before and after trim, clean count} -body {
    set folder [scratch]
    write_record $folder 0.012 -0.002 {2.5 2.5 2.5 0.4 0.4 0.4 1.05 1.05} 0
    set f [chan_figures $folder]
    file delete -force $folder
    list [near [dict get $f gain_mv_fc] 20.0 0.4] \
         [near [dict get $f tpeak4_ns] 50.0 1.0] \
         [near [dict get $f cal_cycles] 80 0.2] \
         [near [dict get $f err_pre_fc] 0.6 0.02] \
         [near [dict get $f err_fc] -0.1 0.02] \
         [dict get $f miscount] [dict get $f near_extra] [dict get $f near_hits]
} -result {1 1 1 1 1 0 0 2}

test chan-miss-and-false {a missing large pulse and a hitting small one are both miscounts} -body {
    set folder [scratch]
    write_record $folder 0.012 -0.002 {2.5 0.0 2.5 0.4 1.6 0.4 1.05 1.05} 0
    set f [chan_figures $folder]
    file delete -force $folder
    list [dict get $f missed] [dict get $f false_hits] [dict get $f miscount]
} -result {1 1 2}

test chan-double-edge {a pulse just above threshold that breaks up counts one extra edge} -body {
    set folder [scratch]
    write_record $folder -0.012 0.0005 {2.5 2.5 2.5 0.4 0.4 0.4 1.05 1.05} 1
    set f [chan_figures $folder]
    file delete -force $folder
    list [near [dict get $f err_pre_fc] -0.6 0.02] [near [dict get $f err_fc] 0.025 0.01] \
         [dict get $f near_extra] [dict get $f miscount]
} -result {1 1 1 0}

test chan-delayed-hit {a late HIT moves the falling and rising trips apart, not their mean} -body {
    set folder [scratch]
    write_record $folder 0.012 -0.002 {2.5 2.5 2.5 0.4 0.4 0.4 1.05 1.05} 0 1 20e-9
    set f [chan_figures $folder]
    file delete -force $folder
    list [near [dict get $f offset_falling_mv] -2.3 0.05] [near [dict get $f offset_rising_mv] -1.7 0.05] \
         [near [dict get $f offset_mv] -2.0 0.02] [near [dict get $f err_fc] -0.1 0.002]
} -result {1 1 1 1}

test chan-pre-ramp-fails {an untrimmed offset beyond the ramp drops err_pre_fc, not err_fc} -body {
    set folder [scratch]
    write_record $folder 0.060 0.001 {2.5 2.5 2.5 0.4 0.4 0.4 1.05 1.05} 0
    set f [chan_figures $folder]
    file delete -force $folder
    list [dict exists $f err_pre_fc] [near [dict get $f err_fc] 0.05 0.005]
} -result {0 1}

test chan-no-timeline {a log without the timeline fails with a message} -body {
    set folder [scratch]
    write_record $folder 0.0 0.0 {2.5 2.5 2.5 0.4 0.4 0.4 1.05 1.05} 0 0
    set code [catch {chan_figures $folder} message]
    file delete -force $folder
    list $code [string match *timeline* $message]
} -result {1 1}

test chan-garbled-table {a table without the hit column fails with a message} -body {
    set folder [scratch]
    write_record $folder 0.0 0.0 {2.5 2.5 2.5 0.4 0.4 0.4 1.05 1.05} 0
    set path [file join $folder chan.txt]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [string map {v(hit) v(other)} $text]
    close $handle
    set code [catch {chan_figures $folder} message]
    file delete -force $folder
    list $code [string match *v(hit)* $message]
} -result {1 1}

cleanupTests
