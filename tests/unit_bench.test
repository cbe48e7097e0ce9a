# gm_unit bench against separate simulations of the schematic at tt 27 C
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

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# the kit's models at tt, 27 C and the 1.2 V supply
proc header {title} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        return -code error "PDK_ROOT is not set, so the kit's models cannot be found"
    }
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $models]} {
        return -code error "PDK_ROOT holds no sky130A/libs.tech/combined/sky130.lib.spice"
    }
    return "* $title\n.lib $models tt\n.temp 27\n.param vdd=1.2\n"
}

# writes a deck into a fresh folder of its own, runs it there and returns
# the values of names
proc simulate {name text names} {
    removeDirectory $name
    set path [file join [makeDirectory $name] $name.sp]
    set channel [open $path w]
    puts $channel $text
    close $channel
    pumgy::spice::run $path [file join [file dirname $path] run] $names
}

proc bench_deck {title bench} {
    set cell [file join $::root cells gm_unit.spice]
    return "[header $title].include $cell\n.include $bench\n.end"
}

# The bench runs once, and every test that needs it gets the same outcome.
proc bench {} {
    if {![info exists ::bench]} {
        set code [catch {
            simulate bench [bench_deck "gm_unit bench" [file join $::root benches gm_unit.sp]] $::figures
        } result]
        set ::bench [list $code $result]
    }
    lassign $::bench code result
    return -code $code $result
}

proc figure {name} {
    dict get [bench] $name
}

