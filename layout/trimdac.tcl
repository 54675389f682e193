# Trim DAC layout

units internal
snap internal
set cellname trimdac

# Grid and rules, in um
set gap 0.5
set pitch 0.65
set row_space 0.25
set track_margin 0.3
set track_space 0.5
set jumper_pitch 0.8

proc grid {um} {
    return [expr {int(round($um * 200.0))}]
}

# Colours of the layers kept for the picture, drawn in this order
set colours {
    nwell {250 240 190} nfet {90 180 90} pfet {200 160 90} lvt {230 120 40}
    res {150 90 180} gate {220 50 50} psd {40 120 40} nsd {160 130 40}
    m2 {60 110 230} m3 {170 60 170} m4 {40 40 40}
}
set picture {}

proc keep {layer x1 y1 x2 y2} {
    global colours picture
    if {[dict exists $colours $layer]} {
        lappend picture [list $layer $x1 $y1 $x2 $y2]
    }
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
    keep $layer $x1 $y1 $x2 $y2
}

proc centred {layer x y halfx halfy} {
    rect $layer [expr {$x - $halfx}] [expr {$y - $halfy}] [expr {$x + $halfx}] [expr {$y + $halfy}]
}

# Draw vias with the enclosures of the kit's via procedures
proc via1 {x y} {
    centred m1 $x $y 0.13 0.18
    centred m2 $x $y 0.14 0.18
    centred via1 $x $y 0.13 0.13
}

proc via2 {x y} {
    centred m2 $x $y 0.14 0.19
    centred m3 $x $y 0.19 0.17
    centred via2 $x $y 0.14 0.14
}

proc via3 {x y} {
    centred m3 $x $y 0.21 0.17
    centred m4 $x $y 0.17 0.17
    centred via3 $x $y 0.16 0.16
}

# Measure a layer's extent inside a cell, in um relative to its origin
proc extent {layer x1 y1 x2 y2} {
    select clear
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    select area $layer
    set b [select bbox]
    select clear
    return [lmap v $b {expr {$v / 200.0}}]
}

# Generate a device once and record its outline and contacts
proc make_device {device args} {
    global devices
    set key [list $device {*}$args]
    if {[info exists devices($key)]} {return $key}
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    load $name
    select top cell
    set outline [lmap v [box values] {expr {$v / 200.0}}]
    if {[string match res* $device]} {
        set low [extent xpolycontact -100 -100 100 0]
        set high [extent xpolycontact -100 0 100 100]
        set contacts [list low $low high $high]
    } else {
        set diffc [expr {[string match nfet* $device] ? "ndiffc" : "pdiffc"}]
        set left [extent $diffc -100 -100 0 100]
        set right [extent $diffc 0 -100 100 100]
        set gate [extent polycont -100 -100 100 100]
        set contacts [list left $left right $right gate $gate]
    }
    set devices($key) [dict create name $name outline $outline contacts $contacts]
    return $key
}

proc mos {type w l} {
    return [make_device $type w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1]
}

proc poly_resistor {l} {
    return [make_device res_high_po_0p35 w 0.35 l $l m 1 nx 1 guard 0 full_metal 1]
}

# Rows: a row is a list of segments, a segment is a substrate or n-well stretch of items
set rows {}

proc row {} {
    global rows
    lappend rows [list]
}

proc segment {well {ring_net ""}} {
    global rows
    set row [lindex $rows end]
    lappend row [dict create well $well ring $ring_net items {}]
    lset rows end $row
}

proc item {kind name args} {
    global rows
    set row [lindex $rows end]
    set segment [lindex $row end]
    dict lappend segment items [list $kind $name {*}$args]
    lset row end $segment
    lset rows end $row
}

# Place a transistor: nets from left contact, gate, right contact
proc fet {name key left gate right} {
    item fet $name $key $left $gate $right
}

# Place a dummy transistor with every terminal on one net; its gate is strapped to its
# right contact in metal1, so it needs no stub of its own
proc dummy {name key net} {
    item dummy $name $key $net
}

proc resistor {name key low high} {
    item res $name $key $low $high
}

proc tap {} {
    item tap tap
}

proc skip_to {x} {
    item skip skip $x
}

