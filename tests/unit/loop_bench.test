# -----------------------------------------------------------------------------
# loop_bench.test   Gate break and probes of the loop benches
# -----------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::test

source [file normalize [file join [file dirname [info script]] .. .. scripts loop_bench.tcl]]

# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

set loop_cells {* two cells, each with a gate on IN
.subckt tia IN OUT VDD VSS
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4
XM2 IN SINK_G VSS VSS sky130_fd_pr__nfet_01v8 l=1
+ w=2
XR1 OUT IN VSS sky130_fd_pr__res_high_po w=0.35 l=7
.ends tia
.subckt other IN OUT VDD VSS
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4
.ends other}

proc broken {cell nets} {
    return [loopbench::break_gates [loopbench::join_lines $::loop_cells] $cell $nets]
}

proc line_of {lines name} {
    foreach line $lines {
        if {[string equal -nocase [lindex $line 0] $name]} {
            return $line
        }
    }
    return ""
}

# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

test loop-1 {the gate on the broken net moves to its load side} {
    lrange [line_of [broken tia IN] XM1] 0 4
} {XM1 OUT in_load VSS VSS}

test loop-2 {drains, sources and resistors on the net stay} {
    set lines [broken tia IN]
    list [lrange [line_of $lines XM2] 0 3] [lrange [line_of $lines XR1] 0 2]
} {{XM2 IN SINK_G VSS} {XR1 OUT IN}}

test loop-3 {the probes join the net to its load side, in this order} {
    set lines [broken tia IN]
    set index [lsearch -regexp $lines {^\.ends tia}]
    lmap line [lrange $lines [expr {$index - 3}] [expr {$index - 1}]] {lrange $line 0 2}
} {{Vinj_in in_mid IN} {Vprobe_in in_mid in_load} {Iinj_in 0 in_mid}}

test loop-4 {the injections carry their own AC parameters} {
    set lines [broken tia IN]
    list [regexp {AC \{vinj_in\}$} [line_of $lines Vinj_in]] \
        [regexp {AC \{iinj_in\}$} [line_of $lines Iinj_in]] \
        [regexp {AC} [line_of $lines Vprobe_in]]
} {1 1 0}

test loop-5 {another cell with the same net is left alone} {
    set lines [broken tia IN]
    set other [lrange $lines [lsearch -regexp $lines {^\.subckt other}] end]
    list [lrange [line_of $other XM1] 0 2] [llength [lsearch -all -regexp $other {^Vinj}]]
} {{XM1 OUT IN} 0}

test loop-6 {continuation lines are joined before the gate is read} {
    lrange [line_of [broken tia SINK_G] XM2] 0 6
} {XM2 IN sink_g_load VSS VSS sky130_fd_pr__nfet_01v8 l=1}

test loop-7 {two nets are broken together} {
    set lines [broken tia {IN SINK_G}]
    list [lindex [line_of $lines XM1] 2] [lindex [line_of $lines XM2] 2] \
        [llength [lsearch -all -regexp $lines {^Vprobe_}]]
} {in_load sink_g_load 2}

test loop-8 {a net with no gate in the cell is an error} -body {
    broken tia OUT
} -returnCodes error -result {no gate on net OUT in cell tia}

test loop-9 {a cell that is not there is an error} -body {
    broken nothing IN
} -returnCodes error -match glob -result {no gate on net IN in cell nothing}

test loop-10 {the subckt reader finds a cell and misses an absent one} {
    set lines [loopbench::join_lines $loop_cells]
    list [llength [loopbench::subckt $lines other]] [llength [loopbench::subckt $lines absent]]
} {3 0}

test loop-11 {a run without the sign-off environment fails} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
} -body {
    loopbench::main {benches/tia_loop.sp tia IN}
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {SIGNOFF_DIR is not set}

test loop-12 {too few arguments fail} -body {
    loopbench::main {benches/tia_loop.sp tia}
} -returnCodes error -match glob -result {usage:*}

test loop-13 {a missing netlist fails} -setup {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) [tcltest::temporaryDirectory]
    set ::env(SIGNOFF_NETLIST) [file join [tcltest::temporaryDirectory] absent.spice]
    set ::env(SIGNOFF_HEADER) [file join [tcltest::temporaryDirectory] absent.spice]
} -body {
    loopbench::main {benches/tia_loop.sp tia IN}
} -cleanup {
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
} -returnCodes error -match glob -result {cannot read *absent.spice}

test loop-14 {figures are read from the ngspice log} {
    loopbench::figures "Circuit: loop\nunity_mhz = 0.51\nphase                =  -8.1e+01\npm_deg = 96.25\n"
} {unity_mhz 0.51 phase -8.1e+01 pm_deg 96.25}

test loop-15 {an ngspice error anywhere voids the run} -body {
    loopbench::figures "Error: RHS \"abs(loop)\" invalid\npm_deg = 96.25\n"
} -returnCodes error -match glob -result {ngspice: Error: RHS*}

test loop-16 {a log without pm_deg fails} -body {
    loopbench::figures "unity_mhz = 0.51\n"
} -returnCodes error -result {no pm_deg in the ngspice log}

test loop-17 {an empty log fails} -body {
    loopbench::figures ""
} -returnCodes error -result {no pm_deg in the ngspice log}

test loop-18 {a garbled value is not taken as a figure} -body {
    loopbench::figures "pm_deg = nan\n"
} -returnCodes error -result {no pm_deg in the ngspice log}

tcltest::cleanupTests
