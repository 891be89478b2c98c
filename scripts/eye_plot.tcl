# -----------------------------------------------------------------------------
# eye_plot.tcl   Eye diagram of an eye bench run as PNG
# -----------------------------------------------------------------------------
#
# usage: tclsh scripts/eye_plot.tcl RUN_FOLDER OUT.png "CAPTION"
#
# The plot spans two UI centred on the sampling instant that eye.tcl finds,
# and +/-400 mV. Grid lines mark every half UI and every 100 mV; the brighter
# horizontal line is 0 V.

source [file join [file dirname [file normalize [info script]]] eye.tcl]

namespace eval eyeplot {
    variable width     640
    variable height    400
    variable full_mv   400.0
}

# -----------------------------------------------------------------------------
# PNG
# -----------------------------------------------------------------------------
proc eyeplot::chunk {type data} {
    set body $type$data
    return [binary format I [string length $data]]$body[binary format I [zlib crc32 $body]]
}

proc eyeplot::write_png {path pixels caption} {
    variable width
    variable height
    set rows ""
    for {set y 0} {$y < $height} {incr y} {
        append rows \x00 [binary format c* [lrange $pixels [expr {$y * $width}] [expr {($y + 1) * $width - 1}]]]
    }
    set channel [open $path wb]
    puts -nonewline $channel "\x89PNG\r\n\x1a\n"
    puts -nonewline $channel [chunk IHDR [binary format IIccccc $width $height 8 0 0 0 0]]
    puts -nonewline $channel [chunk tEXt "Comment\x00$caption"]
    puts -nonewline $channel [chunk IDAT [zlib compress $rows 9]]
    puts -nonewline $channel [chunk IEND ""]
    close $channel
}

# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------
proc eyeplot::put {name x y level} {
    upvar 1 $name pixels
    variable width
    variable height
    if {$x < 0 || $y < 0 || $x >= $width || $y >= $height} {
        return
    }
    set index [expr {$y * $width + $x}]
    if {[lindex $pixels $index] < $level} {
        lset pixels $index $level
    }
}

proc eyeplot::line {name x0 y0 x1 y1 level} {
    upvar 1 $name pixels
    set steps [expr {max(1, int(max(abs($x1 - $x0), abs($y1 - $y0))))}]
    for {set i 0} {$i <= $steps} {incr i} {
        set x [expr {int(round($x0 + ($x1 - $x0) * $i / double($steps)))}]
        set y [expr {int(round($y0 + ($y1 - $y0) * $i / double($steps)))}]
        put pixels $x $y $level
    }
}

proc eyeplot::plot {folder out caption} {
    variable width
    variable height
    variable full_mv
    set setup [eye::read_setup [file join $folder eye_setup.txt]]
    lassign [eye::read_wave [file join $folder eye_wave.txt]] times values
    set result [eye::measure $times $values $setup]
    set rate [dict get $setup rate]
    set preamble [dict get $setup preamble]
    set bits [dict get $setup bits]
    set centre [expr {[dict get $result latency] + [dict get $result phase] / double($eye::steps)}]

    set pixels [lrepeat [expr {$width * $height}] 0]
    foreach millivolts {-300 -200 -100 100 200 300} {
        set y [expr {int(($full_mv - $millivolts) / (2 * $full_mv) * ($height - 1))}]
        line pixels 0 $y [expr {$width - 1}] $y 50
    }
    line pixels 0 [expr {$height / 2}] [expr {$width - 1}] [expr {$height / 2}] 110
    foreach quarter {1 2 3} {
        set x [expr {$quarter * ($width - 1) / 4}]
        line pixels $x 0 $x [expr {$height - 1}] 50
    }

    set count [llength $times]
    for {set bit $preamble} {$bit < $preamble + $bits} {incr bit} {
        set start [expr {($bit + $centre - 1) / $rate}]
        set stop [expr {($bit + $centre + 1) / $rate}]
        set previous {}
        for {set i 0} {$i < $count} {incr i} {
            set time [lindex $times $i]
            if {$time < $start} {
                continue
            }
            if {$time > $stop} {
                break
            }
            set x [expr {($time - $start) / ($stop - $start) * ($width - 1)}]
            set y [expr {($full_mv - 1000.0 * [lindex $values $i]) / (2 * $full_mv) * ($height - 1)}]
            if {[llength $previous]} {
                line pixels {*}$previous $x $y 255
            }
            set previous [list $x $y]
        }
    }
    write_png $out $pixels $caption
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 3} {
        puts stderr "usage: tclsh scripts/eye_plot.tcl RUN_FOLDER OUT.png CAPTION"
        exit 1
    }
    if {[catch {eyeplot::plot {*}$::argv} message]} {
        puts stderr "eye_plot.tcl: $message"
        exit 1
    }
}
