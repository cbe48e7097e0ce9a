# Sizer: the specification's notch from the committed tables, without simulation
namespace eval ::pumgy::sizer {
    variable pi [expr {acos(-1)}]

    # The specification's rows, as the limits file gives them
    variable rows {
        f_low {tune_low max 1e6}
        f_high {tune_high min 1e6}
        rgyr {rgyr max 1}
        passive {passive min 1}
        supply {supply_current max 1e-3}
        area {area max 1}
        step {tune_step max 0.01}
    }
    variable limits_file [file join $::pumgy::root signoff notch.limits.toml]

    # Regulation. The gm target u is the unit's gm at the reference corner on
    # the rail that the pass device, header and footer leave, at most 10 mV
    # under the supply; at the other corners it follows 1/R of the reference
    # resistor. The replica sees a copy of the header and footer, so the
    # target holds at the inverters' own rail.
    variable reference ss_m40
    variable dropout 0.010
    # An I and a Q notch share the leader's regulator, so its pass device
    # carries this many cores at full Gm within the dropout.
    variable cores 2
    # The pass device takes the shortest of these lengths whose leakage with
    # its gate at vdd stays under leak_share of the lightest word's two
    # units at every corner. At L 0.35 um the pass device of two cores leaks
    # about 0.75 mA at ff 85 C, as much as the 1 plus 1 word draws, and the
    # rail then sits on the leakage after turn-on until vset has ramped up.
    variable pass_lengths {0.35 0.5 0.7}
    variable leak_share 0.25
    # The met5 strap between the vddg pins of two abutted copies, w by l um:
    # one square, at most 50 mohm at the kit's highest sheet resistance, so
    # the two cores' rails differ by well under 0.3 mV.
    variable strap {w 50 l 50}
    variable switch_drop 0.005
    # The switches' schematic drop is sized for the budget over this factor,
    # the largest extracted over schematic switch resistance of the units
    # drawn so far: 1.52 for the first gm_unit (L 0.7 um, 10 um fingers),
    # 1.89 for a unit in 2.5 um fingers with 6 um bus bands, and with the
    # 10 um bands of layout/gm_unit.tcl 1.40 for one of 67 switch fingers
    # and 1.79 for one of 136, whose rails are longer.
    variable wiring 1.9
    variable switch_length 0.35

    # Reference resistor: res_xhigh_po and res_high_po in series, in the
    # proportion that cancels the first-order temperature coefficient at tt
    variable resistor_width 0.69

    # Unit structure: the diode loads are half the transconductor, the
    # cross-coupled pair is (1 + excess) times the loads, every pMOS twice
    # its nMOS (the inverter of the tables)
    variable load_ratio 0.5

    # Search
    variable lengths {0.35 0.5 0.7}
    variable excesses {0 0.05 0.1 0.15}
    variable gm1_counts {2 3 4 5 6}
    variable gm2_counts {2 3 4 5 6 7 8 9 10 11 12 13 14}
    variable most_bits 7
    # Each candidate keeps this much frequency in hand at both ends of the
    # range, for the wiring that extraction adds and the model's own error.
    variable frequency_margin 0.08
    # The rgyr row's margin is taken on the model's figure times an
    # allowance of 1.05 + rgyr_error (F - 1), with F the unit's cancellation
    # at its worst corner: its go without the cross-coupled pair over its go
    # with it (1 without excess). Without excess the model's Re Z agreed with
    # ngspice AC of the notch core within 4 %. With an excess of 0.05 (F of
    # 1.4 to 1.9) ngspice read Re Z at full Gm with the bank on up to 1.33
    # times the model's, because go is then a difference of the loads' gm.
    variable rgyr_error 0.45
    variable cnotch_fractions {1.0 0.6 0.4 0.25 0.15}
    # The screening takes the mismatch bound at -40 C only, where go is
    # smallest against gm; the realized candidates take it at every corner.
    variable spread_corners {ss_m40 tt_m40 ff_m40}
    # A bank switch is sized so that w R C is this at the top of the range.
    variable switch_phase 0.03
    variable switch_finger 2.5

    # Layout estimate. MiM units of an array sit at their capm size plus the
    # kit generator's bottom-plate surround (0.2 um each side) and spacing
    # (1.2 um), and each array has a ring of dummy units. The two Cnotch
    # share one interleaved array. The unit's rows follow layout/gm_unit.tcl.
    variable mim_space 1.6
    # least height of a device row's bus band, band_min of layout/gm_unit.tcl
    variable row_band 10.0
    variable cnotch_unit_max 30.0

    # The inverter that makes each unit's header gate, and the off nMOS that
    # leaks each bank switch node to vss: small devices whose sizes matter
    # only for their leakage and capacitance
    variable enable {n {w 1 l 0.35 nf 1} p {w 2 l 0.35 nf 1}}
    variable pulldown {w 0.42 l 0.35 nf 1}

    # Regulator allowances, until its own step sizes it: a replica of a
    # quarter of the input pair, amplifier and reference bias, core area and
    # rail decoupling
    variable replica_share 0.25
    variable regulator_bias 150e-6
    variable regulator_core 10000.0
    variable decoupling 10e-12

    # Regulator devices that the search does not size: mirrors of one unit
    # device each, so that every ratio is a count of equal instances (the
    # kit's ss and ff corners move a 2-finger against a 40-finger device by
    # 2 %), the amplifiers, the shutdown switches and the rail divider
    # (0.75 of vddg, which keeps the buffer's nMOS pair in saturation from
    # 0.73 to 1.2 V). w is one finger's width.
    variable regulator_fixed {
        mirror {n {w 1 l 2 nf 2} p {w 1 l 2 nf 2}}
        logic {n {w 1 l 0.35 nf 1} p {w 2 l 0.35 nf 1}}
        switch {n {w 1 l 0.35 nf 1} p {w 2 l 0.35 nf 1}}
        rail_switch {n {w 5 l 0.35 nf 4}}
        hold_n {n {w 0.42 l 1 nf 1}}
        hold_p {p {w 0.42 l 4 nf 1}}
        pullup {p {w 0.42 l 16 nf 1}}
        trip {n {w 2.5 l 0.5 nf 4} p {w 5 l 0.5 nf 4}}
        sense {n {w 2.5 l 0.5 nf 32} p {w 5 l 0.5 nf 32}}
        amplifier {n {w 5 l 1 nf 2} p {w 4 l 1 nf 1}}
        integrator {n {w 5 l 4 nf 4} p {w 8 l 4 nf 1}}
        output {p {w 8 l 4 nf 2}}
        bias {xhigh {w 0.69 l 4.6}}
        zero {xhigh {w 0.69 l 40}}
        divider_top {high {w 0.35 l 19}}
        divider_bottom {high {w 0.35 l 58}}
    }
    # The replica's gm is 2 injection / (step R), with R the step resistor
    # from end to end; its input step is about 25 mV at tt.
    variable regulator_counts {
        reference 8 multiplier 64 startup 4 step 1 injection 40 integrator 4 sink 4
        amplifier 8 bias 1 stage 3 load 3
    }
    # The integrator's Miller capacitance, and the MiM on each mirror line,
    # without which the reference current rang at 18 MHz at ff -40 C
    variable hold_capacitance 5e-12
    variable bias_capacitance 1e-12
    variable step_width 0.69
}

# targets

# The default target, read from the specification's limits file: the bound of
# each row, in SI units
proc ::pumgy::sizer::default_target {} {
    variable rows
    variable limits_file
    set found [::pumgy::corners::rows $limits_file]
    set target [dict create]
    dict for {key row} $rows {
        lassign $row name side scale
        if {![dict exists $found $name $side]} {
            return -code error "sizer: [::pumgy::display $limits_file] has no $side for row $name"
        }
        dict set target $key [expr {[dict get $found $name $side] * $scale}]
    }
    dict set target corners [lmap corner [::pumgy::corners::read $limits_file] {dict get $corner name}]
    return $target
}

# A target from options over the default; each value a plain number
proc ::pumgy::sizer::target {overrides} {
    set target [default_target]
    dict for {key value} $overrides {
        if {![dict exists $target $key]} {
            return -code error "sizer: target $key is unknown, expected one of: [dict keys $target]"
        }
        if {$key eq "corners"} {
            set every [dict get [default_target] corners]
            foreach corner $value {
                if {$corner ni $every} {
                    return -code error "sizer: corner $corner is not in the specification, expected some of: $every"
                }
            }
            if {[llength $value] == 0} {
                return -code error "sizer: no corner given"
            }
        } elseif {![::pumgy::design::IsNumber $value] || $value <= 0} {
            return -code error "sizer: target $key value $value is not a positive number"
        }
        dict set target $key $value
    }
    if {[dict get $target f_low] >= [dict get $target f_high]} {
        return -code error "sizer: the lowest notch ([Mhz [dict get $target f_low]] MHz) must lie below the highest ([Mhz [dict get $target f_high]] MHz)"
    }
    set corners [dict get $target corners]
    variable reference
    if {$reference ni $corners} {
        dict set target corners [linsert $corners 0 $reference]
    }
    return $target
}

# kit data from the tables

proc ::pumgy::sizer::Corner {name} {
    variable limits_file
    ::pumgy::corners::find [::pumgy::corners::read $limits_file] $name
}

# the corner's supply, the gate drive of the bank switches
proc ::pumgy::sizer::Vdd {name} {
    dict get [Corner $name] vdd
}

