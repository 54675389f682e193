# Channel model bench

set tools [file dirname [file normalize [info script]]]
source [file join $tools model_fit.tcl]
set root [file dirname $tools]
set benches [file join $root benches]

# Pulses of benches/model_pulse.sp: step time, nominal charge and role
set schedule {
    {0.3e-6  4 fit}
    {2.4e-6  1 compare}
    {3.2e-6 10 compare}
    {6.2e-6 20 fit}
}

# Charges of the model's gain and compression fit
set fit_charge 4.0
set big_charge 20.0

# Model parameters in the order of the model's own list
set parameter_names {
    BASELINE_MV GAIN_MV_FC Q_FIT_FC GAIN20_RATIO Q_BIG_FC TPEAK_NS RISE50_NS FALL50_NS TP_CODE TAU_F_NS CSA_MV_FC
    TAIL_PCT VOFF_MV LSB_MV HYST_MV HOFF_MV DELAY10_NS DELAY40_NS NOISE_MV_RMS
}

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        error "$name is not set"
    }
    return $::env($name)
}

proc folder_path {name} {
    return [file join [setting SIGNOFF_DIR] $name]
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Copy a deck into the run folder behind the sign-off's header and netlist, with
# its own relative includes made absolute and any extra lines after the netlist
proc prepare_deck {name {extra {}}} {
    set lines [split [read_text [file join $::benches $name]] "\n"]
    set result [list [lindex $lines 0] \
                    ".include \"[setting SIGNOFF_HEADER]\"" \
                    ".include \"[setting SIGNOFF_NETLIST]\"" {*}$extra]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?\s*$} $line - path] && [file pathtype $path] eq "relative"} {
            set line ".include \"[file normalize [file join $::benches $path]]\""
        }
        lappend result $line
    }
    set path [folder_path $name]
    write_text $path [join $result "\n"]
    return $path
}

# Run one deck in the run folder; its log stays there, out of the printed figures
proc simulate {name {extra {}}} {
    set deck [prepare_deck $name $extra]
    set log [folder_path [file rootname $name].log]
    puts "model bench: simulating $name"
    set begin [clock milliseconds]
    set failed [catch {
        exec -ignorestderr ngspice -b $deck > $log 2>@1
    } message]
    set text [read_text $log]
    puts "model bench: $name took [format %.1f [expr {([clock milliseconds] - $begin) * 1e-3}]] s"

    # ngspice often exits 0 after an error, so the log is read as well
    set broken [regexp -nocase -line {^.*(^\s*error\M|^\s*fatal\M|timestep too small|simulation\(s\) aborted|simulation interrupted).*$} $text line]
    if {$failed || $broken} {
        set reason [expr {$broken ? "its log says: [string trim $line]" : "ngspice failed"}]
        error "the simulation of $name failed, $reason (see [file tail $log])"
    }
    return $text
}

# Step time, charge, height and peak time of every pulse
proc pulse_table {times step current sh} {
    set result {}
    foreach entry $::schedule {
        lassign $entry at nominal role
        set start [measure::step_time $times $step [expr {$at - 50e-9}] [expr {$at + 50e-9}]]
        set charge [expr {-[measure::charge_fc $times $current $start]}]
        if {abs($charge / $nominal - 1.0) > 0.3} {
            error "the pulse at [format %.3g $at] s injects [format %.4g $charge] fC, not about $nominal fC"
        }
        lassign [model_fit::pulse_peak $times $sh $start] height peak_time
        lappend result [dict create start $start charge $charge height $height peak_time $peak_time \
                            nominal $nominal role $role]
    }
    return $result
}