# Resistor string, error amplifier loads and their taps
set unit_nfet [mos nfet_01v8 0.75 16]
set string_unit [poly_resistor 24]
set load_fet [mos nfet_01v8 2 8]
set pair_half [mos pfet_01v8_lvt 2 4]
set bias_fet [mos pfet_01v8 2 1]
set tail_fet [mos pfet_01v8 0.5 1]
set copy_fet [mos pfet_01v8 8 8]
set comp_fet [mos pfet_01v8 20 10]
set nfet_narrow [mos nfet_01v8 0.42 0.15]
set nfet_wide [mos nfet_01v8 0.84 0.15]
set pfet_narrow [mos pfet_01v8 0.84 0.15]
set pfet_wide [mos pfet_01v8 1.68 0.15]
set diode_fet [mos nfet_01v8 0.5 1]
set cascode_fets [list [mos nfet_01v8_lvt 0.42 2]]
foreach w {0.42 0.84 1.68 3.36} {
    lappend cascode_fets [mos nfet_01v8_lvt $w 1]
}

row
segment substrate
tap
set string_nets {vr net1 net2 net3 net4 net5 net6 net7 net8 VSS}
for {set k 0} {$k < 9} {incr k} {
    set a [lindex $string_nets $k]
    set b [lindex $string_nets [expr {$k + 1}]]
    if {$k % 2 == 0} {
        resistor R$k $string_unit $b $a
    } else {
        resistor R$k $string_unit $a $b
    }
    if {$k % 3 == 2} tap
}
fet MC $load_fet ota_mirror ota_mirror VSS
tap
fet MD $load_fet VSS ota_mirror ota_out
tap

# Error amplifier pair as ABBA halves in their own well on the tail, dummies at the ends.
# MA and MF are each drawn as two parallel halves of W = 2, which LVS merges back to W = 4.
segment nwell ota_tail
dummy dummy_pair_left $pair_half ota_tail
fet MA_1 $pair_half ota_out VREF ota_tail
fet MF_1 $pair_half ota_tail vr ota_mirror
fet MF_2 $pair_half ota_mirror vr ota_tail
fet MA_2 $pair_half ota_tail VREF ota_out
dummy dummy_pair_right $pair_half ota_tail
segment nwell VDD
fet MB $bias_fet IB IB VDD
fet MT $tail_fet VDD IB ota_tail
fet MP $copy_fet vr ota_out VDD
fet MP2 $copy_fet VDD ota_out nbias
fet MCC $comp_fet VDD ota_out VDD
fet MBC $bias_fet VDD IB vcas

# Place the cascode bias diode beside its mirror
segment substrate
tap
fet MBD $diode_fet vcas vcas VSS
tap

# Bit slices: p-channel gates in one row, n-channel gates in the next
set slice_pitch 16
row
segment nwell VDD
for {set bit 0} {$bit < 5} {incr bit} {
    skip_to [expr {$bit * $slice_pitch}]
    set d D$bit
    set db d_b.$bit
    fet MIP.$bit $pfet_narrow $db $d VDD
    fet MGAPA.$bit $pfet_narrow a_p.$bit EN VDD
    fet MGAPB.$bit $pfet_narrow VDD $db a_p.$bit
    fet MHAPB.$bit $pfet_wide a_n_mid.$bit $d VDD
    fet MHAPA.$bit $pfet_wide a_n.$bit en_b a_n_mid.$bit
    fet MGBPB.$bit $pfet_wide b_p_mid.$bit $db VDD
    fet MGBPA.$bit $pfet_wide b_p.$bit en_b b_p_mid.$bit
    fet MHBPA.$bit $pfet_narrow b_n.$bit EN VDD
    fet MHBPB.$bit $pfet_narrow VDD $d b_n.$bit
}
skip_to [expr {5 * $slice_pitch}]
fet MIHP $pfet_narrow half_b HALF VDD
fet MGAHPA $pfet_narrow ah_p EN VDD
fet MGAHPB $pfet_narrow VDD HALF ah_p
fet MHAHPB $pfet_wide ah_n_mid half_b VDD
fet MHAHPA $pfet_wide ah_n en_b ah_n_mid
fet MENIP $pfet_narrow en_b EN VDD

# Place a bit's cascode beside its switches, so that the long wire to the array sits on its
# source
proc cascode {bit side} {
    global cascode_fets
    fet MK$bit$side [lindex $cascode_fets $bit] k$bit$side vcas s$bit$side
}

