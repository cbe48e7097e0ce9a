# Plots of the device tables
package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]

proc png_header {path} {
    set channel [open $path rb]
    set bytes [read $channel 8]
    close $channel
    binary encode hex $bytes
}

test plots-1.1 {one PNG per device table and corner} -body {
    set out [makeDirectory plots]
    exec [file join $root bin pumgy] plots -out $out
    set pictures [glob -nocomplain -tails -directory $out *.png]
    list [llength $pictures] [lsort -unique [lmap picture $pictures {png_header [file join $out $picture]}]]
} -cleanup {
    removeDirectory plots
} -result {14 89504e470d0a1a0a}

test plots-1.2 {a folder without tables fails} -body {
    set empty [makeDirectory no_tables]
    exec [file join $root bin pumgy] plots -in $empty -out [makeDirectory plots_empty]
} -cleanup {
    removeDirectory no_tables
    removeDirectory plots_empty
} -returnCodes error -match glob -result {pumgy plots: no device tables in *}

cleanupTests
