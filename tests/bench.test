# tclsh tests/bench.test: bias search and range check of bench/prim/pairs.sp
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {[catch {exec make -s cells 2>@1} message]} {
    puts stderr "bench.test: make cells failed: $message"
    exit 2
}
source gen/load.tcl

set folder [file join build test-bench]
file delete -force $folder
file mkdir $folder

# the committed deck on the reference netlists at tt
proc reference_deck {} {
    set channel [open bench/prim/pairs.sp]
    set text [read $channel]
    close $channel
    set models ".lib \"$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n"
    foreach name [oshmatch::sweep_cells pair] {
        append models ".include \"[file normalize build/spice/$name.spice]\"\n"
    }
    regsub {\n} $text "\n$models" text
    return $text
}

proc index_of {name} {
    return [expr {[lsearch -exact [oshmatch::sweep_cells pair] $name] + 1}]
}

# the search of one pair aims at another headroom
proc retarget {text name headroom} {
    set k [index_of $name]
    regsub -line "^(alter vga$k dc = .*)\\(headroom " $text "\\1($headroom " text
    return $text
}

# decks run side by side, one thread each
proc start {name text} {
    set path [file join $::folder $name.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return [open |[list ngspice -b $path 2>@1] r]
}

proc finish {channel} {
    set log [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status $log]
}

proc values {log name} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp "^$name = (\\S+)$" $line - value]} {
            lappend found $value
        }
    }
    return $found
}

proc out_of_range {log} {
    return [regexp -all -inline -line {^bias out of range: .*$} $log]
}

set n_cell pair_abba_n_w1_l0p5_f2
set p_cell pair_abba_p_w0p955_l3p345_f2
set n_other pair_abba_n_w4_l2_f4
set p_other pair_abba_p_w5_l1_f6

# the range is 0.4 to 0.6 V of headroom, and each case lands 1 mV from one limit
set cases [list $n_cell 0.401 0.399 $n_other 0.599 0.601 $p_cell 0.401 0.399 $p_other 0.599 0.601]
set inside [reference_deck]
set past $inside
set targets [lrepeat [llength [oshmatch::sweep_cells pair]] 0.5]
foreach {name near beyond} $cases {
    set inside [retarget $inside $name $near]
    set past [retarget $past $name $beyond]
    lset targets [index_of $name]-1 $near
}

# the pfet set of review F2 keeps its gate at vdd/2, so its common source rises past the well
set forced [reference_deck]
regsub -line "^alter vga[index_of $p_cell] .*\n" $forced {} forced

set runs {}
foreach name {inside past forced} {
    dict set runs $name [start $name [set $name]]
}
dict for {name channel} $runs {
    dict set runs $name [finish $channel]
}

test search-lands {every search lands within 0.1 mV of its target} -body {
    lassign [dict get $runs inside] status log
    set off {}
    foreach value [values $log tail_headroom_v] target $targets {
        if {abs($value - $target) > 1e-4} {
            lappend off "$value against $target"
        }
    }
    list $status [llength [values $log tail_headroom_v]] $off
} -result [list 0 [llength $targets] {}]

test range-inside {headroom 1 mV inside either limit passes} -body {
    lassign [dict get $runs inside] status log
    list $status [out_of_range $log] [llength [values $log offset_sys_mv]]
} -result [list 0 {} [llength $targets]]

test range-past {headroom 1 mV past either limit fails, naming exactly those pairs} -body {
    lassign [dict get $runs past] status log
    set named [lmap line [out_of_range $log] {lindex $line 4}]
    list $status [lsort $named]
} -result [list 1 [lsort [list $n_cell $n_other $p_cell $p_other]]]

test range-past-line {the line names the cell and gives V(S) and the range in volts} -body {
    lassign [dict get $runs past] status log
    set lines [out_of_range $log]
    list [lsearch -inline -glob $lines "*: $n_cell *"] [lsearch -inline -glob $lines "*: $p_other *"]
} -match glob -result [list "bias out of range: $n_cell has V(S) = 0.399* V, allowed 0.4 to 0.6 V" \
    "bias out of range: $p_other has V(S) = 2.699* V, allowed 2.7 to 2.9 V"]

