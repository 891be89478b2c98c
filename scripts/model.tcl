# -----------------------------------------------------------------------------
# model.tcl   Builds and runs the chain's real-number model
# -----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] eye.tcl]

namespace eval model {
    variable directory [file join [file dirname [file dirname [file normalize [info script]]]] model]
    variable sources {second_order.sv tia.sv la_stage.sv drv.sv dcc.sv osc.sv sigdet.sv krait_rx.sv}
    variable reference_ps 20000
    variable default_imean 100e-6

    # Parameter file names, in file order
    variable names {tia_zt_ohm tia_fz_hz tia_f0_hz tia_q}
    foreach stage {la1 la2 la3 la4 drv} {
        foreach field {gain fz_hz f0_hz q swing_v shape_num shape_den slew_v_per_s} {
            if {$stage ne "drv" || $field ne "slew_v_per_s"} {
                lappend names ${stage}_$field
            }
        }
    }
    lappend names dcc_corner_hz osc_corner_hz dcc_track_corner_hz osc_track_corner_hz \
        dcc_filter_hz dcc_track_filter_hz osc_loop_gain
    unset stage field

    variable eye_keys {period_ps eye_mv bit_errors bits phase_ps latency_bits
                       offset_min_mv offset_max_mv jitter_ui crossings}
}

# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

proc model::is_number {text} {
    eye::is_number $text
}

proc model::read_text {path} {
    if {[catch {eye::read_text $path} text]} {
        error "parameter file $text"
    }
    return $text
}

proc model::range_fault {name value} {
    switch -glob -- $name {
        *_fz_hz   {return ""}
        *_corner_hz - *_filter_hz - *_shape_* - *_slew_v_per_s {
            if {$value < 0} {
                return "must not be negative"
            }
        }
        osc_loop_gain {
            if {$value <= sqrt(2.0) - 1.0} {
                return "must exceed sqrt(2) - 1"
            }
        }
        default {
            if {$value <= 0} {
                return "must be positive"
            }
        }
    }
    return ""
}

proc model::read_params {path} {
    variable names
    set found {}
    set line_number 0
    foreach line [split [read_text $path] \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        set where "$path line $line_number"
        if {[llength $fields] != 2} {
            error "$where is not a name and a value: [string range [string trim $line] 0 59]"
        }
        lassign $fields name value
        if {$name ni $names} {
            error "$where: unknown parameter \"$name\""
        }
        if {[dict exists $found $name]} {
            error "$where: $name is given a second time"
        }
        if {![is_number $value]} {
            error "$where: value \"$value\" of $name is not a number"
        }
        set fault [range_fault $name $value]
        if {$fault ne ""} {
            error "$where: $name $value $fault"
        }
        dict set found $name [expr {double($value)}]
    }

    set missing {}
    foreach name $names {
        if {![dict exists $found $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        error "parameter file $path has no [join $missing {, }]"
    }

    set params {}
    foreach name $names {
        dict set params $name [dict get $found $name]
    }
    return $params
}

# A dict built by hand gets the same checks as a file
proc model::check_params {params} {
    variable names
    if {[catch {dict size $params}]} {
        error "parameters are not a dict"
    }
    foreach name [dict keys $params] {
        if {$name ni $names} {
            error "unknown parameter \"$name\""
        }
    }
    foreach name $names {
        if {![dict exists $params $name]} {
            error "parameters have no $name"
        }
        set value [dict get $params $name]
        if {![is_number $value]} {
            error "value \"$value\" of $name is not a number"
        }
        set fault [range_fault $name $value]
        if {$fault ne ""} {
            error "$name $value $fault"
        }
    }
}

# -----------------------------------------------------------------------------
# Icarus
# -----------------------------------------------------------------------------

# Returns the vvp file. Extra holds testbench parameters such as IMEAN_A.
proc model::compile {bench params dir {extra {}}} {
    variable directory
    variable sources
    if {$bench ni {sweep_tb eye_tb}} {
        error "unknown testbench \"$bench\", expected sweep_tb or eye_tb"
    }
    check_params $params
    file mkdir $dir
    set vvp [file join $dir $bench.vvp]
    file delete $vvp

    set overrides {}
    foreach {name value} [dict merge $params $extra] {
        lappend overrides -P$bench.[string toupper $name]=[format %.17g $value]
    }
    set files [list [file join $directory $bench.sv]]
    foreach source $sources {
        lappend files [file join $directory $source]
    }

    if {[catch {exec iverilog -g2012 -I $directory -o $vvp -s $bench {*}$overrides {*}$files 2>@1} output]} {
        error "iverilog failed on $bench: [string trim $output]"
    }
    if {![file exists $vvp]} {
        error "iverilog wrote no $vvp"
    }
    return $vvp
}

proc model::run {vvp args} {
    if {[catch {exec vvp -n $vvp {*}$args 2>@1} output]} {
        error "vvp failed on [file tail $vvp]: [string trim $output]"
    }
    return $output
}

# -----------------------------------------------------------------------------
# Sine sweep
# -----------------------------------------------------------------------------

# The reference period and whole-picosecond periods from 3000 ps down to
# 330 ps, each at most 1% shorter than the one before
proc model::sweep_periods {} {
    variable reference_ps
    set periods [list $reference_ps]
    for {set period 3000} {$period >= 330} {set period $next} {
        lappend periods $period
        set next [expr {int(ceil($period / 1.01))}]
        if {$next >= $period} {
            set next [expr {$period - 1}]
        }
    }
    return $periods
}

proc model::check_count {name value least} {
    if {![string is entier -strict $value] || $value < $least} {
        error "$name \"$value\" is not an integer of at least $least"
    }
}

# Returns {period_ps gain_ohm} pairs in the order of the periods
proc model::sweep {params periods dir {imean ""}} {
    variable default_imean
    if {$imean eq ""} {
        set imean $default_imean
    }
    if {![llength $periods]} {
        error "no periods to sweep"
    }
    foreach period $periods {
        check_count period $period 4
    }
    if {[llength [lsort -unique -integer $periods]] != [llength $periods]} {
        error "periods repeat: $periods"
    }
    if {![is_number $imean]} {
        error "mean photocurrent \"$imean\" is not a number"
    }

    file mkdir $dir
    set period_file [file join $dir periods.txt]
    set channel [open $period_file w]
    puts $channel [join $periods \n]
    close $channel

    set vvp [compile sweep_tb $params $dir [dict create imean_a $imean]]
    set output [run $vvp +periods=$period_file]

    set gains {}
    foreach line [split $output \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^period_ps = (\d+) gain_ohm = (\S+)$} $line -> period gain]
                || ![is_number $gain] || $gain < 0} {
            error "sweep_tb printed a garbled line: [string range $line 0 79]"
        }
        if {[dict exists $gains $period]} {
            error "sweep_tb printed period $period ps twice"
        }
        dict set gains $period $gain
    }

    set table {}
    foreach period $periods {
        if {![dict exists $gains $period]} {
            error "sweep_tb gave no gain for period $period ps"
        }
        lappend table [list $period [dict get $gains $period]]
    }
    return $table
}

