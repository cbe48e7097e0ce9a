# Benches of the whole notch: the notch and Re Z of every word at the port,
# the supply current at full Gm and the depth against the TIA model
namespace eval ::pumgy::notch {
    variable port_template [file join $::pumgy::root benches notch_port.sp]
    variable depth_template [file join $::pumgy::root benches notch_depth.sp]
    variable tia_model [file join $::pumgy::root benches tia_model.sp]
    # The bracket runs from a third to three times the eq. (3) notch at this
    # many points a decade, and the crossing is interpolated; a crossing
    # within one step of either edge fails.
    variable spread 3.0
    variable points 50
    # how far the full-Gm operating point's rail may lie from the prediction
    # and still be taken as the regulated state (V)
    variable rail_slack 0.05
}

# sources

proc ::pumgy::notch::Sources {notch} {
    join [lmap pin [::pumgy::words::pins $notch] {format "ve_%s %s 0 dc 0" $pin $pin}] \n
}

proc ::pumgy::notch::Alters {notch word supply} {
    set lines {}
    dict for {pin level} [::pumgy::words::levels $notch $word] {
        lappend lines "alter ve_$pin dc = [expr {$level ? $supply : 0}]"
    }
    join $lines \n
}

# The deck of a template in dir, filled with the notch's pins and sources
proc ::pumgy::notch::Deck {template design dir name values} {
    set notch [::pumgy::design::notch $design]
    set text [::pumgy::spice::fill [::pumgy::read_file $template] [dict merge [dict create \
        PINS [join [::pumgy::words::pins $notch]] SOURCES [Sources $notch]] $values]]
    file mkdir $dir
    ::pumgy::write_file [file join $dir $name.sp] $text
}

# predictions

# The design's gm target at a corner (S)
proc ::pumgy::notch::Target {design corner} {
    set regulation [::pumgy::design::regulation $design]
    if {![dict exists $regulation gm_ms $corner]} {
        return -code error "notch: the design file has no gm target at $corner"
    }
    expr {[dict get $regulation gm_ms $corner] * 1e-3}
}

# The sizer's model of a word at a corner, {f r} ({} where it finds no
# notch), and eq. (3) with the gm target and the model's capacitance at G,
# which centres the bench's bracket
proc ::pumgy::notch::predict {design corner word} {
    Predict $design $corner [::pumgy::sizer::design_unit $design $corner] $word
}

proc ::pumgy::notch::Predict {design corner unit word} {
    set notch [::pumgy::design::notch $design]
    ::pumgy::words::check $notch $word
    lassign $word n1 n2 code
    lassign [::pumgy::sizer::BankAt $corner [dict get $notch cgyr] $code] banked fixed
    set nodes [::pumgy::sizer::Nodes $unit 1.0 [dict get $notch gm1] [dict get $notch gm2] $n1 $n2 $fixed]
    set cnotch [dict get $notch cnotch]
    set cn [expr {[dict get $cnotch count] * [::pumgy::sizer::Mim $corner [dict get $cnotch w] [dict get $cnotch l]]}]
    set cg [lindex [dict get $nodes gg] 1]
    foreach branch $banked {
        set cg [expr {$cg + [lindex $branch 1]}]
    }
    set gm [Target $design $corner]
    set eq3 [::pumgy::equations::notch_frequency -gm1 [expr {$n1 * $gm}] -gm2 [expr {$n2 * $gm}] -cg $cg -cn $cn]
    lassign [::pumgy::gyrator::notch_with_bank $nodes $cn $banked] f r
    dict create eq3 $eq3 f $f r $r
}

