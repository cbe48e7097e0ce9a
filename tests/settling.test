# The notch's settling bench: its words, enable waveforms, pick and kick
# check on hand-made data, the bench at tt_27, and the lowest word's ring
# against the port bench's notch and Re Z with the TIA's impedance
package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::settling_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable outcomes [dict create]
}
lappend auto_path [file join $::settling_test::root lib]
package require pumgy 0.1
if {[info commands ::pumgy::settling::run] eq ""} {
    source [file join $::settling_test::root lib pumgy settling.tcl]
}

proc ::settling_test::once {key command} {
    variable outcomes
    if {![dict exists $outcomes $key]} {
        set code [catch {apply [list {} $command ::settling_test]} result]
        dict set outcomes $key [list $code $result]
    }
    lassign [dict get $outcomes $key] code result
    return -code $code $result
}

proc ::settling_test::design {} {
    variable root
    once design [list pumgy::design::read [file join $root design notch.tcl]]
}

proc ::settling_test::models {corner} {
    variable root
    set corners [pumgy::corners::read [file join $root signoff notch.limits.toml]]
    pumgy::spice::models [pumgy::corners::find $corners $corner]
}

proc ::settling_test::cells {{names {gm_unit cgyr_bank notch_core rail_regulator notch}}} {
    variable root
    join [lmap cell $names {pumgy::read_file [file join $root cells $cell.spice]}] \n
}

# Samples every 1 ns to 2.1 us, zero but for a swing of early (V)
# peak-to-peak in the first window after the pulse and of late in the last
proc ::settling_test::ring {early late} {
    set start [expr {round(1e9 * ($::pumgy::settling::kick_start + $::pumgy::settling::kick_width
        + 2 * $::pumgy::settling::kick_edge))}]
    set stop [expr {$start + round(1e9 * $::pumgy::settling::kick_span)}]
    set samples {}
    for {set k 0} {$k <= 2100} {incr k} {
        set sign [expr {$k % 2 ? 0.5 : -0.5}]
        if {$k >= $start + 20 && $k <= $start + 100} {
            set value [expr {$sign * $early}]
        } elseif {$k >= $stop - 150 && $k <= $stop - 10} {
            set value [expr {$sign * $late}]
        } else {
            set value 0.0
        }
        lappend samples [expr {$k * 1e-9}] $value
    }
    return $samples
}

# The decay rate (1/s) and frequency (Hz) of a ring in samples {t v ...}
# from start to stop: a least-squares line through ln |v| at its extremes,
# and their mean spacing as half periods
proc ::settling_test::envelope {samples start stop} {
    set times {}
    set values {}
    foreach {time value} $samples {
        if {$time >= $start && $time <= $stop} {
            lappend times $time
            lappend values $value
        }
    }
    set extremes {}
    for {set k 1} {$k < [llength $values] - 1} {incr k} {
        lassign [lrange $values $k-1 $k+1] before value after
        if {($value > 0 && $value > $before && $value >= $after) || ($value < 0 && $value < $before && $value <= $after)} {
            lappend extremes [lindex $times $k] [expr {log(abs($value))}]
        }
    }
    set count [expr {[llength $extremes] / 2}]
    if {$count < 4} {
        error "envelope: $count extremes from $start to $stop s"
    }
    set mean_t [expr {[tcl::mathop::+ {*}[lmap {t y} $extremes {set t}]] / $count}]
    set mean_y [expr {[tcl::mathop::+ {*}[lmap {t y} $extremes {set y}]] / $count}]
    set top 0.0
    set bottom 0.0
    foreach {t y} $extremes {
        set top [expr {$top + ($t - $mean_t) * ($y - $mean_y)}]
        set bottom [expr {$bottom + ($t - $mean_t) ** 2}]
    }
    set span [expr {[lindex $extremes end-1] - [lindex $extremes 0]}]
    list [expr {-$top / $bottom}] [expr {($count - 1) / (2 * $span)}]
}

# words and picks
test settling-1.1 {the highest word is full Gm with the bank empty, the lowest 1 plus 1 with it full} -body {
    pumgy::settling::words [pumgy::design::notch [::settling_test::design]]
} -result {{5 5 0} {1 1 15}}

test settling-1.2 {the larger ratio is picked, unequal values in both orders} -body {
    list [pumgy::settling::worst {decay_hi 0.02 decay_lo 0.05}] [pumgy::settling::worst {decay_hi 0.05 decay_lo 0.02}] \
        [pumgy::settling::worst {decay_lo 0.02 decay_hi 0.05}] [pumgy::settling::worst {decay_lo 0.05 decay_hi 0.02}]
} -result {{decay_lo 0.05} {decay_hi 0.05} {decay_hi 0.05} {decay_lo 0.05}}