test range-forced {the pfet pair with its gate at vdd/2 fails alone} -body {
    lassign [dict get $runs forced] status log
    list $status [out_of_range $log]
} -match glob -result "1 {{bias out of range: $p_cell has V(S) = 3.5* V, allowed 2.7 to 2.9 V}}"

# the mirror deck on the reference netlists at tt: the diode with the largest
# VGS, then the supply 1 mV either side of it
proc mirror_deck {{supply ""} {skip ""}} {
    set channel [open bench/prim/mirrors.sp]
    set text [read $channel]
    close $channel
    set models ".lib \"$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n"
    foreach name [oshmatch::sweep_cells mirror] {
        if {$name ne $skip} {
            append models ".include \"[file normalize build/spice/$name.spice]\"\n"
        }
    }
    regsub {\n} $text "\n$models" text
    if {$supply ne ""} {
        regsub -line {^\.param vdd=\S+} $text ".param vdd=$supply" text
    }
    return $text
}

proc refused {log} {
    return [regexp -all -inline -line {^bias not set: .*$} $log]
}

proc short {log} {
    return [lmap line [regexp -all -inline -line {^headroom short: .*$} $log] {lindex $line 2}]
}

set outputs 0
foreach {generator arguments} $::oshmatch::sweep {
    if {$generator eq "mirror"} {
        incr outputs [expr {[llength [dict get [oshmatch::options mirror [oshmatch::mirror_defaults] $arguments] ratio]] - 1}]
    }
}

lassign [finish [start mirrors [mirror_deck]]] mirror_status mirror_log
set vgs [values $mirror_log diode_vgs_v]
set widest [lindex [lsort -real -decreasing -index 1 [lmap name [oshmatch::sweep_cells mirror] value $vgs {list $name $value}]] 0]
set runs {}
dict set runs inside [start mirrors_inside [mirror_deck [format %.4f [expr {[lindex $widest 1] + 0.001}]]]]
dict set runs past [start mirrors_past [mirror_deck [format %.4f [expr {[lindex $widest 1] - 0.001}]]]]
dict set runs missing [start mirrors_missing [mirror_deck "" [lindex [oshmatch::sweep_cells mirror] 0]]]
dict for {name channel} $runs {
    dict set runs $name [finish $channel]
}

test mirror-deck-reference {on reference netlists every output reads 0 and every bias is set} -body {
    set off [lmap value [values $mirror_log ratio_err_pct] {expr {abs($value) < 1e-6 ? [continue] : $value}}]
    list $mirror_status [llength $vgs] [llength [values $mirror_log ratio_err_pct]] $off [refused $mirror_log]
} -result [list 0 [llength [oshmatch::sweep_cells mirror]] $outputs {} {}]

test mirror-headroom-printed {a diode that leaves less than the headroom is named, and the deck passes} -body {
    set expected {}
    foreach name [oshmatch::sweep_cells mirror] value $vgs {
        if {3.3 - $value < 1.5} {
            lappend expected $name
        }
    }
    list $mirror_status [expr {[llength $expected] > 0}] [expr {[short $mirror_log] eq $expected}]
} -result {0 1 1}

test mirror-bias-inside {a supply 1 mV above the widest diode sets every bias} -body {
    lassign [dict get $runs inside] status log
    list $status [refused $log] [llength [values $log ratio_err_pct]]
} -result [list 0 {} $outputs]

test mirror-bias-past {a supply 1 mV below it refuses that mirror alone, after every value is printed} -body {
    lassign [dict get $runs past] status log
    list $status [refused $log] [llength [values $log ratio_err_pct]] [llength [values $log diode_vgs_v]]
} -match glob -result [list 1 [list "bias not set: [lindex $widest 0] needs |VGS| of * V for the unit current, at or past the supply of * V"] \
    $outputs [llength [oshmatch::sweep_cells mirror]]]

