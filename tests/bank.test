# cgyr_bank bits 0 and 2 held on and off, against the switch alone and the bench's operating point
package require tcltest 2.5
namespace import ::tcltest::*

# The suites share one interpreter, so this file keeps its own state apart.
namespace eval ::bank {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell [file join $root cells cgyr_bank.spice]
    variable template [file join $root benches bank_switch.sp]
    variable limits [file join $root signoff notch.limits.toml]
    variable bits {0 2}
    variable frequency 50e6
    variable outcomes
    array set outcomes {}
}
lappend auto_path [file join $::bank::root lib]
package require pumgy 0.1

# figures of the bench and of the switches alone
proc ::bank::bench_figures {} {
    variable bits
    set names {}
    foreach bit $bits {
        lappend names switch${bit}_vds
        foreach name {cdd css cds csd capbd capbs cgdo cgso} {
            lappend names switch${bit}_${name}_ff
        }
        foreach side {a b} {
            lappend names pulldown_$side${bit}_vds
            foreach name {cdd css capbd cgdo} {
                lappend names pulldown_$side${bit}_${name}_ff
            }
        }
        lappend names capacitor_gp${bit}_ff capacitor_gn${bit}_ff a${bit}_ff switch${bit}_ohm
    }
    return $names
}

proc ::bank::switch_figures {} {
    variable bits
    lmap bit $bits {string cat switch $bit _ohm}
}

# Each corner runs once, and every test that needs it gets the same outcome.
proc ::bank::once {key command} {
    variable outcomes
    if {![info exists outcomes($key)]} {
        set code [catch {namespace eval ::bank $command} result]
        set outcomes($key) [list $code $result]
    }
    lassign $outcomes($key) code result
    return -code $code $result
}

proc ::bank::corner {name} {
    variable limits
    ::pumgy::corners::find [::pumgy::corners::read $limits] $name
}

# the line of a device of the cell, as a list
proc ::bank::device {name} {
    variable cell
    foreach line [split [::pumgy::read_file $cell] \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return -code error "cells/cgyr_bank.spice has no device $name"
}

# a parameter of a device line, name=value
proc ::bank::parameter {line name} {
    foreach field $line {
        if {[regexp {^([a-z]+)=(.+)$} $field -> key value] && $key eq $name} {
            return $value
        }
    }
    return -code error "[lindex $line 0] has no $name"
}

proc ::bank::bench_deck {corner {cell ""}} {
    variable template
    variable frequency
    if {$cell eq ""} {
        set cell $::bank::cell
    }
    set count [llength [dict get [::pumgy::design::read [file join $::bank::root design notch.tcl]] notch cgyr bits]]
    set gates {}
    set sources {}
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend gates cg_$bit
        lappend sources "vgate$bit cg_$bit 0 0"
    }
    ::pumgy::spice::fill [::pumgy::read_file $template] [list \
        MODELS [::pumgy::spice::models $corner] VDD [dict get $corner vdd] \
        CELL $cell FREQUENCY $frequency GATES [join $gates] GATE_SOURCES [join $sources \n]]
}

# Each switch of the bench alone, fully on with its source and bulk at 0 V
# and 1 mV on its drain
proc ::bank::switches_deck {corner} {
    variable bits
    set lines [list "* cgyr_bank switches alone, on with 1 mV across each" [::pumgy::spice::models $corner]]
    lappend lines "vgate gate 0 [dict get $corner vdd]"
    foreach bit $bits {
        lappend lines "xswitch$bit drain$bit gate 0 0 [lrange [device xs$bit] 5 end]" "vdrain$bit drain$bit 0 1m"
    }
    lappend lines .control "set num_threads=1" op
    foreach bit $bits {
        lappend lines "let switch${bit}_ohm = -1m/i(vdrain$bit)"
    }
    lappend lines "print [switch_figures]" .endc .end
    return "[join $lines \n]\n"
}

