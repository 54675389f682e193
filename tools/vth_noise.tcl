# Seeded threshold noise

# Gaussian samples every 5 ns, shaped by one CR-RC with the shaper's 40 ns
# time constant and scaled to the rms given, written as a PWL voltage source
# that sits in series with the threshold. The seed is fixed, so every run of
# every corner sees the same record.

proc gaussian {} {
    set u [expr {max(rand(), 1e-12)}]
    set v [expr {rand()}]
    return [expr {sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1) * $v)}]
}

proc shaped_noise {count step tau} {
    set alpha [expr {$step / ($tau + $step)}]
    set low1 0.0
    set low2 0.0
    set high 0.0
    set last 0.0
    set samples {}
    for {set i 0} {$i < $count + 200} {incr i} {
        set white [gaussian]
        set low1 [expr {$low1 + $alpha * ($white - $low1)}]
        set high [expr {(1.0 - $alpha) * ($high + $low1 - $last)}]
        set last $low1
        set low2 [expr {$low2 + $alpha * ($high - $low2)}]
        # drop the filter's start-up
        if {$i >= 200} {
            lappend samples $low2
        }
    }
    return $samples
}

proc write_source {path name plus minus rms stop seed} {
    expr {srand($seed)}
    set step 5e-9
    set count [expr {int(ceil($stop / $step)) + 1}]
    set samples [shaped_noise $count $step 40e-9]

    # scale to the rms asked for
    set sum 0.0
    foreach sample $samples {
        set sum [expr {$sum + $sample * $sample}]
    }
    set scale [expr {$rms / sqrt($sum / [llength $samples])}]

    set out [open $path w]
    puts $out "* Threshold noise, typed out by tools/vth_noise.tcl (seed $seed, [format %.3g [expr {$rms * 1e3}]] mV rms)"
    puts -nonewline $out "$name $plus $minus pwl("
    set i 0
    foreach sample $samples {
        if {$i % 6 == 0} {
            puts -nonewline $out "\n+"
        }
        puts -nonewline $out " [format %.4g [expr {$i * $step}]] [format %.4g [expr {$sample * $scale}]]"
        incr i
    }
    puts $out ")"
    close $out
    puts "vth_noise: $path, [llength $samples] samples, [format %.3g [expr {$rms * 1e3}]] mV rms, seed $seed"
}

if {$argc != 4} {
    puts stderr "usage: tclsh tools/vth_noise.tcl OUTPUT RMS_VOLTS STOP_SECONDS SEED"
    exit 2
}
lassign $argv path rms stop seed
foreach value [list $rms $stop] {
    if {![string is double -strict $value] || $value <= 0} {
        puts stderr "vth_noise: not a positive number: $value"
        exit 2
    }
}
if {![string is integer -strict $seed]} {
    puts stderr "vth_noise: seed must be an integer: $seed"
    exit 2
}
file mkdir [file dirname $path]
write_source $path vth_noise vth_noisy vth_set_out $rms $stop $seed
