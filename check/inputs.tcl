# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc check/inputs.tcl
# with GEOMETRY_GDS, GEOMETRY_CELL and GEOMETRY_WORK set: writes CELL_flat.mag
# and CELL_flat.ext into the work folder for check/geometry.tcl
crashbackups stop
drc off
set cell $::env(GEOMETRY_CELL)
set gds $::env(GEOMETRY_GDS)
if {[catch {
    cd $::env(GEOMETRY_WORK)
    gds read $gds
    if {[cellname list exists $cell] eq "0"} {
        error "$gds holds no cell $cell"
    }
    load $cell -silent
    flatten ${cell}_flat
    load ${cell}_flat -silent
    save ${cell}_flat
    extract do local
    extract all
} message]} {
    puts "geometry: $message"
    exit 1
}
exit 0
