# rail_regulator's bench: its probe copy and readers, its loop gain against a second probe, its held gm
# against the unit bench alone, its supply current against the notch's, the saturated loop at ss -40 C,
# and the I/Q pair against one copy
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
proc ::regulator_test::bench {name corner {cells ""} {design ""} {copies 1}} {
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
            [dict get $design regulation vddg_v $corner] $dir $copies] figures reasons
        dict set runs $name [list $figures $dir]
    }
    dict get $runs $name
}

# Synthetic files for figures in dir: the loop probes and rail impedance of
# a single-pole loop, and a rail that rings after each event and then keeps
# a sine of a known peak-to-peak in its last window. ripples gives that
# peak-to-peak (V) by event: step_up, step_down and turnon.
proc ::regulator_test::synthetic {dir ripples} {
    set pi [expr {acos(-1)}]
    set rail 0.94
    set current 2.75e-3

    # AC: Tv = Ti = 1 + 2T gives the double injection's T exactly
    set gain 100.0
    set pole 30e3
    set zero 40e6
    set probe {}
    set impedance {}
    for {set index 0} {$index <= 140} {incr index} {
        set f [expr {100 * 10 ** ($index / 20.0)}]
        set x [expr {$f / $pole}]
        set re [expr {1 + 2 * $gain / (1 + $x ** 2)}]
        set im [expr {-2 * $gain * $x / (1 + $x ** 2)}]
        lappend probe [format "%.15g %.15g %.15g" $f $re $im]
        set y [expr {$f / $zero}]
        lappend impedance [format "%.15g %.15g %.15g" $f [expr {1 / (1 + $y ** 2)}] [expr {-$y / (1 + $y ** 2)}]]
    }
    foreach word {lo hi} {
        foreach probe_name {tv ti} {
            pumgy::write_file [file join $dir ${word}_$probe_name] "frequency $probe_name\n[join $probe \n]\n"
        }
        pumgy::write_file [file join $dir ${word}_z] "frequency z\n[join $impedance \n]\n"
    }

    # Transients on a 10 ns grid. Each late window starts on a sample, at
    # the sine's zero, so that its peaks land on samples.
    set step 1e-8
    set events [list step_up $pumgy::regulator::step_up step_down $pumgy::regulator::step_down \
        turnon $pumgy::regulator::turn_on]
    set span $pumgy::regulator::span
    set window $pumgy::regulator::window
    foreach {event start} $events {
        set first [expr {round($start / $step)}]
        set late [expr {round(($start + $span - $window) / $step)}]
        set last [expr {round(($start + $span) / $step)}]
        dict set marks $event [list $first $late $last [dict get $ripples $event]]
    }
    foreach {name count events} [list step 4100 {step_up step_down} turnon 2100 turnon] {
        set rows {}
        for {set index 0} {$index <= $count} {incr index} {
            set value [expr {$name eq "turnon" ? 0.0 : $rail}]
            set drawn [expr {$name eq "turnon" ? 1e-9 : $current}]
            foreach event $events {
                lassign [dict get $marks $event] first late last ripple
                if {$index < $first} {
                    continue
                }
                set time [expr {($index - $first) * $step}]
                if {$index < $late} {
                    set ring [expr {5e-3 * exp(-$time / 2e-6) * sin(2 * $pi * $time / 0.5e-6)}]
                    set value [expr {$name eq "turnon" ? $rail * (1 - exp(-$time / 0.2e-6)) + $ring : $rail + $ring}]
                    set drawn [expr {$current * (1 + 0.1 * exp(-$time / 1e-6))}]
                } elseif {$index <= $last} {
                    set value [expr {$rail + $ripple / 2 * sin(2 * $pi * ($index - $late) / 40.0)}]
                    set drawn $current
                } else {
                    set value $rail
                    set drawn $current
                }
            }
            set time [format %.15g [expr {$index * $step}]]
            if {$name eq "turnon"} {
                lappend rows [format "%s %.15g %.15g" $time $value $drawn]
            } else {
                lappend rows [format "%s %.15g" $time $value]
            }
        }
        set header [expr {$name eq "turnon" ? "time v(vddg) idd" : "time v(vddg)"}]
        pumgy::write_file [file join $dir $name] "$header\n[join $rows \n]\n"
    }

    # printed values by quantity
    set quantities [dict create vddg $rail vsg 0.32 drop 0.265 idd $current vset 0.708 gm 2.22e-3]
    set values [dict create]
    foreach name $pumgy::regulator::printed {
        dict set values $name [dict get $quantities [lindex [split $name _] end]]
    }
    return $values
}

