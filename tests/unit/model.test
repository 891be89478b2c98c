# -----------------------------------------------------------------------------
# model.test   Real-number model against its closed-form response
# -----------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::test

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts model.tcl]
set model_cases [file join $root tests cases model]
# Not "model": run alone, tcltest takes the working folder as its scratch
# folder, and the runs are deleted at the end.
set model_runs [file join [tcltest::temporaryDirectory] model_runs]

# -----------------------------------------------------------------------------
# Closed-form chain response
# -----------------------------------------------------------------------------

namespace eval closed {
    variable pi [expr {acos(-1.0)}]
}

proc closed::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc closed::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc closed::plus_one {a} {
    lassign $a ar ai
    list [expr {1.0 + $ar}] $ai
}

proc closed::section {frequency gain fz f0 q} {
    set x [expr {$frequency / $f0}]
    set zero [expr {$fz > 0 ? $frequency / $fz : 0.0}]
    multiply [list $gain 0.0] [divide [list 1.0 $zero] [list [expr {1.0 - $x * $x}] [expr {$x / $q}]]]
}

proc closed::stage {params name frequency} {
    set gain [expr {$name eq "tia" ? 1.0 : [dict get $params ${name}_gain]}]
    section $frequency $gain [dict get $params ${name}_fz_hz] \
        [dict get $params ${name}_f0_hz] [dict get $params ${name}_q]
}

# Small-signal transimpedance in ohm, with both loops closed: the
# dark-current loop an integrator behind its low-pass, the offset loop a
# gain behind its pole
proc closed::gain {params frequency} {
    variable pi
    set jw [list 0.0 [expr {2.0 * $pi * $frequency}]]

    set tia [stage $params tia $frequency]
    set wc [expr {2.0 * $pi * [dict get $params dcc_corner_hz]}]
    set wp [expr {2.0 * $pi * [dict get $params dcc_filter_hz]}]
    set wi [expr {$wp > 0 ? $wc * $wc / $wp + $wc * sqrt(1.0 + 2.0 * $wc * $wc / ($wp * $wp)) : $wc}]
    set filter [expr {$wp > 0 ? [list 1.0 [expr {2.0 * $pi * $frequency / $wp}]] : {1.0 0.0}}]
    set dark [divide [list $wi 0.0] [multiply $jw $filter]]
    set voltage [divide [multiply [list [dict get $params tia_zt_ohm] 0.0] $tia] \
                     [plus_one [multiply $tia $dark]]]

    set voltage [multiply $voltage [stage $params la1 $frequency]]
    set inner [multiply [stage $params la2 $frequency] \
                   [multiply [stage $params la3 $frequency] [stage $params la4 $frequency]]]
    set gain [dict get $params osc_loop_gain]
    set k [expr {$gain / ([dict get $params la2_gain] * [dict get $params la3_gain]
                          * [dict get $params la4_gain])}]
    set pole [expr {2.0 * $pi * [dict get $params osc_corner_hz] / sqrt((1.0 + $gain) ** 2 - 2.0)}]
    set offset [expr {$pole > 0
                      ? [multiply [divide [list $k 0.0] [list 1.0 [expr {2.0 * $pi * $frequency / $pole}]]] $inner]
                      : {0.0 0.0}}]
    set out [multiply [divide [multiply $voltage $inner] [plus_one $offset]] \
                 [stage $params drv $frequency]]
    return [expr {hypot([lindex $out 0], [lindex $out 1])}]
}

