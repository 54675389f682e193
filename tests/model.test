# Channel model against its own equations

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools model_fit.tcl]
set folder [file join $root build tests model]
file mkdir $folder

# Parameter set of the known answers, passed whole so that the model's own defaults can move
array set default {
    BASELINE_MV 676.981 GAIN_MV_FC 17.7105 Q_FIT_FC 4.0 GAIN20_RATIO 0.985842 Q_BIG_FC 20.0
    TPEAK_NS 51.0543 RISE50_NS 24.2145 FALL50_NS 102.402 TAU_F_NS 1061.0 TAIL_PCT 0.191249
    VOFF_MV -0.113069 LSB_MV 2.26267 HYST_MV 2.64084 HOFF_MV 0.150675 DELAY10_NS 3.9767 DELAY40_NS 2.5
    CSA_MV_FC 18.85 TP_CODE 4
}

# Compile the harness with some parameters overridden; one image per parameter set
set images [dict create]
proc harness {args} {
    global root folder images default
    if {[dict exists $images $args]} {
        return [dict get $images $args]
    }
    set image [file join $folder harness_[dict size $images].vvp]
    set parameters [array get default]
    foreach {name value} $args {
        dict set parameters $name $value
    }
    puts "model: compiling the harness with {$args}"
    model_fit::build_harness $image $parameters $root
    dict set images $args $image
    return $image
}

# Run the harness on a list of "time charge" pulses; returns {pulse lines} {trace rows}
proc run_pulses {pulses args} {
    global folder
    set name [file join $folder pulses_[pid]_[incr ::run_count].txt]
    set file [open $name w]
    foreach {t q} $pulses {
        puts $file "$t $q"
    }
    close $file
    set trace $name.trace
    set log [exec vvp -n [harness {*}$args] +pulses=$name +trace=$trace]
    set peaks {}
    foreach line [split $log "\n"] {
        if {[lindex $line 0] eq "pulse"} {
            lappend peaks [lrange $line 1 end]
        }
    }
    set file [open $trace]
    set rows {}
    foreach line [split [string trim [read $file]] "\n"] {
        lappend rows $line
    }
    close $file
    return [list $peaks $rows]
}

# Expected pulse height A(Q) of the equations
proc height {q ratio {gain 17.7105} {q_fit 4.0} {q_big 20.0}} {
    set kappa [expr {(1.0 - $ratio) / ($q_big - $ratio * $q_fit)}]
    set g0 [expr {$gain / (1.0 - $kappa * $q_fit)}]
    return [expr {$g0 * $q * (1.0 - $kappa * $q)}]
}

# Time of the lowest trace point, refined by a parabola through its neighbours
proc lowest_time {rows from to} {
    set best -1
    foreach row $rows {
        lassign $row t sh
        if {$t >= $from && $t <= $to && ($best < 0 || $sh < $low)} {
            set best $t
            set low $sh
        }
    }
    set before [lindex $rows [expr {$best - 1}] 1]
    set after [lindex $rows [expr {$best + 1}] 1]
    set curve [expr {$before - 2.0 * $low + $after}]
    return [expr {$best + 0.5 * ($before - $after) / $curve}]
}

# Mean of baseline minus SH over a time range
proc mean_depth {rows from to baseline} {
    set sum 0.0
    set count 0
    foreach row $rows {
        lassign $row t sh
        if {$t >= $from && $t <= $to} {
            set sum [expr {$sum + $baseline - $sh}]
            incr count
        }
    }
    return [expr {$sum / $count}]
}

# Times after 'start' at which SH crosses half of 'height' below the baseline, down then up
proc half_times {rows start height baseline} {
    set level [expr {$baseline - 0.5 * $height}]
    set found {}
    set previous {}
    foreach row $rows {
        lassign $row t sh
        if {$t > $start && $previous ne {}} {
            lassign $previous t0 sh0
            set down [expr {[llength $found] == 0}]
            if {$down ? ($sh0 > $level && $sh <= $level) : ($sh0 < $level && $sh >= $level)} {
                lappend found [expr {$t0 + ($level - $sh0) / ($sh - $sh0) * ($t - $t0) - $start}]
                if {[llength $found] == 2} {
                    return $found
                }
            }
        }
        set previous $row
    }
    error "SH does not cross half its height twice after $start ns"
}