row
segment substrate
for {set bit 0} {$bit < 5} {incr bit} {
    skip_to [expr {$bit * $slice_pitch}]
    set d D$bit
    set db d_b.$bit
    tap
    fet MIN.$bit $nfet_narrow $db $d VSS
    fet MGANA.$bit $nfet_wide a_p.$bit EN a_p_mid.$bit
    fet MGANB.$bit $nfet_wide a_p_mid.$bit $db VSS
    fet MHANA.$bit $nfet_narrow a_n.$bit en_b VSS
    fet MHANB.$bit $nfet_narrow VSS $d a_n.$bit
    fet MGBNA.$bit $nfet_narrow b_p.$bit en_b VSS
    fet MGBNB.$bit $nfet_narrow VSS $db b_p.$bit
    fet MHBNA.$bit $nfet_wide b_n.$bit EN b_n_mid.$bit
    fet MHBNB.$bit $nfet_wide b_n_mid.$bit $d VSS
    tap
}
skip_to [expr {5 * $slice_pitch}]
tap
fet MIHN $nfet_narrow half_b HALF VSS
fet MGAHNA $nfet_wide ah_p EN ah_p_mid
fet MGAHNB $nfet_wide ah_p_mid HALF VSS
fet MHAHNA $nfet_narrow ah_n en_b VSS
fet MHAHNB $nfet_narrow VSS half_b ah_n
tap
fet MENIN $nfet_narrow en_b EN VSS
tap

# Gather the steering switches and cascodes of every bit in one row under the middle of the
# array, so that TRIMP and TRIMN stay short
row
segment substrate
skip_to 31.5
for {set bit 0} {$bit < 5} {incr bit} {
    tap
    fet MSAP.$bit $nfet_narrow TRIMP a_p.$bit k${bit}a
    fet MSAN.$bit $nfet_narrow k${bit}a a_n.$bit TRIMN
    cascode $bit a
    cascode $bit b
    fet MSBP.$bit $nfet_narrow TRIMP b_p.$bit k${bit}b
    fet MSBN.$bit $nfet_narrow k${bit}b b_n.$bit TRIMN
}
tap
fet MSAHP $nfet_narrow TRIMP ah_p khah
fet MSAHN $nfet_narrow khah ah_n TRIMN
fet MKHA [lindex $cascode_fets 0] khah vcas sah
fet MKHB [lindex $cascode_fets 0] khbh vcas sbh
fet MSBHN $nfet_narrow TRIMN VDD khbh
tap

# Unit array: 16 by 5 halves inside a ring of dummies. Each group of halves is placed in
# pairs mirrored through the centre; the LSB and half-step pairs take the inner places and
# the others are dealt out so that every group reaches every radius.
set array_rows 18
set array_columns 7
set inner_rows [expr {$array_rows - 2}]
set inner_columns [expr {$array_columns - 2}]
# Pairs of halves for each net; a slash splits a pair between two nets
set groups {
    s0a/s0b 1 sah/sbh 1 s1a 1 s1b 1 s2a 2 s2b 2 nbias 8
    s3a 4 s3b 4 s4a 8 s4b 8
}

# List the places of the lower half by distance from the centre, with rows about 8 um and
# columns about 18 um apart
set places {}
for {set r 0} {$r < $inner_rows / 2} {incr r} {
    for {set c 0} {$c < $inner_columns} {incr c} {
        set dy [expr {($r - ($inner_rows - 1) / 2.0) * 8.0}]
        set dx [expr {($c - ($inner_columns - 1) / 2.0) * 18.0}]
        lappend places [list [expr {hypot($dx, $dy)}] [expr {atan2($dy, $dx)}] $r $c]
    }
}
set places [lsort -real -index 0 [lsort -real -index 1 $places]]

# Deal the pairs: fixed inner pairs first, then the group furthest behind its share
set dealt {}
set fixed {s0a/s0b sah/sbh}
set shares {}
set total 0
foreach {group count} $groups {
    if {$group ni $fixed} {
        dict set shares $group $count
        incr total $count
    }
}
set given [dict map {group count} $shares {expr 0}]
lappend dealt {*}$fixed
for {set k 0} {$k < $total} {incr k} {
    set best ""
    set best_lag -1e9
    dict for {group count} $shares {
        set lag [expr {$count * ($k + 1.0) / $total - [dict get $given $group]}]
        if {$lag > $best_lag + 1e-9} {
            set best $group
            set best_lag $lag
        }
    }
    dict incr given $best
    lappend dealt $best
}