# Pulse run: tp search, then the four pulses
proc pulse_parameters {} {
    set text [simulate model_pulse.sp]
    set tp_code [measure::printed $text tp_code]
    set table [measure::read_table [folder_path model_pulse.txt]]
    foreach name {time v(step) i(vcharge) v(xfront.sh) v(xfront.csa_out)} {
        lappend columns [measure::column $table $name]
    }
    lassign $columns times step current sh csa
    set pulses [pulse_table $times $step $current $sh]
    lassign $pulses fit - - big
    set start [dict get $fit start]
    set next [dict get [lindex $pulses 1] start]

    set baseline [measure::mean $times $sh [expr {$start - 200e-9}] [expr {$start - 10e-9}]]
    # the corner's injection capacitor moves the charges off 4 and 20 fC
    lassign [model_fit::gain_fit [dict get $fit charge] [dict get $fit height] \
                 [dict get $big charge] [dict get $big height] $::fit_charge $::big_charge] gain ratio
    lassign [model_fit::half_times $times $sh $start] rise50 fall50
    set rest [measure::mean $times $csa [expr {$start - 200e-9}] [expr {$start - 10e-9}]]
    lassign [model_fit::decay_time $times $csa $rest $start [expr {$next - 50e-9}]] csa_step tau_f

    set parameters [dict create \
        BASELINE_MV [expr {$baseline * 1e3}] \
        GAIN_MV_FC [expr {$gain * 1e3}] \
        Q_FIT_FC $::fit_charge \
        GAIN20_RATIO $ratio \
        Q_BIG_FC $::big_charge \
        TPEAK_NS [expr {([dict get $fit peak_time] - $start) * 1e9}] \
        RISE50_NS [expr {$rise50 * 1e9}] \
        FALL50_NS [expr {$fall50 * 1e9}] \
        TP_CODE [expr {int($tp_code)}] \
        TAU_F_NS [expr {$tau_f * 1e9}] \
        CSA_MV_FC [expr {$csa_step * 1e3 / [dict get $fit charge]}] \
        TAIL_PCT [model_fit::tail_pct $times $sh $start $baseline [dict get $fit height]]]
    return [list $parameters $pulses $times $sh $baseline]
}

# Disc run: trip points with the trim off, on at codes 0 and 31, and the delays
proc disc_parameters {} {
    simulate model_disc.sp
    set table [measure::read_table [folder_path model_disc.txt]]
    set times [measure::column $table time]
    set margin [measure::column $table margin]
    set hit [measure::column $table v(hit)]
    set level [expr {0.5 * [setting SIGNOFF_VDD]}]

    # windows of benches/model_disc.sp
    lassign [model_fit::trip_points $times $margin $hit $level 0.3e-6 4.4e-6] trip_off release_off
    lassign [model_fit::trip_points $times $margin $hit $level 4.6e-6 8.7e-6] trip_on release_on
    set trip_first [model_fit::trip_point $times $margin $hit $level 9.1e-6 10.85e-6]
    set trip_last [model_fit::trip_point $times $margin $hit $level 11.1e-6 12.85e-6]

    set table [measure::read_table [folder_path model_delay.txt]]
    set times [measure::column $table time]
    set margin [measure::column $table margin]
    set hit [measure::column $table v(hit)]
    set delay10 [model_fit::delay $times $margin $hit $trip_on $level 10e-9]
    set delay40 [model_fit::delay $times $margin $hit $trip_on $level 100e-9]

    return [dict create \
        VOFF_MV [expr {$trip_off * 1e3}] \
        LSB_MV [expr {[model_fit::trim_lsb $trip_first $trip_last] * 1e3}] \
        HYST_MV [expr {($release_on - $trip_on) * 1e3}] \
        HOFF_MV [expr {($release_off - $trip_off) * 1e3}] \
        DELAY10_NS [expr {$delay10 * 1e9}] \
        DELAY40_NS [expr {$delay40 * 1e9}]]
}

# Noise run at SH with the pulse run's tp code
proc noise_parameters {tp_code} {
    set text [simulate model_noise.sp [list ".param tp=$tp_code"]]
    return [dict create NOISE_MV_RMS [measure::printed $text noise_sh_mv]]
}

# Compile the harness with every parameter. The transistor runs are silent, so
# the model that they are compared with is silent too; the noise figure stays
# in model_params.txt.
proc build_harness {parameters} {
    dict set parameters NOISE_MV_RMS 0.0
    puts "model bench: compiling the model harness"
    if {[catch {model_fit::build_harness [folder_path model_tb.vvp] $parameters $::root} message]} {
        error "the model harness does not compile: $message"
    }
    return [folder_path model_tb.vvp]
}

proc run_harness {program arguments} {
    if {[catch {exec vvp -n $program {*}$arguments 2>@1} text]} {
        error "the model harness failed: [string trim $text]"
    }
    if {[regexp -nocase -line {^.*(error|fatal).*$} $text line]} {
        error "the model harness reports: $line"
    }
    return $text
}

# Check every parameter and write them in the model's own form
proc write_parameters {parameters} {
    set lines {}
    foreach name $::parameter_names {
        if {![dict exists $parameters $name]} {
            error "no figure for the parameter $name"
        }
        set value [model_fit::number $name [dict get $parameters $name]]
        dict set parameters $name [format [expr {$name eq "TP_CODE" ? "%d" : "%.6g"}] $value]
        lappend lines "$name = [dict get $parameters $name]"
    }
    write_text [folder_path model_params.txt] "[join $lines \n]\n"
    return $parameters
}