proc relative {value expected} {
    expr {abs($value / $expected - 1.0)}
}

test model-peak-height {peaks equal G0 Q (1 - kappa Q) with no tail} -body {
    lassign [run_pulses {500 4.0 20500 12.0} GAIN20_RATIO 0.9 TAIL_PCT 0.0] peaks
    set errors {}
    foreach row $peaks {
        lassign $row index t q peak
        lappend errors [expr {[relative $peak [height $q 0.9]] < 1e-5}]
    }
    set errors
} -result {1 1}

test model-peak-saturates {beyond the top of the parabola the height holds at its top} -body {
    set kappa [expr {0.1 / (20.0 - 0.9 * 4.0)}]
    set top [expr {0.5 / $kappa}]
    lassign [run_pulses {500 60.0 20500 200.0 40500 1000.0} GAIN20_RATIO 0.9 TAIL_PCT 0.0] peaks
    set errors {}
    foreach row $peaks expected [list [height 60.0 0.9] [height $top 0.9] [height $top 0.9]] {
        lappend errors [expr {[relative [lindex $row 3] $expected] < 1e-5}]
    }
    set errors
} -result {1 1 1}

test model-peak-time {an isolated pulse peaks TPEAK_NS after it} -body {
    lassign [run_pulses {500 4.0} TAIL_PCT 0.0] peaks rows
    set delay [expr {[lowest_time $rows 500 800] - 500.0}]
    expr {abs($delay - $default(TPEAK_NS)) < 0.05}
} -result 1

test model-peak-time-moved {a peaking time of 80 ns moves the peak to 80 ns} -body {
    set scale [expr {80.0 / $default(TPEAK_NS)}]
    lassign [run_pulses {500 4.0} TAIL_PCT 0.0 TPEAK_NS 80.0 RISE50_NS [expr {$scale * $default(RISE50_NS)}] \
                 FALL50_NS [expr {$scale * $default(FALL50_NS)}]] peaks rows
    set delay [expr {[lowest_time $rows 500 800] - 500.0}]
    expr {abs($delay - 80.0) < 0.05}
} -result 1

test model-half-height {SH crosses half its height RISE50_NS and FALL50_NS after the step, tail or not} -body {
    set result {}
    foreach tail {0.0 0.191249 2.0} {
        lassign [run_pulses {500 4.0} TAIL_PCT $tail] peaks rows
        lassign [half_times $rows 500 [lindex $peaks 0 3] $default(BASELINE_MV)] rise fall
        lappend result [expr {abs($rise - $default(RISE50_NS)) < 0.1}] [expr {abs($fall - $default(FALL50_NS)) < 0.1}]
    }
    set result
} -result {1 1 1 1 1 1}

test model-half-height-moved {other half-height times move the crossings with them} -body {
    lassign [run_pulses {500 4.0} TAIL_PCT 0.0 RISE50_NS 29.19 FALL50_NS 85.44] peaks rows
    lassign [half_times $rows 500 [lindex $peaks 0 3] $default(BASELINE_MV)] rise fall
    list [expr {abs($rise - 29.19) < 0.1}] [expr {abs($fall - 85.44) < 0.1}]
} -result {1 1}

test model-peak-normalised {the residual leaves the 4 fC peak at exactly GAIN_MV_FC times 4} -body {
    set result {}
    foreach tail {0.191249 2.0 -2.0} {
        lassign [run_pulses {500 4.0} TAIL_PCT $tail] peaks
        lappend result [expr {[relative [lindex $peaks 0 3] [expr {4.0 * $default(GAIN_MV_FC)}]] < 1e-4}]
    }
    set result
} -result {1 1 1}

test model-first-order {half-height times of 0.2319 and 2.678 TPEAK_NS give the first-order CR-RC} -body {
    set tau $default(TPEAK_NS)
    lassign [run_pulses {500 4.0} TAIL_PCT 0.0 RISE50_NS [expr {0.2319 * $tau}] FALL50_NS [expr {2.678 * $tau}]] - rows
    set height [height 4.0 $default(GAIN20_RATIO)]
    set worst 0.0
    foreach row [lrange $rows 500 1500] {
        lassign $row t sh
        set x [expr {($t - 500.0) / $tau}]
        set expected [expr {$default(BASELINE_MV) - $height * $x * exp(1.0 - $x)}]
        set worst [expr {max($worst, abs($sh - $expected))}]
    }
    expr {$worst / $height < 1e-3}
} -result 1

