# -----------------------------------------------------------------------------
# model_jitter.test   Transistor figures and agreement of the jitter record
# -----------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::test ::tcltest::makeFile ::tcltest::removeFile

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts model_jitter.tcl]

# -----------------------------------------------------------------------------
# Post logs
# -----------------------------------------------------------------------------

test post-read {figures are read from the eye script's lines} -setup {
    set path [makeFile "eye.tcl: latency 1 bits, phase 19/64 UI, 219 crossings\neye_mv = 496.960\njitter_ui = 0.2631\nbit_errors = 0\n" post_good.log]
} -body {
    set figures [modeljitter::read_post $path]
    list [dict get $figures jitter_ui] [dict get $figures eye_mv] [dict get $figures bit_errors]
} -cleanup {
    removeFile post_good.log
} -result {0.2631 496.960 0}

test post-missing-figure {a log without jitter fails} -setup {
    set path [makeFile "eye_mv = 496.960\nbit_errors = 0\n" post_short.log]
} -body {
    modeljitter::read_post $path
} -cleanup {
    removeFile post_short.log
} -returnCodes error -match glob -result {*post_short.log has no jitter_ui}

test post-garbled {a figure that is no number fails} -setup {
    set path [makeFile "eye_mv = 496.960\njitter_ui = 0.26x\nbit_errors = 0\n" post_garbled.log]
} -body {
    modeljitter::read_post $path
} -cleanup {
    removeFile post_garbled.log
} -returnCodes error -match glob -result {*post_garbled.log: jitter_ui "0.26x" is not a number}

test post-twice {a figure given twice fails} -setup {
    set path [makeFile "eye_mv = 496.960\njitter_ui = 0.2631\njitter_ui = 0.1\nbit_errors = 0\n" post_twice.log]
} -body {
    modeljitter::read_post $path
} -cleanup {
    removeFile post_twice.log
} -returnCodes error -match glob -result {*post_twice.log gives jitter_ui twice}

test post-absent {a run that left no log fails} -body {
    modeljitter::read_post [file join [tcltest::temporaryDirectory] no_run post.log]
} -returnCodes error -match glob -result {post log */no_run/post.log does not exist}

test run-folder {the run folder is named as signoff sim names it} -body {
    file tail [modeljitter::transistor_run build/model_jitter 200u 1]
} -result {tt_imean_200u_released_0.0_seed_window_1.0_track_forced_1.0}

# -----------------------------------------------------------------------------
# Agreement
# -----------------------------------------------------------------------------

proc row {mean mode model transistor} {
    list $mean $mode [dict create jitter_ui $model] [dict create jitter_ui $transistor]
}

test agree-within {rows within 0.03 UI in either direction pass} -body {
    modeljitter::misses [list [row 10u acquisition 0.25 0.2631] [row 10u tracking 0.0400 0.0277]]
} -result {}

test agree-model-low {a model 0.08 UI low is a miss} -body {
    modeljitter::misses [list [row 10u acquisition 0.1846 0.2631] [row 10u tracking 0.034 0.0277]]
} -result {{10u acquisition}}

test agree-model-high {a model twice the transistors' is a miss} -body {
    modeljitter::misses [list [row 200u acquisition 0.2898 0.2898] [row 200u tracking 0.0606 0.0303]]
} -result {{200u tracking}}

tcltest::cleanupTests
