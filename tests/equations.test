# Equations of the front-end paper and their linear cross-checks
package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
lappend auto_path [file join $root lib]
package require pumgy 0.1

# Table II, Gm1 of 2 units and Gm2 of 6
set unit_gm 4e-3
set unit_go 0.092e-3
set paper_gyrator [list -gm1 [expr {2 * $unit_gm}] -gm2 [expr {6 * $unit_gm}] \
    -go1 [expr {2 * $unit_go}] -go2 [expr {6 * $unit_go}]]

# Table I with CIF 40 pF and co2 0.1 pF
set paper_tia {-rf 5000 -cf 3e-12 -ro1 1600 -ro2 1600 -co1 5e-12 -co2 0.1e-12 -cif 40e-12 -gm1 20e-3 -gm2 20e-3}

# ok, or what is off its source and by how much. With -verbose p every
# comparison is printed, passed or not.
proc agrees {what value source reference tolerance} {
    set off [expr {$value / $reference - 1}]
    set figures [format "%.5g against %.5g, %+.2f %%" $value $reference [expr {100 * $off}]]
    if {"pass" in [verbose]} {
        puts [outputChannel] "$what against $source: $figures"
    }
    if {abs($off) <= $tolerance} {
        return ok
    }
    format "%s is off %s by more than %g %% (%s)" $what $source [expr {100 * $tolerance}] $figures
}

proc gyrator_ac {name args} {
    pumgy::equations::crosscheck_gyrator [makeDirectory $name] {*}$::paper_gyrator {*}$args
}

proc tia_ac {name args} {
    pumgy::equations::crosscheck_tia [makeDirectory $name] {*}$::paper_tia {*}$args
}

# worked values of the paper
test worked-1.1 {the notch of eq. (3) at Cgyr 10 pF and Cnotch 40 pF is 110 MHz} -body {
    agrees "the notch frequency of eq. (3)" \
        [pumgy::equations::notch_frequency {*}[lrange $paper_gyrator 0 3] -cg 10e-12 -cn 40e-12] \
        "the paper's value" 110e6 0.01
} -result ok

test worked-1.2 {Rgyr of eq. (2) is 7.7 ohm} -body {
    agrees "Rgyr of eq. (2)" [pumgy::equations::series_loss {*}$paper_gyrator] "the paper's value" 7.7 0.01
} -result ok

test worked-1.3 {the TIA input impedance at DC of eq. (6) is 6.5 ohm} -body {
    agrees "the DC input impedance of eq. (6)" \
        [pumgy::equations::dc_impedance -rf 5000 -ro1 1600 -ro2 1600 -gm1 20e-3 -gm2 20e-3] \
        "the paper's value" 6.5 0.01
} -result ok

# against ngspice AC on the linear gyrator
test crosscheck-1.1 {the notch frequency of eq. (3) against AC} -body {
    set ac [gyrator_ac notch -cg 10e-12 -cn 40e-12]
    agrees "the notch frequency of eq. (3)" \
        [pumgy::equations::notch_frequency {*}[lrange $paper_gyrator 0 3] -cg 10e-12 -cn 40e-12] \
        "linear AC" [dict get $ac frequency] 0.01
} -result ok

test crosscheck-1.2 {Rgyr of eq. (2) against AC where Cg = Cn, where it is exact} -body {
    set ac [gyrator_ac equal -cg 40e-12 -cn 40e-12]
    agrees "Rgyr of eq. (2) where Cg = Cn" [pumgy::equations::series_loss {*}$paper_gyrator] \
        "linear AC" [dict get $ac resistance] 0.01
} -result ok

test crosscheck-1.3 {the full Rgyr against AC at the paper's point, Cg/Cn of 0.25} -body {
    set ac [gyrator_ac paper -cg 10e-12 -cn 40e-12]
    agrees "the full Rgyr at Cg/Cn of 0.25" [pumgy::equations::full_loss {*}$paper_gyrator -cg 10e-12 -cn 40e-12] \
        "linear AC" [dict get $ac resistance] 0.01
} -result ok