# The inverter rows of one length at one corner, each a dict of figures,
# ordered by rail
proc ::pumgy::sizer::InverterRows {corner length} {
    variable cache
    set key [list inverter $corner $length]
    if {[info exists cache($key)]} {
        return $cache($key)
    }
    set data [::pumgy::tables::Load inverter_$corner]
    set at [lsearch -exact -real [dict get $data lengths] $length]
    if {$at < 0} {
        return -code error "sizer: the inverter table of $corner has no length $length um"
    }
    set length [lindex [dict get $data lengths] $at]
    set figures [dict get $::pumgy::tables::figures inverter]
    set rows {}
    foreach rail [dict get $data seconds] {
        set row [lindex [dict get $data curves $length $rail] 0]
        set values [dict create rail $rail]
        dict for {figure column} $figures {
            dict set values $figure [lindex $row $column]
        }
        lappend rows $values
    }
    set cache($key) $rows
}

# The inverter's figures where its gm is gm, in SI units: the rail is found
# on the table between the two rails that bracket gm, and every figure is
# interpolated with the same fraction of log gm, currents and conductances
# on a log scale. Beyond the top rail it returns {}.
proc ::pumgy::sizer::InverterAtGm {corner length gm} {
    set rows [InverterRows $corner $length]
    set previous {}
    foreach row $rows {
        set here [Si $row]
        if {[dict get $here gm] >= $gm} {
            if {$previous eq ""} {
                return -code error "sizer: gm [format %.4g $gm] S is under the lowest rail's at $corner, L $length um"
            }
            set low [expr {log([dict get $previous gm])}]
            set high [expr {log([dict get $here gm])}]
            set fraction [expr {(log($gm) - $low) / ($high - $low)}]
            return [Blend $previous $here $fraction]
        }
        set previous $here
    }
    return {}
}

# The inverter's figures at a rail
proc ::pumgy::sizer::InverterAtRail {corner length rail} {
    set rows [InverterRows $corner $length]
    set previous {}
    foreach row $rows {
        set here [Si $row]
        if {[dict get $here rail] >= $rail - 1e-12} {
            if {$previous eq "" || [dict get $here rail] == $rail} {
                return $here
            }
            set fraction [expr {($rail - [dict get $previous rail]) / ([dict get $here rail] - [dict get $previous rail])}]
            return [Blend $previous $here $fraction]
        }
        set previous $here
    }
    return -code error "sizer: rail $rail V is above the inverter table at $corner"
}

# table units to SI, with the terminal gm and gds of the AC columns
proc ::pumgy::sizer::Si {row} {
    set si [dict create rail [dict get $row rail] vtrip [dict get $row vtrip] \
        idd [expr {[dict get $row idd] * 1e-6}]]
    dict set si gm [expr {[dict get $row gmac] * 1e-3}]
    dict set si gds [expr {[dict get $row gdsac] * 1e-6}]
    foreach figure {c11 c12 c21 c22 c11off c12off c21off c22off} {
        dict set si $figure [expr {[dict get $row $figure] * 1e-15}]
    }
    foreach figure {g11off g12off g21off g22off} {
        dict set si $figure [expr {[dict get $row $figure] * 1e-6}]
    }
    return $si
}

proc ::pumgy::sizer::Blend {low high fraction} {
    set blended [dict create]
    dict for {figure value} $low {
        set other [dict get $high $figure]
        if {$figure in {idd gm gds} && $value > 0 && $other > 0} {
            dict set blended $figure [expr {exp((1 - $fraction) * log($value) + $fraction * log($other))}]
        } else {
            dict set blended $figure [expr {(1 - $fraction) * $value + $fraction * $other}]
        }
    }
    return $blended
}

# Switch on-resistance times width (ohm um) of the nMOS at VGS or the pMOS at
# VSG vg
proc ::pumgy::sizer::SwitchResistance {corner side vg} {
    variable switch_length
    set figure [expr {$side eq "n" ? "rnw" : "rpw"}]
    ::pumgy::tables::lookup_switch switch_$corner $figure -l $switch_length -vg $vg
}

# Capacitance of an off bank switch per um of width (F/um), the drain to
# ground and twice the drain to source, which the antisymmetric half circuit
# grounds at its middle
proc ::pumgy::sizer::OffCapacitance {corner} {
    variable switch_length
    set drain [::pumgy::tables::lookup_switch switch_$corner cnoff -l $switch_length -vg [Vdd $corner]]
    set coupling [::pumgy::tables::lookup_switch switch_$corner cnds -l $switch_length -vg [Vdd $corner]]
    expr {($drain + 2 * $coupling) * 1e-15}
}

proc ::pumgy::sizer::Mim {corner width length} {
    variable cache
    set key [list mim $corner $width $length]
    if {![info exists cache($key)]} {
        set cache($key) [::pumgy::tables::mim_capacitance $corner $width $length]
    }
    return $cache($key)
}

# Reference resistor of the pair at a corner, for a fixed length of each kind
proc ::pumgy::sizer::ReferenceResistance {corner} {
    variable resistor_width
    variable cache
    if {![info exists cache(share)]} {
        # share of res_high_po per um of res_xhigh_po that cancels the slope
        # from -40 C to 85 C at tt
        set xcold [::pumgy::tables::resistance tt_m40 xhigh $resistor_width 10]
        set xhot [::pumgy::tables::resistance tt_85 xhigh $resistor_width 10]
        set hcold [::pumgy::tables::resistance tt_m40 high $resistor_width 10]
        set hhot [::pumgy::tables::resistance tt_85 high $resistor_width 10]
        if {($hhot - $hcold) * ($xcold - $xhot) <= 0} {
            return -code error "sizer: the two reference resistors do not have opposite temperature coefficients"
        }
        set cache(share) [expr {($xcold - $xhot) / ($hhot - $hcold)}]
    }
    expr {[::pumgy::tables::resistance $corner xhigh $resistor_width 10]
        + $cache(share) * [::pumgy::tables::resistance $corner high $resistor_width 10]}
}

# relative standard deviation of one unit-size inverter's gm
proc ::pumgy::sizer::GmSigma {corner length rail} {
    variable cache
    set key [list sigma $corner $length $rail]
    if {![info exists cache($key)]} {
        set cache($key) [expr {[::pumgy::tables::lookup_mismatch mismatch_$corner sigma_gm -l $length -rail $rail] / 100.0}]
    }
    return $cache($key)
}

# unit model

# The gm target at each corner, for a unit whose transconductor is size times
# the table's inverter: {corner gm ...}
proc ::pumgy::sizer::targets {corners length size} {
    variable reference
    variable dropout
    set inner [expr {[dict get [Corner $reference] vdd] - $dropout}]
    set u [expr {$size * [dict get [InverterAtRail $reference $length $inner] gm]}]
    set resistance [ReferenceResistance $reference]
    set targets [dict create]
    foreach corner $corners {
        dict set targets $corner [expr {$u * $resistance / [ReferenceResistance $corner]}]
    }
    return $targets
}

# One unit at one corner, its transconductor size times the table's
# inverter, loads in proportion: the inverters' rail, the rail vddg that the
# regulator sets, gm, go, supply current, switch drop, the on and off
# two-ports of the half circuit and its trip point. head and foot are the
# switches' widths in um. Where the target is out of reach the loop
# saturates, and the pass device leaves vddg at the supply less its share of
# the dropout. Drops are the schematic's; the wiring allowance enters only
# the switches' sizing.
proc ::pumgy::sizer::unit {corner length excess size gm_target head foot} {
    variable load_ratio
    variable dropout
    variable switch_drop
    set supply [dict get [Corner $corner] vdd]
    set loads [expr {$size * $load_ratio}]
    set cross [expr {$loads * (1 + $excess)}]
    set inverters [expr {2 * ($size + $loads + $cross)}]

    set inverter [InverterAtGm $corner $length [expr {$gm_target / $size}]]
    set pass_rail [expr {$supply - ($dropout - $switch_drop)}]
    set saturated [expr {$inverter eq "" || [dict get $inverter rail] > $pass_rail}]
    set vddg [expr {$saturated ? $pass_rail : [dict get $inverter rail]}]
    set drop 0.0
    for {set pass 0} {$pass < 4} {incr pass} {
        if {$saturated} {
            set inverter [InverterAtRail $corner $length [expr {$pass_rail - $drop}]]
        }
        set current [expr {$inverters * [dict get $inverter idd]}]
        set resistance [expr {[SwitchResistance $corner p $vddg] / $head + [SwitchResistance $corner n $supply] / $foot}]
        set drop [expr {$current * $resistance}]
        if {!$saturated} {
            set vddg [expr {[dict get $inverter rail] + $drop}]
        }
    }
    set inner [dict get $inverter rail]

    dict with inverter {}
    set g [expr {$size * $gm}]
    set go [expr {($size + $loads + $cross) * $gds + ($loads - $cross) * $gm}]

    # two-ports of the differential half circuit, enabled and disabled
    set on [UnitTwoport [list 0 $c11] [list 0 $c12] [list $gm $c21] [list $gds $c22] $size $loads $cross]
    set off [UnitTwoport [list $g11off $c11off] [list $g12off $c12off] [list $g21off $c21off] [list $g22off $c22off] \
        $size $loads $cross]
    dict create corner $corner rail $inner vddg $vddg saturated $saturated gm $g go $go \
        gds $gds gm_inverter $gm current $current drop $drop on $on off $off excess $excess \
        length $length trip $vtrip
}

# A unit's two-port of its half circuit from one inverter's y entries, each
# {g C}, for inverters of sizes size (transconductor), loads (diode) and
# cross (cross-coupled pair). At an output the transconductor and both load
# pairs add their output admittance, the diode its input admittance and its
# couplings with the sign of a short, and the cross-coupled pair its input
# admittance and its couplings with the sign of the opposite half:
#   y22 = (size + loads + cross) y22 + (loads + cross) y11
#         + (loads - cross) (y12 + y21)
proc ::pumgy::sizer::UnitTwoport {y11 y12 y21 y22 size loads cross} {
    set all [expr {$size + $loads + $cross}]
    set output {}
    foreach k {0 1} {
        lappend output [expr {$all * [lindex $y22 $k] + ($loads + $cross) * [lindex $y11 $k]
            + ($loads - $cross) * ([lindex $y12 $k] + [lindex $y21 $k])}]
    }
    ::pumgy::gyrator::twoport [lmap v $y11 {expr {$size * $v}}] [lmap v $y12 {expr {$size * $v}}] \
        [lmap v $y21 {expr {$size * $v}}] $output
}

