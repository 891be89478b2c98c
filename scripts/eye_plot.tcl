# -----------------------------------------------------------------------------
# eye_plot.tcl   Eye diagram of an eye bench run, drawn by gnuplot
# -----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] eye.tcl]

namespace eval eyeplot {
    variable width          680
    variable height         440
    variable full_mv        400
    variable caption_length 110
    variable gnuplot        gnuplot
}

# -----------------------------------------------------------------------------
# Folding
# -----------------------------------------------------------------------------

proc eyeplot::level_at {times values row time} {
    set t0 [lindex $times $row-1]
    set t1 [lindex $times $row]
    set v0 [lindex $values $row-1]
    set v1 [lindex $values $row]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Circular mean of crossing phases in UI, from 0 to 1
proc eyeplot::mean_phase {phases} {
    set pi [expr {acos(-1)}]
    set x 0.0
    set y 0.0
    foreach phase $phases {
        set x [expr {$x + cos(2 * $pi * $phase)}]
        set y [expr {$y + sin(2 * $pi * $phase)}]
    }
    set mean [expr {atan2($y, $x) / (2 * $pi)}]
    return [expr {$mean - floor($mean)}]
}

# One trace a measured bit, two UI long, centred half a UI from the mean zero
# crossing. The whole-bit latency comes from eye.tcl, and the centre is the
# one nearest to its sampling instant. Traces hold time in ps from the centre
# and the differential output in mV.
proc eyeplot::fold {folder} {
    if {![file isdirectory $folder]} {
        error "run folder $folder does not exist"
    }
    set setup [eye::read_setup [file join $folder eye_setup.txt]]
    lassign [eye::read_wave [file join $folder eye_wave.txt]] times values
    set result [eye::measure $times $values $setup]
    set rate [dict get $setup rate]
    set preamble [dict get $setup preamble]
    set bits [dict get $setup bits]
    set sampling [expr {[dict get $result latency] + [dict get $result phase] / double($eye::steps)}]

    # Eye centre
    # A run with no zero crossing is centred on the sampling instant, so that
    # a closed eye is still drawn.
    set from [expr {($preamble + [dict get $result latency]) / $rate}]
    set to [expr {$from + $bits / $rate}]
    set phases {}
    foreach crossing [eye::crossings $times $values $from $to] {
        set position [expr {$crossing * $rate}]
        lappend phases [expr {$position - floor($position)}]
    }
    set centre $sampling
    if {[llength $phases]} {
        set shift [expr {[mean_phase $phases] + 0.5 - $sampling}]
        set centre [expr {$sampling + $shift - round($shift)}]
    }

    # Traces
    set first [lindex $times 0]
    set last [lindex $times end]
    set traces {}
    set row 1
    for {set bit $preamble} {$bit < $preamble + $bits} {incr bit} {
        set middle [expr {($bit + $centre) / $rate}]
        set start [expr {$middle - 1.0 / $rate}]
        set stop [expr {$middle + 1.0 / $rate}]
        if {$start < $first || $stop > $last} {
            error "waveform from $first to $last s does not hold two UI around bit $bit"
        }

        while {[lindex $times $row] < $start} {
            incr row
        }
        set trace [list [expr {-1e12 / $rate}] \
                       [expr {1e3 * [level_at $times $values $row $start]}]]
        set inner $row
        while {[lindex $times $inner] < $stop} {
            if {[lindex $times $inner] > $start} {
                lappend trace [expr {1e12 * ([lindex $times $inner] - $middle)}] \
                              [expr {1e3 * [lindex $values $inner]}]
            }
            incr inner
        }
        lappend trace [expr {1e12 / $rate}] \
                      [expr {1e3 * [level_at $times $values $inner $stop]}]
        lappend traces $trace
    }

    return [dict create rate $rate preamble $preamble bits $bits \
                ui_ps [expr {1e12 / $rate}] \
                sampling_ps [expr {1e12 * ($sampling - $centre) / $rate}] \
                crossings [llength $phases] traces $traces]
}

# Traces are separated by a blank line, so gnuplot draws each on its own.
proc eyeplot::write_data {path eye} {
    set lines {}
    foreach trace [dict get $eye traces] {
        foreach {time level} $trace {
            lappend lines [format "%.3f %.3f" $time $level]
        }
        lappend lines ""
    }
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

# Single quotes keep gnuplot from reading backslashes in paths and captions.
proc eyeplot::quoted {text} {
    return '[string map {' ''} $text]'
}

