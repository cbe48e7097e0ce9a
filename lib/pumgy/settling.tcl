# The notch's settling bench: the port's ring after a differential current
# kick at the highest and the lowest word, with the TIA model as the load, and
# the rail's ring after a word step between the two
namespace eval ::pumgy::settling {
    variable template [file join $::pumgy::root benches notch_settling.sp]

    # The kick is 2 ns long, because a 10 ns pulse has its first spectral
    # null at 100 MHz, on the highest notch. 100 uA moves the port by about
    # 7 mV. The step of 1 ns gives about ten points a period at 100 MHz.
    variable kick_current 100e-6
    variable kick_start 10e-9
    variable kick_width 2e-9
    variable kick_edge 0.5e-9
    variable kick_span 2e-6
    variable kick_window 200e-9
    variable kick_step 1e-9

    # word step: up at 1 us, down at 22 us, each judged over the 20 us after
    # its edge in windows of 2 us
    variable step_up 1e-6
    variable step_down 22e-6
    variable step_edge 10e-9
    variable step_span 20e-6
    variable step_window 2e-6
    variable step_step 20e-9

    # The first window's swing (V) must lie between these, clear of the
    # solver's noise and inside the small-signal range.
    variable swing_min 1e-3
    variable swing_max 50e-3
}

# words

# The highest notch is full Gm with the bank empty, the lowest one unit in
# each of Gm1 and Gm2 with every bank bit on
proc ::pumgy::settling::words {notch} {
    set bits [llength [dict get $notch cgyr bits]]
    list [::pumgy::words::full $notch 0] [list 1 1 [expr {(1 << $bits) - 1}]]
}

# sources

# The sources have no DC value, so that the operating point of each
# transient takes their waveforms' value at time 0.
proc ::pumgy::settling::Sources {notch} {
    join [lmap pin [::pumgy::words::pins $notch] {format "ve_%s %s 0 pwl(0 0 1 0)" $pin $pin}] \n
}

proc ::pumgy::settling::Level {level supply} {
    expr {$level ? $supply : 0}
}

# Alters that give every enable pin the waveform of first, then of each
# word of changes ({time word} pairs, rising times) after a ramp of edge
proc ::pumgy::settling::Drive {notch supply first changes edge} {
    set levels [::pumgy::words::levels $notch $first]
    set points [dict map {pin level} $levels {list 0 [Level $level $supply]}]
    set previous 0
    foreach {time word} $changes {
        if {$time <= $previous} {
            return -code error [format "settling: the word changes at %.6g s, not after %.6g s" $time $previous]
        }
        set next [::pumgy::words::levels $notch $word]
        dict for {pin level} $levels {
            dict lappend points $pin [format %.6g $time] [Level $level $supply] \
                [format %.6g [expr {$time + $edge}]] [Level [dict get $next $pin] $supply]
        }
        set levels $next
        set previous [expr {$time + $edge}]
    }
    join [lmap {pin values} $points {format "alter @ve_%s\[pwl\] = \[ %s \]" $pin [join $values]}] \n
}

# figures

# The larger of the two words' decay ratios, as {name value}; each must be
# a number from 0 up
proc ::pumgy::settling::worst {ratios} {
    if {[catch {dict size $ratios} size] || $size == 0} {
        return -code error "settling: no decay ratios to judge"
    }
    set best {}
    dict for {name value} $ratios {
        if {![string is double -strict $value] || $value < 0 || $value != $value || $value == Inf} {
            return -code error "settling: the decay ratio of $name is \"$value\", not a number from 0 up"
        }
        if {$best eq "" || $value > [lindex $best 1]} {
            set best [list $name $value]
        }
    }
    return $best
}

# The ring of the port after the kick, from the end of the pulse; the first
# window's swing must lie in the small-signal range
proc ::pumgy::settling::kick {samples name} {
    variable kick_start
    variable kick_width
    variable kick_edge
    variable kick_span
    variable kick_window
    variable swing_min
    variable swing_max
    set start [expr {$kick_start + $kick_width + 2 * $kick_edge}]
    set ring [::pumgy::measure::ringing $samples $start [expr {$start + $kick_span}] $kick_window]
    set swing [dict get $ring early]
    if {$swing < $swing_min || $swing > $swing_max} {
        return -code error [format "settling: %s: the kick moves the port by %.4g mV, outside %.4g to %.4g mV" \
            $name [expr {$swing * 1e3}] [expr {$swing_min * 1e3}] [expr {$swing_max * 1e3}]]
    }
    return $ring
}

