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

cleanupTests