# The -3 dB frequency in Hz: the first crossing of 1/sqrt(2) of the gain at
# the longest period, interpolated linearly in frequency and gain.
proc model::bandwidth {table} {
    if {[llength $table] < 3} {
        error "table of [llength $table] rows is too short for a -3 dB point, 3 are needed"
    }
    set rows {}
    foreach row $table {
        lassign $row period gain
        if {[llength $row] != 2 || ![is_number $period] || ![is_number $gain]
                || $period <= 0 || $gain < 0} {
            error "table row \"$row\" is not a positive period and a gain"
        }
        lappend rows [list [expr {double($period)}] [expr {double($gain)}]]
    }
    set rows [lsort -real -decreasing -index 0 $rows]
    if {[llength [lsort -unique -real -index 0 $rows]] != [llength $rows]} {
        error "table repeats a period"
    }

    lassign [lindex $rows 0] period reference
    if {$reference <= 0} {
        error "reference gain at $period ps is not positive"
    }
    set target [expr {$reference / sqrt(2.0)}]
    set last_frequency [expr {1e12 / $period}]
    set last_gain $reference
    foreach row [lrange $rows 1 end] {
        lassign $row period gain
        set frequency [expr {1e12 / $period}]
        if {$gain <= $target} {
            return [expr {$last_frequency + ($target - $last_gain)
                          * ($frequency - $last_frequency) / ($gain - $last_gain)}]
        }
        set last_frequency $frequency
        set last_gain $gain
    }
    error [format "gain never falls to %.6g (1/sqrt(2) of %.6g at %g ps) up to %.6g Hz" \
               $target $reference [lindex $rows 0 0] $last_frequency]
}

# -----------------------------------------------------------------------------
# Eye
# -----------------------------------------------------------------------------

