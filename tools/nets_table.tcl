set columns {
    da_junction_um2 DA junction um2 %.3f
    db_junction_um2 DB junction um2 %.3f
    ga_junction_um2 GA junction um2 %.3f
    gb_junction_um2 GB junction um2 %.3f
    da_wiring_ff    DA wiring   fF  %.3f
    db_wiring_ff    DB wiring   fF  %.3f
    ga_wiring_ff    GA wiring   fF  %.3f
    gb_wiring_ff    GB wiring   fF  %.3f
    gate_area_um2   gate area   um2 %.2f
    cell_area_um2   cell area   um2 %.2f
}

if {!$argc} {
    puts "usage: tclsh tools/nets_table.tcl CELL.txt ..."
    exit 1
}

# one row a cell, from the output of tools/nets.tcl
set header [list {cell {} {}}]
foreach {key net what unit format} $columns {
    lappend header [list $net $what ($unit)]
}
lappend header {{cell /} gate {}}
set rows {}
foreach path $argv {
    if {[catch {open $path} channel]} {
        puts "nets_table: cannot read $path"
        exit 1
    }
    set figures [dict create]
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line - name value]} {
            dict set figures $name $value
        }
    }
    close $channel
    set row [list [file rootname [file tail $path]]]
    foreach {key net what unit format} $columns {
        if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]} {
            puts "nets_table: $path has no number for $key"
            exit 1
        }
        lappend row [format $format [dict get $figures $key]]
    }
    lappend row [format %.1f [expr {[dict get $figures cell_area_um2] / [dict get $figures gate_area_um2]}]]
    lappend rows $row
}

# simple table, header in three lines with the first column blank below "cell"
set widths {}
foreach title $header {
    set width 0
    foreach word $title {
        set width [expr {max($width, [string length $word])}]
    }
    lappend widths $width
}
foreach row $rows {
    set index 0
    foreach value $row {
        lset widths $index [expr {max([lindex $widths $index], [string length $value])}]
        incr index
    }
}
set rule [join [lmap width $widths {string repeat = $width}] "  "]
proc line {widths values} {
    set cells {}
    foreach width $widths value $values {
        lappend cells [format %-*s $width $value]
    }
    string trimright [join $cells "  "]
}
puts $rule
foreach part {0 1 2} {
    puts [line $widths [lmap title $header {lindex $title $part}]]
}
puts $rule
foreach row $rows {
    puts [line $widths $row]
}
puts $rule
