# Discriminator layout

# Rows of devices, each line: instance, model, W and L (um), gate, source and drain nets, then the
# channel that each of those three terminals is wired in: a above the row, b below it.
# The bodies follow the region: VDD in the PMOS wells, tail in the pair's well, VSS on the substrate.
set bias_rows {
    {
        XMB  pfet_01v8     4    1    IB     VDD IB      b a b
        XMS3 pfet_01v8     4    1    IB     VDD nbias   b a b
        XMT  pfet_01v8     24   1    IB     VDD tail    b a b
        XM14 pfet_01v8     1    1    IB     VDD g       b a b
    }
}

set pmos_rows {
    {
        XM7  pfet_01v8_lvt 6    0.5  p3     VDD p3      a b a
        XM8  pfet_01v8_lvt 6    0.5  p3     VDD x       a b a
        XM9  pfet_01v8_lvt 1.4  0.5  x      VDD y       a b a
        XM11 pfet_01v8     2    0.15 y      VDD OUT     a b a
        XMH4 pfet_01v8     0.42 0.15 OUT    VDD hyst_b  a b b
        XMH3 pfet_01v8     0.42 0.15 HYST   VDD hyst_b  b b b
        XMH6 pfet_01v8     0.84 1    hyst_b VDD hyst_on b b b
    }
}

# The diode loads sit with their floor clamps and then their mirrors outside, mirrored about the axis
# between XM3 and XM4. XMH8, XMH9 and XMH7 sit together to keep hyst_src short, because charge on it
# reaches TRIMP or TRIMN when the hysteresis switches. For the same reason XMH10, a gate capacitor,
# slows the edge on hyst_on.
# The row's channel b is the PMOS row's channel a: the second stage is wired in one short channel between
# them, with y kept off OUT's neighbouring track because the inverter's gain would multiply their coupling.
# Above the row, quiet tracks separate TRIMP and TRIMN from the hysteresis nets, which would kick TRIMN
# alone when they switch.
set nmos_rows {
    {
        XMS4 nfet_01v8     2    1    nbias   VSS      nbias    a a a
        XM16 nfet_01v8     8    0.5  gm      VSS      gm       a a a
        XM15 nfet_01v8_lvt 0.5  0.5  g       gm       g        a a a
        XM5  nfet_01v8     12   0.5  TRIMP   VSS      p3       a a b
        XM17 nfet_01v8_lvt 2    0.5  g       TRIMP    VDD      a a a
        XM3  nfet_01v8     4    0.5  TRIMP   VSS      TRIMP    a a a
        XM4  nfet_01v8     4    0.5  TRIMN   TRIMN    VSS      a a a
        XM18 nfet_01v8_lvt 2    0.5  g       VDD      TRIMN    a a a
        XM6  nfet_01v8     12   0.5  TRIMN   x        VSS      a b a
        XM13 nfet_01v8_lvt 1    0.15 p3      x        VDD      b b a
        XM12 nfet_01v8     4    1    nbias   VSS      y        a a b
        XM10 nfet_01v8     1    0.15 y       VSS      OUT      b a b
        XMH2 nfet_01v8     0.42 0.15 OUT     VSS      hyst_mid b a a
        XMH1 nfet_01v8     0.42 0.15 HYST    hyst_mid hyst_b   a a a
        XMH5 nfet_01v8     0.42 1    hyst_b  VSS      hyst_on  a a a
        XMH10 nfet_01v8    12   1    hyst_on VSS      VSS      a a a
        XMH8 nfet_01v8     0.42 0.15 hyst_on TRIMN    hyst_src a a a
        XMH9 nfet_01v8     0.42 0.15 hyst_b  hyst_src TRIMP    a a a
        XMH7 nfet_01v8     0.42 7    nbias   hyst_src VSS      a a a
    }
}
array set shared {nmos0,b pmos0,a}
array set track_order {pmos0,a {y p3 OUT x} nmos0,a {TRIMP TRIMN VSS VDD nbias}}

