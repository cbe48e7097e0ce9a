# Device and inverter tables and their lookup
package require tcltest 2.5
namespace import ::tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
lappend auto_path [file join $root lib]
package require pumgy 0.1

set committed [file join $tests cases tables]
set corners [pumgy::corners::read [file join $root signoff notch.limits.toml]]

proc slurp {path} {
    pumgy::read_file $path
}

# read_file translates line ends, so a byte comparison reads the file raw
proc bytes {path} {
    fileutil::cat -translation binary $path
}

# writes lines into a fresh folder of their own and returns the file's path
proc table_file {folder name lines} {
    removeDirectory $folder
    pumgy::write_file [file join [makeDirectory $folder] $name] [join $lines \n]\n
}

# the lines of a committed table: comments, column header, rows
proc parts {path} {
    set lines [split [string trimright [slurp $path] \n] \n]
    list [lrange $lines 0 1] [lindex $lines 2] [lrange $lines 3 end]
}

# the row of a device table at a length, drain and gate voltage
proc row {name length drain gate} {
    lassign [parts [file join $::committed $name.tsv]] comments header rows
    foreach line $rows {
        set fields [split $line \t]
        if {[lindex $fields 0] == $length && [lindex $fields 1] == $drain && [lindex $fields 2] == $gate} {
            return $fields
        }
    }
    error "no row at $length $drain $gate in $name"
}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9 * max(abs($expected), 1e-30)}
}

# A hand-made table in which every figure is linear in L, VDS and VGS, so
# interpolation must give the formula exactly. gm/ID = 30 + 4 L - 20 VGS falls
# with VGS, ID/W = 10 VGS + L + VDS.
proc linear_table {folder order} {
    set lines [list "# linear test table" "# nfet" \
        [join {L(um) VDS(V) VGS(V) ID/W(uA/um) gm/ID(1/V) gm/gds fT(GHz) Vth(V)} \t]]
    set rows {}
    foreach length {0.5 1} {
        foreach drain {0.2 0.4} {
            foreach gate {0 0.5 1} {
                lappend rows [join [list $length $drain $gate [expr {10 * $gate + $length + $drain}] \
                    [expr {30 + 4 * $length - 20 * $gate}] 50 1 0.4] \t]
            }
        }
    }
    if {$order eq "reverse"} {
        set rows [lreverse $rows]
    }
    table_file $folder nfet_01v8_lvt_tt_27.tsv [concat $lines $rows]
}

# one operating point against the table

# Each device is held by its own sources at VGS 0.6 V and VDS 0.3 V (the
# pMOS from a 1.2 V rail, unlike the sweep), with an op and not a sweep.
set operating_point {* nfet_01v8_lvt and pfet_01v8_lvt, L 0.5 um, W 10 um, at VGS 0.6 V and VDS 0.3 V
{{MODELS}}
vdd vdd 0 1.2
vgn gn 0 0.6
vdn dn 0 0.3
xn dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1
vgp gp 0 0.6
vdp dp 0 0.9
xp dp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1
.control
op
let n_id = @m.xn.msky130_fd_pr__nfet_01v8_lvt[id]
let n_gm = @m.xn.msky130_fd_pr__nfet_01v8_lvt[gm]
let n_gds = @m.xn.msky130_fd_pr__nfet_01v8_lvt[gds]
let n_cgg = @m.xn.msky130_fd_pr__nfet_01v8_lvt[cgg]
let n_vth = @m.xn.msky130_fd_pr__nfet_01v8_lvt[vth]
let p_id = @m.xp.msky130_fd_pr__pfet_01v8_lvt[id]
let p_gm = @m.xp.msky130_fd_pr__pfet_01v8_lvt[gm]
let p_gds = @m.xp.msky130_fd_pr__pfet_01v8_lvt[gds]
let p_cgg = @m.xp.msky130_fd_pr__pfet_01v8_lvt[cgg]
let p_vth = @m.xp.msky130_fd_pr__pfet_01v8_lvt[vth]
print n_id n_gm n_gds n_cgg n_vth p_id p_gm p_gds p_cgg p_vth
.endc
.end
}