# writes a deck into a fresh folder of its own and returns a run of it
proc ::bank::prepare {folder text names} {
    ::tcltest::removeDirectory $folder
    set path [::pumgy::write_file [file join [::tcltest::makeDirectory $folder] $folder.sp] $text]
    list $path [file join [file dirname $path] run] $names
}

# the bench and the switches alone at a corner, side by side
proc ::bank::runs {name} {
    once [list runs $name] [list Runs $name]
}

proc ::bank::Runs {name} {
    set corner [corner $name]
    set runs [list \
        [prepare bank_bench_$name [bench_deck $corner] [bench_figures]] \
        [prepare bank_switches_$name [switches_deck $corner] [switch_figures]]]
    lassign [::pumgy::spice::run_all 2 $runs] bench switches
    dict create bench $bench switches $switches
}

proc ::bank::value {figures name} {
    if {![dict exists $figures $name]} {
        return -code error "no value for $name"
    }
    dict get $figures $name
}

# "within" when value is inside tolerance (a fraction) of reference
proc ::bank::compare {value reference tolerance} {
    set apart [expr {abs($value / $reference - 1)}]
    if {$apart <= $tolerance} {
        return within
    }
    format "%g against %g, %.2f %% apart (limit %g %%)" $value $reference \
        [expr {100 * $apart}] [expr {100 * $tolerance}]
}

# The switch's own capacitances on a<bit> and b<bit> and its couplings
# between them (a to b, then b to a) in fF. ngspice loads the drain of a
# BSIM4 device with cdd + capbd + cgdo and the source with css + capbs + cgso,
# and couples them with cds and csd. When vds < 0 the model runs with drain
# and source swapped, so cdd trades places with css and cds with csd. The
# kit's models give very different cdd and css at vds = 0, and the sign of vds
# in the bench comes down to a residue near 1e-19 V, so we follow whichever
# sign the bench printed.
proc ::bank::switch_capacitances {figures bit} {
    set device switch$bit
    lassign {cdd css cds csd} drain source forward backward
    if {[value $figures ${device}_vds] < 0} {
        lassign {css cdd csd cds} drain source forward backward
    }
    list [expr {[value $figures ${device}_${drain}_ff] + [value $figures ${device}_capbd_ff]
            + [value $figures ${device}_cgdo_ff]}] \
        [expr {[value $figures ${device}_${source}_ff] + [value $figures ${device}_capbs_ff]
            + [value $figures ${device}_cgso_ff]}] \
        [value $figures ${device}_${forward}_ff] [value $figures ${device}_${backward}_ff]
}

# a pull-down's drain capacitance in fF, with its other terminals at ground
proc ::bank::pulldown_capacitance {figures side bit} {
    set device pulldown_$side$bit
    set intrinsic [expr {[value $figures ${device}_vds] < 0 ? "css" : "cdd"}]
    expr {[value $figures ${device}_${intrinsic}_ff] + [value $figures ${device}_capbd_ff]
        + [value $figures ${device}_cgdo_ff]}
}

# Capacitance of a<bit> to AC ground in fF, by hand from the bench's
# operating point. With gp at +1 and gn at -1, KCL at the two nodes gives
#   (plus + own_a) v_a + a_to_b v_b = plus
#   b_to_a v_a + (minus + own_b) v_b = -minus
# and a<bit> presents own_a + a_to_b v_b/v_a. b<bit> moves nearly opposite to
# a<bit>, but the two nodes carry different loads, and taking v_b = -v_a
# instead would be 16 % off at ff 85 C.
proc ::bank::node_capacitance {figures bit} {
    lassign [switch_capacitances $figures $bit] own_a own_b a_to_b b_to_a
    set own_a [expr {$own_a + [pulldown_capacitance $figures a $bit]}]
    set own_b [expr {$own_b + [pulldown_capacitance $figures b $bit]}]
    set plus [value $figures capacitor_gp${bit}_ff]
    set minus [value $figures capacitor_gn${bit}_ff]
    set ratio [expr {-(($plus + $own_a) * $minus + $b_to_a * $plus)
        / ($plus * ($minus + $own_b) + $a_to_b * $minus)}]
    expr {$own_a + $a_to_b * $ratio}
}

