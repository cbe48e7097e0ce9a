# Corners of the specification
package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
lappend auto_path [file join $root lib]
package require pumgy 0.1

proc limits {name text} {
    set path [file join [makeDirectory corners] $name.toml]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test corners-1.1 {the specification's seven corners, in order} -body {
    lmap corner [pumgy::corners::read [file join $root signoff notch.limits.toml]] {dict get $corner name}
} -result {tt_27 tt_m40 tt_85 ss_m40 ss_85 ff_m40 ff_85}

test corners-1.2 {a slow corner keeps its resistor and capacitor corners} -body {
    pumgy::corners::find [pumgy::corners::read [file join $root signoff notch.limits.toml]] ss_m40
} -result {name ss_m40 process ss vdd 1.2 temp -40 res high cap high}

test corners-2.1 {a missing file fails} -body {
    pumgy::corners::read [file join [makeDirectory corners] nosuch.toml]
} -returnCodes error -match glob -result {corners: *nosuch.toml: no such file}

test corners-2.2 {a garbled line in a corner fails} -body {
    pumgy::corners::read [limits garbled "\[\[corner\]\]\nname = \"tt_27\"\nprocess tt\n"]
} -returnCodes error -match glob -result {corners: *garbled.toml line 3: cannot read "process tt"}

test corners-2.3 {a corner without a temperature fails} -body {
    pumgy::corners::read [limits no_temp "\[\[corner\]\]\nname = \"tt_27\"\nprocess = \"tt\"\nvdd = 1.2\n"]
} -returnCodes error -match glob -result {corners: *no_temp.toml: a corner has no temp}

test corners-2.4 {a file without corners fails} -body {
    pumgy::corners::read [limits empty "kind = \"analog\"\n"]
} -returnCodes error -match regexp -result {^corners: .*empty\.toml has no \[\[corner\]\]$}

test corners-2.5 {an unknown corner name fails} -body {
    pumgy::corners::find [pumgy::corners::read [file join $root signoff notch.limits.toml]] nokit
} -returnCodes error -match glob -result {corners: no corner named nokit, expected one of: tt_27 *}

cleanupTests