test tables-1.1 {a table entry at VDS 0.3 V matches a separate operating point to 1 %} -body {
    set dir [makeDirectory operating_point]
    set deck [pumgy::write_file [file join $dir operating_point.sp] [pumgy::spice::fill $operating_point \
        [list MODELS [pumgy::spice::models [pumgy::corners::find $corners tt_27]]]]]
    set op [pumgy::spice::run $deck [file join $dir run] \
        {n_id n_gm n_gds n_cgg n_vth p_id p_gm p_gds p_cgg p_vth}]

    set off {}
    foreach side {n p} device {nfet_01v8_lvt pfet_01v8_lvt} {
        foreach name {id gm gds cgg vth} {
            set $name [dict get $op ${side}_$name]
        }
        set id [expr {abs($id)}]
        set expected [dict create id/w [expr {$id / 10 * 1e6}] gm/id [expr {$gm / $id}] \
            gm/gds [expr {$gm / $gds}] ft [expr {$gm / (2 * acos(-1) * $cgg) / 1e9}] vth [expr {abs($vth)}]]
        dict for {figure value} $expected {
            set table [pumgy::tables::lookup ${device}_tt_27 $figure -l 0.5 -vds 0.3 -vgs 0.6]
            set difference [expr {abs($table / $value - 1)}]
            if {$difference > 0.01} {
                lappend off "$device $figure table $table op $value"
            }
        }
    }
    set off
} -result {}

# The input is tied to the output and left free, so the op settles on the
# trip point by itself, with no sweep and no source holding the node.
set trip_point {* inverter of nfet_01v8_lvt W 10 um and pfet_01v8_lvt W 20 um, L 0.7 um, on a 0.9 V rail, input tied to output
{{MODELS}}
vdd rail 0 0.9
xn n n 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.7 nf=1
xp n n rail rail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.7 nf=1
.control
set numdgt=9
op
let vtrip = v(n)
let idd = -i(vdd)
let gm = @m.xn.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xp.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds = @m.xn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xp.msky130_fd_pr__pfet_01v8_lvt[gds]
print vtrip idd gm gds
.endc
.end
}

test tables-1.2 {the inverter entry at tt_27, L 0.7 um and 0.9 V matches a free trip point to 0.01 %} -body {
    set dir [makeDirectory trip_point]
    set deck [pumgy::write_file [file join $dir trip_point.sp] [pumgy::spice::fill $trip_point \
        [list MODELS [pumgy::spice::models [pumgy::corners::find $corners tt_27]]]]]
    set op [pumgy::spice::run $deck [file join $dir run] {vtrip idd gm gds}]

    # table units: V, uA, mS, uS
    set off {}
    foreach figure {vtrip idd gm gds} scale {1 1e6 1e3 1e6} {
        set value [expr {[dict get $op $figure] * $scale}]
        set table [pumgy::tables::lookup_inverter inverter_tt_27 $figure -l 0.7 -rail 0.9]
        if {abs($table / $value - 1) > 1e-4} {
            lappend off "$figure table $table op $value"
        }
    }
    set off
} -result {}

# lookup on the committed tables

test tables-2.1 {a table point comes back exactly} -body {
    set row [row nfet_01v8_lvt_tt_27 0.5 0.3 0.6]
    lmap figure {vgs id/w gm/id gm/gds ft vth} index {2 3 4 5 6 7} {
        expr {[pumgy::tables::lookup nfet_01v8_lvt_tt_27 $figure -l 0.5 -vds 0.3 -vgs 0.6] == [lindex $row $index]}
    }
} -result {1 1 1 1 1 1}

test tables-2.2 {halfway between two lengths, drain and gate voltages is the mean of the eight points} -body {
    set rows {}
    foreach length {0.5 0.7} {
        foreach drain {0.3 0.45} {
            foreach gate {0.6 0.65} {
                lappend rows [row nfet_01v8_lvt_tt_27 $length $drain $gate]
            }
        }
    }
    lmap figure {id/w gm/gds ft} index {3 5 6} {
        near [pumgy::tables::lookup nfet_01v8_lvt_tt_27 $figure -l 0.6 -vds 0.375 -vgs 0.625] \
            [mean [lmap row $rows {lindex $row $index}]]
    }
} -result {1 1 1}

