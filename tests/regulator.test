# rail_regulator's bench: its probe copy and readers, its loop gain against a second probe, its held gm
# against the unit bench alone, its supply current against the notch's, and the saturated loop at ss -40 C
package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::regulator_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable runs [dict create]
}
lappend auto_path [file join $::regulator_test::root lib]
package require pumgy 0.1

namespace eval ::regulator_test {
    variable design [pumgy::design::read [file join $root design notch.tcl]]
    variable corners [pumgy::corners::read [file join $root signoff notch.limits.toml]]
    variable unit [pumgy::read_file [file join $root cells gm_unit.spice]]
    variable regulator [pumgy::read_file [file join $root cells rail_regulator.spice]]
}

# the bench at a corner with a regulator netlist, run once per name
proc ::regulator_test::bench {name corner {cells ""} {design ""}} {
    variable runs
    if {![dict exists $runs $name]} {
        variable corners
        variable unit
        variable regulator
        if {$cells eq ""} {
            set cells $regulator
        }
        if {$design eq ""} {
            set design $::regulator_test::design
        }
        set found [pumgy::corners::find $corners $corner]
        set dir [makeDirectory regulator_$name]
        lassign [pumgy::regulator::run $design [pumgy::spice::models $found] "$cells\n$unit" \
            [dict get $found vdd] [dict get $design regulation gm_ms $corner] \
            [dict get $design regulation vddg_v $corner] $dir] figures reasons
        dict set runs $name [list $figures $dir]
    }
    dict get $runs $name
}

# probe copy
test regulator-1.1 {the probe copy moves the buffer's input to fbg and adds the probes} -body {
    set copy [pumgy::regulator::probe_copy $::regulator_test::regulator]
    list [regexp -line {^xa2 s1 fbg at vss } $copy] [regexp -line {^vprobe fbg fb dc 0 ac 0$} $copy] \
        [regexp -line {^cprobe_pg pg vss 1e-18$} $copy] [regexp -line {^xa2 s1 fb } $copy]
} -result {1 1 1 0}

test regulator-1.2 {a netlist without rail_regulator is refused} -body {
    pumgy::regulator::probe_copy ".subckt other a b\nxa2 s1 fb at vss n\n.ends"
} -returnCodes error -result {regulator: the netlist has no subcircuit rail_regulator}