foreach place $places group $dealt {
    lassign $place radius angle r c
    set parts [split $group /]
    set near [lindex $parts 0]
    set far [lindex $parts end]
    set net([expr {$r + 1}],[expr {$c + 1}]) $near
    set net([expr {$inner_rows - $r}],[expr {$inner_columns - $c}]) $far
}

# Print the array map, top row first
for {set r [expr {$array_rows - 1}]} {$r >= 0} {incr r -1} {
    set line {}
    for {set c 0} {$c < $array_columns} {incr c} {
        lappend line [format %-6s [expr {[info exists net($r,$c)] ? $net($r,$c) : "dummy"}]]
    }
    puts "array: [join $line]"
}

for {set r 0} {$r < $array_rows} {incr r} {
    row
    segment substrate
    tap
    for {set c 0} {$c < $array_columns} {incr c} {
        if {[info exists net($r,$c)]} {
            fet unit.$r.$c $unit_nfet $net($r,$c) nbias VSS
        } else {
            dummy dummy.$r.$c $unit_nfet VSS
        }
        tap
    }
}

set item_count 0
foreach row $rows {
    foreach segment $row {
        foreach entry [dict get $segment items] {
            if {[lindex $entry 0] in {fet dummy res}} {incr item_count}
        }
    }
}
puts "trimdac: $item_count devices in [llength $rows] rows"

# Start the top cell
cellname create $cellname
load $cellname
select top cell

# Place every row's items left to right and collect their stubs
proc item_extent {axis kind args} {
    global devices
    switch $kind {
        fet - dummy - res {
            lassign [dict get $devices([lindex $args 0]) outline] x1 y1 x2 y2
            return [expr {$axis eq "x" ? $x2 - $x1 : $y2 - $y1}]
        }
        tap {return [expr {$axis eq "x" ? 0.41 : 1.0}]}
    }
    return 0
}

set ring_inside 0.7
set ring_width 0.41
set segment_gap 2.0

set layout {}
foreach row $rows {
    set x 0.0
    set placed {}
    foreach segment $row {
        set well [dict get $segment well]
        set items {}
        set start $x
        if {$well eq "nwell"} {
            set x [expr {$x + $ring_width + $ring_inside}]
        }
        foreach entry [dict get $segment items] {
            set kind [lindex $entry 0]
            set name [lindex $entry 1]
            if {$kind eq "skip"} {
                set target [expr {$start + [lindex $entry 2]}]
                if {$target > $x} {set x $target}
                continue
            }
            set args [lrange $entry 2 end]
            set width [item_extent x $kind {*}$args]
            lappend items [list $kind $name $x {*}$args]
            set x [expr {$x + $width + $gap}]
        }
        set x [expr {$x - $gap}]
        if {$well eq "nwell"} {
            set x [expr {$x + $ring_inside + $ring_width}]
        }
        lappend placed [dict create well $well ring [dict get $segment ring] start $start end $x items $items]
        set x [expr {$x + $segment_gap}]
    }
    lappend layout $placed
}

# Work out each item's terminals in row coordinates: the item's outline sits on y = 0
proc terminals {kind x args} {
    global devices
    set result {}
    switch $kind {
        fet - dummy {
            if {$kind eq "dummy"} {
                lassign $args key left
                set right $left
                set gate ""
            } else {
                lassign $args key left gate right
            }
            set device $devices($key)
            lassign [dict get $device outline] ox1 oy1 ox2 oy2
            set dx [expr {$x - $ox1}]
            set dy [expr {-$oy1}]
            set contacts [dict get $device contacts]
            foreach side {left right} netname [list $left $right] {
                lassign [dict get $contacts $side] cx1 cy1 cx2 cy2
                set cy [expr {min(($cy1 + $cy2) / 2.0, $cy1 + 0.2)}]
                lappend result [list $netname down [expr {($cx1 + $cx2) / 2.0 + $dx}] [expr {$cy + $dy}]]
            }
            if {$gate ne ""} {
                lassign [dict get $contacts gate] gx1 gy1 gx2 gy2
                lappend result [list $gate up [expr {($gx1 + $gx2) / 2.0 + $dx}] [expr {($gy1 + $gy2) / 2.0 + 0.15 + $dy}]]
            }
        }
        res {
            lassign $args key low high
            set device $devices($key)
            lassign [dict get $device outline] ox1 oy1 ox2 oy2
            set dx [expr {$x - $ox1}]
            set dy [expr {-$oy1}]
            set contacts [dict get $device contacts]
            lassign [dict get $contacts low] cx1 cy1 cx2 cy2
            lappend result [list $low down [expr {($cx1 + $cx2) / 2.0 + $dx}] [expr {$cy1 + 0.25 + $dy}]]
            lassign [dict get $contacts high] cx1 cy1 cx2 cy2
            lappend result [list $high up [expr {($cx1 + $cx2) / 2.0 + $dx}] [expr {$cy2 - 0.25 + $dy}]]
        }
        tap {
            lappend result [list VSS down [expr {$x + 0.205}] 0.5]
        }
    }
    return $result
}

