# -----------------------------------------------------------------------------
# eye.test   Eye, jitter and bit errors on synthetic waveforms
# -----------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::test ::tcltest::makeFile ::tcltest::removeFile

set root [file normalize [file join [file dirname [info script]] .. ..]]
set eye_script [file join $root scripts eye.tcl]
set cases [file join $root tests cases]
source $eye_script

set rate     1e9
set preamble 16
set measured 127
set stream   [prbs7::bits 147]

# -----------------------------------------------------------------------------
# Waveform builders
# -----------------------------------------------------------------------------

# Piecewise-linear wave in UI and V that starts at 0 V and ramps over edge UI
# to each level at its start time. Returns a flat list of time and value.
proc stepped {segments edge stop} {
    set points {0.0 0.0}
    set current 0.0
    foreach segment $segments {
        lassign $segment start level
        if {$level == $current} {
            continue
        }
        if {$start > [lindex $points end-1]} {
            lappend points $start $current
        }
        lappend points [expr {$start + $edge}] $level
        set current $level
    }
    lappend points $stop $current
    return $points
}

# NRZ segments of a bit list with a delay and an optional shift, in UI, of
# the edge that starts bit k.
proc nrz {bits amplitude delay {shift ""}} {
    set segments {}
    set index 0
    foreach bit $bits {
        set offset [expr {$shift eq "" ? 0.0 : [{*}$shift $index]}]
        lappend segments [list [expr {$index + $delay + $offset}] \
                              [expr {$bit ? $amplitude : -$amplitude}]]
        incr index
    }
    return $segments
}

proc value_at {points time} {
    if {$time <= [lindex $points 0]} {
        return [lindex $points 1]
    }
    foreach {t0 v0} $points {t1 v1} [lrange $points 2 end] {
        if {$t1 ne "" && $time <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $points end]
}

# Sum of piecewise-linear waves, exact at the union of their corners
proc add_waves {args} {
    set times {}
    foreach wave $args {
        foreach {time value} $wave {
            lappend times $time
        }
    }
    set sum {}
    foreach time [lsort -real -unique $times] {
        set total 0.0
        foreach wave $args {
            set total [expr {$total + [value_at $wave $time]}]
        }
        lappend sum $time $total
    }
    return $sum
}

proc write_wave {name points {header "time v(outp)-v(outn)"}} {
    set lines {}
    if {$header ne ""} {
        lappend lines $header
    }
    foreach {time value} $points {
        lappend lines [format " %.15e  %.15e" [expr {$time / $::rate}] $value]
    }
    makeFile [join $lines \n] $name
}

proc write_setup {name {text ""}} {
    if {$text eq ""} {
        set text "rate $::rate\npreamble $::preamble\nbits $::measured"
    }
    makeFile $text $name
}

proc measure_points {points} {
    set times {}
    set values {}
    foreach {time value} $points {
        lappend times [expr {$time / $::rate}]
        lappend values $value
    }
    eye::measure $times $values \
        [dict create rate $::rate preamble $::preamble bits $::measured]
}

proc ideal {amplitude delay {edge 0.1} {bits ""}} {
    if {$bits eq ""} {
        set bits $::stream
    }
    stepped [nrz $bits $amplitude $delay] $edge [expr {[llength $bits] + $delay + 1}]
}

# Expected p-p crossing spread, in UI, of the edges into the measured bits
proc edge_spread {crossing} {
    set phases {}
    for {set k $::preamble} {$k < $::preamble + $::measured} {incr k} {
        if {[lindex $::stream $k] != [lindex $::stream $k-1]} {
            set time [{*}$crossing $k]
            lappend phases [expr {$time - floor($time)}]
        }
    }
    eye::spread $phases
}

proc within {value expected fraction} {
    expr {abs($value - $expected) <= $fraction * abs($expected)}
}

proc sine_shift {amplitude period index} {
    expr {$amplitude * sin(2 * acos(-1) * $index / $period)}
}

# Single-pole response of the stream, sampled at uneven steps, with its exact
# crossing instants kept in ::rc_crossings
proc single_pole {amplitude tau delay} {
    set points {0.0 0.0}
    set fractions {}
    for {set step 1} {$step <= 25} {incr step} {
        lappend fractions [expr {($step % 2 ? $step : $step - 0.3) / 25.0}]
    }
    set level 0.0
    set index 0
    array unset ::rc_crossings
    foreach bit $::stream {
        set target [expr {$bit ? $amplitude : -$amplitude}]
        if {$level * $target < 0} {
            set ::rc_crossings($index) [expr {$index + $delay + $tau * log(1 - $level / $target)}]
        }
        foreach fraction $fractions {
            lappend points [expr {$index + $delay + $fraction}] \
                [expr {$target + ($level - $target) * exp(-$fraction / $tau)}]
        }
        set level [lindex $points end]
        incr index
    }
    return [linsert $points 2 $delay 0.0]
}

proc rc_crossing {index} {
    return $::rc_crossings($index)
}

# -----------------------------------------------------------------------------
# Command line runner
# -----------------------------------------------------------------------------

proc run_eye {args} {
    set output_file [file join [tcltest::temporaryDirectory] eye_stdout.txt]
    set error_file [file join [tcltest::temporaryDirectory] eye_stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $::eye_script {*}$args \
                    > $output_file 2> $error_file} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set status [lindex $code 2]
    }
    set texts {}
    foreach path [list $output_file $error_file] {
        set channel [open $path]
        lappend texts [string trimright [read $channel] \n]
        close $channel
        file delete $path
    }
    return [list $status {*}$texts]
}

