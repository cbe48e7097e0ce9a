# Half-circuit model of the gyrator notch, from two-port admittances of the units
namespace eval ::pumgy::gyrator {
    variable pi [expr {acos(-1)}]
}

# A two-port of admittances g + jwC, as a dict of the four entries, each a
# pair {g C}: y11 at the input, y12 into the input per output volt, y21 into
# the output per input volt, y22 at the output. Currents flow into the port.
proc ::pumgy::gyrator::twoport {y11 y12 y21 y22} {
    dict create y11 $y11 y12 $y12 y21 $y21 y22 $y22
}

proc ::pumgy::gyrator::scale {twoport factor} {
    dict map {entry pair} $twoport {
        lmap value $pair {expr {$value * $factor}}
    }
}

# Sum of two-ports in parallel
proc ::pumgy::gyrator::sum {args} {
    set total [twoport {0 0} {0 0} {0 0} {0 0}]
    foreach twoport $args {
        foreach entry {y11 y12 y21 y22} {
            lassign [dict get $total $entry] g c
            lassign [dict get $twoport $entry] dg dc
            dict set total $entry [list [expr {$g + $dg}] [expr {$c + $dc}]]
        }
    }
    return $total
}

# The node admittances of the half circuit. Gm1 senses P and drives G, Gm2
# senses G and drives P cross-wired, so its couplings change sign. gm1 and
# gm2 are the summed two-ports of each transconductor, on and off units
# together; extra is {g C} at G (the Cgyr bank) and cp {g C} at P.
proc ::pumgy::gyrator::nodes {gm1 gm2 {extra {0 0}} {cp {0 0}}} {
    set nodes {}
    foreach {name terms} {
        pp {{gm1 y11 1} {gm2 y22 1} {cp {} 1}}
        pg {{gm1 y12 1} {gm2 y21 -1}}
        gp {{gm1 y21 1} {gm2 y12 -1}}
        gg {{gm1 y22 1} {gm2 y11 1} {extra {} 1}}
    } {
        set g 0.0
        set c 0.0
        foreach term $terms {
            lassign $term source entry sign
            set pair [expr {$entry eq "" ? [set $source] : [dict get [set $source] $entry]}]
            set g [expr {$g + $sign * [lindex $pair 0]}]
            set c [expr {$c + $sign * [lindex $pair 1]}]
        }
        dict set nodes $name [list $g $c]
    }
    return $nodes
}

# Coefficients of the half circuit's D(s) = d0 + d1 s + d2 s^2 and of
# A(s) = D(s) + s Cn (Ggg + s Cgg)
proc ::pumgy::gyrator::Coefficients {nodes cn} {
    lassign [dict get $nodes pp] gpp cpp
    lassign [dict get $nodes pg] gpg cpg
    lassign [dict get $nodes gp] ggp cgp
    lassign [dict get $nodes gg] ggg cgg
    set d0 [expr {$gpp * $ggg - $gpg * $ggp}]
    set d1 [expr {$gpp * $cgg + $cpp * $ggg - $gpg * $cgp - $cpg * $ggp}]
    set d2 [expr {$cpp * $cgg - $cpg * $cgp}]
    list $d0 $d1 $d2 $d0 [expr {$d1 + $cn * $ggg}] [expr {$d2 + $cn * $cgg}]
}

# Q at x = w^2, whose sign is that of -Im Z: positive below the notch, and
# negative between the notch and the parallel resonance above it
proc ::pumgy::gyrator::q {nodes cn x} {
    lassign [Coefficients $nodes $cn] d0 d1 d2 a0 a1 a2
    expr {$a2 * $d2 * $x * $x - ($a0 * $d2 + $a2 * $d0 - $a1 * $d1) * $x + $a0 * $d0}
}

# The root where a t^2 + b t + c, with c > 0, falls through zero, in the form
# that avoids cancellation. Where a is positive both roots are positive and
# this is the lower one, where a is negative this is the only positive one.
# Returns {} where there is no such root.
proc ::pumgy::gyrator::falling_root {a b c} {
    set discriminant [expr {$b * $b - 4 * $a * $c}]
    if {$discriminant < 0} {
        return {}
    }
    set denominator [expr {-$b + sqrt($discriminant)}]
    if {$denominator <= 0} {
        return {}
    }
    expr {2 * $c / $denominator}
}

# The notch of the half circuit with Cnotch cn in series with node P: the
# lowest frequency where Im Z rises through zero, and the differential port's
# Re Z there (twice the half circuit's). With every admittance of the form
# g + jwC, Z = A(s) / (s Cn D(s)) with D of second order, and Im Z has the
# sign of -Q(w^2), a quadratic, so the notch is Q's lower root. Returns {}
# where Q has no positive root, a word without a series resonance.
proc ::pumgy::gyrator::notch {nodes cn} {
    lassign [Coefficients $nodes $cn] d0 d1 d2 a0 a1 a2

    set qa [expr {$a2 * $d2}]
    set qb [expr {-($a0 * $d2 + $a2 * $d0 - $a1 * $d1)}]
    set qc [expr {$a0 * $d0}]
    if {$qc <= 0} {
        return {}
    }

    set x [falling_root $qa $qb $qc]
    if {$x eq {}} {
        return {}
    }
    set w [expr {sqrt($x)}]

    # A and B = s Cn D at s = jw
    set ar [expr {$a0 - $a2 * $x}]
    set ai [expr {$a1 * $w}]
    set dr [expr {$d0 - $d2 * $x}]
    set di [expr {$d1 * $w}]
    set br [expr {-$w * $cn * $di}]
    set bi [expr {$w * $cn * $dr}]
    set magnitude [expr {$br * $br + $bi * $bi}]
    set real [expr {($ar * $br + $ai * $bi) / $magnitude}]
    variable pi
    list [expr {$w / (2 * $pi)}] [expr {2 * $real}]
}

# The same with a series resistance in part of G's capacitance: banked is a
# list of {R C} branches at G, each taken as g + jwC at the notch found last.
# It is taken again until the frequency settles to 1e-6.
proc ::pumgy::gyrator::notch_with_bank {nodes cn banked} {
    variable pi
    if {[llength $banked] == 0} {
        return [notch $nodes $cn]
    }
    lassign [dict get $nodes gg] g0 c0
    set w 0.0
    set result {}
    for {set pass 0} {$pass < 6} {incr pass} {
        lassign [Bank $banked $w] g c
        set result [notch [dict replace $nodes gg [list [expr {$g0 + $g}] [expr {$c0 + $c}]]] $cn]
        if {[llength $result] == 0} {
            break
        }
        set next [expr {2 * $pi * [lindex $result 0]}]
        if {abs($next - $w) < 1e-6 * $next} {
            break
        }
        set w $next
    }
    return $result
}

# A resistance R in series with C is g + jwC' at w
proc ::pumgy::gyrator::Bank {banked w} {
    set g 0.0
    set c 0.0
    foreach branch $banked {
        lassign $branch r capacitance
        set t [expr {$w * $r * $capacitance}]
        set g [expr {$g + $w * $capacitance * $t / (1 + $t * $t)}]
        set c [expr {$c + $capacitance / (1 + $t * $t)}]
    }
    list $g $c
}