# The sizer's figures of the benches at a corner, from its model of every
# legal word, with the benches' own definitions. Words without a notch in
# the model are left out and counted.
proc ::pumgy::notch::predictions {design corner} {
    set notch [::pumgy::design::notch $design]
    set unit [::pumgy::sizer::design_unit $design $corner]
    set results [dict create]
    set missing 0
    foreach word [::pumgy::words::legal $notch] {
        set model [Predict $design $corner $unit $word]
        if {[dict get $model f] eq ""} {
            incr missing
            continue
        }
        dict set results $word [list [dict get $model f] [dict get $model r]]
    }
    set words [dict keys $results]
    lassign [rgyr_words $notch] full least
    set full [lmap word $full {expr {[dict exists $results $word] ? $word : [continue]}}]
    set every [concat $full [lmap word $least {expr {[dict exists $results $word] ? $word : [continue]}}]]
    set target [::pumgy::sizer::default_target]
    set step [::pumgy::measure::step [lmap word $words {lindex [dict get $results $word] 0}] \
        [dict get $target f_low] [dict get $target f_high]]
    set units [expr {[dict get $notch gm1] + [dict get $notch gm2]}]
    dict create f_low_mhz [expr {[lindex [extreme $results $words 0 min] 0] * 1e-6}] \
        f_high_mhz [expr {[lindex [extreme $results $words 0 max] 0] * 1e-6}] \
        step_max_pct [dict get $step percent] \
        rgyr_max_ohm [lindex [extreme $results $full 1 max] 0] \
        rgyr_min_ohm [lindex [extreme $results $every 1 min] 0] \
        idd_full_ma [expr {1e3 * ($units * [dict get $unit current] + [::pumgy::sizer::regulator_current $unit 1.0])}] \
        vddg_full_v [dict get $unit vddg] missing $missing
}

# operating point

# Node voltages that print wrote as "name = value" lines, those of the
# notch's own nodes (xdut.) and its rail vddg as a dict
proc ::pumgy::notch::ReadNodes {path} {
    set nodes [dict create]
    foreach line [split [::pumgy::read_file $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]
                || ![regexp $::pumgy::spice::number $value]} {
            return -code error "notch: [::pumgy::display $path]: line \"$line\" is not name = number"
        }
        if {($name eq "vddg" || [string match xdut.* $name]) && [string first # $name] < 0} {
            dict set nodes $name $value
        }
    }
    if {![dict exists $nodes vddg]} {
        return -code error "notch: [::pumgy::display $path] has no vddg"
    }
    return $nodes
}

proc ::pumgy::notch::Nodesets {nodes} {
    join [lmap {name value} $nodes {format ".nodeset v(%s)=%s" $name $value}] \n
}

# The design's predicted rail at a corner and the set point that the rail
# divider asks for there, {rail setpoint} in V, where the searches start
proc ::pumgy::notch::start_point {design corner} {
    set regulation [::pumgy::design::regulation $design]
    if {![dict exists $regulation vddg_v $corner]} {
        return -code error "notch: the design file has no predicted rail at $corner"
    }
    set rail [dict get $regulation vddg_v $corner]
    list $rail [expr {$rail * [::pumgy::regulator::Divider $design]}]
}

# The operating point at full Gm with the bank off, found from the design's
# predicted rail, since the regulator's loops have a second operating point
# in ngspice's search. Returns {idd vddg nodes}, the supply current (A), the
# rail (V) and every node voltage of the notch, from which the searches
# start every word.
proc ::pumgy::notch::operating_point {design models cells supply corner dir} {
    variable port_template
    set notch [::pumgy::design::notch $design]
    lassign [start_point $design $corner] rail setpoint
    set nodes [file join [file normalize $dir] nodes.txt]
    file delete $nodes
    set blocks [list [Alters $notch [::pumgy::words::full $notch 0] $supply] op \
        {let idd = -i(vdd)} {let rail = v(vddg)} {print idd rail} "print all > $nodes"]
    set deck [Deck $port_template $design $dir operating_point [dict create MODELS $models CELLS $cells \
        SUPPLY $supply NODESETS [format ".nodeset v(vddg)=%.4f v(xdut.xreg.vset)=%.4f" $rail $setpoint] \
        BLOCKS [join $blocks \n]]]
    set values [::pumgy::spice::run $deck $dir {idd rail}]
    regulated $design $corner [dict get $values rail]
    dict create idd [dict get $values idd] vddg [dict get $values rail] nodes [ReadNodes $nodes]
}

# Fails unless an operating point at full Gm is the regulated state, its
# rail within rail_slack of the design's predicted rail. The regulator's
# second state has the rail near vdd (1.19 V at tt_27, where the regulated
# rail is 0.94 V), and a bench that started from it would read every word
# wrong. The current is left to the rows, because a planted fault may
# change it in the regulated state.
proc ::pumgy::notch::regulated {design corner rail} {
    variable rail_slack
    if {![regexp $::pumgy::spice::number $rail]} {
        return -code error "notch: the operating point's rail \"$rail\" is not a number"
    }
    lassign [start_point $design $corner] predicted
    if {abs($rail - $predicted) > $rail_slack} {
        return -code error [format "notch: the operating point at %s (vddg %.4f V) is not the regulated state (vddg %.4f V predicted)" \
            $corner $rail $predicted]
    }
}

