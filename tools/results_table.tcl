# Results table of the README

# Usage: tclsh tools/results_table.tcl RUN_FOLDER README PENDING RUN_NAME
# Reads spec/values.csv and spec/table.md of a sign-off run folder and the
# pending list, and rewrites the README between its two results markers.

set begin_marker "<!-- results: typed by tools/results_table.tcl from a sign-off run; do not edit -->"
set end_marker "<!-- end of results -->"
set corners {tt ss_cold ff_hot}

proc read_lines {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return [split [string trimright $text "\n"] "\n"]
}

# limits and status of each row, from the sign-off's table
proc read_table {path} {
    set rows [dict create]
    foreach line [lrange [read_lines $path] 2 end] {
        set cells [lmap cell [lrange [split $line "|"] 1 end-1] {string trim $cell}]
        if {[llength $cells] != 8} {
            error "unparsed line in $path: $line"
        }
        lassign $cells about limit worst unit where least greatest status
        dict set rows $about [dict create limit $limit unit $unit status $status]
    }
    return $rows
}

# every figure of each row and corner, from values.csv
proc read_values {path} {
    set values [dict create]
    set lines [read_lines $path]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the expected header"
    }
    foreach line [lrange $lines 1 end] {
        set cells [split $line ","]
        if {[llength $cells] != 5} {
            error "unparsed line in $path: $line"
        }
        lassign $cells row where value unit netlist
        set corner ""
        foreach name $::corners {
            if {[regexp "^${name}(\$|\[^a-z0-9\])" $where]} {
                if {[string length $name] > [string length $corner]} {
                    set corner $name
                }
            }
        }
        if {$corner eq ""} {
            error "unknown corner in $path: $where"
        }
        dict lappend values $row [list $corner $value $netlist]
    }
    return $values
}

proc pending_rows {path} {
    set keys {}
    foreach line [read_lines $path] {
        if {[regexp {^despik:spec:(\w+)\s} $line - row]} {
            lappend keys $row
        }
    }
    return $keys
}

proc figure {entries corner} {
    set found {}
    foreach entry $entries {
        lassign $entry where value
        if {$where eq $corner && [string is double -strict $value]} {
            lappend found $value
        }
    }
    if {[llength $found] == 0} {
        return "not run"
    }
    set sorted [lsort -real $found]
    set least [format %.4g [lindex $sorted 0]]
    set greatest [format %.4g [lindex $sorted end]]
    if {[llength $found] == 1} {
        return $least
    }
    return "$least to $greatest ([llength $found] seeds)"
}

# row names, their about texts and their benches, in the order of the configuration
proc read_rows {paths} {
    set rows {}
    foreach path $paths {
        set name ""
        set bench ""
        foreach line [read_lines $path] {
            if {[regexp {^\[\[spec\]\]} $line]} {
                set name ""
                set bench ""
            } elseif {[regexp {^name\s*=\s*"([^"]+)"} $line - value]} {
                set name $value
            } elseif {[regexp {^figure\s*=\s*"([^".]+)\.} $line - value]} {
                set bench $value
            } elseif {$name ne "" && [regexp {^about\s*=\s*"([^"]+)"} $line - value]} {
                lappend rows $name $value $bench
                set name ""
            }
        }
    }
    return $rows
}

# Cells that a bench ran as Magic's extraction, from the header of its first run's netlist.
# The sign-off calls a figure schematic while any block of its bench is one.
proc extracted_cells {folder bench} {
    set found {}
    foreach path [lsort [glob -nocomplain [file join $folder spec $bench * cells.spice]]] {
        foreach line [read_lines $path] {
            if {[regexp {^\* (\w+), extracted by Magic$} $line - cell]} {
                lappend found $cell
            }
        }
        break
    }
    return [lsort -unique $found]
}

