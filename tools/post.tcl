# Bench figures from waveform tables

source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc table_path {name} {
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
    return [file join $folder $name]
}

proc supply {} {
    if {![info exists ::env(SIGNOFF_VDD)] || ![string is double -strict $::env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD gives no supply voltage"
    }
    return $::env(SIGNOFF_VDD)
}

proc load {name columns} {
    set table [measure::read_table [table_path $name]]
    set result {}
    foreach column $columns {
        lappend result [measure::column $table $column]
    }
    return $result
}

# Pulse shape of one injected step: charge, peaking, gain, undershoot and tail
proc pulse_figures {times step current sh from to {span 5e-6}} {
    set start [measure::step_time $times $step $from $to]
    set charge [measure::charge_fc $times $current $start]
    if {$charge >= 0} {
        error "the injected charge is not negative ([format %.3g $charge] fC)"
    }
    set shape [measure::shaped_pulse $times $sh $start down $span]
    dict set shape charge_fc $charge
    dict set shape gain_mv_fc [expr {[dict get $shape depth] * 1e3 / abs($charge)}]
    return $shape
}

# Bench pulse: 4 fC step near 0.5 us, 1 fC near 6 us, 20 fC near 7.5 us
proc post_pulse {} {
    puts "post pulse: reading pulse.txt"
    lassign [load pulse.txt {time v(step) i(vcharge) v(xfront.sh)}] t step current sh
    set middle [pulse_figures $t $step $current $sh 0.45e-6 0.55e-6]
    set small [pulse_figures $t $step $current $sh 5.95e-6 6.05e-6 1.3e-6]
    set large [pulse_figures $t $step $current $sh 7.45e-6 7.55e-6 1.3e-6]
    measure::report q4_fc [dict get $middle charge_fc]
    measure::report q1_fc [dict get $small charge_fc]
    measure::report q20_fc [dict get $large charge_fc]
    measure::report tpeak4_ns [expr {[dict get $middle peaking] * 1e9}]
    measure::report tpeak1_ns [expr {[dict get $small peaking] * 1e9}]
    measure::report tpeak20_ns [expr {[dict get $large peaking] * 1e9}]
    measure::report gain_mv_fc [dict get $middle gain_mv_fc]
    measure::report gain1_mv_fc [dict get $small gain_mv_fc]
    measure::report gain20_mv_fc [dict get $large gain_mv_fc]
    measure::report gain20_ratio [expr {[dict get $large gain_mv_fc] / [dict get $middle gain_mv_fc]}]
    measure::report under_pct [dict get $middle undershoot_pct]
    measure::report tail_pct [dict get $middle tail_pct]
    measure::report tail_size_pct [expr {abs([dict get $middle tail_pct])}]
    measure::report baseline_mv [expr {[dict get $middle baseline] * 1e3}]
}

# Integrated output noise of each device from an ASCII raw file of .noise's
# summary plot: a dict from device path to rms volts, and the total
proc noise_parts {path} {
    if {![file readable $path]} {
        error "no noise summary at $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    set first [lsearch -exact $lines "Variables:"]
    set last [lsearch -exact $lines "Values:"]
    if {$first < 0 || $last < $first} {
        error "$path is not an ASCII raw file"
    }
    set values [lrange [regexp -all -inline {\S+} [join [lrange $lines [expr {$last + 1}] end] " "]] 1 end]
    set names {}
    foreach line [lrange $lines [expr {$first + 1}] [expr {$last - 1}]] {
        lappend names [lindex $line 1]
    }
    if {[llength $names] != [llength $values]} {
        error "$path holds [llength $names] names and [llength $values] values"
    }

    # keep each device's total, not its parts (thermal, flicker, gate, body)
    set parts [dict create]
    set total {}
    foreach name $names value $values {
        if {![string is double -strict $value]} {
            error "$path holds $value for $name"
        }
        if {$name eq "v(onoise_total)"} {
            set total $value
        } elseif {[regexp {^v\(onoise_total\.m\.(.+)\.msky130_fd_pr__\w+\)$} $name - device]} {
            dict set parts $device $value
        } elseif {[regexp {^v\(onoise_total_(r.+)\)$} $name - device]
                  && ![regexp {_(thermal|1overf)$} $device]} {
            dict set parts $device $value
        }
    }
    if {$total eq {} || [dict size $parts] == 0} {
        error "$path holds no integrated output noise"
    }
    return [list $total $parts]
}

# Block of a device path in despik_front. The shaper's resistors other than
# its Miller zero (R2a with its added twins, R3a, R7) count as passives.
proc noise_block {device} {
    set path [regsub {^r\.} $device {}]
    set resistor [expr {$path ne $device}]
    switch -regexp -- $path {
        {^xnoise_xfront_xcsa_xrf|^xfront\.xcsa\.xrf} {return rf}
        {^xfront\.xcsa\.xrv|^rvref$}                {return vref}
        {^xnoise_xfront_xcsa_|^xfront\.xcsa\.}       {return csa}
        {^xnoise_xfront_xshaper_}                    {return passives}
        {^xfront\.xshaper\.xrz}                      {return shaper}
        {^xfront\.xshaper\.} {
            return [expr {$resistor ? "passives" : "shaper"}]
        }
        {^xfront\.xbias\.}                           {return bias}
        {^xfront\.x(disc|dac|drv|hitbuf)|^xhitload|^r(vth|d[0-4]|half|en)$} {return disc}
        default                                      {return rig}
    }
}

# ENC of each block alone, scaled from the total so that they add in quadrature to it
proc noise_breakdown {total parts enc} {
    set blocks [dict create]
    foreach block {csa shaper passives rf bias vref disc rig} {
        dict set blocks $block 0.0
    }
    set sum 0.0
    dict for {device value} $parts {
        dict set blocks [noise_block $device] [expr {[dict get $blocks [noise_block $device]] + $value ** 2}]
        set sum [expr {$sum + $value ** 2}]
    }
    if {abs(sqrt($sum) / $total - 1.0) > 0.01} {
        error "the devices' noise adds to [format %.4g [expr {sqrt($sum)}]] V, not the total $total V"
    }
    set result [dict create]
    dict for {block square} $blocks {
        dict set result $block [expr {$enc * sqrt($square) / $total}]
    }
    return $result
}

# Bench noise: output noise over the peak per electron of the same run's 4 fC pulse, and its split by block
proc post_noise {} {
    puts "post noise: reading noise_pulse.txt, noise_parts.raw and the printed output noise"
    lassign [load noise_pulse.txt {time v(step) i(vcharge) v(xfront.sh)}] t step current sh
    # find the deck's one 4 fC step anywhere in its record
    set large [pulse_figures $t $step $current $sh [lindex $t 0] [lindex $t end]]
    set noise_uv [printed_figure noise_sh_uv]
    set enc [measure::enc_electrons [expr {$noise_uv * 1e-6}] [dict get $large gain_mv_fc]]
    measure::report noise_gain_mv_fc [dict get $large gain_mv_fc]
    measure::report enc_e $enc
    lassign [noise_parts [table_path noise_parts.raw]] total parts
    if {abs($total * 1e6 / $noise_uv - 1.0) > 0.001} {
        error "the noise summary holds $total V against the printed $noise_uv uV"
    }
    dict for {block figure} [noise_breakdown $total $parts $enc] {
        measure::report enc_${block}_e $figure
    }
}

# Bench dpulse: HIT's rising edges around the pair at 2.5 us and 2.8 us
proc post_dpulse {} {
    puts "post dpulse: reading dpulse.txt"
    lassign [load dpulse.txt {time v(hit)}] t hit
    set level [expr {0.5 * [supply]}]
    measure::report hits [measure::edges $t $hit $level rise 2.45e-6 3.3e-6]
}

# The phases of the chan deck, from the line it prints
proc timeline {} {
    set path [table_path run.log]
    if {![file readable $path]} {
        error "no log at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines [regexp -all -inline -line {^timeline: (.*)$} $text]
    if {[llength $lines] != 2} {
        error "the log holds no single timeline line"
    }
    set result [lindex $lines 1]
    foreach key {first spacing pre post ramp cal gain count period} {
        if {![dict exists $result $key] || ![string is double -strict [dict get $result $key]]} {
            error "the timeline has no number for $key"
        }
    }
    return $result
}

# Residual offset at the disc input: the mean trip level of a falling and a
# rising threshold ramp, each 'ramp' long from 'start', minus VREF
proc residual_offset {t threshold vref hit high start ramp} {
    set trips {}
    foreach from [list $start [expr {$start + $ramp}]] {
        set window_from [expr {$from + 20e-9}]
        set window_to [expr {$from + $ramp - 20e-9}]
        lappend trips [expr {[measure::trip_level $t $threshold $hit $high $window_from $window_to]
                             - [measure::mean $t $vref $window_from $window_to]}]
    }
    return [list [expr {0.5 * ([lindex $trips 0] + [lindex $trips 1])}] {*}$trips]
}

# Hits of each counting pulse: rising edges from its step to 400 ns after it
proc pulse_hits {t hit level start count spacing} {
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set from [expr {$start + $i * $spacing}]
        lappend result [measure::edges $t $hit $level rise $from [expr {$from + 400e-9}]]
    }
    return $result
}

# Bench chan: calibration length, threshold error before and after trim,
# miscounted pulses and extra HIT edges
proc post_chan {} {
    puts "post chan: reading chan.txt and the timeline"
    set phases [timeline]
    dict with phases {}
    set level [expr {0.5 * [supply]}]
    lassign [load chan.txt {time v(step) i(vcharge) v(xchan.xfront.sh) v(vth_set_out) v(vref) v(hit) v(cal_en) v(cal_done)}] \
        t step current sh threshold vref hit enable done

    # count: 3 pulses of 2.5 fC, 3 of 0.4 fC, 2 of 1.05 fC, 500 ns apart
    set large [pulse_hits $t $hit $level $count 3 500e-9]
    set small [pulse_hits $t $hit $level [expr {$count + 1.5e-6}] 3 500e-9]
    set near [pulse_hits $t $hit $level [expr {$count + 3.0e-6}] 2 500e-9]
    set missed 0
    set false 0
    set extra 0
    foreach hits $large {
        if {$hits == 0} { incr missed }
        if {$hits > 1} { incr extra [expr {$hits - 1}] }
    }
    foreach hits $small {
        incr false $hits
    }
    set near_extra 0
    foreach hits $near {
        if {$hits > 1} { incr near_extra [expr {$hits - 1}] }
    }

    # edges between the pulse windows are false hits too
    set all [measure::edges $t $hit $level rise [expr {$count - 100e-9}] [lindex $t end]]
    set counted [expr {[tcl::mathop::+ {*}$large] + [tcl::mathop::+ {*}$small] + [tcl::mathop::+ {*}$near]}]
    incr false [expr {$all - $counted}]
    measure::report missed $missed
    measure::report false_hits $false
    measure::report miscount [expr {$missed + $false + $extra}]
    measure::report near_extra $near_extra
    measure::report near_hits [tcl::mathop::+ {*}$near]

    # calibration length in clock cycles from the enable to cal_done
    if {[catch {
        set enabled [measure::crossing $t $enable $level rise [expr {$cal - 100e-9}]]
        set finish [measure::crossing $t $done $level rise $enabled]
        measure::report cal_cycles [expr {($finish - $enabled) / $period}]
    } message]} {
        puts "post chan: no calibration length: $message"
    }

    # Gain from the pulse after calibration, on a settled baseline. A channel
    # that does not amplify gives no gain, so the threshold errors are left
    # out and their rows fail as not measured.
    set pulse_at $gain
    set gain {}
    if {[catch {
        set start [measure::step_time $t $step [expr {$pulse_at - 100e-9}] [expr {$pulse_at + 100e-9}]]
        set charge [measure::charge_fc $t $current $start]
        set baseline [measure::mean $t $sh [expr {$start - 300e-9}] [expr {$start - 10e-9}]]
        lassign [measure::extremum $t $sh min $start [expr {$start + 300e-9}]] peak_time peak
        if {!($charge < 0) || !($peak < $baseline)} {
            error "the gain pulse goes the wrong way"
        }
        set gain [expr {($baseline - $peak) / abs($charge)}]
        measure::report gain_mv_fc [expr {$gain * 1e3}]
        measure::report tpeak4_ns [expr {($peak_time - $start) * 1e9}]
    } message]} {
        puts "post chan: no gain: $message"
        set gain {}
    }

    # offset after trim, then before it, each on its own
    foreach {name from} [list offset $post offset_pre $pre] {
        if {[catch {
            lassign [residual_offset $t $threshold $vref $hit [supply] $from $ramp] offset falling rising
            measure::report ${name}_mv [expr {$offset * 1e3}]
            measure::report ${name}_falling_mv [expr {$falling * 1e3}]
            measure::report ${name}_rising_mv [expr {$rising * 1e3}]
            if {$gain ne {}} {
                measure::report [string map {offset err} $name]_fc [expr {$offset / $gain}]
            }
        } message]} {
            puts "post chan: no $name figure: $message"
        }
    }
}

# A figure that the deck printed into its log
proc printed_figure {name} {
    set path [table_path run.log]
    if {![file readable $path]} {
        error "no log at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return [measure::printed $text $name]
}

# Run as a post script; sourced by the tests, it only defines the procedures
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1 || [info procs post_[lindex $argv 0]] eq {}} {
        puts stderr "usage: post.tcl pulse|noise|dpulse|chan"
        exit 2
    }
    if {[catch {post_[lindex $argv 0]} message]} {
        puts stderr "post [lindex $argv 0]: $message"
        exit 1
    }
}
