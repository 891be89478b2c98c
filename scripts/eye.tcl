# -----------------------------------------------------------------------------
# eye.tcl   Eye height, jitter and bit errors of a PRBS7 run
# -----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] pattern.tcl]

namespace eval eye {
    variable steps       64
    variable max_latency 4
    variable min_rows    10
}

# -----------------------------------------------------------------------------
# Input files
# -----------------------------------------------------------------------------

proc eye::read_text {path} {
    if {![file exists $path]} {
        error "$path does not exist"
    }
    if {[catch {open $path r} channel]} {
        error "cannot read $path ($channel)"
    }
    set failed [catch {read $channel} text]
    close $channel
    if {$failed} {
        error "cannot read $path ($text)"
    }
    if {[string trim $text] eq ""} {
        error "$path is empty"
    }
    return $text
}

proc eye::is_number {text} {
    expr {[string is double -strict $text] && $text == $text
          && abs($text) < Inf}
}

# Returns {times values}. The first line is taken as the header of names when
# none of its fields is a number.
proc eye::read_wave {path} {
    variable min_rows
    set times {}
    set values {}
    set line_number 0
    set first 1
    foreach line [split [read_text $path] \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {$first} {
            set first 0
            set numbers 0
            foreach field $fields {
                incr numbers [is_number $field]
            }
            if {!$numbers} {
                continue
            }
        }

        lassign $fields time value
        if {[llength $fields] != 2 || ![is_number $time] || ![is_number $value]} {
            error "$path line $line_number is not two numbers: [string range [string trim $line] 0 59]"
        }
        if {[llength $times] && $time <= [lindex $times end]} {
            error "$path line $line_number: time $time does not increase"
        }
        lappend times [expr {double($time)}]
        lappend values [expr {double($value)}]
    }

    if {[llength $times] < $min_rows} {
        error "$path holds [llength $times] rows, fewer than $min_rows"
    }
    return [list $times $values]
}

proc eye::read_setup {path} {
    set setup {}
    set line_number 0
    foreach line [split [read_text $path] \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        if {[llength $fields] != 2} {
            error "$path line $line_number is not a key and a value: [string trim $line]"
        }
        dict set setup {*}$fields
    }

    foreach key {rate preamble bits} {
        if {![dict exists $setup $key]} {
            error "$path has no $key"
        }
    }
    set rate [dict get $setup rate]
    if {![is_number $rate] || $rate <= 0} {
        error "$path: rate \"$rate\" is not a positive number"
    }
    foreach {key least} {preamble 0 bits 1} {
        set value [dict get $setup $key]
        if {![string is entier -strict $value] || $value < $least} {
            error "$path: $key \"$value\" is not an integer of at least $least"
        }
    }

    # PRBS7 from its seed unless the run names another stream
    set pattern [expr {[dict exists $setup pattern] ? [dict get $setup pattern] : 7}]
    set offset [expr {[dict exists $setup offset] ? [dict get $setup offset] : 0}]
    if {$pattern ni {7 15}} {
        error "$path: pattern \"$pattern\" is neither 7 nor 15"
    }
    if {![string is entier -strict $offset] || $offset < 0} {
        error "$path: offset \"$offset\" is not a non-negative integer"
    }
    return [dict create rate [expr {double($rate)}] \
                preamble [expr {[dict get $setup preamble]}] \
                bits [expr {[dict get $setup bits]}] \
                pattern $pattern offset [expr {$offset}]]
}

# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------

# Samples at the increasing instants (first + index) * step. An instant
# outside the waveform gives an empty element.
proc eye::sample_grid {times values first step count} {
    set samples {}
    set last [expr {[llength $times] - 1}]
    set start [lindex $times 0]
    set stop [lindex $times end]
    set row 0
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {($first + $index) * $step}]
        if {$time < $start || $time > $stop} {
            lappend samples ""
            continue
        }
        while {$row < $last - 1 && [lindex $times $row+1] < $time} {
            incr row
        }
        set t0 [lindex $times $row]
        set t1 [lindex $times $row+1]
        set v0 [lindex $values $row]
        set v1 [lindex $values $row+1]
        lappend samples [expr {$v0 + ($v1 - $v0) * double($time - $t0) / ($t1 - $t0)}]
    }
    return $samples
}

# Zero crossings in [from, to). A run of exact zeros counts once, at its start.
proc eye::crossings {times values from to} {
    set found {}
    set sign 0
    set row 0
    foreach time $times value $values {
        set here [expr {$value > 0 ? 1 : ($value < 0 ? -1 : 0)}]
        if {$here != 0} {
            if {$sign != 0 && $here != $sign} {
                if {$anchor == $row - 1} {
                    set t0 [lindex $times $anchor]
                    set v0 [lindex $values $anchor]
                    set crossing [expr {$t0 + ($time - $t0) * double($v0) / ($v0 - $value)}]
                } else {
                    set crossing [lindex $times $anchor+1]
                }
                if {$crossing >= $from && $crossing < $to} {
                    lappend found $crossing
                }
            }
            set sign $here
            set anchor $row
        }
        incr row
    }
    return $found
}

# Smallest arc of the unit circle that holds every phase.
proc eye::spread {phases} {
    set phases [lsort -real $phases]
    set widest [expr {1.0 + [lindex $phases 0] - [lindex $phases end]}]
    set previous [lindex $phases 0]
    foreach phase [lrange $phases 1 end] {
        if {$phase - $previous > $widest} {
            set widest [expr {$phase - $previous}]
        }
        set previous $phase
    }
    return [expr {max(0.0, 1.0 - $widest)}]
}

