# -----------------------------------------------------------------------------
# curves.test   Curve data files and the gnuplot frequency curves
# -----------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::test

set root [file normalize [file join [file dirname [info script]] .. ..]]
set curves_script [file join $root scripts curves.tcl]
set curve_cases [file join $root tests cases curves]
set good_run [file join $curve_cases tt_imean_10u]
source $curves_script

proc scratch_folder {name} {
    set folder [file join [tcltest::temporaryDirectory] curves $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc png_size {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    binary scan $data @16II width height
    return [list [string range $data 0 7] $width $height [string range $data end-7 end-4]]
}

# Stand-in for gnuplot that fails as gnuplot does when it runs out of memory
set failing_stub [file join [tcltest::temporaryDirectory] curves_gnuplot_stub.tcl]
set channel [open $failing_stub w]
puts $channel {puts stderr "stub: out of memory"; exit 1}
close $channel

# -----------------------------------------------------------------------------
# Data files
# -----------------------------------------------------------------------------

test curves-1 {a response file reads into its two columns} {
    set columns [curves::read_data [file join $good_run chain_response.txt] {frequency chain}]
    list [dict keys $columns] [llength [dict get $columns frequency]] \
        [lindex [dict get $columns frequency] 0] [lindex [dict get $columns chain] 0]
} {{frequency chain} 14 10000000.0 79080.08768}

test curves-2 {a run folder without its data file fails} -body {
    curves::plot response [file join [scratch_folder missing] out.png] "test case" \
        [scratch_folder missing]
} -returnCodes error -match glob -result {*missing/chain_response.txt does not exist}

test curves-3 {a garbled line fails with its number} -body {
    curves::read_data [file join $curve_cases chain_garbled.txt] {frequency chain}
} -returnCodes error -match glob -result {*chain_garbled.txt line 8 is not 2 numbers: 3.1656885093e+08*}

test curves-4 {a file of other columns fails on its header} -body {
    curves::read_data [file join $curve_cases chain_header.txt] {frequency chain}
} -returnCodes error -match glob -result {*line 1 is not the header "frequency chain"*}

# -----------------------------------------------------------------------------
# Key values
# -----------------------------------------------------------------------------

test curves-5 {a single pole at 1 GHz gives its corner, a flat sweep none} {
    set frequencies {}
    set pole {}
    set flat {}
    for {set point 0} {$point <= 300} {incr point} {
        set frequency [expr {1e7 * 10 ** ($point / 100.0)}]
        lappend frequencies $frequency
        lappend pole [expr {1e5 / sqrt(1 + ($frequency / 1e9) ** 2)}]
        lappend flat 1e5
    }
    lassign [curves::bandwidth $frequencies $pole] reference corner
    list [expr {abs($reference / 1e5 - 1) < 0.01}] [expr {abs($corner / 1e9 - 1) < 0.01}] \
        [lindex [curves::bandwidth $frequencies $flat] 1]
} {1 1 {}}

test curves-6 {the legend names the mean photocurrent of a run folder} {
    list [curves::label $good_run] [curves::label build/plots/psr/spec/psr/tt_imean_200u] \
        [curves::label [file join $curve_cases chain_garbled.txt]]
} [list "10 \u00b5A mean" "200 \u00b5A mean" curves]

# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

test curves-7 {each kind draws a complete PNG of the stated size and leaves no scratch file} {
    set folder [scratch_folder draw]
    set result {}
    foreach kind {response noise rejection} {
        set logs [curves::plot $kind [file join $folder $kind.png] "Drawn by a unit test" $good_run]
        lappend result [llength $logs] {*}[png_size [file join $folder $kind.png]]
    }
    lappend result [lsort [glob -tails -directory $folder *]]
} [list 1 "\x89PNG\r\n\x1a\n" 680 440 IEND 1 "\x89PNG\r\n\x1a\n" 680 440 IEND \
       1 "\x89PNG\r\n\x1a\n" 680 440 IEND {noise.png rejection.png response.png}]

test curves-8 {a failing gnuplot leaves no PNG, whole or partial} -body {
    set folder [scratch_folder failing]
    set eyeplot::gnuplot [list [info nameofexecutable] $failing_stub]
    set failed [catch {curves::plot noise [file join $folder noise.png] "test case" $good_run} message]
    list $failed [string match "*out of memory*" $message] [glob -nocomplain -directory $folder *]
} -cleanup {
    set eyeplot::gnuplot gnuplot
} -result {1 1 {}}

test curves-9 {an unknown kind fails before anything is read} -body {
    curves::plot bode [file join [scratch_folder kind] out.png] "test case" $good_run
} -returnCodes error -result {unknown curve kind "bode", not one of response noise rejection}

file delete -force [file join [tcltest::temporaryDirectory] curves] $failing_stub

tcltest::cleanupTests