test crosscheck-1.4 {the full Rgyr against AC at Cg/Cn of 2.25} -body {
    set ac [gyrator_ac large -cg 90e-12 -cn 40e-12]
    agrees "the full Rgyr at Cg/Cn of 2.25" [pumgy::equations::full_loss {*}$paper_gyrator -cg 90e-12 -cn 40e-12] \
        "linear AC" [dict get $ac resistance] 0.01
} -result ok

test crosscheck-1.5 {the notch and Rgyr with 10 pF at P against AC} -body {
    set ac [gyrator_ac port -cg 10e-12 -cn 40e-12 -cp 10e-12]
    list [agrees "the notch frequency with Cp" \
            [pumgy::equations::full_notch_frequency {*}[lrange $paper_gyrator 0 3] -cg 10e-12 -cn 40e-12 -cp 10e-12] \
            "linear AC" [dict get $ac frequency] 0.01] \
        [agrees "the full Rgyr with Cp" [pumgy::equations::full_loss {*}$paper_gyrator -cg 10e-12 -cn 40e-12 -cp 10e-12] \
            "linear AC" [dict get $ac resistance] 0.01]
} -result {ok ok}

# Gm-unit 5 mS and Go-unit 0.375 mS put eq. (2) at 20 ohm. With Cg 90 pF
# and 10 pF at P the notch Q (omega Lgyr over Rgyr) is only about 3, where
# the first-order form is least accurate.
test crosscheck-1.6 {the full Rgyr with Cp against AC at a low notch Q} -body {
    set lossy {-gm1 10e-3 -gm2 30e-3 -go1 0.75e-3 -go2 2.25e-3}
    set ac [pumgy::equations::crosscheck_gyrator [makeDirectory lossy] {*}$lossy -cg 90e-12 -cn 40e-12 -cp 10e-12]
    agrees "the full Rgyr with Cp at a notch Q of about 3" \
        [pumgy::equations::full_loss {*}$lossy -cg 90e-12 -cn 40e-12 -cp 10e-12] \
        "linear AC" [dict get $ac resistance] 0.01
} -result ok

# against ngspice on the linear TIA model
test crosscheck-2.1 {the DC input impedance of eq. (6) against an operating point} -body {
    agrees "the DC input impedance of eq. (6)" \
        [pumgy::equations::dc_impedance -rf 5000 -ro1 1600 -ro2 1600 -gm1 20e-3 -gm2 20e-3] \
        "the linear TIA model" [dict get [tia_ac dc] dc_impedance] 0.01
} -result ok

# Eq. (14) is the magnitude of the pole pair of eq. (10), and (10) is an
# approximation itself: its real part overstates the damping, and it leaves
# out co2, which pulls the pair down. Both put (14) above the peak. With co2
# at 0.1 pF, the value of Fig. 8a, AC puts (14) 2.4 to 3.8 % high for CIF
# of 10 to 100 pF, so we allow 5 %. It does not hold for a larger co2: at
# 1 pF it is 16 to 20 % high, and at 10 pF, the paper's 110 MHz case, about
# twice the peak.
test crosscheck-2.2 {the peak frequency of eq. (14) against AC, co2 0.1 pF} -body {
    lmap cif {10e-12 40e-12 100e-12} {
        set inputs [dict replace $paper_tia -cif $cif]
        set ac [pumgy::equations::crosscheck_tia [makeDirectory peak_$cif] {*}$inputs]
        agrees "the peak frequency of eq. (14) at CIF $cif" \
            [pumgy::equations::peak_frequency {*}[dict remove $inputs -co2]] \
            "linear AC" [dict get $ac peak_frequency] 0.05
    }
} -result {ok ok ok}

