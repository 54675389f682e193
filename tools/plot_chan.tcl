# Whole-channel picture

# SH and VTH, HIT and the trim code through the peaking search, calibration
# and counting, from the chan table of the latest nominal tt run.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# the nominal typical run only, not a mismatch sample or another corner
proc newest_table {folder} {
    set found {}
    foreach path [exec find $folder -name chan.txt] {
        if {[file tail [file dirname $path]] ne "tt"} {
            continue
        }
        lappend found [list [file mtime $path] $path]
    }
    if {[llength $found] == 0} {
        error "no chan.txt of the nominal tt run under $folder"
    }
    return [lindex [lsort -integer -index 0 $found] end 1]
}

proc plot {table_path picture} {
    set table [measure::read_table $table_path]
    set t [measure::column $table time]
    set sh [measure::column $table v(xchan.xfront.sh)]
    set threshold [measure::column $table v(vth)]
    set hit [measure::column $table v(hit)]
    set bits {}
    foreach bit {0 1 2 3 4} {
        lappend bits [measure::column $table v(trim$bit)]
    }
    set half [measure::column $table v(xchan.half)]
    set high [expr {0.5 * [lindex [lsort -real $hit] end]}]
    if {$high <= 0} {
        error "HIT never rose"
    }

    # thin the record to one point in four
    set data [file join [file dirname $picture] chan_plot.dat]
    set out [open $data w]
    set n 0
    foreach time $t value $sh level $threshold pulse $hit h $half b0 [lindex $bits 0] b1 [lindex $bits 1] \
            b2 [lindex $bits 2] b3 [lindex $bits 3] b4 [lindex $bits 4] {
        if {$n % 4 == 0} {
            set code 0
            foreach bit [list $b4 $b3 $b2 $b1 $b0] {
                set code [expr {2 * $code + ($bit > $high)}]
            }
            set code [expr {$code - 0.5 * ($h > $high)}]
            puts $out "[expr {$time * 1e6}] $value $level [expr {$pulse > $high}] $code"
        }
        incr n
    }
    close $out

    # draw three panels on one time axis
    set script [file join [file dirname $picture] chan_plot.gp]
    set handle [open $script w]
    puts $handle "set terminal pngcairo size 1000,760 font 'sans,10' noenhanced
set output '$picture'
set multiplot layout 3,1
set lmargin 10
set xrange \[0:*\]
set grid
set ylabel 'V'
set title 'Despik channel at tt: peaking search, untrimmed ramp, calibration, trimmed ramp, counting'
plot '$data' using 1:2 with lines lw 1 title 'SH', '' using 1:3 with lines lw 1 title 'VTH'
set title ''
set ylabel 'HIT'
set yrange \[-0.2:1.2\]
plot '$data' using 1:4 with steps lw 1 notitle
set ylabel 'trim code'
set xlabel 'time (us)'
set yrange \[-1:32\]
plot '$data' using 1:5 with steps lw 1.5 notitle
unset multiplot"
    close $handle
    exec gnuplot $script
    file delete $data $script
    puts "plot_chan: $picture from $table_path"
}

if {$argc != 2} {
    puts stderr "usage: tclsh tools/plot_chan.tcl RUN_FOLDER PICTURE"
    exit 2
}
if {[catch {plot [newest_table [lindex $argv 0]] [lindex $argv 1]} message]} {
    puts stderr "plot_chan: $message"
    exit 1
}
