# -----------------------------------------------------------------------------
# model_bench.tcl   Fits the model from block runs, compares bandwidths
# -----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here loop_bench.tcl]
source [file join $here model_fit.tcl]
source [file join $here model.tcl]

namespace eval modelbench {
    variable blocks       {la1 la2 la3 la4 drv}
    variable default_mean 100e-6

    # Steps of +-0.3 V with 50 ps edges for the stages' slew
    variable step_pwl {0 0 1n 0 1.05n 0.3 3n 0.3 3.05n -0.3 5n -0.3 5.05n 0.3 7n 0.3 7.05n -0.3}

    # Tracking runs. A step of 25 ps was checked against 1 ps on the
    # 600 bits after the seed of 2^15-1 at tt, in tracking at 100 uA and in
    # acquisition at 10 uA: the eye moved by 0.0005 mV and the jitter by
    # 0.0004 UI at most.
    variable track_step_ps  25
    variable period_bits    32767
    variable window_bits    600
    variable history_bits   1600
    variable run_bits       72
    variable run_lead_bits  508
    variable run_window     {381 580}
}

# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------

# The top cell with a break before the inputs of every limiting stage and
# the driver, as benches/model_blocks.sp describes.
proc modelbench::break_inputs {top} {
    variable blocks
    variable step_pwl
    set out {}
    set found {}
    foreach line $top {
        set tokens [regexp -all -inline {\S+} $line]
        set name [string tolower [lindex $tokens 0]]
        if {$name eq ".ends"} {
            lappend out "Vsweep sweep VSS DC 0 PWL($step_pwl)"
        }
        set block [string range $name 1 end]
        if {[string index $name 0] ne "x" || $block ni $blocks} {
            lappend out $line
            continue
        }
        lappend found $block
        lassign [lrange $tokens 1 2] inp inn
        lset tokens 1 ${block}_in_p
        lset tokens 2 ${block}_in_n
        lappend out [join $tokens " "]
        foreach side {p n} net [list $inp $inn] phase {0 180} share {0.5 -0.5} {
            lappend out \
                "Rchain_${block}_$side $net ${block}_in_$side 1m" \
                "Rdrive_${block}_$side ${block}_src_$side ${block}_in_$side 1t" \
                "Vdrive_${block}_$side ${block}_dc_$side VSS DC 0 AC 0 $phase" \
                "Edrive_${block}_$side ${block}_src_$side ${block}_dc_$side sweep VSS $share"
        }
    }
    foreach block $blocks {
        if {$block ni $found} {
            error "no instance x$block in the top cell"
        }
    }
    return $out
}

# A number in SPICE's notation (10u, 1.5meg) as a plain one
proc modelbench::spice_number {text} {
    set scales {meg 1e6 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9 t 1e12}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $text -> value suffix]
            || ![string is double -strict $value]} {
        error "\"$text\" is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($value)}]
    }
    return [expr {$value * [dict get $scales [string tolower $suffix]]}]
}

proc modelbench::write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# A bench deck with its include of the cells replaced by INCLUDE, when one is
# given, the EXTRA lines after it, and the header last so that its corner
# parameters win over the deck's defaults.
proc modelbench::write_deck {deck path {include ""} {extra {}}} {
    set text [string trimright [loopbench::read_file $deck]]
    set text [regsub {\n\.end\s*$} $text ""]
    if {$include ne ""} {
        set count [regsub -all -line {^\.include\s+\.\./build/spice/krait_rx\.spice\s*$} $text \
                       ".include $include" text]
        if {$count != 1} {
            error "$deck includes ../build/spice/krait_rx.spice $count times, not once"
        }
    }
    write_file $path [join [concat [list $text] $extra \
                                [list ".include $::env(SIGNOFF_HEADER)" .end]] \n]
}

proc modelbench::run_ngspice {dir deck} {
    set log [file rootname $deck].log
    set start [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $start
    if {$failed} {
        error "ngspice failed on $deck in $dir: $message"
    }
    set text [loopbench::read_file [file join $dir $log]]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "ngspice, $deck: [string trim $line]"
        }
    }
    return $text
}

# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

