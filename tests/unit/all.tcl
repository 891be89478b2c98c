# -----------------------------------------------------------------------------
# all.tcl   Runs every unit test file in one interpreter
# -----------------------------------------------------------------------------

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]

# Scratch files go to a fresh folder in the system temporary directory
close [file tempfile probe]
set scratch [file join [file dirname $probe] krait-unit-[pid]]
file delete $probe
file mkdir $scratch

tcltest::configure -testdir $here -tmpdir $scratch -singleproc 1

# Counts are collected over all files and printed once at the end, as
# tcltest::runAllTests does in single-process mode.
set tcltest::testSingleFile false
set file_errors 0
foreach test_file [lsort [glob -directory $here *.test]] {
    puts [file tail $test_file]
    incr tcltest::numTestFiles
    if {[catch {uplevel #0 [list source -encoding utf-8 $test_file]} message]} {
        puts "Test file error in [file tail $test_file]: $message"
        incr file_errors
    }
}

set passed $tcltest::numTests(Passed)
set failed [expr {$tcltest::numTests(Failed) + $file_errors}]
tcltest::cleanupTests 1
file delete -force $scratch

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
