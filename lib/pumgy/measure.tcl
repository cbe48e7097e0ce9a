# Figures of the benches, from ngspice waveforms, sweeps and word lists
namespace eval ::pumgy::measure {
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable pi [expr {acos(-1)}]

    # loop verdict limits
    variable margin_min 60
    variable vsg_min 1.15
    variable drop_max 0.010
}

proc ::pumgy::measure::Fail {command text} {
    return -code error "measure: $command: $text"
}

proc ::pumgy::measure::Number {command what value} {
    variable number
    if {![regexp $number $value] || [expr {abs(double($value))}] == Inf} {
        Fail $command "$what: \"$value\" is not a number"
    }
    expr {double($value)}
}

proc ::pumgy::measure::Count {command what values} {
    if {[catch {llength $values} count] || $count == 0} {
        Fail $command "$what is empty or not a list"
    }
    return $count
}

proc ::pumgy::measure::Rising {command what values} {
    Count $command $what $values
    set previous {}
    lmap value $values {
        set value [Number $command $what $value]
        if {$previous ne "" && $value <= $previous} {
            Fail $command "$what do not rise strictly, $value follows $previous"
        }
        set previous $value
    }
}

# complex numbers as {re im}
proc ::pumgy::measure::Complex {command what values} {
    Count $command $what $values
    lmap value $values {
        if {[catch {llength $value} size] || $size != 2} {
            Fail $command "$what has an entry \"$value\" that is not {re im}"
        }
        lmap part $value {Number $command $what $part}
    }
}

# frequencies against complex values and their levels in dB
proc ::pumgy::measure::Sweep {command frequencies values what} {
    set frequencies [Rising $command frequencies $frequencies]
    if {[lindex $frequencies 0] <= 0} {
        Fail $command "frequencies must be positive, the first is [lindex $frequencies 0]"
    }
    set values [Complex $command $what $values]
    if {[llength $values] != [llength $frequencies]} {
        Fail $command "[llength $frequencies] frequencies against [llength $values] $what"
    }
    set levels [lmap frequency $frequencies value $values {
        set magnitude [expr {hypot([lindex $value 0], [lindex $value 1])}]
        if {$magnitude == 0} {
            Fail $command "$what are zero at $frequency Hz"
        }
        expr {20 * log10($magnitude)}
    }]
    list $frequencies $values $levels
}

# First point whose level is below floor, taking the level at the first
# point as above it, interpolated in log f: {frequency index fraction} or {}
proc ::pumgy::measure::Fall {frequencies levels floor} {
    for {set index 1} {$index < [llength $levels]} {incr index} {
        lassign [lrange $levels $index-1 $index] above level
        if {$level < $floor} {
            set fraction [expr {($above - $floor) / ($above - $level)}]
            lassign [lmap frequency [lrange $frequencies $index-1 $index] {expr {log10($frequency)}}] low high
            return [list [expr {10 ** ($low + $fraction * ($high - $low))}] $index $fraction]
        }
    }
    return {}
}

# Peak-to-peak and mean of the samples in [low, high]. The edges carry a
# slack of 1e-9 of the span, because an edge worked out as stop - window
# lands a rounding step off a sample placed exactly on it.
proc ::pumgy::measure::Window {name times values low high slack} {
    set inside [lmap time $times value $values {
        if {$time < $low - $slack || $time > $high + $slack} continue
        set value
    }]
    if {[llength $inside] < 4} {
        Fail [expr {$name eq "window" ? "window" : "ringing"}] \
            "$name window $low to $high holds [llength $inside] samples, at least 4 are needed"
    }
    list [expr {[tcl::mathfunc::max {*}$inside] - [tcl::mathfunc::min {*}$inside]}] \
        [expr {[tcl::mathop::+ {*}$inside] / [llength $inside]}]
}

# Peak-to-peak and mean of samples {t v ...} from start to stop, as a dict
# {peak mean}
proc ::pumgy::measure::window {samples start stop} {
    foreach name {start stop} {
        set $name [Number window $name [set $name]]
    }
    if {[Count window samples $samples] % 2} {
        Fail window "samples hold an odd number of entries, expected time and value pairs"
    }
    if {$start >= $stop} {
        Fail window "start $start is not before stop $stop"
    }
    set values [lmap {time value} $samples {Number window value $value}]
    set times [Rising window times [lmap {time value} $samples {set time}]]
    lassign [Window window $times $values $start $stop [expr {1e-9 * ($stop - $start)}]] peak mean
    dict create peak $peak mean $mean
}

proc ::pumgy::measure::ringing {samples start stop window} {
    foreach name {start stop window} {
        set $name [Number ringing $name [set $name]]
    }
    if {[Count ringing samples $samples] % 2} {
        Fail ringing "samples hold an odd number of entries, expected time and value pairs"
    }
    if {$start >= $stop} {
        Fail ringing "start $start is not before stop $stop"
    }
    if {$window <= 0 || $window > ($stop - $start) / 2} {
        Fail ringing "window $window must be above 0 and at most half of $start to $stop"
    }

    set values [lmap {time value} $samples {Number ringing value $value}]
    set times [Rising ringing times [lmap {time value} $samples {set time}]]
    set slack [expr {1e-9 * ($stop - $start)}]
    if {$start < [lindex $times 0] - $slack || $stop > [lindex $times end] + $slack} {
        Fail ringing "windows from $start to $stop reach outside the samples,\
            [lindex $times 0] to [lindex $times end]"
    }

    lassign [Window early $times $values $start [expr {$start + $window}] $slack] early
    lassign [Window late $times $values [expr {$stop - $window}] $stop $slack] late settled
    if {$early == 0} {
        Fail ringing "early window is flat, no step to decay"
    }
    dict create early $early late $late decay [expr {$late / $early}] settled $settled
}

