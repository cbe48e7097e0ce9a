# The notch's start-up bench: enable nets, readers and picks on hand-made waveforms, and the bench at tt_27
# with its pair against the operating point of the notch's other benches and the leader's own currents
package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::startup_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable runs [dict create]
}
lappend auto_path [file join $::startup_test::root lib]
package require pumgy 0.1
if {[info commands ::pumgy::startup::run] eq ""} {
    source [file join $::startup_test::root lib pumgy startup.tcl]
}

namespace eval ::startup_test {
    variable design [pumgy::design::read [file join $root design notch.tcl]]
    variable notch [pumgy::design::notch $design]
}

# hand-made waveforms

# One event's file every 20 ns up to until: the rail goes from begin to rail
# after start with a 0.3 us time constant, idd is early until 10 ns before
# the late window and late from there, the differences are constant. A
# pair's file has the follower's rail split from the leader's by
# early_split until idd turns and by split from there, and the differences
# of both copies.
proc ::startup_test::event {dir name start configuration args} {
    set defaults [dict get {
        single {begin 0 rail 0.94 early 2e-3 late 2e-3 vp 0 vg 0 until 21.1e-6}
        pair {begin 0 rail 0.94 early 4e-3 late 4e-3 early_split 0 split 0 vpi 0 vgi 0 vpq 0 vgq 0 until 21.1e-6}
    } $configuration]
    set shape [dict merge $defaults $args]
    dict with shape {}
    set turn [expr {$start + 20e-6 - 2e-6 - 10e-9}]
    set rows [list [expr {$configuration eq "single" ? " time v(xdut.vddg) idd vp vg" :
        " time v(vddgi) v(vddgq) idd vpi vgi vpq vgq"}]]
    for {set k 0} {$k * 20e-9 <= $until + 1e-12} {incr k} {
        set t [expr {$k * 20e-9}]
        set v [expr {$t < $start ? $begin : $rail + ($begin - $rail) * exp(-($t - $start) / 0.3e-6)}]
        set i [expr {$t < $turn ? $early : $late}]
        if {$configuration eq "single"} {
            lappend rows [format " %.8e %.8e %.8e %.8e %.8e" $t $v $i $vp $vg]
        } else {
            lappend rows [format " %.8e %.8e %.8e %.8e %.8e %.8e %.8e %.8e" $t $v [expr {$v + ($t < $turn ? $early_split : $split)}] $i $vpi $vgi $vpq $vgq]
        }
    }
    makeFile [join $rows \n] $name $dir
}

# A folder with the three events of the single copy, and its pair folder
# with those of the pair; shapes and pair map an event to its options
proc ::startup_test::events {folder {shapes {}} {pair {}}} {
    set dir [makeDirectory $folder]
    set pair_dir [makeDirectory pair $dir]
    foreach {name start} {powerup 1e-6 lo_turnon 1.01e-6 hi_turnon 1.01e-6} {
        foreach configuration {single pair} where [list $dir $pair_dir] options [list $shapes $pair] {
            event $where $name $start $configuration {*}[expr {[dict exists $options $name] ? [dict get $options $name] : {}}]
        }
    }
    return $dir
}

# the operating currents of the hand-made events
set ::startup_test::references {single 2e-3 pair 4e-3}

# enable nets
test startup-1.1 {the lowest word's pins go to en_low, the rest of full Gm to en_rest, the bank to vss} -body {
    pumgy::startup::Pins $::startup_test::notch {1 1 0} {5 5 0}
} -result {en_low en_rest en_rest en_rest en_rest en_low en_rest en_rest en_rest en_rest vss vss vss vss}

test startup-1.2 {a pin on in the lower word and off in the higher fails} -body {
    pumgy::startup::Pins $::startup_test::notch {2 1 0} {1 5 0}
} -returnCodes error -result {startup: g1_1 is on in w2_1_0 and off in w1_5_0}

