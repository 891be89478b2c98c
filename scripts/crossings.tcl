# -----------------------------------------------------------------------------
# crossings.tcl   Table of signoff's rows at every crossing corner
# -----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] eye.tcl]

namespace eval crossings {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    variable rule   "|---|---|---|---|---|---|---|---|"
    variable printed {
        chain_ac {la1_gain la2_gain la3_gain la4_gain drv_gain chain_zt_ohm}
        psr      {in_peak_ua offset_ua}
    }
    variable captions {
        chain_ac "The stage gains and the chain transimpedance that chain_ac printed are listed in the following table."
        psr      "The supply rejection and the settled offset that psr printed without mismatch are listed in the following table."
    }
}

# -----------------------------------------------------------------------------
# TOML
# -----------------------------------------------------------------------------

# tcllib 2.0 has no TOML package, so this reads the part of TOML that the
# configurations use: comments, [table], [[array]], bare keys, strings,
# numbers, booleans, and arrays and inline tables on one line. Anything else
# is an error, never a guess.

proc crossings::skip_space {text index} {
    while {[string is space -strict [string index $text $index]]} {
        incr index
    }
    return $index
}

# Returns {value next_index}. Arrays come back as lists, inline tables as dicts.
proc crossings::parse_value {text index where} {
    set rest [string range $text $index end]
    switch -- [string index $rest 0] {
        "\"" {
            if {![regexp {^"((?:[^"\\]|\\.)*)"} $rest match body]} {
                error "$where: unterminated string"
            }
            foreach {escape letter} [regexp -all -inline {\\(.)} $body] {
                if {$letter ni {\\ \" n t}} {
                    error "$where: cannot read the escape $escape"
                }
            }
            set value [string map {\\\\ \\ \\\" \" \\n \n \\t \t} $body]
            return [list $value [expr {$index + [string length $match]}]]
        }
        "'" {
            if {![regexp {^'([^']*)'} $rest match body]} {
                error "$where: unterminated string"
            }
            return [list $body [expr {$index + [string length $match]}]]
        }
        "\[" {
            set values {}
            set index [skip_space $text [expr {$index + 1}]]
            while {[string index $text $index] ne "\]"} {
                if {$index >= [string length $text]} {
                    error "$where: the array does not close on its line"
                }
                lassign [parse_value $text $index $where] value index
                lappend values $value
                set index [skip_space $text $index]
                switch -- [string index $text $index] {
                    "," { set index [skip_space $text [expr {$index + 1}]] }
                    "\]" {}
                    default { error "$where: cannot read the array" }
                }
            }
            return [list $values [expr {$index + 1}]]
        }
        "\{" {
            set table {}
            set index [skip_space $text [expr {$index + 1}]]
            while {[string index $text $index] ne "\}"} {
                if {$index >= [string length $text]} {
                    error "$where: the inline table does not close on its line"
                }
                if {![regexp -start $index {\A([A-Za-z0-9_-]+)\s*=\s*} $text match key]} {
                    error "$where: cannot read the inline table"
                }
                if {[dict exists $table $key]} {
                    error "$where: key $key is given twice"
                }
                lassign [parse_value $text [expr {$index + [string length $match]}] $where] value index
                dict set table $key $value
                set index [skip_space $text $index]
                switch -- [string index $text $index] {
                    "," { set index [skip_space $text [expr {$index + 1}]] }
                    "\}" {}
                    default { error "$where: cannot read the inline table" }
                }
            }
            return [list $table [expr {$index + 1}]]
        }
    }

    if {[regexp {^(true|false|[+-]?[0-9][0-9_]*(?:\.[0-9][0-9_]*)?(?:[eE][+-]?[0-9]+)?)(?=[\s,\]\}#]|$)} \
             $rest match]} {
        return [list [string map {_ ""} $match] [expr {$index + [string length $match]}]]
    }
    error "$where: cannot read the value [string range $rest 0 29]"
}

# Returns a dict with top (keys before any table), tables (name to dict) and
# arrays (name to a list of dicts).
proc crossings::read_toml {path} {
    set document [dict create top {} tables {} arrays {}]
    set section top
    set current {}
    set line_number 0
    foreach line [split [eye::read_text $path] \n] {
        incr line_number
        set where "$path line $line_number"
        set body [string trim $line]
        if {$body eq "" || [string index $body 0] eq "#"} {
            continue
        }

        # Table headers
        if {[regexp {^\[\[\s*([A-Za-z0-9_-]+)\s*\]\]\s*(?:#.*)?$} $body -> name]
                || [regexp {^\[\s*([A-Za-z0-9_-]+)\s*\]\s*(?:#.*)?$} $body -> name]} {
            set document [store $document $section $current]
            set current {}
            if {[string match {\[\[*} $body]} {
                set section [list arrays $name]
            } else {
                if {[dict exists $document tables $name]} {
                    error "$where: table \[$name\] is given twice"
                }
                set section [list tables $name]
            }
            continue
        }

        # Keys
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*} $body match key]} {
            error "$where: cannot read [string range $body 0 39]"
        }
        if {[dict exists $current $key]} {
            error "$where: key $key is given twice"
        }
        lassign [parse_value $body [string length $match] $where] value index
        set tail [string trim [string range $body $index end]]
        if {$tail ne "" && [string index $tail 0] ne "#"} {
            error "$where: cannot read $tail after the value of $key"
        }
        dict set current $key $value
    }
    return [store $document $section $current]
}

proc crossings::store {document section current} {
    switch -- [lindex $section 0] {
        top {
            dict set document top $current
        }
        tables {
            dict set document tables [lindex $section 1] $current
        }
        arrays {
            set name [lindex $section 1]
            set entries {}
            if {[dict exists $document arrays $name]} {
                set entries [dict get $document arrays $name]
            }
            lappend entries $current
            dict set document arrays $name $entries
        }
    }
    return $document
}

# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------

# Documents of a configuration and of everything it includes, the top one
# first. Paths are relative to the project's root, as signoff takes them.
proc crossings::documents {root path {depth 0}} {
    if {$depth > 8} {
        error "$path: includes nest too deep"
    }
    set document [read_toml [file join $root $path]]
    set found [list $document]
    set include {}
    if {[dict exists $document top include]} {
        set include [dict get $document top include]
    }
    foreach included $include {
        lappend found {*}[documents $root $included [expr {$depth + 1}]]
    }
    return $found
}

proc crossings::entries {documents kind name} {
    set found {}
    foreach document [lreverse $documents] {
        if {[dict exists $document $kind $name]} {
            set entry [dict get $document $kind $name]
            if {$kind eq "arrays"} {
                lappend found {*}$entry
            } else {
                lappend found $entry
            }
        }
    }
    return $found
}

# Corners of the included files come first, which puts the specification's
# own corners at the top of the table.
proc crossings::configuration {root path} {
    set documents [documents $root $path]
    set top [lindex $documents 0]

    set corners {}
    foreach corner [entries $documents arrays corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path: a corner has no $key"
            }
        }
        set name [dict get $corner name]
        if {[dict exists $corners $name]} {
            error "$path: corner $name is given twice"
        }
        dict set corners $name $corner
    }

    # A bench with no_corners gives the same figures at every crossing, so
    # it is left out.
    set benches {}
    foreach bench [entries $documents arrays bench] {
        if {![dict exists $bench name]} {
            error "$path: a bench has no name"
        }
        if {[dict exists $bench no_corners]} {
            continue
        }
        lappend benches [dict get $bench name]
    }

    set sampled {}
    foreach row [entries $documents arrays spec] {
        if {[dict exists $row samples] && [dict exists $row name]} {
            lappend sampled [dict get $row name]
        }
    }

    # Cells that signoff takes from a layout in place of the schematic
    set library {}
    foreach table [entries $documents tables library] {
        set library [dict merge $library $table]
    }
    set cells {}
    if {[dict exists $library cells]} {
        set cells [dict get $library cells]
    }
    set laid_out {}
    foreach cell $cells {
        set settings $library
        foreach entry [entries $documents arrays cell] {
            if {[dict exists $entry name] && [dict get $entry name] eq $cell} {
                set settings [dict merge $settings $entry]
            }
        }
        foreach key {layout extracted parasitics netlist} {
            if {[dict exists $settings $key] && [dict get $settings $key] ni {"" {}}} {
                lappend laid_out $cell
                break
            }
        }
    }

    set name [file rootname [file tail $path]]
    if {[dict exists $top top name]} {
        set name [dict get $top top name]
    }
    set vars {}
    if {[dict exists $top tables vars]} {
        set vars [dict get $top tables vars]
    }

    return [dict create path $path corners $corners benches $benches sampled $sampled \
                cells $cells laid_out $laid_out name $name vars $vars]
}

# Name of a corner's runs, with the configuration's [vars] and the corner
# filled in as `-D corner=C` does
proc crossings::run_name {config corner} {
    set vars [dict merge [dict get $config vars] [dict create corner $corner]]
    set name [dict get $config name]
    foreach var [regexp -all -inline {\$\w+} $name] {
        set key [string range $var 1 end]
        if {![dict exists $vars $key]} {
            error "the name $name uses $var, which has no value"
        }
        set name [string map [list $var [dict get $vars $key]] $name]
    }
    return $name
}

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

# Splits a table line at the cell borders, keeping the escaped bars of a row's
# words in place.
proc crossings::cells {line} {
    if {![regexp {^\| (.*) \|$} $line -> inner]} {
        return {}
    }
    set inner [string map [list "\\|" \x00 " | " \x01] $inner]
    set found {}
    foreach cell [split $inner \x01] {
        lappend found [string map [list \x00 "\\|"] [string trim $cell]]
    }
    return $found
}

proc crossings::read_table {path corner} {
    variable header
    variable rule
    set lines [split [string trimright [eye::read_text $path] \n] \n]
    if {[lindex $lines 0] ne $header || [lindex $lines 1] ne $rule} {
        error "$path does not start with signoff's table header"
    }

    set rows {}
    set line_number 2
    foreach line [lrange $lines 2 end] {
        incr line_number
        set cells [cells $line]
        if {[llength $cells] != 8} {
            error "$path line $line_number is not a row of eight cells: [string range $line 0 59]"
        }
        lassign $cells row limit worst unit where least greatest status
        if {$row eq "" || $limit eq "" || $status eq ""} {
            error "$path line $line_number has no row, limit or status"
        }
        if {$where ne "" && [lindex [split $where] 0] ne $corner} {
            error "$path line $line_number is at [lindex [split $where] 0], not at $corner"
        }
        lappend rows [dict create row $row limit $limit worst $worst unit $unit \
                          where $where status $status]
    }
    return $rows
}

# The figures that a bench prints into each run's log, one row a run
proc crossings::read_figures {spec bench corner} {
    variable printed
    set names [dict get $printed $bench]
    set folder [file join $spec $bench]
    set runs [lsort [glob -nocomplain -types d -directory $folder *]]
    if {![llength $runs]} {
        error "$folder holds no run of $bench"
    }

    set found {}
    foreach run $runs {
        set label [file tail $run]
        if {$label ne $corner && ![string match ${corner}_* $label]} {
            error "$run is not a run at $corner"
        }
        set log [file join $run run.log]
        set figures {}
        foreach line [split [eye::read_text $log] \n] {
            if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && $name in $names} {
                if {![eye::is_number $value]} {
                    error "$log prints $name = $value, which is not a number"
                }
                dict set figures $name $value
            }
        }
        set values {}
        foreach name $names {
            if {![dict exists $figures $name]} {
                error "$log prints no $name"
            }
            lappend values [dict get $figures $name]
        }
        lappend found [list $label {*}$values]
    }
    return $found
}

# -----------------------------------------------------------------------------
# Document
# -----------------------------------------------------------------------------

proc crossings::table_line {cells} {
    return "| [join $cells { | }] |"
}

proc crossings::passives {corner} {
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typical"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typical"}]
    if {$res eq $cap} {
        return $res
    }
    return "resistors $res, capacitors $cap"
}

proc crossings::words {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc crossings::document {config corners benches runs tables gains dates} {
    set command "signoff sim [dict get $config path] BENCH --corner CORNER --samples 0 -D corner=CORNER"
    set lines {}

    # Heading
    set first [lindex $dates 0]
    set last [lindex $dates end]
    set when [expr {$first eq $last ? "of $first" : "from $first to $last"}]
    set laid_out [dict get $config laid_out]
    if {[llength $laid_out]} {
        set view "the extracted netlists of [words $laid_out] and the schematic netlists of the other blocks"
    } else {
        set view "the schematic netlists of every block, since the sign-off configuration lists no layout"
    }
    set folders "$runs/[run_name $config CORNER].sim.BENCH"
    lappend lines \
        "# krait-rx at the crossings of the specification's ranges" "" \
        "This file is generated by `make crossings` (scripts/crossings.tcl) from the runs $when in $folders,\
         one a corner and bench, each made by `$command`.\
         It covers the benches [words $benches] at the corners of section 1.\
         The runs simulate $view." ""
    set paragraph "Every row, limit, figure and status word below is signoff's own, copied from the\
                   table.md of each run. The stage gains and the psr figures are copied from the logs of chain_ac and psr."
    if {[llength [dict get $config sampled]]} {
        append paragraph " The option --samples 0 leaves out the rows that need mismatch samples\
                           ([words [dict get $config sampled]]), which only `signoff run` judges."
    }
    lappend lines $paragraph ""

    # Corners
    lappend lines "## 1 Corners" "" \
        "The corners are listed in the following table, in the order of the sections below." "" \
        [table_line {Corner Process "Supply (V)" "Temperature (C)" Passives}] \
        [table_line {--- --- --- --- ---}]
    foreach name $corners {
        set corner [dict get $config corners $name]
        lappend lines [table_line [list $name [dict get $corner process] \
            [format %.2f [dict get $corner vdd]] [dict get $corner temp] [passives $corner]]]
    }
    lappend lines ""

    # One section a corner
    set number 1
    foreach name $corners {
        incr number
        set corner [dict get $config corners $name]
        lappend lines "## $number Corner $name" "" \
            "The $name corner runs [dict get $corner process] transistors at [format %.2f [dict get $corner vdd]] V\
             and [dict get $corner temp] C with [passives $corner] passives.\
             The rows that signoff printed there are listed in the following table." "" \
            [table_line {Row Limit Worst Unit Where Status}] \
            [table_line {--- --- --- --- --- ---}]
        set silent {}
        foreach bench $benches {
            set rows [dict get $tables $name $bench]
            if {![llength $rows]} {
                lappend silent $bench
            }
            foreach row $rows {
                lappend lines [table_line [dict values $row]]
            }
        }
        lappend lines ""
        if {[llength $silent]} {
            set verb [expr {[llength $silent] == 1 ? "bench" : "benches"}]
            lappend lines "The [words $silent] $verb printed no row at this corner." ""
        }
        foreach bench $benches {
            if {![dict exists $gains $name $bench]} {
                continue
            }
            set names [dict get $::crossings::printed $bench]
            lappend lines [dict get $::crossings::captions $bench] "" \
                [table_line [list Run {*}$names]] \
                [table_line [lrepeat [expr {[llength $names] + 1}] ---]]
            foreach run [dict get $gains $name $bench] {
                set cells [list [lindex $run 0]]
                foreach value [lrange $run 1 end] {
                    lappend cells [format %.5g $value]
                }
                lappend lines [table_line $cells]
            }
            lappend lines ""
        }
    }
    return [join $lines \n]
}

# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

proc crossings::main {arguments} {
    variable root
    set usage "usage: tclsh scripts/crossings.tcl \[-root DIR\] \[-config FILE\] \[-runs DIR\]\
               \[-out FILE\] \[-corners A,B\] \[-benches A,B\]"
    array set option [prbs7::options $arguments \
        [list -root $root -config benches/crossings.toml -runs build/signoff \
             -out doc/crossings.md -corners "" -benches ""] $usage]
    set project $option(-root)

    set config [configuration $project $option(-config)]
    set corners [dict keys [dict get $config corners]]
    if {$option(-corners) ne ""} {
        set corners [split $option(-corners) ,]
    }
    set benches [dict get $config benches]
    if {$option(-benches) ne ""} {
        set benches [split $option(-benches) ,]
    }
    foreach name $corners {
        if {![dict exists $config corners $name]} {
            error "$option(-config) has no corner $name"
        }
    }
    foreach name $benches {
        if {$name ni [dict get $config benches]} {
            error "$option(-config) has no bench $name"
        }
    }
    if {![llength $corners] || ![llength $benches]} {
        error "$option(-config) gives no corner or no bench"
    }

    # Every run must be there
    set tables {}
    set gains {}
    set times {}
    foreach corner $corners {
        foreach bench $benches {
            set folder [file join $project $option(-runs) [run_name $config $corner].sim.$bench]
            set spec [file join $folder spec]
            if {![file isdirectory $spec]} {
                error "no run of $bench at $corner: $spec does not exist"
            }
            set table [file join $spec table.md]
            dict set tables $corner $bench [read_table $table $corner]
            lappend times [file mtime $table]
            if {[dict exists $::crossings::printed $bench]} {
                dict set gains $corner $bench [read_figures $spec $bench $corner]
            }
        }
    }
    set dates [lsort -unique [lmap time $times {clock format $time -format %Y-%m-%d -gmt 1}]]

    set text [document $config $corners $benches $option(-runs) $tables $gains $dates]
    set out [file join $project $option(-out)]
    set partial $out.partial-[pid]
    set channel [open $partial w]
    puts -nonewline $channel "$text\n"
    close $channel
    file rename -force $partial $out
    return $out
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main $::argv} message]} {
        puts stderr "crossings.tcl: [lindex [split $message \n] 0]"
        exit 1
    }
}