# Header and footer widths per unit of transconductor size (um): the least
# total width whose drop, with the wiring allowance, meets the budget at the
# reference corner with the unit on the full supply, as the unit bench's
# unit_switch_drop row measures it. The budget keeps a twentieth in hand.
proc ::pumgy::sizer::switches {length excess} {
    variable reference
    variable switch_drop
    variable wiring
    variable load_ratio
    set supply [dict get [Corner $reference] vdd]
    set inverter [InverterAtRail $reference $length [expr {$supply - $switch_drop}]]
    set inverters [expr {2 * (1 + $load_ratio + $load_ratio * (1 + $excess))}]
    set current [expr {$inverters * [dict get $inverter idd]}]
    set rp [SwitchResistance $reference p $supply]
    set rn [SwitchResistance $reference n $supply]
    set k [expr {0.95 * $switch_drop / ($wiring * $current)}]
    set sum [expr {sqrt($rp) + sqrt($rn)}]
    list [expr {sqrt($rp) * $sum / $k}] [expr {sqrt($rn) * $sum / $k}]
}

# The units of one length and excess at every corner, for transconductor
# size 1; {} where the unit latches (go not positive) at some corner
proc ::pumgy::sizer::units {corners length excess} {
    set targets [targets $corners $length 1.0]
    lassign [switches $length $excess] head foot
    set units [dict create]
    foreach corner $corners {
        set unit [unit $corner $length $excess 1.0 [dict get $targets $corner] $head $foot]
        if {[dict get $unit go] <= 0} {
            return {}
        }
        dict set units $corner $unit
    }
    list $units $head $foot
}

# MiM capacitance of a corner over that at tt 27 C, for a unit of w by w um
proc ::pumgy::sizer::MimFactor {corner width} {
    expr {[Mim $corner $width $width] / [Mim tt_27 $width $width]}
}

proc ::pumgy::sizer::Mhz {value} {
    format %.1f [expr {$value / 1e6}]
}

# The full-Gm word, the 1 plus 1 word and the nodes of any word, for the
# units of size 1 at one corner scaled by size
proc ::pumgy::sizer::Nodes {unit size total1 total2 n1 n2 cg} {
    set on [::pumgy::gyrator::scale [dict get $unit on] $size]
    set off [::pumgy::gyrator::scale [dict get $unit off] $size]
    set gm1 [::pumgy::gyrator::sum [::pumgy::gyrator::scale $on $n1] [::pumgy::gyrator::scale $off [expr {$total1 - $n1}]]]
    set gm2 [::pumgy::gyrator::sum [::pumgy::gyrator::scale $on $n2] [::pumgy::gyrator::scale $off [expr {$total2 - $n2}]]]
    ::pumgy::gyrator::nodes $gm1 $gm2 [list 0 $cg]
}

# The Cnotch (F, at the corner) at which the notch of nodes lies at f; Q at
# a fixed frequency is linear in Cn. {} where no Cn reaches f.
proc ::pumgy::sizer::CnFor {nodes f} {
    variable pi
    set x [expr {(2 * $pi * $f) ** 2}]
    set q0 [::pumgy::gyrator::q $nodes 0 $x]
    set q1 [expr {([::pumgy::gyrator::q $nodes 1e-12 $x] - $q0) / 1e-12}]
    if {$q0 <= 0 || $q1 >= 0} {
        return {}
    }
    expr {-$q0 / $q1}
}

# The least capacitance added at G (F, at the corner) that puts the notch at
# or below f; Q at a fixed frequency is quadratic in it. 0 where the notch
# lies there already, {} where no capacitance does it.
proc ::pumgy::sizer::CgFor {nodes cn f} {
    variable pi
    set x [expr {(2 * $pi * $f) ** 2}]
    set step 1e-12
    set values {}
    foreach k {0 1 2} {
        lappend values [::pumgy::gyrator::q [AddAtG $nodes [expr {$k * $step}]] $cn $x]
    }
    lassign $values q0 q1 q2
    if {$q0 <= 0} {
        return 0.0
    }
    # Q = a t^2 + b t + q0 with t = cg / step
    set a [expr {($q2 - 2 * $q1 + $q0) / 2.0}]
    set b [expr {$q1 - $q0 - $a}]
    set t [::pumgy::gyrator::falling_root $a $b $q0]
    if {$t eq {}} {
        return {}
    }
    expr {$t * $step}
}

# nodes with capacitance added at G
proc ::pumgy::sizer::AddAtG {nodes cg} {
    lassign [dict get $nodes gg] g c
    dict replace $nodes gg [list $g [expr {$c + $cg}]]
}

# realization

# The least finger count of a width w in fingers of finger um, even if asked
proc ::pumgy::sizer::Fingers {width finger even} {
    set count [expr {max(1, int(ceil($width / $finger - 1e-9)))}]
    if {$even && $count % 2} {
        incr count
    }
    return $count
}

proc ::pumgy::sizer::Round {value step} {
    expr {round($value / $step) * $step}
}

# gm_unit sizes for a transconductor of size times the table's inverter,
# drawn in the table inverter's own fingers (the kit bins its models by
# finger width): the finger count comes closest to the size and halves
# evenly for the loads and again for the common-centroid halves. The size
# actually drawn is returned with the sizes.
proc ::pumgy::sizer::realize_unit {size length excess head foot} {
    variable switch_length
    set fingers $::pumgy::tables::inverter_fingers
    set finger [expr {[dict get $::pumgy::tables::inverter_widths n] / double($fingers)}]
    set count [expr {max(4, 4 * round($size * $fingers / 4.0))}]
    set drawn [expr {$count / double($fingers)}]
    set loads [expr {$count / 2}]
    set cross [Round [expr {$finger * (1 + $excess)}] 0.01]
    set inverter [list n [list w $finger l $length nf $count] p [list w [expr {2 * $finger}] l $length nf $count]]
    set load [list n [list w $finger l $length nf $loads] p [list w [expr {2 * $finger}] l $length nf $loads]]
    set pair [list n [list w $cross l $length nf $loads] p [list w [Round [expr {2 * $cross}] 0.01] l $length nf $loads]]
    set head_width [expr {$head * $drawn}]
    set foot_width [expr {$foot * $drawn}]
    set sizes [dict create inv1 $inverter inv2 $inverter inv3 $load inv4 $pair inv5 $pair inv6 $load \
        header [list p [list w [expr {2 * $finger}] l $switch_length nf [Fingers $head_width [expr {2 * $finger}] 0]]] \
        footer [list n [list w $finger l $switch_length nf [Fingers $foot_width $finger 0]]]]
    list $drawn $sizes
}

# Area of gm_unit as layout/gm_unit.tcl draws it (um2): columns of the two
# rows with their gaps and rings, rows of the widest finger
proc ::pumgy::sizer::unit_area {sizes} {
    set column {{n p} {
        set widths {}
        foreach size [list $n $p] {
            lappend widths [apply {{nf l} {expr {$nf * ($l + 0.29) + 0.29}}} [dict get $size nf] [dict get $size l]]
        }
        tcl::mathfunc::max {*}$widths
    }}
    set foot [dict get $sizes footer n]
    set head [dict get $sizes header p]
    set one_foot [dict replace $foot nf 1]
    set one_head [dict replace $head nf 1]
    set width 0.0
    set count 0
    foreach {n p} [list $one_foot $one_head \
            [dict replace $foot nf [expr {[dict get $foot nf] / 2}]] [dict replace $head nf [expr {[dict get $head nf] / 2}]] \
            [dict replace [dict get $sizes inv1 n] nf 1] [dict replace [dict get $sizes inv1 p] nf 1] \
            [dict replace [dict get $sizes inv4 n] nf 1] [dict replace [dict get $sizes inv4 p] nf 1] \
            [dict replace $foot nf [expr {[dict get $foot nf] - [dict get $foot nf] / 2}]] \
            [dict replace $head nf [expr {[dict get $head nf] - [dict get $head nf] / 2}]] \
            $one_foot $one_head] {
        set width [expr {$width + [apply $column $n $p] + 0.6}]
        incr count
    }
    foreach pair [::pumgy::cells::pairs gm_unit] {
        set entry [lindex $pair 0]
        set n [dict get $sizes $entry n]
        set p [dict get $sizes $entry p]
        set half [expr {[dict get $n nf] / 2}]
        set width [expr {$width + 4 * ([apply $column [dict replace $n nf $half] [dict replace $p nf $half]] + 0.6)}]
    }
    set width [expr {$width + 2 * (1.8 + 0.6) + 1.66}]
    set wn 0.0
    set wp 0.0
    dict for {entry sides} $sizes {
        if {[dict exists $sides n]} {
            set wn [expr {max($wn, [dict get $sides n w])}]
        }
        if {[dict exists $sides p]} {
            set wp [expr {max($wp, [dict get $sides p w])}]
        }
    }
    variable row_band
    expr {$width * (max($wn, $row_band) + max($wp, $row_band) + 10.4)}
}

# A MiM array of count units of w by l um with a ring of dummy units (um2)
proc ::pumgy::sizer::mim_area {count width length} {
    variable mim_space
    if {$count == 0} {
        return 0.0
    }
    set columns [expr {int(ceil(sqrt($count)))}]
    set rows [expr {int(ceil($count / double($columns)))}]
    expr {($columns + 2) * ($width + $mim_space) * ($rows + 2) * ($length + $mim_space)}
}