test tables-2.3 {a table gm/ID gives its own row, halfway between two gives the mean} -body {
    set low [row nfet_01v8_lvt_tt_27 0.5 0.3 0.6]
    set high [row nfet_01v8_lvt_tt_27 0.5 0.3 0.65]
    set halfway [mean [list [lindex $low 4] [lindex $high 4]]]
    list [expr {[pumgy::tables::lookup nfet_01v8_lvt_tt_27 id/w -l 0.5 -vds 0.3 -gmid [lindex $low 4]] == [lindex $low 3]}] \
        [near [pumgy::tables::lookup nfet_01v8_lvt_tt_27 vgs -l 0.5 -vds 0.3 -gmid $halfway] 0.625] \
        [near [pumgy::tables::lookup nfet_01v8_lvt_tt_27 id/w -l 0.5 -vds 0.3 -gmid $halfway] \
            [mean [list [lindex $low 3] [lindex $high 3]]]]
} -result {1 1 1}

test tables-2.4 {a table with its rows in reverse order gives the same values} -body {
    lassign [parts [file join $committed nfet_01v8_lvt_tt_27.tsv]] comments header rows
    set reversed [table_file reversed nfet_01v8_lvt_tt_27.tsv [concat $comments [list $header] [lreverse $rows]]]
    set forward nfet_01v8_lvt_tt_27
    list [expr {[pumgy::tables::lookup $reversed ft -l 0.6 -vds 0.375 -vgs 0.625]
            == [pumgy::tables::lookup $forward ft -l 0.6 -vds 0.375 -vgs 0.625]}] \
        [expr {[pumgy::tables::lookup $reversed id/w -l 1.2 -vds 0.5 -gmid 12.5]
            == [pumgy::tables::lookup $forward id/w -l 1.2 -vds 0.5 -gmid 12.5]}]
} -result {1 1}

test tables-2.5 {the pMOS table takes magnitudes} -body {
    set row [row pfet_01v8_lvt_tt_27 0.7 0.3 0.6]
    list [expr {[pumgy::tables::lookup pfet_01v8_lvt_tt_27 id/w -l 0.7 -vds 0.3 -vgs 0.6] == [lindex $row 3]}] \
        [expr {[lindex $row 3] > 0 && [lindex $row 7] > 0}]
} -result {1 1}

# a hand-made linear table

test tables-3.1 {interpolation in VGS is exact on a linear table, in both row orders} -body {
    lmap order {forward reverse} {
        pumgy::tables::lookup [linear_table linear_$order $order] id/w -l 0.75 -vds 0.3 -vgs 0.25
    }
} -result {3.55 3.55}

test tables-3.2 {interpolation in gm/ID is exact on a linear table, in both row orders} -body {
    # VGS = (30 + 4 L - gm/ID) / 20 on each curve, so ID/W = 4 + 0.75 + 0.3
    lmap order {forward reverse} {
        near [pumgy::tables::lookup [linear_table linear_gmid_$order $order] id/w -l 0.75 -vds 0.3 -gmid 25] 5.05
    }
} -result {1 1}

test tables-3.3 {a gm/ID above the curve is refused} -body {
    pumgy::tables::lookup [linear_table linear_top forward] id/w -l 0.5 -vds 0.2 -gmid 32.5
} -returnCodes error -match glob -result {tables: *nfet_01v8_lvt_tt_27.tsv: gm/ID 32.5 /V is outside the table at L 0.5 um and VDS 0.2 V (12 to 32 /V)}

test tables-3.4 {a gm/ID that rises at the lowest VGS is looked up on its falling branch only} -body {
    # gm/ID is 20, 30 and 10 /V at VGS 0, 0.5 and 1 V on every curve
    set lines [split [string trimright [slurp [linear_table bent_source forward]] \n] \n]
    set rows [lmap line [lrange $lines 3 end] {
        set fields [split $line \t]
        lset fields 4 [dict get {0 20 0.5 30 1 10} [lindex $fields 2]]
        join $fields \t
    }]
    set path [table_file bent nfet_01v8_lvt_tt_27.tsv [concat [lrange $lines 0 2] $rows]]
    list [pumgy::tables::lookup $path vgs -l 0.75 -vds 0.3 -gmid 25] \
        [pumgy::tables::lookup $path vgs -l 0.75 -vds 0.3 -gmid 15] \
        [catch {pumgy::tables::lookup $path vgs -l 0.75 -vds 0.3 -gmid 31}]
} -result {0.625 0.875 1}

