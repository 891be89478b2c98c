# -----------------------------------------------------------------------------
# model_fit.tcl   Section fits of block responses for the model
# -----------------------------------------------------------------------------

package require math::linearalgebra
source [file join [file dirname [file normalize [info script]]] eye.tcl]

namespace eval modelfit {
    variable pi            [expr {acos(-1)}]
    variable reference_hz  50e6
    variable low_hz        20e6
    variable band_drop_db  3.0
    variable band_top_hz   10e9
    variable iterations    8
    variable min_points    8
}

# -----------------------------------------------------------------------------
# Input files
# -----------------------------------------------------------------------------

# Rows of COLUMNS numbers from an ngspice wrdata file, as one list of lists a
# column. The header of vector names is skipped; any other line that is not
# COLUMNS numbers is an error.
proc modelfit::read_columns {path columns} {
    set table [lrepeat $columns {}]
    set line_number 0
    set header 1
    foreach line [split [eye::read_text $path] \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {$header} {
            set header 0
            if {![eye::is_number [lindex $fields 0]]} {
                continue
            }
        }
        if {[llength $fields] != $columns} {
            error "$path line $line_number holds [llength $fields] fields, not $columns"
        }
        foreach field $fields {
            if {![eye::is_number $field]} {
                error "$path line $line_number: \"$field\" is not a number"
            }
        }
        for {set column 0} {$column < $columns} {incr column} {
            lset table $column end+1 [expr {double([lindex $fields $column])}]
        }
    }
    return $table
}

# Returns {freqs real imag} of a block's response, frequencies increasing.
proc modelfit::read_response {path} {
    variable min_points
    lassign [read_columns $path 3] freqs real imag
    if {[llength $freqs] < $min_points} {
        error "$path holds [llength $freqs] points, fewer than $min_points"
    }
    set previous 0.0
    foreach freq $freqs {
        if {$freq <= $previous} {
            error "$path: frequency $freq does not increase"
        }
        set previous $freq
    }
    return [list $freqs $real $imag]
}

# -----------------------------------------------------------------------------
# Responses
# -----------------------------------------------------------------------------

# Complex value of gain (1 + s/wz) / (1 + s/(q w0) + s^2/w0^2) at FREQ, as
# {real imag}. A zero frequency of 0 means no zero.
proc modelfit::section {parameters freq} {
    variable pi
    dict with parameters {}
    set w [expr {2 * $pi * $freq}]
    set w0 [expr {2 * $pi * $f0_hz}]
    set num_re 1.0
    set num_im [expr {$fz_hz > 0 ? $w / (2 * $pi * $fz_hz) : 0.0}]
    set den_re [expr {1.0 - ($w / $w0) ** 2}]
    set den_im [expr {$w / ($q * $w0)}]
    set den [expr {$den_re ** 2 + $den_im ** 2}]
    set re [expr {$gain * ($num_re * $den_re + $num_im * $den_im) / $den}]
    set im [expr {$gain * ($num_im * $den_re - $num_re * $den_im) / $den}]
    return [list $re $im]
}

proc modelfit::magnitude {re im} {
    expr {hypot($re, $im)}
}

# Magnitude at FREQ by linear interpolation in log frequency.
proc modelfit::magnitude_at {freqs mags freq} {
    set last [expr {[llength $freqs] - 1}]
    if {$freq < [lindex $freqs 0] || $freq > [lindex $freqs end]} {
        error "$freq Hz lies outside the response, [lindex $freqs 0] to [lindex $freqs end] Hz"
    }
    for {set row 1} {$row <= $last} {incr row} {
        if {[lindex $freqs $row] >= $freq} {
            break
        }
    }
    set f0 [lindex $freqs $row-1]
    set f1 [lindex $freqs $row]
    set m0 [lindex $mags $row-1]
    set m1 [lindex $mags $row]
    set t [expr {log($freq / $f0) / log($f1 / $f0)}]
    return [expr {$m0 + ($m1 - $m0) * $t}]
}

# First frequency on the way from the reference toward DIRECTION (1 up, -1
# down) where the magnitude falls to LEVEL times its value at the reference,
# interpolated linearly between the two points around it.
proc modelfit::crossing {freqs mags level direction} {
    variable reference_hz
    set target [expr {$level * [magnitude_at $freqs $mags $reference_hz]}]
    set rows [expr {[llength $freqs] - 1}]
    if {$direction > 0} {
        set order {}
        for {set row 0} {$row <= $rows} {incr row} {
            if {[lindex $freqs $row] > $reference_hz} {
                lappend order $row
            }
        }
    } else {
        set order {}
        for {set row $rows} {$row >= 0} {incr row -1} {
            if {[lindex $freqs $row] < $reference_hz} {
                lappend order $row
            }
        }
    }
    set previous_freq $reference_hz
    set previous_mag [expr {$target / $level}]
    foreach row $order {
        set freq [lindex $freqs $row]
        set mag [lindex $mags $row]
        if {$mag < $target} {
            return [expr {$previous_freq + ($freq - $previous_freq)
                          * ($previous_mag - $target) / ($previous_mag - $mag)}]
        }
        set previous_freq $freq
        set previous_mag $mag
    }
    error "the response never falls to [format %.3f $level] of its value at $reference_hz Hz"
}

# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

