# The notch's benches: their search, figures and TIA load, and one word of
# the bench against the equations with the unit's operating point
package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
lappend auto_path [file join $root lib]
package require pumgy 0.1

namespace eval ::notchbench {
    variable outcomes
    array set outcomes {}
    variable step [expr {10 ** (1.0 / $::pumgy::notch::points)}]
}

proc once {key command} {
    if {![info exists ::notchbench::outcomes($key)]} {
        set code [catch {apply [list {} $command]} result]
        set ::notchbench::outcomes($key) [list $code $result]
    }
    lassign $::notchbench::outcomes($key) code result
    return -code $code $result
}

proc design {} {
    once design {pumgy::design::read [file join $::root design notch.tcl]}
}

proc models {corner} {
    set corners [pumgy::corners::read [file join $::root signoff notch.limits.toml]]
    pumgy::spice::models [pumgy::corners::find $corners $corner]
}

proc cells {} {
    join [lmap cell {gm_unit cgyr_bank notch_core rail_regulator notch} {
        pumgy::read_file [file join $::root cells $cell.spice]
    }] \n
}

# the bracket's verdict
test notch-1.1 {a crossing one step inside either edge passes} -body {
    set s $::notchbench::step
    list [pumgy::notch::judge case -1 [expr {1e6 * $s * 1.001}] 1e6 9e6] \
        [pumgy::notch::judge case -1 [expr {9e6 / $s / 1.001}] 1e6 9e6]
} -result {{} {}}

