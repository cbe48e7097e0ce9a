# pumgy::measure on waveforms and sweeps built here from closed forms
package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::measure {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pi [expr {acos(-1)}]
}
lappend auto_path [file join $::measure::root lib]
package require pumgy 0.1
if {[info commands ::pumgy::measure::ringing] eq ""} {
    source [file join $::measure::root lib pumgy measure.tcl]
}

# complex arithmetic on {re im}
proc ::measure::sum {a b} {
    lmap x $a y $b {expr {$x + $y}}
}

proc ::measure::product {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc ::measure::quotient {a b} {
    lassign $b br bi
    set size [expr {$br ** 2 + $bi ** 2}]
    lmap part [product $a [list $br [expr {-$bi}]]] {expr {double($part) / $size}}
}

proc ::measure::magnitude {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

# gain / prod (1 + j f/pole), poles in Hz
proc ::measure::loop {gain poles frequency} {
    set value [list $gain 0.0]
    foreach pole $poles {
        set value [quotient $value [list 1.0 [expr {$frequency / $pole}]]]
    }
    return $value
}

# log grid from 10**low to 10**high Hz, 50 points a decade
proc ::measure::sweep {gain poles low high} {
    set frequencies {}
    for {set step [expr {50 * $low}]} {$step <= 50 * $high} {incr step} {
        lappend frequencies [expr {10 ** ($step / 50.0)}]
    }
    list $frequencies [lmap frequency $frequencies {loop $gain $poles $frequency}]
}

# |T| = 1 by bisection in log f, and the phase margin there
proc ::measure::exact {gain poles low high} {
    variable pi
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[magnitude [loop $gain $poles $middle]] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set margin 180.0
    foreach pole $poles {
        set margin [expr {$margin - atan($low / $pole) * 180 / $pi}]
    }
    list $low $margin
}

# measured against exact crossover: {frequency within 0.5 %, margin within 0.3 degree, margin}
proc ::measure::crossover_check {gain poles low high} {
    set figures [pumgy::measure::crossover {*}[sweep $gain $poles $low $high]]
    lassign [exact $gain $poles 10.0 1e9] frequency margin
    list [expr {abs([dict get $figures frequency] / $frequency - 1) < 0.005}] \
        [expr {abs([dict get $figures margin] - $margin) < 0.3}] [format %.0f $margin]
}

# exp(-t/tau) sin(2 pi 2 MHz t) at 400 samples a microsecond up to 10 us
proc ::measure::damped {tau} {
    variable pi
    set samples {}
    for {set step 0} {$step <= 4000} {incr step} {
        set time [expr {$step / 4e8}]
        lappend samples $time [expr {exp(-$time / $tau) * sin(2 * $pi * 2e6 * $time)}]
    }
    return $samples
}

# 0.5 V plus 1 mV/us, every 0.1 us up to 10 us
proc ::measure::ramp {} {
    set samples {}
    for {set step 0} {$step <= 100} {incr step} {
        set time [expr {$step / 1e7}]
        lappend samples $time [expr {0.5 + 1000 * $time}]
    }
    return $samples
}

# ringing
test measure-1.1 {8 us apart, tau 3.4 us decays to exp(-8/3.4) = 0.0951, under 0.1} -body {
    set decay [dict get [pumgy::measure::ringing [measure::damped 3.4e-6] 0 10e-6 2e-6] decay]
    list [expr {$decay < 0.1}] [format %.4f $decay] [format %.4f [expr {exp(-8 / 3.4)}]]
} -result {1 0.0951 0.0951}

test measure-1.2 {tau 3.55 us decays to exp(-8/3.55) = 0.1050, over 0.1} -body {
    set decay [dict get [pumgy::measure::ringing [measure::damped 3.55e-6] 0 10e-6 2e-6] decay]
    list [expr {$decay > 0.1}] [format %.4f $decay] [format %.4f [expr {exp(-8 / 3.55)}]]
} -result {1 0.1050 0.1050}

test measure-1.3 {a ramp swings 2 mV in each window and settles at its mean over 8 to 10 us} -body {
    dict map {key value} [pumgy::measure::ringing [measure::ramp] 0 10e-6 2e-6] {format %.6g $value}
} -result {early 0.002 late 0.002 decay 1 settled 0.509}

test measure-1.4 {an odd list fails} -body {
    pumgy::measure::ringing [lrange [measure::ramp] 0 end-1] 0 10e-6 2e-6
} -returnCodes error -result {measure: ringing: samples hold an odd number of entries, expected time and value pairs}

test measure-1.5 {times out of order fail} -body {
    pumgy::measure::ringing [lreplace [measure::ramp] 20 21 0.5e-6 0.5] 0 10e-6 2e-6
} -returnCodes error -result {measure: ringing: times do not rise strictly, 5e-7 follows 9e-7}

test measure-1.6 {a window holding 3 samples fails} -body {
    pumgy::measure::ringing {0 0 1 1 2 0 3 1 4 0 5 1} 0 5 1.5
} -returnCodes error -result {measure: ringing: early window 0.0 to 1.5 holds 2 samples, at least 4 are needed}

test measure-1.7 {a flat early window fails} -body {
    pumgy::measure::ringing [concat {*}[lmap {time value} [measure::ramp] {list $time 0.5}]] 0 10e-6 2e-6
} -returnCodes error -result {measure: ringing: early window is flat, no step to decay}

test measure-1.8 {a garbled value fails} -body {
    pumgy::measure::ringing [lreplace [measure::ramp] 5 5 0.5x] 0 10e-6 2e-6
} -returnCodes error -result {measure: ringing: value: "0.5x" is not a number}

test measure-1.9 {a window past the samples fails} -body {
    pumgy::measure::ringing [measure::ramp] 0 12e-6 2e-6
} -returnCodes error -result {measure: ringing: windows from 0.0 to 1.2e-5 reach outside the samples, 0.0 to 1e-5}

# loop_gain, where Tv = A + Zx/Zy and Ti = (1 + A) Zy/Zx make the loop A Zy/(Zx + Zy)
test measure-2.1 {double injection gives back A Zy/(Zx + Zy)} -body {
    set cases {
        {{1000 -20} {2000 0} {1000 0}}
        {{3 -4} {1000 200} {500 -800}}
        {{-0.2 0.7} {10 -50} {3 1}}
    }
    set tv {}
    set ti {}
    set expected {}
    foreach case $cases {
        lassign $case gain zx zy
        lappend tv [measure::sum $gain [measure::quotient $zx $zy]]
        lappend ti [measure::quotient [measure::product [measure::sum {1 0} $gain] $zy] $zx]
        lappend expected [measure::quotient [measure::product $gain $zy] [measure::sum $zx $zy]]
    }
    lmap value [pumgy::measure::loop_gain $tv $ti] reference $expected {
        expr {[measure::magnitude [measure::sum $value [lmap x $reference {expr {-$x}}]]]
            < 1e-9 * [measure::magnitude $reference]}
    }
} -result {1 1 1}

test measure-2.2 {unequal lengths fail} -body {
    pumgy::measure::loop_gain {{1 0} {2 0}} {{1 0}}
} -returnCodes error -result {measure: loop_gain: Tv has 2 points and Ti 1}

test measure-2.3 {an empty list fails} -body {
    pumgy::measure::loop_gain {} {}
} -returnCodes error -result {measure: loop_gain: Tv is empty or not a list}

test measure-2.4 {an entry without its imaginary part fails} -body {
    pumgy::measure::loop_gain {{1 0} 2} {{1 0} {1 0}}
} -returnCodes error -result {measure: loop_gain: Tv has an entry "2" that is not {re im}}

test measure-2.5 {Tv + Ti = -2 fails} -body {
    pumgy::measure::loop_gain {{1 0} {-1 0.5}} {{1 0} {-1 -0.5}}
} -returnCodes error -result {measure: loop_gain: Tv + Ti + 2 is zero at point 1}

# crossover, on 1000 / ((1 + s/1 kHz)(1 + s/p2)) and the like
test measure-3.1 {second pole at 0.7 MHz, about 45 degrees} -body {
    measure::crossover_check 1000 {1e3 0.7e6} 1 9
} -result {1 1 45}

test measure-3.2 {second pole at 1.9 MHz, about 65 degrees} -body {
    measure::crossover_check 1000 {1e3 1.9e6} 1 9
} -result {1 1 65}

test measure-3.3 {the 45 degree loop reads 60 dB at 10 Hz and gives every figure} -body {
    set figures [pumgy::measure::crossover {*}[measure::sweep 1000 {1e3 0.7e6} 1 9]]
    list [format %.2f [dict get $figures dc_db]] [dict keys $figures] [dict get $figures found]
} -result {60.00 {dc_db found frequency phase margin} 1}

test measure-3.4 {three poles at 1 MHz with gain 20 cross past -180 degrees, so the margin is negative} -body {
    measure::crossover_check 20 {1e6 1e6 1e6} 0 9
} -result {1 1 -25}

test measure-3.5 {a loop starting below 1 is not found} -body {
    set figures [pumgy::measure::crossover {*}[measure::sweep 0.5 {1e3} 1 6]]
    list [dict keys $figures] [format %.3f [dict get $figures dc_db]] [dict get $figures found]
} -result {{dc_db found} -6.021 0}

test measure-3.6 {a sweep ending above 1 fails} -body {
    pumgy::measure::crossover {*}[measure::sweep 1000 {1e3 2e6} 1 4]
} -returnCodes error -result {measure: crossover: crossover beyond the sweep, |T| is 40 dB at 10000.0 Hz}

test measure-3.7 {falling frequencies fail} -body {
    pumgy::measure::crossover {10 5} {{2 0} {0.5 0}}
} -returnCodes error -result {measure: crossover: frequencies do not rise strictly, 5.0 follows 10.0}

test measure-3.8 {a zero frequency fails} -body {
    pumgy::measure::crossover {0 5} {{2 0} {0.5 0}}
} -returnCodes error -result {measure: crossover: frequencies must be positive, the first is 0.0}

test measure-3.9 {more frequencies than gains fail} -body {
    pumgy::measure::crossover {1 5 10} {{2 0} {0.5 0}}
} -returnCodes error -result {measure: crossover: 3 frequencies against 2 gains}

test measure-3.10 {more gains than frequencies fail} -body {
    pumgy::measure::crossover {1 5} {{2 0} {1 0} {0.5 0}}
} -returnCodes error -result {measure: crossover: 2 frequencies against 3 gains}

# pole
test measure-4.1 {1 kOhm across 1 nF falls 3 dB at 1/(2 pi R C) within 1 %} -body {
    set corner [expr {1 / (2 * $measure::pi * 1e3 * 1e-9)}]
    set frequency [pumgy::measure::pole {*}[measure::sweep 1e3 [list $corner] 3 8]]
    expr {abs($frequency / $corner - 1) < 0.01}
} -result 1

test measure-4.2 {a resistor alone never falls} -body {
    pumgy::measure::pole {1e3 1e4 1e5} {{1e3 0} {1e3 0} {1e3 0}}
} -returnCodes error -result {measure: pole: |Z| never falls to 1/sqrt(2) of its value at 1000.0 Hz}

test measure-4.3 {a garbled impedance fails} -body {
    pumgy::measure::pole {1e3 1e4} {{1e3 0} {1e3 abc}}
} -returnCodes error -result {measure: pole: impedances: "abc" is not a number}

# loop_verdict
namespace eval ::measure {
    variable regulated {regulated 1 margin 65 frequency 1e6 rail_pole 5e6}
    variable saturated {regulated 0 vsg 1.3 drop 0.005}
}

proc ::measure::verdicts {figures key values} {
    lmap value $values {
        dict get [pumgy::measure::loop_verdict [dict replace $figures $key $value]] ok
    }
}

test measure-5.1 {a margin of 59.9 degrees fails and 60.1 passes} -body {
    measure::verdicts $measure::regulated margin {59.9 60.1}
} -result {0 1}

test measure-5.2 {a crossover at or above the rail pole fails, just below passes} -body {
    measure::verdicts $measure::regulated frequency {5e6 5.1e6 4.99e6}
} -result {0 0 1}

test measure-5.3 {vsg of 1.149 V fails and 1.151 V passes} -body {
    measure::verdicts $measure::saturated vsg {1.149 1.151}
} -result {0 1}

test measure-5.4 {a drop of 10.01 mV fails and 9.99 mV passes} -body {
    measure::verdicts $measure::saturated drop {0.01001 0.00999}
} -result {0 1}

test measure-5.5 {the reason names every failed condition} -body {
    pumgy::measure::loop_verdict {regulated 1 margin 50 frequency 6e6 rail_pole 5e6}
} -result {ok 0 reason {phase margin 50.0 degrees is below 60, and crossover at 6000000.0 Hz is not below the rail pole at 5000000.0 Hz}}

test measure-5.6 {a met loop says so} -body {
    pumgy::measure::loop_verdict $measure::regulated
} -result {ok 1 reason met}

test measure-5.7 {a missing key fails} -body {
    pumgy::measure::loop_verdict [dict remove $measure::regulated rail_pole]
} -returnCodes error -result {measure: loop_verdict: figures have no rail_pole}

test measure-5.8 {a garbled value fails} -body {
    pumgy::measure::loop_verdict [dict replace $measure::saturated drop 10mV]
} -returnCodes error -result {measure: loop_verdict: drop: "10mV" is not a number}

test measure-5.9 {regulated other than 0 or 1 fails} -body {
    pumgy::measure::loop_verdict [dict replace $measure::saturated regulated yes]
} -returnCodes error -result {measure: loop_verdict: regulated is missing or not 0 or 1}

# window
test measure-6.1 {the peak-to-peak and mean of a window, by hand} -body {
    set result [pumgy::measure::window {0 1 1 2 2 3 3 4 4 5 5 6} 1 4]
    list [expr {[dict get $result peak] == 3}] [dict get $result mean]
} -result {1 3.5}

test measure-6.2 {a window of fewer than four samples fails} -body {
    pumgy::measure::window {0 1 1 1 2 1 3 1 4 1} 0.5 2.5
} -returnCodes error -match glob -result {measure: window: *holds 2 samples, at least 4 are needed}

test measure-6.3 {a window over an odd list fails} -body {
    pumgy::measure::window {0 1 1 1 2} 0 1
} -returnCodes error -match glob -result {measure: window: samples hold an odd number of entries*}

test measure-6.4 {a window over a garbled value fails} -body {
    pumgy::measure::window {0 1 1 x 2 1 3 1 4 1} 0 4
} -returnCodes error -match glob -result {measure: window: value*}

test measure-6.5 {a window over a repeated time fails} -body {
    pumgy::measure::window {0 1 1 1 2 1 2 1 3 1 4 1} 0 4
} -returnCodes error -result {measure: window: times do not rise strictly, 2.0 follows 2.0}

# step between neighbouring notches
test measure-7.1 {unequal steps give the largest, ascending} -body {
    set result [pumgy::measure::step {20e6 21e6 22.5e6 23e6} 20e6 30e6]
    list [format %.6f [dict get $result percent]] [dict get $result from] [dict get $result to]
} -result {7.142857 21000000.0 22500000.0}

test measure-7.2 {the same steps in descending and shuffled order} -body {
    list [format %.6f [dict get [pumgy::measure::step {23e6 22.5e6 21e6 20e6} 20e6 30e6] percent]] \
        [format %.6f [dict get [pumgy::measure::step {22.5e6 20e6 23e6 21e6} 20e6 30e6] percent]]
} -result {7.142857 7.142857}

test measure-7.3 {the largest step first and last} -body {
    list [format %.4f [dict get [pumgy::measure::step {20e6 25e6 25.5e6 26e6} 20e6 30e6] percent]] \
        [format %.4f [dict get [pumgy::measure::step {20e6 20.5e6 21e6 27e6} 20e6 30e6] percent]]
} -result {25.0000 28.5714}

test measure-7.4 {a notch just outside either edge is left out, just inside is kept} -body {
    set outside [pumgy::measure::step {24.99e6 30e6 31e6 79e6 80.01e6} 25e6 80e6]
    set inside [pumgy::measure::step {25e6 30e6 31e6 79e6 80e6} 25e6 80e6]
    list [format %.4f [dict get $outside from]] [format %.4f [dict get $inside percent]] [dict get $inside from]
} -result {31000000.0000 154.8387 31000000.0}

test measure-7.5 {one notch inside the range leaves no step and fails} -body {
    pumgy::measure::step {10e6 50e6 90e6} 25e6 80e6
} -returnCodes error -result {measure: step: 1 frequencies lie inside 25000000.0 to 80000000.0 Hz, so there is no step}

test measure-7.6 {a garbled frequency fails} -body {
    pumgy::measure::step {30e6 4Oe6 50e6} 25e6 80e6
} -returnCodes error -result {measure: step: frequency: "4Oe6" is not a number}

test measure-7.7 {a negative frequency or an empty range fails} -body {
    list [catch {pumgy::measure::step {30e6 -40e6 50e6} 25e6 80e6} one] $one \
        [catch {pumgy::measure::step {30e6 40e6} 80e6 25e6} two] $two \
        [catch {pumgy::measure::step {} 25e6 80e6} three] $three
} -result {1 {measure: step: frequency -40000000.0 is not positive} 1 {measure: step: the range 80000000.0 to 25000000.0 Hz is empty} 1 {measure: step: frequencies is empty or not a list}}

cleanupTests
