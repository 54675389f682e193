# Split of the integrated output noise by block

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools post.tcl]
set case [file join $root tests cases noise_parts_ascii.txt]

test parts-keep-totals {each device's total is kept and its parts are not} -body {
    lassign [noise_parts $case] total parts
    list $total [dict size $parts] [dict get $parts xfront.xcsa.xm1] [dict get $parts rvref]
} -result {1.30767e-3 7 1.2e-3 1e-4}

test blocks-of-devices {devices fall into their blocks} -body {
    lmap device {xfront.xcsa.xm1 r.xnoise_xfront_xcsa_xrf1.rtwin r.xfront.xshaper.xr3.x0.rbody
                 r.xfront.xshaper.xrz.x0.rbody xfront.xshaper.xm7 rvref rstep xfront.xbias.xn1 rvth} {
        noise_block $device
    }
} -result {csa rf passives shaper shaper vref rig bias disc}

test breakdown-in-quadrature {block figures scale with the total ENC and add to it in quadrature} -body {
    lassign [noise_parts $case] total parts
    set blocks [noise_breakdown $total $parts 300.0]
    set sum 0.0
    dict for {block figure} $blocks {
        set sum [expr {$sum + $figure ** 2}]
    }
    list [format %.1f [dict get $blocks csa]] [format %.1f [dict get $blocks shaper]] \
        [format %.1f [expr {sqrt($sum)}]]
} -result {275.3 102.6 300.0}

test breakdown-unequal-order {the larger block wins whichever comes first in the file} -body {
    set blocks [noise_breakdown 1.0 [dict create xfront.xshaper.xm7 0.8 xfront.xcsa.xm1 0.6] 100.0]
    list [format %.0f [dict get $blocks shaper]] [format %.0f [dict get $blocks csa]]
} -result {80 60}

test breakdown-short-sum-fails {devices that do not add up to the total fail} -body {
    noise_breakdown 2.0 [dict create xfront.xcsa.xm1 1.0] 100.0
} -returnCodes error -match glob -result {*not the total*}

test garbled-file-fails {a file with no raw header fails} -setup {
    set path [makeFile "no noise here" garbled.raw]
} -body {
    noise_parts $path
} -returnCodes error -match glob -result {*not an ASCII raw file}

test missing-file-fails {a missing file fails} -body {
    noise_parts [file join $root build no_such_noise.raw]
} -returnCodes error -match glob -result {no noise summary*}

cleanupTests
