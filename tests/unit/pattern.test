# -----------------------------------------------------------------------------
# pattern.test   PRBS streams and segmented PWL fragments
# -----------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::test ::tcltest::makeFile ::tcltest::removeFile

set pattern_script [file normalize [file join [file dirname [info script]] .. .. scripts pattern.tcl]]
source $pattern_script

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

# Evaluates the PWL of a fragment for one set of parameters and returns
# {csparam_line subckt_line points}, points as a flat time and value list.
proc pattern_points {text parameters} {
    set lines [split [string trimright $text \n] \n]
    set body [lindex $lines 3]
    foreach line [lrange $lines 4 end-1] {
        append body " " [string range $line 1 end]
    }
    if {![regexp {^I1 P N PWL\((.*)\)$} $body -> list]} {
        error "no PWL source in: [string range $body 0 40]"
    }
    set points {}
    foreach field [regexp -all -inline {\S+} $list] {
        set expression [string trim $field "{}"]
        dict for {name value} $parameters {
            set expression [regsub -all "\\m$name\\M" $expression "($value)"]
        }
        lappend points [expr "double($expression)"]
    }
    return [list [lindex $lines 1] [lindex $lines 2] $points]
}

proc pattern_level {points time} {
    foreach {t0 v0} $points {t1 v1} [lrange $points 2 end] {
        if {$t1 ne "" && $time <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $points end]
}

proc pattern_close {a b} {
    expr {abs($a - $b) <= 1e-12 + 1e-9 * abs($b)}
}

set pattern_parameters {imean 100e-6 ipp 16e-6 ipp_after 4e-6 rate 1e9 edge 100e-12}

# -----------------------------------------------------------------------------
# Streams
# -----------------------------------------------------------------------------
test pattern-1.1 {PRBS7 is the eye bench's stream} {
    expr {[pattern::prbs 7 300] eq [prbs7::bits 300]}
} 1

test pattern-1.2 {PRBS15 starts with fifteen ones, then fourteen zeros} {
    join [pattern::prbs 15 31] ""
} 1111111111111110000000000000010

test pattern-1.3 {PRBS15 has a period of 32767 with 16384 ones} {
    set bits [pattern::prbs 15 65534]
    list [expr {[lrange $bits 0 32766] eq [lrange $bits 32767 end]}] \
        [tcl::mathop::+ {*}[lrange $bits 0 32766]]
} {1 16384}

test pattern-1.4 {every nonzero 15-bit word appears once a period} {
    set bits [pattern::prbs 15 [expr {32767 + 14}]]
    set word 0
    set seen [dict create]
    set index 0
    foreach bit $bits {
        set word [expr {(($word << 1) | $bit) & 0x7fff}]
        if {$index >= 14} {
            dict incr seen $word
        }
        incr index
    }
    list [dict size $seen] [dict exists $seen 0] [lsort -unique [dict values $seen]]
} {32767 0 1}

test pattern-1.5 {an offset skips into the sequence} {
    expr {[pattern::prbs 15 50 1000] eq [lrange [pattern::prbs 15 1050] 1000 end]}
} 1

test pattern-1.6 {a negative offset counts back from the end of the period} {
    set before [pattern::prbs 15 20 -5]
    list [expr {[lrange $before 5 end] eq [pattern::prbs 15 15]}] \
        [expr {[lrange $before 0 4] eq [lrange [pattern::prbs 15 32767] end-4 end]}]
} {1 1}

test pattern-1.7 {an order other than 7 or 15 fails} -body {
    pattern::prbs 9 10
} -returnCodes error -result {PRBS order must be 7 or 15, got "9"}

test pattern-1.8 {a negative or garbled count fails} -body {
    list [catch {pattern::prbs 7 -1} one] $one [catch {pattern::prbs 7 ten} two] $two
} -result {1 {count must be a non-negative integer, got "-1"} 1 {count must be a non-negative integer, got "ten"}}

test pattern-1.9 {a garbled offset fails} -body {
    pattern::prbs 15 10 1.5
} -returnCodes error -result {offset must be an integer, got "1.5"}

# -----------------------------------------------------------------------------
# Segments
# -----------------------------------------------------------------------------
test pattern-2.1 {each bit takes the level of its segment} {
    pattern::levels {1 0 1 0} {0 imean ipp 2 imean ipp_after}
} {{{imean+(ipp)/2}} {{imean-(ipp)/2}} {{imean+(ipp_after)/2}} {{imean-(ipp_after)/2}}}

test pattern-2.2 {segments must start at bit 0 and rise} -body {
    list [catch {pattern::levels {1 0 1} {1 imean ipp}} one] $one \
        [catch {pattern::levels {1 0 1} {0 imean ipp 0 imean ipp}} two] $two \
        [catch {pattern::levels {1 0 1} {0 imean ipp 3 imean ipp}} three] $three
} -result {1 {the first segment must start at bit 0, not 1} 1 {segment start "0" must be an integer above 0 and below 3} 1 {segment start "3" must be an integer above 0 and below 3}}

test pattern-2.3 {segments come in triples of plain expressions} -body {
    list [catch {pattern::levels {1 0} {0 imean}} one] $one \
        [catch {pattern::levels {1 0} {0 imean {ipp]}}} two] $two
} -result {1 {segments must be triples of first bit, mean and amplitude, got "0 imean"} 1 {"ipp]" is not a parameter expression}}

