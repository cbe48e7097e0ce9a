# One mismatch sample's conversion against a hand figure from its inverters' imbalance
package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
lappend auto_path [file join $root lib]
package require pumgy 0.1

namespace eval ::conversion {
    variable design [pumgy::design::read [file join $::root design notch.tcl]]
    variable corners [pumgy::corners::read [file join $::root signoff notch.limits.toml]]
    variable cells [join [lmap cell {gm_unit cgyr_bank notch_core rail_regulator notch} {
        pumgy::read_file [file join $::root cells $cell.spice]
    }] \n]
    variable corner tt_27
    # the first seed whose copy I converts more than 0.2 % here
    variable seed 1
    variable word {5 5 8}
    variable pi [expr {acos(-1)}]
    # The hand figure must lie within 0.6 to 1.5 times the bench's. On both
    # copies of seeds 1 to 3 it came out at 0.64 to 1.22 times on the bench
    # with a regulator per copy, short by the terms listed at conversion-2.3,
    # and on this sample of the pair at 1.28 times, so a figure off by a
    # factor of 2 either way still fails.
    variable low 0.6
    variable high 1.5
}

# complex numbers as {re im}

proc ::conversion::Add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc ::conversion::Sub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc ::conversion::Mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc ::conversion::Div {a b} {
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    Mul $a [list [expr {$br / $norm}] [expr {-$bi / $norm}]]
}

proc ::conversion::Scale {a factor} {
    list [expr {[lindex $a 0] * $factor}] [expr {[lindex $a 1] * $factor}]
}

proc ::conversion::Abs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

# the sample

# The mismatch bench at the seed, kept for every test: the notch and the
# conversion of copy I at the word, and the folder that holds its deck
proc ::conversion::sample {} {
    variable sample
    variable design
    variable corners
    variable cells
    variable corner
    variable seed
    variable word
    if {[info exists sample]} {
        return $sample
    }
    set models [pumgy::spice::models [pumgy::corners::find $corners $corner] $seed]
    set dir [makeDirectory sample_$seed]
    lassign [pumgy::mismatch::run $design $models $cells 1.2 $corner $dir] figures notes results
    lassign [dict get $results i $word] frequency - conversion
    set sample [dict create dir $dir frequency $frequency conversion $conversion]
}

# The sample's own deck with its control block swapped: an operating point
# at the word with the gm and gds of both devices of every inverter of copy
# I, then one AC point at the bench's notch. The netlist and the seed are
# the sample's, so every device keeps its mismatch.
proc ::conversion::inverters {} {
    variable inverters
    variable design
    variable word
    if {[info exists inverters]} {
        return $inverters
    }
    set sample [sample]
    set text [pumgy::read_file [file join [dict get $sample dir] sample sample.sp]]

    set names {}
    set lines [list "set num_threads=1" [pumgy::notch::Alters [pumgy::design::notch $design] $word 1.2] op]
    foreach unit {1 2} {
        foreach index {0 1 2 3 4} {
            foreach inverter {1 2 3 4 5 6} {
                foreach {side model} {n nfet p pfet} {
                    set device "@m.xi.xcore.xu${unit}_$index.x$side$inverter.msky130_fd_pr__${model}_01v8_lvt"
                    foreach parameter {gm gds} {
                        set name ${parameter}_${unit}_${index}_$side$inverter
                        lappend lines "let $name = $device\[$parameter\]"
                        lappend names $name
                    }
                }
            }
        }
    }
    lappend lines "print [join $names]"
    set frequency [format %.7g [dict get $sample frequency]]
    lappend lines "ac lin 1 $frequency $frequency" {let ip = -i(vpi)} {let in = -i(vni)} \
        {let conversion_at_notch = mag(ip + in) / mag(ip - in)} {print conversion_at_notch}
    lappend names conversion_at_notch

    set start [string first .control $text]
    set end [string first .endc $text]
    set text [string replace $text $start [expr {$end + 4}] [join [concat .control $lines .endc] \n]]
    set dir [file join [dict get $sample dir] inverters]
    file mkdir $dir
    set deck [pumgy::write_file [file join $dir inverters.sp] $text]
    set inverters [pumgy::spice::run $deck $dir $names]
}

# The design's Cnotch (F) and the sizer's {g C} at P and G at the word
proc ::conversion::nodes {} {
    variable design
    variable corner
    variable word
    set notch [pumgy::design::notch $design]
    lassign $word n1 n2 code
    lassign [pumgy::sizer::BankAt $corner [dict get $notch cgyr] $code] banked fixed
    set nodes [pumgy::sizer::Nodes [pumgy::sizer::design_unit $design $corner] 1.0 \
        [dict get $notch gm1] [dict get $notch gm2] $n1 $n2 $fixed]
    set cnotch [dict get $notch cnotch]
    dict create cn [expr {[dict get $cnotch count] * [pumgy::sizer::Mim $corner [dict get $cnotch w] [dict get $cnotch l]]}] \
        p [dict get $nodes pp] g [dict get $nodes gg]
}

