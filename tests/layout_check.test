# Layout check of gm_unit: guard rings, end dummies and common centroids
package require tcltest 2.5
namespace import ::tcltest::*
package require json

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set python [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "python3"}]
set checker [file join $root layout check_layout.py]
set mutator [file join $tests mutate_layout.py]

proc scratch {} {
    set folder [file join [temporaryDirectory] layout_check]
    file mkdir $folder
    return $folder
}

# The built layout is copied once, so that a rebuild while the tests run
# can't mix a GDS with the description of another version.
proc built {} {
    set folder [file join [scratch] built]
    if {![file exists [file join $folder gm_unit.layout.json]]} {
        foreach name {gm_unit.gds gm_unit.layout.json} {
            if {![file isfile [file join $::root build gds $name]]} {
                error "build/gds/$name is missing, run make layout first"
            }
        }
        file mkdir $folder
        foreach name {gm_unit.gds gm_unit.layout.json} {
            file copy -force [file join $::root build gds $name] $folder
        }
    }
    return $folder
}

proc built_gds {} {
    file join [built] gm_unit.gds
}

proc built_description {} {
    file join [built] gm_unit.layout.json
}

proc description {} {
    set channel [open [built_description]]
    set text [read $channel]
    close $channel
    json::json2dict $text
}

# Writes a faulty copy of the built layout into its own folder and returns the folder
proc mutate {name mode args} {
    set folder [file join [scratch] $name]
    file delete -force $folder
    exec $::python $::mutator $mode [built_gds] [built_description] $folder {*}$args 2>@1
    if {![file exists [file join $folder gm_unit.gds]]} {
        file copy [built_gds] $folder
    }
    return $folder
}

# One more change to a faulty copy, written over it
proc mutate_again {folder mode args} {
    set gds [file join $folder gm_unit.gds]
    set description [file join $folder gm_unit.layout.json]
    exec $::python $::mutator $mode $gds $description $folder {*}$args 2>@1
    return $folder
}

# Exit status and output of one run
proc run_with {command} {
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status $code
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status $output
}

proc check {gds description} {
    run_with [list $::python $::checker $gds $description]
}

proc check_folder {folder} {
    check [file join $folder gm_unit.gds] [file join $folder gm_unit.layout.json]
}

# Exit status, finding lines and the closing line
proc verdict {result} {
    lassign $result status output
    set lines [split [string trim $output] \n]
    list $status [lrange $lines 0 end-1] [lindex $lines end]
}

# Exit status and the distance of the one centroid finding, or clean
proc centroid_verdict {result} {
    lassign $result status output
    if {[regexp {centroid: \S+ and \S+ differ by ([0-9.]+) um} $output -> distance]} {
        return [list $status $distance]
    }
    list $status [expr {[string match "*layout check: clean" $output] ? "clean" : $output}]
}

proc tolerance {} {
    dict get [description] centroid_tolerance_um
}

# Move of one half of inv2.n that puts the centroids one grid step (0.005 um)
# past or inside the tolerance; a half moved by d moves the device by d/2.
proc half_move {side} {
    set step [expr {$side eq "past" ? 0.005 : -0.005}]
    format %.3f [expr {2 * ([tolerance] + $step)}]
}

# clean layout
test layout_check-1.1 {the built gm_unit is clean} -body {
    check [built_gds] [built_description]
} -result {0 {layout check: clean}}

test layout_check-1.2 {the same run through klayout -b -r} -body {
    if {[auto_execok klayout] eq ""} {
        error "klayout is not on PATH"
    }
    run_with [list klayout -b -r $checker -rd gds=[built_gds] -rd description=[built_description]]
} -result {0 {layout check: clean}}

# guard rings
test layout_check-2.1 {a gap in one side of the p-tap ring} -body {
    verdict [check_folder [mutate open_ring open-ring ptap]]
} -match glob -result {1 {{gm_unit: guard ring: no closed ptap ring around * (the ptap around them is open)}} {layout check: 1 finding}}

test layout_check-2.2 {p implant on the n-tap ring} -body {
    verdict [check_folder [mutate swapped_implant swap-implant ntap]]
} -match glob -result {1 {{gm_unit: guard ring: no closed ntap ring around * (their closed tap ring is p+ tap in nwell, not ntap)}} {layout check: 1 finding}}

test layout_check-2.3 {no tap at all} -body {
    verdict [check_folder [mutate no_tap drop-layer 65 44]]
} -match glob -result {1 {{gm_unit: guard ring: no closed ptap ring around * (no ptap surrounds them)} {gm_unit: guard ring: no closed ntap ring around * (no ntap surrounds them)}} {layout check: 2 findings}}

test layout_check-2.4 {the klayout -b -r run fails on an open ring as well} -body {
    set folder [mutate open_ring_klayout open-ring ptap]
    lindex [run_with [list klayout -b -r $checker -rd gds=[file join $folder gm_unit.gds] \
        -rd description=[file join $folder gm_unit.layout.json]]] 0
} -result 1

test layout_check-2.5 {the p-tap ring deleted} -body {
    verdict [check_folder [mutate no_ptap_ring drop-ring ptap]]
} -match glob -result {1 {{gm_unit: guard ring: no closed ptap ring around dummy1.n, * (no ptap surrounds them)}} {layout check: 1 finding}}

# An empty description used to pass this layout as clean
test layout_check-2.6 {the p-tap ring deleted and the description emptied of rings and pairs} -body {
    set folder [mutate no_ptap_ring_empty drop-ring ptap]
    mutate_again $folder empty-key rings
    mutate_again $folder empty-key pairs
    check_folder $folder
} -result {2 {layout check: description: 'pairs' is empty, so no centroid would be checked}}

