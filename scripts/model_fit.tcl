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

# -----------------------------------------------------------------------------
# Loops
# -----------------------------------------------------------------------------

# Loop gain T = 1/h - 1 of a block whose response h is its forward
# response over 1 + T, from the lowest frequency up to TOP_HZ. The forward
# response is taken as flat at its value at the reference, with a phase
# that grows in proportion to frequency as a section's does far below its
# poles, so the phase at the reference is scaled down to each point.
# Returns {freqs real imag} of T.
proc modelfit::loop_gain {freqs real imag top_hz} {
    variable reference_hz
    set mags [lmap re $real im $imag {magnitude $re $im}]
    set reference [magnitude_at $freqs $mags $reference_hz]

    # phase at the reference, from the nearest point
    set nearest 0
    set index 0
    foreach freq $freqs {
        if {abs(log($freq / $reference_hz)) < abs(log([lindex $freqs $nearest] / $reference_hz))} {
            set nearest $index
        }
        incr index
    }
    set slope [expr {atan2([lindex $imag $nearest], [lindex $real $nearest])
                     / [lindex $freqs $nearest]}]

    set loop_freqs {}
    set loop_real {}
    set loop_imag {}
    foreach freq $freqs re $real im $imag {
        if {$freq > $top_hz} {
            break
        }
        set angle [expr {-$slope * $freq}]
        set hr [expr {($re * cos($angle) - $im * sin($angle)) / $reference}]
        set hi [expr {($re * sin($angle) + $im * cos($angle)) / $reference}]
        set norm [expr {$hr * $hr + $hi * $hi}]
        if {$norm == 0} {
            error "the response is zero at $freq Hz"
        }
        lappend loop_freqs $freq
        lappend loop_real [expr {$hr / $norm - 1.0}]
        lappend loop_imag [expr {-$hi / $norm}]
    }
    return [list $loop_freqs $loop_real $loop_imag]
}

# Least squares of 1/T = c0 + c1 s + c2 s^2 over the points, each weighted
# by |T| so that the error counts relative to the loop gain. KEEP names the
# coefficients that are fitted (the others stay zero).
proc modelfit::inverse_loop_fit {freqs real imag keep} {
    variable pi
    set scale [expr {2 * $pi * 1e6}]
    set matrix {}
    set vector {}
    foreach freq $freqs tr $real ti $imag {
        set norm [expr {$tr * $tr + $ti * $ti}]
        set weight [expr {sqrt($norm)}]
        set inverse_re [expr {$tr / $norm}]
        set inverse_im [expr {-$ti / $norm}]
        set x [expr {2 * $pi * $freq / $scale}]
        # s = j x: 1 -> (1, 0), s -> (0, x), s^2 -> (-x^2, 0)
        set row_re {}
        set row_im {}
        foreach power $keep {
            switch -- $power {
                0 {lappend row_re $weight; lappend row_im 0.0}
                1 {lappend row_re 0.0; lappend row_im [expr {$weight * $x}]}
                2 {lappend row_re [expr {-$weight * $x * $x}]; lappend row_im 0.0}
            }
        }
        lappend matrix $row_re $row_im
        lappend vector [expr {$weight * $inverse_re}] [expr {$weight * $inverse_im}]
    }
    set solution [math::linearalgebra::leastSquaresSVD $matrix $vector]
    set coefficients {0 0.0 1 0.0 2 0.0}
    foreach power $keep value $solution {
        dict set coefficients $power [expr {$value / $scale ** $power}]
    }
    return $coefficients
}

# The dark-current loop as an integrator behind a first-order low-pass,
# T = wi / (s (1 + s/wp)), fitted to the TIA's response up to a decade
# above its loop corner. Returns the low-pass pole in Hz.
proc modelfit::integrator_pole {freqs real imag corner_hz} {
    variable pi
    variable min_points
    lassign [loop_gain $freqs $real $imag [expr {10 * $corner_hz}]] loop_freqs loop_real loop_imag
    if {[llength $loop_freqs] < $min_points} {
        error "[llength $loop_freqs] points below [expr {10 * $corner_hz}] Hz, fewer than $min_points"
    }
    set coefficients [inverse_loop_fit $loop_freqs $loop_real $loop_imag {1 2}]
    set c1 [dict get $coefficients 1]
    set c2 [dict get $coefficients 2]
    if {$c1 <= 0 || $c2 <= 0} {
        error "no integrator with a low-pass pole fits the loop (1/wi = $c1 s, 1/(wi wp) = $c2 s^2)"
    }
    return [expr {$c1 / $c2 / (2 * $pi)}]
}