# the hand model

# parameter of one inverter, both devices, summed over the five units
proc ::conversion::Sum {values parameter unit inverter} {
    set total 0.0
    foreach index {0 1 2 3 4} {
        foreach side {n p} {
            set total [expr {$total + [dict get $values ${parameter}_${unit}_${index}_$side$inverter]}]
        }
    }
    return $total
}

# The hand figures at the notch frequency f, per ampere of differential port
# current. Unit 1 is Gm1 (pp, pn to gp, gn), unit 2 Gm2 (gp, gn to pn, pp).
# INV1 senses inp and drives outn, INV2 senses inn and drives outp, so in
# Gm2 INV1 drives pp and INV2 pn. Returns the Gm2 imbalance delta, the
# plan's figure from it alone (simple) with its share k0, the figure from
# every inverter through the common-mode loop (full) with its share k, and
# the ratio of Gm2's differential current to the port's.
proc ::conversion::hand {values nodes f} {
    variable pi
    foreach unit {1 2} {
        foreach inverter {1 2 3 4 5 6} {
            set gm($unit,$inverter) [Sum $values gm $unit $inverter]
            set gds($unit,$inverter) [Sum $values gds $unit $inverter]
        }
    }
    set w [expr {2 * $pi * $f}]
    set cn [dict get $nodes cn]
    lassign [dict get $nodes p] gp cp
    set cg [lindex [dict get $nodes g] 1]
    set notch [expr {$w * $cn}]

    # differential voltages
    # Gm2 also charges P's capacitance, so its current is 1 + Cp/Cn of the
    # port's, and G must swing to give it. Cnotch takes nearly all of the
    # port voltage, so P swings by the port current over w Cnotch.
    set out [list [expr {-(1 + $cp / $cn)}] [expr {$gp / $notch}]]
    set sum1 [expr {$gm(1,1) + $gm(1,2)}]
    set sum2 [expr {$gm(2,1) + $gm(2,2)}]
    set vg [Scale $out [expr {-2 / $sum2}]]
    set vp [list 0 [expr {1 / $notch}]]

    # imbalance currents into the pairs P and G
    set loads2 [expr {$gm(2,5) + $gm(2,6) - $gm(2,3) - $gm(2,4)
        + $gds(2,1) + $gds(2,4) + $gds(2,6) - $gds(2,2) - $gds(2,3) - $gds(2,5)}]
    set loads1 [expr {$gm(1,3) + $gm(1,4) - $gm(1,5) - $gm(1,6)
        + $gds(1,2) + $gds(1,3) + $gds(1,5) - $gds(1,1) - $gds(1,4) - $gds(1,6)}]
    set into_p [Add [Scale $vg [expr {($gm(2,2) - $gm(2,1)) / 2}]] [Scale $vp [expr {-$loads2 / 2}]]]
    set into_g [Add [Scale $vp [expr {($gm(1,2) - $gm(1,1)) / 2}]] [Scale $vg [expr {-$loads1 / 2}]]]

    # common-mode admittances
    # In common mode the diode loads and the cross-coupled pair both act as
    # diodes. The capacitance is the sizer's differential one. A nodal
    # model with the devices' own capacitance gave the same k within 1 %.
    set admittance_p [list [expr {$gm(2,3) + $gm(2,4) + $gm(2,5) + $gm(2,6)
        + $gds(2,1) + $gds(2,2) + $gds(2,3) + $gds(2,4) + $gds(2,5) + $gds(2,6)}] [expr {2 * $w * $cp}]]
    set admittance_g [list [expr {$gm(1,3) + $gm(1,4) + $gm(1,5) + $gm(1,6)
        + $gds(1,1) + $gds(1,2) + $gds(1,3) + $gds(1,4) + $gds(1,5) + $gds(1,6)}] [expr {2 * $w * $cg}]]
    set at_p [Add $admittance_p [list 0 [expr {2 * $notch}]]]

    # P alone: the share through Cnotch to the port
    set delta [expr {($gm(2,1) - $gm(2,2)) / $sum2}]
    set k0 [expr {2 * $notch / [Abs $at_p]}]
    set simple [expr {$k0 * abs($delta) * [Abs $out]}]

    # P and G with the loop through Gm1 and Gm2
    set determinant [Sub [Mul $at_p $admittance_g] [list [expr {$sum1 * $sum2}] 0]]
    set common [Div [Sub [Mul $admittance_g $into_p] [Scale $into_g $sum2]] $determinant]
    set full [expr {2 * $notch * [Abs $common]}]
    set k [expr {2 * $notch * [Abs $admittance_g] / [Abs $determinant]}]
    dict create delta $delta delta1 [expr {($gm(1,1) - $gm(1,2)) / $sum1}] simple $simple k0 $k0 \
        full $full k $k gm2_share [Abs $out]
}

