# ---------------------------------------------------------------------------
# loop_bench.tcl   Breaks a loop at gates and runs a loop deck
# ---------------------------------------------------------------------------
#
# usage: tclsh scripts/loop_bench.tcl DECK CELL NET [NET ...]
#
# The gates on NET inside CELL are moved to NET_load, and a Tian probe
# (series voltage Vinj_NET, series probe Vprobe_NET, shunt current
# Iinj_NET) joins NET to NET_load. Their AC values are the parameters
# vinj_NET and iinj_NET, which the deck sets. The other cells and the top
# cell are kept as they are.

namespace eval loopbench {}

# ---------------------------------------------------------------------------
# Netlist text
# ---------------------------------------------------------------------------
proc loopbench::join_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match {+*} $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc loopbench::is_mosfet {tokens} {
    if {![string match -nocase x* [lindex $tokens 0]] || [llength $tokens] < 6} {
        return 0
    }
    return [regexp -nocase {^sky130_fd_pr__[np]fet_} [lindex $tokens 5]]
}

# Returns the lines of the subckt NAME, from .subckt to .ends, or "".
proc loopbench::subckt {lines name} {
    set inside 0
    set body {}
    foreach line $lines {
        set tokens [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $tokens 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $tokens 1] $name]} {
            set inside 1
        }
        if {$inside} {
            lappend body $line
            if {$first eq ".ends"} {
                return $body
            }
        }
    }
    return {}
}

# Subckts of the top netlist that signoff does not supply, such as the logic's
# bridges, which are not a listed cell
proc loopbench::unlisted {lines cells} {
    set listed {}
    foreach line $cells {
        set tokens [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $tokens 0]] eq ".subckt"} {
            lappend listed [string tolower [lindex $tokens 1]]
        }
    }
    set body {}
    foreach line $lines {
        set tokens [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $tokens 0]] eq ".subckt"} {
            set name [string tolower [lindex $tokens 1]]
            if {$name ne "krait_rx" && $name ni $listed} {
                lappend body {*}[subckt $lines $name]
            }
        }
    }
    return $body
}

# ---------------------------------------------------------------------------
# Break
# ---------------------------------------------------------------------------
proc loopbench::break_gates {lines cell nets} {
    set out {}
    set inside 0
    set moved [dict create]
    foreach net $nets {
        dict set moved [string tolower $net] 0
    }
    foreach line $lines {
        set tokens [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $tokens 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $tokens 1] $cell]} {
            set inside 1
            lappend out $line
            continue
        }
        if {$inside && $first eq ".ends"} {
            foreach net $nets {
                set key [string tolower $net]
                lappend out "Vinj_$key   ${key}_mid $net        DC 0 AC {vinj_$key}"
                lappend out "Vprobe_$key ${key}_mid ${key}_load DC 0"
                lappend out "Iinj_$key   0 ${key}_mid          DC 0 AC {iinj_$key}"
            }
            set inside 0
            lappend out $line
            continue
        }
        if {$inside && [is_mosfet $tokens]} {
            set gate [string tolower [lindex $tokens 2]]
            if {[dict exists $moved $gate]} {
                lset tokens 2 ${gate}_load
                dict incr moved $gate
                set line [join $tokens " "]
            }
        }
        lappend out $line
    }
    foreach net $nets {
        if {[dict get $moved [string tolower $net]] == 0} {
            error "no gate on net $net in cell $cell"
        }
    }
    return $out
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
# The fixture and the logic's two views, which a deck includes beside it. The
# running view names the logic's build as $ROOT/..., which signoff resolves
# in plain decks only, and a command bench starts in the project's root.
proc loopbench::copy_fixture {path dir} {
    foreach name {fixture.sp logic_held.sp logic_running.sp} {
        set source [file join [file dirname $path] $name]
        set text [string map [list {$ROOT} [pwd]] [read_file $source]]
        set channel [open [file join $dir $name] w]
        puts -nonewline $channel $text
        close $channel
    }
}

proc loopbench::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc loopbench::main {argv} {
    if {[llength $argv] < 3} {
        error "usage: loop_bench.tcl DECK CELL NET \[NET ...\]"
    }
    set nets [lassign $argv deck cell]
    foreach name {SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_HEADER} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set dir $::env(SIGNOFF_DIR)

    set cells [join_lines [read_file $::env(SIGNOFF_NETLIST)]]
    if {[llength [subckt $cells $cell]] == 0} {
        error "cell $cell is not in $::env(SIGNOFF_NETLIST)"
    }
    set netlist [join_lines [read_file build/spice/krait_rx.spice]]
    set top [subckt $netlist krait_rx]
    if {[llength $top] == 0} {
        error "krait_rx is not in build/spice/krait_rx.spice"
    }
    set broken [break_gates $cells $cell $nets]

    set channel [open [file join $dir loop_cells.spice] w]
    puts $channel [join [concat $broken [unlisted $netlist $cells] $top] \n]
    close $channel
    copy_fixture [file join [file dirname $deck] fixture.sp] $dir

    # header last, so that its corner parameters win over the deck's defaults
    set body [regsub {\n\.end\s*$} [string trimright [read_file $deck]] ""]
    set channel [open [file join $dir loop.sp] w]
    puts $channel $body
    puts $channel ".include $::env(SIGNOFF_HEADER)"
    puts $channel ".end"
    close $channel

    cd $dir
    if {[catch {exec ngspice -b loop.sp > loop.log 2>@1} message]} {
        error "ngspice failed in $dir: $message"
    }
    foreach {name value} [figures [read_file loop.log]] {
        puts "$name = $value"
    }
}

# Figures printed by the deck, as a name and value list. An ngspice error
# anywhere voids the run, because a failed line leaves the figures that
# follow it resting on stale or missing vectors.
proc loopbench::figures {log} {
    set result {}
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "ngspice: [string trim $line]"
        }
        if {[regexp {^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            lappend result $name $value
        }
    }
    if {![dict exists $result pm_deg]} {
        error "no pm_deg in the ngspice log"
    }
    return $result
}

if {[info script] eq $::argv0} {
    if {[catch {loopbench::main $::argv} message]} {
        puts stderr "loop_bench: $message"
        exit 1
    }
}