test startup-1.3 {an illegal word fails} -body {
    pumgy::startup::Pins $::startup_test::notch {1 1 0} {6 5 0}
} -returnCodes error -result {words: w6_5_0 is not a legal word of 5 + 5 units and 4 bits}

# picks
test startup-2.1 {the ratio farthest from 1, unequal values in both orders} -body {
    list [pumgy::startup::worst {powerup 0.95 hi_turnon 1.08} 1] [pumgy::startup::worst {hi_turnon 1.08 powerup 0.95} 1] \
        [pumgy::startup::worst {powerup 0.85 hi_turnon 1.1} 1] [pumgy::startup::worst {hi_turnon 1.1 powerup 0.85} 1]
} -result {{1.08 hi_turnon} {1.08 hi_turnon} {0.85 powerup} {0.85 powerup}}

test startup-2.2 {the largest difference in size, either sign, in both orders} -body {
    list [pumgy::startup::worst {a -30 b 20} 0] [pumgy::startup::worst {b 20 a -30} 0] \
        [pumgy::startup::worst {a 3 b -2} 0] [pumgy::startup::worst {b -2 a 3} 0]
} -result {{-30 a} {-30 a} {3 a} {3 a}}

test startup-2.3 {on a tie the first stays} -body {
    list [pumgy::startup::worst {a 0.75 b 1.25} 1] [pumgy::startup::worst {b 1.25 a 0.75} 1]
} -result {{0.75 a} {1.25 b}}

test startup-2.4 {nothing to pick from fails} -body {
    pumgy::startup::worst {} 1
} -returnCodes error -result {startup: no values to pick from}

test startup-2.5 {a garbled value fails, Inf and NaN too} -body {
    list [catch {pumgy::startup::worst {a 1.0 b 1.o5} 1} one] $one \
        [catch {pumgy::startup::worst {a Inf} 1}] [catch {pumgy::startup::worst {a NaN} 1}]
} -result {1 {startup: b value "1.o5" is not a number} 1 1}

# reader
test startup-3.1 {an event's file is read into its four signals} -body {
    set path [makeFile " time v(xdut.vddg) idd vp vg\n 0 0 1e-6 0 0\n 1e-9 0.5 2e-3 1e-4 -2e-4\n 2e-9 0.9 2e-3 0 0\n 3e-9 0.94 2e-3 0 0" wave]
    set signals [pumgy::startup::Signals $path]
    list [dict keys $signals] [dict get $signals vddg] [lrange [dict get $signals vg] 2 3]
} -result {{vddg idd vp vg} {0 0 1e-9 0.5 2e-9 0.9 3e-9 0.94} {1e-9 -2e-4}}

test startup-3.2 {a garbled row fails} -body {
    set path [makeFile " time v(xdut.vddg) idd vp vg\n 0 0 1e-6 0 0\n 1e-9 0.5 2e-3 1e-4 x\n 2e-9 0.9 2e-3 0 0\n 3e-9 0.94 2e-3 0 0" wave]
    pumgy::startup::Signals $path
} -returnCodes error -match glob -result {regulator: *wave: x is not a number}

test startup-3.3 {nan and inf, which ngspice can write, fail} -body {
    lmap word {nan inf -inf} {
        set path [makeFile " time v(xdut.vddg) idd vp vg\n 0 0 1e-6 0 0\n 1e-9 0.5 2e-3 1e-4 $word\n 2e-9 0.9 2e-3 0 0\n 3e-9 0.94 2e-3 0 0" wave]
        catch {pumgy::startup::Signals $path} message
        string match "regulator: *wave: $word is not a number" $message
    }
} -result {1 1 1}

test startup-3.4 {a row with a column missing fails} -body {
    set path [makeFile " time v(xdut.vddg) idd vp vg\n 0 0 1e-6 0 0\n 1e-9 0.5 2e-3 1e-4\n 2e-9 0.9 2e-3 0 0\n 3e-9 0.94 2e-3 0 0" wave]
    pumgy::startup::Signals $path
} -returnCodes error -match glob -result {regulator: *wave: row " 1e-9 0.5 2e-3 1e-4" has 4 columns, not 5}

