# Analytic account of the shaper peak

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval account {
    variable step 0.1e-9
    # Magic's sky130A extraction rules for poly over field: aF/um2 and aF/um of edge
    variable poly_area_af 106.13
    variable poly_edge_af 55.27
    # Each passive's length as the run's own netlist draws it: name, cell, instance, kind
    variable instances {rf_unit csa XRF1 xhigh r2_unit shaper XR2A1 xhigh r3 shaper XR3 high
        r3s0 shaper XR3S0 high r3s1 shaper XR3S1 high r3s2 shaper XR3S2 high r7 shaper XR7 high
        r7s0 shaper XR7S0 high r7s1 shaper XR7S1 high r7s2 shaper XR7S2 high}
}

# Ideal shaper on a uniform grid: C2 and R3a in series into the virtual ground,
# R2a beside them, R7 parallel to C7 as feedback. Returns the output samples.
proc account::shaper {network dt inputs} {
    foreach name {r3 r2 r7 c2 c7} {
        if {![dict exists $network $name] || !([dict get $network $name] > 0)} {
            error "the shaper network needs a positive $name"
        }
        set $name [dict get $network $name]
    }
    set vc 0.0
    set vo 0.0
    set outputs [list $vo]
    set previous [lindex $inputs 0]
    foreach u [lrange $inputs 1 end] {
        set half [expr {0.5 * ($previous + $u)}]
        set k1c [expr {($previous - $vc) / ($r3 * $c2)}]
        set k1o [expr {(-($previous - $vc) / $r3 - $previous / $r2 - $vo / $r7) / $c7}]
        set c [expr {$vc + 0.5 * $dt * $k1c}]
        set o [expr {$vo + 0.5 * $dt * $k1o}]
        set k2c [expr {($half - $c) / ($r3 * $c2)}]
        set k2o [expr {(-($half - $c) / $r3 - $half / $r2 - $o / $r7) / $c7}]
        set c [expr {$vc + 0.5 * $dt * $k2c}]
        set o [expr {$vo + 0.5 * $dt * $k2o}]
        set k3c [expr {($half - $c) / ($r3 * $c2)}]
        set k3o [expr {(-($half - $c) / $r3 - $half / $r2 - $o / $r7) / $c7}]
        set c [expr {$vc + $dt * $k3c}]
        set o [expr {$vo + $dt * $k3o}]
        set k4c [expr {($u - $c) / ($r3 * $c2)}]
        set k4o [expr {(-($u - $c) / $r3 - $u / $r2 - $o / $r7) / $c7}]
        set vc [expr {$vc + $dt / 6.0 * ($k1c + 2 * $k2c + 2 * $k3c + $k4c)}]
        set vo [expr {$vo + $dt / 6.0 * ($k1o + 2 * $k2o + 2 * $k3o + $k4o)}]
        lappend outputs $vo
        set previous $u
    }
    return $outputs
}

# Height of the inverted peak of a sampled output
proc account::peak {dt outputs} {
    set times {}
    for {set k 0} {$k < [llength $outputs]} {incr k} {
        lappend times [expr {$k * $dt}]
    }
    lassign [measure::extremum $times $outputs min 0 [lindex $times end]] at value
    if {!($value < 0) || $at >= [lindex $times end]} {
        error "the shaper output has no peak inside its window"
    }
    return [expr {-$value}]
}

# Step of a height that decays with tau, sampled from its edge
proc account::decaying_step {height tau dt span} {
    set samples {}
    set count [expr {int(round($span / $dt))}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend samples [expr {$height * exp(-$k * $dt / $tau)}]
    }
    return $samples
}

proc account::step_peak {network height tau {span 1e-6}} {
    variable step
    return [peak $step [shaper $network $step [decaying_step $height $tau $step $span]]]
}

proc account::gain {network} {
    dict with network {}
    return [expr {$r7 / $r3 + $r7 / $r2}]
}

