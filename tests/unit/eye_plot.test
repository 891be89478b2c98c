# -----------------------------------------------------------------------------
# eye_plot.test   Folded eye traces and the gnuplot eye diagram
# -----------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::test

set root [file normalize [file join [file dirname [info script]] .. ..]]
set plot_script [file join $root scripts eye_plot.tcl]
set cases [file join $root tests cases]
source $plot_script

# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

proc run_folder {name} {
    set folder [file join [tcltest::temporaryDirectory] eye_plot $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc write_run {folder points rate} {
    set lines {"time v(outp)-v(outn)"}
    foreach {time level} $points {
        lappend lines "$time $level"
    }
    set channel [open [file join $folder eye_wave.txt] w]
    puts $channel [join $lines \n]
    close $channel
    set channel [open [file join $folder eye_setup.txt] w]
    puts $channel "rate $rate\npreamble 16\nbits 127"
    close $channel
}

# NRZ at +/-amplitude volts whose bit k starts at (k + delay) UI with a ramp
# of 0.1 UI, to 160 UI
proc nrz_run {name bits amplitude delay rate} {
    set points [list 0.0 0.0]
    set level 0.0
    set index 0
    foreach bit $bits {
        set next [expr {$bit ? $amplitude : -$amplitude}]
        if {$next != $level} {
            set start [expr {($index + $delay) / $rate}]
            lappend points $start $level [expr {$start + 0.1 / $rate}] $next
            set level $next
        }
        incr index
    }
    lappend points [expr {160.0 / $rate}] $level
    set folder [run_folder $name]
    write_run $folder $points $rate
    return $folder
}

proc square_bits {count} {
    set bits {}
    for {set index 0} {$index < $count} {incr index} {
        lappend bits [expr {$index % 2}]
    }
    return $bits
}

# Blocks of {time level} pairs from the data file handed to gnuplot
proc read_blocks {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set blocks {}
    set block {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            if {[llength $block]} {
                lappend blocks $block
            }
            set block {}
            continue
        }
        lappend block {*}$line
    }
    if {[llength $block]} {
        lappend blocks $block
    }
    return $blocks
}

proc data_blocks {folder} {
    set path [file join $folder eye.dat]
    eyeplot::write_data $path [eyeplot::fold $folder]
    return [read_blocks $path]
}

# Zero crossings of a trace, in ps
proc zero_times {trace} {
    set found {}
    foreach {t0 v0} [lrange $trace 0 end-2] {t1 v1} [lrange $trace 2 end] {
        if {$t1 eq ""} {
            break
        }
        if {($v0 < 0 && $v1 >= 0) || ($v0 > 0 && $v1 <= 0)} {
            lappend found [expr {$t0 + ($t1 - $t0) * $v0 / ($v0 - $v1)}]
        }
    }
    return $found
}

proc level_at {trace time} {
    foreach {t0 v0} [lrange $trace 0 end-2] {t1 v1} [lrange $trace 2 end] {
        if {$t0 <= $time && $time <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    error "$time is outside the trace"
}

# Largest distance from +/-level over the points within limit ps of the centre
proc flat_error {blocks limit level} {
    set worst 0.0
    foreach trace $blocks {
        foreach {time value} $trace {
            if {abs($time) <= $limit} {
                set worst [expr {max($worst, abs(abs($value) - $level))}]
            }
        }
    }
    return $worst
}

proc read_bytes {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

# Stand-in for gnuplot that writes half a PNG and exits with the code given
set stub [file join [tcltest::temporaryDirectory] gnuplot_stub.tcl]
set channel [open $stub w]
puts $channel {
    lassign $argv code script
    set channel [open $script r]
    regexp {set output '([^']*)'} [read $channel] -> output
    close $channel
    set channel [open $output wb]
    puts -nonewline $channel "\x89PNG\r\n\x1a\n[string repeat x 100]"
    close $channel
    if {$code} {
        puts stderr "stub: out of memory"
    }
    exit $code
}
close $channel

# -----------------------------------------------------------------------------
# Folding
# -----------------------------------------------------------------------------

test eye-plot-1 {a square wave folds into 127 traces of exactly two UI} {
    set blocks [data_blocks [nrz_run square [square_bits 160] 0.25 0.3 1e9]]
    set spans {}
    foreach trace $blocks {
        lappend spans [lindex $trace 0] [lindex $trace end-1]
    }
    list [llength $blocks] [lsort -unique $spans]
} {127 {-1000.000 1000.000}}

# Crossings sit at 0.35 UI, so the centre is at 0.85 UI and the level is flat
# for 450 ps either side of it.
test eye-plot-2 {the square wave's levels land at +/-250 mV around the centre} {
    set blocks [data_blocks [nrz_run square [square_bits 160] 0.25 0.3 1e9]]
    set signs {}
    foreach trace $blocks {
        lappend signs [expr {[level_at $trace 0.0] > 0 ? "+" : "-"}]
    }
    set alternating 1
    foreach previous [lrange $signs 0 end-1] next [lrange $signs 1 end] {
        set alternating [expr {$alternating && $previous ne $next}]
    }
    list [expr {[flat_error $blocks 440 250.0] < 0.01}] [llength $signs] $alternating
} {1 127 1}

test eye-plot-3 {the square wave crosses zero at -500 and +500 ps} {
    set blocks [data_blocks [nrz_run square [square_bits 160] 0.25 0.3 1e9]]
    set worst 0.0
    set count 0
    foreach trace $blocks {
        foreach time [zero_times $trace] {
            set worst [expr {max($worst, abs(abs($time) - 500.0))}]
            incr count
        }
    }
    list $count [expr {$worst < 1.0}]
} {254 1}

test eye-plot-4 {PRBS7 at 1.25 Gb/s spans two UI of 800 ps and keeps its levels} {
    set blocks [data_blocks [nrz_run fast [prbs7::bits 160] 0.125 1 1.25e9]]
    set crossings {}
    foreach trace $blocks {
        lappend crossings {*}[zero_times $trace]
    }
    set worst 0.0
    foreach time $crossings {
        set worst [expr {max($worst, abs(abs($time) - 400.0))}]
    }
    list [llength $blocks] [lindex $blocks 0 0] [lindex $blocks 0 end-1] \
        [expr {[flat_error $blocks 300 125.0] < 0.01}] [expr {$worst < 1.0}]
} {127 -800.000 800.000 1 1}

test eye-plot-5 {a flat run is centred on the sampling instant} {
    set folder [run_folder flat]
    set points {}
    for {set index 0} {$index <= 160} {incr index} {
        lappend points [expr {$index * 1e-9}] 0.1
    }
    write_run $folder $points 1e9
    set eye [eyeplot::fold $folder]
    list [dict get $eye crossings] [dict get $eye sampling_ps] [llength [dict get $eye traces]]
} {0 0.0 127}

# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

test eye-plot-6 {gnuplot draws the axes in ps and mV with title and caption} {
    set eye [eyeplot::fold [nrz_run square [square_bits 160] 0.25 0.3 1e9]]
    set script [eyeplot::script $eye run/eye.dat run/eye.png "made by a test's own run"]
    list [string match {*set xrange \[-1000.0:1000.0\]*} $script] \
        [string match {*set yrange \[-400:400\]*} $script] \
        [string match {*set xlabel '*(ps)'*} $script] \
        [string match {*set ylabel '*(mV)'*} $script] \
        [string match {*set title 'Eye at 1 Gb/s, 127 bits of PRBS7*} $script] \
        [string match {*'made by a test''s own run'*} $script] \
        [string match {*plot 'run/eye.dat' using 1:2*} $script]
} {1 1 1 1 1 1 1}

test eye-plot-7 {the plot is a complete PNG of the stated size, with no scratch file left} {
    set folder [nrz_run square [square_bits 160] 0.25 0.3 1e9]
    set png [file join $folder eye.png]
    eyeplot::plot $folder $png "Generated by a unit test"
    set data [read_bytes $png]
    binary scan $data @16II width height
    list [string range $data 0 7] $width $height [string range $data end-7 end-4] \
        [lsort [glob -tails -directory $folder *]]
} [list "\x89PNG\r\n\x1a\n" 680 440 IEND {eye.png eye_setup.txt eye_wave.txt}]

test eye-plot-8 {a failing gnuplot leaves no PNG, whole or partial} -body {
    set folder [nrz_run square [square_bits 160] 0.25 0.3 1e9]
    set eyeplot::gnuplot [list [info nameofexecutable] $stub 1]
    set failed [catch {eyeplot::plot $folder [file join $folder eye.png] "test case"} message]
    list $failed [string match "*out of memory*" $message] \
        [lsort [glob -tails -directory $folder *]]
} -cleanup {
    set eyeplot::gnuplot gnuplot
} -result {1 1 {eye_setup.txt eye_wave.txt}}

test eye-plot-9 {a cut-off PNG is not taken, even when gnuplot exits 0} -body {
    set folder [nrz_run square [square_bits 160] 0.25 0.3 1e9]
    set eyeplot::gnuplot [list [info nameofexecutable] $stub 0]
    set failed [catch {eyeplot::plot $folder [file join $folder eye.png] "test case"} message]
    list $failed $message [lsort [glob -tails -directory $folder *]]
} -cleanup {
    set eyeplot::gnuplot gnuplot
} -result {1 {gnuplot wrote no PNG} {eye_setup.txt eye_wave.txt}}

# -----------------------------------------------------------------------------
# Bad inputs
# -----------------------------------------------------------------------------

test eye-plot-10 {a folder with no run fails} -body {
    set folder [file join [tcltest::temporaryDirectory] eye_plot absent]
    eyeplot::plot $folder [file join [tcltest::temporaryDirectory] absent.png] "test case"
} -returnCodes error -match glob -result {run folder *absent does not exist}

test eye-plot-11 {a run with no waveform fails and writes no PNG} -body {
    set folder [nrz_run square [square_bits 160] 0.25 0.3 1e9]
    file delete [file join $folder eye_wave.txt]
    list [catch {eyeplot::plot $folder [file join $folder eye.png] "test case"} message] \
        [string match "*eye_wave.txt does not exist" $message] \
        [file exists [file join $folder eye.png]]
} -result {1 1 0}

test eye-plot-12 {a garbled waveform fails and writes no PNG} -body {
    set folder [nrz_run square [square_bits 160] 0.25 0.3 1e9]
    file copy -force [file join $cases wave_garbled.txt] [file join $folder eye_wave.txt]
    list [catch {eyeplot::plot $folder [file join $folder eye.png] "test case"} message] \
        [string match "*line 7 is not two numbers*" $message] \
        [file exists [file join $folder eye.png]]
} -result {1 1 0}

test eye-plot-13 {a setup with no rate fails and writes no PNG} -body {
    set folder [nrz_run square [square_bits 160] 0.25 0.3 1e9]
    file copy -force [file join $cases setup_no_rate.txt] [file join $folder eye_setup.txt]
    list [catch {eyeplot::plot $folder [file join $folder eye.png] "test case"} message] \
        [string match "*has no rate" $message] \
        [file exists [file join $folder eye.png]]
} -result {1 1 0}

test eye-plot-14 {a waveform too short for the measured bits fails} -body {
    set folder [run_folder short]
    set points {}
    for {set index 0} {$index <= 100} {incr index} {
        lappend points [expr {$index * 1e-9}] [expr {$index % 2 ? 0.1 : -0.1}]
    }
    write_run $folder $points 1e9
    eyeplot::fold $folder
} -returnCodes error -match glob -result {waveform from * is too short for bits 16 to 142*}

test eye-plot-15 {the command line fails with a message on a missing run} -body {
    set folder [file join [tcltest::temporaryDirectory] eye_plot absent]
    set failed [catch {exec [info nameofexecutable] $plot_script $folder \
                           [file join [tcltest::temporaryDirectory] absent.png] caption} message]
    list $failed [string match "eye_plot.tcl: run folder *absent does not exist*" $message]
} -result {1 1}

test eye-plot-16 {the command line takes exactly three arguments} -body {
    catch {exec [info nameofexecutable] $plot_script only_one} message
    set message
} -match glob -result {usage: tclsh scripts/eye_plot.tcl RUN_FOLDER OUT.png CAPTION*}

file delete -force [file join [tcltest::temporaryDirectory] eye_plot] $stub

tcltest::cleanupTests