# The run's identity from its report.json, and the commit whose files match its recorded inputs
proc run_identity {folder} {
    package require json
    set path [file join $folder report.json]
    set report [json::json2dict [join [read_lines $path] "\n"]]
    foreach key {name verdict version inputs} {
        if {![dict exists $report $key]} {
            error "$path has no $key"
        }
    }
    return [dict create name [dict get $report name] verdict [dict get $report verdict] \
                version [dict get $report version] folder $folder commit [input_commit [dict get $report inputs]]]
}

# The commit if every recorded input outside build/ matches its file there, else what differs
proc input_commit {inputs} {
    package require sha256
    if {[catch {exec git rev-parse --short HEAD} head]} {
        return "no commit (not a git checkout)"
    }
    set differ {}
    dict for {path digest} $inputs {
        set path [file normalize /$path]
        set path [string range $path 1 end]
        if {[string match build/* $path]} {
            continue
        }
        if {[catch {
            set pipe [open |[list git show HEAD:$path] r]
            fconfigure $pipe -translation binary
            set data [read $pipe]
            close $pipe
        }] || [sha2::sha256 -hex -- $data] ne $digest} {
            lappend differ $path
        }
    }
    if {[llength $differ] == 0} {
        return "commit $head"
    }
    return "a tree that differs from commit $head in [join $differ {, }]"
}

# Each row of the configuration with its limit, status, netlists and figures
proc row_summaries {folder table values open} {
    set summaries {}
    foreach {name about bench} [read_rows {signoff/despik.limits.toml signoff/despik.toml}] {
        if {![dict exists $table $about]} {
            error "the sign-off table has no row \"$about\""
        }
        set entries [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
        set netlists [lsort -unique [lmap entry $entries {lindex $entry 2}]]
        if {[llength $netlists] == 0} {
            set netlists {none}
        }
        set drawn [extracted_cells $folder $bench]
        if {[llength $drawn] > 0} {
            set netlists [lmap netlist $netlists {
                expr {$netlist eq "schematic" ? "schematic, [join $drawn { and }] extracted" : $netlist}
            }]
        }
        set status [dict get $table $about status]
        if {$name in $open} {
            set status "pending: $status"
        }
        lappend summaries [dict create name $name about $about entries $entries \
                               limit "[dict get $table $about limit] [dict get $table $about unit]" \
                               unit [dict get $table $about unit] netlist [join $netlists {, }] status $status]
    }
    return $summaries
}

proc main {folder readme pending run} {
    global begin_marker end_marker corners
    set table [read_table [file join $folder spec table.md]]
    set values [read_values [file join $folder spec values.csv]]
    set open [pending_rows $pending]

    set lines [list $begin_marker "" "| row | limit | [join $corners { | }] | netlist | status |" \
                   "|---|---|[string repeat {---|} [llength $corners]]---|---|"]
    foreach summary [row_summaries $folder $table $values $open] {
        dict with summary {}
        set cells [lmap corner $corners {figure $entries $corner}]
        lappend lines "| $name | $limit | [join $cells { | }] | $netlist | $status |"
    }
    set identity [run_identity $folder]
    lappend lines "" "Every figure above is from \"$run\" (run folder $folder, [dict get $identity commit])." $end_marker

    set text [join [read_lines $readme] "\n"]
    set first [string first $begin_marker $text]
    set last [string first $end_marker $text]
    if {$first < 0 || $last < $first} {
        error "$readme has no results markers"
    }
    set text "[string range $text 0 [expr {$first - 1}]][join $lines "\n"][string range $text [expr {$last + [string length $end_marker]}] end]"
    set handle [open $readme w]
    puts $handle $text
    close $handle
    puts "results_table: [expr {[llength $lines] - 7}] rows written to $readme"
}

# Run as a script; sourced by the datasheet, it only defines the procedures
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {$argc != 4} {
        puts stderr "usage: tclsh tools/results_table.tcl RUN_FOLDER README PENDING RUN_NAME"
        exit 2
    }
    main {*}$argv
}