# Caption lines of at most this many characters, for the PNG's width
proc eyeplot::wrap {text length} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > $length} {
            lappend lines $line
            set line $word
        } else {
            set line [string trimleft "$line $word"]
        }
    }
    if {$line ne ""} {
        lappend lines $line
    }
    return $lines
}

proc eyeplot::script {eye data png caption} {
    variable width
    variable height
    variable full_mv
    variable caption_length
    set ui [dict get $eye ui_ps]
    set title [format "Eye at %g Gb/s, %d bits of PRBS7 after %d bits of preamble" \
                   [expr {[dict get $eye rate] / 1e9}] [dict get $eye bits] [dict get $eye preamble]]
    if {![dict get $eye crossings]} {
        append title ", no zero crossing"
    }
    set sampling [dict get $eye sampling_ps]
    set captions [wrap $caption $caption_length]

    set lines [list \
        "set terminal pngcairo size $width,$height font 'DejaVu Sans,9' noenhanced" \
        "set output [quoted $png]" \
        "set title [quoted $title]" \
        "set xlabel 'Time from the eye centre (ps)'" \
        "set ylabel 'Differential output (mV)'" \
        "set xrange \[[expr {-$ui}]:$ui\]" \
        "set yrange \[-$full_mv:$full_mv\]" \
        "set xtics [expr {$ui / 2}] format '%.0f'" \
        "set ytics 100" \
        "set grid xtics ytics lc rgb '#c8c8c8' lw 1 dt 2" \
        "set xzeroaxis lc rgb '#808080' lw 1" \
        "set arrow 1 from $sampling, graph 0 to $sampling, graph 1 nohead lc rgb '#c03030' dt 3" \
        "set label 1 'sampling instant' at $sampling, graph 0.96 left offset 0.5, 0 tc rgb '#c03030' font ',8'" \
        "set key off" \
        "set bmargin [expr {4 + [llength $captions]}]"]
    set number 1
    foreach line $captions {
        set y [expr {0.02 + 0.035 * ([llength $captions] - $number)}]
        lappend lines "set label [expr {$number + 1}] [quoted $line] at screen 0.5, screen $y center font ',8'"
        incr number
    }
    lappend lines \
        "plot [quoted $data] using 1:2 with lines lw 1 lc rgb '#a0103c78'" \
        "unset output"
    return [join $lines \n]
}

proc eyeplot::is_png {path} {
    if {![file isfile $path] || [file size $path] < 64} {
        return 0
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return [expr {[string range $data 0 7] eq "\x89PNG\r\n\x1a\n"
                  && [string range $data end-7 end-4] eq "IEND"}]
}

# gnuplot writes the PNG beside the output under a scratch name, and only a
# complete PNG is renamed onto the output, so a failed run leaves none.
proc eyeplot::run_gnuplot {script_path partial out} {
    variable gnuplot

    # The scripts are UTF-8 (micro and degree signs). Under the C locale of a
    # bare CI shell gnuplot warns that it cannot convert them, so it runs
    # under C.UTF-8.
    if {[catch {exec env LC_ALL=C.UTF-8 {*}$gnuplot $script_path 2>@1} output]} {
        error "gnuplot failed: [string trim $output]"
    }
    if {[string trim $output] ne ""} {
        error "gnuplot complained: [string trim $output]"
    }
    if {![is_png $partial]} {
        error "gnuplot wrote no PNG"
    }
    file rename -force $partial $out
}

proc eyeplot::plot {folder out caption} {
    set eye [fold $folder]

    set out [file normalize $out]
    if {![file isdirectory [file dirname $out]]} {
        error "folder of $out does not exist"
    }
    set partial $out.partial-[pid].png
    close [file tempfile data eye_plot.dat]
    close [file tempfile script_path eye_plot.gp]

    try {
        write_data $data $eye
        set channel [open $script_path w]
        puts $channel [script $eye $data $partial $caption]
        close $channel

        run_gnuplot $script_path $partial $out
    } finally {
        file delete -force $partial $data $script_path
    }
    return $out
}

# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 3} {
        puts stderr "usage: tclsh scripts/eye_plot.tcl RUN_FOLDER OUT.png CAPTION"
        exit 1
    }
    if {[catch {eyeplot::plot {*}$::argv} message]} {
        puts stderr "eye_plot.tcl: [lindex [split $message \n] 0]"
        exit 1
    }
}
