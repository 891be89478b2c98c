# -----------------------------------------------------------------------------
# prbs7.test   PRBS7 sequence and PWL fragment
# -----------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::test ::tcltest::makeFile ::tcltest::removeFile

set prbs7_script [file normalize [file join [file dirname [info script]] .. .. scripts prbs7.tcl]]
source $prbs7_script

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

set period_text [join {
    1111111000000100000110000101000111100100010110011101010011111010
    000111000100100110110101101111011000110100101110111001100101010
} ""]

proc longest_runs {bits} {
    set longest {0 0}
    set length 0
    set previous ""
    foreach bit [concat $bits $bits] {
        set length [expr {$bit eq $previous ? $length + 1 : 1}]
        if {$length > [lindex $longest $bit]} {
            lset longest $bit $length
        }
        set previous $bit
    }
    return $longest
}

# Parses the fragment into {header lines} and a list of {time level} pairs,
# both evaluated for one set of instance parameters.
proc parse_fragment {text parameters} {
    set lines [split [string trimright $text \n] \n]
    set body [lindex $lines 2]
    foreach line [lrange $lines 3 end-1] {
        if {[string index $line 0] ne "+"} {
            error "continuation line without +: $line"
        }
        append body " " [string range $line 1 end]
    }
    if {![regexp {^I1 P N PWL\((.*)\)$} $body -> list]} {
        error "no PWL source in: [string range $body 0 40]"
    }
    set raw [regexp -all -inline {\S+} $list]
    set points {}
    foreach {time level} $raw {
        lappend points [list [evaluate $time $parameters] [evaluate $level $parameters]]
    }
    return [list [lrange $lines 0 1] [lindex $lines end] $raw $points]
}

proc evaluate {text parameters} {
    if {$text eq "0"} {
        return 0.0
    }
    if {![regexp {^\{([a-z0-9+*/.-]+)\}$} $text -> expression]} {
        error "not a brace expression: $text"
    }
    dict for {name value} $parameters {
        set expression [regsub -all "\\m$name\\M" $expression "($value)"]
    }
    return [expr "double($expression)"]
}

proc close_to {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1e-30)}
}