test model-impossible-times {half-height times that no pulse order fits fail} -body {
    exec vvp -n [harness RISE50_NS 30.0 FALL50_NS 60.0] +pulses=[file join $folder no_such_pulses.txt]
} -returnCodes error -match glob -result {*no pulse order*}

test model-early-start {half-height times that need the pulse to start before its step fail} -body {
    exec vvp -n [harness RISE50_NS 5.0 FALL50_NS 130.0] +pulses=[file join $folder no_such_pulses.txt]
} -returnCodes error -match glob -result {*before its step*}

test model-swapped-times {a rise after the peak fails} -body {
    exec vvp -n [harness RISE50_NS 102.402 FALL50_NS 24.2145] +pulses=[file join $folder no_such_pulses.txt]
} -returnCodes error -match glob -result {*either side of the peak*}

test model-superposition {two pulses add exactly to the two single runs} -body {
    lassign [run_pulses {500 4.0 530 0.0}] - first
    lassign [run_pulses {500 0.0 530 7.0}] - second
    lassign [run_pulses {500 4.0 530 7.0}] - both
    set scale 0.0
    set worst 0.0
    foreach a $first b $second c $both {
        set sum [expr {[lindex $a 1] + [lindex $b 1] - $default(BASELINE_MV)}]
        set scale [expr {max($scale, $default(BASELINE_MV) - [lindex $c 1])}]
        set worst [expr {max($worst, abs([lindex $c 1] - $sum))}]
    }
    list [llength $both] [expr {$scale > 150.0}] [expr {$worst / $scale < 1e-6}]
} -result {5531 1 1}

test model-preamplifier {csa_mv steps by CSA_MV_FC Q and decays with TAU_F_NS} -body {
    lassign [run_pulses {500 4.0}] - rows
    set start [lindex $rows 501 2]
    set later [lindex $rows [expr {500 + 1061}] 2]
    list [expr {[relative $start [expr {18.85 * 4.0 * exp(-1.0 / 1061.0)}]] < 1e-5}] \
        [expr {[relative $later [expr {18.85 * 4.0 * exp(-1.0)}]] < 1e-5}]
} -result {1 1}

test model-tail {the mean from 1 to 2 us after a 4 fC pulse is TAIL_PCT of its height} -body {
    lassign [run_pulses {500 4.0}] - rows
    set tail [expr {100.0 * [mean_depth $rows 1500 2500 $default(BASELINE_MV)] / [height 4.0 $default(GAIN20_RATIO)]}]
    expr {[relative $tail $default(TAIL_PCT)] < 0.01}
} -result 1

test model-tail-sign {a negative TAIL_PCT gives an overshoot past the baseline} -body {
    lassign [run_pulses {500 4.0} TAIL_PCT -2.0] - rows
    set tail [expr {100.0 * [mean_depth $rows 1500 2500 $default(BASELINE_MV)] / [height 4.0 $default(GAIN20_RATIO)]}]
    expr {[relative $tail -2.0] < 0.01}
} -result 1

# Linearity runs
proc linearity {args} {
    set log [exec vvp -n [harness {*}$args] +linearity]
    set lines 0
    foreach line [split $log "\n"] {
        if {[lindex $line 0] eq "lin"} {
            incr lines
        }
        regexp {^lin_err_pct = (\S+)$} $line - error
    }
    return [list $lines $error]
}

test model-linear {lin_err_pct is 0 with GAIN20_RATIO = 1} -body {
    lassign [linearity GAIN20_RATIO 1.0] lines error
    list $lines [expr {abs($error) < 1e-4}]
} -result {20 1}

test model-compressed {lin_err_pct is 10 % with GAIN20_RATIO = 0.9} -body {
    lassign [linearity GAIN20_RATIO 0.9] lines error
    list $lines [expr {abs($error - 10.0) < 0.01}]
} -result {20 1}

test model-noise-off {SH holds the baseline exactly with the noise off} -body {
    lassign [run_pulses {100 0.0}] - rows
    set worst 0.0
    foreach row $rows {
        set worst [expr {max($worst, abs([lindex $row 1] - $default(BASELINE_MV)))}]
    }
    set worst
} -result 0.0