proc run_figures {wave setup} {
    lassign [run_eye -wave $wave -setup $setup] status output errors
    if {$status} {
        error "eye.tcl failed: $errors"
    }
    set figures {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "unexpected line: $line"
        }
        dict set figures $name $value
    }
    return $figures
}

# A failed run must print one line on stderr and nothing on stdout
proc run_failure {args} {
    lassign [run_eye {*}$args] status output errors
    list $status [expr {$output eq ""}] [llength [split $errors \n]] \
        [string match "eye.tcl: *" $errors] $errors
}

set setup_file [write_setup eye_setup.txt]
unset -nocomplain env(SIGNOFF_DIR)

# -----------------------------------------------------------------------------
# Ideal streams
# -----------------------------------------------------------------------------

test eye-1.1 {ideal stream gives the full eye, its latency and no jitter} {
    set result [measure_points [ideal 0.25 1.3]]
    dict with result {}
    list [within $eye_mv 500.0 1e-9] $latency [expr {abs($phase - 54) <= 1}] \
         [expr {$jitter_ui < 1e-6}] $bit_errors $crossings
} {1 1 1 1 0 64}

test eye-1.2 {ideal stream through the command line} -setup {
    set wave [write_wave ideal.txt [ideal 0.25 1.3]]
} -body {
    lassign [run_eye -wave $wave -setup $setup_file] status output errors
    set lines [split $output \n]
    list $status [llength $lines] [lindex $lines 0] [lindex $lines 2] \
         [regexp {^jitter_ui = 0\.000[01]$} [lindex $lines 1]]
} -cleanup {
    removeFile ideal.txt
} -result {0 3 {eye_mv = 500.000} {bit_errors = 0} 1}

test eye-1.3 {half amplitude halves the eye} {
    set full [dict get [measure_points [ideal 0.25 1.3]] eye_mv]
    set half [dict get [measure_points [ideal 0.125 1.3]] eye_mv]
    list [within $half 250.0 1e-9] [within [expr {$full / $half}] 2.0 1e-9]
} {1 1}

test eye-1.4 {latency of three bits} {
    set result [measure_points [ideal 0.2 3.55]]
    list [within [dict get $result eye_mv] 400.0 1e-9] \
         [expr {[dict get $result latency] * 64 + [dict get $result phase]}]
} {1 262}

test eye-1.5 {inverted stream is all errors and a negative eye} -setup {
    set wave [write_wave inverted.txt [ideal -0.25 1.3]]
} -body {
    set figures [run_figures $wave $setup_file]
    list [dict get $figures eye_mv] [dict get $figures bit_errors]
} -cleanup {
    removeFile inverted.txt
} -result {-500.000 127}

test eye-1.6 {three weak ones below zero} {
    set segments [nrz $stream 0.25 1.3]
    foreach index {20 57 101} {
        lset segments $index 1 -0.05
    }
    set result [measure_points [stepped $segments 0.1 149.0]]
    dict with result {}
    list [within $eye_mv 200.0 1e-9] $bit_errors $latency
} {1 3 1}

