# The mismatch bench: two copies of the notch, I and Q, on the I copy's
# regulator, under one sample of the kit's mismatch
namespace eval ::pumgy::mismatch {
    variable template [file join $::pumgy::root benches notch_mismatch.sp]
    variable copies {i q}
}

# The bench's words: full Gm at the middle Cgyr code for the I/Q and
# conversion rows, and the lowest word at the smallest Cgyr code for Re Z
# (third review R3.3)
proc ::pumgy::mismatch::words {notch} {
    lassign [::pumgy::words::Structure $notch] total1 total2 bits
    list [::pumgy::words::full $notch [expr {1 << ($bits - 1)}]] {1 1 0}
}

# One word's block: its enables, the bracket, for each copy the first
# rising zero of Im Z with Re Z and the conversion |icm / idm| there, and
# any more lines on the same sweep
proc ::pumgy::mismatch::Block {notch word supply low high {more {}}} {
    variable copies
    set name [::pumgy::words::name $word]
    set lines [list "* $name" [::pumgy::notch::Alters $notch $word $supply] \
        [format "ac dec %d %.6g %.6g" $::pumgy::notch::points $low $high]]
    foreach copy $copies {
        lappend lines "let ip = -i(vp$copy)" "let in = -i(vn$copy)" \
            "let zr = real(2 / (ip - in))" "let zi = imag(2 / (ip - in))" \
            "let conversion = mag(ip + in) / mag(ip - in)" \
            "let first_${copy}_$name = zi\[0\]" "print first_${copy}_$name" \
            "meas ac f_${copy}_$name when zi=0 rise=1" "meas ac r_${copy}_$name find zr at=f_${copy}_$name" \
            "meas ac cm_${copy}_$name find conversion at=f_${copy}_$name"
    }
    lappend lines {*}$more "destroy all"
    join $lines \n
}

# Where the nominal operating point's search starts, from the design's
# predictions: the rail on both vddg pins, the set point on the leader's
# vset and feedback input, the gyrator's nodes and the leader's replica at
# the unit's trip point, and the follower's regulator shut down
proc ::pumgy::mismatch::Nodesets {design corner supply} {
    lassign [::pumgy::notch::start_point $design $corner] rail setpoint
    set trip [dict get [::pumgy::sizer::design_unit $design $corner] trip]
    set nodes [dict create vddgi $rail vddgq $rail xi.xreg.vset $setpoint xi.xreg.fb $setpoint]
    foreach copy {i q} {
        foreach node {pp pn gp gn} {
            dict set nodes x$copy.xcore.$node $trip
        }
    }
    foreach node {cm sx sy sa sb} {
        dict set nodes xi.xreg.$node $trip
    }
    foreach node {pg pb o1} {
        dict set nodes xq.xreg.$node $supply
    }
    foreach node {nb vset} {
        dict set nodes xq.xreg.$node 0
    }
    join [lmap {node value} $nodes {format ".nodeset v(%s)=%.4f" $node $value}] \n
}

# The nominal deck's control block: the operating point of the pair at full
# Gm without mismatch, each of its nets written to file as a .nodeset line,
# then the sample's deck, whose every operating point starts from them
proc ::pumgy::mismatch::Nominal {notch cells supply file sample} {
    set nets [concat vddgi vddgq [::pumgy::spice::inner_nets $cells {{xi notch} {xq notch}}]]
    set lines [list [::pumgy::notch::Alters $notch [::pumgy::words::full $notch 0] $supply] op \
        [format {echo "* the nominal operating point of the pair at full Gm" > %s} $file]]
    set index 0
    foreach net $nets {
        lappend lines "let node$index = v($net)" [format {echo ".nodeset v(%s)=$&node%d" >> %s} $net $index $file]
        incr index
    }
    lappend lines "destroy all" "source $sample"
    join $lines \n
}