# The square MiM unit of count units that makes capacitance (F) at tt 27 C,
# no larger than the largest unit: {count width}
proc ::pumgy::sizer::mim_units {capacitance largest} {
    set count [expr {max(1, int(ceil($capacitance / [Mim tt_27 $largest $largest] - 1e-9)))}]
    variable cache
    if {![info exists cache(capacitor)]} {
        set cache(capacitor) [::pumgy::tables::capacitor tt_27]
    }
    set dw [dict get $cache(capacitor) dw]
    set ca [dict get $cache(capacitor) ca]
    set width [Round [expr {sqrt($capacitance / $count / $ca) - $dw}] 0.01]
    list $count [expr {max(2.0, $width)}]
}

# search

# Regulator current (A) for units of a size at a corner: the replica's share
# of one input pair and the fixed bias
proc ::pumgy::sizer::regulator_current {unit size} {
    variable replica_share
    variable regulator_bias
    variable load_ratio
    set inverter [expr {[dict get $unit current] / (2 * (1 + $load_ratio + $load_ratio * (1 + [dict get $unit excess])))}]
    expr {$replica_share * 2 * $size * $inverter + $regulator_bias}
}

# First look at one word structure, at transconductor size 1. Cnotch is
# taken at fractions of the largest value that keeps the top of the range,
# and for each the bank's largest Cgyr is the least that brings the 1 plus 1
# word to the bottom, both with the frequency margin. Rgyr at full Gm and
# the current then set the size, where the Rgyr margin meets the least of
# the current and area margins. A smaller Cnotch costs less MiM and more
# Rgyr, so the size that the area allows trades against it. Returns the
# candidates, or a failure with its reason.
proc ::pumgy::sizer::screen {setting total1 total2 target} {
    variable frequency_margin
    variable switch_phase
    variable cnotch_fractions
    variable spread_corners
    variable pi
    dict with setting {}
    set high [expr {[dict get $target f_high] * (1 + $frequency_margin)}]
    set low [expr {[dict get $target f_low] / (1 + $frequency_margin)}]
    set result [dict create length $length excess $excess gm1 $total1 gm2 $total2]

    set full [dict create]
    set lowest [dict create]
    dict for {corner unit} $units {
        dict set full $corner [Nodes $unit 1 $total1 $total2 $total1 $total2 0]
        dict set lowest $corner [Nodes $unit 1 $total1 $total2 1 1 0]
    }
    set largest {}
    dict for {corner unit} $units {
        set found [CnFor [dict get $full $corner] $high]
        if {$found eq ""} {
            return [list [dict replace $result fails tune_high reason "no Cnotch reaches [Mhz $high] MHz at $corner"]]
        }
        set found [expr {$found / [dict get $mims $corner]}]
        set largest [expr {$largest eq "" ? $found : min($largest, $found)}]
    }

    set tau [expr {$switch_phase / (2 * $pi * $high)}]
    set candidates {}
    set failure {}
    foreach fraction $cnotch_fractions {
        set cn [expr {$largest * $fraction}]
        set cg_max 0.0
        set reason {}
        dict for {corner unit} $units {
            set scale [dict get $mims $corner]
            set found [CgFor [dict get $lowest $corner] [expr {$cn * $scale}] $low]
            if {$found eq ""} {
                set reason "no Cgyr brings the 1 plus 1 word to [Mhz $low] MHz at $corner"
                break
            }
            set cg_max [expr {max($cg_max, $found / $scale)}]
        }
        if {$reason ne ""} {
            set failure [dict replace $result fails tune_low reason $reason]
            continue
        }

        # Rgyr at full Gm with the bank off and wholly on, the least Re Z
        # (full Gm, bank off), the 1 plus 1 word's Re Z and its spread under
        # mismatch, and the current
        set rgyr 0.0
        set least Inf
        set low_point {}
        set current 0.0
        dict for {corner unit} $units {
            set scale [dict get $mims $corner]
            foreach cg [list 0 $cg_max] {
                set banked [expr {$cg > 0 ? [list [list [expr {$tau / ($cg * $scale)}] [expr {$cg * $scale}]]] : {}}]
                set nodes [AddAtG [dict get $full $corner] [expr {$off_share * ($cg_max - $cg) * $scale}]]
                set notch [::pumgy::gyrator::notch_with_bank $nodes [expr {$cn * $scale}] $banked]
                if {$notch eq ""} {
                    set reason "full Gm has no notch at $corner"
                    break
                }
                set rgyr [expr {max($rgyr, [lindex $notch 1])}]
                set least [expr {min($least, [lindex $notch 1])}]
            }
            if {$reason ne ""} break
            if {$corner in $spread_corners} {
                set spread [UnitSpread $unit 1.0 $total1 $total2 [expr {$off_share * $cg_max * $scale}] [expr {$cn * $scale}]]
                if {$spread eq ""} {
                    set reason "the 1 plus 1 word has no notch at $corner"
                    break
                }
                lappend low_point $spread
            }
            set current [expr {max($current, ($total1 + $total2) * [dict get $unit current] \
                + [regulator_current $unit 1] - [regulator_current $unit 0])}]
        }
        if {$reason ne ""} {
            set failure [dict replace $result fails rgyr reason $reason]
            continue
        }
        if {$least <= 0} {
            set failure [dict replace $result fails passive reason "Re Z at full Gm is not positive"]
            continue
        }
        set bias [regulator_current [lindex [dict values $units] 0] 0]

        # area is close to affine in the size, so two sizes give it
        set areas {}
        foreach size {1.0 4.0} {
            lappend areas [ScreenArea $setting $total1 $total2 $cn $cg_max $size]
        }
        lassign $areas first second
        set slope [expr {($second - $first) / 3.0}]
        set offset [expr {$first - $slope}]

        # The size with the largest least margin. Rgyr's grows with the
        # size, the current's, the area's and the least Re Z's fall, and the
        # 3-sigma low point's first grows, as the units' spread relative to
        # their go falls, then falls with Re Z itself.
        set measures [list $rgyr $least $low_point $current $bias $offset $slope $allowance]
        set lower [expr {log(1e-3)}]
        set upper [expr {log(1e3)}]
        for {set step 0} {$step < 36} {incr step} {
            set third [expr {($upper - $lower) / 3.0}]
            set a [expr {$lower + $third}]
            set b [expr {$upper - $third}]
            if {[tcl::mathfunc::min {*}[ScreenMargins $target $measures [expr {exp($a)}]]]
                    < [tcl::mathfunc::min {*}[ScreenMargins $target $measures [expr {exp($b)}]]]} {
                set lower $a
            } else {
                set upper $b
            }
        }
        set size [expr {exp(($lower + $upper) / 2)}]
        set m [dict create]
        foreach name {rgyr passive passive_3sigma supply area} value [ScreenMargins $target $measures $size] {
            dict set m $name $value
        }
        lappend candidates [dict replace $result size $size cn [expr {$cn * $size}] cg_max [expr {$cg_max * $size}] \
            fraction $fraction rgyr [expr {$rgyr / $size}] margins $m margin [Least $m]]
    }
    if {[llength $candidates] == 0} {
        return [list $failure]
    }
    return $candidates
}

# Margins of a screened design at a size, of the rows rgyr, passive, the
# 3-sigma low point, supply and area; low_point holds, per corner, the 1
# plus 1 word's Re Z and its standard deviation at size 1
proc ::pumgy::sizer::ScreenMargins {target measures size} {
    lassign $measures rgyr least low_point current bias offset slope allowance
    set passive [dict get $target passive]
    set lowest Inf
    foreach entry $low_point {
        lassign $entry nominal spread
        set lowest [expr {min($lowest, $nominal / $size - 3 * $spread / $size ** 1.5)}]
    }
    list [expr {[dict get $target rgyr] * $size / ($rgyr * $allowance)}] [expr {$least / $size / $passive}] \
        [expr {$lowest / $passive}] [expr {[dict get $target supply] / ($size * $current + $bias)}] \
        [expr {[dict get $target area] / ($offset + $slope * $size)}]
}

# Re Z of the 1 plus 1 word with the bank off at size 1, and its standard
# deviation from the mismatch of the two single units' go: {R sigma}. At
# size s Re Z goes as 1/s and its spread as s^-1.5, since go grows as s and
# its spread as the root of s.
proc ::pumgy::sizer::UnitSpread {unit size total1 total2 cg cn} {
    variable load_ratio
    set loads [expr {$size * $load_ratio}]
    set cross [expr {$loads * (1 + [dict get $unit excess])}]
    set sigma [GmSigma [dict get $unit corner] [dict get $unit length] [dict get $unit rail]]
    set spread [expr {[dict get $unit gm_inverter] * $sigma * sqrt(($loads + $cross) / 2.0)}]
    set on [::pumgy::gyrator::scale [dict get $unit on] $size]
    set off [::pumgy::gyrator::scale [dict get $unit off] $size]
    set values {}
    foreach {d1 d2} [list 0 0 $spread 0 0 $spread] {
        set one1 [dict replace $on y22 [list [expr {[lindex [dict get $on y22] 0] + $d1}] [lindex [dict get $on y22] 1]]]
        set one2 [dict replace $on y22 [list [expr {[lindex [dict get $on y22] 0] + $d2}] [lindex [dict get $on y22] 1]]]
        set gm1 [::pumgy::gyrator::sum $one1 [::pumgy::gyrator::scale $off [expr {$total1 - 1}]]]
        set gm2 [::pumgy::gyrator::sum $one2 [::pumgy::gyrator::scale $off [expr {$total2 - 1}]]]
        set notch [::pumgy::gyrator::notch [::pumgy::gyrator::nodes $gm1 $gm2 [list 0 $cg]] $cn]
        if {$notch eq ""} {
            return {}
        }
        lappend values [lindex $notch 1]
    }
    lassign $values nominal first second
    list $nominal [expr {hypot($first - $nominal, $second - $nominal)}]
}

