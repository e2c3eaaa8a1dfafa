# tclsh bench/selftest/expect.tcl LOG NAME TOLERANCE EXPECTED...
# exit 1 on a value off or missing, 2 when the log can't be read

lassign $argv log name tolerance
set expected [lrange $argv 3 end]
if {$argc < 4 || ![string is double -strict $tolerance]} {
    puts "usage: tclsh bench/selftest/expect.tcl LOG NAME TOLERANCE EXPECTED..."
    exit 2
}
if {![file readable $log]} {
    puts "FAIL $name: cannot read $log"
    exit 2
}
# a plain decimal number; nan and inf are not figures
proc number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

set channel [open $log]
set values {}
set failed 0
foreach line [split [read $channel] \n] {
    if {![regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S*)\\s*$" $line - value]} {
        continue
    }
    if {![number $value]} {
        puts "FAIL $name: value '$value' is not a number"
        set failed 1
    }
    lappend values $value
}
close $channel

if {[llength $values] != [llength $expected]} {
    puts "FAIL $name: [llength $values] values printed, [llength $expected] expected"
    exit 1
}
foreach value $values want $expected {
    if {![number $value]} {
        continue
    }
    if {abs($value - $want) > $tolerance} {
        puts "FAIL $name: $value against $want (tolerance $tolerance)"
        set failed 1
    } else {
        puts "PASS $name: $value against $want"
    }
}
exit $failed