# The cases whose figure misses the bench's conversion by more than the
# tolerance, with the figures printed
proc ::conversion::misses {figure} {
    variable low
    variable high
    variable corner
    variable seed
    set sample [sample]
    set model [hand [inverters] [nodes] [dict get $sample frequency]]
    set bench [dict get $sample conversion]
    set ratio [expr {[dict get $model $figure] / $bench}]
    puts [format "conversion: %s %.4f %% against the bench's %.4f %% (%.2f times), delta %+.4f %% (Gm1 %+.4f %%), k0 %.3f, k %.3f, Gm2 current %.3f of the port's" \
        $figure [expr {100 * [dict get $model $figure]}] [expr {100 * $bench}] $ratio \
        [expr {100 * [dict get $model delta]}] [expr {100 * [dict get $model delta1]}] \
        [dict get $model k0] [dict get $model k] [dict get $model gm2_share]]
    if {$ratio >= $low && $ratio <= $high} {
        return {}
    }
    list "$corner seed $seed copy I"
}

# the hand model's bookkeeping

proc ::conversion::balanced {} {
    set values [dict create]
    foreach unit {1 2} {
        foreach index {0 1 2 3 4} {
            foreach inverter {1 2 3 4 5 6} {
                set size [expr {$inverter < 3 ? 1.0 : 0.5}]
                dict set values gm_${unit}_${index}_n$inverter [expr {6e-4 * $size}]
                dict set values gm_${unit}_${index}_p$inverter [expr {4e-4 * $size}]
                dict set values gds_${unit}_${index}_n$inverter [expr {1e-5 * $size}]
                dict set values gds_${unit}_${index}_p$inverter [expr {2e-5 * $size}]
            }
        }
    }
    return $values
}

# every inverter of one unit made stronger in one half: INV1, INV6 and INV4
# drive outn, INV2, INV3 and INV5 drive outp
proc ::conversion::tilt {values unit half} {
    set inverters [expr {$half eq "outn" ? {1 6 4} : {2 3 5}}]
    foreach inverter $inverters {
        foreach parameter {gm gds} {
            dict set values ${parameter}_${unit}_0_n$inverter [expr {1.01 * [dict get $values ${parameter}_${unit}_0_n$inverter]}]
        }
    }
    return $values
}

test conversion-1.1 {balanced inverters give no conversion, and either half tilted the same way gives the same} -body {
    set nodes [dict create cn 28e-12 p {4e-4 8e-12} g {4e-4 8e-12}]
    set none [::conversion::hand [::conversion::balanced] $nodes 90e6]
    set same {}
    foreach unit {1 2} {
        set outn [::conversion::hand [::conversion::tilt [::conversion::balanced] $unit outn] $nodes 90e6]
        set outp [::conversion::hand [::conversion::tilt [::conversion::balanced] $unit outp] $nodes 90e6]
        lappend same [expr {[dict get $outn full] > 1e-5 && abs([dict get $outn full] / [dict get $outp full] - 1) < 1e-9}]
    }
    list [dict get $none full] [dict get $none simple] {*}$same
} -result {0.0 0.0 1 1}

# the sample

test conversion-2.1 {the inverters' deck holds the sample: its conversion at the bench's notch, and the sample converts more than 0.2 %} -body {
    set sample [::conversion::sample]
    set again [dict get [::conversion::inverters] conversion_at_notch]
    list [expr {abs($again / [dict get $sample conversion] - 1) < 0.01}] [expr {[dict get $sample conversion] > 2e-3}]
} -result {1 1}

# Listed miss. The plan's budget takes the conversion from Gm2's imbalance
# alone. In this sample Gm2's halves differ by 0.11 % and Gm1's by 0.50 %,
# and Gm1's loads convert the large swing at G. The figure from Gm2 alone
# is about a third of the bench's.
test conversion-2.2 {the plan's figure from Gm2's imbalance alone within 0.6 to 1.5 times the bench's} -body {
    ::conversion::misses simple
} -result {{tt_27 seed 1 copy I}}

# The figure from every inverter's gm and gds imbalance, at P and at G,
# with the common-mode loop through Gm1 and Gm2. It leaves out the rail,
# which moves with the common mode and takes the pMOS halves' imbalance
# (about +7 % on this sample in a nodal model of every device), the
# imbalance of the devices' capacitance (+2 %) and the Cgyr bank. Without
# any mismatch the bank alone converts 0.04 % at this word, and with ideal
# capacitors in its place the conversion vanishes. With every inverter of
# seed 2's copy I matched, the rest of that copy still converted about
# 0.07 %. The unequal Cnotch pair adds under 1 %.
test conversion-2.3 {the figure from every inverter through the common-mode loop within 0.6 to 1.5 times the bench's} -body {
    ::conversion::misses full
} -result {}

cleanupTests