test settling-1.3 {a garbled, negative or missing ratio fails the pick} -body {
    lmap ratios {{decay_hi 0.02 decay_lo 0,05} {decay_hi 0.02 decay_lo {}} {decay_hi NaN decay_lo 0.02}
            {decay_hi -1e-9 decay_lo 0.02} {decay_hi 0.02 decay_lo} {}} {
        list [catch {pumgy::settling::worst $ratios} message] $message
    }
} -result {{1 {settling: the decay ratio of decay_lo is "0,05", not a number from 0 up}} {1 {settling: the decay ratio of decay_lo is "", not a number from 0 up}} {1 {settling: the decay ratio of decay_hi is "NaN", not a number from 0 up}} {1 {settling: the decay ratio of decay_hi is "-1e-9", not a number from 0 up}} {1 {settling: no decay ratios to judge}} {1 {settling: no decay ratios to judge}}}

# enable waveforms
test settling-2.1 {the word step's waveforms: units on and bank bits off at 1 us, back at 22 us} -body {
    set notch [pumgy::design::notch [::settling_test::design]]
    lassign [pumgy::settling::words $notch] highest lowest
    set lines [split [pumgy::settling::Drive $notch 1.2 $lowest [list 1e-6 $highest 22e-6 $lowest] 10e-9] \n]
    list [llength $lines] [lsearch -inline $lines *g1_0*] [lsearch -inline $lines *g2_4*] [lsearch -inline $lines *cg_3*]
} -result {14 {alter @ve_g1_0[pwl] = [ 0 1.2 1e-06 1.2 1.01e-06 1.2 2.2e-05 1.2 2.201e-05 1.2 ]} {alter @ve_g2_4[pwl] = [ 0 0 1e-06 0 1.01e-06 1.2 2.2e-05 1.2 2.201e-05 0 ]} {alter @ve_cg_3[pwl] = [ 0 1.2 1e-06 1.2 1.01e-06 0 2.2e-05 0 2.201e-05 1.2 ]}}

test settling-2.2 {a change before the last edge has ended fails, one just after passes} -body {
    set notch [pumgy::design::notch [::settling_test::design]]
    list [catch {pumgy::settling::Drive $notch 1.2 {1 1 15} {1e-6 {5 5 0} 1.0099e-6 {1 1 15}} 10e-9} message] $message \
        [catch {pumgy::settling::Drive $notch 1.2 {1 1 15} {1e-6 {5 5 0} 1.0101e-6 {1 1 15}} 10e-9}]
} -result {1 {settling: the word changes at 1.0099e-06 s, not after 1.01e-06 s} 0}

test settling-2.3 {an illegal word has no waveform} -body {
    pumgy::settling::Drive [pumgy::design::notch [::settling_test::design]] 1.2 {1 1 15} {1e-6 {0 5 0}} 10e-9
} -returnCodes error -result {words: w0_5_0 is not a legal word of 5 + 5 units and 4 bits}

# the kick's swing and ring
test settling-3.1 {a swing just inside either limit passes with its decay} -body {
    lmap early {1.01e-3 49.5e-3} {
        format %.4f [dict get [pumgy::settling::kick [::settling_test::ring $early [expr {$early / 20}]] case] decay]
    }
} -result {0.0500 0.0500}

test settling-3.2 {a swing just below the least fails} -body {
    pumgy::settling::kick [::settling_test::ring 0.99e-3 1e-6] case
} -returnCodes error -result {settling: case: the kick moves the port by 0.99 mV, outside 1 to 50 mV}

test settling-3.3 {a swing just above the most fails} -body {
    pumgy::settling::kick [::settling_test::ring 50.5e-3 1e-6] case
} -returnCodes error -result {settling: case: the kick moves the port by 50.5 mV, outside 1 to 50 mV}

test settling-3.4 {a garbled sample fails} -body {
    set samples [::settling_test::ring 5e-3 1e-6]
    pumgy::settling::kick [lreplace $samples 101 101 0,002] case
} -returnCodes error -result {measure: ringing: value: "0,002" is not a number}

test settling-3.5 {samples that end before the last window fail} -body {
    pumgy::settling::kick [lrange [::settling_test::ring 5e-3 1e-6] 0 3999] case
} -returnCodes error -match glob -result {measure: ringing: windows from 1.3e-8 to * reach outside the samples,*}

test settling-3.6 {the test's envelope fit on a damped sine sampled every 1 ns} -body {
    set samples {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 1e-9}]
        lappend samples $t [expr {2e-6 * exp(-5e6 * $t) * cos(2 * acos(-1) * 17.8e6 * $t + 0.3)}]
    }
    lassign [::settling_test::envelope $samples 200e-9 1e-6] rate frequency
    list [expr {abs($rate / 5e6 - 1) < 0.01}] [expr {abs($frequency / 17.8e6 - 1) < 0.005}]
} -result {1 1}

# The bench at tt_27, as signoff runs it
proc ::settling_test::bench {} {
    once bench {
        set dir [makeDirectory settling_tt_27]
        lassign [pumgy::settling::run [::settling_test::design] [::settling_test::models tt_27] \
            [::settling_test::cells] 1.2 tt_27 $dir] figures notes
        dict create figures $figures notes $notes dir $dir
    }
}

