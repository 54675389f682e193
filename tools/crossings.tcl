# Crossings run: each block's shortest testbench at the corners beyond the sign-off's

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set config benches/crossings.toml
set output doc/crossings.rst
set corners {ss_cold ff_hot_low_supply ss_hot_low_supply ff_passives_high ss_passives_low}
set benches {
    headroom {every block's operating point}
    startup {bias}
    reset {preamplifier}
    stab {preamplifier and shaper loops}
    pulse {preamplifier and shaper}
    disc {discriminator}
    trim {trim DAC}
}

# Run one bench at one corner and keep its figure line and row lines
proc run_bench {config bench corner} {
    puts "crossings: $bench at $corner"
    set status [catch {exec signoff sim $config $bench --corner $corner --samples 0 2>@1} log]
    set figures {}
    set rows {}
    foreach line [split $log \n] {
        if {[string match "$bench $corner:*" $line]} {
            set figures [string trim [string range $line [string length "$bench $corner:"] end]]
        } elseif {[regexp {^row (\S+), (.*) at \S+$} $line -> row verdict]} {
            lappend rows "$row: $verdict"
        }
    }
    if {$figures eq {}} {
        set figures "no figures (exit status $status)"
    }
    return [list $figures $rows]
}

set lines {}
lappend lines "Crossings" "=========" ""
lappend lines "Each block's shortest testbench was run once at the corners beyond the sign-off's three," \
    "as the specification's ranges allow them: slow and cold, fast and hot at 1.71 V, slow and hot" \
    "at 1.71 V, and the resistors and capacitors at one extreme against the transistors at the other." \
    "Every figure below, failures too, was typed by tools/crossings.tcl from" \
    "\"signoff sim $config BENCH --corner CORNER --samples 0\"; do not edit it." ""
lappend lines ".. list-table::" "   :header-rows: 1" "   :widths: 15 20 65" "" \
    "   * - Testbench" "     - Corner" "     - Figures and rows"
foreach {bench holds} $benches {
    foreach corner $corners {
        lassign [run_bench $config $bench $corner] figures rows
        lappend lines "   * - $bench ($holds)" "     - $corner" "     - $figures"
        foreach row $rows {
            lappend lines "" "       $row"
        }
    }
}

set handle [open $output w]
puts $handle [join $lines \n]
close $handle
puts "crossings: wrote $output"
