# -----------------------------------------------------------------------------
# model_fit.test   Section fits against responses with known answers
# -----------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::test ::tcltest::makeFile ::tcltest::removeFile

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases model_fit]
source [file join $root scripts model_fit.tcl]

# -----------------------------------------------------------------------------
# Synthetic responses
# -----------------------------------------------------------------------------

# Points of a section, 40 a decade from 10 kHz to 20 GHz as the block deck
# sweeps, each times a first-order high-pass at CORNER when one is given.
proc synthetic {parameters {corner 0}} {
    set freqs {}
    set real {}
    set imag {}
    for {set index 0} {$index <= 252} {incr index} {
        set freq [expr {1e4 * 10 ** ($index / 40.0)}]
        lassign [modelfit::section $parameters $freq] re im
        if {$corner > 0} {
            # s/wc / (1 + s/wc) = (x^2 + j x) / (1 + x^2)
            set x [expr {$freq / $corner}]
            set hp_re [expr {$x * $x / (1 + $x * $x)}]
            set hp_im [expr {$x / (1 + $x * $x)}]
            lassign [list [expr {$re * $hp_re - $im * $hp_im}] [expr {$re * $hp_im + $im * $hp_re}]] re im
        }
        lappend freqs $freq
        lappend real $re
        lappend imag $im
    }
    return [list $freqs $real $imag]
}

proc fitted {parameters with_zero {corner 0}} {
    modelfit::fit_section {*}[synthetic $parameters $corner] $with_zero $corner
}

# Largest relative error of gain, zero, pole frequency and q
proc worst_error {fit known} {
    set worst 0.0
    foreach key {gain fz_hz f0_hz q} {
        set want [dict get $known $key]
        set got [dict get $fit $key]
        if {$want == 0} {
            set error [expr {abs($got) > 0 ? 1.0 : 0.0}]
        } else {
            set error [expr {abs($got / $want - 1)}]
        }
        set worst [expr {max($worst, $error)}]
    }
    return $worst
}

set stage [dict create gain 2.3 fz_hz 1.3e9 f0_hz 1.45e9 q 0.62]
set tia   [dict create gain 1720.0 fz_hz 0 f0_hz 8.5e8 q 0.95]

# -----------------------------------------------------------------------------
# Known sections
# -----------------------------------------------------------------------------

test fit-stage-recovered {a stage section with its zero comes back within 1%} -body {
    expr {[worst_error [fitted $stage 1] $stage] < 0.01}
} -result 1

test fit-tia-recovered {the TIA's complex pole pair comes back within 1%} -body {
    expr {[worst_error [fitted $tia 0] $tia] < 0.01}
} -result 1

test fit-stage-under-loop {a stage under the offset loop's high-pass at 0.6 MHz comes back within 1%} -body {
    expr {[worst_error [fitted $stage 1 0.6e6] $stage] < 0.01}
} -result 1

test fit-loop-left-in {the same stage fitted with the high-pass left in is off by more than 1%} -body {
    set fit [modelfit::fit_section {*}[synthetic $stage 0.6e6] 1]
    expr {[worst_error $fit $stage] > 0.01}
} -result 1

foreach {key label} {f0_hz pole fz_hz zero gain gain} {
    test fit-caught-$key "a factor of 2 in the $label is caught" -body {
        set changed [dict replace $stage $key [expr {2 * [dict get $stage $key]}]]
        set fit [fitted $changed 1]
        list [expr {[worst_error $fit $stage] > 0.4}] \
             [expr {abs([dict get $fit $key] / [dict get $changed $key] - 1) < 0.01}]
    } -result {1 1}
}

test fit-real-poles {a pair of real poles (q below 0.5) is fitted too} -body {
    set driver [dict create gain 1.67 fz_hz 0 f0_hz 1.9e10 q 0.28]
    expr {[worst_error [fitted $driver 1] $driver] < 0.01}
} -result 1

test fit-band-rising {a block that never falls 3 dB is fitted up to 10 GHz} -body {
    set rising [dict create gain 1.6 fz_hz 2.0e9 f0_hz 1.5e10 q 0.5]
    set fit [fitted $rising 1]
    list [expr {[worst_error $fit $rising] < 0.01}] [dict get $fit top_hz]
} -result {1 10e9}