# Middlebrook's double injection, T = (Tv Ti - 1) / (Tv + Ti + 2)
proc ::pumgy::measure::loop_gain {tv ti} {
    set tv [Complex loop_gain Tv $tv]
    set ti [Complex loop_gain Ti $ti]
    if {[llength $tv] != [llength $ti]} {
        Fail loop_gain "Tv has [llength $tv] points and Ti [llength $ti]"
    }
    set gains {}
    foreach voltage $tv current $ti {
        lassign [concat $voltage $current] vr vi cr ci
        set top_re [expr {$vr * $cr - $vi * $ci - 1}]
        set top_im [expr {$vr * $ci + $vi * $cr}]
        set bottom_re [expr {$vr + $cr + 2}]
        set bottom_im [expr {$vi + $ci}]
        set size [expr {$bottom_re ** 2 + $bottom_im ** 2}]
        if {$size == 0} {
            Fail loop_gain "Tv + Ti + 2 is zero at point [llength $gains]"
        }
        lappend gains [list [expr {($top_re * $bottom_re + $top_im * $bottom_im) / $size}] \
            [expr {($top_im * $bottom_re - $top_re * $bottom_im) / $size}]]
    }
    return $gains
}

proc ::pumgy::measure::crossover {frequencies gains} {
    variable pi
    lassign [Sweep crossover $frequencies $gains gains] frequencies gains levels
    set dc [lindex $levels 0]
    if {$dc <= 0} {
        return [dict create dc_db $dc found 0]
    }
    if {[lindex $levels end] >= 0} {
        Fail crossover "crossover beyond the sweep, |T| is\
            [format %.3g [lindex $levels end]] dB at [lindex $frequencies end] Hz"
    }

    # unwrapped phase
    set phases {}
    foreach gain $gains {
        set phase [expr {atan2([lindex $gain 1], [lindex $gain 0]) * 180 / $pi}]
        if {$phases ne ""} {
            set phase [expr {$phase - 360 * round(($phase - [lindex $phases end]) / 360)}]
        } elseif {$phase <= -180} {
            set phase [expr {$phase + 360}]
        }
        lappend phases $phase
    }

    lassign [Fall $frequencies $levels 0] frequency index fraction
    set below [lindex $phases $index-1]
    set phase [expr {$below + $fraction * ([lindex $phases $index] - $below)}]
    dict create dc_db $dc found 1 frequency $frequency phase $phase margin [expr {180 + $phase}]
}

# first frequency where |Z| is 3 dB below its value at the first point
proc ::pumgy::measure::pole {frequencies impedances} {
    lassign [Sweep pole $frequencies $impedances impedances] frequencies impedances levels
    set fall [Fall $frequencies $levels [expr {[lindex $levels 0] - 10 * log10(2)}]]
    if {$fall eq ""} {
        Fail pole "|Z| never falls to 1/sqrt(2) of its value at [lindex $frequencies 0] Hz"
    }
    lindex $fall 0
}

proc ::pumgy::measure::Figures {figures args} {
    lmap key $args {
        if {![dict exists $figures $key]} {
            Fail loop_verdict "figures have no $key"
        }
        Number loop_verdict $key [dict get $figures $key]
    }
}

proc ::pumgy::measure::loop_verdict {figures} {
    variable margin_min
    variable vsg_min
    variable drop_max
    if {[catch {dict get $figures regulated} regulated] || $regulated ni {0 1}} {
        Fail loop_verdict "regulated is missing or not 0 or 1"
    }

    set failed {}
    if {$regulated} {
        lassign [Figures $figures margin frequency rail_pole] margin frequency rail_pole
        if {$margin < $margin_min} {
            lappend failed "phase margin $margin degrees is below $margin_min"
        }
        if {$frequency >= $rail_pole} {
            lappend failed "crossover at $frequency Hz is not below the rail pole at $rail_pole Hz"
        }
    } else {
        lassign [Figures $figures vsg drop] vsg drop
        if {$vsg < $vsg_min} {
            lappend failed "vsg $vsg V is below $vsg_min V"
        }
        if {$drop > $drop_max} {
            lappend failed "drop $drop V is above $drop_max V"
        }
    }
    set reason [join $failed ", and "]
    dict create ok [expr {$reason eq ""}] reason [expr {$reason eq "" ? "met" : $reason}]
}

# The largest step between neighbouring notch frequencies inside [low,
# high], in percent above 1, as a dict {percent from to}. Fewer than two
# frequencies inside leave no step, which fails.
proc ::pumgy::measure::step {frequencies low high} {
    Count step frequencies $frequencies
    set low [Number step "lower edge" $low]
    set high [Number step "upper edge" $high]
    if {$low <= 0 || $high <= $low} {
        Fail step "the range $low to $high Hz is empty"
    }
    set inside {}
    foreach frequency $frequencies {
        set frequency [Number step frequency $frequency]
        if {$frequency <= 0} {
            Fail step "frequency $frequency is not positive"
        }
        if {$frequency >= $low && $frequency <= $high} {
            lappend inside $frequency
        }
    }
    if {[llength $inside] < 2} {
        Fail step "[llength $inside] frequencies lie inside $low to $high Hz, so there is no step"
    }
    set inside [lsort -real $inside]
    set worst {}
    foreach from [lrange $inside 0 end-1] to [lrange $inside 1 end] {
        set percent [expr {100 * ($to / $from - 1)}]
        if {$worst eq "" || $percent > [dict get $worst percent]} {
            set worst [dict create percent $percent from $from to $to]
        }
    }
    return $worst
}