# second simulation of the diode voltage: one finger of the cell at its share
# of the unit current, on its own, for one cell of each type
proc one_finger {type w l current {corner tt} {temp 27}} {
    set model [oshmatch::layer $type model]
    set text "* one diode-connected finger\n"
    append text ".lib \"$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" $corner\n"
    append text ".temp $temp\n"
    append text "vdd vdd 0 3.3\n"
    if {$type eq "n"} {
        append text "i1 vdd g $current\nx1 g g 0 0 $model w=$w l=$l nf=1\n"
        append text ".control\nop\nlet v = v(g)\n"
    } else {
        append text "i1 g 0 $current\nx1 g g vdd vdd $model w=$w l=$l nf=1\n"
        append text ".control\nop\nlet v = v(vdd) - v(g)\n"
    }
    append text "echo \"finger_vgs_v = \$&v\"\n.endc\n.end\n"
    return $text
}

test mirror-diode-second {the diode voltage of an nfet and a pfet mirror equals one finger at 5 uA within 1 mV} -body {
    set wrong {}
    foreach name {mirror_n_w2_l1_r1x1_half mirror_p_w2_l1_r1x3_half} type {n p} {
        lassign [finish [start finger_$type [one_finger $type 1 1 5u]]] status log
        set finger [values $log finger_vgs_v]
        set deck [lindex $vgs [lsearch -exact [oshmatch::sweep_cells mirror] $name]]
        if {$status || [llength $finger] != 1 || abs($finger - $deck) > 1e-3} {
            lappend wrong "$name: deck $deck, one finger $finger"
        }
    }
    set wrong
} -result {}

# the figures of doc/design.rst on the kit's pfet: the current a um of width
# bends near 0.75 um, and a long narrow unit needs more than the supply
proc finger_current {w l vgs} {
    set text "* one pfet finger at a fixed VGS\n"
    append text ".lib \"$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n"
    append text "vdd vdd 0 3.3\nvg g 0 [expr {3.3 - $vgs}]\n"
    append text "x1 g g vdd vdd [oshmatch::layer p model] w=$w l=$l nf=1\n"
    append text ".control\nop\nlet i = -i(vdd) / $w\necho \"finger_ua_um = \$&i\"\n.endc\n.end\n"
    return $text
}

test mirror-width-bend {one pfet finger of L 3 um at |VGS| 2.08 V: uA a um at 0.75, 0.76 and 0.8 um} -body {
    lmap w {0.75 0.76 0.8} {
        lassign [finish [start bend_$w [finger_current $w 3 2.08]]] status log
        format %.3f [expr {[values $log finger_ua_um] * 1e6}]
    }
} -result {6.665 7.115 6.780}

test mirror-long-unit {a pfet finger of 0.42 um at 5 uA, ss, -40 C: L 5 um stays below 3.3 V, L 8 um does not} -body {
    lmap l {5 8} {
        lassign [finish [start long_$l [one_finger p 0.42 $l 5u ss -40]]] status log
        format %.2f [values $log finger_vgs_v]
    }
} -result {2.92 3.49}

test mirror-missing-netlist {a mirror with no netlist fails the deck} -body {
    lassign [dict get $runs missing] status log
    list $status [llength [values $log ratio_err_pct]]
} -result {1 0}

# the resistor deck on the reference netlists at tt: no error, and the unit
# resistance of the kit's model by hand
proc resarray_deck {{skip ""}} {
    set channel [open bench/prim/resarrays.sp]
    set text [read $channel]
    close $channel
    set models ".lib \"$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n.temp 30\n"
    foreach name [oshmatch::sweep_cells resarray] {
        if {$name ne $skip} {
            append models ".include \"[file normalize build/spice/$name.spice]\"\n"
        }
    }
    regsub {\n} $text "\n$models" text
    return $text
}

set runs {}
dict set runs arrays [start arrays [resarray_deck]]
dict set runs arrays_missing [start arrays_missing [resarray_deck [lindex [oshmatch::sweep_cells resarray] 0]]]
dict for {name channel} $runs {
    dict set runs $name [finish $channel]
}