# Options: preamble (bits ahead of the measured ones), offset (first bit of
# the sequence, negative counting back from the seed), track (0 or 1, the
# loops' mode from the start), run_bits and run_after (a run of ones put in
# after that many bits), step_ps (the time step), crossings (a file for the
# crossings' positions in bits), wave (a file for the output at every step)
# and trace (a file for the chain's inner signals every trace_ps).
proc model::eye {params pattern bits period dir {imean ""} {options {}}} {
    variable default_imean
    variable eye_keys
    if {$imean eq ""} {
        set imean $default_imean
    }
    if {$pattern ni {7 15}} {
        error "pattern \"$pattern\" is not 7 (PRBS7) or 15 (PRBS of 2^15-1)"
    }
    check_count bits $bits 1
    check_count "bit period" $period 1
    if {![is_number $imean]} {
        error "mean photocurrent \"$imean\" is not a number"
    }
    if {[catch {dict size $options}]} {
        error "eye options are not a dict"
    }
    set extra [dict create imean_a $imean]
    set arguments [list +pattern=$pattern +period_ps=$period +bits=$bits]
    dict for {name value} $options {
        switch -- $name {
            preamble {
                check_count preamble $value 4
                dict set extra preamble_bits $value
            }
            step_ps {
                check_count "time step" $value 1
                dict set extra step_ps $value
            }
            offset {
                if {![string is entier -strict $value]} {
                    error "offset \"$value\" is not an integer"
                }
                lappend arguments +offset=[pattern::normal_offset $pattern $value]
            }
            run_bits - run_after {
                check_count [string map {_ " "} $name] $value 0
                lappend arguments +$name=$value
            }
            track {
                if {$value ni {0 1}} {
                    error "track \"$value\" is not 0 or 1"
                }
                lappend arguments +track=$value
            }
            crossings - wave - trace - trace_ps {
                lappend arguments +$name=$value
            }
            default {
                error "unknown eye option \"$name\""
            }
        }
    }

    set vvp [compile eye_tb $params $dir $extra]
    set output [run $vvp {*}$arguments]

    set figures {}
    foreach line [split $output \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![is_number $value]} {
            error "eye_tb printed a garbled line: [string range $line 0 79]"
        }
        dict set figures $name $value
    }
    foreach key $eye_keys {
        if {![dict exists $figures $key]} {
            error "eye_tb printed no $key"
        }
    }
    if {[dict get $figures bits] != $bits || [dict get $figures period_ps] != $period} {
        error "eye_tb ran [dict get $figures bits] bits of [dict get $figures period_ps] ps,\
               not $bits of $period ps"
    }
    return $figures
}

# -----------------------------------------------------------------------------
# Jitter over windows
# -----------------------------------------------------------------------------

# Positions of the crossings in bits, one a line as eye_tb writes them
proc model::read_crossings {path} {
    if {[catch {eye::read_text $path} text]} {
        error "crossing file $text"
    }
    set positions {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![is_number $line]} {
            error "$path line $line_number is not a position: [string range $line 0 59]"
        }
        if {[llength $positions] && $line <= [lindex $positions end]} {
            error "$path line $line_number: position $line does not increase"
        }
        lappend positions [expr {double($line)}]
    }
    return $positions
}

# Jitter of every window of LENGTH bits whose first bit lies from FIRST to
# LAST, taken as scripts/eye.tcl takes it: the spread of the crossings
# between the sampling instants of the bit before the window and of its
# last bit, the instant of bit j being j + DELAY. Returns {bit jitter} of
# the first window whose jitter is worst.
#
# When every crossing's phase fits in an arc under half a unit interval,
# the widest gap of any window holds the widest gap of the whole, and a
# window's spread is its largest less its least phase on a circle cut
# inside that gap. Otherwise each window is spread on its own.
proc model::worst_window {positions delay first last length} {
    foreach {name value least} [list first $first 0 last $last $first length $length 1] {
        check_count $name $value $least
    }
    if {![is_number $delay] || $delay < 0} {
        error "delay \"$delay\" is not a non-negative number"
    }
    if {![llength $positions]} {
        error "no crossing to measure"
    }

    set phases [lmap position $positions {expr {$position - floor($position)}}]
    set whole [eye::spread $phases]
    set cut ""
    if {$whole < 0.5} {
        set sorted [lsort -real $phases]
        set cut [expr {[lindex $sorted 0] - (1.0 - [lindex $sorted end] + [lindex $sorted 0]) / 2.0}]
        set previous [lindex $sorted 0]
        set widest [expr {1.0 + [lindex $sorted 0] - [lindex $sorted end]}]
        foreach phase [lrange $sorted 1 end] {
            if {$phase - $previous > $widest} {
                set widest [expr {$phase - $previous}]
                set cut [expr {$previous + $widest / 2.0}]
            }
            set previous $phase
        }
        set phases [lmap phase $phases {expr {$phase - $cut - floor($phase - $cut)}}]
    }

    set count [llength $positions]
    set low 0
    set high 0
    set worst_bit ""
    set worst -1.0
    for {set bit $first} {$bit <= $last} {incr bit} {
        set from [expr {$bit - 1 + $delay}]
        set to [expr {$bit + $length - 1 + $delay}]
        while {$low < $count && [lindex $positions $low] < $from} {
            incr low
        }
        while {$high < $count && [lindex $positions $high] < $to} {
            incr high
        }
        if {$high == $low} {
            set jitter 1.0
        } elseif {$cut ne ""} {
            set window [lrange $phases $low $high-1]
            set jitter [expr {[tcl::mathfunc::max {*}$window] - [tcl::mathfunc::min {*}$window]}]
        } else {
            set jitter [eye::spread [lrange $phases $low $high-1]]
        }
        if {$jitter > $worst} {
            set worst $jitter
            set worst_bit $bit
        }
    }
    return [list $worst_bit $worst]
}
