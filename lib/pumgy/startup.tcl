# The notch's start-up bench: power-up with every Gm unit on, and turn-on from all-off at the lowest and the highest word
namespace eval ::pumgy::startup {
    variable template [file join $::pumgy::root benches notch_startup.sp]
    variable tia_model [file join $::pumgy::root benches tia_model.sp]

    # Events (s): vdd reaches full at 1 us on power-up, the enables at
    # 1.01 us on turn-on. Each is judged over the 20 us after it, in windows
    # of 2 us.
    variable events {powerup 1e-6 lo_turnon 1.01e-6 hi_turnon 1.01e-6}
    variable span 20e-6
    variable window 2e-6

    # the events of the start-up rows; lo_turnon is there for the rail alone
    variable judged {powerup hi_turnon}

    # A rail above this at t = 0 means that the event did not start from
    # all-off (V). The pass device's leakage holds vddg near 0.1 V all-off
    # at ff 85 C, and the lowest regulated rail is about 0.74 V.
    variable start_max 0.3
}

# The net of every enable pin: en_low for the pins of the lowest word,
# en_rest for the other pins of the highest word, vss for the rest
proc ::pumgy::startup::Pins {notch low high} {
    set lows [::pumgy::words::levels $notch $low]
    set highs [::pumgy::words::levels $notch $high]
    set nets {}
    foreach pin [::pumgy::words::pins $notch] {
        set on [dict get $lows $pin]
        set full [dict get $highs $pin]
        if {$on && !$full} {
            return -code error "startup: $pin is on in [::pumgy::words::name $low] and off in [::pumgy::words::name $high]"
        }
        lappend nets [expr {$on ? "en_low" : ($full ? "en_rest" : "vss")}]
    }
    join $nets
}

# The columns of one event's wrdata file (time, vddg, idd, vp, vg) as a
# dict of {t v ...} lists
proc ::pumgy::startup::Signals {path} {
    set rows [::pumgy::regulator::Waveform $path 5]
    set signals [dict create vddg {} idd {} vp {} vg {}]
    foreach {time vddg idd vp vg} $rows {
        foreach name {vddg idd vp vg} {
            dict lappend signals $name $time [set $name]
        }
    }
    return $signals
}

# The entry of values (a dict name -> number) farthest from centre, as
# {value name}; on a tie the first stays
proc ::pumgy::startup::worst {values centre} {
    if {[catch {dict size $values} size] || $size == 0} {
        return -code error "startup: no values to pick from"
    }
    set best {}
    dict for {name value} $values {
        if {![regexp $::pumgy::spice::number $value]} {
            return -code error "startup: $name value \"$value\" is not a number"
        }
        set distance [expr {abs($value - $centre)}]
        if {$best eq "" || $distance > [lindex $best 2]} {
            set best [list $value $name $distance]
        }
    }
    lrange $best 0 1
}

# The figures and notes from the waveforms of every event in dir and the
# supply current at the highest word's operating point (A)
proc ::pumgy::startup::figures {dir reference} {
    variable events
    variable span
    variable window
    variable judged
    variable start_max

    if {![regexp $::pumgy::spice::number $reference] || $reference <= 0} {
        return -code error "startup: the supply current at the highest word's operating point is \"$reference\" A"
    }
    set figures [dict create]
    set notes [dict create]
    set ratios [dict create]
    set differences [dict create]
    dict for {event start} $events {
        set signals [Signals [file join $dir $event]]
        set vddg [dict get $signals vddg]
        set stop [expr {$start + $span}]
        if {[lindex $vddg 1] > $start_max} {
            return -code error "startup: $event: vddg is [format %.4g [lindex $vddg 1]] V at t = 0, so the notch was not off"
        }

        # late means
        set late [dict create]
        foreach name {vddg idd vp vg} {
            dict set late $name [dict get [::pumgy::measure::window [dict get $signals $name] \
                [expr {$stop - $window}] $stop] mean]
        }
        if {$event in $judged} {
            dict set ratios $event [expr {[dict get $late idd] / $reference}]
            dict set differences "P after $event" [expr {1e3 * [dict get $late vp]}]
            dict set differences "G after $event" [expr {1e3 * [dict get $late vg]}]
        }
        if {$event eq "powerup"} {
            continue
        }

        # rail ringing and undershoot after turn-on
        if {[catch {::pumgy::measure::ringing $vddg $start $stop $window} ring]} {
            # a rail that never moves has no decay to judge; the figure is left out
            if {![string match "*early window is flat*" $ring]} {
                return -code error $ring
            }
            dict set notes ${event}_decay $ring
        } else {
            dict set figures ${event}_decay [dict get $ring decay]
        }
        set tail [::pumgy::measure::window $vddg [expr {$stop - $window}] $stop]
        dict set figures ${event}_ripple_mv [expr {1e3 * [dict get $tail peak]}]
        dict set figures ${event}_vddg_min_v [expr {double([tcl::mathfunc::min {*}[lmap {time value} $vddg {set value}]])}]
    }

    lassign [worst $differences 0] difference where
    lassign [worst $ratios 1] ratio event
    dict set figures vdiff_mv [expr {abs($difference)}]
    dict set figures idd_ratio $ratio
    dict set figures idd_op_ma [expr {1e3 * $reference}]
    dict set notes vdiff_mv [format "at %s (%.4g mV)" $where $difference]
    dict set notes idd_ratio "after $event; [join [lmap {name value} $ratios {format "%s %.4f" $name $value}] {, }]"
    list $figures $notes
}

# The bench at one corner in one ngspice run: the operating point at the
# highest word, started from the design's predicted rail and set point as
# the other benches are, then the three events
proc ::pumgy::startup::run {design models cells supply corner dir} {
    variable template
    variable tia_model
    variable events

    set notch [::pumgy::design::notch $design]
    lassign [::pumgy::notch::start_point $design $corner] rail setpoint

    set deck [::pumgy::spice::fill [::pumgy::read_file $template] [dict create \
        MODELS $models CELLS $cells TIA [::pumgy::read_file $tia_model] SUPPLY $supply \
        PINS [Pins $notch {1 1 0} [::pumgy::words::full $notch 0]] RAIL $rail \
        SETPOINT [format %.4f $setpoint] DIR [file normalize $dir]]]
    file mkdir $dir
    foreach event [dict keys $events] {
        file delete [file join $dir $event]
    }
    set path [::pumgy::write_file [file join $dir startup.sp] $deck]
    set op [::pumgy::spice::run $path $dir op_idd]
    lassign [figures $dir [dict get $op op_idd]] figures notes
    list $figures $notes {}
}