# The pair is a 3 x 3 grid in which each side sits on a diagonal of its own turned by half a turn, so
# both sides share the centroid in x and y. The spare places and the row ends hold dummies tied to tail.
set pair_rows {
    {
        XD1  pfet_01v8_lvt 16 1 tail tail tail  a b b
        XM1A pfet_01v8_lvt 16 1 INP  tail TRIMP a b b
        XM2A pfet_01v8_lvt 16 1 INN  tail TRIMN a b b
        XD2  pfet_01v8_lvt 16 1 tail tail tail  a b b
        XD3  pfet_01v8_lvt 16 1 tail tail tail  a b b
    }
    {
        XD4  pfet_01v8_lvt 16 1 tail tail tail  a b b
        XM2B pfet_01v8_lvt 16 1 INN  tail TRIMN a b b
        XD5  pfet_01v8_lvt 16 1 tail tail tail  a b b
        XM1B pfet_01v8_lvt 16 1 INP  tail TRIMP a b b
        XD6  pfet_01v8_lvt 16 1 tail tail tail  a b b
    }
    {
        XD7  pfet_01v8_lvt 16 1 tail tail tail  a b b
        XD8  pfet_01v8_lvt 16 1 tail tail tail  a b b
        XM1C pfet_01v8_lvt 16 1 INP  tail TRIMP a b b
        XM2C pfet_01v8_lvt 16 1 INN  tail TRIMN a b b
        XD9  pfet_01v8_lvt 16 1 tail tail tail  a b b
    }
}

set ports {VDD VSS INP INN TRIMP TRIMN IB HYST OUT}

# Strips of these nets keep only their local interconnect, with one contact up at the via: metal1 along
# a 12 um strip doubles its coupling to the neighbouring strip and gate, and these nodes set the delay.
set light_nets {p3 x y OUT}

# Spacings (um)
set pair_gap 0.6
set device_gap 0.8
set track_pitch 0.7
set spine_pitch 1.0
set ring_width 0.41
set ring_clearance 0.9
set region_gap 1.0
set well_gap 2.0