# The bench and the switch alone agree to 0.12 % at every corner, most of it
# the 1 mV chord against the slope at 0 V, so 2 % is loose for the numerics
# and still far from a lost factor of 2.
proc ::bank::on_check {bench switches bit} {
    compare [value $bench switch${bit}_ohm] [value $switches switch${bit}_ohm] 0.02
}

# The hand solution and the bench agree to 1e-5 or better, so 2 % only has
# to stay clear of the numerics.
proc ::bank::off_check {bench bit} {
    compare [value $bench a${bit}_ff] [node_capacitance $bench $bit] 0.02
}

# The kit's nominal MiM has 2 fF/um2 over a plate grown by 0.15 um each way.
proc ::bank::capacitor_check {bench bit side} {
    set line [device [dict get {gp xcp gn xcn} $side]$bit]
    set hand [expr {2.0 * ([parameter $line w] + 0.15) * ([parameter $line l] + 0.15) * [parameter $line m]}]
    compare [value $bench capacitor_$side${bit}_ff] $hand 0.001
}

proc ::bank::check_on {name bit} {
    set outcome [runs $name]
    on_check [dict get $outcome bench] [dict get $outcome switches] $bit
}

proc ::bank::check_off {name bit} {
    off_check [dict get [runs $name] bench] $bit
}

# the bench
test bank-1.1 {the bench prints every figure at tt 27 C} -body {
    dict keys [dict get [bank::runs tt_27] bench]
} -result [bank::bench_figures]

test bank-1.2 {a bench that cannot find the cell fails the run} -body {
    set deck [bank::bench_deck [bank::corner tt_27] [file join [temporaryDirectory] no_such_cell.spice]]
    pumgy::spice::run {*}[bank::prepare bank_no_cell $deck [bank::bench_figures]]
} -returnCodes error -match glob -result {spice: *bank_no_cell.sp: ngspice error: *}

test bank-1.3 {at tt 27 C every capacitor of the bench matches the kit's area and m to 0.1 %} -body {
    set bench [dict get [bank::runs tt_27] bench]
    lmap {bit side} {0 gp 0 gn 2 gp 2 gn} {bank::capacitor_check $bench $bit $side}
} -result {within within within within}

# the corners
namespace eval ::bank {
    foreach {number name} {2 tt_27 3 ss_m40 4 ff_85} {
        foreach bit $bits {
            test bank-$number.[expr {$bit + 1}] "$name: switch $bit's resistance in the bench matches the switch alone to 2 %" \
                -body [list bank::check_on $name $bit] -result within
            test bank-$number.[expr {$bit + 4}] "$name: a$bit's capacitance with the bit off matches the operating point to 2 %" \
                -body [list bank::check_off $name $bit] -result within
        }
    }
}

# extraction, on rounded figures of bit 0 at tt 27 C, where every device on
# a0 and b0 runs with drain and source swapped
set bank::example {
    switch0_vds -1.3e-19 switch0_cdd_ff 2.584 switch0_css_ff -0.446
    switch0_cds_ff -1.732 switch0_csd_ff 1.292 switch0_capbd_ff 1.442
    switch0_capbs_ff 1.442 switch0_cgdo_ff 2.541 switch0_cgso_ff 2.541
    pulldown_a0_vds -1.9e-19 pulldown_a0_cdd_ff 0.083 pulldown_a0_css_ff -0.0134
    pulldown_a0_capbd_ff 0.0542 pulldown_a0_cgdo_ff 0.0955
    pulldown_b0_vds -5.2e-20 pulldown_b0_cdd_ff 0.083 pulldown_b0_css_ff -0.0134
    pulldown_b0_capbd_ff 0.0542 pulldown_b0_cgdo_ff 0.0955
    capacitor_gp0_ff 468.18 capacitor_gn0_ff 468.18 a0_ff 2.398 switch0_ohm 222.8
}
set bank::forward [dict merge $bank::example {switch0_vds 1e-19 pulldown_a0_vds 1e-19 pulldown_b0_vds 1e-19}]