test notch-1.2 {a crossing in the bracket's first step fails} -body {
    pumgy::notch::judge case -1 [expr {1e6 * $::notchbench::step * 0.999}] 1e6 9e6
} -returnCodes error -match glob -result {notch: case: the crossing at 1.04*e+06 Hz is on the bracket's edge (1e+06 to 9e+06 Hz)}

test notch-1.3 {a crossing in the bracket's last step fails} -body {
    pumgy::notch::judge case -1 [expr {9e6 / $::notchbench::step / 0.999}] 1e6 9e6
} -returnCodes error -match glob -result {notch: case: the crossing at 8.6*e+06 Hz is on the bracket's edge (1e+06 to 9e+06 Hz)}

test notch-1.4 {Im Z not negative at the lower edge fails, zero too} -body {
    list [catch {pumgy::notch::judge case 0.5 3e6 1e6 9e6} one] $one [catch {pumgy::notch::judge case 0 3e6 1e6 9e6}]
} -result {1 {notch: case: Im Z is 0.5 at the bracket's lower edge (1e+06 Hz), so the notch may lie below it} 1}

# worst picks
test notch-2.1 {the least and the greatest of unequal values, in both orders} -body {
    set words {{1 1 0} {1 1 1} {1 1 2}}
    set up {{1 1 0} {20e6 5} {1 1 1} {30e6 7} {1 1 2} {40e6 6}}
    set down {{1 1 0} {40e6 6} {1 1 1} {30e6 7} {1 1 2} {20e6 5}}
    list [pumgy::notch::extreme $up $words 0 min] [pumgy::notch::extreme $down $words 0 min] \
        [pumgy::notch::extreme $up $words 0 max] [pumgy::notch::extreme $down $words 0 max] \
        [pumgy::notch::extreme $up $words 1 max] [pumgy::notch::extreme $down $words 1 min]
} -result {{20e6 {1 1 0}} {20e6 {1 1 2}} {40e6 {1 1 2}} {40e6 {1 1 0}} {7 {1 1 1}} {5 {1 1 2}}}

test notch-2.2 {a word without a result fails the pick} -body {
    pumgy::notch::extreme {{1 1 0} {20e6 5}} {{1 1 0} {1 1 1}} 0 min
} -returnCodes error -result {notch: no result for w1_1_1}

test notch-2.3 {the rgyr bench's words: every Cgyr word at full Gm, every Gm word at code 0} -body {
    lassign [pumgy::notch::rgyr_words [pumgy::design::notch [design]]] full least
    list [llength $full] [lindex $full 0] [lindex $full end] [llength $least] [lindex $least 0] [lindex $least end]
} -result {16 {5 5 0} {5 5 15} 24 {1 1 0} {5 4 0}}

# The regulated state's guard at tt_27, where the predicted rail is 0.9404 V
test notch-3.5 {a rail just inside 50 mV of the prediction passes, just outside on either side fails} -body {
    lmap rail {0.8905 0.8903 0.9903 0.9905} {
        catch {pumgy::notch::regulated [design] tt_27 $rail}
    }
} -result {0 1 0 1}

test notch-3.6 {the second state fails with its rail} -body {
    pumgy::notch::regulated [design] tt_27 1.18967
} -returnCodes error -result {notch: the operating point at tt_27 (vddg 1.1897 V) is not the regulated state (vddg 0.9404 V predicted)}

test notch-3.7 {a garbled rail fails} -body {
    pumgy::notch::regulated [design] tt_27 0.94O4
} -returnCodes error -result {notch: the operating point's rail "0.94O4" is not a number}

# the operating point reader
test notch-3.1 {node voltages are read and the sources' currents left out} -body {
    set path [makeFile "vddg = 9.394e-01\nvdd#branch = -2.7e-03\nxdut.xreg.pb = 6.5e-01\ng1_0 = 1.2\n" nodes.txt]
    pumgy::notch::ReadNodes $path
} -result {vddg 9.394e-01 xdut.xreg.pb 6.5e-01}

test notch-3.2 {a garbled line fails} -body {
    set path [makeFile "vddg = 9.394e-01\nxdut.xreg.pb = 6,5e-01\n" nodes.txt]
    pumgy::notch::ReadNodes $path
} -returnCodes error -match glob -result {notch: *nodes.txt: line "xdut.xreg.pb = 6,5e-01" is not name = number}

test notch-3.3 {a dump without the rail fails} -body {
    set path [makeFile "xdut.xreg.pb = 6.5e-01\n" nodes.txt]
    pumgy::notch::ReadNodes $path
} -returnCodes error -match glob -result {notch: *nodes.txt has no vddg}

test notch-3.4 {a missing dump fails} -body {
    pumgy::notch::ReadNodes [file join [temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result {*absent.txt: no such file}

# one word's block of the deck
test notch-4.1 {a word's block sets every enable and sweeps its bracket} -body {
    set block [pumgy::notch::Block [pumgy::design::notch [design]] {2 1 5} 1.2 1e6 9e6]
    list [llength [regexp -all -inline {alter ve_g1_\d dc = 1.2} $block]] \
        [llength [regexp -all -inline {alter ve_g2_\d dc = 1.2} $block]] \
        [regexp -inline {alter ve_cg_\d dc = 1.2\nalter ve_cg_1 dc = 0\nalter ve_cg_2 dc = 1.2} $block] \
        [regexp -inline {ac dec \d+ 1e\+06 9e\+06} $block] [regexp -inline {meas ac f_w2_1_5 when zi=0 rise=1} $block]
} -result {2 1 {{alter ve_cg_0 dc = 1.2
alter ve_cg_1 dc = 0
alter ve_cg_2 dc = 1.2}} {{ac dec 50 1e+06 9e+06}} {{meas ac f_w2_1_5 when zi=0 rise=1}}}

test notch-4.2 {an illegal word has no block} -body {
    pumgy::notch::Block [pumgy::design::notch [design]] {0 3 5} 1.2 1e6 9e6
} -returnCodes error -result {words: w0_3_5 is not a legal word of 5 + 5 units and 4 bits}

# The planted fault must still apply to the committed core and change only
# the five Gm2 units
test notch-4.3 {the gm2_half_length patch applies to the committed core and moves Gm2 alone} -body {
    set folder [makeDirectory fault_copy]
    file mkdir [file join $folder cells]
    set core [file join $::root cells notch_core.spice]
    file copy -force $core [file join $folder cells]
    set patch [file join $::root tests faults gm2_half_length.patch]
    exec patch -s -p1 -d $folder -i $patch
    set before [split [pumgy::read_file $core] \n]
    set after [split [pumgy::read_file [file join $folder cells notch_core.spice]] \n]
    set changed [lmap line $after {expr {$line in $before || ![string match xu* $line] ? [continue] : [lindex $line 0]}}]
    set short [lsearch -inline -all -regexp $after {^x[np][1-6] }]
    set lengths [lsort -unique [lmap line $short {regexp -inline {l=[0-9.]+} $line}]]
    list $changed [lsort -unique [lmap line $after {expr {[string match xu2_* $line] ? [lindex $line end] : [continue]}}]] \
        $lengths [string match "Deliberate test bug*" [lindex [split [pumgy::read_file $patch] \n] 0]]
} -result {{xu2_0 xu2_1 xu2_2 xu2_3 xu2_4} gm2_unit_short {l=0.25 l=0.35} 1}

test notch-4.4 {the gm2_half_length_one_side patch applies to the committed core and shortens INV1 of Gm2 alone} -body {
    set folder [makeDirectory fault_one_side]
    file mkdir [file join $folder cells]
    set core [file join $::root cells notch_core.spice]
    file copy -force $core [file join $folder cells]
    set patch [file join $::root tests faults gm2_half_length_one_side.patch]
    exec patch -s -p1 -d $folder -i $patch
    set after [split [pumgy::read_file [file join $folder cells notch_core.spice]] \n]
    set short [lsearch -inline -all -regexp $after {^x[np][1-6] .* l=0\.(25|35) }]
    list [lsort -unique [lmap line $after {expr {[string match xu2_* $line] ? [lindex $line end] : [continue]}}]] \
        [lmap line $short {lindex $line 0}] [string match "Deliberate test bug*" [lindex [split [pumgy::read_file $patch] \n] 0]]
} -result {gm2_unit_one_side {xn1 xp1} 1}

# the TIA model as a load
test notch-5.1 {the TIA model's impedance against ngspice AC of benches/tia_model.sp} -body {
    set dir [makeDirectory tia]
    set deck [pumgy::write_file [file join $dir tia.sp] [join [list "* TIA model at one frequency" \
        ".include [file join $::root benches tia_model.sp]" "iin 0 in dc 0 ac 1" "xt in out tia_model" \
        .control "alter c.xt.co1 = 25p" "ac lin 1 104meg 104meg" "let zr = real(v(in))" "let zi = imag(v(in))" \
        "print zr zi" .endc .end] \n]]
    set values [pumgy::spice::run $deck $dir {zr zi}]
    lassign [pumgy::notch::tia_impedance 25e-12 104e6] re im
    list [expr {abs($re / [dict get $values zr] - 1) < 1e-4}] [expr {abs($im / [dict get $values zi] - 1) < 1e-4}] \
        [expr {$re > 50 && $im < -20}]
} -result {1 1 1}

test notch-5.2 {the load puts the TIA model's peak on the asked frequency} -body {
    set load [pumgy::notch::tia_load 50e6]
    set peak [pumgy::notch::tia_peak $load]
    set at [pumgy::notch::Magnitude [pumgy::notch::tia_impedance $load 50e6]]
    list [expr {abs($peak / 50e6 - 1) < 1e-5}] \
        [expr {$at > [pumgy::notch::Magnitude [pumgy::notch::tia_impedance $load 48e6]]}] \
        [expr {$at > [pumgy::notch::Magnitude [pumgy::notch::tia_impedance $load 52e6]]}]
} -result {1 1 1}

test notch-5.3 {a peak out of the load's reach fails} -body {
    pumgy::notch::tia_load 5e9
} -returnCodes error -result {notch: no co1 from 1e-12 to 1e-08 F puts the TIA model's peak at 5e+09 Hz}

# The bench at tt_27 on the lowest-frequency word and the highest: its
# operating point and search, as signoff runs them
proc bench {} {
    once bench {
        set dir [makeDirectory bench_tt_27]
        set design [design]
        set op [pumgy::notch::operating_point $design [models tt_27] [cells] 1.2 tt_27 [file join $dir op]]
        set results [pumgy::notch::search $design [models tt_27] [cells] 1.2 tt_27 {{1 1 15} {5 5 0}} $op \
            [file join $dir search]]
        dict create op $op results $results
    }
}

# gm and go of one unit at its trip point on the bench's rail
proc unit_point {rail} {
    once [list unit_point $rail] [list apply {{rail} {
        set cell [file join $::root cells gm_unit.spice]
        set dir [makeDirectory unit_point]
        set deck [pumgy::write_file [file join $dir trip.sp] [pumgy::spice::fill \
            [pumgy::read_file [file join $::root benches gm_unit_free_trip.sp]] \
            [dict create MODELS [models tt_27] VDD 1.2 RAIL $rail CELL $cell]]]
        set trip [dict get [pumgy::spice::run $deck $dir trip_mv] trip_mv]
        set names {}
        foreach k {1 2 3 4 5 6} {
            lappend names gm$k gds$k
        }
        set deck [pumgy::write_file [file join $dir op.sp] [pumgy::spice::fill \
            [pumgy::read_file [file join $::root benches gm_unit_op.sp]] \
            [dict create MODELS [models tt_27] VDD 1.2 RAIL $rail CELL $cell TRIP [expr {$trip / 1e3}]]]]
        set point [pumgy::spice::run $deck $dir $names]
        dict with point {}
        dict create gm $gm1 go [expr {$gds2 + $gds3 + $gds5 + $gm3 - $gm5}]
    }} $rail]
}

# eqs. (3) and (2) in their full form with the capacitances of the sizer's
# model and the operating point's gm and go
proc equations {word rail} {
    set notch [pumgy::design::notch [design]]
    lassign $word n1 n2 code
    set unit [pumgy::sizer::design_unit [design] tt_27]
    lassign [pumgy::sizer::BankAt tt_27 [dict get $notch cgyr] $code] banked fixed
    set nodes [pumgy::sizer::Nodes $unit 1.0 [dict get $notch gm1] [dict get $notch gm2] $n1 $n2 $fixed]
    set cnotch [dict get $notch cnotch]
    set cn [expr {[dict get $cnotch count] * [pumgy::sizer::Mim tt_27 [dict get $cnotch w] [dict get $cnotch l]]}]
    set cg [lindex [dict get $nodes gg] 1]
    foreach branch $banked {
        set cg [expr {$cg + [lindex $branch 1]}]
    }
    set cp [lindex [dict get $nodes pp] 1]
    set point [unit_point $rail]
    set inputs [list -gm1 [expr {$n1 * [dict get $point gm]}] -gm2 [expr {$n2 * [dict get $point gm]}] -cg $cg -cn $cn -cp $cp]
    list [pumgy::equations::full_notch_frequency {*}$inputs] \
        [pumgy::equations::full_loss {*}$inputs -go1 [expr {$n1 * [dict get $point go]}] -go2 [expr {$n2 * [dict get $point go]}]]
}

test notch-6.1 {the bench's rail and supply current at full Gm, tt_27} -body {
    set op [dict get [bench] op]
    list [expr {abs([dict get $op vddg] - 0.939) < 0.01}] [expr {[dict get $op idd] > 2e-3 && [dict get $op idd] < 4e-3}] \
        [expr {[dict size [dict get $op nodes]] > 80}]
} -result {1 1 1}

# The equations leave out the units' gate-drain coupling, which takes Re Z
# down as the notch rises (to a quarter of theirs at full Gm near 100 MHz),
# so Re Z is compared at the lowest notch, where they read it about 15 %
# high; a factor 2 either way, or a notch taken at a falling crossing, fails.
test notch-6.2 {the 1 plus 1 word with every bank bit on against the equations, tt_27} -body {
    set results [dict get [bench] results]
    lassign [dict get $results {1 1 15}] f r
    lassign [equations {1 1 15} [dict get [bench] op vddg]] fe re
    list [expr {abs($fe / $f - 1) < 0.01}] [expr {$re / $r > 1.0 && $re / $r < 1.3}] [format %.1f [expr {$f / 1e6}]]
} -result {1 1 17.8}

test notch-6.3 {the full-Gm word's notch against the equations, tt_27} -body {
    lassign [dict get [bench] results {5 5 0}] f r
    lassign [equations {5 5 0} [dict get [bench] op vddg]] fe re
    list [expr {abs($fe / $f - 1) < 0.01}] [expr {$re > $r}]
} -result {1 1}

# Every word starts from the node voltages of the full-Gm operating point,
# so that its own converges without gmin stepping. At ff_m40, where the
# regulator has a second operating point in ngspice's search, two words
# started that way must give the notch and Re Z that they give when started
# from the design's predicted rail and set point alone, as the full-Gm
# operating point itself is.
test notch-6.4 {words started from the full-Gm operating point agree with words started from the predicted rail, ff_m40} -body {
    set dir [makeDirectory start_ff_m40]
    set design [design]
    set words {{1 1 0} {5 5 15}}
    set op [pumgy::notch::operating_point $design [models ff_m40] [cells] 1.2 ff_m40 [file join $dir op]]
    set started [pumgy::notch::search $design [models ff_m40] [cells] 1.2 ff_m40 $words $op [file join $dir started]]
    set rail [dict get $design regulation vddg_v ff_m40]
    set nodes [dict create vddg $rail xdut.xreg.vset [expr {$rail * [pumgy::regulator::Divider $design]}]]
    set alone [pumgy::notch::search $design [models ff_m40] [cells] 1.2 ff_m40 $words [dict create nodes $nodes] \
        [file join $dir alone]]
    set apart 0.0
    foreach word $words {
        foreach a [dict get $started $word] b [dict get $alone $word] {
            set apart [expr {max($apart, abs($a / $b - 1))}]
        }
    }
    list [dict size $nodes] [expr {$apart < 1e-4}] [expr {abs([dict get $op vddg] - 0.999) < 0.01}]
} -result {2 1 1}

# The depth by hand: with the notch at its resonance and the TIA's peak on
# it, the TIA keeps the share R / (R + 2 Zif) of the port current, where R is
# the bench's Re Z and Zif one TIA model's input impedance. The off state's
# Cnotch and idle node capacitance are left out, which reads the depth
# about 1.5 dB high.
test notch-7.1 {the depth of the full-Gm word against the hand figure, tt_27} -body {
    lassign [dict get [bench] results {5 5 0}] f r
    set dir [makeDirectory depth_tt_27]
    lassign [pumgy::notch::depth [design] [models tt_27] [cells] 1.2 tt_27 $dir] figures notes depths
    set bench [lindex [dict get $depths {5 5 0}] 0]
    set zif [pumgy::notch::tia_impedance [pumgy::notch::tia_load $f] $f]
    set total [pumgy::notch::Add [list $r 0.0] [pumgy::notch::Multiply {2.0 0.0} $zif]]
    set hand [expr {20 * log10([pumgy::notch::Magnitude $total] / $r)}]
    list [expr {abs($bench - $hand) < 3}] [expr {[dict get $figures depth_db] <= $bench}] [format %.0f $bench]
} -result {1 1 34}

# the sizer's figures of the benches
test notch-8.1 {the sizer's figures are its model's notches of the words the benches pick, tt_27} -body {
    set figures [pumgy::notch::predictions [design] tt_27]
    set low [pumgy::notch::predict [design] tt_27 {1 1 15}]
    set high [pumgy::notch::predict [design] tt_27 {5 5 0}]
    set worst [pumgy::notch::predict [design] tt_27 {5 5 15}]
    list [expr {[dict get $figures f_low_mhz] == [dict get $low f] * 1e-6}] \
        [expr {[dict get $figures f_high_mhz] == [dict get $high f] * 1e-6}] \
        [expr {[dict get $figures rgyr_max_ohm] == [dict get $worst r]}] \
        [expr {[dict get $figures rgyr_min_ohm] == [dict get $high r]}] [dict get $figures missing] \
        [expr {abs([dict get $figures vddg_full_v] - [dict get [design] regulation vddg_v tt_27]) < 1e-3}]
} -result {1 1 1 1 0 1}

cleanupTests