# dummies
test layout_check-3.1 {the first dummy of the nMOS row without its gates} -body {
    set row [lindex [dict get [description] rows] 0]
    set first [lindex [dict get $row segments] 0]
    if {![dict get $first dummy]} {
        error "row [dict get $row name] does not start with a dummy in the built description"
    }
    set device [dict get $first device]
    set result [verdict [check_folder [mutate no_dummy drop-gates $device]]]
    expr {$result eq [list 1 [list "gm_unit: dummy: segment 1 of row [dict get $row name] ($device) holds no gate"] \
        {layout check: 1 finding}] ? "dummy finding" : $result}
} -result {dummy finding}

# centroids
test layout_check-4.1 {inv2.n moved one grid step past the tolerance} -body {
    set moved [mutate centroid_past shift inv2.n 1 [half_move past]]
    set line [format "gm_unit: centroid: inv1.n and inv2.n differ by %.3f um, more than %.3f um" \
        [expr {[tolerance] + 0.005}] [tolerance]]
    set result [verdict [check_folder $moved]]
    expr {$result eq [list 1 [list $line] {layout check: 1 finding}] ? "centroid finding" : $result}
} -result {centroid finding}

test layout_check-4.2 {inv2.n moved one grid step inside the tolerance} -body {
    centroid_verdict [check_folder [mutate centroid_inside shift inv2.n 1 [half_move inside]]]
} -result {0 clean}

test layout_check-4.3 {a move to the left counts as much as one to the right} -body {
    set moved [mutate centroid_left shift inv2.n 1 -[half_move past]]
    set result [centroid_verdict [check_folder $moved]]
    expr {$result eq [list 1 [format %.3f [expr {[tolerance] + 0.005}]]] ? "same distance" : $result}
} -result {same distance}

test layout_check-4.4 {either order of the pairs gives the same verdict} -body {
    set reversed [file join [mutate reversed reverse-pairs] gm_unit.layout.json]
    set result {}
    foreach name {centroid_past centroid_inside} side {past inside} {
        set moved [mutate $name shift inv2.n 1 [half_move $side]]
        set forward [centroid_verdict [check_folder $moved]]
        set backward [centroid_verdict [check [file join $moved gm_unit.gds] $reversed]]
        lappend result [expr {$forward eq $backward ? [lindex $forward 0] : "$forward against $backward"}]
    }
    set result
} -result {1 0}

# input that can't be used
test layout_check-5.1 {missing GDS} -body {
    check [file join [scratch] absent.gds] [built_description]
} -match glob -result {2 {layout check: GDS *absent.gds does not exist}}

test layout_check-5.2 {missing description} -body {
    check [built_gds] [file join [scratch] absent.json]
} -match glob -result {2 {layout check: description *absent.json does not exist}}

test layout_check-5.3 {garbled description} -body {
    set path [makeFile "rows: not JSON \{" garbled.json [scratch]]
    check [built_gds] $path
} -match glob -result {2 {layout check: description *garbled.json is not readable JSON: *}}

test layout_check-5.4 {description without rows} -body {
    check_folder [mutate no_rows drop-key rows]
} -result {2 {layout check: description: the description has no 'rows'}}

test layout_check-5.5 {pair naming a device no row holds} -body {
    check_folder [mutate unknown_pair add-pair inv1.n nokit.n]
} -match glob -result {2 {layout check: description: pair * names nokit.n, which no row holds}}

test layout_check-5.6 {GDS without poly has no gates} -body {
    check_folder [mutate no_poly drop-layer 66 20]
} -match glob -result {2 {layout check: GDS * has no gates (poly over diff) in gm_unit}}

test layout_check-5.7 {file that isn't a GDS} -body {
    set path [makeFile "not a stream" garbled.gds [scratch]]
    lindex [check $path [built_description]] 0
} -result 2

test layout_check-5.8 {description with no rings} -body {
    check_folder [mutate empty_rings empty-key rings]
} -result {2 {layout check: description: 'rings' is empty, so no guard ring would be checked}}

test layout_check-5.9 {description with no pairs} -body {
    check_folder [mutate empty_pairs empty-key pairs]
} -result {2 {layout check: description: 'pairs' is empty, so no centroid would be checked}}

test layout_check-5.10 {one pair is enough} -body {
    check_folder [mutate one_pair keep-first pairs 1]
} -result {0 {layout check: clean}}

test layout_check-5.11 {description without rings} -body {
    check_folder [mutate no_rings drop-key rings]
} -result {2 {layout check: description: the description has no 'rings'}}

test layout_check-5.12 {the first dummy of the nMOS row in no ring} -body {
    set row [lindex [dict get [description] rows] 0]
    set device [dict get [lindex [dict get $row segments] 0] device]
    set result [check_folder [mutate unringed_dummy drop-ring-device $device]]
    expr {$result eq [list 2 "layout check: description: $device of row [dict get $row name] is in no ring's device list"] \
        ? "refused" : $result}
} -result {refused}

test layout_check-5.13 {a pMOS device in no ring} -body {
    check_folder [mutate unringed_device drop-ring-device inv2.p]
} -result {2 {layout check: description: inv2.p of row pmos is in no ring's device list}}

# The copies hold GDS, which must not stay behind in a source folder
file delete -force [file join [temporaryDirectory] layout_check]
cleanupTests