test startup-3.5 {a missing file fails} -body {
    pumgy::startup::Signals [file join [temporaryDirectory] no_such_event]
} -returnCodes error -match glob -result {*no_such_event: no such file}

test startup-3.6 {a pair's file is read into both rails, the current and both copies' differences} -body {
    set path [makeFile " time v(vddgi) v(vddgq) idd vpi vgi vpq vgq\n 0 0 0 1e-6 0 0 0 0\n 1e-9 0.5 0.49 2e-3 1e-4 -2e-4 3e-4 -4e-4\n 2e-9 0.9 0.9 2e-3 0 0 0 0\n 3e-9 0.94 0.94 2e-3 0 0 0 0" wave]
    set signals [pumgy::startup::Signals $path pair]
    list [dict keys $signals] [dict get $signals vddgq] [lmap name {vpi vgi vpq vgq} {lindex [dict get $signals $name] 3}]
} -result {{vddgi vddgq idd vpi vgi vpq vgq} {0 0 1e-9 0.49 2e-9 0.9 3e-9 0.94} {1e-4 -2e-4 3e-4 -4e-4}}

test startup-3.7 {a pair's file with the single copy's columns fails} -body {
    set path [makeFile " time v(xdut.vddg) idd vp vg\n 0 0 1e-6 0 0\n 1e-9 0.5 2e-3 1e-4 0\n 2e-9 0.9 2e-3 0 0\n 3e-9 0.94 2e-3 0 0" wave]
    pumgy::startup::Signals $path pair
} -returnCodes error -match glob -result {regulator: *wave: row " 0 0 1e-6 0 0" has 5 columns, not 8}

# figures on hand-made events
test startup-4.1 {figures: the worst ratio and difference of the two judged events, lo_turnon left out} -body {
    set dir [::startup_test::events judged {
        powerup {late 1.94e-3 vg -12e-3}
        lo_turnon {late 0.5e-3 vp 50e-3}
        hi_turnon {late 2.08e-3 vp 8e-3}
    } {lo_turnon {late 1e-3 vpq 60e-3}}]
    lassign [pumgy::startup::figures $dir $::startup_test::references] figures notes
    list [format %.4f [dict get $figures idd_ratio]] [format %.4f [dict get $figures vdiff_mv]] \
        [format %.3f [dict get $figures idd_op_ma]] [format %.3f [dict get $figures pair_idd_op_ma]] \
        [dict get $notes idd_ratio] [dict get $notes vdiff_mv]
} -result {1.0400 12.0000 2.000 4.000 {after hi_turnon; powerup 0.9700, hi_turnon 1.0400, pair powerup 1.0000, pair hi_turnon 1.0000} {at G after powerup (-12 mV)}}

test startup-4.2 {figures: ratios just past either limit, read in the late window alone, in both orders} -body {
    set results {}
    foreach {name first second} {
        low_first 1.799e-3 2.2002e-3 low_second 2.2002e-3 1.799e-3
        high_first 2.201e-3 1.7998e-3 high_second 1.7998e-3 2.201e-3
    } {
        set dir [::startup_test::events $name [list powerup "early 3e-3 late $first" hi_turnon "early 3e-3 late $second"]]
        lassign [pumgy::startup::figures $dir $::startup_test::references] figures notes
        regexp {^after (\S+);} [dict get $notes idd_ratio] -> event
        lappend results [format %.4f [dict get $figures idd_ratio]] $event
    }
    set results
} -result {0.8995 powerup 0.8995 hi_turnon 1.1005 powerup 1.1005 hi_turnon}

