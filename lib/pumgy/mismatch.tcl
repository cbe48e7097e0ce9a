# The mismatch bench: two copies of the notch, I and Q, each with its own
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

# One word's block: its enables, the bracket, and for each copy the first
# rising zero of Im Z with Re Z and the conversion |icm / idm| there
proc ::pumgy::mismatch::Block {notch word supply low high} {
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
    lappend lines "destroy all"
    join $lines \n
}

# Runs one sample in dir and returns {figures notes results}; results holds
# {f r conversion} per copy and word. models carries the sample's mismatch.
proc ::pumgy::mismatch::run {design models cells supply corner dir} {
    variable template
    variable copies
    set notch [::pumgy::design::notch $design]
    # Both copies start from the operating point of one notch without the
    # mismatch, found from the predicted rail. Started from the rail alone, a
    # copy's regulator fell into its second operating point (the rail near
    # vdd) in one sample of 40 at ss_85, and the search overflowed in the
    # kit's resistor in four more.
    set nominal [regsub -line {^\.param MC_MM_SWITCH=1\s*$} $models {.param MC_MM_SWITCH=0}]
    set op [::pumgy::notch::operating_point $design $nominal $cells $supply $corner [file join $dir op]]
    set nodesets {}
    foreach copy $copies {
        dict for {name value} [dict get $op nodes] {
            lappend nodesets [format ".nodeset v(%s)=%s" [regsub {^xdut\.} $name x$copy.] $value]
        }
    }

    set unit [::pumgy::sizer::design_unit $design $corner]
    set blocks {}
    set names {}
    set brackets [dict create]
    foreach word [words $notch] {
        set centre [dict get [::pumgy::notch::Predict $design $corner $unit $word] eq3]
        set bracket [list [expr {$centre / $::pumgy::notch::spread}] [expr {$centre * $::pumgy::notch::spread}]]
        dict set brackets $word $bracket
        lappend blocks [Block $notch $word $supply {*}$bracket]
        set name [::pumgy::words::name $word]
        foreach copy $copies {
            lappend names first_${copy}_$name f_${copy}_$name r_${copy}_$name cm_${copy}_$name
        }
    }
    set deck [::pumgy::notch::Deck $template $design [file join $dir sample] mismatch [dict create MODELS $models CELLS $cells \
        SUPPLY $supply NODESETS [join $nodesets \n] BLOCKS [join $blocks \n]]]
    set values [::pumgy::spice::run $deck [file join $dir sample] $names]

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
    figures $results $middle $lowest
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
