# -----------------------------------------------------------------------------
# model_eye.tcl   Long model eyes and the 300 mV eye rate
# -----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval modeleye {
    variable usage       "usage: tclsh scripts/model_eye.tcl PARAMS OUTPUT.md \[RUN_DIR\]"
    variable period_ps   1000
    variable long_bits   32767
    variable long_step   25
    variable search_bits 2032
    variable floor_mv    300.0
    variable coarse_step 1.10
    variable fine_step   1.01
    variable max_steps   40
}

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

proc modeleye::pattern_name {pattern} {
    expr {$pattern == 7 ? "PRBS7" : "PRBS 2^15-1"}
}

# Returns {status figures seconds}, status being "" or the failure message.
# Options go to model::eye.
proc modeleye::timed_eye {params pattern bits period dir {options {}}} {
    set start [clock milliseconds]
    set failed [catch {model::eye $params $pattern $bits $period $dir {} $options} result]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$failed} {
        puts [format "%s, %d bits of %d ps: failed (%.0f s): %s" \
                  [pattern_name $pattern] $bits $period $seconds $result]
        return [list $result {} $seconds]
    }
    puts [format "%s, %d bits of %d ps: eye %.1f mV, jitter %.4f UI, %d bit errors (%.0f s)" \
              [pattern_name $pattern] $bits $period [dict get $result eye_mv] \
              [dict get $result jitter_ui] [dict get $result bit_errors] $seconds]
    return [list "" $result $seconds]
}

# Whole-picosecond periods from first down to, not including, last, each
# about step faster than the one before
proc modeleye::periods {first last step} {
    variable max_steps
    set periods {}
    for {set count 0} {$count < $max_steps} {incr count} {
        set period [expr {int(round($first / pow($step, $count)))}]
        if {$period <= $last} {
            break
        }
        if {![llength $periods] || $period < [lindex $periods end]} {
            lappend periods $period
        }
    }
    return $periods
}

# Runs the periods in order up to the first eye under the floor. Returns
# {rows crossing message}: rows of {period eye_mv bit_errors}, the last
# period at or above the floor and the first under it ("" if none), and a
# failure message or "".
proc modeleye::climb {params dir periods} {
    variable search_bits
    variable floor_mv
    set rows {}
    set above ""
    foreach period $periods {
        lassign [timed_eye $params 7 $search_bits $period [file join $dir rate]] status figures
        if {$status ne ""} {
            return [list $rows "" "the run at $period ps failed: $status"]
        }
        set eye [dict get $figures eye_mv]
        lappend rows [list $period $eye [dict get $figures bit_errors] [dict get $figures jitter_ui]]
        if {$eye < $floor_mv} {
            return [list $rows [list $above $period] ""]
        }
        set above $period
    }
    return [list $rows "" ""]
}

# Coarse steps find the first rate under the floor, and fine steps from
# the last coarse rate above it narrow the pair that is interpolated.
# Returns {rows rate_gbps message}, the rate being "" on failure.
proc modeleye::search {params dir} {
    variable period_ps
    variable coarse_step
    variable fine_step
    variable floor_mv

    lassign [climb $params $dir [periods $period_ps 99 $coarse_step]] rows crossing message
    if {$message ne ""} {
        return [list $rows "" $message]
    }
    if {$crossing eq ""} {
        return [list $rows "" [format "the eye stays above %.0f mV up to %.3f Gb/s" \
                                   $floor_mv [expr {1e3 / [lindex $rows end 0]}]]]
    }
    lassign $crossing above below
    if {$above eq ""} {
        return [list $rows "" [format "the eye is under %.0f mV at the first rate already" $floor_mv]]
    }

    set fine [lrange [periods $above $below $fine_step] 1 end]
    lassign [climb $params $dir $fine] fine_rows fine_crossing message
    set rows [lsort -integer -decreasing -index 0 [concat $rows $fine_rows]]
    if {$message ne ""} {
        return [list $rows "" $message]
    }
    if {$fine_crossing ne ""} {
        lassign $fine_crossing fine_above below
        if {$fine_above ne ""} {
            set above $fine_above
        }
    } elseif {[llength $fine_rows]} {
        set above [lindex $fine_rows end 0]
    }

    set eyes {}
    foreach row $rows {
        dict set eyes [lindex $row 0] [lindex $row 1]
    }
    set slow_rate [expr {1e3 / $above}]
    set fast_rate [expr {1e3 / $below}]
    set slow_eye [dict get $eyes $above]
    set fast_eye [dict get $eyes $below]
    set rate [expr {$slow_rate + ($slow_eye - $floor_mv) * ($fast_rate - $slow_rate)
                    / ($slow_eye - $fast_eye)}]
    return [list $rows $rate "" $above $below]
}

# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------

proc modeleye::cell {text} {
    string map {| \\| \n " "} [string trim $text]
}

