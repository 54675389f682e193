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

# Pulse shape of one injected step: charge, peaking, gain, undershoot
proc pulse_figures {times step current sh from to} {
    set start [measure::step_time $times $step $from $to]
    set charge [measure::charge_fc $times $current $start]
    if {$charge >= 0} {
        error "the injected charge is not negative ([format %.3g $charge] fC)"
    }
    set shape [measure::shaped_pulse $times $sh $start down]
    dict set shape charge_fc $charge
    dict set shape gain_mv_fc [expr {[dict get $shape depth] * 1e3 / abs($charge)}]
    return $shape
}

# Bench pulse: 4 fC step near 2 us, 1 fC step near 8 us
proc post_pulse {} {
    puts "post pulse: reading pulse.txt"
    lassign [load pulse.txt {time v(step) i(vcharge) v(xfront.sh)}] t step current sh
    set large [pulse_figures $t $step $current $sh 1.9e-6 2.1e-6]
    set small [pulse_figures $t $step $current $sh 7.9e-6 8.1e-6]
    measure::report q4_fc [dict get $large charge_fc]
    measure::report q1_fc [dict get $small charge_fc]
    measure::report tpeak4_ns [expr {[dict get $large peaking] * 1e9}]
    measure::report tpeak1_ns [expr {[dict get $small peaking] * 1e9}]
    measure::report gain_mv_fc [dict get $large gain_mv_fc]
    measure::report gain1_mv_fc [dict get $small gain_mv_fc]
    measure::report under_pct [dict get $large undershoot_pct]
    measure::report baseline_mv [expr {[dict get $large baseline] * 1e3}]
}

# Bench noise: output noise over the peak per electron of the same run's 4 fC pulse
proc post_noise {} {
    puts "post noise: reading noise_pulse.txt and the printed output noise"
    lassign [load noise_pulse.txt {time v(step) i(vcharge) v(xfront.sh)}] t step current sh
    set large [pulse_figures $t $step $current $sh 1.9e-6 2.1e-6]
    set noise_uv [printed_figure noise_sh_uv]
    measure::report noise_gain_mv_fc [dict get $large gain_mv_fc]
    measure::report enc_e [measure::enc_electrons [expr {$noise_uv * 1e-6}] [dict get $large gain_mv_fc]]
}

# Bench dpulse: HIT's rising edges around the pair at 4 us and 4.3 us
proc post_dpulse {} {
    puts "post dpulse: reading dpulse.txt"
    lassign [load dpulse.txt {time v(hit)}] t hit
    set level [expr {0.5 * [supply]}]
    measure::report hits [measure::edges $t $hit $level rise 3.95e-6 4.8e-6]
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
    set values [regexp -all -inline -line "^$name = (\\S+)\$" $text]
    if {[llength $values] != 2 || ![string is double -strict [lindex $values 1]]} {
        error "the log holds no single number for $name"
    }
    return [lindex $values 1]
}

if {[llength $argv] != 1 || [info procs post_[lindex $argv 0]] eq {}} {
    puts stderr "usage: post.tcl pulse|noise|dpulse"
    exit 2
}
if {[catch {post_[lindex $argv 0]} message]} {
    puts stderr "post [lindex $argv 0]: $message"
    exit 1
}