# -----------------------------------------------------------------------------
# Fragment
# -----------------------------------------------------------------------------
test pattern-3.1 {the amplitude changes at the segment's first bit} {
    set text [pattern::fragment los_source 7 0 12 {0 imean ipp 6 imean ipp_after} \
                  {imean=100u ipp=16u ipp_after=4u rate=1e9 edge=100p}]
    lassign [pattern_points $text $pattern_parameters] csparam header points
    set bits [pattern::prbs 7 12]
    set faults {}
    for {set index 0} {$index < 12} {incr index} {
        set swing [expr {$index < 6 ? 8e-6 : 2e-6}]
        set expected [expr {[lindex $bits $index] ? 100e-6 + $swing : 100e-6 - $swing}]
        set level [pattern_level $points [expr {($index + 0.5) * 1e-9}]]
        if {![pattern_close $level $expected]} {
            lappend faults "bit $index: $level against $expected"
        }
    }
    list $csparam $header [lrange $points 0 1] $faults
} {{.csparam los_source_offset=0} {.subckt los_source P N imean=100u ipp=16u ipp_after=4u rate=1e9 edge=100p} {0.0 0.0001} {}}

test pattern-3.2 {light returns from dark at its segment with one edge} {
    set text [pattern::fragment step_source 7 0 8 {0 0 0 4 imean ipp} \
                  {imean=200u ipp=20u rate=1e9 edge=100p}]
    lassign [pattern_points $text {imean 200e-6 ipp 20e-6 rate 1e9 edge 100e-12}] csparam header points
    list [pattern_level $points 3.9e-9] \
        [pattern_close [pattern_level $points 4.05e-9] 105e-6] \
        [pattern_close [pattern_level $points 4.5e-9] 210e-6]
} {0.0 1 1}

test pattern-3.3 {the offset is handed on after it is brought into the period} {
    lindex [split [pattern::fragment track_source 15 -1600 4 {0 imean ipp} {imean=100u}] \n] 1
} {.csparam track_source_offset=31167}

test pattern-3.4 {garbled names and defaults fail} -body {
    list [catch {pattern::fragment Bad 7 0 4 {0 imean ipp} {}} one] $one \
        [catch {pattern::fragment good 7 0 4 {0 imean ipp} {imean=}} two] $two
} -result {1 {"Bad" is not a subcircuit name} 1 {"imean=" is not a parameter default}}

# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
test pattern-4.1 {writes the fragment} -setup {
    set out [makeFile "" pattern_out.inc]
} -body {
    pattern::main [list -out $out -name los_source -bits 20 \
                       -segments {0 imean ipp 10 imean ipp_after} \
                       -parameters {imean=100u ipp=16u ipp_after=4u rate=1e9 edge=100p}]
    set channel [open $out]
    set text [read $channel]
    close $channel
    expr {$text eq [pattern::fragment los_source 7 0 20 {0 imean ipp 10 imean ipp_after} \
                        {imean=100u ipp=16u ipp_after=4u rate=1e9 edge=100p}]}
} -cleanup {
    removeFile pattern_out.inc
} -result 1

test pattern-4.2 {a missing name fails} -body {
    pattern::main {-out x.inc -bits 20 -segments {0 imean ipp} -parameters {imean=1u}}
} -returnCodes error -match glob -result {no -name (usage:*}

test pattern-4.3 {an unknown option fails} -body {
    pattern::main {-out x.inc -name a -bits 20 -segments {0 imean ipp} -parameters {imean=1u} -rate 2}
} -returnCodes error -match glob -result {unknown option "-rate"*}

tcltest::cleanupTests
