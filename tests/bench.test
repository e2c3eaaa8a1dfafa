# tclsh tests/bench.test: the pair, mirror and resistor benches and the command that runs a deck a cell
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
source bench/prim/command.tcl
source tools/cap_wiring.tcl

set folder [file normalize [file join build test-bench]]
file delete -force $folder
file mkdir $folder

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc contents {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc reference {name} {
    return [contents build/spice/$name.spice]
}

# the header that signoff writes: the kit's section of the corner, expanded,
# then the temperature and the supply
proc header {{vdd 3.3} {corner tt} {temp 27}} {
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set channel [open [file join $kit sky130.lib.spice]]
    set text [read $channel]
    close $channel
    if {![regexp "\n\\.lib $corner\n(.*?)\n\\.endl $corner" $text - section]} {
        error "no section $corner in the kit's library"
    }
    regsub -all -line {^\.include (\S+)$} $section ".include \"$kit/\\1\"" section
    return "* $corner temp=$temp\n$section\n.temp $temp\n.param vdd=$vdd\n"
}

# a command bench as signoff starts it, in a folder of its own that holds
# its header and netlist
proc command {run script names header netlist} {
    set path [file join $::folder $run]
    file mkdir $path
    write [file join $path header.spice] $header
    write [file join $path cells.spice] $netlist
    return [list env SIGNOFF_HEADER=$path/header.spice SIGNOFF_NETLIST=$path/cells.spice \
        SIGNOFF_DIR=$path tclsh $script -run {*}$names]
}

# decks run side by side, one thread each
proc start {name text} {
    set path [file join $::folder $name.sp]
    write $path $text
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

# runs commands three at a time and gives each name its status and output
proc run_all {commands} {
    set results [dict create]
    set names [dict keys $commands]
    for {set first 0} {$first < [llength $names]} {incr first 3} {
        set running [dict create]
        foreach name [lrange $names $first [expr {$first + 2}]] {
            dict set running $name [open |[concat [dict get $commands $name] [list 2>@1]] r]
        }
        dict for {name channel} $running {
            dict set results $name [finish $channel]
        }
    }
    return $results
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

# lines that name a cell other than its figures
proc naming {log name} {
    return [lsearch -all -inline -regexp [split $log \n] "\\m$name\\M"]
}

# the pieces of the command on their own

test command-parts {each cell gets its own subcircuit and the lines outside every subcircuit} -body {
    set path [file join $folder parts.spice]
    write $path "* head\n.subckt one A B\n.subckt inner X\nR1 X 0 1\n.ends inner\nXI A inner\n.ends one\n.param shared=1\n.SUBCKT two A\nR2 A 0 1\n.ENDS two\n.subckt other A\nR3 A 0 1\n.ends\n"
    set parts [netlist_parts $path {one two absent}]
    list [dict keys $parts] [dict get $parts one] [dict get $parts two]
} -result [list {one two} \
    "* head\n.param shared=1\n.subckt other A\nR3 A 0 1\n.ends\n\n.subckt one A B\n.subckt inner X\nR1 X 0 1\n.ends inner\nXI A inner\n.ends one\n" \
    "* head\n.param shared=1\n.subckt other A\nR3 A 0 1\n.ends\n\n.SUBCKT two A\nR2 A 0 1\n.ENDS two\n"]

test command-parts-cut {a netlist that ends inside a subcircuit is refused} -body {
    set path [file join $folder cut.spice]
    write $path ".subckt one A\nR1 A 0 1\n"
    list [catch {netlist_parts $path one} message] $message
} -match glob -result {1 {* ends inside the subcircuit one}}

test command-result {a log passes with every figure as a number as often as wanted, no error, exit 0} -body {
    set counts {offset_sys_mv 1 tail_headroom_v 1}
    set good "offset_sys_mv = 1.2E-07\ntail_headroom_v = 0.5\n"
    lmap {log status} [list \
        $good 0 \
        "offset_sys_mv = 1.2E-07\n" 0 \
        "offset_sys_mv = 1.2E-07\noffset_sys_mv = 3\ntail_headroom_v = 0.5\n" 0 \
        "offset_sys_mv = \ntail_headroom_v = 0.5\n" 0 \
        "${good}Error: RHS \"x1 * 1000\" invalid\n" 0 \
        $good 1 \
        "${good}bias out of range: cell has V(S) = 0.39 V\n" 1 \
        $good "ngspice did not run: no such file"] {
        lindex [deck_result $log $status $counts {^bias out of range: } ""] 2
    }
} -result [list {} {0 values of tail_headroom_v, 1 wanted} {2 values of offset_sys_mv, 1 wanted} \
    {no number in 'offset_sys_mv = '} {ngspice: Error: RHS "x1 * 1000" invalid} {ngspice exited with 1} \
    {bias out of range: cell has V(S) = 0.39 V} {ngspice did not run: no such file}]

test command-environment {without the paths that signoff sets the command fails and prints no figure} -body {
    set status [catch {exec env -u SIGNOFF_DIR SIGNOFF_HEADER=x SIGNOFF_NETLIST=y tclsh bench/prim/pairs.tcl -run 2>@1} log]
    list $status [string match "*SIGNOFF_DIR is not set*" $log] [values $log offset_sys_mv]
} -result {1 1 {}}

test command-unknown-cell {a cell that is no pair of the sweep is refused} -body {
    set status [catch {exec {*}[command unknown bench/prim/pairs.tcl pair_none [header] ""] 2>@1} log]
    list $status $log
} -match glob -result {1 {pairs.tcl: pair_none is no pair of the sweep*}}

# the pair command at tt on the reference netlists: every pair of the sweep,
# n and p from 0.84 to 200 um a side, each with the gate voltage of its own
# search, then four pairs with one fault each
set pairs [oshmatch::sweep_cells pair]
set n_cell pair_abba_n_w1_l0p5_f2
set p_cell pair_abba_p_w0p955_l3p345_f2
set n_other pair_abba_n_w4_l2_f4
set p_other pair_abba_p_w5_l1_f6
set four [list $n_cell $n_other $p_cell $p_other]

proc pair_netlist {names {changes {}}} {
    set text ""
    foreach name $names {
        set cell [reference $name]
        if {[dict exists $changes $name]} {
            lassign [dict get $changes $name] pattern replacement
            if {![regsub -line $pattern $cell $replacement cell]} {
                error "no '$pattern' in $name"
            }
        }
        append text $cell
    }
    return $text
}

# the tail shorted by 1 ohm inside the cell, a device of an unknown model, the
# cell left out, and a third finger on A that puts the offset past the sweep
set faulty [dict create \
    shorted [list $n_other [pair_netlist $four [dict create $n_other [list {^(\.subckt .*)$} "\\1\nRshort S 0 1"]]]] \
    garbled [list $p_other [pair_netlist $four [dict create $p_other [list {^(XA\S* .*) sky130_fd_pr__pfet_g5v0d10v5 } "\\1 no_such_model "]]]] \
    missing [list $p_cell [pair_netlist [lsearch -all -inline -not -exact $four $p_cell]]] \
    unmeasured [list $n_cell [pair_netlist $four [dict create $n_cell [list {^(XA\S*) (.*)$} "\\1 \\2\nXAextra \\2"]]]]]

set commands [dict create pairs [command pairs bench/prim/pairs.tcl {} [header] [pair_netlist $pairs]]]
dict for {run case} $faulty {
    dict set commands $run [command $run bench/prim/pairs.tcl $four [header] [lindex $case 1]]
}
set pair_runs [run_all $commands]

test pair-run-bands {every pair of one run ends with 0.5 V across its tail, and the run passes} -body {
    lassign [dict get $pair_runs pairs] status log
    set off [lmap value [values $log tail_headroom_v] {expr {abs($value - 0.5) > 1e-4 ? $value : [continue]}}]
    set offsets [values $log offset_sys_mv]
    set large [lmap value $offsets {expr {abs($value) > 1e-3 ? $value : [continue]}}]
    list $status [llength $offsets] [llength [values $log tail_headroom_v]] $off $large [out_of_range $log]
} -result [list 0 [llength $pairs] [llength $pairs] {} {} {}]

test pair-run-decks {the run leaves a deck, a netlist and a log of each pair, the deck holding that pair alone} -body {
    set wrong {}
    foreach name $pairs {
        set path [file join $folder pairs $name]
        set instances [regexp -all -inline -line {^x\d+ .*$} [contents $path.sp]]
        set subcircuits [regexp -all -inline -line {^\.subckt \S+} [contents $path.spice]]
        if {![file exists $path.log] || [llength $instances] != 1 || [lindex $instances 0 end] ne $name
                || $subcircuits ne [list ".subckt $name"]} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

foreach {run test about} {
    shorted pair-run-shorted {a pair whose tail cannot reach the range is named by its bias line after the figures}
    garbled pair-run-garbled {a pair whose deck ngspice refuses is named, and the other pairs are measured}
    missing pair-run-missing {a pair missing from the netlist is named, and the other pairs are measured}
    unmeasured pair-run-unmeasured {a pair whose offset lies past the sweep prints no number and is named}
} {
    set measured [expr {$run eq "shorted" ? 4 : 3}]
    test $test $about -body {
        lassign [dict get $faulty $run] failed
        lassign [dict get $pair_runs $run] status log
        set named [naming $log $failed]
        list $status [llength [values $log offset_sys_mv]] [llength [values $log tail_headroom_v]] \
            [llength $named] [expr {[lindex [split [string trimright $log \n] \n] end] eq [lindex $named 0]}] \
            [lmap name [lsearch -all -inline -not -exact $four $failed] {llength [naming $log $name]}]
    } -result [list 1 $measured $measured 1 1 {0 0 0}]
}

test pair-run-failure-lines {each failed pair is named with its cause} -body {
    lmap run {shorted garbled missing unmeasured} {
        lindex [split [string trimright [lindex [dict get $pair_runs $run] 1] \n] \n] end
    }
} -match glob -result [list "bias out of range: $n_other has V(S) = 0.01* V, allowed 0.4 to 0.6 V" \
    "deck failed: $p_other: ngspice: Error: unknown subckt: *no_such_model* (see $p_other.log)" \
    "deck failed: $p_cell: no subcircuit $p_cell in *cells.spice" \
    "deck failed: $n_cell: ngspice: Error: measure *out of interval (see $n_cell.log)"]

# the decks of that run, the search of one aimed 1 mV inside or past a limit
# of the range, which is 0.4 to 0.6 V of headroom
proc retarget {name headroom} {
    set channel [open [file join $::folder pairs $name.sp]]
    set text [read $channel]
    close $channel
    if {![regsub -line {^(alter vga1 dc = .*)\(headroom } $text "\\1($headroom " text]} {
        error "no search in the deck of $name"
    }
    return $text
}

set cases [list $n_cell 0.401 0.399 $n_other 0.599 0.601 $p_cell 0.401 0.399 $p_other 0.599 0.601]
set decks [dict create]
foreach {name near beyond} $cases {
    foreach {run target} [list inside $near past $beyond] {
        file mkdir [file join $folder $run]
        set path [file join $folder $run $name.sp]
        write $path [retarget $name $target]
        dict set decks $run/$name [list ngspice -b $path]
    }
}

# the pfet set of review F2 keeps its gate at vdd/2, so its common source rises past the well
set forced [retarget $p_cell 0.5]
regsub -line {^alter vga1 .*\n} $forced {} forced
write [file join $folder forced.sp] $forced
dict set decks forced [list ngspice -b [file join $folder forced.sp]]
set deck_runs [run_all $decks]

test search-lands {every search lands within 0.1 mV of its target} -body {
    set off {}
    foreach {name near beyond} $cases {
        lassign [dict get $deck_runs inside/$name] status log
        set value [values $log tail_headroom_v]
        if {$status || [llength $value] != 1 || abs($value - $near) > 1e-4} {
            lappend off "$name: $value against $near"
        }
    }
    set off
} -result {}

test range-inside {headroom 1 mV inside either limit passes} -body {
    lmap {name near beyond} $cases {
        lassign [dict get $deck_runs inside/$name] status log
        list $status [out_of_range $log] [llength [values $log offset_sys_mv]]
    }
} -result [lrepeat 4 {0 {} 1}]

test range-past {headroom 1 mV past either limit fails, naming its pair} -body {
    lmap {name near beyond} $cases {
        lassign [dict get $deck_runs past/$name] status log
        list $status [lmap line [out_of_range $log] {expr {[lindex $line 4] eq $name}}]
    }
} -result [lrepeat 4 {1 1}]

test range-past-line {the line names the cell and gives V(S) and the range in volts} -body {
    list [out_of_range [lindex [dict get $deck_runs past/$n_cell] 1]] \
        [out_of_range [lindex [dict get $deck_runs past/$p_other] 1]]
} -match glob -result [list "{bias out of range: $n_cell has V(S) = 0.399* V, allowed 0.4 to 0.6 V}" \
    "{bias out of range: $p_other has V(S) = 2.699* V, allowed 2.7 to 2.9 V}"]

test range-forced {the pfet pair with its gate at vdd/2 fails} -body {
    lassign [dict get $deck_runs forced] status log
    list $status [out_of_range $log]
} -match glob -result "1 {{bias out of range: $p_cell has V(S) = 3.5* V, allowed 2.7 to 2.9 V}}"

# the mirror command on the reference netlists at tt: the diode with the
# largest VGS, then the supply 1 mV either side of it
set mirrors [oshmatch::sweep_cells mirror]

proc mirror_netlist {{skip ""}} {
    set text ""
    foreach name $::mirrors {
        if {$name ne $skip} {
            append text [reference $name]
        }
    }
    return $text
}

proc refused {log} {
    return [regexp -all -inline -line {^bias not set: .*$} $log]
}

proc short {log} {
    return [lmap line [regexp -all -inline -line {^headroom short: .*$} $log] {lindex $line 2}]
}

proc outputs {name} {
    set index [lsearch -exact $::mirrors $name]
    set arguments [lindex [lmap {kind arguments} $::oshmatch::sweep {expr {$kind eq "mirror" ? $arguments : [continue]}}] $index]
    return [expr {[llength [dict get [oshmatch::options mirror [oshmatch::mirror_defaults] $arguments] ratio]] - 1}]
}

set outputs 0
foreach name $mirrors {
    incr outputs [outputs $name]
}

lassign [finish [open |[concat [command mirrors bench/prim/mirrors.tcl {} [header] [mirror_netlist]] [list 2>@1]] r]] \
    mirror_status mirror_log
set vgs [values $mirror_log diode_vgs_v]
set widest [lindex [lsort -real -decreasing -index 1 [lmap name $mirrors value $vgs {list $name $value}]] 0]
set mirror_runs [run_all [dict create \
    inside [command mirrors_inside bench/prim/mirrors.tcl {} [header [format %.4f [expr {[lindex $widest 1] + 0.001}]]] [mirror_netlist]] \
    past [command mirrors_past bench/prim/mirrors.tcl {} [header [format %.4f [expr {[lindex $widest 1] - 0.001}]]] [mirror_netlist]] \
    missing [command mirrors_missing bench/prim/mirrors.tcl {} [header] [mirror_netlist [lindex $mirrors 0]]]]]

test mirror-deck-reference {on reference netlists every output reads 0 and every bias is set} -body {
    set off [lmap value [values $mirror_log ratio_err_pct] {expr {abs($value) < 1e-6 ? [continue] : $value}}]
    list $mirror_status [llength $vgs] [llength [values $mirror_log ratio_err_pct]] $off [refused $mirror_log]
} -result [list 0 [llength $mirrors] $outputs {} {}]

test mirror-headroom-printed {a diode that leaves less than the headroom is named, and the run passes} -body {
    set expected {}
    foreach name $mirrors value $vgs {
        if {3.3 - $value < 1.5} {
            lappend expected $name
        }
    }
    list $mirror_status [expr {[llength $expected] > 0}] [expr {[short $mirror_log] eq $expected}]
} -result {0 1 1}

test mirror-bias-inside {a supply 1 mV above the widest diode sets every bias} -body {
    lassign [dict get $mirror_runs inside] status log
    list $status [refused $log] [llength [values $log ratio_err_pct]]
} -result [list 0 {} $outputs]

test mirror-bias-past {a supply 1 mV below it refuses that mirror alone, on the last line, after every value} -body {
    lassign [dict get $mirror_runs past] status log
    list $status [refused $log] [lindex [split [string trimright $log \n] \n] end] \
        [llength [values $log ratio_err_pct]] [llength [values $log diode_vgs_v]]
} -match glob -result [list 1 [list "bias not set: [lindex $widest 0] needs |VGS| of * V for the unit current, at or past the supply of * V"] \
    "bias not set: [lindex $widest 0] *" $outputs [llength $mirrors]]

test mirror-missing-netlist {a mirror with no netlist is named, and the other mirrors are measured} -body {
    lassign [dict get $mirror_runs missing] status log
    set first [lindex $mirrors 0]
    list $status [llength [values $log ratio_err_pct]] [llength [values $log diode_vgs_v]] [naming $log $first]
} -match glob -result [list 1 [expr {$outputs - [outputs [lindex $mirrors 0]]}] [expr {[llength $mirrors] - 1}] \
    [list "deck failed: [lindex $mirrors 0]: no subcircuit [lindex $mirrors 0] in *"]]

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

# the resistor command on the reference netlists at tt: no error, and the
# unit resistance of the kit's model by hand
set resarrays [oshmatch::sweep_cells resarray]

proc array_netlist {names folders {skip ""}} {
    set text ""
    foreach name $names {
        if {$name ne $skip} {
            set folder [expr {[dict exists $folders $name] ? [dict get $folders $name] : "build/spice"}]
            append text [contents [file join $folder $name.spice]]
        }
    }
    return $text
}

set runs [run_all [dict create \
    arrays [command arrays bench/prim/resarrays.tcl {} [header 3.3 tt 30] [array_netlist $resarrays {}]] \
    arrays_missing [command arrays_missing bench/prim/resarrays.tcl {} [header 3.3 tt 30] \
        [array_netlist $resarrays {} [lindex $resarrays 0]]]]]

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

test resarray-missing-netlist {an array with no netlist is named, and the other arrays are measured} -body {
    lassign [dict get $runs arrays_missing] status log
    list $status [llength [values $log unit_ohm]] [naming $log [lindex $resarrays 0]]
} -match glob -result [list 1 [expr {[llength $resarrays] - 1}] \
    [list "deck failed: [lindex $resarrays 0]: no subcircuit [lindex $resarrays 0] in *"]]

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

# the capacitor command on the reference netlists at tt: every group reads
# 0, and one unit reads the kit's area model by hand. Then two cells through
# signoff's extraction: a unit of group 1 reads the model plus the wiring
# between group 1 and the shared plate, summed from the netlist
set caparrays [oshmatch::sweep_cells caparray]

proc cap_sets {} {
    return [lmap {kind arguments} $::oshmatch::sweep {if {$kind ne "caparray"} continue; set arguments}]
}

# one unit by hand: 2 fF/um2 over w and l each grown by 0.15 um
proc cap_hand_ff {o} {
    set split [expr {[dict get $o half] ? 2 : 1}]
    return [expr {$split * 2.0 * ([dict get $o w] + 0.15) * ([dict get $o l] / double($split) + 0.15)}]
}

set extracted [file normalize build/extracted]
set cap_cells {caparray_w1_l1_a2b2 caparray_w10_l10_a4b4}
set cap_extract [catch {exec signoff extract signoff/primitives.toml {*}$cap_cells 2>@1} cap_extract_log]
set commands [dict create \
    caps [command caps bench/prim/caparrays.tcl {} [header] [array_netlist $caparrays {}]] \
    caps_missing [command caps_missing bench/prim/caparrays.tcl {} [header] \
        [array_netlist $caparrays {} [lindex $caparrays 0]]]]
if {!$cap_extract} {
    set folders [dict create]
    foreach name $cap_cells {
        dict set folders $name $extracted
    }
    dict set commands caps_extracted [command caps_extracted bench/prim/caparrays.tcl {} [header] \
        [array_netlist $caparrays $folders]]
}
set garbled [array_netlist $caparrays {}]
regsub -line "^(\\.subckt [lindex $caparrays 0] .*)$" $garbled "\\1\nRbad A A.n1 lots" garbled
dict set commands caps_garbled [command caps_garbled bench/prim/caparrays.tcl {} [header] $garbled]
set runs [run_all $commands]

test caparray-deck-reference {on reference netlists every group reads 0 and a unit the model by hand within 0.5 %} -body {
    lassign [dict get $runs caps] status log
    set off [lmap value [values $log ratio_err_pct] {expr {abs($value) < 1e-6 ? [continue] : $value}}]
    set units {}
    foreach arguments [cap_sets] value [values $log unit_ff] {
        set o [oshmatch::options caparray [oshmatch::caparray_defaults] $arguments]
        set hand [cap_hand_ff $o]
        if {$value eq "" || abs($value / $hand - 1) > 0.005} {
            lappend units "[oshmatch::caparray_name $o]: $value against $hand"
        }
    }
    list $status $off $units [expr {[llength [values $log unit_ff]] == [llength [cap_sets]]}]
} -result {0 {} {} 1}

test caparray-deck-extracted {extracted: a unit of group 1 reads the model plus its wiring to BOT within 2 %} -body {
    if {$cap_extract} {
        error "signoff extract failed: $cap_extract_log"
    }
    lassign [dict get $runs caps_extracted] status log
    set wrong {}
    foreach arguments [cap_sets] value [values $log unit_ff] {
        set o [oshmatch::options caparray [oshmatch::caparray_defaults] $arguments]
        set name [oshmatch::caparray_name $o]
        if {$name ni $cap_cells} {
            continue
        }
        set wiring [coupling_ff [contents [file join $extracted $name.spice]] A BOT]
        set hand [expr {[cap_hand_ff $o] + $wiring / [lindex [dict get $o groups] 0]}]
        if {$wiring <= 0 || abs($value / $hand - 1) > 0.02} {
            lappend wrong "$name: $value against $hand"
        }
    }
    list $status $wrong
} -result {0 {}}

test command-tc-extracted {the netlist that a cell's deck reads has the kit's coefficients on every wiring resistor} -body {
    if {$cap_extract} {
        error "signoff extract failed: $cap_extract_log"
    }
    lassign [tc::kit_bound] tc1 tc2
    set wanted "tc1=[format %.6g $tc1] tc2=[format %.6g $tc2]"
    lmap name $cap_cells {
        set source [regexp -all -inline -line {^R\S* .*$} [contents [file join $extracted $name.spice]]]
        set read [regexp -all -inline -line {^R\S* .*$} [contents [file join $folder caps_extracted $name.spice]]]
        list [expr {[llength $source] > 0}] [expr {$read eq [lmap line $source {string cat $line " " $wanted}]}]
    }
} -result {{1 1} {1 1}}

test command-tc-garbled {a wiring resistor without a number names its cell, and the other arrays are measured} -body {
    lassign [dict get $runs caps_garbled] status log
    list $status [llength [values $log unit_ff]] [naming $log [lindex $caparrays 0]]
} -match glob -result [list 1 [expr {[llength $caparrays] - 1}] \
    [list "deck failed: [lindex $caparrays 0]: tc: *cells.spice:*: garbled resistor value in 'Rbad A A.n1 lots'"]]

test caparray-pin-caps {on the drawn arrays BOT has the least capacitance to VSUB of every pin} -body {
    if {$cap_extract} {
        error "signoff extract failed: $cap_extract_log"
    }
    lmap name $cap_cells {
        set output [exec tclsh tools/pin_caps.tcl [file join $extracted $name.spice]]
        set cells [lmap line [split $output \n] {
            if {![regexp {^\s+(?:\* )?-\s*(\S*)$} $line - value]} continue
            set value
        }]
        set pins [lmap {- pin vsub -} $cells {list $pin $vsub}]
        lindex [lsort -real -index 1 $pins] 0 0
    }
} -result {BOT BOT}

test caparray-missing-netlist {an array with no netlist is named, and the other arrays are measured} -body {
    lassign [dict get $runs caps_missing] status log
    list $status [llength [values $log unit_ff]] [naming $log [lindex $caparrays 0]]
} -match glob -result [list 1 [expr {[llength $caparrays] - 1}] \
    [list "deck failed: [lindex $caparrays 0]: no subcircuit [lindex $caparrays 0] in *"]]

test caparray-selftest-no-width {a capacitor line without w= is refused} -body {
    set bare [file join $folder bare_cap]
    file mkdir $bare
    foreach name [oshmatch::sweep_cells caparray] {
        set text [contents build/spice/$name.spice]
        regsub -all { w=\S+} $text {} text
        write [file join $bare $name.spice] $text
    }
    list [catch {exec tclsh bench/prim/caparrays.tcl -selftest [file join $folder bare_cap.sp] $bare} message] \
        [string match "no w= in *" $message] [file exists [file join $folder bare_cap.sp]]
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