proc modelbench::fit {dir} {
    variable blocks
    set parameters [dict create]

    # The TIA's response holds the dark-current loop's corner, and la1's the
    # offset loop's, since la1 is the stage whose output the loop corrects.
    lassign [modelfit::read_response [file join $dir block_tia.txt]] freqs real imag
    set corner [modelfit::loop_corner $freqs $real $imag]
    set section [modelfit::fit_section $freqs $real $imag 0 $corner]
    dict set parameters tia_zt_ohm [dict get $section gain]
    dict set parameters tia_fz_hz  [dict get $section fz_hz]
    dict set parameters tia_f0_hz  [dict get $section f0_hz]
    dict set parameters tia_q      [dict get $section q]
    set loops [dict create dcc_corner_hz $corner \
                   dcc_filter_hz [modelfit::integrator_pole $freqs $real $imag $corner]]

    foreach block $blocks {
        set path [file join $dir block_$block.txt]
        lassign [modelfit::read_response $path] freqs real imag
        set corner 0
        if {$block eq "la1"} {
            set corner [modelfit::loop_corner $freqs $real $imag]
            dict set loops osc_corner_hz $corner
            dict set loops osc_loop_gain [modelfit::loop_dc_gain $freqs $real $imag $corner]
        }
        set section [modelfit::fit_section $freqs $real $imag 1 $corner]
        foreach key {gain fz_hz f0_hz q} {
            dict set parameters ${block}_$key [dict get $section $key]
        }
        set transfer [file join $dir dc_$block.txt]
        dict set parameters ${block}_swing_v [modelfit::swing $transfer]
        lassign [modelfit::limit_shape $transfer [dict get $section gain]] numerator denominator
        dict set parameters ${block}_shape_num $numerator
        dict set parameters ${block}_shape_den $denominator
        if {$block ne "drv"} {
            dict set parameters ${block}_slew_v_per_s [modelfit::slew [file join $dir step_$block.txt]]
        }
    }

    # Tracking, from the same two blocks with the track bridge held high
    lassign [modelfit::read_response [file join $dir track block_tia.txt]] freqs real imag
    set corner [modelfit::loop_corner $freqs $real $imag]
    dict set loops dcc_track_corner_hz $corner
    dict set loops dcc_track_filter_hz [modelfit::integrator_pole $freqs $real $imag $corner]
    lassign [modelfit::read_response [file join $dir track block_la1.txt]] freqs real imag
    dict set loops osc_track_corner_hz [modelfit::loop_corner $freqs $real $imag]

    foreach name {dcc_corner_hz osc_corner_hz dcc_track_corner_hz osc_track_corner_hz
                  dcc_filter_hz dcc_track_filter_hz osc_loop_gain} {
        dict set parameters $name [dict get $loops $name]
    }
    return $parameters
}

proc modelbench::write_parameters {parameters path} {
    set lines [list "# Model parameters fitted by scripts/model_bench.tcl from the block runs" \
                    "# of benches/model_blocks.sp in this folder"]
    dict for {name value} $parameters {
        lappend lines [format "%-20s %.6g" $name $value]
    }
    write_file $path [join $lines \n]
}

# -----------------------------------------------------------------------------
# Model sweep
# -----------------------------------------------------------------------------

# Whole-picosecond periods from FIRST down to LAST, each RATIO shorter
proc modelbench::periods {first last ratio} {
    set periods {}
    for {set period $first} {$period >= $last} {set period $next} {
        lappend periods $period
        set next [expr {min($period - 1, int(floor($period / $ratio)))}]
    }
    return $periods
}

# The model's -3 dB point from a coarse sweep in 5% steps from 100 MHz to
# 3.3 GHz, then a fine one in 0.25% steps across the coarse bracket, each
# with the 50 MHz reference. A chain far slower or faster than the design
# still lands in the coarse range.
proc modelbench::sweep_bandwidth {parameters dir mean} {
    set reference 20000
    set coarse [concat $reference [periods 10000 300 1.05]]
    set table [model::sweep $parameters $coarse [file join $dir coarse] $mean]
    set rough [model::bandwidth $table]

    set centre [expr {1e12 / $rough}]
    set fine [concat $reference [periods [expr {int(ceil($centre * 1.06))}] \
                                         [expr {int(floor($centre / 1.06))}] 1.0025]]
    set table [model::sweep $parameters $fine [file join $dir fine] $mean]
    return [model::bandwidth $table]
}

# -----------------------------------------------------------------------------
# Tracking
# -----------------------------------------------------------------------------

# The model in tracking from the start, at equilibrium for MEAN, on (a) the
# whole 2^15-1 sequence, measured from the seed for a period and one window
# more, its stream starting history_bits ahead of the seed as the tracking
# bench's does, and (b) PRBS7 with a run of ones put in, measured from a
# period before the run to three periods after it. Returns {whole run},
# the eye figures of each, and the whole sequence's also holding worst_bit
# (the first bit of its worst window, counted from the seed) and
# worst_jitter_ui.
proc modelbench::tracking_runs {parameters dir mean} {
    variable track_step_ps
    variable period_bits
    variable window_bits
    variable history_bits
    variable run_bits
    variable run_lead_bits
    variable run_window

    set crossings [file join [file normalize $dir] whole_crossings.txt]
    set bits [expr {$period_bits + $window_bits - 1}]
    set whole [model::eye $parameters 15 $bits 1000 [file join $dir whole] $mean \
                   [dict create preamble $history_bits offset -$history_bits track 1 \
                        step_ps $track_step_ps crossings $crossings]]
    set delay [expr {[dict get $whole latency_bits] + [dict get $whole phase_ps] / 1000.0}]
    lassign [model::worst_window [model::read_crossings $crossings] $delay $history_bits \
                 [expr {$history_bits + $period_bits - 1}] $window_bits] bit jitter
    dict set whole worst_bit [expr {$bit - $history_bits}]
    dict set whole worst_jitter_ui $jitter

    lassign $run_window preamble measured
    set run [model::eye $parameters 7 $measured 1000 [file join $dir run] $mean \
                 [dict create preamble $preamble run_after $run_lead_bits run_bits $run_bits \
                      track 1 step_ps $track_step_ps]]
    return [list $whole $run]
}