# First fall to 1/sqrt(2) of the 50 MHz gain, found on a 0.5% grid and
# then by bisection
proc closed::bandwidth {params} {
    set target [expr {[gain $params 50e6] / sqrt(2.0)}]
    set low 50e6
    while {[gain $params [set high [expr {$low * 1.005}]]] > $target} {
        set low $high
        if {$low > 20e9} {
            error "closed form never falls to -3 dB"
        }
    }
    for {set count 0} {$count < 60} {incr count} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[gain $params $middle] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# -----------------------------------------------------------------------------
# Model runs
# -----------------------------------------------------------------------------

# Steps of about 4%, which keeps the unit run short
proc test_periods {} {
    set periods 20000
    for {set period 3000} {$period >= 330} {set period [expr {int(ceil($period / 1.04))}]} {
        lappend periods $period
    }
    return $periods
}

proc relative {value reference} {
    expr {abs($value / $reference - 1.0)}
}

# Returns {bandwidth reference_gain} of the model
proc model_figures {name} {
    set params [model::read_params [file join $::model_cases $name.txt]]
    set table [model::sweep $params [test_periods] [file join $::model_runs $name]]
    list [model::bandwidth $table] [lindex $table 0 1]
}

set typical    [model::read_params [file join $model_cases typical.txt]]
set overdamped [model::read_params [file join $model_cases overdamped.txt]]
lassign [model_figures typical] typical_bandwidth typical_gain
lassign [model_figures overdamped] overdamped_bandwidth overdamped_gain

# -----------------------------------------------------------------------------
# Sweep against the closed form
# -----------------------------------------------------------------------------

test model-1.1 {typical chain: the -3 dB point is within 1% of the closed form} {
    expr {[relative $typical_bandwidth [closed::bandwidth $typical]] < 0.01}
} 1

test model-1.2 {typical chain: the 50 MHz gain is within 1% of the closed form} {
    expr {[relative $typical_gain [closed::gain $typical 50e6]] < 0.01}
} 1

test model-1.3 {repeated and real poles, loops off: -3 dB within 1%} {
    expr {[relative $overdamped_bandwidth [closed::bandwidth $overdamped]] < 0.01}
} 1

test model-1.4 {repeated and real poles, loops off: 50 MHz gain within 1%} {
    expr {[relative $overdamped_gain [closed::gain $overdamped 50e6]] < 0.01}
} 1

test model-1.5 {a factor of 2 in a pole, a zero or a gain is beyond the tolerance} {
    set missed {}
    foreach {name factor} {tia_f0_hz 2.0 la2_f0_hz 0.5 drv_f0_hz 2.0 la1_fz_hz 2.0
                           la4_fz_hz 0.5 la3_gain 2.0 tia_zt_ohm 0.5} {
        set changed [dict replace $typical $name [expr {[dict get $typical $name] * $factor}]]
        set bandwidth [closed::bandwidth $changed]
        set gain [closed::gain $changed 50e6]
        if {[relative $bandwidth $typical_bandwidth] < 0.01
                && [relative $gain $typical_gain] < 0.01} {
            lappend missed "$name x$factor"
        }
    }
    set missed
} {}

test model-1.6 {the sweep returns every period in order} {
    set table [model::sweep $typical {20000 1000 500} [file join $model_runs order]]
    lmap row $table {lindex $row 0}
} {20000 1000 500}

test model-1.7 {a vvp failure is an error that carries its message} -body {
    model::run [model::compile sweep_tb $typical [file join $model_runs bare]]
} -returnCodes error -match glob -result {vvp failed on sweep_tb.vvp: *no +periods=FILE*}

test model-1.8 {a period under four steps is refused} -body {
    model::sweep $typical {20000 3} [file join $model_runs short]
} -returnCodes error -result {period "3" is not an integer of at least 4}

test model-1.9 {parameters missing from a dict stop the build} -body {
    model::compile sweep_tb [dict remove $typical drv_q] [file join $model_runs partial]
} -returnCodes error -result {parameters have no drv_q}

# -----------------------------------------------------------------------------
# Bandwidth on synthetic tables
# -----------------------------------------------------------------------------

test model-2.1 {crossing interpolated in frequency and gain} {
    format %.6e [model::bandwidth {{20000 10.0} {2000 9.0} {1000 6.0} {500 2.0}}]
} [format %.6e [expr {5e8 + (10.0 / sqrt(2.0) - 9.0) * 5e8 / (6.0 - 9.0)}]]

test model-2.2 {rows in any order, the longest period is the reference} {
    format %.6e [model::bandwidth {{500 2.0} {1000 6.0} {20000 10.0} {2000 9.0}}]
} [format %.6e [expr {5e8 + (10.0 / sqrt(2.0) - 9.0) * 5e8 / (6.0 - 9.0)}]]

test model-2.3 {the first crossing counts when peaking follows a dip} {
    format %.6e [model::bandwidth {{20000 1.0} {4000 0.6} {2000 1.2} {1000 0.2}}]
} [format %.6e [expr {5e7 + (1.0 / sqrt(2.0) - 1.0) * 2e8 / (0.6 - 1.0)}]]

test model-2.4 {no crossing is an error} -body {
    model::bandwidth {{20000 10.0} {2000 9.0} {1000 8.0}}
} -returnCodes error -match glob -result {gain never falls to 7.07107 *up to 1e+09 Hz}

test model-2.5 {a table of two rows is too short} -body {
    model::bandwidth {{20000 10.0} {1000 1.0}}
} -returnCodes error -result {table of 2 rows is too short for a -3 dB point, 3 are needed}

test model-2.6 {a row that is not two numbers is an error} -body {
    model::bandwidth {{20000 10.0} {2000 x} {1000 1.0}}
} -returnCodes error -result {table row "2000 x" is not a positive period and a gain}

# -----------------------------------------------------------------------------
# Parameter files
# -----------------------------------------------------------------------------

proc read_case {name} {
    model::read_params [file join $::model_cases $name]
}

test model-3.1 {a complete file gives every name in order} {
    list [dict size $typical] [lindex [dict keys $typical] 0] [dict get $typical la3_f0_hz]
} {50 tia_zt_ohm 2000000000.0}

test model-3.2 {a missing file} -body {
    read_case absent.txt
} -returnCodes error -match glob -result {parameter file */absent.txt does not exist}

test model-3.3 {an empty file} -body {
    read_case empty.txt
} -returnCodes error -match glob -result {parameter file */empty.txt is empty}

test model-3.4 {a garbled line} -body {
    read_case garbled.txt
} -returnCodes error -match glob -result {*/garbled.txt line 3 is not a name and a value: tia_fz_hz}

test model-3.5 {a value that is not a number} -body {
    read_case not_number.txt
} -returnCodes error -match glob -result {*/not_number.txt line 3: value "1.6GHz" of tia_f0_hz is not a number}

test model-3.6 {an unknown name} -body {
    read_case unknown.txt
} -returnCodes error -match glob -result {*/unknown.txt line 2: unknown parameter "tia_gain"}

test model-3.7 {missing names are all listed} -body {
    read_case missing.txt
} -returnCodes error -match glob -result {parameter file */missing.txt has no la3_q, osc_corner_hz}

test model-3.8 {a negative quality factor} -body {
    read_case negative.txt
} -returnCodes error -match glob -result {*/negative.txt line 4: tia_q -0.75 must be positive}

# -----------------------------------------------------------------------------
# Eye
# -----------------------------------------------------------------------------

test model-4.1 {a short PRBS7 eye at 1 Gb/s is open and free of errors} {
    set figures [model::eye $typical 7 300 1000 [file join $model_runs eye]]
    list [dict get $figures bits] [dict get $figures bit_errors] \
        [expr {[dict get $figures eye_mv] > 100}]
} {300 0 1}

test model-4.2 {an unknown pattern is refused} -body {
    model::eye $typical 9 300 1000 [file join $model_runs eye]
} -returnCodes error -result {pattern "9" is not 7 (PRBS7) or 15 (PRBS of 2^15-1)}

# The jitter of eye_tb against scripts/eye.tcl on the testbench's own
# output. Both take the crossings between the same sampling instants, so
# they must agree to the figure's last digit.
proc jitter_against_eye {name pattern bits period options} {
    set wave [file join $::model_runs $name wave.txt]
    set figures [model::eye $::typical $pattern $bits $period [file join $::model_runs $name] {} \
                     [dict merge $options [dict create wave $wave]]]
    set preamble [expr {[dict exists $options preamble] ? [dict get $options preamble] : 16}]
    set offset [expr {[dict exists $options offset] ? [dict get $options offset] : 0}]
    lassign [eye::read_wave $wave] times values
    set reference [eye::measure $times $values [dict create rate [expr {1e12 / $period}] \
                       preamble $preamble bits $bits pattern $pattern \
                       offset [pattern::normal_offset $pattern $offset]]]
    list [dict get $figures jitter_ui] [dict get $reference jitter_ui] \
        [dict get $figures crossings] [dict get $reference crossings]
}

test model-4.3 {PRBS7 with much ISI: the jitter is eye.tcl's on the same output} -body {
    lassign [jitter_against_eye isi 7 300 400 {}] jitter reference count reference_count
    list [expr {$reference > 0.03}] [expr {abs($jitter - $reference) < 1e-4}] \
        [expr {$count == $reference_count}]
} -result {1 1 1}

test model-4.4 {2^15-1 from before its seed, in tracking: the jitter is eye.tcl's} -body {
    lassign [jitter_against_eye offset 15 300 700 {preamble 40 offset -40 track 1}] \
        jitter reference count reference_count
    list [expr {$reference > 0.005}] [expr {abs($jitter - $reference) < 1e-4}] \
        [expr {$count == $reference_count}]
} -result {1 1 1}

test model-4.5 {a run of ones holds no crossing and no bit error} -body {
    set crossings [file join [file normalize $model_runs] run crossings.txt]
    set figures [model::eye $typical 7 200 1000 [file join $model_runs run] {} \
                     [dict create preamble 40 run_after 80 run_bits 72 crossings $crossings]]
    set delay [expr {[dict get $figures latency_bits] + [dict get $figures phase_ps] / 1000.0}]
    set inside [lmap position [model::read_crossings $crossings] {
        expr {$position > 81 + $delay && $position < 151 + $delay ? $position : [continue]}
    }]
    list [dict get $figures bit_errors] [llength $inside]
} -result {0 0}

test model-4.6 {a step of 25 ps moves the eye by under 1 mV and the jitter by under 0.005 UI} -body {
    set options [dict create preamble 40 offset -40]
    set fine [model::eye $typical 15 300 1000 [file join $model_runs fine] {} $options]
    set coarse [model::eye $typical 15 300 1000 [file join $model_runs coarse] {} \
                    [dict merge $options {step_ps 25}]]
    list [expr {abs([dict get $fine eye_mv] - [dict get $coarse eye_mv]) < 1.0}] \
        [expr {abs([dict get $fine jitter_ui] - [dict get $coarse jitter_ui]) < 0.005}]
} -result {1 1}

test model-4.7 {an unknown option is refused} -body {
    model::eye $typical 7 300 1000 [file join $model_runs eye] {} {tracking 1}
} -returnCodes error -result {unknown eye option "tracking"}

test model-4.8 {a mode other than 0 or 1 is refused} -body {
    model::eye $typical 7 300 1000 [file join $model_runs eye] {} {track 2}
} -returnCodes error -result {track "2" is not 0 or 1}

test model-4.9 {a step that does not divide the bit period stops the testbench} -body {
    model::eye $typical 7 300 1000 [file join $model_runs eye] {} {step_ps 30}
} -returnCodes error -match glob -result {vvp failed on eye_tb.vvp:*whole steps of 30 ps*}

# -----------------------------------------------------------------------------
# Jitter over windows
# -----------------------------------------------------------------------------

proc crossing_file {name lines} {
    set path [file join $::model_runs $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# A crossing in every other bit at phase 0.3, and in the 60 bits from
# WIDE on at 0.45 (0.15 late) on every fourth crossing, or 0.4 (0.1 late)
# in the 60 bits from NARROW on
proc synthetic_crossings {wide narrow} {
    set positions {}
    for {set bit 0} {$bit < 600} {incr bit 2} {
        set phase 0.3
        if {$bit >= $wide && $bit < $wide + 60 && $bit % 8 == 2} {
            set phase 0.45
        } elseif {$bit >= $narrow && $bit < $narrow + 60 && $bit % 8 == 2} {
            set phase 0.4
        }
        lappend positions [expr {$bit + $phase}]
    }
    return $positions
}

test model-5.1 {the first window that takes in the wide crossings is the worst} -body {
    lassign [model::worst_window [synthetic_crossings 200 400] 0.8 1 400 100] bit jitter
    list $bit [format %.4f $jitter]
} -result {103 0.1500}

test model-5.2 {the wide crossings after the narrow ones are still the worst} -body {
    lassign [model::worst_window [synthetic_crossings 400 200] 0.8 1 400 100] bit jitter
    list $bit [format %.4f $jitter]
} -result {303 0.1500}

test model-5.9 {windows that miss every late crossing read none} -body {
    lassign [model::worst_window [synthetic_crossings 400 200] 0.8 1 90 100] bit jitter
    list [expr {$bit >= 1 && $bit <= 90}] [format %.4f $jitter]
} -result {1 0.0000}

test model-5.3 {crossings over more than half a unit interval take the slow path alike} -body {
    set positions [lmap position [synthetic_crossings 200 400] {
        expr {int($position) % 50 == 10 ? int($position) + 0.95 : $position}
    }]
    lassign [model::worst_window $positions 0.8 1 400 100] bit jitter
    set phases {}
    foreach position $positions {
        if {$position >= $bit - 1 + 0.8 && $position < $bit + 99 + 0.8} {
            lappend phases [expr {$position - floor($position)}]
        }
    }
    list [format %.4f $jitter] [format %.4f [eye::spread $phases]]
} -result {0.5000 0.5000}

test model-5.4 {no crossing to measure fails} -body {
    model::worst_window {} 0.5 1 10 5
} -returnCodes error -result {no crossing to measure}

test model-5.5 {crossings are read in order} -body {
    model::read_crossings [crossing_file good.txt {1.25 3.5 4.75}]
} -result {1.25 3.5 4.75}

test model-5.6 {a crossing that goes back fails} -body {
    model::read_crossings [crossing_file back.txt {1.25 3.5 2.75}]
} -returnCodes error -match glob -result {*back.txt line 3: position 2.75 does not increase}

test model-5.7 {a garbled crossing fails} -body {
    model::read_crossings [crossing_file garbled.txt {1.25 x3.5}]
} -returnCodes error -match glob -result {*garbled.txt line 2 is not a position: x3.5}

test model-5.8 {a missing crossing file fails} -body {
    model::read_crossings [file join $model_runs none.txt]
} -returnCodes error -match glob -result {crossing file */none.txt does not exist}

file delete -force $model_runs
tcltest::cleanupTests