test bank-5.1 {the hand solution takes css and csd on the drain when vds is negative} -body {
    format %.4f [bank::node_capacitance $bank::example 0]
} -result 2.3977

test bank-5.2 {and cdd and cds when vds is positive} -body {
    format %.4f [bank::node_capacitance $bank::forward 0]
} -result 8.5540

test bank-5.3 {the bench's a0 fails against the solution for the other mode} -body {
    bank::off_check $bank::forward 0
} -match glob -result {2.398 against 8.55*, 71.97 % apart (limit 2 %)}

test bank-5.4 {a figure missing from the bench fails the hand solution} -body {
    bank::node_capacitance [dict remove $bank::example pulldown_b0_capbd_ff] 0
} -returnCodes error -result {no value for pulldown_b0_capbd_ff}

test bank-5.5 {a capacitance 1.9 % off is within 2 %} -body {
    set figures [dict replace $bank::example a0_ff [expr {1.019 * [bank::node_capacitance $bank::example 0]}]]
    bank::off_check $figures 0
} -result within

test bank-5.6 {a capacitance 2.1 % off is not} -body {
    set figures [dict replace $bank::example a0_ff [expr {1.021 * [bank::node_capacitance $bank::example 0]}]]
    bank::off_check $figures 0
} -match glob -result {* against 2.3977*, 2.10 % apart (limit 2 %)}

test bank-5.7 {a capacitance with the wrong sign is not} -body {
    bank::off_check [dict replace $bank::example a0_ff -2.398] 0
} -match glob -result {-2.398 against 2.3977*, 200.0* % apart (limit 2 %)}

test bank-5.8 {a resistance 1.9 % off is within 2 %} -body {
    bank::on_check [dict replace $bank::example switch0_ohm 227.03] {switch0_ohm 222.8} 0
} -result within

test bank-5.9 {a resistance 2.1 % off is not} -body {
    bank::on_check [dict replace $bank::example switch0_ohm 227.48] {switch0_ohm 222.8} 0
} -result {227.48 against 222.8, 2.10 % apart (limit 2 %)}

test bank-5.10 {half the resistance is not} -body {
    bank::on_check [dict replace $bank::example switch0_ohm 111.4] {switch0_ohm 222.8} 0
} -result {111.4 against 222.8, 50.00 % apart (limit 2 %)}

test bank-5.11 {switches alone without a resistance fail the check} -body {
    bank::on_check $bank::example {} 0
} -returnCodes error -result {no value for switch0_ohm}

test bank-5.12 {a capacitor 0.2 % off the kit's area is not within 0.1 %, one 0.05 % off is} -body {
    set line [bank::device xcp0]
    set hand [expr {2.0 * ([bank::parameter $line w] + 0.15) * ([bank::parameter $line l] + 0.15) * [bank::parameter $line m]}]
    list [string match "* apart (limit 0.1 %)" [bank::capacitor_check [dict replace $bank::example capacitor_gp0_ff [expr {$hand * 1.002}]] 0 gp]] \
        [bank::capacitor_check [dict replace $bank::example capacitor_gp0_ff [expr {$hand * 1.0005}]] 0 gp]
} -result {1 within}

# garbled runs
test bank-6.1 {bench output without a0_ff fails the parser} -body {
    bank::runs tt_27
    set log [pumgy::read_file [file join [temporaryDirectory] bank_bench_tt_27 run run.log]]
    pumgy::spice::parse [regsub -line {^a0_ff = .*$} $log {}] [bank::bench_figures]
} -returnCodes error -result {no value printed for a0_ff}

test bank-6.2 {bench output without an operating-point value fails the parser} -body {
    bank::runs tt_27
    set log [pumgy::read_file [file join [temporaryDirectory] bank_bench_tt_27 run run.log]]
    pumgy::spice::parse [regsub -line {^switch0_cds_ff = .*$} $log {}] [bank::bench_figures]
} -returnCodes error -result {no value printed for switch0_cds_ff}

cleanupTests