# notch search

# One word's block: its enables, the bracket, and the first rising zero of
# Im Z with Re Z there. Each word's plot is dropped after it, because the
# plots of hundreds of words slow ngspice down.
proc ::pumgy::notch::Block {notch word supply low high} {
    variable points
    set name [::pumgy::words::name $word]
    join [list "* $name" [Alters $notch $word $supply] \
        [format "ac dec %d %.6g %.6g" $points $low $high] \
        {let zr = real(v(inp) - v(inn))} {let zi = imag(v(inp) - v(inn))} \
        "let first_$name = zi\[0\]" "print first_$name" \
        "meas ac f_$name when zi=0 rise=1" "meas ac r_$name find zr at=f_$name" "destroy all"] \n
}

# The verdict on one word's bracket swept at per_decade points a decade
# (the benches' by default): Im Z must be negative at the lower edge and the
# crossing at least a step inside either edge
proc ::pumgy::notch::judge {name first crossing low high {per_decade ""}} {
    variable points
    set step [expr {10 ** (1.0 / ($per_decade eq "" ? $points : $per_decade))}]
    if {$first >= 0} {
        return -code error "notch: $name: Im Z is $first at the bracket's lower edge ([format %.4g $low] Hz), so the notch may lie below it"
    }
    if {$crossing < $low * $step || $crossing > $high / $step} {
        return -code error "notch: $name: the crossing at [format %.4g $crossing] Hz is on the bracket's edge ([format %.4g $low] to [format %.4g $high] Hz)"
    }
}

# The notch {f r} of every word of words at a corner, each searched in its
# own bracket around eq. (3), in one ngspice run that starts every
# operating point from the nodes of op
proc ::pumgy::notch::search {design models cells supply corner words op dir} {
    variable port_template
    variable spread
    set notch [::pumgy::design::notch $design]
    set unit [::pumgy::sizer::design_unit $design $corner]
    set blocks {}
    set names {}
    set brackets [dict create]
    foreach word $words {
        set centre [dict get [Predict $design $corner $unit $word] eq3]
        set low [expr {$centre / $spread}]
        set high [expr {$centre * $spread}]
        dict set brackets $word [list $low $high]
        lappend blocks [Block $notch $word $supply $low $high]
        set name [::pumgy::words::name $word]
        lappend names first_$name f_$name r_$name
    }
    set deck [Deck $port_template $design $dir search [dict create MODELS $models CELLS $cells \
        SUPPLY $supply NODESETS [Nodesets [dict get $op nodes]] BLOCKS [join $blocks \n]]]
    set values [::pumgy::spice::run $deck $dir $names]
    set results [dict create]
    foreach word $words {
        set name [::pumgy::words::name $word]
        judge $name [dict get $values first_$name] [dict get $values f_$name] {*}[dict get $brackets $word]
        dict set results $word [list [dict get $values f_$name] [dict get $values r_$name]]
    }
    ::pumgy::words::complete $results $words
    return $results
}

# figures

# The least or the greatest of index (0 f, 1 r) over the results of words,
# as {value word}; a word without a result fails
proc ::pumgy::notch::extreme {results words index side} {
    set best {}
    foreach word $words {
        if {![dict exists $results $word]} {
            return -code error "notch: no result for [::pumgy::words::name $word]"
        }
        set value [lindex [dict get $results $word] $index]
        if {$best eq "" || ($side eq "min" ? $value < [lindex $best 0] : $value > [lindex $best 0])} {
            set best [list $value $word]
        }
    }
    if {$best eq ""} {
        return -code error "notch: no words to judge"
    }
    return $best
}

# The words of the rgyr bench: every Cgyr word at full Gm, then every Gm
# word at the smallest Cgyr word
proc ::pumgy::notch::rgyr_words {notch} {
    set full {}
    set least {}
    foreach word [::pumgy::words::legal $notch] {
        lassign $word n1 n2 code
        if {$n1 == [dict get $notch gm1] && $n2 == [dict get $notch gm2]} {
            lappend full $word
        } elseif {$code == 0} {
            lappend least $word
        }
    }
    list $full $least
}