test fit-band {the band ends at the block's own -3 dB point} -body {
    set fit [fitted $stage 1]
    lassign [synthetic $stage] freqs real imag
    set mags [lmap re $real im $imag {modelfit::magnitude $re $im}]
    set top [dict get $fit top_hz]
    set ratio [expr {[modelfit::magnitude_at $freqs $mags $top]
                     / [modelfit::magnitude_at $freqs $mags 50e6]}]
    expr {abs($ratio - sqrt(0.5)) < 0.002}
} -result 1

# -----------------------------------------------------------------------------
# Loop corners and swing
# -----------------------------------------------------------------------------

test loop-corner {a first-order high-pass corner comes back within 1%} -body {
    set corner [modelfit::loop_corner {*}[synthetic $stage 4.7e5]]
    expr {abs($corner / 4.7e5 - 1) < 0.01}
} -result 1

test loop-corner-none {a response with no high-pass has no corner} -body {
    modelfit::loop_corner {*}[synthetic $stage]
} -returnCodes error -match glob -result {*never falls to 0.707*}

test swing-tanh {half the span of a limiting transfer} -setup {
    set lines {}
    for {set step -60} {$step <= 60} {incr step} {
        set input [expr {$step / 100.0}]
        lappend lines "$input [expr {0.57 * tanh(8.0 * $input / 0.57)}]"
    }
    set path [makeFile [join $lines \n] swing_tanh.txt]
} -body {
    format %.3f [modelfit::swing $path]
} -cleanup {
    removeFile swing_tanh.txt
} -result 0.570

test swing-short {a sweep that stops on the slope fails} -setup {
    set lines {}
    for {set step -10} {$step <= 10} {incr step} {
        set input [expr {$step / 100.0}]
        lappend lines "$input [expr {0.57 * tanh(2.3 * $input / 0.57)}]"
    }
    set path [makeFile [join $lines \n] swing_short.txt]
} -body {
    modelfit::swing $path
} -cleanup {
    removeFile swing_short.txt
} -returnCodes error -match glob -result {*stops short of the limits*}

# -----------------------------------------------------------------------------
# Bad input files
# -----------------------------------------------------------------------------

test read-missing {a missing response file fails and names it} -body {
    modelfit::read_response [file join $cases no_such_block.txt]
} -returnCodes error -match glob -result {*no_such_block.txt does not exist}

test read-empty {an empty response file fails} -body {
    modelfit::read_response [file join $cases response_empty.txt]
} -returnCodes error -match glob -result {*response_empty.txt is empty}

test read-garbled {a field that is not a number fails with its line} -body {
    modelfit::read_response [file join $cases response_garbled.txt]
} -returnCodes error -match glob -result {*line 3: "abc" is not a number}

test read-columns {a line of four fields fails with its line} -body {
    modelfit::read_response [file join $cases response_four_columns.txt]
} -returnCodes error -match glob -result {*line 3 holds 4 fields, not 3}

test read-backwards {frequencies that do not increase fail} -body {
    modelfit::read_response [file join $cases response_backwards.txt]
} -returnCodes error -match glob -result {*: frequency 2*does not increase}

test read-short {a file of too few points fails} -setup {
    set path [makeFile " frequency h_re h_im\n1e7 1 0\n2e7 1 0\n" response_short.txt]
} -body {
    modelfit::read_response $path
} -cleanup {
    removeFile response_short.txt
} -returnCodes error -match glob -result {*holds 2 points, fewer than 8}

# -----------------------------------------------------------------------------
# Loops
# -----------------------------------------------------------------------------

# A forward section over 1 + T, 40 points a decade from 1 kHz to 20 GHz,
# with the loop gain T given as a command that takes s = j w and returns
# {real imag}
proc closed_loop {parameters loop} {
    set freqs {}
    set real {}
    set imag {}
    for {set index 0} {$index <= 292} {incr index} {
        set freq [expr {1e3 * 10 ** ($index / 40.0)}]
        lassign [modelfit::section $parameters $freq] re im
        lassign [{*}$loop [expr {2 * acos(-1) * $freq}]] tr ti
        set dr [expr {1.0 + $tr}]
        set norm [expr {$dr * $dr + $ti * $ti}]
        lappend freqs $freq
        lappend real [expr {($re * $dr + $im * $ti) / $norm}]
        lappend imag [expr {($im * $dr - $re * $ti) / $norm}]
    }
    return [list $freqs $real $imag]
}

# wi / (s (1 + s/wp)) at s = j w
proc integrator_loop {wi wp w} {
    set dr [expr {-$w * $w / $wp}]
    set di $w
    set norm [expr {$dr * $dr + $di * $di}]
    list [expr {$wi * $dr / $norm}] [expr {-$wi * $di / $norm}]
}