# Find each row's extent in row coordinates, with its n-well rings and their stubs
set row_stubs {}
set row_extent {}
set row_rings {}
foreach placed $layout {
    set stubs {}
    set low 0.0
    set high 0.0
    foreach segment $placed {
        foreach entry [dict get $segment items] {
            lassign $entry kind name x
            set args [lrange $entry 3 end]
            set high [expr {max($high, [item_extent y $kind {*}$args])}]
            foreach t [terminals $kind $x {*}$args] {
                lappend stubs $t
                set ty [lindex $t 3]
                set high [expr {max($high, $ty + 0.2)}]
                set low [expr {min($low, $ty - 0.2)}]
            }
        }
    }
    set rings {}
    foreach segment $placed {
        if {[dict get $segment well] ne "nwell"} continue
        set bottom [expr {$low - $ring_inside - $ring_width / 2.0}]
        set top [expr {$high + $ring_inside + $ring_width / 2.0}]
        set left [expr {[dict get $segment start] + $ring_width / 2.0}]
        set right [expr {[dict get $segment end] - $ring_width / 2.0}]
        lappend rings [list $left $bottom $right $top]
        lappend stubs [list [dict get $segment ring] down [expr {$left + 0.15}] $bottom]
    }
    if {[llength $rings]} {
        set low [expr {$low - $ring_inside - $ring_width - 0.2}]
        set high [expr {$high + $ring_inside + $ring_width + 0.2}]
    }
    lappend row_stubs $stubs
    lappend row_extent [list $low $high]
    lappend row_rings $rings
}

# Route in channels. Channel k lies under row k: gates of row k - 1 reach up into its lower
# half and every other terminal of row k reaches down into its upper half, each on a metal2
# stub, so stubs of two rows never meet. Each half holds metal3 tracks, and a net on more
# than one track is joined by one metal4 line. The outer ring reaches the first channel.
set row_count [llength $rows]
set xmin 1e9
set xmax -1e9
foreach placed $layout {
    set xmin [expr {min($xmin, [dict get [lindex $placed 0] start])}]
    set xmax [expr {max($xmax, [dict get [lindex $placed end] end])}]
}
set outer_left [expr {$xmin - 2.0}]
set outer_right [expr {$xmax + 2.0}]

# Collect stubs by net as {slot x row index}, slot = 2 * channel + half
array unset net_stubs
for {set index 0} {$index < $row_count} {incr index} {
    foreach t [lindex $row_stubs $index] {
        lassign $t netname direction x y
        if {$direction eq "down"} {
            set slot [expr {2 * $index + 1}]
        } else {
            set slot [expr {2 * ($index + 1)}]
        }
        lappend net_stubs($netname) [list $slot $x $index $y]
    }
}
set outer_stub_x [expr {$outer_left + 1.0}]
lappend net_stubs(VSS) [list 0 $outer_stub_x -1 0]