# bench

# Runs the bench in dir: the full-Gm operating point in dir/op, whose node
# voltages start every other one, then the three transients in one run in
# dir/ring. Returns {figures notes {}}.
proc ::pumgy::settling::run {design models cells supply corner dir} {
    variable template
    foreach name {kick_current kick_start kick_width kick_edge kick_span kick_step
            step_up step_down step_edge step_span step_window step_step} {
        variable $name
    }
    set notch [::pumgy::design::notch $design]
    lassign [words $notch] highest lowest
    set op [::pumgy::notch::operating_point $design $models $cells $supply $corner [file join $dir op]]

    set ring [file normalize [file join $dir ring]]
    file mkdir $ring
    foreach wave {kick_hi kick_lo step} {
        file delete [file join $ring $wave]
    }
    set pulse [list 0 0 $kick_start 0 [expr {$kick_start + $kick_edge}] $kick_current \
        [expr {$kick_start + $kick_edge + $kick_width}] $kick_current \
        [expr {$kick_start + $kick_width + 2 * $kick_edge}] 0]
    set kick_stop [expr {$kick_start + $kick_width + 2 * $kick_edge + $kick_span + 10 * $kick_step}]
    set step_stop [expr {$step_down + $step_edge + $step_span + 5 * $step_step}]
    set deck [::pumgy::notch::Deck $template $design $ring settling [dict create MODELS $models CELLS $cells \
        TIA [::pumgy::read_file $::pumgy::notch::tia_model] SUPPLY $supply SOURCES [Sources $notch] \
        NODESETS [::pumgy::notch::Nodesets [dict get $op nodes]] KICK [join $pulse] \
        HIGHEST [Drive $notch $supply $highest {} 0] LOWEST [Drive $notch $supply $lowest {} 0] \
        STEP [Drive $notch $supply $lowest [list $step_up $highest $step_down $lowest] $step_edge] \
        KICK_STEP $kick_step KICK_STOP $kick_stop STEP_STEP $step_step STEP_STOP $step_stop DIR $ring]]
    set values [::pumgy::spice::run $deck $ring {vddg_hi idd_hi vddg_lo idd_lo}]

    set figures [dict create]
    set notes [dict create]
    set ratios [dict create]
    foreach side {hi lo} word [list $highest $lowest] {
        set samples [::pumgy::regulator::Waveform [file join $ring kick_$side] 2]
        set result [kick $samples [::pumgy::words::name $word]]
        dict set ratios decay_$side [dict get $result decay]
        dict set figures decay_$side [dict get $result decay]
        dict set figures kick_${side}_mv [expr {1e3 * [dict get $result early]}]
        dict set notes decay_$side "at [::pumgy::words::name $word]"
    }
    lassign [worst $ratios] name ratio
    set figures [dict merge [dict create decay_ratio $ratio] $figures]
    dict set notes decay_ratio "at [::pumgy::words::name [expr {$name eq "decay_hi" ? $highest : $lowest}]]"

    set samples [::pumgy::regulator::Waveform [file join $ring step] 2]
    foreach event {step_up step_down} side {hi lo} {
        set start [expr {[set $event] + $step_edge}]
        set result [::pumgy::measure::ringing $samples $start [expr {$start + $step_span}] $step_window]
        dict set figures ${event}_decay [dict get $result decay]
        dict set figures ${event}_ripple_mv [expr {1e3 * [dict get $result late]}]
        dict set figures ${event}_settle_mv [expr {1e3 * ([dict get $result settled] - [dict get $values vddg_$side])}]
    }
    foreach side {hi lo} {
        dict set figures vddg_${side}_v [dict get $values vddg_$side]
        dict set figures supply_${side}_ma [expr {1e3 * [dict get $values idd_$side]}]
    }
    dict set notes step_up_decay "[::pumgy::words::name $lowest] to [::pumgy::words::name $highest]"
    dict set notes step_down_decay "[::pumgy::words::name $highest] to [::pumgy::words::name $lowest]"
    list $figures $notes {}
}