# area of a screened design at a size: MiM arrays as realize draws them,
# the unit's area from the setting's two realized sizes
proc ::pumgy::sizer::ScreenArea {setting total1 total2 cn cg_max size} {
    variable cnotch_unit_max
    variable decoupling
    variable regulator_core
    variable mim_space
    lassign [mim_units [expr {$cn * $size}] $cnotch_unit_max] count width
    set bank [expr {int(ceil(2 * $cg_max * $size / [Mim tt_27 10 10]))}]
    lassign [dict get $setting unit_area] first second
    set unit [expr {$first + ($second - $first) * ($size - 1) / 3.0}]
    lassign [mim_units $decoupling $cnotch_unit_max] dcount dwidth
    expr {[mim_area [expr {2 * $count}] $width $width] + [mim_area $bank 10 10] + ($total1 + $total2) * $unit
        + $regulator_core + $dcount * ($dwidth + $mim_space) ** 2}
}

proc ::pumgy::sizer::word_notch_at {unit size total1 total2 n1 n2 cg banked cn} {
    set nodes [Nodes $unit $size $total1 $total2 $n1 $n2 $cg]
    ::pumgy::gyrator::notch_with_bank $nodes $cn $banked
}

# Everything about one unit type that the structures share: the units at
# every corner (size 1), switch widths per size, MiM corner factors and the
# bank's off capacitance as a share of its on capacitance. {} where the unit
# latches.
proc ::pumgy::sizer::setting {corners length excess} {
    variable cnotch_unit_max
    set found [units $corners $length $excess]
    if {$found eq ""} {
        return {}
    }
    lassign $found units head foot
    set mims [dict create]
    foreach corner $corners {
        dict set mims $corner [MimFactor $corner $cnotch_unit_max]
    }
    set areas {}
    foreach size {1.0 4.0} {
        lassign [realize_unit $size $length $excess $head $foot] drawn sizes
        lappend areas [expr {[unit_area $sizes] * $size / $drawn}]
    }
    dict create length $length excess $excess units $units head $head foot $foot mims $mims \
        off_share [OffShare] unit_area $areas allowance [Allowance $units]
}

# The rgyr row's model allowance of a unit type, at its worst corner
proc ::pumgy::sizer::Allowance {units} {
    variable rgyr_error
    variable load_ratio
    set worst 1.0
    dict for {corner unit} $units {
        set size [expr {[dict get $unit gm] / [dict get $unit gm_inverter]}]
        set loads $load_ratio
        set uncancelled [expr {$size * (1 + $loads + $loads * (1 + [dict get $unit excess])) * [dict get $unit gds]}]
        set worst [expr {max($worst, $uncancelled / [dict get $unit go])}]
    }
    expr {1.05 + $rgyr_error * ($worst - 1)}
}

# An off bit of the bank per F of its on capacitance: the switch is sized
# for w (R/2) C = switch_phase at the top of the range, so its width and
# off capacitance follow C
proc ::pumgy::sizer::OffShare {} {
    variable switch_phase
    variable pi
    set high 80e6
    set tau [expr {$switch_phase / (2 * $pi * $high)}]
    set width_per_farad [expr {[SwitchResistance tt_27 n [Vdd tt_27]] / (2 * $tau)}]
    expr {$width_per_farad * [OffCapacitance tt_27]}
}

# Every candidate of the search, screened, and the reasons of the rest
proc ::pumgy::sizer::search {target} {
    variable lengths
    variable excesses
    variable gm1_counts
    variable gm2_counts
    set corners [dict get $target corners]
    set candidates {}
    set failures {}
    set latched {}
    set settings [dict create]
    foreach length $lengths {
        foreach excess $excesses {
            set setting [setting $corners $length $excess]
            if {$setting eq ""} {
                lappend latched [list $length $excess]
                continue
            }
            dict set settings [list $length $excess] $setting
            foreach total1 $gm1_counts {
                foreach total2 $gm2_counts {
                    if {$total2 < $total1} continue
                    foreach screened [screen $setting $total1 $total2 $target] {
                        if {[dict exists $screened fails]} {
                            lappend failures $screened
                        } else {
                            lappend candidates $screened
                        }
                    }
                }
            }
        }
    }
    dict create candidates [lsort -decreasing -command [list apply {{a b} {
        expr {[dict get $a margin] < [dict get $b margin] ? -1 : [dict get $a margin] > [dict get $b margin] ? 1 : 0}
    }}] $candidates] failures $failures latched $latched settings $settings
}

# The drawn design of a screened candidate: unit sizes, Cnotch in MiM units,
# and the bank. The bank reaches at least the screening's largest Cgyr, and
# unless steps is 0 far enough to carry each Gm word down to its lower
# neighbour within steps times the step target wherever their notches lie
# inside the range. Its least bit
# moves the notch by no more than four fifths of the step target, which
# sets the number of bits.
proc ::pumgy::sizer::realize {setting candidate target {steps 1}} {
    variable switch_phase
    variable switch_finger
    variable switch_length
    variable cnotch_unit_max
    variable most_bits
    variable pi
    dict with setting {}
    set size [dict get $candidate size]
    set total1 [dict get $candidate gm1]
    set total2 [dict get $candidate gm2]
    lassign [realize_unit $size $length $excess $head $foot] drawn sizes
    set scale [expr {$drawn / $size}]
    lassign [mim_units [expr {[dict get $candidate cn] * $scale}] $cnotch_unit_max] count width
    set cg_max [expr {[dict get $candidate cg_max] * $scale}]
    set step [expr {[dict get $target step] * max($steps, 1)}]

    # bank range for the steps between Gm words, and the least capacitance
    # at G of any word
    set node_least Inf
    dict for {corner unit} $units {
        set mim [dict get $mims $corner]
        set cn [expr {$count * [Mim $corner $width $width]}]
        set notches {}
        for {set n1 1} {$n1 <= $total1} {incr n1} {
            for {set n2 1} {$n2 <= $total2} {incr n2} {
                set nodes [AddAtG [Nodes $unit $drawn $total1 $total2 $n1 $n2 0] [expr {$off_share * $cg_max * $mim}]]
                set node_least [expr {min($node_least, [lindex [dict get $nodes gg] 1] / $mim)}]
                set notch [::pumgy::gyrator::notch $nodes $cn]
                if {$notch ne ""} {
                    lappend notches [list [lindex $notch 0] $nodes]
                }
            }
        }
        set notches [lsort -real -index 0 $notches]
        if {!$steps} {
            set notches {}
        }
        foreach lower [lrange $notches 0 end-1] upper [lrange $notches 1 end] {
            set f_low [lindex $lower 0]
            set f_high [lindex $upper 0]
            if {$f_high < [dict get $target f_low] || $f_low > [dict get $target f_high]
                    || $f_high <= $f_low * (1 + $step)} {
                continue
            }
            set needed [CgFor [lindex $upper 1] $cn [expr {$f_low * (1 + $step)}]]
            if {$needed ne ""} {
                set cg_max [expr {max($cg_max, $needed / $mim)}]
            }
        }
    }
    set lsb [expr {0.8 * 2 * $step * $node_least}]
    set bits [expr {max(1, min($most_bits, int(ceil(log($cg_max / $lsb + 1) / log(2)))))}]

    set steps [expr {(1 << $bits) - 1}]
    lassign [mim_units [expr {$cg_max / $steps}] $cnotch_unit_max] lsb_count lsb_width
    set tau [expr {$switch_phase / (2 * $pi * [dict get $target f_high])}]
    set resistance [SwitchResistance tt_27 n [Vdd tt_27]]
    set bank {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set units [expr {$lsb_count << $bit}]
        set capacitance [expr {$units * [Mim tt_27 $lsb_width $lsb_width]}]
        set switch_width [expr {$resistance * $capacitance / (2 * $tau)}]
        lappend bank [dict create units $units switch [list w $switch_finger l $switch_length \
            nf [Fingers $switch_width $switch_finger 0]]]
    }
    dict create length $length excess $excess size $drawn gm1 $total1 gm2 $total2 unit $sizes \
        cnotch [dict create count $count w $width l $width] \
        cgyr [dict create w $lsb_width l $lsb_width bits $bank]
}

# The branches of the bank at a corner for a code: {R C} of each bit that is
# on, and the capacitance of the bits that are off, per half circuit
proc ::pumgy::sizer::BankAt {corner cgyr code} {
    set unit [Mim $corner [dict get $cgyr w] [dict get $cgyr l]]
    set off_per_um [OffCapacitance $corner]
    set on_resistance [SwitchResistance $corner n [Vdd $corner]]
    set banked {}
    set fixed 0.0
    set bit 0
    foreach entry [dict get $cgyr bits] {
        set capacitance [expr {[dict get $entry units] * $unit}]
        set switch [dict get $entry switch]
        set width [expr {[dict get $switch w] * [dict get $switch nf]}]
        if {($code >> $bit) & 1} {
            lappend banked [list [expr {$on_resistance / $width / 2.0}] $capacitance]
        } else {
            set off [expr {$off_per_um * $width}]
            set fixed [expr {$fixed + $capacitance * $off / ($capacitance + $off)}]
        }
        incr bit
    }
    list $banked $fixed
}

