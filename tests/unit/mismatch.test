# -----------------------------------------------------------------------------
# mismatch.test   Record of the mismatch runs outside CI
# -----------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::test

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts mismatch.tcl]

proc ramp {first step {count 20}} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values [expr {$first + $step * $index}]
    }
    return $values
}

# values.csv of one bench and corner: pairs of row and values, extra lines
proc write_values {runs bench corner pairs {extra {}}} {
    set folder [file join $runs $bench $corner spec]
    file mkdir $folder
    set channel [open [file join $folder values.csv] w]
    puts $channel "row,where,value,unit,netlist"
    foreach {row values} $pairs {
        set sample 1
        foreach value $values {
            puts $channel "$row,$corner sample $sample,$value,,schematic"
            incr sample
        }
    }
    puts $channel "offset,$corner imean=10u,9.9,uA,schematic"
    foreach line $extra {
        puts $channel $line
    }
    close $channel
}

# Every bench and corner of the record, each row from the given values
proc write_all {runs los imon offset} {
    foreach corner {tt fast_hot} {
        write_values $runs los $corner [list los_clear_mismatch $los los_set_mismatch $los]
        write_values $runs imon $corner [list imon_mismatch $imon]
    }
    foreach corner {tt slow cold fast fast_hot} {
        write_values $runs psr $corner [list offset_tracking $offset]
    }
}

# -----------------------------------------------------------------------------
# Summary
# -----------------------------------------------------------------------------

test summary-known {least, mean and worst of 0.30 to 0.49} -body {
    lassign [mismatch::summary [ramp 0.30 0.01] 20] least mean worst
    format "%.3f %.3f %.3f" $least $mean $worst
} -result {0.300 0.395 0.490}

test summary-order {the worst is the greatest whichever end it comes} -body {
    set rising [ramp 0.30 0.01]
    list [lindex [mismatch::summary $rising 20] 2] \
        [lindex [mismatch::summary [lreverse $rising] 20] 2]
} -result {0.49 0.49}

test summary-count {fewer values than samples fail} -body {
    mismatch::summary [ramp 0.30 0.01 19] 20
} -returnCodes error -result {19 of 20 values}

# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------

test document-met {0.49 us is met against 0.5, a share of 1.2 and 2.1 uA are missed} -setup {
    set runs [file join [tcltest::temporaryDirectory] mismatch_met]
    write_all $runs [ramp 0.30 0.01] [lreverse [ramp 0.25 0.05]] [ramp 0.2 0.05 40]
} -body {
    lassign [mismatch::document $runs] text missed
    list $missed \
        [regexp -line {^\| los_clear_mismatch \| .* \| tt \| 20 \| 0\.300 \| 0\.395 \| 0\.490 \| 0\.5 \| us \| yes \|$} $text] \
        [regexp -line {^\| imon_mismatch \| .* \| fast_hot \| 20 \| 0\.250 \| 0\.725 \| 1\.200 \| 1 \|  \| no \|$} $text] \
        [regexp -line {^\| offset_tracking \| .* \| cold \| 40 \| 0\.200 \| 1\.175 \| 2\.150 \| 2 \| uA \| no \|$} $text]
} -cleanup {
    file delete -force $runs
} -result {7 1 1 1}

test document-missing {a corner without its values fails} -setup {
    set runs [file join [tcltest::temporaryDirectory] mismatch_missing]
    write_all $runs [ramp 0.30 0.01] [ramp 0.1 0.01] [ramp 0.2 0.01 40]
    file delete -force [file join $runs psr slow]
} -body {
    mismatch::document $runs
} -cleanup {
    file delete -force $runs
} -returnCodes error -match glob -result {no */psr/slow/spec/values.csv}

test document-garbled {a value that is no number fails} -setup {
    set runs [file join [tcltest::temporaryDirectory] mismatch_garbled]
    write_all $runs [ramp 0.30 0.01] [ramp 0.1 0.01] [ramp 0.2 0.01 40]
    write_values $runs los fast_hot [list los_clear_mismatch [ramp 0.30 0.01]] \
        {{los_set_mismatch,fast_hot imean=10u sample 1,0.3x,us,schematic}}
} -body {
    mismatch::document $runs
} -cleanup {
    file delete -force $runs
} -returnCodes error -match glob -result {*los_set_mismatch at fast_hot imean=10u sample 1 reads '0.3x'}

test document-short {a crashed sample leaves 19 values and fails} -setup {
    set runs [file join [tcltest::temporaryDirectory] mismatch_short]
    write_all $runs [ramp 0.30 0.01] [ramp 0.1 0.01] [ramp 0.2 0.01 40]
    write_values $runs imon tt [list imon_mismatch [ramp 0.1 0.01 19]]
} -body {
    mismatch::document $runs
} -cleanup {
    file delete -force $runs
} -returnCodes error -result {imon_mismatch at tt: 19 of 20 values}

tcltest::cleanupTests
