# Schematic from a leaf netlist

# Each device becomes its kit symbol on a grid, every pin tied to its net by a
# label at the pin's end, and the comment above it becomes text beside it.

set library /usr/local/share/xschem/xschem_library
if {[info exists ::env(XSCHEM_LIBRARY)]} {
    set library $::env(XSCHEM_LIBRARY)
}

# Pin ends of each symbol, in netlist order
set symbols {
    nfet {D {20 -30} G {-20 0} S {20 30} B {20 0}}
    pfet {D {20 30} G {-20 0} S {20 -30} B {20 0}}
    res {P {0 -30} M {0 30} B {-20 0}}
    mim {c0 {0 -30} c1 {0 30}}
    capa {p {0 -30} m {0 30}}
}

# Read the deck into logical lines with their comments
proc read_lines {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc parameters {words} {
    set result {}
    foreach word $words {
        if {[regexp {^([A-Za-z_]+)=(.+)$} $word -> key value]} {
            dict set result [string tolower $key] $value
        } else {
            error "not a parameter: $word"
        }
    }
    return $result
}

# Classify one element line
proc element {words} {
    set name [lindex $words 0]
    switch -glob -- [string tolower $name] {
        x* {
            set model ""
            foreach word [lrange $words 1 end] {
                if {[string match sky130_fd_pr__* $word]} {
                    set model $word
                    break
                }
            }
            set at [lsearch -exact $words $model]
            set nodes [lrange $words 1 [expr {$at - 1}]]
            set values [parameters [lrange $words [expr {$at + 1}] end]]
            set short [string range $model 14 end]
            if {[regexp {^(n|p)fet_01v8(_lvt)?$} $short -> type]} {
                set kind [expr {$type eq "n" ? "nfet" : "pfet"}]
                foreach key {w l} {
                    if {![dict exists $values $key]} { error "$name has no [string toupper $key]" }
                }
                set nf [expr {[dict exists $values nf] ? [dict get $values nf] : 1}]
                set attributes "name=[string range $name 1 end] L=[dict get $values l] W=[dict get $values w] nf=$nf mult=1 model=$short spiceprefix=X"
                set count 4
            } elseif {[regexp {^res_x?high_po_[0-9p]+$} $short]} {
                set kind res
                set attributes "name=[string range $name 1 end] L=[dict get $values l] model=$short spiceprefix=X mult=1"
                set count 3
            } elseif {$short eq "cap_mim_m3_1"} {
                set kind mim
                set attributes "name=[string range $name 1 end] model=$short W=[dict get $values w] L=[dict get $values l] MF=1 spiceprefix=X"
                set count 2
            } else {
                error "$name: no symbol for $model"
            }
            foreach key {mult m mf} {
                if {[dict exists $values $key] && [dict get $values $key] != 1} {
                    error "$name: $key must be 1, use separate instances"
                }
            }
            if {[llength $nodes] != $count} {
                error "$name has [llength $nodes] nodes, $model needs $count"
            }
            return [list $kind $nodes $attributes [string range $short 0 end] $short]
        }
        c* {
            if {[llength $words] != 4} { error "$name: expected C name plus minus value" }
            return [list capa [lrange $words 1 2] "name=$name value=[lindex $words 3] m=1" capa ""]
        }
        default {
            error "$name: only kit devices and wire-load capacitors belong in a leaf"
        }
    }
}

proc symbol_path {kind short} {
    switch -- $kind {
        capa { return devices/capa.sym }
        default { return sky130_fd_pr/$short.sym }
    }
}

proc escape {text} {
    return [string map {\{ \\\{ \} \\\} \\ \\\\} $text]
}

# Write the schematic
proc convert {source target} {
    global symbols
    set lines [read_lines $source]
    set subckt ""
    set ports {}
    set devices {}
    set comment {}
    set header {}
    foreach line $lines {
        set trimmed [string trim $line]
        if {$trimmed eq ""} {
            continue
        }
        if {[string match {\**} $trimmed]} {
            lappend comment [string trim [string range $trimmed 1 end]]
            continue
        }
        set words [regexp -all -inline {\S+} $trimmed]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set subckt [lindex $words 1]
            set ports [lrange $words 2 end]
            set header $comment
            set comment {}
            continue
        }
        if {$first eq ".ends"} {
            break
        }
        if {[string match .* $first]} {
            error "$source: directive not allowed in a leaf: $trimmed"
        }
        if {$subckt eq ""} {
            error "$source: element before .subckt: $trimmed"
        }
        lappend devices [list [element $words] $comment]
        set comment {}
    }
    if {$subckt eq "" || [llength $devices] == 0} {
        error "$source: no subcircuit with devices"
    }

    set out [open $target w]
    puts $out "v {xschem version=3.4.7 file_version=1.2}"
    puts $out "G {}"
    puts $out "K {}"
    puts $out "V {}"
    puts $out "S {}"
    puts $out "E {}"
    set note "Typed out by tools/schematic.tcl from cells/[file tail $source]; edit that file, not this one."
    puts $out "T {[escape $note]} 0 -160 0 0 0.4 0.4 {}"

    # Place the ports in subcircuit order
    set x 0
    foreach port $ports {
        puts $out "C {devices/iopin.sym} $x -60 0 0 {name=p_$port lab=$port}"
        incr x 120
    }

    # Place the devices, six to a row
    set column 0
    set row 0
    set label 0
    foreach entry $devices {
        lassign $entry device text
        lassign $device kind nodes attributes short model
        set x [expr {$column * 420}]
        set y [expr {200 + $row * 320}]
        set symbol [symbol_path $kind $model]
        puts $out "C {$symbol} $x $y 0 0 {$attributes}"
        foreach {pin offset} [dict get $symbols $kind] node $nodes {
            lassign $offset dx dy
            incr label
            puts $out "C {devices/lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 [expr {$dx < 0 ? 0 : 1}] {name=l$label sig_type=std_logic lab=$node}"
        }
        if {[llength $text] > 0} {
            puts $out "T {[escape [join $text \n]]} [expr {$x - 60}] [expr {$y - 110}] 0 0 0.25 0.25 {}"
        }
        incr column
        if {$column == 6} {
            set column 0
            incr row
        }
    }
    close $out
    puts "schematic: $target, [llength $devices] devices, ports $ports"
}

if {$argc != 2} {
    puts stderr "usage: tclsh tools/schematic.tcl cells/NAME.spice cells/NAME.sch"
    exit 2
}
if {[catch {convert [lindex $argv 0] [lindex $argv 1]} message]} {
    puts stderr "schematic: $message"
    exit 1
}
