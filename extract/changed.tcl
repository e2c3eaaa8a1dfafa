# tclsh extract/changed.tcl CELL..: the cells whose extraction inputs differ
# from those of their last annotated netlist in build/stress, largest layout
# first so that the long extractions start early
source [file join [file dirname [file normalize [info script]]] stress.tcl]

set changed {}
set build [file join [file dirname [file dirname [file normalize [info script]]]] build]
if {[info exists ::env(OSHMATCH_BUILD)]} {
    set build [file normalize $::env(OSHMATCH_BUILD)]
}

if {[catch {stress::tools_key} tools]} {
    puts stderr $tools
    exit 2
}
foreach cell $argv {
    set kept [file join $build stress $cell.key]
    if {[catch {
        set key [stress::input_key [file join $build gds $cell.gds] \
            [file join $build spice $cell.spice] [stress::sources] $tools]
    } message]} {
        # the extraction itself will name what it cannot read
        puts stderr $message
        lappend changed $cell 0
        continue
    }
    if {![file exists [file join $build stress $cell.spice]] || ![file readable $kept]
        || [string trim [stress::read_text $kept key]] ne $key} {
        lappend changed $cell [file size [file join $build gds $cell.gds]]
    }
}
foreach {cell size} [lsort -stride 2 -index 1 -integer -decreasing $changed] {
    puts $cell
}