# t0 / (1 + s/wp) at s = j w
proc gain_loop {t0 wp w} {
    set x [expr {$w / $wp}]
    list [expr {$t0 / (1 + $x * $x)}] [expr {-$t0 * $x / (1 + $x * $x)}]
}

set pi [expr {acos(-1)}]

test loop-pole {the pole behind an integrator is found within 2%} -body {
    set response [closed_loop $tia [list integrator_loop [expr {2 * $pi * 6e5}] [expr {2 * $pi * 2.2e6}]]]
    set corner [modelfit::loop_corner {*}$response]
    expr {abs([modelfit::integrator_pole {*}$response $corner] / 2.2e6 - 1) < 0.02}
} -result 1

test loop-pole-half {a pole at half the frequency is told apart} -body {
    set response [closed_loop $tia [list integrator_loop [expr {2 * $pi * 6e5}] [expr {2 * $pi * 1.1e6}]]]
    set corner [modelfit::loop_corner {*}$response]
    expr {abs([modelfit::integrator_pole {*}$response $corner] / 1.1e6 - 1) < 0.02}
} -result 1

test loop-gain {the gain of a loop with one pole is found within 2%} -body {
    set response [closed_loop $stage [list gain_loop 21.0 [expr {2 * $pi * 2.5e4}]]]
    set corner [modelfit::loop_corner {*}$response]
    list [expr {abs([modelfit::loop_dc_gain {*}$response $corner] / 21.0 - 1) < 0.02}] \
        [expr {abs($corner / (2.5e4 * sqrt(22.0 ** 2 - 2)) - 1) < 0.01}]
} -result {1 1}

test loop-gain-half {half the gain is told apart} -body {
    set response [closed_loop $stage [list gain_loop 10.5 [expr {2 * $pi * 5e4}]]]
    set corner [modelfit::loop_corner {*}$response]
    expr {abs([modelfit::loop_dc_gain {*}$response $corner] / 10.5 - 1) < 0.02}
} -result 1

test loop-short {a corner that leaves too few points below it fails} -body {
    set response [closed_loop $stage [list gain_loop 21.0 [expr {2 * $pi * 2.5e4}]]]
    modelfit::loop_dc_gain {*}$response 100
} -returnCodes error -match glob -result {1 points below 1000 Hz, fewer than 8}

# -----------------------------------------------------------------------------
# Limit shape
# -----------------------------------------------------------------------------

# A DC transfer from -1.2 to 1.2 V in 10 mV steps of
# S tanh(u (1 + a u^2) / (1 + b u^2)), u = g x / S, wide enough that its
# ends reach the swing
proc transfer_file {name swing slope a b} {
    set lines [list "v-sweep transfer"]
    for {set step -120} {$step <= 120} {incr step} {
        set x [expr {$step / 100.0}]
        set u [expr {$slope * $x / $swing}]
        lappend lines [format "%.6e %.9e" $x [expr {$swing * tanh($u * (1 + $a * $u * $u) / (1 + $b * $u * $u))}]]
    }
    makeFile [join $lines \n] $name
}

test shape-known {a known shape is found within 1%} -setup {
    set path [transfer_file shape_known.txt 0.57 2.3 9.6 3.8]
} -body {
    lassign [modelfit::limit_shape $path 2.3] a b
    list [expr {abs($a / 9.6 - 1) < 0.01}] [expr {abs($b / 3.8 - 1) < 0.01}]
} -cleanup {
    removeFile shape_known.txt
} -result {1 1}

test shape-tanh {a plain tanh gives no shape} -setup {
    set path [transfer_file shape_tanh.txt 0.25 1.7 0 0]
} -body {
    lassign [modelfit::limit_shape $path 1.7] a b
    expr {abs($a) < 1e-6 && abs($b) < 1e-6}
} -cleanup {
    removeFile shape_tanh.txt
} -result 1

test shape-half {half the expansion is told apart} -setup {
    set path [transfer_file shape_half.txt 0.57 2.3 4.8 3.8]
} -body {
    lassign [modelfit::limit_shape $path 2.3] a b
    expr {abs($a / 4.8 - 1) < 0.01}
} -cleanup {
    removeFile shape_half.txt
} -result 1