test settling-4.1 {the bench's figures at tt_27} -body {
    set figures [dict get [::settling_test::bench] figures]
    set notes [dict get [::settling_test::bench] notes]
    dict with figures {}
    list [expr {$decay_ratio == max($decay_hi, $decay_lo)}] [expr {$decay_ratio > 0 && $decay_ratio < 0.1}] \
        [expr {$kick_hi_mv > 1 && $kick_hi_mv < 50 && $kick_lo_mv > 1 && $kick_lo_mv < 50}] \
        [expr {abs($vddg_hi_v - 0.939) < 0.01 && abs($vddg_lo_v - $vddg_hi_v) < 0.01}] \
        [expr {abs($supply_hi_ma - 2.75) < 0.1 && $supply_lo_ma < 0.4 * $supply_hi_ma}] \
        [expr {$step_up_decay < 0.1 && $step_down_decay < 0.1}] \
        [expr {$step_up_ripple_mv < 1 && $step_down_ripple_mv < 1}] \
        [expr {abs($step_up_settle_mv) < 1 && abs($step_down_settle_mv) < 1}] \
        [dict get $notes decay_hi] [dict get $notes decay_lo] [dict get $notes step_up_decay]
} -result {1 1 1 1 1 1 1 1 {at w5_5_0} {at w1_1_15} {w1_1_15 to w5_5_0}}

# The lowest word rings with the series loop of the notch and the two TIA
# inputs. Near the notch f0 the loop is R + 2 Zif + jX, and its envelope
# decays at (R + 2 Re Zif) / X', where X' is the slope of its reactance in
# omega. With Cnotch (Cn per pin) in series with the inductor and the
# capacitance Cp at P across it, the notch's slope is 4 (Cn + Cp) / (w0 Cn)^2
# differentially, 2L for Cp at zero. The TIA adds little to the slope. The
# ring must decay at that rate within 15 % (0.6 % at tt_27, 21 % with Cp
# left out) and ring at f0 within 2 % (0.4 %). co1 is the equation module's
# value, from which benches/tia_model.sp is written.
test settling-4.2 {the lowest word's ring at the port against its notch and Re Z with the TIA's impedance, tt_27} -body {
    set design [::settling_test::design]
    set notch [pumgy::design::notch $design]
    set dir [dict get [::settling_test::bench] dir]
    set word [lindex [pumgy::settling::words $notch] 1]
    set op [dict create nodes [pumgy::notch::ReadNodes [file join $dir op nodes.txt]]]
    set results [pumgy::notch::search $design [::settling_test::models tt_27] [::settling_test::cells] 1.2 tt_27 \
        [list $word] $op [file join $dir search]]
    lassign [dict get $results $word] f r

    set co1 [dict get $::pumgy::equations::tia_defaults co1]
    lassign [pumgy::notch::tia_impedance $co1 $f] zr
    set upper [lindex [pumgy::notch::tia_impedance $co1 [expr {1.001 * $f}]] 1]
    set lower [lindex [pumgy::notch::tia_impedance $co1 [expr {0.999 * $f}]] 1]
    set w [expr {2 * acos(-1) * $f}]
    set cnotch [dict get $notch cnotch]
    set cn [expr {[dict get $cnotch count] * [pumgy::sizer::Mim tt_27 [dict get $cnotch w] [dict get $cnotch l]]}]
    lassign [pumgy::sizer::BankAt tt_27 [dict get $notch cgyr] [lindex $word 2]] banked fixed
    set nodes [pumgy::sizer::Nodes [pumgy::sizer::design_unit $design tt_27] 1.0 [dict get $notch gm1] \
        [dict get $notch gm2] [lindex $word 0] [lindex $word 1] $fixed]
    set cp [lindex [dict get $nodes pp] 1]
    set slope [expr {4 * ($cn + $cp) / ($w * $cn) ** 2 + 2 * ($upper - $lower) / (0.002 * $w)}]
    set hand [expr {($r + 2 * $zr) / $slope}]

    set samples [pumgy::regulator::Waveform [file join $dir ring kick_lo] 2]
    lassign [::settling_test::envelope $samples 200e-9 1e-6] rate ringing
    if {abs($rate / $hand - 1) > 0.15 || abs($ringing / $f - 1) > 0.02} {
        error "ring at [format %.4g $ringing] Hz decaying at [format %.4g $rate]/s, hand [format %.4g $f] Hz and [format %.4g $hand]/s"
    }
    return ok
} -result ok

test settling-5.1 {a netlist without the regulator fails the bench} -body {
    pumgy::settling::run [::settling_test::design] [::settling_test::models tt_27] \
        [::settling_test::cells {gm_unit cgyr_bank notch_core notch}] 1.2 tt_27 [makeDirectory settling_broken]
} -returnCodes error -match glob -result {spice: *operating_point.sp: ngspice error: *}

cleanupTests