test regulator-1.3 {a buffer input on another gate net is refused} -body {
    pumgy::regulator::probe_copy ".subckt rail_regulator a b\nxa2 s1 vddg at vss n\n.ends"
} -returnCodes error -result {regulator: xa2's gate is vddg, not fb}

test regulator-1.4 {a netlist with two buffer inputs is refused} -body {
    pumgy::regulator::probe_copy ".subckt rail_regulator a b\nxa2 s1 fb at vss n\nxa2 s1 fb at vss n\n.ends"
} -returnCodes error -result {regulator: the netlist has 2 buffer input devices xa2, not one}

# The planted fault must still apply to the committed netlist, and take out
# the start-up device alone
test regulator-1.5 {the startup_removed patch applies to the committed netlist and removes xstart only} -body {
    set folder [makeDirectory fault_copy]
    file mkdir [file join $folder cells]
    file copy -force [file join $::regulator_test::root cells rail_regulator.spice] [file join $folder cells]
    set patch [file join $::regulator_test::root tests faults startup_removed.patch]
    exec patch -s -p1 -d $folder -i $patch
    set before [split $::regulator_test::regulator \n]
    set after [split [pumgy::read_file [file join $folder cells rail_regulator.spice]] \n]
    set removed [lmap line $before {expr {$line in $after ? [continue] : [lindex $line 0]}}]
    set first [split [pumgy::read_file $patch] \n]
    list $removed [string match "Deliberate test bug*" [lindex $first 0]]
} -result {xstart 1}

# The set point that the bench's search starts from; the design file gives
# the lengths as whole numbers, whose quotient in expr would be 0
test regulator-1.6 {the divider's share from the design file's lengths} -body {
    format %.4f [pumgy::regulator::Divider $::regulator_test::design]
} -result 0.7532

# readers
test regulator-2.1 {a waveform row with a word in it is refused} -body {
    set path [makeFile " time v(vddg)\n 0 1\n 1e-9 1\n 2e-9 x\n 3e-9 1\n 4e-9 1" garbled_wave]
    pumgy::regulator::Waveform $path 2
} -returnCodes error -match glob -result {regulator: *garbled_wave: x is not a number}

test regulator-2.2 {a waveform row with a column missing is refused} -body {
    set path [makeFile " time v(vddg)\n 0 1\n 1e-9\n 2e-9 1\n 3e-9 1\n 4e-9 1" short_wave]
    pumgy::regulator::Waveform $path 2
} -returnCodes error -match glob -result {*short_wave: row " 1e-9" has 1 columns, not 2}

test regulator-2.4 {a waveform row with nan or inf in it is refused} -body {
    list [catch {pumgy::regulator::Waveform [makeFile "time v\n0 1\n1 nan\n2 1\n3 1\n4 1\n" nan.txt] 2} one] \
        [string match "*nan is not a number" $one] \
        [catch {pumgy::regulator::Waveform [makeFile "time v\n0 1\n1 1\n2 inf\n3 1\n4 1\n" inf.txt] 2} two] \
        [string match "*inf is not a number" $two]
} -result {1 1 1 1}

test regulator-2.3 {a missing waveform file fails} -body {
    pumgy::regulator::Waveform [file join [temporaryDirectory] no_such_wave] 2
} -returnCodes error -match glob -result {*no_such_wave: no such file}

test regulator-2.6 {the measured unit is Gm1's first and the trip point Gm2's first, both on the lowest word} -body {
    lassign [pumgy::regulator::Units $::regulator_test::design] enables units
    set first [dict get $::regulator_test::design notch gm1]
    list [lindex $enables 0] [lindex $enables $first] [lsort -unique [lreplace [lreplace $enables $first $first] 0 0]] \
        [lindex [split $units \n] 0] [lindex [split $units \n] 3]
} -result {low low rest {x0 mp mn op on low eb0 vddg vss gm_unit} {x1 c1 c1 c1 c1 low eb1 vddg vss gm_unit}}

# Second method for the phase margin: Middlebrook's voltage injection alone
# (Tv, exact only where the feedback input draws no current) against the
# double injection, at the lowest word at tt 27 C. Tv is read up to 100 MHz,
# because above that the input's gate capacitance lifts it back over 1.
test regulator-3.1 {the phase margin of the voltage probe alone is within 3 degrees of the double injection} -body {
    lassign [::regulator_test::bench tt_27 tt_27] figures dir
    set tv {}
    foreach {f re im} [pumgy::regulator::Waveform [file join $dir lo_tv] 3] {
        if {$f <= 1e8} {
            lappend tv $f $re $im
        }
    }
    set voltage [pumgy::measure::crossover [lmap {f re im} $tv {set f}] [lmap {f re im} $tv {list $re $im}]]
    set difference [expr {abs([dict get $voltage margin] - [dict get $figures pm_lo])}]
    if {$difference > 3} {
        error "voltage probe [dict get $voltage margin], double injection [dict get $figures pm_lo] degrees"
    }
    expr {[dict get $figures pm_lo] > 52.5}
} -result 1

# The held gm against the unit bench alone, its rail set to the settled vddg
test regulator-3.2 {the held gm at the highest word equals the unit bench's gm at the same rail within 0.5 %} -body {
    lassign [::regulator_test::bench tt_27 tt_27] figures dir
    set corner [pumgy::corners::find $::regulator_test::corners tt_27]
    set text [regsub -line {^\.param vreg\s*=.*$} [pumgy::read_file [file join $::regulator_test::root benches gm_unit.sp]] \
        ".param vreg = [dict get $figures vddg_hi_v]"]
    set deck "* gm_unit bench at the regulator's rail\n[pumgy::spice::models $corner]\n.param vdd=[dict get $corner vdd]\n$::regulator_test::unit\n$text\n.end\n"
    set folder [makeDirectory unit_at_rail]
    set values [pumgy::spice::run [pumgy::write_file [file join $folder unit.sp] $deck] [file join $folder run] gm_reg_ms]
    set ratio [expr {[dict get $figures gm_hi_ms] / [dict get $values gm_reg_ms]}]
    if {abs($ratio - 1) > 0.005} {
        error "held gm [dict get $figures gm_hi_ms] mS, unit bench [dict get $values gm_reg_ms] mS"
    }
    return ok
} -result ok

# The notch's supply bench against a second simulation: this bench holds
# the same regulator and ten units at the highest word, with the units'
# ports at their trip point instead of in the gyrator
test regulator-3.4 {the notch's vdd current and rail at full Gm equal this bench's at the highest word within 1 % and 1 mV} -body {
    lassign [::regulator_test::bench tt_27 tt_27] figures dir
    set corner [pumgy::corners::find $::regulator_test::corners tt_27]
    set cells [join [lmap cell {gm_unit cgyr_bank notch_core rail_regulator notch} {
        pumgy::read_file [file join $::regulator_test::root cells $cell.spice]
    }] \n]
    lassign [pumgy::notch::supply $::regulator_test::design [pumgy::spice::models $corner] $cells \
        [dict get $corner vdd] tt_27 [makeDirectory notch_supply]] notch
    set ratio [expr {[dict get $notch idd_full_ma] / [dict get $figures supply_hi_ma]}]
    if {abs($ratio - 1) > 0.01} {
        error "notch [dict get $notch idd_full_ma] mA, regulator bench [dict get $figures supply_hi_ma] mA"
    }
    if {abs([dict get $notch vddg_full_v] - [dict get $figures vddg_hi_v]) > 1e-3} {
        error "notch's rail [dict get $notch vddg_full_v] V, regulator bench's [dict get $figures vddg_hi_v] V"
    }
    return ok
} -result ok

# The planted offset reaches the buffer's input: the outer loop moves vset
# by it, so a row that reads about no change in gm is not a plant that went
# nowhere
test regulator-3.3 {the 2 mV offset moves vset by 2 mV within 10 %} -body {
    lassign [::regulator_test::bench tt_27 tt_27] figures dir
    set shift [dict get $figures offset_vset_mv]
    if {abs($shift - 2) > 0.2} {
        error "vset moved by $shift mV"
    }
    return ok
} -result ok

# A saturated loop (third review R3.1 and R3.4): the step resistor 8 %
# shorter puts the target out of reach at ss -40 C, where the bench must
# report the loop as saturated, with the pass device fully on
test regulator-4.1 {with the target out of reach at ss -40 C the loop saturates with the pass device fully on} -body {
    set design $::regulator_test::design
    set length [dict get $design regulation devices step xhigh l]
    dict set design regulation devices step xhigh l [format %.2f [expr {0.92 * $length}]]
    set cells [pumgy::netlist::rail_regulator $design]
    lassign [::regulator_test::bench saturated ss_m40 $cells] figures dir
    list [dict get $figures saturated_hi] [dict get $figures loop_hi] \
        [expr {[dict get $figures vsg_hi_v] >= 1.15}] [expr {[dict get $figures drop_hi_mv] <= 10}]
} -result {1 1 1 1}

cleanupTests
