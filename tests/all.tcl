# Runs every tcltest suite under tests/
package require tcltest 2.5

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set scratch [file join $root build tests.[pid]]
file delete -force $scratch
file mkdir $scratch

tcltest::configure -testdir $tests -tmpdir $scratch -singleproc 1 {*}$argv

# In one process the counts add up over the files, and runAllTests calls the
# cleanup hook once per file and once at the end, before it clears them. The
# hook keeps the last totals and counts the files that got to their end, so a
# file that dies halfway still counts as a failure.
set totals {0 0 0}
set finished 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    variable skippedBecause
    set skipped 0
    foreach {reason count} [array get skippedBecause] {
        if {$reason ni {userSpecifiedSkip userSpecifiedNonMatch}} {
            incr skipped $count
        }
    }
    set ::totals [list $numTests(Passed) $numTests(Failed) $skipped]
    if {[file extension [info script]] eq ".test"} {
        incr ::finished
    }
}

set files [llength [tcltest::GetMatchingFiles]]
tcltest::runAllTests
file delete -force $scratch

# A test skipped by a constraint did not run, so it counts as failed.
lassign $totals passed failed skipped
incr failed [expr {$skipped + $files - $finished}]
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