# Runs one sample in dir, in one ngspice start, and returns {figures notes
# results}; results holds {f r conversion} per copy and word. models
# carries the sample's mismatch. The start first finds the pair's nominal
# operating point, because started from the predictions alone the sample's
# search fell back to gmin stepping and overflowed in a poly resistor's
# model in 2 of 280 samples.
proc ::pumgy::mismatch::run {design models cells supply corner dir} {
    variable template
    variable copies
    set notch [::pumgy::design::notch $design]
    set unit [::pumgy::sizer::design_unit $design $corner]
    # the strap's resistance at the corner, from its twin's AC current on
    # the first sweep
    set more [list {let strap_ohm = -1 / real(i(vtwin)[0])} {print strap_ohm}]
    set blocks {}
    set names strap_ohm
    set brackets [dict create]
    foreach word [words $notch] {
        set centre [dict get [::pumgy::notch::Predict $design $corner $unit $word] eq3]
        set bracket [list [expr {$centre / $::pumgy::notch::spread}] [expr {$centre * $::pumgy::notch::spread}]]
        dict set brackets $word $bracket
        lappend blocks [Block $notch $word $supply {*}$bracket $more]
        set more {}
        set name [::pumgy::words::name $word]
        foreach copy $copies {
            lappend names first_${copy}_$name f_${copy}_$name r_${copy}_$name cm_${copy}_$name
        }
    }

    set folder [file normalize [file join $dir sample]]
    set file [file join $folder nodesets.inc]
    set strap [::pumgy::regulator::strap $design vddgi vddgq]
    set twin [regsub {^rstrap } [::pumgy::regulator::strap $design twin 0] {rtwin }]
    set values [dict create MODELS $models CELLS $cells SUPPLY $supply STRAP $strap TWIN $twin \
        NODESETS ".include $file" BLOCKS [join $blocks \n]]
    set sample [::pumgy::notch::Deck $template $design $folder sample $values]
    set nominal [regsub -line {^\.param MC_MM_SWITCH=1\s*$} $models {.param MC_MM_SWITCH=0}]
    dict set values MODELS $nominal
    dict set values NODESETS [Nodesets $design $corner $supply]
    dict set values BLOCKS [Nominal $notch $cells $supply $file [file join $folder sample.sp]]
    set deck [::pumgy::notch::Deck $template $design $folder mismatch $values]
    file delete $file
    set values [::pumgy::spice::run $deck $folder $names]

    set results [dict create]
    foreach word [words $notch] {
        set name [::pumgy::words::name $word]
        foreach copy $copies {
            ::pumgy::notch::judge "$copy $name" [dict get $values first_${copy}_$name] \
                [dict get $values f_${copy}_$name] {*}[dict get $brackets $word]
            dict set results $copy $word [list [dict get $values f_${copy}_$name] \
                [dict get $values r_${copy}_$name] [dict get $values cm_${copy}_$name]]
        }
    }
    lassign [words $notch] middle lowest
    lassign [figures $results $middle $lowest] figures notes results
    dict set figures strap_mohm [expr {1e3 * [dict get $values strap_ohm]}]
    list $figures $notes $results
}

# The rows' figures from the results {copy {word {f r conversion}}}: the I/Q
# difference and both copies' conversion at the middle word, and the least
# Re Z of either copy at the lowest word
proc ::pumgy::mismatch::figures {results middle lowest} {
    foreach copy {i q} {
        foreach word [list $middle $lowest] {
            if {![dict exists $results $copy $word]} {
                return -code error "mismatch: no result for copy $copy at [::pumgy::words::name $word]"
            }
            foreach value [dict get $results $copy $word] {
                if {![regexp $::pumgy::spice::number $value]} {
                    return -code error "mismatch: copy $copy at [::pumgy::words::name $word]: \"$value\" is not a number"
                }
            }
        }
    }
    lassign [dict get $results i $middle] fi - cmi
    lassign [dict get $results q $middle] fq - cmq
    if {$fi <= 0 || $fq <= 0} {
        return -code error "mismatch: notch frequencies $fi and $fq Hz are not both positive"
    }
    set ri [lindex [dict get $results i $lowest] 1]
    set rq [lindex [dict get $results q $lowest] 1]
    set figures [dict create iq_spread_pct [expr {200.0 * ($fi - $fq) / ($fi + $fq)}] \
        dm_to_cm_pct [expr {100.0 * $cmi}] dm_to_cm_q_pct [expr {100.0 * $cmq}] \
        passive_ohm [expr {min($ri, $rq)}] f_i_mhz [expr {$fi * 1e-6}]]
    set notes [dict create passive_ohm "copy [expr {$ri <= $rq ? "I" : "Q"}] at [::pumgy::words::name $lowest]"]
    list $figures $notes $results
}
