# tclsh tools/cells.tcl [GENERATOR]: the sweep's cell names
source [file join [file dirname [file dirname [file normalize [info script]]]] gen load.tcl]
puts [join [oshmatch::sweep_cells [expr {$argc ? [lindex $argv 0] : "*"}]]]
