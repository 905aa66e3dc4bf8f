#!/usr/bin/env tclsh
# ============================================================================
# run.tcl  runs every Tcl test file and prints the totals
# ============================================================================

package require tcltest
namespace import ::tcltest::*
configure -verbose {error} -singleproc 1

# scratch files of the tests, outside the repository
set scratch_root [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch_root [file join $scratch_root asdm-tests-[pid]]
file mkdir $scratch_root
configure -tmpdir $scratch_root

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
file delete -force $scratch_root
if {$total == 0} {
    puts "tests: no test ran"
    exit 1
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $skipped > 0}]