# Closed form of a cancelled step: height G tau1 (exp(-t/tau1) - exp(-t/tau2)) / (tau1 - tau2)
proc account::cancelled_peak {network height} {
    dict with network {}
    set tau1 [expr {$r3 * $c2}]
    set tau2 [expr {$r7 * $c7}]
    set g [gain $network]
    if {abs($tau1 - $tau2) < 1e-6 * $tau1} {
        return [expr {$height * $g / exp(1.0)}]
    }
    set at [expr {log($tau1 / $tau2) * $tau1 * $tau2 / ($tau1 - $tau2)}]
    return [expr {$height * $g * $tau1 * (exp(-$at / $tau1) - exp(-$at / $tau2)) / ($tau1 - $tau2)}]
}

# Decay time and height of the preamplifier step, from a straight line through log(csa)
proc account::fit_decay {times values from to} {
    set n 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach t $times v $values {
        if {$t < $from || $t > $to} {
            continue
        }
        if {$v <= 0} {
            error "the preamplifier step crosses its baseline before [format %.3g $to] s"
        }
        set y [expr {log($v)}]
        incr n
        set sx [expr {$sx + $t}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $t * $t}]
        set sxy [expr {$sxy + $t * $y}]
    }
    if {$n < 10} {
        error "too few preamplifier samples to fit its decay"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    if {!($slope < 0)} {
        error "the preamplifier step does not decay"
    }
    set intercept [expr {($sy - $slope * $sx) / $n}]
    return [list [expr {exp($intercept)}] [expr {-1.0 / $slope}]]
}

proc account::netlist_lengths {path} {
    variable instances
    set cells [netlist::read_subckts $path]
    set resistors {}
    foreach {name cell instance kind} $instances {
        if {![dict exists $cells $cell]} {
            error "$path holds no subcircuit $cell"
        }
        set found {}
        foreach entry [dict get $cells $cell instances] {
            lassign $entry entry_name nodes model parameters
            if {$entry_name eq [string tolower $instance]} {
                lappend found [list $model $parameters]
            }
        }
        if {[llength $found] != 1} {
            error "$cell in $path holds [llength $found] instances $instance, not one"
        }
        lassign [lindex $found 0] model parameters
        if {$model ne "sky130_fd_pr__res_${kind}_po_0p35" || ![dict exists $parameters l]} {
            error "$instance in $cell is not a res_${kind}_po_0p35 with a length"
        }
        lappend resistors $name $kind [dict get $parameters l]
    }
    return $resistors
}

# Kit values: one deck per corner with the run's own model lines and lengths
proc account::kit_deck {header resistors} {
    set lines $header
    lappend lines "vb b 0 dc 0.675"
    set index 0
    foreach {name kind length} $resistors {
        incr index
        lappend lines "va$index a$index 0 dc 0.685" \
            "xr$index a$index b 0 sky130_fd_pr__res_${kind}_po_0p35 L=$length mult=1 m=1"
    }
    foreach {name size} {mim5 5 mim20 20} {
        incr index
        lappend lines "va$index a$index 0 dc 0.675 ac 1" \
            "xc$index a$index 0 sky130_fd_pr__cap_mim_m3_1 W=$size L=$size MF=1 m=1"
    }
    lappend lines ".control" "set num_threads=1" "op"
    set index 0
    foreach {name kind length} $resistors {
        incr index
        lappend lines "let value = 0.01 / abs(i(va$index))" "echo \"$name = \$&value\""
    }
    lappend lines "ac lin 1 1meg 1meg"
    foreach {name size} {mim5 5 mim20 20} {
        incr index
        lappend lines "let value = abs(imag(i(va$index))) / (2 * pi * 1e6)" "echo \"$name = \$&value\""
    }
    lappend lines ".endc" ".end"
    return [join [linsert $lines 0 "* kit values of the shaper and feedback passives"] "\n"]
}

# Model lines of a sign-off run deck, up to and with its supply
proc account::run_header {path} {
    if {![file readable $path]} {
        error "no run deck at $path"
    }
    set handle [open $path r]
    set header {}
    foreach line [split [read $handle] "\n"] {
        if {[string match "\\**" $line]} {
            continue
        }
        lappend header $line
        if {[regexp {^\.param vdd=} $line]} {
            close $handle
            return $header
        }
    }
    close $handle
    error "$path has no .param vdd line"
}

