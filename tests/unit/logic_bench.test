# -----------------------------------------------------------------------------
# logic_bench.test   Counts, parameters and failures of the logic bench
# -----------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::test

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts logic_bench.tcl]
set logic_runs [file join [tcltest::temporaryDirectory] logic]
file mkdir $logic_runs

proc scratch_file {name text} {
    set path [file join $::logic_runs $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# -----------------------------------------------------------------------------
# Counts
# -----------------------------------------------------------------------------

set known_output {mismatch at 14.350 us in between the levels: los is 0, expected 1
det_lo           2433 checks, 0 mismatches
cycle reference  9426 checks, 567 mismatches
LOS rose 8 times, track 6 times, sq 9 times
failures = 1048}

test count-1 {the count is read from among other lines} {
    logicbench::count $known_output failures logic_tb
} 1048

test count-2 {a zero count is read as zero} {
    logicbench::count "checks = 1235\nunknown_outputs = 0" unknown_outputs reset
} 0

test count-3 {a longer name that starts with the same word is not the count} -body {
    logicbench::count "failures_total = 3" failures logic_tb
} -returnCodes error -result {logic_tb printed no failures}

test count-4 {missing output fails} -body {
    logicbench::count "" failures logic_tb
} -returnCodes error -result {logic_tb printed no failures}

test count-5 {a value that is no count fails} -body {
    logicbench::count "failures = 1e3" failures logic_tb
} -returnCodes error -result {logic_tb printed a garbled failures line: failures = 1e3}

test count-6 {a negative count fails} -body {
    logicbench::count "failures = -2" failures logic_tb
} -returnCodes error -result {logic_tb printed a garbled failures line: failures = -2}

test count-7 {a line cut short fails} -body {
    logicbench::count "failures =" failures logic_tb
} -returnCodes error -result {logic_tb printed a garbled failures line: failures =}

test count-8 {a count printed twice fails} -body {
    logicbench::count "failures = 0\nfailures = 5" failures logic_tb
} -returnCodes error -result {logic_tb printed failures 2 times}

# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

set committed [file join $root model model_params_tt.txt]

test params-1 {the committed file gives the chain and the logic's names} {
    set params [logicbench::read_params $committed]
    list [dict size $params] [format %.6g [dict get $params sigdet_assert_v]] \
        [format %.6g [dict get $params tia_zt_ohm]]
} {54 0.0282693 1721.3}

# The assert level is the square-wave level at la2 for 6.3 uA p-p
test params-2 {the levels are the level bench's 6.10 and 9.61 uA p-p taken to la2 by (p-p / 2) Zt G1 G2} {
    set params [logicbench::read_params $committed]
    set per_ua [expr {0.5e-6 * [dict get $params tia_zt_ohm] * [dict get $params la1_gain]
                      * [dict get $params la2_gain]}]
    list [format %.2f [expr {[dict get $params sigdet_assert_v] / $per_ua}]] \
        [format %.2f [expr {[dict get $params sigdet_deassert_v] / $per_ua}]]
} {6.10 9.61}

proc edited_params {name pattern replacement} {
    set text [model::read_text $::committed]
    set count [regsub -line $pattern $text $replacement text]
    if {$count != 1} {
        error "pattern $pattern matched $count lines"
    }
    return [scratch_file $name $text]
}

test params-3 {a missing logic parameter fails} -body {
    logicbench::read_params [edited_params missing.txt {^sigdet_filter_hz .*$} ""]
} -returnCodes error -match glob -result {*has no sigdet_filter_hz}

test params-4 {levels in the wrong order fail} -body {
    logicbench::read_params [edited_params order.txt {^sigdet_deassert_v .*$} \
                                 "sigdet_deassert_v 0.02"]
} -returnCodes error -match glob -result {*sigdet_deassert_v must lie above sigdet_assert_v}

test params-5 {a garbled value fails} -body {
    logicbench::read_params [edited_params garbled.txt {^dcc_track_corner_hz .*$} \
                                 "dcc_track_corner_hz 45k"]
} -returnCodes error -match glob -result {*value "45k" of dcc_track_corner_hz is not a number}

test params-6 {an unknown name fails} -body {
    logicbench::read_params [edited_params unknown.txt {^sigdet_filter_hz .*$} \
                                 "sigdet_filter_hz 3e6\nsigdet_gain 10"]
} -returnCodes error -match glob -result {*unknown parameter "sigdet_gain"}

test params-7 {a detector corner of zero fails} -body {
    logicbench::read_params [edited_params zero.txt {^sigdet_coupling_hz .*$} \
                                 "sigdet_coupling_hz 0"]
} -returnCodes error -match glob -result {*sigdet_coupling_hz 0 must be positive}

# -----------------------------------------------------------------------------
# Runs that must fail
# -----------------------------------------------------------------------------

# The sq register without its reset, a slip that leaves sq unknown until the
# first clock edge
proc broken_logic {} {
    set text [model::read_text [file join $::root rtl los_ctrl.sv]]
    set reset "    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            sq <= 1'b0;
        else
            sq <= los && squelch_enabled;"
    set first [string first $reset $text]
    if {$first < 0} {
        error "rtl/los_ctrl.sv has no sq register of the expected form"
    }
    set text [string replace $text $first [expr {$first + [string length $reset] - 1}] \
                  "    always_ff @(posedge clk)\n        sq <= los && squelch_enabled;"]
    return [scratch_file los_ctrl_no_sq_reset.sv $text]
}

test reset-1 {the reset test finds no unknown output on the logic} {
    logicbench::reset_test [file join $logic_runs clean]
} 0

test reset-2 {the reset test counts the unknown sq of a register without reset} {
    expr {[logicbench::reset_test [file join $logic_runs broken] [broken_logic]] > 0}
} 1

test run-1 {logic that does not compile fails the model testbench} -body {
    set params [logicbench::read_params $committed]
    logicbench::model_test $params [file join $logic_runs syntax] \
        [scratch_file syntax.sv "module los_ctrl (input logic clk\nendmodule\n"]
} -returnCodes error -match glob -result {iverilog failed on logic_tb:*}

test run-2 {a testbench that stops on its own checks fails} -body {
    set params [dict replace [logicbench::read_params $committed] dcc_track_corner_hz 0.0]
    logicbench::model_test $params [file join $logic_runs fatal]
} -returnCodes error -match glob -result {vvp failed on logic_tb:*tracking corners*}

test run-3 {the bench exits 1 on a missing parameter file and still runs the reset test} {
    set failed [catch {exec env SIGNOFF_DIR=[file join $logic_runs bench] \
                           tclsh [file join $root scripts logic_bench.tcl] \
                           [file join $logic_runs none.txt] 2>@1} output]
    list $failed [regexp -line {^unknown_outputs = 0$} $output] \
        [regexp {none.txt does not exist} $output]
} {1 1 1}

file delete -force $logic_runs
tcltest::cleanupTests