test startup-4.3 {figures: the rail's decay, ripple and undershoot after each turn-on, the pair's under its own names} -body {
    set dir [::startup_test::events rail {lo_turnon {begin -0.0499 rail 0.9} hi_turnon {rail 0.94}} \
        {lo_turnon {begin -0.0311 rail 0.9} hi_turnon {begin -0.25}}]
    lassign [pumgy::startup::figures $dir $::startup_test::references] figures
    list [expr {[dict get $figures lo_turnon_decay] < 1e-12}] [expr {[dict get $figures hi_turnon_ripple_mv] < 1e-9}] \
        [dict get $figures lo_turnon_vddg_min_v] [expr {[dict get $figures pair_hi_turnon_decay] < 1e-12}] \
        [expr {[dict get $figures pair_lo_turnon_ripple_mv] < 1e-9}] [dict get $figures pair_lo_turnon_vddg_min_v] \
        [dict get $figures pair_hi_turnon_vddg_min_v] [lsort [dict keys $figures]]
} -result {1 1 -0.0499 1 1 -0.0311 -0.25 {hi_turnon_decay hi_turnon_ripple_mv hi_turnon_vddg_min_v idd_op_ma idd_ratio lo_turnon_decay lo_turnon_ripple_mv lo_turnon_vddg_min_v pair_hi_turnon_decay pair_hi_turnon_ripple_mv pair_hi_turnon_vddg_min_v pair_idd_op_ma pair_lo_turnon_decay pair_lo_turnon_ripple_mv pair_lo_turnon_vddg_min_v vdiff_mv}}

test startup-4.4 {a rail that never moves leaves its decay out with the reason and keeps its ripple} -body {
    set dir [::startup_test::events flat {lo_turnon {rail 0}} {hi_turnon {rail 0}}]
    lassign [pumgy::startup::figures $dir $::startup_test::references] figures notes
    list [dict exists $figures lo_turnon_decay] [dict get $figures lo_turnon_ripple_mv] [dict get $notes lo_turnon_decay] \
        [dict exists $figures pair_hi_turnon_decay] [dict exists $figures pair_lo_turnon_decay] [dict get $notes pair_hi_turnon_decay]
} -result {0 0.0 {measure: ringing: early window is flat, no step to decay} 0 1 {measure: ringing: early window is flat, no step to decay}}

test startup-4.5 {a rail already up at t = 0 fails, just past the limit; just inside passes} -body {
    set inside [::startup_test::events inside {hi_turnon {begin 0.2999}} {hi_turnon {begin 0.2999}}]
    set past [::startup_test::events past {hi_turnon {begin 0.3001}}]
    set pair_past [::startup_test::events pair_past {} {lo_turnon {begin 0.3001}}]
    list [catch {pumgy::startup::figures $inside $::startup_test::references}] \
        [catch {pumgy::startup::figures $past $::startup_test::references} message] $message \
        [catch {pumgy::startup::figures $pair_past $::startup_test::references} message] $message
} -result {0 1 {startup: hi_turnon: vddg is 0.3001 V at t = 0, so the notch was not off} 1 {startup: pair lo_turnon: vddg is 0.3001 V at t = 0, so the notch was not off}}

test startup-4.6 {a run cut short of the late window fails} -body {
    set dir [::startup_test::events short {hi_turnon {until 15e-6}}]
    pumgy::startup::figures $dir $::startup_test::references
} -returnCodes error -match glob -result {measure: window: window window 1.901* to 2.101* holds 0 samples, at least 4 are needed}

test startup-4.7 {a missing event's file fails} -body {
    set dir [::startup_test::events missing]
    file delete [file join $dir powerup]
    pumgy::startup::figures $dir $::startup_test::references
} -returnCodes error -match glob -result {*powerup: no such file}

test startup-4.8 {a reference current that is zero, negative, garbled or missing fails, for either configuration} -body {
    set dir [::startup_test::events reference]
    list [lmap reference {0 -2e-3 2,0e-3} {catch {pumgy::startup::figures $dir [list single $reference pair 4e-3]}}] \
        [lmap reference {0 -4e-3 4,0e-3} {catch {pumgy::startup::figures $dir [list single 2e-3 pair $reference]}}] \
        [catch {pumgy::startup::figures $dir {single 2e-3}} message] $message
} -result {{1 1 1} {1 1 1} 1 {startup: no supply current at the operating point for the pair configuration}}

