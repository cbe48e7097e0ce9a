# ngspice runner
package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
lappend auto_path [file join $root lib]
package require pumgy 0.1

# every file in a folder, hidden ones included
proc contents {dir} {
    lsort [lsearch -all -inline -not -regexp [glob -nocomplain -tails -directory $dir {{.,}*}] {^\.\.?$}]
}

# writes a deck into a fresh folder of its own and returns its path
proc deck {name text} {
    removeDirectory $name
    set path [file join [makeDirectory $name] $name.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# runs a deck with its run folder beside it
proc simulate {path names} {
    pumgy::spice::run $path [file join [file dirname $path] run] $names
}

# The deck sets no thread count, so the one it prints comes from the runner.
set divider {* divider
vin in 0 1
rtop in mid 1k
rbottom mid 0 1k
.control
op
let mid_v = v(mid)
print mid_v
dc vin 0 2 0.5
meas dc mid_at_one find v(mid) when v(in)=1
echo "threads = $num_threads"
.endc
.end
}

# good runs
test spice-1.1 {print, meas and echo values of a good run} -body {
    simulate [deck divider $divider] {mid_v mid_at_one threads}
} -result {mid_v 5.000000e-01 mid_at_one 5.000000e-01 threads 1}

test spice-1.2 {only the names asked for come back, in their order} -body {
    dict keys [simulate [deck divider_some $divider] {threads mid_v}]
} -result {threads mid_v}

test spice-1.3 {the run folder holds the start-up file and the logs} -body {
    set path [deck divider_folder $divider]
    simulate $path mid_v
    contents [file join [file dirname $path] run]
} -result {.spiceinit run.err run.log}

test spice-1.4 {the environment is restored after a run} -body {
    set before [array get ::env]
    simulate [deck divider_environment $divider] mid_v
    expr {[lsort -stride 2 $before] eq [lsort -stride 2 [array get ::env]]}
} -result 1

# failed runs
test spice-2.1 {a value that is never printed fails} -body {
    simulate [deck divider_missing $divider] {mid_v gain_db}
} -returnCodes error -match glob -result {spice: *divider_missing.sp: no value printed for gain_db}

test spice-2.2 {an ngspice error fails although every value is printed} -body {
    simulate [deck vector_error [string map {"echo " "let twice = nosuch_v*2\necho "} $divider]] {mid_v threads}
} -returnCodes error -match glob -result {spice: *vector_error.sp: ngspice error: *nosuch_v*}

test spice-2.3 {a failed measure fails} -body {
    simulate [deck measure_error [string map {v(in)=1 v(in)=3} $divider]] {mid_v threads}
} -returnCodes error -match glob -result {spice: *measure_error.sp: ngspice error: *mid_at_one*}

test spice-2.4 {a missing include file fails} -body {
    simulate [deck include_error [string map {"vin in" ".include nosuch.spice\nvin in"} $divider]] mid_v
} -returnCodes error -match glob -result {spice: *include_error.sp: ngspice error: *nosuch.spice*}

test spice-2.5 {a missing deck fails} -body {
    set dir [makeDirectory no_deck]
    pumgy::spice::run [file join $dir nosuch.sp] [file join $dir run] mid_v
} -returnCodes error -match glob -result {spice: *no_deck/nosuch.sp: no such deck}

test spice-2.6 {ngspice missing from the PATH fails} -setup {
    set path $::env(PATH)
    set ::env(PATH) [makeDirectory empty_path]
} -body {
    simulate [deck no_ngspice $divider] mid_v
} -cleanup {
    set ::env(PATH) $path
} -returnCodes error -result {spice: ngspice is not on the PATH}

# garbled output
test spice-3.1 {a value that is not a number fails} -body {
    pumgy::spice::parse "gm_ms = 8.5e+0x\n" gm_ms
} -returnCodes error -result {gm_ms value "8.5e+0x" is not a number}

test spice-3.2 {nan fails} -body {
    pumgy::spice::parse "gm_ms = nan\n" gm_ms
} -returnCodes error -result {gm_ms value "nan" is not a number}

test spice-3.3 {a complex value fails} -body {
    pumgy::spice::parse "gm_ms = 8.5e+00,-1.2e-03\n" gm_ms
} -returnCodes error -result {gm_ms value "8.5e+00,-1.2e-03" is not a number}

test spice-3.4 {a value printed twice fails} -body {
    pumgy::spice::parse "gm_ms = 8.5e+00\ngm_ms = 8.6e+00\n" gm_ms
} -returnCodes error -result {gm_ms is printed 2 times}

test spice-3.5 {an empty value fails} -body {
    pumgy::spice::parse "gm_ms =\n" gm_ms
} -returnCodes error -result {gm_ms value "" is not a number}

test spice-3.6 {a longer name does not stand in for a shorter one} -body {
    pumgy::spice::parse "gm_reg_ms = 1.3e+00\n" gm_ms
} -returnCodes error -result {no value printed for gm_ms}

test spice-3.7 {spacing and signs as meas and print write them} -body {
    pumgy::spice::parse "go_us               =  -3.191301e+02\n  vcm_mv = 5.829585e+02  \n" {go_us vcm_mv}
} -result {go_us -3.191301e+02 vcm_mv 5.829585e+02}

test spice-3.8 {error lines and the lines around them} -body {
    pumgy::spice::errors [join {
        {Error: measure  q  when(WHEN) : out of interval}
        { meas dc q when v(a)=5 failed!}
        {ERROR: fatal error in ngspice, exit(1)}
        {error = 1.000000e+00}
        {Warning: vector q is not available}
        {errors_total = 0}
        {Note: Simulation executed from .control section}
    } \n]
} -result {{Error: measure  q  when(WHEN) : out of interval} {meas dc q when v(a)=5 failed!} {ERROR: fatal error in ngspice, exit(1)}}

# several runs at once
test spice-4.1 {runs come back in their own order, whatever finishes first} -body {
    set runs {}
    foreach volts {3 1 2} {
        set path [deck parallel_$volts [string map [list "vin in 0 1" "vin in 0 $volts"] $divider]]
        lappend runs [list $path [file join [file dirname $path] run] mid_v]
    }
    lmap values [pumgy::spice::run_all 2 $runs] {dict get $values mid_v}
} -result {1.500000e+00 5.000000e-01 1.000000e+00}

test spice-4.2 {one failed run fails them all, after every run has ended} -body {
    set runs {}
    foreach name {good_a bad good_b} {
        set text [expr {$name eq "bad" ? [string map {"echo " "let twice = nosuch_v*2\necho "} $divider] : $divider}]
        set path [deck $name $text]
        lappend runs [list $path [file join [file dirname $path] run] mid_v]
    }
    list [catch {pumgy::spice::run_all 3 $runs} message] [string match "spice: *bad.sp: ngspice error: *" $message] \
        [file exists [file join [temporaryDirectory] good_b run run.log]]
} -result {1 1 1}

test spice-4.3 {the number of processes is a whole number} -body {
    pumgy::spice::run_all 0 {}
} -returnCodes error -result {spice: jobs must be a whole number of processes, not 0}

# templates
test spice-5.1 {placeholders are filled} -body {
    pumgy::spice::fill "l={{length}} w={{width}} again {{length}}" {length 0.5 width 10}
} -result {l=0.5 w=10 again 0.5}

test spice-5.2 {a placeholder without a value fails} -body {
    pumgy::spice::fill "l={{length}} w={{width}}" {length 0.5}
} -returnCodes error -result {spice: template value width is not given}

test spice-5.3 {a value without a placeholder fails} -body {
    pumgy::spice::fill "l={{length}}" {length 0.5 widht 10}
} -returnCodes error -result {spice: template has no placeholder for widht}

# model lines of a corner
test spice-6.1 {a slow corner takes the high resistor and capacitor files} -body {
    set lines [split [pumgy::spice::models {process ss temp -40 res high cap high}] \n]
    list [llength [lsearch -all $lines "*parameters_fet_ss.spice"]] \
        [llength [lsearch -all $lines "*rescap/res_high__cap_high.spice"]] [lindex $lines end]
} -result {1 1 {.temp -40}}

test spice-6.2 {a corner without res and cap is nominal} -body {
    set lines [split [pumgy::spice::models {process tt temp 27}] \n]
    list [llength [lsearch -all $lines "*parameters_res_nom.spice"]] \
        [llength [lsearch -all $lines "*rescap/res_typical__cap_typical.spice"]]
} -result {1 1}

test spice-6.3 {an unknown process corner fails} -body {
    pumgy::spice::models {process nokit temp 27}
} -returnCodes error -result {spice: process corner nokit is not one of tt ss ff sf fs}

test spice-6.4 {every file a corner names is in the kit} -body {
    set missing {}
    foreach line [split [pumgy::spice::models {process ff temp 85 res low cap low}] \n] {
        if {[regexp {^\.include (.*)$} $line -> path] && ![file isfile $path]} {
            lappend missing $path
        }
    }
    set missing
} -result {}

# inner nets of a netlist's subcircuits
set ::nested {* two levels
.subckt cell a b vdd vss
xm1 mid a vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
xr1 mid b vss sky130_fd_pr__res_xhigh_po w=0.69 l=5
xc1 top 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1
.ends
.subckt pair in out vdd vss
xa in hop vdd vss cell
xb hop out vdd vss cell
.ends
}

test spice-7.1 {the inner nets of nested subcircuits, ports and ground left out, kit devices as leaves} -body {
    pumgy::spice::inner_nets $::nested {{x1 pair} {x2 cell}}
} -result {x1.hop x1.xa.mid x1.xa.top x1.xb.mid x1.xb.top x2.mid x2.top}

test spice-7.2 {an instance of a subcircuit the netlist lacks fails} -body {
    pumgy::spice::inner_nets $::nested {{x1 other}}
} -returnCodes error -result {spice: the netlist has no subcircuit other}

test spice-7.3 {a device line without nodes fails} -body {
    pumgy::spice::inner_nets ".subckt bad a\nxm1 a w=1\n.ends" {{x1 bad}}
} -returnCodes error -result {spice: device line "xm1 a w=1" of bad has no nodes}

test spice-7.4 {the notch pair's nets hold each copy's core and regulator and none of the notch's ports} -body {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set cells [join [lmap cell {gm_unit cgyr_bank notch_core rail_regulator notch} {
        pumgy::read_file [file join $root cells $cell.spice]
    }] \n]
    set nets [pumgy::spice::inner_nets $cells {{xi notch} {xq notch}}]
    list [expr {"xi.xreg.pb" in $nets}] [expr {"xq.xcore.gp" in $nets}] [expr {"xi.xcore.xu2_4.vtop" in $nets}] \
        [llength [lsearch -all -regexp $nets {^x[iq]\.(vddg|follow|inp|vdd|vss)$}]] \
        [expr {[llength $nets] == [llength [lsort -unique $nets]]}]
} -result {1 1 1 0 1}

cleanupTests