# The notch of every legal word of a design at every corner, and the figures
# of the specification's rows from them
proc ::pumgy::sizer::evaluate {setting design target} {
    set total1 [dict get $design gm1]
    set total2 [dict get $design gm2]
    set cgyr [dict get $design cgyr]
    set bits [llength [dict get $cgyr bits]]
    set size [dict get $design size]
    set cnotch [dict get $design cnotch]
    set codes [expr {1 << $bits}]
    set per_corner [dict create]
    dict for {corner unit} [dict get $setting units] {
        set on [::pumgy::gyrator::scale [dict get $unit on] $size]
        set off [::pumgy::gyrator::scale [dict get $unit off] $size]
        set cn [expr {[dict get $cnotch count] * [Mim $corner [dict get $cnotch w] [dict get $cnotch l]]}]
        set banks {}
        for {set code 0} {$code < $codes} {incr code} {
            lappend banks [BankAt $corner $cgyr $code]
        }
        set notches {}
        set bases [dict create]
        foreach word [::pumgy::words::legal [dict create gm1 $total1 gm2 $total2 cgyr $cgyr]] {
            lassign $word n1 n2 code
            if {![dict exists $bases $n1 $n2]} {
                set gm1 [::pumgy::gyrator::sum [::pumgy::gyrator::scale $on $n1] [::pumgy::gyrator::scale $off [expr {$total1 - $n1}]]]
                set gm2 [::pumgy::gyrator::sum [::pumgy::gyrator::scale $on $n2] [::pumgy::gyrator::scale $off [expr {$total2 - $n2}]]]
                dict set bases $n1 $n2 [::pumgy::gyrator::nodes $gm1 $gm2]
            }
            lassign [lindex $banks $code] banked fixed
            lappend notches [list $n1 $n2 $code {*}[::pumgy::gyrator::notch_with_bank [AddAtG [dict get $bases $n1 $n2] $fixed] $cn $banked]]
        }
        dict set per_corner $corner [Figures $notches $total1 $total2 $target]
        dict set per_corner $corner supply [expr {($total1 + $total2) * $size * [dict get $unit current]
            + [regulator_current $unit $size]}]
        dict set per_corner $corner rail [dict get $unit rail]
        dict set per_corner $corner vddg [dict get $unit vddg]
        dict set per_corner $corner saturated [dict get $unit saturated]
        dict set per_corner $corner unit_current [expr {$size * [dict get $unit current]}]
        dict set per_corner $corner gm [expr {$size * [dict get $unit gm]}]
        dict set per_corner $corner go [expr {$size * [dict get $unit go]}]
        dict set per_corner $corner passive_3sigma [MismatchLow $unit $design $cn $banks]
    }
    return $per_corner
}

# Row figures of one corner from its word notches {n1 n2 code f R}; a word
# without a notch gives f and R of {}
proc ::pumgy::sizer::Figures {notches total1 total2 target} {
    set lowest {}
    set highest {}
    set rgyr {}
    set passive {}
    set missing {}
    set inside {}
    foreach notch $notches {
        lassign $notch n1 n2 code f r
        set word [list $n1 $n2 $code]
        if {$f eq ""} {
            lappend missing $word
            continue
        }
        if {$lowest eq "" || $f < [lindex $lowest 0]} {
            set lowest [list $f $word]
        }
        if {$highest eq "" || $f > [lindex $highest 0]} {
            set highest [list $f $word]
        }
        set full [expr {$n1 == $total1 && $n2 == $total2}]
        if {$full && ($rgyr eq "" || $r > [lindex $rgyr 0])} {
            set rgyr [list $r $word]
        }
        if {($full || $code == 0) && ($passive eq "" || $r < [lindex $passive 0])} {
            set passive [list $r $word]
        }
        if {$f >= [dict get $target f_low] && $f <= [dict get $target f_high]} {
            lappend inside $f
        }
    }
    set step [list 0.0 {}]
    set inside [lsort -real $inside]
    foreach a [lrange $inside 0 end-1] b [lrange $inside 1 end] {
        set ratio [expr {$b / $a - 1}]
        if {$ratio > [lindex $step 0]} {
            set step [list $ratio [list "[Mhz $a] MHz" "[Mhz $b] MHz"]]
        }
    }
    dict create f_low $lowest f_high $highest rgyr $rgyr passive $passive step $step missing $missing
}

# The 3-sigma low point of Re Z at the 1 plus 1 word and the smallest Cgyr
# word under the kit's mismatch: go of the single unit in each of Gm1 and
# Gm2 spreads with the loads' gm, whose mismatch the tables give per
# unit-size inverter (one of b unit-size inverters spreads by sqrt(b) less)
proc ::pumgy::sizer::MismatchLow {unit design cn banks} {
    lassign [lindex $banks 0] banked fixed
    set spread [UnitSpread $unit [dict get $design size] [dict get $design gm1] [dict get $design gm2] $fixed $cn]
    if {$spread eq ""} {
        return {}
    }
    lassign $spread nominal sigma
    expr {$nominal - 3 * $sigma}
}

# pass device of the regulator: at the reference corner and full Gm it drops
# what the switches leave of the dropout, with the wiring allowance, at a
# source-gate voltage of 1.15 V. per_corner gives each corner's rail and
# one unit's current, against which its leakage is held.
proc ::pumgy::sizer::pass_device {current per_corner} {
    variable reference
    variable dropout
    variable switch_drop
    variable wiring
    variable pass_lengths
    variable leak_share
    dict for {corner figures} $per_corner {
        set unit [dict get $figures unit_current]
        if {![string is double -strict $unit] || $unit <= 0} {
            return -code error "sizer: unit current $unit at $corner is not a positive number"
        }
    }
    set tried {}
    foreach length $pass_lengths {
        set resistance [::pumgy::tables::lookup_switch switch_$reference rpw -l $length -vg 1.15]
        set width [expr {$wiring * $current * $resistance / ($dropout - $switch_drop)}]
        set nf [Fingers $width 10 0]
        set worst {}
        dict for {corner figures} $per_corner {
            set leak [pass_leakage $corner $length [expr {10 * $nf}] [dict get $figures vddg]]
            set share [expr {$leak / (2 * [dict get $figures unit_current])}]
            if {$worst eq "" || $share > [lindex $worst 0]} {
                set worst [list $share $corner]
            }
        }
        if {[lindex $worst 0] <= $leak_share} {
            return [list w 10 l $length nf $nf]
        }
        lappend tried [format "L %s um leaks %.2f of the lightest word at %s" $length {*}$worst]
    }
    return -code error "sizer: no pass device length keeps its leakage under $leak_share of the lightest word: [join $tried {; }]"
}

# Leakage (A) of a pass device of width um and length at a corner, its gate
# and source at vdd and its drain on the rail, from the device table's
# current at VSG 0. A drop under the table's least VSD (0.1 V) is read
# there, which reads the leakage high.
proc ::pumgy::sizer::pass_leakage {corner length width rail} {
    set drop [expr {max([Vdd $corner] - $rail, 0.1)}]
    expr {1e-6 * $width * [::pumgy::tables::lookup pfet_01v8_lvt_$corner id/w -l $length -vds $drop -vgs 0]}
}

# The regulator's devices for a unit, with the unit's gm target at the
# reference corner (S): the step resistor that makes the replica pair's gm
# the target there, header and footer copies in the unit's proportion of
# switch to inverter width, the integrator's and the rail's MiM
proc ::pumgy::sizer::regulator_devices {unit target} {
    variable regulator_fixed
    variable regulator_counts
    variable reference
    variable step_width
    variable hold_capacitance
    variable bias_capacitance
    variable decoupling
    variable cnotch_unit_max
    set devices $regulator_fixed

    set half [expr {[dict get $regulator_counts injection] / double([dict get $regulator_counts step]) / $target}]
    set short [::pumgy::tables::resistance $reference xhigh $step_width 10]
    set long [::pumgy::tables::resistance $reference xhigh $step_width 20]
    set length [Round [expr {10 + 10 * ($half - $short) / ($long - $short)}] 0.01]
    if {$length <= 0} {
        return -code error "sizer: the step resistor of [format %.0f $half] ohm has no length"
    }
    dict set devices step [list xhigh [list w $step_width l $length]]

    set inverters 0.0
    foreach entry {inv1 inv2 inv3 inv4 inv5 inv6} {
        set inverters [expr {$inverters + [dict get $unit $entry n w] * [dict get $unit $entry n nf]}]
    }
    set replica [expr {2 * [dict get $unit inv1 n w] * [dict get $unit inv1 n nf]}]
    foreach entry {trip sense} copies {1 2} {
        set replica [expr {$replica + $copies * [dict get $devices $entry n w] * [dict get $devices $entry n nf]}]
    }
    foreach {entry switch side} {head header p foot footer n} {
        set size [dict get $unit $switch $side]
        dict set devices $entry [list $side [dict replace $size nf \
            [expr {max(1, int(round([dict get $size nf] * $replica / $inverters)))}]]]
    }

    foreach {entry capacitance} [list hold $hold_capacitance decoupling $decoupling bias_line $bias_capacitance] {
        lassign [mim_units $capacitance $cnotch_unit_max] count width
        dict set devices $entry [list mim [list w $width l $width m $count]]
    }
    dict create devices $devices counts $regulator_counts
}

# The worst of each row over the corners, with its corner and word, and the
# margin: the limit over the figure for a maximum, the other way for a
# minimum
proc ::pumgy::sizer::binding {per_corner area target {allowance 1.0}} {
    set rows {}
    foreach {row key side limit scale unit} [list \
            tune_low f_low max [dict get $target f_low] 1e-6 MHz \
            tune_high f_high min [dict get $target f_high] 1e-6 MHz \
            rgyr rgyr max [dict get $target rgyr] 1 ohm \
            passive passive min [dict get $target passive] 1 ohm \
            passive_3sigma passive_3sigma min [dict get $target passive] 1 ohm \
            supply_current supply max [dict get $target supply] 1e3 mA \
            tune_step step max [dict get $target step] 100 %] {
        set worst {}
        dict for {corner figures} $per_corner {
            set entry [dict get $figures $key]
            if {$key eq "supply" || $key eq "passive_3sigma"} {
                set entry [list $entry {}]
            }
            lassign $entry value word
            if {$value eq ""} {
                set worst [list {} $corner $word]
                break
            }
            if {$worst eq "" || ($side eq "max" ? $value > [lindex $worst 0] : $value < [lindex $worst 0])} {
                set worst [list $value $corner $word]
            }
        }
        lassign $worst value corner word
        set factor [expr {$row eq "rgyr" ? $allowance : 1.0}]
        if {$value eq ""} {
            set margin 0.0
        } elseif {$side eq "max"} {
            set margin [expr {$value > 0 ? $limit / ($value * $factor) : Inf}]
        } else {
            set margin [expr {$limit > 0 ? $value / $limit : Inf}]
        }
        lappend rows [dict create row $row side $side limit $limit value $value corner $corner word $word \
            margin $margin scale $scale unit $unit]
    }
    lappend rows [dict create row area side max limit [dict get $target area] value $area corner {} word {} \
        margin [expr {[dict get $target area] / $area}] scale 1 unit um2]
    return $rows
}