# Least-squares fit of b0 (1 + b1 s) / (1 + a1 s + a2 s^2), or without b1, to
# complex points, returned as {b0 b1 a1 a2}. Levy's linear form
# h (1 + a1 s + a2 s^2) = b0 + c1 s, with c1 = b0 b1, is
# reweighted by 1/|denominator| a few times (Sanathanan-Koerner), with s
# scaled to 1 GHz to keep the columns of one size.
proc modelfit::fit_points {freqs real imag with_zero} {
    variable pi
    variable iterations
    set scale [expr {2 * $pi * 1e9}]
    set weights [lrepeat [llength $freqs] 1.0]
    for {set pass 0} {$pass < $iterations} {incr pass} {
        set matrix {}
        set vector {}
        foreach freq $freqs hr $real hi $imag weight $weights {
            set x [expr {2 * $pi * $freq / $scale}]
            # rows for the real and imaginary parts of h D(s) - N(s) = 0
            set row_re [list $weight]
            set row_im [list 0.0]
            if {$with_zero} {
                lappend row_re 0.0
                lappend row_im [expr {$weight * $x}]
            }
            lappend row_re [expr {$weight * $hi * $x}] [expr {$weight * $hr * $x * $x}]
            lappend row_im [expr {-$weight * $hr * $x}] [expr {$weight * $hi * $x * $x}]
            lappend matrix $row_re $row_im
            lappend vector [expr {$weight * $hr}] [expr {$weight * $hi}]
        }
        set solution [math::linearalgebra::leastSquaresSVD $matrix $vector]
        if {$with_zero} {
            lassign $solution b0 c1 a1 a2
        } else {
            lassign $solution b0 a1 a2
            set c1 0.0
        }
        set weights {}
        foreach freq $freqs {
            set x [expr {2 * $pi * $freq / $scale}]
            lappend weights [expr {1.0 / hypot(1.0 - $a2 * $x * $x, $a1 * $x)}]
        }
    }
    return [list $b0 [expr {$c1 / ($b0 * $scale)}] [expr {$a1 / $scale}] [expr {$a2 / $scale ** 2}]]
}

# Section parameters of a block's response between the low edge and the
# block's own -3 dB point, or 10 GHz for a block that does not fall 3 dB
# by then. A loop's first-order high-pass at CORNER_HZ, when
# one is given, is divided out first, because the model adds it back as the
# loop. A zero that comes out in the right half plane or with poles that are
# not a stable pair is dropped, and the fit is repeated without it.
proc modelfit::fit_section {freqs real imag with_zero {corner_hz 0}} {
    variable pi
    variable low_hz
    variable band_drop_db
    variable band_top_hz
    variable min_points
    set mags [lmap re $real im $imag {magnitude $re $im}]
    if {[catch {crossing $freqs $mags [expr {10 ** (-$band_drop_db / 20)}] 1} top]
            || $top > $band_top_hz} {
        set top $band_top_hz
    }
    set band_freqs {}
    set band_real {}
    set band_imag {}
    foreach freq $freqs re $real im $imag {
        if {$freq < $low_hz || $freq > $top} {
            continue
        }
        if {$corner_hz > 0} {
            # h (1 + s/wc) / (s/wc) = h (1 - j wc/w)
            set x [expr {$corner_hz / $freq}]
            lassign [list [expr {$re + $im * $x}] [expr {$im - $re * $x}]] re im
        }
        lappend band_freqs $freq
        lappend band_real $re
        lappend band_imag $im
    }
    if {[llength $band_freqs] < $min_points} {
        error "[llength $band_freqs] points between $low_hz and $top Hz, fewer than $min_points"
    }

    lassign [fit_points $band_freqs $band_real $band_imag $with_zero] gain b1 a1 a2
    if {$with_zero && ($b1 <= 0 || $a1 <= 0 || $a2 <= 0)} {
        lassign [fit_points $band_freqs $band_real $band_imag 0] gain b1 a1 a2
    }
    if {$a1 <= 0 || $a2 <= 0} {
        error "no stable pole pair fits the response (a1 = $a1 s, a2 = $a2 s^2)"
    }
    set w0 [expr {1.0 / sqrt($a2)}]
    return [dict create \
        gain  $gain \
        fz_hz [expr {$b1 > 0 ? 1.0 / ($b1 * 2 * $pi) : 0.0}] \
        f0_hz [expr {$w0 / (2 * $pi)}] \
        q     [expr {sqrt($a2) / $a1}] \
        top_hz $top]
}

# Corner of a loop's first-order high-pass, where the block's magnitude falls
# to 1/sqrt(2) of its value at the reference on the way down.
proc modelfit::loop_corner {freqs real imag} {
    set mags [lmap re $real im $imag {magnitude $re $im}]
    return [crossing $freqs $mags [expr {sqrt(0.5)}] -1]
}

# Half the span of a block's differential DC transfer over a sweep that
# drives it into limiting on both sides.
proc modelfit::swing {path} {
    variable min_points
    lassign [read_columns $path 2] inputs outputs
    if {[llength $outputs] < $min_points} {
        error "$path holds [llength $outputs] points, fewer than $min_points"
    }
    set top [tcl::mathfunc::max {*}$outputs]
    set bottom [tcl::mathfunc::min {*}$outputs]
    if {$top <= 0 || $bottom >= 0} {
        error "$path: the transfer does not cross zero ($bottom to $top V)"
    }
    # the sweep must reach the limits, so its ends are flat beside the middle
    set slopes {}
    foreach {first second} [list 0 1 end-1 end] {
        lappend slopes [expr {abs(([lindex $outputs $second] - [lindex $outputs $first])
                                  / ([lindex $inputs $second] - [lindex $inputs $first]))}]
    }
    set middle [expr {[llength $inputs] / 2}]
    set steepest [expr {abs(([lindex $outputs $middle] - [lindex $outputs $middle-1])
                            / ([lindex $inputs $middle] - [lindex $inputs $middle-1]))}]
    foreach slope $slopes {
        if {$slope > 0.05 * $steepest} {
            error "$path: the sweep stops short of the limits (end slope [format %.3g $slope], middle [format %.3g $steepest])"
        }
    }
    return [expr {($top - $bottom) / 2}]
}
