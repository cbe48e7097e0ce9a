# The mismatch bench: its words, figures and one sample against separate
# runs of each copy
package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
lappend auto_path [file join $root lib]
package require pumgy 0.1

namespace eval ::mismatch_test {
    variable design [pumgy::design::read [file join $::root design notch.tcl]]
    variable corners [pumgy::corners::read [file join $::root signoff notch.limits.toml]]
    variable cells [join [lmap cell {gm_unit cgyr_bank notch_core rail_regulator notch} {
        pumgy::read_file [file join $::root cells $cell.spice]
    }] \n]
    variable middle {5 5 8}
    variable lowest {1 1 0}
}

proc ::mismatch_test::results {fi ri ci fq rq cq} {
    variable middle
    variable lowest
    dict create i [dict create $middle [list $fi 5 $ci] $lowest [list 20e6 $ri 0.01]] \
        q [dict create $middle [list $fq 5 $cq] $lowest [list 20e6 $rq 0.01]]
}

test mismatch-1.1 {the words: full Gm at the middle Cgyr code, and the lowest word} -body {
    pumgy::mismatch::words [pumgy::design::notch $::mismatch_test::design]
} -result {{5 5 8} {1 1 0}}

test mismatch-1.2 {a word's block reads both copies} -body {
    set block [pumgy::mismatch::Block [pumgy::design::notch $::mismatch_test::design] {1 1 0} 1.2 1e6 9e6]
    list [llength [regexp -all -inline {meas ac f_[iq]_w1_1_0 when zi=0 rise=1} $block]] \
        [llength [regexp -all -inline {meas ac cm_[iq]_w1_1_0 find conversion at=f_[iq]_w1_1_0} $block]] \
        [regexp -inline {let ip = -i\(vpq\)} $block]
} -result {2 2 {{let ip = -i(vpq)}}}

test mismatch-2.1 {the I/Q difference in percent of the mean, both signs} -body {
    set up [pumgy::mismatch::figures [::mismatch_test::results 101e6 40 0.002 99e6 45 0.003] {5 5 8} {1 1 0}]
    set down [pumgy::mismatch::figures [::mismatch_test::results 99e6 40 0.002 101e6 45 0.003] {5 5 8} {1 1 0}]
    list [format %.6f [dict get [lindex $up 0] iq_spread_pct]] [format %.6f [dict get [lindex $down 0] iq_spread_pct]]
} -result {2.000000 -2.000000}

test mismatch-2.2 {the conversion of each copy in percent} -body {
    set figures [lindex [pumgy::mismatch::figures [::mismatch_test::results 101e6 40 0.002 99e6 45 0.003] {5 5 8} {1 1 0}] 0]
    list [dict get $figures dm_to_cm_pct] [dict get $figures dm_to_cm_q_pct]
} -result {0.2 0.3}

test mismatch-2.3 {the least Re Z of the two copies, unequal in both orders} -body {
    set one [pumgy::mismatch::figures [::mismatch_test::results 100e6 40 0.002 100e6 45 0.003] {5 5 8} {1 1 0}]
    set two [pumgy::mismatch::figures [::mismatch_test::results 100e6 45 0.002 100e6 40 0.003] {5 5 8} {1 1 0}]
    list [dict get [lindex $one 0] passive_ohm] [dict get [lindex $one 1] passive_ohm] \
        [dict get [lindex $two 0] passive_ohm] [dict get [lindex $two 1] passive_ohm]
} -result {40 {copy I at w1_1_0} 40 {copy Q at w1_1_0}}

test mismatch-2.4 {a copy without a result fails} -body {
    set results [::mismatch_test::results 100e6 40 0.002 100e6 45 0.003]
    dict unset results q {1 1 0}
    pumgy::mismatch::figures $results {5 5 8} {1 1 0}
} -returnCodes error -result {mismatch: no result for copy q at w1_1_0}

test mismatch-2.5 {a garbled or non-positive notch fails} -body {
    list [catch {pumgy::mismatch::figures [::mismatch_test::results 1OOe6 40 0.002 100e6 45 0.003] {5 5 8} {1 1 0}} one] $one \
        [catch {pumgy::mismatch::figures [::mismatch_test::results 0 40 0.002 100e6 45 0.003] {5 5 8} {1 1 0}} two] $two
} -result {1 {mismatch: copy i at w5_5_8: "1OOe6" is not a number} 1 {mismatch: notch frequencies 0 and 100e6 Hz are not both positive}}