# area of a drawn design (um2): two Cnotch arrays, the bank array, the
# units and the regulator with its decoupling
proc ::pumgy::sizer::design_area {design} {
    variable decoupling
    variable regulator_core
    variable cnotch_unit_max
    set cnotch [dict get $design cnotch]
    set cgyr [dict get $design cgyr]
    set bank 0
    foreach bit [dict get $cgyr bits] {
        incr bank [expr {2 * [dict get $bit units]}]
    }
    lassign [mim_units $decoupling $cnotch_unit_max] count width
    set parts [dict create \
        cnotch [mim_area [expr {2 * [dict get $cnotch count]}] [dict get $cnotch w] [dict get $cnotch l]] \
        cgyr [mim_area $bank [dict get $cgyr w] [dict get $cgyr l]] \
        units [expr {([dict get $design gm1] + [dict get $design gm2]) * [unit_area [dict get $design unit]]}] \
        regulator [expr {$regulator_core + $count * ($width + $::pumgy::sizer::mim_space) ** 2}]]
    dict set parts total [tcl::mathop::+ {*}[dict values $parts]]
    return $parts
}

# The highest notch that full Gm reaches at every corner over any Cnotch, on
# a grid of Cnotch a tenth of a decade apart
proc ::pumgy::sizer::Ceiling {setting total1 total2} {
    set best 0.0
    for {set step 0} {$step <= 50} {incr step} {
        set cn [expr {1e-15 * 10 ** ($step / 10.0)}]
        set worst {}
        dict for {corner unit} [dict get $setting units] {
            set notch [word_notch_at $unit 1 $total1 $total2 $total1 $total2 0 {} [expr {$cn * [dict get $setting mims $corner]}]]
            set f [expr {$notch eq "" ? 0.0 : [lindex $notch 0]}]
            set worst [expr {$worst eq "" ? $f : min($worst, $f)}]
        }
        set best [expr {max($best, $worst)}]
    }
    return $best
}

# The sizer: search, realize the best candidates with each bank, and pick
# the one that meets every binding row with the largest least margin,
# preferring one that also meets the step row. An infeasible target fails
# with the rows that no candidate meets and the best figure found.
proc ::pumgy::sizer::size {target} {
    set found [search $target]
    set candidates [dict get $found candidates]
    if {[llength $candidates] == 0} {
        return -code error [Infeasible $found {} $target]
    }

    # the best candidate of each unit type, up to four, and the next best
    set finalists {}
    set kinds {}
    foreach candidate $candidates {
        set kind [list [dict get $candidate length] [dict get $candidate excess]]
        if {$kind in $kinds} continue
        lappend kinds $kind
        lappend finalists $candidate
        if {[llength $finalists] == 4} break
    }
    foreach candidate $candidates {
        if {[llength $finalists] >= 5} break
        if {$candidate ni $finalists} {
            lappend finalists $candidate
        }
    }

    # Each is realized with a bank that fills the steps between Gm words,
    # and where that bank costs a binding row, with one for twice the step,
    # then with one for the range alone. A finalist whose screening margin
    # lies under the realized margin of one that meets every row and the
    # step row is passed over, since realizing never raised a margin.
    set evaluated {}
    set chosen {}
    foreach candidate $finalists {
        if {$chosen ne "" && [dict get $chosen step_met] && [dict get $candidate margin] <= [dict get $chosen margin]} {
            continue
        }
        set setting [dict get $found settings [list [dict get $candidate length] [dict get $candidate excess]]]
        set best {}
        foreach steps {1 2 0} {
            set design [realize $setting $candidate $target $steps]
            set per_corner [evaluate $setting $design $target]
            set area [design_area $design]
            set rows [binding $per_corner [dict get $area total] $target [dict get $setting allowance]]
            set entry [dict create candidate $candidate design $design per_corner $per_corner area $area \
                rows $rows margin [LeastRow $rows] step_met [StepMet $rows] setting $setting]
            if {$best eq "" || [Better $entry $best]} {
                set best $entry
            }
            if {[Passes $best]} break
        }
        lappend evaluated $best
        if {[Passes $best] && ($chosen eq "" || [Better $best $chosen])} {
            set chosen $best
        }
    }
    if {$chosen eq ""} {
        return -code error [Infeasible $found $evaluated $target]
    }
    dict create chosen $chosen evaluated $evaluated found $found target $target
}

# least margin of the binding rows that the search trades, the tuning rows
# aside (their margin is the frequency margin the search keeps) and the step
# row aside (a stretch row)
proc ::pumgy::sizer::LeastRow {rows} {
    set least Inf
    foreach row $rows {
        if {[dict get $row row] ni {tune_low tune_high tune_step}} {
            set least [expr {min($least, [dict get $row margin])}]
        }
    }
    return $least
}

proc ::pumgy::sizer::TuneMet {rows} {
    foreach row $rows {
        if {[dict get $row row] in {tune_low tune_high} && [dict get $row margin] < 1} {
            return 0
        }
    }
    return 1
}

# least of a dict of margins
proc ::pumgy::sizer::Least {margins} {
    tcl::mathfunc::min {*}[dict values $margins]
}

proc ::pumgy::sizer::StepMet {rows} {
    foreach row $rows {
        if {[dict get $row row] eq "tune_step"} {
            return [expr {[dict get $row margin] >= 1}]
        }
    }
    return 0
}

proc ::pumgy::sizer::Passes {entry} {
    expr {[dict get $entry margin] >= 1 && [TuneMet [dict get $entry rows]]}
}

# a meets every binding row where b does not, or meets the step row where b
# does not, or has the larger least margin
proc ::pumgy::sizer::Better {a b} {
    set pass_a [Passes $a]
    set pass_b [Passes $b]
    if {$pass_a != $pass_b} {
        return $pass_a
    }
    if {[dict get $a step_met] != [dict get $b step_met]} {
        return [dict get $a step_met]
    }
    expr {[dict get $a margin] > [dict get $b margin]}
}

# The message of an infeasible target
proc ::pumgy::sizer::Infeasible {found evaluated target} {
    set lines [list "sizer: no candidate meets the target"]
    if {[llength $evaluated] == 0} {
        set counts [dict create]
        foreach failure [dict get $found failures] {
            dict incr counts [dict get $failure fails]
        }
        # The highest notch of any unit type is that of its largest word
        # structure, whose own capacitance is smallest against its gm.
        set best [dict create]
        if {[dict exists $counts tune_high]} {
            variable gm1_counts
            variable gm2_counts
            set highest 0.0
            dict for {kind setting} [dict get $found settings] {
                set highest [expr {max($highest, [Ceiling $setting [lindex $gm1_counts end] [lindex $gm2_counts end]])}]
            }
            dict set best tune_high $highest
        }
        dict for {row count} $counts {
            set line "  $row: no candidate meets it ($count word structures fail on it first)"
            if {[dict exists $best $row]} {
                append line ", best figure [Mhz [dict get $best $row]] MHz"
            }
            lappend lines $line
        }
        if {[llength [dict get $found latched]] > 0} {
            lappend lines "  [llength [dict get $found latched]] unit types latch (go not positive at some corner)"
        }
        return [join $lines \n]
    }
    set rows [dict create]
    foreach entry $evaluated {
        foreach row [dict get $entry rows] {
            set name [dict get $row row]
            if {![dict exists $rows $name] || [dict get $row margin] > [dict get $rows $name margin]} {
                dict set rows $name $row
            }
        }
    }
    dict for {name row} $rows {
        if {$name eq "tune_step" || [dict get $row margin] >= 1} continue
        lappend lines "  $name: no candidate meets it, best figure [Show $row] against [Limit $row]"
    }
    if {[llength $lines] == 1} {
        lappend lines "  every row is met by some candidate, but no candidate meets them all"
    }
    join $lines \n
}

proc ::pumgy::sizer::Show {row} {
    if {[dict get $row value] eq ""} {
        return "none"
    }
    format "%.4g %s" [expr {[dict get $row value] * [dict get $row scale]}] [dict get $row unit]
}

proc ::pumgy::sizer::Limit {row} {
    format "%s %.4g %s" [expr {[dict get $row side] eq "max" ? "at most" : "at least"}] \
        [expr {[dict get $row limit] * [dict get $row scale]}] [dict get $row unit]
}

# report

proc ::pumgy::sizer::Describe {design} {
    set unit [dict get $design unit]
    set cn [dict get $design cnotch]
    set cg [dict get $design cgyr]
    format "L %s um, excess %s, %d + %d units of size %.4g (INV1 nMOS %d x %s um), Cnotch %d x %s um, bank %d bits of %s x %s um" \
        [dict get $design length] [dict get $design excess] [dict get $design gm1] [dict get $design gm2] \
        [dict get $design size] [dict get $unit inv1 n nf] [Number [dict get $unit inv1 n w]] \
        [dict get $cn count] [Number [dict get $cn w]] [llength [dict get $cg bits]] \
        [join [lmap bit [dict get $cg bits] {dict get $bit units}] ,] [Number [dict get $cg w]]
}

