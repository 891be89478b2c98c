# -----------------------------------------------------------------------------
# los_cosim.test   los_ctrl inside ngspice through d_cosim and Icarus
# -----------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::test

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cosim_run [file join [tcltest::temporaryDirectory] cosim]

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

# Builds the logic as the Makefile does, runs the deck in its own folder and
# returns its measures as a dict. Any failure stops the tests below.
proc cosim_measures {} {
    global root cosim_run
    file delete -force $cosim_run
    file mkdir $cosim_run
    exec iverilog -g2012 -s los_ctrl_cosim -o [file join $cosim_run los_ctrl.vvp] \
        [file join $root rtl los_ctrl_cosim.sv] [file join $root rtl los_ctrl.sv] 2>@1
    file copy [file join $root tests cases cosim los_ctrl.sp] $cosim_run

    set start [pwd]
    cd $cosim_run
    set failed [catch {exec ngspice -b los_ctrl.sp 2>@1} log]
    cd $start
    if {$failed} {
        error "ngspice failed: [string range $log end-400 end]"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "ngspice: [string trim $line]"
        }
    }

    set measures {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set measures $name $value
        }
    }
    foreach name {los_reset_v sq_reset_v track_reset_v hi_rise_s lo_fall_s los_fall_s
                  los_rise_s track_rise_s track_fall_s sq_rise_s sq_fall_s} {
        if {![dict exists $measures $name]} {
            error "the deck printed no $name"
        }
    }
    return $measures
}

set cosim_error ""
if {[catch {cosim_measures} measures]} {
    set cosim_error $measures
    set measures {}
}

# Interval from one measure to another, in clock periods of 25 ns
proc periods {from to} {
    global measures
    expr {([dict get $measures $to] - [dict get $measures $from]) / 25e-9}
}

# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

test cosim-1 {the deck runs and prints every measure} {
    set cosim_error
} {}

test cosim-2 {RST_N low with no clock edge yet: LOS high, sq and track low} -body {
    list [expr {[dict get $measures los_reset_v] > 1.7}] \
        [expr {[dict get $measures sq_reset_v] < 0.1}] \
        [expr {[dict get $measures track_reset_v] < 0.1}]
} -result {1 1 1}

# det_hi and det_lo move 1.05 ns after a clock edge, so LOS follows at that
# edge plus 10 periods: two synchroniser flops and eight counted samples.
test cosim-3 {LOS clears 10 clock periods after det_hi rises} -body {
    set lag [expr {[periods hi_rise_s los_fall_s] + 1.05e-9 / 25e-9}]
    expr {abs($lag - 10.0) < 0.01}
} -result 1

test cosim-4 {LOS sets 10 clock periods after det_lo falls} -body {
    set lag [expr {[periods lo_fall_s los_rise_s] + 1.05e-9 / 25e-9}]
    expr {abs($lag - 10.0) < 0.01}
} -result 1

test cosim-5 {track rises 40 periods (1 us) after LOS clears} -body {
    expr {abs([periods los_fall_s track_rise_s] - 40.0) < 0.01}
} -result 1

test cosim-6 {track and sq fall one period after LOS sets and clears} -body {
    list [expr {abs([periods los_rise_s track_fall_s] - 1.0) < 0.01}] \
        [expr {abs([periods los_fall_s sq_fall_s] - 1.0) < 0.01}]
} -result {1 1}

# RST_N rises at 105 ns. Two reset flops, two synchroniser flops and the sq
# register make sq rise at the fifth edge after it, 212.55 ns.
test cosim-7 {sq rises five edges after the reset's release} -body {
    expr {abs([dict get $measures sq_rise_s] - 212.55e-9) < 0.2e-9}
} -result 1

file delete -force $cosim_run
tcltest::cleanupTests