test mismatch-2.6 {nan in a result fails} -body {
    pumgy::mismatch::figures [::mismatch_test::results 100e6 nan 0.002 100e6 45 0.003] {5 5 8} {1 1 0}
} -returnCodes error -result {mismatch: copy i at w1_1_0: "nan" is not a number}

# One sample at tt_27, and the same netlist and seed with the port of one
# copy at a time driven by a current, as the rgyr bench drives it, so that
# the voltage drive, the admittance's notch and the I/Q arithmetic are
# checked against the impedance's notch of each copy alone
proc ::mismatch_test::sample {seed} {
    variable design
    variable corners
    variable cells
    variable samples
    if {![info exists samples($seed)]} {
        set models [pumgy::spice::models [pumgy::corners::find $corners tt_27] $seed]
        set samples($seed) [pumgy::mismatch::run $design $models $cells 1.2 tt_27 [makeDirectory sample_$seed]]
    }
    set samples($seed)
}

proc ::mismatch_test::alone {seed copy} {
    variable design
    variable corners
    variable cells
    set models [pumgy::spice::models [pumgy::corners::find $corners tt_27] $seed]
    set dir [makeDirectory alone_${seed}_$copy]
    set notch [pumgy::design::notch $design]
    set word {5 5 8}
    set f3 [dict get [pumgy::notch::predict $design tt_27 $word] eq3]
    set text [pumgy::read_file [file join $::root benches notch_mismatch.sp]]
    # the other copy's port is held at 0 V, and this one is driven by 1 A
    set other [expr {$copy eq "i" ? "q" : "i"}]
    set text [regsub -line "^vp$copy .*$" $text "ip$copy n$copy p$copy dc 0 ac 1\nrp$copy p$copy 0 1g"]
    set text [regsub -line "^vn$copy .*$" $text "rn$copy n$copy 0 1g"]
    set text [regsub -line "^vp$other .*$" $text "vp$other p$other 0 0"]
    set text [regsub -line "^vn$other .*$" $text "vn$other n$other 0 0"]
    set rail [dict get $design regulation vddg_v tt_27]
    set setpoint [expr {$rail * [pumgy::regulator::Divider $design]}]
    set nodesets [format ".nodeset v(vddgi)=%.4f v(vddgq)=%.4f v(xi.xreg.vset)=%.4f" $rail $rail $setpoint]
    set block [join [list [pumgy::notch::Alters $notch $word 1.2] \
        [format "ac dec %d %.6g %.6g" $::pumgy::notch::points [expr {$f3 / 3}] [expr {$f3 * 3}]] \
        "let zi = imag(v(p$copy) - v(n$copy))" "meas ac f_alone when zi=0 rise=1"] \n]
    set text [pumgy::spice::fill $text [dict create MODELS $models CELLS $cells SUPPLY 1.2 \
        PINS [join [pumgy::words::pins $notch]] SOURCES [pumgy::notch::Sources $notch] \
        STRAP [pumgy::regulator::strap $design vddgi vddgq] TWIN "* no twin" NODESETS $nodesets BLOCKS $block]]
    set deck [pumgy::write_file [file join $dir alone.sp] $text]
    dict get [pumgy::spice::run $deck $dir f_alone] f_alone
}

test mismatch-1.3 {the sample starts from the predicted rail on both pins, the leader's set point and the follower shut down} -body {
    set nodesets [split [pumgy::mismatch::Nodesets $::mismatch_test::design tt_27 1.2] \n]
    set rail [format %.4f [dict get $::mismatch_test::design regulation vddg_v tt_27]]
    list [expr {".nodeset v(vddgi)=$rail" in $nodesets}] [expr {".nodeset v(vddgq)=$rail" in $nodesets}] \
        [llength [lsearch -all $nodesets {*xi.xreg.vset*}]] [llength [lsearch -all $nodesets {*xq.xreg.vset)=0.0000}]] \
        [llength [lsearch -all $nodesets {*xq.xreg.pg)=1.2000}]] [llength [lsearch -all $nodesets {*x[iq].xcore.[pg][pn])=*}]]
} -result {1 1 1 1 1 8}

