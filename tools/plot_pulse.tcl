# Pulse-shape picture

# Usage: tclsh tools/plot_pulse.tcl PULSE_FOLDER PICTURE
# Draws SH after the 1, 4 and 20 fC steps of the pulse testbench, per fC of
# charge, with one panel for each corner found under PULSE_FOLDER.

set tools [file dirname [file normalize [info script]]]
source [file join $tools measure.tcl]
source [file join $tools plot_svg.tcl]

proc corner_tables {folder corners} {
    set found {}
    foreach corner $corners {
        set path [file join $folder $corner pulse.txt]
        if {![file readable $path]} {
            error "no pulse.txt at $path"
        }
        lappend found $corner $path
    }
    return $found
}

# SH below its baseline per fC after one step, in ns from the step
proc pulse_window {t step current sh from to} {
    set start [measure::step_time $t $step $from $to]
    set charge [expr {abs([measure::charge_fc $t $current $start])}]
    set base [measure::mean $t $sh [expr {$start - 200e-9}] [expr {$start - 10e-9}]]
    set xs {}
    set ys {}
    foreach time $t value $sh {
        if {$time >= $start - 20e-9 && $time <= $start + 400e-9} {
            lappend xs [format %.2f [expr {($time - $start) * 1e9}]]
            lappend ys [format %.4f [expr {($base - $value) * 1e3 / $charge}]]
        }
    }
    return [list $xs $ys]
}

proc pulse_picture {folder corners picture} {
    set panels {}
    foreach {corner path} [corner_tables $folder $corners] {
        set table [measure::read_table $path]
        set t [measure::column $table time]
        set step [measure::column $table v(step)]
        set current [measure::column $table i(vcharge)]
        set sh [measure::column $table v(xfront.sh)]
        set series {}
        foreach {label from to dash} {"1 fC" 5.95e-6 6.05e-6 "6,3" "4 fC" 0.45e-6 0.55e-6 "" "20 fC" 7.45e-6 7.55e-6 "2,2"} {
            lassign [pulse_window $t $step $current $sh $from $to] xs ys
            set one [dict create x $xs y $ys label $label]
            if {$dash ne ""} {
                dict set one dash $dash
            }
            lappend series $one
        }
        lappend panels [dict create title "SH at $corner" xlabel "time from the step (ns)" \
                            ylabel "SH below baseline (mV/fC)" xrange {-20 400} series $series]
    }
    set size [plot::chart $picture 1100 360 [llength $panels] $panels]
    puts "plot_pulse: $picture ($size bytes) from [llength $panels] corners under $folder"
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {$argc != 2} {
        puts stderr "usage: tclsh tools/plot_pulse.tcl PULSE_FOLDER PICTURE"
        exit 2
    }
    if {[catch {pulse_picture [lindex $argv 0] {tt ss_cold ff_hot} [lindex $argv 1]} message]} {
        puts stderr "plot_pulse: $message"
        exit 1
    }
}
