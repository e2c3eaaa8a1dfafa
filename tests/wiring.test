# tclsh tests/wiring.test: tools/res_wiring.tcl, tools/cap_wiring.tcl and the kit figures behind the wiring bound
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source gen/load.tcl

set folder [file join build test-wiring]
file delete -force $folder
file mkdir $folder
set cases tests/cases/wiring

proc wiring {cell netlist} {
    set status [catch {exec tclsh tools/res_wiring.tcl $cell $netlist [file join $::folder run] 2>@1} output]
    return [list $status $output]
}

# group, units, extracted ohms and a unit: the first four cells of each row
proc rows {output} {
    set cells [lmap line [split $output \n] {
        if {![regexp {^\s+(?:\* )?- (\S+)$} $line - value]} continue
        set value
    }]
    return [lmap {group units ohms each hand hand_each} $cells {list $group $units $ohms $each}]
}

test wiring-known {wiring resistors of 2.5 and 1.5 ohm on A, 1, 0.5 and 1 on B, read back} -body {
    lassign [wiring resarray_w0p69_l3p5_a1b4 [file join $cases resarray_w0p69_l3p5_a1b4.spice]] status output
    list $status [rows $output]
} -result {0 {{A 1 4.00 4.000} {B 4 2.50 0.625}}}

test wiring-garbled {a resistor line without a number fails, naming the line} -body {
    lassign [wiring resarray_w0p69_l3p5_a1b4 [file join $cases garbled.spice]] status output
    list $status [string match "*'R4 n1 m1 half'*" $output]
} -result {1 1}

test wiring-missing {a missing netlist fails} -body {
    lindex [wiring resarray_w0p69_l3p5_a1b4 [file join $cases none.spice]] 0
} -result 1

test wiring-other-cell {a netlist without the cell's subcircuit fails} -body {
    lassign [wiring resarray_w1p41_l7p5_a8b8 [file join $cases resarray_w0p69_l3p5_a1b4.spice]] status output
    list $status [string match "*holds no subcircuit*" $output]
} -result {1 1}

test wiring-not-swept {a cell that is no array of the sweep fails} -body {
    lindex [wiring resarray_nokit [file join $cases resarray_w0p69_l3p5_a1b4.spice]] 0
} -result 1

proc cap_wiring {cell netlist} {
    set status [catch {exec tclsh tools/cap_wiring.tcl $cell $netlist 2>@1} output]
    return [list $status $output]
}

# plates by hand (2 fF/um2 over 1.15 by 1.15 um a plate), then A with 0.1,
# 0.15 and 0.2 fF to pieces of BOT in both orders and B with 0.5 and 0.1 fF
test cap-wiring-known {wiring of A and B from capacitors in f, a and p, read back beside the plates} -body {
    lassign [cap_wiring caparray_w1_l1_a2b2 [file join $cases caparray_w1_l1_a2b2.spice]] status output
    list $status [rows $output]
} -result {0 {{A 2 5.3 0.45} {B 2 5.3 0.60}}}

test cap-wiring-garbled {a capacitor line without a number fails, naming the line} -body {
    lassign [cap_wiring caparray_w1_l1_a2b2 [file join $cases garbled_caps.spice]] status output
    list $status [string match "*'C6 B BOT__p2 lots'*" $output]
} -result {1 1}

test cap-wiring-missing {a missing netlist fails} -body {
    lindex [cap_wiring caparray_w1_l1_a2b2 [file join $cases none.spice]] 0
} -result 1

test cap-wiring-other-cell {a netlist without the cell's subcircuit fails} -body {
    lassign [cap_wiring caparray_w10_l10_a4b4 [file join $cases caparray_w1_l1_a2b2.spice]] status output
    list $status [string match "*holds no subcircuit*" $output]
} -result {1 1}

test cap-wiring-not-swept {a cell that is no array of the sweep fails} -body {
    lindex [cap_wiring caparray_nokit [file join $cases caparray_w1_l1_a2b2.spice]] 0
} -result 1

# the kit's res_high_po at l of 1 and 21 um of every width, at tt and 27 C
# and at the lowest point of the specification (low resistors, -40 C)
proc kit_ohms {section temp} {
    set deck "* res_high_po ohms\n.lib \"$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" $section\n"
    append deck ".temp $temp\n"
    set lines {}
    foreach w $::oshmatch::res_widths {
        foreach l {1 21} {
            set k [oshmatch::tag $w]_$l
            append deck "x$k n$k 0 0 sky130_fd_pr__res_high_po_[oshmatch::tag $w] l=$l\nv$k n$k 0 1\n"
            lappend lines "let r$k = -1 / v$k#branch" "echo \"ohm $w $l = \$&r$k\""
        }
    }
    append deck ".control\nset num_threads=1\nop\n[join $lines \n]\n.endc\n.end\n"
    set path [file join $::folder kit_${section}_$temp.sp]
    oshmatch::write_text $path $deck
    set ohms [dict create]
    foreach line [split [exec ngspice -b $path 2>@1] \n] {
        if {[regexp {^ohm (\S+) (\S+) = (\S+)$} $line - w l value]} {
            dict set ohms $w,$l $value
        }
    }
    return $ohms
}

set typical [kit_ohms tt 27]
set lowest [kit_ohms ll -40]

test wiring-element-hand {the hand ohms of an element agree with the kit at tt within 0.5 %} -body {
    set wrong {}
    foreach w $::oshmatch::res_widths {
        foreach l {1 21} {
            set error [expr {[oshmatch::res_element_ohms $w $l] / [dict get $typical $w,$l] - 1}]
            if {abs($error) > 0.005} {
                lappend wrong "$w $l [format %.4f $error]"
            }
        }
    }
    list [dict size $typical] $wrong
} -result {8 {}}

test wiring-lowest-corner {no element falls below res_low of its tt value, and the least is within 0.005 of it} -body {
    set ratios [lmap key [dict keys $typical] {expr {[dict get $lowest $key] / [dict get $typical $key]}}]
    set least [tcl::mathfunc::min {*}$ratios]
    list [llength $ratios] [expr {$least >= $::oshmatch::res_low}] [expr {$least - $::oshmatch::res_low < 0.005}]
} -result {8 1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed} {
    exit 1
}
