# Pulse-shape picture

# Usage: tclsh tools/plot_pulse.tcl RUN_FOLDER PICTURE
# Draws SH and the preamplifier output after the 4 fC and 1 fC steps of the
# pulse testbench at each corner found under RUN_FOLDER.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc corner_tables {folder} {
    set found {}
    foreach path [lsort [glob -nocomplain [file join $folder * pulse.txt]]] {
        lappend found [file tail [file dirname $path]] $path
    }
    if {[llength $found] == 0} {
        error "no pulse.txt under $folder"
    }
    return $found
}

# Write the window after one step, in ns from the step and mV from the baseline
proc write_window {out t step sh csa from to} {
    set start [measure::step_time $t $step $from $to]
    set base_sh [measure::mean $t $sh [expr {$start - 200e-9}] [expr {$start - 10e-9}]]
    set base_csa [measure::mean $t $csa [expr {$start - 200e-9}] [expr {$start - 10e-9}]]
    foreach time $t value $sh output $csa {
        if {$time >= $start - 50e-9 && $time <= $start + 600e-9} {
            puts $out "[expr {($time - $start) * 1e9}] [expr {($value - $base_sh) * 1e3}] [expr {($output - $base_csa) * 1e3}]"
        }
    }
    puts $out "\n"
}

proc plot {folder picture} {
    set data [file join [file dirname $picture] pulse_plot.dat]
    set out [open $data w]
    set names {}
    foreach {corner path} [corner_tables $folder] {
        set table [measure::read_table $path]
        set t [measure::column $table time]
        set step [measure::column $table v(step)]
        set sh [measure::column $table v(xfront.sh)]
        set csa [measure::column $table v(xfront.csa_out)]
        write_window $out $t $step $sh $csa 1.9e-6 2.1e-6
        write_window $out $t $step $sh $csa 7.9e-6 8.1e-6
        lappend names $corner
    }
    close $out

    set curves {}
    set index 0
    foreach corner $names {
        set colour [expr {$index / 2 + 1}]
        lappend curves "'$data' index $index using 1:2 with lines lw 1.5 lc $colour title '$corner, 4 fC'"
        lappend curves "'$data' index [expr {$index + 1}] using 1:2 with lines lw 1.5 lc $colour dt 2 title '$corner, 1 fC'"
        incr index 2
    }
    set script [file join [file dirname $picture] pulse_plot.gp]
    set handle [open $script w]
    puts $handle "set terminal pngcairo size 800,500 font 'sans,10' noenhanced
set output '$picture'
set grid
set xlabel 'time from the step (ns)'
set ylabel 'SH - baseline (mV)'
set title 'Shaper output at the chosen tp code'
plot [join $curves {, }]"
    close $handle
    exec gnuplot $script
    file delete $data $script
    puts "plot_pulse: $picture from [llength $names] corners under $folder"
}

if {$argc != 2} {
    puts stderr "usage: tclsh tools/plot_pulse.tcl RUN_FOLDER PICTURE"
    exit 2
}
if {[catch {plot {*}$argv} message]} {
    puts stderr "plot_pulse: $message"
    exit 1
}