proc modeleye::record {path params_path command params eyes search} {
    variable period_ps
    variable long_step
    variable search_bits
    variable floor_mv
    variable coarse_step
    variable fine_step

    set lines [list \
        "<!-- Generated by scripts/model_eye.tcl (make model-eye). Do not edit. -->" \
        "# krait-rx long eyes of the real-number model" "" \
        "Every figure here comes from the real-number model of the receiver chain (model/krait_rx.sv)\
         in Icarus, not from transistors. The photocurrent has a mean of 100 uA and 20 uA p-p\
         with linear 100 ps edges, as in the transistor eye bench. The eye opening is the\
         vertical opening at the best sampling phase and bit latency, and bit errors are counted\
         there with ones decided as positive. The jitter is the peak-to-peak spread of the output's\
         zero crossings against the bit grid, taken as scripts/eye.tcl takes it on transistor runs:\
         the crossings between the sampling instants of the last preamble bit and the last measured\
         bit, each as a phase within its unit interval, spread over the smallest arc that holds\
         them all." "" \
        "The parameters were read from `$params_path`, and the record was written by\
         `$command`." ""]

    lappend lines "## 1 Eyes at 1 Gb/s" "" \
        "The long eyes at [format %.3g [expr {1e3 / $period_ps}]] Gb/s run at a time step of $long_step ps\
         and are listed in the following table." "" \
        "| Pattern | Bits | Eye (mV) | Jitter (UI p-p) | Bit errors | Latency (bits) | Phase (ps) | Offset correction (mV) | Result |" \
        "|---|---:|---:|---:|---:|---:|---:|---|---|"
    foreach eye $eyes {
        lassign $eye pattern bits status figures
        if {$status ne ""} {
            lappend lines "| [pattern_name $pattern] | $bits | | | | | | | failed: [cell $status] |"
            continue
        }
        lappend lines [format "| %s | %d | %.1f | %.4f | %d | %d | %d | %.3f to %.3f | done |" \
            [pattern_name $pattern] $bits [dict get $figures eye_mv] \
            [dict get $figures jitter_ui] [dict get $figures bit_errors] [dict get $figures latency_bits] \
            [dict get $figures phase_ps] [dict get $figures offset_min_mv] \
            [dict get $figures offset_max_mv]]
    }

    lassign $search rows rate message above below
    lappend lines "" "## 2 Bit rate at a [format %.0f $floor_mv] mV eye" "" \
        [format "The rate was raised from %.3g Gb/s in steps of %.0f%% and then, from the last step\
                 above %.0f mV, in steps of %.0f%%, each rounded to a whole-picosecond bit period.\
                 Every step ran PRBS7 of %d bits at a time step of 1 ps. The steps are listed in\
                 the following table." \
             [expr {1e3 / $period_ps}] [expr {($coarse_step - 1) * 100}] $floor_mv \
             [expr {($fine_step - 1) * 100}] $search_bits] "" \
        "| Bit period (ps) | Rate (Gb/s) | Eye (mV) | Jitter (UI p-p) | Bit errors |" \
        "|---:|---:|---:|---:|---:|"
    foreach row $rows {
        lassign $row period eye errors jitter
        lappend lines [format "| %d | %.3f | %.1f | %.4f | %d |" $period [expr {1e3 / $period}] \
                           $eye $jitter $errors]
    }
    lappend lines ""
    if {$rate ne ""} {
        lappend lines [format "The eye falls to %.0f mV at %.3f Gb/s, interpolated linearly in rate\
                               between %.3f and %.3f Gb/s." $floor_mv $rate \
                           [expr {1e3 / $above}] [expr {1e3 / $below}]]
    } else {
        lappend lines "Failed: [cell $message]."
    }

    lappend lines "" "## 3 Parameters" "" \
        "The parameters of the run are listed in the following table." "" \
        "| Name | Value |" "|---|---:|"
    dict for {name value} $params {
        lappend lines [format "| %s | %.6g |" $name $value]
    }

    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# A file that cannot be read still gets a record of the failure
proc modeleye::record_failure {path params_path command message} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join [list "<!-- Generated by scripts/model_eye.tcl (make model-eye). Do not edit. -->" \
        "# krait-rx long eyes of the real-number model" "" \
        "No model run was made. The parameters could not be read from `$params_path`\
         (`$command`)." "" "Failed: [cell $message]."] \n]
    close $channel
}

# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

proc modeleye::main {arguments} {
    variable usage
    variable period_ps
    variable long_bits
    variable long_step
    if {[llength $arguments] < 2 || [llength $arguments] > 3} {
        error $usage
    }
    lassign $arguments params_path output dir
    if {$dir eq ""} {
        set dir build/model_eye
    }
    set command [join [concat tclsh $::argv0 $arguments]]

    if {[catch {model::read_params $params_path} params]} {
        record_failure $output $params_path $command $params
        error $params
    }

    # The long eyes at 1 Gb/s run at the step of the model bench's tracking
    # runs, which moves the eye by under 1 mV and the jitter by under
    # 0.005 UI there (design note "Time step of the model's tracking runs").
    # The rate search keeps 1 ps, because its bit periods are not whole
    # steps of 25 ps.
    set failures 0
    set eyes {}
    foreach pattern {7 15} {
        lassign [timed_eye $params $pattern $long_bits $period_ps [file join $dir prbs$pattern] \
                     [dict create step_ps $long_step]] status figures
        lappend eyes [list $pattern $long_bits $status $figures]
        incr failures [expr {$status ne ""}]
    }

    set search [search $params $dir]
    if {[lindex $search 1] eq ""} {
        puts "rate search failed: [lindex $search 2]"
        incr failures
    } else {
        puts [format "eye falls to 300 mV at %.3f Gb/s" [lindex $search 1]]
    }

    record $output $params_path $command $params $eyes $search
    puts "wrote $output"
    return $failures
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {modeleye::main $::argv} failures]} {
        puts stderr "model_eye.tcl: $failures"
        exit 1
    }
    if {$failures} {
        puts stderr "model_eye.tcl: $failures run(s) failed, see the record"
        exit 1
    }
}