# The paper finds eq. (17) within 20 % of eq. (5) where the pole of (9)
# meets the zero of (7). At Table I they are a factor 1.9 apart and AC puts
# (17) 50 to 61 % high, so it is checked with co1 set to Rf Cf / ro1
# (9.375 pF). There AC puts it 17 to 25 % low for CIF of 10 to 100 pF, and
# we allow 30 %, which a Q taken as the plain ratio of imaginary to real
# part (twice as large) or a lost factor of 2 still fails.
test crosscheck-2.3 {the peak impedance of eq. (17) against AC with (7) on (9)} -body {
    lmap cif {10e-12 40e-12 100e-12} {
        set inputs [dict replace $paper_tia -co1 9.375e-12 -cif $cif]
        set ac [pumgy::equations::crosscheck_tia [makeDirectory matched_$cif] {*}$inputs]
        agrees "the peak impedance of eq. (17) at CIF $cif" \
            [pumgy::equations::peak_impedance {*}[dict remove $inputs -gm1 -gm2]] \
            "linear AC" [dict get $ac peak_impedance] 0.3
    }
} -result {ok ok ok}

# the bracket of the search
test bracket-1.1 {a notch crossing in the bracket's first step fails} -body {
    gyrator_ac first_step -cg 10e-12 -cn 40e-12 -low 110.3e6 -high 300e6
} -returnCodes error -match glob -result {equations: crosscheck_gyrator: the notch crossing at about 111.* MHz is on the bracket's edge (110.3 MHz to 300 MHz)}

test bracket-1.2 {a notch crossing in the bracket's last step fails} -body {
    gyrator_ac last_step -cg 10e-12 -cn 40e-12 -low 50e6 -high 110.4e6
} -returnCodes error -match glob -result {equations: crosscheck_gyrator: the notch crossing at about 110.* MHz is on the bracket's edge (50 MHz to 110.4 MHz)}

test bracket-1.3 {a bracket that starts above the notch fails} -body {
    gyrator_ac above -cg 10e-12 -cn 40e-12 -low 120e6 -high 300e6
} -returnCodes error -result {equations: crosscheck_gyrator: Im Z is not negative at the bracket's lower edge (120 MHz), so the notch may lie below the bracket}

test bracket-1.4 {a bracket that ends below the notch fails} -body {
    gyrator_ac below -cg 10e-12 -cn 40e-12 -low 30e6 -high 100e6
} -returnCodes error -result {equations: crosscheck_gyrator: Im Z does not cross zero upwards between 30 MHz and 100 MHz}

test bracket-1.5 {a TIA peak on the bracket's edge fails} -body {
    tia_ac low_peak -low 10e6 -high 150e6
} -returnCodes error -match glob -result {equations: crosscheck_tia: the peak of |Z| at 15?.* MHz is on the bracket's edge (10 MHz to 150 MHz)}

test bracket-1.6 {a bracket with its ends swapped fails} -body {
    gyrator_ac swapped -cg 10e-12 -cn 40e-12 -low 300e6 -high 50e6
} -returnCodes error -result {equations: crosscheck_gyrator: the bracket's -low (300 MHz) is not below its -high (50 MHz)}

# inputs
test inputs-1.1 {a missing input fails} -body {
    pumgy::equations::series_loss -gm2 24e-3 -go1 0.184e-3 -go2 0.552e-3
} -returnCodes error -result {equations: series_loss: -gm1 is missing}

test inputs-1.2 {a negative input fails} -body {
    pumgy::equations::series_loss {*}[dict replace $paper_gyrator -go2 -0.5e-3]
} -returnCodes error -result {equations: series_loss: -go2 is negative (-0.5e-3)}

test inputs-1.3 {a zero that the equation divides by fails} -body {
    pumgy::equations::notch_frequency -gm1 8e-3 -gm2 24e-3 -cg 10e-12 -cn 0
} -returnCodes error -result {equations: notch_frequency: -cn is zero, and the equation divides by it}

test inputs-1.4 {a zero that the equation does not divide by is taken} -body {
    format %.4g [pumgy::equations::series_loss {*}[dict replace $paper_gyrator -go1 0]]
} -result 5.75

test inputs-1.5 {a value with a unit suffix fails} -body {
    pumgy::equations::inductance -gm1 8e-3 -gm2 24e-3 -cg 10p
} -returnCodes error -result {equations: inductance: -cg is not a number: "10p"}

test inputs-1.6 {an unknown option fails} -body {
    pumgy::equations::inductance -gm1 8e-3 -gm2 24e-3 -cgyr 10e-12
} -returnCodes error -result {equations: inductance: unknown option -cgyr, expected one of -gm1 -gm2 -cg}

test inputs-1.7 {an option without a value fails} -body {
    pumgy::equations::inductance -gm1 8e-3 -gm2 24e-3 -cg
} -returnCodes error -result {equations: inductance: option -cg has no value}

test inputs-1.8 {a missing TIA input fails} -body {
    pumgy::equations::peak_impedance {*}[dict remove $paper_tia -co1 -gm1 -gm2]
} -returnCodes error -result {equations: peak_impedance: -co1 is missing}

test inputs-1.9 {a negative TIA input fails} -body {
    pumgy::equations::dc_impedance -rf -5000 -ro1 1600 -ro2 1600 -gm1 20e-3 -gm2 20e-3
} -returnCodes error -result {equations: dc_impedance: -rf is negative (-5000)}

test inputs-1.10 {a cross-check with a missing input fails before ngspice runs} -body {
    set dir [file join [temporaryDirectory] never_run]
    list [catch {pumgy::equations::crosscheck_gyrator $dir {*}[dict remove $paper_gyrator -go1] -cg 10e-12 -cn 40e-12} message] \
        $message [file exists $dir]
} -result {1 {equations: crosscheck_gyrator: -go1 is missing} 0}

test inputs-1.11 {the cross-check needs output conductances above zero} -body {
    gyrator_ac lossless -go2 0 -cg 10e-12 -cn 40e-12
} -returnCodes error -result {equations: crosscheck_gyrator: -go2 is zero, and the equation divides by it}

test inputs-1.12 {a depth against no loss fails} -body {
    pumgy::equations::depth -zifmax 116 -rgyr 0
} -returnCodes error -result {equations: depth: -rgyr is zero, and the equation divides by it}

# the front end's subcommand
# value and unit of a row of the table
proc table_row {text quantity source} {
    foreach line [split $text \n] {
        if {[string trim [string range $line 0 28]] eq $quantity
                && [string trim [string range $line 29 39]] eq $source} {
            return [regexp -all -inline {\S+} [string range $line 40 end]]
        }
    }
    return "no row $quantity $source"
}

test command-1.1 {the gyrator table at the paper's values} -body {
    set text [pumgy::equations::command gyrator]
    list [table_row $text {notch frequency} (3)] [table_row $text Rgyr (2)] [table_row $text {Rgyr, Go2 and Cp at P} full]
} -result {{110.27 MHz} {7.6667 ohm} {3.3542 ohm}}

test command-1.2 {the TIA table at the paper's values} -body {
    set text [pumgy::equations::command tia]
    list [table_row $text {DC input impedance} (6)] [table_row $text {peak frequency} (14)] [table_row $text {peak frequency} (15)]
} -result {{6.4453 ohm} {227.5 MHz} {225.08 MHz}}

test command-1.3 {options change the gyrator table, and -ac adds the linear AC rows} -body {
    set text [pumgy::equations::command gyrator -cg 40e-12 -ac [makeDirectory command_ac]]
    list [table_row $text {notch frequency} (3)] [table_row $text {Re Z at the notch} {linear AC}]
} -result {{55.133 MHz} {7.6626 ohm}}

test command-1.4 {-rgyr sets the depth of the TIA table} -body {
    table_row [pumgy::equations::command tia -rgyr 1.1654] {notch depth ZIFmax/Rgyr} (18)
} -result {40 dB}

test command-2.1 {an unknown model fails} -body {
    pumgy::equations::command notch
} -returnCodes error -result {pumgy eq: unknown model notch, expected gyrator or tia}

test command-2.2 {an unknown option fails} -body {
    pumgy::equations::command gyrator -gm3 1e-3
} -returnCodes error -result {equations: gyrator: unknown option -gm3, expected one of -gm1 -gm2 -go1 -go2 -cg -cn -cp}

test command-2.3 {a value that is not a number fails} -body {
    pumgy::equations::command tia -cif 40p
} -returnCodes error -result {equations: tia: -cif is not a number: "40p"}

cleanupTests