# points outside the table

test tables-4.1 {just under the shortest length is refused} -body {
    pumgy::tables::lookup nfet_01v8_lvt_tt_27 gm/id -l 0.3499 -vds 0.3 -vgs 0.6
} -returnCodes error -result {tables: tests/cases/tables/nfet_01v8_lvt_tt_27.tsv: L 0.3499 um is outside the table (0.35 to 2 um)}

test tables-4.2 {just over the highest drain voltage is refused} -body {
    pumgy::tables::lookup nfet_01v8_lvt_tt_27 gm/id -l 0.5 -vds 1.2001 -vgs 0.6
} -returnCodes error -result {tables: tests/cases/tables/nfet_01v8_lvt_tt_27.tsv: VDS 1.2001 V is outside the table (0.1 to 1.2 V)}

test tables-4.3 {just over the highest gate voltage is refused} -body {
    pumgy::tables::lookup nfet_01v8_lvt_tt_27 gm/id -l 0.5 -vds 0.3 -vgs 1.2001
} -returnCodes error -result {tables: tests/cases/tables/nfet_01v8_lvt_tt_27.tsv: VGS 1.2001 V is outside the table (0 to 1.2 V)}

test tables-4.4 {just over the longest length and under the lowest drain voltage are refused} -body {
    list [catch {pumgy::tables::lookup nfet_01v8_lvt_tt_27 ft -l 2.0001 -vds 0.3 -vgs 0.6}] \
        [catch {pumgy::tables::lookup nfet_01v8_lvt_tt_27 ft -l 0.5 -vds 0.0999 -vgs 0.6}]
} -result {1 1}

test tables-4.5 {a gm/ID under the strongest inversion in the table is refused} -body {
    pumgy::tables::lookup nfet_01v8_lvt_tt_27 id/w -l 0.5 -vds 0.3 -gmid 0.5
} -returnCodes error -match glob -result {tables: *: gm/ID 0.5 /V is outside the table at L 0.5 um and VDS 0.3 V (* to * /V)}

test tables-4.6 {exactly one of -vgs and -gmid} -body {
    pumgy::tables::lookup nfet_01v8_lvt_tt_27 ft -l 0.5 -vds 0.3 -vgs 0.6 -gmid 10
} -returnCodes error -result {tables: give exactly one of -vgs or -gmid}

test tables-4.7 {an unknown figure is refused} -body {
    pumgy::tables::lookup nfet_01v8_lvt_tt_27 gain -l 0.5 -vds 0.3 -vgs 0.6
} -returnCodes error -result {tables: figure gain is unknown, expected one of: vgs id/w gm/id gm/gds ft vth}

# inverter table

test tables-5.1 {an inverter table point comes back exactly, halfway is the mean of four} -body {
    lassign [parts [file join $committed inverter_tt_27.tsv]] comments header rows
    set table [dict create]
    foreach line $rows {
        set fields [split $line \t]
        dict set table [lindex $fields 0] [lindex $fields 1] $fields
    }
    list [expr {[pumgy::tables::lookup_inverter inverter_tt_27 gm -l 0.7 -rail 0.9] == [lindex [dict get $table 0.7 0.9] 4]}] \
        [near [pumgy::tables::lookup_inverter inverter_tt_27 idd -l 0.6 -rail 0.925] \
            [mean [lmap {length rail} {0.5 0.9 0.5 0.95 0.7 0.9 0.7 0.95} {lindex [dict get $table $length $rail] 3}]]]
} -result {1 1}

test tables-5.2 {a rail outside 0.6 to 1.2 V is refused} -body {
    list [catch {pumgy::tables::lookup_inverter inverter_tt_27 gm -l 0.7 -rail 0.5999} message] $message \
        [catch {pumgy::tables::lookup_inverter inverter_tt_27 gm -l 0.7 -rail 1.2001}]
} -result {1 {tables: tests/cases/tables/inverter_tt_27.tsv: VDD 0.5999 V is outside the table (0.6 to 1.2 V)} 1}