test eye-1.7 {flipped preamble bits do not count} {
    set bits $stream
    foreach index {2 9 15} {
        lset bits $index [expr {1 - [lindex $bits $index]}]
    }
    set result [measure_points [ideal 0.25 1.3 0.1 $bits]]
    list [within [dict get $result eye_mv] 500.0 1e-9] [dict get $result bit_errors]
} {1 0}

test eye-1.8 {header line is optional} -setup {
    set wave [write_wave no_header.txt [ideal 0.25 1.3] ""]
} -body {
    dict get [run_figures $wave $setup_file] eye_mv
} -cleanup {
    removeFile no_header.txt
} -result 500.000

test eye-1.9 {setup keys in any order with extra keys} -setup {
    set wave [write_wave ideal.txt [ideal 0.25 1.3]]
    set setup [write_setup reordered.txt "bits 127\n\nimean 1e-4\nrate 1e9\npreamble 16\n"]
} -body {
    dict get [run_figures $wave $setup] bit_errors
} -cleanup {
    removeFile ideal.txt
    removeFile reordered.txt
} -result 0

test eye-1.10 {files from SIGNOFF_DIR} -setup {
    set run_dir [tcltest::makeDirectory run]
    file copy -force [write_wave ideal.txt [ideal 0.25 1.3]] [file join $run_dir eye_wave.txt]
    file copy -force $setup_file [file join $run_dir eye_setup.txt]
    set env(SIGNOFF_DIR) $run_dir
} -body {
    lassign [run_eye] status output
    list $status $output
} -cleanup {
    unset env(SIGNOFF_DIR)
    removeFile ideal.txt
    tcltest::removeDirectory run
} -result {0 {eye_mv = 500.000
jitter_ui = 0.0000
bit_errors = 0}}

test eye-1.11 {constant output has no crossing} -setup {
    set points {}
    for {set index 0} {$index <= 150} {incr index} {
        lappend points $index 0.1
    }
    set wave [write_wave flat.txt $points]
} -body {
    lassign [run_eye -wave $wave -setup $setup_file] status output errors
    list $status $output [string match "*no zero crossing*" $errors]
} -cleanup {
    removeFile flat.txt
} -result {0 {eye_mv = 0.000
jitter_ui = 1.0000
bit_errors = 63} 1}

test eye-1.12 {late start skips the early delays} {
    set points [ideal 0.25 3.3]
    set late {}
    foreach {time value} $points {
        if {$time >= 19.5} {
            lappend late $time $value
        }
    }
    set result [measure_points [linsert $late 0 19.5 [value_at $points 19.5]]]
    list [within [dict get $result eye_mv] 500.0 1e-9] \
         [expr {[dict get $result latency] * 64 + [dict get $result phase] >= 224}]
} {1 1}

# -----------------------------------------------------------------------------
# Jitter
# -----------------------------------------------------------------------------

test eye-2.1 {sinusoidal edge shift of 0.16 UI p-p} {
    set shift {sine_shift 0.08 9.3}
    set result [measure_points [stepped [nrz $stream 0.25 1.3 $shift] 0.1 149]]
    set exact [edge_spread [list apply {{shift k} {
        expr {$k + 1.35 + [{*}$shift $k]}
    }} $shift]]
    list [within [dict get $result jitter_ui] 0.16 0.05] \
         [within [dict get $result jitter_ui] $exact 1e-6] [dict get $result bit_errors]
} {1 1 0}

test eye-2.2 {crossings that straddle the UI boundary} {
    set shift {sine_shift 0.05 9.3}
    set result [measure_points [stepped [nrz $stream 0.25 1.95 $shift] 0.1 150]]
    list [within [dict get $result jitter_ui] 0.10 0.05] [dict get $result bit_errors]
} {1 0}

test eye-2.3 {single-pole ISI} {
    set points [single_pole 0.25 0.5 0.6]
    set result [measure_points $points]
    set exact [edge_spread rc_crossing]
    list [expr {$exact > 0.05}] [within [dict get $result jitter_ui] $exact 0.05] \
         [dict get $result bit_errors]
} {1 1 0}

test eye-2.4 {spread of phases on the unit circle} {
    set spreads {}
    foreach phases {{0.5} {0.1 0.2 0.15} {0.97 0.02 0.99 0.01} {0.0 0.5} {0.1 0.4 0.7}} {
        lappend spreads [format %.6f [eye::spread $phases]]
    }
    set spreads
} {0.000000 0.100000 0.050000 0.500000 0.600000}

