# -----------------------------------------------------------------------------
# model_bench.test   Input breaks and numbers of the model bench
# -----------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::test

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts model_bench.tcl]

set top {
    ".subckt krait_rx IN IBIAS OUTP OUTN VDD VSS"
    "xla1 tia_p tia_n la1_p la1_n ibn_la1 ibp_la1 VDD VSS la_stage"
    "xla2 la1_p la1_n la2_p la2_n ibn_la2 ibp_la2 VDD VSS la_stage"
    "xla3 la2_p la2_n la3_p la3_n ibn_la3 ibp_la3 VDD VSS la_stage"
    "xla4 la3_p la3_n la4_p la4_n ibn_la4 ibp_la4 VDD VSS la_stage"
    "xdrv la4_p la4_n OUTP OUTN ibn_drv VDD VSS drv"
    ".ends"
}

# -----------------------------------------------------------------------------
# Breaks
# -----------------------------------------------------------------------------

test break-instance {a stage's inputs move to its own nets} -body {
    lsearch -inline [modelbench::break_inputs $top] xla2*
} -result {xla2 la2_in_p la2_in_n la2_p la2_n ibn_la2 ibp_la2 VDD VSS la_stage}

test break-elements {each side gets a chain resistor, a drive resistor and sources} -body {
    lsearch -all -inline [modelbench::break_inputs $top] *la3_in_p*
} -result {{xla3 la3_in_p la3_in_n la3_p la3_n ibn_la3 ibp_la3 VDD VSS la_stage} {Rchain_la3_p la2_p la3_in_p 1m} {Rdrive_la3_p la3_src_p la3_in_p 1t}}

test break-sweep {the sweep source sits before .ends} -body {
    lrange [modelbench::break_inputs $top] end-1 end
} -result [list "Vsweep sweep VSS DC 0 PWL($modelbench::step_pwl)" .ends]

test break-missing {a top cell without one of the stages fails} -body {
    modelbench::break_inputs [lsearch -all -inline -not $top xla4*]
} -returnCodes error -result {no instance xla4 in the top cell}

# -----------------------------------------------------------------------------
# Numbers
# -----------------------------------------------------------------------------

test number-suffix {SPICE suffixes scale the value} -body {
    lmap text {10u 200u 1e-5 1.5meg 2K} {format %.6g [modelbench::spice_number $text]}
} -result {1e-05 0.0002 1e-05 1.5e+06 2000}

test number-garbled {a value that is no number fails} -body {
    modelbench::spice_number 10uA
} -returnCodes error -result {"10uA" is not a number}

# -----------------------------------------------------------------------------
# Tracking figures
# -----------------------------------------------------------------------------

set whole_run [dict create jitter_ui 0.0514 eye_mv 495.17 bit_errors 0 worst_bit 962 \
                   worst_jitter_ui 0.0514]
set run_run [dict create jitter_ui 0.0336 eye_mv 480.5 bit_errors 1]

test tracking-worst {the worse jitter and the lesser eye of the two runs} -body {
    set figures [modelbench::tracking_summary $whole_run $run_run]
    list [dict get $figures tracking_jitter_ui] [dict get $figures tracking_eye_mv] \
        [dict get $figures tracking_bit_errors] [dict get $figures tracking_worst_bit]
} -result {0.0514 480.5 1 962}

test tracking-order {the run's worse figures count as well} -body {
    set figures [modelbench::tracking_summary \
                     [dict replace $whole_run jitter_ui 0.0336 eye_mv 480.5] \
                     [dict replace $run_run jitter_ui 0.0514 eye_mv 495.17]]
    list [dict get $figures tracking_jitter_ui] [dict get $figures tracking_eye_mv]
} -result {0.0514 480.5}

test tracking-missing {a run without its jitter fails} -body {
    modelbench::tracking_summary $whole_run [dict remove $run_run jitter_ui]
} -returnCodes error -result {a tracking run has no number for jitter_ui}

test tracking-garbled {a worst window that is no number fails} -body {
    modelbench::tracking_summary [dict replace $whole_run worst_bit x] $run_run
} -returnCodes error -result {the whole sequence has no number for worst_bit}

tcltest::cleanupTests
