# -----------------------------------------------------------------------------
# model.test   Real-number model against its closed-form response
# -----------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::test

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts model.tcl]
set model_cases [file join $root tests cases model]
set model_runs [file join [tcltest::temporaryDirectory] model]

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

# Small-signal transimpedance in ohm, with both loops closed
proc closed::gain {params frequency} {
    variable pi
    set jw [list 0.0 [expr {2.0 * $pi * $frequency}]]

    set tia [stage $params tia $frequency]
    set dark [divide [list [expr {2.0 * $pi * [dict get $params dcc_corner_hz]}] 0.0] $jw]
    set voltage [divide [multiply [list [dict get $params tia_zt_ohm] 0.0] $tia] \
                     [plus_one [multiply $tia $dark]]]

    set voltage [multiply $voltage [stage $params la1 $frequency]]
    set inner [multiply [stage $params la2 $frequency] \
                   [multiply [stage $params la3 $frequency] [stage $params la4 $frequency]]]
    set rate [expr {2.0 * $pi * [dict get $params osc_corner_hz]
                    / ([dict get $params la2_gain] * [dict get $params la3_gain]
                       * [dict get $params la4_gain])}]
    set offset [multiply [divide [list $rate 0.0] $jw] $inner]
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
} {31 tia_zt_ohm 2000000000.0}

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

file delete -force $model_runs
tcltest::cleanupTests
