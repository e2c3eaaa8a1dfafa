# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc gen/make_cells.tcl
source [file join [file dirname [info script]] load.tcl]

if {[info exists ::env(OSHMATCH_BUILD)]} {
    set ::oshmatch::build $::env(OSHMATCH_BUILD)
}
set only {}
if {[info exists ::env(OSHMATCH_CELLS)]} {
    set only $::env(OSHMATCH_CELLS)
}

set failed 0
foreach {generator arguments} $::oshmatch::sweep {
    set name [oshmatch::sweep_name $generator $arguments]
    if {[llength $only] && $name ni $only} {
        continue
    }
    if {[catch {oshmatch::$generator {*}$arguments} message]} {
        puts "make_cells: $name failed: $message"
        set failed 1
        continue
    }
    drc check
    drc catchup
    set errors [drc list count total]
    puts "make_cells: $name drawn, magic drc $errors"
    if {$errors ne "" && $errors != 0} {
        set failed 1
        foreach {why boxes} [drc listall why] {
            puts "  $why ([llength $boxes])"
        }
    }
}
exit $failed