# Rms of SH about the baseline, and the trace itself
proc noise_run {rms seed} {
    lassign [run_pulses {100 0.0} NOISE_MV_RMS $rms SEED $seed] - rows
    set sum 0.0
    set values {}
    foreach row $rows {
        set value [expr {[lindex $row 1] - $::default(BASELINE_MV)}]
        set sum [expr {$sum + $value * $value}]
        lappend values $value
    }
    return [list [expr {sqrt($sum / [llength $rows])}] $values]
}

test model-noise {seeded SH noise has the rms asked for} -body {
    lassign [noise_run 1.0 5] rms first
    lassign [noise_run 1.0 5] - again
    lassign [noise_run 1.0 6] - other
    list [expr {abs($rms - 1.0) < 0.15}] [expr {$first eq $again}] [expr {$first ne $other}]
} -result {1 1 1}

test model-noise-scale {twice the rms gives twice the noise} -body {
    lassign [noise_run 1.0 5] small
    lassign [noise_run 2.0 5] large
    expr {[relative $large [expr {2.0 * $small}]] < 1e-4}
} -result 1

test model-missing-pulses {a missing pulse file fails} -body {
    exec vvp -n [harness] +pulses=[file join $folder no_such_pulses.txt]
} -returnCodes error -match glob -result {*cannot read pulse file*}

test model-garbled-pulses {a garbled pulse file fails} -body {
    set name [file join $folder garbled.txt]
    set file [open $name w]
    puts $file "500 4.0\n800 four"
    close $file
    exec vvp -n [harness] +pulses=$name
} -returnCodes error -match glob -result {*line 2*}

test model-unordered-pulses {pulses out of time order fail} -body {
    set name [file join $folder unordered.txt]
    set file [open $name w]
    puts $file "800 4.0\n500 4.0"
    close $file
    exec vvp -n [harness] +pulses=$name
} -returnCodes error -match glob -result {*time order*}

test model-no-plusarg {a run with neither +pulses nor +linearity fails} -body {
    exec vvp -n [harness]
} -returnCodes error -match glob -result {*+pulses*}

