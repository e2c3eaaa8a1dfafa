set tests [file dirname [file normalize [info script]]]
cd [file dirname $tests]

if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "all.tcl: PDK_ROOT is not set"
    exit 2
}

# options such as -constraints knownBug reach every suite through the environment
if {[llength $argv]} {
    set ::env(TCLTEST_OPTIONS) $argv
}
set magic [expr {[info exists ::env(MAGIC)] ? $::env(MAGIC) : "magic"}]
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# draw.test goes in through draw.tcl because magic sources only .tcl names
set suites [list \
    gen.test [list [info nameofexecutable] tests/gen.test] \
    mirror.test [list [info nameofexecutable] tests/mirror.test] \
    resarray.test [list [info nameofexecutable] tests/resarray.test] \
    caparray.test [list [info nameofexecutable] tests/caparray.test] \
    checks.test [list [info nameofexecutable] tests/checks.test] \
    stress.test [list [info nameofexecutable] tests/stress.test] \
    geometry.test [list [info nameofexecutable] tests/geometry.test] \
    nets.test [list [info nameofexecutable] tests/nets.test] \
    bench.test [list [info nameofexecutable] tests/bench.test] \
    pgabench.test [list [info nameofexecutable] tests/pgabench.test] \
    table.test [list [info nameofexecutable] tests/table.test] \
    pga.test [list [info nameofexecutable] tests/pga.test] \
    tc.test [list [info nameofexecutable] tests/tc.test] \
    size.test [list [info nameofexecutable] tests/size.test] \
    wiring.test [list [info nameofexecutable] tests/wiring.test] \
    draw.test [list $magic -dnull -noconsole -rcfile $rcfile tests/draw.tcl]]

set summary {}
set failed {}
foreach {suite command} $suites {
    set channel [open |[list {*}$command << {} 2>@1] r]
    set counted 0
    while {[gets $channel line] >= 0} {
        puts $line
        if {[string match "$suite:\tTotal*" $line]} {
            lappend summary $line
            set counted 1
        }
    }

    # a suite that dies before its summary line counts as failed
    if {[catch {close $channel}] || !$counted} {
        lappend failed $suite
    }
}

puts ""
set passed 0
set failures [llength $failed]
foreach line $summary {
    puts $line
    regexp {Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)} $line - p f
    incr passed $p
    incr failures $f
}
file mkdir build
set channel [open build/counts.txt a]
puts $channel "unit $passed $failures"
close $channel
if {[llength $failed]} {
    puts "all.tcl: failed [join $failed {, }]"
    exit 1
}
puts "all.tcl: all suites passed"
