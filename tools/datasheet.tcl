# Datasheet from a sign-off run

# Usage: tclsh tools/datasheet.tcl [RUN_FOLDER [CORE_FOLDER [OUTPUT_FOLDER]]]
# Fills doc/datasheet.rst.in into OUTPUT_FOLDER/datasheet.rst (doc/ unless given)
# and draws its pictures beside it.

set tools [file dirname [file normalize [info script]]]
source [file join $tools results_table.tcl]
source [file join $tools account.tcl]
source [file join $tools plot_svg.tcl]
source [file join $tools plot_pulse.tcl]
source [file join $tools plot_chan.tcl]

# Corner names in the order of the locked limits
proc limit_corners {path} {
    set names {}
    set inside 0
    foreach line [read_lines $path] {
        if {[regexp {^\[\[corner\]\]} $line]} {
            set inside 1
        } elseif {[regexp {^\[} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^name\s*=\s*"([^"]+)"} $line - name]} {
            lappend names $name
        }
    }
    if {[llength $names] == 0} {
        error "$path names no corner"
    }
    return $names
}

proc need {path} {
    if {![file readable $path]} {
        error "the run lacks $path"
    }
    return $path
}

# Figures that a post script printed as "name = value"
proc printed {path} {
    set figures [dict create]
    foreach line [read_lines [need $path]] {
        if {[regexp {^(\w+) = (\S+)$} $line - name value] && [measure::finite $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc printed_one {path name} {
    set figures [printed $path]
    if {![dict exists $figures $name]} {
        error "$path has no $name"
    }
    return [dict get $figures $name]
}

proc tp_code {folder} {
    set path [need [file join $folder run.log]]
    foreach line [read_lines $path] {
        if {[regexp {^tp_code = (\d+)$} $line - code]} {
            return $code
        }
    }
    error "$path names no tp code"
}

proc number {value {digits 3}} {
    if {![string is double -strict $value]} {
        return $value
    }
    return [format %.${digits}g $value]
}

# reStructuredText list-table from a header and rows
proc table {header rows {widths {}}} {
    set lines [list ".. list-table::" "   :header-rows: 1"]
    if {$widths ne {}} {
        lappend lines "   :widths: $widths"
    }
    lappend lines ""
    foreach row [concat [list $header] $rows] {
        set first 1
        foreach cell $row {
            lappend lines "   [expr {$first ? "*" : " "}] - $cell"
            set first 0
        }
    }
    return [join $lines "\n"]
}

# Sampled figures of one row at one corner, from read_values
proc row_values {values row corner} {
    if {![dict exists $values $row]} {
        return {}
    }
    set found {}
    foreach entry [dict get $values $row] {
        lassign $entry where value
        if {$where eq $corner && [string is double -strict $value]} {
            lappend found $value
        }
    }
    return $found
}

proc span {found {digits 3}} {
    if {[llength $found] == 0} {
        return "not run"
    }
    set sorted [lsort -real $found]
    if {[llength $sorted] == 1} {
        return [number [lindex $sorted 0] $digits]
    }
    return "[number [lindex $sorted 0] $digits] to [number [lindex $sorted end] $digits]"
}

# A number that a testbench's deck, as the run ran it, sets in a line matching pattern
proc deck_number {path pattern} {
    set found {}
    foreach line [read_lines [need $path]] {
        if {[regexp $pattern $line - value]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1 || ![string is double -strict [lindex $found 0]]} {
        error "$path does not set one number by \"$pattern\""
    }
    return [lindex $found 0]
}

# VREF of the pulse testbench, in V, the same at every corner
proc pulse_vref {folder corners} {
    set found [lsort -unique [lmap corner $corners {
        deck_number [file join $folder spec pulse $corner run.sp] {^\.param\s.*\mvref=(\S+)}
    }]]
    if {[llength $found] != 1} {
        error "the pulse testbench's VREF differs over the corners: $found"
    }
    return [lindex $found 0]
}

# VTH for a threshold charge from VREF at each corner: the calibration trims the trip
# point to VREF with SH at rest, so SH's baseline is taken up by the trim
proc threshold_rows {folder corners} {
    set vref [expr {1e3 * [pulse_vref $folder $corners]}]
    set rows [list [list "tp code"] [list "VREF (mV)"] [list "SH baseline, taken up by the trim (mV)"] \
                  [list "Gain at 4 fC (mV/fC)"] [list "VTH for Qth = 1 fC (mV)"] [list "VTH for Qth = 2.5 fC (mV)"]]
    foreach corner $corners {
        set pulse [file join $folder spec pulse $corner]
        set base [printed_one [file join $pulse post.log] baseline_mv]
        set gain [printed_one [file join $pulse post.log] gain_mv_fc]
        set column [list [tp_code $pulse] [format %.1f $vref] [format %.1f $base] [format %.2f $gain] \
                        [format %.1f [expr {$vref - 1.0 * $gain}]] [format %.1f [expr {$vref - 2.5 * $gain}]]]
        set rows [lmap row $rows value $column {concat $row [list $value]}]
    }
    return $rows
}

# The delay testbench's input step in both runs: mV above and below the trip point
proc delay_step {folders corners} {
    set steps {}
    foreach folder $folders {
        foreach corner $corners {
            set deck [file join $folder spec disc $corner run.sp]
            lappend steps [list [expr {1e3 * [deck_number $deck {^let high = trip_on \+ (\S+)$}]}] \
                               [expr {1e3 * [deck_number $deck {^let low = trip_on - (\S+)$}]}]]
        }
    }
    set steps [lsort -unique $steps]
    if {[llength $steps] != 1} {
        error "the delay testbench's step differs over the runs and corners: $steps"
    }
    lassign [lindex $steps 0] above below
    return "from [number $above] mV above the trip point to [number $below] mV below it"
}

# Results: least, typical (tt, or the mean of its samples) and greatest over every corner
# notes: row name to the conditions that the row's words leave out
proc results_rows {folder values table corners notes} {
    set rows {}
    foreach summary [row_summaries $folder $table $values [pending_rows signoff/pending]] {
        dict with summary {}
        if {[dict exists $notes $name]} {
            append about "; [dict get $notes $name]"
        }
        set all {}
        foreach corner $corners {
            lappend all {*}[row_values $values $name $corner]
        }
        set typical [row_values $values $name [lindex $corners 0]]
        if {[llength $all] == 0} {
            lappend rows [list $about "not run" "not run" "not run" $unit $limit $netlist $status]
            continue
        }
        set sorted [lsort -real $all]
        set mean [expr {[llength $typical] ? [tcl::mathop::+ {*}$typical] / double([llength $typical]) : "not run"}]
        lappend rows [list $about [number [lindex $sorted 0] 4] [number $mean 4] [number [lindex $sorted end] 4] \
                          $unit $limit $netlist $status]
    }
    return $rows
}

# Model bench tables of one corner; the model bench must have run
proc model_table {folder corner name header} {
    set path [file join $folder spec model $corner $name]
    if {![file readable $path]} {
        error "the model bench left no $path"
    }
    set lines [read_lines $path]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $header} {
        error "$path does not start with \"$header\""
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            error "unparsed line in $path: $line"
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        error "$path holds no rows"
    }
    return $rows
}

proc model_peak {rows charge column} {
    foreach row $rows {
        if {abs([lindex $row 0] - $charge) < 1e-6} {
            return [lindex $row $column]
        }
    }
    return "not run"
}

# Pictures
proc noise_picture {folder corners picture} {
    set series {}
    foreach corner $corners {
        set path [file join $folder spec noise $corner noise_spectrum.txt]
        if {![file readable $path]} {
            error "the noise bench left no $path"
        }
        set xs {}
        set ys {}
        foreach line [read_lines $path] {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != 2 || ![measure::finite [lindex $fields 0]] || ![measure::finite [lindex $fields 1]]} {
                error "unparsed line in $path: $line"
            }
            lappend xs [lindex $fields 0]
            lappend ys [expr {[lindex $fields 1] * 1e9}]
        }
        lappend series [dict create x $xs y $ys label $corner]
    }
    return [plot::chart $picture 800 420 1 [list [dict create title "Output noise density at SH" \
        xlabel "frequency (Hz)" ylabel "nV/sqrt(Hz)" xlog 1 ylog 1 series $series]]]
}

proc threshold_picture {values corners picture} {
    set panels {}
    foreach {row title} {threshold_error_untrimmed "Before trim" threshold_error "After trim"} {
        set series {}
        set offset -0.2
        foreach corner $corners {
            set found [row_values $values $row $corner]
            if {[llength $found] == 0} {
                error "values.csv has no $row at $corner"
            }
            set xs {}
            for {set k 1} {$k <= [llength $found]} {incr k} {
                lappend xs [expr {$k + $offset}]
            }
            lappend series [dict create x $xs y $found label $corner marks 1]
            set offset [expr {$offset + 0.2}]
        }
        lappend panels [dict create title "$title (extracted core)" xlabel "mismatch sample" \
                            ylabel "threshold error (fC)" xrange {0 11} yrange {-0.8 0.8} series $series]
    }
    return [plot::chart $picture 1000 380 2 $panels]
}

proc model_picture {folder corners picture} {
    set panels {}
    foreach corner $corners {
        set rows [model_table $folder $corner model_wave.txt {time_ns transistor_mv model_mv}]
        set t {}
        set transistor {}
        set model {}
        foreach row $rows {
            lassign $row time a b
            lappend t $time
            lappend transistor $a
            lappend model $b
        }
        # window on the first pulse of the sequence
        set first {}
        foreach time $t value $transistor {
            if {$value > 5.0} {
                set first $time
                break
            }
        }
        if {$first eq {}} {
            error "model_wave.txt at $corner holds no pulse"
        }
        set window [list [expr {$first - 50}] [expr {$first + 550}]]
        lassign [plot::thin $t $transistor 3000] tx ty
        lassign [plot::thin $t $model 3000] mx my
        lappend panels [dict create title "Model against transistors at $corner" xlabel "time (ns)" xrange $window \
                            ylabel "SH below baseline (mV)" \
                            series [list [dict create x $tx y $ty label transistors] \
                                        [dict create x $mx y $my label model dash "5,3"]]]
    }
    return [plot::chart $picture 1100 380 [llength $panels] $panels]
}

# Analytic account, one column per corner
proc account_text {folder corners} {
    set results {}
    foreach corner $corners {
        puts "datasheet: account at $corner"
        lappend results [account::corner [file join $folder spec pulse $corner] [file join build datasheet kit $corner]]
    }
    set rows {}
    foreach {label script} {
        "tp code" {dict get $result tp}
        "Charge of the step (fC)" {expr {[dict get $result charge] * 1e15}}
        "Cf, area term alone (fF)" {expr {[dict get $result cf_area] * 1e15}}
        "Cf, the kit's value with its edge (fF)" {expr {[dict get $result cf_kit] * 1e15}}
        "Rf, eight 339 um segments (MOhm)" {expr {[dict get $result rf] * 1e-6}}
        "R3a (kOhm)" {expr {[dict get $net r3] * 1e-3}}
        "R7 (kOhm)" {expr {[dict get $net r7] * 1e-3}}
        "R2a, eight strings in parallel (kOhm)" {expr {[dict get $net r2] * 1e-3}}
        "C2, eight MIM units (fF)" {expr {[dict get $net c2] * 1e15}}
        "C7, three MIM units (fF)" {expr {[dict get $net c7] * 1e15}}
        "R3a C2 (ns)" {expr {[dict get $net r3] * [dict get $net c2] * 1e9}}
        "R7 C7 (ns)" {expr {[dict get $net r7] * [dict get $net c7] * 1e9}}
        "Rf Cf (us)" {expr {[dict get $result tau_f] * 1e6}}
        "C2 (R2a + R3a) (us)" {expr {[dict get $result tau_pz] * 1e6}}
        "Preamplifier decay fitted 0.3 to 1.3 us after the step (us)" {expr {[dict get $result fit_tau] * 1e6}}
        "G_sh = R7/R3a + R7/R2a" {dict get $result gain}
        "(Q/Cf) G_sh/e with Cf by its area (mV)" {expr {[dict get $result hand] * 1e3}}
        "Transistor peak (mV)" {expr {[dict get $result measured] * 1e3}}} {
        set row [list $label]
        foreach result $results {
            set net [dict get $result network]
            lappend row [number [eval $script] 4]
        }
        lappend rows $row
    }
    set figures [table [concat {Figure} $corners] $rows]

    # express the causes in % and in dB, which add to the gap
    set names {
        mim_edge "MIM edge capacitance on Cf (area value over the kit's)"
        time_constants "R3a C2 unequal to R7 C7 (cancelled step against the equal-constant formula)"
        pole_zero "Pole-zero residual (step decaying with Rf Cf against one with C2 (R2a + R3a))"
        preamplifier "Preamplifier height, rise and overshoot (measured csa_out against the ideal step)"
        opamp "Shaper op-amp bandwidth (transistor peak against the ideal shaper fed by csa_out)"
    }
    set rows {}
    foreach {key label} $names {
        set row [list $label]
        foreach result $results {
            set factor [dict get [dict get $result factors] $key]
            lappend row "[format %+.2f [expr {($factor - 1) * 100}]] % ([format %+.3f [expr {20 * log10($factor)}]] dB)"
        }
        lappend rows $row
    }
    set row [list "Sum of the causes (dB)"]
    foreach result $results {
        set sum 0.0
        foreach {key label} $names {
            set sum [expr {$sum + 20 * log10([dict get [dict get $result factors] $key])}]
        }
        lappend row [format %+.3f $sum]
    }
    lappend rows $row
    set row [list "Gap, transistor peak over (Q/Cf) G_sh/e"]
    foreach result $results {
        set gap [dict get $result gap]
        lappend row "[format %+.2f [expr {($gap - 1) * 100}]] % ([format %+.3f [expr {20 * log10($gap)}]] dB)"
    }
    lappend rows $row
    set factors [table [concat {Cause} $corners] $rows]

    set row [list "Rf and R2a as RC lines (not in the sum)"]
    foreach result $results {
        lappend row "[format %+.2f [expr {([dict get $result line_effect] - 1) * 100}]] % with [number [expr {[dict get $result line_c] * 1e15}] 3] fF on Rf"
    }
    set line [table [concat [list "Silicon effect"] $corners] [list $row]]
    return [list $figures $factors $line $results]
}

proc main {folder core {output doc}} {
    set corners [limit_corners signoff/despik.limits.toml]
    set ::corners $corners

    # check every input first, so that a short run fails before any work
    set paths [list [file join $folder report.json] [file join $folder spec values.csv] \
                   [file join $folder spec table.md] [file join $core report.json] [file join $core spec values.csv] \
                   [file join $folder spec chan [lindex $corners 0] chan.txt]]
    foreach corner $corners {
        foreach name {pulse.txt run.log run.sp post.log} {
            lappend paths [file join $folder spec pulse $corner $name]
        }
        foreach name {post.log noise_spectrum.txt} {
            lappend paths [file join $folder spec noise $corner $name]
        }
        lappend paths [file join $folder spec disc $corner run.sp] [file join $core spec disc $corner run.sp]
        foreach name {model_peaks.txt model_wave.txt} {
            lappend paths [file join $folder spec model $corner $name]
        }
    }
    set missing [lmap path $paths {expr {[file readable $path] ? [continue] : $path}}]
    if {[llength $missing] > 0} {
        error "the run lacks [join $missing {, }]"
    }
    set run [run_identity $folder]
    set core_run [run_identity $core]
    set values [read_values [file join $folder spec values.csv]]
    set core_values [read_values [file join $core spec values.csv]]
    set table [read_table [file join $folder spec table.md]]
    set run_name "signoff run signoff/[dict get $run name].toml"
    set core_name "signoff run signoff/[dict get $core_run name].toml"
    set keys [dict create @RUN@ "``$run_name`` (run folder ``$folder``, [dict get $run commit], verdict [dict get $run verdict], signoff [dict get $run version])" \
                  @CORE_RUN@ "``$core_name`` (run folder ``$core``, [dict get $core_run commit], verdict [dict get $core_run verdict])" \
                  @CORNERS@ [join $corners ", "]]

    dict set keys @THRESHOLD_TABLE@ [table [concat {Figure} $corners] [threshold_rows $folder $corners]]

    # the largest step that the model's compression is fitted at, which the corner's injection MIM sets
    set largest {}
    foreach corner $corners {
        set fitted [lmap peak [model_table $folder $corner model_peaks.txt {charge_fc transistor_mv model_mv error_pct role}] {
            expr {[lindex $peak 4] eq "fit" ? [lindex $peak 0] : [continue]}
        }]
        lappend largest [format %.1f [tcl::mathfunc::max {*}$fitted]]
    }
    set step [delay_step [list $folder $core] $corners]
    set notes [dict create disc_delay "the discriminator's input stepped $step" linearity \
        "the model's compression is fitted at the model testbench's largest step, which the corner's injection\
         MIM makes [join $largest { / }] fC at [join $corners { / }], and the model's law carries it to 20 fC"]

    # sum up each row over the corners
    dict set keys @RESULTS_TABLE@ [table {Row Least Typical Greatest Unit Limit Netlist Status} \
        [results_rows $folder $values $table $corners $notes] {28 8 8 8 7 14 14 13}]

    # set the sources of one figure side by side
    set summaries [row_summaries $folder $table $values [pending_rows signoff/pending]]
    set rows {}
    foreach {label row drawn} [list "Discriminator delay, input step $step (ns)" disc_delay disc_delay_drawn \
        "Trim DAC step (mV)" trim_lsb trim_lsb_drawn "Trim span, the smaller side (mV)" trim_span trim_span_drawn] {
        set netlist "not run"
        foreach summary $summaries {
            if {[dict get $summary name] eq $row} {
                set netlist [dict get $summary netlist]
            }
        }
        lappend rows [concat [list $label "despik run, $netlist"] \
                          [lmap corner $corners {span [row_values $values $row $corner] 4}]]
        lappend rows [concat [list $label "core run, disc and trimdac extracted alone"] \
                          [lmap corner $corners {span [row_values $core_values $drawn $corner] 4}]]
    }
    foreach {charge} {1.0 4.0 20.0} {
        set label "SH peak at [format %g $charge] fC (mV)"
        set transistor {}
        set model {}
        foreach corner $corners {
            set peaks [model_table $folder $corner model_peaks.txt {charge_fc transistor_mv model_mv error_pct role}]
            lappend transistor [number [model_peak $peaks $charge 1] 4]
            lappend model [number [model_peak $peaks $charge 2] 4]
        }
        lappend rows [concat [list $label "despik run, model bench, schematic transistors"] $transistor]
        lappend rows [concat [list $label "despik run, model bench, real-number model"] $model]
    }
    dict set keys @SOURCES_TABLE@ [table [concat {Figure Source} $corners] $rows]

    # split the ENC by block
    set rows {}
    foreach {label name} {Preamplifier enc_csa_e "Shaper op-amp" enc_shaper_e "R2a, R3a and R7" enc_passives_e
        Rf enc_rf_e VREF enc_vref_e Bias enc_bias_e Discriminator enc_disc_e "Total ENC" enc_e} {
        set row [list $label]
        foreach corner $corners {
            lappend row [format %.0f [printed_one [file join $folder spec noise $corner post.log] $name]]
        }
        lappend rows $row
    }
    dict set keys @NOISE_TABLE@ [table [concat {{Electrons rms}} $corners] $rows]

    # list the model bench peaks
    set rows {}
    foreach corner $corners {
        foreach peak [model_table $folder $corner model_peaks.txt {charge_fc transistor_mv model_mv error_pct role}] {
            lassign $peak charge transistor model error role
            lappend rows [list $corner $charge $transistor $model $error $role]
        }
    }
    dict set keys @MODEL_TABLE@ [table {Corner {Charge (fC)} {Transistors (mV)} {Model (mV)} {Error (%)} Use} $rows]

    # span the threshold error of the samples
    set rows {}
    foreach {label row} {"Before trim" threshold_error_untrimmed "After trim" threshold_error} {
        lappend rows [concat [list $label] [lmap corner $corners {span [row_values $values $row $corner]}]]
    }
    dict set keys @ERROR_TABLE@ [table [concat {{Error (fC)}} $corners] $rows]

    # account for the gain
    lassign [account_text $folder $corners] figures factors line results
    dict set keys @ACCOUNT_FIGURES@ $figures
    dict set keys @ACCOUNT_FACTORS@ $factors
    dict set keys @ACCOUNT_LINE@ $line

    # draw the pictures
    file mkdir $output
    set sizes {}
    pulse_picture [file join $folder spec pulse] $corners [file join $output pulse.png]
    lappend sizes pulse.png [file size [file join $output pulse.png]]
    lappend sizes noise.png [noise_picture $folder $corners [file join $output noise.png]]
    lappend sizes threshold.png [threshold_picture $values $corners [file join $output threshold.png]]
    plot [need [file join $folder spec chan [lindex $corners 0] chan.txt]] [file join $output chan_tt.png]
    lappend sizes chan_tt.png [file size [file join $output chan_tt.png]]
    lappend sizes model.png [model_picture $folder $corners [file join $output model.png]]
    foreach picture {bias_sch csa_sch shaper_sch disc_sch trimdac_sch disc_layout trimdac_layout} {
        need doc/$picture.png
    }

    set template [join [read_lines doc/datasheet.rst.in] "\n"]
    set text [string map $keys $template]
    if {[regexp {@[A-Z_]+@} $text missing]} {
        error "the template's $missing has no value"
    }
    file mkdir $output
    set handle [open [file join $output datasheet.rst] w]
    puts $handle $text
    close $handle
    foreach {name size} $sizes {
        puts "datasheet: [file join $output $name], $size bytes"
    }
    puts "datasheet: [file join $output datasheet.rst] from $folder and $core"
    return $results
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {$argc > 3} {
        puts stderr "usage: tclsh tools/datasheet.tcl \[RUN_FOLDER \[CORE_FOLDER \[OUTPUT_FOLDER\]\]\]"
        exit 2
    }
    set folder [expr {$argc > 0 ? [lindex $argv 0] : "build/signoff/despik"}]
    set core [expr {$argc > 1 ? [lindex $argv 1] : "build/signoff/core"}]
    set output [expr {$argc > 2 ? [lindex $argv 2] : "doc"}]
    if {[catch {main $folder $core $output} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