# The worst jitter and the least eye of the two runs, with the worst window
# of the whole sequence, as {name value} pairs in print order
proc modelbench::tracking_summary {whole run} {
    foreach figures [list $whole $run] {
        foreach key {jitter_ui eye_mv bit_errors} {
            if {![dict exists $figures $key] || ![model::is_number [dict get $figures $key]]} {
                error "a tracking run has no number for $key"
            }
        }
    }
    foreach key {worst_bit worst_jitter_ui} {
        if {![dict exists $whole $key] || ![model::is_number [dict get $whole $key]]} {
            error "the whole sequence has no number for $key"
        }
    }
    list \
        tracking_jitter_ui [expr {max([dict get $whole jitter_ui], [dict get $run jitter_ui])}] \
        tracking_eye_mv [expr {min([dict get $whole eye_mv], [dict get $run eye_mv])}] \
        tracking_bit_errors [expr {[dict get $whole bit_errors] + [dict get $run bit_errors]}] \
        tracking_worst_bit [dict get $whole worst_bit] \
        tracking_worst_jitter_ui [dict get $whole worst_jitter_ui] \
        tracking_whole_jitter_ui [dict get $whole jitter_ui] \
        tracking_run_jitter_ui [dict get $run jitter_ui]
}

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

proc modelbench::main {} {
    variable default_mean
    foreach name {SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_HEADER} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set dir $::env(SIGNOFF_DIR)
    set mean $default_mean
    if {[info exists ::env(SIGNOFF_IMEAN)]} {
        set mean [spice_number $::env(SIGNOFF_IMEAN)]
    }

    # block runs
    set cells [loopbench::join_lines [loopbench::read_file $::env(SIGNOFF_NETLIST)]]
    set netlist [loopbench::join_lines [loopbench::read_file build/spice/krait_rx.spice]]
    set top [loopbench::subckt $netlist krait_rx]
    if {[llength $top] == 0} {
        error "krait_rx is not in build/spice/krait_rx.spice"
    }
    set unlisted [loopbench::unlisted $netlist $cells]
    write_file [file join $dir model_cells.spice] \
        [join [concat $cells $unlisted [break_inputs $top]] \n]
    loopbench::copy_fixture benches/fixture.sp $dir
    write_deck benches/model_blocks.sp [file join $dir model_blocks.sp]
    set log [run_ngspice $dir model_blocks.sp]
    if {![string match "*model_blocks = done*" $log]} {
        error "benches/model_blocks.sp stopped before its last block"
    }

    # The same deck in tracking runs the TIA and la1 alone. The fixture's
    # track_forced must be set after its include, because the last
    # definition of a parameter wins.
    set track_dir [file join $dir track]
    file mkdir $track_dir
    file copy -force [file join $dir model_cells.spice] $track_dir
    loopbench::copy_fixture benches/fixture.sp $track_dir
    write_deck benches/model_blocks.sp [file join $track_dir model_blocks.sp] "" \
        [list ".param track_forced=1"]
    set log [run_ngspice $track_dir model_blocks.sp]
    if {![string match "*model_blocks = done*" $log]} {
        error "benches/model_blocks.sp stopped before la1 in tracking"
    }

    set parameters [fit $dir]
    write_parameters $parameters [file join $dir model_params.txt]

    # transistors' chain
    write_file [file join $dir chain_cells.spice] [join [concat $cells $unlisted $top] \n]
    write_deck benches/chain_ac.sp [file join $dir chain_ac.sp] chain_cells.spice
    set log [run_ngspice $dir chain_ac.sp]
    if {![regexp -line {^bw_mhz = ([-+0-9.eE]+)\s*$} $log -> transistor_mhz]} {
        error "chain_ac.sp printed no bw_mhz"
    }

    # model's chain
    set model_dir [file join $dir icarus]
    file mkdir $model_dir
    set model_mhz [expr {[sweep_bandwidth $parameters $model_dir $mean] / 1e6}]

    # model in tracking
    lassign [tracking_runs $parameters [file join $dir tracking] $mean] whole run
    set tracking [tracking_summary $whole $run]

    puts [format "bw_error_pct = %.3f" [expr {abs($model_mhz / $transistor_mhz - 1) * 100}]]
    puts [format "bw_model_mhz = %.2f" $model_mhz]
    puts [format "bw_transistor_mhz = %.2f" $transistor_mhz]
    foreach {name value} $tracking {
        puts [format [expr {[string match *_ui $name] ? "%s = %.4f"
                            : [string match *_mv $name] ? "%s = %.2f" : "%s = %d"}] $name $value]
    }
    dict for {name value} $parameters {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info script] eq $::argv0} {
    if {[catch {modelbench::main} message]} {
        puts stderr "model_bench: $message"
        exit 1
    }
}