test tables-5.3 {a device table is not an inverter table and the other way round} -body {
    list [catch {pumgy::tables::lookup_inverter nfet_01v8_lvt_tt_27 gm -l 0.7 -rail 0.9} first] $first \
        [catch {pumgy::tables::lookup inverter_tt_27 gm/id -l 0.7 -vds 0.3 -vgs 0.6} second] $second
} -result {1 {tables: tests/cases/tables/nfet_01v8_lvt_tt_27.tsv is a device table, see lookup} 1 {tables: tests/cases/tables/inverter_tt_27.tsv is an inverter table, see lookup_inverter}}

# Made-up run values for one inverter at every rail, with the given output
# current left at 0.9 V and none at the others
proc inverter_values {left} {
    set values [dict create]
    set step 0
    foreach rail $pumgy::tables::rails {
        incr step
        dict set values vtrip_1_$step 0.45
        dict set values idd_1_$step 2e-6
        dict set values gm_1_$step 1e-4
        dict set values gds_1_$step 2e-6
        dict set values left_1_$step [expr {$rail == 0.9 ? $left : 0}]
    }
    return $values
}

proc inverter_rows {values} {
    pumgy::tables::InverterRows [pumgy::corners::find $::corners tt_27] 0.7 $values
}

test tables-5.4 {an output current just under 0.1 % of the supply current passes, of either sign} -body {
    lmap left {1.998e-9 -1.998e-9} {
        lindex [inverter_rows [inverter_values $left]] 6
    }
} -result {{0.7 0.9 0.45 2 0.1 2 50} {0.7 0.9 0.45 2 0.1 2 50}}

test tables-5.5 {an output current just over 0.1 % of the supply current fails} -body {
    inverter_rows [inverter_values 2.002e-9]
} -returnCodes error -result {tables: inverter at tt_27 L 0.7 um VDD 0.9 V: output current 2.002e-9 A at the trip point, over 0.1 % of the supply current 2e-6 A}

test tables-5.6 {a negative output current just over 0.1 % of the supply current fails} -body {
    inverter_rows [inverter_values -2.002e-9]
} -returnCodes error -result {tables: inverter at tt_27 L 0.7 um VDD 0.9 V: output current -2.002e-9 A at the trip point, over 0.1 % of the supply current 2e-6 A}

test tables-5.7 {a missing or garbled run value fails} -body {
    set values [inverter_values 0]
    list [catch {inverter_rows [dict remove $values gm_1_7]} first] $first \
        [catch {inverter_rows [dict replace $values gds_1_7 2e-6x]} second] $second
} -result {1 {tables: inverter at tt_27 L 0.7 um VDD 0.9 V: the run gave no value gm_1_7} 1 {tables: inverter at tt_27 L 0.7 um VDD 0.9 V: gds_1_7 "2e-6x" is not a number}}

# missing and garbled tables

test tables-6.1 {a missing table fails} -body {
    removeDirectory no_table
    pumgy::tables::lookup [file join [makeDirectory no_table] nfet_01v8_lvt_tt_27.tsv] ft -l 0.5 -vds 0.3 -vgs 0.6
} -returnCodes error -match glob -result {tables: *no_table/nfet_01v8_lvt_tt_27.tsv: no such table}

test tables-6.2 {a row with a missing field fails} -body {
    set lines [split [string trimright [slurp [linear_table short_source forward]] \n] \n]
    lset lines 5 [join [lrange [split [lindex $lines 5] \t] 0 end-1] \t]
    pumgy::tables::lookup [table_file short_row nfet_01v8_lvt_tt_27.tsv $lines] ft -l 0.5 -vds 0.2 -vgs 0.5
} -returnCodes error -match glob -result {tables: *short_row/nfet_01v8_lvt_tt_27.tsv line 6 has 7 fields, expected 8}