# Choose a metal4 line for every net on more than one slot, near the middle of its stubs
set jumpers {}
set jumper_x {}
set order {}
foreach netname [array names net_stubs] {
    set slots [lsort -unique -integer [lmap s $net_stubs($netname) {lindex $s 0}]]
    if {[llength $slots] > 1} {
        lappend order [list $netname [expr {[lindex $slots end] - [lindex $slots 0]}] $slots]
    }
}
set order [lsort -integer -decreasing -index 1 [lsort -index 0 $order]]
foreach entry $order {
    lassign $entry netname span slots
    set xs [lsort -real [lmap s $net_stubs($netname) {lindex $s 1}]]
    set want [lindex $xs [expr {[llength $xs] / 2}]]
    set low [lindex $slots 0]
    set high [lindex $slots end]
    for {set k 0} {1} {incr k} {
        set candidate [expr {$want + (($k % 2) ? 1 : -1) * (($k + 1) / 2) * $jumper_pitch}]
        set free 1
        foreach other $jumpers {
            lassign $other onet ox olow ohigh
            if {abs($ox - $candidate) < $jumper_pitch - 1e-6 && $olow <= $high && $low <= $ohigh} {
                set free 0
                break
            }
        }
        if {$free} break
    }
    lappend jumpers [list $netname $candidate $low $high]
    dict set jumper_x $netname $candidate
}

# Make one track interval per net and slot
array unset slot_tracks
foreach netname [lsort [array names net_stubs]] {
    array unset slot_xs
    foreach s $net_stubs($netname) {
        lassign $s slot x
        lappend slot_xs($slot) $x
    }
    foreach slot [array names slot_xs] {
        set xs $slot_xs($slot)
        if {[dict exists $jumper_x $netname]} {lappend xs [dict get $jumper_x $netname]}
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $track_margin}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $track_margin}]
        if {$x2 - $x1 < 1.0} {
            set x1 [expr {($x1 + $x2) / 2.0 - 0.5}]
            set x2 [expr {$x1 + 1.0}]
        }
        lappend slot_tracks($slot) [list $netname $x1 $x2]
    }
}

# Pack each slot's tracks left to right. The discriminator's load nodes and the cascode
# drains hang on the comparator, so they are packed last, onto the tracks nearest their row,
# to keep their stubs short, with the cascode drains between TRIMP and TRIMN.
proc light_rank {netname} {
    if {$netname eq "TRIMP"} {return 1}
    if {[regexp {^k} $netname]} {return 2}
    if {$netname eq "TRIMN"} {return 3}
    return 0
}

proc pack {slot tracks first} {
    global track_of track_space
    set ends {}
    foreach t [lsort -real -index 1 $tracks] {
        lassign $t netname x1 x2
        set chosen -1
        for {set k 0} {$k < [llength $ends]} {incr k} {
            if {[lindex $ends $k] + $track_space <= $x1} {
                set chosen $k
                break
            }
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $x2
        } else {
            lset ends $chosen $x2
        }
        set track_of($slot,$netname) [list [expr {$first + $chosen}] $x1 $x2]
    }
    return [llength $ends]
}

array unset track_of
array unset slot_count
for {set slot 0} {$slot <= 2 * $row_count + 1} {incr slot} {
    set count 0
    if {[info exists slot_tracks($slot)]} {
        set groups {{} {} {} {}}
        foreach t $slot_tracks($slot) {
            set rank [light_rank [lindex $t 0]]
            lset groups $rank [concat [lindex $groups $rank] [list $t]]
        }
        foreach group $groups {
            incr count [pack $slot $group $count]
        }
    }
    set slot_count($slot) $count
}

set track_count 0
foreach slot [array names slot_count] {incr track_count $slot_count($slot)}
puts "trimdac: [array size net_stubs] nets on $track_count tracks and [llength $jumpers] metal4 lines"

# Stack channels and rows from the bottom; the outer ring sits under the first channel
set y 0.0
set outer_bottom $y
set y [expr {$y + $ring_width / 2.0 + 0.6}]
array unset row_base
for {set index 0} {$index <= $row_count} {incr index} {
    set channel_bottom $y
    foreach half {0 1} {
        set slot [expr {2 * $index + $half}]
        set slot_y($slot) $y
        set y [expr {$y + $slot_count($slot) * $pitch}]
    }
    set y [expr {max($y, $channel_bottom + $pitch) + $row_space}]
    if {$index < $row_count} {
        lassign [lindex $row_extent $index] low high
        set row_base($index) [expr {$y - $low}]
        set y [expr {$row_base($index) + $high + $row_space}]
    }
}
set outer_top [expr {$y + 0.6 + $ring_width / 2.0}]

proc track_centre {slot netname} {
    global track_of slot_y pitch
    set k [lindex $track_of($slot,$netname) 0]
    return [expr {$slot_y($slot) + $pitch / 2.0 + $k * $pitch}]
}

