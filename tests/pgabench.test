# tclsh tests/pgabench.test: the amplifier benches on the ideal pga cell, and the faults their self-test must catch
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set folder [file normalize [file join build test-pgabench]]
file delete -force $folder
file mkdir $folder
set cases [file join $root tests cases pgabench]

source [file join $root gen load.tcl]

proc contents {path} {
    return [oshmatch::read_text $path file]
}

proc status {options} {
    set code [dict get $options -errorcode]
    return [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
}

# name, tolerance and hand values of every figure of a case
proc expected {name} {
    return [split [exec tclsh bench/selftest/pga.tcl -expected $name] \n]
}

# exit status and output of expect.tcl on one figure
proc judge {log figure} {
    if {[catch {exec tclsh bench/selftest/expect.tcl $log {*}$figure} output options]} {
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [status $options] $output]
    }
    return [list 0 $output]
}

# the figures of a log that fail against the hand values of a case
proc failures {log name} {
    set failed {}
    foreach figure [expected $name] {
        if {[lindex [judge $log $figure] 0]} {
            lappend failed [lindex $figure 0]
        }
    }
    return $failed
}

# decks of BENCH_FOLDER for the ideal cell, each run into CASE.txt
proc run_cases {path {benches ""}} {
    exec tclsh bench/selftest/pga.tcl -decks $path {*}$benches
    set names [split [string trim [contents [file join $path cases.txt]]] \n]
    foreach name $names {
        exec ngspice -b [file join $path $name.sp] > [file join $path $name.txt] 2>@1
    }
    return $names
}

set names [run_cases [file join $folder nominal]]

proc log {name} {
    return [file join $::folder nominal $name.txt]
}

test pgabench-deck-text {a self-test deck is its bench deck with the header, the ideal cell and its overrides after the title} -body {
    set changed {}
    foreach name $names {
        set deck [split [contents [file join $folder nominal $name.sp]] \n]
        regexp -line {^\* pga (\w+):} [lindex $deck 0] - bench
        set lines [split [contents bench/pga/$bench.sp] \n]
        set header [lrange $deck 1 end-[expr {[llength $lines] - 1}]]
        if {[lindex $deck 0] ne [lindex $lines 0] || [lrange $deck end-[expr {[llength $lines] - 2}] end] ne [lrange $lines 1 end]
                || [lrange $header 0 2] ne [list ".param vdd=3.3" ".temp 27" ".include pga_ideal.spice"] || [llength $header] > 4} {
            lappend changed $name
        }
    }
    set changed
} -result {}

test pgabench-nominal {every case reads its hand values within the tolerances} -body {
    lmap name $names {
        set failed [failures [log $name] $name]
        if {$failed eq ""} continue
        list $name $failed
    }
} -result {}

test pgabench-tolerances {every tolerance is under half the hand value it judges, so a factor of 2 or a swapped sign fails} -body {
    set loose {}
    foreach name $names {
        # zero_step's hand values are zero; the next test gives it its catch
        if {$name eq "zero_step"} {
            continue
        }
        foreach figure [expected $name] {
            lassign $figure figure_name tolerance
            foreach value [lrange $figure 2 end] {
                if {$tolerance >= abs($value) / 2} {
                    lappend loose "$name $figure_name: $tolerance against $value"
                }
            }
        }
    }
    set loose
} -result {}

test pgabench-zero-step {exact ratios read zero, and the equal units with 15 ohm under the string fail against them} -body {
    list [failures [log zero_step] zero_step] [failures [log equal_units] zero_step]
} -result {{} {step_0to6_err_db step_6to12_err_db step_12to18_err_db step_18to24_err_db gain_24db_db}}

test pgabench-swapped-sign {+3 mV in series with the input fails against the hand value of -3 mV} -body {
    failures [log offset_plus] offset_minus
} -result offset_mv

test pgabench-low-margin {a loop with 5 degrees less margin at the 0 dB code fails against the nominal hand values} -body {
    set nominal [lindex [lsearch -inline -index 0 [expected two_pole] pm_0db_deg] 2]
    set low [lindex [lsearch -inline -index 0 [expected low_margin] pm_0db_deg] 2]
    set failed [failures [log low_margin] two_pole]
    list [format %.2f [expr {$nominal - $low}]] [lmap name {pm_code0_deg pm_0db_deg pm_worst_code_deg} {expr {$name in $failed}}]
} -result {5.00 {1 1 1}}

test pgabench-wrong-reference {the -3 dB point read against an ideal 16 fails, and the other ac figures pass} -setup {
    set tree [file join $folder tree]
    file mkdir [file join $tree bench]
    file copy bench/pga [file join $tree bench]
    exec patch -s -d $tree -p1 < tests/faults/bw_wrong_reference.patch
    run_cases [file join $folder patched] [file join $tree bench pga]
} -body {
    list [string match "deliberate test bug:*" [contents tests/faults/bw_wrong_reference.patch]] \
        [failures [file join $folder patched one_pole.txt] one_pole]
} -result {1 bw_24db_mhz}

test pgabench-missing-log {a log that does not exist fails with exit 2} -body {
    judge [file join $folder none.txt] [lindex [expected offset_plus] 0]
} -match glob -result {2 {FAIL offset_mv: cannot read *none.txt}}

test pgabench-garbled-log {a loop log with a garbled figure, cut short, fails on that figure and on those it lost} -body {
    lmap figure [expected two_pole] {
        lindex [judge [file join $cases garbled_loop.txt] $figure] 0
    }
} -result {0 0 1 0 1 1 1 1 1 1 1 1}

test pgabench-unknown-case {the hand values of an unknown case are refused} -body {
    list [catch {exec tclsh bench/selftest/pga.tcl -expected three_pole 2>@1} message] $message
} -match glob -result {1 {pga.tcl: no case 'three_pole', known: *}}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed} {
    exit 1
}
file delete -force $folder
