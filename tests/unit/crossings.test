# -----------------------------------------------------------------------------
# crossings.test   Crossings table from signoff's run tables
# -----------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::test

set root [file normalize [file join [file dirname [info script]] .. ..]]
set crossings_script [file join $root scripts crossings.tcl]
set cases [file join $root tests cases]
source $crossings_script

# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

# Copy of the case project, whose runs the tests may damage. Its tables get
# a fixed date, which the generated file reports.
proc case_copy {} {
    set folder [file join [tcltest::temporaryDirectory] crossings]
    file delete -force $folder
    file copy [file join $::cases crossings] $folder
    set noon [clock scan "2026-01-15 12:00" -format "%Y-%m-%d %H:%M" -gmt 1]
    foreach table [glob [file join $folder runs * spec table.md]] {
        file mtime $table $noon
    }
    return $folder
}

proc generate {folder args} {
    crossings::main [list -root $folder -config crossings.toml -runs runs -out crossings.md {*}$args]
    return [read_text [file join $folder crossings.md]]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc toml_case {text} {
    set path [file join [tcltest::temporaryDirectory] case.toml]
    write_text $path $text
    return [crossings::read_toml $path]
}

set header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"

# -----------------------------------------------------------------------------
# TOML
# -----------------------------------------------------------------------------

test crossings-1 {the TOML subset reads into top, tables and arrays} {
    set document [toml_case [join {
        {include = "base.toml"   # comment}
        {name = 'cases-$corner'}
        {[vars]}
        {corner = "hot"}
        {[[corner]]}
        {name = "a \"b\" c"}
        {vdd  = 1.62}
        {temp = -20}
        {[[corner]]}
        {name    = "d"}
        {stretch = true}
        {at      = {imean = ["10u", "200u"], rate = 1.25e9}}
        {cells   = ["tia", "dcc",]}
    } \n]]
    list [dict get $document top] [dict get $document tables] [dict get $document arrays]
} [list {include base.toml name {cases-$corner}} {vars {corner hot}} \
       {corner {{name {a "b" c} vdd 1.62 temp -20} {name d stretch true at {imean {10u 200u} rate 1.25e9} cells {tia dcc}}}}]

test crossings-2 {TOML that the reader does not know fails} {
    set found {}
    foreach text {
        "cells = \[\n  \"tia\",\n\]"
        "spec.name = 1"
        "date = 2026-01-15"
        "name = \"a\"\nname = \"b\""
        "name = \"unterminated"
        "name = \"tab\\u0009\""
        "\[library\]\n\[library\]"
        "name = \"a\" b"
    } {
        lappend found [catch {toml_case $text}]
    }
    set found
} {1 1 1 1 1 1 1 1}

# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------

test crossings-3 {included corners come first and the run names follow the vars} {
    set config [crossings::configuration [file join $cases crossings] crossings.toml]
    list [dict keys [dict get $config corners]] [dict get $config benches] \
        [dict get $config sampled] [dict get $config laid_out] \
        [crossings::run_name $config tt] [dict get $config corners hot res]
} {{tt hot} {tia_ac chain_ac} offset {} cases-tt low}

test crossings-4 {a layout listed for tia is reported as its view} {
    set folder [case_copy]
    set channel [open [file join $folder base.toml] a]
    puts $channel "\n\[\[cell\]\]\nname   = \"tia\"\nlayout = \"build/layout/tia.mag\""
    close $channel
    set text [generate $folder]
    list [dict get [crossings::configuration $folder crossings.toml] laid_out] \
        [string match "*The runs simulate the extracted netlists of tia and the schematic netlists of the other blocks.*" $text]
} {tia 1}

test crossings-20 {a bench with no_corners is left out of the crossings} {
    set folder [case_copy]
    set channel [open [file join $folder base.toml] a]
    puts $channel "\n\[\[bench\]\]\nname       = \"logic\"\ncommand    = \"tclsh scripts/logic_bench.tcl\"\nno_corners = \"the model's own corner\""
    close $channel
    dict get [crossings::configuration $folder crossings.toml] benches
} {tia_ac chain_ac}

# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

test crossings-5 {a table line splits at its borders, keeping escaped bars} {
    crossings::cells {| Bit errors \| stretch | at most 0 | 0 |  | hot | 0 | 0 | met on the schematic (stretch) |}
} {{Bit errors \| stretch} {at most 0} 0 {} hot 0 0 {met on the schematic (stretch)}}

test crossings-6 {the case runs give the known table} {
    set folder [case_copy]
    string equal [generate $folder] [read_text [file join $cases crossings expected.md]]
} 1

test crossings-7 {a bench with no row is named in its corner's section} {
    set folder [case_copy]
    write_text [file join $folder runs cases-hot.sim.tia_ac spec table.md] $header
    set text [generate $folder]
    list [string match "*## 3 Corner hot*The tia_ac bench printed no row at this corner.*" $text] \
        [string match "*## 2 Corner tt*printed no row*## 3*" $text]
} {1 0}

# -----------------------------------------------------------------------------
# Missing and garbled runs
# -----------------------------------------------------------------------------

test crossings-8 {a garbled table fails} -body {
    set folder [case_copy]
    file copy -force [file join $cases crossings_table_garbled.md] \
        [file join $folder runs cases-hot.sim.chain_ac spec table.md]
    generate $folder
} -returnCodes error -match glob -result {*cases-hot.sim.chain_ac/spec/table.md line 3 is not a row of eight cells*}

test crossings-9 {a table without signoff's header fails} -body {
    set folder [case_copy]
    write_text [file join $folder runs cases-tt.sim.tia_ac spec table.md] \
        "| Row | Limit | Worst |\n|---|---|---|\n| a | b | c |\n"
    generate $folder
} -returnCodes error -match glob -result {*cases-tt.sim.tia_ac/spec/table.md does not start with signoff's table header}

test crossings-10 {a missing table fails} -body {
    set folder [case_copy]
    file delete [file join $folder runs cases-hot.sim.tia_ac spec table.md]
    generate $folder
} -returnCodes error -match glob -result {*cases-hot.sim.tia_ac/spec/table.md does not exist}

test crossings-11 {an empty table fails} -body {
    set folder [case_copy]
    write_text [file join $folder runs cases-hot.sim.tia_ac spec table.md] ""
    generate $folder
} -returnCodes error -match glob -result {*table.md is empty}

test crossings-12 {a missing run folder fails} -body {
    set folder [case_copy]
    file delete -force [file join $folder runs cases-hot.sim.chain_ac]
    generate $folder
} -returnCodes error -match glob -result {no run of chain_ac at hot: *cases-hot.sim.chain_ac/spec does not exist}

test crossings-13 {a table of another corner fails} -body {
    set folder [case_copy]
    file copy -force [file join $folder runs cases-tt.sim.tia_ac spec table.md] \
        [file join $folder runs cases-hot.sim.tia_ac spec table.md]
    generate $folder
} -returnCodes error -match glob -result {*line 3 is at tt, not at hot}

test crossings-14 {a chain_ac log without a stage gain fails} -body {
    set folder [case_copy]
    set log [file join $folder runs cases-tt.sim.chain_ac spec chain_ac tt_imean_200u run.log]
    write_text $log [regsub -line {^drv_gain.*$} [read_text $log] ""]
    generate $folder
} -returnCodes error -match glob -result {*tt_imean_200u/run.log prints no drv_gain}

test crossings-15 {a chain_ac run folder with no run fails} -body {
    set folder [case_copy]
    file delete -force {*}[glob [file join $folder runs cases-hot.sim.chain_ac spec chain_ac *]]
    generate $folder
} -returnCodes error -match glob -result {*cases-hot.sim.chain_ac/spec/chain_ac holds no run of chain_ac}

test crossings-16 {an unknown corner fails} -body {
    generate [case_copy] -corners tt,cold
} -returnCodes error -result {crossings.toml has no corner cold}

test crossings-17 {a failed run leaves the earlier file untouched and no partial one} {
    set folder [case_copy]
    write_text [file join $folder crossings.md] "earlier\n"
    file delete [file join $folder runs cases-hot.sim.tia_ac spec table.md]
    list [catch {generate $folder}] [read_text [file join $folder crossings.md]] \
        [glob -nocomplain -tails -directory $folder *partial*]
} [list 1 "earlier\n" {}]

test crossings-18 {the command line fails with a message} -body {
    set folder [case_copy]
    file delete -force [file join $folder runs cases-tt.sim.tia_ac]
    set failed [catch {exec [info nameofexecutable] $crossings_script -root $folder \
                           -config crossings.toml -runs runs -out crossings.md} message]
    list $failed [string match "crossings.tcl: no run of tia_ac at tt: *" $message] \
        [file exists [file join $folder crossings.md]]
} -result {1 1 0}

# -----------------------------------------------------------------------------
# Project
# -----------------------------------------------------------------------------

test crossings-19 {make crossings runs every corner and bench of the project's configuration} {
    set text [regsub -all {\\\n} [read_text [file join $root Makefile]] " "]
    regexp -line {^CROSSING_CORNERS\s*:=(.*)$} $text -> corners
    regexp -line {^CROSSING_BENCHES\s*:=(.*)$} $text -> benches
    set config [crossings::configuration $root benches/crossings.toml]
    list [string equal [lsort $corners] [lsort [dict keys [dict get $config corners]]]] \
        [string equal [lsort $benches] [lsort [dict get $config benches]]] \
        [llength $corners] [llength $benches]
} {1 1 13 17}

file delete -force [file join [tcltest::temporaryDirectory] crossings] \
    [file join [tcltest::temporaryDirectory] case.toml]

tcltest::cleanupTests
