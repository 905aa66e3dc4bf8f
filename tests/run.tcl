#!/usr/bin/env tclsh
# ============================================================================
# run.tcl  runs every Tcl test file and prints the totals
# ============================================================================

package require tcltest
namespace import ::tcltest::*
configure -verbose {error} -singleproc 1

set folder [file dirname [file normalize [info script]]]
set files [lsort [glob -directory $folder *.test]]
if {[llength $argv] > 0} {
    set files $argv
}
foreach path $files {
    source $path
}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
set total $::tcltest::numTests(Total)
cleanupTests
if {$total == 0} {
    puts "tests: no test ran"
    exit 1
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $skipped > 0}]
