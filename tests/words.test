# The notch's tuning words: the legal list, enable levels and completeness
package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
lappend auto_path [file join $root lib]
package require pumgy 0.1

namespace eval ::words {
    variable notch {gm1 2 gm2 3 cgyr {bits {{units 1} {units 2}}}}
}

test words-1.1 {every legal word of 2 + 3 units and 2 bits, bank code innermost} -body {
    set words [pumgy::words::legal $::words::notch]
    list [llength $words] [lrange $words 0 4] [lindex $words end]
} -result {24 {{1 1 0} {1 1 1} {1 1 2} {1 1 3} {1 2 0}} {2 3 3}}

test words-1.2 {no legal word has Gm1 or Gm2 empty, and each is there once} -body {
    set words [pumgy::words::legal $::words::notch]
    list [llength [lsearch -all -regexp $words {^0 |^[0-9]+ 0 }]] [llength [lsort -unique $words]]
} -result {0 24}

test words-1.3 {the design file's word list} -body {
    set notch [pumgy::design::notch [pumgy::design::read [file join $::root design notch.tcl]]]
    set words [pumgy::words::legal $notch]
    list [llength $words] [lindex $words 0] [lindex $words end]
} -result {400 {1 1 0} {5 5 15}}

test words-2.1 {the levels of a word: the first units on and the code's bits} -body {
    pumgy::words::levels $::words::notch {1 2 2}
} -result {g1_0 1 g1_1 0 g2_0 1 g2_1 1 g2_2 0 cg_0 0 cg_1 1}

test words-2.2 {all-off sets every pin low} -body {
    lsort -unique [dict values [pumgy::words::levels $::words::notch [pumgy::words::off]]]
} -result 0

test words-2.3 {the pins in the notch's port order} -body {
    set design [pumgy::design::read [file join $::root design notch.tcl]]
    set notch [pumgy::design::notch $design]
    set ports [dict get [pumgy::cells::notch $notch] ports]
    expr {[pumgy::words::pins $notch] eq [lrange $ports 2 end-4]}
} -result 1

test words-3.1 {a word with Gm1 empty fails} -body {
    pumgy::words::levels $::words::notch {0 2 1}
} -returnCodes error -result {words: w0_2_1 is not a legal word of 2 + 3 units and 2 bits}

test words-3.2 {a word with Gm2 empty fails} -body {
    pumgy::words::levels $::words::notch {1 0 1}
} -returnCodes error -result {words: w1_0_1 is not a legal word of 2 + 3 units and 2 bits}

test words-3.3 {a word one past each end fails} -body {
    lmap word {{3 1 0} {1 4 0} {1 1 4} {1 1 -1}} {catch {pumgy::words::check $::words::notch $word}}
} -result {1 1 1 1}

test words-3.4 {the last unit and the last code pass} -body {
    lmap word {{2 3 3} {1 1 0}} {catch {pumgy::words::check $::words::notch $word}}
} -result {0 0}

test words-3.5 {a garbled word fails} -body {
    list [catch {pumgy::words::check $::words::notch {1 x 0}} one] $one \
        [catch {pumgy::words::check $::words::notch {1 1}} two] $two
} -result {1 {words: "1 x 0" is not a word {n1 n2 code}} 1 {words: "1 1" is not a word {n1 n2 code}}}

test words-3.6 {a structure without units fails} -body {
    pumgy::words::legal {gm1 0 gm2 3 cgyr {bits {{units 1}}}}
} -returnCodes error -result {words: the notch's word structure 0 + 3 units, 1 bits is not one}

test words-4.1 {a word's name} -body {
    pumgy::words::name {5 5 15}
} -result w5_5_15

test words-5.1 {results of every word pass} -body {
    set results [dict create]
    foreach word [pumgy::words::legal $::words::notch] {
        dict set results $word {30e6 5}
    }
    pumgy::words::complete $results [pumgy::words::legal $::words::notch]
} -result {}

test words-5.2 {results with one word missing fail} -body {
    set results [dict create]
    foreach word [pumgy::words::legal $::words::notch] {
        dict set results $word {30e6 5}
    }
    dict unset results {2 1 3}
    pumgy::words::complete $results [pumgy::words::legal $::words::notch]
} -returnCodes error -result {words: no result for 1 of 24 words: w2_1_3}

test words-5.3 {a result for a word not asked for fails} -body {
    pumgy::words::complete {{1 1 0} {30e6 5} {0 1 0} {20e6 5}} {{1 1 0}}
} -returnCodes error -result {words: results for words not asked for: w0_1_0}

cleanupTests