# ok, or the ripple figure against the rail's peak-to-peak in mV
proc ::regulator_test::ripple {figures name expected} {
    set value [dict get $figures $name]
    if {abs($value / $expected - 1) <= 1e-6} {
        return ok
    }
    format "%s is off the peak-to-peak of the rail: %.6g mV against %.6g mV" $name $value $expected
}

# the deck's instances of cell, each as its list of tokens
proc ::regulator_test::instances {deck cell} {
    set found {}
    foreach line [split $deck \n] {
        set tokens [regexp -all -inline {\S+} $line]
        if {[string match -nocase {[xr]*} [lindex $tokens 0]] && $cell in $tokens} {
            lappend found $tokens
        }
    }
    return $found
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

# The planted ripple fault must still apply to the committed source, and
# change the turn-on ripple's line alone
test regulator-1.7 {the turnon_ripple_scale patch applies to the committed source and drops the 1e3 of turnon_ripple_mv only} -body {
    set folder [makeDirectory ripple_fault_copy]
    file mkdir [file join $folder lib pumgy]
    set source [file join $::regulator_test::root lib pumgy regulator.tcl]
    file copy -force $source [file join $folder lib pumgy]
    set patch [file join $::regulator_test::root tests faults turnon_ripple_scale.patch]
    exec patch -s -p1 -d $folder -i $patch
    set before [split [pumgy::read_file $source] \n]
    set after [split [pumgy::read_file [file join $folder lib pumgy regulator.tcl]] \n]
    set removed [lmap line $before {expr {$line in $after ? [continue] : [string trim $line]}}]
    set added [lmap line $after {expr {$line in $before ? [continue] : [string trim $line]}}]
    set first [split [pumgy::read_file $patch] \n]
    list $removed $added [expr {[llength $after] - [llength $before]}] \
        [string match "Deliberate test bug*" [lindex $first 0]]
} -result [list {{dict set figures turnon_ripple_mv [expr {1e3 * [dict get $late peak]}]}} \
    {{dict set figures turnon_ripple_mv [dict get $late peak]}} 0 1]

test regulator-1.8 {the bench refuses three copies} -body {
    pumgy::regulator::run $::regulator_test::design {} {} 1.2 2.244 0.94 [file join [temporaryDirectory] three] 3
} -returnCodes error -result {regulator: the bench runs one copy or a pair, not 3 copies}

test regulator-1.9 {the regulator command refuses three copies} -body {
    list [catch {exec [info nameofexecutable] [file join $::regulator_test::root bin pumgy] regulator \
        -copies 3 -corner tt_27 -dir [file join [temporaryDirectory] three]} message] $message
} -result {1 {pumgy regulator: -copies is 1 or 2, not 3}}

# readers
test regulator-2.1 {a waveform row with a word in it is refused} -body {
    set path [makeFile " time v(vddg)\n 0 1\n 1e-9 1\n 2e-9 x\n 3e-9 1\n 4e-9 1" garbled_wave]
    pumgy::regulator::Waveform $path 2
} -returnCodes error -match glob -result {regulator: *garbled_wave: x is not a number}

test regulator-2.2 {a waveform row with a column missing is refused} -body {
    set path [makeFile " time v(vddg)\n 0 1\n 1e-9\n 2e-9 1\n 3e-9 1\n 4e-9 1" short_wave]
    pumgy::regulator::Waveform $path 2
} -returnCodes error -match glob -result {*short_wave: row " 1e-9" has 1 columns, not 2}

test regulator-2.7 {a waveform row with a column too many is refused} -body {
    set path [makeFile " time v(vddg)\n 0 1\n 1e-9 1\n 2e-9 1 1\n 3e-9 1\n 4e-9 1" long_wave]
    pumgy::regulator::Waveform $path 2
} -returnCodes error -match glob -result {*long_wave: row " 2e-9 1 1" has 3 columns, not 2}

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

# The ripple figures from synthetic waveforms, each rail with its own
# peak-to-peak in the last window, so that a lost or doubled factor 1e3 or
# two figures swapped are seen. The rows' limits are 1 mV, which a figure
# 1000 times too small would always meet.
test regulator-2.8 {the ripple figures are 1e3 times the rail's peak-to-peak in the last window, in mV} -body {
    set folder [makeDirectory synthetic]
    set values [::regulator_test::synthetic $folder {step_up 0.3e-3 step_down 0.2e-3 turnon 0.4e-3}]
    lassign [pumgy::regulator::figures $folder $values 2.244] figures reasons
    list [::regulator_test::ripple $figures turnon_ripple_mv 0.4] \
        [::regulator_test::ripple $figures step_up_ripple_mv 0.3] \
        [::regulator_test::ripple $figures step_down_ripple_mv 0.2]
} -result {ok ok ok}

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

# The pair's leader holds the same gm as one copy alone with twice the
# load. The measured unit sits on the leader's vddg, so the strap's drop
# does not enter here.
test regulator-5.1 {the pair's held gm at the highest word equals one copy's within 0.2 %} -body {
    lassign [::regulator_test::bench tt_27 tt_27] single
    lassign [::regulator_test::bench pair_tt_27 tt_27 "" "" 2] pair
    set ratio [expr {[dict get $pair gm_hi_ms] / [dict get $single gm_hi_ms]}]
    if {abs($ratio - 1) > 0.002} {
        error "pair [dict get $pair gm_hi_ms] mS, one copy [dict get $single gm_hi_ms] mS"
    }
    return ok
} -result ok

# The pair draws two cores and one regulator's own bias. One copy's units
# each draw (I_hi - I_lo) / 8, eight more on at the highest word than at the
# lowest, and the rest of I_hi is the regulator's own; the pair should then
# draw 2 - own / I_hi times one copy, plus the follower's rail divider and
# leakage. At tt 27 C that is 2 - 0.278 / 2.753 = 1.899, and the bench
# gives 1.903.
test regulator-5.2 {the pair's supply current at the highest word is within 0.01 of two cores and one bias times one copy's} -body {
    lassign [::regulator_test::bench tt_27 tt_27] single
    lassign [::regulator_test::bench pair_tt_27 tt_27 "" "" 2] pair
    lassign [pumgy::regulator::Units $::regulator_test::design] enables
    set units [llength $enables]
    set lowest [llength [lsearch -all -exact $enables low]]
    set high [dict get $single supply_hi_ma]
    set unit [expr {($high - [dict get $single supply_lo_ma]) / ($units - $lowest)}]
    set own [expr {$high - $units * $unit}]
    set expected [expr {2 - $own / $high}]
    set ratio [expr {[dict get $pair supply_hi_ma] / $high}]
    if {abs($ratio - $expected) > 0.01} {
        error [format "pair %.4f mA, one copy %.4f mA, ratio %.4f against %.4f (the regulator's own %.4f mA)" \
            [dict get $pair supply_hi_ma] $high $ratio $expected $own]
    }
    return ok
} -result ok

test regulator-5.3 {the pair's deck has one follower with follow on vdd, its ten units on vddgq and one strap} -body {
    lassign [::regulator_test::bench pair_tt_27 tt_27 "" "" 2] figures dir
    set deck [pumgy::read_file [file join $dir regulator.sp]]
    set follow [lmap tokens [::regulator_test::instances $deck rail_regulator] {lindex $tokens end-4}]
    set rails [lmap tokens [::regulator_test::instances $deck gm_unit] {lindex $tokens end-2}]
    set straps [lmap tokens [::regulator_test::instances $deck $pumgy::regulator::strap_model] {lrange $tokens 1 2}]
    list [llength [lsearch -all -exact $follow vdd]] [llength [lsearch -all -exact $follow vss]] [llength $follow] \
        [llength [lsearch -all -exact $rails vddgq]] [llength [lsearch -all -exact $rails vddg]] $straps
} -result {1 1 2 10 10 {{vddg vddgq}}}

# The strap's drop by hand: the follower's current, the pair's supply less
# one copy's (its ten units, rail divider and leakage), through one square
# of met5 at the kit's 27.5 mohm at tt
test regulator-5.4 {the pair's strap drop at the highest word is the follower's current times 27.5 mohm within 3 %} -body {
    lassign [::regulator_test::bench tt_27 tt_27] single
    lassign [::regulator_test::bench pair_tt_27 tt_27 "" "" 2] pair
    set follower [expr {[dict get $pair supply_hi_ma] - [dict get $single supply_hi_ma]}]
    set expected [expr {$follower * 0.0275}]
    set drop [dict get $pair strap_hi_mv]
    if {abs($drop / $expected - 1) > 0.03} {
        error [format "strap drop %.5f mV against %.5f mV by hand" $drop $expected]
    }
    list [dict exists $single strap_hi_mv] [expr {$drop < 0.3}]
} -result {0 1}

cleanupTests
