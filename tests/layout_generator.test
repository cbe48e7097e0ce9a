# gm_unit layout generator on design files other than the project's
package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set python [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "python3"}]

# Draws the layout of a test design in its own folder; returns the GDS path
proc draw {design} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set folder [file join [temporaryDirectory] generator [file rootname [file tail $design]]]
    file delete -force $folder
    file mkdir $folder
    set gds [file join $folder gm_unit.gds]
    set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set env_design [list PUMGY_DESIGN=[file join $::tests cases $design] PUMGY_GDS=$gds]
    set log [file join $folder magic.log]
    if {[catch {exec env {*}$env_design magic -dnull -noconsole -rcfile $magicrc \
            [file join $::root layout gm_unit.tcl] </dev/null >$log 2>@1}]} {
        set channel [open $log]
        set text [read $channel]
        close $channel
        error "magic failed: $text"
    }
    return $gds
}

proc check {gds} {
    set description [file rootname $gds].layout.json
    catch {exec $::python [file join $::root layout check_layout.py] $gds $description 2>@1} output
    split [string trim $output] \n
}

proc labels {gds} {
    set script {import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
names = set()
for index in layout.layer_indexes():
    for shape in top.shapes(index).each(db.Shapes.STexts):
        names.add(shape.text.string)
print(" ".join(sorted(names)))}
    exec $::python -c $script $gds
}

test generator-1.1 {narrow fingers, odd switch counts and a minimum-width load keep the layout check clean} -body {
    check [draw variant_design.tcl]
} -result {{layout check: clean}}

# The rows align their devices at the gate side, so a pair of unequal widths
# can't share a centroid in y; the layout check must say so for all six pairs.
test generator-1.2 {unequal pair members draw, and every pair is reported off centroid} -body {
    set lines [check [draw known_design.tcl]]
    list [llength [lsearch -all $lines "gm_unit: centroid: *"]] [lsearch -inline $lines "layout check: *"]
} -result {6 {layout check: 6 findings}}

test generator-1.3 {every port and inner rail is labelled in the top cell} -body {
    labels [draw variant_design.tcl]
} -result {en enb inn inp outn outp vbot vddg vss vtop}

test generator-2.1 {a design file under the minimum length draws nothing} -body {
    list [catch {draw short_length.tcl} message] \
        [file exists [file join [temporaryDirectory] generator short_length gm_unit.gds]] \
        [string match "*l 0.3 um is under the project's minimum*" $message]
} -result {1 0 1}

file delete -force [file join [temporaryDirectory] generator]
cleanupTests