# Discriminator probe: trip and release levels by bisection on VTH, HIT delays, tp warning
set probe_source {
`timescale 1ns/1ps
module trip_probe;
  real q_fc = 0.0, vth_mv = 0.0, offset_mv = 0.0;
  logic q_strobe = 1'b0;
  logic [4:0] trim = 5'd0;
  logic half = 1'b0, trim_en = 1'b1, hyst_en = 1'b0;
  logic [2:0] tp = 3'd4;
  logic hit;
  real sh_mv, csa_mv;
  real low, high, level, start;

  despik_channel @PARAMETERS@ channel (.*);

  // Counting channel with every pin static from the start, fed through q_strobe
  real count_q = 0.0, count_vth = 676.981 - 30.0;
  logic count_strobe = 1'b0, count_hit;
  real count_sh, count_csa;
  int hits = 0;
  real charges[4] = '{4.0, 1.0, 2.5, 1.5};
  despik_channel @PARAMETERS@ counter (.q_fc(count_q), .q_strobe(count_strobe), .vth_mv(count_vth), .offset_mv(0.0),
    .trim(5'd16), .half(1'b0), .trim_en(1'b0), .hyst_en(1'b1), .tp(3'd4), .hit(count_hit), .sh_mv(count_sh),
    .csa_mv(count_csa));
  always @(posedge count_hit) hits++;

  initial
    foreach (charges[k]) begin
      #2000 count_q = charges[k];
      count_strobe = 1'b1;
      #10 count_strobe = 1'b0;
    end

  // Trip (SH - VTH at which HIT asserts) or release level, by bisection on VTH
  task automatic find(input bit releasing, output real margin);
    low = sh_mv - 200.0;
    high = sh_mv + 200.0;
    repeat (50) begin
      level = 0.5 * (low + high);
      vth_mv = releasing ? sh_mv + 200.0 : sh_mv - 200.0;
      #100;
      vth_mv = level;
      #100;
      if (hit) high = level; else low = level;
    end
    margin = sh_mv - level;
  endtask

  task automatic delay_at(input real trip, input real od, output real delay);
    vth_mv = sh_mv - trip - 50.0;
    #100;
    start = $realtime;
    vth_mv = sh_mv - trip + od;
    @(posedge hit);
    delay = $realtime - start;
  endtask

  real trip0, trip31, trip_half, trip_off, release_off, release_on, delay10, delay40, shift;

  initial begin
    #10;
    find(0, trip0);
    trim = 5'd31;
    find(0, trip31);
    half = 1'b1;
    find(0, trip_half);
    half = 1'b0;
    trim_en = 1'b0;
    find(0, trip_off);
    find(1, release_off);
    hyst_en = 1'b1;
    find(1, release_on);
    hyst_en = 1'b0;
    offset_mv = 7.0;
    find(0, shift);
    offset_mv = 0.0;
    delay_at(trip_off, 10.0, delay10);
    delay_at(trip_off, 40.0, delay40);
    tp = 3'd2;
    #10 tp = 3'd3;
    #10;
    $display("trip0 = %.6f", trip0);
    $display("trip31 = %.6f", trip31);
    $display("trip_half = %.6f", trip_half);
    $display("trip_off = %.6f", trip_off);
    $display("release_off = %.6f", release_off);
    $display("release_on = %.6f", release_on);
    $display("trip_offset7 = %.6f", shift);
    $display("delay10 = %.4f", delay10);
    $display("delay40 = %.4f", delay40);
    $display("hits = %0d", hits);
    $finish;
  end
endmodule
}

proc probe {} {
    global root folder probe_source default
    set source [file join $folder trip_probe.sv]
    set file [open $source w]
    set overrides [lmap {name value} [array get default] {string cat ".$name" "($value)"}]
    puts $file [string map [list @PARAMETERS@ "#([join $overrides {, }])"] $probe_source]
    close $file
    set image [file join $folder trip_probe.vvp]
    puts "model: running the discriminator probe"
    exec iverilog -g2012 -o $image [file join $root model despik_channel.sv] $source
    set log [exec vvp -n $image]
    set figures [dict create warnings 0]
    foreach line [split $log "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line - name value]} {
            dict set figures $name $value
        }
        if {[string match "*warning*tp*" $line]} {
            dict incr figures warnings
        }
    }
    return $figures
}
# A probe that cannot run leaves no figures, so its tests fail
if {[catch {probe} figures]} {
    puts "model: the discriminator probe failed: $figures"
    set figures [dict create]
}

test model-trim-span {code 0 trips 31 LSB above code 31} -body {
    dict with figures {}
    list [expr {abs($trip0 - $trip31 - 31 * $default(LSB_MV)) < 1e-3}] [expr {$trip0 > $trip31}]
} -result {1 1}

test model-trim-centre {codes 0 and 31 lie 15.5 LSB either side of VOFF_MV} -body {
    dict with figures {}
    list [expr {abs($trip0 - $default(VOFF_MV) - 15.5 * $default(LSB_MV)) < 1e-3}] \
        [expr {abs($trip31 - $default(VOFF_MV) + 15.5 * $default(LSB_MV)) < 1e-3}]
} -result {1 1}

test model-half-step {half raises the trip by half an LSB} -body {
    dict with figures {}
    expr {abs($trip_half - $trip31 - 0.5 * $default(LSB_MV)) < 1e-3}
} -result 1

test model-untrimmed {trim_en low trips at VOFF_MV, and offset_mv adds to it} -body {
    dict with figures {}
    list [expr {abs($trip_off - $default(VOFF_MV)) < 1e-3}] [expr {abs($trip_offset7 - $trip_off - 7.0) < 1e-3}]
} -result {1 1}

test model-hysteresis {release lies HOFF_MV above the trip, HYST_MV with hysteresis on} -body {
    dict with figures {}
    list [expr {abs($release_off - $trip_off - $default(HOFF_MV)) < 1e-3}] \
        [expr {abs($release_on - $trip_off - $default(HYST_MV)) < 1e-3}]
} -result {1 1}

test model-delay {HIT follows steps to 10 and 40 mV overdrive by DELAY10_NS and DELAY40_NS} -body {
    dict with figures {}
    list [expr {abs($delay10 - $default(DELAY10_NS)) < 0.002}] [expr {abs($delay40 - $default(DELAY40_NS)) < 0.002}]
} -result {1 1}

test model-counting {a static channel fed through q_strobe counts 4 and 2.5 fC but not 1 and 1.5 fC at 30 mV} -body {
    dict get $figures hits
} -result 2

test model-tp-warning {a tp other than TP_CODE warns once} -body {
    dict get $figures warnings
} -result 1

cleanupTests