# tune: the lowest and the highest notch over every legal word, and the
# largest step between neighbours inside the range
proc ::pumgy::notch::tune {design models cells supply corner dir} {
    set notch [::pumgy::design::notch $design]
    set words [::pumgy::words::legal $notch]
    set op [operating_point $design $models $cells $supply $corner [file join $dir op]]
    set results [search $design $models $cells $supply $corner $words $op [file join $dir search]]
    lassign [extreme $results $words 0 min] low low_word
    lassign [extreme $results $words 0 max] high high_word
    set target [::pumgy::sizer::default_target]
    set step [::pumgy::measure::step [lmap word $words {lindex [dict get $results $word] 0}] \
        [dict get $target f_low] [dict get $target f_high]]
    set figures [dict create f_low_mhz [expr {$low * 1e-6}] f_high_mhz [expr {$high * 1e-6}] \
        step_max_pct [dict get $step percent]]
    set notes [dict create f_low_mhz "at [::pumgy::words::name $low_word]" \
        f_high_mhz "at [::pumgy::words::name $high_word]" \
        step_max_pct [format "from %.4g to %.4g MHz" [expr {[dict get $step from] * 1e-6}] [expr {[dict get $step to] * 1e-6}]]]
    list $figures $notes $results
}

# rgyr: Re Z at the notch, the greatest over the Cgyr words at full Gm and
# the least over those and every Gm word at the smallest Cgyr word
proc ::pumgy::notch::rgyr {design models cells supply corner dir} {
    set notch [::pumgy::design::notch $design]
    lassign [rgyr_words $notch] full least
    set every [concat $full $least]
    set op [operating_point $design $models $cells $supply $corner [file join $dir op]]
    set results [search $design $models $cells $supply $corner $every $op [file join $dir search]]
    lassign [extreme $results $full 1 max] high high_word
    lassign [extreme $results $every 1 min] low low_word
    set figures [dict create rgyr_max_ohm $high rgyr_min_ohm $low]
    set notes [dict create rgyr_max_ohm "at [::pumgy::words::name $high_word]" \
        rgyr_min_ohm "at [::pumgy::words::name $low_word]"]
    list $figures $notes $results
}

# supply: the vdd current at full Gm, regulator and enable logic included
proc ::pumgy::notch::supply {design models cells supply corner dir} {
    set op [operating_point $design $models $cells $supply $corner [file join $dir op]]
    list [dict create idd_full_ma [expr {[dict get $op idd] * 1e3}] vddg_full_v [dict get $op vddg]] {} {}
}

# depth

# Complex arithmetic on {re im}
proc ::pumgy::notch::Add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc ::pumgy::notch::Multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc ::pumgy::notch::Divide {a b} {
    lassign $b br bi
    set size [expr {$br ** 2 + $bi ** 2}]
    lassign [Multiply $a [list $br [expr {-$bi}]]] re im
    list [expr {$re / $size}] [expr {$im / $size}]
}

# The input impedance {re im} of the TIA model (benches/tia_model.sp) at f,
# with its first stage loaded by co1 (F): the node equations of in, x and
# out solved for v(in) with 1 A into in
proc ::pumgy::notch::tia_impedance {co1 f} {
    set values $::pumgy::equations::tia_defaults
    set w [expr {2 * acos(-1) * $f}]
    foreach key {rf cf ro1 ro2 cif gm1 gm2 co2} {
        set $key [dict get $values $key]
    }
    set feedback [list [expr {1.0 / $rf}] [expr {$w * $cf}]]
    set first [list [expr {1.0 / $ro1}] [expr {$w * $co1}]]
    set second [list [expr {1.0 / $ro2}] [expr {$w * $co2}]]
    # v(out) / v(in) = (Yf - gm1 gm2 / Y1) / (Yf + Y2)
    set gain [Divide [Add $feedback [Divide [list [expr {-$gm1 * $gm2}] 0.0] $first]] [Add $feedback $second]]
    set admittance [Add [list 0.0 [expr {$w * $cif}]] \
        [Multiply $feedback [Add {1.0 0.0} [Multiply {-1.0 0.0} $gain]]]]
    Divide {1.0 0.0} $admittance
}

proc ::pumgy::notch::Magnitude {z} {
    expr {hypot([lindex $z 0], [lindex $z 1])}
}