test startup-4.9 {a missing pair waveform fails} -body {
    set dir [::startup_test::events pair_missing]
    file delete [file join $dir pair hi_turnon]
    pumgy::startup::figures $dir $::startup_test::references
} -returnCodes error -match glob -result {*pair?hi_turnon: no such file}

test startup-4.10 {the worst ratio and difference over the single copy and the pair, either one the worse} -body {
    set single_worse [::startup_test::events single_worse {hi_turnon {late 2.12e-3 vg -12e-3}} \
        {powerup {late 3.8e-3} hi_turnon {vpq 8e-3}}]
    set pair_worse [::startup_test::events pair_worse {hi_turnon {late 2.06e-3 vg -3e-3}} \
        {powerup {late 3.6e-3} hi_turnon {vgq -9e-3 vpi 5e-3}}]
    lmap dir [list $single_worse $pair_worse] {
        lassign [pumgy::startup::figures $dir $::startup_test::references] figures notes
        regexp {^after ([^;]+);} [dict get $notes idd_ratio] -> event
        list [format %.4f [dict get $figures idd_ratio]] $event [format %.4f [dict get $figures vdiff_mv]] [dict get $notes vdiff_mv]
    }
} -result {{1.0600 hi_turnon 12.0000 {at G after hi_turnon (-12 mV)}} {0.9000 {pair powerup} 9.0000 {at G of Q after pair hi_turnon (-9 mV)}}}

test startup-4.11 {the follower's rail just past 5 mV from the leader's in a late window fails on either side; just inside passes} -body {
    set results {}
    foreach name {inside_above inside_below past_above past_below} split {4.99e-3 -4.99e-3 5.01e-3 -5.01e-3} {
        set dir [::startup_test::events $name {} [list lo_turnon [list split $split]]]
        lappend results [catch {pumgy::startup::figures $dir $::startup_test::references} message]
        if {[string match startup:* $message]} {
            lappend results $message
        }
    }
    set results
} -result {0 0 1 {startup: pair lo_turnon: vddgq differs from vddgi by 5.01 mV in the late window, more than 5 mV} 1 {startup: pair lo_turnon: vddgq differs from vddgi by 5.01 mV in the late window, more than 5 mV}}

test startup-4.12 {the follower's rail away from the leader's before the late window alone passes} -body {
    set dir [::startup_test::events early_split {} {hi_turnon {early_split 20e-3}}]
    lassign [pumgy::startup::figures $dir $::startup_test::references] figures notes
    dict get $notes pair_vddg_split
} -result {the follower's vddg is within 0 mV of the leader's in every late window}

# The bench at tt_27, as signoff runs it, and the single copy's deck run
# again to its operating point alone, printing the leader's pass device and
# replica head currents
proc ::startup_test::bench {} {
    variable runs
    variable root
    variable design
    if {![dict exists $runs tt_27]} {
        set corners [pumgy::corners::read [file join $root signoff notch.limits.toml]]
        set models [pumgy::spice::models [pumgy::corners::find $corners tt_27]]
        set cells [join [lmap cell {gm_unit cgyr_bank notch_core rail_regulator notch} {
            pumgy::read_file [file join $root cells $cell.spice]
        }] \n]
        set dir [makeDirectory startup_tt_27]
        lassign [pumgy::startup::run $design $models $cells 1.2 tt_27 $dir] figures notes
        set op [pumgy::notch::operating_point $design $models $cells 1.2 tt_27 [makeDirectory startup_op]]

        set deck [pumgy::read_file [file join $dir startup.sp]]
        set end [string first "\n.control\n" $deck]
        if {$end < 0} {
            error "the start-up deck has no .control line"
        }
        set device {@m.xdut.xreg.%s.msky130_fd_pr__pfet_01v8_lvt[id]}
        set lines [list [string range $deck 0 $end] .control op {let op_idd = -i(vdd)} \
            "let ipass = [format $device xpass]" "let ihead = [format $device xhead]" \
            {print op_idd ipass ihead} .endc .end]
        set folder [makeDirectory startup_currents]
        set path [pumgy::write_file [file join $folder currents.sp] [join $lines \n]]
        set currents [pumgy::spice::run $path $folder {op_idd ipass ihead}]
        dict set runs tt_27 [dict create figures $figures notes $notes dir $dir op $op currents $currents]
    }
    dict get $runs tt_27
}

