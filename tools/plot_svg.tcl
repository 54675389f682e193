# Line charts as SVG, turned into small PNGs

namespace eval plot {
    variable colours {#1f5fa8 #c0392b #2e8b3a #8e44ad #d68910 #17a2b8 #555555}
    variable font "font-family=\"DejaVu Sans, sans-serif\""
}

# Round tick positions over a range, about 'count' of them
proc plot::ticks {low high {count 6}} {
    set span [expr {$high - $low}]
    if {!($span > 0)} {
        error "an axis needs a range of positive length"
    }
    set raw [expr {$span / $count}]
    set magnitude [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1 2 2.5 5 10} {
        set step [expr {$factor * $magnitude}]
        if {$step >= $raw} {
            break
        }
    }
    set ticks {}
    for {set value [expr {ceil($low / $step - 1e-9) * $step}]} {$value <= $high + 1e-9 * $span} \
        {set value [expr {$value + $step}]} {
        lappend ticks [expr {abs($value) < 1e-12 * $span ? 0.0 : $value}]
    }
    return $ticks
}

proc plot::label {value {log 0}} {
    if {$log && ($value >= 1e4 || $value < 1e-2)} {
        foreach {scale suffix} {1e12 T 1e9 G 1e6 M 1e3 k 1 "" 1e-3 m 1e-6 u 1e-9 n} {
            if {$value >= $scale * 0.999} {
                return "[format %.6g [expr {$value / $scale}]]$suffix"
            }
        }
    }
    set text [format %.6g $value]
    if {[string match *e* $text]} {
        set text [format %.0e $value]
    }
    return $text
}

# Range of every series on one axis, with a margin on a linear axis
proc plot::range {series key log given {window {}}} {
    if {[llength $given] == 2} {
        return $given
    }
    set values {}
    foreach one $series {
        foreach value [dict get $one $key] x [dict get $one x] {
            if {[llength $window] == 2 && ($x < [lindex $window 0] || $x > [lindex $window 1])} {
                continue
            }
            if {!$log || $value > 0} {
                lappend values $value
            }
        }
    }
    if {[llength $values] == 0} {
        error "no points to draw"
    }
    set sorted [lsort -real $values]
    set low [lindex $sorted 0]
    set high [lindex $sorted end]
    if {$log} {
        return [list [expr {10.0 ** floor(log10($low))}] [expr {10.0 ** ceil(log10($high))}]]
    }
    if {$high == $low} {
        set high [expr {$low + 1.0}]
    }
    if {$key eq "y"} {
        set margin [expr {0.05 * ($high - $low)}]
        return [list [expr {$low - $margin}] [expr {$high + $margin}]]
    }
    return [list $low $high]
}

# One panel inside the box left, top, width, height
proc plot::panel {left top width height spec} {
    variable colours
    variable font
    set series [dict get $spec series]
    set xlog [expr {[dict exists $spec xlog] && [dict get $spec xlog]}]
    set ylog [expr {[dict exists $spec ylog] && [dict get $spec ylog]}]
    set xrange [range $series x $xlog [expr {[dict exists $spec xrange] ? [dict get $spec xrange] : {}}]]
    set yrange [range $series y $ylog [expr {[dict exists $spec yrange] ? [dict get $spec yrange] : {}}] $xrange]
    set x0 [expr {$left + 62}]
    set y0 [expr {$top + 24}]
    set w [expr {$width - 62 - 14}]
    set h [expr {$height - 24 - 40}]
    set map [list $x0 $y0 $w $h $xrange $yrange $xlog $ylog]
    set out {}

    # frame, grid and tick labels
    lappend out "<rect x=\"$x0\" y=\"$y0\" width=\"$w\" height=\"$h\" fill=\"none\" stroke=\"#000\" stroke-width=\"1\"/>"
    foreach axis {x y} {
        set log [set ${axis}log]
        lassign [set ${axis}range] low high
        if {$log} {
            set ticks {}
            for {set e [expr {int(round(log10($low)))}]} {$e <= int(round(log10($high)))} {incr e} {
                lappend ticks [expr {10.0 ** $e}]
            }
        } else {
            set ticks [ticks $low $high [expr {$axis eq "x" ? 8 : 5}]]
        }
        foreach tick $ticks {
            lassign [point $map [expr {$axis eq "x" ? $tick : [lindex $xrange 0]}] \
                         [expr {$axis eq "y" ? $tick : [lindex $yrange 0]}]] px py
            if {$axis eq "x"} {
                lappend out "<line x1=\"$px\" y1=\"$y0\" x2=\"$px\" y2=\"[expr {$y0 + $h}]\" stroke=\"#ccc\" stroke-width=\"0.6\"/>"
                lappend out "<text x=\"$px\" y=\"[expr {$y0 + $h + 14}]\" font-size=\"11\" $font text-anchor=\"middle\">[label $tick $log]</text>"
            } else {
                lappend out "<line x1=\"$x0\" y1=\"$py\" x2=\"[expr {$x0 + $w}]\" y2=\"$py\" stroke=\"#ccc\" stroke-width=\"0.6\"/>"
                lappend out "<text x=\"[expr {$x0 - 5}]\" y=\"[expr {$py + 4}]\" font-size=\"11\" $font text-anchor=\"end\">[label $tick $log]</text>"
            }
        }
    }

    # axis titles
    if {[dict exists $spec title]} {
        lappend out "<text x=\"[expr {$x0 + $w / 2}]\" y=\"[expr {$top + 16}]\" font-size=\"13\" $font text-anchor=\"middle\">[escape [dict get $spec title]]</text>"
    }
    if {[dict exists $spec xlabel]} {
        lappend out "<text x=\"[expr {$x0 + $w / 2}]\" y=\"[expr {$y0 + $h + 32}]\" font-size=\"12\" $font text-anchor=\"middle\">[escape [dict get $spec xlabel]]</text>"
    }
    if {[dict exists $spec ylabel]} {
        set cy [expr {$y0 + $h / 2}]
        lappend out "<text x=\"[expr {$left + 14}]\" y=\"$cy\" font-size=\"12\" $font text-anchor=\"middle\" transform=\"rotate(-90 [expr {$left + 14}] $cy)\">[escape [dict get $spec ylabel]]</text>"
    }

    # curves, clipped to the frame, and the key
    set clip "clip[incr ::plot::clips]"
    lappend out "<clipPath id=\"$clip\"><rect x=\"$x0\" y=\"$y0\" width=\"$w\" height=\"$h\"/></clipPath>"
    set index 0
    set key_y [expr {$y0 + 14}]
    foreach one $series {
        set colour [expr {[dict exists $one colour] ? [dict get $one colour] : [lindex $colours [expr {$index % [llength $colours]}]]}]
        set dash [expr {[dict exists $one dash] ? " stroke-dasharray=\"[dict get $one dash]\"" : ""}]
        set marks [expr {[dict exists $one marks] && [dict get $one marks]}]
        set steps [expr {[dict exists $one steps] && [dict get $one steps]}]
        set points {}
        set last_x {}
        set last_y {}
        foreach x [dict get $one x] y [dict get $one y] {
            if {($xlog && $x <= 0) || ($ylog && $y <= 0)} {
                continue
            }
            lassign [point $map $x $y] px py
            if {$steps && $last_y ne {}} {
                lappend points "$px,$last_y"
            }
            if {$px ne $last_x || $py ne $last_y} {
                lappend points "$px,$py"
            }
            set last_x $px
            set last_y $py
        }
        if {$marks} {
            foreach pair $points {
                lassign [split $pair ,] px py
                lappend out "<circle cx=\"$px\" cy=\"$py\" r=\"3\" fill=\"$colour\" clip-path=\"url(#$clip)\"/>"
            }
        } else {
            lappend out "<polyline points=\"[join $points { }]\" fill=\"none\" stroke=\"$colour\" stroke-width=\"1.4\"$dash clip-path=\"url(#$clip)\"/>"
        }
        if {[dict exists $one label] && [dict get $one label] ne ""} {
            set kx [expr {$x0 + $w - 150}]
            if {$marks} {
                lappend out "<circle cx=\"[expr {$kx + 11}]\" cy=\"[expr {$key_y - 4}]\" r=\"3\" fill=\"$colour\"/>"
            } else {
                lappend out "<line x1=\"$kx\" y1=\"[expr {$key_y - 4}]\" x2=\"[expr {$kx + 22}]\" y2=\"[expr {$key_y - 4}]\" stroke=\"$colour\" stroke-width=\"1.6\"$dash/>"
            }
            lappend out "<text x=\"[expr {$kx + 27}]\" y=\"$key_y\" font-size=\"11\" $font>[escape [dict get $one label]]</text>"
            set key_y [expr {$key_y + 14}]
        }
        incr index
    }
    return $out
}

proc plot::point {map x y} {
    lassign $map x0 y0 w h xrange yrange xlog ylog
    lassign $xrange xl xh
    lassign $yrange yl yh
    if {$xlog} {
        set fx [expr {(log10($x) - log10($xl)) / (log10($xh) - log10($xl))}]
    } else {
        set fx [expr {($x - $xl) / double($xh - $xl)}]
    }
    if {$ylog} {
        set fy [expr {(log10($y) - log10($yl)) / (log10($yh) - log10($yl))}]
    } else {
        set fy [expr {($y - $yl) / double($yh - $yl)}]
    }
    set fy [expr {max(-0.2, min(1.2, $fy))}]
    return [list [format %.1f [expr {$x0 + $fx * $w}]] [format %.1f [expr {$y0 + (1.0 - $fy) * $h}]]]
}

proc plot::escape {text} {
    return [string map {& &amp; < &lt; > &gt;} $text]
}

# Panels side by side in 'columns', rows below; written as SVG and then as a
# PNG quantized to a small palette, so that it stays a few tens of kB
proc plot::chart {picture width height columns panels {work build/plots}} {
    set rows [expr {([llength $panels] + $columns - 1) / $columns}]
    set cell_w [expr {$width / $columns}]
    set cell_h [expr {$height / $rows}]
    set body {}
    set index 0
    foreach spec $panels {
        set left [expr {($index % $columns) * $cell_w}]
        set top [expr {($index / $columns) * $cell_h}]
        lappend body {*}[panel $left $top $cell_w $cell_h $spec]
        incr index
    }
    file mkdir $work
    set name [file rootname [file tail $picture]]
    set svg [file join $work $name.svg]
    set handle [open $svg w]
    puts $handle "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" viewBox=\"0 0 $width $height\">"
    puts $handle "<rect width=\"100%\" height=\"100%\" fill=\"#fff\"/>"
    puts $handle [join $body "\n"]
    puts $handle "</svg>"
    close $handle
    set raw [file join $work $name.raw.png]
    exec rsvg-convert -b white $svg -o $raw
    exec pngtopnm $raw | pnmquant 32 | pnmtopng -compression 9 > $picture 2>/dev/null
    if {![file exists $picture] || [file size $picture] == 0} {
        error "no picture written to $picture"
    }
    return [file size $picture]
}

# Keep about 'count' points of a long record, with each kept stretch's extremes
proc plot::thin {xs ys count} {
    set n [llength $xs]
    if {$n <= $count} {
        return [list $xs $ys]
    }
    set group [expr {int(ceil(2.0 * $n / $count))}]
    set kept_x {}
    set kept_y {}
    for {set start 0} {$start < $n} {incr start $group} {
        set end [expr {min($n, $start + $group) - 1}]
        set low $start
        set high $start
        for {set k $start} {$k <= $end} {incr k} {
            if {[lindex $ys $k] < [lindex $ys $low]} {set low $k}
            if {[lindex $ys $k] > [lindex $ys $high]} {set high $k}
        }
        foreach k [lsort -integer -unique [list $low $high]] {
            lappend kept_x [lindex $xs $k]
            lappend kept_y [lindex $ys $k]
        }
    }
    return [list $kept_x $kept_y]
}
