# Runs every tcltest suite under tests/
package require tcltest 2.5

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
namespace eval ::all {}
set ::all::scratch [file join $root build tests.[pid]]
file delete -force $::all::scratch
file mkdir $::all::scratch

tcltest::configure -testdir $tests -tmpdir $::all::scratch -singleproc 1 {*}$argv

# In one process the counts add up over the files, and runAllTests calls the
# cleanup hook once per file and once at the end, before it clears them. The
# hook keeps the last totals and counts the files that got to their end, so a
# file that dies halfway still counts as a failure.
# The suites run in this interpreter, so the runner keeps its own state apart
namespace eval ::all {
    variable totals {0 0 0}
    variable finished 0
}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    variable skippedBecause
    set skipped 0
    foreach {reason count} [array get skippedBecause] {
        if {$reason ni {userSpecifiedSkip userSpecifiedNonMatch}} {
            incr skipped $count
        }
    }
    set ::all::totals [list $numTests(Passed) $numTests(Failed) $skipped]
    if {[file extension [info script]] eq ".test"} {
        incr ::all::finished
    }
}

set ::all::files [llength [tcltest::GetMatchingFiles]]
tcltest::runAllTests
file delete -force $::all::scratch

# A test skipped by a constraint did not run, so it counts as failed.
lassign $::all::totals passed failed skipped
incr failed [expr {$skipped + $::all::files - $::all::finished}]
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