proc account::kit_values {run_deck netlist folder} {
    file mkdir $folder
    set deck [file join $folder kit.sp]
    set resistors [netlist_lengths $netlist]
    set handle [open $deck w]
    puts $handle [kit_deck [run_header $run_deck] $resistors]
    close $handle
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b kit.sp > kit.log 2>@1} message]
    cd $here
    if {$failed} {
        puts "account: ngspice ended with: [lindex [split $message \n] 0]"
    }
    set values [dict create]
    set handle [open [file join $folder kit.log] r]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line - name value] && [measure::finite $value]} {
            dict set values $name $value
        }
    }
    close $handle
    foreach name {rf_unit r2_unit r3 r3s0 r3s1 r3s2 r7 r7s0 r7s1 r7s2 mim5 mim20} {
        if {![dict exists $values $name] || !([dict get $values $name] > 0)} {
            error "ngspice gave no $name in [file join $folder kit.log]"
        }
    }
    return $values
}

# Shaper network at a tp code; segment k stays in when bit k is high
proc account::network {kit tp} {
    set r3 [dict get $kit r3]
    set r7 [dict get $kit r7]
    foreach bit {0 1 2} {
        if {($tp >> $bit) & 1} {
            set r3 [expr {$r3 + [dict get $kit r3s$bit]}]
            set r7 [expr {$r7 + [dict get $kit r7s$bit]}]
        }
    }
    set unit [dict get $kit mim5]
    return [dict create r3 $r3 r2 [expr {[dict get $kit r2_unit]}] r7 $r7 \
                c2 [expr {8 * $unit}] c7 [expr {3 * $unit}]]
}

# The kit's MIM is ca (W + dw) (L + dw): ca and dw from the 5 and 20 um squares
proc account::mim_model {kit} {
    set small [expr {sqrt([dict get $kit mim5])}]
    set large [expr {sqrt([dict get $kit mim20])}]
    set root [expr {($large - $small) / 15.0}]
    return [list [expr {$root * $root}] [expr {$small / $root - 5.0}]]
}

# The gap between the 4 fC peak and (Q/Cf) G_sh/e, split into factors that multiply to it
proc account::corner {pulse_folder kit_folder} {
    variable step
    set log [file join $pulse_folder run.log]
    if {![file readable $log]} {
        error "no run log at $log"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^tp_code = (\d+)$} $text - tp]} {
        error "$log names no tp code"
    }
    set kit [kit_values [file join $pulse_folder run.sp] [file join $pulse_folder cells.spice] $kit_folder]
    set net [network $kit $tp]
    set r2_string [expr {8 * [dict get $kit r2_unit]}]
    dict set net r2 [expr {$r2_string / 8.0}]
    set rf [expr {8 * [dict get $kit rf_unit]}]
    lassign [mim_model $kit] area_density mim_growth
    set cf_kit [dict get $kit mim5]
    set cf_area [expr {25.0 * $area_density}]

    # measured pulse and preamplifier step
    set table [measure::read_table [file join $pulse_folder pulse.txt]]
    set t [measure::column $table time]
    set stepv [measure::column $table v(step)]
    set current [measure::column $table i(vcharge)]
    set sh [measure::column $table v(xfront.sh)]
    set csa [measure::column $table v(xfront.csa_out)]
    set start [measure::step_time $t $stepv 0.45e-6 0.55e-6]
    set charge [expr {abs([measure::charge_fc $t $current $start]) * 1e-15}]
    set shape [measure::shaped_pulse $t $sh $start down 5e-6]
    set measured [dict get $shape depth]
    set base [measure::mean $t $csa [expr {$start - 200e-9}] [expr {$start - 10e-9}]]
    set csa_step [lmap value [measure::resample $t $csa $start [expr {$start + 1e-6}] $step] {
        expr {$value - $base}
    }]
    set fit_times {}
    set fit_values {}
    foreach time $t value $csa {
        lappend fit_times [expr {$time - $start}]
        lappend fit_values [expr {$value - $base}]
    }
    lassign [fit_decay $fit_times $fit_values 0.3e-6 1.3e-6] fit_height fit_tau

    # chain of responses, from the hand formula to the transistors
    set g [gain $net]
    set tau_f [expr {$rf * $cf_kit}]
    set tau_pz [expr {[dict get $net c2] * ([dict get $net r2] + [dict get $net r3])}]
    set height [expr {$charge / $cf_kit}]
    set hand [expr {$charge / $cf_area * $g / exp(1.0)}]
    set equal [expr {$height * $g / exp(1.0)}]
    set cancelled [step_peak $net $height $tau_pz]
    set ideal [step_peak $net $height $tau_f]
    set fed [peak $step [shaper $net $step $csa_step]]
    set factors [list \
        mim_edge [expr {$equal / $hand}] \
        time_constants [expr {$cancelled / $equal}] \
        pole_zero [expr {$ideal / $cancelled}] \
        preamplifier [expr {$fed / $ideal}] \
        opamp [expr {$measured / $fed}]]

    # Rf line's capacitance to the substrate, which the kit's model leaves out
    variable poly_area_af
    variable poly_edge_af
    set length [expr {8 * 339.0}]
    set line_c [expr {($poly_area_af * 0.35 * $length + $poly_edge_af * 2 * $length) * 1e-18}]

    set line_effect [line_effect $net $rf $cf_kit $line_c]

    return [dict create tp $tp charge $charge measured $measured hand $hand gap [expr {$measured / $hand}] \
                line_effect $line_effect csa_peak [expr {[lindex [lsort -real $csa_step] end]}] \
                factors $factors network $net rf $rf cf_kit $cf_kit cf_area $cf_area \
                tau_f $tau_f tau_pz $tau_pz fit_tau $fit_tau fit_height $fit_height \
                gain $g line_c $line_c area_density $area_density mim_growth $mim_growth]
}