test resarray-deck-reference {on reference netlists every group reads 0 and a unit the hand value at 30 C} -body {
    lassign [dict get $runs arrays] status log
    set off [lmap value [values $log ratio_err_pct] {expr {abs($value) < 1e-6 ? [continue] : $value}}]
    set units {}
    set sets [lmap {kind arguments} $::oshmatch::sweep {if {$kind ne "resarray"} continue; set arguments}]
    foreach arguments $sets value [values $log unit_ohm] {
        set o [oshmatch::options resarray [oshmatch::resarray_defaults] $arguments]
        set name [oshmatch::resarray_name $o]
        set w [dict get $o width]
        set l [oshmatch::res_element_l $o]
        set hand [expr {(345.8312 / ($w - 0.001 + 0.1558) + 325.0 * ($l + 0.247) / ($w - 0.001)) * ([dict get $o half] ? 2 : 1)}]
        if {abs($value / $hand - 1) > 1e-4} {
            lappend units "$name: $value against $hand"
        }
    }
    list $status $off $units
} -result {0 {} {}}

test resarray-missing-netlist {an array with no netlist fails the deck} -body {
    lassign [dict get $runs arrays_missing] status log
    list $status [llength [values $log ratio_err_pct]]
} -result {1 0}

test resarray-selftest-no-length {a resistor line without l= is refused} -body {
    set bare [file join $folder bare_res]
    file mkdir $bare
    foreach name [oshmatch::sweep_cells resarray] {
        set channel [open build/spice/$name.spice]
        set text [read $channel]
        close $channel
        regsub -all { l=\S+} $text {} text
        set channel [open [file join $bare $name.spice] w]
        puts -nonewline $channel $text
        close $channel
    }
    list [catch {exec tclsh bench/prim/resarrays.tcl -selftest [file join $folder bare_res.sp] $bare} message] \
        [string match "no l= in *" $message] [file exists [file join $folder bare_res.sp]]
} -result {1 1 0}

# the self-test deck refuses netlists it cannot extend
test mirror-selftest-no-folder {the self-test deck needs the reference netlists} -body {
    list [catch {exec tclsh bench/prim/mirrors.tcl -selftest [file join $folder self.sp] [file join $folder none]} message] \
        [string match "*couldn't open*" $message] [file exists [file join $folder self.sp]]
} -result {1 1 0}

test mirror-selftest-no-finger {a netlist with no finger of the first output is refused} -body {
    set bare [file join $folder bare]
    file mkdir $bare
    foreach name [oshmatch::sweep_cells mirror] {
        set channel [open build/spice/$name.spice]
        set text [read $channel]
        close $channel
        regsub -all -line {^XB\d+ .*$} $text {* lost} text
        set channel [open [file join $bare $name.spice] w]
        puts -nonewline $channel $text
        close $channel
    }
    list [catch {exec tclsh bench/prim/mirrors.tcl -selftest [file join $folder bare.sp] $bare} message] \
        [string match "*holds no finger of group B*" $message] [file exists [file join $folder bare.sp]]
} -result {1 1 0}

# the extra finger lands in its group only, once
test mirror-selftest-extended {one line of group B or of group A is added, under the new name} -body {
    set name [lindex [oshmatch::sweep_cells mirror] 0]
    set path build/spice/$name.spice
    set channel [open $path]
    set lines [lsearch -all -inline -not [split [read $channel] \n] {}]
    close $channel
    set result {}
    foreach {group letter} {2 B 1 A} {
        # -expected keeps the script from writing the committed deck, and
        # prints the hand values on the first line
        set out [exec tclsh << "set argv -expected
            source bench/prim/mirrors.tcl
            puts \[extended $path $name $group _x\]"]
        set out [lsearch -all -inline -not [lrange [split $out \n] 1 end] {}]
        lappend result [expr {[llength $out] - [llength $lines]}] \
            [llength [lsearch -all -regexp $out "^X$letter\\S* "]] [llength [lsearch -all -regexp $lines "^X$letter\\d+ "]] \
            [lsearch -inline -regexp $out "^\\.subckt "]
    }
    set result
} -match glob -result {1 3 2 {.subckt *_x *} 1 3 2 {.subckt *_x *}}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed} {
    exit 1
}
file delete -force $folder