test eye-2.5 {zero crossings by interpolation} {
    eye::crossings {0 1 2 3 4 5 6} {-1 1 0 0 -3 -1 0} 0 10
} {0.5 2}

test eye-2.6 {crossings outside the window are left out} {
    eye::crossings {0 1 2 3 4} {-1 1 -1 1 -1} 1.0 3.0
} {1.5 2.5}

# -----------------------------------------------------------------------------
# Best phase and latency
# -----------------------------------------------------------------------------

proc two_level {first second} {
    set segments {}
    set index 0
    foreach bit $::stream {
        set sign [expr {$bit ? 1 : -1}]
        lappend segments [list [expr {$index + 1.0}] [expr {$sign * $first}]] \
                         [list [expr {$index + 1.5}] [expr {$sign * $second}]]
        incr index
    }
    stepped $segments 0.05 149
}

test eye-3.1 {larger eye in the first half of the bit} {
    set result [measure_points [two_level 0.3 0.1]]
    dict with result {}
    list [within $eye_mv 600.0 1e-9] $latency [expr {$phase >= 10 && $phase <= 26}]
} {1 1 1}

test eye-3.2 {larger eye in the second half of the bit} {
    set result [measure_points [two_level 0.1 0.3]]
    dict with result {}
    list [within $eye_mv 600.0 1e-9] $latency [expr {$phase >= 42 && $phase <= 58}]
} {1 1 1}

proc two_paths {near far} {
    add_waves [ideal $near 1.0] [ideal $far 3.0]
}

test eye-3.3 {stronger path at one bit} {
    set result [measure_points [two_paths 0.3 0.1]]
    list [within [dict get $result eye_mv] 400.0 1e-6] [dict get $result latency]
} {1 1}

test eye-3.4 {stronger path at three bits} {
    set result [measure_points [two_paths 0.1 0.3]]
    list [within [dict get $result eye_mv] 400.0 1e-6] [dict get $result latency]
} {1 3}

# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

test eye-4.1 {missing wave} -body {
    run_failure -wave [file join $cases no_such_file.txt] -setup $setup_file
} -match glob -result {1 1 1 1 *does not exist*}

test eye-4.2 {empty wave} -body {
    run_failure -wave [file join $cases wave_empty.txt] -setup $setup_file
} -match glob -result {1 1 1 1 *empty*}

test eye-4.3 {text in a row} -body {
    run_failure -wave [file join $cases wave_garbled.txt] -setup $setup_file
} -match glob -result {1 1 1 1 *not two numbers*}

test eye-4.4 {three columns} -body {
    run_failure -wave [file join $cases wave_three_columns.txt] -setup $setup_file
} -match glob -result {1 1 1 1 *not two numbers*}

test eye-4.5 {times that go back} -body {
    run_failure -wave [file join $cases wave_backwards.txt] -setup $setup_file
} -match glob -result {1 1 1 1 *does not increase*}

test eye-4.6 {fewer than ten rows} -body {
    run_failure -wave [file join $cases wave_nine_rows.txt] -setup $setup_file
} -match glob -result {1 1 1 1 *fewer than 10*}

test eye-4.7 {not a number} -body {
    run_failure -wave [file join $cases wave_nan.txt] -setup $setup_file
} -match glob -result {1 1 1 1 *not two numbers*}

test eye-4.8 {wave truncated before the last measured bit} -setup {
    set points {}
    foreach {time value} [ideal 0.25 1.3] {
        if {$time < 120.0} {
            lappend points $time $value
        }
    }
    set wave [write_wave truncated.txt $points]
} -body {
    run_failure -wave $wave -setup $setup_file
} -cleanup {
    removeFile truncated.txt
} -match glob -result {1 1 1 1 *too short*}

test eye-4.9 {setup without rate} -body {
    run_failure -wave [file join $cases wave_nine_rows.txt] \
        -setup [file join $cases setup_no_rate.txt]
} -match glob -result {1 1 1 1 *has no rate*}

test eye-4.10 {setup with a bad bit count} -body {
    run_failure -wave [file join $cases wave_nine_rows.txt] \
        -setup [file join $cases setup_bad_bits.txt]
} -match glob -result {1 1 1 1 *bits*}

test eye-4.11 {setup with a bad rate} -body {
    run_failure -wave [file join $cases wave_nine_rows.txt] \
        -setup [file join $cases setup_bad_rate.txt]
} -match glob -result {1 1 1 1 *rate*}

