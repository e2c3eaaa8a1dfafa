# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract/rc.tcl
# with OSHMATCH_CELLS naming the cells; writes build/stress/CELL.spice and
# CELL.key, the key of its inputs (extract/changed.tcl)
source [file join [file dirname [file normalize [info script]]] stress.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build]
if {[info exists ::env(OSHMATCH_BUILD)]} {
    set build [file normalize $::env(OSHMATCH_BUILD)]
}
set cells {}
if {[info exists ::env(OSHMATCH_CELLS)]} {
    set cells $::env(OSHMATCH_CELLS)
}
if {![llength $cells]} {
    puts "stress: no cells named in OSHMATCH_CELLS"
    exit 2
}

if {[catch {stress::tools_key} tools]} {
    puts $tools
    exit 2
}

crashbackups stop
drc off
set failed 0
foreach cell $cells {
    set work [file join $build stress work $cell]
    set key_path [file join $build stress $cell.key]
    file delete -force $work [file join $build stress $cell.spice] $key_path
    file mkdir $work
    set gds [file join $build gds $cell.gds]
    set reference [file join $build spice $cell.spice]
    if {[catch {
        set key [stress::input_key $gds $reference [stress::sources] $tools]
        cd $work
        gds read $gds
        if {[cellname list exists $cell] eq "0"} {
            stress::fail "$gds holds no cell $cell"
        }
        load $cell -silent
        select top cell
        if {[llength [cellname list children $cell]]} {
            stress::fail "$cell has subcells, which this step does not flatten yet"
        }

        # the flat layout as magic read it, then its rc netlist
        save $cell
        extract do local
        extract all
        extresist tolerance 1e-6
        extresist all
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice extresist on
        ext2spice -o $cell.rc.spice

        set scale [expr {round([cif scale out] * 1e6) / 1e6}]
        lassign [stress::annotate $cell.rc.spice $cell.res.ext $cell.mag $scale $reference] text devices
        set header "* $cell: magic rc extraction, sa and sb of every finger added by extract/stress.tcl"
        stress::write [file join $build stress $cell.spice] "$header\n$text"
        stress::write $key_path $key
        puts "stress: $cell annotated, $devices devices"
    } message]} {
        puts [expr {[string match "stress: *" $message] ? $message : "stress: $cell: $message"}]
        set failed 1
    }
    cd $root
}
exit $failed
