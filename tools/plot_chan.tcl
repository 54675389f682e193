# Whole-channel picture

# SH and VTH, HIT and the trim code through the peaking search, calibration
# and counting, from the chan table of the latest nominal tt run.

set tools [file dirname [file normalize [info script]]]
source [file join $tools measure.tcl]
source [file join $tools plot_svg.tcl]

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

    # trim code with the half-step cell as half a code
    set times {}
    set codes {}
    set hits {}
    foreach time $t h $half b0 [lindex $bits 0] b1 [lindex $bits 1] b2 [lindex $bits 2] b3 [lindex $bits 3] \
            b4 [lindex $bits 4] pulse $hit {
        set code 0
        foreach bit [list $b4 $b3 $b2 $b1 $b0] {
            set code [expr {2 * $code + ($bit > $high)}]
        }
        lappend times [expr {$time * 1e6}]
        lappend codes [expr {$code - 0.5 * ($h > $high)}]
        lappend hits [expr {$pulse > $high}]
    }
    set count 6000
    lassign [plot::thin $times $sh $count] sh_x sh_y
    lassign [plot::thin $times $threshold $count] vth_x vth_y
    lassign [plot::thin $times $hits $count] hit_x hit_y
    lassign [plot::thin $times $codes $count] code_x code_y

    # draw three panels on one time axis
    set span [list 0 [lindex $times end]]
    set panels [list \
        [dict create title "Despik channel at tt: peaking search, untrimmed ramp, calibration, trimmed ramp, counting" \
             ylabel V xrange $span series [list [dict create x $sh_x y $sh_y label SH] [dict create x $vth_x y $vth_y label VTH]]] \
        [dict create ylabel HIT xrange $span yrange {-0.2 1.2} series [list [dict create x $hit_x y $hit_y steps 1]]] \
        [dict create ylabel "trim code" xlabel "time (us)" xrange $span yrange {-1 32} \
             series [list [dict create x $code_x y $code_y steps 1]]]]
    set size [plot::chart $picture 1000 720 1 $panels]
    puts "plot_chan: $picture ($size bytes) from $table_path"
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {$argc != 2} {
        puts stderr "usage: tclsh tools/plot_chan.tcl RUN_FOLDER PICTURE"
        exit 2
    }
    if {[catch {plot [newest_table [lindex $argv 0]] [lindex $argv 1]} message]} {
        puts stderr "plot_chan: $message"
        exit 1
    }
}