test eye-4.12 {setup without preamble or bits} -setup {
    set missing_preamble [write_setup no_preamble.txt "rate 1e9\nbits 127"]
    set missing_bits [write_setup no_bits.txt "preamble 16\nrate 1e9"]
} -body {
    join [list [lindex [run_failure -wave x -setup $missing_preamble] end] \
               [lindex [run_failure -wave x -setup $missing_bits] end]]
} -cleanup {
    removeFile no_preamble.txt
    removeFile no_bits.txt
} -match glob -result {*has no preamble *has no bits}

test eye-4.13 {missing and empty setup} -body {
    list [lindex [run_failure -wave x -setup [file join $cases no_such_file.txt]] 0] \
         [lindex [run_failure -wave x -setup [file join $cases wave_empty.txt]] end]
} -match glob -result {1 *empty*}

test eye-4.14 {folder in place of a file} -body {
    run_failure -wave $cases -setup $setup_file
} -match glob -result {1 1 1 1 *cannot read*}

test eye-4.15 {no SIGNOFF_DIR and no files} -body {
    lindex [run_failure] end
} -match glob -result {*SIGNOFF_DIR*}

test eye-4.16 {unknown option} -body {
    lindex [run_failure -wave x -setup y -speed 2] end
} -match glob -result {*unknown option*}

test eye-4.17 {measured bits of one value only} -body {
    set bits [dict create rate 1e9 preamble 0 bits 7]
    eye::measure {0 1 2 3 4 5 6 7 8 9 10 11 12} {0 0 0 0 0 0 0 0 0 0 0 0 0} $bits
} -returnCodes error -match glob -result {*both ones and zeros*}

test eye-4.18 {repeated time} -setup {
    set wave [write_wave repeated.txt [list 0 0.1 1 0.1 2 0.1 3 0.1 3 -0.1 4 -0.1 5 -0.1 6 0.1 7 0.1 8 0.1 9 0.1]]
} -body {
    run_failure -wave $wave -setup $setup_file
} -cleanup {
    removeFile repeated.txt
} -match glob -result {1 1 1 1 *line 6: time * does not increase*}

test eye-4.19 {row of one number} -setup {
    set wave [makeFile "time v\n0 0\n1e-9\n2e-9 0.1" one_column.txt]
} -body {
    run_failure -wave $wave -setup $setup_file
} -cleanup {
    removeFile one_column.txt
} -match glob -result {1 1 1 1 *line 3 is not two numbers*}

# -----------------------------------------------------------------------------
# Other streams
# -----------------------------------------------------------------------------
# A window of 2^15-1 that starts 40 bits before the seed, measured from bit 40
test eye-5.1 {a PRBS15 window from its offset gives the full eye and no errors} {
    set bits [pattern::prbs 15 200 -40]
    set points [ideal 0.25 1.3 0.1 $bits]
    set times {}
    set values {}
    foreach {time value} $points {
        lappend times [expr {$time / $::rate}]
        lappend values $value
    }
    set right [eye::measure $times $values [dict create rate $::rate preamble 40 bits 150 pattern 15 offset 32727]]
    set wrong [eye::measure $times $values [dict create rate $::rate preamble 40 bits 150]]
    list [within [dict get $right eye_mv] 500.0 1e-9] [dict get $right bit_errors] \
        [expr {[dict get $wrong bit_errors] > 20}]
} {1 0 1}

test eye-5.2 {pattern and offset from the setup file} -setup {
    set good [write_setup good_stream.txt "rate 1e9\npattern 15\noffset 32727\npreamble 40\nbits 150"]
} -body {
    set setup [eye::read_setup $good]
    list [dict get $setup pattern] [dict get $setup offset] [dict get $setup preamble]
} -cleanup {
    removeFile good_stream.txt
} -result {15 32727 40}

test eye-5.3 {an unknown pattern or a bad offset fails} -setup {
    set nine [write_setup nine.txt "rate 1e9\npattern 9\npreamble 4\nbits 8"]
    set negative [write_setup negative.txt "rate 1e9\noffset -3\npreamble 4\nbits 8"]
} -body {
    list [catch {eye::read_setup $nine} one] $one [catch {eye::read_setup $negative} two] $two
} -cleanup {
    removeFile nine.txt
    removeFile negative.txt
} -match glob -result {1 {*pattern "9" is neither 7 nor 15} 1 {*offset "-3" is not a non-negative integer}}

tcltest::cleanupTests
