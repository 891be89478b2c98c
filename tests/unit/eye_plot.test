# -----------------------------------------------------------------------------
# eye_plot.test   PNG eye diagram of an eye bench run
# -----------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::test

source [file normalize [file join [file dirname [info script]] .. .. scripts eye_plot.tcl]]

# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

# Ideal NRZ of the PRBS7 stream at +/-amplitude volts, 0.1 UI edges, one UI late
proc plot_case {name amplitude} {
    set folder [file join [tcltest::temporaryDirectory] $name]
    file mkdir $folder
    set rate 1e9
    set lines {"time v(outp)-v(outn)"}
    set level 0.0
    set index 0
    foreach bit [prbs7::bits 147] {
        set next [expr {$bit ? $amplitude : -$amplitude}]
        set start [expr {($index + 1) / $rate}]
        lappend lines "$start $level" "[expr {$start + 0.1 / $rate}] $next"
        set level $next
        incr index
    }
    lappend lines "[expr {($index + 2) / $rate}] $level"
    set channel [open [file join $folder eye_wave.txt] w]
    puts $channel [join $lines \n]
    close $channel
    set channel [open [file join $folder eye_setup.txt] w]
    puts $channel "rate $rate\npreamble 16\nbits 127"
    close $channel
    set png [file join $folder eye.png]
    eyeplot::plot $folder $png "test case"
    return $png
}

proc read_png {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

# Pixel rows of a PNG written by eye_plot.tcl (grey, 8 bit, filter 0)
proc png_rows {data} {
    set position 8
    set compressed ""
    while {$position < [string length $data]} {
        binary scan $data @${position}I length
        set type [string range $data [expr {$position + 4}] [expr {$position + 7}]]
        if {$type eq "IDAT"} {
            append compressed [string range $data [expr {$position + 8}] [expr {$position + 7 + $length}]]
        }
        incr position [expr {$length + 12}]
    }
    set raw [zlib decompress $compressed]
    set rows {}
    for {set y 0} {$y < $eyeplot::height} {incr y} {
        set start [expr {$y * ($eyeplot::width + 1) + 1}]
        binary scan [string range $raw $start [expr {$start + $eyeplot::width - 1}]] cu* row
        lappend rows $row
    }
    return $rows
}

proc bright {row} {
    set count 0
    foreach pixel $row {
        if {$pixel == 255} {
            incr count
        }
    }
    return $count
}

# Row of a level in mV on the +/-400 mV scale
proc row_of {millivolts} {
    expr {int(round(($eyeplot::full_mv - $millivolts) / (2 * $eyeplot::full_mv) * ($eyeplot::height - 1)))}
}

# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

test eye-plot-1 {the file is a PNG of the stated size with its caption} {
    set data [read_png [plot_case full 0.25]]
    binary scan $data @16II width height
    list [string range $data 0 7] $width $height [string match "*Comment\x00test case*" $data]
} [list "\x89PNG\r\n\x1a\n" 640 400 1]

test eye-plot-2 {the rails of a 250 mV eye land on the 250 mV rows} {
    set rows [png_rows [read_png [plot_case full 0.25]]]
    list [expr {[bright [lindex $rows [row_of 250]]] > 300}] \
        [expr {[bright [lindex $rows [row_of -250]]] > 300}] \
        [expr {[bright [lindex $rows [row_of 125]]] < 40}]
} {1 1 1}

test eye-plot-3 {half the amplitude moves the rails to half the height} {
    set rows [png_rows [read_png [plot_case half 0.125]]]
    list [expr {[bright [lindex $rows [row_of 125]]] > 300}] \
        [expr {[bright [lindex $rows [row_of 250]]] < 40}]
} {1 1}

# The sampling phase moves in steps of 1/64 UI, 10 pixels here.
test eye-plot-4 {the crossings sit half a UI either side of the centre} {
    set rows [png_rows [read_png [plot_case full 0.25]]]
    set middle [lindex $rows [row_of 0]]
    set quarter [expr {$eyeplot::width / 4}]
    list [bright [lrange $middle [expr {$quarter - 10}] [expr {$quarter + 10}]]] \
        [bright [lrange $middle [expr {3 * $quarter - 10}] [expr {3 * $quarter + 10}]]] \
        [bright [lrange $middle [expr {2 * $quarter - 40}] [expr {2 * $quarter + 40}]]]
} {1 1 0}

test eye-plot-5 {a folder with no run fails} -body {
    eyeplot::plot [file join [tcltest::temporaryDirectory] absent] \
        [file join [tcltest::temporaryDirectory] absent.png] "test case"
} -returnCodes error -match glob -result {*absent*}

foreach name {full half} {
    file delete -force [file join [tcltest::temporaryDirectory] $name]
}

tcltest::cleanupTests
