# tclsh tests/checks.test: check/ports.tcl and bench/selftest/expect.tcl
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# exit status and output of a tclsh script
proc run {script args} {
    set status 0
    if {[catch {exec tclsh [file join $::root $script] {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc ports {name} {
    run check/ports.tcl [file join $::cases ports $name.spice] [file join $::cases ports reference.spice]
}

test ports-clean {extracted ring with its one port passes} -body {
    lindex [ports clean] 0
} -result 0

test ports-no-port {a lost port label fails} -body {
    ports no_port
} -match glob -result {1 {FAIL ports ring_ptap_6x3: ports  against VSUB}}

test ports-extra-port {a second port fails} -body {
    lindex [ports extra_port] 0
} -result 1

test ports-device {a device in the layout fails} -body {
    ports device
} -match glob -result {1 {*holds devices (X0)*}}

test ports-other-cell {another cell's netlist fails} -body {
    lindex [ports other_cell] 0
} -result 1

test ports-garbled {a line that is not spice is an input error} -body {
    ports garbled
} -match glob -result {2 {*not understood*}}

test ports-cut-off {a subcircuit without .ends is an input error} -body {
    lindex [ports cut_off] 0
} -result 2

test ports-missing {a missing file is an input error} -body {
    ports nothing_here
} -match glob -result {2 {*cannot read*}}

test ports-reference-devices {a reference with devices is refused} -body {
    lindex [run check/ports.tcl [file join $cases ports clean.spice] [file join $cases ports device.spice]] 0
} -result 1

proc expect {name args} {
    run bench/selftest/expect.tcl [file join $::cases expect $name.txt] offset_sys_mv 0.002 {*}$args
}

test expect-inside {values just inside the tolerance pass, other names ignored} -body {
    lindex [expect inside 1 -1] 0
} -result 0

test expect-past-high {a value just past the tolerance above fails} -body {
    expect past_high 1 -1
} -match glob -result {1 *FAIL*1.0025 against 1*}

test expect-past-low {a value just past the tolerance below fails} -body {
    expect past_low 1 -1
} -match glob -result {1 *FAIL*-1.0025 against -1*}

test expect-swapped {values in the other order fail: the sign is checked} -body {
    lindex [expect swapped 1 -1] 0
} -result 1

test expect-swapped-ok {the same values pass when expected in that order} -body {
    lindex [expect swapped -1 1] 0
} -result 0

test expect-missing {a missing value fails} -body {
    expect missing 1 -1
} -match glob -result {1 *1 values printed, 2 expected*}

test expect-extra {an extra value fails} -body {
    lindex [expect extra 1 -1] 0
} -result 1

test expect-garbled {a value that is not a number fails} -body {
    expect garbled 1 -1
} -match glob -result {1 *not a number*}

test expect-no-log {a missing log is an input error} -body {
    lindex [expect nothing_here 1 -1] 0
} -result 2

cleanupTests