# model and sizes of a device of the schematic
proc device {name} {
    foreach line [split [slurp [file join $::root cells gm_unit.spice]] \n] {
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

# Slope of the differential output current for inputs 5 mV either side of
# the trip point, with the outputs held there. The central difference drops
# the even terms of the transfer, so the bench's AC gm should agree closely.
proc dc_slope {trip} {
    set deck [header "gm_unit differential DC slope"]
    append deck ".include [file join $::root cells gm_unit.spice]\n" [string map [list @trip $trip] {
xdut inp inn outp outn en enb vddg vss gm_unit
vsupply vddg 0 {vdd}
vground vss 0 0
ven en 0 {vdd}
venb enb 0 0
vcm cm 0 @trip
vdiff diff 0 0
eplus inp cm diff 0 0.5
eminus inn cm diff 0 -0.5
vop outp cm 0
von outn cm 0
.control
set num_threads=1
dc vdiff -5m 5m 5m
let current = i(vop)-i(von)
let slope_ms = (current[2]-current[0])/(v(diff)[2]-v(diff)[0])*1e3
print slope_ms
.endc
.end
}]
    dict get [simulate dc_slope $deck slope_ms] slope_ms
}

# Header and footer alone, fully on as in the bench, with 1 mV across each.
# Like the bench, they run once.
proc switch_resistance {} {
    if {![info exists ::switches]} {
        set ::switches [list [catch Switches result] $result]
    }
    lassign $::switches code result
    return -code $code $result
}

proc Switches {} {
    set deck [header "gm_unit header and footer alone"]
    append deck [string map [list @head [device xhead] @foot [device xfoot]] {
xhead vtop enb vddg vddg @head
xfoot vbot en vss vss @foot
vsupply vddg 0 {vdd}
vground vss 0 0
ven en 0 {vdd}
venb enb 0 0
vtop vtop 0 {vdd-1m}
vbot vbot 0 1m
.control
set num_threads=1
op
let head_ohm = 1m/i(vtop)
let foot_ohm = -1m/i(vbot)
print head_ohm foot_ohm
.endc
.end
}]
    simulate switches $deck {head_ohm foot_ohm}
}


# Small-signal parameters of the six inverters at the trip point, from an
# operating point with all four signal ports held there, as in the bench
proc inverters {trip} {
    set deck [header "gm_unit inverters at the trip point"]
    append deck ".include [file join $::root cells gm_unit.spice]\n" [string map [list @trip $trip] {
xdut inp inn outp outn en enb vddg vss gm_unit
vsupply vddg 0 {vdd}
vground vss 0 0
ven en 0 {vdd}
venb enb 0 0
vcm cm 0 @trip
vip inp cm 0
vin inn cm 0
vop outp cm 0
von outn cm 0
.control
set num_threads=1
op
}]
    set names {}
    foreach k {1 2 3 4 5 6} {
        foreach parameter {gm gds} {
            append deck "let ${parameter}$k = @m.xdut.xn$k.msky130_fd_pr__nfet_01v8_lvt\[$parameter\]"
            append deck " + @m.xdut.xp$k.msky130_fd_pr__pfet_01v8_lvt\[$parameter\]\n"
            append deck "print ${parameter}$k\n"
            lappend names ${parameter}$k
        }
    }
    append deck ".endc\n.end\n"
    simulate inverters $deck $names
}

# The trip point found the other way: outputs free, inputs following them
proc free_trip {} {
    set deck [header "gm_unit with its inputs following its outputs"]
    append deck ".include [file join $::root cells gm_unit.spice]\n" {
xdut inp inn outp outn en enb vddg vss gm_unit
vsupply vddg 0 {vdd}
vground vss 0 0
ven en 0 {vdd}
venb enb 0 0
bcm inp 0 v=(v(outp)+v(outn))/2
vtie inn inp 0
.control
set num_threads=1
op
let trip_mv = v(inp)*1e3
print trip_mv
.endc
.end
}
    dict get [simulate free_trip $deck trip_mv] trip_mv
}

# the bench
test unit-1.1 {the bench prints every figure at both rails} -body {
    dict keys [bench]
} -result [lrange $figures 0 end]

test unit-1.2 {the trip point lies inside each rail} -body {
    list [expr {0 < [figure vcm_mv] && [figure vcm_mv] < 1200}] \
        [expr {0 < [figure vcm_reg_mv] && [figure vcm_reg_mv] < 900}]
} -result {1 1}

# The slope and the bench agree to better than 0.01 % at tt 27 C, so 1 % is
# loose for the numerics and still far from a lost factor of 2.
test unit-2.1 {gm_ms matches the DC slope at the trip point to 1 %} -body {
    compare [figure gm_ms] [dc_slope [expr {[figure vcm_mv] / 1e3}]] 0.01
} -result within

# A switch drop of 18 mV at tt 27 C bends the triode line by about 1 %
# against the 1 mV resistance, so the drops are held to 3 %.
test unit-2.2 {drop_head_mv matches the header's resistance times idd_ua to 3 %} -body {
    set resistance [dict get [switch_resistance] head_ohm]
    compare [figure drop_head_mv] [expr {$resistance * [figure idd_ua] / 1e3}] 0.03
} -result within

test unit-2.3 {drop_foot_mv matches the footer's resistance times idd_ua to 3 %} -body {
    set resistance [dict get [switch_resistance] foot_ohm]
    compare [figure drop_foot_mv] [expr {$resistance * [figure idd_ua] / 1e3}] 0.03
} -result within

test unit-2.4 {drop_mv is the sum of the two drops} -body {
    compare [figure drop_mv] [expr {[figure drop_head_mv] + [figure drop_foot_mv]}] 1e-6
} -result within

# With the inputs at AC ground and the outputs driven differentially, outp
# sees the output conductance of INV2 and INV5, the diode INV3 (gm3 + gds3)
# and the cross-coupled INV5's gm driven from outn, so by hand
#   go = gds2 + gds3 + gds5 + gm3 - gm5,
# and gm is that of one input inverter. Both come from the operating point.
test unit-2.5 {go_us matches the hand sum of the inverters' conductances to 1 %} -body {
    set p [inverters [expr {[figure vcm_mv] / 1e3}]]
    dict with p {}
    compare [figure go_us] [expr {($gds2 + $gds3 + $gds5 + $gm3 - $gm5) * 1e6}] 0.01
} -result within

test unit-2.6 {gm_ms matches the input inverter's gm from the operating point to 1 %} -body {
    set p [inverters [expr {[figure vcm_mv] / 1e3}]]
    compare [figure gm_ms] [expr {[dict get $p gm1] * 1e3}] 0.01
} -result within

# The bench interpolates between 0.25 mV steps, so 0.1 % of 580 mV is ample.
test unit-2.7 {vcm_mv matches the trip point of the free-running outputs to 0.1 %} -body {
    compare [figure vcm_mv] [free_trip] 0.001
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
    set log [slurp [file join [temporaryDirectory] bench run run.log]]
    pumgy::spice::parse [regsub -line {^gm_ms = .*$} $log {}] $figures
} -returnCodes error -result {no value printed for gm_ms}

test unit-4.2 {bench output with a garbled gm_ms fails the parser} -body {
    bench
    set log [slurp [file join [temporaryDirectory] bench run run.log]]
    pumgy::spice::parse [regsub -line {^(gm_ms = [-+.0-9]+)e} $log {\1x}] $figures
} -returnCodes error -match glob -result {gm_ms value "*x*" is not a number}

test unit-4.3 {a trip point that is never found fails the run} -body {
    set text [string map {i(vop)=0 i(vop)=1} [slurp [file join $root benches gm_unit.sp]]]
    set dir [makeDirectory no_trip]
    set bench [file join $dir gm_unit.sp]
    set channel [open $bench w]
    puts -nonewline $channel $text
    close $channel
    simulate no_trip_run [bench_deck "gm_unit bench, no trip point" $bench] $figures
} -returnCodes error -match glob -result {spice: *no_trip_run.sp: ngspice error: *vtrip_coarse*}

cleanupTests
