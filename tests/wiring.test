# tclsh tests/wiring.test: tools/res_wiring.tcl, tools/cap_wiring.tcl, tools/pin_caps.tcl and the kit figures behind the wiring bound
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

proc pin_caps {args} {
    set status [catch {exec tclsh tools/pin_caps.tcl {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# the known netlist by hand: A has 3 fF to VSUB and 0.1 + 0.15 + 0.2 fF to
# BOT; B has 0.5 + 0.1 fF to BOT; BOT has both
test pin-caps-known {each pin's capacitance to VSUB and to the other pins, read back} -body {
    lassign [pin_caps [file join $cases caparray_w1_l1_a2b2.spice]] status output
    set cells [lmap line [split $output \n] {
        if {![regexp {^\s+(?:\* )?-\s*(\S*)$} $line - value]} continue
        set value
    }]
    list $status $cells
} -result {0 {``caparray_w1_l1_a2b2`` A 3.00 0.45 {} B 0.00 0.60 {} BOT 0.00 1.05}}

test pin-caps-garbled {a capacitor line without a number fails, naming the line} -body {
    pin_caps [file join $cases garbled_caps.spice]
} -match glob -result {1 {pin_caps: cannot read the capacitor line 'C6 B BOT__p2 lots'}}

test pin-caps-missing {a missing netlist fails with one line} -body {
    pin_caps [file join $cases caparray_w1_l1_a2b2.spice] [file join $cases none.spice]
} -match glob -result {1 {pin_caps: cannot read the netlist *none.spice}}

test pin-caps-shapes {no VSUB port, two subcircuits or no capacitor fail} -body {
    lmap name {pins_no_vsub pins_two_cells pins_no_caps} {
        pin_caps [file join $cases $name.spice]
    }
} -match glob -result {{1 {pin_caps: *: caparray_w1_l1_a2b2 has no port VSUB}} {1 {pin_caps: * holds 2 subcircuits, one expected}} {1 {pin_caps: * holds no capacitor}}}

test pin-caps-usage {no netlist at all fails} -body {
    lindex [pin_caps] 0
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
set lowest_hot [kit_ohms ll 125]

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

test wiring-lowest-hot {at 125 C no element falls below the unit of res_ends, and the least is within 0.005 of it} -body {
    set unit [lindex [dict get $::oshmatch::res_ends 125] 0]
    set ratios [lmap key [dict keys $typical] {expr {[dict get $lowest_hot $key] / [dict get $typical $key]}}]
    set least [tcl::mathfunc::min {*}$ratios]
    list [llength $ratios] [expr {$least >= $unit}] [expr {$least - $unit < 0.005}]
} -result {8 1 1}

source extract/tc.tcl

test wiring-growth-kit {the wiring growth of res_ends is the annotation's at both ends} -body {
    lassign [tc::kit_bound] tc1 tc2
    lmap {temp pair} $::oshmatch::res_ends {
        set dt [expr {$temp - 27.0}]
        expr {abs([lindex $pair 1] - (1 + $tc1 * $dt + $tc2 * $dt * $dt)) < 1e-5}
    }
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed} {
    exit 1
}