test tables-6.3 {a field that is not a number fails} -body {
    set lines [split [string trimright [slurp [linear_table text_source forward]] \n] \n]
    lset lines 7 [string map {50 5O} [lindex $lines 7]]
    pumgy::tables::lookup [table_file text_field nfet_01v8_lvt_tt_27.tsv $lines] ft -l 0.5 -vds 0.2 -vgs 0.5
} -returnCodes error -match glob -result {tables: *text_field/nfet_01v8_lvt_tt_27.tsv line 8: gm/gds "5O" is not a number}

test tables-6.4 {a table whose columns are not a device table's fails} -body {
    set lines [split [string trimright [slurp [linear_table header_source forward]] \n] \n]
    lset lines 2 [string map {fT(GHz) fT(Hz)} [lindex $lines 2]]
    pumgy::tables::lookup [table_file header nfet_01v8_lvt_tt_27.tsv $lines] ft -l 0.5 -vds 0.2 -vgs 0.5
} -returnCodes error -match glob -result {tables: *header/nfet_01v8_lvt_tt_27.tsv line 3: columns are "* fT(Hz) Vth(V)", expected "* fT(GHz) Vth(V)"}

test tables-6.5 {a length without every drain voltage fails} -body {
    set lines [split [string trimright [slurp [linear_table grid_source forward]] \n] \n]
    pumgy::tables::lookup [table_file grid nfet_01v8_lvt_tt_27.tsv [lrange $lines 0 end-3]] ft -l 0.5 -vds 0.2 -vgs 0.5
} -returnCodes error -match glob -result {tables: *grid/nfet_01v8_lvt_tt_27.tsv: L 1 um has VDS 0.2, not those of the other lengths}

test tables-6.6 {two rows at one point fail} -body {
    set lines [split [string trimright [slurp [linear_table twice_source forward]] \n] \n]
    pumgy::tables::lookup [table_file twice nfet_01v8_lvt_tt_27.tsv [linsert $lines 4 [lindex $lines 4]]] ft -l 0.5 -vds 0.2 -vgs 0.5
} -returnCodes error -match glob -result {tables: *twice/nfet_01v8_lvt_tt_27.tsv: L 0.5 um VDS 0.2 has two rows at VGS 0.5}

test tables-6.7 {the device nokit fails in the lookup} -body {
    pumgy::tables::lookup nokit_tt_27 ft -l 0.5 -vds 0.3 -vgs 0.6
} -returnCodes error -result {tables: device nokit is unknown, expected one of: nfet_01v8_lvt, pfet_01v8_lvt or inverter}

test tables-6.8 {the device nokit fails in bin/pumgy tables, before any run} -body {
    set out [makeDirectory nokit_out]
    list [catch {exec [info nameofexecutable] [file join $root bin pumgy] tables -device nokit -out $out} message] \
        $message [glob -nocomplain -directory $out *]
} -result {1 {tables: device nokit is unknown, expected one of: nfet_01v8_lvt, pfet_01v8_lvt or inverter} {}}

