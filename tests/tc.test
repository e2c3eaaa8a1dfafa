# tclsh tests/tc.test: extract/tc.tcl on hand-made netlists, through ngspice
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases tc]
source [file join $root extract tc.tcl]
set work [file join $root build test-tc]
file delete -force $work
file mkdir $work

proc read_text {path} {
    return [oshmatch::read_text $path netlist]
}

# exit status and output of extract/tc.tcl
proc run {args} {
    set status 0
    if {[catch {exec tclsh [file join $::root extract tc.tcl] {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# ohms of the wiring (A to B) and of the kit resistor (C to B) at each
# temperature, with the models at tt
proc ohms {netlist} {
    set deck "* wiring and kit resistor ohms\n"
    append deck ".lib \"$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n"
    append deck ".include \"$netlist\"\n"
    append deck "x1 a 0 c 0 wiring\nva a 0 1\nvc c 0 1\n"
    append deck ".control\nset num_threads=1\n"
    foreach temp {-40 27 125} {
        append deck "option temp=$temp\nop\n"
        append deck "let w = -1 / va#branch\nlet k = -1 / vc#branch\n"
        append deck "echo \"ohms $temp \$&w \$&k\"\n"
    }
    append deck ".endc\n.end\n"
    set path [file rootname $netlist].sp
    oshmatch::write_text $path $deck
    set found {}
    foreach line [split [exec ngspice -b $path 2>@1] \n] {
        if {[regexp {^ohms (\S+) (\S+) (\S+)$} $line - temp wiring kit]} {
            lappend found $temp $wiring $kit
        }
    }
    return $found
}

# by hand from the kit's models (tref 30 C): at -40 C the licon to p
# diffusion keeps the most, (1 - 70 x 5.25e-4 + 4900 x 3.544e-6) /
# (1 - 3 x 5.25e-4 + 9 x 3.544e-6) = 0.982131, and at 125 C metal5 gains the
# most, (1 + 95 x 3.5e-3 - 9025 x 7.5e-7) / (1 - 3 x 3.5e-3 - 9 x 7.5e-7) =
# 1.339808
test tc-kit-bound {the kit's pair gives the coldest and the hottest layer's ratio} -body {
    lassign [tc::kit_bound] tc1 tc2
    list [format %.6f [expr {1 - 67 * $tc1 + 67 * 67 * $tc2}]] \
        [format %.6f [expr {1 + 98 * $tc1 + 98 * 98 * $tc2}]]
} -result {0.982131 1.339808}

test tc-kit-layers {the layers that set the bound are named} -body {
    set path [tc::kit_file]
    lmap end [lrange [tc::bound [tc::kit_layers [read_text $path] $path]] 2 3] {lindex $end 0}
} -result {licon_pdiff metal5}

test tc-bound-order {the highest layer is taken whichever comes first} -body {
    set a [dict create low {1e-3 0 27} high {3e-3 0 27}]
    set b [dict create high {3e-3 0 27} low {1e-3 0 27}]
    list [lmap end [lrange [tc::bound $a] 2 3] {lindex $end 0}] \
        [lmap end [lrange [tc::bound $b] 2 3] {lindex $end 0}]
} -result {{low high} {low high}}

# 175 ohm of wiring at 27 C: 171.873 at -40 C and 234.466 at 125 C by hand
test tc-wiring-by-hand {the wiring reads the hand values at -40, 27 and 125 C; the kit resistor is untouched} -body {
    set plain [file join $work plain.spice]
    file copy -force [file join $cases wiring.spice] $plain
    set annotated [file join $work annotated.spice]
    lassign [run $plain $annotated] status output
    set before [ohms $plain]
    set after [ohms $annotated]
    set result [list $status]
    foreach {temp wiring kit} $after {- wiring_before kit_before} $before hand {171.873 175 234.466} {
        lappend result $temp [expr {abs($wiring - $hand) < 0.01}] [expr {abs($kit / $kit_before - 1) < 1e-9}]
    }
    lappend result [string match "*3 wiring resistors*" $output]
} -result {0 -40 1 1 27 1 1 125 1 1 1}

test tc-plain-values {every coefficient is a plain number, so ngspice evaluates nothing at a time point} -body {
    lassign [tc::annotate [read_text [file join $cases wiring.spice]] wiring.spice 1e-3 1e-5] text count
    list $count [regexp {temper|\{} $text] [llength [regexp -all -inline {tc1=0\.001 tc2=1e-05} $text]]
} -result {3 0 3}

test tc-joined-line {a resistor on two lines is written on one} -body {
    lassign [tc::annotate [read_text [file join $cases wiring.spice]] wiring.spice 1e-3 1e-5] text
    lsearch -inline [split $text \n] R2*
} -result {R2 B.t0 B 25 tc1=0.001 tc2=1e-05}

test tc-control-and-model {lines of a control block and a resistor with a kit model are left as they are} -body {
    set text [read_text [file join $cases control.spice]]
    lassign [tc::annotate $text control.spice 1e-3 1e-5] out count
    list $count [expr {[string map {" tc1=0.001 tc2=1e-05" ""} $out] eq $text}]
} -result {1 1}

test tc-garbled {a resistor value that is not a number fails, naming the line} -body {
    run [file join $cases garbled.spice] [file join $work garbled.spice]
} -match glob -result {2 {tc: *garbled.spice:4: garbled resistor value in 'R1 n1 B lots'}}

test tc-already {a resistor that already has a coefficient fails} -body {
    run [file join $cases annotated.spice] [file join $work annotated2.spice]
} -match glob -result {2 {tc: *annotated.spice:4: resistor line with more than a value 'R1 n1 B 50 tc1=1e-3'}}

test tc-missing {a missing netlist fails with one line} -body {
    run [file join $cases none.spice] [file join $work none.spice]
} -match glob -result {2 {tc: cannot read the netlist *none.spice}}

test tc-nokit {a kit without one of the models fails with one line} -body {
    set kept $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $cases nokit]
    set result [run [file join $cases wiring.spice] [file join $work nokit.spice]]
    set ::env(PDK_ROOT) $kept
    set result
} -match glob -result {2 {tc: *models_resistors.spice has no model rndiff_v5 for mvndiff}}

test tc-usage {a call without two paths fails} -body {
    lindex [run [file join $cases wiring.spice]] 0
} -result 2

# tools/tc_cost.tcl: its limit, and the inputs it refuses
source [file join $root tools tc_cost.tcl]

test tc-cost-limit {1.49 times the plain run passes and 1.51 times fails} -body {
    list [cost_ok 1.49 1.0] [cost_ok 1.51 1.0] [cost_ok 14.9 10.0] [cost_ok 15.1 10.0]
} -result {1 0 1 0}

proc cost {args} {
    set status [catch {exec tclsh [file join $::root tools tc_cost.tcl] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

test tc-cost-inputs {a cell outside the sweep and a call without a folder fail with one line} -body {
    list [cost [file join $work cost] pair_nokit] [lindex [cost] 0]
} -result {{1 {tc_cost: pair_nokit is no pair of the sweep}} 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed} {
    exit 1
}
