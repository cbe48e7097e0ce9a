# gm_unit bench against separate simulations of the schematic at tt 27 C, both rails
package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
lappend auto_path [file join $root lib]
package require pumgy 0.1

# full rail, then the regulated rail
set figures {
    gm_ms go_us idd_ua drop_mv drop_head_mv drop_foot_mv vcm_mv
    gm_reg_ms go_reg_us idd_reg_ua drop_reg_mv drop_head_reg_mv drop_foot_reg_mv vcm_reg_mv
}

set cell [file join $root cells gm_unit.spice]

# bench decks by the name of their run folder
set benches [dict create bench [file join $root benches gm_unit.sp]]

# The suites share one interpreter, so this file keeps its own state apart.
namespace eval ::unit_bench {
    variable runs 0
    variable outcomes
    array set outcomes {}
}

# Each simulation runs once, and every test that needs it gets the same
# outcome.
proc once {key command} {
    if {![info exists ::unit_bench::outcomes($key)]} {
        set code [catch {uplevel #0 $command} result]
        set ::unit_bench::outcomes($key) [list $code $result]
    }
    lassign $::unit_bench::outcomes($key) code result
    return -code $code $result
}

# the tt_27 corner of the specification
proc corner {} {
    pumgy::corners::find [pumgy::corners::read [file join $::root signoff notch.limits.toml]] tt_27
}

# The regulated rail is read from the bench file's own .param vreg, so the
# separate simulations follow any change made there.
proc regulated {path} {
    set shown [pumgy::display $path]
    set found [regexp -all -inline -nocase -line {^[ \t]*\.param[ \t]+vreg[ \t]*=(.*)$} [pumgy::read_file $path]]
    set count [expr {[llength $found] / 2}]
    if {$count != 1} {
        error "$shown: expected one .param vreg line, found $count"
    }
    set value [string trim [lindex $found 1]]
    if {![string is double -strict $value]} {
        error "$shown: vreg value \"$value\" is not a number"
    }
    return $value
}

# supply of a bench at its full or regulated rail
proc supply {rail {bench bench}} {
    if {$rail eq "full"} {
        return [dict get [corner] vdd]
    }
    regulated [dict get $::benches $bench]
}

# writes a deck into a fresh folder of its own, runs it there and returns
# the values of names
proc simulate {name text names} {
    removeDirectory $name
    set path [pumgy::write_file [file join [makeDirectory $name] $name.sp] $text]
    pumgy::spice::run $path [file join [file dirname $path] run] $names
}

# a bench with the corner's models and supply
proc bench_deck {title bench} {
    set corner [corner]
    return "* $title\n[pumgy::spice::models $corner]\n.param vdd=[dict get $corner vdd]\n.include $::cell\n.include $bench\n.end\n"
}

# A template of benches/ filled with the same models and supply as the bench
# and with values, run in a folder of its own
proc separate {template values names} {
    set corner [corner]
    set values [dict merge [list MODELS [pumgy::spice::models $corner] VDD [dict get $corner vdd]] $values]
    set text [pumgy::spice::fill [pumgy::read_file [file join $::root benches $template.sp]] $values]
    simulate ${template}_[incr ::unit_bench::runs] $text $names
}

proc bench {{name bench}} {
    once [list bench $name] [list Bench $name]
}

proc Bench {name} {
    simulate $name [bench_deck "gm_unit bench" [dict get $::benches $name]] $::figures
}

# a figure of a bench at a rail, named as at the full rail
proc figure {name {rail full} {bench bench}} {
    if {$rail eq "reg"} {
        regsub {_([a-z]+)$} $name {_reg_\1} name
    }
    dict get [bench $bench] $name
}

# trip point of a bench at a rail in volts
proc trip {rail bench} {
    expr {[figure vcm_mv $rail $bench] / 1e3}
}

# model and sizes of a device of the schematic
proc device {name} {
    foreach line [split [pumgy::read_file $::cell] \n] {
        if {[lindex $line 0] eq $name} {
            return [lrange $line 5 end]
        }
    }
    return -code error "cells/gm_unit.spice has no device $name"
}

# "within" when value is inside tolerance (a fraction) of reference
proc compare {value reference tolerance} {
    set apart [expr {abs($value / $reference - 1)}]
    if {$apart <= $tolerance} {
        return within
    }
    format "%g against %g, %.2f %% apart (limit %g %%)" $value $reference \
        [expr {100 * $apart}] [expr {100 * $tolerance}]
}

# separate simulations at a supply and trip point in volts
proc dc_slope {supply trip} {
    dict get [separate gm_unit_slope [list RAIL $supply TRIP $trip CELL $::cell] slope_ms] slope_ms
}

proc switch_resistance {supply} {
    once [list switches $supply] [list Switches $supply]
}

proc Switches {supply} {
    separate gm_unit_switches [list RAIL $supply HEAD [device xhead] FOOT [device xfoot]] {head_ohm foot_ohm}
}

proc inverters {supply trip} {
    once [list inverters $supply $trip] [list Inverters $supply $trip]
}

proc Inverters {supply trip} {
    set names {}
    foreach k {1 2 3 4 5 6} {
        lappend names gm$k gds$k
    }
    separate gm_unit_op [list RAIL $supply TRIP $trip CELL $::cell] $names
}

proc free_trip {supply} {
    once [list free_trip $supply] [list FreeTrip $supply]
}

proc FreeTrip {supply} {
    dict get [separate gm_unit_free_trip [list RAIL $supply CELL $::cell] trip_mv] trip_mv
}

# cross-checks of a bench at a rail

# The slope and the bench agree to 0.03 % or better at tt 27 C on both rails,
# so 1 % is loose for the numerics and still far from a lost factor of 2.
proc check_slope {rail {bench bench}} {
    compare [figure gm_ms $rail $bench] [dc_slope [supply $rail $bench] [trip $rail $bench]] 0.01
}

# The header's drop of 12.7 mV at the full rail bends the triode line by
# about 0.8 % against the 1 mV resistance (0.15 % for its 2.5 mV at the
# regulated rail), so the drops are held to 3 %.
proc check_drop {switch rail {bench bench}} {
    set resistance [dict get [switch_resistance [supply $rail $bench]] ${switch}_ohm]
    compare [figure drop_${switch}_mv $rail $bench] \
        [expr {$resistance * [figure idd_ua $rail $bench] / 1e3}] 0.03
}

# With the inputs at AC ground and the outputs driven differentially, outp
# sees the output conductance of INV2 and INV5, the diode INV3 (gm3 + gds3)
# and the cross-coupled INV5's gm driven from outn, so by hand
#   go = gds2 + gds3 + gds5 + gm3 - gm5,
# and gm is that of one input inverter. Both come from the operating point.
proc check_go {rail {bench bench}} {
    set p [inverters [supply $rail $bench] [trip $rail $bench]]
    dict with p {}
    compare [figure go_us $rail $bench] [expr {($gds2 + $gds3 + $gds5 + $gm3 - $gm5) * 1e6}] 0.01
}

proc check_gm {rail {bench bench}} {
    set p [inverters [supply $rail $bench] [trip $rail $bench]]
    compare [figure gm_ms $rail $bench] [expr {[dict get $p gm1] * 1e3}] 0.01
}

# The bench interpolates between 0.25 mV steps, so 0.1 % of trip points from
# 460 to 580 mV is ample.
proc check_trip {rail {bench bench}} {
    compare [figure vcm_mv $rail $bench] [free_trip [supply $rail $bench]] 0.001
}

# benches/rail_load.sp on the schematic, its figures at each of its rails
set rail_figures {}
foreach suffix {_090 _100 _120} {
    lappend rail_figures g${suffix}_ms gheld${suffix}_ms goff${suffix}_us trip${suffix}_mv idd${suffix}_ua
}
set rails {_090 0.9 _100 1.0 _120 1.2}

proc rail_bench {{name rail_bench} {path {}}} {
    if {$path eq {}} {
        set path [file join $::root benches rail_load.sp]
    }
    once [list rail_bench $name] [list simulate $name [bench_deck "gm_unit rail load" $path] $::rail_figures]
}

# the three conductances by AC at a rail of the bench, its units' ports at
# the bench's trip point
proc rail_ac {suffix} {
    set values [list RAIL [dict get $::rails $suffix] CELL $::cell \
        TRIP [expr {[dict get [rail_bench] trip${suffix}_mv] / 1e3}]]
    once [list rail_ac $suffix] [list separate rail_load_ac $values {g_ms gheld_ms goff_us}]
}

# the rails where a conductance of a rail bench misses AC by more than
# tolerance
proc rail_misses {figure unit tolerance {name rail_bench} {path {}}} {
    set misses {}
    foreach {suffix rail} $::rails {
        set result [compare [dict get [rail_bench $name $path] ${figure}${suffix}_$unit] \
            [dict get [rail_ac $suffix] ${figure}_$unit] $tolerance]
        if {$result ne "within"} {
            lappend misses $rail
        }
    }
    return $misses
}

# the bench
test unit-1.1 {the bench prints every figure at both rails} -body {
    dict keys [bench]
} -result [lrange $figures 0 end]

test unit-1.2 {the trip point lies inside each rail} -body {
    lmap rail {full reg} {
        expr {0 < [figure vcm_mv $rail] && [figure vcm_mv $rail] < 1e3 * [supply $rail]}
    }
} -result {1 1}

# full rail
test unit-2.1 {gm_ms matches the DC slope at the trip point to 1 %} -body {
    check_slope full
} -result within

test unit-2.2 {drop_head_mv matches the header's resistance times idd_ua to 3 %} -body {
    check_drop head full
} -result within

test unit-2.3 {drop_foot_mv matches the footer's resistance times idd_ua to 3 %} -body {
    check_drop foot full
} -result within

test unit-2.4 {drop_mv is the sum of the two drops} -body {
    compare [figure drop_mv] [expr {[figure drop_head_mv] + [figure drop_foot_mv]}] 1e-6
} -result within

test unit-2.5 {go_us matches the hand sum of the inverters' conductances to 1 %} -body {
    check_go full
} -result within

test unit-2.6 {gm_ms matches the input inverter's gm from the operating point to 1 %} -body {
    check_gm full
} -result within

test unit-2.7 {vcm_mv matches the trip point of the free-running outputs to 0.1 %} -body {
    check_trip full
} -result within

# comparison limits
test unit-3.1 {a value 0.9 % off is within 1 %} -body {
    compare 1.009 1 0.01
} -result within

test unit-3.2 {a value 1.1 % off is not} -body {
    compare 1.011 1 0.01
} -result {1.011 against 1, 1.10 % apart (limit 1 %)}

test unit-3.3 {half the reference is not} -body {
    compare 4.25 8.5 0.03
} -result {4.25 against 8.5, 50.00 % apart (limit 3 %)}

test unit-3.4 {a value with the wrong sign is not} -body {
    compare -8.5 8.5 0.03
} -result {-8.5 against 8.5, 200.00 % apart (limit 3 %)}

# garbled runs
test unit-4.1 {bench output without gm_ms fails the parser} -body {
    bench
    set log [pumgy::read_file [file join [temporaryDirectory] bench run run.log]]
    pumgy::spice::parse [regsub -line {^gm_ms = .*$} $log {}] $figures
} -returnCodes error -result {no value printed for gm_ms}

test unit-4.2 {bench output with a garbled gm_ms fails the parser} -body {
    bench
    set log [pumgy::read_file [file join [temporaryDirectory] bench run run.log]]
    pumgy::spice::parse [regsub -line {^(gm_ms = [-+.0-9]+)e} $log {\1x}] $figures
} -returnCodes error -match glob -result {gm_ms value "*x*" is not a number}

test unit-4.3 {a trip point that is never found fails the run} -body {
    set text [string map {i(vop)=0 i(vop)=1} [pumgy::read_file [dict get $benches bench]]]
    set bench [pumgy::write_file [file join [makeDirectory no_trip] gm_unit.sp] $text]
    simulate no_trip_run [bench_deck "gm_unit bench, no trip point" $bench] $figures
} -returnCodes error -match glob -result {spice: *no_trip_run.sp: ngspice error: *vtrip_coarse*}

# regulated rail, read from the bench
test unit-5.1 {gm_reg_ms matches the DC slope at the trip point to 1 %} -body {
    check_slope reg
} -result within

test unit-5.2 {drop_head_reg_mv matches the header's resistance times idd_reg_ua to 3 %} -body {
    check_drop head reg
} -result within

test unit-5.3 {drop_foot_reg_mv matches the footer's resistance times idd_reg_ua to 3 %} -body {
    check_drop foot reg
} -result within

test unit-5.4 {drop_reg_mv is the sum of the two drops} -body {
    compare [figure drop_mv reg] [expr {[figure drop_head_mv reg] + [figure drop_foot_mv reg]}] 1e-6
} -result within

test unit-5.5 {go_reg_us matches the hand sum of the inverters' conductances to 1 %} -body {
    check_go reg
} -result within

test unit-5.6 {gm_reg_ms matches the input inverter's gm from the operating point to 1 %} -body {
    check_gm reg
} -result within

test unit-5.7 {vcm_reg_mv matches the trip point of the free-running outputs to 0.1 %} -body {
    check_trip reg
} -result within

test unit-5.8 {a bench without a .param vreg line has no regulated rail} -body {
    set text [regsub -all -line {^\.param vreg.*$} [pumgy::read_file [dict get $benches bench]] {}]
    regulated [pumgy::write_file [file join [makeDirectory no_vreg] gm_unit.sp] $text]
} -returnCodes error -match glob -result {*gm_unit.sp: expected one .param vreg line, found 0}

test unit-5.9 {a vreg that is not a plain number is refused} -body {
    set text [regsub -all -line {^\.param vreg.*$} [pumgy::read_file [dict get $benches bench]] {.param vreg = {vdd*0.75}}]
    regulated [pumgy::write_file [file join [makeDirectory formula_vreg] gm_unit.sp] $text]
} -returnCodes error -match glob -result {*gm_unit.sp: vreg value "{vdd\*0.75}" is not a number}

# The regulated branch switched to the full rail. The footer's gate is en at
# vdd on either rail, so its check cannot tell the rails apart and is left out.
test unit-6.1 {a bench that runs both branches at the full rail fails the regulated cross-checks} -body {
    set text [pumgy::read_file [dict get $benches bench]]
    if {[regsub -all {let rail = rail_reg} $text {let rail = rail_full} text] != 1} {
        error "benches/gm_unit.sp has no single \"let rail = rail_reg\" line"
    }
    dict set benches full_twice [pumgy::write_file [file join [makeDirectory full_twice_deck] gm_unit.sp] $text]
    set caught {}
    foreach check {check_slope {check_drop head} check_go check_gm check_trip} {
        if {[{*}$check reg full_twice] ne "within"} {
            lappend caught $check
        }
    }
    set caught
} -result {check_slope {check_drop head} check_go check_gm check_trip}

# rail load
test unit-7.1 {the rail bench prints every figure} -body {
    dict keys [rail_bench]
} -result $rail_figures

test unit-7.2 {g matches the small-signal AC conductance to 2 % at each rail} -body {
    rail_misses g ms 0.02
} -result {}

test unit-7.3 {gheld matches the small-signal AC conductance to 2 % at each rail} -body {
    rail_misses gheld ms 0.02
} -result {}

# Listed miss. At 0.9 V the disabled unit conducts 2.5 nS, and the bench's
# central difference reads 7 % under AC (2.47 against 2.66 nS). With a step
# of 1 mV in place of 10 mV the difference converges on AC at 1.0 and 1.2 V
# but stays 8 % under it at 0.9 V (2.44 nS), so there the slope of the
# model's DC currents and its AC conductances disagree. Not analysed further;
# the bench reports the DC slope.
test unit-7.4 {goff matches the small-signal AC conductance to 2 % at each rail} -body {
    rail_misses goff us 0.02
} -result {0.9}

test unit-7.5 {a rail bench that divides by one step, not two, fails the AC check} -body {
    set text [pumgy::read_file [file join $root benches rail_load.sp]]
    if {[regsub -all {/\(2\*step\)} $text {/step} text] != 3} {
        error "benches/rail_load.sp does not divide by (2*step) three times"
    }
    set path [pumgy::write_file [file join [makeDirectory one_step_deck] rail_load.sp] $text]
    rail_misses g ms 0.02 one_step $path
} -result {0.9 1.0 1.2}

cleanupTests
