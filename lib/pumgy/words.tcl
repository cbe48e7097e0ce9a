# Tuning words of the notch: the legal words, their enable levels and names.
# A word is {n1 n2 code}: the first n1 units of Gm1 and the first n2 of Gm2
# on, and the Cgyr bank set to code. A legal word has at least one unit in
# each of Gm1 and Gm2 (third review R3.5); {0 0 0} is all-off.
namespace eval ::pumgy::words {}

# the word structure of a design's notch section: units in Gm1 and Gm2 and bank bits
proc ::pumgy::words::Structure {notch} {
    foreach key {gm1 gm2 cgyr} {
        if {![dict exists $notch $key]} {
            return -code error "words: the notch has no $key"
        }
    }
    set total1 [dict get $notch gm1]
    set total2 [dict get $notch gm2]
    set bits [llength [dict get $notch cgyr bits]]
    foreach value [list $total1 $total2 $bits] {
        if {![string is integer -strict $value] || $value < 1} {
            return -code error "words: the notch's word structure $total1 + $total2 units, $bits bits is not one"
        }
    }
    list $total1 $total2 $bits
}

# Every legal word, Gm1 outermost and the bank code innermost
proc ::pumgy::words::legal {notch} {
    lassign [Structure $notch] total1 total2 bits
    set words {}
    for {set n1 1} {$n1 <= $total1} {incr n1} {
        for {set n2 1} {$n2 <= $total2} {incr n2} {
            for {set code 0} {$code < (1 << $bits)} {incr code} {
                lappend words [list $n1 $n2 $code]
            }
        }
    }
    return $words
}

proc ::pumgy::words::off {} {
    list 0 0 0
}

proc ::pumgy::words::full {notch code} {
    lassign [Structure $notch] total1 total2
    list $total1 $total2 $code
}

# The enable pins of the notch in port order, g1_0 first and cg_(bits-1) last
proc ::pumgy::words::pins {notch} {
    lassign [Structure $notch] total1 total2 bits
    set pins {}
    foreach group {1 2} total [list $total1 $total2] {
        for {set index 0} {$index < $total} {incr index} {
            lappend pins g${group}_$index
        }
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend pins cg_$bit
    }
    return $pins
}

# The level of every enable pin for a legal word or all-off, 1 or 0
proc ::pumgy::words::levels {notch word} {
    check $notch $word
    lassign [Structure $notch] total1 total2 bits
    lassign $word n1 n2 code
    set levels [dict create]
    foreach group {1 2} total [list $total1 $total2] n [list $n1 $n2] {
        for {set index 0} {$index < $total} {incr index} {
            dict set levels g${group}_$index [expr {$index < $n}]
        }
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        dict set levels cg_$bit [expr {($code >> $bit) & 1}]
    }
    return $levels
}

# Fails unless word is legal or all-off
proc ::pumgy::words::check {notch word} {
    lassign [Structure $notch] total1 total2 bits
    if {[llength $word] != 3} {
        return -code error "words: \"$word\" is not a word {n1 n2 code}"
    }
    foreach value $word {
        if {![string is integer -strict $value]} {
            return -code error "words: \"$word\" is not a word {n1 n2 code}"
        }
    }
    if {$word eq [off]} {
        return
    }
    lassign $word n1 n2 code
    if {$n1 < 1 || $n1 > $total1 || $n2 < 1 || $n2 > $total2 || $code < 0 || $code >= (1 << $bits)} {
        return -code error "words: [name $word] is not a legal word of $total1 + $total2 units and $bits bits"
    }
}

# A name for vectors and messages (w5_5_15)
proc ::pumgy::words::name {word} {
    return w[join $word _]
}

# Fails unless results (a dict keyed by word) holds every word of expected
# once and nothing else
proc ::pumgy::words::complete {results expected} {
    set missing {}
    foreach word $expected {
        if {![dict exists $results $word]} {
            lappend missing [name $word]
        }
    }
    if {[llength $missing]} {
        return -code error "words: no result for [llength $missing] of [llength $expected] words: [lrange $missing 0 9]"
    }
    set extra {}
    dict for {word value} $results {
        if {$word ni $expected} {
            lappend extra [name $word]
        }
    }
    if {[llength $extra]} {
        return -code error "words: results for words not asked for: [lrange $extra 0 9]"
    }
}
