# -----------------------------------------------------------------------------
# curves.tcl   Datasheet frequency curves of bench runs, drawn by gnuplot
# -----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] eye_plot.tcl]

namespace eval curves {
    variable width          680
    variable height         440
    variable caption_length 110
    variable min_rows       10
    variable colours        {#1f5fa8 #c03030 #2a8a3a #8a5a20}

    # Data file of each kind, and its header as ngspice's wrdata writes it
    variable files {
        response  {chain_response.txt {frequency chain}}
        noise     {noise_density.txt  {frequency onoise_spectrum inoise_spectrum}}
        rejection {psr_response.txt   {frequency equivalent}}
    }

    variable ohm   \u03a9
    variable micro \u00b5
    variable root  \u221a
    variable minus \u2212
}

# -----------------------------------------------------------------------------
# Input files
# -----------------------------------------------------------------------------

# Returns a dict of columns by name. Every value must be a positive number,
# because the curves are drawn on log axes or in dB, and the first column
# (frequency) must rise.
proc curves::read_data {path names} {
    variable min_rows
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set count [llength $names]
    set header 1
    set rows 0
    set line_number 0
    foreach line [split [eye::read_text $path] \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        set shown [string range [string trim $line] 0 59]
        if {$header} {
            if {$fields ne $names} {
                error "$path line $line_number is not the header \"$names\": $shown"
            }
            set header 0
            continue
        }

        if {[llength $fields] != $count} {
            error "$path line $line_number is not $count numbers: $shown"
        }
        foreach field $fields {
            if {![eye::is_number $field]} {
                error "$path line $line_number is not $count numbers: $shown"
            }
            if {$field <= 0} {
                error "$path line $line_number holds $field, which is not positive"
            }
        }
        set frequency [lindex $fields 0]
        if {$rows && $frequency <= [lindex [dict get $columns [lindex $names 0]] end]} {
            error "$path line $line_number: frequency $frequency does not increase"
        }
        foreach name $names field $fields {
            dict lappend columns $name [expr {double($field)}]
        }
        incr rows
    }

    if {$rows < $min_rows} {
        error "$path holds $rows rows, fewer than $min_rows"
    }
    return $columns
}

# A source is a run folder holding the kind's data file, or the file itself.
proc curves::data_path {kind source} {
    variable files
    if {![dict exists $files $kind]} {
        error "unknown curve kind \"$kind\", not one of [dict keys $files]"
    }
    if {[file isdirectory $source]} {
        return [file join $source [lindex [dict get $files $kind] 0]]
    }
    if {[file isfile $source]} {
        return $source
    }
    error "run folder $source does not exist"
}

# Legend name from the run folder, such as tt_imean_10u for a 10 uA mean
proc curves::label {source} {
    variable micro
    set folder [expr {[file isfile $source] ? [file dirname $source] : $source}]
    set name [file tail [file normalize $folder]]
    if {[regexp {imean_([0-9.]+)([munp]?)$} $name -> value prefix]} {
        set prefix [string map [list u $micro] $prefix]
        return "$value ${prefix}A mean"
    }
    return $name
}

# -----------------------------------------------------------------------------
# Key values
# -----------------------------------------------------------------------------

# Linear between neighbouring points, as ngspice's meas interpolates
proc curves::value_at {xs ys x} {
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "curve from [lindex $xs 0] to [lindex $xs end] Hz does not reach $x Hz"
    }
    set index 0
    while {[lindex $xs $index] < $x} {
        incr index
    }
    if {$index == 0} {
        return [lindex $ys 0]
    }
    set x0 [lindex $xs $index-1]
    set x1 [lindex $xs $index]
    set y0 [lindex $ys $index-1]
    set y1 [lindex $ys $index]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# First fall through the 50 MHz gain over root two, above 50 MHz. Returns the
# 50 MHz gain and the corner frequency, which is empty when the sweep ends
# before the fall.
proc curves::bandwidth {frequencies gains} {
    set start 50e6
    set reference [value_at $frequencies $gains $start]
    set corner [expr {$reference / sqrt(2)}]
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
            g0 [lrange $gains 0 end-1] g1 [lrange $gains 1 end] {
        if {$f1 <= $start} {
            continue
        }
        if {$g0 > $corner && $g1 <= $corner} {
            return [list $reference [expr {$f0 + ($f1 - $f0) * ($g0 - $corner) / ($g0 - $g1)}]]
        }
    }
    return [list $reference ""]
}

# Returns a dict of x (Hz), y in the axis's unit, the legend's note, a line
# for the log and, for the response, the -3 dB frequency.
proc curves::curve {kind columns} {
    variable micro
    variable root
    variable minus
    set frequencies [dict get $columns frequency]

    switch -- $kind {
        response {
            set gains [dict get $columns chain]
            set values {}
            foreach gain $gains {
                lappend values [expr {20 * log10($gain)}]
            }
            lassign [bandwidth $frequencies $gains] reference corner
            set midband [expr {20 * log10($reference)}]
            if {$corner eq ""} {
                set note "no ${minus}3 dB point in the sweep"
                set log [format "%.1f dB ohm at 50 MHz, no -3 dB point in the sweep" $midband]
            } else {
                set note [format "%s3 dB at %.0f MHz" $minus [expr {$corner / 1e6}]]
                set log [format "%.1f dB ohm at 50 MHz, -3 dB at %.1f MHz" $midband [expr {$corner / 1e6}]]
            }
            return [dict create x $frequencies y $values note $note log $log corner $corner]
        }
        noise {
            set values {}
            foreach density [dict get $columns inoise_spectrum] {
                lappend values [expr {$density * 1e12}]
            }
            set at100m [value_at $frequencies $values 100e6]
            set at1g [value_at $frequencies $values 1e9]
            set note [format "%.1f pA/%sHz at 100 MHz, %.1f at 1 GHz" $at100m $root $at1g]
            set log [format "%.2f pA/rtHz at 100 MHz, %.2f pA/rtHz at 1 GHz" $at100m $at1g]
            return [dict create x $frequencies y $values note $note log $log]
        }
        rejection {
            set values {}
            foreach current [dict get $columns equivalent] {
                lappend values [expr {$current * 1e6}]
            }
            set peak [tcl::mathfunc::max {*}$values]
            set where [lindex $frequencies [lsearch -exact -real $values $peak]]
            set note [format "peak %.3f %sA at %.3g MHz" $peak $micro [expr {$where / 1e6}]]
            set log [format "peak %.4f uA at %.3g MHz" $peak [expr {$where / 1e6}]]
            return [dict create x $frequencies y $values note $note log $log]
        }
    }
    error "unknown curve kind \"$kind\""
}

# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

# Curves are separated by two blank lines, so gnuplot reaches each by index.
proc curves::write_data {path curves} {
    set blocks {}
    foreach curve $curves {
        set lines {}
        foreach x [dict get $curve x] y [dict get $curve y] {
            lappend lines [format "%.6e %.6e" $x $y]
        }
        lappend blocks [join $lines \n]
    }
    set channel [open $path w]
    puts $channel [join $blocks \n\n\n]
    close $channel
}

proc curves::script {kind curves labels data png caption} {
    variable width
    variable height
    variable caption_length
    variable colours
    variable ohm
    variable micro
    variable root
    variable minus

    # Axes of each kind
    switch -- $kind {
        response {
            set title "Chain transimpedance |v(outp) $minus v(outn)| / i_in into the 100 $ohm line"
            set ylabel "Differential transimpedance (dB$ohm)"
            set key "bottom left"
            set top -Inf
            foreach curve $curves {
                set top [tcl::mathfunc::max $top {*}[dict get $curve y]]
            }
            set axes [list \
                "set yrange \[[expr {10 * floor(($top - 60) / 10)}]:[expr {10 * ceil(($top + 5) / 10)}]\]" \
                "set ytics 10"]
        }
        noise {
            set title "Input-referred noise current density, v(outp,outn) over |Zt|"
            set ylabel "Noise current density (pA/${root}Hz)"
            set key "top right"
            set axes [list "set logscale y" "set format y '%g'" "set mytics 10"]
        }
        rejection {
            set title "Equivalent input current for 10 mV of supply ripple"
            set ylabel "Equivalent input current (${micro}A)"
            set key "top right"
            set axes [list "set logscale y" "set format y '%g'" "set mytics 10"]
        }
    }
    set captions [eyeplot::wrap $caption $caption_length]

    set lines [list \
        "set encoding utf8" \
        "set terminal pngcairo size $width,$height font 'DejaVu Sans,9' noenhanced" \
        "set output [eyeplot::quoted $png]" \
        "set title [eyeplot::quoted $title]" \
        "set xlabel 'Frequency (Hz)'" \
        "set ylabel [eyeplot::quoted $ylabel]" \
        "set logscale x" \
        "set autoscale xfix" \
        "set format x '%.0s%c'" \
        "set mxtics 10" \
        {*}$axes \
        "set grid xtics ytics lc rgb '#c8c8c8' lw 1 dt 2" \
        "set key $key Left reverse opaque box lc rgb '#c8c8c8' font ',8'" \
        "set bmargin [expr {4 + [llength $captions]}]"]

    # -3 dB marks
    set index 0
    foreach curve $curves {
        set colour [lindex $colours [expr {$index % [llength $colours]}]]
        incr index
        if {[dict exists $curve corner] && [dict get $curve corner] ne ""} {
            set corner [dict get $curve corner]
            lappend lines "set arrow $index from $corner, graph 0 to $corner, graph 1 nohead lc rgb '$colour' dt 3"
        }
    }

    # Caption
    set number 1
    foreach line $captions {
        set y [expr {0.02 + 0.035 * ([llength $captions] - $number)}]
        lappend lines "set label $number [eyeplot::quoted $line] at screen 0.5, screen $y center font ',8'"
        incr number
    }

    # Curves of one run and another can lie on top of each other, so each
    # later one is dashed.
    set plots {}
    set index 0
    foreach curve $curves label $labels {
        set colour [lindex $colours [expr {$index % [llength $colours]}]]
        set name "$label, [dict get $curve note]"
        lappend plots "[eyeplot::quoted $data] index $index using 1:2 with lines lw 1.5\
            lc rgb '$colour' dt [expr {$index + 1}] title [eyeplot::quoted $name]"
        incr index
    }
    lappend lines "plot [join $plots {, }]" "unset output"
    return [join $lines \n]
}

# gnuplot writes the PNG beside the output under a scratch name, and only a
# complete PNG is renamed onto the output, so a failed run leaves none.
# Returns one line of key values for each run.
proc curves::plot {kind out caption sources} {
    variable files
    if {![llength $sources]} {
        error "no run folder given"
    }
    set curves {}
    set labels {}
    set logs {}
    foreach source $sources {
        set path [data_path $kind $source]
        set curve [curve $kind [read_data $path [lindex [dict get $files $kind] 1]]]
        lappend curves $curve
        lappend labels [label $source]
        lappend logs "$kind [file tail [file dirname [file normalize $path]]]: [dict get $curve log]"
    }

    set out [file normalize $out]
    if {![file isdirectory [file dirname $out]]} {
        error "folder of $out does not exist"
    }
    set partial $out.partial-[pid].png
    close [file tempfile data curves.dat]
    close [file tempfile script_path curves.gp]

    try {
        write_data $data $curves
        set channel [open $script_path w]
        fconfigure $channel -encoding utf-8
        puts $channel [script $kind $curves $labels $data $partial $caption]
        close $channel

        eyeplot::run_gnuplot $script_path $partial $out
    } finally {
        file delete -force $partial $data $script_path
    }
    return $logs
}

# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 4} {
        puts stderr "usage: tclsh scripts/curves.tcl response|noise|rejection OUT.png CAPTION RUN_FOLDER..."
        exit 1
    }
    set sources [lassign $::argv kind out caption]
    if {[catch {curves::plot $kind $out $caption $sources} result]} {
        puts stderr "curves.tcl: [lindex [split $result \n] 0]"
        exit 1
    }
    puts [join $result \n]
}