proc ::pumgy::sizer::Word {word} {
    if {[llength $word] != 3} {
        return [join $word " to "]
    }
    lassign $word n1 n2 code
    return "$n1+$n2/$code"
}

# The report of a sizing run: the target, the gm target, the trade-off of
# the screened candidates, each realized design per corner, and the binding
# rows of the chosen one
proc ::pumgy::sizer::report {result} {
    set target [dict get $result target]
    set chosen [dict get $result chosen]
    set lines {}
    lappend lines [format "Target: lowest notch at most %s MHz, highest at least %s MHz, Rgyr at most %g ohm, at least %g ohm, supply at most %g mA, area at most %g um2, step at most %g %%" \
        [Mhz [dict get $target f_low]] [Mhz [dict get $target f_high]] [dict get $target rgyr] \
        [dict get $target passive] [expr {[dict get $target supply] * 1e3}] [dict get $target area] \
        [expr {[dict get $target step] * 100}]]
    lappend lines "Corners: [dict get $target corners]"
    set found [dict get $result found]
    lappend lines [format "Screened %d word structures: %d candidates, %d fail a tuning or impedance row first, %d unit types latch" \
        [expr {[llength [dict get $found candidates]] + [llength [dict get $found failures]]}] \
        [llength [dict get $found candidates]] [llength [dict get $found failures]] [llength [dict get $found latched]]]
    lappend lines ""
    lappend lines "Trade-off of the best screened candidates (size 1 is the tables' inverter, Cnotch and Cgyr per half at tt, margins at the screening's size)"
    lappend lines [format "%-6s %-6s %-7s %7s %9s %9s %9s %7s %7s %7s %7s" L excess units size Cn_pF Cgmax_pF Rgyr_ohm rgyr supply area margin]
    foreach candidate [lrange [dict get $found candidates] 0 11] {
        set m [dict get $candidate margins]
        lappend lines [format "%-6s %-6s %-7s %7.3g %9.3f %9.3f %9.2f %7.2f %7.2f %7.2f %7.2f" \
            [dict get $candidate length] [dict get $candidate excess] \
            "[dict get $candidate gm1]+[dict get $candidate gm2]" [dict get $candidate size] \
            [expr {[dict get $candidate cn] * 1e12}] [expr {[dict get $candidate cg_max] * 1e12}] \
            [dict get $candidate rgyr] [dict get $m rgyr] [dict get $m supply] [dict get $m area] [dict get $candidate margin]]
    }
    foreach entry [dict get $result evaluated] {
        lappend lines ""
        set mark [expr {$entry eq $chosen ? "Chosen" : "Candidate"}]
        lappend lines "$mark: [Describe [dict get $entry design]]"
        lappend lines [format "  %-7s %6s %6s %10s %10s %9s %9s %9s %7s %8s" corner rail_V vddg_V flow_MHz fhigh_MHz Rgyr_ohm least_ohm 3sig_ohm step_% supply_mA]
        dict for {corner figures} [dict get $entry per_corner] {
            set passive3 [dict get $figures passive_3sigma]
            lappend lines [format "  %-7s %6.3f %6.3f %10s %10s %9s %9s %9s %7.1f %8.2f" $corner \
                [dict get $figures rail] [dict get $figures vddg] \
                [Cell [dict get $figures f_low] 1e-6] [Cell [dict get $figures f_high] 1e-6] \
                [Cell [dict get $figures rgyr] 1] [Cell [dict get $figures passive] 1] \
                [expr {$passive3 eq "" ? "none" : [format %.2f $passive3]}] \
                [expr {100 * [lindex [dict get $figures step] 0]}] [expr {[dict get $figures supply] * 1e3}]]
        }
        set area [dict get $entry area]
        lappend lines [format "  area %.0f um2: Cnotch %.0f, Cgyr %.0f, units %.0f, regulator and decoupling %.0f" \
            [dict get $area total] [dict get $area cnotch] [dict get $area cgyr] [dict get $area units] [dict get $area regulator]]
    }
    lappend lines ""
    lappend lines "Binding rows of the chosen design (worst corner and word n1+n2/bank code):"
    foreach row [dict get $chosen rows] {
        lappend lines [format "  %-16s %-14s %-22s at %-7s %-9s margin %.2f" [dict get $row row] [Show $row] \
            "([Limit $row])" [expr {[dict get $row corner] eq "" ? "-" : [dict get $row corner]}] \
            [Word [dict get $row word]] [dict get $row margin]]
    }
    join $lines \n
}

proc ::pumgy::sizer::Cell {entry scale} {
    lassign $entry value word
    if {$value eq ""} {
        return none
    }
    format %.2f [expr {$value * $scale}]
}

# design file

# The design file of the chosen design
proc ::pumgy::sizer::design_text {result} {
    set chosen [dict get $result chosen]
    set design [dict get $chosen design]
    set per_corner [dict get $chosen per_corner]
    set models $::pumgy::design::models
    set lines [list \
        "# generated by bin/pumgy size from the specification's rows and the committed tables; change those, not this file" \
        "kit $::pumgy::design::kit" \
        "supply [dict get [Corner [lindex [dict keys $per_corner] 0]] vdd]" "" \
        "device nmos [dict get $models nmos]" "device pmos [dict get $models pmos]" "device mim [dict get $models mim]" "" \
        "# w is the width of one finger in um, nf the number of fingers" \
        "cell gm_unit \{"]
    dict for {entry sides} [dict get $design unit] {
        set parts {}
        dict for {side size} $sides {
            lappend parts "$side {w [Number [dict get $size w]] l [Number [dict get $size l]] nf [dict get $size nf]}"
        }
        lappend lines [format "    %-6s {%s}" $entry [join $parts " "]]
    }
    lappend lines "\}" ""
    lappend lines "# units of Gm1 and Gm2; Cnotch per pin and the Cgyr bank per half in MiM units of w by l um," \
        "# the bank's bits from the least, each with its series switch; each unit's enable inverter" \
        "# and the bank's off pull-downs" "notch \{" \
        "    gm1 [dict get $design gm1]" "    gm2 [dict get $design gm2]"
    set cnotch [dict get $design cnotch]
    lappend lines "    cnotch {count [dict get $cnotch count] w [Number [dict get $cnotch w]] l [Number [dict get $cnotch l]]}"
    set cgyr [dict get $design cgyr]
    set open "\{"
    set close "\}"
    lappend lines "    cgyr ${open}w [Number [dict get $cgyr w]] l [Number [dict get $cgyr l]] bits $open"
    foreach bit [dict get $cgyr bits] {
        set switch [dict get $bit switch]
        lappend lines "        {units [dict get $bit units] switch {w [Number [dict get $switch w]] l [Number [dict get $switch l]] nf [dict get $switch nf]}}"
    }
    lappend lines "    $close$close"
    variable enable
    variable pulldown
    lappend lines "    enable {n {[dict get $enable n]} p {[dict get $enable p]}}" "    pulldown {$pulldown}" $close ""
    set gm {}
    set vddg {}
    set current 0.0
    dict for {corner figures} $per_corner {
        lappend gm $corner [format %.4g [expr {[dict get $figures gm] * 1e3}]]
        lappend vddg $corner [format %.4f [dict get $figures vddg]]
        if {$corner eq $::pumgy::sizer::reference} {
            set current [dict get $figures supply]
        }
    }
    variable cores
    variable strap
    set pass [pass_device [expr {$cores * $current}] $per_corner]
    variable reference
    set regulator [regulator_devices [dict get $design unit] [expr {[dict get $per_corner $reference gm]}]]
    lappend lines "# gm of one unit that the regulator holds (mS) and the rail vddg (V) predicted at each corner;" \
        "# the regulator's pass device for the two cores of an I/Q pair, the met5 strap between the" \
        "# vddg pins of the pair, the regulator's other devices (w of one finger, resistors and MiM units in um)" \
        "# and the multiplicities of its mirror devices" "regulation \{" "    gm_ms {$gm}" "    vddg_v {$vddg}" \
        "    pass {w [Number [dict get $pass w]] l [Number [dict get $pass l]] nf [dict get $pass nf]}" \
        "    strap {w [Number [dict get $strap w]] l [Number [dict get $strap l]]}" \
        "    devices \{"
    dict for {name parts} [dict get $regulator devices] {
        set shown {}
        dict for {side size} $parts {
            lappend shown "$side {[join [lmap {key value} $size {format "%s %s" $key [Number $value]}]]}"
        }
        lappend lines [format "        %-14s {%s}" $name [join $shown " "]]
    }
    lappend lines "    \}" "    counts {[concat [dict get $regulator counts]]}" "\}"
    join $lines \n
}

proc ::pumgy::sizer::Number {value} {
    ::pumgy::netlist::Number $value
}

# The unit model of a design file's gm_unit at a corner, on the rail that
# holds the design's gm target there
proc ::pumgy::sizer::design_unit {design corner} {
    variable load_ratio
    set unit [dict get $design cells gm_unit]
    set fingers $::pumgy::tables::inverter_fingers
    set table [dict get $::pumgy::tables::inverter_widths n]
    set length [dict get $unit inv1 n l]
    set size [expr {[dict get $unit inv1 n w] * [dict get $unit inv1 n nf] / double($table)}]
    set excess [expr {[dict get $unit inv4 n w] / [dict get $unit inv3 n w] - 1}]
    set head [expr {[dict get $unit header p w] * [dict get $unit header p nf]}]
    set foot [expr {[dict get $unit footer n w] * [dict get $unit footer n nf]}]
    set target [dict get [::pumgy::design::regulation $design] gm_ms $corner]
    unit $corner $length $excess $size [expr {$target * 1e-3}] $head $foot
}