proc level_at {points time} {
    set previous [lindex $points 0]
    foreach point [lrange $points 1 end] {
        lassign $previous t0 v0
        lassign $point t1 v1
        if {$time <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set previous $point
    }
    return [lindex $points end 1]
}

# Checks the evaluated waveform against the stream and returns the faults found.
proc check_waveform {points bits parameters} {
    dict with parameters {}
    set faults {}
    set high [expr {$imean + $ipp / 2.0}]
    set low [expr {$imean - $ipp / 2.0}]

    lassign [lindex $points 0] time level
    if {$time != 0 || ![close_to $level $imean]} {
        lappend faults "first point $time $level"
    }

    # Ramps come in pairs of points and start on the boundary of a new level
    set ramps 0
    set expected_starts {0}
    for {set index 1} {$index < [llength $bits]} {incr index} {
        if {[lindex $bits $index] != [lindex $bits $index-1]} {
            lappend expected_starts $index
        }
    }
    set starts {}
    foreach {start end} $points {
        lassign $start t0 v0
        lassign $end t1 v1
        if {![close_to [expr {$t1 - $t0}] $edge]} {
            lappend faults "ramp at $t0 lasts [expr {$t1 - $t0}]"
        }
        if {[close_to $v0 $v1]} {
            lappend faults "flat ramp at $t0"
        }
        lappend starts [expr {round($t0 * $rate)}]
        if {![close_to [expr {round($t0 * $rate) / $rate}] $t0]} {
            lappend faults "ramp at $t0 is off the bit grid"
        }
    }
    if {$starts ne $expected_starts} {
        lappend faults "ramp starts $starts"
    }

    set index 0
    foreach bit $bits {
        set expected [expr {$bit ? $high : $low}]
        foreach fraction {0.5 0.999} {
            set level [level_at $points [expr {($index + $fraction) / $rate}]]
            if {![close_to $level $expected]} {
                lappend faults "bit $index at $fraction UI is $level"
            }
        }
        incr index
    }
    return $faults
}

# -----------------------------------------------------------------------------
# Sequence
# -----------------------------------------------------------------------------

test prbs7-1.1 {first 32 bits} {
    join [prbs7::bits 32] ""
} 11111110000001000001100001010001

test prbs7-1.2 {one period} {
    join [prbs7::bits 127] ""
} $period_text

test prbs7-1.3 {period is 127} {
    set bits [prbs7::bits 400]
    list [expr {[lrange $bits 0 126] eq [lrange $bits 127 253]}] \
         [expr {[lrange $bits 0 62] eq [lrange $bits 63 125]}] \
         [expr {[lrange $bits 143 269] eq [lrange $bits 16 142]}]
} {1 0 1}

test prbs7-1.4 {64 ones in any 127-bit window} {
    set bits [prbs7::bits 300]
    set counts {}
    foreach start {0 16 100 173} {
        lappend counts [tcl::mathop::+ {*}[lrange $bits $start $start+126]]
    }
    set counts
} {64 64 64 64}

test prbs7-1.5 {longest runs of zeros and ones} {
    longest_runs [prbs7::bits 127]
} {6 7}

test prbs7-1.6 {every nonzero 7-bit word once per period} {
    set bits [prbs7::bits 133]
    set words {}
    for {set index 0} {$index < 127} {incr index} {
        lappend words [join [lrange $bits $index $index+6] ""]
    }
    list [llength [lsort -unique $words]] [expr {"0000000" in $words}]
} {127 0}

test prbs7-1.7 {short and empty streams} {
    list [prbs7::bits 0] [prbs7::bits 1] [prbs7::bits 8]
} {{} 1 {1 1 1 1 1 1 1 0}}

test prbs7-1.8 {bad count} -body {
    prbs7::bits -3
} -returnCodes error -match glob -result {*non-negative integer*}

test prbs7-1.9 {non-numeric count} -body {
    prbs7::bits ten
} -returnCodes error -match glob -result {*non-negative integer*}

# -----------------------------------------------------------------------------
# PWL fragment
# -----------------------------------------------------------------------------

set nominal {imean 100e-6 ipp 20e-6 rate 1e9 edge 100e-12}
set fast {imean 150e-6 ipp 200e-6 rate 1.25e9 edge 50e-12}

test prbs7-2.1 {header and footer lines} {
    lassign [parse_fragment [prbs7::fragment 16 4] $nominal] header footer
    list [regexp {^\* .*[Gg]enerated by scripts/prbs7\.tcl.*[Dd]o not edit} [lindex $header 0]] \
         [lindex $header 1] $footer
} {1 {.subckt prbs7_source P N imean=100u ipp=20u rate=1e9 edge=100p} {.ends prbs7_source}}

test prbs7-2.2 {first points at imean, then the first bit after one edge} {
    lassign [parse_fragment [prbs7::fragment 16 4] $nominal] header footer raw
    join [lrange $raw 0 3] " "
} {0 {imean} {edge} {imean+ipp/2}}

test prbs7-2.3 {times and levels are brace expressions of the parameters} {
    lassign [parse_fragment [prbs7::fragment 16 4] $nominal] header footer raw
    set odd {}
    foreach item [lrange $raw 1 end] {
        if {![regexp {^\{[0-9]*/?rate\+edge\}$|^\{[0-9]+/rate\}$|^\{edge\}$|^\{imean[-+]ipp/2\}$|^\{imean\}$} $item]} {
            lappend odd $item
        }
    }
    set odd
} {}

test prbs7-2.4 {waveform follows 147 bits at 1 Gb/s} {
    lassign [parse_fragment [prbs7::fragment 16 4] $nominal] header footer raw points
    check_waveform $points [prbs7::bits 147] $nominal
} {}

test prbs7-2.5 {waveform follows 147 bits at 1.25 Gb/s with other currents} {
    lassign [parse_fragment [prbs7::fragment 16 4] $fast] header footer raw points
    check_waveform $points [prbs7::bits 147] $fast
} {}

test prbs7-2.6 {stream length follows preamble and extra} {
    lassign [parse_fragment [prbs7::fragment 3 0] $nominal] header footer raw points
    list [check_waveform $points [prbs7::bits 130] $nominal] \
         [expr {[lindex $points end 0] < 130e-9}]
} {{} 1}

test prbs7-2.7 {one ramp for each change of level} {
    set bits [prbs7::bits 147]
    set changes 1
    for {set index 1} {$index < 147} {incr index} {
        incr changes [expr {[lindex $bits $index] != [lindex $bits $index-1]}]
    }
    lassign [parse_fragment [prbs7::fragment 16 4] $nominal] header footer raw points
    list $changes [llength $points]
} {69 138}

test prbs7-2.8 {bad preamble} -body {
    prbs7::fragment 16.5 4
} -returnCodes error -match glob -result {preamble*}

# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

proc run_prbs7 {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::prbs7_script {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status $output]
}

test prbs7-3.1 {writes the fragment} -setup {
    set path [makeFile "" prbs7_out.inc]
} -body {
    lassign [run_prbs7 -out $path -preamble 2 -extra 1] status output
    set channel [open $path]
    set text [read $channel]
    close $channel
    list $status $output [expr {$text eq [prbs7::fragment 2 1]}]
} -cleanup {
    removeFile prbs7_out.inc
} -result {0 {} 1}

test prbs7-3.2 {default preamble and extra} -setup {
    set path [makeFile "" prbs7_out.inc]
} -body {
    run_prbs7 -out $path
    set channel [open $path]
    set text [read $channel]
    close $channel
    expr {$text eq [prbs7::fragment 16 4]}
} -cleanup {
    removeFile prbs7_out.inc
} -result 1

test prbs7-3.3 {no output file} {
    lassign [run_prbs7 -preamble 4] status output
    list $status [string match "prbs7.tcl: *" $output]
} {1 1}

test prbs7-3.4 {unknown option} {
    lassign [run_prbs7 -out x.inc -length 4] status output
    list $status [string match "*unknown option*" $output]
} {1 1}

test prbs7-3.5 {negative extra} {
    lassign [run_prbs7 -out x.inc -extra -2] status output
    list $status [string match "*extra*" $output]
} {1 1}

tcltest::cleanupTests