proc eye::measure {times values setup} {
    variable steps
    variable max_latency
    set pattern 7
    set offset 0
    dict with setup {}

    set stream [pattern::prbs $pattern $bits [expr {$offset + $preamble}]]
    set ones {}
    set zeros {}
    set offset 0
    foreach bit $stream {
        if {$bit} {
            lappend ones $offset
        } else {
            lappend zeros $offset
        }
        incr offset $steps
    }
    if {![llength $ones] || ![llength $zeros]} {
        error "the $bits measured bits need both ones and zeros"
    }

    # Delay index d = L * steps + p, so one grid serves every latency
    set delays [expr {($max_latency + 1) * $steps}]
    set grid [sample_grid $times $values [expr {$preamble * $steps}] \
                  [expr {1.0 / ($steps * $rate)}] \
                  [expr {($bits - 1) * $steps + $delays}]]
    set last_offset [expr {($bits - 1) * $steps}]

    # Eye height and mean separation at every delay
    set scores {}
    for {set delay 0} {$delay < $delays} {incr delay} {
        if {[lindex $grid $delay] eq "" || [lindex $grid $last_offset+$delay] eq ""} {
            lappend scores ""
            continue
        }
        set low Inf
        set sum 0.0
        foreach offset $ones {
            set sample [lindex $grid $offset+$delay]
            set sum [expr {$sum + $sample}]
            if {$sample < $low} {
                set low $sample
            }
        }
        set separation [expr {$sum / [llength $ones]}]
        set high -Inf
        set sum 0.0
        foreach offset $zeros {
            set sample [lindex $grid $offset+$delay]
            set sum [expr {$sum + $sample}]
            if {$sample > $high} {
                set high $sample
            }
        }
        set separation [expr {abs($separation - $sum / [llength $zeros])}]
        lappend scores [list [expr {$low - $high}] $separation]
    }

    # Best delay
    # An inverted or misaligned ideal stream gives the same height at every
    # delay, so ties go to the larger mean separation, which finds the true
    # latency without correcting the polarity. Flat tops still tie on both,
    # and the centre of the longest such run is taken.
    set best ""
    foreach score $scores {
        if {$score eq ""} {
            continue
        }
        if {$best eq "" || [lindex $score 0] > [lindex $best 0]
                || ([lindex $score 0] == [lindex $best 0]
                    && [lindex $score 1] > [lindex $best 1])} {
            set best $score
        }
    }
    if {$best eq ""} {
        set start [lindex $times 0]
        set stop [lindex $times end]
        error "waveform from $start to $stop s is too short for bits\
               $preamble to [expr {$preamble + $bits - 1}] at $rate b/s"
    }
    set run_start -1
    set run_length 0
    set longest 0
    for {set delay 0} {$delay <= $delays} {incr delay} {
        set score [expr {$delay < $delays ? [lindex $scores $delay] : ""}]
        if {$score ne "" && [lindex $score 0] == [lindex $best 0]
                && [lindex $score 1] == [lindex $best 1]} {
            if {!$run_length} {
                set run_start $delay
            }
            incr run_length
            continue
        }
        if {$run_length > $longest} {
            set longest $run_length
            set chosen [expr {$run_start + ($run_length - 1) / 2}]
        }
        set run_length 0
    }

    # Bit errors
    set errors 0
    foreach offset $ones {
        if {[lindex $grid $offset+$chosen] <= 0} {
            incr errors
        }
    }
    foreach offset $zeros {
        if {[lindex $grid $offset+$chosen] >= 0} {
            incr errors
        }
    }

    # Crossing phases
    # The window runs between the sampling instants of the last preamble bit
    # and the last measured bit, so that no crossing sits on one of its edges.
    set from [expr {($preamble - 1 + double($chosen) / $steps) / $rate}]
    set to [expr {($preamble + $bits - 1 + double($chosen) / $steps) / $rate}]
    set phases {}
    foreach crossing [crossings $times $values $from $to] {
        set position [expr {$crossing * $rate}]
        lappend phases [expr {$position - floor($position)}]
    }
    set jitter [expr {[llength $phases] ? [spread $phases] : 1.0}]

    return [dict create \
        eye_mv     [expr {1000.0 * [lindex $best 0]}] \
        jitter_ui  $jitter \
        bit_errors $errors \
        latency    [expr {$chosen / $steps}] \
        phase      [expr {$chosen % $steps}] \
        crossings  [llength $phases]]
}

# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

proc eye::main {arguments} {
    set usage "usage: tclsh scripts/eye.tcl \[-wave FILE\] \[-setup FILE\]"
    set defaults {-wave "" -setup ""}
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        dict set defaults -wave [file join $::env(SIGNOFF_DIR) eye_wave.txt]
        dict set defaults -setup [file join $::env(SIGNOFF_DIR) eye_setup.txt]
    }
    array set option [prbs7::options $arguments $defaults $usage]
    if {$option(-wave) eq "" || $option(-setup) eq ""} {
        error "SIGNOFF_DIR is not set and no file was named ($usage)"
    }

    set setup [read_setup $option(-setup)]
    lassign [read_wave $option(-wave)] times values
    set result [measure $times $values $setup]

    variable steps
    dict with result {}
    puts stderr "eye.tcl: latency $latency bits, phase $phase/$steps UI, $crossings crossings"
    if {!$crossings} {
        puts stderr "eye.tcl: no zero crossing in the measured window, so the eye is closed in time"
    }
    puts [format "eye_mv = %.3f" $eye_mv]
    puts [format "jitter_ui = %.4f" $jitter_ui]
    puts "bit_errors = $bit_errors"
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {eye::main $::argv} message]} {
        puts stderr "eye.tcl: [lindex [split $message \n] 0]"
        exit 1
    }
}