# Snap to the 5 nm grid and paint a box
proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc at {value} {
    return [format %.3fum [on_grid $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [at [expr {min($x1, $x2)}]] [at [expr {min($y1, $y2)}]] \
        [at [expr {max($x1, $x2)}]] [at [expr {max($y1, $y2)}]]
    paint $layer
}

# Measure a device as the generator draws it: diffusion half width, source and drain strip offset,
# and the height of the gate pads' centres over the diffusion's edges
proc half_width {l} {
    return [expr {$l / 2.0 + 0.29}]
}

proc strip_offset {l} {
    return [expr {$l / 2.0 + 0.145}]
}

proc pad_offset {model} {
    if {[string match pfet* $model]} {
        return 0.32
    }
    return 0.275
}

# Draw vias, each with the metal around it that the directional enclosure rules ask for
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via1_strip {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.22}] [expr {$y - 0.17}] [expr {$x + 0.22}] [expr {$y + 0.17}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Draw a tap ring with its contacts up to metal1; kind is p for the substrate, n for a well
proc ring {kind x1 y1 x2 y2} {
    global ring_width
    set w $ring_width
    set inset [expr {($w - 0.17) / 2.0}]
    foreach side [list \
            [list $x1 $y1 $x2 [expr {$y1 + $w}]] \
            [list $x1 [expr {$y2 - $w}] $x2 $y2] \
            [list $x1 $y1 [expr {$x1 + $w}] $y2] \
            [list [expr {$x2 - $w}] $y1 $x2 $y2]] {
        lassign $side a b c d
        rect ${kind}sd $a $b $c $d
        rect locali $a $b $c $d
        rect metal1 $a $b $c $d
        set ca [expr {$a + $inset}]
        set cb [expr {$b + $inset}]
        set cc [expr {$c - $inset}]
        set cd [expr {$d - $inset}]
        rect ${kind}sc $ca $cb $cc $cd
        rect mcon $ca $cb $cc $cd
    }
}

# Find the channel that a row's side is wired in
proc channel {key side} {
    global shared
    if {[info exists shared($key,$side)]} {
        return $shared($key,$side)
    }
    return $key,$side
}

# Add a net to a list once
proc add_once {list_name net} {
    upvar $list_name nets
    if {[lsearch -exact $nets $net] < 0} {
        lappend nets $net
    }
}

# Note a terminal in its channel. One that comes from the far side of a shared channel climbs to
# metal4 where it is and comes down on its track from there, clear of the metal2 drops from the near side.
proc add_terminal {key side net x y} {
    global terminals shared track_y placed
    set channel [channel $key $side]
    if {[info exists shared($key,$side)]} {
        set track $track_y($channel,$net)
        via2 $x $y
        rect metal3 [expr {$x - 0.17}] [expr {$y - 0.36}] [expr {$x + 0.17}] [expr {$y + 0.36}]
        rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        rect metal4 [expr {$x - 0.2}] $track [expr {$x + 0.2}] $y
        lappend placed [list $x [expr {min($y, $track)}] [expr {max($y, $track)}]]
        lappend terminals($channel) [list $net $x climb]
    } else {
        lappend terminals($channel) [list $net $x $y]
    }
}

# Size the outward metal2 jog of a source or drain wired on the same side as its gate: enough to clear
# the gate's via on a short device, and more where both are delay nodes, to cut their coupling
proc jog_length {l gate gate_side net side} {
    global light_nets
    if {$side ne $gate_side} {
        return 0
    }
    if {[lsearch -exact $light_nets $net] >= 0 && [lsearch -exact $light_nets $gate] >= 0} {
        return 0.9
    }
    if {$l < 1} {
        return 0.5
    }
    return 0
}

# Push a short device to the side of its row where its delay nodes are wired, else where most
# of its terminals are
proc lean {nets sides} {
    global light_nets
    set score 0
    foreach net $nets side $sides {
        set weight [expr {[lsearch -exact $light_nets $net] >= 0 ? 10 : 1}]
        set score [expr {$score + ($side eq "a" ? $weight : -$weight)}]
    }
    return [expr {$score > 0 ? 1 : ($score < 0 ? -1 : 0)}]
}

# Space neighbouring diffusions wide enough for the jogs that face each other
proc row_gaps {row least} {
    set gaps {}
    set previous 0
    foreach {name model w l gate source drain gate_side source_side drain_side} $row {
        set left [jog_length $l $gate $gate_side $source $source_side]
        set right [jog_length $l $gate $gate_side $drain $drain_side]
        set reach [expr {($previous > 0 ? $previous + 0.055 : 0) + ($left > 0 ? $left + 0.055 : 0) + 0.4}]
        lappend gaps [expr {[llength $gaps] == 0 ? 0 : max($least, $reach)}]
        set previous $right
    }
    return $gaps
}

# Start a new top cell
load disc
box values 0 0 0 0

# Measure every row, its width and the nets of its two channels
set regions [list pmos $pmos_rows nmos $nmos_rows pair $pair_rows bias $bias_rows]
foreach {region rows} $regions {
    set least [expr {$region eq "pair" ? $pair_gap : $device_gap}]
    set region_width($region) 0
    set index 0
    foreach row $rows {
        set key $region$index
        set width 0
        set tallest 0
        foreach side {a b} {
            if {![info exists nets([channel $key $side])]} {
                set nets([channel $key $side]) {}
            }
        }
        foreach {name model w l gate source drain gate_side source_side drain_side} $row \
                gap [row_gaps $row $least] {
            set width [expr {$width + $gap + 2 * [half_width $l]}]
            set tallest [expr {max($tallest, $w)}]
            add_once nets([channel $key $gate_side]) $gate
            add_once nets([channel $key $source_side]) $source
            add_once nets([channel $key $drain_side]) $drain
        }
        set row_width($key) $width
        set row_height($key) $tallest
        set region_width($region) [expr {max($region_width($region), $width)}]
        incr index
    }
}

# Give each net one metal3 track in each channel it uses
proc tracks {key side first step} {
    global nets track_y track_pitch shared track_order
    if {[info exists shared($key,$side)]} {
        return 0
    }
    if {[info exists track_order($key,$side)]} {
        set order {}
        foreach net [concat $track_order($key,$side) $nets($key,$side)] {
            if {[lsearch -exact $nets($key,$side) $net] >= 0} {
                add_once order $net
            }
        }
        set nets($key,$side) $order
    }
    set y $first
    foreach net $nets($key,$side) {
        set track_y($key,$side,$net) $y
        set y [expr {$y + $step * $track_pitch}]
    }
    return [expr {[llength $nets($key,$side)] * $track_pitch}]
}

# Stack the regions in levels from the bottom: the second stage's PMOS well, the NMOS row, then the
# pair's well beside the bias well. The second stage's nets stay between its two rows, and the pair's
# outputs and tail run short distances to their loads and source.
set levels {pmos nmos {pair bias}}

# Set each region's ring side by side in its level, the level centred on the core
foreach {region rows} $regions {
    set ring_span($region) [expr {$region_width($region) + 2 * ($ring_clearance + $ring_width)}]
}
set core_span 0
foreach level $levels {
    set span [expr {-$well_gap}]
    foreach region $level {
        set span [expr {$span + $well_gap + $ring_span($region)}]
    }
    set level_span($level) $span
    set core_span [expr {max($core_span, $span)}]
}
foreach level $levels {
    set x [expr {($core_span - $level_span($level)) / 2.0}]
    foreach region $level {
        set left($region) [on_grid $x]
        set right($region) [on_grid [expr {$x + $ring_span($region)}]]
        set region_middle($region) [expr {$x + $ring_span($region) / 2.0}]
        set x [expr {$x + $ring_span($region) + $well_gap}]
    }
}

# Bound each region's tracks: they may leave it only into the gap before a neighbour in its level
foreach level $levels {
    set last [expr {[llength $level] - 1}]
    for {set index 0} {$index <= $last} {incr index} {
        set region [lindex $level $index]
        set lowest($region) [expr {$index > 0 ? $right([lindex $level [expr {$index - 1}]]) : -1e9}]
        set highest($region) [expr {$index < $last ? $left([lindex $level [expr {$index + 1}]]) : 1e9}]
    }
}

# Stack the rows of each region with their channels, from the bottom of its level
set level_bottom 0.0
foreach level $levels {
    set level_top $level_bottom
    foreach region $level {
        set region_bottom($region) $level_bottom
        set cursor [expr {$level_bottom + $ring_width}]
        set index 0
        foreach row [dict get $regions $region] {
            set key $region$index
            set count [expr {[info exists shared($key,b)] ? 0 : [llength $nets($key,b)]}]
            if {$count > 0} {
                set upper [expr {$cursor + 0.4 + ($count - 1) * $track_pitch}]
                tracks $key b $upper -1
                set bottom [expr {$upper + 0.85}]
            } else {
                set bottom [expr {$cursor + 0.8}]
            }
            set row_y($key) [on_grid [expr {$bottom + $row_height($key) / 2.0}]]
            set top [expr {$bottom + $row_height($key)}]
            set height [tracks $key a [expr {$top + 0.85}] 1]
            if {$height > 0} {
                set cursor [expr {$top + 0.85 + $height - $track_pitch + 0.4}]
            } else {
                set cursor [expr {$top + 0.8}]
            }
            incr index
        }
        set region_top($region) [expr {$cursor + $ring_width}]
        set level_top [expr {max($level_top, $region_top($region))}]
    }
    set level_bottom [expr {$level_top + $region_gap}]
}

# Place the devices along their rows, and note where each terminal meets its channel
set placed {}
set cell_cache [dict create]
foreach {region rows} $regions {
    set least [expr {$region eq "pair" ? $pair_gap : $device_gap}]
    set index 0
    foreach row $rows {
        set key $region$index
        set x [expr {$region_middle($region) - $row_width($key) / 2.0}]
        foreach side {a b} {
            if {![info exists terminals([channel $key $side])]} {
                set terminals([channel $key $side]) {}
            }
        }
        foreach {name model w l gate source drain gate_side source_side drain_side} $row \
                gap [row_gaps $row $least] {
            set x [on_grid [expr {$x + $gap + [half_width $l]}]]
            set shift [lean [list $gate $source $drain] [list $gate_side $source_side $drain_side]]
            set y [on_grid [expr {$row_y($key) + $shift * ($row_height($key) - $w) / 2.0}]]
            set left_light [expr {[lsearch -exact $light_nets $source] >= 0}]
            set right_light [expr {[lsearch -exact $light_nets $drain] >= 0}]
            set variant $model,$w,$l,$left_light,$right_light
            if {![dict exists $cell_cache $variant]} {
                # The generator's viadrn covers the left strip and viasrc the right one
                dict set cell_cache $variant [magic::gencell_makecell sky130::sky130_fd_pr__$model \
                    w $w l $l nf 1 guard 0 \
                    viadrn [expr {$left_light ? 0 : 100}] viasrc [expr {$right_light ? 0 : 100}]]
                load disc
            }
            box values [at $x] [at $y] [at $x] [at $y]
            getcell [dict get $cell_cache $variant] child 0 0
            identify $name

            # Widen both gate pads, which alone are under metal1's minimum area on the shortest gates
            set pad [expr {$w / 2.0 + [pad_offset $model]}]
            foreach sign {1 -1} {
                rect metal1 [expr {$x - 0.145}] [expr {$y + $sign * ($pad - 0.115)}] \
                    [expr {$x + 0.145}] [expr {$y + $sign * ($pad + 0.245)}]
            }

            # Drop a via on the gate pad and on the chosen end of each strip
            set sign [expr {$gate_side eq "a" ? 1 : -1}]
            set gate_y [on_grid [expr {$y + $sign * ($pad + 0.05)}]]
            via1 $x $gate_y
            add_terminal $key $gate_side $gate $x $gate_y
            set strip [strip_offset $l]
            foreach net [list $source $drain] side [list $source_side $drain_side] direction {-1 1} {
                set sign [expr {$side eq "a" ? 1 : -1}]
                set strip_x [expr {$x + $direction * $strip}]
                set strip_y [on_grid [expr {$y + $sign * ($w / 2.0 - 0.16)}]]
                via1_strip $strip_x $strip_y
                if {[lsearch -exact $light_nets $net] >= 0} {
                    rect mcon [expr {$strip_x - 0.085}] [expr {$strip_y - 0.085}] \
                        [expr {$strip_x + 0.085}] [expr {$strip_y + 0.085}]
                }
                set jog [jog_length $l $gate $gate_side $net $side]
                if {$jog > 0} {
                    set end_x [expr {$strip_x + $direction * $jog}]
                    rect metal2 $strip_x [expr {$strip_y - 0.13}] $end_x [expr {$strip_y + 0.13}]
                    set strip_x $end_x
                }
                add_terminal $key $side $net $strip_x $strip_y
            }
            set x [expr {$x + [half_width $l]}]
        }
        incr index
    }
}

# Draw the wells: the two PMOS wells on VDD and the pair's on tail
foreach region {pmos pair bias} {
    rect nwell [expr {$left($region) - 0.3}] [expr {$region_bottom($region) - 0.3}] \
        [expr {$right($region) + 0.3}] [expr {$region_top($region) + 0.3}]
}

# Draw the guard rings: an n+ ring in each well, a p+ ring round the NMOS row and one round the core
foreach {kind region} {n pmos n pair n bias p nmos} {
    ring $kind $left($region) $region_bottom($region) $right($region) $region_top($region)
}
set outer_left -1.8
set outer_right [expr {$core_span + 1.8}]
set outer_bottom -1.8
set outer_top [expr {$level_top + 1.8}]
ring p $outer_left $outer_bottom $outer_right $outer_top

# Tie the rings through tracks of their own nets: VDD under the second stage's PMOS row and over the
# bias row, VSS over the NMOS row (for its ring and the core's ring) and tail under the middle pair row
set outer_side [expr {$outer_right - $ring_width / 2.0}]
lappend terminals(pmos0,b) [list VDD [expr {$right(pmos) - $ring_width / 2.0}] ring]
lappend terminals(bias0,a) [list VDD [expr {$right(bias) - $ring_width / 2.0}] ring]
lappend terminals(nmos0,a) [list VSS [expr {$right(nmos) - $ring_width / 2.0}] ring]
lappend terminals(nmos0,a) [list VSS $outer_side ring]
lappend terminals(pair1,b) [list tail [expr {$right(pair) - $ring_width / 2.0}] ring]

# List the channels of every net, and the places of its terminals
foreach channel [array names terminals] {
    foreach terminal $terminals($channel) {
        set net [lindex $terminal 0]
        if {![info exists net_channels($net)]} {
            set net_channels($net) {}
        }
        add_once net_channels($net) $channel
        lappend net_places($net) [lindex $terminal 1]
    }
}

# Check a spine's place against the metal4 already placed and against other nets' metal2 drops
proc crossing {net x low high placed drops} {
    global spine_pitch
    foreach spine $placed {
        lassign $spine other_x other_low other_high
        if {abs($x - $other_x) < $spine_pitch - 0.01 \
                && $low < $other_high + 0.6 && $high > $other_low - 0.6} {
            return 1
        }
    }
    foreach drop $drops {
        lassign $drop other_net other_x other_low other_high
        if {$other_net ne $net && abs($x - $other_x) < 0.5 && $low < $other_high && $high > $other_low} {
            return 1
        }
    }
    return 0
}

# Check a spine of a switching hysteresis net against the tracks of the first stage's inputs and
# outputs. Crossing one of them would kick it as the hysteresis switches, against the trip.
proc kicks {net x low high} {
    global loud_nets quiet_nets terminals track_y spine_x
    if {[lsearch -exact $loud_nets $net] < 0} {
        return 0
    }
    foreach channel [array names terminals] {
        foreach quiet $quiet_nets {
            if {![info exists track_y($channel,$quiet)]} {
                continue
            }
            set y $track_y($channel,$quiet)
            if {$y < $low - 0.6 || $y > $high + 0.6} {
                continue
            }
            set ends {}
            foreach terminal $terminals($channel) {
                if {[lindex $terminal 0] eq $quiet} {
                    lappend ends [lindex $terminal 1]
                }
            }
            if {[info exists spine_x($quiet)]} {
                lappend ends $spine_x($quiet)
            }
            if {$x > [tcl::mathfunc::min {*}$ends] - 1.0 && $x < [tcl::mathfunc::max {*}$ends] + 1.0} {
                return 1
            }
        }
    }
    return 0
}

# Collect the metal2 drops, which a spine of another net must not shadow along their length
set drops {}
foreach channel [array names terminals] {
    foreach terminal $terminals($channel) {
        lassign $terminal net x y
        if {[string is double -strict $y]} {
            set track $track_y($channel,$net)
            lappend drops [list $net $x [expr {min($y, $track)}] [expr {max($y, $track)}]]
        }
    }
}
# Place a metal4 spine for each net that spans channels, near the mean of its terminals and clear of
# the metal already placed. The second stage and the pair's outputs go first, to get the shortest wires,
# and the quiet nets ahead of the hysteresis nets, which steer clear of their tracks.
set first {TRIMP TRIMN p3 x y OUT tail INN INP hyst_b hyst_on}
set quiet_nets {TRIMP TRIMN INP INN}
set loud_nets {hyst_b hyst_on hyst_src}
foreach net [concat $first [lsort [array names net_channels]]] {
    if {[info exists spine_x($net)] || [llength $net_channels($net)] < 2} {
        continue
    }
    set low 1e9
    set high -1e9
    foreach channel $net_channels($net) {
        set y $track_y($channel,$net)
        set low [expr {min($low, $y)}]
        set high [expr {max($high, $y)}]
    }
    set sum 0.0
    foreach place $net_places($net) {
        set sum [expr {$sum + $place}]
    }
    set target [expr {$sum / [llength $net_places($net)]}]
    set floor -1e9
    set ceiling 1e9
    foreach channel $net_channels($net) {
        regexp {^([a-z]+)} $channel -> region
        set floor [expr {max($floor, $lowest($region) + 0.5)}]
        set ceiling [expr {min($ceiling, $highest($region) - 0.5)}]
    }
    set target [expr {min(max($target, $floor), $ceiling)}]
    for {set step 0} {$step < 200} {incr step} {
        set offset [expr {($step + 1) / 2 * $spine_pitch * ($step % 2 ? 1 : -1)}]
        set x [expr {round(($target + $offset) * 20.0) / 20.0}]
        if {$x >= $floor && $x <= $ceiling && ![crossing $net $x $low $high $placed $drops]
                && ![kicks $net $x $low $high]} {
            break
        }
    }
    lappend placed [list $x $low $high]
    set spine_x($net) $x
    set spine_high($net) $high
    rect metal4 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
}

# Route every channel: a metal2 drop from each terminal to its net's metal3 track, which runs on to the spine
foreach channel [array names terminals] {
    foreach net $nets($channel) {
        set y [on_grid $track_y($channel,$net)]
        set low 1e9
        set high -1e9
        foreach terminal $terminals($channel) {
            lassign $terminal terminal_net x terminal_y
            if {$terminal_net ne $net} {
                continue
            }
            if {$terminal_y eq "ring"} {
                via1 $x $y
            } elseif {$terminal_y eq "climb"} {
                via3 $x $y
                set low [expr {min($low, $x)}]
                set high [expr {max($high, $x)}]
                continue
            } else {
                rect metal2 [expr {$x - 0.13}] $terminal_y [expr {$x + 0.13}] $y
            }
            via2 $x $y
            set low [expr {min($low, $x)}]
            set high [expr {max($high, $x)}]
        }
        if {[info exists spine_x($net)]} {
            via3 $spine_x($net) $y
            set low [expr {min($low, $spine_x($net))}]
            set high [expr {max($high, $spine_x($net))}]
        }
        set high [expr {max($high, $low + 0.4)}]
        rect metal3 [expr {$low - 0.22}] [expr {$y - 0.17}] [expr {$high + 0.22}] [expr {$y + 0.17}]
        set track_end($net) [list $low $y]
    }
}

# Label the ports at the top of their spines, or on their track where they have none
foreach net $ports {
    if {[info exists spine_x($net)]} {
        set x $spine_x($net)
        set y [expr {$spine_high($net) + 0.2}]
        box values [at [expr {$x - 0.2}]] [at [expr {$y - 0.4}]] [at [expr {$x + 0.2}]] [at $y]
        label $net c metal4
    } else {
        lassign $track_end($net) x y
        box values [at [expr {$x - 0.22}]] [at [expr {$y - 0.17}]] \
            [at [expr {$x + 0.18}]] [at [expr {$y + 0.17}]]
        label $net c metal3
    }
    port make
}

# Write the GDS
select top cell
gds write disc.gds

# Render the picture in KLayout, because Magic without a display plots the layers without their colours
set render [open disc_picture.py w]
puts $render {import pya
view = pya.LayoutView()
view.load_layout("disc.gds", True)
view.max_hier()
view.zoom_fit()
view.save_image("disc.png", 400, 1200)}
close $render
exec -ignorestderr klayout -b -r disc_picture.py
exec pngtopnm disc.png > disc.pnm
quit -noprompt