# Ideal preamplifier and shaper with Rf and each R2a string as RC lines of n sections
proc account::line_peak {network rf cf line_c sections} {
    set dt 0.05e-9
    dict with network {}
    set r2_c [expr {8 * $line_c * 355.0 / 339.0}]
    set rf_nodes [lrepeat [expr {$sections - 1}] 0.0]
    set r2_nodes [lrepeat [expr {$sections - 1}] 0.0]
    set out 1.0
    set vc 0.0
    set vo 0.0
    set lowest 0.0
    for {set k 0} {$k < 12000} {incr k} {
        set rf_flow [ladder_step rf_nodes $out [expr {$rf / $sections}] [expr {$line_c / $sections}] $dt]
        set r2_flow [ladder_step r2_nodes $out [expr {$r2 / $sections}] [expr {$r2_c / $sections}] $dt]
        set i1 [expr {($out - $vc) / $r3}]
        set vc [expr {$vc + $dt * $i1 / $c2}]
        set vo [expr {$vo + $dt * (-($i1 + $r2_flow) - $vo / $r7) / $c7}]
        set out [expr {$out - $dt * $rf_flow / $cf}]
        set lowest [expr {min($lowest, $vo)}]
    }
    return [expr {-$lowest}]
}

# One Euler step of an RC line from a driven end to the virtual ground; returns the current it delivers
proc account::ladder_step {name drive resistance capacitance dt} {
    upvar $name nodes
    set voltages [concat [list $drive] $nodes [list 0.0]]
    set flows {}
    for {set k 1} {$k < [llength $voltages]} {incr k} {
        lappend flows [expr {([lindex $voltages [expr {$k - 1}]] - [lindex $voltages $k]) / $resistance}]
    }
    set updated {}
    for {set k 0} {$k < [llength $nodes]} {incr k} {
        lappend updated [expr {[lindex $nodes $k] + $dt * ([lindex $flows $k] - [lindex $flows [expr {$k + 1}]]) / $capacitance}]
    }
    set nodes $updated
    return [lindex $flows end]
}

# Peak with the lines' capacitance over the peak with lumped resistors
proc account::line_effect {network rf cf line_c {sections 12}} {
    return [expr {[line_peak $network $rf $cf $line_c $sections] / [line_peak $network $rf $cf $line_c 1]}]
}