# The frequency of the largest |Z| of the TIA model with co1, searched from
# 100 kHz to 10 GHz on a grid of 100 points a decade and refined by golden
# section to 1e-7
proc ::pumgy::notch::tia_peak {co1} {
    set best 0
    set grid {}
    for {set k 0} {$k <= 500} {incr k} {
        set f [expr {1e5 * 10 ** ($k / 100.0)}]
        lappend grid $f [Magnitude [tia_impedance $co1 $f]]
    }
    set index 0
    set largest -1
    foreach {f z} $grid {
        if {$z > $largest} {
            set largest $z
            set best $index
        }
        incr index
    }
    if {$best == 0 || $best == 500} {
        return -code error "notch: the TIA model with co1 [format %.4g $co1] F has its largest |Z| at the edge of 100 kHz to 10 GHz"
    }
    set low [lindex $grid [expr {2 * ($best - 1)}]]
    set high [lindex $grid [expr {2 * ($best + 1)}]]
    set ratio [expr {(sqrt(5) - 1) / 2}]
    while {$high / $low > 1 + 1e-7} {
        set a [expr {$high - $ratio * ($high - $low)}]
        set b [expr {$low + $ratio * ($high - $low)}]
        if {[Magnitude [tia_impedance $co1 $a]] > [Magnitude [tia_impedance $co1 $b]]} {
            set high $b
        } else {
            set low $a
        }
    }
    expr {($low + $high) / 2}
}

# The first stage's load co1 (F) that puts the TIA model's peak of |Z| at
# f, the front-end paper's way of tuning it (Section II-B); the peak falls as
# co1 grows
proc ::pumgy::notch::tia_load {f} {
    set low 1e-12
    set high 1e-8
    if {[tia_peak $high] > $f || [tia_peak $low] < $f} {
        return -code error "notch: no co1 from [format %.4g $low] to [format %.4g $high] F puts the TIA model's peak at [format %.4g $f] Hz"
    }
    while {$high / $low > 1 + 1e-6} {
        set middle [expr {sqrt($low * $high)}]
        if {[tia_peak $middle] > $f} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {sqrt($low * $high)}
}

# depth: at every Cgyr word at full Gm, the TIA model's peak is put on the
# word's notch and the TIA's output there is taken with the word on and with
# the notch all-off; the least drop in dB over the words
proc ::pumgy::notch::depth {design models cells supply corner dir} {
    variable depth_template
    variable tia_model
    set notch [::pumgy::design::notch $design]
    lassign [rgyr_words $notch] words
    set op [operating_point $design $models $cells $supply $corner [file join $dir op]]
    set results [search $design $models $cells $supply $corner $words $op [file join $dir search]]
    set blocks {}
    set names {}
    foreach word $words {
        set name [::pumgy::words::name $word]
        set f [lindex [dict get $results $word] 0]
        set load [format %.6g [tia_load $f]]
        lappend blocks "* $name" "alter c.xtiap.co1 = $load" "alter c.xtian.co1 = $load" \
            [Alters $notch $word $supply] [format "ac lin 1 %.9g %.9g" $f $f] \
            "let on_$name = mag(v(outp) - v(outn))" "print on_$name" \
            [Alters $notch [::pumgy::words::off] $supply] [format "ac lin 1 %.9g %.9g" $f $f] \
            "let off_$name = mag(v(outp) - v(outn))" "print off_$name"
        lappend names on_$name off_$name
    }
    set tia [::pumgy::read_file $tia_model]
    set deck [Deck $depth_template $design [file join $dir depth] depth [dict create MODELS $models \
        CELLS $cells TIA $tia SUPPLY $supply NODESETS [Nodesets [dict get $op nodes]] BLOCKS [join $blocks \n]]]
    set values [::pumgy::spice::run $deck [file join $dir depth] $names]
    set depths [dict create]
    foreach word $words {
        set name [::pumgy::words::name $word]
        set on [dict get $values on_$name]
        set off [dict get $values off_$name]
        if {$on <= 0 || $off <= 0} {
            return -code error "notch: $name: the TIA output is $on with the notch on and $off with it off"
        }
        dict set depths $word [list [expr {20 * log10($off / $on)}]]
    }
    lassign [extreme $depths $words 0 min] least word
    list [dict create depth_db $least] [dict create depth_db "at [::pumgy::words::name $word]"] $depths
}
