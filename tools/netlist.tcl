# SPICE subcircuit reader

namespace eval netlist {}

# Read every subcircuit of a SPICE file, xschem's commented top cell included:
# name -> {ports {...} instances {{name nodes model parameters} ...}}
proc netlist::read_subckts {path} {
    if {![file readable $path]} {
        error "no netlist at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # join continuation lines and uncover xschem's top cell
    regsub -all {\n\+} $text " " text
    regsub -all -line {^\*\*\.(subckt|ends)} $text {.\1} text

    set cells [dict create]
    set current {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {\s(\$|;).*$} $line "" line
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -glob -- [lindex $words 0] {
            .subckt {
                set current [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0 || $word eq "params:"} {
                        break
                    }
                    lappend ports $word
                }
                dict set cells $current [dict create ports $ports instances {}]
            }
            .ends {
                set current {}
            }
            x* {
                if {$current eq {}} {
                    continue
                }
                set nodes {}
                set parameters [dict create]
                foreach word [lrange $words 1 end] {
                    if {[regexp {^([^=]+)=(.*)$} $word - key value]} {
                        dict set parameters $key $value
                    } elseif {[dict size $parameters] == 0 && $word ne "params:"} {
                        lappend nodes $word
                    }
                }
                set model [lindex $nodes end]
                set nodes [lrange $nodes 0 end-1]
                dict with cells $current {
                    lappend instances [list [lindex $words 0] $nodes $model $parameters]
                }
            }
        }
    }
    return $cells
}

# Every instance whose model matches pattern, under cell, as {path {nodes model parameters}} pairs.
# Nodes are named as ngspice names them when cell is instantiated as top with its pins' names.
proc netlist::instances_of {cells cell top pattern {map {}} {prefix {}}} {
    if {$prefix eq {}} {
        set prefix $top
        foreach port [dict get $cells $cell ports] {
            dict set map $port $port
        }
    }
    set found {}
    foreach instance [dict get $cells $cell instances] {
        lassign $instance name nodes model parameters
        set resolved {}
        foreach node $nodes {
            lappend resolved [resolve $map $prefix $node]
        }
        if {[regexp "^${pattern}\$" $model]} {
            lappend found "$prefix.$name" [list $resolved $model $parameters]
        } elseif {[dict exists $cells $model]} {
            set ports [dict get $cells $model ports]
            if {[llength $ports] != [llength $resolved]} {
                error "$prefix.$name connects [llength $resolved] nodes to $model, which has [llength $ports] ports"
            }
            set inner [dict create]
            foreach port $ports node $resolved {
                dict set inner $port $node
            }
            lappend found {*}[instances_of $cells $model $top $pattern $inner "$prefix.$name"]
        }
    }
    return $found
}

proc netlist::resolve {map prefix node} {
    if {$node in {0 gnd}} {
        return 0
    }
    if {[dict exists $map $node]} {
        return [dict get $map $node]
    }
    return "$prefix.$node"
}
