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
}

# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------

# The top cell with a break before the inputs of every limiting stage and
# the driver, as benches/model_blocks.sp describes.
proc modelbench::break_inputs {top} {
    variable blocks
    set out {}
    set found {}
    foreach line $top {
        set tokens [regexp -all -inline {\S+} $line]
        set name [string tolower [lindex $tokens 0]]
        if {$name eq ".ends"} {
            lappend out "Vsweep sweep VSS DC 0"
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
# given, and the header last so that its corner parameters win over the
# deck's defaults.
proc modelbench::write_deck {deck path {include ""}} {
    set text [string trimright [loopbench::read_file $deck]]
    set text [regsub {\n\.end\s*$} $text ""]
    if {$include ne ""} {
        set count [regsub -all -line {^\.include\s+\.\./build/spice/krait_rx\.spice\s*$} $text \
                       ".include $include" text]
        if {$count != 1} {
            error "$deck includes ../build/spice/krait_rx.spice $count times, not once"
        }
    }
    write_file $path "$text\n.include $::env(SIGNOFF_HEADER)\n.end"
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
    dict set parameters dcc_corner_hz $corner

    foreach block $blocks {
        lassign [modelfit::read_response [file join $dir block_$block.txt]] freqs real imag
        set corner 0
        if {$block eq "la1"} {
            set corner [modelfit::loop_corner $freqs $real $imag]
            dict set parameters osc_corner_hz $corner
        }
        set section [modelfit::fit_section $freqs $real $imag 1 $corner]
        foreach key {gain fz_hz f0_hz q} {
            dict set parameters ${block}_$key [dict get $section $key]
        }
        dict set parameters ${block}_swing_v [modelfit::swing [file join $dir dc_$block.txt]]
    }
    return $parameters
}

proc modelbench::write_parameters {parameters path} {
    set lines [list "# Model parameters fitted by scripts/model_bench.tcl from the block runs" \
                    "# of benches/model_blocks.sp in this folder"]
    dict for {name value} $parameters {
        lappend lines [format "%-16s %.6g" $name $value]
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
    write_file [file join $dir model_cells.spice] \
        [join [concat $cells [loopbench::unlisted $netlist $cells] [break_inputs $top]] \n]
    loopbench::copy_fixture benches/fixture.sp $dir
    write_deck benches/model_blocks.sp [file join $dir model_blocks.sp]
    set log [run_ngspice $dir model_blocks.sp]
    if {![string match "*model_blocks = done*" $log]} {
        error "benches/model_blocks.sp stopped before its last block"
    }

    set parameters [fit $dir]
    write_parameters $parameters [file join $dir model_params.txt]

    # transistors' chain
    write_file [file join $dir chain_cells.spice] [join [concat $cells $top] \n]
    write_deck benches/chain_ac.sp [file join $dir chain_ac.sp] chain_cells.spice
    set log [run_ngspice $dir chain_ac.sp]
    if {![regexp -line {^bw_mhz = ([-+0-9.eE]+)\s*$} $log -> transistor_mhz]} {
        error "chain_ac.sp printed no bw_mhz"
    }

    # model's chain
    set model_dir [file join $dir icarus]
    file mkdir $model_dir
    set model_mhz [expr {[sweep_bandwidth $parameters $model_dir $mean] / 1e6}]

    puts [format "bw_error_pct = %.3f" [expr {abs($model_mhz / $transistor_mhz - 1) * 100}]]
    puts [format "bw_model_mhz = %.2f" $model_mhz]
    puts [format "bw_transistor_mhz = %.2f" $transistor_mhz]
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