test tables-6.9 {an unknown corner and a short length fail} -body {
    list [catch {pumgy::tables::generate -corners nokit} first] $first \
        [catch {pumgy::tables::generate -lengths 0.3} second] $second
} -result {1 {corners: no corner named nokit, expected one of: tt_27 tt_m40 tt_85 ss_m40 ss_85 ff_m40 ff_85} 1 {tables: length 0.3 um is under the project's minimum of 0.35 um}}

test tables-6.10 {a curve of a hand-made table without one or two of its gate voltages fails} -body {
    set lines [split [string trimright [slurp [linear_table gates_source forward]] \n] \n]
    list [catch {pumgy::tables::lookup [table_file first_gate nfet_01v8_lvt_tt_27.tsv [lreplace $lines 3 3]] \
            ft -l 0.5 -vds 0.2 -vgs 0.5} first] $first \
        [catch {pumgy::tables::lookup [table_file two_gates nfet_01v8_lvt_tt_27.tsv [lreplace $lines 10 11]] \
            ft -l 0.5 -vds 0.2 -vgs 0.5} second] $second
} -match glob -result {1 {tables: *first_gate/nfet_01v8_lvt_tt_27.tsv: L 0.5 um VDS 0.2 has no row at VGS 0, unlike the other curves} 1 {tables: *two_gates/nfet_01v8_lvt_tt_27.tsv: L 1 um VDS 0.2 has no row at VGS 0.5, 1, unlike the other curves}}

test tables-6.11 {a committed table without one row fails} -body {
    lassign [parts [file join $committed pfet_01v8_lvt_tt_27.tsv]] comments header rows
    set at [lsearch -exact $rows [join [row pfet_01v8_lvt_tt_27 0.7 0.3 0.6] \t]]
    set path [table_file row_missing pfet_01v8_lvt_tt_27.tsv [concat $comments [list $header] [lreplace $rows $at $at]]]
    list [expr {$at >= 0}] [catch {pumgy::tables::lookup $path ft -l 0.7 -vds 0.3 -vgs 0.6} message] $message
} -match glob -result {1 1 {tables: *row_missing/pfet_01v8_lvt_tt_27.tsv: L 0.7 um VSD 0.3 has no row at VSG 0.6, unlike the other curves}}

# ngspice data files

set names {@m.x1.msky130_fd_pr__nfet_01v8_lvt[id] @m.x1.msky130_fd_pr__nfet_01v8_lvt[gm]}
set data [list " v-sweep [join $names]" " 0.0e+00 1.0e-09 2.0e-08" " 5.0e-02 2.0e-09 4.0e-08"]

test tables-7.1 {a good data file is read} -body {
    pumgy::tables::ReadData [table_file data_good drain1.dat $data] $names {0 0.05}
} -result {{0.0e+00 1.0e-09 2.0e-08} {5.0e-02 2.0e-09 4.0e-08}}

test tables-7.2 {a missing data file fails} -body {
    removeDirectory data_missing
    pumgy::tables::ReadData [file join [makeDirectory data_missing] drain1.dat] $names {0 0.05}
} -returnCodes error -match glob -result {tables: *data_missing/drain1.dat: ngspice wrote no data file}

test tables-7.3 {a short data file fails} -body {
    pumgy::tables::ReadData [table_file data_short drain1.dat [lrange $data 0 1]] $names {0 0.05}
} -returnCodes error -match glob -result {tables: *data_short/drain1.dat holds 1 rows, expected 2}

test tables-7.4 {a garbled data file fails} -body {
    pumgy::tables::ReadData [table_file data_garbled drain1.dat [lreplace $data 2 2 " 5.0e-02 2.0e-0# 4.0e-08"]] $names {0 0.05}
} -returnCodes error -match glob -result {tables: *data_garbled/drain1.dat line 3: "2.0e-0#" is not a number}

test tables-7.5 {a data file of other vectors fails} -body {
    pumgy::tables::ReadData [table_file data_names drain1.dat $data] [lreverse $names] {0 0.05}
} -returnCodes error -match glob -result {tables: *data_names/drain1.dat: columns are *, expected *}

# regeneration against the committed tables

test tables-8.1 {every table of every corner regenerates byte for byte} -body {
    set out [makeDirectory regenerated]
    set made [file join $out tables]
    pumgy::tables::generate -jobs 4 -out $made -work [file join $out run]

    set kept [lmap path [glob -directory $committed *.tsv] {file tail $path}]
    set new [lmap path [glob -nocomplain -directory $made *.tsv] {file tail $path}]
    set off {}
    foreach name [lsort -unique [concat $kept $new]] {
        if {$name ni $new} {
            lappend off "$name not regenerated"
        } elseif {$name ni $kept} {
            lappend off "$name not committed"
        } elseif {[bytes [file join $made $name]] ne [bytes [file join $committed $name]]} {
            lappend off "$name differs"
        }
    }
    list [llength $kept] $off
} -result {21 {}}

test tables-8.2 {every committed table is complete and names its generator} -body {
    set found {}
    foreach corner $corners {
        foreach kind {nfet_01v8_lvt pfet_01v8_lvt inverter} {
            set path [file join $committed ${kind}_[dict get $corner name].tsv]
            set data [pumgy::tables::Load $path]
            lappend found [expr {[lindex [split [slurp $path] \n] 0] eq $pumgy::tables::generated
                && [dict get $data lengths] eq {0.35 0.5 0.7 1.0 1.5 2.0}}]
        }
    }
    lsort -unique $found
} -result 1

cleanupTests
