# -----------------------------------------------------------------------------
# los_mismatch.test   Record of the LOS mismatch runs
# -----------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::test ::tcltest::makeFile ::tcltest::removeFile

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts los_mismatch.tcl]

# values.csv of one corner, clear and set figures given per sample
proc write_values {runs corner clear set {extra {}}} {
    set folder [file join $runs $corner spec]
    file mkdir $folder
    set channel [open [file join $folder values.csv] w]
    puts $channel "row,where,value,unit,netlist"
    set sample 1
    foreach value $clear {
        puts $channel "los_clear_mismatch,$corner imean=10u sample $sample,$value,us,schematic"
        incr sample
    }
    set sample 1
    foreach value $set {
        puts $channel "los_set_mismatch,$corner imean=10u sample $sample,$value,us,schematic"
        incr sample
    }
    puts $channel "los_clear,$corner imean=10u,0.9,us,schematic"
    foreach line $extra {
        puts $channel $line
    }
    close $channel
}

proc ramp {first step} {
    set values {}
    for {set index 0} {$index < 20} {incr index} {
        lappend values [expr {$first + $step * $index}]
    }
    return $values
}

# -----------------------------------------------------------------------------
# Summary
# -----------------------------------------------------------------------------

test summary-known {least, mean and worst of 0.30 to 0.49} -body {
    lassign [losmismatch::summary [ramp 0.30 0.01]] least mean worst
    format "%.3f %.3f %.3f" $least $mean $worst
} -result {0.300 0.395 0.490}

test summary-order {the worst is the greatest whichever end it comes} -body {
    set rising [ramp 0.30 0.01]
    set falling [lreverse $rising]
    list [lindex [losmismatch::summary $rising] 2] [lindex [losmismatch::summary $falling] 2]
} -result {0.49 0.49}

test summary-count {fewer than 20 values fail} -body {
    losmismatch::summary [lrange [ramp 0.30 0.01] 0 18]
} -returnCodes error -result {19 of 20 values}

# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------

test document-met {a worst of 0.49 us is met, 0.51 us is missed} -setup {
    set runs [file join [tcltest::temporaryDirectory] losmm_met]
    write_values $runs tt [ramp 0.30 0.01] [ramp 0.30 0.01]
    write_values $runs fast_hot [ramp 0.32 0.01] [lreverse [ramp 0.32 0.01]]
} -body {
    lassign [losmismatch::document $runs] text missed
    list $missed [regexp -line {^\| los_clear_mismatch .* \| tt \| 20 \| 0\.300 \| 0\.395 \| 0\.490 \| 0\.5 \| yes \|$} $text] \
        [regexp -line {^\| los_set_mismatch .* \| fast_hot \| 20 \| 0\.320 \| 0\.415 \| 0\.510 \| 0\.5 \| no \|$} $text]
} -cleanup {
    file delete -force $runs
} -result {2 1 1}

test document-missing {a corner without its values fails} -setup {
    set runs [file join [tcltest::temporaryDirectory] losmm_missing]
    write_values $runs tt [ramp 0.30 0.01] [ramp 0.30 0.01]
} -body {
    losmismatch::document $runs
} -cleanup {
    file delete -force $runs
} -returnCodes error -match glob -result {no */fast_hot/spec/values.csv}

test document-garbled {a value that is no number fails} -setup {
    set runs [file join [tcltest::temporaryDirectory] losmm_garbled]
    write_values $runs tt [ramp 0.30 0.01] [ramp 0.30 0.01]
    write_values $runs fast_hot [ramp 0.30 0.01] [ramp 0.30 0.01] \
        {{los_set_mismatch,fast_hot imean=10u sample 21,0.3x,us,schematic}}
} -body {
    losmismatch::document $runs
} -cleanup {
    file delete -force $runs
} -returnCodes error -match glob -result {*los_set_mismatch at fast_hot imean=10u sample 21 reads '0.3x'}

test document-short {a crashed sample leaves 19 values and fails} -setup {
    set runs [file join [tcltest::temporaryDirectory] losmm_short]
    write_values $runs tt [ramp 0.30 0.01] [ramp 0.30 0.01]
    write_values $runs fast_hot [lrange [ramp 0.30 0.01] 1 end] [ramp 0.30 0.01]
} -body {
    losmismatch::document $runs
} -cleanup {
    file delete -force $runs
} -returnCodes error -result {los_clear_mismatch at fast_hot: 19 of 20 values}

tcltest::cleanupTests