test mismatch-1.4 {the bench's deck joins the leader and the follower by the strap} -body {
    set text [pumgy::read_file [file join $::root benches notch_mismatch.sp]]
    list [regexp -line {^xi pi ni \{\{PINS\}\} vss vddgi vdd vss notch$} $text] \
        [regexp -line {^xq pq nq \{\{PINS\}\} vdd vddgq vdd vss notch$} $text] \
        [pumgy::regulator::strap $::mismatch_test::design vddgi vddgq]
} -result {1 1 {rstrap vddgi vddgq sky130_fd_pr__res_generic_m5 w=50 l=50}}

test mismatch-3.1 {one sample's notches and I/Q difference against each copy driven alone, tt_27} -body {
    set seed 3
    lassign [::mismatch_test::sample $seed] figures notes results
    set fi [lindex [dict get $results i {5 5 8}] 0]
    set fq [lindex [dict get $results q {5 5 8}] 0]
    set ai [::mismatch_test::alone $seed i]
    set aq [::mismatch_test::alone $seed q]
    set spread [expr {200 * ($ai - $aq) / ($ai + $aq)}]
    list [expr {abs($fi / $ai - 1) < 1e-4}] [expr {abs($fq / $aq - 1) < 1e-4}] \
        [expr {abs([dict get $figures iq_spread_pct] - $spread) < 0.01}] [expr {abs($fi / $fq - 1) > 1e-3}]
} -result {1 1 1 1}

# The sample's start: the nominal pair's operating point, one .nodeset line
# per net of the pair, written in the same ngspice start
test mismatch-3.2 {the nominal operating point gives every net of the pair a number, the rail near its prediction} -body {
    ::mismatch_test::sample 3
    set lines [lrange [split [string trim [pumgy::read_file [file join [temporaryDirectory] sample_3 sample nodesets.inc]]] \n] 1 end]
    set nets [concat vddgi vddgq [pumgy::spice::inner_nets $::mismatch_test::cells {{xi notch} {xq notch}}]]
    set values [dict create]
    foreach line $lines {
        if {![regexp {^\.nodeset v\(([^)]+)\)=(\S+)$} $line -> net value] || ![regexp $::pumgy::spice::number $value]} {
            error "line \"$line\""
        }
        dict set values $net $value
    }
    set rail [dict get $::mismatch_test::design regulation vddg_v tt_27]
    list [expr {[dict keys $values] eq $nets}] [expr {abs([dict get $values vddgi] - $rail) < 0.01}] \
        [expr {[dict get $values xq.xreg.pg] > 1.19}]
} -result {1 1 1}

# The strap's figure against the kit's sheet resistance by hand: the met5
# model's rsh is 27.5 mohm at the nominal resistor corner and 32 mohm at the
# high one, with tc1 3.5e-3 /K and tc2 -7.5e-7 /K2 about 27 C (ngspice
# takes its own tnom, and drops the model's tref); one square of 50 by 50 um
test mismatch-4.1 {the strap's resistance in a sample at tt_27 is 27.5 mohm within 1 %} -body {
    lassign [::mismatch_test::sample 3] figures
    set strap [dict get $figures strap_mohm]
    if {abs($strap / 27.5 - 1) > 0.01} {
        error "strap $strap mohm"
    }
    return ok
} -result ok

test mismatch-4.2 {the strap at ss_85 is 32 mohm times its temperature factor within 1 %} -body {
    set design $::mismatch_test::design
    set corner [pumgy::corners::find $::mismatch_test::corners ss_85]
    set deck [join [list "* the strap alone at ss_85" [pumgy::spice::models $corner] \
        "vtwin twin 0 dc 0 ac 1" [regsub {^rstrap } [pumgy::regulator::strap $design twin 0] {rtwin }] \
        .control "ac dec 2 1k 10k" {let strap_ohm = -1 / real(i(vtwin)[0])} {print strap_ohm} .endc .end] \n]
    set folder [makeDirectory strap_ss_85]
    set values [pumgy::spice::run [pumgy::write_file [file join $folder strap.sp] $deck] $folder strap_ohm]
    set hot [expr {85 - 27}]
    set expected [expr {0.032 * (1 + 3.5e-3 * $hot - 7.5e-7 * $hot ** 2)}]
    set ratio [expr {[dict get $values strap_ohm] / $expected}]
    if {abs($ratio - 1) > 0.01} {
        error "strap [dict get $values strap_ohm] ohm against [format %.5f $expected] ohm by hand"
    }
    expr {[dict get $values strap_ohm] <= $pumgy::regulator::strap_max}
} -result 1

cleanupTests