# Peaks of the transistor run and the model side by side; returns the compared pairs
proc write_peaks {pulses model_peaks} {
    set lines [list "charge_fc transistor_mv model_mv error_pct role"]
    set compared {}
    foreach pulse $pulses model $model_peaks {
        set transistor [expr {[dict get $pulse height] * 1e3}]
        lappend lines [format "%.4f %.4f %.4f %.3f %s" [dict get $pulse charge] $transistor $model \
                           [expr {($model / $transistor - 1.0) * 100.0}] [dict get $pulse role]]
        if {[dict get $pulse role] eq "compare"} {
            lappend compared [list $transistor $model]
        }
    }
    write_text [folder_path model_peaks.txt] "[join $lines \n]\n"
    return $compared
}

# SH below its baseline every 1 ns, transistors and model, over the time both cover
proc write_wave {times sh baseline model_baseline} {
    set rows [model_fit::read_rows [folder_path model_trace.txt] 3]
    set end [expr {floor(min([lindex $times end] * 1e9, [lindex $rows end 0]))}]
    set transistor [measure::resample $times $sh 0.0 [expr {$end * 1e-9}] 1e-9]
    set lines [list "time_ns transistor_mv model_mv"]
    foreach row [lrange $rows 0 [expr {int($end)}]] level $transistor {
        lassign $row time model
        if {$model eq {} || abs($time - [llength $lines] + 1) > 1e-6} {
            error "the model trace is not on a 1 ns grid from 0 ns"
        }
        lappend lines [format "%d %.4f %.4f" [expr {round($time)}] [expr {($baseline - $level) * 1e3}] \
                           [expr {$model_baseline - $model}]]
    }
    write_text [folder_path model_wave.txt] "[join $lines \n]\n"
}

proc main {} {
    cd [setting SIGNOFF_DIR]

    # block runs at the corner
    lassign [pulse_parameters] parameters pulses times sh baseline
    set parameters [dict merge $parameters [noise_parameters [dict get $parameters TP_CODE]]]
    set parameters [dict merge $parameters [disc_parameters]]
    set parameters [write_parameters $parameters]

    # the model driven with the transistor run's steps and charges
    set program [build_harness $parameters]
    set lines {}
    foreach pulse $pulses {
        lappend lines [format "%.4f %.5f" [expr {[dict get $pulse start] * 1e9}] [dict get $pulse charge]]
    }
    write_text [folder_path model_pulses.txt] "[join $lines \n]\n"
    puts "model bench: running the model on the transistor run's pulses"
    set text [run_harness $program [list +pulses=[folder_path model_pulses.txt] +trace=[folder_path model_trace.txt]]]
    set compared [write_peaks $pulses [model_fit::harness_peaks $text [llength $pulses]]]
    write_wave $times $sh $baseline [dict get $parameters BASELINE_MV]
    puts "model bench: running the model's linearity sweep"
    set linearity [measure::printed [run_harness $program +linearity] lin_err_pct]

    # figures
    puts "peak_err_pct = [format %.4g [model_fit::peak_error_pct $compared]] % model against transistors at 1 and 10 fC"
    puts "lin_err_pct = [format %.4g $linearity] % on the model, 1 to 20 fC"
    set sources {
        BASELINE_MV "mV pulse run" GAIN_MV_FC "mV/fC pulse run, at 4 fC" Q_FIT_FC "fC fixed"
        GAIN20_RATIO "pulse run, at 20 fC" Q_BIG_FC "fC fixed" TPEAK_NS "ns pulse run, 4 fC"
        RISE50_NS "ns pulse run, half height on the rise at 4 fC"
        FALL50_NS "ns pulse run, half height on the fall at 4 fC"
        TP_CODE "pulse run, tp search" TAU_F_NS "ns pulse run, csa_out at 4 fC"
        CSA_MV_FC "mV/fC pulse run, csa_out at 4 fC" TAIL_PCT "% pulse run, 1.0 to 2.0 us after 4 fC"
        VOFF_MV "mV disc run, trim off" LSB_MV "mV disc run, codes 0 and 31" HYST_MV "mV disc run"
        HOFF_MV "mV disc run" DELAY10_NS "ns disc run" DELAY40_NS "ns disc run"
        NOISE_MV_RMS "mV noise run at SH"
    }
    foreach name $::parameter_names {
        puts "[string tolower $name] = [dict get $parameters $name] [dict get $sources $name]"
    }
}

if {[catch main message]} {
    puts stderr "model bench: $message"
    exit 1
}