# Keep a device's diffusion and gate, or a resistor's body, for the picture
proc keep_device {key x y} {
    global devices
    set device $devices($key)
    lassign [dict get $device outline] ox1 oy1 ox2 oy2
    set dx [expr {$x - $ox1}]
    set dy [expr {$y - $oy1}]
    set contacts [dict get $device contacts]
    if {[dict exists $contacts gate]} {
        set type [lindex $key 0]
        set layer [expr {[string match *lvt $type] ? "lvt" : [string range $type 0 3]}]
        lassign [dict get $contacts left] lx1 ly1 lx2 ly2
        lassign [dict get $contacts right] rx1 ry1 rx2 ry2
        lassign [dict get $contacts gate] gx1 gy1 gx2 gy2
        keep $layer [expr {$lx1 + $dx}] [expr {$ly1 + $dy}] [expr {$rx2 + $dx}] [expr {$ly2 + $dy}]
        keep gate [expr {$gx1 + $dx}] [expr {$ly1 + $dy - 0.1}] [expr {$gx2 + $dx}] [expr {$gy2 + $dy}]
    } else {
        keep res [expr {$ox1 + $dx}] [expr {$oy1 + $dy}] [expr {$ox2 + $dx}] [expr {$oy2 + $dy}]
    }
}

# Strap a dummy's gate contact to its right contact in metal1
proc strap_gate {device x y} {
    lassign [dict get $device outline] ox1 oy1 ox2 oy2
    set dx [expr {$x - $ox1}]
    set dy [expr {$y - $oy1}]
    set contacts [dict get $device contacts]
    lassign [dict get $contacts gate] gx1 gy1 gx2 gy2
    lassign [dict get $contacts right] rx1 ry1 rx2 ry2
    rect m1 [expr {$gx2 - 0.3 + $dx}] [expr {$ry2 - 0.3 + $dy}] [expr {$rx2 + 0.03 + $dx}] [expr {$gy2 + 0.03 + $dy}]
}

# Draw the devices
for {set index 0} {$index < $row_count} {incr index} {
    set placed [lindex $layout $index]
    set base $row_base($index)
    foreach segment $placed {
        foreach entry [dict get $segment items] {
            lassign $entry kind name x
            set args [lrange $entry 3 end]
            switch $kind {
                fet - dummy - res {
                    set device $devices([lindex $args 0])
                    box values [grid $x] [grid $base] [grid $x] [grid $base]
                    getcell [dict get $device name]
                    identify [string map {. _} $name]
                    keep_device [lindex $args 0] $x $base
                    if {$kind eq "dummy"} {strap_gate $device $x $base}
                }
                tap {
                    # Tap the substrate with a short p+ strip
                    set cx [expr {$x + 0.205}]
                    set cy [expr {$base + 0.5}]
                    centred psd $cx $cy 0.205 0.5
                    centred psc $cx $cy 0.085 0.3
                    centred li $cx $cy 0.085 0.38
                    centred mcon $cx $cy 0.085 0.085
                }
            }
        }
    }
}