test shape-soft {a limit softer than tanh is fitted with a below b} -setup {
    set lines [list "v-sweep transfer"]
    for {set step -120} {$step <= 120} {incr step} {
        set u [expr {1.7 * $step / 100.0 / 0.25}]
        lappend lines [format "%.6e %.9e" [expr {$step / 100.0}] [expr {0.25 * 2 / acos(-1) * atan(acos(-1) * $u / 2)}]]
    }
    set path [makeFile [join $lines \n] shape_soft.txt]
} -body {
    lassign [modelfit::limit_shape $path 1.7] a b
    expr {$a >= 0 && $b > $a && 3 * $a >= $b}
} -cleanup {
    removeFile shape_soft.txt
} -result 1

# The driver's DC sweep at the slow corner, whose free fit has both
# coefficients negative
test shape-fallback {a fit that would turn back falls back to b = 0} -body {
    lassign [modelfit::limit_shape [file join $cases transfer_drv_slow.txt] 1.5] a b
    list [expr {$a >= 0 && $a < 0.5}] $b
} -result {1 0.0}

test shape-sharp-only {a sharper limit with no bend is found with b = 0} -setup {
    set path [transfer_file shape_sharp.txt 0.57 2.3 2.0 0]
} -body {
    lassign [modelfit::limit_shape $path 2.3] a b
    list [expr {abs($a / 2.0 - 1) < 0.01}] [expr {abs($b) < 0.01}]
} -cleanup {
    removeFile shape_sharp.txt
} -result {1 1}

test shape-asymmetric {a sweep that is not centred on zero fails} -setup {
    set lines [list "v-sweep transfer"]
    for {set step -60} {$step <= 59} {incr step} {
        lappend lines [format "%.6e %.9e" [expr {$step / 100.0}] [expr {0.5 * tanh($step / 10.0)}]]
    }
    set path [makeFile [join $lines \n] shape_asymmetric.txt]
} -body {
    modelfit::limit_shape $path 2.3
} -cleanup {
    removeFile shape_asymmetric.txt
} -returnCodes error -match glob -result {*the sweep is not symmetric about zero}

test shape-missing {a missing transfer fails and names it} -body {
    modelfit::limit_shape [file join $cases no_such_transfer.txt] 2.3
} -returnCodes error -match glob -result {*no_such_transfer.txt does not exist}

# -----------------------------------------------------------------------------
# Slew
# -----------------------------------------------------------------------------

# Ramps at RISE and FALL V/s between -0.5 and 0.5 V, 1 ps a point, with
# a flat stretch at each end
proc ramp_file {name rise fall} {
    set lines [list "time la"]
    set value -0.5
    for {set step 0} {$step < 2000} {incr step} {
        set time [expr {$step * 1e-12}]
        if {$step >= 10 && $step < 1000} {
            set value [expr {min(0.5, $value + $rise * 1e-12)}]
        } elseif {$step >= 1010} {
            set value [expr {max(-0.5, $value - $fall * 1e-12)}]
        }
        lappend lines [format "%.6e %.9e" $time $value]
    }
    makeFile [join $lines \n] $name
}

test slew-known {the mean of the fastest rise and fall} -setup {
    set path [ramp_file slew_known.txt 3e9 2e9]
} -body {
    format %.4g [modelfit::slew $path]
} -cleanup {
    removeFile slew_known.txt
} -result 2.5e+09

test slew-order {a faster fall than rise gives the same mean} -setup {
    set path [ramp_file slew_order.txt 2e9 3e9]
} -body {
    format %.4g [modelfit::slew $path]
} -cleanup {
    removeFile slew_order.txt
} -result 2.5e+09

test slew-flat {an output that never falls fails} -setup {
    set path [makeFile "time la\n[join [lmap step {0 1 2 3 4 5 6 7 8 9} {format "%de-12 %g" $step [expr {$step * 0.01}]}] \n]" slew_flat.txt]
} -body {
    modelfit::slew $path
} -cleanup {
    removeFile slew_flat.txt
} -returnCodes error -match glob -result {*slew_flat.txt: the output does not both rise and fall}

test slew-backwards {a time that does not increase fails} -setup {
    set path [makeFile "time la\n[join [lmap step {0 1 2 3 4 4 6 7 8 9} {format "%de-12 %g" $step [expr {($step % 3) * 0.01}]}] \n]" slew_back.txt]
} -body {
    modelfit::slew $path
} -cleanup {
    removeFile slew_back.txt
} -returnCodes error -match glob -result {*slew_back.txt: time 4e-12 does not increase}

test slew-missing {a missing transient fails and names it} -body {
    modelfit::slew [file join $cases no_such_step.txt]
} -returnCodes error -match glob -result {*no_such_step.txt does not exist}

tcltest::cleanupTests