# The offset loop as a gain behind a first-order low-pass,
# T = T0 / (1 + s/wp), fitted to la1's response up to a decade above its
# loop corner. Returns T0.
proc modelfit::loop_dc_gain {freqs real imag corner_hz} {
    variable min_points
    lassign [loop_gain $freqs $real $imag [expr {10 * $corner_hz}]] loop_freqs loop_real loop_imag
    if {[llength $loop_freqs] < $min_points} {
        error "[llength $loop_freqs] points below [expr {10 * $corner_hz}] Hz, fewer than $min_points"
    }
    set coefficients [inverse_loop_fit $loop_freqs $loop_real $loop_imag {0 1}]
    set c0 [dict get $coefficients 0]
    set c1 [dict get $coefficients 1]
    if {$c0 <= 0 || $c1 <= 0} {
        error "no gain with a low-pass pole fits the loop (1/T0 = $c0, 1/(T0 wp) = $c1 s)"
    }
    return [expr {1.0 / $c0}]
}

# -----------------------------------------------------------------------------
# Limit
# -----------------------------------------------------------------------------

# Shape of a stage's limit, out = S tanh(u (1 + a u^2) / (1 + b u^2)) with
# u = g x / S, fitted to the DC transfer x -> out. S is the swing and g the
# stage's small-signal gain, as the model uses it. The stage's gain rises
# with the signal before it limits, which a plain tanh (a = b = 0) cannot
# follow. With v = out/S the form is linear in a and b once written as
#   atanh(v) - u = a u^3 - b u^2 atanh(v)
# which is solved by least squares over the points where |v| is under
# REACH, because atanh grows without bound near the limits. The limit must
# rise at every input, which a and b not negative and
# 1 + (3a - b) u^2 + a b u^4 > 0 ensure. Returns {a b}.
proc modelfit::limit_shape {path gain {reach 0.95}} {
    lassign [read_columns $path 2] inputs outputs
    set swing [swing $path]
    set count [llength $inputs]
    if {![eye::is_number $gain] || $gain <= 0} {
        error "gain \"$gain\" is not a positive number"
    }

    # odd part about the middle point, which the model's limit keeps
    set middle [expr {$count / 2}]
    if {$count % 2 == 0 || abs([lindex $inputs $middle]) > 1e-9} {
        error "$path: the sweep is not symmetric about zero"
    }
    set matrix {}
    set vector {}
    for {set row 0} {$row < $count} {incr row} {
        set u [expr {$gain * [lindex $inputs $row] / $swing}]
        set v [expr {([lindex $outputs $row] - [lindex $outputs end-$row]) / (2.0 * $swing)}]
        if {$u == 0 || abs($v) >= $reach} {
            continue
        }
        set w [expr {0.5 * log((1.0 + $v) / (1.0 - $v))}]
        lappend matrix [list [expr {$u ** 3}] [expr {-$u * $u * $w}]]
        lappend vector [expr {$w - $u}]
    }
    if {[llength $vector] < 4} {
        error "$path: [llength $vector] points inside the limits, fewer than 4"
    }

    # A plain tanh leaves both columns equal, and no pair to fit
    set departure [tcl::mathfunc::max {*}[lmap value $vector {expr {abs($value)}}]]
    if {$departure < 1e-4} {
        return {0.0 0.0}
    }
    lassign [math::linearalgebra::leastSquaresSVD $matrix $vector] numerator denominator
    if {$numerator >= 0 && $denominator >= 0
            && (3 * $numerator >= $denominator
                || (3 * $numerator - $denominator) ** 2 < 4 * $numerator * $denominator)} {
        return [list $numerator $denominator]
    }

    # Otherwise the best form with b = 0, or the plain tanh for a limit that
    # is softer than tanh, which is the nearest the form allows. A negative
    # coefficient, or a that falls short of b, would let the limit turn back
    # at large inputs.
    set cubic 0.0
    set norm 0.0
    foreach row $matrix value $vector {
        set cube [lindex $row 0]
        set cubic [expr {$cubic + $cube * $value}]
        set norm [expr {$norm + $cube * $cube}]
    }
    return [list [expr {max(0.0, $cubic / $norm)}] 0.0]
}

# -----------------------------------------------------------------------------
# Slew
# -----------------------------------------------------------------------------

# Slew of a stage's output over steps that switch it fully both ways: the
# mean of its fastest rise and its fastest fall, each between neighbouring
# points of the transient, in V/s.
proc modelfit::slew {path} {
    variable min_points
    lassign [read_columns $path 2] times values
    if {[llength $times] < $min_points} {
        error "$path holds [llength $times] points, fewer than $min_points"
    }
    set rise 0.0
    set fall 0.0
    set last_time [lindex $times 0]
    set last_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$time <= $last_time} {
            error "$path: time $time does not increase"
        }
        set slope [expr {($value - $last_value) / ($time - $last_time)}]
        set rise [expr {max($rise, $slope)}]
        set fall [expr {max($fall, -$slope)}]
        set last_time $time
        set last_value $value
    }
    if {$rise <= 0 || $fall <= 0} {
        error "$path: the output does not both rise and fall"
    }
    return [expr {($rise + $fall) / 2.0}]
}