# Draw a tap ring of diffusion, contacts, local interconnect and metal1
proc tap_ring {left bottom right top diff contact} {
    global ring_width
    set h [expr {$ring_width / 2.0}]
    foreach {x1 y1 x2 y2} [list \
            $left $bottom $right $bottom $left $top $right $top \
            $left $bottom $left $top $right $bottom $right $top] {
        rect $diff [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    }
    foreach {x1 y1 x2 y2} [list \
            $left $bottom $right $bottom $left $top $right $top \
            $left $bottom $left $top $right $bottom $right $top] {
        rect li [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
        rect m1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y2 + 0.115}]
    }
    foreach {x1 y1 x2 y2} [list \
            [expr {$left + 0.3}] $bottom [expr {$right - 0.3}] $bottom \
            [expr {$left + 0.3}] $top [expr {$right - 0.3}] $top \
            $left [expr {$bottom + 0.3}] $left [expr {$top - 0.3}] \
            $right [expr {$bottom + 0.3}] $right [expr {$top - 0.3}]] {
        rect $contact [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
        rect mcon [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    }
}

# Draw the n-well rings and their wells
for {set index 0} {$index < $row_count} {incr index} {
    set base $row_base($index)
    foreach ring [lindex $row_rings $index] {
        lassign $ring left bottom right top
        set bottom [expr {$bottom + $base}]
        set top [expr {$top + $base}]
        set h [expr {$ring_width / 2.0 + 0.18}]
        rect nwell [expr {$left - $h}] [expr {$bottom - $h}] [expr {$right + $h}] [expr {$top + $h}]
        tap_ring $left $bottom $right $top nsd nsc
    }
}

# Draw the outer substrate ring
tap_ring $outer_left $outer_bottom $outer_right $outer_top psd psc

# Draw stubs, tracks and metal4 lines
foreach netname [lsort [array names net_stubs]] {
    foreach s $net_stubs($netname) {
        lassign $s slot x index ty
        if {$index < 0} {
            set ty $outer_bottom
        } else {
            set ty [expr {$ty + $row_base($index)}]
        }
        set yt [track_centre $slot $netname]
        via1 $x $ty
        centred m2 $x [expr {($ty + $yt) / 2.0}] 0.14 [expr {abs($yt - $ty) / 2.0 + 0.18}]
        via2 $x $yt
    }
}
foreach key [array names track_of] {
    lassign [split $key ,] slot netname
    lassign $track_of($key) k x1 x2
    set yt [track_centre $slot $netname]
    rect m3 $x1 [expr {$yt - 0.17}] $x2 [expr {$yt + 0.17}]
}
foreach jumper $jumpers {
    lassign $jumper netname x low high
    set ys {}
    foreach key [array names track_of "*,$netname"] {
        lassign [split $key ,] slot
        set yt [track_centre $slot $netname]
        lappend ys $yt
        via3 $x $yt
    }
    rect m4 [expr {$x - 0.17}] [expr {[tcl::mathfunc::min {*}$ys] - 0.17}] \
        [expr {$x + 0.17}] [expr {[tcl::mathfunc::max {*}$ys] + 0.17}]
}

# Label the ports in the schematic's order on their metal4 line or their track
set ports {VDD VSS D0 D1 D2 D3 D4 HALF EN IB TRIMP TRIMN VREF}
set index 1
foreach port $ports {
    if {[dict exists $jumper_x $port]} {
        set x [dict get $jumper_x $port]
        set key [lindex [array names track_of "*,$port"] 0]
        set layer m4
    } else {
        set key [lindex [array names track_of "*,$port"] 0]
        lassign $track_of($key) k x1 x2
        set x [expr {($x1 + $x2) / 2.0}]
        set layer m3
    }
    lassign [split $key ,] slot
    set yt [track_centre $slot $port]
    box values [grid [expr {$x - 0.1}]] [grid [expr {$yt - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$yt + 0.1}]]
    label $port c $layer
    port make $index
    incr index
}

# Write a picture of the kept layers; Magic's own plot has no colours without a display
proc write_picture {file left bottom right top scale} {
    global colours picture
    set width [expr {int(ceil(($right - $left) * $scale))}]
    set height [expr {int(ceil(($top - $bottom) * $scale))}]
    set image [lrepeat $height [string repeat [binary format c3 {255 255 255}] $width]]
    foreach layer [dict keys $colours] {
        set colour [binary format c3 [dict get $colours $layer]]
        foreach shape $picture {
            lassign $shape kept x1 y1 x2 y2
            if {$kept ne $layer} continue
            set c1 [expr {max(0, int(($x1 - $left) * $scale))}]
            set c2 [expr {min($width - 1, int(($x2 - $left) * $scale))}]
            set r1 [expr {max(0, int(($top - $y2) * $scale))}]
            set r2 [expr {min($height - 1, int(($top - $y1) * $scale))}]
            set run [string repeat $colour [expr {$c2 - $c1 + 1}]]
            for {set r $r1} {$r <= $r2} {incr r} {
                lset image $r [string replace [lindex $image $r] [expr {3 * $c1}] [expr {3 * $c2 + 2}] $run]
            }
        }
    }
    set out [open $file w]
    fconfigure $out -translation binary
    puts -nonewline $out "P6\n$width $height\n255\n"
    foreach line $image {puts -nonewline $out $line}
    close $out
}

# Write the layout and its picture
select top cell
lassign [lmap v [box values] {expr {$v / 200.0}}] x1 y1 x2 y2
puts "trimdac: [format %.2f [expr {$x2 - $x1}]] by [format %.2f [expr {$y2 - $y1}]] um"
gds write $cellname
write_picture $cellname.pnm $x1 $y1 $x2 $y2 4.0
quit -noprompt
