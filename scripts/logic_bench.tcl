# -----------------------------------------------------------------------------
# logic_bench.tcl   Runs the logic's model testbench and reset test
# -----------------------------------------------------------------------------
#
# usage: tclsh scripts/logic_bench.tcl [PARAMETER_FILE]
#
# The parameter file defaults to model/model_params_tt.txt. Runs go to
# $SIGNOFF_DIR, or to build/logic outside sign-off.

source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval logicbench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable default_params model/model_params_tt.txt
    variable logic_names {sigdet_coupling_hz sigdet_filter_hz sigdet_assert_v
                          sigdet_deassert_v}
}

# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

# The model's chain parameters and the logic testbench's own, each once
proc logicbench::read_params {path} {
    variable logic_names
    set names [concat $model::names $logic_names]
    set found {}
    set line_number 0
    foreach line [split [model::read_text $path] \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        set where "$path line $line_number"
        if {[llength $fields] != 2} {
            error "$where is not a name and a value: [string range [string trim $line] 0 59]"
        }
        lassign $fields name value
        if {$name ni $names} {
            error "$where: unknown parameter \"$name\""
        }
        if {[dict exists $found $name]} {
            error "$where: $name is given a second time"
        }
        if {![model::is_number $value]} {
            error "$where: value \"$value\" of $name is not a number"
        }
        if {$name in $logic_names} {
            if {$value <= 0} {
                error "$where: $name $value must be positive"
            }
        } else {
            set fault [model::range_fault $name $value]
            if {$fault ne ""} {
                error "$where: $name $value $fault"
            }
        }
        dict set found $name [expr {double($value)}]
    }

    set missing {}
    foreach name $names {
        if {![dict exists $found $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        error "parameter file $path has no [join $missing {, }]"
    }
    if {[dict get $found sigdet_deassert_v] <= [dict get $found sigdet_assert_v]} {
        error "parameter file $path: sigdet_deassert_v must lie above sigdet_assert_v"
    }
    return $found
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

# The count that a testbench prints on one line as "NAME = N". A missing,
# repeated or garbled line is an error.
proc logicbench::count {text name bench} {
    set values {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp "^${name}\\M" $line]} {
            continue
        }
        if {![regexp "^${name} = (\\d+)\$" $line -> value]} {
            error "$bench printed a garbled $name line: [string range $line 0 79]"
        }
        lappend values $value
    }
    if {[llength $values] == 0} {
        error "$bench printed no $name"
    }
    if {[llength $values] > 1} {
        error "$bench printed $name [llength $values] times"
    }
    return [scan [lindex $values 0] %d]
}

# -----------------------------------------------------------------------------
# Icarus
# -----------------------------------------------------------------------------

proc logicbench::icarus {name dir arguments run_arguments} {
    file mkdir $dir
    set vvp [file join $dir $name.vvp]
    file delete $vvp
    if {[catch {exec iverilog -g2012 -o $vvp {*}$arguments 2>@1} output]} {
        error "iverilog failed on $name: [string trim $output]"
    }
    if {![file exists $vvp]} {
        error "iverilog wrote no $vvp"
    }
    set log [file join $dir $name.log]
    set failed [catch {exec vvp -n $vvp {*}$run_arguments > $log 2>@1} message]
    set text [model::read_text $log]
    if {$failed} {
        error "vvp failed on $name: [string trim $message]\n[string range $text end-800 end]"
    }
    return $text
}

# RTL is the logic's source, which the unit tests replace with a broken copy
proc logicbench::reset_test {dir {rtl ""}} {
    variable root
    if {$rtl eq ""} {
        set rtl [file join $root rtl los_ctrl.sv]
    }
    set text [icarus los_ctrl_reset_tb $dir \
                  [list -s los_ctrl_reset_tb [file join $root rtl tb los_ctrl_reset_tb.sv] $rtl] {}]
    return [count $text unknown_outputs los_ctrl_reset_tb]
}

# Extra holds testbench parameters, such as PRBS15_BITS for a short run
proc logicbench::model_test {params dir {rtl ""} {extra {}} {run_arguments {}}} {
    variable root
    if {$rtl eq ""} {
        set rtl [file join $root rtl los_ctrl.sv]
    }
    set overrides {}
    foreach {name value} [dict merge $params $extra] {
        lappend overrides -Plogic_tb.[string toupper $name]=[format %.17g $value]
    }
    set model_dir [file join $root model]
    set files [list [file join $model_dir logic_tb.sv]]
    foreach source $model::sources {
        lappend files [file join $model_dir $source]
    }
    lappend files $rtl
    set text [icarus logic_tb $dir [list -I $model_dir -s logic_tb {*}$overrides {*}$files] \
                  $run_arguments]
    return [count $text failures logic_tb]
}

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

proc logicbench::main {arguments} {
    variable root
    variable default_params
    if {[llength $arguments] > 1} {
        error "usage: tclsh scripts/logic_bench.tcl \[PARAMETER_FILE\]"
    }
    set path [expr {[llength $arguments] ? [lindex $arguments 0] : [file join $root $default_params]}]
    set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build logic]}]
    file mkdir $dir

    # Both run even when one fails, so that the log shows every cause
    set errors {}
    if {[catch {read_params $path} params]} {
        lappend errors $params
    } elseif {[catch {model_test $params $dir} failures]} {
        lappend errors $failures
    } else {
        puts "failures = $failures"
    }
    if {[catch {reset_test $dir} unknown]} {
        lappend errors $unknown
    } else {
        puts "unknown_outputs = $unknown"
    }
    if {[llength $errors]} {
        error [join $errors \n]
    }
}

if {[info script] eq $::argv0} {
    if {[catch {logicbench::main $argv} message]} {
        puts stderr "logic_bench: $message"
        exit 1
    }
}