test startup-5.1 {the bench's figures at tt_27: current back to its operating point, no latch, a settled rail, the pair's too} -body {
    set figures [dict get [::startup_test::bench] figures]
    list [expr {abs([dict get $figures idd_ratio] - 1) < 0.01}] [expr {[dict get $figures vdiff_mv] < 1}] \
        {*}[lmap prefix {{} pair_} {
            expr {[dict get $figures ${prefix}lo_turnon_decay] < 0.1 && [dict get $figures ${prefix}hi_turnon_decay] < 0.1
                && [dict get $figures ${prefix}lo_turnon_ripple_mv] < 1 && [dict get $figures ${prefix}hi_turnon_ripple_mv] < 1
                && [dict get $figures ${prefix}hi_turnon_vddg_min_v] > -0.6}
        }]
} -result {1 1 1 1}

# The schematic is symmetric, so a latch needs the bench's kick to grow from
test startup-5.2 {the kick moves P of every copy by more than 0.5 mV after each event, tt_27} -body {
    set dir [dict get [::startup_test::bench] dir]
    lmap {configuration folder signal} {single {} vp pair pair vpi pair pair vpq} {
        lmap event {powerup lo_turnon hi_turnon} {
            set largest 0.0
            set path [file join $dir {*}$folder $event]
            foreach {time value} [dict get [pumgy::startup::Signals $path $configuration] $signal] {
                if {$time > 1.01e-6 && $time < 1.5e-6} {
                    set largest [expr {max($largest, abs($value))}]
                }
            }
            expr {$largest > 0.5e-3}
        }
    }
} -result {{1 1 1} {1 1 1} {1 1 1}}

# Second simulation: the notch's own operating point at full Gm, found by
# the port bench without the TIA model, gives the ratio's denominator, and
# the rail 20 us after full Gm is switched on from all-off
test startup-5.3 {the reference current and the rail after turn-on against the notch's operating point, tt_27} -body {
    set bench [::startup_test::bench]
    set op [dict get $bench op]
    set reference [expr {[dict get $bench figures idd_op_ma] * 1e-3}]
    set rail [dict get [pumgy::startup::Signals [file join [dict get $bench dir] hi_turnon]] vddg]
    set late [dict get [pumgy::measure::window $rail 19.01e-6 21.01e-6] mean]
    list [expr {abs($reference / [dict get $op idd] - 1) < 1e-4}] [expr {abs($late - [dict get $op vddg]) < 1e-3}]
} -result {1 1}

# The follower adds one core to the single copy: the leader's pass current
# less its replica head's, which leaves the core and the divider, as the
# follower's own divider also sits on its vddg. Its shut-down regulator adds
# leakage alone, and the pair's rail sits under 1 mV from the single copy's,
# so 1 % is allowed. One core too few or too many is about half the figure
# off, and a follower that regulates on its own (its bias and replica, about
# 0.27 mA) about 5 %.
test startup-5.4 {the pair's reference current against the single copy's plus one core, tt_27} -body {
    set bench [::startup_test::bench]
    set currents [dict get $bench currents]
    set single [expr {[dict get $bench figures idd_op_ma] * 1e-3}]
    set expected [expr {$single + [dict get $currents ipass] - [dict get $currents ihead]}]
    set pair [expr {[dict get $bench figures pair_idd_op_ma] * 1e-3}]
    list [expr {abs([dict get $currents op_idd] / $single - 1) < 1e-6}] [expr {abs($pair / $expected - 1) < 0.01}]
} -result {1 1}

cleanupTests
